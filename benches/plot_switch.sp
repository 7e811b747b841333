Namib-Bias switch sweep for the datasheet: loss and isolation from 0.5 to 3 GHz

* supplies
vsup vdd 0 dc {vdd}
vneg_src vneg_ideal 0 dc -1.2
rneg vneg_ideal vneg 1k
xcres vneg 0 nb_cres

* Both throw states are built side by side, so one operating point serves both.
* SEL=0
xvona vdd 0 vona nb_von
vs1a ins1a 0 dc {vdd}
vh1a inh1a 0 dc 0
vs2a ins2a 0 dc 0
vh2a inh2a 0 dc {vdd}
xls1a vdd 0 vneg vona ins1a gs1a nb_ls
xlh1a vdd 0 vneg vona inh1a gh1a nb_ls
xls2a vdd 0 vneg vona ins2a gs2a nb_ls
xlh2a vdd 0 vneg vona inh2a gh2a nb_ls
xswa anta rf1a rf2a gs1a gh1a gs2a gh2a vdd 0 nb_spdt
ranta emfa anta 50
rrf1a rf1a 0 50
rrf2a rf2a 0 50
* starting guesses for the latches and the floating wells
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
vemfa emfa 0 dc 0 ac 1

* SEL=1
xvonb vdd 0 vonb nb_von
vs1b ins1b 0 dc 0
vh1b inh1b 0 dc {vdd}
vs2b ins2b 0 dc {vdd}
vh2b inh2b 0 dc 0
xls1b vdd 0 vneg vonb ins1b gs1b nb_ls
xlh1b vdd 0 vneg vonb inh1b gh1b nb_ls
xls2b vdd 0 vneg vonb ins2b gs2b nb_ls
xlh2b vdd 0 vneg vonb inh2b gh2b nb_ls
xswb antb rf1b rf2b gs1b gh1b gs2b gh2b vdd 0 nb_spdt
rantb emfb antb 50
rrf1b rf1b 0 50
rrf2b rf2b 0 50
* starting guesses for the latches and the floating wells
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
vemfb emfb 0 dc 0 ac 1

.include $ROOT/ip/nb_spdt.sp
.include $ROOT/benches/diodes_switch.inc

.control
set num_threads=1
define max2(p, q) (p + q + abs(p - q)) / 2
define min2(p, q) (p + q - abs(p - q)) / 2

op

* 50 MHz steps land on 0.9 and 1.9 GHz
ac lin 51 0.5G 3G
let il_sel0 = -db(2*v(rf1a)/v(emfa))
let iso_sel0 = -db(2*v(rf2a)/v(emfa))
let il_sel1 = -db(2*v(rf2b)/v(emfb))
let iso_sel1 = -db(2*v(rf1b)/v(emfb))

* tie the plot to the switch bench's figures at 1.9 GHz
let il_1g9_db = max2(il_sel0[28], il_sel1[28])
let iso_1g9_db = min2(iso_sel0[28], iso_sel1[28])
echo "il_1g9_db = $&il_1g9_db"
echo "iso_1g9_db = $&iso_1g9_db"

set wr_singlescale
set wr_vecnames
wrdata switch_ac.txt il_sel0 iso_sel0 il_sel1 iso_sel1
.endc
.end
