nb_div block bench
* Ratio at the rail, current, leg switch drop and off state, compensation step.

.param rvref=1k von=1 vneg_dc=-1.2

vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rvref vref_src vref {rvref}
von div_on 0 {von*vdd}
vneg vneg 0 dc {vneg_dc} pwl(0 {vneg_dc} 1u {vneg_dc} 1.0001u {vneg_dc-0.01})

xdut vdd 0 vref div_on tap inn vneg nb_div

.control
set num_threads=1

* rail at which TAP crosses zero, with the 1 kohm source
dc vneg -1.25 -1.15 0.5m
meas dc vneg_tap0 when v(tap)=0
let rail_err_mv = (vneg_tap0 + 1.2)*1000
echo "rail_err_mv = $&rail_err_mv"

* the same without the source resistance
alterparam rvref = 1m
reset
dc vneg -1.25 -1.15 0.5m
meas dc vneg_tap0_ideal when v(tap)=0
let rail_err_ideal_mv = (vneg_tap0_ideal + 1.2)*1000
echo "rail_err_ideal_mv = $&rail_err_ideal_mv"

* operating point at -1.2 V
alterparam rvref = 1k
reset
op
let idiv_ua = i(vneg)*1e6
let switch_drop_mv = (v(vref) - v(xdut.top))*1000
let source_drop_mv = (v(vref_src) - v(vref))*1000
let tap_mv = v(tap)*1000
let inn_mv = v(inn)*1000
let ivdd_na = -i(vdd)*1e9
echo "idiv_ua = $&idiv_ua"
echo "switch_drop_mv = $&switch_drop_mv"
echo "source_drop_mv = $&source_drop_mv"
echo "tap_mv = $&tap_mv"
echo "inn_mv = $&inn_mv"
echo "ivdd_div_na = $&ivdd_na"

* leg switched off
alterparam von = 0
reset
op
let top_off_mv = v(xdut.top)*1000
let ivref_off_na = -i(vref)*1e9
echo "top_off_mv = $&top_off_mv"
echo "ivref_off_na = $&ivref_off_na"

* 10 mV step on VNEG at 1 us, TAP just after the step against its final value
alterparam von = 1
reset
tran 1n 4u
meas tran tap_before find v(tap) at=0.99u
meas tran tap_fast find v(tap) at=1.02u
meas tran tap_late find v(tap) at=4u
let step_fast_ratio = (tap_fast - tap_before)/(-0.01)
let step_late_ratio = (tap_late - tap_before)/(-0.01)
echo "step_fast_ratio = $&step_fast_ratio"
echo "step_late_ratio = $&step_late_ratio"
.endc

.end
