"""Phase noise and jitter by source"""

from dataclasses import dataclass, field

import numpy as np
from scipy import signal

from model.loop import DETECTOR_GAIN, FREF, TREF, closed_form, closed_form_bandwidth

BAND = (10e3, 25e6)
REFERENCE_FLOOR_DBC = -140.0
GRID_POINTS = 2000
PHASE_GRID = 720


@dataclass
class NoiseSource:
    """One device noise current and the oscillator's sensitivity to it.

    isf holds the impulse sensitivity function as complex Fourier coefficients a_n, n = 0, 1, ..., so that
    Gamma(x) = Re(sum a_n exp(j n x)) over the oscillation phase x (a_0 is the mean). phases (rad) are the bias points
    of the cycle at which .noise gave the current's one-sided PSD as a white level (A^2/Hz) and a flicker
    coefficient (A^2, the PSD being flicker / f). q_max (C) is the charge swing that normalises the ISF, and count
    the number of equal, uncorrelated copies (one a stage, for example).
    """

    isf: np.ndarray
    q_max: float
    phases: np.ndarray
    white: np.ndarray
    flicker: np.ndarray
    count: int = 1

    def __post_init__(self):
        self.isf = np.atleast_1d(np.asarray(self.isf, dtype=complex))
        self.phases = np.atleast_1d(np.asarray(self.phases, dtype=float))
        self.white = np.atleast_1d(np.asarray(self.white, dtype=float))
        self.flicker = np.atleast_1d(np.asarray(self.flicker, dtype=float))
        if self.isf.ndim != 1 or self.isf.size == 0 or not np.all(np.isfinite(self.isf)):
            raise ValueError("ISF coefficients must be a finite series")
        if not (np.isfinite(self.q_max) and self.q_max > 0):
            raise ValueError(f"q_max {self.q_max} must be positive")
        if not self.phases.shape == self.white.shape == self.flicker.shape or self.phases.size == 0:
            raise ValueError("each bias point needs one phase, one white level and one flicker coefficient")
        for name in ("phases", "white", "flicker"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ValueError(f"{name} holds a value that is not finite")
        if np.any(self.white < 0) or np.any(self.flicker < 0):
            raise ValueError("a noise PSD cannot be negative")
        if not (isinstance(self.count, int) and self.count >= 1):
            raise ValueError(f"count {self.count} must be a positive integer")

    def gamma(self, x):
        n = np.arange(self.isf.size)
        return np.real(np.exp(1j * np.outer(x, n)) @ self.isf)

    def over_cycle(self, values, x):
        """A bias-point series at every phase of x, linear between points and periodic."""
        if values.size == 1:
            return np.full(x.shape, values[0])
        order = np.argsort(self.phases % (2 * np.pi))
        return np.interp(x, self.phases[order] % (2 * np.pi), values[order], period=2 * np.pi)


def dco_coefficients(sources):
    """White and flicker coefficients (W, F) of the free-running excess phase, S_phi(f) = (W + F / f) / (2 pi f)^2.

    The white current of each bias point reaches the phase through Gamma^2 averaged over the cycle, the flicker
    current only through the mean of Gamma sqrt(flicker), the part that its ISF does not average out.
    """
    if not sources:
        raise ValueError("no DCO noise source")
    x = np.linspace(0, 2 * np.pi, PHASE_GRID, endpoint=False)
    white = flicker = 0.0
    for source in sources:
        gamma = source.gamma(x)
        white += source.count * np.mean(gamma**2 * source.over_cycle(source.white, x)) / source.q_max**2
        flicker += source.count * np.mean(gamma * np.sqrt(source.over_cycle(source.flicker, x)))**2 / source.q_max**2
    return float(white), float(flicker)


def dco_phase_noise(freqs, sources):
    """One-sided phase PSD of the free-running DCO (rad^2/Hz) at offsets freqs (Hz)."""
    white, flicker = dco_coefficients(sources)
    freqs = np.asarray(freqs, dtype=float)
    return (white + flicker / freqs) / (2 * np.pi * freqs)**2


def dbc(s_phi):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided phase PSD."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def cycle_jitter(white, f0):
    """rms timing error (s) that the white frequency noise W gathers over one reference period at f0."""
    if not f0 > 0 or white < 0:
        raise ValueError("f0 must be positive and W not negative")
    return float(np.sqrt(white * TREF / 2) / (2 * np.pi * f0))


def effective_gain(bw, ki_ratio, lag_fraction=0.25, extra_delay=0):
    """Loop gain g of the linear discrete loop whose -3 dB point is bw (Hz), by bisection."""
    if not 1e4 < bw < FREF / 4:
        raise ValueError(f"bandwidth {bw} Hz outside the linear loop's range")
    low, high = 1e-4, 1.0
    if closed_form_bandwidth(high, ki_ratio, extra_delay, lag_fraction)[0] < bw:
        raise ValueError(f"no loop gain up to {high} reaches {bw} Hz")
    for _ in range(60):
        middle = np.sqrt(low * high)
        if closed_form_bandwidth(middle, ki_ratio, extra_delay, lag_fraction)[0] < bw:
            low = middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def grid(band=BAND, points=GRID_POINTS):
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def integrate(freqs, psd):
    """rms over the grid of a one-sided PSD, trapezoids in frequency."""
    freqs, psd = np.asarray(freqs, dtype=float), np.asarray(psd, dtype=float)
    if freqs.shape != psd.shape or freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise ValueError("PSD needs a rising frequency grid of its own length")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("PSD holds a negative or non-finite value")
    return float(np.sqrt(np.trapezoid(psd, freqs)))


def white_psd(sigma):
    """One-sided PSD (s^2/Hz) of a white timing error of rms sigma sampled at the reference rate."""
    return 2 * sigma**2 * TREF


def sequence_psd(values, segment=4096):
    """One-sided PSD of a series sampled once a reference period, Welch with a Hann window."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < segment or not np.all(np.isfinite(values)):
        raise ValueError(f"series must hold at least {segment} finite values")
    return signal.welch(values - values.mean(), fs=FREF, window="hann", nperseg=segment, detrend="constant")


def lines(pattern):
    """Frequencies (Hz) and powers (s^2) of the lines of a timing pattern that repeats every len(pattern) cycles."""
    pattern = np.asarray(pattern, dtype=float)
    if pattern.ndim != 1 or pattern.size == 0 or not np.all(np.isfinite(pattern)):
        raise ValueError("pattern must be a finite series")
    spectrum = np.fft.rfft(pattern - pattern.mean()) / pattern.size
    freqs = np.arange(spectrum.size) * FREF / pattern.size
    power = 2 * np.abs(spectrum)**2
    if pattern.size % 2 == 0:
        power[-1] = np.abs(spectrum[-1])**2
    return freqs[1:], power[1:]


@dataclass
class Budget:
    """Integrated jitter (s rms) by source and the PSDs (s^2/Hz) on the grid."""

    freqs: np.ndarray
    psd: dict
    lines: dict
    rms: dict
    limit_parts: dict = field(default_factory=dict)

    @property
    def total(self):
        return float(np.sqrt(sum(value**2 for value in self.rms.values())))


def jitter_budget(f0, bw, ki_ratio, dco_sources=None, dco_white=None, dco_flicker=0.0, inl_pattern=None,
                  detector_sigma=0.0, limit_cycle=None, reference_dbc=REFERENCE_FLOOR_DBC, band=BAND,
                  lag_fraction=0.25):
    """Output jitter of the DCO clock by source over `band`, each shaped by the linear loop of bandwidth bw.

    The DCO comes from its sources (or from W and F directly) through 1 - H, the reference floor (dBc/Hz at
    50 MHz), the detector's white noise and the INL lines through H, and limit_cycle, a pair (freqs, PSD in
    s^2/Hz) already at the output, from model.jitter.quantisation.
    """
    if dco_sources is not None:
        dco_white, dco_flicker = dco_coefficients(dco_sources)
    if dco_white is None:
        raise ValueError("the DCO's noise is missing")
    g = effective_gain(bw, ki_ratio, lag_fraction)
    freqs = grid(band)
    transfer = closed_form(freqs, g, ki_ratio, 0, lag_fraction)
    to_time = 1 / (2 * np.pi * f0)**2

    psd = {
        "dco": (dco_white + dco_flicker / freqs) / (2 * np.pi * freqs)**2 * to_time * np.abs(1 - transfer)**2,
        "reference": 2 * 10**(reference_dbc / 10) / (2 * np.pi * FREF)**2 * np.abs(transfer)**2,
        "detector": white_psd(detector_sigma) * np.abs(transfer)**2,
    }
    rms = {name: integrate(freqs, value) for name, value in psd.items()}

    found = {}
    if inl_pattern is not None:
        line_freqs, powers = lines(inl_pattern)
        inside = (line_freqs >= band[0]) & (line_freqs <= band[1])
        shaped = powers[inside] * np.abs(closed_form(line_freqs[inside], g, ki_ratio, 0, lag_fraction))**2
        found["inl"] = (line_freqs[inside], shaped)
        rms["inl"] = float(np.sqrt(shaped.sum()))
    if limit_cycle is not None:
        cycle_freqs, cycle_psd = limit_cycle
        psd["limit_cycle"] = np.interp(freqs, cycle_freqs, cycle_psd)
        rms["limit_cycle"] = integrate(freqs, psd["limit_cycle"])
    return Budget(freqs, psd, found, rms)


def quantisation(run, kdco, bw, ki_ratio, detector=None, lag_fraction=0.25, frac=12, segment=4096, skip=2048):
    """Output PSD (s^2/Hz) of the sign detector's quantisation and of the DAC's, from a time run of the loop.

    run is a model.loop.LoopRun whose filter kept its commands before the delta-sigma and its perturbations.
    detector is the run's own detector noise and offset a cycle (s), which the detector adds before its sign. The
    decision is K x + q with K = 0.8 / sigma_x, and q reaches the output as a timing error q / K through H. The DAC
    code less the command, and the adaptation's perturbation, are frequency errors of kdco (relative, an LSB) that
    add up over the cycles and reach the output through 1 - H.
    """
    commands = np.asarray(run.filter.commands, dtype=float)[skip:]
    perturbs = np.asarray(run.filter.perturbs, dtype=float)[skip:]
    phase = np.asarray(run.phase, dtype=float)
    if detector is not None:
        detector = np.asarray(detector, dtype=float)
        if detector.shape != phase.shape:
            raise ValueError("detector noise must hold one value a cycle of the run")
        phase = phase + detector
    phase = phase[skip:]
    signs = np.where(np.asarray(run.early)[skip:], -1.0, 1.0)
    dac = np.asarray(run.dac, dtype=float)[skip:]
    if not commands.size == phase.size == dac.size == perturbs.size:
        raise ValueError("run records and filter commands differ in length")

    # Split the decisions into the linear part and the quantisation
    sigma = phase.std()
    if not sigma > 0:
        raise ValueError("the run's phase error does not move, so the detector has no linear gain")
    gain = DETECTOR_GAIN / sigma
    q = signs - gain * phase
    freqs, s_q = sequence_psd(q, segment)

    # Take the DAC's own error and the perturbation as frequency steps
    dac_error = dac - commands / (1 << frac)
    _, s_dac = sequence_psd(dac_error, segment)
    _, s_perturb = sequence_psd(perturbs / (1 << frac), segment)

    freqs, s_q, s_dac, s_perturb = freqs[1:], s_q[1:], s_dac[1:], s_perturb[1:]
    g = effective_gain(bw, ki_ratio, lag_fraction)
    transfer = closed_form(freqs, g, ki_ratio, 0, lag_fraction)
    integrator = np.abs(1 - np.exp(-2j * np.pi * freqs * TREF))**2
    sign_part = s_q / gain**2 * np.abs(transfer)**2
    dac_part = (kdco * TREF)**2 * s_dac / integrator * np.abs(1 - transfer)**2
    perturb_part = (kdco * TREF)**2 * s_perturb / integrator * np.abs(1 - transfer)**2
    parts = {"sign": sign_part, "dac": dac_part, "perturb": perturb_part}
    return freqs, sign_part + dac_part + perturb_part, parts


def spur_dbc(output, f0, tone, skip=0):
    """Level (dBc) of the phase-modulation sideband at `tone` (Hz) from the output timing error a cycle (s)."""
    output = np.asarray(output, dtype=float)[skip:]
    if output.ndim != 1 or output.size < 16 or not np.all(np.isfinite(output)):
        raise ValueError("output timing must be a finite series of 16 cycles or more")
    periods = tone * output.size * TREF
    if abs(periods - round(periods)) > 1e-9 or round(periods) == 0:
        raise ValueError(f"{output.size} cycles hold no whole number of periods at {tone} Hz")
    k = np.arange(output.size)
    amplitude = 2 * abs(np.sum((output - output.mean()) * np.exp(-2j * np.pi * tone * k * TREF))) / output.size
    return float(20 * np.log10(np.pi * f0 * amplitude))
