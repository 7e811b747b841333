nb_pump output conductance at VNEG = -1.14 V, plates from bench drivers
vdd vdd 0 {vdd}

* plate drivers
* 20 MHz in antiphase with 1 ns edges, through 400 ohm, about the on-resistance of nb_nov's output stage
vb1 b1s 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vb2 b2s 0 pulse({vdd} 0 10n 1n 1n 24n 50n)
rb1 b1s b1 400
rb2 b2s b2 400
cb1 b1 0 10f
cb2 b2 0 10f

xdut 0 b1 b2 vneg vdd w1 w2 n1 n2 nb_pump
vneg vneg 0 -1.14

* well junctions of the drawn cell, which the parent carries beside the instance
xpw1 w1 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=98.67 perim=40.16
xpw2 w2 vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=98.67 perim=40.16
xdnw 0 vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=287.92 perim=75.4
xnw1 0 n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=113.58 perim=45.08
xnw2 0 n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=113.58 perim=45.08

.control
set num_threads=1

* The kit's rs is divided by the area before its scale applies, so it is put back here
* (doc/notes/kit_diodes.rst).
altermod xpw1:diodeint rs=900
altermod xpw2:diodeint rs=900
altermod xdnw:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=900
altermod xnw1:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=900
altermod xnw2:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=900

save i(vneg) i(vdd) v(vdd)
tran 50p 1.5u
meas tran iout avg i(vneg) from=0.5u to=1.5u
let k = -iout/(v(vdd)[0] - 1.14)*1e6
let iout_ua = -iout*1e6
echo "k = $&k"
echo "iout_ua = $&iout_ua"
.endc
.end
