[block.grid]
active_rows = 4
active_columns = 7
