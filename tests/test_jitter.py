"""Phase noise and jitter by source"""

import numpy as np
import pytest
from scipy import signal

from model import jitter
from model.loop import FREF, TREF, LoopRun, closed_form, closed_form_bandwidth

F0 = 756.25e6
Q_MAX = 1e-13


def source(isf, white, flicker=0.0, phases=(0.0,), count=1):
    return jitter.NoiseSource(isf, Q_MAX, phases, np.broadcast_to(white, len(phases)),
                              np.broadcast_to(flicker, len(phases)), count)


# DCO phase noise from the ISF

def test_stationary_white_noise_uses_gamma_rms():
    white, flicker = jitter.dco_coefficients([source([0.1, 0.5], 1e-22, count=8)])
    assert white == pytest.approx(8 * (0.1**2 + 0.5**2 / 2) * 1e-22 / Q_MAX**2, rel=1e-9)
    assert flicker == 0.0


def test_cyclostationary_noise_weights_the_isf():
    x = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    shaped = jitter.NoiseSource([1.0, 1.0], Q_MAX, x, 1e-22 * (1 + np.cos(x)), np.zeros(360))
    steady = jitter.NoiseSource([1.0, 1.0], Q_MAX, [0.0], [1e-22], [0.0])
    print(f"white coefficient {jitter.dco_coefficients([shaped])[0]:.4g} against "
          f"{jitter.dco_coefficients([steady])[0]:.4g} without modulation", flush=True)
    assert jitter.dco_coefficients([shaped])[0] == pytest.approx(2.5e-22 / Q_MAX**2, rel=1e-3)
    assert jitter.dco_coefficients([steady])[0] == pytest.approx(1.5e-22 / Q_MAX**2, rel=1e-9)


def test_flicker_needs_an_isf_mean():
    x = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    odd = jitter.NoiseSource([0.0, 1.0], Q_MAX, [0.0], [0.0], [1e-15])
    modulated = jitter.NoiseSource([0.0, 1.0], Q_MAX, x, np.zeros(360), 1e-15 * (1 + np.cos(x))**2)
    assert jitter.dco_coefficients([odd])[1] == pytest.approx(0.0, abs=1e-30)
    assert jitter.dco_coefficients([modulated])[1] == pytest.approx(1e-15 / 4 / Q_MAX**2, rel=1e-3)


def test_isf_phase_sign_matters_for_flicker():
    # A sine ISF against noise that peaks at x = pi/2 upconverts, against noise that peaks at -pi/2 with the
    # opposite sign of mean, the same power
    x = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    peak = jitter.NoiseSource([0.0, -1j], Q_MAX, x, np.zeros(360), 1e-15 * (1 + np.sin(x))**2)
    gamma = peak.gamma(np.array([np.pi / 2]))
    assert gamma[0] == pytest.approx(1.0)
    assert jitter.dco_coefficients([peak])[1] == pytest.approx(1e-15 / 4 / Q_MAX**2, rel=1e-3)


def test_cycle_jitter_known_answer():
    # -95 dBc/Hz at 1 MHz from 756.25 MHz of white frequency noise is 3.325 ps over 20 ns
    white = 2 * 10**(-9.5) * (2 * np.pi * 1e6)**2
    assert jitter.dbc(jitter.dco_phase_noise([1e6], [source([1.0], white * Q_MAX**2)])) == pytest.approx(-95, abs=1e-6)
    assert jitter.cycle_jitter(white, F0) == pytest.approx(3.325e-12, rel=1e-3)


@pytest.mark.parametrize("bad", [
    dict(isf=[np.nan]), dict(q_max=0.0), dict(phases=[0.0, 1.0]), dict(white=[-1e-22]), dict(flicker=[np.inf]),
    dict(count=0), dict(isf=[])])
def test_noise_source_refuses_garbage(bad):
    arguments = dict(isf=[0.5], q_max=Q_MAX, phases=[0.0], white=[1e-22], flicker=[0.0]) | bad
    with pytest.raises(ValueError):
        jitter.NoiseSource(**arguments)


def test_no_source_fails():
    with pytest.raises(ValueError):
        jitter.dco_coefficients([])
    with pytest.raises(ValueError):
        jitter.jitter_budget(F0, 1e6, 1 / 64)


# Loop shaping and integration

def linear_loop(g, ki_ratio, lag=0.25):
    """Numerator and denominator in z^-1 of the closed loop of model.loop.closed_form."""
    numerator = g * np.convolve(np.convolve([1 + ki_ratio, -1], [1 - lag, lag]), [0, 1])
    denominator = np.convolve([1, -1], [1, -1])
    size = max(numerator.size, denominator.size)
    numerator = np.pad(numerator, (0, size - numerator.size))
    denominator = np.pad(denominator, (0, size - denominator.size)) + numerator
    return numerator, denominator


def test_effective_gain_inverts_the_bandwidth():
    g = jitter.effective_gain(1.04e6, 1 / 64)
    assert closed_form_bandwidth(g, 1 / 64, 0, 0.25)[0] == pytest.approx(1.04e6, rel=1e-4)
    assert g == pytest.approx(0.104, rel=0.02)
    with pytest.raises(ValueError):
        jitter.effective_gain(20e6, 1 / 64)


def test_detector_noise_matches_a_time_run_of_the_linear_loop():
    g = jitter.effective_gain(1e6, 1 / 64)
    numerator, denominator = linear_loop(g, 1 / 64)
    freqs = np.array([1e5, 1e6, 5e6])
    zinv = np.exp(-2j * np.pi * freqs * TREF)
    direct = np.polyval(numerator[::-1], zinv) / np.polyval(denominator[::-1], zinv)
    assert np.allclose(direct, closed_form(freqs, g, 1 / 64, 0, 0.25))

    noise = np.random.default_rng(5).standard_normal(400000) * 4e-12
    output = signal.lfilter(numerator, denominator, noise)[2000:]
    budget = jitter.jitter_budget(F0, 1e6, 1 / 64, dco_white=0.0, detector_sigma=4e-12, reference_dbc=-400)
    print(f"detector noise at the output: {budget.rms['detector'] * 1e12:.3f} ps, time run "
          f"{output.std() * 1e12:.3f} ps", flush=True)
    assert budget.rms["detector"] == pytest.approx(output.std(), rel=0.04)


def test_reference_floor_is_a_white_timing_noise():
    # -140 dBc/Hz on 50 MHz is a timing PSD of 2e-14 / (2 pi 50 MHz)^2, a white noise of this rms a cycle
    sigma = np.sqrt(1e-14 / TREF) / (2 * np.pi * FREF)
    floor = jitter.jitter_budget(F0, 1e6, 1 / 64, dco_white=0.0)
    white = jitter.jitter_budget(F0, 1e6, 1 / 64, dco_white=0.0, detector_sigma=sigma)
    print(f"reference {floor.rms['reference'] * 1e12:.3f} ps rms", flush=True)
    assert floor.rms["reference"] == pytest.approx(white.rms["detector"], rel=1e-9)
    assert jitter.jitter_budget(F0, 1e6, 1 / 64, dco_white=0.0, reference_dbc=-134).rms["reference"] == \
        pytest.approx(2 * floor.rms["reference"], rel=0.01)


def test_dco_noise_is_high_passed():
    # White frequency noise far below the bandwidth is tracked, so the output sees the DCO only near and above it
    white = 2 * 10**(-9.5) * (2 * np.pi * 1e6)**2
    narrow = jitter.jitter_budget(F0, 0.5e6, 1 / 64, dco_white=white).rms["dco"]
    wide = jitter.jitter_budget(F0, 2e6, 1 / 64, dco_white=white).rms["dco"]
    # Above the bandwidth the PSD falls as 1/f^2, so four times the bandwidth halves the rms
    print(f"DCO share {narrow * 1e12:.2f} ps at 0.5 MHz, {wide * 1e12:.2f} ps at 2 MHz", flush=True)
    assert narrow / wide == pytest.approx(2.0, rel=0.2)


def test_integrate_flat_psd():
    freqs = np.linspace(1e4, 25e6, 101)
    assert jitter.integrate(freqs, np.full(101, 4e-32)) == pytest.approx(np.sqrt(4e-32 * (25e6 - 1e4)))
    with pytest.raises(ValueError):
        jitter.integrate(freqs, np.full(101, -1.0))
    with pytest.raises(ValueError):
        jitter.integrate(freqs[::-1], np.full(101, 1.0))
    with pytest.raises(ValueError):
        jitter.integrate(freqs, np.full(100, 1.0))


def test_lines_of_a_pattern():
    k = np.arange(8)
    freqs, powers = jitter.lines(3e-12 * np.sin(2 * np.pi * k / 8) + 1e-12 * (-1.0)**k)
    assert freqs[0] == 6.25e6 and freqs[-1] == 25e6
    assert powers[0] == pytest.approx(4.5e-24) and powers[-1] == pytest.approx(1e-24)
    assert powers[1:-1] == pytest.approx(0, abs=1e-40)
    with pytest.raises(ValueError):
        jitter.lines([1e-12, np.nan])


# Spur

def test_spur_known_answer():
    k = np.arange(4096)
    tone = 3e-12 * np.sin(2 * np.pi * 6.25e6 * k * TREF)
    level = jitter.spur_dbc(tone, F0, 6.25e6)
    assert level == pytest.approx(20 * np.log10(np.pi * F0 * 3e-12), abs=0.01)
    assert level == pytest.approx(-42.94, abs=0.01)
    assert jitter.spur_dbc(2 * tone, F0, 6.25e6) == pytest.approx(level + 6.02, abs=0.01)


def test_spur_refuses_garbage():
    with pytest.raises(ValueError):
        jitter.spur_dbc(np.zeros(100), F0, 6.25e6)
    with pytest.raises(ValueError):
        jitter.spur_dbc(np.full(64, np.nan), F0, 6.25e6)
    with pytest.raises(ValueError):
        jitter.spur_dbc(np.zeros(8), F0, 6.25e6)


# Quantisation from a time run

class Recorded:
    def __init__(self, commands, perturbs):
        self.commands, self.perturbs = commands, perturbs


def white_run(cycles=1 << 17, sigma=8e-12, dac_error=None, seed=2):
    rng = np.random.default_rng(seed)
    phase = sigma * rng.standard_normal(cycles)
    dac = np.full(cycles, 500)
    error = np.zeros(cycles) if dac_error is None else np.asarray(dac_error)
    commands = 4096 * dac - np.round(4096 * error).astype(int)
    filt = Recorded(list(commands), [0] * cycles)
    return LoopRun(phase, phase < 0, dac, np.ones(cycles, dtype=bool), np.zeros(cycles + 1), [], filt)


def test_sign_quantisation_of_a_gaussian_error():
    # q = s - K x has variance 1 - 2/pi, a timing noise of sqrt(1 - 2/pi) / K at the detector
    sigma = 8e-12
    freqs, psd, parts = jitter.quantisation(white_run(sigma=sigma), 160e-6, 1e6, 1 / 64, skip=0)
    band = (freqs >= 1e4) & (freqs <= 25e6)
    got = np.sqrt(np.trapezoid(parts["sign"][band], freqs[band]))
    equivalent = np.sqrt(1 - 2 / np.pi) * sigma / np.sqrt(2 / np.pi)
    want = jitter.jitter_budget(F0, 1e6, 1 / 64, dco_white=0.0, detector_sigma=equivalent).rms["detector"]
    print(f"sign quantisation {got * 1e12:.3f} ps against {want * 1e12:.3f} ps", flush=True)
    assert got == pytest.approx(want, rel=0.08)
    assert parts["dac"] == pytest.approx(0, abs=1e-40)


def test_dac_error_reaches_the_output_through_one_minus_h():
    # A first-order delta-sigma error w_k - w_(k-1) is a white timing step kdco Tref w a cycle
    rng = np.random.default_rng(4)
    w = rng.uniform(-0.5, 0.5, 1 << 17)
    run = white_run(dac_error=w - np.roll(w, 1))
    freqs, psd, parts = jitter.quantisation(run, 160e-6, 1e6, 1 / 64, skip=0)
    band = (freqs >= 1e4) & (freqs <= 25e6)
    got = np.sqrt(np.trapezoid(parts["dac"][band], freqs[band]))
    g = jitter.effective_gain(1e6, 1 / 64)
    grid = jitter.grid()
    step = 160e-6 * TREF * np.sqrt(1 / 12)
    want = jitter.integrate(grid, jitter.white_psd(step) * np.abs(1 - closed_form(grid, g, 1 / 64, 0, 0.25))**2)
    print(f"delta-sigma share {got * 1e12:.3f} ps against {want * 1e12:.3f} ps", flush=True)
    assert got == pytest.approx(want, rel=0.08)


def test_quantisation_refuses_garbage():
    run = white_run(cycles=8192)
    run.filter.commands = run.filter.commands[:-1]
    with pytest.raises(ValueError):
        jitter.quantisation(run, 160e-6, 1e6, 1 / 64, skip=0)
    still = white_run(cycles=8192, sigma=0.0)
    with pytest.raises(ValueError):
        jitter.quantisation(still, 160e-6, 1e6, 1 / 64, skip=0)
    with pytest.raises(ValueError):
        jitter.quantisation(white_run(cycles=8192), 160e-6, 1e6, 1 / 64, detector=np.zeros(3), skip=0)
