* Linear stand-in for the phase shifter, with the block's ports: each output is
* half the input difference behind 300 ohm and 200 fF
.subckt vm inp inn outp outn en si sq i3 i2 i1 i0 q3 q2 q1 q0 vdd vss
e_p drive_p vss inp inn 0.5
e_n drive_n vss inn inp 0.5
r_p drive_p outp 300
r_n drive_n outn 300
c_p outp vss 200f
c_n outn vss 200f
.ends vm
