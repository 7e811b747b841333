nb_nov plate swap against a decision that arrives late in the strobe
.param t_up = 250n
.param t_down = 275n
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)

* fc is the flop clock, labelled in the drawn cell.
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

* first run, CMP high throughout: strobe widths and plate swap after each clock edge
alterparam t_up = 150n
alterparam t_down = 1u
reset
tran 50p 0.35u
let half = v(vdd)[0]/2
meas tran clk_up when v(clk)=$&half rise=6
meas tran clk_dn when v(clk)=$&half fall=6
meas tran st_up when v(strobe)=$&half rise=1 td=255n
meas tran st_dn when v(strobe)=$&half rise=1 td=280n
meas tran sw_up trig v(strobe) val=$&half rise=1 td=255n targ v(strobe) val=$&half fall=1 td=255n
meas tran sw_dn trig v(strobe) val=$&half rise=1 td=280n targ v(strobe) val=$&half fall=1 td=280n
meas tran fc_up when v(xdut.fc)=$&half fall=1 td=260n
meas tran fc_dn when v(xdut.fc)=$&half fall=1 td=285n
meas tran b1_up when v(b1)=$&half cross=1 td=260n
meas tran b1_dn when v(b1)=$&half cross=1 td=285n
let strobe_rise_ns = sw_up * 1e9
let strobe_fall_ns = sw_dn * 1e9
let swap_rise_ns = (b1_up - clk_up) * 1e9
let swap_fall_ns = (b1_dn - clk_dn) * 1e9

* how long before the end of the strobe the flop is clocked, the smaller of the two edges
let flop_rise_ns = (fc_up - clk_up) * 1e9
let flop_fall_ns = (fc_dn - clk_dn) * 1e9
let lead_up = st_up + sw_up - fc_up
let lead_dn = st_dn + sw_dn - fc_dn
let clock_lead_ns = lead_up * 1e9
if lead_dn < lead_up
  let clock_lead_ns = lead_dn * 1e9
end

echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "swap_rise_ns = $&swap_rise_ns"
echo "swap_fall_ns = $&swap_fall_ns"
echo "flop_rise_ns = $&flop_rise_ns"
echo "flop_fall_ns = $&flop_fall_ns"
echo "clock_lead_ns = $&clock_lead_ns"

* late decisions: CMP changes half a strobe after the strobe rises, the latest that the
* comparator may decide, once after a rising and once after a falling clock edge
* Each tran makes a new plot, so the times travel as variables.
let due_up = st_up + sw_up / 2
let due_dn = st_dn + sw_dn / 2
let due_next = due_up + 50n
set half = "$&half"
set due_up = "$&due_up"
set due_dn = "$&due_dn"
set due_next = "$&due_next"
set clk_up = "$&clk_up"
set clk_dn = "$&clk_dn"
set late_swaps = 0
set late_swap_ns = 0
foreach pair 1 2
  if $pair = 1
    alterparam t_up = $due_up
    alterparam t_down = $due_dn
    set clock = $clk_up
  else
    alterparam t_up = $due_dn
    alterparam t_down = $due_next
    set clock = $clk_dn
  end
  reset
  tran 50p 0.35u
  let n = length(time)
  let high = v(b1) gt $half
  let step_time = time[1,n-1]
  let edges = abs(high[1,n-1] - high[0,n-2]) * (step_time gt $clock)
  let count = $late_swaps + mean(edges) * (n - 1)
  meas tran b1_late when v(b1)=$half cross=1 td=$clock
  let delay = (b1_late - $clock) * 1e9
  let worst = $late_swap_ns
  if delay > worst
    let worst = delay
  end
  set late_swaps = "$&count"
  set late_swap_ns = "$&worst"
end
echo "late_swaps = $late_swaps"
echo "late_swap_ns = $late_swap_ns"
.endc
.end
