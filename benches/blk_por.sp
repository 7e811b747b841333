nb_por alone on a 1 ms supply ramp
* 1.8 V a ms at every corner
vdd vdd 0 pwl(0 0 {vdd/1.8*1m} {vdd})
vref vref_src 0 {vref}
rref vref_src vref 1k
xpor vdd 0 vref ok nb_por
xbuf ok 0 0 vdd vdd ok_buf sky130_fd_sc_hd__buf_1
.control
set num_threads=1
save v(vdd) v(ok) i(vdd)
tran 0.5u 1.2m 0 1u
meas tran vdd_at_ok find v(vdd) when v(ok)=0.5 cross=1
* POR_OK while the supply is between 0.6 V and 1.5 V, where logic runs but must stay in reset
meas tran ok_early max v(ok) from=0.333m to=0.833m
meas tran idd avg i(vdd) from=1.1m to=1.2m
let idd_ua = -idd*1e6
echo "por_release_v = $&vdd_at_ok"
echo "por_early_max_v = $&ok_early"
echo "por_idd_ua = $&idd_ua"
.endc
.end
