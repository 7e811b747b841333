nb_comp trim drift from cold to hot
* A -3 sigma sample is trimmed by the rounded 3-vote search at 1.62 V and -40 C, then its
* trip point at TAP is read there and at 1.98 V and 85 C with the same code.

.param vsup=1.62 vos=-15.6m dv=0 b4=1 b3=0 b2=0 b1=0 b0=0 bcal=1

vdd vdd 0 {vsup}
vref vref_src 0 {vref}
rvref vref_src vref 1k
vstb strobe 0 pulse(0 {vsup} 5n 0.3n 0.3n 6n 25n)

* divider in calibration, leg off and VNEG clamped to ground
von div_on 0 0
rclamp vneg 0 100
xdiv vdd 0 vref div_on tap inn vneg nb_div

* offset of the sample and the TAP shift of the trip search, behind TAP's own impedance
vos tap_os tap {vos}
vdv inp tap_os {dv}

* trim code through standard-cell buffers, as from the controller's flops
vt4 t4_in 0 {b4*vsup}
vt3 t3_in 0 {b3*vsup}
vt2 t2_in 0 {b2*vsup}
vt1 t1_in 0 {b1*vsup}
vt0 t0_in 0 {b0*vsup}
vcal cal_in 0 {bcal*vsup}
xbt4 t4_in 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2
xbt3 t3_in 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt2 t2_in 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt1 t1_in 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt0 t0_in 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbcal cal_in 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

xdut vdd 0 strobe inp inn t4 t3 t2 t1 t0 cal cmp nb_comp
* sky130_fd_sc_hd flop input and a short wire
ccmp cmp 0 5f

.ic v(cmp)=0

.control
set num_threads=1
save v(cmp) v(tap) v(inn)
option temp=-40

* search
* Decisions every 25 ns. A new code reaches the buffers on a rising clock edge (every 50 ns,
* from 5 ns) and is left to settle for a number of clock cycles (one in the controller as it
* stands), then three decisions are counted, each read at the rising edge that follows it.
* Values that cross from the transient's plot are kept in shell variables.
let settle = 1
let bit_time = (settle + 3)*50n
let tran_end = 5n + 5*bit_time + 40n
let code = vector(5)
let code[4] = 1
let bit = 4
let edge = 5n
set started = 0
while bit >= 0
  let votes = 0
  let phase = 1
  while phase <= 3
    let tstop = edge + (settle + phase - 1)*50n - 0.1n
    delete all
    stop when time > $&tstop
    if $started = 0
      set started = 1
      tran 20p $&tran_end
      set search_plot = $curplot
    else
      resume
      setplot $search_plot
    end
    let cmp_now = v(cmp)[length(v(cmp))-1]
    set cval = "$&cmp_now"
    setplot const
    if $cval > 0.81
      let votes = votes + 1
    end
    let phase = phase + 1
  end
  if votes < 2
    let code[bit] = 0
  end
  if bit > 0
    let code[bit-1] = 1
  end

  * next code on the rising edge after the last vote
  let tstop = edge + bit_time
  delete all
  stop when time > $&tstop
  resume
  setplot const
  let level = code[4]*1.62
  alter vt4 dc = $&level
  let level = code[3]*1.62
  alter vt3 dc = $&level
  let level = code[2]*1.62
  alter vt2 dc = $&level
  let level = code[1]*1.62
  alter vt1 dc = $&level
  let level = code[0]*1.62
  alter vt0 dc = $&level
  if bit = 0
    alter vcal dc = 0
  end
  let edge = edge + bit_time
  let bit = bit - 1
end
delete all
resume
setplot const
let trim_code = code[4]*16 + code[3]*8 + code[2]*4 + code[1]*2 + code[0]
echo "trim_code = $&trim_code"

* trip point at TAP with the found code and CAL low, cold and then hot
* Eight decisions a try and the last one read, so that the inputs carry the kick of a running
* loop as they did during the search.
alterparam bcal = 0
let level = code[4]
alterparam b4 = $&level
let level = code[3]
alterparam b3 = $&level
let level = code[2]
alterparam b2 = $&level
let level = code[1]
alterparam b1 = $&level
let level = code[0]
alterparam b0 = $&level
set half = 0.81
foreach case 1 2
  if $case = 2
    alterparam vsup = 1.98
    option temp=85
    set half = 0.99
  end
  let lo = -8m
  let hi = 8m
  set lo = "$&lo"
  set hi = "$&hi"
  let k = 0
  while k < 12
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam dv = $midv
    reset
    tran 100p 196n
    let cmp_now = v(cmp)[length(v(cmp))-1]
    set cval = "$&cmp_now"
    setplot const
    if $cval > $half
      set hi = $midv
    else
      set lo = $midv
    end
    let k = k + 1
  end
  let residual = ($lo + $hi)/2*1000
  if $case = 1
    echo "residual_cold_mv = $&residual"
  else
    echo "residual_hot_mv = $&residual"
  end
end
.endc

.end
