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
     - injection line 0 carries a pulse at width codes 0 to 3
     - 1
   * - ``width_monotonic``
     - the pulse width rises with the width code
     - 1
   * - ``injection_zero``
     - the phase response of width code 1 crosses zero going up, bracketed near 0.59 of a period
     - 1
   * - ``tdc_monotonic``
     - four reference edges 120 and 40 ps either side of phase 0 at the pins, through the TDC transfer of the
       model bench, the vernier code never falling as the error grows and at least three codes inside its range
     - 1
   * - ``prescaler_ratio``
     - phase 0 edges between the first two ``pre_clk`` falls after ``pre_en``, in a free run of 53 periods
     - 31.5 to 32.5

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

All figures are from ``signoff run benches/sweeps/crossings.toml -j 1`` on a copy of commit 08c1392 plus the
working-tree changes, schematic. As far as the circuit goes, that tree is commit 3863255 except in two places. The
bias's injection DAC still hung on the fold node, and the saved state still held the width lines. The run ended
SIGNOFF FAIL with every row in error, because the bench at ``ff_passives_high`` ran past the configuration's
45-minute limit and gave no values. The whole run took 107 minutes on one core. The figures below are the ones that
each crossing's bench printed in its log. The bench prints its pass or fail flags only at its end, so
``ff_passives_high`` has none.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - ``ss_cold``
     - ``ff_hot_low``
     - ``ss_passives_low``
     - ``ff_passives_high``
   * - ``ring_started``
     - 1
     - 1
     - 1
     - not printed
   * - ``fmax_mhz``
     - 1022.4
     - 1393.8
     - 1312.4
     - 1110.8
   * - band fit residual, %
     - 1.11
     - 0.88
     - 1.43
     - 0.86
   * - band for 800 MHz
     - 1
     - 8
     - 7
     - 2
   * - its fine range, MHz
     - 753.1 to 897.2
     - 743.1 to 839.0
     - 741.9 to 845.2
     - 743.4 to 878.2
   * - ``covers_800``
     - 1
     - 1
     - 1
     - not printed
   * - band for 400 MHz
     - 12
     - 28
     - 27
     - 13
   * - its fine range, MHz
     - 376.6 to 410.5
     - 384.1 to 408.4
     - 378.3 to 403.8
     - 377.2 to 409.6
   * - ``covers_400``
     - 1
     - 1
     - 1
     - not printed
   * - settled period, ps
     - 1266.8
     - 1248.2
     - 1248.7
     - 1259.8
   * - buffer delay, ps
     - 418.2
     - 215.0
     - 265.2
     - 248.0
   * - ``buffer_follows``
     - 1
     - 1
     - 1
     - not printed
   * - ``pulse_exists``
     - 1
     - 1
     - 1
     - not printed
   * - pulse width at codes 0 to 3, ps
     - 188, 299, 414, 527
     - 154, 243, 336, 430
     - 196, 292, 394, 496
     - 133, 221, 313, 404
   * - ``width_monotonic``
     - 1
     - 1
     - 1
     - not printed
   * - zero of width code 1, period
     - 0.613
     - 0.586
     - 0.599
     - 0.597
   * - beta of width code 1
     - 0.64
     - 0.38
     - 0.41
     - 0.53
   * - ``injection_zero``
     - 1
     - 1
     - 1
     - not printed
   * - TDC codes at -120, -40, 40 and 120 ps
     - 11, 16, 21, 26
     - 3, 10, 18, 25
     - 6, 14, 21, 28
     - 7, 13, 20, 26
   * - TDC LSB, ps
     - 16.0
     - 10.8
     - 11.0
     - 12.5
   * - TDC zero, ps
     - -40.5
     - 20.6
     - -14.6
     - -7.3
   * - ``tdc_monotonic``
     - 1
     - 1
     - 1
     - not printed
   * - ``prescaler_ratio``, counted between the first two rises
     - 32
     - 32
     - **31**
     - not run

At ``ss_cold``, ``ff_hot_low`` and ``ss_passives_low`` every block works. The ring starts, 400 and 800 MHz fall
well inside a band's fine range, the pulse width rises with the code, the phase response has its lock point near
0.6 of a period, and the TDC codes rise with the error. At ``ss_cold`` the TDC's LSB is 16 ps, above the 11 to 14
ps that its netlist aims for from fast to slow. The one failed row at these three crossings is the prescaler's at
``ss_passives_low``, and the divider is not the cause.

Failures
--------

At ``ff_passives_high`` the bench did not finish, so no row was judged there and none counts as passed. Each of the
four TDC runs on the whole analog deck took about 7.5 minutes instead of about 1.5, because its operating point
failed dynamic gmin stepping and converged only by true gmin stepping. The bench was stopped three minutes into the
free run, so ``buffer_follows`` for the eight pins and ``prescaler_ratio`` were never measured there. The figures
printed before that look like those of the other crossings, with the TDC codes rising from 7 to 26.

``prescaler_ratio`` reads 31 at ``ss_passives_low`` and fails its row, but the fault is in how the bench counts,
not in the divider. The ``pre_clk`` fall comes 15 phase 0 edges after the first rise and 16 before the second, so
the half period that is clear of the enable holds its full count. The count is short because of where the bench
starts it. The second ``pre_clk`` rise came 1.14 ns after a phase 0 edge, about 110 ps before the next one, since
at this crossing the delay from a phase 0 edge to ``pre_clk`` is nearly a whole period. The first rise after
``pre_en`` came 1.31 ns after its phase 0 edge, 176 ps later, and landed after the next phase 0 edge. Most likely
the clock gate opened on ``pre_en`` after tap 0 had already risen. The window from the first rise to the second
then holds 31 edges. The other crossings enable the prescaler at another phase of the ring and count 32.

The fix belongs in the bench, not the prescaler, and it is now in the bench. It counts between the first two
``pre_clk`` falls, which are clear of the enable, and the free run lasts 53 periods instead of 36.

Changes since the run
---------------------

Three changes came after the run, and none of them has been run yet. The prescaler count moved to the ``pre_clk``
falls as above. The configuration's limit went from 45 to 75 minutes. The TDC check now takes its four reference
edges through the near-zero times of the model bench's TDC transfer, which replaced the fixed 5.2 ns window of each
run with one that ends 4.2 ns after its edge. The four errors and the check itself are the same.
