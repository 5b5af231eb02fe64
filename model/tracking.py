"""Tracking loop after gain trim"""

import copy
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from model import accumulator, trim
from model.adapt import GainAdapt
from model.loop import (
    FREF, TREF, LoopSetup, bandwidth, closed_form, closed_form_bandwidth, modulation_amplitude, run,
)
from model.plant import CODES

KP = 1024
KI = 16
SHIFT_BOUND = 4
SHIFT_LIMIT = 512
CHANNELS = (12.0, 15.125, 16.0, 15.1328125, 15.140625)
MID_SEGMENT = 503.5
BOUNDARY = 511.5
TONES = tuple(np.logspace(np.log10(2e5), np.log10(6e6), 14))
WINDOW = (0.7e6, 1.4e6)
MAX_SHIFT = 0.1


class TableDco:
    """DCO of one band of a band table, with white frequency noise as a seeded random walk of its edges.

    jitter is the rms timing error that the free-running DCO gathers over one reference period (s). kick() is
    called once a reference cycle by model.loop.run and returns that cycle's share in DCO periods.
    """

    def __init__(self, table, band, jitter=0.0, seed=1):
        if not 0 <= band < len(table.freqs):
            raise ValueError(f"band {band} outside the table")
        if not jitter >= 0:
            raise ValueError(f"DCO jitter {jitter} must not be negative")
        self.curve = table.freqs[band]
        self.jitter = jitter
        self.rng = np.random.default_rng(seed)

    def freq(self, code, time=0.0):
        return float(self.curve[int(code)])

    def kick(self, previous, code):
        if self.jitter == 0:
            return 0.0
        return float(self.jitter * self.curve[int(code)] * self.rng.standard_normal())


def fractional_code(curve, freq):
    if not curve[0] <= freq <= curve[-1]:
        raise ValueError(f"{freq / 1e6:.3f} MHz outside the band's {curve[0] / 1e6:.3f} to {curve[-1] / 1e6:.3f}")
    return float(np.interp(freq, curve, np.arange(CODES)))


def place_channel(table, ratio, code, rounds=3):
    """Band table scaled so that the band that calibration keeps runs at the channel at `code`.

    Returns the scaled table, the calibration and the locked code. The scale moves every band alike, as a shift of
    process or temperature would, and may move the table by at most 10%.
    """
    if not 0 <= code <= CODES - 1:
        raise ValueError(f"code {code} outside the DAC")
    freq = ratio * FREF
    scale = 1.0
    for _ in range(rounds):
        scaled = scaled_table(table, scale)
        calibration = trim.calibrate(scaled, ratio)
        if calibration.fail:
            raise ValueError(f"calibration fails at N.f {ratio}")
        curve = scaled.freqs[calibration.band]
        lock_code = fractional_code(curve, freq)
        if abs(lock_code - code) < 0.01:
            return scaled, calibration, lock_code
        scale *= freq / float(np.interp(code, np.arange(CODES), curve))
        if abs(scale - 1) > MAX_SHIFT:
            raise ValueError(f"N.f {ratio} would need the table moved by {scale - 1:+.1%} to sit on code {code}")
    raise ValueError(f"N.f {ratio} does not settle on code {code}: {lock_code:.2f} after {rounds} rounds")


def scaled_table(table, scale):
    scaled = copy.copy(table)
    scaled.freqs = table.freqs * scale
    scaled.table = {key: value * scale for key, value in table.table.items()}
    return scaled


@dataclass
class Point:
    """One channel and code of the tracking loop after trim and adaptation."""

    ratio: float
    code: float
    band: int
    preset: int
    scale_trim: int
    scale: int
    sigma: float
    bw: float
    peaking: float
    gains: np.ndarray
    tones: tuple = TONES
    raw_bw: float = 0.0
    raw_peaking: float = 0.0
    gain: float = 0.0
    lag: float = 0.0


def loop_setup(ratio, calibration, detector_sigma, seed, offset=0.0, acc_start=0):
    nf_int, nf_frac = accumulator.word(ratio)
    return LoopSetup(nf_int=nf_int, nf_frac=nf_frac, acc_start=acc_start, kp=KP, ki=KI,
                     dac_preset=int(np.clip(calibration.preset, 0, 1023)), shift_auto=True, shift_bound=SHIFT_BOUND,
                     shift_limit=SHIFT_LIMIT, phase0=0.0, sigma=detector_sigma, offset=offset, seed=seed)


def converge(table, ratio, calibration, jitter, detector_sigma, blocks=48, seed=1, goal=40, enabled=True, offset=0.0,
             acc_start=0):
    """Run gain adaptation from the trimmed scale for `blocks` blocks; the settled scale and the detector's rms.

    The settled scale is the median of the last 16 blocks, or the trimmed scale with adaptation off.
    """
    setup = loop_setup(ratio, calibration, detector_sigma, seed, offset, acc_start)
    adapt = GainAdapt(KP, KI, calibration.scale, goal, enabled)
    dco = TableDco(table, calibration.band, jitter, seed + 1000)
    cycles = 600 + blocks * 1024
    result = run(setup, cycles, dco=dco, adapt=adapt)
    if not enabled:
        settled = calibration.scale
    elif len(adapt.scales) < 16:
        raise RuntimeError(f"gain adaptation ran only {len(adapt.scales)} blocks")
    else:
        settled = int(round(np.median(adapt.scales[-16:])))
    sigma = float(np.std(result.phase[600:]))
    return settled, sigma, adapt.scales


def transfer(table, ratio, calibration, scale, sigma, jitter, detector_sigma, tones=TONES, cycles=16384,
             settle=2048, seed=1, goal=40, enabled=True, offset=0.0, acc_start=0):
    """Jitter transfer from a small reference modulation, adaptation running from its settled scale."""
    gains = []
    for index, freq in enumerate(tones):
        periods = max(1, round(freq * cycles * TREF))
        tone = periods / (cycles * TREF)
        k = np.arange(settle + cycles + 1)
        ref_phase = modulation_amplitude(tone, sigma) * np.sin(2 * np.pi * tone * k * TREF)
        setup = loop_setup(ratio, calibration, detector_sigma, seed + index, offset, acc_start)
        adapt = GainAdapt(KP, KI, calibration.scale, goal, enabled, scale)
        dco = TableDco(table, calibration.band, jitter, seed + 1000 + index)
        result = run(setup, settle + cycles, ref_phase=ref_phase, dco=dco, adapt=adapt)
        out = result.fdiv[settle:-1] - k[settle:-1] * TREF
        ref = ref_phase[settle:-1]
        basis = np.exp(-2j * np.pi * tone * k[settle:-1] * TREF)
        gains.append(np.sum((out - out.mean()) * basis) / np.sum(ref * basis))
    return np.array(gains)


def tracking_point(table, ratio, code, jitter, detector_sigma=0.0, tones=TONES, cycles=16384, blocks=48, seed=1,
                   goal=40, enabled=True, offset=0.0, acc_start=0):
    """Bandwidth and peaking at one channel, with adaptation converged and the loop placed at `code`, or at the
    code where the table itself puts the channel when code is None."""
    if code is None:
        scaled, calibration = table, trim.calibrate(table, ratio)
        if calibration.fail:
            raise ValueError(f"calibration fails at N.f {ratio}")
        lock_code = fractional_code(table.freqs[calibration.band], ratio * FREF)
    else:
        scaled, calibration, lock_code = place_channel(table, ratio, code)
    scale, sigma, _ = converge(scaled, ratio, calibration, jitter, detector_sigma, blocks, seed, goal, enabled, offset,
                               acc_start)
    gains = transfer(scaled, ratio, calibration, scale, sigma, jitter, detector_sigma, tones, cycles, seed=seed,
                     goal=goal, enabled=enabled, offset=offset, acc_start=acc_start)
    # The tones' own figures are printed beside the fit's; noisy tones that never cross -3 dB leave them unset
    try:
        raw_bw, raw_peaking = bandwidth(tones, gains)
    except ValueError:
        raw_bw, raw_peaking = float("nan"), float("nan")
    g, lag = fit_transfer(tones, gains, KI / KP)
    bw, peaking = closed_form_bandwidth(g, KI / KP, 0, lag)
    return Point(ratio, lock_code, calibration.band, calibration.preset, calibration.scale, scale, sigma, bw, peaking,
                 gains, tuple(tones), raw_bw, raw_peaking, g, lag)


def fit_transfer(tones, gains, ki_ratio):
    """Loop gain g and DAC lag fraction of the linear discrete loop that fits the measured tones best.

    Each tone carries the output's own noise (about 1 dB at 65,536 cycles), so the figures come from the fit and the
    tones' own maximum is kept beside them. The lag fraction takes up any phase that the sign detector adds.
    """
    tones, gains = np.asarray(tones, dtype=float), np.asarray(gains, dtype=complex)
    if tones.shape != gains.shape or tones.size < 4 or not np.all(np.isfinite(gains)):
        raise ValueError("the fit needs four or more finite tones")

    def residual(parameters):
        error = closed_form(tones, parameters[0], ki_ratio, 0, parameters[1]) - gains
        return np.concatenate([error.real, error.imag])

    fit = optimize.least_squares(residual, [0.1, 0.25], bounds=([1e-3, 0.0], [1.0, 1.0]))
    if not fit.success:
        raise RuntimeError(f"transfer fit failed: {fit.message}")
    return float(fit.x[0]), float(fit.x[1])


def worst(points):
    """Lowest and highest bandwidth and largest peaking over the points, each with the point that gives it."""
    if not points:
        raise ValueError("no points to judge")
    for point in points:
        if not (np.isfinite(point.bw) and point.bw > 0 and np.isfinite(point.peaking)):
            raise ValueError(f"point at N.f {point.ratio} code {point.code} has no finite bandwidth")
    low = min(points, key=lambda point: point.bw)
    high = max(points, key=lambda point: point.bw)
    peak = max(points, key=lambda point: point.peaking)
    return low, high, peak


def least_margin(points, window=WINDOW):
    """The point whose bandwidth lies nearest either end of the window, or furthest outside it, by ratio.

    One figure is judged against both ends, so the bench reports this point's bandwidth.
    """
    low, high = window
    if not 0 < low < high:
        raise ValueError(f"bandwidth window {window} must rise from above 0")
    worst(points)
    return min(points, key=lambda point: min(np.log(point.bw / low), np.log(high / point.bw)))
