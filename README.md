# jolic

jolic is an injection-locked receive clock for a four-lane SerDes on SKY130. It multiplies a 50 to 100 MHz
reference by 8, or a 25 to 50 MHz reference by 16, into eight phases 45 degrees apart between 400 and 800 MHz.
A four-stage CML ring runs near the target, and a narrow pulse on each reference edge pulls its phase back into
line. An all-digital loop, clocked by the reference, keeps the ring's free-running frequency in the middle of the
lock range by trimming its fine code.

```
 ref_in ─► refbuf ─┬─► pulsegen ─► inj[7:0] ─┐                 ┌─► phase_buffer x8 ─► phase[7:0] ─► 4 lanes
                   │                          ▼                 │        └─ tap x8 ─► tdc, prescaler
                   │        bias ─► ┌──── ring_core (4 CML stages, 8 injection nodes, 6-bit fine loads)
                   │                └──── coarse_bank (5-bit MIM)
                   ├─► tdc start: eight-phase sampler and 32-stage vernier on phase 0
                   └─► ref_clk ─► jolic_ctrl (SystemVerilog) ◄── tdc code, sampled phases, prescaler count
                                  │ coarse, fine, sel, width, inj_en, pre_en, bias_en
                                  └─► lock, lol, registers
```

## Results

The figures below come from two sets of runs of commit fad801f (the benches have not changed since; only
bench time limits, documents and open items have). The loop, model, logic and flow figures come from one whole
CI run (`.ci/run` on a clean clone), which ran `signoff run signoff/jolic.toml` and ended `SIGNOFF FAIL`: the
oscillator bench ran past its 20-minute limit under the full load, and `lock_typical` was not met. The
oscillator figures come from `signoff sim signoff/jolic.toml osc` at each corner, run after the limit was raised,
on a work tree whose phase buffer had a 70 kohm detector feedback resistor in place of the committed 120 kohm
(that resistor sits behind the buffer's input pair and does not load the ring).
Every figure is from the schematic: the blocks are hand-written netlists with junction areas and estimated wire
loads, and nothing is extracted yet. Rows that are not met, or not built, stand in `signoff/pending` with their
reasons.

| row | limit | typical | slow | fast | run | status |
|---|---|---|---|---|---|---|
| range_low, MHz | at most 400 | 266.5 | 192.0 | 373.8 | oscillator bench, every band at both fine ends | met |
| range_high, MHz | at least 800 | 1213.3 | 982.3 | 1511.7 | oscillator bench | met |
| band_overlap, % | at least 25 | 50.5 | 39.7 | 57.8 | oscillator bench | met |
| lock_typical | 1 | 0 | | | loop bench: settling run in the model and ten reference cycles on transistors | open |
| lock | 1 at every corner | 0 | not run | not run | loop bench | open |
| static_phase_error, ps | at most 25 | 171.8 | not run | not run | loop bench, transistor run, reference pin to phase 0 pin | open |
| ref_spur, dBc | at most -30 | -38.3 | not run | not run | loop bench, last six reference periods of the transistor run | typical met, corners open |
| power, mW | at most 20 | 12.9 | | | loop bench, transistor run, analog supply, all phases into their lane loads | met |
| model_agreement, % | at most 20 | 2068 | not run | not run | loop bench, transistor run against the model from the same start | open |
| tracking_bandwidth, kHz | at most 500 | 187 | not run | not run | model bench, gains chosen from the measured plant | typical met, corners open |
| jitter, cold_start, relock | | | | | model bench | not built |
| phase_spacing, ps | at most 8 | | | | phases bench | not built |
| logic_bench | 0 | | | | logic bench with the model | not built |
| reset_unknowns | 0 | 0 | | | Icarus reset test | met |
| route_violations | 0 | 0 | | | flow bench, sky130hd | met |
| setup_slack, ns | at least 0 | | 0.320 | 3.886 | flow bench, 5 % derate | met |
| hold_slack, ns | at least 0 | | 0.307 | 0.128 | flow bench, 5 % derate | met |

The loop on transistors is judged by the two runs that the specification allows where the whole settling run
would take over 30 minutes a corner. A ten-cycle transistor run takes about 15 minutes of CPU, so the whole
settling run would take well over that. The settling run is the phase-domain model fitted at the corner from the
oscillator, pulse and TDC measurements, with the logic's tracking filter copied bit for bit (a test runs both on
the same residues) and its lock rule. In the CI run it started 100 ps behind the settled point and locked at cycle
66. The transistor run is the whole deck with the RTL in the loop through `d_cosim`. It showed eight phase 0 edges
in every reference period and the prescaler at 32 periods, but it started at the loop's own lock point, about
170 ps after the reference, so there was no correction to show and `loop.locked` was 0. The bench's own CPU
time was 2485 s.

At typical one pulse of the chosen width removes about two thirds of the error (beta 0.65), and the TDC's LSB is
12.3 ps with its zero 8.0 ps from port alignment. The transistor loop settles 80 to 160 ps away from the lock point
that the calibration takes from the pulse run, which is why the static phase error, the model agreement and lock
itself are open. The attempts so far are listed in `doc/failures.rst`.

![lock](doc/lock.png)
![tuning](doc/tuning.png)

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and the levels above (`dco.spice`, `jolic_analog.spice`) |
| `rtl/` | the control logic in SystemVerilog |
| `model/jolic/` | the phase-domain model, calibration, measurement code and deck plumbing |
| `benches/` | the benches that the sign-off tool runs (`osc`, `model`, `loop`, `logic`, `flow`) |
| `scripts/` | device tables and plots |
| `tables/` | gm/ID and delay tables, generated by `scripts/device_tables.py` |
| `signoff/` | the sign-off configuration, an equal copy of the locked limits, and the open items |
| `doc/` | datasheet, design review, control logic and design failures |
| `tests/` | pytest cases and the logic's directed tests |

## Tools

The project needs the `signoff` command, which is the project's sign-off. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with
its reason. It also needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog 13, Yosys
with `read_slang`, OpenROAD-flow-scripts with the sky130hd platform, and the sky130A kit under `PDK_ROOT`.
Python packages are listed in `requirements.txt`.

## Use

| command | what it does |
|---|---|
| `make lock` | runs the 800 MHz lock at typical on transistors and writes `doc/lock.png` |
| `make osc` | runs the oscillator bench at typical and writes `doc/tuning.png` |
| `make test` | runs everything that CI runs: pytest, the logic's reset test, the lock comparison and `signoff run` on every configuration |
| `make tables` | regenerates the device tables |

The test command is `make test`. CI runs `.ci/run`, which installs the Python packages and calls it.
