Namib-Bias model: nb_pump charge per transfer against VNEG, main pump alone and with the boost pump

* CLK through 50 ohm with 1 ns edges, CMP held high so the plates swap on every decision
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclk clk_src clk 50
vhi hi 0 {vdd}
vlo lo 0 0

* VNEG steps, 300 ns a level, the same on both pumps
.param tl=300n
vstep vstep 0 pwl(0 0 {1*tl} 0 {1*tl+1n} -0.2 {2*tl} -0.2 {2*tl+1n} -0.4 {3*tl} -0.4 {3*tl+1n} -0.6
+ {4*tl} -0.6 {4*tl+1n} -0.8 {5*tl} -0.8 {5*tl+1n} -0.9 {6*tl} -0.9 {6*tl+1n} -1.0 {7*tl} -1.0
+ {7*tl+1n} -1.1 {8*tl} -1.1 {8*tl+1n} -1.2 {9*tl} -1.2 {9*tl+1n} -1.3 {10*tl} -1.3)
vboost_rail vstep vboost 0
valone_rail vstep valone 0

* BOOST high: main and boost pumps on vboost
xbufa hi 0 0 vdd vdd boost sky130_fd_sc_hd__buf_1
xnova vdd 0 clk hi hi hi boost strobea b1 b2 b3 b4 nb_nov
cstrobea strobea 0 40f
xmain 0 b1 b2 vboost vdd xmain_w1 xmain_w2 xmain_n1 xmain_n2 nb_pump
xmain_wells 0 vdd xmain_w1 xmain_w2 xmain_n1 xmain_n2 nb_pump_wells
xboost 0 b3 b4 vboost vdd xboost_w1 xboost_w2 xboost_n1 xboost_n2 nb_pump
xboost_wells 0 vdd xboost_w1 xboost_w2 xboost_n1 xboost_n2 nb_pump_wells

* BOOST low: main pump alone on valone, B3/B4 into their flying caps' worth of load
xbufs lo 0 0 vdd vdd noboost sky130_fd_sc_hd__buf_1
xnovs vdd 0 clk hi hi hi noboost strobes s1 s2 s3 s4 nb_nov
cstrobes strobes 0 40f
cs3 s3 0 1p
cs4 s4 0 1p
xalone 0 s1 s2 valone vdd xalone_w1 xalone_w2 xalone_n1 xalone_n2 nb_pump
xalone_wells 0 vdd xalone_w1 xalone_w2 xalone_n1 xalone_n2 nb_pump_wells

* wire loads as in namib_analog
cw_b1 b1 0 15f
cw_b2 b2 0 15f
cw_b3 b3 0 15f
cw_b4 b4 0 15f
cw_s1 s1 0 15f
cw_s2 s2 0 15f

.ic v(xnova.q)=0 v(xnova.qb)={vdd} v(xnova.m)=0 v(xnova.mb)={vdd}
+ v(xnovs.q)=0 v(xnovs.qb)={vdd} v(xnovs.m)=0 v(xnovs.mb)={vdd}

.control
set num_threads=1
save i(vboost_rail) i(valone_rail)
tran 0.1n 3u

* Each level is read over its last 150 ns, six decisions, so each transfer is 25 ns of current.
* Current out of VNEG flows from the rail source into the pump, so i(source) is positive.
let level = 0
while level < 10
  let t0 = (level + 1)*300n - 150n
  let t1 = (level + 1)*300n
  meas tran ia avg i(valone_rail) from=$&t0 to=$&t1
  meas tran ib avg i(vboost_rail) from=$&t0 to=$&t1
  let qa = ia*25n
  let qb = ib*25n
  echo "q_main_$&level = $&qa"
  echo "q_both_$&level = $&qb"
  let level = level + 1
end
.endc
.end
