On-level against supply

vsup vdd 0 dc {vdd}
xvon vdd 0 von nb_von

.control
set num_threads=1

* supply sweep
dc vsup 1.62 1.98 0.18
let von_lo = v(von)[0]
let von_mid = v(von)[1]
let von_hi = v(von)[2]
let loss_lo = 100*(1.62-von_lo)/1.62
let idd_mid = -i(vsup)[1]*1e6
echo "von_1v62_v = $&von_lo"
echo "von_1v8_v = $&von_mid"
echo "von_1v98_v = $&von_hi"
echo "loss_1v62_pct = $&loss_lo"
echo "idd_1v8_ua = $&idd_mid"
.endc
.end
