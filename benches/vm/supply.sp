vm supply current, enabled and disabled

* block at code si = 0, sq = 0, I = 15, Q = 15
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
vq3 q3 0 {vdd}
vq2 q2 0 {vdd}
vq1 q1 0 {vdd}
vq0 q0 0 {vdd}

* source and load
vs_p src_p 0 dc 0
vs_n src_n 0 dc 0
rs_p src_p inp 50
rs_n src_n inn 50
cl_p outp 0 50f
cl_n outn 0 50f

.control
set num_threads=1
* reach the operating point by source steps alone (see states.sp); take 64,
* because 32 do not converge at ss_cold with the block disabled
optran 0 0 64 0 0 0

* solve enabled
op
let idd_ma = -1e3 * i(vdd)
print idd_ma

* solve disabled
alter ven dc = 0
op
let idd_off_ua = -1e6 * i(vdd)
print idd_off_ua
.endc
.end
