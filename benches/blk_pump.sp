nb_pump output conductance with every decision a transfer
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
vhi hi 0 {vdd}
vlo lo 0 0
xnov vdd 0 clk hi hi hi lo strobe b1 b2 b3 b4 nb_nov
cstrobe strobe 0 40f
cb3 b3 0 1p
cb4 b4 0 1p
xdut 0 b1 b2 vneg vdd xdut_w1 xdut_w2 xdut_n1 xdut_n2 nb_pump
xdut_wells 0 vdd xdut_w1 xdut_w2 xdut_n1 xdut_n2 nb_pump_wells
vneg vneg 0 -1.0
.ic v(xnov.q)=0 v(xnov.qb)={vdd} v(xnov.m)=0 v(xnov.mb)={vdd}

.include $ROOT/benches/diodes_pump.inc

.control
set num_threads=1

foreach vn -1.0 -1.14 -0.6 -1.2
  alter vneg dc=$vn
  tran 50p 1.5u
  meas tran iout avg i(vneg) from=0.5u to=1.5u
  meas tran isup avg i(vdd) from=0.5u to=1.5u
  let vd = v(vdd)[0]
  let k = -iout/(vd + $vn)*1e6
  let q_fc = -iout/40e6*1e15
  let eff = iout/isup
  let isup_ua = -isup*1e6
  let vtag = -1000*$vn
  echo "k_$&vtag = $&k"
  echo "q_fc_$&vtag = $&q_fc"
  echo "isup_ua_$&vtag = $&isup_ua"
  echo "ratio_$&vtag = $&eff"
end

* switch stress in the last run (VNEG -1.2 V)
let vgd = vecmax(abs(v(xdut.f1)-v(xdut.f2)))
let vfn = vecmax(abs(v(xdut.f1)-v(vneg)))
let vgb = vecmax(abs(v(xdut_n1)-v(xdut.f2)))
let vfw = vecmax(v(xdut_w1)-v(xdut.f1))
let vwn = vecmax(v(xdut_w1)-v(vneg))
let vfnw = vecmax(v(xdut.f1)-v(xdut_n1))
let fmax = vecmax(v(xdut.f1))
let fmin = vecmin(v(xdut.f1))
echo "stress_f1_f2_v = $&vgd"
echo "stress_f1_vneg_v = $&vfn"
echo "stress_pgate_nwell_v = $&vgb"
echo "pwell_above_f1_v = $&vfw"
echo "pwell_above_vneg_v = $&vwn"
echo "f1_above_nwell_v = $&vfnw"
echo "f1_max_v = $&fmax"
echo "f1_min_v = $&fmin"
.endc
.end
