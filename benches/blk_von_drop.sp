On-level and an off arm's gate while the supply falls

* supply
* 1 us down, 1 us at ground, 2 us back up, VNEG held at ground as by the clamp
vsup vdd 0 pwl(0 {vdd} 1u {vdd} 2u 0 3u 0 5u {vdd})
vneg_src vneg_gnd 0 0
rneg vneg_gnd vneg 1k
xvon vdd 0 von nb_von

* one shifter holding its arm off, into a series arm's gate network
vin in_src 0 0
rin in_src in 1k
xls vdd 0 vneg von in out nb_ls
rg1 out g1 50k
rg2 out g2 50k
rg3 out g3 50k
rg4 out g4 50k
cg1 g1 0 1p
cg2 g2 0 1p
cg3 g3 0 1p
cg4 g4 0 1p

* settled state before the drop
.ic v(von)={vdd} v(xls.x)={vdd} v(xls.y)=0 v(out)=0 v(g1)=0 v(g2)=0 v(g3)=0 v(g4)=0

.control
set num_threads=1
tran 2n 5u uic

meas tran von_ground find v(von) at=3u
meas tran gate_max max v(g1) from=1u to=5u
meas tran out_max max v(out) from=1u to=5u
let gate_mv = gate_max*1000
let out_mv = out_max*1000
echo "von_ground_v = $&von_ground"
echo "off_gate_max_mv = $&gate_mv"
echo "off_out_max_mv = $&out_mv"
.endc
.end
