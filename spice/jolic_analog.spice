* jolic_analog: every analog block of the clock, with the logic's buffer cells

.subckt jolic_analog ref_in phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 coarse0 coarse1
+ coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 fine5 fine_half sel0 sel1 sel2 width0 width1 width2
+ width3 width4 inj_en pre_en bias_en ref_clk pre_clk done ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 th0 th1 th2 th3
+ th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23 th24
+ th25 th26 th27 th28 th29 th30 th31 vdd vddd vss

* oscillator side
xring ref_in ref_int phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 tap0 tap1 tap2 tap3
+ tap4 tap5 tap6 tap7 coarse0 coarse1 coarse2 coarse3 coarse4 fine0 fine1 fine2 fine3 fine4 fine5
+ fine_half sel0 sel1 sel2 width0 width1 width2 width3 width4 inj_en bias_en vdd vddd vss jolic_ring

* reference clock to the logic
xb_ref_clk ref_int vss vss vddd vddd ref_clk sky130_fd_sc_hd__buf_2

* phase detector and prescaler
xb_pre_en pre_en vss vss vddd vddd pre_en_b sky130_fd_sc_hd__buf_2
xtdc ref_int tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 th0 th1 th2
+ th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 th16 th17 th18 th19 th20 th21 th22 th23
+ th24 th25 th26 th27 th28 th29 th30 th31 done vdd vss tdc
xpre tap0 pre_en_b pre_out vdd vss prescaler
xb_pre_clk pre_out vss vss vddd vddd pre_clk sky130_fd_sc_hd__buf_2
.ends jolic_analog
