"""Decks around jolic_analog: the reference source, code drivers and lane loads."""

import numpy as np

from .spice import includes

VCTL_BITS = {"coarse": 5, "fine": 6, "sel": 3, "width": 4}
LANES_PER_PHASE = 4
THRESHOLD = 0.5


def analog_pins():
    pins = ["ref_in"] + [f"phase{k}" for k in range(8)]
    for name, bits in VCTL_BITS.items():
        pins += [f"{name}{k}" for k in range(bits)]
    pins += ["inj_en", "pre_en", "bias_en", "ref_clk", "pre_clk", "done"]
    pins += [f"ph{k}" for k in range(8)] + [f"th{k}" for k in range(32)] + ["vdd", "vddd", "vss"]
    return pins


def reference_pwl(rises, vdd, high=4e-9, edge=200e-12):
    """Reference pin drive: 10-90 % edges of `edge`, high for `high` after each rise."""
    points = [(0.0, 0.0)]
    ramp = edge / 0.8
    for rise in rises:
        start = rise - ramp / 2
        fall = start + high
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


def code_sources(schedules, vdd, skip=()):
    """Voltage sources on the control pins; the kit buffers inside jolic_analog drive the blocks."""
    lines = []
    for name, bits in VCTL_BITS.items():
        if name in skip:
            continue
        for bit in range(bits):
            lines.append(source(f"v{name}{bit}", f"{name}{bit}", schedules[name], bit, vdd))
    for name in ("inj_en", "pre_en", "bias_en"):
        if name in skip:
            continue
        lines.append(source(f"v{name}", name, schedules[name], 0, vdd))
    return lines


def source(device, node, schedule, bit, vdd):
    """A held level as a DC source, a changing one as a piecewise-linear source."""
    points = code_pwl(schedule, bit, vdd).split()
    if len(points) == 2:
        return f"{device} {node} 0 {points[1]}"
    return f"{device} {node} 0 pwl({' '.join(points)})"


def chip(corner, title, body, stop, max_step, saves, ring_start=True):
    """The whole analog deck: supplies, the chip, lane loads, the bench's own lines and the run."""
    vdd = corner.vdd
    lines = [f"* {title}", includes(corner, "dco.spice", "jolic_analog.spice"), "",
             "* supplies: analog, and the logic's buffer cells apart",
             f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0", "",
             "xchip " + " ".join(analog_pins()) + " jolic_analog", "",
             "* lane loads and 60 fF of wire on every phase"]
    for k in range(8):
        for lane in range(LANES_PER_PHASE):
            lines.append(f"xlane{k}_{lane} phase{k} vdd vss lane_sampler")
        lines.append(f"cw_phase{k} phase{k} vss 60f")
    lines += ["", "* digital outputs into the logic's inputs"]
    for node in ["ref_clk", "pre_clk", "done"] + [f"ph{k}" for k in range(8)] + [f"th{k}" for k in range(32)]:
        lines.append(f"cw_{node} {node} vss 2f")
    lines += [""] + body
    if ring_start:
        # kick the ring out of its balanced point, which a simulator can hold forever
        lines += ["", ".ic v(xchip.p0)=" + f"{vdd - 0.5:.3f}" + f" v(xchip.p4)={vdd:.3f}"]
    lines += ["", ".control", "set filetype=binary", f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
              "write bench.raw " + " ".join(saves), "rusage totcputime", ".endc", ".end", ""]
    return "\n".join(lines)


def schedule_const(value):
    return [(0.0, value)]


def port_saves():
    return ["v(ref_in)", "v(phase0)", "i(vdd)", "v(done)"] + [f"v(th{k})" for k in range(32)] \
        + [f"v(ph{k})" for k in range(8)]


def thermometer_codes(trace, times, vdd):
    """TDC codes read off the th outputs at the given times (count of ones)."""
    t = trace["time"]
    codes = []
    for time in times:
        index = min(np.searchsorted(t, time), len(t) - 1)
        codes.append(sum(int(trace[f"v(th{k})"][index] > vdd / 2) for k in range(32)))
    return np.array(codes)


def ring_only(corner, title, body, stop, max_step, saves):
    """The oscillator with its bias and the eight phase buffers as its loads, for frequency alone."""
    vdd = corner.vdd
    lines = [f"* {title}", includes(corner, "dco.spice"), "",
             f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0", "",
             "* bias and code lines through kit buffers, as in jolic_analog",
             "xb_bias_en bias_en vss vss vddd vddd bias_en_b sky130_fd_sc_hd__buf_2",
             "xbias bias_en_b vbn vdd vss bias"]
    codes = [f"fine{k}" for k in range(6)] + [f"coarse{k}" for k in range(5)]
    for code in codes:
        lines.append(f"xb_{code} {code} vss vss vddd vddd {code}_b sky130_fd_sc_hd__buf_2")
    lines.append("xdco " + " ".join([f"p{k}" for k in range(8)] + ["vss"] * 8
                                    + [f"fine{k}_b" for k in range(6)] + [f"coarse{k}_b" for k in range(5)]
                                    + ["vbn", "vdd", "vss", "dco"]))
    for k in range(8):
        lines.append(f"xphase{k} p{k} p{(k + 4) % 8} phase{k} tap{k} vdd vss vbn phase_buffer")
        lines.append(f"cw_phase{k} phase{k} vss 60f")
    lines += [""] + body
    lines += ["", f".ic v(p0)={vdd - 0.5:.3f} v(p4)={vdd:.3f}"]
    lines += ["", ".control", "set filetype=binary", f"tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e}",
              "write bench.raw " + " ".join(saves), "rusage totcputime", ".endc", ".end", ""]
    return "\n".join(lines)
