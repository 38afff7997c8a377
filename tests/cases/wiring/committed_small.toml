# committed wiring of array_small.spice, its four worst values
source = "hand sums of array_small.spice"
pair_drain_ff = 3.75
tail_ff = 1.75
output_ff = 21.0
phase_ff = 13.5
