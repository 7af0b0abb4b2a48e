# jolic

jolic is an injection-locked receive clock for a four-lane SerDes on SKY130. It multiplies a 50 to 100 MHz
reference by 8, or a 25 to 50 MHz reference by 16, into eight phases 45 degrees apart between 400 and 800 MHz.
A four-stage CML ring runs near the target, and a narrow pulse on each reference edge pulls its phase back into
line. Each injection device draws a bounded charge from its own current source, so the ring has exactly one
lock point a period. An all-digital loop, clocked by the reference, keeps the ring's free-running frequency at
the middle of the lock range by trimming its fine code against a TDC.

```
 ref_in ─► refbuf ─┬─► pulsegen ─► inj[7:0] ─┐                  ┌─► phase_buffer x8 ─► phase[7:0] ─► 4 lanes
                   │  (width, select)         ▼                  │        └─ tap x8 ─► tdc, prescaler
                   │   bias ─ vbn, vinj ─► ring_core (4 CML stages, 8 current-limited injection devices,
                   │   (width DAC)          │            6-bit fine loads and a half-step load)
                   │                        └──── coarse_bank (5-bit MIM)
                   ├─► tdc start: eight-phase sampler and 32-stage vernier on phase 0
                   └─► ref_clk ─► jolic_ctrl (SystemVerilog) ◄── tdc code, sampled phases, prescaler count
                                  │ coarse, fine, fine_half, sel, width, inj_en, pre_en, bias_en
                                  └─► lock, lol, registers
```

## Results

The figures below come from the benches of one CI run (`.ci/run` on a clean clone of commit da3bf83), which
ran `signoff run signoff/jolic.toml -j 8`, as its benches printed them in their logs. Every figure is from the
schematic: the blocks are hand-written netlists with junction areas and estimated wire loads, and nothing is
extracted yet. Jitter, cold start, relock and the tracking bandwidth are from the phase-domain model fitted at
each corner to the transistor benches, with the logic's own filter. Rows that are not met, or not built, stand
in `signoff/pending` with their reasons.

| row | limit | typical | slow | fast | run | status |
|---|---|---|---|---|---|---|
| range_low, MHz | at most 400 | 266.2 | 191.7 | 373.5 | oscillator bench, every band at both fine ends | met |
| range_high, MHz | at least 800 | 1202.9 | 982.4 | 1489.2 | oscillator bench | met |
| band_overlap, % | at least 25 | 50.6 | 39.4 | 57.8 | oscillator bench | met |
| period drift, fine steps (DR19) | | 0.008 | 0.017 | 0.0008 | oscillator bench, period at 100 ns against 300 ns | |
| lock_typical | 1 | 1 | | | loop bench: settling run in the model and the transistor run with a 100 ps step | met |
| lock | 1 at every corner | 1 | 1 | 1 | loop bench, with the TDC's word in the residue's window at every locked edge | met |
| static_phase_error, ps | at most 25 | 11.9 | 36.3 | 0.9 | loop bench, reference pin to phase 0 pin, settled before the step | open (slow) |
| ref_spur, dBc | at most -30 | -34.6 | -30.9 | -32.7 | loop bench, the locked stretch before the step | met |
| power, mW | at most 20 | 13.9 | (13.0) | (15.8) | loop bench, analog supply, all phases into their lane loads | met |
| model_agreement, % | at most 20 | 8.0 | 18.5 | 16.9 | loop bench, step decay on transistors against the model, each from its own settled level | met |
| jitter, ps (model) | at most 10 | 5.10 | 5.82 | 4.30 | model bench, worse of x8 and x16 | met |
| cold_start, us (model) | at most 40 | 36.9 | 36.0 | 33.4 | model bench, the logic in cocotb around the corner's plant | met |
| relock, us (model) | at most 10 | 5.94 | 6.30 | 5.94 | model bench | met |
| tracking_bandwidth, kHz (model) | at most 500 | 341 | 323 | 205 | model bench, every width code in x8 and x16 | met |
| injection_beta_low | at least 0.3 | 0.419 | 0.436 | 0.580 | pulse bench, smallest beta over the four width steps | met |
| injection_beta_high | at most 0.7 | 0.607 | 0.595 | 0.606 | pulse bench, largest beta | met |
| trim_reach, ps | at least 156 | 394.9 | 433.8 | 366.8 | pulse bench, lock point's travel over the 16 width codes | met |
| phase_spacing, ps | at most 8 | | | | phases bench | not built |
| logic_bench | 0 | 0 | | | logic bench with the model's plants | met |
| reset_unknowns | 0 | 0 | | | logic bench, Icarus reset test | met |
| route_violations | 0 | 0 | | | flow bench, sky130hd | met |
| setup_slack, ns | at least 0 | | 0.277 | | flow bench, 5 % derate | met |
| hold_slack, ns | at least 0 | | | 0.128 | flow bench, 5 % derate | met |

The loop on transistors is judged by the two runs that the specification allows where the whole settling run
would take over 30 minutes a corner. The settling run is the phase-domain model fitted at the corner from the
oscillator, pulse and TDC measurements, with the logic's tracking filter copied bit for bit and its lock rule.
The transistor run is the whole deck with the RTL in the loop through `d_cosim`. It starts from settled node
voltages (the ring's, settled at the calibrated band, select, width and nearest half step, over the TDC's settled
chip state), with the logic loading the presets that the calibration found and phase 0 placed near where the
settling run ends, and after four injected reference edges the reference steps by 100 ps. `loop.locked` needs
eight phase 0 edges in every reference period, the prescaler at 32 periods, a correction of the right sign
after the step, and the TDC's sampled word inside the residue's window at every locked edge. The static phase
error is the settled port-to-port offset before the step, and the model error compares the step's decay on
transistors with the model's, each read from its own level before the step.

The loop locked on transistors at all three corners, with the TDC's word in the window at all four locked edges
of each. Before commit da3bf83 the phase sampler read its word 2 to 4 eighths of a period late, so in lock the
residue sat at -16 and tracking walked the fine code away; a nine-edge run hid it. Its taps now reach it through
copies of its write pulse's path (design failures, tdc). With tracking acting, the loop holds phase 0 where the
TDC reads zero, which at slow lies 56 ps early: the static error there is 36.3 ps against 25, which stays open.
The model's response is scaled and placed by a fit to the pulse train's own pulses, and its step response is
8.0, 18.5 and 16.9 % off the transistors' at tt, slow and fast. The loop bench took 3,630, 3,407 and 4,380 s of
CPU at tt, slow and fast, with a peak of 1,804 MB; at fast it took 73 minutes with about fifteen processes on
eight cores, so its time-out is 100 minutes.

Two planted faults stand in `signoff/jolic.toml`, each a patch that the sign-off applies to a copy of the
project. In `tests/faults/residue_sign.patch` the residue reaches the tracking filter with its sign inverted, and
the logic bench must catch it. In `tests/faults/injection_source.patch` phase 0's injection source is drawn as one
unit in place of six, and the pulse bench's `injection_beta_low` must catch it. The CI run of commit da3bf83 caught
both. That run took 88 minutes: 73 in the benches and 14 in the faults. Every transient deck solves with KLU,
which, with the other cuts in the design failures (CI time), took the loop bench at slow from 4,329 s of CPU (CI
run of 7257eaf) to 3,407 s.

The phase response of one pulse (first plot below) crosses zero once a period, so the ring has one lock point,
and the trim curve (second) moves that point by 395 ps over the sixteen width codes at tt, against T/8 of 156 ps.
Both plots, the lock transient with the model beside it and the phase noise are from the CI run of da3bf83 at tt.
`make lock` shows an injection lock on the ring deck at tt from single pulses at the reference rate. On commit
3863255 it ran for 29 minutes on a loaded machine (22 minutes of CPU). The corner crossings are in
`doc/crossings.rst`: every block works at all four (`make crossings` on commit 77be236, with the delay-matched
sampler taps).

![phase response](doc/prc.png)
![trim](doc/trim.png)
![lock](doc/lock.png)
![phase noise](doc/phase_noise.png)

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
| `make lock` | runs an injection lock at 800 MHz at typical on transistors and writes `doc/lock.png` (about 22 minutes of CPU) |
| `make test` | runs everything that CI runs: pytest, the logic's bench, the lock comparison and `signoff run` on every configuration |
| `make osc` | runs the oscillator bench at typical and writes `doc/tuning.png` |
| `make loop` | the loop bench at one corner, as CI runs it (`CORNER=fast` by default; in the CI run of da3bf83 it took 73 minutes at fast and locked with 0.9 ps of static error) |
| `make trim400` | the trim curve at 400 MHz at the fast corner (on commit c0dd5d0 it moved 363 ps against T/8 of 312 ps, monotonic) |
| `make crossings` | every block once at the four corner crossings, outside CI |
| `make tables` | regenerates the device tables |

The test command is `make test`. CI runs `.ci/run`, which installs the packages it uses and calls it.
