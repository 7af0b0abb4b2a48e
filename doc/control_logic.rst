Control logic
=============

The control logic in ``rtl/`` is synthesisable SystemVerilog clocked by the buffered reference. It brings the
ring to the target frequency with injection off, switches injection on, places the lock point on the TDC's zero
and then holds the residue at zero through the fine code. Only the prescaler counter runs on another clock, and
its count reaches the reference domain in Gray code through two flops.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - module
     - function
   * - ``jolic_ctrl``
     - top level, reset synchroniser and TDC input register
   * - ``tdc_decode``
     - sampled taps and vernier thermometer into a sector, a residue and a bubble flag
   * - ``loop_filter``
     - proportional-integral filter with 12 fraction bits and a first-order sigma-delta fine code in half
       steps, in three register stages
   * - ``lock_detect``
     - lock once a count has confirmed the multiple, loss of lock and the first-lock time-out
   * - ``frequency_counter``
     - prescaler count over a window of reference cycles, from a registered decode of the Gray count
   * - ``sequencer``
     - bias, searches, injection, select, trim, loop gain, tracking, relock and failure
   * - ``registers``
     - register file and read-back

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - port
     - direction
     - description
   * - ``ref_clk``
     - in
     - buffered reference, the only clock of the logic proper
   * - ``rst_n``
     - in
     - asynchronous reset, active low, released on the second ``ref_clk`` edge
   * - ``reg_we``, ``reg_addr[3:0]``, ``reg_wdata[7:0]``
     - in
     - register write, sampled on ``ref_clk``
   * - ``reg_rdata[7:0]``
     - out
     - register read, combinational from ``reg_addr``
   * - ``pre_clk``
     - in
     - prescaler output (phase 0 divided by 32)
   * - ``tdc_therm[31:0]``, ``tdc_phase[7:0]``
     - in
     - vernier thermometer and the eight sampled taps, registered once
   * - ``coarse[4:0]``, ``fine[5:0]``, ``fine_half``, ``sel[2:0]``, ``width[4:0]``
     - out
     - band, dithered fine code (``fine`` + ``fine_half``/2 codes), injection select and pulse code
   * - ``inj_en``, ``pre_en``, ``bias_en``
     - out
     - injection, prescaler and bias enables. ``inj_en`` changes on the falling edge of ``ref_clk``, because the
       pulse generator gates the reference with it, and an enable that rose while the reference was high fired a
       late pulse (design failures, control logic).
   * - ``lock``, ``lol``
     - out
     - lock, and loss of lock (sticky until reset, enable low or a calibrate write)

Registers
---------

The pulse register holds the select and the five-bit width code, so its override enable sits in ctrl. Its reset
value (select 4, width 16) puts the width on the trim's middle code, where the trim starts. A gain register holds a
mantissa ``m`` in its high nibble and a shift ``s`` in its low one, for a gain of m/8 · 2\ :sup:`-s` fine codes a
vernier step. A mantissa of 8 makes it a plain shift. The register gains are meant for the nominal loop gain, and
the calibration scales both by the loop gain it measures (see Sequence). Register 15 shows that scaling.

.. list-table::
   :header-rows: 1
   :widths: 8 14 58 20

   * - address
     - name
     - contents
     - reset
   * - 0
     - ctrl
     - [0] mode (0 x8, 1 x16), [1] enable, [2] calibrate, [3] relock, [4] preset, [5] pulse override. Calibrate
       and relock read as zero. A write that changes the mode also starts a relock.
     - 0x02
   * - 1
     - band
     - [7] override, [4:0] band. The override holds the band in use everywhere but in the band search (see Band
       override).
     - 0x10
   * - 2
     - pulse
     - [7:5] sel, [4:0] width, driven while the pulse override is set
     - 0x90
   * - 3
     - lock_thr
     - [4:0] lock threshold in vernier steps, used as 1 when written 0
     - 4
   * - 4
     - window
     - [3:0] log2 of the x8 count window, held to 4..11. x16 uses half the window, so both modes expect
       2\ :sup:`window-2` counts.
     - 8
   * - 5
     - status
     - [7] lock, [6] lol, [5] cal_done, [4] cal_fail, [3:0] state (read only)
     - 
   * - 6
     - coarse in use
     - [4:0] band driven (read only)
     - 
   * - 7
     - fine in use
     - [6] half step and [5:0] whole codes of the integrator, without its dither (read only)
     - 
   * - 8
     - pulse in use
     - [7:5] sel, [4:0] width driven (read only)
     - 
   * - 9
     - fine preset
     - [5:0] integer fine code for the preset start
     - 32
   * - 10
     - fraction preset
     - [7:0] fraction of the preset, in 1/256 of a code. Bit 7 is the half step.
     - 0
   * - 11
     - kp
     - [7:4] mantissa, [3:0] shift
     - 0x87
   * - 12
     - ki
     - [7:4] mantissa, [3:0] shift
     - 0x88
   * - 13
     - tdc
     - [7] bubble seen since the last restart, [5:0] last vernier code (read only)
     - 
   * - 14
     - fraction in use
     - [7:0] top eight fraction bits of the fine code (read only)
     - 
   * - 15
     - gain in use
     - [5] the gain step fell back to the register gains, [4] both mantissas raised by half, [3:0] octaves
       added to both shifts, signed (read only)
     - 

The reset values are parameters of ``jolic_ctrl``, so a testbench can start the logic from other values without a
register write.

Sequence
--------

After reset the sequencer waits 200 cycles for the bias, then searches the band by counting with the fine code at
32. Each count runs over the window register's length (256 cycles at reset in x8, half that in x16) after 8 cycles
of settling, and a zero count reads as too slow. The search keeps the slowest band still at or above the target,
then tries the neighbouring band and keeps the one whose count lies nearer the target at mid fine code, so the
target sits near the middle of the band's fine range.

The top three fine bits follow by counting, with the probe in the middle of each eight-code segment. In x16 these
counts, and the check before injection, run over the whole x8 window, since one count of a half window is 1.6 %
of the frequency and the drift search that follows aliases once the ring is 1/(2N) = 3.1 % off. The target then
lies between the last code kept and the next probe, and the drift search starts halfway between them, on the next
multiple of eight. For example, if code 28 counts at or below the target and code 36 above it, the search starts
at 32. A fine code moves the frequency by up to 0.28 % (slow corner, 800 MHz), so the search starts within about
1.9 % of the target in x16, half a segment and one count.

The drift search reads the change of the sampled sector over 32 cycles with injection off. It steps the fine code
by four, toward zero drift, and halves the step at each change of sign, so no step reaches the 1/(2N) where the
drift aliases. A fine code that rails steps the band once and the searches are repeated. A final count over the
whole window must then agree within one, because a drift search can still settle on an alias at another multiple.
A count that fails steps the band in the same way. A second rail or failed count starts the whole sequence once
more (see Failed calibration).

Injection then comes on with the width at its middle code, 16, and after 48 cycles the select is moved by the
sampled sector. The width code is then searched bit by bit on the sign of the residue summed over 8 cycles, with
the fine code held. Its low two bits pick one of four pulse widths and its high three bits a binary start delay of
4, 8 and 16 width steps, so the lock point moves later by an even 14 to 17 ps a code at typical over all 32 codes
(up to about 21 ps at slow). We take a higher code to move the lock point later, and the pulse bench must confirm
that sign. The first trial is the middle code, at which the select has already settled, so it is summed at once.
Every later trial settles for 24 cycles, which at beta 0.3 leaves under 2·10\ :sup:`-4` of its step.

The search ends on the highest code whose residue is at or below zero, which can leave phase 0 almost a step early,
so the trim then takes the nearest code. The last trial has already measured one of the two codes on either side of
the zero, the other one is measured too, and the code whose residue sum lies nearer zero is kept (the lower one on
a tie). If code 13 sums to -16 and code 14 to +8, for example, code 14 is kept. Without noise the residue resolves
the error to one vernier step, so the trim misses by at most half a trim step plus half a vernier step.

The select leaves phase 0 anywhere within T/8 of the zero. At 400 MHz that is 312 ps, while the trim reaches only
about 200 ps either way from the middle code at the fast corner. A trim that ends on code 0 with its residue still
above zero, or on code 31 with its residue below zero, therefore steps the select by one T/8 toward the zero and
runs once more from the middle code. This costs 222 cycles and happens only near the bottom of the output range.

The trim centres phase 0 on the TDC's zero with the fine code still where the drift search left it, up to one code
off zero drift. The lock point therefore ends up off the zero by that drift over beta plus up to half a trim step,
and tracking holds the ring detuned by beta times that offset. In the testbench's cases this is up to about one and
a half codes in x8. Because beta differs between the four pulse widths, the same drift also makes the steps of the
settled residue uneven. Across a start delay step they reached 36 ps against a mean of 16 ps in the testbench's
``trim_nearest`` case at typical (see the results under Tests).

The tracking gains must follow the loop gain from fine code to residue. That gain carries the fine step, the
vernier step and beta, and beta alone spans 0.3 to 0.7 over the width codes. After the trim the fine code is
stepped by one code in x8 and by half a code in x16, and the residue is summed over 16 cycles at three codes in
turn, each after 24 cycles of settling: one step away from zero drift, the held code, and one step toward zero
drift. The held code is then loaded again for tracking, so the code never moves by more than one step at a time.
The difference of the two outer sums (the lower code's less the higher code's) spans two steps. Three quarters of
it is taken, and its octave and the bit below it scale the register gains. A result from 64 to 127 leaves both
shifts as they are, each octave above or below moves them by one, and a result in the lower half of its octave
raises both mantissas by half. The normalised loop gain then lies within 0.75 to 1.125 of its aim, which keeps the
tracking bandwidth between 100 and 500 kHz at every reference, mode and corner (123 to 386 kHz in the testbench's
cases). The x16 step is halved because the residue per code doubles for the same ring, so the bandwidth, which goes
as the gain times the reference rate, comes out the same in both modes.

The drift search made its last measurement at the held code, so its sign tells which way zero drift lies. The held
code can sit up to one code off zero drift, and in x16 at the slow corner near 800 MHz one code is about 55 ps of
drift a reference period, against a lock range (beta T/2 pi) of 71 ps at beta 0.35. The code away from zero drift
can then lie outside the lock range, while the code toward it never drifts more than the held code does. In the
testbench's cold start in x16 at 49 MHz at slow, for example, the held code 18 drifts 50 ps a period, code 18.5
drifts 23 ps and settles, and code 17.5 drifts 77 ps, so the ring slipped a cycle 35 cycles after the code moved
there.

A sum is spoiled when any of its cycles, or of the last 16 cycles of settling before it, reads outside the lock
window or at either end of the vernier, where the residue reads -16 or +16. A code beyond the lock range slips once
every few tens of cycles, and the 16 cycles of a sum alone could fall between two slips. Trying the code away from
zero drift again would only slip again, so when its sum is spoiled the gain is taken from the held code and the
code toward zero drift alone, with their difference doubled. That difference carries twice the rounding of the
residue sums, so it is used only then. A spoiled sum at the held code or toward zero drift is taken again after
settling, at most three times over the whole step. When the repeats run out, or when the difference is not
positive, the register gains are used as they are and bit 5 of register 15 is set. The bit clears when the next
gain step starts or the calibration restarts. On a fine rail there is no code beyond the held one, and the gain
comes from the held code and the code inward from it.

Tracking then starts from the held code. Lock is declared after 64 consecutive cycles in the lock window and
within lock_thr, and only once a count over the whole window has confirmed the multiple. In the full sequence that
count is the one before injection. After a relock it is the whole window that the relock starts when its count
matches (see below), and in the preset start the first tracking window that matches within one count. The settled
residue dithers between -1, 0 and +1, so a lock_thr of 0 is used as one vernier step. At 0 itself the 64 quiet
cycles never came, and a relock at fast never locked.

Once locked, phase 0 must stay in the lock window. Cycles outside it count up and cycles inside count down, and
the count reaching 16 is a loss of lock. A plain run of 16 outside cycles is not enough, because a ring that slips
a cycle passes through the window on the way round. In the testbench's ``supply_drop_x16`` case at fast such a
slip took about 12 reference cycles, and even the leaky count peaked at 13 to 15. The detector therefore also sums
the sampled sector's steps into phase 0's phase since lock, in eighths of a period, and a move of six eighths
either way is a loss by itself. The sum unwraps the phase as long as it moves less than half a period a reference
cycle. A phase step of half a period that the pulses pull back the short way sums to zero again and keeps lock.

A mode change, or a loss of lock by phase or count, turns injection off and holds the codes. A count over a
quarter of the window then repeats until it matches the multiple in force, a drift check follows, and injection
and tracking resume with the gains already measured. This covers a reference that changes before or after the mode
write. At the reset window the quarter count takes 32 cycles in x16 and 64 in x8 and reads 16 in both, while a ring
still at the old mode's multiple reads 8 when x8 becomes x16 and 32 the other way. The codes are held, so a count
that misses is followed at once by the next window, which the counter has already started, and a reference that
changes during a count spoils only that count. Below window 7 the relock counts over half a window instead,
because a quarter count of the old multiple would lie within two of the target there.

The drift check passes up to T/32 a reference period. The detuning that tracking left doubles per reference period
when x8 becomes x16, so a held code can fail the check by several codes. On the slow corner's measured plant the
held code sat 2.8 codes from zero drift in x16, a drift of 32 where the check passes 8.

A drift of up to T/4 a period (64) is therefore stepped out from the code that was measured, at most three times,
before the drift search and the count check take over. The step is the drift rounded to half codes at one code
for every 32/3 in x16, or 16/3 in x8, which is about one code's drift at the slow corner, where the fine step is
largest (0.28 %). At typical and fast a step falls short and the next one takes the rest. The first step starts
from the held code rounded to a half code, since that is where the ring ran while the drift was measured. For
example, a held code of 20.0 with a drift of 32 in x16 is loaded as 23.0, and a held code of 32.5 with a drift of
16 as 34.0. The step needs an unwrapped drift. A count that is one off puts the ring on that side of its target, so
a drift whose sign disagrees with such a count has wrapped, and it goes to the drift search.

The quarter count in x16 passes one count either way, which is ±6.3 %, a whole spacing between multiples. A ring
held near 15 or 17 times the new reference therefore passes it, and the drift check can't tell either, because the
sampled phase then moves by only a few hundredths of a period a cycle. For example, a ring held at 640 MHz in x16
reads 15 or 16 once the reference steps from 40 to 42.6 MHz, where it runs at 15.02 times the reference. Lock after
a relock therefore waits for a whole window within one count of its 64 (±1.6 %, where 15 and 17 times the
reference read 60 and 68). That window starts as soon as the relock count matches and runs beside the drift check,
injection and the 64-cycle lock count, so the relock takes the longer of the two rather than their sum. Into x16
the serial path is the longer one (33 cycles of drift check, 48 of injection and 64 of lock count, against a window
of 128 cycles at the reset window), and into x8 the window of 256 cycles is.

For example, from x8 at 50 MHz to x16 at 25 MHz with the mode written first, the counts at the old reference read
8 and spend no try. The reference changes 50 cycles after the write, during a count, which then matches neither
multiple and spends a try. The next count matches about 60 cycles after the change, and lock follows about 145
cycles later, 205 cycles (8.2 us) after the change.

The drift check's steps move the ring while the window runs, but only toward the multiple whose drift they null,
which is the nearest one, so a ring that ends on a wrong multiple never averages within one count of the target.
When the drift check hands over to the drift search, the window is dropped, since the search moves the ring
further. The count check before injection must then pass, and a new whole window starts with tracking. A window
that misses turns injection off again and spends a relock try.

After a window has missed, the relock counts over half a window (±3.1 %) until a window matches, the mode or the
relock bit is written, or the whole sequence starts. A ring near 15 or 17 times the reference passes every
quarter count, so each try would otherwise cost a drift check, injection and a whole window, about 170 cycles in
x16. The half count passes such a ring only now and then.

The relock has 64 tries. Every failed relock count, every whole window that misses and every loss of lock spends
one. Only a relock whose window matches, a finished calibration and a write of the mode or the relock bit clear
them. When they run out, the whole sequence starts again from the band search, so a ring that keeps finding a
wrong multiple ends in the searches. In the testbench's alias cases that took 4260 to 5400 cycles from the
reference step.

After a mode write the reference may change much later. A count that still reads the old mode's multiple spends no
try, because it only says that the reference has not changed yet. The relock then waits with injection off for as
long as the reference takes, and its time counts from the later of the write and the reference change.

The whole sequence also starts again at once on a fine code held at a rail for 256 cycles or on a first lock
missing 4096 cycles after injection on. That time-out also raises lol, like any loss of lock.

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - state
     - name
     - action
   * - 0
     - idle
     - everything off, entered while enable is low
   * - 1
     - bias
     - bias on, wait ``BIAS_CYCLES``
   * - 2, 3
     - coarse, neighbour
     - band search on the count
   * - 4
     - fine count
     - top three fine bits on the count
   * - 5
     - drift
     - six fine bits on the sampled-phase drift
   * - 13
     - verify
     - count check before injection
   * - 6, 7, 8
     - inject, select, trim
     - injection on, select and width
   * - 14
     - gain
     - fine-code step and residue sums, gains scaled
   * - 9
     - track
     - loop filter running, lock detection, the verdict of the relock's whole window
   * - 10, 11
     - relock, relock drift
     - codes held, quarter-window counts, the whole window started, drift check with proportional steps
   * - 12
     - preset
     - load the preset fine code and fraction
   * - 15
     - fail
     - cal_fail raised, injection off

The cold start in x8 at 100 MHz takes 3235 to 3673 reference cycles on the testbench's plants, so the
specification's 40 us leaves at least 320 cycles of margin, enough for the gain step's three repeats. The counts
take most of it.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - step
     - reference cycles
   * - bias
     - 200
   * - coarse search and neighbour, 6 counts of 267
     - 1602
   * - fine count, 3 counts of 267
     - 801
   * - drift search, 40 a step
     - 200 to 290
   * - count check
     - 267
   * - injection on and select
     - 96
   * - width trim, the middle code in 9, four trials and the neighbour in 33 each
     - 174
   * - select step and second trim, only when the first ends off an end code
     - 222
   * - loop gain, three sums of 41 cycles and the return to the held code
     - 131
   * - each repeat of a spoiled sum in the loop gain, at most three
     - 41
   * - lock count
     - 64 and up

Band override
-------------

The band search always runs, so the calibrated band is known whatever the override does. It drives its own trial
bands even while the override is set, and every later state drives the override's band instead. With the override
set, a rail or a failed count repeats the fine searches once on the same band, since that band can't be stepped.

A write of the band register that changes the band in use after the band search (an override set to another band,
a new band under the override, or an override cleared while it held another band) turns injection off and runs the
fine searches, the trim and the gain step again on the new band. This took 1690 to 1820 cycles in the testbench's
``override_neighbour`` case. A held fine code belongs to its own band, so the relock's count would fail on the new
one and is not used. Lock falls two cycles after such a write, while the ring already runs on the new band. A write
that leaves the band in use alone changes nothing, so clearing an override that holds the calibrated band keeps
lock.

Failed calibration
------------------

When the searches fail a second time, the logic starts the whole sequence once more by itself, from the band
search, and raises cal_fail only if that sequence fails too. One disturbed count can send a search to the wrong
band. At the fast corner a reference stopped for 2 us in the first band count of a cold start at 100 MHz added
about 80 % to that count, the band search ended on band 17 instead of 9 and the band retry failed. Without the
second sequence cal_fail would have stayed high until a register write. One retry about doubles the time a target
outside every band takes to reach cal_fail (4560 to 6330 cycles in the testbench's cases). cal_fail then stays
high, with the ring's bias on and its prescaler and injection off, until a calibrate or enable write or a reset.

Fine code in half steps
-----------------------

The ring takes the fine code with a half step. ``fine_half`` switches one fine unit on four of the eight ring
nodes, which is half of one fine step. The integrator and both gains stay in whole fine steps, with 6 integer and
12 fraction bits, and only the sigma-delta modulator works in half steps. Its fraction is the 11 bits below the
half-step bit, so in lock the code dithers between two adjacent half steps rather than two whole codes. An
integrator at 31.25, for example, drives 31.0 and 31.5 on alternate cycles, and one at 31.75 drives 31.5 and
32.0. This halves the dither step, which sets most of the integrated jitter in x16, where one fine step is 40 to
53 ps of drift a reference period.

The clamps and the rail detection keep their meaning, 0 and 63.0. A total of 63.0 has no fraction, so the top
half step (63.5) is never driven. The searches hold whole codes with ``fine_half`` low. A load of the fraction
preset, of the x16 gain step or of a relock step carries its half in the top fraction bit, so a fraction of one
half drives the half step itself without dither.

TDC conventions
---------------

Tap k is phase k sampled at the reference edge, and phase k+1 lags phase k by T/8. The logic reports the sector
with the sign of a lag of phase 0. Sector 0 is a lag of 0 to T/8 and sector -1 a lead of 0 to T/8, and together
they form the lock window. Inside it the residue is the vernier code less 16. Outside it, or when the vernier
saturates or wraps, the residue is +16 or -16 with the sign of the sector. A positive residue means a slow ring,
so the fine code rises. The vernier's arming stages still let an edge up to about 100 ps (ff) to 280 ps (ss) past
the code 0 threshold stop it, so such a lead reads 0. An earlier edge is missed and the next one, a period later,
reads full scale, which the sector alone tells from a lag.

Pipeline and latency
--------------------

The logic meets setup at the slow corner (ss, 100 C, 1.60 V) with a 10 ns reference period, which takes a few
register stages on the long arithmetic paths. The loop filter carries the only added latency in the tracking loop.
A residue sampled on one edge becomes the scaled gain terms on the next, and the integrator and the unclamped
total are updated together on the one after. The sigma-delta stage clamps the total and makes the fine code on the
edge after that. A TDC value captured on one edge therefore reaches the fine code four edges later, two of them
in the filter's added stages. A load takes the same path, so the loaded code reaches the fine output two edges
after the load is sampled, well inside the eight settle cycles of every search step. The model's ``LoopFilter``
copies the three stages bit for bit, and ``tracking_bandwidth`` includes the two edges.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - module
     - registered
     - effect
   * - ``loop_filter``
     - scaled kp and ki terms, run and load
     - a residue or a load reaches the integrator one edge later
   * - ``loop_filter``
     - unclamped total
     - the fine code follows the integrator by one more edge
   * - ``jolic_ctrl``
     - gain shifts used by the filter
     - a kp or ki write, or a new fine gain, reaches the filter one cycle later
   * - ``frequency_counter``
     - decoded Gray count
     - both ends of a window are sampled one cycle earlier, so the count keeps its value
   * - ``sequencer``
     - window lengths and targets
     - a window or mode write takes effect one cycle later
   * - ``sequencer``
     - count comparisons, taken with the count
     - none, a decision reads only flops
   * - ``sequencer``
     - residue difference of the gain step
     - the gain scaling is written one cycle after the measurement, and reaches the filter one cycle later
   * - ``lock_detect``
     - neighbours of the expected count
     - a new expected count applies one cycle later, always before a tracking count ends

The filter forms the total as the clamped sum of the integrator and both terms. Both terms take the sign of the
residue, so the integrator can only rail on the side that kp pushes toward, and one clamp gives the same total as
clamping the integrator first. The bubble flag and the vernier saturation come straight from the thermometer,
which keeps the 32-input count off those paths without changing either result.

Starting from preset codes
--------------------------

With the preset bit of ctrl set, a start (reset release, enable, calibrate, or a restart after a rail or a
time-out) skips the searches and the gain step. The filter is loaded with the fine preset and its fraction, and
injection runs with the band and pulse registers, whose overrides (band bit 7 and ctrl bit 5) should be set. The
gains are the registers' own. Injection comes on with the first state after reset in a preset start, because its
codes are known from the first edge, and a ring that was locked before the reset then stays locked while the
logic reaches tracking. The transistor loop bench builds the logic with these values as reset values and a zero
bias wait, so the codes are in place from reset, the fourth reference edge after reset release is the first one
injected and tracking starts on the fifth. Lock then waits for a tracking window whose count matches. The first
window after reset reads a few counts short, because the prescaler counter leaves its own reset during it, so
lock comes with the second window, about 520 cycles after reset release with the window register at its reset
value.

Co-simulation in ngspice
------------------------

``benches/cosim/jolic_ctrl_cosim.sv`` wraps ``jolic_ctrl`` for the ``d_cosim`` model with Icarus (``ivlng``). The
shim carries each port in one 32-bit word, so the inputs come in two vectors and the outputs in one. Icarus keeps
the declaration order, and the first node of each port in the instance line is its MSB. The node order is:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - vector
     - nodes, first to last
   * - ``control_in[10:0]``
     - rst_n ref_clk pre_clk ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0
   * - ``therm_in[31:0]``
     - th31 th30 ... th1 th0
   * - ``control_out[24:0]``
     - lol lock bias_en pre_en inj_en width4 width3 width2 width1 width0 sel2 sel1 sel0 fine5 fine4 fine3
       fine2 fine1 fine0 fine_half coarse4 coarse3 coarse2 coarse1 coarse0

``model/jolic/cosim.py`` compiles the wrapper with the presets as ``-D`` defines (``compile_logic`` or ``build``
from a calibration's presets) and returns the bridge lines. Inputs and code outputs, ``fine_half`` included, use
the pin names of ``jolic_analog``, while rst_n, lock and lol become ``ctl_rst_n``, ``ctl_lock`` and ``ctl_lol``.
The adc_bridge has equal low and high thresholds at vdd/2, since a slow edge through the unknown state would count
as two clock edges.

Tests
-----

``benches/logic.py`` compiles ``tests/logic/reset_test.sv`` with the RTL in Icarus and prints ``x_outputs``. This
is the number of output bits, ``reg_rdata`` at every address included, that are X or Z at any ``ref_clk`` edge
from reset assertion through 400 cycles after release. The test covers the default build and a preset build.

The same script then runs the self-checking cocotb testbench (``benches/cocotb/``) around the chip plant of each
corner, the three corners side by side, and prints ``failures``, the number of failed cases. Each failed case is
listed on a line of its own with its corner and reason. The script exits non-zero when either test cannot run. The
whole run took 28 s of wall and 75 s of CPU on commit 0710fda.

The plant (``model/jolic/plant.py``) makes one update a reference period, as the model does. The ring's period
comes from its band and fine code, with 1/f linear in ``fine`` + ``fine_half``/2 between the band's two ends at
fine 0 and 63. Each period the error moves by the drift N·T\ :sub:`ring` - T\ :sub:`ref`, and each pulse moves
it by the tabulated phase response around the lock point of its select and pulse code. The TDC reads the error
before the pulse, as a 32-stage vernier code that saturates and wraps as described under TDC conventions, and as
eight sampled taps. The prescaler toggles every 16 ring cycles. The testbench drives the TDC half a reference
period after the edge it measured, so the logic samples it on the next edge, as it samples the TDC's own register.

Each corner's plant is a JSON file in ``tests/cases/``, written by ``scripts/plant_cases.py``, and holds a lock
point and a beta for each of the 32 width codes. The plant refuses a file with any other set of codes. The bands
come from the oscillator bench at that corner. The phase response, the pulses and the TDC are assumed for now. The
response is a sine with slope beta at its lock point. The low two code bits pick a pulse of 45, 73, 104 or 138 ps,
with beta from 0.35 to 0.6, and the high three a binary start delay in 62 ps steps, so the lock point rises from
172 to 653 ps after the reference pin at typical, by 14 to 17 ps a code. The TDC has a 12.3 ps LSB and an 8.0 ps zero at
typical, and every assumed time is scaled with the LSB of 15 and 10 ps at the slow and fast corners. The vernier
wraps 190, 280 and 100 ps past code 0 at tt, slow and fast. Each file's ``source`` key says which figures were
measured and which were assumed. The same script takes the plants that the model bench measures, with
``--from-model``, and puts new assumed figures on the bands already written, with ``--bands-from``.

Every case runs at every corner, from a start phase of its own, and checks its own outcome. A locked case holds
lock for 600 cycles with phase 0 in the lock window, lol low and the fine code at least 4 codes off either rail,
and the model's tracking bandwidth with the gains in use must lie between 100 and 500 kHz. A cold start must
also end with bit 5 of register 15 clear, so that its gain was measured.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - case
     - stimulus and check
   * - ``cold_x8_100mhz``
     - cold start in x8 at 100 MHz, lock within the specification's 40 us
   * - ``cold_x8_50mhz``, ``cold_x16_25mhz``, ``cold_x16_50mhz``
     - cold starts at the other ends of both reference ranges, lock within 4000 reference cycles
   * - ``cold_x8_51mhz``, ``cold_x8_99mhz``, ``cold_x16_26mhz``, ``cold_x16_49mhz``
     - cold starts just inside the ends of both reference ranges, lock within 4000 reference cycles
   * - ``relock_reference_first``, ``relock_write_first``
     - lock in x8 at 100 MHz, then x16 at 50 MHz with the reference changed 50 cycles before or after the mode
       write. Lock again within 10 us of the later of the two, on the same band, without the full sequence
   * - ``relock_x8_reference_first``, ``relock_x8_write_first``
     - the same from x16 at 50 MHz to x8 at 100 MHz
   * - ``relock_400_reference_first``, ``relock_400_write_first``
     - the same at 400 MHz, from x8 at 50 MHz to x16 at 25 MHz
   * - ``relock_400_x8_reference_first``, ``relock_400_x8_write_first``
     - the same at 400 MHz, from x16 at 25 MHz to x8 at 50 MHz
   * - ``relock_drift_search_write_first``
     - lock in x8 at 100 MHz, then the mode write and, 50 cycles later, x16 at 49 MHz. The held ring drifts by
       about T/3 a period, beyond the drift check's steps, so the relock must pass through the drift search and
       its count check and lock on the same band without the full sequence. The output moves by 2 %, so the
       relock row's limit does not apply
   * - ``band_edge_low``, ``band_edge_high``, ``band_middle``
     - x8 targets just inside the bottom of a band, just inside the top of the next band, and halfway between
       their mid-fine frequencies
   * - ``weak_injection``, ``strong_injection``
     - beta 0.3 in x8 at 100 MHz and beta 0.7 in x16 at 25 MHz, the two ends of the bandwidth
   * - ``outside_20mhz``, ``outside_120mhz``, ``outside_200mhz``
     - x8 references of 20, 120 and 200 MHz, which must end in cal_fail with lock never asserted
   * - ``phase_step``
     - a reference step of half a ring period in lock. Lock must fall with lol and come back within 1500 cycles
       on the same band
   * - ``frequency_step``
     - the reference 2 % faster in lock. Lock must fall with lol, and come back through the relock on the same
       band within 1500 cycles
   * - ``reset_in_search``
     - reset held for 6 cycles in the drift search, then a cold start within 40 us of the release
   * - ``first_lock_timeout``
     - beta 0.01 in x8 at 100 MHz, a lock range of about 2 ps a period, far below the drift that the searches
       leave. Lock must never rise, and injection must go off 4096 to 4100 cycles after it came on, with the
       sequence back at the band search. The case checks two such attempts
   * - ``trim_nearest``
     - calibrations in x8 at 100, 87.5, 75, 62.5 and 50 MHz, each after a calibrate write, on the corner's plant
       and then again with a vernier step a quarter of the corner's. From the codes each trim held, the settled
       residue of every width code is worked out on the plant. The select and trim must reach a zero of it, and
       the trim must end on a code beside that zero, within half the step between the two codes plus half a
       vernier step. On the corner's plant a vernier step is about as large as a trim step, so the residue
       there often can't tell the nearer of two codes, and the finer vernier makes the case see the difference
   * - ``alias_15_01``, ``alias_16_99``
     - lock in x16 at 40 MHz, then a reference step that leaves the held ring at 15.01 or 16.99 times the new
       reference (42.6 or 37.6 MHz), worked out from the corner's plant and the settled fine code. Lock must fall,
       never rise with the ring off 16 times the reference, and end on the right multiple, through the full
       sequence if the band has to change, within 40000 cycles of the step
   * - ``late_reference``, ``late_reference_x8``
     - lock in x8 at 100 MHz, then the mode written 50 us before the reference changes to 50 MHz, and the same
       from x16 at 50 MHz to x8 at 100 MHz. The relock must not leave for the full sequence while it waits, and
       must lock within 10 us of the change on the same band
   * - ``override_clear``
     - a cold start that finds band B, a reset, B written as override and a calibrate write. The band search must
       run and lock must come on B. Clearing the override in lock must leave the band on B, and lock must hold or come
       back there
   * - ``override_neighbour``
     - lock at the ``band_middle`` target, then the neighbouring band that holds the target at least 6 codes off
       either fine rail written as override, then the override cleared. Lock must fall each time and come back
       within 3000 cycles on the overriding band and then on the calibrated one
   * - ``dropout_first_count``
     - x8 at 100 MHz with the reference stopped for 2 us, 100 cycles into the first band count. The logic must
       lock by itself within 12000 cycles of the dropout, without cal_fail
   * - ``gain_fallback``
     - x8 at 100 MHz with the vernier reading empty once every eight cycles through the gain step, so every sum
       there is spoiled. Register 15 must read 0x20 (the fall-back flag and the register gains), and the loop must
       still lock within 4000 cycles and track between 100 and 500 kHz

The alias, late reference, override and dropout cases check the multiple at every cycle with lock high: the
reference period over the ring's period at its codes must round to 8 or 16. A lock already high when the case
changes the reference, the mode or the band is excused until it falls.

Results on the plants of ``tests/cases/`` (model), from ``python3 benches/logic.py`` on commit b121d54. A cold start
gives its time, the gain in use (register 15) and the model's tracking bandwidth:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - case
     - tt
     - slow
     - fast
   * - cold start, x8 100 MHz
     - 32.8 us, 0x10, 362 kHz
     - 36.7 us, 0x10, 339 kHz
     - 32.4 us, 0x10, 370 kHz
   * - cold start, x8 99 MHz
     - 32.7 us, 0x10, 306 kHz
     - 37.5 us, 0x00, 266 kHz
     - 35.8 us, 0x00, 291 kHz
   * - cold start, x8 51 MHz
     - 71.2 us, 0x10, 159 kHz
     - 71.2 us, 0x00, 144 kHz
     - 65.2 us, 0x11, 141 kHz
   * - cold start, x8 50 MHz
     - 67.3 us, 0x10, 183 kHz
     - 73.5 us, 0x00, 142 kHz
     - 75.4 us, 0x00, 123 kHz, second trim
   * - cold start, x16 50 MHz
     - 52.8 us, 0x00, 245 kHz
     - 58.2 us, 0x11, 263 kHz
     - 52.0 us, 0x10, 325 kHz
   * - cold start, x16 49 MHz
     - 54.7 us, 0x11, 276 kHz
     - 59.3 us, 0x11, 257 kHz
     - 57.5 us, 0x10, 319 kHz
   * - cold start, x16 26 MHz
     - 107.1 us, 0x11, 148 kHz
     - 106.5 us, 0x10, 163 kHz
     - 103.3 us, 0x00, 160 kHz
   * - cold start, x16 25 MHz
     - 110.8 us, 0x11, 142 kHz
     - 113.0 us, 0x10, 157 kHz
     - 111.4 us, 0x11, 144 kHz
   * - every gain-step sum spoiled, x8 100 MHz
     - 33.6 us, 0x20, 239 kHz
     - 37.5 us, 0x20, 224 kHz
     - 33.2 us, 0x20, 244 kHz
   * - relock at 800 MHz into x16, reference first
     - 3.82 us
     - 3.82 us
     - 3.82 us
   * - the same, write first
     - 4.10 us
     - 4.10 us
     - 4.10 us
   * - relock at 800 MHz into x8, reference first
     - 3.37 us
     - 3.37 us
     - 3.37 us
   * - the same, write first
     - 3.51 us
     - 3.51 us
     - 3.51 us
   * - relock at 400 MHz into x16, reference first
     - 7.64 us, 160 kHz
     - 7.64 us, 147 kHz
     - 7.64 us, 126 kHz
   * - the same, write first
     - 8.20 us, 160 kHz
     - 8.20 us, 147 kHz
     - 8.20 us, 126 kHz
   * - relock at 400 MHz into x8, reference first
     - 6.74 us, 136 kHz
     - 6.74 us, 152 kHz
     - 6.74 us, 138 kHz
   * - the same, write first
     - 7.02 us, 136 kHz
     - 7.02 us, 152 kHz
     - 7.02 us, 138 kHz
   * - relock, mode written 50 us before the reference
     - 4.40 us
     - 3.58 us
     - 3.58 us
   * - the same into x8 at 100 MHz
     - 3.29 us
     - 3.29 us
     - 3.29 us
   * - relock through the drift search, into x16 at 49 MHz
     - 15.5 us, 370 kHz
     - 14.8 us, 345 kHz
     - 16.3 us, 378 kHz
   * - alias at 15.01 times, cycles to the full sequence, windows that missed, band before and after
     - 4260, one, 8 to 7
     - 4260, one, 4 to 3
     - 4402, two, 14 to 12
   * - alias at 16.99 times, the same
     - 5538, ten, 8 to 9
     - 4686, four, 4 to 5
     - 4260, one, 14 to 15
   * - override on a neighbour band, cycles to lock on it and back on the calibrated band
     - 1826 and 1737 (10 to 11)
     - 1778 and 1860 (5 to 6)
     - 1778 and 1778 (18 to 17)
   * - override on the calibrated band, cleared in lock
     - lock holds
     - lock holds
     - lock holds
   * - 2 us reference dropout in the first band count
     - one sequence, lock 3276 cycles after release
     - one sequence, 3673 cycles
     - second sequence, 6890 cycles
   * - weak injection
     - 319 kHz
     - 298 kHz
     - 327 kHz
   * - strong injection
     - 183 kHz
     - 132 kHz
     - 186 kHz, second trim
   * - trim, largest miss against its step, corner's vernier
     - 5.7 of 10.9 ps
     - 21.2 of 30.2 ps
     - 5.0 of 9.2 ps
   * - trim, the same with a quarter of the vernier step
     - 5.2 of 10.9 ps
     - 7.6 of 14.8 ps
     - 7.4 of 14.3 ps
   * - phase step
     - a slip, lock falls, lock again 349 cycles after the step
     - lock holds
     - lock holds
   * - slip after a 50 mV drop in x16
     - lock falls 11 cycles after the drop
     - 12 cycles
     - 18 cycles
   * - lock_thr 0 in x8 lock, then into x16 at 50 MHz, write first
     - 4.10 us
     - 4.36 us
     - 4.74 us
   * - lock_thr 31, the same
     - 4.92 us
     - 4.10 us
     - 4.10 us
   * - first-lock time-out
     - injection off after 4097 cycles
     - injection off after 4097 cycles
     - injection off after 4097 cycles
   * - 120 MHz in x8
     - locks at 960 MHz
     - locks at 960 MHz
     - locks at 960 MHz

Every other case passes at every corner. Three cases fail and stay in as listed misses. The 120 MHz target of
960 MHz lies inside the bands at every corner (the top band reaches 1213, 982 and 1512 MHz), so the sequence finds
it and locks there. The logic has no time reference of its own to reject an output above 800 MHz. The 20 and
200 MHz cases lie outside every band and end in cal_fail. After a step of half a period at slow and fast, the
pulses bring phase 0 back into the lock window the short way within 8 to 13 cycles, before the outside count
reaches 16, so lock holds and the phase step stays a listed miss there. That is the right outcome, since the clock
never slipped. At typical the same step is pulled back the long way, a slip of a whole cycle, and lock falls. A
50 mV supply drop in x16 drifts phase 0 by more a reference period than one pulse takes back, so phase 0 slips ring
cycles and lock falls at every corner, but the case stays a listed miss for its recovery. The frequency step takes
the loss-of-lock path at every corner. At the fast corner two cases at 400 MHz needed the select step and second
trim, which adds 222 cycles to their cold start. The slow corner's largest miss on its own plant is a tie of two residues (-1 and +1 vernier steps), which keeps
the lower code, while the finer vernier takes the code 9.0 ps on the other side.

Every relock with the output unchanged locks within 10 us, the slowest in 8.20 us (400 MHz into x16, mode written
first). Into x16 lock comes on the lock count, about 145 cycles after the relock count matches, and into x8 at the
end of the whole window, about 260 cycles after it. A reference that changes during a count, as in the cases with
the mode written first, adds 14 cycles. Through the drift search the relock took 727 to 800 cycles, and it kept
its trimmed width. In the alias cases the target lay beyond
the held band's fine range except at 16.99 times at typical and slow, where it lay inside it. Every alias case ended
in the full sequence, which locked on another band, and lock never rose off 16 times the reference. With the mode
written early, the relock waited the 50 us without leaving for the full sequence and locked within 10 us of the
reference change. In the dropout case the stopped reference sent the first band search astray only at fast, where
the second sequence locked.

``model/jolic/logic_run.py`` runs the testbench on any plant file. Its ``cold_start_and_relock`` returns the cold
start in x8 at 100 MHz and the worst of the eight relocks at 400 and 800 MHz (``relock_us``), with the worst at each
end of the range beside it (``relock_800_us``, ``relock_400_us``), in microseconds, for the model bench to print
with the plant it has measured at its corner. Setting ``JOLIC_TRACE`` to a file name writes one line a reference cycle.

``tests/faults/residue_sign.patch`` is a deliberate bug for the logic fault: it inverts the residue's sign into the
tracking filter. On a copy of commit baa23b5 with the patch applied, 30 of the 57 case runs fail and
``benches/logic.py`` counts 25 failures beyond the listed misses. On the clean tree only the 6 listed misses fail.

``tests/test_filter_model.py`` runs ``loop_filter`` in Icarus through ``tests/logic/loop_filter_bench.sv`` on a
fixed-seed sequence of about 4400 cycles. The sequence holds a load and then runs with a short hold inside, for
each of seven gain pairs, and it reaches both rails and both ends of the residue port. Five loads are then held
still, and each must dither between the two half steps around it, 31.25 between 31.0 and 31.5 and 31.75 between
31.5 and 32.0, for example. Every fine code, half step included, must match the model's ``LoopFilter``. The same
file checks that the model's TDC clamps and wraps as described under TDC conventions and that the settled model
dithers between two adjacent half steps.
