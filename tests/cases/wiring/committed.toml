# committed wiring that the drift tests hold a found wiring against
source = "hand values"
pair_drain_ff = 10.0
tail_ff = 4.0
output_ff = 50.0
phase_ff = 40.0
