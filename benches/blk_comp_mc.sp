nb_comp offset over mismatch samples
* Trip point at code 16 with CAL low, by bisection.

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

let lo = -0.04
let hi = 0.04
set lo = "$&lo"
set hi = "$&hi"
let k = 0
while k < 12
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
let trip_mv = ($lo + $hi)/2*1000

* a search that ends on an edge of its window found no trip point
if abs(trip_mv) < 39.9
  echo "trip_c16_mv = $&trip_mv"
else
  echo "no trip point inside the search window"
end
.endc

.end
