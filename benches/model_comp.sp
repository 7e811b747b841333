Namib-Bias model: nb_comp trip point, trim LSB, CAL shift, decision delay and input noise

.param din=0 dstep=0 b4=1 b3=0 b2=0 b1=0 b0=0 bcal=0 strobe_high=0

vdd vdd 0 {vdd}
* strobe as wide as the drawn nb_nov makes it at the corner's supply (as in blk_comp_lsb)
.param strobe_width={vdd < 1.7 ? 13.5n : (vdd > 1.9 ? 7.2n : 9.6n)}
vstb strobe 0 pulse({strobe_high*vdd} {vdd} 5n 0.3n 0.3n {strobe_width} 25n)

* inputs behind 1 ohm, with the divider's 3 pF at each
vinp inp_src 0 pulse({din} {din+dstep} 20n 0.1n 0.1n 24.9n 50n) ac 1
vinn inn_src 0 0
rinp inp_src inp 1
rinn inn_src inn 1
cinp inp 0 3p
cinn inn 0 3p

* trim code
vt4 t4 0 {b4*vdd}
vt3 t3 0 {b3*vdd}
vt2 t2 0 {b2*vdd}
vt1 t1 0 {b1*vdd}
vt0 t0 0 {b0*vdd}
vcal cal 0 {bcal*vdd}

xdut vdd 0 strobe inp inn t4 t3 t2 t1 t0 cal cmp nb_comp

* For the noise run only, hold both drains at 0.3 V, halfway through the integration, and read
* the difference of the drain currents. The drains are untouched while hold is 0.
.param hold=0
bhold_p xdut.drain_p 0 i = {hold} * (v(xdut.drain_p) - 0.3) * 1
bhold_n xdut.drain_n 0 i = {hold} * (v(xdut.drain_n) - 0.3) * 1
* sky130_fd_sc_hd buffer input and a short wire
ccmp cmp 0 5f

* The SR latch has no reset, so CMP starts low.
.ic v(cmp)=0

.control
set num_threads=1
set clipped = 0

* trip points by bisection, one decision a try, read in the following reset phase
* Case 3 is code 16 with CAL high.
foreach case 0 1 2 3
  if $case = 0
    let code = 0
  end
  if $case = 1
    let code = 16
  end
  if $case = 2
    let code = 31
  end
  if $case = 3
    let code = 16
    alterparam bcal = 1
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
  let lo = (code - 16)*1.47m - 40m
  let hi = (code - 16)*1.47m + 40m
  set lo = "$&lo"
  set hi = "$&hi"
  set lo_edge = "$&lo"
  set hi_edge = "$&hi"
  let k = 0
  while k < 13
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
  if abs(trip - $lo_edge) < 0.1m
    set clipped = 1
  end
  if abs(trip - $hi_edge) < 0.1m
    set clipped = 1
  end
  set trip_$case = "$&trip"
end
alterparam bcal = 0
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 0
alterparam b1 = 0
alterparam b0 = 0

if $clipped = 1
  echo "no trip point inside the search window"
  quit 1
end

let comp_trip16 = $trip_1
let comp_lsb = ($trip_2 - $trip_0)/31
let comp_cal_shift = $trip_3 - $trip_1
echo "comp_trip16 = $&comp_trip16"
echo "comp_lsb = $&comp_lsb"
echo "comp_cal_shift = $&comp_cal_shift"

* delay at 1 mV overdrive, both directions
let dpos = $trip_1 + 1m
alterparam din = $&dpos
alterparam dstep = -2m
reset
tran 10p 60n
meas tran t_rise when v(cmp)=0.5*vdd rise=1
meas tran t_fall when v(cmp)=0.5*vdd fall=1
let comp_delay = ((t_rise - 5.15n) + (t_fall - 30.15n))/2
echo "comp_delay = $&comp_delay"
let f_band = 1/(2*comp_delay)
set f_band = "$&f_band"

* input noise in the integration phase
* The strobe is held high and both drains are held halfway up, so the pair has the gain it has
* while it integrates; 1 ohm to 0.3 V turns the drain currents into the output. The pair
* integrates for about the decision delay, so the noise is summed from 1 MHz to 1/(2 delay).
* This is an estimate: ngspice has no periodic noise analysis.
alterparam strobe_high = 1
alterparam hold = 1
alterparam din = $trip_1
alterparam dstep = 0
reset
op
noise v(xdut.drain_p, xdut.drain_n) vinp dec 20 1e6 $f_band
let comp_noise = inoise_total
echo "comp_noise = $&comp_noise"
.endc
.end
