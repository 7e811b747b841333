nb_pump start-up from 0 V into the reservoir and 240 kohm
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
vhi hi 0 {vdd}
xnov vdd 0 clk hi hi hi strobe b1 b2 nb_nov
cstrobe strobe 0 40f
xdut 0 b1 b2 vneg vdd nb_pump
xres vneg 0 nb_cres
rload vneg 0 240k
.ic v(xnov.q)=0 v(xnov.qb)={vdd} v(xnov.m)=0 v(xnov.mb)={vdd} v(vneg)=0

.control
tran 0.1n 14u
meas tran t114 when v(vneg)=-1.14 cross=1
meas tran v_end find v(vneg) at=14u
let t_start_us = t114*1e6
echo "t_start_us = $&t_start_us"
echo "v_end = $&v_end"
.endc
.end
