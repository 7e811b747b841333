nb_comp output hold at coarse time steps

.param din=0.27

vdd vdd 0 {vdd}
.param strobe_width={vdd < 1.7 ? 13.5n : (vdd > 1.9 ? 7.2n : 9.6n)}
vstb strobe 0 pulse(0 {vdd} 5n 0.3n 0.3n {strobe_width} 25n)

vinp inp 0 {din}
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

* Start CMP on the wrong side, so the first decision must move it.
.ic v(cmp)={vdd*(din < 0 ? 1 : 0)}

* ngspice's default truncation tolerance and a 1 ns largest step, as in a deck without
* XSPICE devices. The old latch lost its state within one such step at a reset edge.
.option trtol=7

.control
set num_threads=1

* CMP in every reset phase after the first decision, INP far above and far below
* Each reset phase runs from STROBE falling to the next rise, 25 ns apart. The reading
* is the lowest (or highest) CMP from 0.2 ns after STROBE falls to 0.2 ns before it rises.
set cases = ( 0.27 -0.27 )
foreach vin $cases
  alterparam din = $vin
  reset
  tran 0.74n 210n 0 1n
  let worst = 0
  let first = 1
  let edge = 5n
  while edge < 200n
    let fall = edge + 0.3n + @vstb[pulse][5] + 0.2n
    let rise = edge + 25n - 0.2n
    meas tran low min v(cmp) from=$&fall to=$&rise
    meas tran high max v(cmp) from=$&fall to=$&rise
    if $vin > 0
      if first = 1
        let worst = low
      end
      if low < worst
        let worst = low
      end
    else
      if first = 1
        let worst = high
      end
      if high > worst
        let worst = high
      end
    end
    let first = 0
    let edge = edge + 25n
  end
  if $vin > 0
    set high_min = "$&worst"
  else
    set low_max = "$&worst"
  end
  setplot const
end
echo "hold_high_min_v = $high_min"
echo "hold_low_max_v = $low_max"
.endc

.end
