Level shifter delay, idle current and start-up into a series arm

* supplies
* VDD ramps first with VNEG still at ground, as at power-up before the pump runs
vsup vdd 0 pwl(0 0 1u {vdd})
vsupon vddon 0 pwl(0 0 1u {vdd})
vneg vneg 0 pwl(0 0 1u 0 2u -1.2)
xvon vddon 0 von nb_von

* input, low through the ramp
vin in 0 pwl(0 0 3u 0 3.001u {vdd} 5u {vdd} 5.001u 0)

* shifter into one series arm's gate network
* The arm's gate network is copied here as four 50 kohm resistors into 1 pF gates, because transient
* runs with nb_arm_ser itself stop with "timestep too small" on the kit diode models of its wells.
xls vdd 0 vneg von in out nb_ls
rg1 out g1 50k
rg2 out g2 50k
rg3 out g3 50k
rg4 out g4 50k
cg1 g1 0 1p
cg2 g2 0 1p
cg3 g3 0 1p
cg4 g4 0 1p

.include $ROOT/benches/diodes_ls.inc

.control
set num_threads=1
tran 0.2n 7u 0 1n

let half = @vsup[pwl][3]/2
let mid = (v(von) + v(vneg))/2
let over = v(out) - mid
meas tran t_in_r when v(in)=half rise=1
meas tran t_out_r when over=0 rise=1 from=2.9u
meas tran t_in_f when v(in)=half fall=1
meas tran t_out_f when over=0 fall=1 from=4.9u
let delay_r = (t_out_r - t_in_r)*1e9
let delay_f = (t_out_f - t_in_f)*1e9
echo "delay_rise_ns = $&delay_r"
echo "delay_fall_ns = $&delay_f"

* arm gates settled to 90 % of the swing
let gate_swing = v(g1) - v(vneg)
meas tran von_pre find v(von) at=2.99u
meas tran t_gate when gate_swing=0.9*(von_pre+1.2) rise=1 from=3u
let gate_ns = (t_gate - t_in_r)*1e9
meas tran von_min min v(von) from=3u to=5u
let droop = (von_pre - von_min)*1000
echo "gate_settle_ns = $&gate_ns"
echo "von_droop_mv = $&droop"

* idle current after each edge
meas tran idd_hi avg i(vsup) from=4.5u to=4.95u
meas tran idd_lo avg i(vsup) from=6.5u to=6.95u
meas tran ineg_hi avg i(vneg) from=4.5u to=4.95u
meas tran ineg_lo avg i(vneg) from=6.5u to=6.95u
let idd_idle = vecmax(abs(idd_hi))*1e9
let idd_idle2 = vecmax(abs(idd_lo))*1e9
let ineg_idle = vecmax(abs(ineg_hi))*1e9
let ineg_idle2 = vecmax(abs(ineg_lo))*1e9
echo "idd_idle_high_na = $&idd_idle"
echo "idd_idle_low_na = $&idd_idle2"
echo "ineg_idle_high_na = $&ineg_idle"
echo "ineg_idle_low_na = $&ineg_idle2"

* start-up and output range
meas tran out_start find v(out) at=2.9u
meas tran out_max max v(out)
meas tran out_min min v(out)
echo "out_start_v = $&out_start"
echo "out_max_v = $&out_max"
echo "out_min_v = $&out_min"
.endc
.end
