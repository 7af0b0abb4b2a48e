"""Chip-level plant of the control logic's testbench, one update per reference period.

The plant is read from a JSON file, one a corner. Times are in seconds and frequencies in hertz.

    {
      "source":         what wrote the file and which figures were measured, by which run, or assumed
      "corner":         "tt", "slow" or "fast"
      "f_ref_nominal":  reference frequency of the injection and TDC figures
      "bands":          [[band, f_at_fine0, f_at_fine63], ...], one row for each of the 32 bands
      "tdc":            {"lsb_s", "zero_s", "stages", "mid", "wrap_s"}, where wrap_s (optional) is
                        the lead past the code 0 threshold at which the vernier wraps to full scale
      "injection": {
        "period_s":     ring period at which the phase response was taken
        "phase":        positions of the tabulated response, as fractions of a ring period from the
                        lock point, rising over one whole period
        "shift_s":      {width: [...]}, shift of phase 0 that one pulse leaves at each position
        "lock_s":       {width: ...}, lock point of select 0 at the ring, from the reference pin
        "beta":         {width: ...}, minus the slope of the response at its lock point
      }
      "buffer_delay_s": delay of the phase buffers under a pulse train, ring to phase pin
      "supply_drift_s_per_v": (optional) drift of phase 0 per reference period per volt of analog
                        supply, at f_ref_nominal in the mode the bands were locked in; positive
                        when a higher supply slows the ring
    }

Width codes are the keys "0" to "31", and a file with any other set is refused. The fine code is
taken in fine steps with its half step, fine + fine_half / 2, and 1/f is linear in it between the
band's ends at fine 0 and 63. The error e is the time from the reference pin's edge to the nearest
phase 0 edge at its pin, so a positive e is a late phase 0 and a slow ring. Each reference period
the ring drifts by D = N (T_ring - T_ref / N), and a pulse moves the error by the tabulated
response, e' = e + PRC(e - lock(sel, width)), where lock(sel, width) = lock_s + buffer_delay_s - sel
T / 8. The response wraps over the period and scales with the ring period, while the lock point is a
time from the reference. The TDC reads the error before the pulse.

A supply off its nominal level scales every band's period by 1 + f_ref_nominal S dV, with S the
supply-to-drift gain, so the drift per reference period moves by S dV at f_ref_nominal and in
proportion at other references and multiples.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .model import TDC_WRAP

WIDTHS = 32
BANDS = 32
FINE_TOP = 63
PRESCALE = 32


class PlantError(ValueError):
    pass


def wrap(fraction):
    """Fraction of a period into [-0.5, 0.5)."""
    return fraction - math.floor(fraction + 0.5)


@dataclass
class ChipPlant:
    corner: str
    f_ref_nominal: float
    bands: dict
    tdc_lsb: float
    tdc_zero: float
    injection_period: float
    phase: np.ndarray
    shift: dict
    lock: dict
    beta: dict
    buffer_delay: float
    tdc_stages: int = 32
    tdc_mid: int = 16
    tdc_wrap: float = TDC_WRAP
    source: str = ""
    supply_drift: float = None

    # Reading and writing

    @classmethod
    def from_dict(cls, data):
        try:
            bands = {}
            for band, low, high in data["bands"]:
                if not 0 < low < high:
                    raise PlantError(f"band {band}: fine 63 ({high:g} Hz) must be above fine 0 ({low:g} Hz)")
                bands[int(band)] = (float(low), float(high))
            if sorted(bands) != list(range(BANDS)):
                raise PlantError(f"bands {sorted(bands)} are not 0 to {BANDS - 1}")
            tdc = data["tdc"]
            injection = data["injection"]
            phase = np.asarray(injection["phase"], dtype=float)
            if len(phase) < 8 or np.any(np.diff(phase) <= 0) or phase[-1] - phase[0] >= 1.0:
                raise PlantError("injection phase must rise over less than one period, 8 points or more")
            expected = {str(width) for width in range(WIDTHS)}
            for name in ("shift_s", "lock_s", "beta"):
                codes = set(injection[name])
                if codes != expected:
                    raise PlantError(f"injection {name} holds {len(codes)} width codes, not the {WIDTHS} "
                                     f"codes 0 to {WIDTHS - 1}")
            shift, lock, beta = {}, {}, {}
            for width in range(WIDTHS):
                key = str(width)
                shift[width] = np.asarray(injection["shift_s"][key], dtype=float)
                if shift[width].shape != phase.shape:
                    raise PlantError(f"width {width}: {len(shift[width])} shifts for {len(phase)} positions")
                lock[width] = float(injection["lock_s"][key])
                beta[width] = float(injection["beta"][key])
            plant = cls(corner=str(data["corner"]), f_ref_nominal=float(data["f_ref_nominal"]), bands=bands,
                        tdc_lsb=float(tdc["lsb_s"]), tdc_zero=float(tdc["zero_s"]),
                        injection_period=float(injection["period_s"]), phase=phase, shift=shift, lock=lock,
                        beta=beta, buffer_delay=float(data["buffer_delay_s"]),
                        tdc_stages=int(tdc.get("stages", 32)), tdc_mid=int(tdc.get("mid", 16)),
                        tdc_wrap=float(tdc.get("wrap_s", TDC_WRAP)), source=str(data["source"]))
            if "supply_drift_s_per_v" in data:
                plant.supply_drift = float(data["supply_drift_s_per_v"])
        except (KeyError, TypeError, ValueError) as missing:
            raise PlantError(f"plant description lacks {missing}") from None
        if plant.supply_drift is not None and not abs(plant.supply_drift) < 1e-8:
            raise PlantError(f"supply drift {plant.supply_drift:g} s/V is not a drift per reference period")
        if not 0 < plant.tdc_lsb < 1e-10:
            raise PlantError(f"TDC LSB {plant.tdc_lsb:g} s is not a vernier step")
        return plant

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as problem:
            raise PlantError(f"{path}: {problem}") from None
        return cls.from_dict(data)

    def to_dict(self):
        return {
            "source": self.source,
            "corner": self.corner,
            "f_ref_nominal": self.f_ref_nominal,
            "bands": [[band, *self.bands[band]] for band in sorted(self.bands)],
            "tdc": {"lsb_s": self.tdc_lsb, "zero_s": self.tdc_zero, "stages": self.tdc_stages,
                    "mid": self.tdc_mid, "wrap_s": self.tdc_wrap},
            "injection": {
                "period_s": self.injection_period,
                "phase": [float(x) for x in self.phase],
                "shift_s": {str(w): [float(x) for x in self.shift[w]] for w in range(WIDTHS)},
                "lock_s": {str(w): self.lock[w] for w in range(WIDTHS)},
                "beta": {str(w): self.beta[w] for w in range(WIDTHS)},
            },
            "buffer_delay_s": self.buffer_delay,
            **({} if self.supply_drift is None else {"supply_drift_s_per_v": self.supply_drift}),
        }

    # Ring

    def ring_period(self, band, fine, supply=0.0):
        """1/f is linear in the fine code between the band's two measured ends. The code is in fine
        steps, so a half step (fine_half) counts 0.5. supply is the analog supply's offset from
        nominal, in volts."""
        low, high = self.bands[int(band)]
        period = 1.0 / low + (1.0 / high - 1.0 / low) * fine / FINE_TOP
        if supply:
            period *= 1.0 + self.pushing() * supply
        return period

    def pushing(self):
        """Relative change of the ring period per volt of supply."""
        if self.supply_drift is None:
            raise PlantError(f"the {self.corner} plant has no supply-to-drift gain (supply_drift_s_per_v)")
        return self.supply_drift * self.f_ref_nominal

    def frequency_range(self):
        return (min(low for low, _ in self.bands.values()), max(high for _, high in self.bands.values()))

    def fine_for(self, band, frequency):
        """Fractional fine code that puts the band on the frequency (outside 0..63 if it can't)."""
        low, high = self.bands[int(band)]
        return FINE_TOP * (1.0 / frequency - 1.0 / low) / (1.0 / high - 1.0 / low)

    # Injection

    def lock_point(self, sel, width, period):
        return self.lock[int(width)] + self.buffer_delay - int(sel) * period / 8

    def pulse_shift(self, error, sel, width, period):
        """Shift of the error by one pulse, from the response scaled to this ring period."""
        where = wrap((error - self.lock_point(sel, width, period)) / period)
        curve = self.shift[int(width)]
        table = np.concatenate([self.phase - 1.0, self.phase, self.phase + 1.0])
        values = np.concatenate([curve, curve, curve])
        return float(np.interp(where, table, values)) * period / self.injection_period

    # TDC

    def tdc_code(self, error, period):
        """Vernier code: mid-code at the zero, saturating at both ends. The arming stages still let
        an edge up to tdc_wrap past the code 0 threshold stop the vernier, which then reads 0. An
        earlier edge is missed, and the next phase 0 edge a period later reads full scale."""
        measured = wrap((error - self.tdc_zero) / period) * period
        code = self.tdc_mid + math.floor(measured / self.tdc_lsb + 0.5)
        if code < 0 and measured < -(self.tdc_mid - 0.5) * self.tdc_lsb - self.tdc_wrap:
            code = self.tdc_mid + math.floor((measured + period) / self.tdc_lsb + 0.5)
        return min(max(code, 0), self.tdc_stages)

    def thermometer(self, code):
        return (1 << code) - 1

    def taps(self, error, period):
        """The eight phases sampled on the reference edge; phase k lags phase 0 by k T / 8."""
        position = -(error - self.tdc_zero) / period
        word = 0
        for k in range(8):
            if (position - k / 8) % 1.0 < 0.5:
                word |= 1 << k
        return word


@dataclass
class Ring:
    """Running state of the ring and prescaler between reference edges.

    cycles counts phase 0 periods at the pin. It can step back at a pulse, but an edge once given
    to the prescaler is never taken back, so the prescaler follows the highest count reached.
    """

    plant: ChipPlant
    cycles: float = 0.25
    reached: float = 0.25
    running: bool = False
    period: float = field(default=None)
    supply: float = 0.0

    def __post_init__(self):
        if self.period is None:
            low, high = self.plant.bands[16]
            self.period = 2.0 / (low + high)

    def error(self):
        return -wrap(self.cycles) * self.period

    def measure(self):
        """TDC thermometer and sampled taps for the error before this edge's pulse."""
        # a stopped ring gives the vernier no stop edge and leaves the taps where they are
        if not self.running:
            return 0, 0x0f
        error = self.error()
        return self.plant.thermometer(self.plant.tdc_code(error, self.period)), self.plant.taps(error, self.period)

    def pulse(self, sel, width):
        if self.running:
            self.cycles -= self.plant.pulse_shift(self.error(), sel, width, self.period) / self.period

    def advance(self, band, fine, ref_period, bias, prescaler):
        """Run one reference period and return the prescaler toggles in it, as offsets in seconds."""
        self.running = bool(bias)
        if not self.running:
            return []
        self.period = self.plant.ring_period(band, fine, self.supply)
        start = self.cycles
        self.cycles += ref_period / self.period
        toggles = []
        if prescaler:
            half = PRESCALE // 2
            next_toggle = (math.floor(self.reached / half) + 1) * half
            while next_toggle <= self.cycles:
                offset = (next_toggle - start) * self.period
                toggles.append(min(max(offset, 0.0), ref_period))
                next_toggle += half
        self.reached = max(self.reached, self.cycles)
        return toggles
