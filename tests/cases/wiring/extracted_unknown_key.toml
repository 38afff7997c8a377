# wiring from the extracted array, with a key of another file
source = "signoff extract of vm_array"
pair_drain_ff = 4.1
tail_ff = 2.0
output_ff = 35.2
phase_ff = 28.0
switch_ff = 3.0
