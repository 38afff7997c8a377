vm states at 2.4 GHz

* block with its code inputs
xvm inp inn outp outn en si sq i3 i2 i1 i0 q3 q2 q1 q0 vdd vss vm
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vsi si 0 0
vsq sq 0 0
vi3 i3 0 0
vi2 i2 0 0
vi1 i1 0 0
vi0 i0 0 0
vq3 q3 0 0
vq2 q2 0 0
vq1 q1 0 0
vq0 q0 0 0

* 100 ohm differential source and the output load
vs_p src_p 0 dc 0 ac 0.5
vs_n src_n 0 dc 0 ac 0.5 180
rs_p src_p inp 50
rs_n src_n inn 50
cl_p outp 0 50f
cl_n outn 0 50f

.csparam supply = {vdd}

.control
set num_threads=1

* Reach each operating point by stepping the sources in 32 steps, with no
* direct Newton attempt, no gmin stepping and no transient fallback. ngspice's
* default search takes about 420 Newton iterations on this block against about
* 120 here, and with 16 steps some mismatch samples failed at every code.
optran 0 0 32 0 0 0

* read the 64 states and add the full-scale code and I = 1
source $ROOT/build/vm/state_table.spice
let states = length(st_k)
let codes = states + 2
let c_si = unitvec(codes) * 0
let c_sq = unitvec(codes) * 0
let c_i = unitvec(codes) * 0
let c_q = unitvec(codes) * 0
let n = 0
while n < states
  let c_si[n] = st_si[n]
  let c_sq[n] = st_sq[n]
  let c_i[n] = st_i[n]
  let c_q[n] = st_q[n]
  let n = n + 1
end
let c_i[states] = 15
let c_i[states + 1] = 1

* one operating point and one .ac point a code
echo "k si sq i q re im" > states.dat
let n = 0
while n < codes
  let code_si = c_si[n]
  let code_sq = c_sq[n]
  let code_i = c_i[n]
  let code_q = c_q[n]
  alter vsi dc = code_si * supply
  alter vsq dc = code_sq * supply
  alter vi3 dc = floor(code_i / 8) * supply
  alter vi2 dc = (floor(code_i / 4) - 2 * floor(code_i / 8)) * supply
  alter vi1 dc = (floor(code_i / 2) - 2 * floor(code_i / 4)) * supply
  alter vi0 dc = (code_i - 2 * floor(code_i / 2)) * supply
  alter vq3 dc = floor(code_q / 8) * supply
  alter vq2 dc = (floor(code_q / 4) - 2 * floor(code_q / 8)) * supply
  alter vq1 dc = (floor(code_q / 2) - 2 * floor(code_q / 4)) * supply
  alter vq0 dc = (code_q - 2 * floor(code_q / 2)) * supply
  ac lin 1 2.4e9 2.4e9

  let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "$&n $&code_si $&code_sq $&code_i $&code_q $&gain_re $&gain_im" >> states.dat
  destroy
  let n = n + 1
end
.endc
.end
