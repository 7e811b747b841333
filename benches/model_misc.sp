Namib-Bias model: divider ratio and current, clamp on-resistance, POR release after the supply ramp

vdd vdd 0 {vdd}

* divider with the rail swept, VREF through 1 kohm
vref vref_src 0 {vref}
rref vref_src vref 1k
xdiv vdd 0 vref vdd tap inn vdiv nb_div
vdiv vdiv 0 -1.2
cw_tap tap 0 5f

* clamp with its gate at VON, the rail 50 mV below ground
xvon vdd 0 von nb_von
xclamp vclamp 0 von vdd nb_clamp
vclamp vclamp 0 -0.05

* POR on the rail bench's supply ramp, 200 ns through 1 ohm, into its sc_hd buffer
vramp ramp_src 0 pwl(0 0 200n {vdd})
rramp ramp_src ramp 1
xpor ramp 0 vref por_ok nb_por
xbpor por_ok 0 0 ramp ramp por_d sky130_fd_sc_hd__buf_1

.control
set num_threads=1

dc vdiv -1.3 -1.1 0.1
let tap_lo = v(tap)[0]
let tap_hi = v(tap)[2]
let slope = (tap_hi - tap_lo)/0.2
let div_k = 1 - slope
let div_vref = (tap_hi - slope*(-1.1))/div_k
let div_res = 0.2/abs(i(vdiv)[2] - i(vdiv)[0])
let clamp_res = 0.05/abs(i(vclamp)[1])
echo "div_k = $&div_k"
echo "div_vref = $&div_vref"
echo "div_res = $&div_res"
echo "clamp_res = $&clamp_res"

tran 5n 4u
meas tran por_time when v(por_d)=0.9 rise=1
echo "por_time = $&por_time"
.endc
.end
