# DCO noise measurement arithmetic

import numpy as np
import pytest

from benches import dco_noise, spicerun
from model.inputs import read_noise
from model.jitter import NoiseSource

PERIOD = 1 / 756.25e6


def edges_with_steps(kicks, steps, drift=0.0, count=200):
    """Rising edges of a clock that jumps by steps[i] rad of phase at kicks[i], with a slowly drifting period."""
    cycles = np.arange(count)
    edges = cycles * PERIOD + drift * cycles**2 * PERIOD
    for kick, step in zip(kicks, steps):
        edges[edges > kick] -= step / (2 * np.pi) * PERIOD
    return edges


def test_known_phase_steps_come_back():
    print("known phase steps at nine kicks")
    fractions = np.linspace(0.05, 0.95, 9)
    kicks = (np.arange(9) * 7 + 3 + fractions) * PERIOD
    steps = np.array([0.02, -0.01, 0.03, 0.0, -0.025, 0.015, 0.01, -0.005, 0.04])
    edges = edges_with_steps(kicks, steps)
    phases, shifts, misses = dco_noise.phase_steps(edges, kicks, 3)
    last = np.array([edges[edges < kick][-1] for kick in kicks])
    assert np.allclose(shifts, steps, atol=1e-6)
    assert np.allclose(phases, 2 * np.pi * (kicks - last) / PERIOD, atol=1e-6)
    assert np.allclose(phases[0], 2 * np.pi * fractions[0], atol=1e-6)
    assert misses.max() < 1e-18


def test_drifting_period_is_not_a_step():
    print("phase steps on a drifting period")
    kicks = (np.arange(6) * 7 + 3.4) * PERIOD
    steps = np.full(6, 0.02)
    _, shifts, _ = dco_noise.phase_steps(edges_with_steps(kicks, steps, drift=1e-5), kicks, 3)
    assert np.allclose(shifts, steps, atol=1e-4)


def test_too_few_edges_fail():
    print("kick without edges around it")
    kicks = np.array([3.5, 5.0]) * PERIOD
    with pytest.raises(spicerun.BenchError):
        dco_noise.phase_steps(edges_with_steps(kicks, [0.01, 0.01], count=20), kicks, 3)


def test_gamma_from_shift_and_charge():
    print("Gamma from an advance of 0.01 rad by 5 fC on a 100 fC swing")
    kicks = (np.arange(3) * 7 + 3.25) * PERIOD
    _, shifts, _ = dco_noise.phase_steps(edges_with_steps(kicks, [0.01, -0.01, 0.01]), kicks, 3)
    gamma = shifts * 100e-15 / 5e-15
    assert np.allclose(gamma, [0.2, -0.2, 0.2], atol=1e-4)


def test_fourier_series_recovered():
    print("Fourier series from 24 scattered phases")
    truth = np.array([0.05, 0.4 - 0.3j, 0.1j, -0.08, 0.02 + 0.01j, 0.0, 0.0])
    phases = (np.arange(24) * 0.618034 % 1.0) * 2 * np.pi
    values = np.real(np.exp(1j * np.outer(phases, np.arange(truth.size))) @ truth)
    fit = dco_noise.fourier_fit(phases, values, harmonics=5)
    assert np.allclose(fit, truth[:6], atol=1e-9)
    source = NoiseSource(fit, 1e-13, [0.0], [1e-22], [1e-16])
    assert np.allclose(source.gamma(phases), values, atol=1e-9)


def test_fourier_fit_needs_coverage():
    print("kicks bunched in half a cycle")
    phases = np.linspace(0.1, 3.0, 24)
    with pytest.raises(spicerun.BenchError):
        dco_noise.fourier_fit(phases, np.sin(phases), 4)


def test_white_and_flicker_split():
    print("W + K / f with W 2e-22 and K 4e-16")
    freqs = np.logspace(4, 9, 26)
    white, flicker, miss = dco_noise.split_psd(freqs, 2e-22 + 4e-16 / freqs)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(4e-16, rel=1e-6)
    assert miss < 1e-6


def test_white_and_flicker_in_both_orders():
    print("flicker-dominated and white-dominated spectra")
    freqs = np.logspace(4, 9, 26)
    for white_in, flicker_in in ((1e-23, 1e-14), (1e-21, 1e-17)):
        white, flicker, _ = dco_noise.split_psd(freqs, white_in + flicker_in / freqs)
        assert white == pytest.approx(white_in, rel=1e-3)
        assert flicker == pytest.approx(flicker_in, rel=1e-3)


def test_flat_spectrum_gives_no_flicker():
    print("a white spectrum with a ripple of 2%")
    freqs = np.logspace(4, 9, 26)
    psd = 5e-23 * (1 + 0.02 * np.sin(np.arange(freqs.size)))
    white, flicker, _ = dco_noise.split_psd(freqs, psd)
    assert white == pytest.approx(5e-23, rel=0.03)
    assert 0 <= flicker < 5e-23 * 1e5 * 0.05


def test_spectrum_off_the_model_fails():
    print("a spectrum that rises with frequency")
    freqs = np.logspace(4, 9, 26)
    with pytest.raises(spicerun.BenchError):
        dco_noise.split_psd(freqs, 1e-22 * (freqs / 1e4))


def test_negative_spectrum_fails():
    freqs = np.logspace(4, 9, 26)
    psd = 2e-22 + 4e-16 / freqs
    psd[3] = -1e-22
    with pytest.raises(spicerun.BenchError):
        dco_noise.split_psd(freqs, psd)


def test_spectrum_file(tmp_path):
    print("noise spectrum files: good, missing, short and garbled")
    freqs = np.logspace(4, 9, dco_noise.NOISE_POINTS)
    good = tmp_path / "good.txt"
    good.write_text("".join(f" {f:.8e}  {np.sqrt(2e-22):.8e} \n" for f in freqs))
    read_freqs, psd = dco_noise.read_spectrum(str(good))
    assert np.allclose(read_freqs, freqs) and np.allclose(psd, 2e-22)

    with pytest.raises(spicerun.BenchError):
        dco_noise.read_spectrum(str(tmp_path / "missing.txt"))
    short = tmp_path / "short.txt"
    short.write_text("".join(good.read_text().splitlines(keepends=True)[:-3]))
    with pytest.raises(spicerun.BenchError):
        dco_noise.read_spectrum(str(short))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e+06", "e+0x", 1))
    with pytest.raises(spicerun.BenchError):
        dco_noise.read_spectrum(str(garbled))


def test_noise_file_reads_back(tmp_path):
    print("noise file written and read back")
    sources = {
        "stage": NoiseSource([0.05, 0.3 - 0.2j], 1.5e-13, [0.0, np.pi], [2e-22, 1e-22], [4e-16, 2e-16], 8),
        "bias_p": NoiseSource([0.01], 1.5e-13, [0.0], [1e-23], [1e-17], 1),
    }
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(dco_noise.noise_lines("DCO noise at tt, band 4, code 375", sources)) + "\n")
    header, read = read_noise(path)
    assert header.startswith("DCO noise at tt")
    assert set(read) == {"stage", "bias_p"}
    assert read["stage"].count == 8
    assert np.allclose(read["stage"].isf, sources["stage"].isf, rtol=1e-5)
    assert np.allclose(read["stage"].white, sources["stage"].white, rtol=1e-5)


def test_kick_plan_spreads_every_source():
    print("kick plan phases")
    plan = dco_noise.kick_plan()
    assert len(plan) == sum(source.kicks for source in dco_noise.SOURCES)
    assert 20 <= len(plan) <= 50
    for (owner, centre), (_, following) in zip(plan, plan[1:]):
        assert following - centre > (dco_noise.SOURCES[owner].slot - 1) * PERIOD
    for index, source in enumerate(dco_noise.SOURCES):
        own = np.array([centre for owner, centre in plan if owner == index])
        assert own.size == source.kicks
        fractions = np.sort((own - dco_noise.WARM) / PERIOD % 1.0)
        gaps = np.diff(np.concatenate([fractions, [fractions[0] + 1]]))
        assert gaps.max() < 1 / (source.harmonics + 1)
        phases = 2 * np.pi * fractions
        dco_noise.fourier_fit(phases, np.cos(phases), source.harmonics)


def test_kick_order_survives_period_error():
    print("Fourier fit condition with the true period 0.8% off either way")
    for error in (-0.008, -0.004, 0.0, 0.004, 0.008):
        plan = dco_noise.kick_plan()
        for index, source in enumerate(dco_noise.SOURCES):
            own = np.array([centre for owner, centre in plan if owner == index])
            phases = 2 * np.pi * ((own - dco_noise.WARM) / (PERIOD * (1 + error)) % 1.0)
            dco_noise.fourier_fit(phases, np.cos(phases), source.harmonics)


def test_varied_recovery():
    print("a slow kick followed by a fast one")
    kicks = np.array([3.3, 15.6, 22.1]) * PERIOD
    steps = [0.05, -0.02, 0.01]
    _, shifts, _ = dco_noise.phase_steps(edges_with_steps(kicks, steps), kicks, [5, 2, 2])
    assert np.allclose(shifts, steps, atol=1e-6)
    with pytest.raises(spicerun.BenchError):
        dco_noise.phase_steps(edges_with_steps(kicks, steps), kicks, [11, 2, 2])
