Well diode on a floating 150 pF node: a reverse-biased kit junction that should hold its charge
vdd vdd 0 {vdd}
c1 vneg 0 150p
xd1 vneg vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=420 perim=88
.ic v(vneg)=-1.2
.control
set num_threads=1
save v(vneg)
tran 10n 10u
meas tran v_end find v(vneg) at=10u
let drift_ua = (v_end + 1.2) * 150e-12 / 10e-6 * 1e6
echo "drift_ua = $&drift_ua"
tran 10n 10u 0 1n
meas tran v_end_fine find v(vneg) at=10u
let drift_fine_ua = (v_end_fine + 1.2) * 150e-12 / 10e-6 * 1e6
echo "drift_fine_ua = $&drift_fine_ua"
.endc
.end
