Namib-Bias model: whole-circuit start-up on transistors, as the rail bench runs it

* supply ramp, EN at 1 us, clock with 1 ns edges
vsup vdd_src 0 pwl(0 0 200n {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vsel sel_src 0 0
vmid mid_src 0 0

.include $ROOT/benches/namib_bench.inc

.control
set num_threads=1
define max2(p, q) (p + q + abs(p - q)) / 2
save v(vneg) v(cal_d)

* The run stops 1.5 us after the rail first enters the band, because a whole-circuit run costs
* about half a CPU-minute per simulated microsecond.
stop when v(vneg) < -1.14
tran 5n 30u
let entry = time[length(time)-1]
if entry > 29.9u
  echo "the rail never entered the band"
  quit 1
end
delete all
let tend = entry + 1.5u
stop when time > $&tend
resume

* EN rise to the later of DONE and the last entry into +-5 %, as in the rail bench
let run_end = time[length(time)-1]
meas tran done when v(cal_d)=0.8 fall=1
let outside = abs(v(vneg) + 1.2) gt 0.06
let last_out = vecmax(time * outside)
let t_good_us = (max2(done, last_out) - 1u) * 1e6
let settled_us = (run_end - last_out) * 1e6
echo "t_good_us = $&t_good_us"
echo "settled_us = $&settled_us"
.endc
.end
