* phase_buffer: CML-to-CMOS converter for one phase, with a tap inverter
.subckt phase_buffer inp inn out tap vdd vss vbn

* input pair and tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8  $ eight bias units, 200 uA
* The pair is short so that at slow, where the ring swings between 1.07 and 1.62 V, its gate-source
* voltage at the whole tail current still leaves the tail 110 mV above saturation. At 4/0.3 the margin
* was 20 mV, and the tail current followed the ring's common mode.
xpair_p load_p inp tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ gm/ID 12 at 15 uA/um (gmid_nfet_01v8, tt, L 0.15, VGS 0.8), 9 fF on the ring as at 4/0.3
xpair_n load_n inn tail vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ same as xpair_p
xload_p vdd load_p vss sky130_fd_pr__res_high_po_1p41 l=20  $ 4.9 kohm, wide for matching
xload_n vdd load_n vss sky130_fd_pr__res_high_po_1p41 l=20  $ same as xload_p, keeps the pair balanced
* estimated wire, 15 um from the pair to the load and the coupling capacitor
cw_load_p load_p vss 1.5f
* estimated wire, 10 um from the pair to the load
cw_load_n load_n vss 1f
* estimated wire, 6 um between the tail and the pair
cw_tail tail vss 0.6f

* coupling and self-biased detector
* The detector is AC coupled and biased through its own feedback resistor, so it switches near the
* mean of load_p. That cuts the effect of the detector and pair offsets on the phase to about a third,
* which a DC-coupled amplifier with a PMOS mirror load could not do at this power. The bias settles
* within about 50 ns after the ring starts or its amplitude jumps, so phases are read after that.
xcouple load_p sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 205 fF, eight times the detector input
xfeedback detect sense vss sky130_fd_pr__res_high_po_0p35 l=70  $ 70 kohm, small-signal corner near 100 MHz
xdetect_n detect sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ holds the switching point near 0.88 V
xdetect_p detect sense vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ drives the phase edge, sized for mismatch
* estimated wire, 10 um from the capacitor to the detector
cw_sense sense vss 1f
* estimated wire, 12 um from the detector to the driver and the feedback resistor
cw_detect detect vss 1.2f

* driver
xdrive_n drive detect vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ fan-out 3 (delay_inverter), pulls the phase edge
xdrive_p drive detect vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ weaker side, non-phase edge
* estimated wire, 15 um to the output stage and the tap inverter
cw_drive drive vss 1.5f

* output stage
xout_n out drive vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 88 ps fall (10 to 90 %) into about 110 fF
xout_p out drive vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ 93 ps rise into four samplers and 60 fF

* tap inverter
xtap_n tap drive vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ 10 to 15 fF load, light on drive
xtap_p tap drive vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same
.ends phase_buffer
