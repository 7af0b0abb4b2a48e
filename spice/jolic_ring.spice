* jolic_ring: the oscillator side of the clock, from the reference pin to the phase pins and taps

.subckt jolic_ring ref_in ref_int phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 tap0 tap1
+ tap2 tap3 tap4 tap5 tap6 tap7 coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3
+ fine4 fine5 fine_half sel0 sel1 sel2 width0 width1 width2 width3 width4 inj_en bias_en
+ vdd vddd vss

* control lines from the logic, through kit buffers on the logic's supply
xb_coarse0 coarse0 vss vss vddd vddd coarse0_b sky130_fd_sc_hd__buf_2
xb_coarse1 coarse1 vss vss vddd vddd coarse1_b sky130_fd_sc_hd__buf_2
xb_coarse2 coarse2 vss vss vddd vddd coarse2_b sky130_fd_sc_hd__buf_2
xb_coarse3 coarse3 vss vss vddd vddd coarse3_b sky130_fd_sc_hd__buf_2
xb_coarse4 coarse4 vss vss vddd vddd coarse4_b sky130_fd_sc_hd__buf_2
xb_fine0 fine0 vss vss vddd vddd fine0_b sky130_fd_sc_hd__buf_2
xb_fine1 fine1 vss vss vddd vddd fine1_b sky130_fd_sc_hd__buf_2
xb_fine2 fine2 vss vss vddd vddd fine2_b sky130_fd_sc_hd__buf_2
xb_fine3 fine3 vss vss vddd vddd fine3_b sky130_fd_sc_hd__buf_2
xb_fine4 fine4 vss vss vddd vddd fine4_b sky130_fd_sc_hd__buf_2
xb_fine5 fine5 vss vss vddd vddd fine5_b sky130_fd_sc_hd__buf_2
xb_fine_half fine_half vss vss vddd vddd fine_half_b sky130_fd_sc_hd__buf_2
xb_sel0 sel0 vss vss vddd vddd sel0_b sky130_fd_sc_hd__buf_2
xb_sel1 sel1 vss vss vddd vddd sel1_b sky130_fd_sc_hd__buf_2
xb_sel2 sel2 vss vss vddd vddd sel2_b sky130_fd_sc_hd__buf_2
xb_width0 width0 vss vss vddd vddd width0_b sky130_fd_sc_hd__buf_2
xb_width1 width1 vss vss vddd vddd width1_b sky130_fd_sc_hd__buf_2
xb_width2 width2 vss vss vddd vddd width2_b sky130_fd_sc_hd__buf_2
xb_width3 width3 vss vss vddd vddd width3_b sky130_fd_sc_hd__buf_2
xb_width4 width4 vss vss vddd vddd width4_b sky130_fd_sc_hd__buf_2
xb_inj_en inj_en vss vss vddd vddd inj_en_b sky130_fd_sc_hd__buf_2
xb_bias_en bias_en vss vss vddd vddd bias_en_b sky130_fd_sc_hd__buf_2

* reference buffer
xrefbuf ref_in ref_int vdd vss refbuf
* estimated wire, 80 um to pulsegen, tdc and the clock buffer
cw_ref_int ref_int vss 8f

* bias
xbias bias_en_b vbn vdd vss bias
* estimated wire, 200 um bias spine
cw_vbn vbn vss 20f

* pulse generator onto the stages' windows and switches and the realigning edge
xpulse ref_int inj_en_b width0_b width1_b width2_b width3_b width4_b sel0_b sel1_b sel2_b win0 win1 win2
+ win3 main0 main1 main2 main3 edge_a edge_b vdd vss pulsegen

* oscillator
xdco p0 p1 p2 p3 p4 p5 p6 p7 win0 win1 win2 win3 main0 main1 main2 main3 edge_a edge_b fine0_b fine1_b
+ fine2_b fine3_b fine4_b fine5_b fine_half_b coarse0_b coarse1_b coarse2_b coarse3_b coarse4_b vbn vdd vss
+ dco

* phase buffers, phase k from (p_k, p_k+4)
xphase0 p0 p4 phase0 tap0 vdd vss vbn phase_buffer
xphase1 p1 p5 phase1 tap1 vdd vss vbn phase_buffer
xphase2 p2 p6 phase2 tap2 vdd vss vbn phase_buffer
xphase3 p3 p7 phase3 tap3 vdd vss vbn phase_buffer
xphase4 p4 p0 phase4 tap4 vdd vss vbn phase_buffer
xphase5 p5 p1 phase5 tap5 vdd vss vbn phase_buffer
xphase6 p6 p2 phase6 tap6 vdd vss vbn phase_buffer
xphase7 p7 p3 phase7 tap7 vdd vss vbn phase_buffer
* estimated wire, 50 um a tap to the tdc
cw_tap0 tap0 vss 5f
cw_tap1 tap1 vss 5f
cw_tap2 tap2 vss 5f
cw_tap3 tap3 vss 5f
cw_tap4 tap4 vss 5f
cw_tap5 tap5 vss 5f
cw_tap6 tap6 vss 5f
cw_tap7 tap7 vss 5f
.ends jolic_ring
