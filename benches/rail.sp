Namib-Bias rail: calibration, start-up and 10 us window, then 8 us at mid trim
.include $ROOT/benches/rail_setup.inc

.control
set num_threads=1
define max2(p, q) (p + q + abs(p - q)) / 2
save v(vneg) v(cal_d)
tran 5n 26u

* 10 us window at 5 uA
meas tran rail_mean_v avg v(vneg) from=16u to=26u
meas tran low max v(vneg) from=16u to=26u
meas tran high min v(vneg) from=16u to=26u
let ripple_mv = (low - high) * 1000

* EN rise to the later of DONE and the last entry into +-5 %
meas tran done when v(cal_d)=0.8 fall=1
let outside = abs(v(vneg) + 1.2) gt 0.06
let last_out = vecmax(time * outside)
let t_good_us = (max2(done, last_out) - 1u) * 1e6

* mid code from VNEG = -1.2 V
alterparam run2=1
reset
* a reset reloads the kit's diode models, so their rs is restored again
set dix = 1
foreach model $kit_diodes
  altermod $model rs=$kit_diode_rs[$dix]
  let dnext = $dix + 1
  set dix = "$&dnext"
end
tran 5n 8u
meas tran mid_mean avg v(vneg) from=4u to=8u
let pretrim_err_mv = abs(mid_mean + 1.2) * 1000

echo "rail_mean_v = $&rail_mean_v"
echo "ripple_mv = $&ripple_mv"
echo "t_good_us = $&t_good_us"
echo "pretrim_err_mv = $&pretrim_err_mv"
.endc
.end
