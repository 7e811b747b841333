nb_comp with a wiring budget: LSB, delay and supply current

.param din=0 dstep=0 b4=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}

* strobe as wide as the drawn nb_nov makes it at the corner's supply
* The shorter of its two widths on the extracted netlist (signoff/nb_nov.toml, blk_nov_stop):
* 13.5 ns at slow, 9.6 ns at tt, 7.2 ns at fast.
.param strobe_width={vdd < 1.7 ? 13.5n : (vdd > 1.9 ? 7.2n : 9.6n)}
vstb strobe 0 pulse(0 {vdd} 5n 0.3n 0.3n {strobe_width} 25n)

* inputs behind 1 ohm, as in blk_comp
vinp inp_src 0 pulse({din} {din+dstep} 20n 0.1n 0.1n 24.9n 50n)
vinn inn_src 0 0
rinp inp_src inp 1
rinn inn_src inn 1

* trim code
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
vcal cal 0 0

xdut vdd 0 strobe inp inn t4 t3 t2 t1 t0 cal cmp nb_comp
* sky130_fd_sc_hd buffer input and a short wire
ccmp cmp 0 5f

* wiring budget
* What a tight symmetric drawing should add to each inner node, equal on both sides. The
* schematic with these loads is what the extracted cell is expected to match.
.param cwire=12f
cwire_dp xdut.drain_p 0 {cwire}
cwire_dn xdut.drain_n 0 {cwire}
cwire_lp xdut.latch_p 0 {cwire}
cwire_ln xdut.latch_n 0 {cwire}
cwire_com xdut.common 0 {cwire}

* The SR latch has no reset, so CMP starts low.
.ic v(cmp)=0

.control
set num_threads=1

set clipped = 0

* trip point at codes 0, 16 and 31 by bisection, one decision a try
* Each try is read in the reset phase after the decision, so the hold is checked too.
foreach code 0 16 31
  let code = $code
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
  let guess = ($code - 16)*1.47m
  let lo = guess - 40m
  let hi = guess + 40m
  set lo = "$&lo"
  set hi = "$&hi"
  set lo_edge = "$&lo"
  set hi_edge = "$&hi"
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
  * vectors do not outlive the next run, so the results travel as strings
  let trip = ($lo + $hi)/2

  * a search that ends on an edge found no trip point (no decision inside the strobe)
  if abs(trip - $lo_edge) < 0.1m
    set clipped = 1
  end
  if abs(trip - $hi_edge) < 0.1m
    set clipped = 1
  end
  if $code = 0
    set trip_c0 = "$&trip"
  end
  if $code = 16
    set trip_c16 = "$&trip"
  end
  if $code = 31
    set trip_c31 = "$&trip"
  end
end

let trip_c0_mv = $trip_c0*1000
let trip_c16_mv = $trip_c16*1000
let trip_c31_mv = $trip_c31*1000
let lsb_mv = ($trip_c31 - $trip_c0)/31*1000
if $clipped = 0
  echo "trip_c0_mv = $&trip_c0_mv"
  echo "trip_c16_mv = $&trip_c16_mv"
  echo "trip_c31_mv = $&trip_c31_mv"
  echo "lsb_mv = $&lsb_mv"
else
  echo "no trip point inside the search window"
end

* delay at 0.5 mV beyond the code 16 trip point, CMP set the other way first
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0
setplot const
let width_ns = @vstb[pulse][5]*1e9
set width_ns = "$&width_ns"
set delays = ( )
foreach sign 1 -1
  let dpre = $trip_c16 - $sign*50m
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
let worst = $delays[1]
if $delays[2] > $delays[1]
  let worst = $delays[2]
end
let fraction = worst/$width_ns
if $clipped = 0
  echo "delay_ns = $&worst"
  echo "delay_strobe_fraction = $&fraction"
end

* supply current at 40 M decisions/s, CMP toggling on every decision
let dlo = $trip_c16 - 5m
alterparam din = $&dlo
alterparam dstep = 10m
reset
tran 20p 230n
meas tran itoggle avg i(vdd) from=27.5n to=227.5n
let ivdd_toggle_ua = -itoggle*1e6
echo "ivdd_toggle_ua = $&ivdd_toggle_ua"
.endc

.end
