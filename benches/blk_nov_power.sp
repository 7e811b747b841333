nb_nov plate edges on the supply ramp with EN low
* The top bench's first 3 us: supply from 0 to VDD in 2 us, clock running, EN low.
vsup vdd_src 0 pwl(0 0 2u {vdd} 3u {vdd})
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
ven en_src 0 0
ren en_src en 50

* controller outputs in reset, through their sc_hd buffers
vlow low_src 0 0
xbpump low_src 0 0 vdd vdd pen sky130_fd_sc_hd__buf_1
xbboost low_src 0 0 vdd vdd boost sky130_fd_sc_hd__buf_1
xbcmp low_src 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_1

xdut vdd 0 clk cmp pen en boost strobe b1 b2 b3 b4 nb_nov
cstrobe strobe 0 40f
cb1 b1 0 1p
cb2 b2 0 1p
cb3 b3 0 1p
cb4 b4 0 1p

.control
set num_threads=1
save v(vdd) v(b1) v(b2) v(b3) v(b4)
tran 1n 3u

* A plate is high above half the supply of the moment, as in the top bench.
let supplied = v(vdd) gt 1.2
let n = length(supplied)
let edges = supplied[0,n-2] * 0
foreach plate b1 b2 b3 b4
  let high = (v($plate) gt v(vdd) / 2) * supplied
  let edges = edges + abs(high[1,n-1] - high[0,n-2]) * supplied[0,n-2]
end
let plate_edges = mean(edges) * (n - 1)
meas tran b1_end find v(b1) at=2.9u
meas tran b2_end find v(b2) at=2.9u
meas tran b3_end find v(b3) at=2.9u
meas tran b4_end find v(b4) at=2.9u
echo "plate_edges = $&plate_edges"
echo "b1_end = $&b1_end"
echo "b2_end = $&b2_end"
echo "b3_end = $&b3_end"
echo "b4_end = $&b4_end"
.endc
.end
