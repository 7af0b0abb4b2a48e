* pulsegen: realigning windows with width code and stage select

* One ring node's line. It carries the window after the realigning edge when the select names this
* node, and the window before it when the select names the other node of the same stage. The eight
* instances are identical so that every select path has the same delay.
.subckt pulsegen_line before after a b c c_b inj vdd vss

* select decode
xafter_pa after_top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xafter_pb after_mid b after_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xafter_pc pick_after c after_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xafter_na pick_after a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xafter_nb pick_after b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xafter_nc pick_after c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xbefore_pa before_top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xbefore_pb before_mid b before_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xbefore_pc pick_before c_b before_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xbefore_na pick_before a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xbefore_nb pick_before b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xbefore_nc pick_before c_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size

* window gate
* The windows sit next to the output in the stacks, and the static picks below them.
xgate_na gate after stack_a vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_nka stack_a pick_after vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_nb gate before stack_b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_nkb stack_b pick_before vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgate_pa pull after vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_pka pull pick_after vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_pb gate before pull vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgate_pkb gate pick_before pull vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 10 um from gate to driver
cw_gate gate vss 1f

* line driver
* Both edges of a line steer current, so the driver is balanced.
xdrv_p inj gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 30 ps edges into 20 fF of line and steering gate
xdrv_n inj gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pulsegen_line

* One stage's main switch, low while the stage is picked and either window is open. The before
* window reaches it through two more inverters than the lines, and the after window through one
* fewer, so the steered current always has a path while it moves between the pairs.
.subckt pulsegen_stage before_late after a b main vdd vss

* stage decode
xpick_pa pick_top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xpick_pb pick b pick_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xpick_na pick a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xpick_nb pick b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size

* switch gate
xmain_na main before_late stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_nb main after stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_nk stack pick vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_pk main pick vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmain_pa main before_late pull vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmain_pb pull after vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pulsegen_stage

.subckt pulsegen ref_clk en w0 w1 w2 w3 w4 s0 s1 s2 inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 main0 main1
+ main2 main3 vdd vss

* clock gate
xen_na clk_n ref_clk clk_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 12 fF on ref_clk
xen_nb clk_stack en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as the clock device
xen_pa clk_n ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ resets between edges only
xen_pb clk_n en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ resets between edges only
* 10 um to the early chain and the delay driver
cw_clk_n clk_n vss 1f

* start delay
* The upper three width bits delay every edge in binary steps of two load units, so the realigning
* edge moves evenly over all 32 codes and the trim reaches past T/8 at 400 MHz. A step is four width
* steps at typical. The long pull-up makes the delay follow the corner part of the way (1.36 from
* fast to slow, where the width ramp's pull-up gives 1.12), and the wide switches let every unit
* follow the ramp, which keeps the binary steps even.
xstart_p start_ramp clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.5 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18  $ 74 ps a step at tt
xstart_n start_ramp clk_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets between edges only
cw_start_ramp start_ramp vss 1.5f
xsw_start2 start_ramp w2 load_start2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=2 m=2  $ four times the width ramp's switch
xcap_start2 vdd load_start2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2  $ 8 fF a unit
xsw_start3 start_ramp w3 load_start3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=4 m=4
xcap_start3 vdd load_start3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4
xsw_start4 start_ramp w4 load_start4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 mult=8 m=8
xcap_start4 vdd load_start4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
xclkd_p clk_d start_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ like the late edge's first stage
xclkd_n clk_d start_ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkb_p clk_b clk_d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper of 2
xclkb_n clk_b clk_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkc_p clk_db clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 2 into the early chain and the ramp
xclkc_n clk_db clk_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_clk_db clk_db vss 1f

* early edge
xearly1_p early1 clk_db vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xearly1_n early1 clk_db vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xearly2_p early2 early1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fan-out 3 into the early driver
xearly2_n early2 early1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xearly_p early early2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 2 into the before window
xearly_n early early2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* width ramp
* A pull-up charges the ramp node and 0 to 3 switched load units. Each unit is one switch and one
* pfet gate capacitor, and bit k uses 2^k identical units, so the width is linear in the code.
xdly_p ramp clk_db vdd vdd sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 nf=1 ad=0.4814 as=0.4814 pd=3.9 ps=3.9  $ 24 ps for 8 fF
xdly_n ramp clk_db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the ramp between edges
* 15 um around the load units
cw_ramp ramp vss 1.5f
xbase vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=6 m=6  $ fixed, sets the window before the edge near 200 ps
xsw0 ramp w0 load0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a quarter of a start step a unit
xcap0 vdd load0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1  $ about 6 fF
xsw1 ramp w1 load1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xcap1 vdd load1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.76 l=1 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1 mult=2 m=2

* realigning edge
xlate1_p late1 ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, it is the fixed part of the ramp load
xlate1_n late1 ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, it is the fixed part of the ramp load
xlate2_p late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 3
xlate2_n late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlate_p late_b late2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlate_n late_b late2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fan-out 2 into the before window and the end ramp

* window end
xend_p end_ramp late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 nf=1 ad=0.4814 as=0.4814 pd=3.9 ps=3.9  $ as the width ramp
xend_n end_ramp late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the ramp between edges
xend_cap vdd end_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ window after the edge near 300 ps
xend1_p end_b end_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xend1_n end_b end_ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* windows
* The after window opens on late2, one stage ahead of late_b, so that it overlaps the before window
* by one stage and the steered current never loses its path at the edge.
xbef_na before_n early bef_stack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbef_nb bef_stack late_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbef_pa before_n early vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbef_pb before_n late_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbef_p before before_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ eight line gates and four stage gates, about 110 fF
xbef_n before before_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xaft_na after_n late2 aft_stack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xaft_nb aft_stack end_b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xaft_pa after_n late2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xaft_pb after_n end_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xaft_p after after_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same load as before
xaft_n after after_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 100 um along the eight line cells
cw_before before vss 10f
cw_after after vss 10f

* before window for the stage switches, two inverters later
xbd1_p before_d1 before vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd1_n before_d1 before vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd2_p before_late before_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four stage gates
xbd2_n before_late before_d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_before_late before_late vss 5f

* select literals
xsel0_p s0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel0_n s0_b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel1_p s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel1_n s1_b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel2_p s2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel2_n s2_b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size

* eight identical lines
xline0 before after s0 s1 s2 s2_b inj0 vdd vss pulsegen_line
xline1 before after s0_b s1 s2 s2_b inj1 vdd vss pulsegen_line
xline2 before after s0 s1_b s2 s2_b inj2 vdd vss pulsegen_line
xline3 before after s0_b s1_b s2 s2_b inj3 vdd vss pulsegen_line
xline4 before after s0 s1 s2_b s2 inj4 vdd vss pulsegen_line
xline5 before after s0_b s1 s2_b s2 inj5 vdd vss pulsegen_line
xline6 before after s0 s1_b s2_b s2 inj6 vdd vss pulsegen_line
xline7 before after s0_b s1_b s2_b s2 inj7 vdd vss pulsegen_line

* four identical stage switches
xstage0 before_late after s0 s1 main0 vdd vss pulsegen_stage
xstage1 before_late after s0_b s1 main1 vdd vss pulsegen_stage
xstage2 before_late after s0 s1_b main2 vdd vss pulsegen_stage
xstage3 before_late after s0_b s1_b main3 vdd vss pulsegen_stage
* 100 um a line to the ring
cw_main0 main0 vss 10f
cw_main1 main1 vss 10f
cw_main2 main2 vss 10f
cw_main3 main3 vss 10f
.ends pulsegen
