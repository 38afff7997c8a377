[block.grid]
active_rows = 0
active_columns = 8
