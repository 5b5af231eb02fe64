"""Tracking loop after trim"""

from pathlib import Path

import numpy as np
import pytest

from model import tracking
from model.loop import closed_form, closed_form_bandwidth
from model.plant import BandTable, read_dco_case

CASES = Path(__file__).resolve().parent / "cases"
TONES = tuple(np.logspace(np.log10(3e5), np.log10(5e6), 10))
WIDE_TONES = tuple(np.logspace(np.log10(3e5), np.log10(1.2e7), 12))
# Loop gain that the adaptation goal of 40 stands for, 40 / (512 x 0.75)
GOAL_GAIN = 40 / (512 * 0.75)


def table(corner="tt"):
    _, measured, dnl = read_dco_case(CASES / f"logic_dco_{corner}.txt")
    return BandTable(measured, dnl)


def test_table_dco_follows_its_band_and_noise():
    bands = table()
    dco = tracking.TableDco(bands, 4, jitter=2e-12, seed=3)
    assert dco.freq(300) == bands.freq(4, 300)
    kicks = np.array([dco.kick(300, 300) for _ in range(20000)])
    print(f"kick rms {kicks.std():.5f} periods against {2e-12 * bands.freq(4, 300):.5f}", flush=True)
    assert kicks.std() == pytest.approx(2e-12 * bands.freq(4, 300), rel=0.03)
    assert tracking.TableDco(bands, 4).kick(300, 300) == 0.0
    with pytest.raises(ValueError):
        tracking.TableDco(bands, 16)
    with pytest.raises(ValueError):
        tracking.TableDco(bands, 4, jitter=-1e-12)


@pytest.mark.parametrize("code", [tracking.MID_SEGMENT, tracking.BOUNDARY])
def test_channel_placed_on_its_code(code):
    scaled, calibration, lock_code = tracking.place_channel(table(), 15.125, code)
    print(f"code {code}: band {calibration.band}, locked at {lock_code:.3f}, preset {calibration.preset}", flush=True)
    assert lock_code == pytest.approx(code, abs=0.01)
    assert abs(calibration.preset - code) < 8
    with pytest.raises(ValueError):
        tracking.place_channel(table(), 15.125, 1100)
    with pytest.raises(ValueError, match="moved by"):
        tracking.place_channel(table(), 15.125, 1000)


def test_bandwidth_from_the_adaptation_goal():
    point = tracking.tracking_point(table(), 15.125, tracking.MID_SEGMENT, 3e-12, 1e-12, tones=TONES)
    bw_goal, _ = closed_form_bandwidth(GOAL_GAIN, 1 / 64, 0, 0.25)
    print(f"bandwidth {point.bw / 1e6:.3f} MHz, {point.peaking:.2f} dB, scale {point.scale_trim} to {point.scale}; "
          f"linear loop at the goal's gain {bw_goal / 1e6:.3f} MHz", flush=True)
    assert point.bw == pytest.approx(bw_goal, rel=0.25)
    assert 0 < point.peaking < 3


def test_adaptation_holds_bandwidth_when_noise_moves():
    # Double the DCO noise: without adaptation the detector gain falls with it
    adapted = [tracking.tracking_point(table(), 15.125, None, jitter, tones=TONES).bw for jitter in (1.5e-12, 3e-12)]
    fixed = [tracking.tracking_point(table(), 15.125, None, jitter, tones=WIDE_TONES, enabled=False).bw
             for jitter in (1.5e-12, 3e-12)]
    print("adapted " + ", ".join(f"{bw / 1e6:.3f}" for bw in adapted) + " MHz; trimmed only "
          + ", ".join(f"{bw / 1e6:.3f}" for bw in fixed) + " MHz", flush=True)
    assert max(adapted) / min(adapted) < 1.5
    assert fixed[0] / fixed[1] > 1.6


def point(ratio, code, bw, peaking):
    return tracking.Point(ratio, code, 4, 500, 256, 256, 8e-12, bw, peaking, np.ones(3))


def test_worst_either_order():
    first, second = point(15.125, 503.5, 0.8e6, 1.2), point(12.0, 511.5, 1.1e6, 0.9)
    for points in ([first, second], [second, first]):
        low, high, peak = tracking.worst(points)
        assert (low.bw, high.bw, peak.peaking) == (0.8e6, 1.1e6, 1.2)
        assert (low.ratio, high.ratio, peak.ratio) == (15.125, 12.0, 15.125)


def test_worst_refuses_garbage():
    with pytest.raises(ValueError):
        tracking.worst([])
    with pytest.raises(ValueError):
        tracking.worst([point(15.125, 503.5, float("nan"), 1.0)])
    with pytest.raises(ValueError):
        tracking.worst([point(15.125, 503.5, 1e6, float("inf"))])


def test_least_margin_either_order_and_side():
    slow, fast, middle = point(15.125, 503.5, 0.75e6, 1.0), point(12.0, 511.5, 1.2e6, 1.0), point(16.0, 503.5, 1e6, 1)
    # 0.75 MHz is 7% above 0.7, 1.2 MHz is 17% below 1.4
    for points in ([slow, fast, middle], [middle, fast, slow]):
        assert tracking.least_margin(points) is slow
    outside = point(16.0, 511.5, 1.5e6, 1.0)
    for points in ([slow, outside], [outside, slow]):
        assert tracking.least_margin(points) is outside
    with pytest.raises(ValueError):
        tracking.least_margin([slow], window=(1.4e6, 0.7e6))


@pytest.mark.parametrize("g, lag", [(0.06, 0.25), (0.12, 0.25), (0.1, 0.6)])
def test_fit_recovers_a_noisy_linear_loop(g, lag):
    tones = np.array(tracking.TONES)
    rng = np.random.default_rng(9)
    gains = closed_form(tones, g, 1 / 64, 0, lag) + 0.05 * (rng.standard_normal(tones.size)
                                                           + 1j * rng.standard_normal(tones.size))
    fitted, fitted_lag = tracking.fit_transfer(tones, gains, 1 / 64)
    bw, peaking = closed_form_bandwidth(g, 1 / 64, 0, lag)
    bw_fit, peaking_fit = closed_form_bandwidth(fitted, 1 / 64, 0, fitted_lag)
    print(f"g {g} lag {lag}: fitted {fitted:.4f}, {fitted_lag:.3f}; {bw / 1e6:.3f} MHz {peaking:.2f} dB, fitted "
          f"{bw_fit / 1e6:.3f} MHz {peaking_fit:.2f} dB", flush=True)
    assert fitted == pytest.approx(g, rel=0.1)
    assert bw_fit == pytest.approx(bw, rel=0.08)
    assert peaking_fit == pytest.approx(peaking, abs=0.3)
    with pytest.raises(ValueError):
        tracking.fit_transfer(tones[:3], gains[:3], 1 / 64)
