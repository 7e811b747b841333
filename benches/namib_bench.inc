* rail, ivdd and top benches: reference, loads, IP and logic
* The deck gives vdd_src, clk_src, en_src, sel_src and mid_src.

* supply through 1 ohm, pins through 50 ohm
rsup vdd_src vdd 1
rclk clk_src clk 50
ren en_src en 50
rsel sel_src sel 50
rmid mid_src mid 50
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

* logic (Icarus) in its bench wrapper
* Bridges have one threshold at half the supply: with two, every clock edge passed through X and
* counted twice.
aadc [clk en sel cmp_d por_d mid] [clk_l en_l sel_l cmp_l por_l mid_l] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
adut [clk_l en_l sel_l cmp_l por_l mid_l] [cal_l div_l pump_l clamp_l rdy_l boost_l t4_l t3_l t2_l
+ t1_l t0_l a3_l a2_l a1_l a0_l] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_ctrl"]
adac [cal_l div_l pump_l clamp_l boost_l t4_l t3_l t2_l t1_l t0_l a3_l a2_l a1_l a0_l rdy_l]
+ [cal_d div_d pump_d clamp_d boost_d t4 t3 t2 t1 t0 a3 a2 a1 a0 rdy] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)

.include $ROOT/ip/nb_spdt.sp
.include $ROOT/ip/namib_analog.sp
.include $ROOT/benches/diodes_namib_analog.inc
