* Compressing stand-in for the phase shifter, with the block's ports: each output
* follows a tanh of the input difference that limits within the check's tone
.subckt vm inp inn outp outn en si sq i3 i2 i1 i0 q3 q2 q1 q0 vdd vss
b_p drive_p vss v = 0.05*tanh(100*v(inp,inn))
b_n drive_n vss v = -0.05*tanh(100*v(inp,inn))
r_p drive_p outp 300
r_n drive_n outn 300
c_p outp vss 200f
c_n outn vss 200f
.ends vm
