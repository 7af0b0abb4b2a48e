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
     - Two-part TDC: eight latches sample all eight taps for the sign and the sector, and a 32-stage vernier
       with its stop delayed by half its span puts lock at mid-code. The latches take their word at the end of a
       write pulse, so since commit da3bf83 each tap reaches them through a copy of that pulse's path; before,
       the word read 2 to 4 eighths of a period late and put phase 0 outside the residue's window in lock
       (design failures, tdc).
     - The TDC transfer of the model and loop benches: sixteen single reference edges over a whole ring period
       at typical (nine around the zero elsewhere) on the whole analog deck, from the settled state, at every
       corner. The bench fits the LSB and the zero and prints ``tdc_monotonic``, ``tdc_signed`` and
       ``tdc_windowed``, and ``loop.locked`` needs the sampled word in the window at every locked edge.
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
     - The pulse bench measures each width's lock point and times every code's start delay, which gives the trim
       curve over all sixteen codes at every corner. The calibration picks the select and code nearest the TDC's
       zero, and a pulse train at that code measures the lock point itself.
   * - DR4
     - The counting search left the ring outside the lock range, and loss of lock restarted the same search.
     - blocker
     - Count only the band and the top three fine bits, then search the fine code on the drift of the sampled
       phase. Loss of lock is masked until the first lock, with a 4096-cycle time-out.
     - ``model.cold_start_us`` at every corner (the logic in cocotb around the corner's measured plant), and the
       logic bench's cold starts in x8 and x16 at both ends of the reference ranges, with seeded start phases.
   * - DR5
     - The band search could keep a band whose fine range misses the target.
     - blocker
     - Try the neighbouring band and keep the one whose fine range holds the target nearest its middle.
     - The logic bench's targets across band boundaries at three corners, and the calibration of the model and
       loop benches on the measured tuning.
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
     - The loop run starts from the fractional code and prints the spur. ``model.jitter_ps`` gives the
       dither's share in both modes.
   * - DR8
     - Fixed gains spread the loop bandwidth at least five times over corners.
     - blocker
     - Scale the gains by the measured fine gain, and let the trim wait only on the injection transient.
     - ``model.tracking_bw_khz``, the worst of all four pulse widths in x8 and x16, at every corner, and the
       logic bench's bandwidth checks in every locked case.
   * - DR9
     - Relock keyed to the mode write failed when the reference changed before or after it.
     - major
     - Hold the codes on the write, repeat a short count until it matches the new N, then check drift. The count
       has been a quarter window since DR54.
     - ``model.relock_us`` at every corner, the worst of both orders and both directions at 400 and 800 MHz,
       and the logic bench's eight relock cases.
   * - DR10
     - The phase-spacing budget did not close with 2.7 ps sigma.
     - major
     - Sigma of a spacing under 1.9 ps, split between ring stages and buffers.
     - Not built yet: the phases bench.
   * - DR11
     - The loop on transistors would take about 1.5 h a corner.
     - major
     - Start from the codes, fraction and trim that the model's calibration found at that corner, and simulate
       only a settled stretch and the phase step.
     - The loop bench uses the two runs that the specification allows: the settling run in the model with the
       logic's bit-true filter and lock rule from a 100 ps error, and ten injected reference cycles on
       transistors with the RTL in the loop, started in lock from the ring's settled state at the presets, with
       a 100 ps reference step after four. It prints ``cpu_s`` and ``peak_memory_mb`` at every corner.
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
     - ``rtl/sequencer.sv``, with the logic bench's cold starts in x16 at 25 and 50 MHz at three corners.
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
     - ``rtl/lock_detect.sv``, with directed cases in ``tests/test_logic.py``. In the preset start lock waits
       for the first count window to match.
   * - DR16
     - The model fed the error after the pulse to its TDC, so the tracking bandwidth read low by (1 - beta).
     - major
     - The model uses the error before the pulse, e[k+1] = (1 - beta) e[k] + D(c[k]) + n[k].
     - ``model/jolic/model.py``. The pulse train of the model and loop benches steps the fine code by two codes
       and compares the settled move with drift over beta (``injection_gain_ps`` against
       ``injection_gain_pulse_ps``). Their ratio (``train_beta_ratio``) scales the model's phase response, since
       the loop runs on trains.
   * - DR17
     - Averaging the phase spacing over whole reference periods hides the error of the cycle after each pulse.
     - major
     - Average each pair separately at each of the N cycle positions after the reference edge and report the
       worst.
     - ``model/jolic/measure.py`` with a test case of a 20 ps error once a period. The phases bench that uses it
       is not built yet.

The review of the first loop's netlists and waveforms added DR18 to DR22, and a reading of the revised plan added
DR23 to DR27.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR18
     - The injection device took the whole tail, so the phase response was flat over about half a period and the
       ring settled at either edge of that zone with the sign of the detuning.
     - blocker
     - Each injection device draws from its own current source, six bias units on ``vinj``, so a pulse adds a
       bounded charge. The response crosses zero once a period.
     - The pulse bench's phase response (24 single pulses over a period, ``doc/prc.png``) and each width's zero
       and beta at every corner; ``loop.static_phase_error_ps``.
   * - DR19
     - The free-running period kept moving after the bias had settled, by about a fine step after 60 ns.
     - major
     - The off coarse units' bottom plates get a weak pull-down each, so their level no longer depends on
       history, and the benches start from a saved settled state.
     - ``osc.period_drift_steps`` (period at the benches' settle time, 80 ns, against 300 ns) at every corner.
   * - DR20
     - The phase buffer's delay moved when injection started.
     - major
     - Lock points and errors are read in the settled stretch, port to port. The 70 kohm detector stays.
     - ``buffer_delay_train_ps`` against ``buffer_delay_free_ps`` in the model and loop benches.
   * - DR21
     - Every node was kept, 2 GB or more a whole-chip run.
     - major
     - Every deck saves only the vectors its bench reads.
     - ``peak_memory_mb`` of the model and loop benches.
   * - DR22
     - A published figure came from an uncommitted tree.
     - minor
     - Every figure names its run of a committed tree.
     - README and datasheet.
   * - DR23
     - With a bounded charge, beta follows the width, 0.11 to 0.84 over the widths.
     - blocker
     - A current DAC in the bias block sets the injection current from the width code, 12, 8, 6 and 4 units for
       the four widths, and the shortest pulse is near 200 ps.
     - The pulse bench's rows ``injection_beta_low`` and ``injection_beta_high`` (``pulse.beta_min`` and
       ``pulse.beta_max`` over the four width steps) at every corner.
   * - DR24
     - The tracking gains were scaled by the fine gain with injection off, so a low-beta code raised the
       bandwidth about four times.
     - major
     - After the trim the sequencer steps the fine code and scales the gains by the settled change of the
       residue. The calibration in the model and loop benches does the same from the pulse train's two-code fine
       step, which scales the model's beta and so the gains it picks.
     - ``model.tracking_bw_khz`` at every width and in both modes (341, 303 and 219 kHz at tt, slow and fast in
       the CI run of commit 99d0436); the logic bench's bandwidth checks.
   * - DR25
     - Half the width span falls short of T/8 at the fast corner, at 800 MHz and far more at 400 MHz.
     - major
     - The width code's two upper bits add start delays of about 110 ps, so the lock point moves over the sixteen
       codes by far more than the width alone.
     - The pulse bench's row ``trim_reach`` (``pulse.trim_reach_ps`` against T/8) at 800 MHz at every corner,
       ``trim_monotonic`` in the model and loop benches, and ``make trim400`` at the fast corner. On commit
       c0dd5d0 (schematic) it reached 363 ps at 400 MHz against T/8 of 312 ps, monotonic, with beta 0.32 to 0.39.
   * - DR26
     - The jitter budget was worked for x8 only, and x16 reached about 11 ps.
     - major
     - A half-step fine load (``fine_half``), one fine unit on four of the eight nodes, and a sigma-delta
       modulator that dithers in half steps.
     - ``model.jitter_ps``, the worse of x8 and x16, at every corner (4.97, 7.25 and 4.33 ps in the CI run of
       commit 99d0436, x16 each time).
   * - DR27
     - The phase response on the whole deck would take up to 44 min a width, and single pulses miss the buffers'
       shift under a pulse train.
     - blocker
     - A smaller deck (jolic_ring with its lane loads) started from saved settled node voltages, runs changed
       with ``alter``, and the buffers' delay under a pulse train measured on its own.
     - The pulse bench's CPU time in ``cpu_s``; ``buffer_delay_train_ps``.

The review of the loop locked at every corner (commit 4acac59) read its netlists, benches, waveforms, noise model
and logic and reran the loop bench at typical and slow. It added DR28 to DR43. The rows below are those on the
circuits, the benches, the noise model and the logic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR28
     - The ring's own noise went through 1 - H, the error just after each pulse. That leaves out the free
       wander between pulses and the noise folded in by the once-a-period correction, and reads nothing at
       beta = 1.
     - major
     - ``|1 - H hold|^2 S(f)`` plus ``|H hold|^2`` times the ring's noise at every other multiple of f_ref, the
       hold complex with its half-period delay (datasheet, jitter).
     - ``model.jitter_ps``; a pytest against a seeded time-domain ring at beta 0.6 and 1; the thesis's
       injected-oscillator filters as pytests, with the ring's high-pass at beta 0.6 and 0.8 kept as expected
       failures; the corner across the lock range at tt from ``make corner`` (datasheet, corner across the
       lock range).
   * - DR29
     - All four tails mirror ``vbn``, so its noise reaches every stage together, but each node's noise was
       added in power.
     - major
     - ``vbn``'s part is the ring's frequency gain against ``vbn``, from two settled runs with ``vbn`` offset,
       squared, times ``vbn``'s own noise, and the rest of the ring's noise comes from runs with ``vbn`` held by
       1 F. The bias is eight copies in parallel, which takes ``vbn``'s share at 1 MHz from 93 % to 62 % at tt
       and the noise bench's x16 estimate from 8.90 to 6.08 ps (design failures, bias and noise model).
     - ``model.jitter_ps``, ``model.ring_vbn_share_1mhz_pct`` and ``model.k_vbn_mhz_per_v``.
   * - DR37
     - In x16 the reference line (25 to 50 MHz) lies inside the 10 kHz to 50 MHz band, and -30 dBc alone is
       8.9 ps rms.
     - major
     - The jitter row stays random jitter, and the line's rms is printed beside it.
     - ``loop.ref_line_ps``, and ``model.ref_line_bound_ps`` at the -30 dBc limit.
   * - DR31
     - Locked in x16 at 40 MHz at fast, a reference step to 42.6 MHz left the held ring at 15.01 times it. The
       relock's half-window count read 31 of 32, the drift step went straight to injection, and lock rose at
       640 MHz against 682. The try count was cleared on every loss, so lock rose on the wrong multiple 16 more
       times in 32,000 cycles.
     - blocker
     - Lock after a relock waits for a whole tracking window within one count of its target (about 1.6 %),
       counted beside the lock count. A window that misses and every loss of lock spend a try, so a ring that
       keeps finding a wrong multiple ends in the full sequence (control logic, relock).
     - The logic bench's ``alias_15_01`` and ``alias_16_99`` at every corner plant, which check the multiple at
       every cycle that lock is high.
   * - DR32
     - Clearing a band override set from reset jumped the band to 16, the calibrated band's reset value, because
       the band search was skipped. A neighbour band written in lock cost 64 relock tries, and the band search
       that followed ignored the override and left the calibrated band at 0.
     - major
     - The band search always runs, and the override is used from the fine searches on. A write that changes the
       band in use reruns the fine searches, the trim and the gain step on the new band, and clearing the
       override returns to the calibrated band the same way (control logic, band override).
     - The logic bench's ``override_clear`` and ``override_neighbour`` at every corner plant.
   * - DR35
     - A 2 us reference dropout in the first band count at fast inflated the count, the search ended one band
       off, the single band retry failed, and ``cal_fail`` stuck with no exit but a register write.
     - minor
     - One automatic retry of the whole sequence before ``cal_fail`` rises, which then holds until a calibrate
       or enable write or a reset (control logic, failed calibration).
     - The logic bench's ``dropout_first_count`` at every corner plant.
   * - DR38
     - With the mode written 50 us before the reference changed, the relock spent its 64 tries in about 41 us,
       fell back to the full sequence aimed at 1.6 GHz and ended in ``cal_fail``.
     - major
     - A relock count within one of the old mode's multiple spends no try.
     - The logic bench's ``late_reference`` (into x16) and ``late_reference_x8`` at every corner plant.
   * - DR39
     - A full count that had to match exactly missed by one under ordinary detuning, each miss costing 2.56 us
       at 50 MHz.
     - major
     - Every full-window check accepts one count either side and runs beside the lock count.
     - The ``relock`` and ``cold_start`` rows (model bench, at every corner); the logic bench's
       ``cold_x8_100mhz`` and its relock cases.
   * - DR43
     - A 50 mV drop of the analog supply in lock (the loop bench's deck at tt, reference step taken out) moved
       phase 0 later by 127 ps over five reference edges, still moving. The period rose from 1252 to 1259 ps,
       about 11 %/V of pushing, near 125 ps of static shift against a lock window of 156 ps.
     - major
     - The oscillator bench measures the pushing at every corner, and the plants carry it as a supply-to-drift
       gain (``supply_drift_s_per_v``). A regulated ring supply is left for later (datasheet, supply
       sensitivity).
     - ``osc`` bench's pushing figures at every corner; the logic bench's ``supply_drop`` (x8, holds at every
       corner) and ``supply_drop_x16`` (listed miss at every corner: the drift of about 127 ps a period is more
       than one pulse of the plants' phase response takes back).
   * - DR30, DR36
     - The trim curve had holes of 60 to 72 ps at codes 3-4, 7-8 and 11-12 (a width step moved the lock point
       14 to 17 ps and a start-delay step 108 ps), so a target in a hole was trimmed to within 36 ps at best.
       Sixteen even codes that reach T/8 at fast at 400 MHz have steps up to 36 ps at slow.
     - major
     - A fifth width bit. ``width[1:0]`` keeps the four widths and their injection currents, and ``width[4:2]`` is
       a binary start delay whose step grows with the corner as the width's step does, so the 32 codes rise
       evenly. The trim searches five bits and keeps the nearer of the two codes around the residue's zero.
     - The row ``trim_steps`` (``pulse.trim_step_ratio``, the largest step against the mean, at most 2) with
       ``trim_reach`` and ``pulse.trim_monotonic`` at every corner; ``make trim400`` at fast (460 ps against
       312 ps on commit 0aa76b7, monotonic); the logic bench's ``trim_nearest`` case at every corner plant.
   * - DR33, DR40
     - The landing CI took 76 to 114 minutes of its 120, and the drawn core and the 20-sample phases bench were
       still to come. The model bench measured the loop's calibration again at every corner and the pulse bench
       most of it.
     - blocker
     - Each quantity on the smallest deck that holds its path: the pulse timing on the reference buffer, pulse
       generator and the core's injection devices alone, the loop's TDC zero from five points inside the
       vernier's range, the ring settled 80 ns rather than 100 ns, the zero search started at a guess for each
       width, the TDC transfer and the model bench's whole-period response spread over two or three processes,
       and the transistor run continuing a lock made on the ring deck, about 25 ns shorter. The faults stay on
       the pulse and logic benches.
     - The CI time and the budget table in the datasheet, from the CI run of commit 3dfaca5 (49.6 minutes, above
       the 35 aimed at); one sample of a lean phases deck timed at typical (270 s of CPU). The budget for the
       drawn core and the phases bench does not fit in 50 minutes yet (datasheet, benches).
   * - DR34
     - At slow the TDC's zero lay 55.7 ps early, so tracking held phase 0 there and the static error was
       36.3 ps against 25.
     - major
     - The stop path carries scaled copies of refbuf's two stages, of ``xrefp`` and of the phase buffer's output
       stage, each into its own load scaled alike.
     - ``static_phase_error`` at every corner; ``make tdczero``, the TDC's zero at the three corners and the four
       crossings (-7.1 to +5.2 ps on commit 40ddb4d).
   * - DR41
     - The transistor run's locked edges before the step were still moving (40.8, -1.6, -5.9, -17.8 ps at tt;
       57.9, -8.3, -32.1, -40.4 ps at slow), and the static error and the spur were read there.
     - major
     - The ring deck locks first at the presets with the logic's dither, and the chip deck continues that lock.
       The logic's preset start injects from its first state, and ``inj_en`` changes on the falling edge of the
       reference, so injection never starts with a late pulse. The model runs the same pulses with the same
       fine codes.
     - ``loop.settle_ps`` with the static error, the spur and the model's error at every corner, read since DR56
       over two blocks of whole dither cycles (8.63, 5.59 and 7.30 ps at tt, slow and fast in the CI run of
       commit 12ce816, so the project's ``loop_settled`` row stands in ``signoff/pending``).
   * - DR42
     - The phase response bends at its zero (width step 1 at tt: about 0.63 on the late side and 0.3 on the early
       side), while the beta rows, the tracking bandwidth and the noise model each took one slope.
     - major
     - Both sides' slopes are measured, beta is their mean, and the bandwidth row takes the side that gives the
       higher bandwidth. The noise estimate takes the mean (datasheet, jitter).
     - The pulse bench's ``beta_wN_late`` and ``beta_wN_early`` at every corner, ``model.tracking_bw_khz``.
   * - DR44
     - Lock stayed high while phase 0 slipped ring cycles: in x16 at fast after a 50 mV supply drop phase 0 left
       the lock window by 595 ps with lock held, because loss needed 16 consecutive cycles outside and a
       slipping ring passes through the window.
     - blocker
     - The outside count leaks (up outside, down inside, loss at 16), and the sampled sectors are summed into
       phase 0's unwrapped phase since lock, so a move of six eighths of a cycle is a loss by itself. A leaky
       count alone peaked at 13 to 15 on the quick slip at fast.
     - The logic bench's ``slip_flag_x16`` at every corner: lock must fall, and never be high once phase 0 has
       slipped a whole cycle or spent 16 more cycles outside the window than inside (lock fell 11, 12 and 18
       cycles after the drop at tt, slow and fast; the previous detector fails the case at tt and fast).
       ``supply_drop_x16`` stays a listed miss for its recovery (DR52).
   * - DR45
     - With lock_thr written 0 in x8 lock and then a change to x16 at 50 MHz, the relock never locked at fast
       and locked only after a whole sequence at slow, since the settled residue dithers by one step.
     - major
     - lock_thr is used as one vernier step when it is 0, as the window register is clamped.
     - The logic bench's ``threshold_zero`` and ``threshold_top`` (lock_thr 0 and 31 in lock, then the relock
       into x16) at every corner. ``threshold_zero`` fails at slow and fast on the previous detector.
   * - DR46
     - A cold start in x16 at 49 MHz at slow set the gain register an octave high (0x0f against 0x11 at 50 MHz),
       so the tracking bandwidth was 810 kHz against the 500 kHz limit. The ring slipped inside the gain step's
       16-cycle sum, and the sum was used.
     - major
     - The gain step reads only cycles inside the lock window and off the vernier's ends, over its sum and the
       last 16 settling cycles before it, and takes a spoiled sum again (DR55).
     - ``tracking_bandwidth`` (model bench); the logic bench's cold starts near the ends of both modes
       (``cold_x8_51mhz``, ``cold_x8_99mhz``, ``cold_x16_26mhz``, ``cold_x16_49mhz``) at every corner, each judged
       on lock, on 4000 reference cycles and on a bandwidth of 100 to 500 kHz from the gain it chose
       (``cold_x16_49mhz`` at slow: 0x11, 257 kHz).
   * - DR55
     - In x16 one fine code is about 40 ps of drift a reference period against a lock range of 60 to 115 ps, so
       the gain step's jump of a whole code reached the vernier's end or slipped, every time.
     - major
     - No move of the code is larger than one step (half a code in x16, one in x8): a sum one step away from
       zero drift, one at the held code and one a step toward zero drift. The held code can itself sit off
       zero drift (50 ps a period in the DR46 case), where half a code further is outside the lock range, so a
       spoiled sum away from zero drift gives way to the other two with their difference doubled. The other
       sums are taken again up to three times in all, then the register gains stay and bit 5 of register 15
       is set.
     - As DR46, and the logic bench's ``gain_fallback`` (every gain-step sum spoiled by an empty vernier word
       once in eight cycles): the flag must be set, the gains the registers', and the loop must lock and track
       within 100 to 500 kHz at every corner.
   * - DR47
     - The transistor run started at the model's settled codes and held them, since tracking moves the code by
       a few thousandths a period. Its static error was then the model's level error at those codes (14.9 ps
       at fast in the CI run of commit 7acaa35, where the model settled at -0.8 ps), and the gap to the model
       was printed nowhere.
     - major
     - The ring deck's prelock is repeated on the fine fraction, in quarters of a half step. Each try reads the
       mean residue over a block of whole dither cycles with a phase probe and moves the fraction by the
       tuning's drift and the train's beta, until the residue is within half a vernier step of the TDC's zero
       (at most four tries). The prelock and the transistor run step at 5 ps, as the chip deck's co-simulated
       logic does, because at 10 ps the ring runs about 0.08 % slow (design failures, loop bench). The level
       gap to the model at the same codes is printed.
     - ``loop.prelock_residue_ps`` (-0.20, -3.20 and -4.10 ps at tt, slow and fast after two tries each),
       ``loop.static_phase_error_ps`` (6.0, 1.5 and 1.6 ps) and ``loop.level_gap_ps`` (-18.2, -12.7 and
       -19.8 ps), loop bench in the CI run of commit 12ce816, schematic.
   * - DR56
     - With the fine fraction dithered, two successive periods differ by design, so the last two periods
       agreeing within 2 ps could not be the test, and with a longer cycle it passed or failed by where the
       cycle was cut.
     - major
     - The fine code sits on quarters of a half step, so a dither cycle is at most four periods. The static
       error and the spur are read over two blocks of whole dither cycles (two or four periods each), and the
       stretch is settled when the blocks' means agree within 2 ps, the project's ``loop_settled`` row.
     - ``loop.settle_ps``: 8.63, 5.59 and 7.30 ps at tt, slow and fast (CI run of commit 12ce816), so the row is
       missed and stands in ``signoff/pending``. The logic's fine code leaves its four-period dither after the
       first tracking edges; four attempts are in the design failures (loop bench).
   * - DR48
     - The injection's current source left saturation at slow (0.33 V across it against 0.55 V of saturation
       voltage), so the width steps' designed currents 3 : 2 : 1.5 : 1 came out as 2.1 : 1.74 : 1.43 : 1. The
       phase buffer's tail sat 21 mV above its saturation voltage at slow.
     - major
     - The injection no longer has a current source of its own: the realignment steers six of the selected
       stage's sixteen tail units, whose drain sits at 0.6 to 0.9 V at tt, and the width code sets no current.
       The phase buffer's input pair is 6.5/0.15 in place of 4/0.3, which leaves its tail 111 mV above its
       saturation voltage at slow (design failures, phase buffer).
     - The pulse bench's ``steered_ua`` and ``steered_ratio`` at every corner, the steered tail's current inside
       the window and its ratio to the current outside it (1.007, 1.014 and 1.005 at tt, slow and fast, pulse
       bench in the CI run of commit 7acaa35, schematic); the buffer's tail from a scratch deck at the three corners.
   * - DR49
     - Tests that could not fail: ``pytest.approx`` keeps 1e-12 absolute, 1 ps on a time, so the time-domain
       ring test passed the old 1 - H transfer and a factor of 2, several checks passed their function scaled
       by 1.1 to 3, the thesis's high-pass test checked a transfer no figure uses, and nothing tested the vbn
       term.
     - major
     - Every test compares times in ps or with abs=0. The thesis test checks ``ring_output``, the transfer that
       the estimate takes, and a new test drives the estimate with a known K_vbn and S_vbn.
     - The project's pytest cases. Each noise test was run once against a scratch copy with the old
       \|1 - H\|\ :sup:`2` form, with a factor of 2 and without the aliases in the transfer it checks, and
       failed. The thesis test's ring part misses at beta 0.6 and 0.8, and with white ring noise at 0.4 to
       0.8, and those stay strict expected failures. The vbn test found white vbn noise folded in low,
       which stands in ``signoff/pending``.
   * - DR50
     - The vernier's step read 9.2, 12.0 and 15.8 ps at fast, tt and slow, outside its 10 to 15 ps budget and its
       comment's 11 to 14 ps.
     - minor
     - Not resized: one stage can't fit a fast-to-slow ratio of 1.72 inside 1.5, and a gate-loaded stage that
       nearly did moved the miss to two corner crossings. The budget's reasons hold at the measured steps, and
       the datasheet states them once (vernier step); the comment gives the measured steps.
     - ``loop.tdc_lsb_ps`` at every corner; the logic bench rerun on scratch plants with 15.8 and 9.2 ps steps.
   * - DR51
     - The model-agreement figure included the step's own edge, which agrees by construction.
     - minor
     - The figure starts at the first edge after the step.
     - ``loop.model_error_pct``: 0.84, 2.88 and 0.84 % at tt, slow and fast (CI run of commit 12ce816).
   * - DR52
     - In x16 a pulse holds only about 0.35 to 0.6 % of detuning, and the ring pushes 12 to 13 %/V, so a 50 mV
       supply drop slips cycles at every corner.
     - major, no limit
     - None yet: a regulated ring supply or a ring with less pushing. DR44 makes the loss visible meanwhile.
     - ``supply_drop_x16`` in the logic bench, a listed miss at every corner; ``slip_flag_x16`` judges the flag.
   * - DR54
     - The relock's counts were fixed in reference cycles, so at 400 MHz it took 11.58 to 12.92 us against the
       10 us row.
     - blocker
     - The relock tells the new ratio from a quarter window and starts the whole-window count there, beside the
       drift check, injection and the lock count. After a whole window has missed it counts half windows, so
       a ring near 15 or 17 times the reference reaches the full sequence as before.
     - ``model.relock_us``, the worst of eight relock cases (400 and 800 MHz, into x8 and into x16, the
       reference changed before and after the write) at every corner, with ``model.relock_400_us`` and
       ``model.relock_800_us`` beside it; the same cases in the logic bench (4.10 and 8.20 us at 800 and
       400 MHz on the committed plants).
   * - DR58
     - The pulse on one node spread the phases in its own cycle by +20.1 ps on one pair with no mismatch,
       because it held the node about 250 mV below its normal low level and the node's next rise came late.
     - blocker
     - The injection is a realignment: six of the selected stage's sixteen tail units are steered into a second
       pair on its loads, driven by a replica stage that switches on the realigning edge with the ring's levels
       and RC, for a window from the early edge to about 300 ps after the edge (datasheet, operation). The
       realigning edge ends the pulse, so the width code still trims the lock point. Attempts and their figures
       are in the design failures (realigning injection).
     - ``pulse.spacing_error_ps``, the project's ``spacing_nominal`` row (at most 3 ps) at every corner, and the
       beta, trim and loop rows. In the CI run of commit 7acaa35 the pulse bench read 2.37, 5.10 and 1.84 ps at tt,
       slow and fast, so the row is missed at slow and stands in ``signoff/pending``.
   * - DR60
     - Tracking holds the TDC's zero up to half a trim step from the response's zero, so every pulse corrects
       beta times that offset in its own cycle, and the dither swings it. The spacing was read as a mean over
       whole periods.
     - major
     - The spacing is read at the pins at the trimmed code, with the ring detuned so that it sits the trim's
       miss from the response's zero, as tracking holds it, each cycle position averaged over whole dither cycles
       after six settling periods. The trim now moves the lock point by about 18 ps a code at tt.
     - ``pulse.spacing_error_ps`` with ``pulse.trim_miss_ps`` and ``pulse.spacing_dither_periods`` at every corner.
   * - DR61
     - At ss, 1.71 V and -40 C the start-up tied fold to vbn, holding the bias at 0.29 uA a unit.
     - blocker
     - The kick sinks current from fold to ground.
     - ``bias_start`` at every corner, at -40, 27 and 125 C.
