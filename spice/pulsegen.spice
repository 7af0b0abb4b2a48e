* pulsegen: injection pulse generator with width code and line select

* One line: select decode, pulse gate and line driver. The eight instances are identical so that
* every select path has the same delay.
.subckt pulsegen_line early late_b a b c inj vdd vss

* select decode, all literals low picks this line
xdec_pa dec_top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xdec_pb dec_mid b dec_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xdec_pc pick c dec_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xdec_na pick a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xdec_nb pick b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xdec_nc pick c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size

* pulse gate
* The early edge sits at the top of the stack so that the gate falls as soon as it arrives. The
* pick device at the bottom is static, so it is wide at no cost to the shared edge nets.
xgate_ne gate early stack_top vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ gate falls in 37 ps into the driver, sweep of 4 to 8
xgate_nl stack_top late_b stack_mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same as the early device
xgate_nk stack_mid pick vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ twice the edge devices, static
xgate_pl gate late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ only ends the overlap after xcut has cut the pulse
xgate_pe gate early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the gate high between edges
xgate_pk gate pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the gate high when not picked
* Keep the stack precharged when the line is not picked. Without it the gate shares its charge
* with the stack on the first edge after a select change and the line glitches by 0.25 V.
xgate_pre stack_top pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
* 10 um from gate to driver
cw_gate gate vss 1f

* line driver
* The late edge ends the pulse through xcut, one fast nfet on the line, instead of waiting for the
* gate to rise through a pfet. The driver pfet still conducts for about 50 ps after that, and
* xcut is sized to hold the line under 0.3 V meanwhile.
xdrv_p inj gate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 32 ps rise into 17 fF of line and injection gate
xdrv_n inj gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the line low between pulses
xcut_p cut late_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fan-out 1.3 into xcut, fast rise
xcut_n cut late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets between edges only
xcut inj cut vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1.7 times the driver pfet current
.ends pulsegen_line

.subckt pulsegen ref_clk en w0 w1 w2 w3 w4 s0 s1 s2 inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 vdd vss

* clock gate
xen_na clk_n ref_clk clk_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 12 fF on ref_clk
xen_nb clk_stack en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the clock device
xen_pa clk_n ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ resets between edges only
xen_pb clk_n en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ resets between edges only
* 10 um to the early chain and the delay driver
cw_clk_n clk_n vss 1f

* start delay
* The upper three width bits delay both pulse edges in binary steps of two load units, so the
* lock point moves evenly over all 32 codes and the trim reaches past T/8 at 400 MHz. A step is
* worth about 3.5 width steps at slow and 5 at fast, because the width's lock-point step nearly
* doubles from fast to slow. The long pull-up makes the delay follow the corner part of the way
* (1.36 from fast to slow, where the width ramp's pull-up gives 1.12), and the wide switches let
* every unit follow the ramp, which keeps the binary steps even.
xstart_p start_ramp clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.5 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18  $ 74 ps a step at tt
xstart_n start_ramp clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets between edges only
cw_start_ramp start_ramp vss 1.5f
xsw_start2 start_ramp w2 load_start2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=2  $ four times the width ramp's switch
xcap_start2 vdd load_start2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  $ the width ramp's unit
xsw_start3 start_ramp w3 load_start3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=4
xcap_start3 vdd load_start3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
xsw_start4 start_ramp w4 load_start4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=8
xcap_start4 vdd load_start4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
xclkd_p clk_d start_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ like the late edge's first stage
xclkd_n clk_d start_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkb_p clk_b clk_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper of 2
xclkb_n clk_b clk_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkc_p clk_db clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 2 into the early chain and the ramp
xclkc_n clk_db clk_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_clk_db clk_db vss 1f

* early edge
xearly1_p early1 clk_db vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ delay trim for the shortest width
xearly1_n early1 clk_db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ delay trim for the shortest width
xearly2_p early2 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ fan-out 3 into the early driver
xearly2_n early2 early1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 3 into the early driver
xearly_p early early2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 50 ps rise into eight gate inputs, about 80 fF
xearly_n early early2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ resets between edges only
* 100 um along the eight line cells
cw_early early vss 10f

* width ramp
* A pull-up charges the ramp node and 0 to 15 switched load units. Each unit is one switch and one
* pfet gate capacitor, and bit k uses 2^k identical units, so the width is linear in the code.
xdly_p ramp clk_db vdd vdd sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 nf=1 ad=0.4814 as=0.4814 pd=3.9 ps=3.9  $ 24 ps a load unit, 45 ps shortest width
xdly_n ramp clk_db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the full load in 0.5 ns at tt, 0.73 ns at ss
* 15 um around the load units
cw_ramp ramp vss 1.5f
xbase vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6  $ fixed, sets the shortest width near 200 ps: at 150 ps the pulse gave beta 0.29 whatever its current
xsw0 ramp w0 load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ four units a width step, about 95 ps
xcap0 vdd load0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4  $ about 8 fF a unit
xsw1 ramp w1 load1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xcap1 vdd load1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

* late edge
xlate1_p late1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, it is the fixed part of the ramp load
xlate1_n late1 ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, it is the fixed part of the ramp load
xlate2_p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 3 into the late driver
xlate2_n late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fan-out 3 into the late driver
xlate_p late_b late2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ resets between edges only
xlate_n late_b late2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 48 ps fall into eight line cells, about 130 fF
* 100 um along the eight line cells
cw_late_b late_b vss 10f

* select literals
xsel0_p s0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel0_n s0_b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel1_p s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel1_n s1_b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel2_p s2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel2_n s2_b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size

* eight identical lines
xline0 early late_b s0 s1 s2 inj0 vdd vss pulsegen_line
xline1 early late_b s0_b s1 s2 inj1 vdd vss pulsegen_line
xline2 early late_b s0 s1_b s2 inj2 vdd vss pulsegen_line
xline3 early late_b s0_b s1_b s2 inj3 vdd vss pulsegen_line
xline4 early late_b s0 s1 s2_b inj4 vdd vss pulsegen_line
xline5 early late_b s0_b s1 s2_b inj5 vdd vss pulsegen_line
xline6 early late_b s0 s1_b s2_b inj6 vdd vss pulsegen_line
xline7 early late_b s0_b s1_b s2_b inj7 vdd vss pulsegen_line
.ends pulsegen
