"""Decks around jolic_analog: the reference source, code drivers and lane loads."""

import re
from pathlib import Path

import numpy as np

from . import measure
from .spice import includes

VCTL_BITS = {"coarse": 5, "fine": 6, "sel": 3, "width": 5}
LANES_PER_PHASE = 4


def code_pins():
    """Control pins in the order jolic_analog and jolic_ring take them."""
    pins = []
    for name, bits in VCTL_BITS.items():
        pins += [f"{name}{k}" for k in range(bits)]
        if name == "fine":
            pins.append("fine_half")
    return pins


def analog_pins():
    pins = ["ref_in"] + [f"phase{k}" for k in range(8)] + code_pins()
    pins += ["inj_en", "pre_en", "bias_en", "ref_clk", "pre_clk", "done"]
    pins += [f"ph{k}" for k in range(8)] + [f"th{k}" for k in range(32)] + ["vdd", "vddd", "vss"]
    return pins


def reference_pwl(rises, vdd, high=4e-9, edge=200e-12):
    """Reference pin drive: 10-90 % edges of `edge`, high for `high` after each rise (one time, or
    one for each rise)."""
    points = [(0.0, 0.0)]
    ramp = edge / 0.8
    highs = np.broadcast_to(np.asarray(high, dtype=float), (len(rises),))
    for rise, length in zip(rises, highs):
        start = rise - ramp / 2
        fall = start + length
        points += [(start, 0.0), (start + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def code_pwl(schedule, bit, vdd, edge=50e-12):
    """A code bit held by sources: schedule is [(time, code), ...] in order."""
    points = []
    level = None
    for time, code in schedule:
        value = vdd * ((int(code) >> bit) & 1)
        if level is None:
            points.append((0.0, value))
        elif value != level:
            points += [(time, level), (time + edge, value)]
        level = value
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def source(device, node, schedule, bit, vdd):
    """A held level as a DC source, a changing one as a piecewise-linear source."""
    points = code_pwl(schedule, bit, vdd).split()
    if len(points) == 2:
        return f"{device} {node} 0 {points[1]}"
    return f"{device} {node} 0 pwl({' '.join(points)})"


def schedule_const(value):
    return [(0.0, value)]


# The pulse generator's lines into the core between reference edges: windows closed, main switches
# closed, the edge at rest
EDGE_LINES = ("edge_a", "edge_b")
CORE_LINES = [f"win{k}" for k in range(4)] + [f"main{k}" for k in range(4)] + list(EDGE_LINES)
IDLE_LINES = ["vss"] * 4 + ["vdd"] * 4 + ["vss", "vdd"]


def held_lines(ground="vss", supply="vdd"):
    """The core's lines held at their idle levels through kit resistors, each with 10 fF, for decks
    without the pulse generator."""
    rails = {"vss": ground, "vdd": supply}
    lines = []
    for line, level in zip(CORE_LINES, IDLE_LINES):
        lines += [f"xhold_{line} {rails[level]} {line} {ground} sky130_fd_pr__res_high_po_1p41 l=1",
                  f"cw_{line} {line} {ground} 10f"]
    return lines


def ring_only(corner, title, body, control):
    """The oscillator with its bias and the eight phase buffers as its loads, for frequency alone;
    control holds the lines between .control and .endc."""
    vdd = corner.vdd
    lines = [f"* {title}", includes(corner, "dco.spice"), "",
             f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0", "",
             "* bias and code lines through kit buffers, as in jolic_analog",
             "xb_bias_en bias_en vss vss vddd vddd bias_en_b sky130_fd_sc_hd__buf_2",
             "xbias bias_en_b vbn vdd vss bias"]
    codes = [f"fine{k}" for k in range(6)] + [f"coarse{k}" for k in range(5)]
    for code in codes:
        lines.append(f"xb_{code} {code} vss vss vddd vddd {code}_b sky130_fd_sc_hd__buf_2")
    lines.append("xdco " + " ".join([f"p{k}" for k in range(8)] + IDLE_LINES
                                    + [f"fine{k}_b" for k in range(6)] + ["vss"] + [f"coarse{k}_b" for k in range(5)]
                                    + ["vbn", "vdd", "vss", "dco"]))
    for k in range(8):
        lines.append(f"xphase{k} p{k} p{(k + 4) % 8} phase{k} tap{k} vdd vss vbn phase_buffer")
        lines.append(f"cw_phase{k} phase{k} vss 60f")
    lines += [""] + body
    lines += ["", f".ic v(p0)={vdd - 0.5:.3f} v(p4)={vdd:.3f}"]
    lines += ["", ".control", "set filetype=binary"] + list(control) + ["rusage totcputime", ".endc", ".end", ""]
    return "\n".join(lines)


# Decks that run many settings from one saved state

RING_PINS = (["ref_in", "ref_int"] + [f"phase{k}" for k in range(8)] + [f"tap{k}" for k in range(8)]
             + code_pins() + ["inj_en", "bias_en", "vdd", "vddd", "vss"])
CODE_NAMES = tuple(VCTL_BITS) + ("fine_half", "inj_en", "bias_en", "pre_en")
REF_RAMP = 250e-12
REF_HIGH = 3e-9
NO_EDGE = 1e-6

# TDC and prescaler inputs seen from the taps in jolic_analog, for decks that leave those blocks out
TAP_LOAD = {0: 10e-15, **{k: 2e-15 for k in range(1, 8)}}


def code_values(codes):
    """{pin: 0 or 1} for every bit of the codes given as {name: value}."""
    values = {}
    for name, value in codes.items():
        bits = VCTL_BITS.get(name, 1)
        if name not in CODE_NAMES:
            raise ValueError(f"{name} is not a control code")
        if not 0 <= int(value) < 1 << bits:
            raise ValueError(f"{name} = {value} does not fit in {bits} bits")
        for bit in range(bits):
            pin = f"{name}{bit}" if name in VCTL_BITS else name
            values[pin] = (int(value) >> bit) & 1
    return values


def parameters(codes, ref_time=NO_EDGE):
    """One run's settings: every code bit's level and the reference edge's time."""
    return {"codes": code_values(codes), "ref_time": ref_time}


def code_sources(vdd, codes, steps=None, edge=50e-12, schedules=None):
    """Code pins held by sources that a batch of runs alters between runs. A code in steps,
    {name: (time, value)}, changes to that value at that time instead, and a code in schedules,
    {name: [(time, value), ...]}, follows its list from the first value at time zero."""
    lines = []
    for name, schedule in (schedules or {}).items():
        pins = code_values({name: 0})
        lines += [source(f"v{pin}", pin, schedule, bit, vdd) for bit, pin in enumerate(pins)]
    codes = {name: value for name, value in codes.items() if name not in (schedules or {})}
    after = code_values({name: value for name, (_, value) in (steps or {}).items()})
    when = {pin: steps[name][0] for name in (steps or {}) for pin in code_values({name: 0})}
    for pin, level in code_values(codes).items():
        if pin in after and after[pin] != level:
            start, stop = vdd * level, vdd * after[pin]
            lines.append(f"v{pin} {pin} 0 pwl(0 {start:.4g} {when[pin]:.6e} {start:.4g} "
                         f"{when[pin] + edge:.6e} {stop:.4g})")
        else:
            lines.append(f"v{pin} {pin} 0 {vdd * level:.4g}")
    return lines


def single_edge(ref_time, vdd):
    """Points of one reference edge at ref_time through the benches' 200 ps edge."""
    return (f"0 0 {ref_time:.9e} 0 {ref_time + REF_RAMP:.9e} {vdd:.4g} {ref_time + REF_HIGH:.9e} {vdd:.4g} "
            f"{ref_time + REF_HIGH + REF_RAMP:.9e} 0")


def single_reference(vdd, ref_time=NO_EDGE):
    """One reference edge through the pin's 50 ohm, moved between runs by a batch."""
    return [f"vref ref_src 0 pwl({single_edge(ref_time, vdd)})", "rref ref_src ref_in 50"]


def train_reference(rises, vdd, high=2.5e-9):
    return [f"vref ref_src 0 pwl({reference_pwl(rises, vdd, high=high)})", "rref ref_src ref_in 50"]


def lanes():
    lines = ["* lane loads and 60 fF of wire on every phase"]
    for k in range(8):
        lines += [f"xlane{k}_{lane} phase{k} vdd vss lane_sampler" for lane in range(LANES_PER_PHASE)]
        lines.append(f"cw_phase{k} phase{k} vss 60f")
    return lines


RING_CODES = {"coarse": 0, "fine": 0, "fine_half": 0, "sel": 0, "width": 0, "inj_en": 0, "bias_en": 1}


def half_steps(schedule):
    """Schedules of the fine and fine_half codes from one of fine codes in half steps."""
    return {"fine": [(time, code // 2) for time, code in schedule],
            "fine_half": [(time, code % 2) for time, code in schedule]}


def ring_deck(corner, title, codes, reference, state=None, steps=None, schedules=None, supply=None):
    """jolic_ring with its lane loads, the taps loaded as the tdc and prescaler load them. supply, a
    source's value such as a pwl(...), drives the analog supply in place of the corner's level."""
    vdd = corner.vdd
    codes = dict(RING_CODES, **codes)
    lines = [f"* {title}", includes(corner, "dco.spice", "jolic_ring.spice"), "",
             f"vdd vdd 0 {supply or vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0", "",
             "xring " + " ".join(RING_PINS) + " jolic_ring", ""] + lanes() + [""]
    lines += ["* tdc and prescaler inputs on the taps"]
    lines += [f"ctap{k} tap{k} vss {load:.3g}" for k, load in TAP_LOAD.items()]
    lines += ["", "* codes and reference"] + code_sources(vdd, codes, steps, schedules=schedules) + reference
    lines += state_lines(state) if state else ["", f".ic v(xring.p0)={vdd - 0.5:.3f} v(xring.p4)={vdd:.3f}"]
    return "\n".join(lines) + "\n"


def pulse_deck(corner, title, codes, reference):
    """The reference buffer and pulse generator with the bias, each line loaded by the ring core's
    own realigning and switch devices. The core's tails are off, so the ring stands still and a
    pulse's timing costs a fraction of a run on the ring deck. Its loads and the nodes on its drains
    sit at their DC levels, which moves a pulse's edges by the same amount at every start delay."""
    vdd = corner.vdd
    codes = dict(RING_CODES, **codes)
    widths = [f"width{k}_b" for k in range(VCTL_BITS["width"])]
    selects = [f"sel{k}_b" for k in range(VCTL_BITS["sel"])]
    lines = [f"* {title}", includes(corner, "dco.spice"), "",
             f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0", "", "* code lines through kit buffers"]
    for pin in [name[:-2] for name in widths + selects] + ["inj_en", "bias_en"]:
        lines.append(f"xb_{pin} {pin} vss vss vddd vddd {pin}_b sky130_fd_sc_hd__buf_2")
    lines += ["", "* reference buffer, bias and pulse generator",
              "xrefbuf ref_in ref_int vdd vss refbuf", "cw_ref_int ref_int vss 8f",
              "xbias bias_en_b vbn vdd vss bias", "cw_vbn vbn vss 20f",
              "xpulse ref_int inj_en_b " + " ".join(widths + selects + CORE_LINES) + " vdd vss pulsegen",
              "", "* the ring core as the lines' load, tails off",
              "xcore " + " ".join([f"p{k}" for k in range(8)] + CORE_LINES) + " vss vss vss vss vss vss vss vss vdd vss ring_core"]
    lines += ["", "* codes and reference"] + code_sources(vdd, codes) + reference
    return "\n".join(lines) + "\n"


def batch(runs, saves, folder, vdd):
    """Control lines for several transient runs in one ngspice process.

    runs: [(name, settings, stop, step)] with settings from parameters(). Each run sets its codes
    and its reference edge with alter, restarts from the deck's .ic state and writes
    folder/name.raw. Altering sources costs nothing, where a reset would parse the deck again.
    """
    lines = [".save " + " ".join(saves), ".control", "set filetype=binary"]
    for name, settings, stop, step in runs:
        lines += [f"alter v{pin} dc = {vdd * level:.4g}" for pin, level in settings["codes"].items()]
        lines += [f"alter @vref[pwl] = [ {single_edge(settings['ref_time'], vdd)} ]",
                  f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
                  f"write {Path(folder) / (name + '.raw')} " + " ".join(saves), "destroy all"]
    lines += ["rusage totcputime", ".endc", ".end", ""]
    return "\n".join(lines)


def run_control(stop, step, saves, raw):
    """Control lines for one transient run of the deck as it stands."""
    return "\n".join([".save " + " ".join(saves), ".control", "set filetype=binary",
                      f"tran {step:.3e} {stop:.6e} 0 {step:.3e}", f"write {raw} " + " ".join(saves),
                      "rusage totcputime", ".endc", ".end", ""])


def state_control(stop, step, raw):
    """Control lines for a run that keeps only its last few points, every node, for a later .ic."""
    return "\n".join([".control", "set filetype=binary",
                      f"tran {step:.3e} {stop:.6e} {stop - 3 * step:.6e} {step:.3e}",
                      f"write {raw}", "rusage totcputime", ".endc", ".end", ""])


# Phase probe on a state run, which keeps only its last points: the two integrators carry the
# port-to-port error of the chosen edges to the end of the run. Each integrates, at 1 mA into
# 1 pF, how long its pin sits above half supply inside a window of half a ring period around every
# chosen edge, so their difference is the sum of the edges' errors at 1 V a nanosecond. The smooth
# threshold keeps the step size at the pins' edges what the ring needs anyway.
PROBE_NODES = ("probe_ref", "probe_phase")
PROBE_RATE = 1e9


def phase_probe(rises, period, vdd, ramp=10e-12):
    points = [(0.0, 0.0)]
    for rise in rises:
        start = rise - period / 4 - ramp / 2
        points += [(start, 0.0), (start + ramp, 1.0), (start + period / 2, 1.0), (start + period / 2 + ramp, 0.0)]
    window = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    lines = ["", "* phase probe", f"vprobe_window probe_window 0 pwl({window})"]
    for node, pin in zip(PROBE_NODES, ("ref_in", "phase0")):
        lines += [f"b{node} 0 {node} i=1m*v(probe_window)*(0.5+0.5*tanh((v({pin})-{vdd / 2:.4g})/{0.1 * vdd:.4g}))",
                  f"c{node} {node} 0 1p", f"r{node} {node} 0 1e15"]
    lines.append(".ic " + " ".join(f"v({node})=0" for node in PROBE_NODES))
    return "\n".join(lines) + "\n"


def probe_error(state, edges):
    """Mean port-to-port error of the probed edges, taking the probe's nodes out of the state."""
    reference, phase = (state.pop(node) for node in PROBE_NODES)
    state.pop("probe_window", None)
    return (reference - phase) / PROBE_RATE / edges


# Nodes that a saved state leaves to the operating point: the reference source and pin, and the
# width lines, which must follow the width code of every run. Every other node is held, the other
# code lines too, because the operating point then converges without gmin stepping at the fast
# corner. A code that a run changes switches its lines at time zero.
STATE_SKIP = re.compile(r"^(ref_src|ref_in|(xchip\.)?(width[0-4]|xring\.width[0-4]_b))$")


def read_state(raw):
    """Node voltages at the end of a state run, without device-internal nodes."""
    trace = measure.read_raw(raw)
    state = {}
    for name, values in trace.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" in node or node.startswith("m.") or STATE_SKIP.match(node):
            continue
        state[node] = float(values[-1])
    if not state:
        raise ValueError(f"no node voltages in {raw}")
    return state


def chip_state(state):
    """A ring deck's state renamed for a deck with jolic_analog as xchip."""
    pins = set(analog_pins())
    renamed = {}
    for node, value in state.items():
        top = node.split(".")[0]
        if node.startswith("xlane") or node in pins:
            renamed[node] = value
        elif top == node or node.startswith("xring."):
            renamed[f"xchip.{node}"] = value
    return renamed


def state_lines(state):
    return [""] + [f".ic v({node})={value:.6g}" for node, value in sorted(state.items())]


def chip_deck(corner, title, codes, reference, state=None, body=(), own_state=False):
    """jolic_analog with lane loads and the logic's input loads; codes as parameters unless the
    body drives them. state is a ring deck's, renamed into the chip, or with own_state a chip
    deck's own."""
    vdd = corner.vdd
    lines = [f"* {title}", includes(corner, "dco.spice", "jolic_ring.spice", "jolic_analog.spice"), "",
             "* supplies: analog, and the logic's buffer cells apart",
             f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0", "",
             "xchip " + " ".join(analog_pins()) + " jolic_analog", ""] + lanes()
    lines += ["", "* digital outputs into the logic's inputs"]
    for node in ["ref_clk", "pre_clk", "done"] + [f"ph{k}" for k in range(8)] + [f"th{k}" for k in range(32)]:
        lines.append(f"cw_{node} {node} vss 2f")
    lines += [""]
    if codes:
        codes = {**RING_CODES, "pre_en": 0, **codes}
        lines += ["* codes"] + code_sources(vdd, codes)
    lines += ["", "* reference"] + list(reference) + [""] + list(body)
    if state:
        lines += state_lines(state if own_state else chip_state(state))
    else:
        lines += ["", f".ic v(xchip.xring.p0)={vdd - 0.5:.3f} v(xchip.xring.p4)={vdd:.3f}"]
    return "\n".join(lines) + "\n"
