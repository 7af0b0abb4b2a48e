Corner crossings
================

The specification's corners move process, supply, temperature and passives together. Slow is ss at 1.71 V and 125 C
with high resistors and capacitors, and fast is ff at 1.89 V and -40 C with low ones. A block can be worse where
these pull apart than at either corner, so we also run four crossings of the ranges. Two keep the passives that
follow the process and move the temperature to its other end, and for ff the supply too. The other two pair each
process with the other process's passives.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - crossing
     - process
     - supply
     - temperature
     - resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ``ff_hot_low``
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ``ss_passives_low``
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ``ff_passives_high``
     - ff
     - 1.89 V
     - -40 C
     - high

At each crossing the crossings bench runs the shortest check of every block once, on the schematic. It is a private
sign-off configuration that we run by hand before a corner counts as closed. CI does not run it.

Checks
------

The bench starts from the band scan of the model bench, which cold-starts the ring at both fine ends of bands 0, 4,
8 and 12 and fits the period as a straight line in band and fine code. From that fit it picks the band for 400 MHz
and the band for 800 MHz, settles the ring at each and reads both fine ends from the settled state. Where the
fitted band misses the target, the next band towards it is tried once. Everything else runs from the ring settled
near 800 MHz. That covers the phase 0 pin against the ring, the pulse at width codes 0 to 3, the phase response of
width code 1, the TDC on the whole analog deck, and a free run of the ring with the prescaler on tap 0.

Every deck of the crossings bench starts from a DC operating point with ``bias_en`` high, which puts the bias in
its running state, so the bias's own start is judged by the bias start-up bench, which this configuration runs
as well. It ramps the supply with ``bias_en`` in 100 us and in 20 ns, raises ``bias_en`` after the supply, and
raises it again after a power-down, and reads a mirror unit's current 2 us after each start.

.. list-table::
   :header-rows: 1
   :widths: 22 58 20

   * - figure
     - check
     - limit
   * - ``ring_started``
     - the ring runs after every cold start of the scan, and on the settled ring at both bands
     - 1
   * - ``fmax_mhz``
     - band 0 at fine code 63, from the scan's fit
     - at least 800 MHz
   * - ``covers_800``, ``covers_400``
     - the target lies between the two fine ends of a band on the settled ring
     - 1
   * - ``buffer_follows``
     - the phase 0 pin follows the ring, and each of the eight phase pins shows the ring's number of edges, within
       one, over the second half of the free run
     - 1
   * - ``pulse_exists``
     - on the pulse deck, the window line of stage 0 (``win0``) carries a pulse at width codes 0 to 3
     - 1
   * - ``width_monotonic``
     - the pulse width rises with the width code
     - 1
   * - ``injection_zero``
     - the phase response of width code 1 crosses zero going up, bracketed near the model bench's guess for that
       code (0.25 of a period at width code 0, moved back by as much as the window's middle moves from code 0)
     - 1
   * - ``tdc_monotonic``
     - four reference edges 120 and 40 ps either side of phase 0 at the pins, through the TDC transfer of the
       model bench, the vernier code never falling as the error grows and at least three codes inside its range
     - 1
   * - ``prescaler_ratio``
     - phase 0 edges between the first two ``pre_clk`` falls after ``pre_en``, in a free run of 53 periods
     - 31.5 to 32.5
   * - ``bias_start``
     - the lowest mirror unit current 2 us after each start of the bias start-up bench
     - at least 10 uA

A check that the circuit fails, such as a ring that does not start or a response with no zero, prints its figure as
0 and the bench goes on. A check that depends on one that failed also prints 0. A simulation that fails, or a
result file that can't be read, stops the bench with a non-zero exit, and sign-off then takes no figures from that
crossing.

The bench is shorter than the model bench in three places, so that a crossing takes about 20 minutes of one core.
The ring settles for 50 ns rather than 100 ns, which is about as long as the phase buffer's detector takes to
settle. The TDC takes four points around its zero instead of sixteen over a whole period, so it does not check that
a large error reads full scale. The prescaler runs on the ring deck, wired as in ``jolic_analog``, because the
whole analog deck simulates three to four times slower.

The ring near 800 MHz settles at width code 1, the code whose response is measured. In a first run at ``ss_cold``
(``signoff sim benches/sweeps/crossings.toml crossings --corner ss_cold``, schematic), the ring settled at width
code 0, and every pulse run drifted by about 8 ps a period against the quiet run, so no pulse's shift settled and
``injection_zero`` read 0. Runs from the same saved state showed the cause. Changing the width code alone gave the
drift, and changing ``inj_en`` alone gave none. The width code sets the injection DAC, which in that tree still
hung on the bias's fold node, so a change of width kicked the constant-gm loop and the ring drifted for longer than
a run. The bias has since moved the DAC onto its own diode. The bench still settles at the measured width, which is
how the loop runs.

Results
-------

All figures are from ``make crossings CROSSINGS_JOBS=4`` (``signoff run benches/sweeps/crossings.toml -j 4``) on
commit 77be236, on the schematic, with the TDC's delay-matched sampler taps and KLU in every transient deck. The
run ended SIGNOFF PASS: every check held at all four crossings, and each crossing took 15 to 20 minutes of one
core. Against the run on commit c8b1834 only the TDC's figures moved (its taps' load changed), by up to 4 ps.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - figure
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ss_passives_low``
     - ``ff_passives_high``
   * - band 0 at the top fine code, MHz
     - 1022
     - 1394
     - 1312
     - 1110
   * - band for 400 MHz, its fine range in MHz
     - 12: 377 to 411
     - 28: 384 to 408
     - 27: 378 to 404
     - 13: 377 to 410
   * - band for 800 MHz, its fine range in MHz
     - 1: 753 to 897
     - 8: 743 to 839
     - 7: 742 to 845
     - 2: 743 to 878
   * - settled period near 800 MHz, ps
     - 1266.8
     - 1248.1
     - 1248.7
     - 1256.5
   * - ring to phase 0 pin, ps
     - 418
     - 215
     - 265
     - 248
   * - pulse widths at codes 0 to 3, ps
     - 253, 365, 480, 594
     - 205, 295, 389, 483
     - 259, 357, 460, 563
     - 179, 268, 359, 450
   * - width code 1: zero (period) and beta
     - 0.628, 0.59
     - 0.598, 0.46
     - 0.613, 0.46
     - 0.609, 0.64
   * - TDC LSB and zero, ps
     - 15.4, -46.6
     - 10.8, 20.6
     - 11.4, -18.1
     - 13.3, -14.0
   * - phase 0 edges a pre_clk period
     - 32
     - 32
     - 32
     - 32
   * - CPU, s
     - 959
     - 1061
     - 871
     - 1193

The ring starts at every band of the scan, and 400 and 800 MHz each fall inside a band's fine range at every
crossing. The band for 800 MHz moves from 1 at ``ss_cold`` to 8 at ``ff_hot_low``, which the band scan finds at
start-up. The phase 0 pin follows the ring with 215 to 418 ps of buffer delay, the most at ``ss_cold`` where the
buffers are slowest. Width code 1 has one rising zero at 0.60 to 0.63 of a period, with beta from 0.46 to 0.64.
The vernier is monotonic around its zero, with an LSB between 10.8 and 15.4 ps, and the prescaler counts 32. Its
zero lay from 46.6 ps early (``ss_cold``) to 20.6 ps late (``ff_hot_low``) in that run. Tracking holds phase 0
there, so this spread is the static phase error's, and it missed 25 ps at the slow corner (design failures, tdc).

The TDC's stop replica has since been rebuilt from scaled copies of the stages it stands for, and ``make tdczero``
measures the zero, port to port, at the three corners and the four crossings, from nine reference edges around it
on the whole analog deck. On commit 40ddb4d (schematic) it read:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - corner
     - zero, ps
     - LSB, ps
     - zero on commit 4acac59, ps
   * - tt
     - -0.9
     - 12.0
     - -12.9
   * - slow
     - -5.4
     - 15.9
     - -55.7
   * - fast
     - -2.8
     - 9.2
     - +4.8
   * - ``ss_cold``
     - -7.1
     - 15.0
     - -44.0
   * - ``ff_hot_low``
     - +5.2
     - 10.5
     - +18.6
   * - ``ss_passives_low``
     - -3.0
     - 10.9
     - -19.0
   * - ``ff_passives_high``
     - -2.8
     - 13.3
     - -14.5

The run ends in SIGNOFF FAIL: the LSB lies outside its 10 to 15 ps budget at slow and fast, as it did before, and
``tdc_signed`` fails at fast, where a phase 0 300 ps early reads full scale (design failures, TDC range at fast).
The datasheet's vernier step section gives what that budget is for and why the stage is kept.
The other crossings were not rerun with the new trim and replica.

The bias start-up bench, run at each crossing with ``signoff sim benches/sweeps/crossings.toml bias_start`` on
commit ed09313 (schematic), read 15.9, 43.4, 45.5 and 15.8 uA at ``ss_cold``, ``ff_hot_low``,
``ss_passives_low`` and ``ff_passives_high``, the same from every start. The crossings bench's other checks were
not rerun on that commit.

Earlier runs
------------

Before commit ed09313 the bias did not start at ``ss_cold``: from every start of the bias start-up bench, a
mirror unit carried 0.29 uA, with the start-up branch held on (design failures, bias). The run on commit
77be236 could not show it, because its decks start from the operating point.

A first run on commit 08c1392 did not finish at ``ff_passives_high``. The TDC check runs the whole analog deck,
whose operating point took gmin stepping on every run, because the ring's saved state holds no node of the TDC,
the prescaler or the lane loads. The TDC transfer now runs the chip deck from the ring's state once and keeps its
own state for every run (see the design failures). That run also counted 31 prescaled edges at
``ss_passives_low``, because the count started at a ``pre_clk`` rise that came just after the enable. The bench
now counts between the first two ``pre_clk`` falls, and read 32 at every crossing here.
