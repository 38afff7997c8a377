kit = "ihp-sg13g2"

[block.layout]
tile_width_um = 8.0
tile_height_um = 12.5
