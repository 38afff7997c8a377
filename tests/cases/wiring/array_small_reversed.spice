* vm_array, a hand-written flat extraction with the largest nets last
.subckt vm_array ph0 ph90 ph180 ph270 outp outn vtail vdd vss
* pair transistors of three units on the phase lines
X0 net_34_06_5_025 ph0 net_31_97_5_025 vss sg13_lv_nmos w=2.16u l=0.13u
X1 net_36_8_5_025 ph180 net_31_97_5_025 vss sg13_lv_nmos w=2.16u l=0.13u
X2 xui3_0_da ph0 xui3_0_tail vss sg13_lv_nmos w=2.16u l=0.13u
X3 xui3_0_db ph180 xui3_0_tail vss sg13_lv_nmos w=2.16u l=0.13u
X4 xuq2_1_da ph90 xuq2_1_tail vss sg13_lv_nmos w=2.16u l=0.13u
X5 xuq2_1_db__a_1360_1005t0 ph270 xuq2_1_tail__a_394_1005t1 vss sg13_lv_nmos w=2.16u l=0.13u
* phase lines: ph270 in three pieces, one coupled to ph180
C0 ph270 vss 10f
C1 ph270__label3xt0 vss 2f
C2 ph270__label3xt1 ph180 1.5f
C3 ph180 0 8f
C4 ph90 vss 9f
C5 ph0 vss 9.5f
* outputs, coupled to each other
C6 outn vss 20f
C7 outn__label7xt0 outp__label6xt0 1f
C8 outp vss 18f
* stack nodes of the three units
C9 net_34_06_5_025 vss 2f
C10 net_36_8_5_025 vss 2f
C11 net_31_97_5_025 vss 1.25f
C12 xui3_0_da vss 3.5f
C13 xui3_0_db vss 2.5f
C14 xui3_0_tail vss 1f
C15 xuq2_1_db xuq2_1_da 0.5f
C16 xuq2_1_db__a_1360_1005t0 vss 3f
C17 xuq2_1_da vss 2f
C18 xuq2_1_tail xuq2_1_db__a_1360_1005n0 0.25f
C19 xuq2_1_tail__a_394_1005t0 vss 1.5f
* a dummy's node, which the wiring leaves out
C20 xud_0_db vss 50f
.ends vm_array
