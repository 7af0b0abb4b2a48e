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
     - proportional-integral filter with 12 fraction bits and a first-order sigma-delta fine code, in three
       register stages
   * - ``lock_detect``
     - lock, loss of lock and the first-lock time-out
   * - ``frequency_counter``
     - prescaler count over a window of reference cycles, from a registered decode of the Gray count
   * - ``sequencer``
     - bias, searches, injection, select, trim, tracking, relock and failure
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
   * - ``coarse[4:0]``, ``fine[5:0]``, ``sel[2:0]``, ``width[3:0]``
     - out
     - band, dithered fine code, injection select and pulse width
   * - ``inj_en``, ``pre_en``, ``bias_en``
     - out
     - injection, prescaler and bias enables
   * - ``lock``, ``lol``
     - out
     - lock, and loss of lock (sticky until reset, enable low or a calibrate write)

Registers
---------

The pulse register fits in one byte, since the select has three bits and the width four. A gain register holds a
mantissa ``m`` in its high nibble and a shift ``s`` in its low one, for a gain of m/8 · 2\ :sup:`-s` fine codes a
vernier step. A mantissa of 8 makes it a plain shift.

.. list-table::
   :header-rows: 1
   :widths: 8 14 58 20

   * - address
     - name
     - contents
     - reset
   * - 0
     - ctrl
     - [0] mode (0 x8, 1 x16), [1] enable, [2] calibrate, [3] relock, [4] preset. Calibrate and relock read as
       zero. A write that changes the mode also starts a relock.
     - 0x02
   * - 1
     - band
     - [7] override, [4:0] band
     - 0x10
   * - 2
     - pulse
     - [7] override, [6:4] sel, [3:0] width
     - 0x48
   * - 3
     - lock_thr
     - [4:0] lock threshold in vernier steps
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
     - [5:0] integer part of the fine code (read only)
     - 
   * - 8
     - pulse in use
     - [6:4] sel, [3:0] width driven (read only)
     - 
   * - 9
     - fine preset
     - [5:0] integer fine code for the preset start
     - 32
   * - 10
     - fraction preset
     - [7:0] sigma-delta fraction of the preset, in 1/256 of a code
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

The reset values are parameters of ``jolic_ctrl``, so a testbench can start the logic from other values without a
register write.

Sequence
--------

After reset the sequencer waits 200 cycles for the bias, then searches the band by counting with the fine code at
32, tries the neighbouring band, and keeps the one whose count lies nearer the target. The top three fine bits
follow by counting, and then the fine code is searched on the drift of the sampled phase over 32 cycles. That
search starts with steps of four codes and halves the step at each change of sign, so an overshoot never aliases.
Its first step also measures the fine gain, and each octave of it away from the nominal 0.2 % a code moves both
gain shifts by one. A final count must then agree within one, because a drift search can settle on an alias at
another multiple. A rail in either fine search, or a failed final count, steps the band once and repeats. A second
failure raises cal_fail.

Injection then comes on, and after 48 cycles the select is moved by the sampled sector. The width is searched bit
by bit on the sign of the residue summed over 8 cycles. We take a wider pulse to move the lock point later, and
the pulse bench must confirm that sign. Tracking follows, and lock is declared after 64 consecutive cycles in
the lock window and within lock_thr.

A mode change, or a loss of lock by phase or count, turns injection off and holds the codes. A half-window count
then repeats until it matches the multiple in force, a drift check follows, and injection and tracking resume.
This covers a reference that changes before or after the mode write. After 64 failed counts the whole sequence
starts again, as it does at once on a fine code held at a rail for 256 cycles or on a first lock missing 4096
cycles after injection on.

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
   * - 9
     - track
     - loop filter running, lock detection
   * - 10, 11
     - relock, relock drift
     - codes held, half-window counts, drift check
   * - 12
     - preset
     - load the preset fine code and fraction
   * - 15
     - fail
     - cal_fail raised, injection off

TDC conventions
---------------

Tap k is phase k sampled at the reference edge, and phase k+1 lags phase k by T/8. The logic reports the sector
with the sign of a lag of phase 0. Sector 0 is a lag of 0 to T/8 and sector -1 a lead of 0 to T/8, and together
they form the lock window. Inside it the residue is the vernier code less 16. Outside it, or when the vernier
saturates or wraps, the residue is +16 or -16 with the sign of the sector. A positive residue means a slow ring,
so the fine code rises.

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
     - drift change of the first drift step
     - the fine gain is written one cycle after the decision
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
time-out) skips the searches. The filter is loaded with the fine preset and its fraction, and injection comes on with the band and
pulse registers, whose override bits should be set. The transistor loop bench builds the logic with these values
as reset values and a zero bias wait, so the codes are in place from reset and injection and tracking start on
the fifth reference edge after reset release.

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
   * - ``control_out[22:0]``
     - lol lock bias_en pre_en inj_en width3 width2 width1 width0 sel2 sel1 sel0 fine5 fine4 fine3 fine2
       fine1 fine0 coarse4 coarse3 coarse2 coarse1 coarse0

``model/jolic/cosim.py`` compiles the wrapper with the presets as ``-D`` defines (``compile_logic`` or ``build``
from a calibration's presets) and returns the bridge lines. Inputs and code outputs use the pin names of
``jolic_analog``, while rst_n, lock and lol become ``ctl_rst_n``, ``ctl_lock`` and ``ctl_lol``. The adc_bridge
has equal low and high thresholds at vdd/2, since a slow edge through the unknown state would count as two clock
edges.

Tests
-----

``benches/logic.py`` compiles ``tests/logic/reset_test.sv`` with the RTL in Icarus and prints ``x_outputs``. This
is the number of output bits, ``reg_rdata`` at every address included, that are X or Z at any ``ref_clk`` edge
from reset assertion through 400 cycles after release. The test covers the default build and a preset build. The
self-checking cocotb bench with the model is not written yet.

``tests/test_filter_model.py`` runs ``loop_filter`` in Icarus through ``tests/logic/loop_filter_bench.sv`` on a
fixed-seed sequence of about 4200 cycles. The sequence holds a load and then runs with a short hold inside, for
each of seven gain pairs, and it reaches both rails and both ends of the residue port. Every fine code must match
the model's ``LoopFilter``.
