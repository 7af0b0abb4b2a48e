"""Phase noise and integrated jitter of the locked clock, estimated from simulated sensitivities and device noise."""

import csv
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import calibrate, decks, injection, measure
from .model import LoopFilter, Plant, injection_transfer, simulate, tracking_bandwidth
from .spice import ROOT, SimulationError, kit_cells, run

F_OUT = 800e6
BAND_EDGES = (10e3, 50e6)
# the ref_spur row's limit, the bound on the reference line where a bench measures no spur
SPUR_BOUND_DBC = -30.0

# the sigma-delta modulator dithers the fine code in half steps, with the half-step load
DITHER_STEP = 0.5
FINE_MID = 32
RING_NODES = 8

# ring kicks
KICK_START = 30e-9
KICK_HALF_WIDTH = 10e-12
KICK_CHARGE = 1e-15
KICK_COUNT = 24
KICK_GAP = 5.464
LINEARITY_KICKS = 3
LINEARITY_RATIO = 2.0
LINEARITY_LIMIT = 0.05
SKIP_CYCLES = 2
GRID_ORDER = 3
STEPS_PER_CYCLE = 200
HARMONICS = 6
SNAPSHOTS = 32

# frequency search
SEARCH_WINDOW = 10e-9
SEARCH_STEP = 10e-12
SEARCH_BANDS = (0, 8)
SETTLE_TIME = 30e-9
SETTLE_STEPS = 100
SETTLE_CYCLES = 8
PHASE_GAP_LIMIT = 0.12

# vbn's capacitor in the ring noise runs, free and held, and how far a held run may read above a free one
VBN_FREE = 1e-18
VBN_HELD = 1.0
VBN_HOLD_SLACK = 0.01

# ring's frequency against vbn: an offset either way at the loads, and the settled stretch measured
VBN_OFFSET = 2e-3
VBN_RUN_TIME = 100e-9
VBN_SETTLED_FROM = 50e-9

# injected path
PATH_SPACING = 2.5e-9
PATH_HIGH = 1.2e-9
PATH_FIRST = 1.5e-9
PATH_STEP = 10e-12
PATH_KICK_CHARGE = 0.2e-15
PATH_KICK_HALF_WIDTH = 5e-12
PATH_FLOOR_LIMIT = 0.05
WIDTH_CODE = 16
SELECT_CODE = 0

NOISE_SWEEP = "dec 20 1e3 1e10"
# Transient decks solve with KLU (faster than ngspice's default Sparse 1.3); .noise decks keep Sparse,
# since KLU breaks .noise
TRANSIENT_OPTIONS = ".option num_threads=1 method=trap klu"

# bit-true check of the loop's share
BIT_TRUE_CENTRES = (31.5, 31.2, 30.9)
BIT_TRUE_CYCLES = 2 ** 16
BIT_TRUE_SETTLE = 4000
BIT_TRUE_SEGMENT = 2 ** 12

# multiples of the reference whose ring noise folds onto the band
ALIASES = 100


# Netlist reading

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Every .subckt of a netlist as {name: (ports, element lines)}, names in lower case."""
    cells, current = {}, None
    for line in _logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise SimulationError(".ends without .subckt in a netlist")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not words[0].startswith("."):
            current[2].append(line.lower())
    if current is not None:
        raise SimulationError(f"subcircuit {current[0]} has no .ends")
    return cells


def element_nodes(line):
    """Nodes of one element line, and the subcircuit it calls (None for a primitive)."""
    words = line.split()
    kind = words[0][0]
    if kind == "x":
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise SimulationError(f"instance without nodes: {line}")
        return positional[:-1], positional[-1]
    if kind in "rclvid":
        return words[1:3], None
    if kind == "m":
        return words[1:5], None
    if kind in "egfhb":
        return words[1:3], None
    raise SimulationError(f"element kind {kind!r} is not read by the noise benches: {line}")


def internal_nodes(cells, cell, prefix, outer=None):
    """Hierarchical names of every node inside an instance of `cell`, as ngspice flattens them."""
    if cell not in cells:
        raise SimulationError(f"subcircuit {cell} is not in the netlist")
    ports, lines = cells[cell]
    outer = outer or {}
    names = {}

    def name_of(node):
        if node in ports:
            return outer.get(node, node)
        if node in ("0", "gnd"):
            return "0"
        names.setdefault(node, f"{prefix}.{node}")
        return names[node]

    nested = []
    for line in lines:
        nodes, called = element_nodes(line)
        mapped = [name_of(node) for node in nodes]
        if called in cells:
            nested.append((line.split()[0], called, dict(zip(cells[called][0], mapped))))
    found = list(names.values())
    for instance, called, mapping in nested:
        found += internal_nodes(cells, called, f"{prefix}.{instance}", mapping)
    return found


def instance(cells, cell, name, connect):
    """An instance line with its ports connected by name; a port the bench does not know is an error."""
    if cell not in cells:
        raise SimulationError(f"subcircuit {cell} is not in the netlist")
    missing = [port for port in cells[cell][0] if port not in connect]
    if missing:
        raise SimulationError(f"{cell} has ports the noise benches do not drive: {', '.join(missing)}")
    return f"{name} " + " ".join(connect[port] for port in cells[cell][0]) + f" {cell}"


def input_stages(cells, cell, port, net, prefix):
    """The elements of `cell` that touch `port`, copied with their other nodes renamed, as its load on `net`."""
    ports, lines = cells[cell]
    touching = [line for line in lines if port in element_nodes(line)[0]]
    if not touching:
        raise SimulationError(f"nothing in {cell} connects to {port}")
    copied = []
    for line in touching:
        words = line.split()
        nodes, called = element_nodes(line)
        renamed = []
        for node in nodes:
            if node == port:
                renamed.append(net)
            elif node in ("vdd", "vss", "0"):
                renamed.append(node)
            else:
                renamed.append(f"{prefix}_{node}")
        rest = words[1 + len(nodes):]
        copied.append(" ".join([f"{words[0][0]}{prefix}_{words[0]}"] + renamed + rest))
    return copied


def design_cells(corner):
    """Every block's subcircuit at the corner, and the oscillator level above ring_core and coarse_bank."""
    text = Path(corner.netlist).read_text() + "\n" + (ROOT / "spice" / "dco.spice").read_text()
    return subcircuits(text)


# Ring with its loads

def code_levels(band, fine, vdd):
    """Band and fine code pins of the ring benches, with fine_half low."""
    levels = {f"vcoarse{bit}": vdd * ((band >> bit) & 1) for bit in range(5)}
    levels.update({f"vfine{bit}": vdd * ((fine >> bit) & 1) for bit in range(6)})
    levels["vfine_half"] = 0.0
    return levels


def dco_ports():
    connect = {"vbn": "vbn", "vdd": "vdd", "vss": "vss", "fh": "fine_half_b"}
    connect.update({f"p{k}": f"p{k}" for k in range(8)})
    connect.update({line: line for line in decks.CORE_LINES})
    connect.update({f"f{k}": f"fine{k}_b" for k in range(6)})
    connect.update({f"c{k}": f"coarse{k}_b" for k in range(5)})
    return connect


def ring_circuit(corner, cells, band, fine, lanes=False, vbn_offset=False):
    """Bias, oscillator and the eight phase buffers, with the pulse generator's lines held idle: the
    windows low, the main switches high, edge_a low and edge_b high.

    Without lanes each buffer drives its 60 fF of wire alone. The lane samplers sit behind the
    buffers' input pairs and make a run four to five times slower, so the benches leave them out. At
    typical, band 4, fine 32, they moved the ring's period by under 0.001 ps and left the noise into a
    ring node unchanged to four digits. With vbn_offset the bias drives vbn through a source, voffset,
    which sets every load's vbn apart from the bias's own.
    """
    vdd = corner.vdd
    lines = [f".include {corner.header}", f".include {corner.netlist}",
             f".include {kit_cells(corner.folder, ['sky130_fd_sc_hd__buf_2'])}",
             f".include {ROOT / 'spice' / 'dco.spice'}", "",
             f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0", "",
             "* bias, enabled through a kit buffer",
             f"vbias_en bias_en 0 {vdd}",
             "xb_bias_en bias_en vss vss vddd vddd bias_en_b sky130_fd_sc_hd__buf_2",
             f"xbias bias_en_b {'vbn_bias' if vbn_offset else 'vbn'} vdd vss bias",
             "* estimated wire, 200 um bias spine",
             "cw_vbn vbn vss 20f", "", "* oscillator"]
    if vbn_offset:
        lines[-2:-2] = ["voffset vbn vbn_bias dc 0"]
    lines.append(instance(cells, "dco", "xdco", dco_ports()))
    lines += ["", "* the pulse generator's lines held through kit resistors, near its drive: windows closed,",
              "* main switches closed, the edge at rest"]
    lines += decks.held_lines()
    lines += ["", "* code lines through kit buffers"]
    for source, level in code_levels(band, fine, vdd).items():
        node = source[1:]
        lines.append(f"{source} {node} 0 {level:g}")
        lines.append(f"xb_{node} {node} vss vss vddd vddd {node}_b sky130_fd_sc_hd__buf_2")
    lines += ["", "* phase buffers into 60 fF of wire" + (" and four lane samplers each" if lanes else "")]
    for k in range(8):
        lines.append(f"xphase{k} p{k} p{(k + 4) % 8} phase{k} tap{k} vdd vss vbn phase_buffer")
        lines += [f"cw_phase{k} phase{k} vss 60f", f"cw_tap{k} tap{k} vss 5f"]
        if lanes:
            lines += [f"xlane{k}_{lane} phase{k} vdd vss lane_sampler" for lane in range(decks.LANES_PER_PHASE)]
    return lines


def running_start(vdd):
    # The balanced point is a valid operating point, so the ring starts from a snapshot of itself running
    return ".ic " + " ".join(f"v(p{k})={vdd - 0.33 + 0.25 * np.cos(2 * np.pi * k / 8):.3f}" for k in range(8))


def differential_edges(trace):
    return measure.rising_edges(trace["time"], trace["v(p0)"] - trace["v(p4)"], 0.0)


# Frequency near the target

def tuning_runs(corner, cells, settings, name):
    """Free-running frequency at each (band, fine), each run from the running snapshot."""
    vdd = corner.vdd
    lines = [f"* jolic noise: ring frequency search ({name})"] + ring_circuit(corner, cells, *settings[0])
    lines += ["", running_start(vdd), TRANSIENT_OPTIONS, "", ".control", "set filetype=binary"]
    for index, (band, fine) in enumerate(settings):
        lines += [f"alter {source} dc = {level:g}" for source, level in code_levels(band, fine, vdd).items()]
        lines += [f"tran {SEARCH_STEP:g} {SEARCH_WINDOW:g} 0 {SEARCH_STEP:g}",
                  f"write {name}_{index}.raw v(p0) v(p4)", "destroy all"]
    lines += ["rusage totcputime", ".endc", ".end", ""]
    run("\n".join(lines), name, corner.folder)
    table = []
    for index, (band, fine) in enumerate(settings):
        edges = differential_edges(measure.read_raw(corner.folder / f"{name}_{index}.raw"))
        settled = edges[edges > 0.3 * SEARCH_WINDOW]
        if len(settled) < 3:
            raise SimulationError(f"ring not oscillating at band {band} fine {fine} ({name})")
        table.append((band, fine, 1.0 / float(np.mean(np.diff(settled)))))
    return table


def settled_period(corner, cells, band, fine, guess):
    """Period over the last cycles of a run long enough for the ring to settle."""
    step = guess / SETTLE_STEPS
    name = f"settle_b{band}_f{fine}"
    lines = [f"* jolic noise: settled period at band {band}, fine {fine}"] + ring_circuit(corner, cells, band, fine)
    lines += ["", running_start(corner.vdd), TRANSIENT_OPTIONS, "", ".control",
              "set filetype=binary", f"tran {step:.4e} {SETTLE_TIME:g} 0 {step:.4e}",
              f"write {name}.raw v(p0) v(p4)", "rusage totcputime", ".endc", ".end", ""]
    run("\n".join(lines), name, corner.folder)
    edges = differential_edges(measure.read_raw(corner.folder / f"{name}.raw"))
    if len(edges) < SETTLE_CYCLES + 1:
        raise SimulationError(f"ring not oscillating at band {band} fine {fine} ({name})")
    return float(np.mean(np.diff(edges[-SETTLE_CYCLES - 1:])))


def find_codes(corner, cells, f_target=F_OUT, n_mult=8):
    """Band and whole fine code nearest the target, its settled period, and the drift of one fine step.

    The search runs are short, and the ring's period still creeps by a few percent after them, so
    their fine curve is scaled onto the settled period at the code picked, and the code picked again
    on the scaled curve, which also gives its period.
    """
    bands = tuning_runs(corner, cells, [(band, FINE_MID) for band in SEARCH_BANDS], "bands")

    # 1/f is close to linear in the band's capacitance
    inverse = [1.0 / row[2] for row in bands]
    slope = (inverse[1] - inverse[0]) / (SEARCH_BANDS[1] - SEARCH_BANDS[0])
    band = int(np.clip(round(SEARCH_BANDS[0] + (1.0 / f_target - inverse[0]) / slope), 0, 31))

    for _ in range(4):
        curve = tuning_runs(corner, cells, [(band, fine) for fine in (0, FINE_MID, 63)], f"fine_b{band}")
        table = [(row[1], row[2]) for row in curve]
        step = 1 if f_target < table[0][1] else -1 if f_target > table[-1][1] else 0
        if step == 0 or not 0 <= band + step <= 31:
            break
        band += step
    codes = np.array([row[0] for row in table], dtype=float)
    periods = 1.0 / np.array([row[1] for row in table])
    first = int(round(calibrate.fine_for(table, f_target)))
    settled = settled_period(corner, cells, band, first, float(np.interp(first, codes, periods)))
    periods = periods * settled / float(np.interp(first, codes, periods))
    table = [(code, 1.0 / period) for code, period in zip(codes, periods)]
    fine_star = calibrate.fine_for(table, f_target)
    fine = int(round(fine_star))
    period = settled if fine == first else float(np.interp(fine, codes, periods))
    segment = int(np.clip(np.searchsorted(codes, fine_star), 1, len(codes) - 1))
    gain = (periods[segment] - periods[segment - 1]) / (codes[segment] - codes[segment - 1])
    return {"band": band, "fine": fine, "fine_star": fine_star, "period": period,
            "drift_per_code": abs(gain) * n_mult, "table": table}


# Impulse sensitivity from charge kicks

@dataclass
class Kick:
    time: float
    charge: float


def kick_plan(start, period, charge=KICK_CHARGE, count=KICK_COUNT, gap=KICK_GAP):
    """Kicks `gap` cycles apart, so their phases spread over the cycle.

    The gap is chosen so that 24 kicks leave no more than 0.09 of the cycle between neighbours for any
    error of the planned period within 0.3 %. A golden-ratio gap of 5.618 cycles does not: 0.12 %
    takes it to 5 5/8, and the kicks fall on eight phases.
    """
    return [Kick(start + index * gap * period, charge) for index in range(count)]


def repeat_plan(kicks, shifts, first=1, count=LINEARITY_KICKS, ratio=LINEARITY_RATIO):
    """The kicks of a run that had `shifts`, up to `first` as they were, then `count` larger ones on the same phases.

    A run from the same start is identical up to its first larger kick. After that, each larger kick
    has delayed the ring by `ratio` times the shift the smaller one caused, if the ring is linear, so
    every later kick is moved by the extra delay so far.
    """
    extra = np.concatenate([[0.0], np.cumsum((ratio - 1.0) * np.asarray(shifts[first:first + count - 1]))])
    larger = [Kick(kick.time + delay, ratio * kick.charge)
              for kick, delay in zip(kicks[first:first + count], extra)]
    return list(kicks[:first]) + larger


def kick_source(node, kicks, half_width, name="ikick"):
    """Triangular current pulses into `node`, each carrying its kick's charge."""
    points = ["0 0"]
    for kick in kicks:
        peak = kick.charge / half_width
        points += [f"{kick.time - half_width:.9e} 0", f"{kick.time:.9e} {peak:.6e}",
                   f"{kick.time + half_width:.9e} 0"]
    return f"{name} 0 {node} pwl({' '.join(points)})"


def kick_response(edges, kicks, skip=SKIP_CYCLES, order=GRID_ORDER):
    """Phase (cycles after the rising crossing) and delay (s) of later edges for every kick.

    Each kick is fitted with the edges from the kick before it to the kick after the next: one
    polynomial grid in the cycle count, which follows the ring's slow settling, and a step at each
    kick inside the span. The first `skip` edges after a kick, while the amplitude recovers, are left
    out.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 8 or np.any(np.diff(edges) <= 0):
        raise ValueError("edge train is too short or not increasing")
    period = float(np.median(np.diff(edges)))
    if np.any(np.diff(edges) > 1.5 * period) or np.any(np.diff(edges) < 0.5 * period):
        raise ValueError("edge train misses or doubles an edge")
    times = np.array([kick.time for kick in kicks])
    if np.any(np.diff(times) <= 0):
        raise ValueError("kicks are not in time order")
    cycle = np.arange(len(edges), dtype=float)
    recovering = np.zeros(len(edges), dtype=bool)
    for time in times:
        later = np.nonzero(edges > time)[0][:skip]
        recovering[later] = True
        recovering |= (edges > time - KICK_HALF_WIDTH) & (edges <= time)

    phases, shifts = [], []
    for index, time in enumerate(times):
        low = times[index - 1] if index else time - KICK_GAP * period
        high = times[index + 2] if index + 2 < len(times) else np.inf
        chosen = (edges > low) & (edges < high) & ~recovering
        inside = times[(times > low) & (times < high)]
        before = np.count_nonzero(chosen & (edges < time))
        after_first = times[index + 1] if index + 1 < len(times) else np.inf
        after = np.count_nonzero(chosen & (edges > time) & (edges < after_first))
        if before < 3 or after < 3 or np.count_nonzero(chosen) < order + 1 + len(inside) + 3:
            raise ValueError(f"kick {index} at {time * 1e9:.3f} ns has too few edges either side")
        last = np.nonzero(edges < time)[0][-1]
        counts = cycle[chosen] - last
        columns = [counts ** power for power in range(order + 1)]
        columns += [(edges[chosen] > other).astype(float) for other in inside]
        solution, *_ = np.linalg.lstsq(np.column_stack(columns), edges[chosen], rcond=None)
        grid = np.polynomial.polynomial.polyval([0.0, 1.0], solution[:order + 1])
        phases.append(((time - grid[0]) / (grid[1] - grid[0])) % 1.0)
        shifts.append(solution[order + 1 + list(inside).index(time)])
    return np.array(phases), np.array(shifts)


@dataclass
class Isf:
    """Delay of later edges per unit charge on one node (s/C) against the phase of the cycle."""
    coefficients: np.ndarray

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.coefficients[0])
        for n in range(1, (len(self.coefficients) - 1) // 2 + 1):
            value = value + self.coefficients[2 * n - 1] * np.cos(2 * np.pi * n * phase) \
                + self.coefficients[2 * n] * np.sin(2 * np.pi * n * phase)
        return value

    @property
    def mean(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return float(np.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2)))

    @property
    def peak(self):
        return float(np.max(np.abs(self(np.linspace(0, 1, 400, endpoint=False)))))


def widest_gap(phases):
    """Largest share of the cycle between neighbouring kick phases."""
    ordered = np.sort(np.asarray(phases, dtype=float) % 1.0)
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))


def fit_isf(phases, sensitivities, harmonics=HARMONICS):
    phases = np.asarray(phases, dtype=float)
    if len(phases) < 2 * harmonics + 3:
        raise ValueError(f"{len(phases)} kicks cannot fix {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * n * phases), np.sin(2 * np.pi * n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), np.asarray(sensitivities), rcond=None)
    return Isf(coefficients)


def linearity_miss(small, large, peak):
    """Worst difference of sensitivity (s/C) between kicks of two sizes on the same phases, as a share of the peak."""
    return float(np.max(np.abs(np.asarray(large) - np.asarray(small[:len(large)])))) / peak


def kick_deck(corner, cells, band, fine, period, kicks, name, nodes=range(8)):
    stop = kicks[-1].time + (KICK_GAP + 1) * period
    step = period / STEPS_PER_CYCLE
    lines = [f"* jolic noise: charge kicks on ring node p0 ({name})"] + ring_circuit(corner, cells, band, fine)
    lines += ["", "* kicks", kick_source("p0", kicks, KICK_HALF_WIDTH), "", running_start(corner.vdd),
              TRANSIENT_OPTIONS, "", ".control", "set filetype=binary",
              f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              f"write {name}.raw " + " ".join(f"v(p{k})" for k in nodes), "rusage totcputime", ".endc", ".end", ""]
    run("\n".join(lines), name, corner.folder)
    return measure.read_raw(corner.folder / f"{name}.raw")


def ring_kicks(corner, cells, band, fine, period, charge=KICK_CHARGE):
    """The ISF from one transient of kicks on p0, a linearity check from a second, shorter one, and
    the node voltages over the last clean cycle."""
    kicks = kick_plan(KICK_START, period, charge)
    trace = kick_deck(corner, cells, band, fine, period, kicks, "kicks")
    edges = differential_edges(trace)
    phases, shifts = kick_response(edges, kicks)
    widest = widest_gap(phases)
    if widest > PHASE_GAP_LIMIT:
        raise SimulationError(f"the kicks leave {widest:.2f} of the cycle unsampled; the period they were "
                              f"planned on was {period * 1e12:.1f} ps")
    sensitivity = shifts / charge
    isf = fit_isf(phases, sensitivity)

    # the first kick has the least settled stretch before it, so the check starts at the second
    larger = repeat_plan(kicks, shifts)
    repeat = kick_deck(corner, cells, band, fine, period, larger, "kicks_larger", nodes=(0, 4))
    _, larger_shifts = kick_response(differential_edges(repeat), larger)
    linearity = linearity_miss(sensitivity[1:], larger_shifts[1:] / larger[-1].charge, isf.peak)

    # the cycle before the first kick, at the phases of the snapshots
    clean = edges[edges < kicks[0].time - KICK_HALF_WIDTH]
    if len(clean) < 2:
        raise SimulationError("no whole cycle before the first kick")
    start, cycle = clean[-2], clean[-1] - clean[-2]
    times = start + cycle * np.arange(SNAPSHOTS) / SNAPSHOTS
    levels = np.array([[np.interp(time, trace["time"], trace[f"v(p{k})"]) for k in range(8)] for time in times])
    inside = (trace["time"] >= start) & (trace["time"] <= start + cycle)
    mean_level = float(np.mean([trace[f"v(p{k})"][inside].mean() for k in range(8)]))
    return {"isf": isf, "linearity": linearity, "phases": phases, "sensitivity": sensitivity,
            "levels": levels, "snapshot_phases": np.arange(SNAPSHOTS) / SNAPSHOTS, "period": float(cycle),
            "mean_level": mean_level, "kicks": len(kicks) + len(larger),
            "fit_residual": float(np.sqrt(np.mean((sensitivity - isf(phases)) ** 2))) / isf.rms}


# Device noise at the cycle's bias points

def noise_spectra(path):
    """Single-sided current-noise PSD (A^2/Hz) of every plot in a raw file of .noise runs through a 1 ohm probe."""
    frequency, spectra = None, []
    for _, plot in measure.read_raw_plots(path):
        if "onoise_spectrum" not in plot:
            raise measure.RawFileError(f"{path} holds a plot without onoise_spectrum")
        density = np.abs(plot["onoise_spectrum"]) ** 2
        if np.any(density <= 0) or not np.all(np.isfinite(density)):
            raise SimulationError(f"{path}: noise density not positive and finite")
        frequency = np.real(plot["frequency"])
        spectra.append(density)
    return frequency, np.array(spectra)


def noise_control(runs, raw):
    """Control lines for one .noise run per (alters, probe, input), all written to one raw file."""
    lines = [".control", "set filetype=binary", "set appendwrite"]
    for index, (alters, probe, source) in enumerate(runs):
        lines += alters
        lines += [f"noise v({probe}) {source} {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"write {raw} onoise_spectrum"]
    return lines + ["rusage totcputime", ".endc", ".end", ""]


def ring_noise(corner, cells, band, fine, levels):
    """Current noise into p0 with the ring broken open, every ring node held at its voltage at each
    snapshot: as built, and again with vbn held, which leaves out the part that comes through vbn.
    A first run gives vbn's own voltage noise (V^2/Hz) at the first snapshot."""
    lines = ["* jolic noise: device noise into p0 at the cycle's bias points"]
    lines += ring_circuit(corner, cells, band, fine)
    lines += ["", "* ring nodes held at the snapshot, and the current into p0 read through a 1 ohm probe"]
    lines += [f"vhold{k} p{k} 0 dc {levels[0][k]:.5f} ac 1" for k in range(8)]
    lines += ["hprobe probe 0 vhold0 1", "", "* vbn held for the second set of runs, through 1 F",
              f"chold_vbn vbn 0 {VBN_FREE}", "", ".options sparse num_threads=1", ""]
    runs = [([], "vbn", "vhold0")]
    for held in (False, True):
        for index, row in enumerate(levels):
            alters = [f"alter chold_vbn = {VBN_HELD}"] if held and index == 0 else []
            alters += [f"alter vhold{k} dc = {row[k]:.5f}" for k in range(8)]
            runs.append((alters, "probe", "vhold0"))
    lines += noise_control(runs, "ring_noise.raw")
    (corner.folder / "ring_noise.raw").unlink(missing_ok=True)
    run("\n".join(lines), "ring_noise", corner.folder)
    frequency, spectra = noise_spectra(corner.folder / "ring_noise.raw")
    if len(spectra) != 2 * len(levels) + 1:
        raise SimulationError(f"ring noise: {len(spectra)} spectra for vbn and {len(levels)} snapshots, free and "
                              "held")
    return frequency, spectra[1:len(levels) + 1], spectra[len(levels) + 1:], spectra[0]


def through_vbn(frequency, free, held):
    """The part of each spectrum that reaches p0 through vbn, which vbn held by a large capacitor removes.

    Above the band a held run read up to 0.1 % over the free one at tt, so the check covers the band only.
    """
    inside = np.asarray(frequency) <= BAND_EDGES[1]
    if np.any(held[:, inside] > free[:, inside] * (1 + VBN_HOLD_SLACK)):
        raise SimulationError("holding vbn raised the noise into p0 inside the band; the held runs are not the "
                              "free ones less vbn")
    return np.clip(free - held, 0.0, None)


def vbn_gain(corner, cells, band, fine, period):
    """The ring's frequency against vbn at its loads (Hz/V), from two settled runs with vbn offset either way.

    The ring's noise through vbn is this gain times vbn's own noise. The held-node currents summed over
    the cycle through the ISF gave 1.78 times this gain at tt (band 4, fine 34), 5 dB too much. That sum
    is a small difference of large terms, since the ISF's mean is about 1 % of its rms, so it is printed
    beside the estimate as a check and no longer used.
    """
    step = period / STEPS_PER_CYCLE
    lines = ["* jolic noise: ring frequency with vbn offset at the loads"]
    lines += ring_circuit(corner, cells, band, fine, vbn_offset=True)
    lines += ["", running_start(corner.vdd), TRANSIENT_OPTIONS, "", ".control", "set filetype=binary"]
    offsets = (-VBN_OFFSET, VBN_OFFSET)
    for index, offset in enumerate(offsets):
        lines += [f"alter voffset dc = {offset:g}", f"tran {step:.4e} {VBN_RUN_TIME:g} 0 {step:.4e}",
                  f"write vbn_gain_{index}.raw v(p0) v(p4)", "destroy all"]
    lines += ["rusage totcputime", ".endc", ".end", ""]
    run("\n".join(lines), "vbn_gain", corner.folder)
    frequencies = []
    for index in range(len(offsets)):
        edges = differential_edges(measure.read_raw(corner.folder / f"vbn_gain_{index}.raw"))
        settled = edges[edges > VBN_SETTLED_FROM]
        if len(settled) < SETTLE_CYCLES + 1:
            raise SimulationError(f"ring not oscillating with vbn offset by {offsets[index] * 1e3:g} mV")
        frequencies.append((len(settled) - 1) / (settled[-1] - settled[0]))
    return (frequencies[1] - frequencies[0]) / (offsets[1] - offsets[0])


def split_white(frequency, spectra):
    """White floor (least value of each spectrum) and the excess above it, taken as flicker."""
    floor = spectra.min(axis=1)
    return floor, np.clip(spectra - floor[:, None], 0.0, None)


def on_grid(frequency, values, grid):
    """Log-log interpolation of spectra onto a frequency grid."""
    values = np.atleast_2d(values)
    safe = np.log(np.maximum(values, 1e-300))
    return np.exp(np.array([np.interp(np.log(grid), np.log(frequency), row) for row in safe]))


@dataclass
class RingRate:
    """Single-sided PSD of the ring's rate of timing error (1/Hz): a white floor, and flicker on a grid."""
    white: float
    frequency: np.ndarray
    flicker: np.ndarray

    def __call__(self, freq):
        # The folded terms need the rate far off the grid. Above it the flicker goes on as 1/f. Below
        # it the rate is held at the grid's lowest point, because the tracking loop takes out slower
        # drift and a 1/f rate there would make the alias next to f_ref diverge in x16.
        freq = np.abs(np.asarray(freq, dtype=float))
        low, high = self.frequency[0], self.frequency[-1]
        level = np.exp(np.interp(np.log(np.clip(freq, low, high)), np.log(self.frequency),
                                 np.log(np.maximum(self.flicker, 1e-300))))
        return self.white + level * high / np.maximum(freq, high)


def ring_timing_rate(isf, phases, frequency, spectra, grid):
    """Single-sided PSD of the ring's rate of timing error (1/Hz), summed over the eight nodes.

    White: the mean over the cycle of ISF^2 times the noise. Flicker: the square of the mean of the
    ISF weighted by the noise's own modulation over the cycle.
    """
    weight = isf(phases)
    white, flicker = split_white(frequency, spectra)
    white_rate = RING_NODES * float(np.mean(weight ** 2 * white))
    flicker_grid = on_grid(frequency, flicker, grid)
    flicker_rate = RING_NODES * np.mean(weight[:, None] * np.sqrt(flicker_grid), axis=0) ** 2
    return white_rate, flicker_rate


def shared_timing_rate(isf, phases, frequency, spectra, grid):
    """As ring_timing_rate, for noise that reaches all eight nodes together, added in amplitude.

    Node k runs k/8 of a cycle behind p0, so at any moment the nodes sit at eight phases an eighth
    apart, each with p0's sensitivity and noise at its own phase. A rise of vbn raises every tail's
    current and pulls each node down by its share of its tail, so the eight shares add with one sign.
    The estimate takes vbn's part from vbn_gain instead, and prints this sum beside it as a check.
    """
    count = len(phases)
    if count % RING_NODES or not np.allclose(phases, np.arange(count) / count):
        raise ValueError(f"shared noise needs snapshots evenly over the cycle in multiples of {RING_NODES}")
    weight = isf(phases)
    white, flicker = split_white(frequency, spectra)
    amplitude = weight * np.sqrt(white)
    together = sum(np.roll(amplitude, node * count // RING_NODES) for node in range(RING_NODES))
    white_rate = float(np.mean(together ** 2))
    flicker_grid = on_grid(frequency, flicker, grid)
    flicker_rate = (RING_NODES * np.mean(weight[:, None] * np.sqrt(flicker_grid), axis=0)) ** 2
    return white_rate, flicker_rate


# Injected path: reference buffer and pulse generator

def path_cells_lines(corner, cells, band, fine, ring_level, rises):
    """Reference pin, refbuf, pulse generator and their loads, with the ring nodes held at their mean."""
    vdd = corner.vdd
    lines = [f".include {corner.header}", f".include {corner.netlist}",
             f".include {kit_cells(corner.folder, ['sky130_fd_sc_hd__buf_2'])}",
             f".include {ROOT / 'spice' / 'dco.spice'}", "",
             f"vdd vdd 0 {vdd}", f"vddd vddd 0 {vdd}", "vss vss 0 0", "",
             "* reference pin: 50 ohm source, 200 ps edges",
             f"vref ref_src 0 pwl({decks.reference_pwl(rises, vdd, high=PATH_HIGH)})", "rref ref_src ref_in 50", "",
             instance(cells, "refbuf", "xrefbuf", {"ref_in": "ref_in", "ref_clk": "ref_int", "vdd": "vdd",
                                                   "vss": "vss"}),
             "* estimated wire, 80 um to pulsegen, tdc and the clock buffer",
             "cw_ref_int ref_int vss 8f",
             "xb_ref_clk ref_int vss vss vddd vddd ref_clk sky130_fd_sc_hd__buf_2",
             "* the tdc's own input stages as its load"]
    lines += input_stages(cells, "tdc", cells["tdc"][0][0], "ref_int", "tdc_load")
    connect = {"vdd": "vdd", "vss": "vss", "en": "inj_en_b"}
    ports = cells["pulsegen"][0]
    connect[ports[0]] = "ref_int"
    connect.update({f"w{k}": f"width{k}_b" for k in range(decks.VCTL_BITS["width"])})
    connect.update({f"s{k}": f"sel{k}_b" for k in range(3)})
    connect.update({line: line for line in decks.CORE_LINES})
    lines += ["", instance(cells, "pulsegen", "xpulse", connect), "", "* control lines through kit buffers"]
    codes = {f"width{bit}": (WIDTH_CODE >> bit) & 1 for bit in range(decks.VCTL_BITS["width"])}
    codes.update({f"sel{bit}": (SELECT_CODE >> bit) & 1 for bit in range(3)})
    codes.update({"inj_en": 1, "bias_en": 1})
    codes.update({f"coarse{bit}": (band >> bit) & 1 for bit in range(5)})
    codes.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(6)})
    codes["fine_half"] = 0
    for node, bit in codes.items():
        lines += [f"v{node} {node} 0 {vdd * bit:g}",
                  f"xb_{node} {node} vss vss vddd vddd {node}_b sky130_fd_sc_hd__buf_2"]
    lines += ["", "* bias and oscillator as the lines' load, the ring nodes held at their mean over a cycle",
              "xbias bias_en_b vbn vdd vss bias", "cw_vbn vbn vss 20f"]
    lines.append(instance(cells, "dco", "xdco", dco_ports()))
    lines += [f"vring{k} p{k} 0 {ring_level:.4f}" for k in range(8)]
    return lines


def path_nodes(cells, select=SELECT_CODE):
    """Nodes of refbuf and pulsegen, ref_int and the lines; `active` leaves out the stages that the
    select leaves idle."""
    nodes = internal_nodes(cells, "refbuf", "xrefbuf", {"ref_in": "ref_in", "ref_clk": "ref_int"})
    nodes += internal_nodes(cells, "pulsegen", "xpulse", {"ref_clk": "ref_int"})
    nodes += ["ref_int"] + list(decks.CORE_LINES)
    nodes = [node for node in dict.fromkeys(nodes) if node not in ("vdd", "vss", "0")]
    used = {injection.window_line(select), f"main{select % 4}", *decks.EDGE_LINES}
    idle = []
    for line in cells["pulsegen"][1]:
        connected, called = element_nodes(line)
        lines_driven = [node for node in connected if node in decks.CORE_LINES]
        if called in cells and lines_driven and not used & set(lines_driven):
            idle.append(f"xpulse.{line.split()[0]}.")
    idle += [line for line in decks.CORE_LINES if line not in used]
    active = [node for node in nodes if not any(node.startswith(prefix) for prefix in idle)]
    return nodes, active


def crossings(time, value, level, start, stop):
    """(time, +1 rising / -1 falling) of every crossing of `level` inside (start, stop)."""
    inside = (time > start) & (time < stop)
    rise = measure.rising_edges(time[inside], value[inside], level)
    fall = measure.falling_edges(time[inside], value[inside], level)
    found = [(float(t), 1) for t in rise] + [(float(t), -1) for t in fall]
    return sorted(found)


def transition_window(time, value, when, sense, start):
    """Time from the last 10 % point of the node's own swing before a crossing to the crossing."""
    before = (time >= start) & (time < when)
    low, high = value[before].min(), value[before].max()
    level = low + 0.1 * (high - low) if sense > 0 else high - 0.1 * (high - low)
    beyond = (value[before] <= level) if sense > 0 else (value[before] >= level)
    if not np.any(beyond):
        raise SimulationError("a path node crosses without a swing before it")
    # The last point beyond the level may be the last one before the crossing, on a node that
    # switches within one time step, so the point after it is taken from the whole trace.
    last = np.nonzero(before)[0][np.nonzero(beyond)[0][-1]]
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last], value[last + 1]
    return float(when - (t0 + (level - v0) / (v1 - v0) * (t1 - t0)))


def edge_crossings(trace, vdd, start, stop):
    """First crossing of each edge line inside (start, stop), as (time, sense)."""
    found = []
    for line in decks.EDGE_LINES:
        crossed = crossings(trace["time"], trace[f"v({line})"], vdd / 2, start, stop)
        if not crossed:
            raise SimulationError(f"no crossing of {line} after the edge at {start * 1e9:.2f} ns")
        found.append(crossed[0])
    return found


def realigning_edge(trace, vdd, start, stop):
    """The realigning edge after start: the mean of the two edge lines' first crossings, where the
    replica stage switches. The lines cross back when the reference falls."""
    found = edge_crossings(trace, vdd, start, stop)
    if found[0][1] == found[1][1]:
        raise SimulationError("the edge lines cross the same way at the realigning edge")
    return 0.5 * (found[0][0] + found[1][0])


def path_deck(corner, cells, band, fine, ring_level, rises, title, extra, saves, stop):
    lines = [f"* jolic noise: {title}"] + path_cells_lines(corner, cells, band, fine, ring_level, rises)
    lines += [""] + extra + ["", TRANSIENT_OPTIONS, "", ".control", "set filetype=binary",
                             f"tran {PATH_STEP:g} {stop:.6e} 0 {PATH_STEP:g}", "write path.raw " + " ".join(saves),
                             "rusage totcputime", ".endc", ".end", ""]
    return "\n".join(lines)


def injected_path(corner, cells, band, fine, ring_level):
    """Per-edge timing noise of the realigning edge: white variance (s^2) and flicker PSD terms."""
    vdd = corner.vdd
    nodes, active = path_nodes(cells)
    saves = ["v(ref_in)"] + [f"v({node})" for node in nodes]

    # clean edges: which nodes switch, when, and how long each takes
    rises = [PATH_FIRST + k * PATH_SPACING for k in range(2)]
    stop = rises[-1] + PATH_SPACING
    run(path_deck(corner, cells, band, fine, ring_level, rises, "injected path, clean edges", [], saves, stop),
        "path_clean", corner.folder)
    trace = measure.read_raw(corner.folder / "path.raw")
    time = trace["time"]
    pin = measure.rising_edges(time, trace["v(ref_in)"], vdd / 2)
    if len(pin) != len(rises):
        raise SimulationError(f"{len(pin)} reference edges at the pin, {len(rises)} driven")
    edge = pin[-1]
    # the last crossing that can move the edge is the later of the edge lines'
    end = max(when for when, _ in edge_crossings(trace, vdd, edge, edge + PATH_SPACING - PATH_HIGH / 2))
    points = []
    for node in active:
        for when, sense in crossings(time, trace[f"v({node})"], vdd / 2, edge, end + PATH_SPACING / 10):
            if when > end + 1e-12:
                continue
            points.append({"node": node, "time": when - edge, "sense": sense,
                           "window": transition_window(time, trace[f"v({node})"], when, sense,
                                                       edge - PATH_SPACING / 2),
                           "levels": {other: float(np.interp(when, time, trace[f"v({other})"]))
                                      for other in nodes + ["ref_in"]}})
    if not points:
        raise SimulationError("no node of the injected path switches")

    # One kick a reference edge, at each crossing in turn, after a warm-up edge and a clean one and
    # before a last clean one. Every edge carries every kick's breakpoints, at zero charge where it
    # is not kicked, so that the time steps match and the clean edges repeat.
    pin_delay = edge - rises[-1]
    repeats = [0, 1]
    plan = [None, None] + list(range(len(points))) + repeats + [None]
    rises = [PATH_FIRST + k * PATH_SPACING for k in range(len(plan))]
    sources = []
    for index, point in enumerate(points):
        kicks = []
        for slot, chosen in enumerate(plan):
            charge = 0.0
            if chosen == index:
                charge = PATH_KICK_CHARGE * (2.0 if slot >= 2 + len(points) else 1.0)
            kicks.append(Kick(rises[slot] + pin_delay + point["time"], charge))
        sources.append(kick_source(point["node"], kicks, PATH_KICK_HALF_WIDTH, name=f"ikick{index}"))
    stop = rises[-1] + PATH_SPACING
    saves = ["v(ref_in)"] + [f"v({line})" for line in decks.EDGE_LINES]
    run(path_deck(corner, cells, band, fine, ring_level, rises, "injected path, kicks on every switching node",
                  ["* kicks"] + sources, saves, stop), "path_kicks", corner.folder)
    trace = measure.read_raw(corner.folder / "path.raw")
    pin = measure.rising_edges(trace["time"], trace["v(ref_in)"], vdd / 2)
    if len(pin) != len(rises):
        raise SimulationError(f"{len(pin)} reference edges at the pin, {len(rises)} driven")
    centres = np.array([realigning_edge(trace, vdd, t, t + PATH_SPACING - PATH_HIGH / 2) for t in pin]) - pin
    clean = 0.5 * (centres[1] + centres[-1])
    floor = abs(centres[1] - centres[-1])
    shifts = centres[2:-1] - clean
    for point, shift in zip(points, shifts[:len(points)]):
        point["sensitivity"] = shift / PATH_KICK_CHARGE
    doubled = shifts[len(points):] / (2 * PATH_KICK_CHARGE)
    single = np.array([points[index]["sensitivity"] for index in repeats])
    linearity = float(np.max(np.abs(doubled - single)) / np.max(np.abs([p["sensitivity"] for p in points])))
    largest = max(abs(shift) for shift in shifts[:len(points)])
    if floor > PATH_FLOOR_LIMIT * largest:
        raise SimulationError(f"injected path: clean edges differ by {floor * 1e12:.3f} ps, against kicks of "
                              f"{largest * 1e12:.3f} ps")

    # device noise into each switching node at its crossing, every path node held where the edge had it
    holds = nodes + ["ref_in"]
    extra = [f"vhold{index} {node} 0 dc {points[0]['levels'][node]:.5f} ac 1" for index, node in enumerate(holds)]
    extra += [f"hprobe{index} probe{index} 0 vhold{index} 1" for index in range(len(holds))]
    lines = ["* jolic noise: device noise along the injected path at each crossing"]
    lines += path_cells_lines(corner, cells, band, fine, ring_level, [1e-9])
    lines += ["", "* path nodes held at the crossing, the current read through 1 ohm probes"] + extra
    lines += ["", ".options sparse num_threads=1", ""]
    runs = []
    for point in points:
        alters = [f"alter vhold{index} dc = {point['levels'][node]:.5f}" for index, node in enumerate(holds)]
        probe = holds.index(point["node"])
        runs.append((alters, f"probe{probe}", f"vhold{probe}"))
    lines += noise_control(runs, "path_noise.raw")
    (corner.folder / "path_noise.raw").unlink(missing_ok=True)
    run("\n".join(lines), "path_noise", corner.folder)
    frequency, spectra = noise_spectra(corner.folder / "path_noise.raw")
    if len(spectra) != len(points):
        raise SimulationError(f"path noise: {len(spectra)} spectra for {len(points)} crossings")
    white, flicker = split_white(frequency, spectra)
    for point, floor_value, excess in zip(points, white, flicker):
        point["white"] = float(floor_value)
        point["flicker"] = excess
    return {"points": points, "frequency": frequency, "linearity": linearity, "edge": clean,
            "floor": floor}


def path_timing(path, grid):
    """Per-edge white variance (s^2) of the realigning edge, and its flicker PSD (s^2/Hz) on the grid.

    A node's charge noise counts over the time it spends in its transition before the crossing. The
    crossings of one node share its slow noise, so their flicker adds in amplitude.
    """
    variance = sum(p["sensitivity"] ** 2 * p["white"] / 2 * p["window"] for p in path["points"])
    flicker = np.zeros_like(grid)
    for node in dict.fromkeys(p["node"] for p in path["points"]):
        amplitude = np.zeros_like(grid)
        for point in (p for p in path["points"] if p["node"] == node):
            amplitude += point["sensitivity"] * point["window"] * np.sqrt(
                on_grid(path["frequency"], point["flicker"], grid)[0])
        flicker += amplitude ** 2
    return float(variance), flicker


# Transfers in the locked loop

def ring_plant(f_ref, n_mult, beta, tdc_lsb, drift_per_code, centre=31.5):
    """A plant with a straight fine curve of the given drift per code, zero at `centre`."""
    codes = np.array([0.0, 63.0])
    return Plant(f_ref=f_ref, n_mult=n_mult, beta=beta, fine_codes=codes,
                 drift=-abs(drift_per_code) * (codes - centre), tdc_lsb=tdc_lsb)


def loop_gain(plant, loop, freq):
    """Open-loop gain of the tracking loop, formed as tracking_bandwidth forms it, and the controller's drift gain."""
    z = np.exp(2j * np.pi * np.asarray(freq) / plant.f_ref)
    ki = loop.ki_mantissa / 8 * 2.0 ** -loop.ki_shift
    kp = loop.kp_mantissa / 8 * 2.0 ** -loop.kp_shift
    controller = (ki / (z - 1.0) * z + kp) * z ** -loop.LATENCY
    plant_path = 1.0 / (z - (1.0 - plant.beta))
    drift_gain = plant.drift_gain() * controller / plant.tdc_lsb
    return -drift_gain * plant_path, drift_gain


def check_loop_gain(plant, loop):
    """The open loop above must give the model's own tracking bandwidth."""
    freq = np.logspace(np.log10(plant.f_ref * 1e-5), np.log10(plant.f_ref / 2.0), 4000)
    open_loop, _ = loop_gain(plant, loop, freq)
    closed = np.abs(open_loop / (1.0 + open_loop))
    below = np.nonzero(closed < closed[0] / np.sqrt(2.0))[0]
    expected = tracking_bandwidth(plant, loop)
    if len(below) == 0 or abs(freq[below[0]] / expected - 1) > 1e-9:
        raise ValueError("the loop gain here no longer matches the model's tracking_bandwidth")
    return expected


def hold(freq, f_ref):
    """A value held for one reference period, normalised to 1 at DC."""
    scale = 2j * np.pi * np.asarray(freq, dtype=float) / f_ref
    return (1.0 - np.exp(-scale)) / scale


def drift_to_output(freq, f_ref, beta):
    """Output timing per unit of drift a period.

    The pulses sample the error once a reference period, so the output is the drift's ramp between
    pulses less the step at each pulse: X(f) = [hold(f) D(z) - beta E(z)] / (j 2 pi f T) with
    E = D / (z - (1 - beta)). At low offsets this is the period's average, (2 - beta)/(2 beta).
    """
    freq = np.asarray(freq, dtype=float)
    z = np.exp(2j * np.pi * freq / f_ref)
    return (hold(freq, f_ref) - beta / (z - (1.0 - beta))) / (2j * np.pi * freq / f_ref)


def transfers(freq, f_ref, beta, plant, loop):
    """Output timing per unit of each source at each offset: ring noise at the same offset, the
    injected edge's timing, the TDC's quantisation (as time) and the fine code's dither (in codes).

    The ring's noise also folds in from the other multiples of the reference, which ring_output adds.
    """
    freq = np.asarray(freq, dtype=float)
    z = np.exp(2j * np.pi * freq / f_ref)
    held = injection_transfer(beta, f_ref, freq) * hold(freq, f_ref)
    open_loop, drift_gain = loop_gain(plant, loop, freq)
    through_loop = drift_to_output(freq, f_ref, beta) / (1.0 + open_loop)
    return {"ring": 1.0 - held, "injected": held, "tdc": drift_gain * through_loop,
            "dither": abs(plant.drift_gain()) * (1.0 - 1.0 / z) * through_loop}


def ring_output(freq, f_ref, beta, rate, aliases=ALIASES):
    """Single-sided output timing PSD (s^2/Hz) of the ring's own noise, `rate` being a RingRate.

    The ring wanders freely over the N output cycles between pulses, and each pulse takes out beta
    of the error it finds. The output is the ring's wander less the held corrections, which are
    samples of that wander once a reference period, so the noise at f - m f_ref folds onto f:
    |1 - H hold|^2 S(f) + |H hold|^2 sum over m != 0 of S(f - m f_ref). The folded terms are written
    with the rate, S_rate(f - m f_ref) sinc^2((f - m f_ref)/f_ref) / (2 pi f)^2, which stays finite
    at f = m f_ref.
    """
    freq = np.asarray(freq, dtype=float)
    h = injection_transfer(beta, f_ref, freq)
    direct = np.abs(1.0 - h * hold(freq, f_ref)) ** 2 * rate(freq)
    multiples = np.array([m for m in range(-aliases, aliases + 1) if m])
    offsets = freq[None, :] - multiples[:, None] * f_ref
    folded = np.sum(rate(offsets) * np.sinc(offsets / f_ref) ** 2, axis=0)
    return (direct + np.abs(h) ** 2 * folded) / (2 * np.pi * freq) ** 2


def bit_true_loop(f_ref, n_mult, beta, tdc_lsb, drift_per_code, gains, centres=BIT_TRUE_CENTRES,
                  cycles=BIT_TRUE_CYCLES, segment=BIT_TRUE_SEGMENT):
    """In-band output jitter (s) of TDC and dither with the model's bit-true filter, noiseless, worst of `centres`.

    A check on the linear figures: without ring noise the filter can settle into a pattern, or onto
    one code with no dither at all, so this is not the estimate itself.
    """
    worst = 0.0
    for centre in centres:
        plant = ring_plant(f_ref, n_mult, beta, tdc_lsb, drift_per_code, centre)
        errors, codes, _ = simulate(plant, LoopFilter(**gains), cycles + BIT_TRUE_SETTLE, 0.0, centre)
        error = errors[BIT_TRUE_SETTLE:] - errors[BIT_TRUE_SETTLE:].mean()
        drift = np.interp(codes[BIT_TRUE_SETTLE:], plant.fine_codes, plant.drift)
        drift = drift - drift.mean()

        # Welch estimate of the output built from the drift ramps and the pulses' steps
        window = np.hanning(segment)
        freq = np.arange(1, segment) * f_ref / segment
        scale = 2j * np.pi * freq / f_ref
        held = hold(freq, f_ref)
        power = np.zeros(segment - 1)
        starts = range(0, cycles - segment + 1, segment // 2)
        for start in starts:
            part = slice(start, start + segment)
            spectrum_drift = np.fft.fft(drift[part] * window)[1:]
            spectrum_error = np.fft.fft(error[part] * window)[1:]
            power += np.abs((held * spectrum_drift - beta * spectrum_error) / scale) ** 2
        psd = power / len(starts) * 2.0 / (f_ref * np.sum(window ** 2))
        inside = (freq >= BAND_EDGES[0]) & (freq <= BAND_EDGES[1])
        worst = max(worst, float(np.sqrt(np.sum(psd[inside]) * f_ref / segment)))
    return worst


def integrate(freq, psd):
    return float(np.sqrt(np.trapezoid(psd, freq)))


def mode_spectra(grid, f_ref, beta, plant, loop, ring_rate, path_variance, path_flicker):
    """Single-sided output timing PSD (s^2/Hz) of every source in one mode."""
    gain = transfers(grid, f_ref, beta, plant, loop)
    sequence_white = 2.0 / f_ref
    return {"ring": ring_output(grid, f_ref, beta, ring_rate),
            "injected": np.abs(gain["injected"]) ** 2 * (sequence_white * path_variance + path_flicker),
            "tdc": np.abs(gain["tdc"]) ** 2 * sequence_white * plant.tdc_lsb ** 2 / 12,
            "dither": np.abs(gain["dither"]) ** 2 * sequence_white * DITHER_STEP ** 2 / 12}


def line_jitter(dbc, f_out=F_OUT):
    """Rms timing (s) of the reference line, a sideband of `dbc` on either side of the carrier."""
    return float(np.sqrt(2 * 10 ** (dbc / 10))) / (2 * np.pi * f_out)


def to_dbc(psd, f_out=F_OUT):
    """L(f) in dBc/Hz at f_out from a single-sided timing PSD."""
    return 10 * np.log10(np.maximum((2 * np.pi * f_out) ** 2 * np.asarray(psd) / 2, 1e-300))


SOURCES = ("ring", "injected", "tdc", "dither")


def estimate(corner, beta, tdc_lsb, drift_per_code_s, loop_filter, f_ref=100e6, n_mult=8, band=None, fine=None,
             folder=None, loop_filters=None, points=3000):
    """Integrated jitter at 800 MHz in x8 and x16, each source's share, all model estimates.

    drift_per_code_s is the drift of one fine step over a reference period at (f_ref, n_mult). The
    other mode runs at the same output frequency, so its drift per code scales with its multiple. Its
    tracking gains are those that calibrate.loop_gains picks for it unless loop_filters gives them.
    Without band and fine a short search finds them, and then drift_per_code_s and loop_filter may be
    None, for the search's fine gain and the gains calibrate.loop_gains picks.
    """
    folder = Path(folder or corner.folder)
    corner = replace(corner, folder=folder)
    cells = design_cells(corner)
    f_out = f_ref * n_mult
    if band is None or fine is None:
        codes = find_codes(corner, cells, f_out, n_mult)
        band, fine, period = codes["band"], codes["fine"], codes["period"]
        if drift_per_code_s is None:
            drift_per_code_s = codes["drift_per_code"]
    else:
        table = tuning_runs(corner, cells, [(band, fine)], "codes")
        period = settled_period(corner, cells, band, fine, 1.0 / table[0][2])
        codes = {"band": band, "fine": fine, "table": table}

    if drift_per_code_s is None:
        raise ValueError("the drift per fine code is needed when band and fine are given")

    ring = ring_kicks(corner, cells, band, fine, period)
    if ring["linearity"] > LINEARITY_LIMIT:
        raise SimulationError(f"kicks twice as large miss the ISF by {100 * ring['linearity']:.1f} % of its peak")
    frequency, spectra, held, vbn_noise = ring_noise(corner, cells, band, fine, ring["levels"])
    gain = vbn_gain(corner, cells, band, fine, ring["period"])
    path = injected_path(corner, cells, band, fine, ring["mean_level"])
    if path["linearity"] > LINEARITY_LIMIT:
        raise SimulationError(f"doubled kicks on the injected path miss by {100 * path['linearity']:.1f} %")

    grid = np.logspace(np.log10(BAND_EDGES[0]), np.log10(BAND_EDGES[1]), points)
    own_white, own_flicker = ring_timing_rate(ring["isf"], ring["snapshot_phases"], frequency, held, grid)
    isf_white, isf_flicker = shared_timing_rate(ring["isf"], ring["snapshot_phases"], frequency,
                                                through_vbn(frequency, spectra, held), grid)

    # vbn's part as a rate: its noise times the fractional frequency gain, squared
    shared = (gain * ring["period"]) ** 2 * on_grid(frequency, vbn_noise, grid)[0]
    ring_rate = RingRate(own_white, grid, own_flicker + shared)
    vbn_share = shared / ring_rate(grid)
    free_ring = ring_rate(grid) / (2 * np.pi * grid) ** 2

    def at_1mhz(rate):
        return float(np.interp(6.0, np.log10(grid), to_dbc(rate / (2 * np.pi * grid) ** 2, f_out)))
    path_variance, path_flicker = path_timing(path, grid)

    per_cycle = abs(drift_per_code_s) / n_mult
    loop_filters = dict(loop_filters or {})
    results, spectra_by_mode = {}, {}
    for multiple in (8, 16):
        reference = f_out / multiple
        plant = ring_plant(reference, multiple, beta, tdc_lsb, per_cycle * multiple)
        if multiple == n_mult and loop_filter is not None:
            loop = loop_filter
        elif multiple in loop_filters:
            loop = loop_filters[multiple]
        else:
            loop = LoopFilter(**calibrate.loop_gains(plant))
        bandwidth = check_loop_gain(plant, loop)
        spectra_mode = mode_spectra(grid, reference, beta, plant, loop, ring_rate, path_variance, path_flicker)
        shares = {name: integrate(grid, psd) for name, psd in spectra_mode.items()}
        total = integrate(grid, sum(spectra_mode.values()))
        gains = {"kp_shift": loop.kp_shift, "ki_shift": loop.ki_shift, "kp_mantissa": loop.kp_mantissa,
                 "ki_mantissa": loop.ki_mantissa}
        check = bit_true_loop(reference, multiple, beta, tdc_lsb, per_cycle * multiple, gains)
        results[f"x{multiple}"] = {"total": total, **shares, "bandwidth": bandwidth, "bit_true_loop": check,
                                   "kp_shift": loop.kp_shift, "ki_shift": loop.ki_shift}
        spectra_by_mode[f"x{multiple}"] = spectra_mode

    write_table(folder / "phase_noise.csv", grid, free_ring, spectra_by_mode)
    worse = max(results, key=lambda mode: results[mode]["total"])
    return {"jitter_ps": results[worse]["total"] * 1e12, "worse_mode": worse, "modes": results,
            "band": band, "fine": fine, "period": ring["period"], "codes": codes,
            "drift_per_code": abs(drift_per_code_s),
            "isf_mean": ring["isf"].mean, "isf_rms": ring["isf"].rms, "isf_linearity": ring["linearity"],
            "isf_fit_residual": ring["fit_residual"],
            "kicks": ring["kicks"], "path_linearity": path["linearity"],
            "path_jitter": np.sqrt(path_variance), "path_floor": path["floor"],
            "ring_dbc_1mhz": float(np.interp(6.0, np.log10(grid), to_dbc(free_ring, f_out))),
            "white_rate": own_white, "vbn_share_1mhz": float(np.interp(6.0, np.log10(grid), vbn_share)),
            "k_vbn": gain, "s_vbn_1mhz": float(on_grid(frequency, vbn_noise, np.array([1e6]))[0][0]),
            "vbn_dbc_1mhz": at_1mhz(shared), "vbn_isf_dbc_1mhz": at_1mhz(isf_white + isf_flicker)}


def write_table(path, grid, free_ring, spectra_by_mode):
    with open(path, "w", newline="") as handle:
        handle.write("# written by model/jolic/noise.py: phase noise in dBc/Hz at 800 MHz, a model estimate\n")
        writer = csv.writer(handle)
        writer.writerow(["mode", "frequency_hz", "free_ring"] + list(SOURCES) + ["total"])
        for mode, spectra in spectra_by_mode.items():
            total = sum(spectra.values())
            columns = [free_ring] + [spectra[name] for name in SOURCES] + [total]
            for index, frequency in enumerate(grid):
                writer.writerow([mode, f"{frequency:.6g}"] + [f"{to_dbc(column[index]):.3f}" for column in columns])
