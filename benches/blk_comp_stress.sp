nb_comp stress on every 1.8 V device
* INP is held at -0.45 V, at -2 mV and at +0.45 V for 60 ns each, with the corner's
* strobe. One column a thin-oxide device, the largest voltage between any two of its
* terminals at each time point, goes to the 1 ns rule of tools/stress.tcl.

.param din=0

vdd vdd 0 {vdd}

* strobe as wide as the drawn nb_nov makes it at the corner's supply (blk_nov_stop, extracted)
.param strobe_width={vdd < 1.7 ? 13.5n : (vdd > 1.9 ? 7.2n : 9.6n)}
vstb strobe 0 pulse(0 {vdd} 5n 0.3n 0.3n {strobe_width} 25n)

* The input is held rather than stepped, since TAP moves over microseconds.
vinp inp_pin 0 {din}
vinn inn_pin 0 0

* trim code 16 with CAL high, so both polarities of every trim line are present
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vcal cal 0 {vdd}

xdut vdd 0 strobe inp_pin inn_pin t4 t3 t2 t1 t0 cal cmp nb_comp
* sky130_fd_sc_hd buffer input and a short wire
ccmp cmp 0 5f

.ic v(cmp)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
define max2(p, q) (p + q + abs(p - q)) / 2

set case = 1
foreach vin -0.45 -2m 0.45
  alterparam din = $vin
  reset
  tran 5p 60n
  let gnd = 0*v(vdd)

  * terminal pairs, one device a line, in the order of the netlist
  let xsa_p = max2(max2(abs(v(strobe) - v(vdd)), abs(v(strobe) - v(xdut.strobe_b))), abs(v(vdd) - v(xdut.strobe_b)))
  let xsa_n = max2(max2(abs(gnd - v(strobe)), abs(gnd - v(xdut.strobe_b))), abs(v(strobe) - v(xdut.strobe_b)))
  let xsb_p = max2(max2(abs(v(vdd) - v(xdut.strobe_b)), abs(v(vdd) - v(xdut.strobe_d))), abs(v(xdut.strobe_b) - v(xdut.strobe_d)))
  let xsb_n = max2(max2(abs(gnd - v(xdut.strobe_b)), abs(gnd - v(xdut.strobe_d))), abs(v(xdut.strobe_b) - v(xdut.strobe_d)))
  let xsi_p = max2(max2(abs(v(vdd) - v(xdut.reset)), abs(v(vdd) - v(xdut.strobe_d))), abs(v(xdut.reset) - v(xdut.strobe_d)))
  let xsi_n = max2(max2(abs(gnd - v(xdut.reset)), abs(gnd - v(xdut.strobe_d))), abs(v(xdut.reset) - v(xdut.strobe_d)))
  let xtail = max2(max2(abs(v(vdd) - v(xdut.reset)), abs(v(vdd) - v(xdut.tail))), abs(v(xdut.reset) - v(xdut.tail)))
  let xstop = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.common)), abs(v(vdd) - v(xdut.decided))), abs(v(vdd) - v(xdut.tail))), abs(v(xdut.common) - v(xdut.decided))), abs(v(xdut.common) - v(xdut.tail))), abs(v(xdut.decided) - v(xdut.tail)))
  let xd_p1 = max2(max2(abs(v(vdd) - v(xdut.latch_p)), abs(v(vdd) - v(xdut.nor1))), abs(v(xdut.latch_p) - v(xdut.nor1)))
  let xd_p2 = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.latch_n)), abs(v(vdd) - v(xdut.nor1))), abs(v(vdd) - v(xdut.undecided))), abs(v(xdut.latch_n) - v(xdut.nor1))), abs(v(xdut.latch_n) - v(xdut.undecided))), abs(v(xdut.nor1) - v(xdut.undecided)))
  let xd_n1 = max2(max2(abs(gnd - v(xdut.latch_p)), abs(gnd - v(xdut.undecided))), abs(v(xdut.latch_p) - v(xdut.undecided)))
  let xd_n2 = max2(max2(abs(gnd - v(xdut.latch_n)), abs(gnd - v(xdut.undecided))), abs(v(xdut.latch_n) - v(xdut.undecided)))
  let xd_ip = max2(max2(abs(v(vdd) - v(xdut.decided)), abs(v(vdd) - v(xdut.undecided))), abs(v(xdut.decided) - v(xdut.undecided)))
  let xd_in = max2(max2(abs(gnd - v(xdut.decided)), abs(gnd - v(xdut.undecided))), abs(v(xdut.decided) - v(xdut.undecided)))
  let xlp_p = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.drain_p)), abs(v(vdd) - v(xdut.latch_n))), abs(v(vdd) - v(xdut.latch_p))), abs(v(xdut.drain_p) - v(xdut.latch_n))), abs(v(xdut.drain_p) - v(xdut.latch_p))), abs(v(xdut.latch_n) - v(xdut.latch_p)))
  let xlp_n = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.drain_n)), abs(v(vdd) - v(xdut.latch_n))), abs(v(vdd) - v(xdut.latch_p))), abs(v(xdut.drain_n) - v(xdut.latch_n))), abs(v(xdut.drain_n) - v(xdut.latch_p))), abs(v(xdut.latch_n) - v(xdut.latch_p)))
  let xln_p = max2(max2(abs(gnd - v(xdut.latch_n)), abs(gnd - v(xdut.latch_p))), abs(v(xdut.latch_n) - v(xdut.latch_p)))
  let xln_n = max2(max2(abs(gnd - v(xdut.latch_n)), abs(gnd - v(xdut.latch_p))), abs(v(xdut.latch_n) - v(xdut.latch_p)))
  let xrs1 = max2(max2(abs(gnd - v(xdut.drain_p)), abs(gnd - v(xdut.reset))), abs(v(xdut.drain_p) - v(xdut.reset)))
  let xrs2 = max2(max2(abs(gnd - v(xdut.drain_n)), abs(gnd - v(xdut.reset))), abs(v(xdut.drain_n) - v(xdut.reset)))
  let xrs3 = max2(max2(abs(gnd - v(xdut.latch_p)), abs(gnd - v(xdut.reset))), abs(v(xdut.latch_p) - v(xdut.reset)))
  let xrs4 = max2(max2(abs(gnd - v(xdut.latch_n)), abs(gnd - v(xdut.reset))), abs(v(xdut.latch_n) - v(xdut.reset)))
  let xsw0_p = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.common)), abs(v(vdd) - v(xdut.seg0_p))), abs(v(vdd) - v(xdut.trim0_bar))), abs(v(xdut.common) - v(xdut.seg0_p))), abs(v(xdut.common) - v(xdut.trim0_bar))), abs(v(xdut.seg0_p) - v(xdut.trim0_bar)))
  let xsw0_n = max2(max2(max2(max2(max2(abs(v(t0) - v(vdd)), abs(v(t0) - v(xdut.common))), abs(v(t0) - v(xdut.seg0_n))), abs(v(vdd) - v(xdut.common))), abs(v(vdd) - v(xdut.seg0_n))), abs(v(xdut.common) - v(xdut.seg0_n)))
  let xsw1_p = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.common)), abs(v(vdd) - v(xdut.seg1_p))), abs(v(vdd) - v(xdut.trim1_bar))), abs(v(xdut.common) - v(xdut.seg1_p))), abs(v(xdut.common) - v(xdut.trim1_bar))), abs(v(xdut.seg1_p) - v(xdut.trim1_bar)))
  let xsw1_n = max2(max2(max2(max2(max2(abs(v(t1) - v(vdd)), abs(v(t1) - v(xdut.common))), abs(v(t1) - v(xdut.seg1_n))), abs(v(vdd) - v(xdut.common))), abs(v(vdd) - v(xdut.seg1_n))), abs(v(xdut.common) - v(xdut.seg1_n)))
  let xsw2_p = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.common)), abs(v(vdd) - v(xdut.seg2_p))), abs(v(vdd) - v(xdut.trim2_bar))), abs(v(xdut.common) - v(xdut.seg2_p))), abs(v(xdut.common) - v(xdut.trim2_bar))), abs(v(xdut.seg2_p) - v(xdut.trim2_bar)))
  let xsw2_n = max2(max2(max2(max2(max2(abs(v(t2) - v(vdd)), abs(v(t2) - v(xdut.common))), abs(v(t2) - v(xdut.seg2_n))), abs(v(vdd) - v(xdut.common))), abs(v(vdd) - v(xdut.seg2_n))), abs(v(xdut.common) - v(xdut.seg2_n)))
  let xsw3_p = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.common)), abs(v(vdd) - v(xdut.seg3_p))), abs(v(vdd) - v(xdut.trim3_bar))), abs(v(xdut.common) - v(xdut.seg3_p))), abs(v(xdut.common) - v(xdut.trim3_bar))), abs(v(xdut.seg3_p) - v(xdut.trim3_bar)))
  let xsw3_n = max2(max2(max2(max2(max2(abs(v(t3) - v(vdd)), abs(v(t3) - v(xdut.common))), abs(v(t3) - v(xdut.seg3_n))), abs(v(vdd) - v(xdut.common))), abs(v(vdd) - v(xdut.seg3_n))), abs(v(xdut.common) - v(xdut.seg3_n)))
  let xsw4_p = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.common)), abs(v(vdd) - v(xdut.seg4_p))), abs(v(vdd) - v(xdut.trim4_bar))), abs(v(xdut.common) - v(xdut.seg4_p))), abs(v(xdut.common) - v(xdut.trim4_bar))), abs(v(xdut.seg4_p) - v(xdut.trim4_bar)))
  let xsw4_n = max2(max2(max2(max2(max2(abs(v(t4) - v(vdd)), abs(v(t4) - v(xdut.common))), abs(v(t4) - v(xdut.seg4_n))), abs(v(vdd) - v(xdut.common))), abs(v(vdd) - v(xdut.seg4_n))), abs(v(xdut.common) - v(xdut.seg4_n)))
  let xsw_cal = max2(max2(max2(max2(max2(abs(v(vdd) - v(xdut.cal_bar)), abs(v(vdd) - v(xdut.common))), abs(v(vdd) - v(xdut.seg_cal))), abs(v(xdut.cal_bar) - v(xdut.common))), abs(v(xdut.cal_bar) - v(xdut.seg_cal))), abs(v(xdut.common) - v(xdut.seg_cal)))
  let xsw_center = max2(max2(max2(max2(max2(abs(gnd - v(vdd)), abs(gnd - v(xdut.common))), abs(gnd - v(xdut.seg_center))), abs(v(vdd) - v(xdut.common))), abs(v(vdd) - v(xdut.seg_center))), abs(v(xdut.common) - v(xdut.seg_center)))
  let xsw_spare = max2(max2(abs(v(vdd) - v(xdut.common)), abs(v(vdd) - v(xdut.seg_spare))), abs(v(xdut.common) - v(xdut.seg_spare)))
  let xitrim0_p = max2(max2(abs(v(t0) - v(vdd)), abs(v(t0) - v(xdut.trim0_bar))), abs(v(vdd) - v(xdut.trim0_bar)))
  let xitrim0_n = max2(max2(abs(gnd - v(t0)), abs(gnd - v(xdut.trim0_bar))), abs(v(t0) - v(xdut.trim0_bar)))
  let xitrim1_p = max2(max2(abs(v(t1) - v(vdd)), abs(v(t1) - v(xdut.trim1_bar))), abs(v(vdd) - v(xdut.trim1_bar)))
  let xitrim1_n = max2(max2(abs(gnd - v(t1)), abs(gnd - v(xdut.trim1_bar))), abs(v(t1) - v(xdut.trim1_bar)))
  let xitrim2_p = max2(max2(abs(v(t2) - v(vdd)), abs(v(t2) - v(xdut.trim2_bar))), abs(v(vdd) - v(xdut.trim2_bar)))
  let xitrim2_n = max2(max2(abs(gnd - v(t2)), abs(gnd - v(xdut.trim2_bar))), abs(v(t2) - v(xdut.trim2_bar)))
  let xitrim3_p = max2(max2(abs(v(t3) - v(vdd)), abs(v(t3) - v(xdut.trim3_bar))), abs(v(vdd) - v(xdut.trim3_bar)))
  let xitrim3_n = max2(max2(abs(gnd - v(t3)), abs(gnd - v(xdut.trim3_bar))), abs(v(t3) - v(xdut.trim3_bar)))
  let xitrim4_p = max2(max2(abs(v(t4) - v(vdd)), abs(v(t4) - v(xdut.trim4_bar))), abs(v(vdd) - v(xdut.trim4_bar)))
  let xitrim4_n = max2(max2(abs(gnd - v(t4)), abs(gnd - v(xdut.trim4_bar))), abs(v(t4) - v(xdut.trim4_bar)))
  let xical_p = max2(max2(abs(v(cal) - v(vdd)), abs(v(cal) - v(xdut.cal_bar))), abs(v(vdd) - v(xdut.cal_bar)))
  let xical_n = max2(max2(abs(gnd - v(cal)), abs(gnd - v(xdut.cal_bar))), abs(v(cal) - v(xdut.cal_bar)))
  let xq_p1 = max2(max2(abs(v(vdd) - v(xdut.latch_p)), abs(v(vdd) - v(xdut.q1))), abs(v(xdut.latch_p) - v(xdut.q1)))
  let xq_p3 = max2(max2(abs(v(strobe) - v(vdd)), abs(v(strobe) - v(xdut.q1))), abs(v(vdd) - v(xdut.q1)))
  let xq_p2 = max2(max2(max2(max2(max2(abs(v(cmp) - v(vdd)), abs(v(cmp) - v(xdut.cmp_b))), abs(v(cmp) - v(xdut.q1))), abs(v(vdd) - v(xdut.cmp_b))), abs(v(vdd) - v(xdut.q1))), abs(v(xdut.cmp_b) - v(xdut.q1)))
  let xq_n1 = max2(max2(max2(max2(max2(abs(gnd - v(cmp)), abs(gnd - v(xdut.latch_p))), abs(gnd - v(xdut.qn1))), abs(v(cmp) - v(xdut.latch_p))), abs(v(cmp) - v(xdut.qn1))), abs(v(xdut.latch_p) - v(xdut.qn1)))
  let xq_n3 = max2(max2(abs(gnd - v(strobe)), abs(gnd - v(xdut.qn1))), abs(v(strobe) - v(xdut.qn1)))
  let xq_n4 = max2(max2(abs(gnd - v(vdd)), abs(gnd - v(xdut.qn1))), abs(v(vdd) - v(xdut.qn1)))
  let xq_n2 = max2(max2(abs(gnd - v(cmp)), abs(gnd - v(xdut.cmp_b))), abs(v(cmp) - v(xdut.cmp_b)))
  let xqb_p1 = max2(max2(abs(v(vdd) - v(xdut.latch_n)), abs(v(vdd) - v(xdut.qb1))), abs(v(xdut.latch_n) - v(xdut.qb1)))
  let xqb_p3 = max2(max2(abs(v(strobe) - v(vdd)), abs(v(strobe) - v(xdut.qb1))), abs(v(vdd) - v(xdut.qb1)))
  let xqb_p2 = max2(max2(max2(max2(max2(abs(v(cmp) - v(vdd)), abs(v(cmp) - v(xdut.cmp_b))), abs(v(cmp) - v(xdut.qb1))), abs(v(vdd) - v(xdut.cmp_b))), abs(v(vdd) - v(xdut.qb1))), abs(v(xdut.cmp_b) - v(xdut.qb1)))
  let xqb_n1 = max2(max2(max2(max2(max2(abs(gnd - v(xdut.cmp_b)), abs(gnd - v(xdut.latch_n))), abs(gnd - v(xdut.qbn1))), abs(v(xdut.cmp_b) - v(xdut.latch_n))), abs(v(xdut.cmp_b) - v(xdut.qbn1))), abs(v(xdut.latch_n) - v(xdut.qbn1)))
  let xqb_n3 = max2(max2(abs(gnd - v(strobe)), abs(gnd - v(xdut.qbn1))), abs(v(strobe) - v(xdut.qbn1)))
  let xqb_n4 = max2(max2(abs(gnd - v(vdd)), abs(gnd - v(xdut.qbn1))), abs(v(vdd) - v(xdut.qbn1)))
  let xqb_n2 = max2(max2(abs(gnd - v(cmp)), abs(gnd - v(xdut.cmp_b))), abs(v(cmp) - v(xdut.cmp_b)))
  set stress_devices = ( xsa_p xsa_n xsb_p xsb_n xsi_p xsi_n xtail xstop xd_p1 xd_p2 xd_n1 xd_n2 xd_ip xd_in xlp_p xlp_n xln_p xln_n xrs1 xrs2 xrs3 xrs4 xsw0_p xsw0_n xsw1_p xsw1_n xsw2_p xsw2_n xsw3_p xsw3_n xsw4_p xsw4_n xsw_cal xsw_center xsw_spare xitrim0_p xitrim0_n xitrim1_p xitrim1_n xitrim2_p xitrim2_n xitrim3_p xitrim3_n xitrim4_p xitrim4_n xical_p xical_n xq_p1 xq_p3 xq_p2 xq_n1 xq_n3 xq_n4 xq_n2 xqb_p1 xqb_p3 xqb_p2 xqb_n1 xqb_n3 xqb_n4 xqb_n2 )

  if $case = 1
    wrdata stress_1.txt $stress_devices
  end
  if $case = 2
    wrdata stress_2.txt $stress_devices
  end
  if $case = 3
    wrdata stress_3.txt $stress_devices
  end
  let worst = 0
  foreach device $stress_devices
    let peak = vecmax($device)
    if peak > worst
      let worst = peak
    end
  end
  echo "case $case, INP $vin V: raw peak $&worst V"
  let next = $case + 1
  set case = "$&next"
end
.endc

.end
