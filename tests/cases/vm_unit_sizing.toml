# Unit cell alone: the [unit] tables of tests/cases/vm_sizing_array.toml,
# which quevra size vm wrote from the committed spec and the gm/ID tables.
# The switches have one finger and the pair an even count, as the array tile
# draws them.

kit = "ihp-sg13g2"

[unit.tail]
w_um = 4.38
l_um = 0.5
fingers = 2

[unit.pair]
w_um = 8.64
l_um = 0.13
fingers = 4

[unit.switch]
w_um = 1.6
l_um = 0.13
fingers = 1
