nb_comp decision time at 0.5 mV

.param din=0

vdd vdd 0 {vdd}

* strobe as wide as the drawn nb_nov makes it at the corner's supply (blk_nov_stop, extracted)
.param strobe_width={vdd < 1.7 ? 13.5n : (vdd > 1.9 ? 7.2n : 9.6n)}
vstb strobe 0 pulse(0 {vdd} 5n 0.3n 0.3n {strobe_width} 25n)

* dstep moves INP in the reset phase before the second decision
.param dstep=0
vinp inp 0 pulse({din} {din+dstep} 20n 0.1n 0.1n 1u 2u)
vinn inn 0 0

* mid code
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcal cal 0 0

xdut vdd 0 strobe inp inn t4 t3 t2 t1 t0 cal cmp nb_comp
* sky130_fd_sc_hd flop input and a short wire
ccmp cmp 0 5f

.control
set num_threads=1

* trip point at code 16 by bisection, one decision a try
* CMP is started on the side it must leave, so each try sees a real decision.
let lo = -0.04
let hi = 0.04
set lo = "$&lo"
set hi = "$&hi"
let k = 0
while k < 14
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
set trip = "$&trip"
let clipped = 0
if abs($trip + 0.04) < 0.1m
  let clipped = 1
end
if abs($trip - 0.04) < 0.1m
  let clipped = 1
end
set clipped = "$&clipped"

* 0.5 mV above and below, time from STROBE at half supply to CMP at half supply
* The first decision, 50 mV the other way, sets the output latch against the timed one.
let width_ns = @vstb[pulse][5]*1e9
set width_ns = "$&width_ns"
set delays = ( )
foreach sign 1 -1
  let dpre = $trip - $sign*50m
  let step = $sign*50.5m
  alterparam din = $&dpre
  alterparam dstep = $&step
  reset
  tran 10p 45n
  if $sign > 0
    meas tran t_cmp when v(cmp)=0.5*vdd rise=1 from=25n
  else
    meas tran t_cmp when v(cmp)=0.5*vdd fall=1 from=25n
  end
  let delay = (t_cmp - 30.15n)*1e9
  set delays = ( $delays "$&delay" )
  setplot const
end
if $clipped = 0
  echo "delay_rise_ns = $delays[1]"
  echo "delay_fall_ns = $delays[2]"
  let worst = $delays[1]
  if $delays[2] > $delays[1]
    let worst = $delays[2]
  end
  let fraction = worst/$width_ns
  echo "delay_ns = $&worst"
  echo "delay_strobe_fraction = $&fraction"
else
  echo "no trip point inside the search window"
end
.endc

.end
