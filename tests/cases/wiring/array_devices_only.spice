* vm_array, a hand-written flat extraction of devices and resistors alone
.subckt vm_array ph0 ph90 ph180 ph270 outp outn vtail pi3 vdd vss
X0 net_34_06_5_025 ph0 net_31_97_5_025__a_6394_1005t0 vss sg13_lv_nmos w=2.16u l=0.13u
X1 net_31_97_5_025 ph180__label1xt0 net_36_8_5_025__a_7360_1005t1 vss sg13_lv_nmos w=2.16u l=0.13u
X2 xui3_0_da__a_812_1005t0 ph0__label0xt0 xui3_0_tail vss sg13_lv_nmos w=2.16u l=0.13u
X3 xui3_0_db ph180 xui3_0_tail__a_394_1005t0 vss sg13_lv_nmos w=2.16u l=0.13u
X4 xuq2_1_da ph90 xuq2_1_tail vss sg13_lv_nmos w=2.16u l=0.13u
X5 xuq2_1_tail ph270__label3xt0 xuq2_1_db vss sg13_lv_nmos w=2.16u l=0.13u
X6 xui3_0_tail vtail vss vss sg13_lv_nmos w=2.19u l=0.5u
X7 outp pi3 xui3_0_da vss sg13_lv_nmos w=1.6u l=0.13u
X8 xus_0_da vss xus_0_tail vss sg13_lv_nmos w=2.16u l=0.13u
X9 xud_0_db vss xud_0_tail vss sg13_lv_nmos w=2.16u l=0.13u
R0 ph0 ph0__label0xt0 12.5
R1 ph0 ph0__label0xt1 12.5
.ends vm_array
