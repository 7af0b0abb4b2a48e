# jolic

jolic is an injection-locked receive clock for a four-lane SerDes on SKY130. It multiplies a 50 to 100 MHz
reference by 8, or a 25 to 50 MHz reference by 16, into eight phases 45 degrees apart between 400 and 800 MHz.
A four-stage CML ring runs near the target, and on each reference edge one of its stages is realigned: part of
that stage's tail is steered for a short window into a second pair, which follows an edge derived from the
reference, so the ring's phase is pulled back into line without any node leaving its normal levels. The ring
has exactly one lock point a period. An all-digital loop, clocked by the reference, keeps the ring's
free-running frequency at the middle of the lock range by trimming its fine code against a TDC.

```
 ref_in ─► refbuf ─┬─► pulsegen ─► win[3:0], main[3:0], edge ─┐        ┌─► phase_buffer x8 ─► phase[7:0] ─► 4 lanes
                   │  (width, select)                          ▼        │        └─ tap x8 ─► tdc, prescaler
                   │   bias ─ vbn ─────────────────► ring_core (4 CML stages with steered tails, a replica
                   │                                  │         stage, 6-bit fine loads and a half-step load)
                   │                                  └──── coarse_bank (5-bit MIM)
                   ├─► tdc start: eight-phase sampler and 32-stage vernier on phase 0
                   └─► ref_clk ─► jolic_ctrl (SystemVerilog) ◄── tdc code, sampled phases, prescaler count
                                  │ coarse, fine, fine_half, sel, width, inj_en, pre_en, bias_en
                                  └─► lock, lol, registers
```

## Results

The figures below come from the benches of one CI run (`.ci/run` on a clean clone of commit 36a0955), which
ran `signoff run signoff/jolic.toml -j 8`, as its benches printed them in their logs. Every figure is from the
schematic: the blocks are hand-written netlists with junction areas and estimated wire loads, and nothing is
extracted yet. Jitter, cold start, relock and the tracking bandwidth are from the phase-domain model fitted at
each corner to the transistor benches, with the logic's own filter. Rows that are not met, or not built, stand
in `signoff/pending` with their reasons. The CI run of commit 12ce816, which some figures below still name,
printed the same figures in every row of the specification.

| row | limit | typical | slow | fast | run | status |
|---|---|---|---|---|---|---|
| range_low, MHz | at most 400 | 266.6 | 191.8 | 373.8 | oscillator bench, every band at both fine ends | met |
| range_high, MHz | at least 800 | 1195.6 | 973.1 | 1483.0 | oscillator bench | met |
| band_overlap, % | at least 25 | 50.7 | 39.4 | 58.0 | oscillator bench | met |
| period drift, fine steps (DR19) | | 0.009 | 0.030 | 0.001 | oscillator bench, period at 80 ns (the benches' settle) against 300 ns | |
| supply pushing near 800 MHz, %/V (DR43) | | -13.6 | -17.2 | -12.5 | oscillator bench, the period 50 mV below the corner's supply (datasheet, supply sensitivity) | |
| lock_typical | 1 | 1 | | | loop bench: settling run in the model and the transistor run with a 100 ps step | met |
| lock | 1 at every corner | 1 | 1 | 1 | loop bench, with the TDC's word in the residue's window at every locked edge | met |
| loop_settled, ps | at most 2 | 8.63 | 5.59 | 7.30 | loop bench, the two blocks of whole dither cycles before the step, difference of their means | missed, pending |
| static_phase_error, ps | at most 25 | 6.0 | 1.5 | 1.6 | loop bench, reference pin to phase 0 pin, mean over two blocks of whole dither cycles after the prelock centred the residue (-0.20, -3.21 and -4.06 ps, two tries at each corner) | met |
| level gap to the model, ps (DR47) | | -18.2 | -12.7 | -19.8 | loop bench, transistors less the model over the same blocks at the same codes | |
| ref_spur, dBc | at most -30 | -43.4 | -36.6 | -46.0 | loop bench, the two blocks of whole dither cycles before the step | met, and the -35 dBc stretch row too |
| power, mW | at most 20 | 15.2 | (14.4) | (17.2) | loop bench, analog supply, all phases into their lane loads | met |
| model_agreement, % | at most 20 | 0.84 | 2.88 | 0.84 | loop bench, step decay on transistors against the model from the first edge after the step, each from its own level | met |
| jitter, ps (model) | at most 10 | 6.12 | 6.48 | 5.58 | model bench, worse of x8 and x16 (x16 at every corner), random jitter only: the ring through 1 - H hold with its folded noise, vbn's part from the ring's gain against vbn | met, and the 7 ps stretch row too |
| reference line, ps rms | printed beside jitter | 1.90 | 4.16 | 1.41 | loop bench, the measured spur as a line on both sides (in x16 it falls inside the band) | |
| cold_start, us (model) | at most 40 | 33.2 | 35.9 | 33.6 | model bench, the logic in cocotb around the corner's plant | met |
| relock, us (model) | at most 10 | 8.20 | 8.20 | 8.20 | model bench, worst of eight relocks: 400 and 800 MHz, into x8 and x16, the reference changed before and after the write (4.10, 4.92 and 4.10 at 800 MHz) | met |
| tracking_bandwidth, kHz (model) | at most 500 | 265 | 250 | 273 | model bench, every width in x8 and x16, the steeper side of the phase response | met |
| injection_beta_low | at least 0.3 | 0.508 | 0.517 | 0.519 | pulse bench, smallest beta over the four width steps (mean of the two sides' slopes) | met |
| injection_beta_high | at most 0.7 | 0.510 | 0.518 | 0.525 | pulse bench, largest beta | met |
| trim_reach, ps | at least 156 | 577.1 | 638.4 | 480.5 | pulse bench, lock point's travel over the 32 width codes | met |
| trim_steps | at most 2 | 1.07 | 1.46 | 1.19 | pulse bench, largest step of the trim curve against its mean | met |
| bias_start, uA | at least 10 | 19.7 | 15.9 | 25.6 | bias start-up bench, a mirror unit 2 us after each of four starts (supply ramps of 100 us and 20 ns with bias_en, bias_en after the supply, bias_en after a power-down), worst of -40, 27 and 125 C, which is -40 C at every corner | met |
| spacing_nominal, ps | at most 3 | 2.37 | 5.10 | 1.84 | pulse bench, nominal spacing error at the pins at the trimmed code and the tracked fine code, each cycle position averaged over whole dither cycles (trim miss -0.44, -0.19 and -0.49 ps) | missed at slow, pending |
| steered current, uA (DR48) | | 147.3 | 153.2 | 145.3 | pulse bench, the steered tail of the realigned stage inside its window, 1.007, 1.014 and 1.005 times its current outside it | |
| phase_spacing, ps | at most 8 | | | | phases bench | not built |
| logic_bench | 0 | 0 | | | logic bench with the model's plants | met |
| reset_unknowns | 0 | 0 | | | logic bench, Icarus reset test | met |
| route_violations | 0 | 0 | | | flow bench, sky130hd | met |
| setup_slack, ns | at least 0 | | 0.162 | | flow bench, 5 % derate | met |
| hold_slack, ns | at least 0 | | | 0.100 | flow bench, 5 % derate | met |

The loop on transistors is judged by the two runs that the specification allows where the whole settling run
would take over 30 minutes a corner. The settling run is the phase-domain model fitted at the corner from the
oscillator, pulse and TDC measurements, with the logic's tracking filter copied bit for bit and its lock rule.
The transistor run first locks the ring deck at the presets that the calibration and the settling run found,
with the fine code in quarters of a half step and dithered as the logic dithers it. Each try runs three
settling pulses and a block of whole dither cycles (two or four periods), and a phase probe in the deck reads
the block's mean residue against the TDC's zero. Until that residue lies within half a vernier step, the next
try continues the lock with the fine fraction moved as tracking would move it, by the tuning's drift and the
train's beta (at most four tries). The whole deck, with the RTL in the loop through `d_cosim`, then continues
from that state at the centred code: the logic loads its presets on three start edges while the ring runs on,
two blocks and one more injected edge continue the locked train, and the reference then steps by 100 ps. Both
step at 5 ps, because the co-simulated logic holds ngspice near 5 ps, and with 10 ps steps the ring deck's ring
runs about 0.08 % slow, 18 ps of lock level at fast (design failures, loop bench). `loop.locked` needs eight
phase 0 edges in every reference period, the prescaler at 32 periods, a correction of the right sign after the
step, and the TDC's sampled word inside the residue's window at every locked edge. The stretch counts as
settled when the two blocks' means agree within 2 ps (`loop.settle_ps`, the project's `loop_settled` row), and
the static phase error and the spur are read over the two blocks. The model runs the same pulses with the same fine codes, and its level over the same blocks, against
the transistors', is printed as `loop.level_gap_ps`. The model error compares the step's decay on transistors
with the model's from the first edge after the step, each read from its own level.

The loop locked on transistors at all three corners, with the TDC's word in the window at all nine locked edges
of each. Two prelock tries centred the residue at every corner (-0.20, -3.21 and -4.06 ps at tt, slow and fast),
and the transistor run then read 6.0, -1.5 and -1.6 ps of static phase error, against 12.7, 0.7 and 14.9 ps in
the CI run of commit 7acaa35, which held the model's codes. The model sits 18.2, 12.7 and 19.8 ps later than
the transistors at the same codes (`loop.level_gap_ps`), most of it the 10 ps steps of the calibration's decks
(design failures, loop bench). The stretch is not settled by the project's 2 ps: the two blocks differ by 8.63,
5.59 and 7.30 ps, because the logic's fine code leaves its four-period dither after the first tracking edges, and
the `loop_settled` row stands in `signoff/pending`. The loop bench took 2,665, 2,466 and 2,819 s of CPU at tt,
slow and fast in that run, and 44 to 51 minutes beside the other benches.

The bias is eight copies of its constant-gm core in parallel (design failures, bias). All four ring tails
mirror `vbn`, so its noise reaches every stage at once, and at eight times the reference current it is eight
times lower in power against the tails' current, at the same `vbn`. That costs about 1.3 mW, and with the model carrying `vbn`'s part
and the ring's noise between pulses it took the noise bench's estimate in x16 at tt from 8.9 to 6.1 ps
(datasheet, jitter). The control logic tells a relock's new ratio from a quarter window and confirms it with a
whole window that runs beside the drift check and injection. The slowest relock, at 400 MHz into x16 with the
mode written first, took 8.20 us in the logic bench on commit b121d54 (model), against 12.92 us before. Lock falls on a slip of phase 0 as well as on 16
more cycles outside the lock window than inside, a lock_thr of 0 is used as one vernier step, and the gain step
moves the fine code by at most half a code in x16 and takes its sums only from cycles inside the window
(`doc/control_logic.rst`).

Two planted faults stand in `signoff/jolic.toml`, each a patch that the sign-off applies to a copy of the
project. In `tests/faults/residue_sign.patch` the residue reaches the tracking filter with its sign inverted, and
the logic bench must catch it. In `tests/faults/injection_source.patch` stage 0's steered tail is drawn as one unit
in place of six, and the pulse bench's `injection_beta_low` must catch it. The CI run of commit 36a0955
caught both. That run took 64.3 minutes and 25,555 s of CPU on an otherwise idle machine, under the 90 minutes
that CI must land under, while the run of 12ce816 took 91.7 minutes on the same benches (the datasheet's
budget table gives each bench). Every ngspice process of every bench takes one of a machine-wide set of slots, one a
core, and the loop bench's runs take a freed slot first, since its chain ends CI.

The phase response of one realigning edge (first plot below) crosses zero going up once a period, and that
rising zero is the ring's one lock point. Its slope differs a little on the two sides of the zero (the trimmed
width at tt: 0.47 when phase 0 is late, 0.54 when it is early), so beta is the mean of the two and both are printed at every corner. The
trim curve (second) moves the lock point by 577 ps over the 32 width codes at tt, against T/8 of 156 ps, with no
step over 1.46 times the mean at any corner. The plots, the phase noise and the tuning are from the CI run of 7acaa35 at tt, and the loop bench's step
response with the model beside it from the CI run of 12ce816 at tt. The corner of the injection transfer across
the lock range (last plot) is from `make corner` at tt on commit 77e15b0 (2,404 s of CPU, about 26 minutes). `make lock` shows an injection lock on the ring deck at tt from
single pulses at the reference rate and writes `build/lock.png`. The ring starts 100 ps from the lock point of select 0 and
width step 1 and the first pin reads 74.2 ps from the settled phase, because the held fine code's detuning moves
where it settles (614 ps before the pin at tt), and nothing trims or tracks in that run; the plot says so. On
the benches of commit 70cf0d4 it took 8.1 minutes (561 s of CPU) beside other runs. The
corner crossings are in `doc/crossings.rst`: every block works at all four (`make crossings` on commit 77be236,
with the delay-matched sampler taps, and the bias start-up bench on commit ed09313), and `make tdczero` gives the TDC's zero at the three corners and the four
crossings.

![phase response](doc/prc.png)
![trim](doc/trim.png)
![lock](doc/lock.png)
![phase noise](doc/phase_noise.png)
![corner across the lock range](doc/corner.png)

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the levels above (`dco.spice`, `jolic_ring.spice`, `jolic_analog.spice`) |
| `rtl/` | the control logic in SystemVerilog |
| `model/jolic/` | the phase-domain model, calibration, pulse and TDC benches, noise model, measurement code and deck plumbing |
| `benches/` | the benches that the sign-off tool runs (`osc`, `pulse`, `model`, `loop`, `logic`, `flow`), the logic's cocotb bench and private sweep configurations |
| `scripts/` | device tables and plots |
| `tables/` | gm/ID and delay tables, generated by `scripts/device_tables.py` |
| `signoff/` | the sign-off configuration, equal copies of the locked limits, and the open items |
| `doc/` | datasheet, design review, control logic, corner crossings and design failures |
| `tests/` | pytest cases, planted faults and the logic's test inputs |

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with
its reason. It also needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog 13, Yosys
with `read_slang`, OpenROAD-flow-scripts with the sky130hd platform, and the sky130A kit under `PDK_ROOT`.
Python packages, cocotb among them, are listed in `requirements.txt`.

## Use

| command | what it does |
|---|---|
| `make lock` | runs an injection lock at 800 MHz at typical on the ring deck and writes `build/lock.png` (8.1 minutes and 561 s of CPU on the benches of commit 70cf0d4, beside other runs) |
| `make test` | runs everything that CI runs: pytest, the logic's bench, the lock comparison and `signoff run` on every configuration |
| `make osc` | runs the oscillator bench at typical and writes `doc/tuning.png` |
| `make loop` | the loop bench at one corner, as CI runs it (`CORNER=fast` by default; in the CI run of 12ce816 it took 71 minutes at fast beside the other benches and locked with 1.6 ps of static error) |
| `make trim400` | the trim curve at 400 MHz at the fast corner (on commit 0aa76b7 it moved 460 ps against T/8 of 312 ps, monotonic) |
| `make tdczero` | the TDC's zero against the port-to-port zero at the three corners and the four crossings, outside CI (on commit 40ddb4d: -7.1 to +5.2 ps; its run ends SIGNOFF FAIL: the vernier's LSB misses the design review's 10 to 15 ps at slow (15.9 ps) and fast (9.2 ps), and at fast a point past the range reads on the wrong side (design failures, TDC range at fast) |
| `make crossings` | every block once at the four corner crossings, outside CI |
| `make corner` | each width step's whole phase response at typical, and the injection transfer's corner across the lock range in `doc/corner.png` (on commit 77e15b0: 2,404 s of CPU, about 26 minutes on an otherwise idle machine) |
| `make tables` | regenerates the device tables |

The test command is `make test`. CI runs `.ci/run`, which installs the packages it uses and calls it.
