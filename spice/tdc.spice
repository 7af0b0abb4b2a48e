* tdc: eight-phase sampler and two-sided 32-stage vernier from ref_clk to the next tap0 rising edge

* inverter, minimum nfet and a pfet twice as wide for about equal edges
.subckt tdc_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tdc_inv

* two-input nand, minimum for the arbiters
.subckt tdc_nand2 a b y vdd vss wn=0.42 wp=0.42
xna y a na vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb na b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tdc_nand2

* two-input nor
.subckt tdc_nor2 a b y vdd vss wn=0.42 wp=1.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa pa a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b pa vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tdc_nor2

* fast vernier stage
.subckt tdc_fast a y vdd vss
x1 a m vdd vss tdc_inv
x2 m y vdd vss tdc_inv
* 3 um between the inverters, 10 um to the next stage and arbiter
cw_m m vss 0.3f
cw_y y vss 1f
.ends tdc_fast

* slow vernier stage
* The series resistor into the next gate sets the slow-fast difference. 5.25 um gave an LSB of
* 9.2 to 15.8 ps from fast to slow (loop bench, CI run of commit a47ff2e). The step follows the
* resistor's corner as well as the transistors', so it spreads about as widely as an inverter delay.
.subckt tdc_slow a y vdd vss rl=5.25
xr a ar vss sky130_fd_pr__res_high_po_0p35 l={rl}
x1 ar m vdd vss tdc_inv
x2 m y vdd vss tdc_inv
cw_m m vss 0.3f
cw_y y vss 1f
.ends tdc_slow

* arbiter bit
* Cross-coupled nands take the first of start and stop, and hold it while both stay high.
* The chains drive the bottom nfets, whose gate load does not move with the latch state.
* The pass gate copies qb into s for the duration of the latch pulse, and th = not s is high
* when start came first.
.subckt tdc_bit stop start pulse pulse_b th vdd vss
xa qb stop q vdd vss tdc_nand2
xb q start qb vdd vss tdc_nand2
xtn qb pulse s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, adds the least load to qb
xtp qb pulse_b s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo s th vdd vss tdc_inv
cw_q q vss 0.3f $ 3 um
cw_qb qb vss 0.3f $ 3 um
cw_s s vss 0.3f $ 3 um
.ends tdc_bit

* phase sampler bit
* A set-reset latch written through nfet stacks while the sampling pulse is high, by tap k
* and by its complement tap k+4. It holds the last value after the pulse and regenerates a
* tap that was caught mid-swing, where a true single-phase flip-flop can be left at mid-rail.
.subckt tdc_sampler set reset pulse q vdd vss
xsp qb pulse xs vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack overpowers the keeper pfet
xss xs set vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp qr pulse xr vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs xr reset vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp1 qb qr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper pfet, so the stack flips the latch at ss
xkn1 qb qr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 qr qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 qr qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xo qb q vdd vss tdc_inv
cw_qb qb vss 0.3f $ 3 um
cw_qr qr vss 0.3f $ 3 um
.ends tdc_sampler

* delay-matched tap for the phase sampler
* The sampler's word is the tap state when its write pulse ends, which comes xrefb, xphclk, two
* slow stages, xphd3, the nand and the pulse driver after ref_clk. Without this line the word
* lagged the phase pins by 2 to 4 eighths of a period at 800 MHz (about 285 ps at fast and 550 ps
* at slow), so in lock the decode read phase 0 outside its window and the residue sat at -16 on
* every edge. Each tap reaches its latches through a copy of the pulse's path, stage for stage, so
* the word shows the taps as they stood at ref_clk. A copy of the vernier's stop replica (refbuf
* and the output stage) ahead of it made the word 120 ps (fast) to 200 ps (slow) early, so it is
* left out: ref_clk's lag behind the pin and the taps' lead on the pins about cancel.
.subckt tdc_tapline a y vdd vss
x3 a m1 vdd vss tdc_inv wn=0.84 wp=1.68 $ as xrefb
x4 m1 m2 vdd vss tdc_inv $ as xphclk
x5 m2 m3 vdd vss tdc_slow $ as xphd1
x6 m3 m4 vdd vss tdc_slow $ as xphd2
x7 m4 m5 vdd vss tdc_inv $ as xphd3
x8 m5 vdd m6 vdd vss tdc_nand2 wn=0.84 wp=0.84 $ as xsample_n, other input held high
x9 m6 y vdd vss tdc_inv $ as xsample, scaled to its two stack gates; five inversions in all
cw_m1 m1 vss 2f $ 20 um, as cw_refb
cw_y y vss 1f $ 10 um to the two latches
.ends tdc_tapline

* one-shot flip-flop, q is the inverse of d at the clock edge
* The start copy clears q through xr between conversions. The stop copy ties rg low and
* clears itself at the first tap0 edge after ref_clk falls. Both see the same load on q.
.subckt tdc_oneshot clk d q b rg vdd vss
xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-pfet stack at twice the nfet width
xp2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 b a n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast clock to q
xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives four stage inputs
xn4 q clk n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xr q rg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_q q vss 1f $ 10 um to four stage inputs
.ends tdc_oneshot

.subckt tdc ref_clk tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15
+ th16 th17 th18 th19 th20 th21 th22 th23 th24 th25 th26 th27 th28 th29 th30 th31
+ done vdd vss

* reference input
xrefp ref_clk refp vdd vss tdc_inv wn=0.84 wp=1.68 $ light load keeps this polarity stage near 30 ps at tt
xrefb ref_clk refb vdd vss tdc_inv wn=0.84 wp=1.68 $ fan-out 2 into the sampler pulse and the arming input
cw_refp refp vss 0.5f $ 5 um
cw_refb refb vss 2f $ 20 um

* start replica of the tap inverter
* refp falls, so the replica makes a rising edge as the real tap does. Its load copies the tap0
* net: the gates of the phase sampler's line, the prescaler and xrb_in, and 5 fF of route.
xtaprep refp start_tap vdd vss tdc_inv wn=0.6 wp=1.5 $ copy of the phase buffer's tap inverter
xtaprep_line start_tap load_line vdd vss tdc_inv wn=0.84 wp=1.68 $ as the first stage of tdc_tapline
xtaprep_pre start_tap load_pre vdd vss tdc_inv wn=1 wp=0.84 $ as the prescaler's clock gate
xtaprep_stop start_tap load_stop vdd vss tdc_inv wn=0.625 wp=1.25 $ as xrb_in
cw_start_tap start_tap vss 5f $ 50 um, routed as tap0

* stop replica of refbuf, xrefp and the phase pin's driver
* The tap leaves the phase buffer one stage before the phase pin, and the start path carries refbuf
* and xrefp, so the stop path copies these four stages, ordered so that each copy switches the same
* edge as its original. Each copy is scaled with its own load (refbuf by 1/6.4, where ref_clk's gate
* load scales to about one xrefp, the output stage by 1/9), so its delay follows the original over
* corners. A minimum inverter into 12 fF of MIM, used before, slowed more at ss and followed the
* capacitor corner, which put the zero at -56 ps at slow against -13 ps at tt.
xrb_in tap0 rb1 vdd vss tdc_inv wn=0.625 wp=1.25 $ refbuf's input stage at 1/6.4, 3 fF on tap0
cw_rb1 rb1 vss 0.3f $ 3 um
xrb_out rb1 rb2 vdd vss tdc_inv wn=1.25 wp=3.12 $ refbuf's output stage at 1/6.4
cw_rb2 rb2 vss 1.25f $ ref_clk's 8 fF of route at 1/6.4
xrb_refp rb2 rb3 vdd vss tdc_inv wn=0.84 wp=1.68 $ as xrefp
cw_rb3 rb3 vss 0.5f $ 5 um
xrb_pin rb3 stop_rb vdd vss tdc_inv wn=0.56 wp=1.56 $ the phase buffer's output stage at 1/9
xrb_lanes stop_rb load_lanes vdd vss tdc_inv wn=1.33 wp=1.78 $ clock gates of four lane samplers at 1/9
cw_stop_rb stop_rb vss 6.7f $ the phase pin's 60 fF at 1/9, drawn as 67 um of route

* The start path's arming stages and one-shot are about 7 ps (tt) to 12 ps (slow) slower than the
* stop path's, so a gate load as large as xrefp's on rb3 centres the zero over the corners.
xrb_trim rb3 load_trim vdd vss tdc_inv wn=0.84 wp=1.68 $ zero trim

* arming window
* Both paths wait for the same slow stages, so a tap0 edge that comes more than half a span
* ahead of ref_clk still reaches the stop flip-flop after it is armed. The code wraps to 32
* only about 100 ps (ff) to 280 ps (ss) below the code 0 threshold.
xstart_delay0 start_tap start_x0 vdd vss tdc_slow
xstart_delay1 start_x0 start_x1 vdd vss tdc_slow
xstart_delay2 start_x1 start_x2 vdd vss tdc_slow
xstart_delay3 start_x2 start_armed vdd vss tdc_slow
xstop_delay0 stop_rb stop_x0 vdd vss tdc_slow
xstop_delay1 stop_x0 stop_x1 vdd vss tdc_slow
xstop_delay2 stop_x1 stop_x2 vdd vss tdc_slow
xstop_delay3 stop_x2 stop_armed vdd vss tdc_slow

* one-shots
* The start reset is released one stage ahead of the start edge, so it never fights xp4.
xstart_release start_x2 start_rg vdd vss tdc_inv
xstop_release stop_x2 stop_rg vdd vss tdc_inv $ load match only
xstart_shot start_armed vss start start_b start_rg vdd vss tdc_oneshot
xstop_shot stop_armed refb stop stop_b vss vdd vss tdc_oneshot

* phase sampler
* A pulse of about 250 ps after each ref_clk edge writes the eight latches, so the word is
* the state of the delayed taps at the end of the pulse (see tdc_tapline). A line inverts, so
* latch k is set by line k+4 and reset by line k.
xphclk refb phclk vdd vss tdc_inv $ fan-out 2
xphd1 phclk phd1 vdd vss tdc_slow
xphd2 phd1 phd2 vdd vss tdc_slow
xphd3 phd2 phd3 vdd vss tdc_inv
xsample_n phclk phd3 sample_n vdd vss tdc_nand2 wn=0.84 wp=0.84
xsample sample_n sample vdd vss tdc_inv wn=2 wp=4 $ fan-out 4 into sixteen stack gates
cw_sample sample vss 6f $ 60 um along the sampler row
xline0 tap0 tapd0 vdd vss tdc_tapline
xline1 tap1 tapd1 vdd vss tdc_tapline
xline2 tap2 tapd2 vdd vss tdc_tapline
xline3 tap3 tapd3 vdd vss tdc_tapline
xline4 tap4 tapd4 vdd vss tdc_tapline
xline5 tap5 tapd5 vdd vss tdc_tapline
xline6 tap6 tapd6 vdd vss tdc_tapline
xline7 tap7 tapd7 vdd vss tdc_tapline
xph0 tapd4 tapd0 sample ph0 vdd vss tdc_sampler
xph1 tapd5 tapd1 sample ph1 vdd vss tdc_sampler
xph2 tapd6 tapd2 sample ph2 vdd vss tdc_sampler
xph3 tapd7 tapd3 sample ph3 vdd vss tdc_sampler
xph4 tapd0 tapd4 sample ph4 vdd vss tdc_sampler
xph5 tapd1 tapd5 sample ph5 vdd vss tdc_sampler
xph6 tapd2 tapd6 sample ph6 vdd vss tdc_sampler
xph7 tapd3 tapd7 sample ph7 vdd vss tdc_sampler

* vernier chains
* Branch p measures stop after start: start on the slow chain a, stop on the fast chain b.
* Branch n measures stop before start: stop on the slow chain c, start on the fast chain d.
* The arbiters lean towards stop by about 5 ps. A short resistor at the head of both start
* chains adds the rest of half an LSB, so code 16 is centred where start and stop meet.
xa0 start a0 vdd vss tdc_slow rl=1.0
xb0 stop b0 vdd vss tdc_fast
xa1 a0 a1 vdd vss tdc_slow
xb1 b0 b1 vdd vss tdc_fast
xa2 a1 a2 vdd vss tdc_slow
xb2 b1 b2 vdd vss tdc_fast
xa3 a2 a3 vdd vss tdc_slow
xb3 b2 b3 vdd vss tdc_fast
xa4 a3 a4 vdd vss tdc_slow
xb4 b3 b4 vdd vss tdc_fast
xa5 a4 a5 vdd vss tdc_slow
xb5 b4 b5 vdd vss tdc_fast
xa6 a5 a6 vdd vss tdc_slow
xb6 b5 b6 vdd vss tdc_fast
xa7 a6 a7 vdd vss tdc_slow
xb7 b6 b7 vdd vss tdc_fast
xa8 a7 a8 vdd vss tdc_slow
xb8 b7 b8 vdd vss tdc_fast
xa9 a8 a9 vdd vss tdc_slow
xb9 b8 b9 vdd vss tdc_fast
xa10 a9 a10 vdd vss tdc_slow
xb10 b9 b10 vdd vss tdc_fast
xa11 a10 a11 vdd vss tdc_slow
xb11 b10 b11 vdd vss tdc_fast
xa12 a11 a12 vdd vss tdc_slow
xb12 b11 b12 vdd vss tdc_fast
xa13 a12 a13 vdd vss tdc_slow
xb13 b12 b13 vdd vss tdc_fast
xa14 a13 a14 vdd vss tdc_slow
xb14 b13 b14 vdd vss tdc_fast
xa15 a14 a15 vdd vss tdc_slow
xb15 b14 b15 vdd vss tdc_fast
xc0 stop c0 vdd vss tdc_fast
xd0 start d0 vdd vss tdc_slow rl=1.0
xc1 c0 c1 vdd vss tdc_slow
xd1 d0 d1 vdd vss tdc_fast
xc2 c1 c2 vdd vss tdc_slow
xd2 d1 d2 vdd vss tdc_fast
xc3 c2 c3 vdd vss tdc_slow
xd3 d2 d3 vdd vss tdc_fast
xc4 c3 c4 vdd vss tdc_slow
xd4 d3 d4 vdd vss tdc_fast
xc5 c4 c5 vdd vss tdc_slow
xd5 d4 d5 vdd vss tdc_fast
xc6 c5 c6 vdd vss tdc_slow
xd6 d5 d6 vdd vss tdc_fast
xc7 c6 c7 vdd vss tdc_slow
xd7 d6 d7 vdd vss tdc_fast
xc8 c7 c8 vdd vss tdc_slow
xd8 d7 d8 vdd vss tdc_fast
xc9 c8 c9 vdd vss tdc_slow
xd9 d8 d9 vdd vss tdc_fast
xc10 c9 c10 vdd vss tdc_slow
xd10 d9 d10 vdd vss tdc_fast
xc11 c10 c11 vdd vss tdc_slow
xd11 d10 d11 vdd vss tdc_fast
xc12 c11 c12 vdd vss tdc_slow
xd12 d11 d12 vdd vss tdc_fast
xc13 c12 c13 vdd vss tdc_slow
xd13 d12 d13 vdd vss tdc_fast
xc14 c13 c14 vdd vss tdc_slow
xd14 d13 d14 vdd vss tdc_fast
xc15 c14 c15 vdd vss tdc_slow
xd15 d14 d15 vdd vss tdc_fast
xc16 c15 c16 vdd vss tdc_slow
xd16 d15 d16 vdd vss tdc_fast

* arbiters and output latches, thermometer order
xbit0 c16 d16 pulse pulse_b th0 vdd vss tdc_bit
xbit1 c15 d15 pulse pulse_b th1 vdd vss tdc_bit
xbit2 c14 d14 pulse pulse_b th2 vdd vss tdc_bit
xbit3 c13 d13 pulse pulse_b th3 vdd vss tdc_bit
xbit4 c12 d12 pulse pulse_b th4 vdd vss tdc_bit
xbit5 c11 d11 pulse pulse_b th5 vdd vss tdc_bit
xbit6 c10 d10 pulse pulse_b th6 vdd vss tdc_bit
xbit7 c9 d9 pulse pulse_b th7 vdd vss tdc_bit
xbit8 c8 d8 pulse pulse_b th8 vdd vss tdc_bit
xbit9 c7 d7 pulse pulse_b th9 vdd vss tdc_bit
xbit10 c6 d6 pulse pulse_b th10 vdd vss tdc_bit
xbit11 c5 d5 pulse pulse_b th11 vdd vss tdc_bit
xbit12 c4 d4 pulse pulse_b th12 vdd vss tdc_bit
xbit13 c3 d3 pulse pulse_b th13 vdd vss tdc_bit
xbit14 c2 d2 pulse pulse_b th14 vdd vss tdc_bit
xbit15 c1 d1 pulse pulse_b th15 vdd vss tdc_bit
xbit16 b0 a0 pulse pulse_b th16 vdd vss tdc_bit
xbit17 b1 a1 pulse pulse_b th17 vdd vss tdc_bit
xbit18 b2 a2 pulse pulse_b th18 vdd vss tdc_bit
xbit19 b3 a3 pulse pulse_b th19 vdd vss tdc_bit
xbit20 b4 a4 pulse pulse_b th20 vdd vss tdc_bit
xbit21 b5 a5 pulse pulse_b th21 vdd vss tdc_bit
xbit22 b6 a6 pulse pulse_b th22 vdd vss tdc_bit
xbit23 b7 a7 pulse pulse_b th23 vdd vss tdc_bit
xbit24 b8 a8 pulse pulse_b th24 vdd vss tdc_bit
xbit25 b9 a9 pulse pulse_b th25 vdd vss tdc_bit
xbit26 b10 a10 pulse pulse_b th26 vdd vss tdc_bit
xbit27 b11 a11 pulse pulse_b th27 vdd vss tdc_bit
xbit28 b12 a12 pulse pulse_b th28 vdd vss tdc_bit
xbit29 b13 a13 pulse pulse_b th29 vdd vss tdc_bit
xbit30 b14 a14 pulse pulse_b th30 vdd vss tdc_bit
xbit31 b15 a15 pulse pulse_b th31 vdd vss tdc_bit

* done strobe
* done rises once all four chain ends are high, so every arbiter has seen both edges.
xend_p a15 b15 end_pb vdd vss tdc_nand2 wn=0.64 wp=0.42
xend_n c16 d16 end_nb vdd vss tdc_nand2 wn=0.64 wp=0.42
xend end_pb end_nb done_raw vdd vss tdc_nor2
xdone1 done_raw done_b vdd vss tdc_inv
xdone2 done_b done vdd vss tdc_inv wn=0.84 wp=1.68 $ port and pulse generator
cw_done done vss 3f $ 30 um

* output latch pulse
* The pass gates open for about 200 ps after done rises, while every arbiter is settled.
xpw1 done pw1 vdd vss tdc_slow
xpw2 pw1 pw2 vdd vss tdc_slow
xpw3 pw2 pw3 vdd vss tdc_inv
xpulse_n done pw3 pulse_n vdd vss tdc_nand2 wn=0.64 wp=0.42
xpulse pulse_n pulse vdd vss tdc_inv wn=1.26 wp=2.52 $ drives 32 pass nfets
xpulse_b pulse pulse_b vdd vss tdc_inv wn=1.68 wp=3.36 $ drives 32 pass pfets
cw_pulse pulse vss 15f $ 150 um along the latch row
cw_pulse_b pulse_b vss 15f $ 150 um along the latch row

.ends tdc
