vm wake from en at full-scale code

* block at full-scale code, en rising at 2 ns
xvm inp inn outp outn en si sq i3 i2 i1 i0 q3 q2 q1 q0 vdd vss vm
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 dc 0 pulse(0 {vdd} 2n 20p 20p 1 2)
vsi si 0 0
vsq sq 0 0
vi3 i3 0 {vdd}
vi2 i2 0 {vdd}
vi1 i1 0 {vdd}
vi0 i0 0 {vdd}
vq3 q3 0 0
vq2 q2 0 0
vq1 q1 0 0
vq0 q0 0 0

* -30 dBm available from the 100 ohm differential source: 28.28 mV peak open circuit
vs_p src_p 0 dc 0 ac 0.5 sin(0 14.142m 2.4g 0 0 0)
vs_n src_n 0 dc 0 ac 0.5 180 sin(0 14.142m 2.4g 0 0 180)
rs_p src_p inp 50
rs_n src_n inn 50
cl_p outp 0 50f
cl_n outn 0 50f

.csparam supply = {vdd}

.control
set num_threads=1
* reach the operating point by source steps alone (see states.sp); take 64,
* because 32 do not converge at ss_cold with the block disabled
optran 0 0 64 0 0 0

* final value: the .ac gain with en high
alter ven dc = supply
ac lin 1 2.4e9 2.4e9
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
echo "freq re im" > wake_ac.dat
echo "2.4e9 $&gain_re $&gain_im" >> wake_ac.dat
destroy

* wake from the disabled operating point
alter ven dc = 0
tran 18p 57n 0 18p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let en = v(en)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata wake.dat en vin vout
rusage all
.endc
.end
