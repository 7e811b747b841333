nb_pump start-up from 0 V into the reservoir and loads, with and without the boost pump
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
vhi hi 0 {vdd}
vlo lo 0 0
vref vref_src 0 {vref}
rref vref_src vref 1k

* BOOST high: main and boost pumps on vboost
xbufa hi 0 0 vdd vdd boost sky130_fd_sc_hd__buf_1
xnova vdd 0 clk hi hi hi boost strobea b1 b2 b3 b4 nb_nov
cstrobea strobea 0 40f
xmain 0 b1 b2 vboost vdd xmain_w1 xmain_w2 xmain_n1 xmain_n2 nb_pump
xmain_wells 0 vdd xmain_w1 xmain_w2 xmain_n1 xmain_n2 nb_pump_wells
xboost 0 b3 b4 vboost vdd xboost_w1 xboost_w2 xboost_n1 xboost_n2 nb_pump
xboost_wells 0 vdd xboost_w1 xboost_w2 xboost_n1 xboost_n2 nb_pump_wells
xresa vboost 0 nb_cres
rloada vboost 0 240k
rdiva vboost vref 1.8Meg

* BOOST low: main pump alone on valone
xbufs lo 0 0 vdd vdd noboost sky130_fd_sc_hd__buf_1
xnovs vdd 0 clk hi hi hi noboost strobes s1 s2 s3 s4 nb_nov
cstrobes strobes 0 40f
cs3 s3 0 1p
cs4 s4 0 1p
xalone 0 s1 s2 valone vdd xalone_w1 xalone_w2 xalone_n1 xalone_n2 nb_pump
xalone_wells 0 vdd xalone_w1 xalone_w2 xalone_n1 xalone_n2 nb_pump_wells
xress valone 0 nb_cres
rloads valone 0 240k
rdivs valone vref 1.8Meg

.ic v(xnova.q)=0 v(xnova.qb)={vdd} v(xnova.m)=0 v(xnova.mb)={vdd} v(vboost)=0
+ v(xnovs.q)=0 v(xnovs.qb)={vdd} v(xnovs.m)=0 v(xnovs.mb)={vdd} v(valone)=0

.include $ROOT/benches/diodes_pump_start.inc

.control
set num_threads=1
save v(vboost) v(valone) i(vdd)
tran 5n 12u
meas tran t_boost when v(vboost)=-1.14 cross=1
meas tran t_alone when v(valone)=-1.14 cross=1
meas tran v_boost_end find v(vboost) at=11.9u
meas tran v_alone_end find v(valone) at=11.9u
let t_start_boost_us = t_boost*1e6
let t_start_alone_us = t_alone*1e6
let speedup = t_alone/t_boost
echo "t_start_boost_us = $&t_start_boost_us"
echo "t_start_alone_us = $&t_start_alone_us"
echo "speedup = $&speedup"
echo "v_boost_end = $&v_boost_end"
echo "v_alone_end = $&v_alone_end"
.endc
.end
