VNEG held at ground by the clamp through the supply ramp

* supply and logic levels
* The clamp command follows the supply, as the logic's reset asserts it. The arm commands are low.
vsup vdd_src 0 pwl(0 0 2u {vdd} 4u {vdd})
rsup vdd_src vdd 1
vcl clamp_src 0 pwl(0 0 2u {vdd} 4u {vdd})
rcl clamp_src clamp 1k
varm arm_src 0 0
rarm arm_src arm 1k

* rail and what sits on it
xres vneg 0 nb_cres
xvon vdd 0 von nb_von
xlsc vdd 0 vneg von clamp g_clamp nb_ls
xclamp vneg 0 g_clamp vdd nb_clamp
xls0 vdd 0 vneg von arm g0 nb_ls
xls1 vdd 0 vneg von arm g1 nb_ls
xls2 vdd 0 vneg von arm g2 nb_ls
xls3 vdd 0 vneg von arm g3 nb_ls
* arm gate loads, about 4.6 pF of series arm and 1 pF of shunt arm through 12.5 kohm
rg0 g0 ga0 12.5k
cg0 ga0 0 4.6p
rg1 g1 ga1 12.5k
cg1 ga1 0 1p
rg2 g2 ga2 12.5k
cg2 ga2 0 4.6p
rg3 g3 ga3 12.5k
cg3 ga3 0 1p
cw_vneg vneg 0 60f

.include $ROOT/benches/diodes_clamp_ramp.inc

.control
set num_threads=1
tran 2n 4u

meas tran vneg_max max v(vneg)
meas tran vneg_min min v(vneg)
let off_mv = 1000*vecmax(abs(v(vneg)))
* supply at which the clamp gate is 1 V over the rail
let drive = v(g_clamp) - v(vneg)
meas tran t_on when drive=1 rise=1
meas tran vdd_on find v(vdd) at=t_on
meas tran vneg_end find v(vneg) at=4u
let end_mv = 1000*vneg_end
echo "rail_off_ramp_mv = $&off_mv"
echo "clamp_on_vdd_v = $&vdd_on"
echo "vneg_end_mv = $&end_mv"
.endc
.end
