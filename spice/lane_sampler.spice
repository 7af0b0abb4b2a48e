* lane_sampler: StrongARM latch of one lane, the clock load of a phase buffer
.subckt lane_sampler clk vdd vss

* input bias
* The data inputs sit on a divider with a 25 mV split, so one side wins every cycle and the latch
* draws the supply current of a real decision instead of hanging near metastability.
xbias_top vdd in_p vss sky130_fd_pr__res_high_po_0p35 l=60  $ 1.1 V common mode, 11 uA
xbias_mid in_p in_n vss sky130_fd_pr__res_high_po_0p35 l=2  $ 25 mV split
xbias_bot in_n vss vss sky130_fd_pr__res_high_po_0p35 l=95  $ sets the common mode with xbias_top
xhold_p in_p vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 133 fF, holds the input against kickback
xhold_n in_n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ same as xhold_p

* tail and input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 3 um clocked tail
xpair_p mid_n in_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ typical sampler pair
xpair_n mid_p in_n tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xpair_p

* cross-coupled latch
xlatch_nn out_n out_p mid_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ decides in about 150 ps at tt
xlatch_np out_p out_n mid_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xlatch_nn
xlatch_pn out_n out_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ restores the high side
xlatch_pp out_p out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xlatch_pn

* precharge
xpre_on out_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets in about 100 ps
xpre_op out_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xpre_on
xpre_mn mid_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xpre_on
xpre_mp mid_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xpre_on

* estimated wire, 10 um of clock inside the sampler
cw_clk clk vss 1f
* estimated wire, 20 um to the set-reset latch
cw_out_n out_n vss 2f
* estimated wire, 20 um to the set-reset latch
cw_out_p out_p vss 2f
.ends lane_sampler
