* prescaler: divide-by-32 of the phase 0 tap, five true single-phase clock toggle stages

* toggle stage
* q is the inverse of the sampled d, so d tied to q divides by two. q changes on the rising
* edge of clk. While rst is high, q is held low, which is a static state once clk is low.
.subckt prescaler_toggle clk q rst vdd vss
xp1 n1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice nmos for the two-pfet stack
xp2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 a q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half of a 1.6 GHz cycle
xn2 b a n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two-nfet stack
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next clock input
xn4 q clk n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xr q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds q, the ripple does the reset
* 5 um from q to the next stage
cw_q q vss 0.5f
.ends prescaler_toggle

.subckt prescaler clk en out vdd vss

* clock gate
* en low holds the first stage clock low, and every q is then held low, so out stops low.
xgate_n1 clk_n clk gate_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fan-out 3 from the tap
xgate_n2 gate_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_p1 clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_p2 clk_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_n clk0 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fan-out 2, first stage clock
xclk_p clk0 clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrst_n rst en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, five small gates
xrst_p rst en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 5 um each
cw_clk_n clk_n vss 0.5f
cw_clk0 clk0 vss 0.5f
* 40 um along the five stages
cw_rst rst vss 4f

* divider
xdiv0 clk0 q0 rst vdd vss prescaler_toggle
xdiv1 q0 q1 rst vdd vss prescaler_toggle
xdiv2 q1 q2 rst vdd vss prescaler_toggle
xdiv3 q2 q3 rst vdd vss prescaler_toggle
xdiv4 q3 q4 rst vdd vss prescaler_toggle

* output buffer
xout1_n out_n q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the load off the last stage
xout1_p out_n q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout2_n out out_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ into a buf_2 input and 20 um of route
xout2_p out out_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 3 um
cw_out_n out_n vss 0.3f

.ends prescaler
