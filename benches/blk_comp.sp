nb_comp block bench
* Trip point against code, LSB, CAL step, delay, current, stress and kickback.

.param din=0 dstep=0 b4=1 b3=0 b2=0 b1=0 b0=0 bcal=0 rsrc=1 csrc=0

vdd vdd 0 {vdd}
vstb strobe 0 pulse(0 {vdd} 5n 0.3n 0.3n 6n 25n)

* inputs
* dstep flips the input between decisions (every 25 ns, in the reset phase)
vinp inp_src 0 pulse({din} {din+dstep} 20n 0.1n 0.1n 24.9n 50n)
vinn inn_src 0 0
rinp inp_src inp {rsrc}
rinn inn_src inn {rsrc}
cinp inp 0 {csrc}
cinn inn 0 {csrc}
vkp inp inp_pin 0
vkn inn inn_pin 0
ediff diff 0 inp inn 1

* trim code
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
vcal cal 0 {bcal*vdd}

xdut vdd 0 strobe inp_pin inn_pin t4 t3 t2 t1 t0 cal cmp nb_comp
* sky130_fd_sc_hd buffer input and a short wire
ccmp cmp 0 5f

* The SR latch has no reset, so CMP starts low.
.ic v(cmp)=0

.control
set num_threads=1

* trip point for every code by bisection
* One decision a try, read in the following reset phase so that the hold is checked too.
set trips = ( )
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  if $code = 32
    let code = 16
    alterparam bcal = 1
  else
    let code = $code
  end
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  let guess = (code - 16)*1.47m
  let span = 6m + abs(code - 16)*0.8m
  let lo = guess - span
  let hi = guess + span
  set lo = "$&lo"
  set hi = "$&hi"
  let k = 0
  while k < 10
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam din = $midv
    reset
    tran 100p 21n
    let c = v(cmp)[length(v(cmp))-1]
    if c > vdd/2
      set hi = $midv
    else
      set lo = $midv
    end
    let k = k + 1
  end
  let trip = ($lo + $hi)/2
  set tripv = "$&trip"
  set trips = ( $trips $tripv )
end
alterparam bcal = 0

let tv = vector(33)
let i = 0
foreach t $trips
  let tv[i] = $t
  let i = i + 1
end
let i = 0
while i < 32
  let tmv = tv[i]*1000
  echo "trip_mv_code$&i = $&tmv"
  let i = i + 1
end
let trip_c0_mv = tv[0]*1000
let trip_c16_mv = tv[16]*1000
let trip_c31_mv = tv[31]*1000
let lsb_mv = (tv[31] - tv[0])/31*1000
let range_lo_mv = (tv[16] - tv[0])*1000
let range_hi_mv = (tv[31] - tv[16])*1000
let cal_step_lsb = (tv[16] - tv[32])*1000/lsb_mv
let dnl = 0
let step_min = 1
let i = 1
while i < 32
  let step = (tv[i] - tv[i-1])*1000/lsb_mv
  if abs(step - 1) > dnl
    let dnl = abs(step - 1)
  end
  if step < step_min
    let step_min = step
  end
  let i = i + 1
end
echo "trip_c0_mv = $&trip_c0_mv"
echo "trip_c16_mv = $&trip_c16_mv"
echo "trip_c31_mv = $&trip_c31_mv"
echo "lsb_mv = $&lsb_mv"
echo "range_lo_mv = $&range_lo_mv"
echo "range_hi_mv = $&range_hi_mv"
echo "dnl_max_lsb = $&dnl"
echo "step_min_lsb = $&step_min"
echo "cal_step_lsb = $&cal_step_lsb"
let t16 = tv[16]
set trip16 = "$&t16"

* delay at 1 mV overdrive, CMP rising at the first strobe and falling at the second
let dpos = $trip16 + 1m
alterparam din = $&dpos
alterparam dstep = -2m
reset
tran 10p 60n
meas tran t_rise when v(cmp)=0.5*vdd rise=1
meas tran t_fall when v(cmp)=0.5*vdd fall=1
let delay_rise_ns = (t_rise - 5.15n)*1e9
let delay_fall_ns = (t_fall - 30.15n)*1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"

* supply current, CMP toggling on every decision and CMP steady
let dlo = $trip16 - 5m
alterparam din = $&dlo
alterparam dstep = 10m
reset
tran 20p 230n
meas tran itoggle avg i(vdd) from=27.5n to=227.5n
let ivdd_toggle_ua = -itoggle*1e6
echo "ivdd_toggle_ua = $&ivdd_toggle_ua"
alterparam dstep = 0
reset
tran 20p 230n
meas tran isteady avg i(vdd) from=27.5n to=227.5n
let ivdd_steady_ua = -isteady*1e6
echo "ivdd_steady_ua = $&ivdd_steady_ua"

* stress with INP held at -0.45 V and then at +0.45 V
* The input is held rather than stepped, since TAP moves over microseconds. The thin-oxide
* figure is the spread between the highest and the lowest node that any 1.8 V device touches,
* at each time point, so it bounds every terminal pair. The files go to the 1 ns rule of
* tools/stress.tcl, and the raw peak is printed here.
define max2(p, q) (p + q + abs(p - q)) / 2
define min2(p, q) (p + q - abs(p - q)) / 2
set thin_nodes = ( strobe t0 t4 cal xdut.reset xdut.tail xdut.common xdut.decided xdut.nor1 xdut.undecided xdut.latch_p xdut.latch_n xdut.drain_p xdut.drain_n xdut.q1 xdut.qb1 cmp xdut.cmp_b xdut.trim0_bar xdut.trim4_bar xdut.cal_bar xdut.seg0_p xdut.seg0_n xdut.seg4_p xdut.seg4_n xdut.seg_cal xdut.seg_center xdut.seg_spare )
set stress_thin = 0
set stress_pair = 0
set common_max = 0
set case = 1
foreach vin -0.45 0.45
  alterparam din = $vin
  alterparam dstep = 0
  reset
  tran 5p 60n
  let st = $stress_thin
  let sp = $stress_pair
  let cm = $common_max
  let top = v(vdd)
  let bottom = 0*v(vdd)
  foreach node $thin_nodes
    let top = max2(top, v($node))
    let bottom = min2(bottom, v($node))
  end
  let spread = top - bottom
  let s = vecmax(spread)
  if s > st
    let st = s
  end
  let s = vecmax(abs(v(xdut.common) - v(inp_pin)))
  if s > sp
    let sp = s
  end
  let s = vecmax(v(xdut.common))
  if s > cm
    let cm = s
  end
  set wr_singlescale
  set wr_vecnames
  if $case = 1
    wrdata stress_1.txt spread
  else
    wrdata stress_2.txt spread
  end
  set case = 2
  set stress_thin = "$&st"
  set stress_pair = "$&sp"
  set common_max = "$&cm"
end
echo "stress_peak_v = $stress_thin"
echo "stress_pair_v = $stress_pair"
echo "common_max_v = $common_max"

* kickback behind 400 kohm and 3 pF, inputs 1 mV apart
let dk = $trip16 + 1m
alterparam din = $&dk
alterparam dstep = 0
alterparam rsrc = 400k
alterparam csrc = 3p
reset
tran 10p 150n
meas tran q_eval integ i(vkp) from=105n to=112n
meas tran q_reset integ i(vkp) from=112n to=130n
meas tran vinp_max max v(inp) from=105n to=130n
meas tran vinp_min min v(inp) from=105n to=130n
meas tran vdiff_max max v(diff) from=105n to=130n
meas tran vdiff_min min v(diff) from=105n to=130n
let kick_q_fc = abs(q_eval)*1e15
let kick_inp_uv = (vinp_max - vinp_min)*1e6
let kick_diff_uv = (vdiff_max - vdiff_min)*1e6
echo "kick_q_fc = $&kick_q_fc"
echo "kick_inp_uv = $&kick_inp_uv"
echo "kick_diff_uv = $&kick_diff_uv"
.endc

.end
