* jolic bias start-up bench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Three copies of the bias, each enabled through its kit buffer and loaded as in jolic_ring by 134
* mirror units (four stages of 16, the replica's 6, eight phase buffers of 8), drains on the supply,
* and the 200 um spine.
* The sequencer waits 200 reference cycles after bias_en, 2 us at 100 MHz, so each start is judged
* by one unit's current 2 us after it.
.param slow_ramp=100u fast_ramp=20n edge=200p

* slow ramp, bias_en with the supply
vsup_slow vdd_slow 0 pwl(0 0 {slow_ramp} {vdd})
ven_slow en_slow_in 0 pwl(0 0 {slow_ramp} {vdd})
xb_slow en_slow_in 0 0 vdd_slow vdd_slow en_slow sky130_fd_sc_hd__buf_2
xbias_slow en_slow vbn_slow vdd_slow 0 bias
xload_slow vdd_slow vbn_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=133 m=133
xunit_slow unit_slow vbn_slow 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_slow vdd_slow unit_slow 0
cw_slow vbn_slow 0 20f

* fast ramp, bias_en with the supply, then powered down for 500 ns at 4 us
vsup_fast vdd_fast 0 pwl(0 0 {fast_ramp} {vdd})
ven_fast en_fast_in 0 pwl(0 0 {fast_ramp} {vdd} 4u {vdd} {4u + edge} 0 4.5u 0 {4.5u + edge} {vdd})
xb_fast en_fast_in 0 0 vdd_fast vdd_fast en_fast sky130_fd_sc_hd__buf_2
xbias_fast en_fast vbn_fast vdd_fast 0 bias
xload_fast vdd_fast vbn_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=133 m=133
xunit_fast unit_fast vbn_fast 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_fast vdd_fast unit_fast 0
cw_fast vbn_fast 0 20f

* bias_en raised 1 us after a 1 us ramp
vsup_late vdd_late 0 pwl(0 0 1u {vdd})
ven_late en_late_in 0 pwl(0 0 2u 0 {2u + edge} {vdd})
xb_late en_late_in 0 0 vdd_late vdd_late en_late sky130_fd_sc_hd__buf_2
xbias_late en_late vbn_late vdd_late 0 bias
xload_late vdd_late vbn_late 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=133 m=133
xunit_late unit_late vbn_late 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit_late vdd_late unit_late 0
cw_late vbn_late 0 20f

.option method=gear
.save i(vunit_slow) i(vunit_fast) i(vunit_late)
.tran 10n 102u 0 20n

* unit current 2 us after each start
.meas tran slow_a find i(vunit_slow) at=102u
.meas tran fast_a find i(vunit_fast) at=2.02u
.meas tran late_a find i(vunit_late) at=4u
.meas tran restart_a find i(vunit_fast) at=6.5u
.meas tran start_slow_ua param='slow_a * 1e6'
.meas tran start_fast_ua param='fast_a * 1e6'
.meas tran start_late_ua param='late_a * 1e6'
.meas tran restart_ua param='restart_a * 1e6'
.meas tran unit_ua param='min(min(slow_a, fast_a), min(late_a, restart_a)) * 1e6'
.end
