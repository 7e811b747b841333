Namib-Bias rail waveform for the datasheet: start-up and the ripple window at 5 uA

* supply ramp, EN at 1 us, clock with 1 ns edges, trim left alone
vsup vdd_src 0 pwl(0 0 200n {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vsel sel_src 0 0
vmid mid_src 0 0

.include $ROOT/benches/namib_bench.inc

.control
set num_threads=1
define max2(p, q) (p + q + abs(p - q)) / 2
save v(vneg) v(cal_d) v(rdy)
tran 5n 16.5u

* same window and definitions as the rail bench, to tie the plot to its figures
meas tran rail_mean_v avg v(vneg) from=14.5u to=16.5u
meas tran low max v(vneg) from=14.5u to=16.5u
meas tran high min v(vneg) from=14.5u to=16.5u
let ripple_mv = (low - high) * 1000
meas tran done when v(cal_d)=0.8 fall=1
let outside = (abs(v(vneg) + 1.2) gt 0.06)
let last_out = vecmax(time * outside)
let t_good_us = (max2(done, last_out) - 1u) * 1e6

* waveform for tools/plots.py, written into the run folder
set wr_singlescale
set wr_vecnames
wrdata rail_wave.txt v(vneg) v(cal_d) v(rdy)

echo "rail_mean_v = $&rail_mean_v"
echo "ripple_mv = $&ripple_mv"
echo "t_good_us = $&t_good_us"
.endc
.end
