Namib-Bias top: supply ramps, enable, calibration, throws, disable
* run 1: ramp with EN low, SEL toggled, EN rise, start-up, throw in regulation, window, EN fall,
*        15 us disabled
* run 2: the supply goes down and ramps again with EN tied to it, SEL toggled during calibration,
*        window
* Both runs share one transient, because d_cosim does not come back after a reset.

* supply through 1 ohm
vsup vdd_src 0 pwl(0 0 2u {vdd} 34.5u {vdd} 35.5u 0 36.5u 0 38.5u {vdd})
rsup vdd_src vdd 1

* pins through 50 ohm, 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 3.5u 0 3.501u {vdd} 19.5u {vdd} 19.501u 0 36.5u 0 38.5u {vdd})
ren en_src en 50
vsel sel_src 0 pwl(0 0 1u 0 1.001u {vdd} 2.5u {vdd} 2.501u 0 16u 0 16.001u {vdd} 40.5u {vdd}
+ 40.501u 0 42u 0 42.001u {vdd})
rsel sel_src sel 50
vref vref_src 0 {vref}
rref vref_src vref 1k

* ground as a vector, for the stress of the shunt arms
vref0 ref0 0 0

* 5 uA load and 50 ohm ports
rload vneg 0 240k
rant ant 0 50
rrf1 rf1 0 50
rrf2 rf2 0 50

* IP
xa vdd 0 clk vref en vneg g_s1 g_h1 g_s2 g_h2 ant rf1 rf2
+ cal_d div_d pump_d clamp_d t4 t3 t2 t1 t0 a3 a2 a1 a0 cmp_d por_d namib_analog

* logic (Icarus)
* Bridges have one threshold: with two, every clock edge passed through X and counted twice.
aadc [clk en sel cmp_d por_d] [clk_l en_l sel_l cmp_l por_l] to_logic
.model to_logic adc_bridge(in_low=0.8 in_high=0.8 rise_delay=50p fall_delay=50p)
adut [clk_l en_l sel_l cmp_l por_l] [cal_l div_l pump_l clamp_l rdy_l t4_l t3_l t2_l t1_l t0_l
+ a3_l a2_l a1_l a0_l] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/namib_ctrl"]
adac [cal_l div_l pump_l clamp_l t4_l t3_l t2_l t1_l t0_l a3_l a2_l a1_l a0_l rdy_l]
+ [cal_d div_d pump_d clamp_d t4 t3 t2 t1 t0 a3 a2 a1 a0 rdy] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)

.include $ROOT/ip/nb_spdt.sp
.include $ROOT/ip/namib_analog.sp
.include $ROOT/benches/diodes_namib_analog.inc

.control
set num_threads=1
define max2(p, q) (p + q + abs(p - q)) / 2
define both(p, q) (p gt 0.3) * (q gt 0.3)
define min2(p, q) (p + q - abs(p - q)) / 2
save v(vdd) v(vneg) v(en) v(rdy) v(cal_d) v(xa.b1) v(xa.b2) v(g_s1) v(g_h1) v(g_s2) v(g_h2)
+ v(xa.por_ok) v(ant) v(rf1) v(rf2) v(ref0)
+ v(xa.xspdt.xser1.g1) v(xa.xspdt.xser1.g2) v(xa.xspdt.xser1.g3) v(xa.xspdt.xser1.g4)
+ v(xa.xspdt.xser1.b1) v(xa.xspdt.xser1.b2) v(xa.xspdt.xser1.b3) v(xa.xspdt.xser1.b4)
+ v(xa.xspdt.xser1.n1) v(xa.xspdt.xser1.n2) v(xa.xspdt.xser1.n3)
+ v(xa.xspdt.xsh1.g1) v(xa.xspdt.xsh1.g2) v(xa.xspdt.xsh1.g3) v(xa.xspdt.xsh1.g4)
+ v(xa.xspdt.xsh1.b1) v(xa.xspdt.xsh1.b2) v(xa.xspdt.xsh1.b3) v(xa.xspdt.xsh1.b4)
+ v(xa.xspdt.xsh1.n1) v(xa.xspdt.xsh1.n2) v(xa.xspdt.xsh1.n3)
+ v(xa.xspdt.xser2.g1) v(xa.xspdt.xser2.g2) v(xa.xspdt.xser2.g3) v(xa.xspdt.xser2.g4)
+ v(xa.xspdt.xser2.b1) v(xa.xspdt.xser2.b2) v(xa.xspdt.xser2.b3) v(xa.xspdt.xser2.b4)
+ v(xa.xspdt.xser2.n1) v(xa.xspdt.xser2.n2) v(xa.xspdt.xser2.n3)
+ v(xa.xspdt.xsh2.g1) v(xa.xspdt.xsh2.g2) v(xa.xspdt.xsh2.g3) v(xa.xspdt.xsh2.g4)
+ v(xa.xspdt.xsh2.b1) v(xa.xspdt.xsh2.b2) v(xa.xspdt.xsh2.b3) v(xa.xspdt.xsh2.b4)
+ v(xa.xspdt.xsh2.n1) v(xa.xspdt.xsh2.n2) v(xa.xspdt.xsh2.n3)

tran 5n 54.5u

* stress: one column a switch device, the largest of its six terminal pairs
set tops = ( ant rf1 ant rf2 )
set bottoms = ( rf1 ref0 rf2 ref0 )
set gate = .g
set well = .b
set node = .n
set k = 1
foreach arm ser1 sh1 ser2 sh2
  set drain = $tops[$k]
  foreach i 1 2 3 4
    if $i = 4
      set source = $bottoms[$k]
    else
      set source = xa.xspdt.x$arm$node$i
    end
    let vg = v(xa.xspdt.x$arm$gate$i)
    let vb = v(xa.xspdt.x$arm$well$i)
    let vd = v($drain)
    let vs = v($source)
    let pairs = max2(max2(abs(vg - vs), abs(vg - vd)), max2(abs(vg - vb), abs(vd - vs)))
    let s_$arm$i = max2(pairs, max2(abs(vd - vb), abs(vs - vb)))
    set drain = $source
  end
  let k = $k + 1
  set k = "$&k"
end
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata stress.txt supply s_ser11 s_ser12 s_ser13 s_ser14 s_sh11 s_sh12 s_sh13 s_sh14
+ s_ser21 s_ser22 s_ser23 s_ser24 s_sh21 s_sh22 s_sh23 s_sh24

* throws with both arms on
let overlap = both(v(g_s1), v(g_h1)) + both(v(g_s2), v(g_h2))
let overlap_time = integ(overlap)
let arm_overlap_ns = overlap_time[length(overlap_time) - 1] * 1e9

* windows after the throw and after the second ramp
meas tran mean1 avg v(vneg) from=18u to=19.5u
meas tran mean2 avg v(vneg) from=53.5u to=54.5u
let rail_err_mv = max2(abs(mean1 + 1.2), abs(mean2 + 1.2)) * 1000

* RDY against calibration and rail, both runs
meas tran done1 when v(cal_d)=0.8 fall=1
meas tran inside1 when v(vneg)=-1.14 fall=1 from=3.5u
meas tran ready1 when v(rdy)=0.8 rise=1
meas tran done2 when v(cal_d)=0.8 fall=1 from=36.5u
meas tran inside2 when v(vneg)=-1.14 fall=1 from=36.5u
meas tran ready2 when v(rdy)=0.8 rise=1 from=36.5u
let good_after_cal_ns = min2(ready1 - max2(done1, inside1), ready2 - max2(done2, inside2)) * 1e9

* held off: the first ramp with EN low, and from 10 us after EN falls until POR_OK rises again
meas tran por_rise when v(xa.por_ok)=0.8 rise=1 from=36.5u
let held = abs(v(vneg)) * ((time lt 3.5u) + (time gt 29.5u) * (time lt por_rise))
let rail_off_mv = vecmax(held) * 1000

* plate edges with EN low: the first ramp, and from 10 ns after EN falls until EN rises again
* A plate is high above half the supply of the moment, so one that rides up with the supply
* ramp makes no edge. Below 1.2 V of supply the drivers are still waking and no plate state is counted.
let plate1 = (v(xa.b1) gt v(vdd) / 2) * (v(vdd) gt 1.2)
let plate2 = (v(xa.b2) gt v(vdd) / 2) * (v(vdd) gt 1.2)
let supplied = v(vdd) gt 1.2
let n = length(plate1)
let edges = (abs(plate1[1,n-1] - plate1[0,n-2]) + abs(plate2[1,n-1] - plate2[0,n-2])) * supplied[0,n-2]
let edge_time = time[1,n-1]
let counted = edges * ((edge_time lt 3.5u) + (edge_time gt 19.511u) * (edge_time lt 36.5u))
let pump_edges_off = mean(counted) * length(counted)

echo "rail_err_mv = $&rail_err_mv"
echo "good_after_cal_ns = $&good_after_cal_ns"
echo "pump_edges_off = $&pump_edges_off"
echo "rail_off_mv = $&rail_off_mv"
echo "arm_overlap_ns = $&arm_overlap_ns"
.endc
.end
