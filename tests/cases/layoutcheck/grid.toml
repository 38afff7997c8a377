kit = "ihp-sg13g2"

[block.grid]
active_rows = 4
active_columns = 8
