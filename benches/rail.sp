Namib-Bias rail: calibration, start-up, 2 us window, then 1 us at mid trim in the same transient

* supply ramp, EN at 1 us, clock with 1 ns edges
vsup vdd_src 0 pwl(0 0 200n {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vsel sel_src 0 0
* MID holds the trim at mid code after the first window
vmid mid_src 0 pwl(0 0 16.5u 0 16.501u {vdd})

.include $ROOT/benches/namib_bench.inc

.control
set num_threads=1
define max2(p, q) (p + q + abs(p - q)) / 2
save v(vneg) v(cal_d)
tran 5n 18.5u

* first window, 40 clock periods at 5 uA
meas tran rail_mean_v avg v(vneg) from=14.5u to=16.5u
meas tran low max v(vneg) from=14.5u to=16.5u
meas tran high min v(vneg) from=14.5u to=16.5u
let ripple_mv = (low - high) * 1000

* EN rise to the later of DONE and the last entry into +-5 %, before MID
meas tran done when v(cal_d)=0.8 fall=1
let outside = (abs(v(vneg) + 1.2) gt 0.06) * (time lt 16.5u)
let last_out = vecmax(time * outside)
let t_good_us = (max2(done, last_out) - 1u) * 1e6

* second window at mid code, after 1 us of settling
meas tran mid_mean avg v(vneg) from=17.5u to=18.5u
let pretrim_err_mv = abs(mid_mean + 1.2) * 1000

echo "rail_mean_v = $&rail_mean_v"
echo "ripple_mv = $&ripple_mv"
echo "t_good_us = $&t_good_us"
echo "pretrim_err_mv = $&pretrim_err_mv"
.endc
.end
