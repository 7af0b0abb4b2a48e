"""Waveform and clock measurements on ngspice results for the jolic benches."""

import numpy as np

RAW_TYPES = {
    "notype", "time", "frequency", "voltage", "current", "voltage-density", "current-density",
    "sqr-voltage-density", "sqr-current-density", "sqr-voltage", "sqr-current", "pole", "zero",
    "s-param", "temp-sweep", "res-sweep", "impedance", "admittance", "power", "phase", "decibel",
    "capacitance", "charge",
}

REQUIRED_FIELDS = ("title", "plotname", "flags", "no. variables", "no. points")


class RawFileError(ValueError):
    pass


# Raw file reading

def _read_line(data, pos):
    end = data.find(b"\n", pos)
    if end < 0:
        raise RawFileError("raw file ends in the middle of a line")
    return data[pos:end].decode("ascii", errors="strict").rstrip("\r"), end + 1


def _parse_header(data, pos):
    fields = {}
    while True:
        try:
            line, pos = _read_line(data, pos)
        except UnicodeDecodeError:
            raise RawFileError("raw file header is not text") from None
        if line.strip() == "":
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"raw file header line without a field name: {line!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        fields[key] = value.strip()

    missing = [name for name in REQUIRED_FIELDS if name not in fields]
    if missing:
        raise RawFileError(f"raw file header misses {', '.join(missing)}")
    try:
        n_vars = int(fields["no. variables"])
        n_points = int(fields["no. points"])
    except ValueError:
        raise RawFileError("raw file header has a bad variable or point count") from None
    if n_vars < 1 or n_points < 0:
        raise RawFileError("raw file header has a bad variable or point count")
    flags = fields["flags"].lower().split()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"raw file has unknown flags {fields['flags']!r}")

    names = []
    for index in range(n_vars):
        line, pos = _read_line(data, pos)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(index):
            raise RawFileError(f"raw file variable line {index} is garbled: {line!r}")
        if parts[2].lower() not in RAW_TYPES:
            raise RawFileError(f"raw file variable {parts[1]!r} has unknown type {parts[2]!r}")
        names.append(parts[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError("raw file lists a variable twice")

    line, pos = _read_line(data, pos)
    kind = line.strip().lower()
    if kind not in ("binary:", "values:"):
        raise RawFileError(f"raw file has {line!r} where Binary: or Values: belongs")
    header = {"plotname": fields["plotname"], "names": names, "points": n_points,
              "complex": is_complex, "binary": kind == "binary:"}
    return header, pos


def _read_binary(data, pos, header):
    n_vars, n_points = len(header["names"]), header["points"]
    width = 2 if header["complex"] else 1
    n_bytes = 8 * width * n_vars * n_points
    if len(data) - pos < n_bytes:
        raise RawFileError(f"raw file is truncated: {header['points']} points announced, "
                           f"{(len(data) - pos) // (8 * width * n_vars)} present")
    values = np.frombuffer(data, dtype="<f8", count=width * n_vars * n_points, offset=pos)
    values = values.reshape(n_points, n_vars, width)
    if header["complex"]:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    return table, pos + n_bytes


def _parse_ascii_value(text, is_complex):
    if is_complex:
        real, comma, imag = text.partition(",")
        if not comma:
            raise RawFileError(f"raw file complex value without imaginary part: {text!r}")
        return complex(float(real), float(imag))
    return float(text)


def _read_ascii(data, pos, header):
    n_vars, n_points = len(header["names"]), header["points"]
    dtype = complex if header["complex"] else float
    table = np.empty((n_points, n_vars), dtype=dtype)
    for point in range(n_points):
        for index in range(n_vars):
            while True:
                if pos >= len(data):
                    raise RawFileError(f"raw file is truncated: {n_points} points announced, "
                                       f"{point} present")
                line, pos = _read_line(data, pos)
                if line.strip():
                    break
            parts = line.split()
            try:
                if index == 0:
                    if len(parts) != 2 or int(parts[0]) != point:
                        raise RawFileError(f"raw file point {point} is garbled: {line!r}")
                    table[point, index] = _parse_ascii_value(parts[1], header["complex"])
                else:
                    if len(parts) != 1:
                        raise RawFileError(f"raw file point {point} is garbled: {line!r}")
                    table[point, index] = _parse_ascii_value(parts[0], header["complex"])
            except ValueError as error:
                if isinstance(error, RawFileError):
                    raise
                raise RawFileError(f"raw file point {point} has a bad number: {line!r}") from None
    return table, pos


def read_raw_plots(path):
    """Every plot of an ngspice raw file as a list of (plotname, {name: array})."""
    with open(path, "rb") as handle:
        data = handle.read()
    plots = []
    pos = 0
    while pos < len(data) and data[pos:].strip():
        header, pos = _parse_header(data, pos)
        if header["binary"]:
            table, pos = _read_binary(data, pos, header)
        else:
            table, pos = _read_ascii(data, pos, header)
        if not header["complex"] and not np.all(np.isfinite(table)):
            raise RawFileError("raw file holds values that are not finite")
        columns = {name: table[:, index].copy() for index, name in enumerate(header["names"])}
        plots.append((header["plotname"], columns))
    if not plots:
        raise RawFileError(f"raw file {path} is empty")
    return plots


def read_raw(path, plot=0):
    """One plot of an ngspice raw file (binary or ascii) as {lower-case name: array}."""
    plots = read_raw_plots(path)
    if not -len(plots) <= plot < len(plots):
        raise RawFileError(f"raw file {path} holds {len(plots)} plots, not plot {plot}")
    return plots[plot][1]


# Edge detection

def _crossings(t, v, level, rising):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and value arrays must be one-dimensional and of equal length")
    before, after = v[:-1], v[1:]
    if rising:
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before >= 0) & (after < 0))[0]
    fraction = before[hits] / (before[hits] - after[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def rising_edges(t, v, level):
    """Times where v rises through level, by linear interpolation."""
    return _crossings(t, v, level, rising=True)


def falling_edges(t, v, level):
    """Times where v falls through level, by linear interpolation."""
    return _crossings(t, v, level, rising=False)


# Phase and spur measurements

def _sorted_edges(edges, label):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0:
        raise ValueError(f"{label} holds no edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{label} edges are not finite and strictly increasing")
    return edges


def _nearest_index(edges, times):
    after = np.clip(np.searchsorted(edges, times), 0, len(edges) - 1)
    before = np.clip(after - 1, 0, len(edges) - 1)
    return np.where(np.abs(edges[after] - times) < np.abs(times - edges[before]), after, before)


def phase_error(ref_edges, out_edges, period):
    """Signed time from each reference edge to its nearest output edge in [-period/2, period/2); positive: output lags."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = _sorted_edges(out_edges, "output")
    nearest = out_edges[_nearest_index(out_edges, ref_edges)]
    offset = nearest - ref_edges
    wrapped = np.mod(offset + period / 2, period) - period / 2

    # A reference edge with no output edge within a period has no defined phase.
    wrapped[np.abs(offset) > period] = np.nan
    return wrapped


def static_phase_error(ref_edges, out_edges, period, settle_from):
    """Mean phase error over the reference edges at or after settle_from, in seconds."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    settled = ref_edges[ref_edges >= settle_from]
    if len(settled) == 0:
        raise ValueError(f"no reference edge after {settle_from:g} s")
    errors = phase_error(settled, out_edges, period)
    if np.any(np.isnan(errors)):
        raise ValueError("a settled reference edge has no output edge within one period")
    return float(np.mean(errors))


def ref_spur_dbc(out_edges, f_ref, n_mult):
    """Largest reference spur, in dBc, of a settled output edge train spanning whole reference periods."""
    edges = _sorted_edges(out_edges, "output")
    periods = len(edges) // n_mult
    if periods < 4:
        raise ValueError(f"{len(edges)} edges hold fewer than 4 whole reference periods of {n_mult} cycles")

    # Drop a partial reference period at the end, then fit the ideal uniform grid.
    count = periods * n_mult
    edges = edges[:count]
    index = np.arange(count)
    slope, offset = np.polyfit(index, edges, 1)
    deviation = edges - (offset + slope * index)
    if abs(1 / slope - n_mult * f_ref) > 0.01 * n_mult * f_ref:
        raise ValueError(f"output runs at {1 / slope:.6g} Hz, not {n_mult} x {f_ref:.6g} Hz")
    phase = 2 * np.pi * deviation / slope

    spectrum = np.fft.rfft(phase)
    amplitudes = []
    for k in range(1, n_mult):
        bin_index = k * periods
        if bin_index > count // 2:
            break
        scale = 1 if 2 * bin_index == count else 2
        amplitudes.append(scale * abs(spectrum[bin_index]) / count)
    largest = max(amplitudes)
    if largest <= 0:
        raise ValueError("edge train carries no measurable reference spur")
    return float(20 * np.log10(largest / 2))


# Phase spacing

def _cycle_positions(phase0, ref_edges, period, n_mult):
    """Position (0 .. n_mult-1) of each phase-0 edge after its reference edge, for edges inside whole periods."""
    nearest = _nearest_index(phase0, ref_edges)
    anchors = nearest[np.abs(phase0[nearest] - ref_edges) <= period / 2]
    anchors = np.unique(anchors)
    if len(anchors) < 2:
        raise ValueError("spacing needs at least one whole reference period of edges")
    positions = np.full(len(phase0), -1)
    for start, stop in zip(anchors[:-1], anchors[1:]):
        if stop - start != n_mult:
            raise ValueError(f"{stop - start} output cycles in a reference period, not {n_mult}")
        positions[start:stop] = np.arange(n_mult)
    return positions


def spacing_error(edges_by_phase, period, n_mult, ref_edges):
    """Worst mean adjacent-phase spacing error as (abs error in ps, (phase, next phase), cycle position)."""
    n_phases = len(edges_by_phase)
    if n_phases != 8:
        raise ValueError(f"spacing needs 8 phases, got {n_phases}")
    edges = [_sorted_edges(e, f"phase {k}") for k, e in enumerate(edges_by_phase)]
    ref_edges = _sorted_edges(ref_edges, "reference")
    positions = _cycle_positions(edges[0], ref_edges, period, n_mult)

    # Average each pair's spacing separately at each output-cycle position.
    error = np.full((n_phases, n_mult), np.nan)
    for k in range(n_phases):
        following = edges[(k + 1) % n_phases]
        owner = np.searchsorted(edges[0], edges[k], side="right") - 1
        inside = owner >= 0
        inside[inside] = positions[owner[inside]] >= 0
        starts = edges[k][inside]
        where = positions[owner[inside]]
        nexts = np.searchsorted(following, starts, side="right")
        if np.any(nexts >= len(following)):
            raise ValueError(f"phase {(k + 1) % n_phases} ends before phase {k}")
        spacing = following[nexts] - starts
        for position in range(n_mult):
            chosen = spacing[where == position]
            if len(chosen) == 0:
                raise ValueError(f"pair {k} has no edge at position {position}")
            error[k, position] = np.mean(chosen) - period / n_phases

    pair, position = np.unravel_index(np.argmax(np.abs(error)), error.shape)
    return float(abs(error[pair, position]) * 1e12), (int(pair), int((pair + 1) % n_phases)), int(position)
