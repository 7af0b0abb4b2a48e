Design failures
===============

Each failure met while building jolic, with its cause and the fix taken. Blocks first, then the benches and
tools.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - block
     - failure
     - cause
     - fix
   * - bias
     - At the fast corner the reference stuck at 3.5 uA with the start-up branch still on.
     - The start-up sense inverter tripped above the settled ``vbn``.
     - A stronger 2/0.15 sense nfet, a 0.42/8 pull-up and a weaker kick device. It now trips at 0.55 to 0.65 V.
   * - bias
     - Settling took 364 ns at the slow corner.
     - One 25 uA unit slewed about 2 pF of mirror gates.
     - The core runs at 50 uA with the resistor halved, and settles in 209 ns.
   * - bias
     - The first estimate of the ``vbn`` load was 0.3 pF.
     - 164 mirror units measure 2.0 pF.
     - Benches load ``vbn`` with real mirror units.
   * - bias
     - The jitter estimate at tt rose to 13.4 ps in x16 once ``vbn``'s noise was added over the ring's nodes in
       amplitude (noise bench, beta 0.5), over the 10 ps row. It was 5.8 ps before. With ``vbn``'s part taken
       from the ring's measured gain instead (see noise model below), the same bench gave 8.90 ps, inside the
       row by 11 %.
     - The beta multiplier's noise, mostly xm1's flicker, reached the ring's four tails at a mirror ratio of
       eight (16 units against xm1's 2) and carried 93 % of the free ring's noise at 1 MHz. Added node by node
       in power, as the model first did, it read 3.8 dB too low (-88.2 against -84.4 dBc/Hz for the free ring).
     - The core is eight copies in parallel: xm1 16 units, xm2 64, xm3 and xm4 16 each, eight 2.7 kohm
       resistors, and the enable and kick devices eight times. ``vbn`` is the same to 1 uV at tt, slow and fast
       (bias ``.op`` decks, schematic), and S_vbn at 1 MHz falls from 1.00e-14 to 1.27e-15 V^2/Hz at tt. The
       noise bench at tt (model, tree of 51c80c9) gives 6.08 ps in x16 and 3.23 ps in x8. The bias draws 0.70
       mA more at tt, and it settles within 1 % of ``vbn`` 56, 70 and 48 ns after enable at tt, slow and fast,
       against 131, 175 and 101 ns. The kick turns off after 21 to 24 ns at every corner. The oscillator bench
       at tt on the tree of 7aa6b0b gives the range of the last CI run, 266.2 to 1202.8 MHz.
   * - bias
     - The first eight-copy core held ``vbn`` at 0.64 V at tt with the kick half on, and the bias drew 57 uA.
     - xr1 was written with m=8, and the kit's res_high_po subcircuit ignores m, so the core ran eight times
       the devices on one 2.7 kohm resistor.
     - Eight resistor instances, xr1 to xr1h.
   * - bias
     - At ss, 1.71 V and -40 C the bias never started. From every supply ramp (20 ns to 100 us) and every
       enable, ``vbn`` settled at 0.624 V with 0.29 uA in each mirror unit, so the ring, the calibration and the
       lock never ran. At -40 C the bench's other starts worked from 1.72 V, while its 100 us ramp still failed
       at 1.73 V and worked at 1.8 V.
     - The kick device joined ``fold`` to ``vbn``. With the two mirror gates tied, the core is a pfet diode on an
       nfet diode, whose current at ss and -40 C left ``vbn`` below the sense's 0.69 V trip point, so the kick
       stayed on and held the core where it was meant to leave it. Every bench began from a DC operating point
       with ``bias_en`` high, which lands in the running state, and the enable runs above were at tt, slow and
       fast only.
     - The kick sinks current from ``fold`` to ground and xm4 mirrors it into ``vbn``, so no state holds the
       kick on. The bias start-up bench (``bias_start`` row) read 0.29 uA at slow and -40 C before the change and
       15.9 uA after, and the same current as before at every other corner and temperature (``signoff sim`` on
       commits a6cb411 and ed09313, schematic). ``vbn`` now settles within 1 % 19 to 51 ns after enable at the three corners and four
       crossings, against 46 to 69 ns before where it started. A kick from ``vdd`` into ``vbn`` also started, but
       settled in 79 to 117 ns. In ``jolic_ring`` at ``ss_cold``, from a 200 ns supply ramp at band 4 and
       fine code 32, the ring now swings 0.60 V between p0 and p4 and the supply draws 4.95 mA (scratch deck,
       ``signoff sim`` on the tree of commit ed09313).
   * - pulsegen
     - The first width line gave 560 ps at code 0.
     - Switched-off capacitors still loaded the node through their junctions.
     - A series switch to a pfet gate capacitor for each unit.
   * - pulsegen
     - The shortest full-swing pulse stayed near 60 ps.
     - Slow pfet edges on the shared nets and a three-device stack.
     - A separate pull-down on each line ends the pulse. Code 0 now gives 45 ps at 94 % of the supply at typical.
   * - pulsegen
     - A deselected line glitched to 0.25 V at its first edge.
     - Charge sharing with a floating stack node.
     - A small precharge pfet, which leaves 65 mV.
   * - pulsegen
     - The trim curve had holes. At typical (loop bench on commit 4acac59) the lock point read -206, -192, -175,
       -158, -98, -84, -67, -50, 22 ps and on for codes 0 to 8, so codes 3-4, 7-8 and 11-12 jumped 60 to 72 ps,
       and a target in a hole was trimmed to within 36 ps at best.
     - A start-delay step of 108 ps over a width span that moves the lock point by only 48 ps. Sixteen even codes
       can't both abut and reach T/8 at fast at 400 MHz, which needs steps near 21 ps there and about 36 ps at
       slow.
     - A fifth width bit: ``width[4:2]`` is a binary start delay, so 32 codes rise evenly. See the next row.
   * - pulsegen
     - The first five-bit start delay, three, six and twelve units on the old start ramp, ran backwards at slow
       (code 3 to 4 by -6.0 ps) and reached a step ratio of 2.08 at fast (pulse bench, schematic).
     - The width's lock-point step at 800 MHz grows 1.9 times from fast to slow (12.0, 16.0 and 22.8 ps at fast,
       tt and slow), while the start ramp's delay moved only 1.12 times. At slow a 62.4 ps delay step fell
       below the three-step width span of 68.4 ps. The narrow unit switches also let the units lag a fast ramp,
       so the first binary step was 15 to 20 % short.
     - Two, four and eight units behind switches four times wider, and a start pull-up of 5.8/0.5 whose delay
       grows 1.36 times from fast to slow, so a delay step is worth 3.5 to 3.8 width steps at slow, 4.6 to 4.8
       at tt and 5.0 to 5.1 at fast. ``signoff sim`` of the pulse bench on commit 0aa76b7 read
       ``trim_step_ratio`` 1.53, 1.19 and 1.70 at tt, slow and fast, monotonic, with a reach of 569, 650 and
       464 ps, and ``make trim400`` at fast 460 ps against 312, monotonic, step ratio 2.00. At 400 MHz the
       width steps are uneven (8.5, 19.1 and 4.4 ps at fast), and width step 0's beta is 0.294 at slow, which no
       row judges, since the beta rows are at 800 MHz.
   * - refbuf
     - The first buffer (2/1 then 6/3) gave 148 ps of delay and a 96 ps edge.
     - Too small for its load.
     - 8/4 then 20/8, 97 ps at typical.
   * - ring_core
     - Injection devices of 1 to 2 um gave beta of only 0.05 to 0.25.
     - The device shared the tail current with the pair device that was already on.
     - 10 um in two fingers, which takes most of the tail.
   * - ring_core
     - The bands missed the range at the corners, and overlap fell to 26 % at the slow corner.
     - The MIM and resistor spread is larger in the low bands, and the MOS fine loads shrink against the MIM at 125 C.
     - Bands re-spanned to 267 to 1214 MHz at typical, and a fine unit of 0.5 um.
   * - phase_buffer
     - A PMOS-mirror amplifier gave a delay sigma of 10.3 ps.
     - Short mirror devices mismatch their currents by 5 to 9 %, and the output slews on that current.
     - An AC-coupled detector biased from its own output, with no mirror in the phase path (1.11 ps).
   * - phase_buffer
     - Phases 4 to 7 lagged 0 to 3 by 13 to 24 ps on the real oscillator after a start.
     - The 120 kohm detector bias recovers slowly from the start-up kick.
     - 70 kohm settles within 40 ns in the buffer's own bench. Not yet committed, because it has not been through the loop.
   * - phase_buffer
     - At slow the tail sat only 19 mV above its saturation voltage at the input edges (0.367 against 0.348 V),
       so its current followed the ring's common mode, 4.7 % for 0.1 V.
     - The ring swings between 1.07 and 1.62 V at slow, and the 4/0.3 pair needed 1.24 V of gate-source voltage
       at the whole tail current at ss, 125 C.
     - A 6.5/0.15 pair, which keeps the tail 111 mV above saturation at slow and the input charge within 1 % at
       every corner (one buffer into its lane samplers, ring-level sources, schematic). The ring with eight such
       buffers runs 0.3 to 0.5 % slower at its codes near 800 MHz. Three other tries failed.
       An 8/0.15 pair of the old area gave 125 mV but 20 % more input charge and slowed the ring by 3.3 % at
       slow. A low-threshold 6/0.35 pair drew 65 % more input charge. A tail of sixteen stacks of two bias units
       ran at 183 uA with no more room, because any tail on ``vbn`` runs at the bias unit's overdrive. The short
       pair costs its area in matching, and the buffer's own delay sigma from the kit's mismatch at tt rose from
       1.00 to 1.13 ps (20 seeds, the shared ``vbn`` term taken out).
   * - tdc
     - The phase flip-flops left an output at mid-rail for a whole period.
     - A TSPC stage froze a partial evaluation when a tap toggled back during the clock-high phase.
     - Pulsed set-reset latches driven by tap k and its complement.
   * - tdc
     - The start path was 34 ps slower than the stop path.
     - The polarity inverter in the start path.
     - Extra load on the stop replica, matching within 2 ps over corners.
   * - control logic
     - The drift search settled on a x21 alias when the target lay outside every band, then looped.
     - No count check before injection.
     - A verify count after the drift search, which ends in ``cal_fail``.
   * - control logic
     - The tracking loop went unstable at beta 0.3 in x16.
     - The proportional gain was too large.
     - Default gains of 2^-7 and 2^-8, scaled by the measured fine gain.
   * - control logic
     - Lock was never declared.
     - The sigma-delta dither moved the residue over -3 to +2, wider than a threshold of 2.
     - The default lock threshold is 4.
   * - control logic
     - A reference change before the mode write forced a full cold start.
     - The count check raised a loss of lock.
     - Phase and count losses hold the codes and run the relock counts. Only a rail or the time-out recalibrates.
   * - control logic
     - The flow misses setup by 7.5 ns at the slow corner.
     - The tracking filter, the band decision and the count decode each run in one reference cycle.
     - Register stages are being added. Until they are, the slack rows stay open.
   * - coarse_bank
     - The free-running period moved by half a fine step between 100 and 300 ns with the bias settled.
     - The off units' bottom plates had no DC path, and the start left some below ground, from where they crept
       up through junction and switch conduction.
     - A weak pull-down on every unit's plate, biased from a shared 3.6 uA reference. The period now moves by
       under 0.02 of a fine step between 100 and 300 ns.
   * - coarse_bank
     - The first pull-down (0.42/1 with its gate at 0.55 V) made the period 9 % longer.
     - Its channel was inverted and added about 1.5 fF a unit.
     - A minimum-size device in weak inversion on the switch's drain.
   * - coarse_bank
     - The pull-down bias settled for 30 ns after the start and moved band 0 by 1.4 ps.
     - A 0.7 uA reference against about 0.2 pF of gates.
     - The reference runs at 3.6 uA.
   * - coarse_bank
     - A 0.42/20 reference pfet stopped the slow-corner run.
     - The kit's ss model rejects that size in its parameter check.
     - Length 15.
   * - tdc
     - With the replicas copied from the tap and refbuf, code 16 sat 73 ps after the point where phase 0 lines
       up with the reference.
     - The tap leaves the phase buffer one stage before the phase pin, so the stop path lacked the delay of the
       output stage into the lane samplers.
     - The stop replica's load is 12 fF, which puts the zero at -4.3 ps at typical.
   * - tdc
     - In lock the phase sampler's word put phase 0 outside the residue's window at every corner, so the residue
       sat at -16 on every edge and the tracking filter walked the fine code down. The loop bench's nine-edge
       transistor run at slow (``signoff sim`` of commit 5316b0c, schematic) showed it: the preset 29.43 held at
       29.0 and fell to 28.5, and a rerun of its deck that kept the taps read the word 11110000 (lag sector -4)
       at every locked edge. Its lock criterion (edge count, prescaler, sign of the correction) did not look at
       the residue, so the loop bench had reported lock at all three corners.
     - The word is the taps' state when the sampler's write pulse of about 250 ps ends, but the logic decodes it
       as taken at the reference. Chip decks from the operating point with ten reference edges at spread phases
       (band 4, 1 and 7 at tt, slow and fast) read the word 285 ps (fast) to about 550 ps (slow) late against the
       phase pins: lag sector -3 at tt, -4 at slow and -2 at fast where phase 0 met the reference.
     - Each tap reaches its latches through ``tdc_tapline``, a copy of the write pulse's path stage for stage.
       The same decks then read the word about 65 ps (tt), 100 ps (slow) and 20 ps (fast) late, so phase 0 at the
       reference decodes as sector -1 or 0, inside the window, at every corner (window from -55 to +255 ps of
       error at slow, -92 to +222 at tt, -122 to +166 at fast). A first line that also copied the vernier's stop
       replica read 120 to 200 ps early and was cut back. The loop bench's ``loop.locked`` now also needs the
       word in the window at every locked edge, and the TDC transfer prints ``tdc_windowed``, the same check at
       its points within T/16 of the zero.
   * - tdc
     - With the sampler's taps delay-matched, the loop at slow settled 36.3 ps from the reference, against 25
       (CI run of commit da3bf83; 11.9 ps at tt and 0.9 at fast). It had read 6.6 ps before only because
       tracking never acted.
     - Tracking holds phase 0 where the vernier reads mid-code, and that lies 55.7 ps early at slow, against 8 to
       13 ps early at tt and 4.8 ps late at fast (the same run's TDC transfers). The stop path's replica of refbuf
       and of the phase pin's output stage, a minimum inverter into 12 fF and a second into 3 fF, slows more at
       ss, 125 C and 1.71 V than the larger stages it copies.
     - The stop path now carries scaled copies of the four stages that the start path and the phase pin carry:
       refbuf's two stages at 1/6.4, a copy of ``xrefp`` and the phase buffer's output stage at 1/9, each into
       its own load scaled alike (see the next row for the attempts). ``make tdczero`` on commit 40ddb4d
       (schematic) put the zero at -0.9, -5.4 and -2.8 ps at tt, slow and fast and -7.1, +5.2, -3.0 and -2.8 ps
       at ss_cold, ff_hot_low, ss_passives_low and ff_passives_high, against -12.9, -55.7, +4.8, -44.0, +18.6,
       -19.0 and -14.5 ps before. The loop bench at slow then read 8.1 ps of static error.
   * - tdc
     - The first scaled replicas missed. All four stages at 1/9 put the zero within 1 ps of the 15 ps limit at
       ff_hot_low (+14.2 ps). A poly resistor ahead of the input copy, to give it the pin's slow edge, added 39 to
       63 ps that followed the resistor corner, and one ahead of the start replica as well did not cancel it.
       Feeding the input copy from the output stage's edge spread the zero over 26 ps, a skewed input copy moved
       ff_hot_low 1 to 3 ps the right way and the ss corners 7 to 13 ps the wrong way, and refbuf's copies at
       1/6.4 without a trim sat about 12 ps late (attempts on a small deck of refbuf, one phase buffer replayed
       from saved ring waveforms and the TDC, whose stage delays agreed with the chip deck within 0.5 ps).
     - At 1/9 the refbuf output copy was overloaded by the full-size ``xrefp`` copy, 3 to 9 ps slow and worst at
       ss. The input copy does not see the pin's 200 ps edge, so the real stage, which switches while the pin
       ramps, slows less at ss and more at ff, hot and low supply than its copy. The start path's arming stages
       and one-shot are about 7 ps (tt) to 12 ps (slow) slower than the stop path's.
     - Refbuf copies at 1/6.4, and a gate load like ``xrefp``'s on the copy of ``xrefp`` to centre the zero
       (a 3 fF plain capacitor there gave the same zeros, -0.9 to +5.2 ps, and a 0.64/1.28 gate was 2 to 4 ps
       too light). The replica takes 113 uW at tt, about 50 uW more than the old one. The vernier's LSB, 9.2 ps
       at fast and 15.9 ps at slow, was outside its 10 to 15 ps budget before and after, and ``tdc_signed``
       still fails at fast (TDC range at fast, below), so ``make tdczero`` ends in SIGNOFF FAIL on those rows.
   * - tdc
     - The vernier's step read 9.2, 12.0 and 15.8 ps at fast, tt and slow (loop bench, CI run of commit a47ff2e),
       outside its 10 to 15 ps budget at both ends, where the slow stage's comment had given 11 to 14 ps.
     - The step follows the slow stage's resistor more than linearly. At ss and 125 C it read 15.9 ps with high
       resistors and 10.9 ps with low ones (``make tdczero`` on commit 40ddb4d), and the specification's corners
       pair ss with high resistors and ff with low ones. On a scratch deck of the two chains, 16 stages each with
       their arbiters, the present stage read 9.7, 12.5 and 16.4 ps (about 4 % above the TDC's transfer), and the
       ratio from fast to slow stayed 1.63 to 1.72 for resistors of 2 to 8 um. One size can't fit a budget with a
       ratio of 1.5, and a resize leaves either fast at about 8.8 ps or slow at about 17.1 ps.
     - Not resized. A step set by a gate load follows the corner less. A slow stage loaded with one more minimum
       inverter, and a 1 um resistor ahead of each fast stage, read 10.3, 12.1 and 14.7 ps on the scratch deck,
       about 9.8 ps at fast in the transfer, but 18.1 ps at ss_cold and 9.2 ps at ff_passives_high, where the
       present stage reads 15.2 and 13.4 ps on the same deck. It would only move the miss from two corners to two
       crossings. A MIM load (1 by 1 um) on each slow stage spread 2.6 times from fast to slow. The step is judged
       against what the budget is for (datasheet, vernier step), and ``make tdczero`` still fails its
       ``tdc_lsb`` row at slow and fast.
   * - control logic
     - The loop bench's transistor run at typical found phase 0 57 ps late at its first locked edge (signoff sim
       on commit 4acac59), where the presets had placed it at the model's level.
     - The logic raised ``inj_en`` about 190 ps after the reference pin's edge that took it into tracking, while
       the reference was still high, so the pulse generator's clock gate opened half way through and fired a
       late pulse. Phase 0 moved 53 ps between that edge and the first locked one.
     - ``inj_en`` changes on the falling edge of ``ref_clk``, so injection starts and stops on whole pulses.
   * - control logic
     - With the five-bit trim, at fast at 400 to 500 MHz the select left the residue's zero beyond the trim's
       reach from its middle code (the logic bench's ``trim_nearest`` case).
     - The trim reaches about 200 ps each way from its middle, against T/8 of 312 ps at 400 MHz.
     - A trim that ends on code 0 or 31 with phase 0 still off that way steps the select once and trims again.
   * - control logic
     - The gain step after the trim measured zero gain.
     - Holding the filter's load also held the sigma-delta modulator, so the half-code fraction never dithered.
     - Load for four cycles, then hold.
   * - control logic
     - A half-code gain step left up to 60 % error in the measured gain.
     - The noiseless residue sums quantised to within 8 at each end.
     - Steps of two codes in x8 and one in x16, with 16 cycles at each end.
   * - control logic
     - Relock took 15.7 us at the slow corner and 14.2 us at the fast one.
     - The width trim ran with the fine code off zero drift, and beta drops where the start delay steps, so
       tracking held the ring about 1.5 codes detuned in x8, twice that in x16, which failed the relock drift
       check.
     - The relock drift check reloads the held code one step towards zero drift, up to three times. Relock is now
       5.9 us.
   * - control logic
     - On the plant measured at the slow corner, relock with the mode written first took 14.1 us (705 cycles at
       50 MHz).
     - The width trim stopped one code below the residue's zero, where the start delay steps, and tracking held
       the ring 2.8 codes off zero drift. In x16 that is a drift of 32 against the 24 that single-code steps
       took, so the relock ran the whole drift search (164 cycles) and the full-window count check (267 cycles).
     - The relock steps the drift out in proportion, in half codes from the code it measured, up to a drift of
       64 whose sign agrees with the count. On the slow and typical plants of the CI run of commit 933ccb5,
       ``model/jolic/logic_run.py`` then read 6.3 and 5.9 us.
   * - control logic
     - The model's TDC clamped every lead to code 0.
     - The transistors read full scale for an edge more than about 400 ps early, where the stop meets the next
       tap edge.
     - ``Plant.tdc_code`` wraps as the transistors do, and ``simulate`` forms the residue as the decode does.
   * - control logic
     - Lock rose on a wrong multiple after a reference step in x16 (design review, DR31). With the sequencer of
       commit cce2bfb the logic bench's alias cases raised lock at 15.01 times the reference at fast and at
       16.99 times at typical and slow, and lock kept coming back after each loss.
     - The relock took its half-window count, which passes one count either way (±3.1 %), as the check of the
       multiple, and the drift check can't tell a ring one multiple off. Every loss then cleared the relock's
       tries, so the fall-back to the searches never came.
     - Lock after a relock waits for the first whole tracking window within one count (±1.6 %). A window that
       misses and every loss of lock spend a try, and only a confirmed relock, a calibration or a mode or
       relock write clears them. The alias cases then ended in the full sequence 4830 to 5710 cycles after the
       step, with lock never off 16 times the reference.
   * - control logic
     - With the mode written 50 us before the reference changed, the relock left for the full sequence before the
       change (the logic bench's ``late_reference`` case, sequencer of commit cce2bfb, every corner), which
       then aimed at 1.6 GHz (design review, DR38).
     - Every count still at the old mode's multiple spent a try, and 64 counts take about 47 us at 100 MHz.
     - A count within one of the old multiple (half the target into x16, twice it into x8) spends no try. The
       relock then took 6.4 to 7.2 us from the reference change.
   * - control logic
     - A start with the band override set skipped the band search, so clearing the override in lock jumped the
       band to 16, the reset value. A neighbour band written in lock dropped lock into the relock's counts, and
       the design review found the band search after 64 of them driving the override's band and keeping band 0
       (DR32). Any override also turned the first rail into cal_fail. With the sequencer of commit cce2bfb the
       logic bench's ``override_clear`` and ``override_neighbour`` cases failed at every corner.
     - The override bypassed the band search and also drove the band during it. A band write moved the band under
       the held fine code, which the relock's count could never match.
     - The band search always runs and drives its own trials, so the calibrated band is always known. A write
       that changes the band in use reruns the fine searches, trim and gain step on the new band (1690 to 1820
       cycles in the logic bench's ``override_neighbour`` case), a write that leaves it alone changes nothing,
       and under the override a rail repeats the fine searches on the same band once.
   * - control logic
     - A reference stopped for 2 us in the first band count of a cold start at fast ended in cal_fail, which
       stayed until a register write (the logic bench's ``dropout_first_count`` case, sequencer of commit
       cce2bfb; design review, DR35).
     - The stopped reference left about 80 % more prescaler edges in the count, the band search ended on band 17
       instead of 9, and its single band retry failed too.
     - The logic starts the whole sequence once more by itself before it raises cal_fail. The case then locked
       6881 cycles after reset release.
   * - control logic
     - The plan's whole-window count had to match exactly, which misses by one under ordinary detuning and would
       stretch the relock to about 10.6 us and the cold start to about 42 us (design review, DR39).
     - The count of a ring locked at the target can read one either side, from the Gray code's sampling and the
       residual detuning.
     - The check before injection and the relock's tracking window both take one count either way. The relock
       took 5.96 to 7.20 us and the cold start in x8 at 100 MHz 32.3 to 36.6 us in the logic bench on commit
       0710fda.
   * - control logic
     - Lock stayed high while phase 0 slipped a ring cycle, in the logic bench's ``supply_drop_x16`` case at fast
       (about 595 ps off; design review, DR44).
     - Loss needed 16 consecutive cycles outside the lock window. The slip took phase 0 round the period in about
       12 reference cycles and back into the window, so the run was cleared before it reached 16. A leaky count,
       up outside and down inside, peaked at 13 to 15 there and still held lock.
     - The outside count leaks rather than clears, and the sampled sectors are summed into phase 0's unwrapped
       phase since lock, so a move of six eighths of a cycle either way is a loss by itself. Lock then fell 11,
       12 and 18 cycles after the drop at tt, slow and fast, and the new ``slip_flag_x16`` case fails on the
       previous lock detector at tt and fast.
   * - control logic
     - With lock_thr written 0 in x8 lock and then a change to x16 at 50 MHz, the relock never locked at slow
       and fast in the logic bench's ``threshold_zero`` case (design review, DR45).
     - The settled residue dithers between -1, 0 and +1, so 64 quiet cycles at a threshold of 0 never come.
     - A threshold of 0 is used as one vernier step, as the window register is clamped. The case then relocked
       in 6.46 us at every corner with the half-window relock, and in 4.10 to 4.74 us with the quarter-window
       relock.
   * - control logic
     - At 400 MHz the relock took 11.58 to 12.92 us at every corner, against the 10 us row, from x8 at 50 MHz to
       x16 at 25 MHz and back with the mode written first (the logic bench's ``relock_400`` cases on the
       sequencer of commit 6e2be99; design review, DR54).
     - The relock's counts, drift check and injection are fixed in reference cycles, and the half-window count,
       the drift check, injection and the whole tracking window ran one after another. The same 298 to 579
       cycles take twice as long at 400 MHz as at 800 MHz.
     - The relock tells the ratio from a quarter window and starts the whole window as soon as that count
       matches, so the window runs beside the drift check, injection and the lock count. A count that misses
       takes the next window at once. On commit e4ce451 the relock took 6.74 to 8.20 us at 400 MHz and 3.37 to
       4.10 us at 800 MHz.
   * - control logic
     - With the first quarter-window relock, the alias cases took 63 windows that missed and 11,069 cycles
       before the full sequence, against none to four windows and 4832 to 5708 cycles before.
     - A ring at 15.01 or 16.99 times the reference passes every quarter count, so each of the 64 tries ran the
       drift check, injection and a whole window, about 173 cycles.
     - After a whole window has missed, the relock counts over half a window until a window matches, the mode
       or the relock bit is written, or the full sequence starts. The alias cases then reached the full sequence
       after 4260 to 5396 cycles, with one to nine windows that missed.
   * - control logic
     - A relock that went through the drift search tracked with the width at its middle code instead of the
       trimmed one. The ``relock_drift_search_write_first`` case (x8 at 100 MHz to x16 at 49 MHz) read a
       tracking bandwidth of 564 to 627 kHz, over the 500 kHz limit, at every corner, on the sequencer of
       commit 6e2be99 too.
     - The count check before injection sets the width to its middle code for the trim, but a relock goes from
       injection straight to tracking, without the select and the trim.
     - The count check leaves the width alone in a relock. The case then read 345 to 378 kHz.
   * - control logic
     - Found by reading the sequencer, and reached by no case: after a relock through the drift search, a
       tracking window that missed went back to the relock counts with the frequency check still set, so the
       next tracking stretch could lock on its 64-cycle count before any whole window had matched.
     - The count check before injection sets the frequency check, and only the restart paths cleared it.
     - A window that misses clears the frequency check.
   * - control logic, flow
     - With the slip detector and the quarter-window relock merged, the flow bench's setup slack at slow was
       -0.084 ns (``python3 benches/flow.py`` on the merged tree, before commit b121d54), on the path from
       ``inj_en``'s falling-edge flop to its pin. The landed RTL had 0.238 ns, that path 0.299 ns.
     - The path has half a reference period less the pin's 2 ns, and the flop also drove the lock detector, so
       its smallest size drove 29 fF and took 1.08 ns to its output, after 1.49 ns of clock tree that had grown
       with the added flops.
     - The flop drives only the pin, and the lock detector takes the sequencer's enable, which holds the same
       value at every rising edge. On commit b121d54 the setup slack at slow was 0.162 ns (``inj_en`` again,
       0 route violations, hold 0.100 ns at fast).
   * - ring core and tracking
     - In x16 from 50 MHz, a 50 mV drop of the analog supply in lock lost lock at tt and slow in the logic
       bench's ``supply_drop_x16`` case, and at fast lock stayed high while phase 0 slipped ring cycles (about
       595 ps off). The same drop in x8 holds lock at every corner.
     - The ring's period rises 12.2 to 12.9 %/V as the supply falls (oscillator bench, schematic), so the drop
       drifts phase 0 by 122 to 129 ps a reference period in x16. One pulse of the plant's phase response takes
       back at most beta T / 2 pi, 70 to 119 ps over the widths, so injection alone cannot hold phase 0 until
       tracking has moved the fine code.
     - The lock flag now falls on the slip (the row above). The recovery has no fix yet, so the case stays in as a
       listed miss. A regulated ring supply would remove most of the drift.
   * - control logic
     - A cold start in x16 at 49 MHz at the slow corner set the gain in use to 0x0f, an octave high, and the
       tracking bandwidth to 810 kHz (the logic bench's ``cold_x16_49mhz`` case, sequencer of commit 6e2be99;
       design review, DR46). At 50 MHz on the same band it read 0x11.
     - The drift search left the held code 18 drifting 50 ps a reference period, against a lock range of 71 ps
       at beta 0.35. The gain step's low code, 17.5, drifts 77 ps, so the ring slipped a cycle within its
       16-cycle sum, the residue ran to +16 and then read -16, and the sum was used.
     - The gain step sums one step away from zero drift, at the held code and one step toward zero drift, one
       step at a time. A sum is spoiled by a cycle outside the window or at a vernier end, in it or in the last
       16 cycles of settling before it. A spoiled sum away from zero drift gives way to the held code and the
       step toward zero drift, with their difference doubled. The other two are taken again up to three times in all, and then the register gains stay and
       bit 5 of register 15 is set. The case then read 0x11 and 257 kHz, and every other cold start kept its
       gain.
   * - control logic
     - A first version of that fix took the gain from the held code and one step toward zero drift alone, with
       32 cycles summed at each. The cold start in x16 at 26 MHz at slow then read 0x00 and 106 kHz, where the
       two-sided step reads 0x10 and 163 kHz. With beta 0.01 (the ``first_lock_timeout`` case) at typical, the
       gain step fell back to the register gains, and lock rose in tracking.
     - Half the span carries twice the relative rounding of the noiseless residue sums: at 26 MHz the two codes
       read 0 and -4 where the ring differed by 3.2 vernier steps. With beta 0.01 the fine code dithered between
       30.5 and 31.5 near zero drift, and the tracking loop alone held phase 0 within the lock threshold for
       64 cycles.
     - The two-sided step stays, and the one-sided difference serves only when the step away from zero drift is
       spoiled. With that, the ``first_lock_timeout`` case passes at every corner, though its second attempt
       at typical also ends with the register gains. Whether tracking alone locks with such feeble pulses
       depends on how near zero drift the drift search ends.

Benches and tools
-----------------

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - where
     - failure
     - cause
     - fix
   * - benches
     - ngspice failed its last time step, with trap integration, whenever a code line had switched during the
       run.
     - Trap rings after a switch puts a capacitor on a node, and the ringing defeats the last step.
     - The model and loop benches integrate with Gear. The oscillator bench keeps trap, because it never
       switches a code during a run.
   * - CI
     - The oscillator bench was stopped after 20 minutes and its three rows had no figure.
     - Under the full CI load, with every bench at once, one corner took longer than its limit.
     - The oscillator and flow benches may run an hour each.
   * - benches
     - The band search reported a ring that was not oscillating.
     - The ring needs about 4 ns to start from its kick, and a slow band shows few edges in a short window.
     - A lead before the first setting, 10 ns windows, and two edges as the least to time a band.
   * - logic bench
     - ``Bench.reset(n)`` held ``rst_n`` low over only n - 1 reference edges, so ``reset(1)`` did nothing.
     - It counted the first edge down before it drove ``rst_n`` low.
     - ``reset`` drives ``rst_n`` low at once, so it is low over exactly n edges.
   * - logic in ngspice
     - One reference edge counted as two clock edges in the logic.
     - An ``adc_bridge`` with separate low and high thresholds passes through the unknown state, and 0 to x and
       x to 1 are both rising edges in Verilog.
     - Equal thresholds at half the supply.
   * - logic in ngspice
     - A 43-bit input vector came back garbled.
     - The Icarus co-simulation library holds each port in one 32-bit word.
     - Two input vectors.
   * - calibration
     - A Fourier fit of the pulse response found no stable point.
     - At the middle width one pulse removes most of the error, so the response is close to a sawtooth with a
       jump half a period from the lock point, and the pulses cluster near the lock point.
     - The lock point and beta of each width come from a group of three pulses one reference period apart,
       which walk into the lock point, with the drift between them taken out.
   * - calibration
     - The first calibration picked a width that no pulse had measured, and the transistor run settled about
       90 ps from where it aimed.
     - The lock point was assumed to follow the pulse's middle. Measured lock points at widths 4, 8 and 12 do not
       move smoothly with the width.
     - Only measured widths are candidates. The trim of the width between them is still to be designed.
   * - loop bench
     - The logic never ran in the transistor deck: its image "could not be opened".
     - ngspice lower-cases the ``sim_args`` string, and the run folder's path had a capital.
     - The deck names the image relative to its own folder, and ngspice runs there.
   * - loop bench
     - The ring drifted through the whole ten-cycle run.
     - The logic raises ``bias_en`` on its first cycle, and the bias needs about 160 ns to settle.
     - The run starts from preset voltages as well as codes: a bench source holds ``bias_en`` high from the
       start, and the logic's own ``bias_en`` drives a probe node.
   * - loop bench
     - The whole transistor loop would take well over an hour a corner.
     - The deck has about 1,900 devices and 10,000 equations. Its expansion alone takes over a minute, and a
       time point costs 40 to 90 ms.
     - The two runs that the plan keeps ready. See the loop bench in the datasheet.
   * - oscillator bench
     - Bands 0 to 7 failed the 2 % spread check once the plates had pull-downs.
     - The plates start at ground at the operating point, and pulling them up loads the ring for about 10 ns.
     - The bench starts the plates at 0.35 V.
   * - oscillator bench
     - The drift run's period moved by 0.03 of a step within one run.
     - Trap's step wandered with its error estimate at 50 steps a cycle.
     - 80 steps a cycle.
   * - noise model
     - The ISF's linearity check missed by 14 %.
     - Pairs of kicks six cycles apart slipped on the ISF's steep edge.
     - The run is replayed from the same start with larger kicks delayed by the measured shifts.
   * - noise model
     - Early kicks read up to eight times too large.
     - The period still crept over the first 30 ns.
     - Kicks start at 30 ns against a cubic grid through the neighbouring edges.
   * - noise model
     - Kicks fell on eight phases only and inflated the ISF by a third.
     - They were planned on a period from short search runs.
     - They are planned on a settled run, and a gap of over 0.12 of a cycle between kick phases fails the run.
   * - noise model
     - ``.noise`` with no AC input aborted while ngspice exited 0.
     - The plot left current after ``noise`` is the integrated one.
     - The holding sources carry ``ac 1``, and the deck selects the spectral plot before writing.
   * - noise model
     - The ring's own noise read nothing at beta = 1, and about half of a seeded time-domain ring at beta 0.6.
     - It went through 1 - H, the error just after each pulse, which leaves out the ring's free wander between
       pulses and the noise that the once-a-period correction folds in from the other multiples of f_ref.
     - The ring's noise goes through 1 - H hold, and the folded terms through H hold. The time-domain ring is a
       test within 10 %.
   * - noise model
     - Near DC the ring's high-pass misses the injected oscillator's form in Boulmirat's thesis (section
       2.3.4.2) by 14 % at beta 0.6 and 46 % at 0.8, against 5 % allowed up to f_ref/20.
     - The hold's half-period delay puts the sampled corner at beta f_ref / (pi (2 - beta)), below the thesis's
       K = -f_ref ln(1 - beta) / (2 pi).
     - None. The sampled form stands, and the tests at beta 0.6 and 0.8 stay in as expected failures.
   * - noise model
     - The ring's part through ``vbn``, summed over the eight nodes through the ISF, read 5 dB above the ring's
       frequency gain against ``vbn`` times ``vbn``'s own noise (-79.8 against -84.7 dBc/Hz at 1 MHz at tt with
       the single-copy bias, -88.7 against -93.6 with eight copies). It read 4.6 and 4.1 dB high at slow and
       fast.
     - The sum implies a gain of 1,465 MHz/V, where two settled ring runs with ``vbn`` offset by 2 mV either way
       at its loads give 826 MHz/V. The ISF's mean is about 1 % of its rms, so the sum is a small difference of
       large terms. A steady 5 uA into p0 either way moves the ring by 5.5 kHz/uA, a mean ISF of -0.007 ps/fC,
       where the kicks' fit gives +0.017 ps/fC (ring deck at tt, schematic). That error accounts for about a
       quarter of the excess. The rest lies in the ISF's shape or in the held-node split of the tail current,
       which was not pinned down. The ring's own flicker goes through a like weighted mean and may carry a like
       error.
     - ``vbn``'s part is K_vbn^2 S_vbn, with K_vbn from those two runs and S_vbn from ``.noise`` of the ring
       deck, which agrees with ``.noise`` of the bias alone with its gate loads to 0.02 %. The ISF sum is printed
       beside it as a check. The two runs took the noise bench at tt from 3.2 to 4.2 minutes.
   * - TDC transfer
     - At slow the last seven of the sixteen runs had no done strobe.
     - The strobe comes 2.3 ns after the reference edge at tt and 3.1 ns at slow, and a fixed 5.2 ns window cut
       off the later edges.
     - Each run ends 4.2 ns after its own edge.
   * - CI time
     - The first whole run of the redesigned benches would have taken about three hours, over the 120 minutes
       that CI may take.
     - The TDC transfer (sixteen runs of the whole analog deck, 40 minutes of a loaded machine) ran in both the
       model and the loop bench, and the circuit fault reran the model bench at three corners after the rest.
     - The loop bench measures the transfer at nine errors around its zero, the model bench keeps the whole
       period at typical only, and the circuit fault is aimed at the short pulse bench's beta.
   * - trim at 400 MHz
     - ``make trim400`` at fast stopped when one width's beta had fewer than two points near its zero, and the
       curve was not monotonic.
     - The zero search starts from a guess of the lock point's phase made at 800 MHz, and it could only widen
       once.
     - The zero search now steps until each width's zero is bracketed (see beta fit at fast). ``make trim400`` on
       commit c0dd5d0 then reached 363 ps against T/8 of 312 ps, monotonic, with beta 0.32 to 0.39.
   * - plant's lock points
     - With the realigning injection the model bench at tt stopped at its logic runs: the four relocks at
       400 MHz tracked for 4000 cycles without lock, and the trace showed the cold start at 50 MHz in x8 already
       slipping through whole periods after its trim.
     - The bench wrote each code's lock point wrapped into one 800 MHz period, and the new trim curve crosses
       that period's edge between codes 15 and 16. The plant takes the lock points as times from the reference at
       every ring period, so at 400 MHz the curve jumped by half a period there and the trim could not converge.
     - The plant file takes the trim curve unwrapped over the codes. On that bench's own plant, with its lock
       points unwrapped by hand, the relocks at 400 MHz took 8.2 and 6.74 us; the CI run of commit 7acaa35
       gave 8.2 us at every corner.
   * - noise path at a fast node
     - A scratch run of the jitter estimate at tt, before CI, stopped on the realigning pulse generator with an
       index past the end of a trace.
     - An inner node of the edge select's pull-up switches within one time step, so the last point beyond its 10 %
       level was the last point before its crossing, and the window read one point past its slice.
     - The window takes the point after it from the whole trace; a test covers a node that switches within one
       step.
   * - loop bench
     - The transistor run held the model's settled codes, so its static error was the model's level error there
       (14.9 ps at fast in the CI run of commit 7acaa35, where the model settled at -0.8 ps), and at fast the
       dither broke in the last locked edges.
     - Tracking moves the fine code by a few thousandths of a code a period, so ten periods can't find the
       transistors' own level.
     - The ring deck's prelock is repeated, each try moving the fine fraction by its mean residue over whole
       dither cycles as tracking would, until the residue is within half a vernier step of the TDC's zero. A
       phase probe in the deck carries the residue to the state's last point, since a state run keeps no trace.
   * - loop bench
     - Centred on the ring deck at fast (residue -3.4 ps), the transistor run settled 15 ps lower and its dither
       broke (scratch runs of the loop bench at fast on saved block measurements).
     - The chip deck's co-simulated logic holds ngspice near 5 ps steps, while the ring deck runs at its 10 ps
       limit, and at 10 ps the ring runs about 0.08 % slow. From the same locked state at fast, the ring deck
       sat at -6.3 ps with 10 ps steps and -24.3 ps with 5 ps steps, and the chip deck with the logic's outputs
       replayed by sources, without the logic, followed the step in the same way (-4.8 against -11.1 ps at its
       first locked edge, -10.3 with the logic).
     - The prelock and the transistor run both step at 5 ps. The calibration's decks still step at 10 ps, so
       the model's level gap to the transistors carries most of this (19.8 ps at fast in the scratch run).
   * - loop bench
     - With the residue centred (-1.6 ps of static error at fast), the transistor run's two blocks of four
       periods before the step still differed by 7.3 ps against the 2 ps that settles them. The logic's fine
       code left its four-period dither after the first tracking edges: 38.5, 38.5, 38.5, 38, 38, 38, 38.5,
       38.5, 38 for a centred 38.375, where the bit-true model of the filter gives three of every four at 38.5.
     - Not run down. The TDC reads code 0 (residue -16) at the logic's three start edges, which come 1.25 ns
       apart, and the filter registers a residue on every edge, so one of them can reach the integrator at the
       first tracking edge (the model's filter with one -16 there also leaves the four-period pattern, though
       not in the same way).
     - Four attempts at fast, each on the same block measurements: centring on the ring deck at 10 ps steps
       (7.35 ps); the prelock and transistor run at 5 ps (7.30 ps); the start edges moved onto phase 0's own
       edges (7.30 ps, the same codes); the last start pulse held high 2.5 ns (a scratch deck, the same codes,
       and its conversion still read 0). The row ``loop_settled`` stands in ``signoff/pending``, and
       ``loop.locked`` does not include it.
   * - scratch decks
     - Decks run by hand outside the sign-off tool ran the ring at 1234 ps a period, against 1250 ps in the
       benches at the same code.
     - The tool gives ngspice its own start-up file through ``SPICE_USERINIT_DIR``, and the hand runs had none.
     - Scratch runs set ``SPICE_USERINIT_DIR`` to the tool's folder of the same run.

Attempts at lock at typical
---------------------------

Each attempt ran the loop bench's two runs at typical on the schematic: the settling run in the model with the
logic's bit-true filter and lock rule, and ten reference cycles on transistors with the RTL in the loop.

.. list-table::
   :header-rows: 1
   :widths: 8 30 36 26

   * - attempt
     - presets
     - transistor run
     - outcome
   * - 1
     - select 0, width 4, from the lock point moved with the pulse's middle (run by hand on the pulse run's
       calibration)
     - started about 250 ps behind, corrected in the right direction, settled near 90 to 110 ps
     - count and correction shown, static error about 110 ps, spur -26.8 dBc
   * - 2
     - select 0, width 8, a measured width (run by hand on the pulse run's calibration)
     - started 241 ps behind, first pulse took it to 113 ps, then it stayed near 95 to 120 ps
     - count and correction shown, static error 110 ps, spur -27.0 dBc, power 12.6 mW
   * - 3
     - select 7, width 12, chosen by the bench in the CI run of commit fad801f
     - started at its own lock point, about 172 ps after the reference, and stayed there
     - no correction to show, so ``loop.locked`` was 0; spur -38.3 dBc, power 12.9 mW

In every attempt the transistor loop settled 80 to 160 ps away from the lock point that the calibration took from
the pulse run. At the time we suspected the phase buffer's detector bias. The design review of these runs found the
cause (DR18 in the review table): the injection device took the whole tail, so the phase response was flat over
about half a period, and the ring sat at one edge of that zone with the sign of the detuning. A straight line
through three pulses reported a lock point that was not there. The redesign below replaced it, and the 70 kohm
detector resistor went into the netlist with it.

Injection with one lock point
-----------------------------

These attempts redesigned the injection after the first loop's review. Each ran on the schematic at typical unless
it says otherwise, on the ring deck (ring core, coarse bank, bias, pulse generator, eight buffers into their lane
loads) started from saved settled node voltages.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - attempt
     - failure
     - cause
     - fix
   * - injection from the tail
     - The settled phase sat 160 to 450 ps from the reference, on either side, with the sign of the detuning.
     - The 10 um injection device took the whole tail, so it acted only where the ring disagreed with it and the
       phase response was flat over about half a period.
     - Each injection device draws from its own current source (six bias units on ``vinj``), so a pulse adds a
       bounded charge whatever the stage is doing.
   * - one current for every width
     - With 400 uA for every width, beta rose from 0.25 at 49 ps to 0.88 at 406 ps.
     - A bounded charge makes beta follow the charge, the current times the width.
     - A current DAC in the bias block sets the injection current from the width code, falling as the pulse
       widens (then 12, 9, 7 and 4 units of 12.5 uA, mirrored three to one).
   * - eight widths and one start step
     - The 108 ps pulse gave beta near 0.3 with a lopsided response, and the trim curve had a 50 ps gap where the
       start delay stepped.
     - A narrow pulse with a large current is inefficient, and the lock point moves by only a quarter of the
       width change, so 128 ps of start delay overshot the width's reach.
     - Four widths from 157 ps, each with its own current, and four start delays of about 110 ps.
   * - single pulses in one transient
     - Twenty-four pulses planned over a whole period all landed within a hundredth of a period of each other.
     - Each pulse moved the ring by about as much as the next pulse's planned advance, so the ring followed them.
     - Every pulse runs from the same saved state in its own run, and each run's phase is read against a run with
       no pulse.
   * - runs from a saved state
     - A run of 1.6 ns on the whole analog deck cost over a minute.
     - ``alterparam`` needs a ``reset``, and a reset parses the deck again, about 70 s for jolic_analog.
     - One ngspice process changes codes and the reference edge with ``alter`` between runs, which parses once.
   * - width DAC on the bias loop
     - Every single-pulse run with a width code other than the settled one drifted by 6 to 16 ps a period after
       the pulse, so no shift settled.
     - The DAC's pfets hung on ``fold``, the gate line of the constant-gm loop. A width change swung their drains
       and kicked ``fold``, and ``vbn`` took over 30 ns to recover, moving the ring by 15 ps a period. The width
       lines were also held by the saved state, so ``vinj`` only started towards its new level at time zero.
     - The DAC hangs on its own pfet diode (``pinj``), fed from ``vbn`` by two units, and the saved states leave
       the width lines and ``vinj`` to the operating point. A width step now moves the ring by less than 0.1 ps.
   * - shortest pulse too weak
     - At tt the shortest width gave beta 0.29, under the 0.3 that every width code must reach.
     - A narrow pulse at a large current moves the ring less for its charge than a wide one. Two more DAC units at
       width step 0 (14 in place of 12) moved its beta from 0.290 to 0.291 in the pulse bench at tt, so the
       shortest pulse was limited by its width, not its current.
     - The fixed ramp load went from four units to six, which widens every pulse by about 48 ps (shortest near
       200 ps). That alone gave beta 0.419, 0.621, 0.614 and 0.591 at tt, and would have put the middle widths
       over 0.7 at fast, so the DAC now gives 12, 8, 6 and 4 units, two of them through a series pair that only
       conducts at width step 0. With both changes, ``signoff sim`` of the pulse bench (commit d550d62, schematic)
       read 0.436, 0.468, 0.595 and 0.583 at slow, and 0.606, 0.591, 0.601 and 0.580 at fast.
   * - relock at slow
     - In the model bench at slow the relock with the mode written first took 14.1 us, over 10 us, and the bench
       stopped there, before its cold start and jitter figures.
     - The logic run raised when a case missed, so that no figure would stand for a failed case, and that also
       hid the figures behind it.
     - A case records its time only once lock is raised, so the logic run now returns the times of cases that
       locked late with their reasons, which the bench prints, and raises only when a time is missing. The relock
       itself is in the control logic's row above.
   * - beta fit at fast
     - The pulse bench, and the loop bench after its TDC transfer, stopped at fast because one width had fewer
       than two points within T/16 of its zero.
     - The zero search kept its bracket and one secant or widened point, and at fast one width's zero lay
       outside that reach, so the points fell wider than T/16 apart.
     - The search now adds one pulse a round for each width (at most eight rounds): a step of 0.1 period past
       the outermost point until the rising zero is bracketed, then the zero itself and points half a fit span
       to each side until three lie within T/16 with one on each side. The zero is read around the period, so a
       zero near the period's end is found. With the old widths, ``signoff sim`` of the pulse bench at fast
       (commit b4970dd, schematic) then read beta 0.414, 0.483, 0.647 and 0.531 and a trim reach of 368 ps.
   * - model's step response
     - The model's decay after the 100 ps reference step was 25.3 % (tt) and 20.8 % (slow) off the transistors'
       in the CI run of commit 933ccb5, against a limit of 20 %.
     - The model's phase response came from single pulses on the settled ring, but the loop runs on pulse trains,
       which pulled 24 % harder at tt and 20 % softer at slow than the single pulses predict. The train's
       fine-code step showed it (37.9 against 47.0 ps a code at tt, 69.6 against 55.7 at slow).
     - The model's phase response and beta are scaled by the train's injection-on gain against the single-pulse
       prediction (``train_beta_ratio``), which also sets the tracking gains, as the plan asks for. In the CI run
       of commit 99d0436 the ratio was 1.23 at tt and 0.84 at slow, and the model error fell to 4.8 % at tt but
       rose to 48.9 % at slow. See the next row.
   * - model's step response at slow
     - After the scaling the model's decay at slow was 48.9 % off the transistors' (CI run of 99d0436).
     - The model settles at the lock point that the pulse train gave (-26.8 ps), 20 ps from where the chip deck
       settled before the step (-6.1 ps). Both runs start from the same error, so the model was still falling
       towards its own lock point when the step came, and its decay is read against a level that keeps moving
       (-120.9, -109.0, -98.4, -75.3 and -69.4 ps after the step, against -99.7, -70.6, -46.4, -16.2 and -7.3 on
       transistors). Worked by hand and not run, a straight-line response of the same beta (0.38) started at its own
       lock point gives -100, -62, -39, -24 and -15 ps, within 9 ps of the transistors.
     - The model now runs the step from its own settled point (the settling run's error and fine code), and each
       decay is read against its own level before the step. Where each run settles is the static error's row.
       In the CI run of commit 7257eaf this gave 6.8 % at tt and 5.4 % at fast, but 40.2 % at slow. See the next
       row.
   * - model's step response at slow, second attempt
     - In the CI run of commit 7257eaf the model's decay at slow was still 40.2 % off the transistors'. After the
       step the transistors came back by 29, 24 and 30 ps in the first three periods (-106.0, -76.8, -52.6,
       -22.3 ps), the model by 12, 11 and 10 ps (-132.7, -120.6, -109.9, -100.4 ps). The model did not hold still
       before the step either: from the settling run's mean error it moved by 25 ps in three periods (17 ps at
       tt and 6 ps at fast, where the decays still agreed).
     - Read from the phase response of width step 0 at slow in the same run (``prc.csv``): below its zero it
       falls 75 ps over a tenth of a period (slope 0.6), above it rises only 32 ps over 0.14 of a period (slope
       0.18). The model's decay, about 11 % a period, fits the flat side, where the single-pulse response scaled
       by the train's ratio (0.84) removes about 15 %, and not the steep side; the transistors under the pulse
       train removed about 29 %. At slow a half step moves the lock point by about 36 ps, so the model's
       dither between half steps also moves its error by that much, and a mean over the settling run is not a
       point where it holds still.
     - Not fixed. Rebuilt outside the bench from that run's ``prc.csv``, ``tuning.csv`` and log (a Python script
       of the model alone, no simulation), the bench's model gives the same 40.2 %. A straight-line response
       of the single-pulse beta (0.45) gives 11.8 %, and of the train-scaled beta (0.38) 19.5 %, so the miss
       comes from the measured response's flat side, not from beta. Without the train's scaling, tt missed
       (25.3 % in the CI run of 933ccb5), so neither is a fix on its own. The model's phase response needs the
       train's own response on both sides of the zero, for example a train with a reference step of each sign
       on the ring deck, in place of one scale factor.

   * - model's step response at slow, third attempt
     - After the second attempt the model's decay at slow was still 40.2 % off the transistors' (``signoff sim``
       of the loop bench at slow on commit 5316b0c, the same figure as the CI run of 7257eaf).
     - Two causes, read from that run's lock table, which now holds the fine code at each edge. First, the
       chip's fine code was not the model's: the chip held 29.0 and fell to 28.5, the model 29.5, a difference of
       about 14 ps of drift a period in the recovery's direction, which the phase sampler's saturated residue
       (the tdc row above) explains. Second, the train's static ratio (0.84) was read from a fine step whose
       train had not settled; fitted pulse by pulse, the same train's eleven steps follow the single-pulse
       response scaled by 1.13 with the lock point at -15.5 ps, leaving 1.0 ps rms.
     - The sampler's taps are delay-matched (tdc row above). The model's response is now scaled and placed by a
       least-squares fit to the train's own pulses (``injection_fit``, leaving out the first pulse and the one
       whose period holds the code step); the static ratio is printed for the record only. Rebuilt from that
       run's files with the chip's fine codes as they were, the model's error at slow is 25.2 % with the fit (and
       19.7 % from a settled start), so the fit alone did not meet the row while the chip's code walked. With both
       changes, the CI run of commit da3bf83 read 8.0, 18.5 and 16.9 % at tt, slow and fast (fitted scales 1.18,
       1.11 and 1.13, each leaving 0.7 to 1.3 ps rms over the train's eleven steps), so the row is met.
   * - loop bench at fast
     - In the CI run of commit 99d0436 the loop bench at fast ran past its 80-minute limit in the transistor run.
     - The calibration took 47 minutes of the loaded machine (40 at tt), and the transistor run, 24 minutes at tt,
       had not finished in the 33 minutes left. Its operating point still needs gmin stepping, because it starts
       from the ring's state, which holds no TDC or prescaler node. A ``signoff sim`` of the loop bench at fast on
       the same commit, on a lighter machine, reached the transistor run after 53 minutes and again had not
       finished it 27 minutes later, so the run itself is slower at fast, not only the machine.
     - Independent runs now go side by side, each ngspice process in its own folder: the band scan in two
       halves, the TDC transfer beside the tuning, pulse timing and zero search, and the pulse train beside the
       widening of the phase response and the settle of the ring for the transistor run. The transistor run
       starts from the TDC's settled chip state with the settled ring's nodes laid over it, so its operating
       point needs no gmin stepping. A ``signoff sim`` of the loop bench at fast on commit 865ad71, with one or
       two other ngspice runs on the machine, took 71 minutes: 37 to reach the transistor run and 33 in it.
       Commit 7257eaf also ran every other bench at a lower priority (nice 10). In its CI run the loop bench at
       fast took 68 minutes (26 to reach the transistor run) and locked, with 7.9 ps of static error, -32.2 dBc
       of spur and 5.4 % of model error, but the oscillator bench at fast ran past its 60-minute limit and the
       run failed (next row but one). The priority is taken out again, so the loop bench at fast has not been
       through CI without it. The transistor run is the whole chip deck with the logic, about 20 s of CPU a
       simulated ns at fast, 111 ns long.
   * - CI time
     - The CI run of commit 7257eaf failed: the oscillator bench at fast ran past its 60-minute limit, so
       ``range_low``, ``range_high`` and ``band_overlap`` had no figure there. The model bench at tt finished 45 s
       inside its 80-minute limit, and the benches took 96 minutes, against 80 in the run of 99d0436.
     - That commit ran every bench but the loop at a lower priority (nice 10), so that the loop's chain got the
       cores first. The benches' work adds up to about 570 minutes of CPU on eight cores, about 71 minutes at
       the least, so whatever yields waits: the oscillator bench got under half a core for an hour, and the model
       bench at tt, which carries the whole-period TDC transfer and phase response (40 runs that the other
       corners do not make), started its last stage late. The loop and model benches measure the same
       calibration at each corner, twice.
     - The priority is taken out again. The CI run of commit 7ac4af7, without it, ran past CI's 120 minutes: the
       loop bench at fast passed its 80-minute limit. Benches share no results, so the CPU is cut instead: every
       transient deck solves with KLU (``.option klu``; .noise decks keep Sparse 1.3, since KLU breaks .noise),
       which ran the chip deck 1.8 times and the ring deck 1.3 to 2 times faster at fast with the same steps and
       edges within a femtosecond, and the oscillator bench runs its sweep in two halves beside the drift run,
       which sizes its own step from a short run at its code. ``signoff sim`` at slow on commit 5316b0c: the
       oscillator bench took 9 minutes (917 s of CPU, the same figures as before), the loop bench 32.5 minutes
       (2,757 s of CPU against 4,329 in the CI run of 7257eaf), with the same calibration figures. The CI run of
       commit da3bf83 then took 88 minutes (73 in the benches, 14 in the faults) and passed, but the loop bench
       at fast took 73 of its 80 minutes with about fifteen processes on eight cores. Its time-out is now 100
       minutes, and the pulse timing and the zero search run side by side in separate processes (the pulse bench
       also skips the tuning it does not use), which shortens the chain every calibration waits on but not its
       CPU.
   * - CI time
     - The landing CI runs of commit 4acac59 and its neighbours took 76 to 114 minutes of their 120, and a
       clean-clone ``.ci/run`` of 4acac59 on an idle machine 51 minutes (20,200 s of CPU), with the drawn
       core and the 20-sample phases bench still to come.
     - Three causes. The loop and model benches measured the same calibration at every corner, on decks
       larger than the quantity's path and with points that no figure needs. The benches each ran their own
       pool of ngspice processes, so 12 to 20 processes shared the eight cores: twelve copies of one ring-deck
       run (the model bench's tuning deck at tt) each took 1.36 times the CPU of one run alone and sixteen
       1.51 times, against 1.06 times for eight. And the chain that ends CI, the loop bench at fast, waited
       for the cores like every other bench.
     - Each quantity on the smallest deck that holds its path, each compared once with the old measurement
       at tt and slow (scratch comparison benches, not kept): the pulse timing on the reference buffer, pulse
       generator and the core's injection devices alone (worst difference 0.008 ps at tt, 0.037 ps at slow);
       the loop's TDC zero from five points inside the vernier's range in place of nine (0 ps at tt,
       -0.26 ps at slow); the ring settled 80 ns in place of 100 ns (period 0.018 and 0.133 ps, 0.007 and
       0.030 of a fine step, buffer delay 0.006 and 0.029 ps; 60 ns left 0.56 ps and 0.14 of a step at
       slow, and the oscillator bench's drift 0.2 of a step there, so it was not taken); the zero search
       started at a guess for each width; the transistor run continuing a lock made on the ring deck, about
       25 ns shorter. The TDC transfer and the model bench's whole-period response run in two or three
       processes. Every ngspice process now takes one of a machine-wide set of slots, one a core
       (``jolic.spice.slot``), and a waiting run takes a freed slot sooner the longer its bench's chain: the
       loop bench first, then the model bench, the flow and the oscillator's three corners, which hold
       three of the sign-off's first eight places. The CI run of commit 263c631 (slots without the order)
       took 52 minutes (45.6 in the benches, 6.3 in the faults), the loop bench at fast taking 31 minutes
       of wall to reach its transistor run, for 24 minutes of CPU. The CI run of commit 3dfaca5, with the
       order, took 49.6 minutes (42.6 in the benches, 6.4 in the faults), the loop bench at fast 42.6
       minutes. Both stay above the 35 minutes aimed at (datasheet, benches). The same ring-deck run took 31
       to 35 s of CPU alone, 37 s beside seven copies of itself and 53 to 57 s beside the second run's eight
       processes, so what a bench's CPU costs depends on what runs beside it.
   * - loop bench, settled stretch
     - The transistor run's locked edges were still moving before the step: 40.8, -1.6, -5.9 and -17.8 ps at
       typical (``signoff sim`` on commit 4acac59) and 57.9, -8.3, -32.1 and -40.4 ps at slow (CI run of
       da3bf83), so the static error and the spur were read from a transient.
     - The run started from the free-running ring, so the injection's own transient, the buffers' detectors
       settling under the pulses, and the late pulse fired as injection came on (control logic row above)
       all fell into the four locked periods.
     - The ring deck locks first, five pulses at the presets with the fine code dithered as the logic dithers
       it, and the chip deck starts from that state. The logic's preset start injects from its first state
       after reset, and its three start edges come between two pulses of the locked train. ``signoff sim`` of
       the loop bench on the tree of commit d2b37d9 (the TDC replica merged with the bench changes) read -5.7, -6.4, -7.8 and
       -8.5 ps at slow (the last two 0.7 ps apart) and -8.1, -13.5, -17.2 and -19.3 ps at typical (2.2 ps
       apart). At typical the sigma-delta held the fine code on its upper half step for three periods, which
       moves phase 0 earlier by about 12 ps a period's worth of drift, and the model run with the same codes
       moved the same way (-1.1, -3.5, -5.0 ps). The bench prints both differences, the last period against
       the one before (``settle_ps``) and against the one two before (``settle_dither_ps``).
   * - loop bench, settled stretch with five edges
     - With a fifth locked edge before the step (CI run of commit 3dfaca5), the last two periods at tt and slow
       differed by 9.2 and 11.6 ps, where with four (CI run of 263c631) they had differed by 2.5, 0.5 and
       0.8 ps at tt, slow and fast. At fast, with no change of the fine code, they differed by 0.4 ps.
     - At the fifth edge the logic's proportional path moved the fine code by a half step (34.5 to 34 at tt, 29.5
       to 29 at slow) as the residue crossed a vernier step, and phase 0 moved by 9 to 12 ps; the model, run
       with the same codes, moved by 10.8 and 12.9 ps. In lock the quantised filter and the sigma-delta step
       the fine code now and then, so no stretch of a few periods is quiet to 2 ps by itself.
     - Not fixed. The bench still prints both differences (``settle_ps``, ``settle_dither_ps``); the static
       error is the mean of the last two locked edges. A stretch long enough to hold a cycle of the filter's
       steps, or a reading of the transistors against the model period by period (their difference moved by
       1.6 ps at tt and 1.3 ps at slow over the last two periods), are the two ways left.
   * - loop bench, level at the presets
     - At the same fine codes the transistor run sits 14 to 17 ps earlier than the model at tt and fast (at fast
       -18.1 ps against -1.3 ps, with the fine code held at 40), while at slow the two agree within 1 ps over the last three locked edges
       (CI run of commit 3dfaca5).
     - Not run down. The model's lock point and scale are fitted to the pulse train on the ring deck, and the
       transistor run holds the whole analog deck. The two decks are not the cause: the same ten-pulse train at
       the same codes from the same settled ring at tt (scratch comparison bench on commit f815f2b's tree, not
       kept) settled 3.4 ps later on the chip deck than on the ring deck, all of it in the pulse's timing (the
       reference buffer drives the TDC's start path there), with the phase buffer's delay equal within
       0.01 ps. So the model's level at these codes is what is off. Tracking would pull phase 0 to the TDC's
       zero over some 40 periods, more than the run holds, so the static error is read where the presets
       put the transistors.
     - Open; the static error is met at every corner (14.4, 2.8 and 17.9 ps).
   * - loop bench, tuning table at slow
     - With the eight-copy bias, the CI run of commit c47a329 missed lock, the static error (30.1 ps) and the
       model's agreement (22.5 %) at slow, with the pulse train's fit at 0.56 of the single-pulse response and
       7.6 ps rms left, where it had been 1.15.
     - The band scan guessed fine 22, so the tuning took codes 14, 22 and 30, and the ring settled at 29.2.
       The train runs at 29 and then 31, and the drift at 31 was read off the table's end at 30, a fine step
       (27 ps a period) short, which the fit took up as a weaker pulse. The model and the loop gains then took
       beta 0.30 where the train's own decay shows about 0.5. The same train and table, extended by the line
       through them, fit 1.17 with 2.1 ps left (the run's CSV files, recomputed).
     - When the settled code lies within half a span of an end of the table, or the train's upper code past
       it, the bench adds a tuning point a span beyond on the same deck and fits again.
   * - loop bench, prescaler ratio at slow
     - With the tuning table mended, the CI run of commit bc13e9a still read ``loop.locked`` 0 at slow, with the
       static error at 1.0 ps and the model 3.3 % off, because the prescaler read 31.45 ring periods against 32.
     - The ratio was taken against the calibration's free-running period, that of the ring settled at the band
       scan's guess (fine 22, 1274.7 ps), while the locked ring runs at 1250 ps, 2 % faster.
     - The ratio is taken against the target's period, 1250 ps, which the locked ring follows (32.07 from the
       same run's prescaler edges). A first try took the reference pins' mean spacing over N and read 40.1,
       because the three start edges come 1.2 ns apart (CI run of commit 5cd2b1c, stopped). The calibration's pulse runs still sit at the guessed
       code, 2 % off the locked period at slow, and are left as they are.
   * - TDC transfer without the operating point
     - The TDC transfer's chip deck takes its own state from a 3 ns run started from the ring's state, whose
       operating point needs gmin stepping for the TDC and prescaler nodes (99 s at typical). Started without it
       (``uic``), the run took 27 s, but the zero moved from -12.9 to -6.8 ps and ``tdc_windowed`` fell to 0
       (scratch comparison at typical on the loop bench's decks, nine points each way).
     - Those nodes power up from 0 V beside the running ring. The power-up moved the ring's phase by 17 ps and
       left the vernier reading two codes lower at the same error, also with one conversion made before the
       state was kept (zero -7.2 ps against -13.2 ps from the operating point).
     - Not taken: the settle keeps its operating point.
   * - beta from a line through the points near the zero
     - With the zero search's brackets moved to a guess for each width, the pulse bench's beta at typical moved
       by up to a sixth (width step 0: 0.419 in the CI run of da3bf83, 0.490 in a loop bench run with the new
       guesses), with the same circuit.
     - The response bends at its zero (at typical width step 1 has a slope of about 0.59 to 0.64 on the late
       side and 0.40 to 0.43 on the early side), so a line through all the points within T/16 weighs the sides by
       how many points each holds.
     - Beta is the mean of the two sides' slopes, each a line through the zero, and the benches print both
       sides.
   * - train's fine step at slow
     - Read from the CI run of 99d0436 at slow: after the pulse train's two-code fine step, phase 0 still moved
       by 18, then 15 ps a pulse at the end of the train (-141.8, -159.8, -175.1 ps), so the mean of the last
       three pulses, which gives the injection-on gain, lay short of the settled level. At tt and fast the same
       stretch moved by under 1 ps a pulse.
     - Not run down yet. At slow a fine code moves the lock point by about 73 ps, so two codes carry phase 0
       about 0.12 of a period along the phase response; the likely cause is that its slope is lower there, so
       each pulse removes less.
     - The model no longer takes its scale from the settled level: the fit to the train's pulses one by one
       (third attempt at the model's step response, above) reads the response where the train went. The train
       itself is unchanged.
   * - TDC range at fast
     - The loop and model benches at fast read ``tdc_signed`` 0 in the CI run of commit 99d0436: a point past the
       vernier's range did not read full scale or zero. The code was monotonic, with an LSB of 9.1 ps.
     - Found by reading the nine runs' codes (CI run of 99d0436, fast): the point 300 ps early read 32, the other
       eight read as they should. The stop one-shot is armed only if the delayed tap0 edge comes after ``ref_clk``;
       its four slow stages give about 100 ps past the code 0 threshold at ff (the TDC's own comment), and with a
       9.1 ps LSB that threshold lies 146 ps early, so phase 0 wraps to a late reading from about 250 ps early.
       The check asks for a signed reading within a quarter period (312 ps). The arming stages scale with the
       corner, about twice as slow at ss, where four stages already put the wrap near half a period at 800 MHz;
       two more stages would reach a quarter period at ff but pass half a period at ss.
     - Not fixed. An arming delay that moves less over corners than an inverter chain is needed; until then a
       phase 0 more than about 250 ps early reads late at fast. In lock the error stays inside the range.
   * - decks rerun by hand
     - A deck of the loop bench at fast (CI run of commit 99d0436), rerun with ngspice by hand, ran its ring at
       1234 ps where the same deck had run at 1249.5 ps in the bench, and the loop did not lock: it looked like a
       15 ps a period gap between the chip deck and the ring deck.
     - The sign-off tool points ngspice at its own start-up file (``SPICE_USERINIT_DIR``), which sets
       ``ngbehavior=hsa`` for the kit's models. A bare ngspice run lacks it and reads the models differently.
       With that file, the same quiet-run deck gave 1249.5 ps again.
     - Decks are rerun outside a bench only with the tool's start-up file; figures come only from the benches.
   * - whole analog deck at fast
     - Each TDC run of the whole analog deck took about five minutes at fast against under two at tt, so the loop
       and model benches take over an hour to reach their transistor and model stages there.
     - The ring's saved state holds no node of the TDC, the prescaler or the lane loads, so every run's
       operating point had to find them by gmin stepping. One run of the CI deck of commit 933ccb5 with
       ``rusage`` took 98 s of analysis at fast, 75 s of it in the operating point, against 38 and 17 s at tt.
     - The TDC transfer first runs the chip deck a whole number of ring periods (at least 3 ns) from the ring's
       state and keeps that state for all its runs. The same run from such a state took 31 s of analysis at
       fast, with no gmin stepping.

The loop locked on transistors at tt and at slow in the CI run of commit 933ccb5, with 7.9 and 13.0 ps of static
phase error, so ``lock_typical`` is met. In the CI run of commit 99d0436 it locked at both again, with 10.9 and
6.1 ps.

The logic bench passed its 10-minute time-out on a landing run of commit aeea351 (3,123 s in all), while it
took 3.7 minutes in the idle CI runs here. Its three cocotb runs each waited for an ngspice slot at the lowest
claim, behind the loop, model and oscillator benches, so on a busier machine they did not start in time. The
logic's runs now take no slot. The bench alone took 17 s of wall and 50 s of CPU on commit 1c8c281, with
the machine otherwise idle. No whole CI run has been made on this change yet.

Realigning injection
--------------------

The pulse on one node spread the phases by about 20 ps in its own cycle with no mismatch (design review, DR58),
so the injection was rebuilt as a realignment of the selected stage: part of its tail is steered into a second
pair on its loads for a window around an edge taken from the reference. These attempts were judged on the
nominal spacing error at the phase pins, each cycle position averaged over whole dither cycles, at the trimmed
code with the ring detuned by the trim's miss (the pulse bench's spacing run). Unless a row says otherwise, the
runs were scratch decks at tt that reuse one pulse bench's saved measurements (band, settled state, trim curve,
tuning and TDC zero) and rerun only the spacing train with every ring node and phase pin saved, schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - attempt
     - failure
     - cause
     - fix
   * - steered quarter of the tail
     - With four of the sixteen tail units steered, beta read 0.26 at every width in the pulse bench at tt, under
       its 0.3.
     - Beta follows the steered fraction, and a quarter gave less than the behavioural ring's 0.35.
     - Six units are steered (``xsteer``), ten stay on the main pair. Beta then read 0.38 to 0.39 at tt and 0.38 at
       slow in the pulse bench.
   * - steering lines switched in CMOS
     - The select's node was pulled by a CMOS line during the window after the edge and the other node of the stage
       during the window before it. The spacing error was 3.4 ps at tt (trim miss -0.9 ps) and 7.8 ps at slow
       (pulse bench, miss 0.9 ps), on the pair into the realigned stage, one output cycle after the reference
       edge.
     - The lines move the steered current in about 30 ps, while the main pair moves its own over about 200 ps, so
       the realigned stage's node takes a different shape even where the net shift is zero. The ring's crossing
       came about 200 ps after the line's edge, where the window closed, and the next stage and the phase buffer
       read the changed shape as 1.4 to 3.7 ps of spacing.
     - See the next rows.
   * - longer window after the edge
     - With the window after the edge 250 ps long in place of 200 ps, the worst ring pair rose from 3.7 to 5.8 ps.
     - The steered current pulls the node for longer before its own crossing.
     - Not kept.
   * - slow line edges
     - Current-limited pull-downs in the line drivers (one bias unit each) slowed the line's falling edge to about
       450 ps. The pins read 4.2 ps.
     - The move of the current then followed the falling line alone, and the end of the window moved past the
       ring's crossing.
     - Not kept.
   * - a replica stage for each stage
     - A replica stage on each stage's two lines gave the steered pair the ring's levels and RC. The pins read
       4.1 ps on pairs of the cycle before, at the window's start.
     - With both lines low, the replica rested with both outputs high, so at the window's start the steered
       current split evenly between the two nodes for about 100 ps until the replica switched.
     - One replica stage for the core, driven by the realigning edge itself in the select's polarity, so it is
       already in the state before the edge when a window opens. Each stage gets a window line for its enable
       switch and a main-switch line, with the window opening before the main switch opens and closing after it
       closes again. In the pulse bench at tt beta read 0.53 at every width, and the scratch runs gave 2.6 ps at
       select 5, width code 5 and 5.4 ps at select 0, width code 30 (miss -1.7 and -3.3 ps).
   * - wider steering pair
     - Twice the width on the steered pair, to bring its source to the main pair's level, detuned the ring by
       about 1.8 ps a cycle and gave 12 to 39 ps.
     - The extra drain capacitance on every ring node moved the free-running period, so the saved tuning no longer
       held.
     - Not kept.
   * - window centred on the edge
     - With the window before the edge shortened (three base units in the width ramp in place of six) and the one
       after it lengthened, the pins read 2.2 ps at select 5, width code 5 and 3.1 ps at select 0, width code 30.
     - The window had opened about 290 ps before the replica's crossing and closed its main switch 150 ps after.
     - Kept. The figures at every corner are the pulse bench's, in the results.
