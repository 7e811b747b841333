nb_comp block bench
* Trip point against code, LSB, CAL step, delay, current and kickback.

.param din=0 dstep=0 b4=1 b3=0 b2=0 b1=0 b0=0 bcal=0 rsrc=1 csrc=0

vdd vdd 0 {vdd}

* strobe as wide as the drawn nb_nov makes it at the corner's supply (blk_nov_stop, extracted)
.param strobe_width={vdd < 1.7 ? 13.5n : (vdd > 1.9 ? 7.2n : 9.6n)}
vstb strobe 0 pulse(0 {vdd} 5n 0.3n 0.3n {strobe_width} 25n)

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
set clipped = 0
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
  let guess = (code - 16)*1.1m
  let span = 6m + abs(code - 16)*0.6m
  let lo = guess - span
  let hi = guess + span
  set lo = "$&lo"
  set hi = "$&hi"
  set lo_edge = "$&lo"
  set hi_edge = "$&hi"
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

  * a search that ends on an edge of its window found no trip point
  if abs(trip - $lo_edge) < 0.1m
    set clipped = 1
  end
  if abs(trip - $hi_edge) < 0.1m
    set clipped = 1
  end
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
  if $clipped = 0
    echo "trip_mv_code$&i = $&tmv"
  end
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
if $clipped = 0
  echo "trip_c0_mv = $&trip_c0_mv"
  echo "trip_c16_mv = $&trip_c16_mv"
  echo "trip_c31_mv = $&trip_c31_mv"
  echo "lsb_mv = $&lsb_mv"
  echo "range_lo_mv = $&range_lo_mv"
  echo "range_hi_mv = $&range_hi_mv"
  echo "dnl_max_lsb = $&dnl"
  echo "step_min_lsb = $&step_min"
  echo "cal_step_lsb = $&cal_step_lsb"
else
  echo "no trip point inside a search window"
end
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
