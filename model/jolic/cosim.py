"""Control logic inside ngspice: Icarus build of the d_cosim wrapper and its bridge lines."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRAPPER = ROOT / "benches" / "cosim" / "jolic_ctrl_cosim.sv"
RTL = ROOT / "rtl"

# Port vectors of jolic_ctrl_cosim, each listed MSB first as d_cosim expects
CONTROL_IN = ["rst_n", "ref_clk", "pre_clk"] + [f"ph{k}" for k in range(7, -1, -1)]
THERM_IN = [f"th{k}" for k in range(31, -1, -1)]
INPUTS = CONTROL_IN + THERM_IN
OUTPUTS = (["lol", "lock", "bias_en", "pre_en", "inj_en"]
           + [f"width{k}" for k in range(4, -1, -1)]
           + [f"sel{k}" for k in range(2, -1, -1)]
           + [f"fine{k}" for k in range(5, -1, -1)]
           + ["fine_half"]
           + [f"coarse{k}" for k in range(4, -1, -1)])

# The ivlng shim carries each port in one 32-bit word
PORT_BITS = 32

# Signals with no pin on jolic_analog get the prefix
PREFIXED = ("rst_n", "lock", "lol")


def _register(value, low, high, name):
    if float(value) != int(value) or not low <= int(value) <= high:
        raise ValueError(f"{name} = {value} is not a whole number in {low}..{high}")
    return int(value)


def compile_logic(folder, band, fine, fraction=0.0, sel=4, width=16, mode=0, kp=0x87, ki=0x88,
                  threshold=4, window=8, preset=True, bias_cycles=0):
    """Build the wrapper and RTL into folder/jolic_ctrl.vvp and return its path.

    The presets become register reset values, so the logic tracks from the first cycles after
    reset. fraction is the sigma-delta fraction of the fine code (0 <= fraction < 1, 1/256 steps),
    and kp and ki are gain register values (mantissa/8 in the high nibble, shift in the low one).
    With preset false the logic runs its own calibration after bias_cycles.
    """
    if not 0.0 <= fraction < 1.0:
        raise ValueError(f"fraction = {fraction} is outside 0..1")
    defines = {
        "JOLIC_PRESET": int(bool(preset)),
        "JOLIC_MODE": _register(mode, 0, 1, "mode"),
        "JOLIC_BAND": _register(band, 0, 31, "band"),
        "JOLIC_FINE": _register(fine, 0, 63, "fine"),
        "JOLIC_FRACTION": min(int(round(fraction * 256)), 255),
        "JOLIC_SEL": _register(sel, 0, 7, "sel"),
        "JOLIC_WIDTH": _register(width, 0, 31, "width"),
        "JOLIC_KP": _register(kp, 0, 255, "kp"),
        "JOLIC_KI": _register(ki, 0, 255, "ki"),
        "JOLIC_THRESHOLD": _register(threshold, 0, 31, "threshold"),
        "JOLIC_WINDOW": _register(window, 4, 11, "window"),
        "JOLIC_BIAS_CYCLES": _register(bias_cycles, 0, 256, "bias_cycles"),
    }
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "jolic_ctrl.vvp"
    image.unlink(missing_ok=True)
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no RTL in {RTL}")

    # The wrapper goes first so that its timescale covers the RTL
    iverilog = shutil.which("iverilog") or "/usr/local/bin/iverilog"
    command = [iverilog, "-g2012", "-s", "jolic_ctrl_cosim", "-o", str(image)]
    command += [f"-D{name}={value}" for name, value in defines.items()]
    command += [str(WRAPPER), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def build(folder, presets):
    """compile_logic from a calibration's presets (band, fine or fine_whole and fine_fraction,
    select, width), with kp_shift, ki_shift and mode taken from the same dict when present."""
    if "fine_whole" in presets:
        whole, fraction = int(presets["fine_whole"]), float(presets["fine_fraction"])
    else:
        whole = int(presets["fine"] // 1)
        fraction = float(presets["fine"]) - whole
    options = {}
    if "kp_shift" in presets:
        options["kp"] = 0x80 | _register(presets["kp_shift"], 0, 15, "kp_shift")
    if "ki_shift" in presets:
        options["ki"] = 0x80 | _register(presets["ki_shift"], 0, 15, "ki_shift")
    return compile_logic(folder, band=presets["band"], fine=whole, fraction=fraction,
                         sel=presets["select"], width=presets["width"], mode=presets.get("mode", 0),
                         **options)


def node_names(prefix="ctl", nodes=None):
    """Analog node of every logic signal: the jolic_analog pin of the same name where there is
    one (ref_clk, ph3, th17, fine0, fine_half, inj_en, ...), else <prefix>_<signal>, unless nodes says."""
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(INPUTS) - set(OUTPUTS)
    if unknown:
        raise ValueError(f"not logic signals: {sorted(unknown)}")
    names = {}
    for name in INPUTS + OUTPUTS:
        names[name] = nodes.get(name, f"{prefix}_{name}" if name in PREFIXED else name)
    return names


def spice_lines(image, vdd=1.8, prefix="ctl", nodes=None, edge=50e-12, reset_release=1e-9):
    """Bridge and d_cosim lines for a deck.

    ngspice lower-cases the image path, so give it relative to the deck's own folder (ngspice
    must run there) or make sure the path has no capitals.

    The input threshold sits at vdd/2 with equal low and high levels, because a slow edge through
    the unknown state would count as two clock edges. Outputs leave through dac_bridge edges of
    `edge`. With reset_release set, a source holds rst_n low until that time.
    """
    names = node_names(prefix, nodes)
    analog_in = [names[name] for name in INPUTS]
    analog_out = [names[name] for name in OUTPUTS]
    digital_in = [f"{prefix}_d_{name}" for name in INPUTS]
    digital_out = [f"{prefix}_q_{name}" for name in OUTPUTS]
    half = vdd / 2
    lines = [
        f"* jolic_ctrl in d_cosim, inputs in vector order: {' '.join(analog_in)}",
        f"* outputs in vector order: {' '.join(analog_out)}",
        f".model {prefix}_adc adc_bridge in_low={half:.4g} in_high={half:.4g} "
        f"rise_delay=1e-12 fall_delay=1e-12",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={vdd:.4g} out_undef={half:.4g} "
        f"t_rise={edge:.3g} t_fall={edge:.3g}",
        f'.model {prefix}_logic d_cosim simulation="ivlng" sim_args=["{image}"] '
        f"delay=1e-12",
        f"a{prefix}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {prefix}_adc",
        f"a{prefix} [{' '.join(digital_in)}] [{' '.join(digital_out)}] null {prefix}_logic",
        f"a{prefix}_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] {prefix}_dac",
    ]
    if reset_release is not None:
        lines.append(f"v{prefix}_rst {names['rst_n']} 0 pwl(0 0 {reset_release:.4e} 0 "
                     f"{reset_release + edge:.4e} {vdd:.4g})")
    return lines


def saved_outputs(prefix="ctl", nodes=None):
    """Vectors to save for every logic output."""
    names = node_names(prefix, nodes)
    return [f"v({names[name]})" for name in OUTPUTS]
