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

The figures below come from one whole CI run (`.ci/run` on a clean clone of commit 933ccb5), which ran
`signoff run signoff/jolic.toml -j 8` and was still running when this page was written. The figures are those
that its benches printed in their logs, and "stopped" or "timed out" marks a bench that gave no figure there,
for the reason in `signoff/pending`. The phase noise plot is from the model bench at tt on commit 3863255, whose
circuit is the same. Every figure is from the schematic: the blocks are hand-written netlists with junction areas and estimated wire loads, and
nothing is extracted yet. Jitter, cold start, relock and the tracking bandwidth are from the phase-domain model
fitted at each corner to the transistor benches, with the logic's own filter. Rows that are not met, or not
built, stand in `signoff/pending` with their reasons.

| row | limit | typical | slow | fast | run | status |
|---|---|---|---|---|---|---|
| range_low, MHz | at most 400 | 266.2 | 191.7 | 373.5 | oscillator bench, every band at both fine ends | met |
| range_high, MHz | at least 800 | 1202.9 | 982.4 | 1489.2 | oscillator bench | met |
| band_overlap, % | at least 25 | 50.6 | 39.5 | 57.8 | oscillator bench | met |
| period drift, fine steps (DR19) | | 0.005 | 0.017 | 0.007 | oscillator bench, period at 100 ns against 300 ns | |
| lock_typical | 1 | 1 | | | loop bench: settling run in the model and the transistor run with a 100 ps step | met |
| lock | 1 at every corner | 1 | 1 | stopped | loop bench | open |
| static_phase_error, ps | at most 25 | 7.9 | 13.0 | stopped | loop bench, reference pin to phase 0 pin, settled before the step | open |
| ref_spur, dBc | at most -30 | -33.9 | -38.1 | stopped | loop bench, the locked stretch before the step | open |
| power, mW | at most 20 | 13.1 | (12.4) | | loop bench, analog supply, all phases into their lane loads | met |
| model_agreement, % | at most 20 | 25.3 | 20.8 | stopped | loop bench, step decay on transistors against the model | open |
| jitter, ps (model) | at most 10 | 5.9 | stopped | timed out | model bench, worse of x8 and x16 | open |
| cold_start, us (model) | at most 40 | 37.0 | stopped | timed out | model bench, the logic in cocotb around the corner's plant | open |
| relock, us (model) | at most 10 | 5.9 | 14.1 | timed out | model bench | open |
| tracking_bandwidth, kHz (model) | at most 500 | 256 | (264.7) | timed out | model bench, every width code in x8 and x16 | open |
| injection_beta_low | at least 0.3 | 0.290 | 0.304 | stopped | pulse bench, smallest beta over the four width steps | open |
| injection_beta_high | at most 0.7 | 0.536 | 0.516 | stopped | pulse bench, largest beta | open |
| trim_reach, ps | at least 156 | 386.9 | 422.0 | stopped | pulse bench, lock point's travel over the 16 width codes | open |
| phase_spacing, ps | at most 8 | | | | phases bench | not built |
| logic_bench | 0 | 0 | | | logic bench with the model's plants | met |
| reset_unknowns | 0 | 0 | | | logic bench, Icarus reset test | met |
| route_violations | 0 | 0 | | | flow bench, sky130hd | met |
| setup_slack, ns | at least 0 | | 0.267 | | flow bench, 5 % derate | met |
| hold_slack, ns | at least 0 | | | 0.088 | flow bench, 5 % derate | met |

The loop on transistors is judged by the two runs that the specification allows where the whole settling run
would take over 30 minutes a corner. The settling run is the phase-domain model fitted at the corner from the
oscillator, pulse and TDC measurements, with the logic's tracking filter copied bit for bit and its lock rule.
The transistor run is the whole deck with the RTL in the loop through `d_cosim`. It starts from the ring's
settled node voltages at the presets that the calibration found, with phase 0 where the settling run ends, and
after four injected reference edges the reference steps by 100 ps. `loop.locked` needs eight phase 0 edges in
every reference period, the prescaler at 32 periods and a correction of the right sign after the step. The
static phase error is the settled port-to-port offset before the step, and the model error compares the step's
decay on transistors with the model's from the same start.

At typical the transistor run locked: it started 58 ps from the reference, settled to 7 ps within three
reference periods, and after the 100 ps step came back with the right sign, eight phase 0 edges in every period
and the prescaler at 32.08 periods. The static phase error was 7.9 ps, the spur -33.9 dBc and the power 13.1 mW.
The model's decay differed from the transistors' by 25.3 % of the step (20.8 % at slow), because its injection-on
gain is 20 % off the transistors' (47.0 against 37.9 ps a code at tt, 55.7 against 69.6 at slow), so
model_agreement is open. At slow the loop locked too, with 13.0 ps of static error. At fast the whole analog deck
needs about five minutes a TDC run, and the loop bench then stopped in the beta fit of one width, which had
fewer than two points within T/16 of its zero. The model bench cannot finish its longer transfer there. The
loop bench took 3,719 s of CPU at tt and 3,298 s at slow, each with a peak of 1,620 MB.

The phase response of one pulse (first plot below) crosses zero once a period, so the ring has one lock point,
and the trim curve (second) moves that point by 387 ps over the sixteen width codes at tt, against T/8 of 156 ps. Both
plots are from the model bench at tt in `signoff run signoff/jolic.toml` on commit 3863255, whose circuit is the
one above. `doc/lock.png` is the transistor run at tt of the CI run of 933ccb5, with the model beside it. `make lock` shows
an injection lock on the ring deck at tt from single pulses at the reference rate. On commit 3863255 it ran for
29 minutes on a loaded machine (22 minutes of CPU).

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
| `make trim400` | the trim curve at 400 MHz at the fast corner |
| `make crossings` | every block once at the four corner crossings, outside CI |
| `make tables` | regenerates the device tables |

The test command is `make test`. CI runs `.ci/run`, which installs the packages it uses and calls it.
