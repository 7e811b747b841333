nb_nov strobe, toggle, plate drive and current
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
* CMP high for 1 us, low for 1 us, then high again; EN falls at 2.613 us, inside a strobe
vcmp cmp 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
ven en 0 pwl(0 {vdd} 2.613u {vdd} 2.6132u 0)
vpen pen 0 {vdd}
xdut vdd 0 clk cmp pen en strobe b1 b2 nb_nov
cstrobe strobe 0 40f
cb1 b1 0 1p
cb2 b2 0 1p
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xdut.m)=0 v(xdut.mb)={vdd} v(b1)=0 v(b2)={vdd}

.control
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

* EN stop: the plates must stay put after EN falls inside a strobe
meas tran tlast when v(b1)=$&half cross=last
let en_last_edge_ns = (2.613u-tlast)*1e9
meas tran b1_hi max v(b1) from=2.614u to=3u
meas tran b1_lo min v(b1) from=2.614u to=3u
let b1_swing_after_en = b1_hi-b1_lo

* supply current, toggling (0.2-1 us) and idle (1.2-2 us)
meas tran iq_tog avg i(vdd) from=0.2u to=1u
meas tran iq_idle avg i(vdd) from=1.2u to=2u
let i_idle_ua = -iq_idle*1e6
let i_toggle_ua = -iq_tog*1e6
let plate_ua = 1p*v(vdd)[0]*20e6*2*1e6
let i_loss_ua = i_toggle_ua - plate_ua - i_idle_ua

* largest swing of any internal node
let hi = vecmax(v(b1))
let lo = vecmin(v(b1))
foreach n strobe b2 xdut.strb xdut.st xdut.ck xdut.ckb xdut.rd xdut.ckd xdut.ckdb xdut.xa xdut.xb xdut.xc xdut.t xdut.tn xdut.q xdut.qb xdut.qf xdut.m xdut.mb xdut.mf xdut.d xdut.p1g xdut.n1g xdut.p1i xdut.n1i xdut.p2g xdut.n2g xdut.p2i xdut.n2i xdut.a1x xdut.a1y xdut.b1x xdut.b1y xdut.d1sp xdut.d1sn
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
echo "en_last_edge_ns = $&en_last_edge_ns"
echo "b1_swing_after_en = $&b1_swing_after_en"
echo "i_idle_ua = $&i_idle_ua"
echo "i_toggle_ua = $&i_toggle_ua"
echo "i_loss_ua = $&i_loss_ua"
echo "span_v = $&span_v"
.endc
.end
