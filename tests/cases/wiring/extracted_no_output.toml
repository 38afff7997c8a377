# wiring from the extracted array, output_ff left out
source = "signoff extract of vm_array"
pair_drain_ff = 4.1
tail_ff = 2.0
phase_ff = 28.0
