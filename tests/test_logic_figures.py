"""Logic bench measurements"""

import math

import numpy as np
import pytest

from benches import logic_figures as figures

PORTS = ("lock", "dac")


# Monitor error

def test_monitor_count_at_800_mhz():
    # 800 MHz over 2048 cycles of 20 ns is 4096 edges of DCO/8
    freqs = np.full(2048, 800e6)
    assert figures.monitor_expected(freqs) == pytest.approx(4096)
    assert figures.monitor_error_ppm(4096, freqs) == pytest.approx(0, abs=1e-9)
    assert figures.monitor_error_ppm(4097, freqs) == pytest.approx(1e6 / 4096)


def test_monitor_one_count_low_at_600_mhz():
    freqs = np.full(2048, 600e6)
    assert figures.monitor_error_ppm(3071, freqs) == pytest.approx(-1e6 / 3072)


def test_monitor_follows_every_cycle():
    freqs = np.concatenate([np.full(1024, 600e6), np.full(1024, 800e6)])
    assert figures.monitor_expected(freqs) == pytest.approx(1536 + 2048)


@pytest.mark.parametrize("count", [4096.0, -1, True, "4096", None])
def test_monitor_refuses_a_garbled_count(count):
    with pytest.raises(ValueError):
        figures.monitor_error_ppm(count, np.full(2048, 800e6))


@pytest.mark.parametrize("freqs", [np.full(2047, 800e6), np.full(2048, 0.0), np.r_[np.full(2047, 800e6), np.nan], []])
def test_monitor_refuses_a_garbled_window(freqs):
    with pytest.raises(ValueError):
        figures.monitor_error_ppm(4096, freqs)


def monitor_record(freq, windows, length=256, gap_after=None):
    # counts exactly as the plant gives them, one done strobe every window
    code = figures.WINDOW_LENGTHS.index(length)
    per_cycle = freq * figures.TREF / figures.DIV8
    counts, cycle = [], 100
    for index in range(windows):
        cycle += length + (7 if index == gap_after else 0)
        counts.append((cycle, round(per_cycle * length), code))
    return counts, np.full(cycle + 10, freq)


@pytest.mark.parametrize("length, windows", [(256, 16), (64, 64)])
def test_monitor_runs_add_up_to_2048_cycles(length, windows):
    counts, freqs = monitor_record(756.25e6, windows, length)
    errors = figures.monitor_runs(counts, freqs)
    assert len(errors) == windows * length // 2048
    assert errors == pytest.approx([0] * len(errors), abs=1e-6)


def test_monitor_runs_see_a_lost_count():
    counts, freqs = monitor_record(756.25e6, 8)
    counts[3] = (counts[3][0], counts[3][1] - 1, 1)
    assert figures.monitor_runs(counts, freqs) == pytest.approx([-1e6 / (756.25e6 * 2048 * 20e-9 / 8)])


def test_monitor_runs_judge_their_own_cycles():
    # the DCO steps from 625 to 800 MHz after the run's first half, and the counts follow it
    counts, freqs = monitor_record(625e6, 8)
    freqs[counts[3][0] - 2:] = 800e6
    counts = [(cycle, 512 if index >= 4 else count, 1) for index, (cycle, count, _) in enumerate(counts)]
    assert counts[0][1] == 400
    assert figures.monitor_runs(counts, freqs) == pytest.approx([0], abs=1e-6)
    assert figures.monitor_runs(counts, np.full(freqs.size, 625e6)) == pytest.approx([(3648 / 3200 - 1) * 1e6])


def test_monitor_runs_restart_after_a_gap_or_another_window():
    counts, freqs = monitor_record(756.25e6, 8, gap_after=4)
    assert figures.monitor_runs(counts, freqs) == []
    counts, freqs = monitor_record(756.25e6, 8)
    counts[0] = (counts[0][0], counts[0][1], 2)
    assert figures.monitor_runs(counts, freqs) == []


@pytest.mark.parametrize("code", [4, -1])
def test_monitor_runs_refuse_an_unknown_window(code):
    with pytest.raises(ValueError):
        figures.monitor_runs([(300, 100, code)], np.full(400, 700e6))


# Worst of several

@pytest.mark.parametrize("values", [[120.0, -310.0], [-310.0, 120.0]])
def test_worst_keeps_the_larger_size_in_both_orders(values):
    assert figures.worst(values) == -310.0


@pytest.mark.parametrize("values", [[310.0, -120.0], [-120.0, 310.0]])
def test_worst_keeps_its_sign(values):
    assert figures.worst(values) == 310.0


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        figures.worst(values)


# Lock time

def test_lock_falls_and_returns():
    lock = [1] * 10 + [0] * 5 + [1] * 5
    assert figures.lock_return(lock, 8) == (2, 7)
    assert figures.microseconds(7) == pytest.approx(0.14)
    assert figures.microseconds(500) == pytest.approx(10.0)


def test_lock_that_never_falls_or_never_returns():
    assert figures.lock_return([1] * 20, 3) == (None, None)
    assert figures.lock_return([1] * 5 + [0] * 15, 3) == (2, None)


def test_first_lock():
    assert figures.first_lock([0, 0, 0, 1, 1], 1) == 2
    assert figures.first_lock([0] * 5) is None


@pytest.mark.parametrize("lock, write", [([0, 2, 1], 0), ([], 0), ([1, 0, 1], 3), ([1, 0, 1], -1), ([[1, 0]], 0)])
def test_lock_reading_refuses_garbled_samples(lock, write):
    with pytest.raises(ValueError):
        figures.lock_return(lock, write)


def test_settle_cycle():
    phase = np.r_[np.full(10, 300e-12), np.full(40, 20e-12)]
    assert figures.settle_cycle(phase, 100e-12) == 10
    assert figures.settle_cycle(-phase, 100e-12) == 10
    assert figures.settle_cycle(np.full(40, 20e-12), 100e-12) == 0
    assert figures.settle_cycle(np.r_[np.full(30, 20e-12), 300e-12, np.full(5, 20e-12)], 100e-12) is None


def test_settle_cycle_counts_a_missing_edge_as_outside():
    phase = np.full(40, 20e-12)
    phase[12] = np.nan
    assert figures.settle_cycle(phase, 100e-12) == 13
    with pytest.raises(ValueError):
        figures.settle_cycle(phase[:8], 100e-12)


# Unknown outputs

def test_unknown_outputs_counts_each_port_once():
    samples = [{"lock": "0", "dac": "10x1"}, {"lock": "z", "dac": "1xx1"}]
    assert figures.unknown_outputs(samples, PORTS) == 2
    assert figures.unknown_outputs([{"lock": "1", "dac": "0101"}], PORTS) == 0
    assert figures.unknown_outputs([{"lock": "1", "dac": "0101"}, {"lock": "X", "dac": "0101"}], PORTS) == 1


@pytest.mark.parametrize("samples", [[], [{"lock": "1"}], [{"lock": "1", "dac": "01q1"}], [{"lock": 1, "dac": "0"}],
                                     [{"lock": "", "dac": "0"}]])
def test_unknown_outputs_refuses_garbled_samples(samples):
    with pytest.raises(ValueError):
        figures.unknown_outputs(samples, PORTS)


# Failure count of the bench

def test_summary_counts_failed_checks_and_missing_cases():
    from benches.logic import summarise
    results = [
        {"case": "reset", "checks": [{"name": "known", "passed": True, "detail": ""}]},
        {"case": "start", "checks": [{"name": "lock", "passed": False, "detail": "never"},
                                     {"name": "band", "passed": False, "detail": ""}]},
    ]
    failures, misses = summarise(results, ["reset", "start", "sweep"])
    assert failures == 3
    assert misses == ["sweep: did not run to a result", "start: lock (never)", "start: band"]
    assert summarise(results[:1], ["reset"]) == (0, [])


def test_summary_refuses_a_garbled_result():
    from benches.logic import summarise
    with pytest.raises((KeyError, TypeError)):
        summarise([{"case": "reset"}], ["reset"])


def test_start_misses_count_cases_not_checks():
    from benches.logic import start_misses
    results = [
        {"case": "start 12.0", "checks": [{"name": "lock", "passed": False, "detail": ""},
                                          {"name": "band", "passed": False, "detail": ""}]},
        {"case": "start 16.0", "checks": [{"name": "lock", "passed": True, "detail": ""}]},
        {"case": "slip", "checks": [{"name": "loss", "passed": False, "detail": ""}]},
    ]
    expected = ["start 12.0", "start 16.0", "start 15.125 at slow", "slip"]
    assert start_misses(results, expected) == 2
    assert start_misses(results[1:], expected[1:2]) == 0
    assert start_misses(results[::-1], expected[::-1]) == 2


def test_start_misses_refuse_a_garbled_result():
    from benches.logic import start_misses
    with pytest.raises((KeyError, TypeError)):
        start_misses([{"case": "start 12.0"}], ["start 12.0"])


# Decision to DAC latency

def test_decision_lag_finds_the_cycle_of_the_move():
    rng = np.random.default_rng(4)
    early = rng.integers(0, 2, 400)
    for delay in (0, 1):
        dac = 500 - np.cumsum(np.roll(2 * early - 1, delay))
        lags = figures.decision_lag(early, dac)
        assert np.argmax(np.abs(lags)) == delay
        assert lags[delay] == pytest.approx(-1, abs=0.01)


def test_decision_lag_sees_a_swapped_sign():
    early = np.random.default_rng(5).integers(0, 2, 400)
    assert figures.decision_lag(early, 500 + np.cumsum(2 * early - 1))[0] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("early, dac", [([0, 1, 2] * 10, [1] * 30), ([0, 1] * 10, [1] * 19), ([0, 1] * 5, [1] * 10)])
def test_decision_lag_refuses_garbled_series(early, dac):
    with pytest.raises(ValueError):
        figures.decision_lag(early, dac)
