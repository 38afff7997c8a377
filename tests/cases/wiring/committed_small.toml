# committed wiring of array_small.spice: the four worst values are the sums of
# its capacitor lines that the tests spell out, and the [nets] table is the
# one that quevra wiring vm writes for it
source = "hand sums of array_small.spice"
pair_drain_ff = 3.75
tail_ff = 1.75
output_ff = 21.0
phase_ff = 13.5

[nets]
ph0_ff = 13.5
ph90_ff = 9.5
ph180_ff = 9.0
ph270_ff = 9.5
outp_ff = 21.0
outn_ff = 19.0
pair_drain_nodes = 6
pair_drain_least_ff = 2.0
pair_drain_mean_ff = 2.7083
pair_drain_largest_ff = 3.75
tail_nodes = 3
tail_least_ff = 1.0
tail_mean_ff = 1.3333
tail_largest_ff = 1.75
phase_asymmetry_pct = 50.0
output_asymmetry_pct = 10.526
