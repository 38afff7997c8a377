# extracted wiring whose phase_ff is not the largest phase line
source = "25 capacitors of vm_array in tests/cases/wiring/array_small.spice"
pair_drain_ff = 3.7500  # net_34_06_5_025
tail_ff = 1.7500  # net_31_97_5_025
output_ff = 21.0000  # outp
phase_ff = 12.0

[nets]
ph0_ff = 13.5000
ph90_ff = 9.5000
ph180_ff = 9.0000
ph270_ff = 9.5000
outp_ff = 21.0000
outn_ff = 19.0000
pair_drain_nodes = 6
pair_drain_least_ff = 2.0000  # xui3_0_da
pair_drain_mean_ff = 2.7083
pair_drain_largest_ff = 3.7500  # net_34_06_5_025
tail_nodes = 3
tail_least_ff = 1.0000  # xuq2_1_tail
tail_mean_ff = 1.3333
tail_largest_ff = 1.7500  # net_31_97_5_025
phase_asymmetry_pct = 50.000
output_asymmetry_pct = 10.526
