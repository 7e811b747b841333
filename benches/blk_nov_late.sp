nb_nov plate swap against a decision that arrives late in the strobe
.param t_up = 250n
.param t_down = 275n
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)

* EN clears the flop and rises clear of any strobe. In the second run CMP rises when the
* decision at the rising clock edge of 250 ns is due and falls when the next one is due, so
* exactly one swap belongs to the first decision and none to the second.
ven en_src 0 pwl(0 0 105n 0 106n {vdd})
ren en_src en 50
vboost boost 0 0
vpen pen 0 {vdd}
vcmp cmp_src 0 pwl(0 0 {t_up - 0.05n} 0 {t_up + 0.05n} {vdd} {t_down - 0.05n} {vdd} {t_down + 0.05n} 0)
rcmp cmp_src cmp 50

xdut vdd 0 clk cmp pen en boost strobe b1 b2 b3 b4 nb_nov
cstrobe strobe 0 40f
cb1 b1 0 1p
cb2 b2 0 1p
cb3 b3 0 1p
cb4 b4 0 1p

.control
set num_threads=1
let half = 0

* first run with CMP high from the start: strobe widths and swap delay
alterparam t_up = 150n
alterparam t_down = 1u
reset
tran 50p 0.35u
let half = v(vdd)[0]/2
meas tran clk_up when v(clk)=$&half rise=6
meas tran clk_dn when v(clk)=$&half fall=5
meas tran st_up when v(strobe)=$&half rise=1 td=249n
meas tran sw_up trig v(strobe) val=$&half rise=1 td=249n targ v(strobe) val=$&half fall=1 td=249n
meas tran sw_dn trig v(strobe) val=$&half rise=1 td=274n targ v(strobe) val=$&half fall=1 td=274n
meas tran b1_up when v(b1)=$&half cross=1 td=249n
meas tran b1_dn when v(b1)=$&half cross=1 td=274n
let strobe_rise_ns = sw_up * 1e9
let strobe_fall_ns = sw_dn * 1e9
let swap_rise_ns = (b1_up - clk_up) * 1e9
let swap_fall_ns = (b1_dn - clk_dn) * 1e9
let lead_rise = st_up + sw_up - b1_up
let lead_fall = clk_dn + sw_dn - b1_dn
let swap_lead_ns = lead_rise * 1e9
if lead_fall < lead_rise
  let swap_lead_ns = lead_fall * 1e9
end
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "swap_rise_ns = $&swap_rise_ns"
echo "swap_fall_ns = $&swap_fall_ns"
echo "swap_lead_ns = $&swap_lead_ns"
