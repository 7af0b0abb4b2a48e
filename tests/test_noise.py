import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
from jolic import noise  # noqa: E402
from jolic.measure import RawFileError  # noqa: E402
from jolic.model import LoopFilter, tracking_bandwidth  # noqa: E402
from jolic.spice import Corner, SimulationError  # noqa: E402

F_REF = 100e6
PERIOD = 1.25e-9
GRID = np.logspace(4, np.log10(50e6), 3000)
SILENT_RING = noise.RingRate(0.0, GRID, np.zeros_like(GRID))


def plant_and_loop(beta=0.5, f_ref=F_REF, n_mult=8, drift=24e-12):
    plant = noise.ring_plant(f_ref, n_mult, beta, 12.3e-12, drift)
    return plant, LoopFilter(kp_shift=8, ki_shift=8)


# ring rates of 1e-16/Hz at 1 MHz, white and falling as 1/f
WHITE_RATE = noise.RingRate(1e-16, np.array([1e3, 1e11]), np.zeros(2))
FLICKER_RATE = noise.RingRate(0.0, np.array([1e3, 1e11]), 1e-16 * 1e6 / np.array([1e3, 1e11]))


def ring_transfer(freq, f_ref, beta, rate, aliases=noise.ALIASES):
    """Output timing PSD of the ring's noise over the free ring's, as the estimate carries it."""
    return noise.ring_output(freq, f_ref, beta, rate, aliases) * (2 * np.pi * freq) ** 2 / rate(freq)


# Integration and units

def test_integral_of_a_random_walk_profile():
    # S(f) = A/f^2 integrates to A (1/f1 - 1/f2)
    level = 1e-12 * 1e-12 * 1e6 ** 2
    psd = level / GRID ** 2
    expected = np.sqrt(level * (1 / GRID[0] - 1 / GRID[-1]))
    assert noise.integrate(GRID, psd) == pytest.approx(expected, rel=1e-3, abs=0)


def test_flat_phase_noise_gives_known_jitter():
    # L = -110 dBc/Hz flat over 10 kHz to 50 MHz: jitter = sqrt(2 L B) / (2 pi f)
    dbc = -110.0
    psd = 2 * 10 ** (dbc / 10) / (2 * np.pi * noise.F_OUT) ** 2
    assert noise.to_dbc(psd) == pytest.approx(dbc, abs=1e-9)
    expected = 1e12 * np.sqrt(2 * 10 ** (dbc / 10) * (GRID[-1] - GRID[0])) / (2 * np.pi * noise.F_OUT)
    assert 1e12 * noise.integrate(GRID, np.full_like(GRID, psd)) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(6.29, rel=1e-3)


def test_reference_line_at_the_spur_limit():
    # two sidebands at -30 dBc are 45 mrad rms of phase, 8.9 ps at 800 MHz
    assert 1e12 * noise.line_jitter(noise.SPUR_BOUND_DBC) == pytest.approx(8.9, rel=2e-3)
    assert 1e12 * noise.line_jitter(-40.0) == pytest.approx(8.9 / np.sqrt(10), rel=2e-3)


# Injection and loop transfers

@pytest.mark.parametrize("beta", [0.3, 0.5, 0.7])
def test_injection_transfer_at_dc_and_half_the_reference(beta):
    plant, loop = plant_and_loop(beta)
    low, half = 1e-6 * F_REF, 0.5 * F_REF
    gains = noise.transfers(np.array([low, half]), F_REF, beta, plant, loop)
    # 1 - H hold rises as 2 pi (f/f_ref)(2 - beta)/(2 beta) from DC, the drift's period average
    near_dc, at_half = 2 * np.pi * 1e-6 * (2 - beta) / (2 * beta), np.hypot(1, 2 * beta / (np.pi * (2 - beta)))
    assert abs(gains["ring"][0]) == pytest.approx(near_dc, rel=1e-4, abs=0)
    assert abs(gains["ring"][1]) == pytest.approx(at_half, rel=1e-9)
    # the estimate's own ring term, without the folded noise, is the same
    direct = np.sqrt(ring_transfer(np.array([low, half]), F_REF, beta, WHITE_RATE, aliases=0))
    assert direct[0] == pytest.approx(near_dc, rel=1e-4, abs=0)
    assert direct[1] == pytest.approx(at_half, rel=1e-9)
    assert abs(gains["injected"][0]) == pytest.approx(1.0, rel=1e-6)
    # H(f_ref/2) = beta / (2 - beta), and the hold of one period is 2/pi there
    assert abs(gains["injected"][1]) == pytest.approx(beta / (2 - beta) * 2 / np.pi, rel=1e-9)


# A white-FM ring in the time domain, 20 fs of period jitter a cycle, 16 cycles a reference period at
# 800 MHz, the error scaled by 1 - beta at every pulse
RING_SIGMA = 20e-15
RING_CYCLES = 16
RING_PERIODS = 2 ** 16
WELCH_POINTS = 8192


def corrected_ring(beta, seed=1):
    rng = np.random.default_rng(seed)
    wander = np.concatenate([[0.0], np.cumsum(rng.normal(0.0, RING_SIGMA, RING_PERIODS * RING_CYCLES))])
    at_pulse = wander[::RING_CYCLES]
    error = np.empty(RING_PERIODS)
    after = 0.0
    for period, step in enumerate(np.diff(at_pulse)):
        error[period] = after
        after = (1.0 - beta) * (after + step)
    return np.repeat(error - at_pulse[:-1], RING_CYCLES) + wander[:-1]


def welch(samples, rate, points=WELCH_POINTS):
    window = np.hanning(points)
    power = np.zeros(points // 2 + 1)
    starts = range(0, len(samples) - points + 1, points // 2)
    for start in starts:
        part = samples[start:start + points]
        power += np.abs(np.fft.rfft((part - part.mean()) * window)) ** 2
    return np.fft.rfftfreq(points, 1.0 / rate), 2.0 * power / len(starts) / (rate * np.sum(window ** 2))


@pytest.mark.parametrize("beta, expected", [(0.6, 0.0585), (1.0, 0.0481)])
def test_ring_output_matches_a_corrected_ring_in_time(beta, expected):
    f_ref = noise.F_OUT / RING_CYCLES
    freq, psd = welch(corrected_ring(beta), noise.F_OUT)
    inside = (freq >= 1e6) & (freq <= f_ref)
    measured = 1e12 * np.sqrt(np.sum(psd[inside]) * freq[1])
    assert measured == pytest.approx(expected, rel=0.01)

    rate = noise.RingRate(2 * RING_SIGMA ** 2 * noise.F_OUT, np.array([1e3, 1e11]), np.zeros(2))
    grid = np.linspace(1e6, f_ref, 4000)
    estimate = 1e12 * noise.integrate(grid, noise.ring_output(grid, f_ref, beta, rate))
    # The estimate folds a continuous wander, and reads 2.4 % above this ring at beta 0.6 and 3.5 % at
    # beta 1, where the exact answer for a ring sampled at its edges is 0.0481 ps. Without the folded
    # terms it would read 16 % low at beta 1, so the tolerance stays at 5 %.
    assert estimate == pytest.approx(measured, rel=0.05)
    # the pulses' error alone, 1 - H, gives about half, and nothing at beta = 1
    after_pulse = np.abs(1 - noise.injection_transfer(beta, f_ref, grid)) ** 2 * rate(grid) / (2 * np.pi * grid) ** 2
    assert 1e12 * noise.integrate(grid, after_pulse) < 0.6 * measured


def test_ring_rate_holds_below_and_falls_above_its_grid():
    rate = noise.RingRate(1e-6, np.array([1e4, 1e6, 5e7]), np.array([1e-2, 1e-4, 2e-6]))
    assert rate(np.array([0.0, 1e3, -1e4])) == pytest.approx([1e-2 + 1e-6] * 3, rel=1e-9, abs=0)
    assert rate(1e5) == pytest.approx(1e-3 + 1e-6, rel=1e-9, abs=0)
    assert rate(1e9) == pytest.approx(1e-7 + 1e-6, rel=1e-9, abs=0)


def test_folded_ring_noise_is_finite_at_the_reference():
    rate = noise.RingRate(1e-6, np.array([1e4, 5e7]), np.array([1e-1, 2e-5]))
    psd = noise.ring_output(np.array([0.5 * F_REF, F_REF, 2 * F_REF]), F_REF, 0.5, rate)
    assert np.all(np.isfinite(psd)) and np.all(psd > 0)


# The injected oscillator of Boulmirat's thesis ("Design and modelling of a millimetre-wave frequency
# generator by large-N multiplication, with an integrated lock detector", 2.3.4.2, Eq. 2.47) filters
# the injected noise by K^2/(f^2 + K^2) and its own by f^2/(f^2 + K^2). A pulse that removes beta
# of the error a period decays it as exp(-t f_ref ln(1/(1 - beta))), so K = -f_ref ln(1 - beta)/(2 pi).
THESIS_SPAN = np.linspace(1e-4, 1 / 20, 500)
THESIS_TOLERANCE = 0.05


def thesis_corner(beta, f_ref):
    return -f_ref * np.log(1 - beta) / (2 * np.pi)


@pytest.mark.parametrize("beta", [0.2, 0.4, 0.6, 0.8])
def test_injected_noise_follows_the_thesis_low_pass(beta):
    plant, loop = plant_and_loop(beta)
    freq = THESIS_SPAN * F_REF
    corner = thesis_corner(beta, F_REF)
    gains = noise.transfers(freq, F_REF, beta, plant, loop)
    assert np.abs(gains["injected"]) ** 2 == pytest.approx(corner ** 2 / (freq ** 2 + corner ** 2),
                                                          rel=THESIS_TOLERANCE)


HOLD_DELAY_MISS = ("the hold's half-period delay puts the ring's high-pass corner at beta f_ref / (pi (2 - beta)), "
                   "below the thesis's K, so |1 - H hold|^2 sits above f^2/(f^2 + K^2) by 14 % at beta 0.6 "
                   "and 46 % at 0.8 near DC")
FOLDED_WHITE_MISS = ("white FM noise also folds in from the multiples of the reference, |H|^2 (1 - sinc^2(f/f_ref)) "
                     "of it, which the thesis's continuous injection does not have, and with the hold's delay the "
                     "ring's transfer sits above f^2/(f^2 + K^2) by 6.5 % at beta 0.4, 21 % at 0.6 and 67 % at 0.8 "
                     "near DC")


def thesis_miss(rate, beta, reason):
    return pytest.param(rate, beta, marks=pytest.mark.xfail(strict=True, reason=reason))


@pytest.mark.parametrize("rate, beta", [
    (FLICKER_RATE, 0.2), (FLICKER_RATE, 0.4),
    thesis_miss(FLICKER_RATE, 0.6, HOLD_DELAY_MISS), thesis_miss(FLICKER_RATE, 0.8, HOLD_DELAY_MISS),
    (WHITE_RATE, 0.2), thesis_miss(WHITE_RATE, 0.4, FOLDED_WHITE_MISS),
    thesis_miss(WHITE_RATE, 0.6, FOLDED_WHITE_MISS), thesis_miss(WHITE_RATE, 0.8, FOLDED_WHITE_MISS),
], ids=["flicker-0.2", "flicker-0.4", "flicker-0.6", "flicker-0.8", "white-0.2", "white-0.4", "white-0.6",
        "white-0.8"])
def test_ring_noise_follows_the_thesis_high_pass(rate, beta):
    freq = THESIS_SPAN * F_REF
    corner = thesis_corner(beta, F_REF)
    assert ring_transfer(freq, F_REF, beta, rate) == pytest.approx(freq ** 2 / (freq ** 2 + corner ** 2),
                                                                 rel=THESIS_TOLERANCE)


@pytest.mark.parametrize("beta", [0.3, 0.5])
def test_drift_reaches_the_output_as_the_period_average(beta):
    # A steady drift D settles at D/beta before a pulse and (1 - beta) D/beta after it
    low, half = noise.drift_to_output(np.array([1e-6 * F_REF, 0.5 * F_REF]), F_REF, beta)
    assert abs(low) == pytest.approx((2 - beta) / (2 * beta), rel=1e-4)
    # at f_ref/2 the hold is 2/(j pi) and E/D is -1/(2 - beta)
    assert abs(half) == pytest.approx(np.hypot(2 / np.pi, beta / (2 - beta)) / np.pi, rel=1e-9)


def test_loop_gain_matches_the_model_bandwidth():
    plant, loop = plant_and_loop()
    assert noise.check_loop_gain(plant, loop) == tracking_bandwidth(plant, loop)


def test_a_loop_gain_that_drifts_from_the_model_is_caught(monkeypatch):
    plant, loop = plant_and_loop()
    formed = noise.loop_gain

    def without_latency(plant, loop, freq):
        open_loop, drift_gain = formed(plant, loop, freq)
        z = np.exp(2j * np.pi * np.asarray(freq) / plant.f_ref)
        return open_loop * z ** loop.LATENCY, drift_gain * z ** loop.LATENCY

    monkeypatch.setattr(noise, "loop_gain", without_latency)
    with pytest.raises(ValueError):
        noise.check_loop_gain(plant, loop)


def test_dither_and_tdc_in_the_loop_stop_at_low_offsets():
    plant, loop = plant_and_loop()
    gains = noise.transfers(np.array([1e3, 1e7]), F_REF, 0.5, plant, loop)
    assert abs(gains["dither"][0]) < 1e-3 * abs(gains["dither"][1])
    # the loop follows the TDC's error, and the output carries its period average, (2 - beta)/2 of it
    assert abs(gains["tdc"][0]) == pytest.approx((2 - 0.5) / 2, rel=1e-2)


def test_each_source_is_its_sequence_through_its_transfer():
    # quantisation of one TDC step and of the dither's half step, white at the reference rate
    plant, loop = plant_and_loop()
    path_flicker = np.full_like(GRID, 1e-30)
    spectra = noise.mode_spectra(GRID, F_REF, 0.5, plant, loop, WHITE_RATE, 1e-26, path_flicker)
    gains = noise.transfers(GRID, F_REF, 0.5, plant, loop)
    sequence = 2 / F_REF
    assert spectra["tdc"] == pytest.approx(np.abs(gains["tdc"]) ** 2 * sequence * 12.3e-12 ** 2 / 12, rel=1e-9, abs=0)
    assert spectra["dither"] == pytest.approx(np.abs(gains["dither"]) ** 2 * sequence * 0.5 ** 2 / 12, rel=1e-9, abs=0)
    assert spectra["injected"] == pytest.approx(np.abs(gains["injected"]) ** 2 * (sequence * 1e-26 + path_flicker),
                                                rel=1e-9, abs=0)
    assert spectra["ring"] == pytest.approx(noise.ring_output(GRID, F_REF, 0.5, WHITE_RATE), rel=1e-9, abs=0)


@pytest.mark.parametrize("n_mult", [8, 16])
def test_linear_loop_shares_agree_with_the_bit_true_filter(n_mult):
    # Without ring noise the filter's patterns sit somewhat below the linear model, never above it
    f_ref = 800e6 / n_mult
    plant, _ = plant_and_loop(f_ref=f_ref, n_mult=n_mult, drift=3e-12 * n_mult)
    gains = {"kp_shift": 8, "ki_shift": 8, "kp_mantissa": 8, "ki_mantissa": 8}
    spectra = noise.mode_spectra(GRID, f_ref, 0.5, plant, LoopFilter(**gains), SILENT_RING, 0.0,
                                 np.zeros_like(GRID))
    linear = noise.integrate(GRID, spectra["tdc"] + spectra["dither"])
    bit_true = noise.bit_true_loop(f_ref, n_mult, 0.5, 12.3e-12, 3e-12 * n_mult, gains)
    assert 1.0 < linear / bit_true < 1.6


# ISF from kicks

def synthetic_edges(kicks, isf, drift=2e-16, settle=2e-12, recover=0.4e-12, cycles=None):
    """Rising edges of a ring whose period still settles, with every kick delaying the later edges by isf(phase) q.

    The two edges after a kick carry a decaying extra error, as the ring's amplitude recovers.
    """
    cycles = cycles or int((kicks[-1].time - noise.KICK_START) / PERIOD) + 20
    start = noise.KICK_START - 12 * PERIOD
    index = np.arange(cycles + 12)
    edges = start + index * PERIOD + drift * index ** 2 + settle * np.exp(-index / 40)
    shifts = []
    for kick in kicks:
        previous = edges[edges < kick.time][-1]
        phase = ((kick.time - previous) / PERIOD) % 1.0
        shift = isf(phase) * kick.charge
        later = edges > kick.time
        edges[later] += shift
        first = np.nonzero(later)[0][:2]
        edges[first] += recover * np.array([1.0, 0.3])
        shifts.append((phase, shift))
    return edges, shifts


def test_kick_response_recovers_sign_and_size():
    def true_isf(phase):
        return 2.0e3 * np.sin(2 * np.pi * phase) + 0.3e3 * np.cos(4 * np.pi * phase) - 0.1e3

    kicks = noise.kick_plan(noise.KICK_START, PERIOD)
    edges, truth = synthetic_edges(kicks, true_isf)
    phases, shifts = noise.kick_response(edges, kicks)
    assert phases == pytest.approx([phase for phase, _ in truth], abs=2e-3)
    assert shifts == pytest.approx([shift for _, shift in truth], abs=0.01e-12)

    isf = noise.fit_isf(phases, shifts / noise.KICK_CHARGE)
    # positive charge a quarter cycle after the rising crossing delays the ring by 1.6 ps/fC here
    assert isf(0.25) == pytest.approx(true_isf(0.25), rel=0.02)
    assert isf(0.75) == pytest.approx(true_isf(0.75), rel=0.02)
    assert isf.mean == pytest.approx(-0.1e3, abs=0.02e3)
    assert isf.rms == pytest.approx(np.sqrt(0.1e3 ** 2 + (2.0e3 ** 2 + 0.3e3 ** 2) / 2), rel=0.02)


def test_repeat_plan_lands_on_the_same_phase():
    kicks = noise.kick_plan(noise.KICK_START, PERIOD)
    shifts = np.array([0.7e-12, 1e-12, -0.5e-12, 2e-12, 0.3e-12])
    larger = noise.repeat_plan(kicks, shifts, first=1, count=4)
    assert [kick.charge for kick in larger] == [noise.KICK_CHARGE] + [2 * noise.KICK_CHARGE] * 4
    delays = [big.time - small.time for big, small in zip(larger, kicks)]
    assert delays == pytest.approx([0.0, 0.0, 1e-12, 0.5e-12, 2.5e-12], abs=1e-18)


@pytest.mark.parametrize("error", [-0.003, 0.0, 0.003])
def test_kick_spacing_covers_the_cycle_within_the_period_error(error):
    kicks = noise.kick_plan(noise.KICK_START, PERIOD)
    phases = [((kick.time - noise.KICK_START) / (PERIOD * (1 + error))) % 1.0 for kick in kicks]
    assert noise.widest_gap(phases) < 0.1


def test_widest_gap_catches_clustered_kicks():
    # a plan 0.5 % long puts the kicks on a few phases, which the bench must refuse
    kicks = noise.kick_plan(noise.KICK_START, PERIOD)
    phases = [((kick.time - noise.KICK_START) / (PERIOD * 0.995)) % 1.0 for kick in kicks]
    assert noise.widest_gap(phases) > noise.PHASE_GAP_LIMIT
    assert noise.widest_gap([0.9, 0.1]) == pytest.approx(0.8)
    assert noise.widest_gap([0.1, 0.9]) == pytest.approx(0.8)
    assert noise.widest_gap([0.6, 0.0, 0.1]) == pytest.approx(0.5)
    assert noise.widest_gap([0.3, 0.6, 0.8]) == pytest.approx(0.5)


def test_linearity_miss_is_a_share_of_the_peak():
    assert noise.linearity_miss([1.0, 2.0, -1.0], [1.0, 2.2, -1.1], 2.0) == pytest.approx(0.1)
    assert noise.linearity_miss([1.0, 2.0, -1.0], [1.0, 1.8, -0.9], 2.0) == pytest.approx(0.1)
    assert noise.linearity_miss([-1.0, 2.0, 1.0], [-1.1, 2.0, 1.0], 2.0) == pytest.approx(0.05)


def test_too_few_edges_fail():
    kicks = noise.kick_plan(noise.KICK_START, PERIOD, count=3)
    edges = noise.KICK_START + PERIOD * np.arange(-3, 4)
    with pytest.raises(ValueError):
        noise.kick_response(edges, kicks)


def test_isf_needs_enough_kicks():
    with pytest.raises(ValueError):
        noise.fit_isf(np.linspace(0, 1, 8, endpoint=False), np.zeros(8))


# Noise combination

def test_ring_rate_with_flat_isf_and_noise():
    isf = noise.Isf(np.array([1e3] + [0.0] * 12))
    phases = np.arange(8) / 8
    frequency = np.logspace(3, 10, 50)
    white, flicker_at_1k = 1e-23, 1e-18
    spectra = np.tile(white + flicker_at_1k * 1e3 / frequency, (8, 1))
    rate_white, rate_flicker = noise.ring_timing_rate(isf, phases, frequency, spectra, np.array([1e5]))
    floor = white + flicker_at_1k * 1e3 / 1e10
    assert rate_white == pytest.approx(8 * 1e6 * floor, rel=1e-9, abs=0)
    assert rate_flicker[0] == pytest.approx(8 * 1e6 * (flicker_at_1k * 1e-2 + white - floor), rel=1e-4, abs=0)


def test_odd_isf_cancels_steady_flicker():
    isf = noise.Isf(np.array([0.0, 0.0, 1e3] + [0.0] * 10))
    phases = np.arange(32) / 32
    frequency = np.logspace(3, 10, 50)
    spectra = np.tile(1e-23 + 1e-18 * 1e3 / frequency, (32, 1))
    rate_white, rate_flicker = noise.ring_timing_rate(isf, phases, frequency, spectra, np.array([1e5]))
    assert rate_flicker[0] < 1e-6 * rate_white
    assert rate_white == pytest.approx(8 * 0.5e6 * spectra[:, -1].min(), rel=1e-9, abs=0)


def test_noise_shared_through_vbn_adds_in_amplitude():
    isf = noise.Isf(np.array([1e3] + [0.0] * 12))
    phases = np.arange(32) / 32
    frequency = np.logspace(3, 10, 50)
    spectra = np.tile(1e-23 + 1e-18 * 1e3 / frequency, (32, 1))
    grid = np.array([1e5])
    apart = noise.ring_timing_rate(isf, phases, frequency, spectra, grid)
    together = noise.shared_timing_rate(isf, phases, frequency, spectra, grid)
    assert together[0] == pytest.approx(noise.RING_NODES * apart[0], rel=1e-9, abs=0)
    assert together[1][0] == pytest.approx(noise.RING_NODES * apart[1][0], rel=1e-9, abs=0)


def test_shared_white_noise_cancels_under_an_odd_isf():
    # eight nodes an eighth of a cycle apart see the first harmonic of the ISF sum to zero
    isf = noise.Isf(np.array([0.0, 0.0, 1e3] + [0.0] * 10))
    phases = np.arange(32) / 32
    frequency = np.logspace(3, 10, 50)
    spectra = np.full((32, 50), 1e-23)
    white, _ = noise.shared_timing_rate(isf, phases, frequency, spectra, np.array([1e5]))
    assert white < 1e-20 * noise.ring_timing_rate(isf, phases, frequency, spectra, np.array([1e5]))[0]


def test_shared_noise_needs_even_snapshots():
    isf = noise.Isf(np.array([1e3] + [0.0] * 12))
    with pytest.raises(ValueError):
        noise.shared_timing_rate(isf, np.arange(12) / 12, np.array([1e3, 1e4]), np.ones((12, 2)), np.array([1e3]))


def test_vbn_part_is_the_free_noise_less_the_held():
    free = np.array([[4e-23, 2e-23], [3e-23, 1e-23]])
    held = np.array([[1e-23, 2e-23], [1e-23, 1e-23]])
    frequency = np.array([1e6, 1e9])
    assert noise.through_vbn(frequency, free, held) == pytest.approx(np.array([[3e-23, 0.0], [2e-23, 0.0]]),
                                                                     abs=1e-30)
    with pytest.raises(SimulationError):
        noise.through_vbn(frequency, held, free)
    # far above the band a held run may read higher
    assert noise.through_vbn(frequency, free, held * [[1.0, 1.2]])[:, 1] == pytest.approx([0.0, 0.0], abs=0)


def test_vbn_offset_sits_between_the_bias_and_its_loads(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text()
                                 for cell in ("bias", "ring_core", "coarse_bank", "phase_buffer")))
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", netlist, tmp_path)
    monkeypatch.setattr(noise, "kit_cells", lambda folder, names: tmp_path / "kit_cells.spice")
    cells = noise.design_cells(corner)
    plain = noise.ring_circuit(corner, cells, 4, 34)
    offset = noise.ring_circuit(corner, cells, 4, 34, vbn_offset=True)
    assert "voffset vbn vbn_bias dc 0" in offset
    bias = [line for line in offset if line.startswith("xbias ")]
    assert bias == ["xbias bias_en_b vbn_bias vdd vss bias"]
    rest = [line for line in offset if not line.startswith(("xbias ", "voffset "))]
    assert rest == [line for line in plain if not line.startswith("xbias ")]


def test_path_timing_adds_crossings_of_one_node_in_amplitude():
    frequency = np.array([1e3, 1e6, 1e9])
    flicker = np.array([1e-20, 1e-23, 0.0])
    points = [{"node": "a", "sensitivity": 1e3, "window": 20e-12, "white": 1e-22, "flicker": flicker},
              {"node": "a", "sensitivity": 1e3, "window": 20e-12, "white": 1e-22, "flicker": flicker},
              {"node": "b", "sensitivity": -2e3, "window": 10e-12, "white": 4e-22, "flicker": flicker}]
    variance, psd = noise.path_timing({"points": points, "frequency": frequency}, np.array([1e3]))
    assert variance == pytest.approx(2 * 1e6 * 0.5e-22 * 20e-12 + 4e6 * 2e-22 * 10e-12, rel=1e-9, abs=0)
    assert psd[0] == pytest.approx((2 * 1e3 * 20e-12) ** 2 * 1e-20 + (2e3 * 10e-12) ** 2 * 1e-20, rel=1e-9, abs=0)


# vbn in the whole estimate, every bench replaced by a known answer

NOISE_FREQUENCY = np.logspace(3, 10, 71)
VBN_GAIN = 2e9
VBN_AT_1MHZ = 1e-17
ESTIMATE_GRID = np.logspace(np.log10(noise.BAND_EDGES[0]), np.log10(noise.BAND_EDGES[1]), 3000)
MODES = {"x8": 100e6, "x16": 50e6}


def stubbed_estimate(monkeypatch, tmp_path, gain, vbn_noise, beta=0.5):
    """The estimate of a ring with a flat ISF of 1 ps/fC, white noise of 1e-23 A^2/Hz into every node,
    vbn's gain and noise as given, and a silent injected path."""
    device = np.full((noise.SNAPSHOTS, len(NOISE_FREQUENCY)), 1e-23)
    ring = {"isf": noise.Isf(np.array([1e3] + [0.0] * 12)), "linearity": 0.0, "period": PERIOD,
            "levels": np.zeros((noise.SNAPSHOTS, 8)), "snapshot_phases": np.arange(noise.SNAPSHOTS) / noise.SNAPSHOTS,
            "mean_level": 1.2, "kicks": 48, "fit_residual": 0.0}
    path = {"points": [], "frequency": NOISE_FREQUENCY, "linearity": 0.0, "centre": 0.0, "floor": 0.0}
    monkeypatch.setattr(noise, "design_cells", lambda corner: {})
    monkeypatch.setattr(noise, "tuning_runs", lambda corner, cells, settings, name: [(4, 32, 1 / PERIOD)])
    monkeypatch.setattr(noise, "settled_period", lambda corner, cells, band, fine, guess: PERIOD)
    monkeypatch.setattr(noise, "ring_kicks", lambda corner, cells, band, fine, period: ring)
    monkeypatch.setattr(noise, "ring_noise",
                        lambda corner, cells, band, fine, levels: (NOISE_FREQUENCY, device, device, vbn_noise))
    monkeypatch.setattr(noise, "vbn_gain", lambda corner, cells, band, fine, period: gain)
    monkeypatch.setattr(noise, "injected_path", lambda corner, cells, band, fine, level: path)
    monkeypatch.setattr(noise, "bit_true_loop", lambda *args, **kwargs: 0.0)
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path)
    loop = LoopFilter(kp_shift=8, ki_shift=8)
    return noise.estimate(corner, beta, 12.3e-12, 24e-12, loop, band=4, fine=32, loop_filters={16: loop})


def vbn_parts(monkeypatch, tmp_path, gain, vbn_noise):
    """Each mode's rise of the total's square (ps^2) over the estimate without vbn."""
    quiet = stubbed_estimate(monkeypatch, tmp_path, 0.0, vbn_noise)["modes"]
    noisy = stubbed_estimate(monkeypatch, tmp_path, gain, vbn_noise)["modes"]
    return {mode: 1e24 * (noisy[mode]["total"] ** 2 - quiet[mode]["total"] ** 2) for mode in MODES}


def ring_output_part(rate, f_ref, beta=0.5):
    """Integrated output timing (ps^2) of a ring rate through the held pulses, with its aliases."""
    h = noise.injection_transfer(beta, f_ref, ESTIMATE_GRID)
    multiples = np.array([m for m in range(-noise.ALIASES, noise.ALIASES + 1) if m])
    offsets = ESTIMATE_GRID[None, :] - multiples[:, None] * f_ref
    folded = np.sum(rate(offsets) * np.sinc(offsets / f_ref) ** 2, axis=0)
    direct = np.abs(1 - h * noise.hold(ESTIMATE_GRID, f_ref)) ** 2 * rate(ESTIMATE_GRID)
    psd = (direct + np.abs(h) ** 2 * folded) / (2 * np.pi * ESTIMATE_GRID) ** 2
    return 1e24 * np.trapezoid(psd, ESTIMATE_GRID)


def test_vbn_noise_reaches_the_total_through_the_rings_transfer(monkeypatch, tmp_path):
    # vbn's noise falls as 1/f, so its rate (K T)^2 S_vbn is A/f, held below the band as the estimate holds it
    vbn_noise = VBN_AT_1MHZ * 1e6 / NOISE_FREQUENCY
    level = (VBN_GAIN * PERIOD) ** 2 * VBN_AT_1MHZ * 1e6
    parts = vbn_parts(monkeypatch, tmp_path, VBN_GAIN, vbn_noise)
    for mode, f_ref in MODES.items():
        expected = ring_output_part(lambda f: level / np.maximum(np.abs(f), noise.BAND_EDGES[0]), f_ref)
        assert parts[mode] == pytest.approx(expected, rel=1e-3, abs=0), mode

    doubled = vbn_parts(monkeypatch, tmp_path, 2 * VBN_GAIN, vbn_noise)
    for mode in MODES:
        assert doubled[mode] == pytest.approx(4 * parts[mode], rel=1e-6, abs=0), mode

    result = stubbed_estimate(monkeypatch, tmp_path, VBN_GAIN, vbn_noise)
    assert result["k_vbn"] == VBN_GAIN
    assert result["s_vbn_1mhz"] == pytest.approx(VBN_AT_1MHZ, rel=1e-6, abs=0)
    # the ring's own white rate is 8 nodes x (1 ps/fC)^2 x 1e-23 A^2/Hz
    own = 8 * 1e3 ** 2 * 1e-23
    vbn = (VBN_GAIN * PERIOD) ** 2 * VBN_AT_1MHZ
    assert result["vbn_share_1mhz"] == pytest.approx(vbn / (own + vbn), rel=1e-6, abs=0)
    assert result["jitter_ps"] == pytest.approx(1e12 * result["modes"]["x16"]["total"], rel=1e-12)


WHITE_VBN_MISS = ("the estimate puts vbn's rate among the flicker terms, which fall as 1/f above the band, so white "
                  "vbn noise loses part of what folds in from the multiples of the reference: the vbn part reads "
                  "2.2 % low in x8 and 1.0 % low in x16 at beta 0.5")


@pytest.mark.xfail(strict=True, reason=WHITE_VBN_MISS)
def test_white_vbn_noise_folds_as_the_rings_own(monkeypatch, tmp_path):
    # a white rate R folds as |H|^2 (1 - sinc^2(f/f_ref)) R, since the sinc^2 terms sum to 1
    level = (VBN_GAIN * PERIOD) ** 2 * VBN_AT_1MHZ
    parts = vbn_parts(monkeypatch, tmp_path, VBN_GAIN, np.full_like(NOISE_FREQUENCY, VBN_AT_1MHZ))
    for mode, f_ref in MODES.items():
        h = noise.injection_transfer(0.5, f_ref, ESTIMATE_GRID)
        transfer = np.abs(1 - h * noise.hold(ESTIMATE_GRID, f_ref)) ** 2 + np.abs(h) ** 2 * (
            1 - np.sinc(ESTIMATE_GRID / f_ref) ** 2)
        expected = 1e24 * np.trapezoid(level * transfer / (2 * np.pi * ESTIMATE_GRID) ** 2, ESTIMATE_GRID)
        assert parts[mode] == pytest.approx(expected, rel=2e-3, abs=0), mode


# Netlist reading

NETLIST = """* two levels
.subckt leaf a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 $ pull-up
.ends leaf
.subckt top in out vdd vss
x1 in mid vdd vss leaf
x2 mid out vdd
+ vss leaf
cw mid vss 1f
.ends top
"""


def test_internal_nodes_follow_the_flattened_names():
    cells = noise.subcircuits(NETLIST)
    assert cells["top"][0] == ["in", "out", "vdd", "vss"]
    assert noise.internal_nodes(cells, "top", "xtop") == ["xtop.mid"]
    assert noise.instance(cells, "top", "xtop", {"in": "a", "out": "b", "vdd": "vdd", "vss": "vss"}) \
        == "xtop a b vdd vss top"
    assert noise.input_stages(cells, "top", "in", "net", "load") == ["xload_x1 net load_mid vdd vss leaf"]


def test_unknown_port_fails():
    cells = noise.subcircuits(NETLIST)
    with pytest.raises(SimulationError):
        noise.instance(cells, "top", "xtop", {"in": "a", "out": "b", "vdd": "vdd"})


def test_subcircuit_without_ends_fails():
    with pytest.raises(SimulationError):
        noise.subcircuits(NETLIST.replace(".ends top", ""))


# Raw files of .noise runs

def noise_raw(path, values, points=None, name="onoise_spectrum"):
    lines = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: 2", f"No. Points: {points or len(values)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", f"\t1\t{name}\tvoltage-density", "Values:"]
    for index, value in enumerate(values):
        lines += [f" {index}\t{10.0 ** (3 + index):.6e}", f"\t{value:.6e}"]
    path.write_text("\n".join(lines) + "\n")


def test_noise_spectra_reads_densities(tmp_path):
    noise_raw(tmp_path / "good.raw", [3e-12, 2e-12, 1e-12])
    frequency, spectra = noise.noise_spectra(tmp_path / "good.raw")
    assert frequency == pytest.approx([1e3, 1e4, 1e5], rel=1e-6)
    assert spectra[0] == pytest.approx([9e-24, 4e-24, 1e-24], rel=1e-6, abs=0)


def test_truncated_noise_raw_fails(tmp_path):
    noise_raw(tmp_path / "short.raw", [3e-12, 2e-12], points=3)
    with pytest.raises(RawFileError):
        noise.noise_spectra(tmp_path / "short.raw")


def test_noise_raw_without_the_output_spectrum_fails(tmp_path):
    noise_raw(tmp_path / "input.raw", [3e-12, 2e-12, 1e-12], name="inoise_spectrum")
    with pytest.raises(RawFileError):
        noise.noise_spectra(tmp_path / "input.raw")


def test_zero_noise_fails(tmp_path):
    noise_raw(tmp_path / "zero.raw", [3e-12, 0.0, 1e-12])
    with pytest.raises(SimulationError):
        noise.noise_spectra(tmp_path / "zero.raw")


def test_missing_noise_raw_fails(tmp_path):
    with pytest.raises(OSError):
        noise.noise_spectra(tmp_path / "absent.raw")


# Table and plot

def test_table_round_trip_and_plot(tmp_path):
    import plots

    grid = np.logspace(4, np.log10(50e6), 50)
    level = 2 * 10 ** (-110 / 10) / (2 * np.pi * noise.F_OUT) ** 2
    spectra = {mode: {name: np.full_like(grid, level) for name in noise.SOURCES} for mode in ("x8", "x16")}
    noise.write_table(tmp_path / "phase_noise.csv", grid, np.full_like(grid, level), spectra)
    text = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert text[0].startswith("# written by")
    total = [line for line in text if line.startswith("x8,")][0].split(",")[-1]
    assert float(total) == pytest.approx(-110 + 10 * np.log10(4), abs=1e-3)
    plots.phase_noise(tmp_path, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").stat().st_size > 10000
    assert plots.jitter_ps(grid, np.full_like(grid, -110.0)) == pytest.approx(
        1e12 * np.sqrt(2e-11 * (grid[-1] - grid[0])) / (2 * np.pi * 800e6), rel=1e-6)


def test_table_without_x16_fails(tmp_path):
    import plots

    (tmp_path / "phase_noise.csv").write_text("mode,frequency_hz,free_ring,ring,injected,tdc,dither,total\n"
                                              "x8,1e4,-60,-90,-120,-130,-140,-90\n")
    with pytest.raises(SystemExit):
        plots.phase_noise(tmp_path, tmp_path / "phase_noise.png")


def test_transition_window_of_a_node_that_switches_within_one_step():
    # high, then 0 V up to 100 ps and 1.8 V from 110 ps: the 10 % point (0.18 V) is 1 ps after the
    # last point before the 50 % crossing at 105 ps, so the window is 4 ps
    time = np.array([0.0, 40e-12, 50e-12, 100e-12, 110e-12, 200e-12])
    value = np.array([1.8, 1.8, 0.0, 0.0, 1.8, 1.8])
    window = noise.transition_window(time, value, 105e-12, +1, 0.0)
    assert window * 1e12 == pytest.approx(4.0, abs=1e-6)


def test_transition_window_of_a_falling_ramp():
    # low, up to 1.8 V by 50 ps, then down from 1.8 V at 100 ps to 0 V at 200 ps: the 90 % point is at
    # 110 ps and the crossing at 150 ps
    time = np.linspace(0.0, 300e-12, 301)
    value = np.where(time < 100e-12, np.clip(1.8 * (time - 20e-12) / 30e-12, 0.0, 1.8),
                     np.clip(1.8 - 1.8 * (time - 100e-12) / 100e-12, 0.0, 1.8))
    window = noise.transition_window(time, value, 150e-12, -1, 0.0)
    assert window * 1e12 == pytest.approx(40.0, abs=1e-3)
