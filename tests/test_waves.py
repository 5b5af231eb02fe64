# Waveform measurement tests

from pathlib import Path

import numpy as np
import pytest

from benches import waves

CASES = Path(__file__).parent / "cases"
DCO_PERIOD = 1 / 756.25e6
REF_PERIOD = 20e-9


def dco_train(cycles, period=DCO_PERIOD, start=0.3e-9, drift=0.0):
    steps = period * (1 + drift * np.arange(cycles))
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def fdiv_train(dco, nf, offset=0.25):
    phase = offset + np.concatenate(([0.0], np.cumsum(nf)))
    return np.interp(phase, np.arange(dco.size), dco)


# Read wrdata files

@pytest.mark.parametrize("name", ["waves_scale_names", "waves_scale", "waves_pairs", "waves_pairs_names"])
def test_read_wrdata_layouts(name):
    print(f"reading {name}")
    data = waves.read_wrdata(CASES / f"{name}.txt", ["v(clk)", "i(vdd)"])
    assert sorted(data) == ["i(vdd)", "time", "v(clk)"]
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(3e-9)
    assert np.all(data["i(vdd)"] == pytest.approx(-18e-3))
    assert data["v(clk)"].max() == pytest.approx(1.8)
    assert np.interp(0.15e-9, data["time"], data["v(clk)"]) == pytest.approx(0.9)


def test_read_wrdata_names_from_header():
    print("taking names from the vecnames header")
    data = waves.read_wrdata(CASES / "waves_scale_names.txt")
    assert list(data) == ["time", "v(clk)", "i(vdd)"]
    with pytest.raises(waves.WaveformError, match="names must be given"):
        waves.read_wrdata(CASES / "waves_scale.txt")


def test_read_wrdata_names_must_match_header():
    print("rejecting names that disagree with the header")
    with pytest.raises(waves.WaveformError, match="do not match"):
        waves.read_wrdata(CASES / "waves_scale_names.txt", ["i(vdd)", "v(clk)"])
    with pytest.raises(waves.WaveformError, match="columns"):
        waves.read_wrdata(CASES / "waves_scale.txt", ["v(clk)", "i(vdd)", "v(out)"])


GARBLED = {
    "empty": "",
    "header only": " time v(a) v(b)\n",
    "nan": " 0 1 2\n 1e-12 nan 2\n 2e-12 1 2\n",
    "backward time": " 0 1 2\n 2e-12 1 2\n 1e-12 1 2\n",
    "short row": " 0 1 2\n 1e-12 1\n 2e-12 1 2\n",
    "text in data": " 0 1 2\n 1e-12 1 x\n",
    "wrong width": " 0 1 2 3 4\n 1e-12 1 2 3 4\n",
    "one row": " 0 1 2\n",
    "paired times differ": " 0 1 0 2\n 1e-12 1 2e-12 2\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_wrdata_garbled(tmp_path, case):
    print(f"rejecting a wrdata file: {case}")
    path = tmp_path / "garbled.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(waves.WaveformError):
        waves.read_wrdata(path, ["v(a)", "v(b)"])


def test_read_wrdata_missing(tmp_path):
    print("rejecting a missing file")
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# Find crossings

def test_crossings_ngspice_clock():
    print("finding the clock edges in an ngspice file")
    data = waves.read_wrdata(CASES / "waves_scale_names.txt")
    rise = waves.crossings(data["time"], data["v(clk)"], 0.9, "rise")
    fall = waves.crossings(data["time"], data["v(clk)"], 0.9, "fall")
    np.testing.assert_allclose(rise, [0.15e-9, 1.4e-9, 2.65e-9], atol=1e-15)
    np.testing.assert_allclose(fall, [0.775e-9, 2.025e-9], atol=1e-15)


def test_crossings_sine_level():
    print("finding sine crossings away from mid level")
    t = np.linspace(0, 3e-9, 30001)
    v = np.sin(2 * np.pi * 1e9 * t)
    rise = waves.crossings(t, v, 0.5, "rise")
    fall = waves.crossings(t, v, 0.5, "fall")
    np.testing.assert_allclose(rise, (np.arange(3) + 1 / 12) * 1e-9, atol=1e-14)
    np.testing.assert_allclose(fall, (np.arange(3) + 5 / 12) * 1e-9, atol=1e-14)


def test_crossings_noisy_edge_counts_once():
    print("counting a rippled slow edge once")
    t = np.linspace(0, 10e-9, 10001)
    ramp = np.clip((t - 2e-9) / 6e-9, 0, 1)
    v = ramp + 0.03 * np.sin(2 * np.pi * 5e9 * t)
    naive = np.sum((v[:-1] <= 0.5) & (v[1:] > 0.5))
    assert naive > 1
    rise = waves.crossings(t, v, 0.5, "rise")
    assert rise.size == 1
    assert abs(rise[0] - 5e-9) < 0.2e-9
    assert waves.crossings(t, v, 0.5, "rise", hysteresis=0.0).size == naive


def test_crossings_glitch_below_hysteresis():
    print("ignoring a glitch that stops short of the hysteresis band")
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7]) * 1e-9
    v = np.array([0, 0, 0.55, 0, 0, 1, 1, 0])
    rise = waves.crossings(t, v, 0.5, "rise", hysteresis=0.1)
    np.testing.assert_allclose(rise, [4.5e-9])
    assert waves.crossings(t, v, 0.5, "rise", hysteresis=0.01).size == 2


def test_crossings_bad_input():
    print("rejecting bad crossing input")
    t = np.linspace(0, 1, 5)
    with pytest.raises(waves.WaveformError):
        waves.crossings(t, np.zeros(4), 0.5)
    with pytest.raises(waves.WaveformError):
        waves.crossings(t, [0, 1, np.nan, 1, 0], 0.5)
    with pytest.raises(waves.WaveformError):
        waves.crossings(t[::-1], [0, 1, 0, 1, 0], 0.5)
    with pytest.raises(waves.WaveformError):
        waves.crossings(t, [0, 1, 0, 1, 0], 0.5, edge="up")


# Measure the divider period error

def test_period_error_exact_15_125():
    print("measuring an exact 15.125 divider")
    dco = dco_train(800)
    fdiv = fdiv_train(dco, np.full(40, 15.125))
    worst, errors = waves.period_error_ps(dco, fdiv, [15.125] * 40)
    assert errors.size == 40
    assert worst < 1e-3
    assert waves.period_error_ps(dco, fdiv, 15.125)[0] < 1e-3


def test_period_error_extra_edge():
    print("catching an extra DCO edge in one count")
    dco = dco_train(800)
    nf = np.full(40, 15.125)
    for period in (0, 20, 39):
        counted = nf.copy()
        counted[period] += 1
        worst, errors = waves.period_error_ps(dco, fdiv_train(dco, counted), nf)
        assert worst == pytest.approx(DCO_PERIOD * 1e12, rel=1e-6)
        assert errors[period] == pytest.approx(DCO_PERIOD * 1e12, rel=1e-6)
        assert np.argmax(np.abs(errors)) == period
    missing = nf.copy()
    missing[7] -= 1
    worst, errors = waves.period_error_ps(dco, fdiv_train(dco, missing), nf)
    assert errors[7] == pytest.approx(-DCO_PERIOD * 1e12, rel=1e-6)


def test_period_error_varying_sequence():
    print("following a varying N.f sequence")
    dco = dco_train(800)
    nf = 15 + np.array([9, 10, 10, 9, 10, 10, 9, 10] * 4) / 32
    fdiv = fdiv_train(dco, nf)
    assert waves.period_error_ps(dco, fdiv, nf)[0] < 1e-3
    worst, errors = waves.period_error_ps(dco, fdiv, np.roll(nf, 1))
    assert worst == pytest.approx(DCO_PERIOD / 32 * 1e12, rel=1e-6)


def test_period_error_worst_both_orders():
    print("picking the worst period at either end")
    dco = dco_train(800)
    nf = np.full(20, 15.5)
    for first, last in ((-20e-12, 5e-12), (5e-12, -20e-12)):
        shift = np.zeros(20)
        shift[0], shift[-1] = first, last
        fdiv = fdiv_train(dco, nf) + np.concatenate(([0.0], np.cumsum(shift)))
        worst, errors = waves.period_error_ps(dco, fdiv, nf)
        assert worst == pytest.approx(20, abs=1e-3)
        assert errors[0] == pytest.approx(first * 1e12, abs=1e-3)
        assert errors[-1] == pytest.approx(last * 1e12, abs=1e-3)
        assert np.all(np.abs(errors[1:-1]) < 1e-3)


def test_period_error_local_dco_period():
    print("measuring the DCO period locally on a drifting DCO")
    dco = dco_train(800, drift=1e-5)
    nf = np.full(40, 16.0)
    fdiv = fdiv_train(dco, nf)
    assert waves.period_error_ps(dco, fdiv, nf)[0] < 0.5
    global_period = np.mean(np.diff(dco))
    global_errors = (np.diff(fdiv) - nf * global_period) * 1e12
    assert np.max(np.abs(global_errors)) > 20


def test_period_error_bad_input():
    print("rejecting short or garbled divider input")
    dco = dco_train(800)
    fdiv = fdiv_train(dco, np.full(10, 12.0))
    with pytest.raises(waves.WaveformError, match="fdiv periods"):
        waves.period_error_ps(dco, fdiv, np.full(11, 12.0))
    with pytest.raises(waves.WaveformError):
        waves.period_error_ps(dco, fdiv[:3], 12.0)
    with pytest.raises(waves.WaveformError):
        waves.period_error_ps(dco, fdiv, [12.0, 12.0])
    with pytest.raises(waves.WaveformError, match="span"):
        waves.period_error_ps(dco[5:], fdiv, 12.0)
    with pytest.raises(waves.WaveformError, match="span"):
        waves.period_error_ps(dco[:100], fdiv, 12.0)
    with pytest.raises(waves.WaveformError):
        waves.period_error_ps(dco, fdiv[::-1], 12.0)
    garbled = fdiv.copy()
    garbled[4] = np.nan
    with pytest.raises(waves.WaveformError):
        waves.period_error_ps(dco, garbled, 12.0)


# Measure the detector phase error and lock

def decaying_errors(cycles=40):
    return 300e-12 * np.exp(-np.arange(cycles) / 5.0) * np.cos(np.pi * np.arange(cycles) / 3)


def test_phase_errors_decaying():
    print("measuring a decaying phase error")
    ref = REF_PERIOD * np.arange(1, 41)
    error = decaying_errors()
    measured = waves.phase_errors_ps(ref, np.concatenate(([4e-9], ref + error)))
    np.testing.assert_allclose(measured, error * 1e12, atol=1e-3)
    assert measured[0] == pytest.approx(300)


def test_phase_errors_sign():
    print("reading a late fdiv as positive")
    ref = REF_PERIOD * np.arange(1, 6)
    assert np.all(waves.phase_errors_ps(ref, ref + 50e-12) == pytest.approx(50))
    assert np.all(waves.phase_errors_ps(ref, ref - 50e-12) == pytest.approx(-50))


def test_phase_errors_slip():
    print("reporting a missing or extra fdiv edge")
    ref = REF_PERIOD * np.arange(1, 21)
    fdiv = ref + 100e-12
    with pytest.raises(waves.WaveformError, match="no fdiv edge"):
        waves.phase_errors_ps(ref, np.delete(fdiv, 10))
    with pytest.raises(waves.WaveformError, match="no fdiv edge"):
        waves.phase_errors_ps(ref, fdiv[:-1])
    with pytest.raises(waves.WaveformError, match="2 fdiv edges"):
        waves.phase_errors_ps(ref, np.sort(np.append(fdiv, ref[5] + 3e-9)))
    with pytest.raises(waves.WaveformError, match="no fdiv edge"):
        waves.phase_errors_ps(ref, ref + 0.6 * REF_PERIOD)
    with pytest.raises(waves.WaveformError):
        waves.phase_errors_ps(ref[:1], fdiv[:1])


def test_lock_error_window():
    print("taking the worst of the last 16 cycles")
    ref = REF_PERIOD * np.arange(1, 41)
    for first, last in ((-40e-12, 25e-12), (25e-12, -40e-12)):
        error = np.full(40, 10e-12)
        error[:24] = 500e-12
        error[24] = first
        error[-1] = last
        worst, start = waves.lock_error_ps(ref, ref + error)
        assert start == 24
        assert worst == pytest.approx(40, abs=1e-3)
    worst, start = waves.lock_error_ps(ref, ref + error, window=17)
    assert (worst, start) == (pytest.approx(500, abs=1e-3), 23)
    with pytest.raises(waves.WaveformError):
        waves.lock_error_ps(ref[:10], ref[:10])


# Find the settling cycle

def test_settle_cycle():
    print("finding the settling cycle")
    errors = decaying_errors(60) * 1e12
    limit = 20.0
    expected = int(np.nonzero(np.abs(errors) > limit)[0][-1]) + 1
    assert expected == 13
    assert waves.settle_cycle(errors, limit) == expected
    assert waves.settle_cycle(-errors, limit) == expected
    assert waves.settle_cycle(errors, 1000.0) == 0
    assert waves.settle_cycle(errors, limit, window=60 - expected) == expected
    assert waves.settle_cycle(errors, limit, window=61 - expected) is None
    late = errors.copy()
    late[-1] = 30.0
    assert waves.settle_cycle(late, limit) is None
    late[-1] = 0.0
    late[50] = -30.0
    assert waves.settle_cycle(late, limit, window=8) == 51
    assert waves.settle_cycle(late, limit, window=10) is None
    with pytest.raises(waves.WaveformError):
        waves.settle_cycle([1.0, np.nan], limit)
    with pytest.raises(waves.WaveformError):
        waves.settle_cycle([], limit)


# Measure supply power

def test_power_ngspice_file():
    print("measuring power from an ngspice supply current")
    data = waves.read_wrdata(CASES / "waves_scale_names.txt")
    power = waves.power_mw(data["time"], 1.8, data["i(vdd)"], 0.5e-9, 2.5e-9)
    assert power == pytest.approx(32.4)


def test_power_known_waveform():
    print("measuring power of a known supply waveform")
    t = np.linspace(0, 10e-9, 1001)
    current = 10e-3 + 4e-3 * np.sin(2 * np.pi * 1e9 * t) + 2e-3 * t / 10e-9
    voltage = 1.8 + 0.05 * np.cos(2 * np.pi * 1e9 * t)
    expected = np.mean(voltage[:-1] * current[:-1]) * 1e3
    assert waves.power_mw(t, voltage, -current, 0, 10e-9) == pytest.approx(expected, rel=1e-3)
    assert waves.power_mw(t, voltage, current, 0, 10e-9, convention="load") == pytest.approx(expected, rel=1e-3)
    assert waves.power_mw(t, voltage, current, 0, 10e-9) == pytest.approx(-expected, rel=1e-3)


def test_power_window():
    print("integrating over a window between samples")
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = -np.array([0, 10, 20, 30, 40]) * 1e-3
    assert waves.power_mw(t, 2.0, current, 0.5e-9, 1.5e-9) == pytest.approx(20)
    assert waves.power_mw(t, 2.0, current, 2.5e-9, 4e-9) == pytest.approx(65)
    step = -np.array([10, 10, 30, 30, 30]) * 1e-3
    assert waves.power_mw(t, 1.0, step, 0, 4e-9) == pytest.approx(22.5)
    early = -np.array([10, 30, 30, 30, 30]) * 1e-3
    assert waves.power_mw(t, 1.0, early, 0, 4e-9) == pytest.approx(27.5)


def test_power_bad_input():
    print("rejecting bad power input")
    t = np.linspace(0, 4e-9, 5)
    current = np.full(5, -10e-3)
    with pytest.raises(waves.WaveformError):
        waves.power_mw(t, 1.8, current, 1e-9, 5e-9)
    with pytest.raises(waves.WaveformError):
        waves.power_mw(t, 1.8, current, 3e-9, 1e-9)
    with pytest.raises(waves.WaveformError):
        waves.power_mw(t, 1.8, current[:4], 0, 4e-9)
    with pytest.raises(waves.WaveformError):
        waves.power_mw(t, 1.8, np.append(current[:4], np.nan), 0, 4e-9)
    with pytest.raises(waves.WaveformError):
        waves.power_mw(t, 1.8, current, 0, 4e-9, convention="positive")
