* nb_comp: PMOS-input StrongARM comparator with 5-bit offset trim
.subckt nb_comp VDD VSS STROBE INP INN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CAL CMP

* strobe inverters
* reset is high while STROBE is low. It comes three inverters after STROBE, so the
* output latch, which is gated by STROBE itself, is closed before reset starts.
xsa_p strobe_b STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xsa_n strobe_b STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xsb_p strobe_d strobe_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xsb_n strobe_d strobe_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xsi_p reset strobe_d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xsi_n reset strobe_d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2

* tail
* The tail opens as soon as either latch node passes the NOR threshold, so common and
* the drains stop well short of VDD. This saves about 45 % of the supply charge.
xtail tail reset VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xstop common decided tail VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16
xd_p1 nor1 latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xd_p2 undecided latch_n nor1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xd_n1 undecided latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xd_n2 undecided latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xd_ip decided undecided VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xd_in decided undecided VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2

* input pair
* Thick oxide because INP may sit 0.45 V below ground, 2.4 V under the n-well at VDD.
* 48/0.5 um a side keeps the raw offset under 5 mV sigma, since this device has about
* 22 mV um of threshold mismatch.
xinp drain_p INP common VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=27.4 ps=32.0
xinn drain_n INN common VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=27.4 ps=32.0

* latch
* small on purpose, each node costs charge every decision
xlp_p latch_p latch_n drain_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xlp_n latch_n latch_p drain_n VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xln_p latch_p latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xln_n latch_n latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84

* reset switches
xrs1 drain_p reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xrs2 drain_n reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xrs3 latch_p reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xrs4 latch_n reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2

* trim segments
* Each bit moves 2^k unit segments from the INN side to the INP side, so a code step moves
* two units and the trip point rises by one LSB. The unit length of 0.72 um sets the LSB at
* about 1.4 mV at fast with the drawn wiring, where the step is steepest.
* Units are repeated with m= rather than nf= so that every unit has the same diffusion,
* and mult= gives the kit's mismatch the same count.
* The center unit puts code 16 at zero, CAL adds one more unit (half an LSB) on the INN
* side, and the spare pair matches the drain load of those two on the INP side.
xseg0_p drain_p INP seg0_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2
xseg0_n drain_n INN seg0_n VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2
xseg1_p drain_p INP seg1_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=2 mult=2
xseg1_n drain_n INN seg1_n VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=2 mult=2
xseg2_p drain_p INP seg2_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=4 mult=4
xseg2_n drain_n INN seg2_n VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=4 mult=4
xseg3_p drain_p INP seg3_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=8 mult=8
xseg3_n drain_n INN seg3_n VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=8 mult=8
xseg4_p drain_p INP seg4_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=16 mult=16
xseg4_n drain_n INN seg4_n VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=16 mult=16
xseg_center drain_n INN seg_center VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2
xseg_cal drain_n INN seg_cal VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2
xseg_spare drain_p INP seg_spare VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=2 mult=2

* dummy segments
* The gap rows of the drawn trim array hold one unit each, with its source on its drain.
* Their gates share the column's poly, so they load INP and INN and stay in the netlist.
xseg_dummy_p drain_p INP drain_p VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=8 mult=8
xseg_dummy_n drain_n INN drain_n VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.72 ad=0.122 as=0.122 pd=2 ps=2 m=8 mult=8

* segment switches
* in the source, so a switched unit leaves the drain load unchanged
xsw0_p seg0_p trim0_bar common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xsw0_n seg0_n TRIM0 common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xsw1_p seg1_p trim1_bar common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 m=2 mult=2
xsw1_n seg1_n TRIM1 common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 m=2 mult=2
xsw2_p seg2_p trim2_bar common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 m=4 mult=4
xsw2_n seg2_n TRIM2 common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 m=4 mult=4
xsw3_p seg3_p trim3_bar common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 m=8 mult=8
xsw3_n seg3_n TRIM3 common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 m=8 mult=8
xsw4_p seg4_p trim4_bar common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 m=16 mult=16
xsw4_n seg4_n TRIM4 common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 m=16 mult=16
xsw_cal seg_cal cal_bar common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xsw_center seg_center VSS common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xsw_spare seg_spare VDD common VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2 m=2 mult=2

* trim inverters
xitrim0_p trim0_bar TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xitrim0_n trim0_bar TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xitrim1_p trim1_bar TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xitrim1_n trim1_bar TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xitrim2_p trim2_bar TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xitrim2_n trim2_bar TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xitrim3_p trim3_bar TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xitrim3_n trim3_bar TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xitrim4_p trim4_bar TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xitrim4_n trim4_bar TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xical_p cal_bar CAL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xical_n cal_bar CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2

* output latch
* Each side is an AOI21: a latch node sets CMP only while STROBE is high, and during
* the reset phase the pair is a plain cross-coupled hold. At the reset edge the losing
* latch node can take charge from its drain, and this keeps that bump out of CMP.
* The 0.42/0.5 um leak on qn1 and qbn1 brings them back to ground after STROBE falls. Without
* it the footer's channel charge left them near -0.2 V for the whole reset phase, 2.12 V
* across xq_n1 at fast.
xq_p1 q1 latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xq_p3 q1 STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xq_p2 CMP cmp_b q1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xq_n1 CMP latch_p qn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xq_n3 qn1 STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xq_n4 qn1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=2 ps=2
xq_n2 CMP cmp_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xqb_p1 qb1 latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xqb_p3 qb1 STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xqb_p2 cmp_b CMP qb1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.84 ps=2.84
xqb_n1 cmp_b latch_n qbn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xqb_n3 qbn1 STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
xqb_n4 qbn1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=2 ps=2
xqb_n2 cmp_b CMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2
.ends nb_comp
