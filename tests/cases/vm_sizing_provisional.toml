# Provisional input: quevra size did not produce this file. It holds
# unit-cell sizes near the plan's until `quevra size vm` writes
# build/vm/sizing.toml. The pair is 8 um at L = 0.13 um, which a
# single-device ngspice .op at tt gave gm/ID = 15.0 at 50 uA per side.

kit = "ihp-sg13g2"

[unit.tail]
w_um = 5.0
l_um = 0.5
fingers = 2

[unit.pair]
w_um = 8.0
l_um = 0.13
fingers = 4

[unit.switch]
w_um = 4.0
l_um = 0.13
fingers = 2
