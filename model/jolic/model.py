"""Phase-domain model of the injection-locked ring, one update per reference period."""

from dataclasses import dataclass, field

import numpy as np

# Lead past the code 0 threshold where the vernier wraps to full scale, when a plant does not give
# it. The TDC netlist gives about 100 ps at ff and 280 ps at ss, and we take the middle.
TDC_WRAP = 190e-12


@dataclass
class Plant:
    f_ref: float
    n_mult: int
    beta: float
    fine_codes: np.ndarray
    drift: np.ndarray
    tdc_lsb: float
    tdc_offset: float = 0.0
    tdc_mid: int = 16
    tdc_stages: int = 32
    lock_offset: float = 0.0
    tdc_wrap: float = TDC_WRAP

    @property
    def period(self):
        return 1.0 / (self.f_ref * self.n_mult)

    def drift_at(self, code):
        """Drift a reference period at a fine code in fine steps, half steps included (31.5 is
        fine 31 with fine_half set)."""
        return float(np.interp(float(code), self.fine_codes, self.drift))

    def drift_gain(self):
        slope = np.polyfit(self.fine_codes, self.drift, 1)[0]
        return float(slope)

    def next_error(self, error, code, noise=0.0):
        # e[k+1] = (1 - beta) (e[k] - e_lock) + e_lock + D(c[k]) + n[k], e taken before the pulse
        return ((1.0 - self.beta) * (error - self.lock_offset) + self.lock_offset
                + self.drift_at(code) + noise)

    def tdc_code(self, error):
        """Vernier code of the nearest phase 0 edge, saturating at both ends. The arming stages still
        let an edge up to tdc_wrap past the code 0 threshold stop the vernier, so it reads 0, and an
        earlier one is taken a period later and reads full scale."""
        measured = error + self.tdc_offset
        measured -= self.period * np.floor(measured / self.period + 0.5)
        code = int(np.floor(measured / self.tdc_lsb + 0.5)) + self.tdc_mid
        if code < 0 and measured < -(self.tdc_mid - 0.5) * self.tdc_lsb - self.tdc_wrap:
            return self.tdc_stages
        return min(max(code, 0), self.tdc_stages)

    def sampled_phase(self, error):
        return int(np.floor(8.0 * error / self.period + 0.5)) % 8


@dataclass
class LoopFilter:
    """Bit-true copy of the tracking filter in rtl/loop_filter.sv, one call per reference cycle.

    The RTL registers the scaled gain terms first, then updates the integrator and the total
    together, and its sigma-delta stage makes the fine code from the total on the edge after. So
    update(residue) returns the fine code of the edge that samples that residue, which carries the
    residue of two calls before. The code is in fine steps and moves in half steps, as the RTL's
    {fine, fine_half} does, and half_steps holds it as that 7-bit value. load(code) leaves the state
    of a load held for three cycles or more.
    """

    kp_shift: int
    ki_shift: int
    kp_mantissa: int = 8
    ki_mantissa: int = 8
    frac_bits: int = 12
    fine_max: int = 63
    integrator: int = 0
    sigma_delta: int = 0
    history: list = field(default_factory=list)

    # Edges from a residue to the fine code it reaches, beyond the one of a single-stage filter
    LATENCY = 2

    def __post_init__(self):
        self.ki_term = 0
        self.kp_term = 0
        self.running = False
        self.loading = False
        self.load_value = 0
        self.load_total = False
        self.total = self.integrator
        self.half_steps = self.integrator >> (self.frac_bits - 1)

    @property
    def fine(self):
        return self.half_steps / 2

    def _clamp(self, value):
        return min(max(value, 0), self.fine_max << self.frac_bits)

    def _scale(self, residue, mantissa, shift):
        # mantissa/8 * 2^-shift codes a step, rounded down like the arithmetic shift in the RTL
        return ((residue * mantissa) << self.frac_bits) >> (shift + 3)

    def load(self, code):
        # the preset register holds the fraction in 1/256 of a code
        whole = int(np.floor(code))
        fraction = min(int(round((code - whole) * 256)), 255)
        value = self._clamp((whole << self.frac_bits) + (fraction << (self.frac_bits - 8)))
        self.integrator = self.total = self.load_value = value
        self.ki_term = self.kp_term = 0
        self.running = False
        self.loading = self.load_total = True
        self.sigma_delta = 0
        self.half_steps = value >> (self.frac_bits - 1)

    def update(self, residue):
        return self._edge(residue, running=True)

    def hold(self):
        """One edge with neither run nor load: the integrator holds and the dither goes on."""
        return self._edge(0, running=False)

    def _edge(self, residue, running):
        # Sigma-delta stage, on the fraction below the half step
        step_bits = self.frac_bits - 1
        if self.load_total:
            self.sigma_delta = 0
            self.half_steps = self.total >> step_bits
        else:
            whole, fraction = divmod(self.total, 1 << step_bits)
            self.sigma_delta += fraction
            carry = 0
            if self.sigma_delta >= 1 << step_bits:
                self.sigma_delta -= 1 << step_bits
                carry = 1
            self.half_steps = min(whole + carry, 2 * self.fine_max)

        # Integrator and total stage
        self.load_total = self.loading
        if self.loading:
            self.integrator = self.total = self.load_value
        elif self.running:
            self.integrator = self._clamp(self.integrator + self.ki_term)
            self.total = self._clamp(self.integrator + self.kp_term)
        else:
            self.total = self.integrator

        # Gain term stage
        self.ki_term = self._scale(residue, self.ki_mantissa, self.ki_shift)
        self.kp_term = self._scale(residue, self.kp_mantissa, self.kp_shift)
        self.running = running
        self.loading = False
        return self.fine


def tdc_residue(plant, error):
    """Residue as rtl/tdc_decode.sv forms it: the vernier code less mid-code while phase 0 lies
    within T/8 of the TDC's zero and the code is not at either end, else the full mid-code with the
    sign of the sampled lag."""
    lag = error + plant.tdc_offset
    lag -= plant.period * np.floor(lag / plant.period + 0.5)
    code = plant.tdc_code(error)
    if -plant.period / 8 <= lag < plant.period / 8 and 0 < code < plant.tdc_stages:
        return code - plant.tdc_mid
    return -plant.tdc_mid if lag < 0 else plant.tdc_mid


def simulate(plant, loop, cycles, error0, fine0, ref_steps=None, tracking=True, codes=None):
    """Run the model for a number of reference periods; ref_steps maps period index to a
    reference phase step in seconds (positive = reference later). The codes returned are in fine
    steps with half steps. With codes, the fine code of every period after an edge is given and the
    loop is not used."""
    ref_steps = ref_steps or {}
    if codes is not None:
        if len(codes) < cycles:
            raise ValueError(f"{len(codes)} fine codes for {cycles} periods")
        code = codes[0]
    else:
        loop.load(fine0)
        code = loop.fine
    error = error0
    errors, held, residues = [], [], []
    for k in range(cycles):
        error -= ref_steps.get(k, 0.0)
        residue = tdc_residue(plant, error)
        errors.append(error)
        residues.append(residue)
        if codes is not None:
            code = codes[k]
        held.append(code)
        if codes is None and tracking:
            code = loop.update(residue)
        error = plant.next_error(error, fine0 if codes is None and not tracking else code)
    return np.array(errors), np.array(held), np.array(residues)


def injection_transfer(beta, f_ref, freq):
    """Transfer of reference phase to output phase through the pulses, H(f)."""
    z = np.exp(-2j * np.pi * np.asarray(freq) / f_ref)
    return beta / (1.0 - (1.0 - beta) * z)


def tracking_bandwidth(plant, loop, points=4000):
    """-3 dB frequency of the tracking loop, from reference phase to the fine-code correction."""
    f_ref = plant.f_ref
    freq = np.logspace(np.log10(f_ref * 1e-5), np.log10(f_ref / 2.0), points)
    z = np.exp(2j * np.pi * freq / f_ref)
    gain_drift = plant.drift_gain()
    beta = plant.beta
    # residue per unit of error, fine code per residue (PI), error per drift
    tdc = 1.0 / plant.tdc_lsb
    ki = loop.ki_mantissa / 8 * 2.0 ** -loop.ki_shift
    kp = loop.kp_mantissa / 8 * 2.0 ** -loop.kp_shift
    controller = (ki / (z - 1.0) * z + kp) * z ** -loop.LATENCY
    plant_path = 1.0 / (z - (1.0 - beta))
    open_loop = -gain_drift * tdc * controller * plant_path
    closed = open_loop / (1.0 + open_loop)
    magnitude = np.abs(closed)
    low = magnitude[0]
    below = np.nonzero(magnitude < low / np.sqrt(2.0))[0]
    if len(below) == 0:
        raise ValueError("tracking loop has no -3 dB point below f_ref/2")
    return float(freq[below[0]])
