jolic datasheet
===============

jolic is an injection-locked clock that gives eight phases, 45 degrees apart, between 400 and 800 MHz from a 25 to
100 MHz reference in x8 or x16, on SKY130 at 1.8 V. Four SerDes receive lanes share it. This sheet gives what has
been simulated so far. Every figure says where it comes from: the schematic (hand-written netlists with junction
areas and estimated wire loads), the model (the phase-domain model fitted to schematic benches), or an extracted
layout. Nothing is extracted yet, because the ring core has not been drawn.

Operation
---------

A four-stage CML ring runs near N times the reference. The pulse generator turns each reference edge into a pulse
on one of eight injection lines, and the injection device on the selected ring output pulls that node for the
length of the pulse. Each injection device draws from its own current source, a mirror of ``vinj``, so a pulse
adds a bounded charge whatever the stage is doing. The ring's phase response then crosses zero once a period,
and that zero is the lock point. One pulse near the lock point removes a fraction beta of the ring's timing
error.

The select moves the lock point in steps of T/8. The 4-bit width code trims it between those steps: its two low
bits set the pulse width (about 200 to 490 ps at tt in steps of about 95 ps), and its two high bits add start
delays of about 110 ps. A current DAC in the bias block lowers the injection current as the pulse widens (12, 8, 6
and 4 units of 12.5 uA, mirrored three to one), so beta changes little over the width codes. The DAC hangs on
its own pfet diode, so a width change does not disturb the ring's bias.

The TDC compares the reference with phase 0 on every reference edge. Its eight sampling flip-flops give the sector
of the error over a whole ring period, and its vernier measures the error within the lock sector to about 12 ps.
Because the TDC's start and stop paths carry replicas of the tap and the reference buffer, a zero residue means
that phase 0 and the reference line up at the pins. The control logic integrates the vernier residue into the
ring's fine code. A first-order sigma-delta modulator dithers the fractional part in half steps through the
``fine_half`` load, one fine unit on four of the eight nodes, so that the ring's free-running frequency stays
where the residue is zero.

The loop's gains are scaled by the injection-on gain, the settled move of the residue for a known fine-code step
with injection on, which is the fine gain divided by beta. In x16 a fine step drifts twice as far in a reference
period as in x8, and the calibration picks the gains for each mode.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - pin
     - direction
     - description
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V analog supply, 1.71 to 1.89 V
   * - ``vddd``
     - supply
     - supply of the control logic and of the kit buffers that carry its codes
   * - ``ref_in``
     - in
     - reference, 25 to 100 MHz, CMOS levels
   * - ``rst_n``
     - in
     - asynchronous reset of the logic, active low
   * - ``reg_we``, ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_rdata[7:0]``
     - in, out
     - register port, see the control logic document
   * - ``phase[7:0]``
     - out
     - eight phases, each driving four lane samplers and 60 fF of wire
   * - ``lock``, ``lol``
     - out
     - lock, and sticky loss of lock

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 52 15 15

   * - block
     - circuit
     - devices
     - file
   * - refbuf
     - two tapered inverters from the reference pin
     - 4
     - ``spice/refbuf.spice``
   * - pulsegen
     - edge and delayed inverse, start delay and width ramps on the 4-bit width code, 3-bit select onto eight
       matched line drivers
     - 185
     - ``spice/pulsegen.spice``
   * - ring_core
     - four CML stages, res_high_po loads, NMOS tails, eight injection devices each with its own current source,
       6-bit MOS-capacitor fine loads and a half-step load
     - 88
     - ``spice/ring_core.spice``
   * - coarse_bank
     - 5-bit binary cap_mim_m3_1 bank with NMOS switches on every ring output and weak pull-downs on the
       bottom plates
     - 122
     - ``spice/coarse_bank.spice``
   * - bias
     - constant-gm reference with res_high_po and a start-up branch, and the injection current DAC on its own
       pfet diode
     - 23
     - ``spice/bias.spice``
   * - phase_buffer
     - CML-to-CMOS converter with a self-biased detector and a tap inverter, eight instances
     - 15
     - ``spice/phase_buffer.spice``
   * - tdc
     - eight-phase sampler and 32-stage vernier with delay-matched inputs and a done-strobe register
     - 894
     - ``spice/tdc.spice``
   * - prescaler
     - TSPC divide-by-32 with enable
     - 62
     - ``spice/prescaler.spice``
   * - lane_sampler
     - StrongARM clock input, the bench load of the phase buffers (not part of the IP)
     - 16
     - ``spice/lane_sampler.spice``

The device counts are of the netlists, with hierarchy flattened and ``m`` multiples counted once. The whole
transistor deck, with 32 lane samplers and 22 kit buffers, holds about 2,070 devices.

Results
-------

The results table is kept in the README, with the run that made each figure. All figures are from the
schematic or from the model fitted to it. In short, from the benches of the CI run of commit 7257eaf (the
oscillator at fast from that of 99d0436), the oscillator covers 400 to 800 MHz with margin at every corner, every
width code's beta lies between 0.42 and 0.61, and the loop on transistors locked at tt, slow and fast with 10.7,
6.6 and 7.9 ps of static phase error and -32.5, -38.2 and -32.2 dBc of reference spur. At tt the power was
13.2 mW. The jitter estimate is 4.97, 7.25 and 4.33 ps at tt, slow and fast, cold start 33 to 37 us and relock
5.9 to 6.3 us. The model's step response is 6.8 % off the transistors' at tt and 5.4 % at fast but 40.2 % at
slow, which stays open. That CI run failed on the oscillator bench's time limit at fast (see Benches).

The power is that of the analog supply in the transistor run, with all eight phases driving their lane loads.
The control logic and the kit buffers that carry its codes run from their own supply and are not included.

Jitter
------

The jitter is a model estimate. The ring's impulse sensitivity comes from small charge kicks in one transient,
its device noise from ``.noise`` at the cycle's bias points, and the injected path's noise from the reference
buffer and pulse generator. The ring's noise reaches the output through 1 - H(f) and the injected path's through
H(f), with H set by the measured beta. TDC quantisation and the sigma-delta dither go through the tracking loop.
Each is integrated from 10 kHz to 50 MHz at 800 MHz, in x8 from 100 MHz and in x16 from 50 MHz. A fine step
drifts twice as far a reference period in x16, so the dither dominates there, and the worse mode is the row.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18

   * - source, ps rms at tt
     - x8 from 100 MHz
     - x16 from 50 MHz
   * - ring, through 1 - H
     - 0.95
     - 1.64
   * - reference buffer and pulse generator, through H
     - 0.31
     - 0.32
   * - TDC quantisation
     - 0.17
     - 0.25
   * - sigma-delta dither
     - 2.11
     - 4.68
   * - total
     - 2.34
     - 4.97

These are from the model bench at tt in the CI run of 7257eaf (the same as in that of 99d0436). The worse mode, x16, totals 7.25 ps at slow (ring
4.32, dither 5.78) and 4.33 ps at fast (ring 1.89, dither 3.89).

Benches
-------

The model and loop benches each measure the band scan, the settled ring's tuning, every width code's pulse
timing, each width's phase response near its zero and the TDC's transfer, all from saved settled node voltages,
and then calibrate. Runs that need nothing from each other go side by side, each ngspice process in its own
folder: the band scan in two halves, the TDC transfer beside the ring's tuning, pulse timing and zero search,
and the pulse train beside the rest of the phase response and the settle for the transistor run. The loop
bench's transistor run holds the whole analog deck and the RTL. The CPU times below add up every process of a
bench, and the peak memory is that of its largest ngspice process; both are from the CI run of commit 7257eaf,
the oscillator at fast from that of 99d0436.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - bench
     - tt
     - slow
     - fast
   * - loop, CPU s and peak MB
     - 4,735 and 1,637
     - 4,329 and 1,638
     - 5,900 and 1,637
   * - model, CPU s and peak MB
     - 4,277 and 1,637
     - 3,704 and 1,638
     - 3,963 and 1,637
   * - pulse, CPU s
     - 1,262
     - 1,212
     - 1,529
   * - oscillator, CPU s
     - 1,613
     - 1,432
     - 1,456

At fast the loop bench took 68 minutes of its 80 in that run: 26 to reach the transistor run, which is about
20 s of CPU a simulated ns there. That commit ran every other bench at a lower priority; the oscillator bench at
fast then ran past its own 60-minute limit, and the model bench at tt finished 45 s inside its 80. The priority
is taken out again, and the current tree has not been through a whole CI run. The two benches measure the same
calibration at each corner, and sharing it is the next step for the time.

Area
----

There is no layout yet, so no area is reported. The control logic routes on sky130hd in a die of about
310 um by 310 um in the flow bench.
