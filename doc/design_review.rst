Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete cases
through it by hand and reported only faults they could show. A second reading of the plan added DR13 to DR17.
Each finding is listed with its failing case, its severity, the fix taken and the run or test that covers it
today. Where that run does not exist yet, the table says so, and the open part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The TDC measured to the next phase 0 edge, so lock sat at code 0 and a 5 ps lead read as a saturated
       1245 ps. The two quadrant bits came from complementary taps and carried one bit.
     - blocker
     - Two-part TDC: eight flip-flops sample all eight taps for the sign and the sector, and a 32-stage vernier
       with its stop delayed by half its span puts lock at mid-code.
     - The pulse run of the model and loop benches sweeps the reference edge over a whole ring period at the
       corner and fits the vernier's LSB and zero. Monotonicity and sign are checked there. Typical only so far.
   * - DR2
     - A zero residue left phase 0 about 250 ps after the reference port.
     - blocker
     - Start path: reference buffer, then a tap replica. Stop path: the tap, then a reference-buffer replica.
     - ``loop.static_phase_error_ps`` is measured from the reference pin to the phase 0 pin.
   * - DR3
     - The width trim could not reach the lock point, which lay 300 to 400 ps away.
     - blocker
     - An injection device on every ring output, one driven through a 3-bit select in T/8 steps, and the width
       trims the rest.
     - The pulse run of the model and loop benches gives one pulse on every select and walks groups of three
       pulses into the lock point at widths 4, 8 and 12. The calibration picks the select and measured width
       nearest the TDC's zero. Typical only so far, and the width is not yet trimmed between the measured ones.
   * - DR4
     - The counting search left the ring outside the lock range, and loss of lock restarted the same search.
     - blocker
     - Count only the band and the top three fine bits, then search the fine code on the drift of the sampled
       phase. Loss of lock is masked until the first lock, with a 4096-cycle time-out.
     - Not built yet: the cold-start run of the model with the logic.
   * - DR5
     - The band search could keep a band whose fine range misses the target.
     - blocker
     - Try the neighbouring band and keep the one whose fine range holds the target nearest its middle.
     - The calibration of the model and loop benches does this on the measured tuning curves. The logic's own
       search is not built yet.
   * - DR6
     - The frequency plan could not close with a fine step capped at 0.15 %.
     - blocker
     - Fine range at least 1.5 times the largest coarse step, and a first-order sigma-delta modulator on the
       fine code.
     - ``osc.fmin_mhz``, ``osc.fmax_mhz`` and ``osc.overlap_pct`` at typical. The sigma-delta modulator is in
       ``rtl/loop_filter.sv`` and runs in the transistor loop.
   * - DR7
     - Fine-code dither, amplified by 1/beta, limit-cycled the integrator.
     - major
     - The sigma-delta modulator makes the step fractional. Its jitter line comes from the model.
     - The loop run starts from the fractional code and prints the spur. The jitter estimate is not built yet.
   * - DR8
     - Fixed gains spread the loop bandwidth at least five times over corners.
     - blocker
     - Scale the gains by the measured fine gain, and let the trim wait only on the injection transient.
     - The benches choose the gains from the fine gain measured at the corner and print
       ``model.tracking_bw_khz``. Typical only so far.
   * - DR9
     - Relock keyed to the mode write failed when the reference changed before or after it.
     - major
     - Hold the codes on the write, repeat a half-length count until it matches the new N, then check drift.
     - Not built yet: the relock run of the model with the logic.
   * - DR10
     - The phase-spacing budget did not close with 2.7 ps sigma.
     - major
     - Sigma of a spacing under 1.9 ps, split between ring stages and buffers.
     - Not built yet: the phases bench.
   * - DR11
     - The loop on transistors would take about 1.5 h a corner.
     - major
     - Start from the calibrated codes, fraction and trim, and simulate only the injection transient, a settled
       stretch and a phase step.
     - A ten-cycle transistor run took about 15 minutes of CPU at typical, so the whole settling run on
       transistors would take well over the 30 minutes. The loop bench uses the two runs the plan keeps ready:
       the settling run is the phase-domain model fitted at the corner, with the logic's tracking filter copied
       bit for bit (checked against the RTL by a test) and its lock rule, and ten reference cycles run on
       transistors with the RTL in the loop. The bench prints its CPU time as ``loop.cpu_s``.
   * - DR12
     - With no tracking, every mismatch sample of the phases bench stayed detuned.
     - major
     - Each sample runs at its own centred fine code.
     - Not built yet: the phases bench.
   * - DR13
     - In x16 at the slow corner the drift search, started at mid-code, can alias onto 15 times the reference,
       since the sampled phase shows only the fraction of a cycle.
     - blocker
     - The drift search starts in the middle of the counted fine segment, with a doubled count window in x16,
       and keeps its steps within 1/(2N). N is confirmed by a count before injection.
     - Not built yet: the sequencer's searches and the cocotb bench.
   * - DR14
     - A temperature change after calibration moves the injection path's delay, and tracking then cancels it by
       detuning, which pushes the ring halfway to the edge of its lock range.
     - major
     - Skip a pulse now and then while locked, steer the fine code by the change in residue, and let a slow
       width trim take the rest.
     - Not built yet.
   * - DR15
     - Lock and loss of lock never checked the frequency, so a reference halved under an unchanged mode kept
       lock asserted at the wrong output frequency.
     - major
     - The prescaler is counted in every reference window while tracking, and a count that misses N drops lock
       and raises loss of lock.
     - ``rtl/lock_detect.sv``, with a directed case in the logic's reset test.
   * - DR16
     - The model fed the error after the pulse to its TDC, so the tracking bandwidth read low by (1 - beta).
     - major
     - The model uses the error before the pulse, e[k+1] = (1 - beta) e[k] + D(c[k]) + n[k].
     - ``model/jolic/model.py``. The comparison on a fine-code step is not built yet.
   * - DR17
     - Averaging the phase spacing over whole reference periods hides the error of the cycle after each pulse.
     - major
     - Average each pair separately at each of the N cycle positions after the reference edge and report the
       worst.
     - ``model/jolic/measure.py`` with a test case of a 20 ps error once a period. The phases bench that uses it
       is not built yet.
