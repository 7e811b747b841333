Namib-Bias supply current in regulation at 5 uA, logic on the kit's cells (make ivdd-cells)

vsup vdd_src 0 pwl(0 0 200n {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
vsel sel_src 0 0

* supply through 1 ohm, pins through 50 ohm
rsup vdd_src vdd 1
rclk clk_src clk 50
ren en_src en 50
rsel sel_src sel 50
vref vref_src 0 {vref}
rref vref_src vref 1k

* 5 uA load and 50 ohm ports
rload vneg 0 240k
rant ant 0 50
rrf1 rf1 0 50
rrf2 rf2 0 50

* IP
xa vdd 0 clk vref en vneg g_s1 g_h1 g_s2 g_h2 ant rf1 rf2
+ cal_d div_d pump_d clamp_d t4 t3 t2 t1 t0 a3 a2 a1 a0 boost_d cmp_d por_d namib_analog

* logic, routed by the stock flow on sky130_fd_sc_hd, on the cells' transistors from the same supply
xlogic vdd 0 clk en sel cmp_d por_d cal_d div_d pump_d clamp_d rdy boost_d t4 t3 t2 t1 t0
+ a3 a2 a1 a0 namib_ctrl
cw_rdy rdy 0 5f

.include $ROOT/build/flow/namib_ctrl_cells.sp
.include $ROOT/ip/nb_spdt.sp
.include $ROOT/ip/namib_analog.sp
.include $ROOT/benches/diodes_namib_analog.inc

* This deck has no XSPICE device, so ngspice would keep trtol at 7 while the d_cosim decks run at 1.
.option trtol=1

.control
set num_threads=1
save i(vsup) v(rdy) v(cal_d)

* pause at RDY, then run to the end of the window, 40 clock periods from 1.5 us after RDY
* A run that never reaches RDY ends at 30 us, and its window fails to measure.
stop when v(rdy) > 0.8
tran 5n 30u
let t_rdy = time[length(time) - 1]
let w_start = t_rdy + 1.5u
let w_stop = w_start + 2u
delete all
stop when time > $&w_stop
resume
meas tran supply avg i(vsup) from=$&w_start to=$&w_stop
let ivdd_ua = -supply * 1e6

* The figure is printed only if the flops started from reset and calibration was done by the
* window, because logic stuck in reset would leave the pump still and read low.
meas tran cal_reset_v find v(cal_d) at=0.9u
meas tran rdy_v find v(rdy) at=$&w_start
echo "cal_reset_v = $&cal_reset_v"
echo "rdy_v = $&rdy_v"
if (cal_reset_v < 0.2) & (rdy_v > 0.8)
  echo "ivdd_ua = $&ivdd_ua"
else
  echo "ivdd: the logic did not leave reset or did not finish calibration"
end
.endc
.end
