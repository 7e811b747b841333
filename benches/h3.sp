Namib-Bias h3: third harmonic and RF stress at +10 dBm, 0.9 GHz

* supplies
vsup vdd 0 dc {vdd}
vneg_src vneg_ideal 0 dc -1.2
rneg vneg_ideal vneg 1k
xcres vneg 0 nb_cres

* SEL=0
xvon vdd 0 von nb_von
vs1 ins1 0 dc {vdd}
vh1 inh1 0 dc 0
vs2 ins2 0 dc 0
vh2 inh2 0 dc {vdd}
xls1 vdd 0 vneg von ins1 gs1 nb_ls
xlh1 vdd 0 vneg von inh1 gh1 nb_ls
xls2 vdd 0 vneg von ins2 gs2 nb_ls
xlh2 vdd 0 vneg von inh2 gh2 nb_ls
xsw ant rf1 rf2 gs1 gh1 gs2 gh2 vdd 0 nb_spdt
rant emf ant 50
rrf1 rf1 0 50
rrf2 rf2 0 50
* Start from the settled throw state. The operating point search fails on the floating wells
* here, so the run starts from these values with uic. VON is the level that blk_von settles to at
* each corner supply, because its reservoir moves by only millivolts in this run.
.param von0 = {vdd > 1.9 ? 1.878 : (vdd > 1.7 ? 1.777 : 1.62)}
.ic v(vneg)=-1.2 v(von)={von0} v(xls1.x)=-1.2 v(xls1.y)={vdd} v(gs1)={von0}
+ v(xsw.xser1.b1)=0 v(xsw.xser1.b2)=0 v(xsw.xser1.b3)=0 v(xsw.xser1.b4)=0
+ v(xsw.xser1.g1)={von0} v(xsw.xser1.g2)={von0} v(xsw.xser1.g3)={von0} v(xsw.xser1.g4)={von0}
+ v(xlh1.x)={vdd} v(xlh1.y)=-1.2 v(gh1)=-1.2 v(xsw.xsh1.b1)=-0.6
+ v(xsw.xsh1.b2)=-0.6 v(xsw.xsh1.b3)=-0.6 v(xsw.xsh1.b4)=-0.6 v(xsw.xsh1.g1)=-1.2
+ v(xsw.xsh1.g2)=-1.2 v(xsw.xsh1.g3)=-1.2 v(xsw.xsh1.g4)=-1.2 v(xls2.x)={vdd}
+ v(xls2.y)=-1.2 v(gs2)=-1.2 v(xsw.xser2.b1)=-0.3 v(xsw.xser2.b2)=-0.3
+ v(xsw.xser2.b3)=-0.3 v(xsw.xser2.b4)=-0.3 v(xsw.xser2.g1)=-1.2 v(xsw.xser2.g2)=-1.2
+ v(xsw.xser2.g3)=-1.2 v(xsw.xser2.g4)=-1.2 v(xlh2.x)=-1.2 v(xlh2.y)={vdd}
+ v(gh2)={von0} v(xsw.xsh2.b1)=0 v(xsw.xsh2.b2)=0 v(xsw.xsh2.b3)=0
+ v(xsw.xsh2.b4)=0 v(xsw.xsh2.g1)={von0} v(xsw.xsh2.g2)={von0} v(xsw.xsh2.g3)={von0}
+ v(xsw.xsh2.g4)={von0}
+ v(xsw.xser1.dnw)={vdd} v(xsw.xsh1.dnw)={vdd} v(xsw.xser2.dnw)={vdd} v(xsw.xsh2.dnw)={vdd}

* +10 dBm available from 50 ohm is 2 V peak of EMF
vemf emf 0 dc 0 sin(0 2 0.9G)

.include $ROOT/ip/nb_spdt.sp
.include $ROOT/benches/diodes_h3.inc

.control
set num_threads=1

* eight periods, the last four kept for the spectrum and the stress
tran 1p 8.8889n 4.4444n uic
* stress, every pair of terminals of every arm device and body switch
let vmax = 0
foreach pair
+ v(ant)-v(xsw.xser1.g1)
+ v(ant)-v(xsw.xser1.n1)
+ v(ant)-v(xsw.xser1.b1)
+ v(xsw.xser1.g1)-v(xsw.xser1.n1)
+ v(xsw.xser1.g1)-v(xsw.xser1.b1)
+ v(xsw.xser1.n1)-v(xsw.xser1.b1)
+ v(xsw.xser1.n1)-v(xsw.xser1.g2)
+ v(xsw.xser1.n1)-v(xsw.xser1.n2)
+ v(xsw.xser1.n1)-v(xsw.xser1.b2)
+ v(xsw.xser1.g2)-v(xsw.xser1.n2)
+ v(xsw.xser1.g2)-v(xsw.xser1.b2)
+ v(xsw.xser1.n2)-v(xsw.xser1.b2)
+ v(xsw.xser1.n2)-v(xsw.xser1.g3)
+ v(xsw.xser1.n2)-v(xsw.xser1.n3)
+ v(xsw.xser1.n2)-v(xsw.xser1.b3)
+ v(xsw.xser1.g3)-v(xsw.xser1.n3)
+ v(xsw.xser1.g3)-v(xsw.xser1.b3)
+ v(xsw.xser1.n3)-v(xsw.xser1.b3)
+ v(xsw.xser1.n3)-v(xsw.xser1.g4)
+ v(xsw.xser1.n3)-v(rf1)
+ v(xsw.xser1.n3)-v(xsw.xser1.b4)
+ v(xsw.xser1.g4)-v(rf1)
+ v(xsw.xser1.g4)-v(xsw.xser1.b4)
+ v(rf1)-v(xsw.xser1.b4)
+ v(rf1)-v(xsw.xsh1.g1)
+ v(rf1)-v(xsw.xsh1.n1)
+ v(rf1)-v(xsw.xsh1.b1)
+ v(xsw.xsh1.g1)-v(xsw.xsh1.n1)
+ v(xsw.xsh1.g1)-v(xsw.xsh1.b1)
+ v(xsw.xsh1.n1)-v(xsw.xsh1.b1)
+ v(xsw.xsh1.n1)-v(xsw.xsh1.g2)
+ v(xsw.xsh1.n1)-v(xsw.xsh1.n2)
+ v(xsw.xsh1.n1)-v(xsw.xsh1.b2)
+ v(xsw.xsh1.g2)-v(xsw.xsh1.n2)
+ v(xsw.xsh1.g2)-v(xsw.xsh1.b2)
+ v(xsw.xsh1.n2)-v(xsw.xsh1.b2)
+ v(xsw.xsh1.n2)-v(xsw.xsh1.g3)
+ v(xsw.xsh1.n2)-v(xsw.xsh1.n3)
+ v(xsw.xsh1.n2)-v(xsw.xsh1.b3)
+ v(xsw.xsh1.g3)-v(xsw.xsh1.n3)
+ v(xsw.xsh1.g3)-v(xsw.xsh1.b3)
+ v(xsw.xsh1.n3)-v(xsw.xsh1.b3)
+ v(xsw.xsh1.n3)-v(xsw.xsh1.g4)
+ v(xsw.xsh1.n3)
+ v(xsw.xsh1.n3)-v(xsw.xsh1.b4)
+ v(xsw.xsh1.g4)
+ v(xsw.xsh1.g4)-v(xsw.xsh1.b4)
+ v(xsw.xsh1.b4)
+ v(ant)-v(xsw.xser2.g1)
+ v(ant)-v(xsw.xser2.n1)
+ v(ant)-v(xsw.xser2.b1)
+ v(xsw.xser2.g1)-v(xsw.xser2.n1)
+ v(xsw.xser2.g1)-v(xsw.xser2.b1)
+ v(xsw.xser2.n1)-v(xsw.xser2.b1)
+ v(xsw.xser2.n1)-v(xsw.xser2.g2)
+ v(xsw.xser2.n1)-v(xsw.xser2.n2)
+ v(xsw.xser2.n1)-v(xsw.xser2.b2)
+ v(xsw.xser2.g2)-v(xsw.xser2.n2)
+ v(xsw.xser2.g2)-v(xsw.xser2.b2)
+ v(xsw.xser2.n2)-v(xsw.xser2.b2)
+ v(xsw.xser2.n2)-v(xsw.xser2.g3)
+ v(xsw.xser2.n2)-v(xsw.xser2.n3)
+ v(xsw.xser2.n2)-v(xsw.xser2.b3)
+ v(xsw.xser2.g3)-v(xsw.xser2.n3)
+ v(xsw.xser2.g3)-v(xsw.xser2.b3)
+ v(xsw.xser2.n3)-v(xsw.xser2.b3)
+ v(xsw.xser2.n3)-v(xsw.xser2.g4)
+ v(xsw.xser2.n3)-v(rf2)
+ v(xsw.xser2.n3)-v(xsw.xser2.b4)
+ v(xsw.xser2.g4)-v(rf2)
+ v(xsw.xser2.g4)-v(xsw.xser2.b4)
+ v(rf2)-v(xsw.xser2.b4)
+ v(rf2)-v(xsw.xsh2.g1)
+ v(rf2)-v(xsw.xsh2.n1)
+ v(rf2)-v(xsw.xsh2.b1)
+ v(xsw.xsh2.g1)-v(xsw.xsh2.n1)
+ v(xsw.xsh2.g1)-v(xsw.xsh2.b1)
+ v(xsw.xsh2.n1)-v(xsw.xsh2.b1)
+ v(xsw.xsh2.n1)-v(xsw.xsh2.g2)
+ v(xsw.xsh2.n1)-v(xsw.xsh2.n2)
+ v(xsw.xsh2.n1)-v(xsw.xsh2.b2)
+ v(xsw.xsh2.g2)-v(xsw.xsh2.n2)
+ v(xsw.xsh2.g2)-v(xsw.xsh2.b2)
+ v(xsw.xsh2.n2)-v(xsw.xsh2.b2)
+ v(xsw.xsh2.n2)-v(xsw.xsh2.g3)
+ v(xsw.xsh2.n2)-v(xsw.xsh2.n3)
+ v(xsw.xsh2.n2)-v(xsw.xsh2.b3)
+ v(xsw.xsh2.g3)-v(xsw.xsh2.n3)
+ v(xsw.xsh2.g3)-v(xsw.xsh2.b3)
+ v(xsw.xsh2.n3)-v(xsw.xsh2.b3)
+ v(xsw.xsh2.n3)-v(xsw.xsh2.g4)
+ v(xsw.xsh2.n3)
+ v(xsw.xsh2.n3)-v(xsw.xsh2.b4)
+ v(xsw.xsh2.g4)
+ v(xsw.xsh2.g4)-v(xsw.xsh2.b4)
+ v(xsw.xsh2.b4)
  let m = vecmax(abs($pair))
  if m > vmax
    let vmax = m
  end
end
set vmax_text = "$&vmax"

* spectrum
* A direct Fourier sum over the four kept periods, because fft pads to a power of two and the
* harmonics then fall between bins.
linearize v(rf1)
let wt = 2*pi*0.9e9*time
let a1 = 2*mean(v(rf1)*cos(wt))
let b1 = 2*mean(v(rf1)*sin(wt))
let a3 = 2*mean(v(rf1)*cos(3*wt))
let b3 = 2*mean(v(rf1)*sin(3*wt))
let fund = sqrt(a1*a1 + b1*b1)
let h3 = db(sqrt(a3*a3 + b3*b3)/fund)
echo "h3_dbc = $&h3"
echo "vmax_v = $vmax_text"
echo "fund_v = $&fund"
.endc
.end
