* ring_core: four CML stages with injection devices, 6-bit fine loads and a half-step load
.subckt ring_core p0 p1 p2 p3 p4 p5 p6 p7 inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 f0 f1 f2 f3 f4 f5
+ fh vbn vinj vdd vss

* stage 0, driven by p7 and p3
* pair at 12.5 uA/um a side, gm/ID 13 (gmid_nfet_01v8, tt, L 0.15, VGS 0.78), wide for offset
xin0a p4 p7 t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xin0b p0 p3 t0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 16 bias units, 400 uA
xtail0 t0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
* 1.6 kohm, about 0.5 V single-ended swing
xload0a vdd p4 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xload0b vdd p0 vss sky130_fd_pr__res_high_po_1p41 l=5.65
* Each injection device draws from its own current source, not from the tail, so a pulse adds a
* bounded charge whatever the stage is doing. A device that steals the tail only acts where the
* ring disagrees with it and leaves the phase response flat over half a period.
xinj0 p0 inj0 si0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.5 V of overdrive at 560 uA, little load on the node
xisrc0 si0 vinj vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6  $ six bias-sized units on vinj, three times the injection DAC
xinj4 p4 inj4 si4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisrc4 si4 vinj vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
* estimated wire, 20 um from the tail to the pair
cw_t0 t0 vss 2f

* stage 1, driven by p0 and p4
xin1a p5 p0 t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xin1b p1 p4 t1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtail1 t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xload1a vdd p5 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xload1b vdd p1 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xinj1 p1 inj1 si1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisrc1 si1 vinj vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xinj5 p5 inj5 si5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisrc5 si5 vinj vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
cw_t1 t1 vss 2f

* stage 2, driven by p1 and p5
xin2a p6 p1 t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xin2b p2 p5 t2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtail2 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xload2a vdd p6 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xload2b vdd p2 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xinj2 p2 inj2 si2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisrc2 si2 vinj vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xinj6 p6 inj6 si6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisrc6 si6 vinj vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
cw_t2 t2 vss 2f

* stage 3, driven by p2 and p6
xin3a p7 p2 t3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xin3b p3 p6 t3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xtail3 t3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=16
xload3a vdd p7 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xload3b vdd p3 vss sky130_fd_pr__res_high_po_1p41 l=5.65
xinj3 p3 inj3 si3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisrc3 si3 vinj vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
xinj7 p7 inj7 si7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisrc7 si7 vinj vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6
cw_t3 t3 vss 2f

* fine loads on p0
* nfet as MOS capacitor, about 0.43 fF a unit between bit low and bit high
xfine0_0 f0 p0 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine0_1 f1 p0 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xfine0_2 f2 p0 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xfine0_3 f3 p0 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xfine0_4 f4 p0 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xfine0_5 f5 p0 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
* estimated wire, 40 um across the core
cw_p0 p0 vss 4f

* fine loads on p1
xfine1_0 f0 p1 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine1_1 f1 p1 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xfine1_2 f2 p1 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xfine1_3 f3 p1 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xfine1_4 f4 p1 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xfine1_5 f5 p1 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
cw_p1 p1 vss 4f

* fine loads on p2
xfine2_0 f0 p2 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine2_1 f1 p2 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xfine2_2 f2 p2 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xfine2_3 f3 p2 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xfine2_4 f4 p2 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xfine2_5 f5 p2 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
cw_p2 p2 vss 4f

* fine loads on p3
xfine3_0 f0 p3 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine3_1 f1 p3 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xfine3_2 f2 p3 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xfine3_3 f3 p3 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xfine3_4 f4 p3 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xfine3_5 f5 p3 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
cw_p3 p3 vss 4f

* fine loads on p4
xfine4_0 f0 p4 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine4_1 f1 p4 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xfine4_2 f2 p4 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xfine4_3 f3 p4 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xfine4_4 f4 p4 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xfine4_5 f5 p4 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
cw_p4 p4 vss 4f

* fine loads on p5
xfine5_0 f0 p5 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine5_1 f1 p5 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xfine5_2 f2 p5 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xfine5_3 f3 p5 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xfine5_4 f4 p5 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xfine5_5 f5 p5 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
cw_p5 p5 vss 4f

* fine loads on p6
xfine6_0 f0 p6 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine6_1 f1 p6 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xfine6_2 f2 p6 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xfine6_3 f3 p6 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xfine6_4 f4 p6 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xfine6_5 f5 p6 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
cw_p6 p6 vss 4f

* fine loads on p7
xfine7_0 f0 p7 f0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfine7_1 f1 p7 f1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
xfine7_2 f2 p7 f2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
xfine7_3 f3 p7 f3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
xfine7_4 f4 p7 f4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
xfine7_5 f5 p7 f5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32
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
