nb_comp LSB from the trip points at codes 0 and 31

.param din=0 b4=0 b3=0 b2=0 b1=0 b0=0

vdd vdd 0 {vdd}

* strobe as wide as the drawn nb_nov makes it at the corner's supply
* The shorter of its two widths on the extracted netlist (signoff/nb_nov.toml, blk_nov_stop):
* 13.5 ns at slow, 9.6 ns at tt, 7.2 ns at fast.
.param strobe_width={vdd < 1.7 ? 13.5n : (vdd > 1.9 ? 7.2n : 9.6n)}
vstb strobe 0 pulse(0 {vdd} 5n 0.3n 0.3n {strobe_width} 25n)

* inputs behind 1 ohm, as in blk_comp
vinp inp_src 0 {din}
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
.endc

.end
