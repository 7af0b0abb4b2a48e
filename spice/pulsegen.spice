* pulsegen: realigning edge and windows with width code and stage select

* One stage's window and main-pair switch. The window opens before the main switch opens and closes
* after the switch has closed again, so the stage's steered current always has a path.
.subckt pulsegen_stage wide narrow a b win main vdd vss

* stage decode
xpick_pa pick_top a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xpick_pb pick b pick_top vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xpick_na pick a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xpick_nb pick b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size

* window
xwin_na win_n wide win_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwin_nk win_stack pick vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwin_pa win_n wide vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwin_pk win_n pick vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwin_p win win_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 fF of line and switch gate
xwin_n win win_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* main switch
xmain_na main narrow main_stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmain_nk main_stack pick vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmain_pa main narrow vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmain_pk main pick vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends pulsegen_stage

* One side of the edge select, as a multiplexer on the top select bit. The two sides are identical
* and only their inputs are swapped, so select k and k+4 lock half a period apart.
.subckt pulsegen_edge low_select high_select s s_b edge vdd vss
xmux_na mux_n low_select mux_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmux_nsa mux_a s_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmux_nb mux_n high_select mux_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmux_nsb mux_b s vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmux_pa mux_pull low_select vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmux_psa mux_pull s_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmux_pb mux_n high_select mux_pull vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmux_psb mux_n s mux_pull vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xdrv_p edge mux_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ the replica's input and 10 fF of line
xdrv_n edge mux_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pulsegen_edge

.subckt pulsegen ref_clk en w0 w1 w2 w3 w4 s0 s1 s2 win0 win1 win2 win3 main0 main1 main2 main3 edge_a
+ edge_b vdd vss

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
xearly_p early early2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fan-out 2 into the windows
xearly_n early early2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* width ramp
* A pull-up charges the ramp node and 0 to 3 switched load units. Each unit is one switch and one
* pfet gate capacitor, and bit k uses 2^k identical units, so the width is linear in the code.
xdly_p ramp clk_db vdd vdd sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 nf=1 ad=0.4814 as=0.4814 pd=3.9 ps=3.9  $ 24 ps for 8 fF
xdly_n ramp clk_db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the ramp between edges
* 15 um around the load units
cw_ramp ramp vss 1.5f
xbase vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3  $ fixed, sets the window before the realigning edge near 200 ps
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
xlate_n late_b late2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ fan-out 2 into the edge select and the end ramp

* window end
xend_p end_ramp late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.66 l=0.15 nf=1 ad=0.4814 as=0.4814 pd=3.9 ps=3.9  $ as the width ramp
xend_n end_ramp late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ empties the ramp between edges
xend_cap vdd end_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4  $ window after the edge near 300 ps
xend1_p end_b end_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xend1_n end_b end_ramp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* windows
* The wide window opens with the early edge and closes two inverters after the end, the narrow one
* opens two inverters after the early edge and closes with the end.
xearly_d1_p early_d1 early vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xearly_d1_n early_d1 early vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xearly_d_p early_d early_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xearly_d_n early_d early_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xend_d1_p end_d1 end_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xend_d1_n end_d1 end_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xend_d_p end_d end_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xend_d_n end_d end_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwide_na wide_n early wide_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwide_nb wide_stack end_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwide_pa wide_n early vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwide_pb wide_n end_d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xwide_p wide wide_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four stage gates
xwide_n wide wide_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnarrow_na narrow_n early_d narrow_stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnarrow_nb narrow_stack end_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnarrow_pa narrow_n early_d vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnarrow_pb narrow_n end_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnarrow_p narrow narrow_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ four stage gates
xnarrow_n narrow narrow_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 100 um along the stage cells
cw_wide wide vss 10f
cw_narrow narrow vss 10f

* select literals
xsel0_p s0_b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel0_n s0_b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel1_p s1_b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel1_n s1_b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size
xsel2_p s2_b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ static, two mux gates
xsel2_n s2_b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, minimum size

* realigning edge, in the select's polarity
xedge_a late2 late_b s2 s2_b edge_a vdd vss pulsegen_edge
xedge_b late_b late2 s2 s2_b edge_b vdd vss pulsegen_edge

* four identical stages
xstage0 wide narrow s0 s1 win0 main0 vdd vss pulsegen_stage
xstage1 wide narrow s0_b s1 win1 main1 vdd vss pulsegen_stage
xstage2 wide narrow s0 s1_b win2 main2 vdd vss pulsegen_stage
xstage3 wide narrow s0_b s1_b win3 main3 vdd vss pulsegen_stage
* 100 um a line to the ring
cw_win0 win0 vss 10f
cw_win1 win1 vss 10f
cw_win2 win2 vss 10f
cw_win3 win3 vss 10f
cw_main0 main0 vss 10f
cw_main1 main1 vss 10f
cw_main2 main2 vss 10f
cw_main3 main3 vss 10f
cw_edge_a edge_a vss 10f
cw_edge_b edge_b vss 10f
.ends pulsegen
