* jolic bias start-up bench
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The sequencer waits 200 reference cycles after bias_en, 2 us at 100 MHz, so each start is judged
* by one mirror unit's current 2 us after it.
.param slow_ramp=100u fast_ramp=20n edge=200p

* the bias as in jolic_ring, with its kit buffer, its 134 mirror units (four stages of 16, the
* replica's 6, eight phase buffers of 8) and the 200 um spine; one unit is brought out
.subckt loaded_bias en_in unit vdd
xb_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias en vbn vdd 0 bias
xload vdd vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=133 m=133
xunit unit vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_vbn vbn 0 20f
.ends loaded_bias

* slow ramp, bias_en with the supply
vsup_slow vdd_slow 0 pwl(0 0 {slow_ramp} {vdd})
ven_slow en_slow 0 pwl(0 0 {slow_ramp} {vdd})
vunit_slow vdd_slow unit_slow 0
xslow en_slow unit_slow vdd_slow loaded_bias

* fast ramp, bias_en with the supply, then powered down for 500 ns at 4 us
vsup_fast vdd_fast 0 pwl(0 0 {fast_ramp} {vdd})
ven_fast en_fast 0 pwl(0 0 {fast_ramp} {vdd} 4u {vdd} {4u + edge} 0 4.5u 0 {4.5u + edge} {vdd})
vunit_fast vdd_fast unit_fast 0
xfast en_fast unit_fast vdd_fast loaded_bias

* bias_en raised 1 us after a 1 us ramp
vsup_late vdd_late 0 pwl(0 0 1u {vdd})
ven_late en_late 0 pwl(0 0 2u 0 {2u + edge} {vdd})
vunit_late vdd_late unit_late 0
xlate en_late unit_late vdd_late loaded_bias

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
