* nb_por: supply level detector and release delay
.subckt nb_por VDD VSS VREF POR_OK

* supply divider, 5/13 of VDD
* 13 equal 277 kohm units: VDD x 5/13 meets VREF (0.6 V) at 1.56 V, 0.5 uA at 1.8 V
xrt1 VDD t1 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrt2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrt3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrt4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrt5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrt6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrt7 t6 t7 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrt8 t7 sense VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrb1 sense b1 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrb2 b1 b2 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrb3 b2 b3 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrb4 b3 b4 VSS sky130_fd_pr__res_high_po w=0.69 l=588
xrb5 b4 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=588

* level comparator
* 4 x 4 um low-Vt pair: headroom at 1.55 V and -40 C with the inputs at 0.6 V
xtail tail VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp1 dmir sense tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 det  VREF  tail VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 dmir dmir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 det  dmir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage
* Load equal to the tail and a sink twice the mirror, so ok_n falls just past balance. Below
* about 1.1 V the mirror is off, det floats and the load wins, which keeps ok_n high.
xpa ok_n VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.4 ps=1.4
xna ok_n det VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb ok ok_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
xnb ok ok_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4

* release delay
* 600 kohm and 1.5 pF: about 1 us to the Schmitt threshold at typical
xrd ok delay VSS sky130_fd_pr__res_high_po w=0.69 l=1290
xcd delay VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* held at ground while the comparator reads low
xrst delay ok_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Schmitt stage
xs1 pm delay VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs2 hold_n delay pm VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs3 hold_n delay nm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs4 nm delay VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs5 pm hold_n VSS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs6 nm hold_n VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Schmitt reset
* Off once the delay node is up, so it draws nothing when released. Low-Vt, so it sets hold_n
* high from about 0.55 V of supply after a brown-out, before the comparator works.
xpu hold_n delay VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
xpo POR_OK hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno POR_OK hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.6 ps=1.6

* power-down discharge
* Native devices, diode-connected into VDD, drain ok and delay to about 0.2 V within 1 us of the
* supply falling. Kept long, because at 85 C their leakage toward VDD loads these nodes.
xdd1 ok ok VDD VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdd2 delay delay VDD VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_sense sense VSS 5f   $ divider tap to the pair
cw_delay delay VSS 3f
cw_out POR_OK VSS 5f    $ run to the logic buffer
.ends nb_por
