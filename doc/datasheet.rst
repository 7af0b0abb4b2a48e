jolic datasheet
===============

jolic is an injection-locked clock that gives eight phases, 45 degrees apart, between 400 and 800 MHz from a 25 to
100 MHz reference in x8 or x16, on SKY130 at 1.8 V. Four SerDes receive lanes share it. This sheet gives what has
been simulated so far. Every figure says where it comes from: the schematic (hand-written netlists with junction
areas and estimated wire loads), the model (the phase-domain model fitted to schematic benches), or an extracted
layout. Nothing is extracted yet, because the ring core has not been drawn.

Operation
---------

A four-stage CML ring runs near N times the reference. On each reference edge one stage is realigned: six of
the sixteen units of its tail, which normally run through its main pair, are steered into a second pair on the
same loads for a window of about 500 ps. That pair is driven by a replica stage (six bias units into twice a
ring load) that switches on the pulse generator's realigning edge, so the steered current moves from one
node of the stage to the other with the ring's own levels and about its RC, and the stage's current stays the
same. A ring that is late is pulled early and one that is early is held back, so the phase response crosses zero
once a period, and that zero is the lock point. One edge near the lock point removes a fraction beta of the
ring's timing error, which the steered fraction sets (0.51 to 0.53 at the three corners). This is the ring-oscillator
realignment of Ye, Jansson and Galton (IEEE Journal of Solid-State Circuits, December 2002). The first design
sank a pulse of charge from one node instead, and that pulse spread the phases by about 20 ps in its own cycle
(design review, DR58).

The select picks the stage (its two low bits) and the polarity of the edge (its top bit), so it moves the lock
point in steps of T/8. The 5-bit width code trims it between those steps: its two low bits set the width of the
pulse between the early edge and the realigning edge (steps of about 18 ps at tt), and its three high bits add
a binary start delay of about 74 ps a step at tt to every edge. The realigning edge ends the pulse, so a width
step moves the lock point by a whole width step, and a delay step is four width steps, so the lock point rises
evenly over the 32 codes. The window for each stage opens on the early edge, before its main switch opens,
and closes after the main switch has closed again, so the steered current always has a path.

The TDC compares the reference with phase 0 on every reference edge. Its eight sampling latches give the sector
of the error over a whole ring period, and its vernier measures the error within the lock sector to one step
(see Vernier step). The TDC's start path carries a copy of the tap inverter at the tap's load, and its stop
path scaled copies of the reference buffer's two stages, of the TDC's own polarity inverter and of the phase
buffer's output stage, each into its own load scaled alike, so a zero residue means that phase 0 and the
reference line up at the pins at every corner. The latches take their word when a write pulse of about
250 ps ends, so each tap reaches them through a copy of that pulse's path, and the word shows the taps as they
stood at the reference: phase 0 at the reference decodes into the residue's window at every corner. The control logic integrates the vernier residue into the
ring's fine code. A first-order sigma-delta modulator dithers the fractional part in half steps through the
``fine_half`` load, one fine unit on four of the eight nodes, so that the ring's free-running frequency stays
where the residue is zero.

The loop's gains are scaled by the injection-on gain, the settled move of the residue for a known fine-code step
with injection on, which is the fine gain divided by beta. In x16 a fine step drifts twice as far in a reference
period as in x8, and the calibration picks the gains for each mode.

After reset the sequencer enables the bias and gives it 200 reference cycles, 2 us at 100 MHz, before the band
search. The bias is a constant-gm core with a start-up branch. While ``vbn`` lies below a sense inverter's trip
point, a kick device sinks current from the gates of the core's pfet mirror, and the mirror passes it on into
``vbn``. ``vbn`` comes within 1 % of its settled value 19 to 51 ns after ``bias_en`` at the three corners and
the four crossings (a scratch deck of the bias with its mirror loads, ``signoff sim`` on commit ed09313,
schematic). The bias start-up bench ramps the supply with ``bias_en`` in 100 us and in 20 ns, raises ``bias_en``
1 us after the supply, and raises it again after a 500 ns power-down, at every corner at -40, 27 and 125 C. It
reads one mirror unit's current 2 us after each start against the project's 10 uA (``bias_start``). The lowest
is 15.9 uA, at slow and -40 C, where a unit carries 16.8 uA at 1.89 V and still 11.0 uA at 1.4 V
(``signoff sim`` with ``--at vdd`` at ``ss_cold`` on the same tree).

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
     - early edge, start delay and width ramps on the 5-bit width code, the realigning edge in the select's
       polarity, and a window and a main-switch line for each of the four stages
     - 144
     - ``spice/pulsegen.spice``
   * - ring_core
     - four CML stages, res_high_po loads, NMOS tails with six units of each steered through main and window
       switches into a realigning pair, one replica stage for the realigning edge, 6-bit MOS-capacitor fine
       loads and a half-step load
     - 99
     - ``spice/ring_core.spice``
   * - coarse_bank
     - 5-bit binary cap_mim_m3_1 bank with NMOS switches on every ring output and weak pull-downs on the
       bottom plates
     - 122
     - ``spice/coarse_bank.spice``
   * - bias
     - constant-gm reference of eight 100 uA copies in parallel with res_high_po and a start-up branch
     - 20
     - ``spice/bias.spice``
   * - phase_buffer
     - CML-to-CMOS converter with a self-biased detector and a tap inverter, eight instances
     - 15
     - ``spice/phase_buffer.spice``
   * - tdc
     - eight-phase sampler and 32-stage vernier with delay-matched inputs and a done-strobe register
     - 1,081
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
transistor deck, with 32 lane samplers and 22 kit buffers, holds about 2,250 devices.

Results
-------

The results table is kept in the README, with the run that made each figure. All figures are from the
schematic or from the model fitted to it. In short, from the benches of the CI run of commit 36a0955, the
oscillator covers 400 to 800 MHz with margin at every corner, every width step's beta lies between 0.51 and 0.53,
the trim moves the lock point 481 to 638 ps with no step over 1.46 times the mean, and the loop on transistors
locked at tt, slow and fast, with the TDC's word inside the residue's window at every locked edge. After the
prelock centred the residue, the static phase error was 6.0, 1.5 and 1.6 ps and the reference spur -43.4, -36.6
and -46.0 dBc, read over two blocks of whole dither cycles, whose means still differ by 5.6 to 8.6 ps against the
project's 2 ps (``loop_settled``, pending). The model sits 12.7 to 19.8 ps later than the transistors at the same
codes. At tt the power was 15.2 mW.
The jitter estimate is 6.12, 6.48 and 5.58 ps at tt, slow and fast, worse in x16 at every corner. Cold start
took 33.2 to 35.9 us and relock at most 8.2 us (into x16 at 400 MHz, 4.1 to 4.9 us at 800 MHz), and the model's
step response is 0.84, 2.88 and 0.84 % off the transistors' from the first edge after the step. The realigning injection's own spread of the phases
at the pins, with no mismatch, is 2.37, 5.10 and 1.84 ps at tt, slow and fast against the project's 3 ps, so the
row is missed at slow and stands in ``signoff/pending``.

The power is that of the analog supply in the transistor run, with all eight phases driving their lane loads.
The control logic and the kit buffers that carry its codes run from their own supply and are not included.
The eight-copy bias draws 0.70 mA more than the single copy at tt (1.00 against 0.30 mA, about 1.3 mW, in a
deck of the bias with its gate loads, schematic), and 0.75 and 0.68 mA more at slow and fast.

Vernier step
------------

The vernier's step (its LSB) is the delay of a slow stage less that of a fast one. A slow stage is a fast
stage with a 0.35 by 5.25 um res_high_po resistor ahead of its first gate. The step's budget is 10 to 15 ps at
every corner, and it misses it at slow and at fast.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt
     - slow
     - fast
   * - step, ps
     - 12.0
     - 15.8
     - 9.2
   * - span of 32 steps, ps
     - 384
     - 505
     - 295
   * - zero against port alignment, ps
     - -0.9
     - -4.0
     - -2.8
   * - offset that tracking can't see (the zero and half a step), ps
     - 6.9
     - 11.9
     - 7.4
   * - largest trim miss (half the largest trim step and half a step), ps
     - 20.2
     - 20.3
     - 17.4
   * - default lock_thr of 4 steps, ps
     - 48
     - 63
     - 37
   * - TDC quantisation in the x16 jitter estimate, ps rms (model)
     - 0.29
     - 0.57
     - 0.21

The figures are from the loop bench of the CI run of commit a47ff2e (schematic), and the quantisation from the
model bench of the same run, whose own transfer read 12.2, 15.9 and 9.2 ps.

The floor of the budget is the span's. Thirty-two steps of 10 ps span 320 ps, about the residue's window at
800 MHz (one T/8 sector on either side of phase 0), so the vernier would give a reading wherever the decode
takes its code. At fast it reads over 148 ps either side of its zero. Past either end the decode gives +16 or
-16 with the sign of the sampled sector, the same value as the last code, so tracking still pulls the right
way at its full rate. Nothing that reads the residue as a number goes that far out. Tracking holds the
residue within a step of zero, the trim compares the two codes on either side of zero, at most one trim step
apart (25.5 ps at fast), the gain step moves it by one code's injection-on gain (30 ps at fast) from where the
trim left it and drops any sum that reaches an end, and the loop bench's reference step moved it by 94 ps at
fast. The window
is not centred on the zero anyway. In the same run's transfers a lead of 121 ps already reads sector -2 at
fast, and at tt a lag of 193 ps still reads sector 0 with the vernier full, so the 12.0 ps step at tt leaves
the window's late end uncovered as well.

The ceiling is the resolution that the loop works to, and the table gives each use at the measured step. The
offset that tracking can't see stays under half of the specification's 25 ps of static phase error. The trim
misses by at most half a trim step plus half a vernier step, and at slow the step adds 0.4 ps to that against a
15 ps step. Tracking holds such a miss by detuning the ring, so it shows as spur and as the correction made in
the pulse's own cycle. The lock threshold counts in steps, and its default stays well inside the window of T/8
(156 ps). The quantisation reaches the output through the tracking loop with at most 1.3 % of the jitter
estimate's power, at any corner and in either mode.

The logic bench's plants carry steps of 15 and 10 ps at slow and fast. We reran it with the measured 15.8 and
9.2 ps on a scratch copy of commit 04fbe5c, and only the three listed misses failed at each corner, as before.
The trim's largest miss stayed 21.2 ps of a 30.2 ps trim step at slow, where two residues tied, the tracking
bandwidth lay between 133 and 356 kHz, and the relock with lock_thr at 0 took 4.52 us at fast. The model bench
runs its cold start, relock and bandwidth on the step that it measures. The stage is not resized, because no
single size fits the budget at all three corners (design failures, tdc).

Supply sensitivity
------------------

The ring's period rises when the analog supply falls, and in lock that is a step of the drift, which the
injection turns into a static shift of about D/beta until tracking pulls the fine code back. The oscillator
bench measures it on the loop's ring deck. The ring settles 80 ns at the corner's supply, then the analog supply
(ring core, coarse bank, bias, pulse generator, reference buffer, phase buffers and lane samplers) ramps 50 mV
lower over 1 ns, and the period is read again 40 ns later. The kit buffers on the code lines stay on the logic's
supply. The codes are those nearest mid-fine at 800 and 400 MHz in the bench's own band sweep.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 18

   * - figure
     - tt
     - slow
     - fast
   * - codes near 800 MHz (band, fine)
     - 4, 34
     - 1, 27
     - 9, 41
   * - pushing near 800 MHz, %/V
     - -12.8
     - -13.1
     - -12.1
   * - pushing near 400 MHz, %/V
     - -9.88
     - -11.4
     - -7.89
   * - drift per reference period in x8 at 100 MHz, ps/mV
     - -1.28
     - -1.31
     - -1.21
   * - static shift D/beta at beta 0.35, ps/mV
     - -3.65
     - -3.75
     - -3.46
   * - phase 0 back within 25 ps after a 50 mV drop in x8, us
     - 0.74
     - 0.68
     - 0.61

The pushing figures are from the oscillator bench in the CI run of commit e90e1ae, schematic, with the
eight-copy bias (the single copy gave -12.7, -12.9 and -12.2 %/V near 800 MHz, ``signoff sim`` on commit
dfbc9a3). A negative figure means a lower supply gives a longer period. The static shift takes
beta 0.35, the smallest beta of the logic bench's plants, which is assumed there, not measured. The recovery
times are from the logic bench in the same CI run, model: the plants of ``tests/cases`` carry each corner's
drift per volt from the runs on commit dfbc9a3.

For example, at tt a 50 mV drop drifts phase 0 by about 64 ps a reference period in x8. Injection alone would
leave it about 180 ps late, beyond the lock window of T/8 (156 ps), but tracking raises the fine code by about
2.7 codes, so phase 0 peaked 127 ps late and lock held. In x16 from 50 MHz the drift doubles to about 127 ps a
period, more than one pulse of the plant's phase response takes back, and phase 0 slips ring cycles. Lock falls
11, 12 and 18 reference cycles after the drop at tt, slow and fast (the logic bench's ``slip_flag_x16``, on commit
b121d54), so a receiver never sees lock over a slipped clock, but the recovery fails at every corner and the case
is listed as a miss of the logic bench (design failures, ring core and tracking).
The plants' phase response is a sine with the assumed beta. The measured one at tt reaches 110 to 205 ps a
pulse (``make corner``, corner across the lock range below), so the case is pessimistic for the three narrower
width steps, but a drift of 127 ps a period would still sit near the end of their lock range, where the corner
is small. A regulated ring supply is left for later.

Jitter
------

The jitter is a model estimate. The ring's impulse sensitivity comes from small charge kicks in one transient,
its device noise from ``.noise`` at the cycle's bias points, and the injected path's noise from the reference
buffer and pulse generator. TDC quantisation and the sigma-delta dither go through the tracking loop. Each is
integrated from 10 kHz to 50 MHz at 800 MHz, in x8 from 100 MHz and in x16 from 50 MHz, and the worse mode is
the row. The row is random jitter only.

Between two pulses the ring runs free for N output cycles, and each pulse removes beta of the error it finds.
The output is the ring's own wander less a correction that is sampled once a reference period and held until
the next pulse. With H(z) = beta / (1 - (1 - beta) z^-1), z = exp(j 2 pi f / f_ref), and the hold of one
period, hold(f) = sinc(f / f_ref) exp(-j pi f / f_ref), the ring's phase noise S(f) reaches the output as

.. code-block:: text

   |1 - H hold|^2 S(f) + |H hold|^2 sum over m != 0 of S(f - m f_ref)

The second term is the ring's noise near the other multiples of the reference, which the sampling folds onto
f. The model sums 100 multiples on either side and writes each term from the ring's rate of timing error, so
it stays finite at f = m f_ref. The injected path's noise goes through H hold. The estimate used to take the
ring's noise through 1 - H alone, the error just after each pulse, which misses the wander between pulses and
gives nothing at beta = 1. A seeded time-domain ring with white frequency noise (16 cycles a period, 20 fs of
period jitter a cycle) gives 0.058 ps from 1 to 50 MHz at beta 0.6 and 0.048 ps at beta 1, and the form above
gives 0.060 and 0.050 ps, where 1 - H gave 0.032 ps and nothing. That ring is a test in ``tests/test_noise.py``.

Well below f_ref, H hold is the first-order low-pass of the injected oscillator in Boulmirat's thesis (Design
and modelling of a millimetre-wave frequency generator by large-N multiplication, with an integrated lock
detector, section 2.3.4.2, Eq. 2.47), with its corner at K = -f_ref ln(1 - beta) / (2 pi), to within 0.1 % up
to f_ref/20. The ring's high-pass, ``|1 - H hold|^2``, has its corner at beta f_ref / (pi (2 - beta)) instead,
because the hold delays the correction by half a period. The two agree within 5 % up to f_ref/20 at beta 0.2
(0.8 %) and 0.4 (4.4 %), and miss by 14 % at beta 0.6 and 46 % at 0.8. The model keeps the sampled form, and
the tests at 0.6 and 0.8 are kept as expected failures.

All four tails of the ring mirror ``vbn``, so its noise reaches every stage at once and moves the ring's
frequency as a whole. The model takes that part from the ring's frequency gain against ``vbn``, K_vbn, and from
``vbn``'s own noise, S_vbn, as L(f) = K_vbn^2 S_vbn(f) / (2 f^2) for the free-running ring. K_vbn comes from two
settled runs of the ring deck with ``vbn`` offset by 2 mV either way at its loads, and S_vbn from ``.noise`` of
the same deck. At tt K_vbn is 826 MHz/V (noise bench, schematic). The rest of the ring's noise comes from the
``.noise`` runs with ``vbn`` held by 1 F and adds over the nodes in power. The two runs add about a minute to
the noise bench at tt.

We first summed the part through ``vbn`` node by node through the ISF, in amplitude. That sum reads 5 dB above
K_vbn^2 S_vbn at tt (an implied gain of 1,465 MHz/V), because the ISF's mean is about 1 % of its rms and the sum
is a small difference of large terms. The noise bench still prints it (``vbn_isf_dbc_1mhz``) as a check, and
it no longer enters the estimate.

The bias is eight copies of a 100 uA beta multiplier in parallel, so ``vbn`` has the voltage of one copy and
an eighth of its noise power. With a single copy, ``vbn`` carried 93 % of the free ring's noise at 1 MHz
(-84.4 dBc/Hz in all) and the x16 estimate at tt was 8.90 ps. With eight it carries 62 % (-91.6 dBc/Hz).

The phase response bends a little at its zero. The trimmed width at typical pulls about 0.47 of an error back
when phase 0 is late and 0.54 when it is early (model bench in the CI run of commit 7acaa35, both sides printed
at every corner), so beta is the mean of the two sides' slopes. The noise estimate takes that mean, scaled by the fit to the pulse train, because in lock the
sigma-delta dither moves phase 0 a few picoseconds to either side of the zero from one period to the next, and
the corrections it sees average the two sides. The early side alone would put the injection corner about a
sixth lower and raise the ring's share. The tracking bandwidth row takes whichever side gives the higher
bandwidth.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18

   * - source, ps rms at tt
     - x8 from 100 MHz
     - x16 from 50 MHz
   * - ring, through 1 - H hold and folded
     - 2.35
     - 3.80
   * - reference buffer and pulse generator, through H hold
     - 0.25
     - 0.25
   * - TDC quantisation
     - 0.24
     - 0.37
   * - sigma-delta dither
     - 2.23
     - 4.78
   * - total
     - 3.26
     - 6.12

These are from the model bench at tt in the CI run of commit 7acaa35 (``doc/phase_noise.png``), with its
calibrated beta of 0.50. The worse mode, x16, totals 6.48 ps at slow (ring 3.46, dither 5.46) and 5.58 ps at
fast (ring 3.89, dither 3.99), under the 10 ps row and the 7 ps stretch row at every corner. ``vbn`` carries 65,
57 and 69 % of the free ring's noise at 1 MHz at tt, slow and fast. With the first injection (CI run of commit
e90e1ae, beta 0.58 at tt) the x16 totals were 5.72, 6.22 and 4.91 ps. The injected path is now the realigning
edge, the mean of the two edge lines' crossings, in place of a pulse's middle.

The noise bench (``benches/noise.py``, run alone with ``signoff sim``, beta 0.5 and its own codes) shows each
step at tt, model. On the tree of commit cce2bfb, before the ring's folded noise and ``vbn``'s shared noise went
in, it gave 2.96 ps in x8 and 5.83 ps in x16. With ``vbn``'s part summed through the ISF (commit 28d5add) it gave
7.21 and 13.42 ps, with ``vbn``'s part from K_vbn and the single-copy bias (commit ec51449 with the model of
51c80c9) 4.74 and 8.90 ps, and with the eight-copy bias (commit 51c80c9) 3.23 and 6.08 ps. The CI run of commit
3dfaca5 still used the first estimate (5.31, 5.82 and 4.47 ps at tt, slow and fast). Note that the model leaves
out the tracking loop's pull on the ring's slow wander below its bandwidth of about 300 kHz, so the ring's share
is somewhat high.

The reference line is not random jitter, so it is kept out of the row and printed beside it. A line of L dBc on
either side of the carrier is sqrt(2 10^(L/10)) / (2 pi f_out) rms, so the ref_spur limit of -30 dBc alone is
8.9 ps at 800 MHz. The loop bench prints the figure from its measured spur (``ref_line_ps``: 1.90, 4.16 and
1.41 ps at tt, slow and fast in the CI run of commit 36a0955), and the model
and noise benches, which measure no spur, print the bound at -30 dBc (``ref_line_bound_ps``). In x8 the line
at 100 MHz lies outside the 10 kHz to 50 MHz band, but in x16 the line, at f_ref = 25 to 50 MHz, falls inside
it, so a measurement over that band in x16 includes it.

The 7 ps stretch row is printed like every row, and a miss gates nothing. Only the 10 ps row fails CI.

Corner across the lock range
----------------------------

The estimate takes one beta, at the lock point. Away from it the corner moves, because a ring detuned by D a
reference period sits where the phase response equals D, and beta there is the response's own slope. At the
two ends of the lock range the slope, and with it the corner, falls to zero. ``make corner`` measures each width
step's whole phase response at tt (48 pulses a period on the ring deck at 800 MHz in x8) and plots the corner
-f_ref ln(1 - beta) / (2 pi) at 100 MHz against the position in the lock range (``doc/corner.png``).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - at tt
     - width step 0
     - width step 1
     - width step 2
     - width step 3
   * - lock range, ps a period
     - 237
     - 232
     - 242
     - 253
   * - corner at the middle, MHz
     - 10.8
     - 11.2
     - 11.8
     - 11.7
   * - range with the corner above half of that
     - 89 %
     - 92 %
     - 93 %
     - 92 %

These are schematic figures from ``make corner`` on the tree of commit 77e15b0, with the realigning injection
(2,404 s of CPU, about 26 minutes on an otherwise idle machine). With the first injection (commit 5dd843b) the
lock range was 239 to 391 ps a period and the corner dipped to 2.5 to 7.4 MHz just late of the zero, where that
response flattened. With the realigning one the corner stays above about 9 MHz from 0.07 to 0.8 of the range at
every width step, and the range with the corner above half its middle value is 89 to 93 %. Near the late end
width step 0 dips to about 2 MHz before the range closes.

Benches
-------

The model and loop benches each measure the band scan, the settled ring's tuning, every width code's pulse
timing, each width's phase response near its zero and the TDC's transfer, all from saved settled node voltages,
and then calibrate; the pulse bench measures the part that its rows need. Each quantity is measured on the
smallest deck that holds its path: the pulse timing on the reference buffer, pulse generator, bias and the
core's switch and replica devices alone, the phase response and the tuning on the ring deck, the TDC's transfer on the
whole analog deck, five points inside the vernier's range for the loop and nine or a whole period for the model.
Runs that need nothing from each other go side by side, each ngspice process under its own names, and the
transistor run continues a lock made on the ring deck and centred there by up to four prelock tries. The
calibration's decks step at 10 ps, the prelock and the transistor run at 5 ps (design failures, loop bench).
Every transient deck solves with KLU.

Every ngspice process of every bench, the logic's simulations and the flow take slots from one machine-wide set,
one a core, so the benches that the sign-off runs side by side never hold more processes than there are cores.
A waiting run takes a freed slot sooner the longer its bench's chain: the loop bench first, whose transistor run
ends CI, then the model bench, the flow and the oscillator's corners, then the rest.

The table is the CI run of commit 36a0955 (``.ci/run`` on a clean clone, on an otherwise idle machine). CPU is
each bench's whole CPU time as its ``cpu_s`` prints it, every process included; wall is from the bench's start to
its end, beside the other benches. The logic and flow benches print no CPU time, and the bias start-up bench's
CPU is ngspice's own analysis time. The peak memory of the loop and
model benches, their largest ngspice process, was about 1,785 MB.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19

   * - bench, CPU s and wall minutes
     - tt
     - slow
     - fast
   * - oscillator
     - 960 and 8.9
     - 890 and 9.1
     - 1,143 and 11.6
   * - pulse
     - 1,229 and 35.1
     - 1,013 and 15.8
     - 1,198 and 13.8
   * - model
     - 2,148 and 36.5
     - 1,816 and 37.7
     - 2,039 and 34.6
   * - loop
     - 2,665 and 46.2
     - 2,466 and 44.3
     - 2,819 and 51.3
   * - bias start-up (at -40, 27 and 125 C)
     - 4.8 and 0.1
     - 5.6 and 0.1
     - 4.2 and 0.1
   * - logic, flow (once)
     - 1.1 and 22.5 minutes
     -
     -
   * - faults (pulse bench at three corners and logic bench, on patched copies)
     - 11.8 minutes
     -
     -
   * - whole run
     - 64.3 minutes: 51.4 in the benches (20,386 s of CPU printed), 11.8 in the faults; 25,555 s of CPU in all
     -
     -

The whole run's CPU is what ``time`` gave for ``.ci/run`` (user and system). The CI run of commit 12ce816 took
91.7 minutes (75.3 in the benches, 29,853 s of CPU printed) and printed the same figures in every row. Its
benches took 30 to 80 % more CPU on the same code (the oscillator at tt 1,740 against 960 s, the loop at fast
4,024 against 2,819 s), which was not run down, so a landing run can come near the 90 minutes that CI must land
under. Against the CI run of commit 7acaa35 (66.1 minutes, 52.6 in the benches, 19,897 s of CPU printed), the
loop bench's prelock tries and its transistor run at 5 ps steps with nine locked edges added about 1,100 to
1,500 s of CPU a corner in the run of 12ce816.

The pulse bench now calibrates as the loop bench does (the TDC's zero, the tuning) and runs a 22-period train
for the phase spacing, about 1,000 to 1,200 s of CPU a corner against 435 to 603 s before, and it waits behind
the loop and model benches for its slots. The CI run of commit a47ff2e took 54.4 minutes (45.3 in the benches,
16,142 s of CPU printed, 8.2 in the faults).

The CI run of commit e90e1ae took 42.7 minutes (36.6 in the benches, 12,482 s of CPU printed) and that of
commit 3dfaca5 49.6 minutes (42.6 in the benches, 16,844 s). The analog benches of the run above printed the same
figures as that of e90e1ae in every row of the results table, with 29 % more CPU. What made
the difference was not run down. The phases bench is not built, so its line is missing from all three.

The CPU of a run depends on what runs beside it. The model bench's tuning deck at tt took 31 to 35 s of CPU
alone, 37 s with seven copies of itself beside it, and 53 to 57 s beside the eight processes of the CI run of 3dfaca5, so
that run's figures were about 1.7 times those of the same runs alone (the model bench at tt, run alone with ``signoff sim`` on the tree of
commit 263c631 before the slots went in, took 1,552 s of CPU, against 2,077 here). The CI run of commit 263c631, with the slots but without the
order, took 52.4 minutes (45.6 in the benches), the loop bench at fast taking 31 minutes of wall to reach its transistor run, for 24 minutes of CPU.

The budget for what is still to come does not fit in 50 minutes. One sample of a lean phases deck at tt (band
scan, settle and quiet run, two-point tuning and an eight-period locked train on the ring deck, a scratch deck
not kept in the project) took 270 s of CPU alone: 20 samples are 5,400 s alone, about 9,200 s at the CPU rate of
this run. A quarter more on every bench that holds the ring core, until the extracted core's own factor is
measured, puts the benches at about 21,000 s and the phases bench at about 11,500 s, some 32,500 s of CPU, or
about 68 minutes on eight cores before the faults. The calibration that the pulse, model and loop benches each
measure at every corner (everything before the transistor run, the logic's runs and the jitter estimate) took
10,700 of the 16,844 s, about two thirds.

Area
----

There is no layout yet, so no area is reported. The control logic routes on sky130hd in a die of about
310 um by 310 um in the flow bench.
