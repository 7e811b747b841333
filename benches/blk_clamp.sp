nb_clamp discharge and off leakage
vdd vdd 0 {vdd}

* discharge: G steps from VNEG to VDD at 100 ns
xres vneg 0 nb_cres
rload vneg 0 240k
vg g 0 pwl(0 -1.2 100n -1.2 101n {vdd})
xdut vneg 0 g vdd nb_clamp
.ic v(vneg)=-1.2

* off leakage: VNEG held at -1.2 V, G on VNEG
vneg2 vneg2 0 -1.2
vsense vss2 0 0
xoff vneg2 vss2 vneg2 vdd nb_clamp

.include $ROOT/benches/diodes_clamp.inc

.control
tran 1n 3u
meas tran t_1mv when v(vneg)=-1m cross=1
let t_settle_us = (t_1mv-100n)*1e6
meas tran v_end find v(vneg) at=3u
meas tran i_off avg i(vsense) from=2u to=3u
meas tran i_vneg avg i(vneg2) from=2u to=3u
let leak_channel_na = abs(i_off)*1e9
let leak_total_na = abs(i_vneg)*1e9
let v_end_mv = v_end*1e3
echo "t_settle_us = $&t_settle_us"
echo "v_end_mv = $&v_end_mv"
echo "leak_channel_na = $&leak_channel_na"
echo "leak_total_na = $&leak_total_na"
.endc
.end
