* vm_array, a hand-written flat extraction of capacitors alone
.subckt vm_array ph0 ph90 ph180 ph270 outp outn vtail pi3 vdd vss
C0 ph0 vss 10f
C1 ph0__label0xt0 vss 2e-15
C2 ph0__label0xt1 ph90 1.5f
C3 ph90 0 8f
C4 ph180 vss 9e-15
C5 ph270 vss 9.5fF
C6 ph270__a_1_2t0 ph270__a_1_2t1 4f
C7 outp vss 0.02p
C8 outp__label6xt0 outn__label7xt0 1f
C9 outn vss
+ 18f
C10 net_34_06_5_025 net_36_8_5_025 0.5f
C11 net_34_06_5_025__a_6812_1005t0 vss 3f
C12 net_36_8_5_025 vss 2f
C13 net_31_97_5_025 net_34_06_5_025__a_6812_1005n0 0.25f
C14 net_31_97_5_025__a_6394_1005t0 vss 1.5f
C15 xui3_0_da vss 2f
C16 xui3_0_db vss 2f
C17 xui3_0_tail vss 1.25f
C18 xuq2_1_da vss 3.5f
C19 xuq2_1_db vss 2.5f
C20 xuq2_1_tail vss 1f
C21 xus_0_da vss 50f
C22 xus_0_tail vss 50f
C23 xud_0_db vss 50f
C24 xud_0_tail vss 50f
.ends vm_array
