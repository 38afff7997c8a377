vm noise figure at 2.4 GHz

* block at full-scale code si = 0, sq = 0, I = 15, Q = 0
xvm inp inn outp outn en si sq i3 i2 i1 i0 q3 q2 q1 q0 vdd vss vm

* supply and control levels
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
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

* source and load
vs_p src_p 0 dc 0 ac 1
vs_n src_n 0 dc 0
rs_p src_p inp 50
rs_n src_n inn 50
cl_p outp 0 50f
cl_n outn 0 50f

.control
set num_threads=1
* reach the operating point by 32 source steps alone (see states.sp)
optran 0 0 32 0 0 0

* list each device's output noise
noise v(outp,outn) vs_p lin 1 2.4e9 2.4e9 1
setplot noise1

* F is the total output noise over the part from rs_p and rs_n, because their
* sources are uncorrelated with the block's. Scale that part to 290 K, because
* ngspice puts every resistor at the circuit temperature.
let source_noise = onoise_rs_p^2 + onoise_rs_n^2
let source_noise_290 = source_noise * 290 / (@rs_p[temp] + 273.15)
let nf_db = 10 * log10((onoise_spectrum^2 - source_noise + source_noise_290) / source_noise_290)
print nf_db
.endc
.end
