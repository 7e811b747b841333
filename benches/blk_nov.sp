nb_nov strobe, toggle, plate drive, boost plates and current
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)

* CMP high for 1 us, low for 1 us, then high again; EN falls at 2.638 us, inside a strobe
vcmp cmp 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
ven en_src 0 pwl(0 {vdd} 2.6375u {vdd} 2.6385u 0)
ren en_src en 50
vpen pen 0 {vdd}

* BOOST through the sc_hd buffer that drives it in the IP: high from 0.55 us, falls at 0.8131 us
* between two plate edges, high again from 2.2 us
vboost boost_src 0 pwl(0 0 0.55u 0 0.5502u {vdd} 0.8131u {vdd} 0.8133u 0 2.2u 0 2.2002u {vdd})
xbuf boost_src 0 0 vdd vdd boost sky130_fd_sc_hd__buf_1

xdut vdd 0 clk cmp pen en boost strobe b1 b2 b3 b4 nb_nov
cstrobe strobe 0 40f
cb1 b1 0 1p
cb2 b2 0 1p
cb3 b3 0 1p
cb4 b4 0 1p
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.m)=0 v(xdut.mb)={vdd} v(b1)=0 v(b2)={vdd}
+ v(xdut.x3)=0 v(xdut.y3)=0 v(xdut.y4)={vdd} v(b3)=0 v(b4)={vdd}

.control
set num_threads=1
tran 50p 3u
let half = v(vdd)[0]/2

* strobe width at a rising and a falling clock edge
meas tran sw_rise trig v(strobe) val=$&half rise=10 targ v(strobe) val=$&half fall=10
meas tran sw_fall trig v(strobe) val=$&half rise=11 targ v(strobe) val=$&half fall=11
let strobe_rise_ns = sw_rise*1e9
let strobe_fall_ns = sw_fall*1e9

* plate skew at two toggles
meas tran tb1a when v(b1)=$&half cross=10
meas tran tb2a when v(b2)=$&half cross=10
meas tran tb1b when v(b1)=$&half cross=11
meas tran tb2b when v(b2)=$&half cross=11
let skew_a_ps = (tb1a-tb2a)*1e12
let skew_b_ps = (tb1b-tb2b)*1e12

* strobe fall to plate edge
meas tran tsf when v(strobe)=$&half fall=10
let plate_delay_ns = (tb2a-tsf)*1e9

* boost plates against the main plates, at the third toggle after BOOST rises
meas tran tb1c when v(b1)=$&half cross=3 td=0.551u
meas tran tb2c when v(b2)=$&half cross=3 td=0.551u
meas tran tb3c when v(b3)=$&half cross=3 td=0.551u
meas tran tb4c when v(b4)=$&half cross=3 td=0.551u
let boost_lag_ps = (tb3c-tb1c)*1e12
let boost_skew_ps = (tb3c-tb4c)*1e12

* plate edges, counted in windows
let n = length(time)
let step_time = time[1,n-1]
let edges_main = step_time * 0
let edges_boost = step_time * 0
foreach plate b1 b2
  let high = v($plate) gt $&half
  let edges_main = edges_main + abs(high[1,n-1] - high[0,n-2])
end
foreach plate b3 b4
  let high = v($plate) gt $&half
  let edges_boost = edges_boost + abs(high[1,n-1] - high[0,n-2])
end

* boost window, and BOOST low from 2 ns after its fall until it rises again
let boosting = (step_time gt 0.56u) * (step_time lt 0.81u)
let boost_off = (step_time gt 0.8153u) * (step_time lt 2.2u)
let boost_edges_on = mean(edges_boost * boosting) * (n - 1)
let main_edges_on = mean(edges_main * boosting) * (n - 1)
let boost_edges_off = mean(edges_boost * boost_off) * (n - 1)

* EN stop: an edge within 10 ns of the EN fall is allowed, none later
let en_late = step_time gt 2.648u
let edges_after_en = mean((edges_main + edges_boost) * en_late) * (n - 1)
let en_edge = (edges_main + edges_boost) * (step_time gt 2.638u) * (step_time - 2.638u)
let en_edge_ns = vecmax(en_edge) * 1e9
meas tran b1_hi max v(b1) from=2.648u to=3u
meas tran b1_lo min v(b1) from=2.648u to=3u
let b1_swing_after_en = b1_hi-b1_lo

* supply current, toggling without boost (0.2-0.5 us) and idle (1.2-2 us)
meas tran iq_tog avg i(vdd) from=0.2u to=0.5u
meas tran iq_idle avg i(vdd) from=1.2u to=2u
let i_idle_ua = -iq_idle*1e6
let i_toggle_ua = -iq_tog*1e6
let plate_ua = 1p*v(vdd)[0]*20e6*2*1e6
let i_loss_ua = i_toggle_ua - plate_ua - i_idle_ua

* largest swing of any internal node
let hi = vecmax(v(b1))
let lo = vecmin(v(b1))
foreach n strobe b2 b3 b4 xdut.strb xdut.st xdut.ck xdut.ckb xdut.rd xdut.ckd xdut.ckdb xdut.xa xdut.xb xdut.xc xdut.t xdut.tn xdut.q xdut.qb xdut.qf xdut.m xdut.mb xdut.mf xdut.d xdut.p1g xdut.n1g xdut.p1i xdut.n1i xdut.p2g xdut.n2g xdut.p2i xdut.n2i xdut.a1x xdut.a1y xdut.b1x xdut.b1y xdut.d1sp xdut.d1sn xdut.enb xdut.l2x xdut.l6x xdut.gb xdut.g xdut.g1x xdut.x3 xdut.y3 xdut.y4 xdut.h1x xdut.p3g xdut.n3g xdut.p3i xdut.n3i xdut.p4g xdut.n4g xdut.p4i xdut.n4i xdut.c3x xdut.c3y xdut.f1x xdut.f1y
  let top = vecmax(v($n))
  let bot = vecmin(v($n))
  if top > hi
    let hi = top
  end
  if bot < lo
    let lo = bot
  end
end
let span_v = hi - lo

echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "skew_a_ps = $&skew_a_ps"
echo "skew_b_ps = $&skew_b_ps"
echo "plate_delay_ns = $&plate_delay_ns"
echo "boost_lag_ps = $&boost_lag_ps"
echo "boost_skew_ps = $&boost_skew_ps"
echo "main_edges_on = $&main_edges_on"
echo "boost_edges_on = $&boost_edges_on"
echo "boost_edges_off = $&boost_edges_off"
echo "en_edge_ns = $&en_edge_ns"
echo "edges_after_en = $&edges_after_en"
echo "b1_swing_after_en = $&b1_swing_after_en"
echo "i_idle_ua = $&i_idle_ua"
echo "i_toggle_ua = $&i_toggle_ua"
echo "i_loss_ua = $&i_loss_ua"
echo "span_v = $&span_v"
.endc
.end
