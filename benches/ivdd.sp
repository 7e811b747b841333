Namib-Bias supply current in regulation at 5 uA

vsup vdd_src 0 pwl(0 0 200n {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vsel sel_src 0 0
vmid mid_src 0 0

.include $ROOT/benches/namib_bench.inc

.control
set num_threads=1
save i(vsup)
tran 5n 14u

* The window, 40 clock periods, starts 3 us after RDY (about 8.7 us at tt), when the rail has
* settled from the end of the boost. The logic runs in Icarus here, so its current is not counted
* (benches/ivdd_cells.sp counts it).
meas tran supply avg i(vsup) from=12u to=14u
let ivdd_ua = -supply * 1e6
echo "ivdd_ua = $&ivdd_ua"
.endc
.end
