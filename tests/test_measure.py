import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from jolic.measure import (  # noqa: E402
    RawFileError, falling_edges, phase_error, read_raw, ref_spur_dbc, rising_edges, spacing_error,
    static_phase_error,
)

F_OUT = 800e6
F_REF = 100e6
N_MULT = 8
T_OUT = 1 / F_OUT


# Synthetic edge trains

def modulated_edges(amplitudes, periods=32, start=3e-9):
    """Output edges with a timing deviation of the given amplitude (s) at each multiple k of f_ref."""
    index = np.arange(periods * N_MULT)
    ideal = start + index * T_OUT
    deviation = sum(a * np.sin(2 * np.pi * k * F_REF * ideal + 0.3 * k) for k, a in amplitudes.items())
    return ideal + deviation


def spur_amplitude(dbc):
    """Timing amplitude (s) that gives a spur of dbc at the output frequency."""
    return 2 * 10 ** (dbc / 20) / (2 * np.pi * F_OUT)


def eight_phases(periods=20, shifts=None):
    """Ideal eight-phase edges with optional (phase, position) -> shift (s); reference edges on phase 0."""
    ref = 2e-9 + np.arange(periods + 1) * N_MULT * T_OUT
    cycles = np.arange(periods * N_MULT + N_MULT)
    phases = []
    for k in range(8):
        edges = 2e-9 + cycles * T_OUT + k * T_OUT / 8
        for (phase, position), shift in (shifts or {}).items():
            if phase == k:
                edges = edges + np.where(cycles % N_MULT == position, shift, 0.0)
        phases.append(edges)
    return phases, ref


# Edges and phase error

def test_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(rising_edges(t, v, 0.25), [0.25, 2.25])
    assert np.allclose(falling_edges(t, v, 0.25), [1.75, 3.75])


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_phase_error_sign(offset):
    ref = np.arange(10) / F_REF + 5e-9
    out = 5e-9 + offset + np.arange(80) * T_OUT
    errors = phase_error(ref, out, T_OUT)
    assert np.allclose(errors, offset, atol=1e-15)
    assert static_phase_error(ref, out, T_OUT, settle_from=40e-9) == pytest.approx(offset, abs=1e-15)


def test_phase_error_wraps_into_half_period():
    ref = np.array([10e-9])
    out = 10e-9 + 0.6 * T_OUT + np.arange(-3, 3) * T_OUT
    assert 1e12 * phase_error(ref, out, T_OUT)[0] == pytest.approx(-0.4e12 * T_OUT)


def test_static_phase_error_needs_settled_edges():
    with pytest.raises(ValueError):
        static_phase_error([1e-9, 2e-9], np.arange(10) * T_OUT, T_OUT, settle_from=1e-6)


# Reference spur

def test_spur_known_level():
    edges = modulated_edges({1: spur_amplitude(-40.0)})
    assert ref_spur_dbc(edges, F_REF, N_MULT) == pytest.approx(-40.0, abs=0.5)


def test_spur_at_second_harmonic():
    edges = modulated_edges({2: spur_amplitude(-46.0)})
    assert ref_spur_dbc(edges, F_REF, N_MULT) == pytest.approx(-46.0, abs=0.5)


@pytest.mark.parametrize("tones", [{1: -35.0, 3: -50.0}, {1: -50.0, 3: -35.0}])
def test_spur_picks_largest_in_either_order(tones):
    edges = modulated_edges({k: spur_amplitude(level) for k, level in tones.items()})
    assert ref_spur_dbc(edges, F_REF, N_MULT) == pytest.approx(-35.0, abs=0.5)


def test_spur_rejects_short_or_disordered_edges():
    with pytest.raises(ValueError):
        ref_spur_dbc(modulated_edges({1: 1e-12}, periods=3), F_REF, N_MULT)
    edges = modulated_edges({1: 1e-12})
    edges[10], edges[11] = edges[11], edges[10]
    with pytest.raises(ValueError):
        ref_spur_dbc(edges, F_REF, N_MULT)


# Phase spacing

def test_spacing_ideal_is_zero():
    phases, ref = eight_phases()
    worst, _, _ = spacing_error(phases, T_OUT, N_MULT, ref)
    assert worst == pytest.approx(0.0, abs=1e-6)


def test_spacing_keeps_once_per_period_error():
    phases, ref = eight_phases(shifts={(3, 2): 20e-12})
    worst, pair, position = spacing_error(phases, T_OUT, N_MULT, ref)
    assert worst == pytest.approx(20.0, abs=0.1)
    assert pair in ((2, 3), (3, 4))
    assert position == 2


def test_spacing_worst_pair_first():
    phases, ref = eight_phases(shifts={(1, 5): 20e-12, (2, 5): 10e-12})
    worst, pair, position = spacing_error(phases, T_OUT, N_MULT, ref)
    assert worst == pytest.approx(20.0, abs=0.1)
    assert (pair, position) == ((0, 1), 5)


def test_spacing_worst_pair_last():
    phases, ref = eight_phases(shifts={(7, 6): -20e-12, (6, 6): -10e-12})
    worst, pair, position = spacing_error(phases, T_OUT, N_MULT, ref)
    assert worst == pytest.approx(20.0, abs=0.1)
    assert (pair, position) == ((7, 0), 6)


# Raw files from ngspice

RC_DECK = """* rc step
v1 in 0 pulse(0 1 1n 10p 10p 10n 20n) ac 1
r1 in out 1k
c1 out 0 1p
.option num_threads=1 method=trap
.control
set filetype={filetype}
tran 5p 6n 0 5p
write {name}
ac lin 1 159.155e6 159.155e6
write ac_{name}
quit
.endc
.end
"""


def run_rc(folder, filetype):
    name = f"rc_{filetype}.raw"
    (folder / f"rc_{filetype}.sp").write_text(RC_DECK.format(filetype=filetype, name=name))
    result = subprocess.run(["ngspice", "-b", f"rc_{filetype}.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / name, folder / f"ac_{name}"


@pytest.fixture(scope="module")
def rc_raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    return {filetype: run_rc(folder, filetype) for filetype in ("binary", "ascii")}


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_raw_reads_rc_step(rc_raws, filetype):
    data = read_raw(rc_raws[filetype][0])
    assert {"time", "v(in)", "v(out)"} <= set(data)
    t, out = data["time"], data["v(out)"]
    assert np.all(np.diff(t) > 0) and 1e12 * t[-1] == pytest.approx(6000.0)
    expected = 1 - np.exp(-(4e-9 - 1.005e-9) / 1e-9)
    assert np.interp(4e-9, t, out) == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_raw_reads_complex_ac(rc_raws, filetype):
    data = read_raw(rc_raws[filetype][1])
    assert np.iscomplexobj(data["v(out)"])
    assert abs(data["v(out)"][0]) == pytest.approx(1 / np.sqrt(2), rel=1e-3)


def test_binary_and_ascii_agree(rc_raws):
    binary, ascii_ = read_raw(rc_raws["binary"][0]), read_raw(rc_raws["ascii"][0])
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], rtol=1e-6, atol=1e-9)


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_raw_truncated_raises(rc_raws, filetype, tmp_path):
    content = rc_raws[filetype][0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(content[: len(content) - 200])
    with pytest.raises(RawFileError):
        read_raw(cut)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pts:"),
    (b"\tv(out)\tvoltage", b"\tv(out)\tvolts"),
    (b"Flags: real", b"Flags: bogus"),
    (b"\t1\tv(", b"\t7\tv("),
])
def test_raw_garbled_header_raises(rc_raws, tmp_path, old, new):
    content = rc_raws["binary"][0].read_bytes()
    assert old in content
    bad = tmp_path / "bad.raw"
    bad.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError):
        read_raw(bad)


def test_raw_more_points_announced_raises(rc_raws, tmp_path):
    content = rc_raws["binary"][0].read_bytes()
    header, _, _ = content.partition(b"Binary:")
    points = int(header.split(b"No. Points:")[1].split()[0])
    bad = tmp_path / "more.raw"
    bad.write_bytes(content.replace(f"No. Points: {points}".encode(), f"No. Points: {points + 1}".encode(), 1))
    with pytest.raises(RawFileError):
        read_raw(bad)
