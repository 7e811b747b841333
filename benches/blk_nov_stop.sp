nb_nov plates stopping on EN, the drawn cell alone
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)

* EN is low first to clear the flop and the boost latch, and rises 20 ns after a clock edge,
* clear of even a long strobe. It falls 3 ns after the clock edge at 285 ns, inside a strobe
* and with Q high after seven toggles.
ven en_src 0 pwl(0 0 105n 0 106n {vdd} 287.5n {vdd} 288.5n 0)
ren en_src en 50
vboost boost_src 0 pwl(0 0 50n 0 51n {vdd})
rboost boost_src boost 50
vcmp cmp 0 {vdd}
vpen pen 0 {vdd}

xdut vdd 0 clk cmp pen en boost strobe b1 b2 b3 b4 nb_nov
cstrobe strobe 0 40f
cb1 b1 0 1p
cb2 b2 0 1p
cb3 b3 0 1p
cb4 b4 0 1p

.control
set num_threads=1
tran 50p 0.45u
let half = v(vdd)[0]/2

* strobe width at a rising and a falling clock edge
meas tran sw_rise trig v(strobe) val=$&half rise=3 targ v(strobe) val=$&half fall=3
meas tran sw_fall trig v(strobe) val=$&half rise=4 targ v(strobe) val=$&half fall=4
let strobe_rise_ns = sw_rise*1e9
let strobe_fall_ns = sw_fall*1e9

* plate edges of all four plates
let n = length(time)
let step_time = time[1,n-1]
let edges = step_time * 0
foreach plate b1 b2 b3 b4
  let high = v($plate) gt $&half
  let edges = edges + abs(high[1,n-1] - high[0,n-2])
end
let edges_on = mean(edges * (step_time gt 106n) * (step_time lt 288n)) * (n - 1)

* last edge after EN falls, and any edge from 10 ns on
let en_edge = edges * (step_time gt 288n) * (step_time - 288n)
let en_edge_ns = vecmax(en_edge) * 1e9
let edges_after_en = mean(edges * (step_time gt 298n)) * (n - 1)

echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "edges_on = $&edges_on"
echo "en_edge_ns = $&en_edge_ns"
echo "edges_after_en = $&edges_after_en"
.endc
.end
