nb_cres capacitance
xres vneg 0 nb_cres
ivneg 0 vneg dc 0 pulse(0 10u 0 1n 1n 1 2)

.control
tran 1n 1u
meas tran v1 find v(vneg) at=1u
let c_pf = 10u * 1u / v1 * 1e12
echo "c_pf = $&c_pf"
.endc
.end
