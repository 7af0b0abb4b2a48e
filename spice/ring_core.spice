* ring_core: four CML stages with realigning pairs, 6-bit fine loads and a half-step load
.subckt ring_core p0 p1 p2 p3 p4 p5 p6 p7 win0 win1 win2 win3 main0 main1 main2 main3 edge_a edge_b
+ f0 f1 f2 f3 f4 f5 fh vbn vdd vss

* Each stage's tail is split. Six of its 16 units normally run through the main pair, and while the
* stage is realigned they are steered into a second pair on the same loads. That pair follows a
* replica stage, which turns the pulse generator's edge into one with the ring's own levels and RC,
* so the steered current moves over as the main pair's would and no node leaves its normal levels.
* Beta is then set by the steered fraction.

* replica stage
* Six bias units into twice a ring load, so the swing is the ring's. The realigning gates of all four
* stages and 20 fF more give it about the RC of a ring node.
xrep_a align_b edge_a rep_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_b align_a edge_b rep_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep_tail rep_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
xrep_load_a vdd align_a vss sky130_fd_pr__res_high_po_1p41 l=11.3  $ 3.2 kohm
xrep_load_b vdd align_b vss sky130_fd_pr__res_high_po_1p41 l=11.3
xrep_cap_a align_a vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xrep_cap_b align_b vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* estimated wire, 100 um across the four stages
cw_align_a align_a vss 10f
cw_align_b align_b vss 10f

* stage 0, driven by p7 and p3
* pair at 12.5 uA/um a side, gm/ID 13 (gmid_nfet_01v8, tt, L 0.15, VGS 0.78), wide for offset
xin0a p4 p7 t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xin0b p0 p3 t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 10 bias units, 250 uA, and 6 steered units, which set beta near 0.5
xtail0 t0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
xsteer0 s0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
xmain0 t0 main0 s0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 75 mV at 150 uA
xenable0 r0 win0 s0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as the main switch
xalign0 p0 align_a r0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the main pair's current density
xalign4 p4 align_b r0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1.6 kohm, about 0.5 V single-ended swing
xload0a vdd p4 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xload0b vdd p0 vss sky130_fd_pr__res_high_po_1p41 l=5.65
* estimated wire, 20 um from the tails to the pairs
cw_t0 t0 vss 2f
cw_s0 s0 vss 2f

* stage 1, driven by p0 and p4
xin1a p5 p0 t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xin1b p1 p4 t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtail1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
xsteer1 s1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
xmain1 t1 main1 s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xenable1 r1 win1 s1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xalign1 p1 align_a r1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xalign5 p5 align_b r1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload1a vdd p5 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xload1b vdd p1 vss sky130_fd_pr__res_high_po_1p41 l=5.65
cw_t1 t1 vss 2f
cw_s1 s1 vss 2f

* stage 2, driven by p1 and p5
xin2a p6 p1 t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xin2b p2 p5 t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtail2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
xsteer2 s2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
xmain2 t2 main2 s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xenable2 r2 win2 s2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xalign2 p2 align_a r2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xalign6 p6 align_b r2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload2a vdd p6 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xload2b vdd p2 vss sky130_fd_pr__res_high_po_1p41 l=5.65
cw_t2 t2 vss 2f
cw_s2 s2 vss 2f

* stage 3, driven by p2 and p6
xin3a p7 p2 t3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xin3b p3 p6 t3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtail3 t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10
xsteer3 s3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
xmain3 t3 main3 s3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xenable3 r3 win3 s3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xalign3 p3 align_a r3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xalign7 p7 align_b r3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xload3a vdd p7 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xload3b vdd p3 vss sky130_fd_pr__res_high_po_1p41 l=5.65
cw_t3 t3 vss 2f
cw_s3 s3 vss 2f

* fine loads on p0
* nfet as MOS capacitor, about 0.43 fF a unit between bit low and bit high
xfine0_0 f0 p0 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine0_1 f1 p0 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xfine0_2 f2 p0 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xfine0_3 f3 p0 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xfine0_4 f4 p0 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xfine0_5 f5 p0 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
* estimated wire, 40 um across the core
cw_p0 p0 vss 4f

* fine loads on p1
xfine1_0 f0 p1 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine1_1 f1 p1 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xfine1_2 f2 p1 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xfine1_3 f3 p1 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xfine1_4 f4 p1 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xfine1_5 f5 p1 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
cw_p1 p1 vss 4f

* fine loads on p2
xfine2_0 f0 p2 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine2_1 f1 p2 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xfine2_2 f2 p2 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xfine2_3 f3 p2 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xfine2_4 f4 p2 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xfine2_5 f5 p2 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
cw_p2 p2 vss 4f

* fine loads on p3
xfine3_0 f0 p3 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine3_1 f1 p3 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xfine3_2 f2 p3 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xfine3_3 f3 p3 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xfine3_4 f4 p3 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xfine3_5 f5 p3 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
cw_p3 p3 vss 4f

* fine loads on p4
xfine4_0 f0 p4 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine4_1 f1 p4 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xfine4_2 f2 p4 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xfine4_3 f3 p4 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xfine4_4 f4 p4 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xfine4_5 f5 p4 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
cw_p4 p4 vss 4f

* fine loads on p5
xfine5_0 f0 p5 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine5_1 f1 p5 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xfine5_2 f2 p5 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xfine5_3 f3 p5 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xfine5_4 f4 p5 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xfine5_5 f5 p5 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
cw_p5 p5 vss 4f

* fine loads on p6
xfine6_0 f0 p6 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine6_1 f1 p6 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xfine6_2 f2 p6 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xfine6_3 f3 p6 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xfine6_4 f4 p6 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xfine6_5 f5 p6 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
cw_p6 p6 vss 4f

* fine loads on p7
xfine7_0 f0 p7 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine7_1 f1 p7 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=2 m=2
xfine7_2 f2 p7 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=4 m=4
xfine7_3 f3 p7 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=8 m=8
xfine7_4 f4 p7 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=16 m=16
xfine7_5 f5 p7 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32
cw_p7 p7 vss 4f
* half-step load
* One fine unit on both outputs of stages 0 and 2 slows two of the four stages, which is half a
* fine step, since the minimum device can't be made half a unit. The two stages move by 0.2 ps
* against the other two.
xhalf0 fh p0 fh vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf4 fh p4 fh vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf2 fh p2 fh vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhalf6 fh p6 fh vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ring_core
