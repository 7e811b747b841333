nb_por alone through a fast ramp, a brown-out and a 1 ms ramp

* supply
* 0.2 us up, 1 us down at 40 us, 1 us at ground, then 1.8 V a ms
vdd vdd 0 pwl(0 0 0.2u {vdd} 40u {vdd} 41u 0 42u 0 {42u + vdd/1.8*1m} {vdd})
vref vref_src 0 {vref}
rref vref_src vref 1k
xpor vdd 0 vref ok nb_por
xbuf ok 0 0 vdd vdd ok_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(ok) v(ok_buf) v(xpor.delay) v(xpor.ok) v(xpor.ok_n)
tran 0.5u 1.2m 0 0.1u

* release after the fast ramp
meas tran t_first when v(ok_buf)=0.5 rise=1
let fast_release_us = (t_first - 0.2u)*1e6
echo "fast_release_us = $&fast_release_us"

* delay node after 1 us at ground
meas tran delay_left find v(xpor.delay) at=42u
echo "delay_left_v = $&delay_left"

* POR_OK itself between 0.6 and 1.5 V of the new ramp, as in blk_por
* The buffer is left out here, because below 0.7 V it keeps its own state from before the drop.
meas tran t_0v6 when v(vdd)=0.6 rise=1 from=42u
meas tran t_1v5 when v(vdd)=1.5 rise=1 from=42u
meas tran brown_max max v(ok) from=t_0v6 to=t_1v5
meas tran vdd_at_ok find v(vdd) when v(ok_buf)=0.5 rise=1 from=42u
echo "brown_ok_max_v = $&brown_max"
echo "brown_release_v = $&vdd_at_ok"
.endc
.end
