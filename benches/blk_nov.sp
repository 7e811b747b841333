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

* plate swap after the clock edge that set it off
meas tran tck when v(clk)=$&half cross=10
let swap_ns = (tb2a-tck)*1e9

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
foreach n strobe b2 b3 b4 xdut.strb xdut.fc xdut.fcb xdut.rt xdut.cku xdut.ckub xdut.u1sp xdut.u1sn xdut.wa xdut.wb xdut.wc xdut.ck xdut.ckb xdut.rd xdut.ckd xdut.ckdb xdut.xa xdut.xb xdut.xc xdut.t xdut.tn xdut.q xdut.qb xdut.qf xdut.m xdut.mb xdut.mf xdut.d xdut.p1g xdut.n1g xdut.p1i xdut.n1i xdut.p2g xdut.n2g xdut.p2i xdut.n2i xdut.a1x xdut.a1y xdut.b1x xdut.b1y xdut.d1sp xdut.d1sn xdut.enb xdut.l2x xdut.l6x xdut.gb xdut.g xdut.g1x xdut.x3 xdut.y3 xdut.y4 xdut.h1x xdut.p3g xdut.n3g xdut.p3i xdut.n3i xdut.p4g xdut.n4g xdut.p4i xdut.n4i xdut.c3x xdut.c3y xdut.f1x xdut.f1y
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

* stress: one column a device, the largest of its six terminal pairs, for tools/stress.tcl
define max2(p, q) (p + q + abs(p - q)) / 2
define min2(p, q) (p + q - abs(p - q)) / 2
define spread4(w, x, y, z) max2(max2(w, x), max2(y, z)) - min2(min2(w, x), min2(y, z))
let zero = 0 * v(vdd)
let s_i0n = spread4(v(xdut.ckb), v(clk), zero, zero)
let s_i0p = spread4(v(xdut.ckb), v(clk), v(vdd), v(vdd))
let s_i1n = spread4(v(xdut.ck), v(xdut.ckb), zero, zero)
let s_i1p = spread4(v(xdut.ck), v(xdut.ckb), v(vdd), v(vdd))
let s_d1sp = spread4(v(xdut.d1sp), zero, v(vdd), v(vdd))
let s_d1p = spread4(v(xdut.ckdb), v(xdut.rd), v(xdut.d1sp), v(vdd))
let s_d1n = spread4(v(xdut.ckdb), v(xdut.rd), v(xdut.d1sn), zero)
let s_d1sn = spread4(v(xdut.d1sn), v(vdd), zero, zero)
let s_d2p = spread4(v(xdut.ckd), v(xdut.ckdb), v(vdd), v(vdd))
let s_d2n = spread4(v(xdut.ckd), v(xdut.ckdb), zero, zero)
let s_x1p = spread4(v(xdut.xa), v(xdut.ck), v(vdd), v(vdd))
let s_x2p = spread4(v(xdut.xa), v(xdut.ckdb), v(vdd), v(vdd))
let s_x3p = spread4(v(xdut.strb), v(xdut.ckb), v(xdut.xa), v(vdd))
let s_x4p = spread4(v(xdut.strb), v(xdut.ckd), v(xdut.xa), v(vdd))
let s_x1n = spread4(v(xdut.strb), v(xdut.ck), v(xdut.xb), zero)
let s_x2n = spread4(v(xdut.xb), v(xdut.ckdb), zero, zero)
let s_x3n = spread4(v(xdut.strb), v(xdut.ckb), v(xdut.xc), zero)
let s_x4n = spread4(v(xdut.xc), v(xdut.ckd), zero, zero)
let s_s1p = spread4(v(strobe), v(xdut.strb), v(vdd), v(vdd))
let s_s1n = spread4(v(strobe), v(xdut.strb), zero, zero)
let s_u1sp = spread4(v(xdut.u1sp), zero, v(vdd), v(vdd))
let s_u1p = spread4(v(xdut.ckub), v(xdut.rt), v(xdut.u1sp), v(vdd))
let s_u1n = spread4(v(xdut.ckub), v(xdut.rt), v(xdut.u1sn), zero)
let s_u1sn = spread4(v(xdut.u1sn), v(vdd), zero, zero)
let s_u2p = spread4(v(xdut.cku), v(xdut.ckub), v(vdd), v(vdd))
let s_u2n = spread4(v(xdut.cku), v(xdut.ckub), zero, zero)
let s_w1p = spread4(v(xdut.wa), v(xdut.ck), v(vdd), v(vdd))
let s_w2p = spread4(v(xdut.wa), v(xdut.ckub), v(vdd), v(vdd))
let s_w3p = spread4(v(xdut.fcb), v(xdut.ckb), v(xdut.wa), v(vdd))
let s_w4p = spread4(v(xdut.fcb), v(xdut.cku), v(xdut.wa), v(vdd))
let s_w1n = spread4(v(xdut.fcb), v(xdut.ck), v(xdut.wb), zero)
let s_w2n = spread4(v(xdut.wb), v(xdut.ckub), zero, zero)
let s_w3n = spread4(v(xdut.fcb), v(xdut.ckb), v(xdut.wc), zero)
let s_w4n = spread4(v(xdut.wc), v(xdut.cku), zero, zero)
let s_s2p = spread4(v(xdut.fc), v(xdut.fcb), v(vdd), v(vdd))
let s_s2n = spread4(v(xdut.fc), v(xdut.fcb), zero, zero)
let s_t1p = spread4(v(xdut.tn), v(cmp), v(vdd), v(vdd))
let s_t2p = spread4(v(xdut.tn), v(pen), v(vdd), v(vdd))
let s_t3p = spread4(v(xdut.tn), v(en), v(vdd), v(vdd))
let s_t1n = spread4(v(xdut.tn), v(cmp), v(xdut.ta), zero)
let s_t2n = spread4(v(xdut.ta), v(pen), v(xdut.tb), zero)
let s_t3n = spread4(v(xdut.tb), v(en), zero, zero)
let s_t4p = spread4(v(xdut.t), v(xdut.tn), v(vdd), v(vdd))
let s_t4n = spread4(v(xdut.t), v(xdut.tn), zero, zero)
let s_e1p = spread4(v(xdut.enb), v(en), v(vdd), v(vdd))
let s_e1n = spread4(v(xdut.enb), v(en), zero, zero)
let s_m1n = spread4(v(xdut.d), v(xdut.tn), v(xdut.q), zero)
let s_m1p = spread4(v(xdut.d), v(xdut.t), v(xdut.q), v(vdd))
let s_m2n = spread4(v(xdut.d), v(xdut.t), v(xdut.qb), zero)
let s_m2p = spread4(v(xdut.d), v(xdut.tn), v(xdut.qb), v(vdd))
let s_l1n = spread4(v(xdut.m), v(xdut.fc), v(xdut.d), zero)
let s_l1p = spread4(v(xdut.m), v(xdut.fcb), v(xdut.d), v(vdd))
let s_l2p = spread4(v(xdut.mb), v(xdut.m), v(vdd), v(vdd))
let s_l2q = spread4(v(xdut.mb), v(en), v(vdd), v(vdd))
let s_l2n = spread4(v(xdut.mb), v(en), v(xdut.l2x), zero)
let s_l2o = spread4(v(xdut.l2x), v(xdut.m), zero, zero)
let s_l3p = spread4(v(xdut.mf), v(xdut.mb), v(vdd), v(vdd))
let s_l3n = spread4(v(xdut.mf), v(xdut.mb), zero, zero)
let s_l4n = spread4(v(xdut.m), v(xdut.fcb), v(xdut.mf), zero)
let s_l4p = spread4(v(xdut.m), v(xdut.fc), v(xdut.mf), v(vdd))
let s_l5n = spread4(v(xdut.qb), v(xdut.fcb), v(xdut.mb), zero)
let s_l5p = spread4(v(xdut.qb), v(xdut.fc), v(xdut.mb), v(vdd))
let s_l6p = spread4(v(xdut.l6x), v(xdut.enb), v(vdd), v(vdd))
let s_l6q = spread4(v(xdut.q), v(xdut.qb), v(xdut.l6x), v(vdd))
let s_l6n = spread4(v(xdut.q), v(xdut.qb), zero, zero)
let s_l6o = spread4(v(xdut.q), v(xdut.enb), zero, zero)
let s_l7p = spread4(v(xdut.qf), v(xdut.q), v(vdd), v(vdd))
let s_l7n = spread4(v(xdut.qf), v(xdut.q), zero, zero)
let s_l8n = spread4(v(xdut.qb), v(xdut.fc), v(xdut.qf), zero)
let s_l8p = spread4(v(xdut.qb), v(xdut.fcb), v(xdut.qf), v(vdd))
let s_a1p = spread4(v(xdut.p1g), v(xdut.q), v(vdd), v(vdd))
let s_a2p = spread4(v(xdut.p1g), v(xdut.n1i), v(vdd), v(vdd))
let s_a1n = spread4(v(xdut.p1g), v(xdut.n1i), v(xdut.a1x), zero)
let s_a2n = spread4(v(xdut.a1x), v(xdut.q), zero, zero)
let s_a3p = spread4(v(xdut.a1y), v(xdut.q), v(vdd), v(vdd))
let s_a4p = spread4(v(xdut.n1g), v(xdut.p1i), v(xdut.a1y), v(vdd))
let s_a3n = spread4(v(xdut.n1g), v(xdut.q), zero, zero)
let s_a4n = spread4(v(xdut.n1g), v(xdut.p1i), zero, zero)
let s_a5p = spread4(v(xdut.n1i), v(xdut.n1g), v(vdd), v(vdd))
let s_a5n = spread4(v(xdut.n1i), v(xdut.n1g), zero, zero)
let s_a6p = spread4(v(xdut.p1i), v(xdut.p1g), v(vdd), v(vdd))
let s_a6n = spread4(v(xdut.p1i), v(xdut.p1g), zero, zero)
let s_a7p = spread4(v(b1), v(xdut.p1g), v(vdd), v(vdd))
let s_a7n = spread4(v(b1), v(xdut.n1g), zero, zero)
let s_e2p = spread4(v(xdut.pe), v(en), v(vdd), v(vdd))
let s_e3p = spread4(v(xdut.pe), v(pen), v(vdd), v(vdd))
let s_e2n = spread4(v(xdut.pe), v(en), v(xdut.e2x), zero)
let s_e3n = spread4(v(xdut.e2x), v(pen), zero, zero)
let s_k1p = spread4(v(xdut.k1x), v(xdut.pe), v(vdd), v(vdd))
let s_k2p = spread4(v(xdut.q2), v(xdut.q), v(xdut.k1x), v(vdd))
let s_k1n = spread4(v(xdut.q2), v(xdut.q), zero, zero)
let s_k2n = spread4(v(xdut.q2), v(xdut.pe), zero, zero)
let s_b1p = spread4(v(xdut.p2g), v(xdut.q2), v(vdd), v(vdd))
let s_b2p = spread4(v(xdut.p2g), v(xdut.n2i), v(vdd), v(vdd))
let s_b1n = spread4(v(xdut.p2g), v(xdut.n2i), v(xdut.b1x), zero)
let s_b2n = spread4(v(xdut.b1x), v(xdut.q2), zero, zero)
let s_b3p = spread4(v(xdut.b1y), v(xdut.q2), v(vdd), v(vdd))
let s_b4p = spread4(v(xdut.n2g), v(xdut.p2i), v(xdut.b1y), v(vdd))
let s_b3n = spread4(v(xdut.n2g), v(xdut.q2), zero, zero)
let s_b4n = spread4(v(xdut.n2g), v(xdut.p2i), zero, zero)
let s_b5p = spread4(v(xdut.n2i), v(xdut.n2g), v(vdd), v(vdd))
let s_b5n = spread4(v(xdut.n2i), v(xdut.n2g), zero, zero)
let s_b6p = spread4(v(xdut.p2i), v(xdut.p2g), v(vdd), v(vdd))
let s_b6n = spread4(v(xdut.p2i), v(xdut.p2g), zero, zero)
let s_b7p = spread4(v(b2), v(xdut.p2g), v(vdd), v(vdd))
let s_b7n = spread4(v(b2), v(xdut.n2g), zero, zero)
let s_g1p = spread4(v(xdut.gb), v(boost), v(vdd), v(vdd))
let s_g2p = spread4(v(xdut.gb), v(en), v(vdd), v(vdd))
let s_g1n = spread4(v(xdut.gb), v(boost), v(xdut.g1x), zero)
let s_g2n = spread4(v(xdut.g1x), v(en), zero, zero)
let s_g3p = spread4(v(xdut.g), v(xdut.gb), v(vdd), v(vdd))
let s_g3n = spread4(v(xdut.g), v(xdut.gb), zero, zero)
let s_h1n = spread4(v(xdut.x3), v(xdut.g), v(xdut.q), zero)
let s_h1p = spread4(v(xdut.x3), v(xdut.gb), v(xdut.q), v(vdd))
let s_h2p = spread4(v(xdut.y4), v(xdut.x3), v(vdd), v(vdd))
let s_h3p = spread4(v(xdut.y4), v(en), v(vdd), v(vdd))
let s_h2n = spread4(v(xdut.y4), v(xdut.x3), v(xdut.h1x), zero)
let s_h3n = spread4(v(xdut.h1x), v(en), zero, zero)
let s_h4p = spread4(v(xdut.y3), v(xdut.y4), v(vdd), v(vdd))
let s_h4n = spread4(v(xdut.y3), v(xdut.y4), zero, zero)
let s_h5n = spread4(v(xdut.x3), v(xdut.gb), v(xdut.y3), zero)
let s_h5p = spread4(v(xdut.x3), v(xdut.g), v(xdut.y3), v(vdd))
let s_c1p = spread4(v(xdut.p3g), v(xdut.y3), v(vdd), v(vdd))
let s_c2p = spread4(v(xdut.p3g), v(xdut.n3i), v(vdd), v(vdd))
let s_c1n = spread4(v(xdut.p3g), v(xdut.n3i), v(xdut.c3x), zero)
let s_c2n = spread4(v(xdut.c3x), v(xdut.y3), zero, zero)
let s_c3p = spread4(v(xdut.c3y), v(xdut.y3), v(vdd), v(vdd))
let s_c4p = spread4(v(xdut.n3g), v(xdut.p3i), v(xdut.c3y), v(vdd))
let s_c3n = spread4(v(xdut.n3g), v(xdut.y3), zero, zero)
let s_c4n = spread4(v(xdut.n3g), v(xdut.p3i), zero, zero)
let s_c5p = spread4(v(xdut.n3i), v(xdut.n3g), v(vdd), v(vdd))
let s_c5n = spread4(v(xdut.n3i), v(xdut.n3g), zero, zero)
let s_c6p = spread4(v(xdut.p3i), v(xdut.p3g), v(vdd), v(vdd))
let s_c6n = spread4(v(xdut.p3i), v(xdut.p3g), zero, zero)
let s_c7p = spread4(v(b3), v(xdut.p3g), v(vdd), v(vdd))
let s_c7n = spread4(v(b3), v(xdut.n3g), zero, zero)
let s_j1p = spread4(v(xdut.j1x), v(xdut.pe), v(vdd), v(vdd))
let s_j2p = spread4(v(xdut.y4n), v(xdut.x3), v(xdut.j1x), v(vdd))
let s_j1n = spread4(v(xdut.y4n), v(xdut.x3), zero, zero)
let s_j2n = spread4(v(xdut.y4n), v(xdut.pe), zero, zero)
let s_f1p = spread4(v(xdut.p4g), v(xdut.y4n), v(vdd), v(vdd))
let s_f2p = spread4(v(xdut.p4g), v(xdut.n4i), v(vdd), v(vdd))
let s_f1n = spread4(v(xdut.p4g), v(xdut.n4i), v(xdut.f1x), zero)
let s_f2n = spread4(v(xdut.f1x), v(xdut.y4n), zero, zero)
let s_f3p = spread4(v(xdut.f1y), v(xdut.y4n), v(vdd), v(vdd))
let s_f4p = spread4(v(xdut.n4g), v(xdut.p4i), v(xdut.f1y), v(vdd))
let s_f3n = spread4(v(xdut.n4g), v(xdut.y4n), zero, zero)
let s_f4n = spread4(v(xdut.n4g), v(xdut.p4i), zero, zero)
let s_f5p = spread4(v(xdut.n4i), v(xdut.n4g), v(vdd), v(vdd))
let s_f5n = spread4(v(xdut.n4i), v(xdut.n4g), zero, zero)
let s_f6p = spread4(v(xdut.p4i), v(xdut.p4g), v(vdd), v(vdd))
let s_f6n = spread4(v(xdut.p4i), v(xdut.p4g), zero, zero)
let s_f7p = spread4(v(b4), v(xdut.p4g), v(vdd), v(vdd))
let s_f7n = spread4(v(b4), v(xdut.n4g), zero, zero)
set wr_singlescale
set wr_vecnames
wrdata stress_nov.txt s_i0n s_i0p s_i1n s_i1p s_d1sp s_d1p s_d1n s_d1sn s_d2p s_d2n s_x1p s_x2p
+ s_x3p s_x4p s_x1n s_x2n s_x3n s_x4n s_s1p s_s1n s_u1sp s_u1p s_u1n s_u1sn
+ s_u2p s_u2n s_w1p s_w2p s_w3p s_w4p s_w1n s_w2n s_w3n s_w4n s_s2p s_s2n
+ s_t1p s_t2p s_t3p s_t1n s_t2n s_t3n s_t4p s_t4n s_e1p s_e1n s_m1n s_m1p
+ s_m2n s_m2p s_l1n s_l1p s_l2p s_l2q s_l2n s_l2o s_l3p s_l3n s_l4n s_l4p
+ s_l5n s_l5p s_l6p s_l6q s_l6n s_l6o s_l7p s_l7n s_l8n s_l8p s_a1p s_a2p
+ s_a1n s_a2n s_a3p s_a4p s_a3n s_a4n s_a5p s_a5n s_a6p s_a6n s_a7p s_a7n
+ s_e2p s_e3p s_e2n s_e3n s_k1p s_k2p s_k1n s_k2n s_b1p s_b2p s_b1n s_b2n
+ s_b3p s_b4p s_b3n s_b4n s_b5p s_b5n s_b6p s_b6n s_b7p s_b7n s_g1p s_g2p
+ s_g1n s_g2n s_g3p s_g3n s_h1n s_h1p s_h2p s_h3p s_h2n s_h3n s_h4p s_h4n
+ s_h5n s_h5p s_c1p s_c2p s_c1n s_c2n s_c3p s_c4p s_c3n s_c4n s_c5p s_c5n
+ s_c6p s_c6n s_c7p s_c7n s_j1p s_j2p s_j1n s_j2n s_f1p s_f2p s_f1n s_f2n
+ s_f3p s_f4p s_f3n s_f4n s_f5p s_f5n s_f6p s_f6n s_f7p s_f7n

echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "skew_a_ps = $&skew_a_ps"
echo "skew_b_ps = $&skew_b_ps"
echo "swap_ns = $&swap_ns"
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
