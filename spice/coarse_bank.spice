* coarse_bank: 5-bit switched MIM bank on the eight ring nodes
.subckt coarse_bank p0 p1 p2 p3 p4 p5 p6 p7 c0 c1 c2 c3 c4 vdd vss

* pull-down bias
* An off unit's bottom plate has no DC path through its switch, so its level is whatever the last start
* or code change left, and it creeps for hundreds of nanoseconds with the period following it. Each unit
* therefore has a pull-down held in weak inversion. It sinks about 60 nA while the plate is above ground
* and conducts far harder when the plate swings below, so a plate left at ground by its switch settles
* within about 10 ns with its negative peak just below ground.
xpull_src vpull vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=5 m=5  $ 3.6 uA at tt, 2.5 uA at slow, and at l=20 the ss model fails its parameter check
xpull_ref vpull vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=25 m=25  $ 25 pull-downs wide, so each sinks about 60 nA with its plate at 0.12 V
* The reference runs at five times the current the pull-downs need, so that vpull, which carries 248
* gates, recovers within about 10 ns from the kick the plates give it when the ring starts.
* estimated wire, 200 um along the eight banks
cw_vpull vpull vss 20f

* bank on p0
* top plate on the ring node, so the bottom plate's parasitics sit behind the switch
* unit 12.5 fF, 31 units span the bands from 1190 down to 266 MHz at tt
* switch 1 kohm a unit, its loss stays within 3 % of the load conductance in every band
* one pull-down a unit, drawn as a second gate on the switch's drain
xcap0_0 p0 b0_0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=1
xsw0_0 b0_0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull0_0 b0_0 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42  $ minimum size keeps its channel charge off the plate
xcap0_1 p0 b0_1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=2
xsw0_1 b0_1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xpull0_1 b0_1 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=2 m=2
xcap0_2 p0 b0_2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=4
xsw0_2 b0_2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xpull0_2 b0_2 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=4 m=4
xcap0_3 p0 b0_3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=8
xsw0_3 b0_3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpull0_3 b0_3 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=8 m=8
xcap0_4 p0 b0_4 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=16
xsw0_4 b0_4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xpull0_4 b0_4 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=16 m=16

* bank on p1
xcap1_0 p1 b1_0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=1
xsw1_0 b1_0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull1_0 b1_0 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xcap1_1 p1 b1_1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=2
xsw1_1 b1_1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xpull1_1 b1_1 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=2 m=2
xcap1_2 p1 b1_2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=4
xsw1_2 b1_2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xpull1_2 b1_2 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=4 m=4
xcap1_3 p1 b1_3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=8
xsw1_3 b1_3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpull1_3 b1_3 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=8 m=8
xcap1_4 p1 b1_4 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=16
xsw1_4 b1_4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xpull1_4 b1_4 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=16 m=16

* bank on p2
xcap2_0 p2 b2_0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=1
xsw2_0 b2_0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull2_0 b2_0 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xcap2_1 p2 b2_1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=2
xsw2_1 b2_1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xpull2_1 b2_1 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=2 m=2
xcap2_2 p2 b2_2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=4
xsw2_2 b2_2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xpull2_2 b2_2 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=4 m=4
xcap2_3 p2 b2_3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=8
xsw2_3 b2_3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpull2_3 b2_3 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=8 m=8
xcap2_4 p2 b2_4 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=16
xsw2_4 b2_4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xpull2_4 b2_4 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=16 m=16

* bank on p3
xcap3_0 p3 b3_0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=1
xsw3_0 b3_0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull3_0 b3_0 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xcap3_1 p3 b3_1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=2
xsw3_1 b3_1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xpull3_1 b3_1 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=2 m=2
xcap3_2 p3 b3_2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=4
xsw3_2 b3_2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xpull3_2 b3_2 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=4 m=4
xcap3_3 p3 b3_3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=8
xsw3_3 b3_3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpull3_3 b3_3 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=8 m=8
xcap3_4 p3 b3_4 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=16
xsw3_4 b3_4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xpull3_4 b3_4 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=16 m=16

* bank on p4
xcap4_0 p4 b4_0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=1
xsw4_0 b4_0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull4_0 b4_0 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xcap4_1 p4 b4_1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=2
xsw4_1 b4_1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xpull4_1 b4_1 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=2 m=2
xcap4_2 p4 b4_2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=4
xsw4_2 b4_2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xpull4_2 b4_2 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=4 m=4
xcap4_3 p4 b4_3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=8
xsw4_3 b4_3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpull4_3 b4_3 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=8 m=8
xcap4_4 p4 b4_4 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=16
xsw4_4 b4_4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xpull4_4 b4_4 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=16 m=16

* bank on p5
xcap5_0 p5 b5_0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=1
xsw5_0 b5_0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull5_0 b5_0 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xcap5_1 p5 b5_1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=2
xsw5_1 b5_1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xpull5_1 b5_1 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=2 m=2
xcap5_2 p5 b5_2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=4
xsw5_2 b5_2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xpull5_2 b5_2 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=4 m=4
xcap5_3 p5 b5_3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=8
xsw5_3 b5_3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpull5_3 b5_3 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=8 m=8
xcap5_4 p5 b5_4 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=16
xsw5_4 b5_4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xpull5_4 b5_4 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=16 m=16

* bank on p6
xcap6_0 p6 b6_0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=1
xsw6_0 b6_0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull6_0 b6_0 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xcap6_1 p6 b6_1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=2
xsw6_1 b6_1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xpull6_1 b6_1 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=2 m=2
xcap6_2 p6 b6_2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=4
xsw6_2 b6_2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xpull6_2 b6_2 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=4 m=4
xcap6_3 p6 b6_3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=8
xsw6_3 b6_3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpull6_3 b6_3 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=8 m=8
xcap6_4 p6 b6_4 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=16
xsw6_4 b6_4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xpull6_4 b6_4 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=16 m=16

* bank on p7
xcap7_0 p7 b7_0 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=1
xsw7_0 b7_0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpull7_0 b7_0 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42
xcap7_1 p7 b7_1 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=2
xsw7_1 b7_1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2
xpull7_1 b7_1 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=2 m=2
xcap7_2 p7 b7_2 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=4
xsw7_2 b7_2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4
xpull7_2 b7_2 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=4 m=4
xcap7_3 p7 b7_3 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=8
xsw7_3 b7_3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xpull7_3 b7_3 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=8 m=8
xcap7_4 p7 b7_4 sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 m=16
xsw7_4 b7_4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=16 m=16
xpull7_4 b7_4 vpull vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0 as=0.1218 pd=0 ps=1.42 mult=16 m=16
.ends coarse_bank
