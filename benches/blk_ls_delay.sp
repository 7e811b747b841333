Level shifter delay into one series arm's gate network

* supplies
* VDD ramps first with VNEG still at ground, as at power-up before the pump runs
vsup vdd 0 pwl(0 0 1u {vdd})
vneg vneg 0 pwl(0 0 1u 0 2u -1.2)

* on-level as the reservoir of nb_von behind a 5 kohm feed
* The bench holds nb_ls alone, so that its row is judged on the drawn cell only.
vsupon vddon 0 pwl(0 0 1u {vdd})
rvon vddon von 5k
cvon von 0 14p

* input, low through the ramp
vin in 0 pwl(0 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)

* shifter into four 50 kohm gate resistors and their gates
xls vdd 0 vneg von in out nb_ls
rg1 out g1 50k
rg2 out g2 50k
rg3 out g3 50k
rg4 out g4 50k
cg1 g1 0 1p
cg2 g2 0 1p
cg3 g3 0 1p
cg4 g4 0 1p

.control
set num_threads=1
tran 0.2n 4.3u 0 1n

let half = @vsup[pwl][3]/2
let mid = (v(von) + v(vneg))/2
let over = v(out) - mid
meas tran t_in_r when v(in)=half rise=1
meas tran t_out_r when over=0 rise=1 from=2.9u
meas tran t_in_f when v(in)=half fall=1
meas tran t_out_f when over=0 fall=1 from=3.9u
let delay_r = (t_out_r - t_in_r)*1e9
let delay_f = (t_out_f - t_in_f)*1e9
let delay_m = max(delay_r, delay_f)
echo "delay_rise_ns = $&delay_r"
echo "delay_fall_ns = $&delay_f"
echo "delay_ns = $&delay_m"
.endc
.end
