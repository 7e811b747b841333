Body diode of the switch: the nfet_01v8 junction stand-in against the kit's diode_pw2nd_05v5

* p-well (anode) swept, each n+ side (cathode) at ground through its own meter
vp p 0 dc 0 ac 1
vkit nkit 0 0
vfet nfet 0 0

* 2 x 2 um n+ in the p-well, as drawn
xkit p nkit sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
* stand-in: drain, gate and source on the n+ node, 2 um2 a side
xfet nfet nfet nfet p sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=2 as=2 pd=6 ps=6

.control
set num_threads=1
* the kit diode's series resistance, restored as for every kit diode (doc/notes/kit_diodes.rst)
altermod xkit:ndiode rs=981

foreach celsius 27 85
  option temp=$celsius
  dc vp -1.2 0.7 0.01
  meas dc kit_fwd find i(vkit) at=0.6
  meas dc fet_fwd find i(vfet) at=0.6
  meas dc kit_rev find i(vkit) at=-1.2
  meas dc fet_rev find i(vfet) at=-1.2
  let fwd_ratio = fet_fwd / kit_fwd
  let rev_ratio = fet_rev / kit_rev
  let kit_fwd_ua = abs(kit_fwd) * 1e6
  let kit_rev_pa = abs(kit_rev) * 1e12
  echo "kit_fwd_0v6_ua_$celsius = $&kit_fwd_ua"
  echo "fwd_ratio_$celsius = $&fwd_ratio"
  echo "kit_rev_1v2_pa_$celsius = $&kit_rev_pa"
  echo "rev_ratio_$celsius = $&rev_ratio"
end

* junction capacitance at 27 C, with the well at 0 V and 1.2 V below the n+
option temp=27
set biases = ( 0 -1.2 )
set tags = ( zero rev1v2 )
set index = 1
foreach bias $biases
  alter vp dc=$bias
  ac lin 1 1meg 1meg
  let kit_ff = abs(imag(i(vkit))) / (2 * pi * 1e6) * 1e15
  let fet_ff = abs(imag(i(vfet))) / (2 * pi * 1e6) * 1e15
  let c_ratio = fet_ff / kit_ff
  set tag = $tags[$index]
  echo "kit_c_ff_$tag = $&kit_ff"
  echo "c_ratio_$tag = $&c_ratio"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
