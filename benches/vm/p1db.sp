vm input 1 dB compression at 2.4 GHz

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

* power stair in dBm: 4 periods at the -30 dBm reference, then 3 periods
* at each 2 dB step from -16 to +2 dBm, each step on a zero crossing
.param period = {1 / 2.4e9}
bpow pow 0 v = time < 4 * period ? -30 : min(2, -16 + 2 * floor((time - 4 * period) / (3 * period)))

* available power P = A^2 / (8 R) for R = 100 ohm, so the open-circuit
* differential peak amplitude is A = sqrt(8 R P)
bamp amp 0 v = sqrt(8 * 100 * 1e-3 * pwr(10, v(pow) / 10))

* source and load
bs_p src_p 0 v = v(amp) / 2 * sin(2 * pi * 2.4e9 * time)
bs_n src_n 0 v = -v(amp) / 2 * sin(2 * pi * 2.4e9 * time)
rs_p src_p inp 50
rs_n src_n inn 50
cl_p outp 0 50f
cl_n outn 0 50f

.control
set num_threads=1
* reach the operating point by 32 source steps alone (see states.sp)
optran 0 0 32 0 0 0

* run 34 periods at 20 steps a period
tran 20.8333p 14.1667n 0 20.8333p

* write the solved time points for the post, not a linearized copy, because
* resampling them at 20 points a period moved the compression by 0.08 dB
let amplitude = v(amp)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata p1db.txt amplitude vout
.endc
.end
