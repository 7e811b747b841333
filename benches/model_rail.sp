Namib-Bias model: rail capacitance and the coupling from VNEG to ANT into 50 ohm

* The rail is driven by its own source in each throw state, so the coupling sees the gate feeds
* and bodies ride on VNEG exactly as the shifters' low rail carries it.
vsup vdd 0 dc {vdd}
vref vref_src 0 {vref}
rref vref_src vref 1k

* SEL=0, with every other load of the rail, for its capacitance
vneg_a vneg_a 0 dc -1.2 ac 1
xvona vdd 0 vona nb_von
vs1a ins1a 0 dc {vdd}
vh1a inh1a 0 dc 0
vs2a ins2a 0 dc 0
vh2a inh2a 0 dc {vdd}
xls1a vdd 0 vneg_a vona ins1a gs1a nb_ls
xlh1a vdd 0 vneg_a vona inh1a gh1a nb_ls
xls2a vdd 0 vneg_a vona ins2a gs2a nb_ls
xlh2a vdd 0 vneg_a vona inh2a gh2a nb_ls
xswa anta rf1a rf2a gs1a gh1a gs2a gh2a vdd 0 nb_spdt
ranta anta 0 50
rrf1a rf1a 0 50
rrf2a rf2a 0 50
.nodeset v(vona)=1.77 v(xls1a.x)=-1.2 v(xls1a.y)=1.8 v(gs1a)=1.77
+ v(xswa.xser1.b1)=0 v(xswa.xser1.b2)=0 v(xswa.xser1.b3)=0 v(xswa.xser1.b4)=0
+ v(xswa.xser1.g1)=1.77 v(xswa.xser1.g2)=1.77 v(xswa.xser1.g3)=1.77 v(xswa.xser1.g4)=1.77
+ v(xlh1a.x)=1.8 v(xlh1a.y)=-1.2 v(gh1a)=-1.2 v(xswa.xsh1.b1)=-0.6
+ v(xswa.xsh1.b2)=-0.6 v(xswa.xsh1.b3)=-0.6 v(xswa.xsh1.b4)=-0.6 v(xswa.xsh1.g1)=-1.2
+ v(xswa.xsh1.g2)=-1.2 v(xswa.xsh1.g3)=-1.2 v(xswa.xsh1.g4)=-1.2 v(xls2a.x)=1.8
+ v(xls2a.y)=-1.2 v(gs2a)=-1.2 v(xswa.xser2.b1)=-0.3 v(xswa.xser2.b2)=-0.3
+ v(xswa.xser2.b3)=-0.3 v(xswa.xser2.b4)=-0.3 v(xswa.xser2.g1)=-1.2 v(xswa.xser2.g2)=-1.2
+ v(xswa.xser2.g3)=-1.2 v(xswa.xser2.g4)=-1.2 v(xlh2a.x)=-1.2 v(xlh2a.y)=1.8
+ v(gh2a)=1.77 v(xswa.xsh2.b1)=0 v(xswa.xsh2.b2)=0 v(xswa.xsh2.b3)=0
+ v(xswa.xsh2.b4)=0 v(xswa.xsh2.g1)=1.77 v(xswa.xsh2.g2)=1.77 v(xswa.xsh2.g3)=1.77
+ v(xswa.xsh2.g4)=1.77

* reservoir, divider, clamp off, pump wells and the shifters' own wells, as in namib_analog
xcres vneg_a 0 nb_cres
xdiv vdd 0 vref vdd tap inn vneg_a nb_div
vcl clampin 0 0
xlsca vdd 0 vneg_a vona clampin g_clamp nb_ls
xclampa vneg_a 0 g_clamp vdd nb_clamp
.nodeset v(xlsca.x)=1.8 v(xlsca.y)=-1.2 v(g_clamp)=-1.2
xwells1 0 vdd vneg_a vneg_a 0 0 nb_pump_wells
xwells2 0 vdd vneg_a vneg_a 0 0 nb_pump_wells
xpw_lsc  vneg_a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
xpw_ls0  vneg_a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
xpw_ls1  vneg_a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
xpw_ls2  vneg_a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
xpw_ls3  vneg_a vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
cw_vneg vneg_a 0 60f
cw_tap tap 0 5f
cw_inn inn 0 5f
cw_gs1a gs1a 0 30f
cw_gh1a gh1a 0 30f
cw_gs2a gs2a 0 30f
cw_gh2a gh2a 0 30f
cw_gcl g_clamp 0 10f

* SEL=1
vneg_b vneg_b 0 dc -1.2 ac 1
xvonb vdd 0 vonb nb_von
vs1b ins1b 0 dc 0
vh1b inh1b 0 dc {vdd}
vs2b ins2b 0 dc {vdd}
vh2b inh2b 0 dc 0
xls1b vdd 0 vneg_b vonb ins1b gs1b nb_ls
xlh1b vdd 0 vneg_b vonb inh1b gh1b nb_ls
xls2b vdd 0 vneg_b vonb ins2b gs2b nb_ls
xlh2b vdd 0 vneg_b vonb inh2b gh2b nb_ls
xswb antb rf1b rf2b gs1b gh1b gs2b gh2b vdd 0 nb_spdt
rantb antb 0 50
rrf1b rf1b 0 50
rrf2b rf2b 0 50
.nodeset v(vonb)=1.77 v(xls1b.x)=1.8 v(xls1b.y)=-1.2 v(gs1b)=-1.2
+ v(xswb.xser1.b1)=-0.3 v(xswb.xser1.b2)=-0.3 v(xswb.xser1.b3)=-0.3 v(xswb.xser1.b4)=-0.3
+ v(xswb.xser1.g1)=-1.2 v(xswb.xser1.g2)=-1.2 v(xswb.xser1.g3)=-1.2 v(xswb.xser1.g4)=-1.2
+ v(xlh1b.x)=-1.2 v(xlh1b.y)=1.8 v(gh1b)=1.77 v(xswb.xsh1.b1)=0
+ v(xswb.xsh1.b2)=0 v(xswb.xsh1.b3)=0 v(xswb.xsh1.b4)=0 v(xswb.xsh1.g1)=1.77
+ v(xswb.xsh1.g2)=1.77 v(xswb.xsh1.g3)=1.77 v(xswb.xsh1.g4)=1.77 v(xls2b.x)=-1.2
+ v(xls2b.y)=1.8 v(gs2b)=1.77 v(xswb.xser2.b1)=0 v(xswb.xser2.b2)=0
+ v(xswb.xser2.b3)=0 v(xswb.xser2.b4)=0 v(xswb.xser2.g1)=1.77 v(xswb.xser2.g2)=1.77
+ v(xswb.xser2.g3)=1.77 v(xswb.xser2.g4)=1.77 v(xlh2b.x)=1.8 v(xlh2b.y)=-1.2
+ v(gh2b)=-1.2 v(xswb.xsh2.b1)=-0.6 v(xswb.xsh2.b2)=-0.6 v(xswb.xsh2.b3)=-0.6
+ v(xswb.xsh2.b4)=-0.6 v(xswb.xsh2.g1)=-1.2 v(xswb.xsh2.g2)=-1.2 v(xswb.xsh2.g3)=-1.2
+ v(xswb.xsh2.g4)=-1.2
cw_gs1b gs1b 0 30f
cw_gh1b gh1b 0 30f
cw_gs2b gs2b 0 30f
cw_gh2b gh2b 0 30f

.include $ROOT/ip/nb_spdt.sp

.control
set num_threads=1
op
let gate_off_v = v(gs2a)
echo "gate_off_v = $&gate_off_v"

* capacitance of the whole rail at 100 kHz
ac lin 1 100k 100k
let rail_cap = abs(imag(i(vneg_a)))/(2*pi*100k)
echo "rail_cap = $&rail_cap"

* coupling to ANT, the worse of both throw states
ac dec 20 1k 1G
let coupling_a = mag(v(anta))
let coupling_b = mag(v(antb))
let coupling = (coupling_a + coupling_b + abs(coupling_a - coupling_b))/2
let frequency_hz = real(frequency)
set wr_singlescale
set wr_vecnames
wrdata coupling.txt coupling
let coupling_max = vecmax(coupling)
echo "coupling_max = $&coupling_max"
.endc
.end
