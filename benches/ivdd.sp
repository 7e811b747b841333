Namib-Bias supply current in regulation at 5 uA
.include $ROOT/benches/rail_setup.inc

.control
set num_threads=1
save v(vneg) i(vsup)
tran 5n 26u
meas tran supply avg i(vsup) from=16u to=26u
let ivdd_ua = -supply * 1e6
echo "ivdd_ua = $&ivdd_ua"
.endc
.end
