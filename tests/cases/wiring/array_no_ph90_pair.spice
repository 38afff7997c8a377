* vm_array, a hand-written flat extraction with no pair transistor under ph90
.subckt vm_array ph0 ph90 ph180 ph270 outp outn vtail pi3 vdd vss
* pair transistors of three units on the phase lines; the first unit's nets are named by place
X0 net_34_06_5_025 ph0 net_31_97_5_025__a_6394_1005t0 vss sg13_lv_nmos w=2.16u l=0.13u
X1 net_31_97_5_025 ph180__label1xt0 net_36_8_5_025__a_7360_1005t1 vss sg13_lv_nmos w=2.16u l=0.13u
X2 xui3_0_da__a_812_1005t0 ph0__label0xt0 xui3_0_tail vss sg13_lv_nmos w=2.16u l=0.13u
X3 xui3_0_db ph180 xui3_0_tail__a_394_1005t0 vss sg13_lv_nmos w=2.16u l=0.13u
X5 xuq2_1_tail ph270__label3xt0 xuq2_1_db vss sg13_lv_nmos w=2.16u l=0.13u
* a tail device and a switch, gated off the phase lines
X6 xui3_0_tail vtail vss vss sg13_lv_nmos w=2.19u l=0.5u
X7 outp pi3 xui3_0_da vss sg13_lv_nmos w=1.6u l=0.13u
* pair transistors of a spare and a dummy, gated by vss
X8 xus_0_da vss xus_0_tail vss sg13_lv_nmos w=2.16u l=0.13u
X9 xud_0_db vss xud_0_tail vss sg13_lv_nmos w=2.16u l=0.13u
R0 ph0 ph0__label0xt0 12.5
R1 ph0 ph0__label0xt1 12.5
* phase lines: ph0 in three pieces, one coupled to ph90, and ph270 with a capacitor inside itself
C0 ph0 vss 10f
C1 ph0__label0xt0 vss 2e-15
C2 ph0__label0xt1 ph90 1.5f
C3 ph90 0 8f
C4 ph180 vss 9e-15
C5 ph270 vss 9.5fF
C6 ph270__a_1_2t0 ph270__a_1_2t1 4f
* outputs, coupled to each other
C7 outp vss 0.02p
C8 outp__label6xt0 outn__label7xt0 1f
C9 outn vss
+ 18f
* stack nodes of the three units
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
* the spare and the dummy, which the wiring leaves out
C21 xus_0_da vss 50f
C22 xus_0_tail vss 50f
C23 xud_0_db vss 50f
C24 xud_0_tail vss 50f
.ends vm_array
