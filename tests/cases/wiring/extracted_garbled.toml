# wiring from the extracted array, phase_ff garbled
source = "signoff extract of vm_array"
pair_drain_ff = 4.1
tail_ff = 2.0
output_ff = 35.2
phase_ff = "x"
