* refbuf: reference pin buffer
.subckt refbuf ref_in ref_clk vdd vss

* input stage
* The pin edge takes 200 ps, so this stage switches while its input is still slewing. Its nfet is
* strong for its size, which lowers the threshold and speeds up the rising edge the blocks use.
xin_p mid ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ fall delay 124 ps at tt, was 138 ps at w=6
xin_n mid ref_in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ rise delay 97 ps at tt, 20 fF on the pin
* 20 um from input to output stage
cw_mid mid vss 2f

* output stage
xout_p ref_clk mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 45 ps rise into about 50 fF of load
xout_n ref_clk mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 39 ps fall, matched to the rise
.ends refbuf
