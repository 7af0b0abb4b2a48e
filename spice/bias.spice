* bias: constant-gm reference for the unit nfet gate vbn
.subckt bias en vbn vdd vss

* enable inverter
xinv_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, small
xinv_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size

* beta multiplier core
* The core is eight copies of a 100 uA beta multiplier in parallel. Every device carries eight
* times the units of one copy and xr1 to xr1h are eight resistors in parallel, so every node sits
* at the voltage of one copy at every corner. The tails mirror vbn one to one (16 units against
* xm1's 16), and the core's noise on vbn, flicker and thermal alike, is an eighth of one copy's in
* power. A single copy put 93 % of the ring's noise at 1 MHz on vbn, and eight take the x16 jitter
* estimate at tt from 8.9 to 6.1 ps for 0.7 mA more.
* Within a copy, xm1 is two reference units at 50 uA, so vbn is the gate voltage of one unit at 25 uA.
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=16 m=16  $ two units a copy, 400 uA
xm2 fold vbn src vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=64 m=64  $ K = 4 against xm1
* The kit's resistor ignores m, so the eight copies of xr1 are written out.
xr1 src vss vss sky130_fd_pr__res_high_po_1p41 l=10.3  $ 2.7 kohm a copy sets 25 uA a unit at tt, wide for matching
xr1b src vss vss sky130_fd_pr__res_high_po_1p41 l=10.3
xr1c src vss vss sky130_fd_pr__res_high_po_1p41 l=10.3
xr1d src vss vss sky130_fd_pr__res_high_po_1p41 l=10.3
xr1e src vss vss sky130_fd_pr__res_high_po_1p41 l=10.3
xr1f src vss vss sky130_fd_pr__res_high_po_1p41 l=10.3
xr1g src vss vss sky130_fd_pr__res_high_po_1p41 l=10.3
xr1h src vss vss sky130_fd_pr__res_high_po_1p41 l=10.3
xm3 fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=16 m=16  $ 1.25 V source-gate at 50 uA a copy, leaves 0.3 V on xm2 at ss
xm4 vbn fold vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 mult=16 m=16  $ same as xm3

* power down
* Both switches scale with the core, since each one fights a core device until the other node has moved.
xoff_p fold en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8
xoff_n vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8  $ mirror gates to 10 % within 8 ns

* start-up
* The kick sinks current from fold, so xm4 mirrors it into vbn. With the kick on, xm1 must carry more
* than xm2, which the core does only above its settled point, so no state can hold the kick on.
* The kick must never join fold to vbn: with the mirror gates tied the core is a pfet diode on an nfet
* diode, which at ss, 1.71 V and -40 C settles below the sense's trip point.
* The sense trips at 0.50 to 0.69 V at the corners and crossings, at least 0.17 V under the settled vbn.
xkick_p kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, 2 uA at most once started
xkick_n kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sense, strong against the pull-up
xkick_r kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xkick fold kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ one a copy, vbn within 1 % 19 to 51 ns after enable
.ends bias
