"""Loop model tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import accumulator
from model.loop import (
    TREF, LoopFilter, LoopSetup, closed_form_bandwidth, gear_gains, loop_gain,
    measured_bandwidth, run, settling_cycle, window_worst,
)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import loop_plan  # noqa: E402


# Accumulator

def test_grid_channel_steps_four_codes():
    entries = accumulator.sequence(15, 0x2000, 9)
    assert [entry["target"] for entry in entries] == [4, 8, 12, 16, 20, 24, 28, 0, 4]
    assert {entry["delta"] for entry in entries} == {4}
    assert all(entry["plus1"] == 1 and entry["n"] == 3 for entry in entries)
    assert accumulator.period(entries[0]) == 15.125
    assert accumulator.interp_move(entries[0]) == 28


def test_half_channel_alternates():
    entries = accumulator.sequence(15, 0x8000, 4)
    assert [(entry["target"], entry["delta"], entry["acc"]) for entry in entries] == [
        (16, 16, 0x8000), (0, 16, 0x0000), (16, 16, 0x8000), (0, 16, 0x0000)]


def test_integer_channels():
    low = accumulator.sequence(12, 0, 3, start=0x1234)
    assert all((entry["n"], entry["plus1"], entry["delta"]) == (0, 0, 0) for entry in low)
    assert low[0]["target"] == 0x1234 >> 11
    high = accumulator.sequence(16, 0, 2)
    assert high[0]["n"] == 4 and accumulator.period(high[0]) == 16.0


def test_full_carry_gives_delta_32():
    entry = accumulator.sequence(12, 0xFFFF, 1, start=0x07FF)[0]
    assert (entry["delta"], entry["plus1"], entry["target"]) == (32, 1, 0)
    assert accumulator.interp_move(entry) == 0 and accumulator.period(entry) == 13.0


@pytest.mark.parametrize("nf_frac", [0x0800, 0x2000, 0x7800, 0x8000, 0x8800, 0xF800, 0x2345])
def test_average_divide(nf_frac):
    entries = accumulator.sequence(14, nf_frac, 65536)
    average = sum(accumulator.period(entry) for entry in entries) / len(entries)
    assert average == pytest.approx(14 + nf_frac / 65536, abs=1e-12)


def test_word_and_limits():
    assert accumulator.word(15.125) == (15, 0x2000)
    assert accumulator.word(16.0) == (16, 0)
    for bad in (11.99, 16.01):
        with pytest.raises(ValueError):
            accumulator.word(bad)
    with pytest.raises(ValueError):
        accumulator.sequence(17, 0, 1)
    with pytest.raises(ValueError):
        accumulator.sequence(15, 0x10000, 1)


# Filter

def held_filter(kp, ki, preset):
    """A filter whose gear the test sets, with the shift rule off."""
    return LoopFilter(kp, ki, preset, shift_auto=False, shift_limit=0)


def forced(filt, early, gear):
    """One step of the datapath in the given gear."""
    filt.gear = gear
    return filt.step(early)


def test_gear_gains():
    assert gear_gains(1280, 20, False) == (5120, 320)
    assert gear_gains(1152, 18, False) == (4608, 288)
    assert gear_gains(1280, 20, True) == (1280, 20)


def test_filter_known_answer():
    filt = held_filter(1280, 20, 512)
    assert filt.dac == 512
    assert forced(filt, True, False) == 510
    assert (filt.integ, filt.residue) == (512 * 4096 - 320, 2752)
    assert forced(filt, False, False) == 513
    assert (filt.integ, filt.residue) == (512 * 4096, 3776)
    assert forced(filt, False, True) == 513
    assert (filt.integ, filt.residue) == (512 * 4096, (3776 + 1280) % 4096)


def test_filter_average_follows_integral():
    filt = held_filter(0, 1024, 100)
    codes = [forced(filt, False, True) for _ in range(16)]
    assert codes[-1] == 104 and codes[3] == 101


def test_filter_clamps():
    top = held_filter(4096, 4096, 1023)
    assert [forced(top, False, True) for _ in range(3)] == [1023] * 3
    assert top.integ == (1 << 22) - 1
    bottom = held_filter(4096, 4096, 0)
    assert [forced(bottom, True, True) for _ in range(3)] == [0] * 3
    assert bottom.integ == 0


# Mean load at the gear shift

def shift_after(decisions, kp=1280, ki=20, preset=512, early=False):
    """Integral after the first tracking decision that follows the acquisition decisions."""
    filt = held_filter(kp, ki, preset)
    for decision in decisions:
        forced(filt, bool(decision), False)
    before = filt.integ
    forced(filt, early, True)
    return before, filt.integ


def test_mean_load_after_one_sign():
    # A run of 16 or more equal steps leaves the mean 7.5 steps of 16 KI behind, 120 KI
    before, after = shift_after([0] * 20)
    assert before == 512 * 4096 + 20 * 320
    assert after == before - 120 * 20 + 20
    before, after = shift_after([1] * 20, early=True)
    assert after == before + 120 * 20 - 20


def test_mean_load_alternating_gives_midpoint():
    for first in (0, 1):
        before, after = shift_after([first, 1 - first] * 16)
        assert before == 512 * 4096
        assert after == 512 * 4096 + (160 if first == 0 else -160) + 20


def test_mean_load_short_history_counts_the_preset():
    # Four steps up, twelve cycles at the preset: (1 + 2 + 3 + 4) * 320 / 16
    before, after = shift_after([0, 0, 0, 0])
    assert before == 512 * 4096 + 1280
    assert after == 512 * 4096 + 200 + 20
    assert shift_after([], early=True) == (0, 512 * 4096 - 20)


def test_mean_load_after_clamp_counts_the_clamped_value():
    top = (1 << 22) - 1
    before, after = shift_after([0] * 40 + [1, 1, 1], preset=1021)
    assert before == top - 960
    assert after == top - (320 + 640 + 960) // 16 + 20
    before, after = shift_after([1] * 40 + [0, 0], preset=2, early=True)
    assert (before, after) == (640, (320 + 640) // 16 - 20)


def no_overshoot(decisions):
    """The decisions with every run after the first change of sign cut at 15, so that no turn moves the integral."""
    decisions, run, crossed = list(decisions), 0, False
    for k in range(1, len(decisions)):
        if decisions[k] != decisions[k - 1]:
            crossed, run = True, 1
        else:
            run += 1
            if crossed and run == 16:
                decisions[k], run = not decisions[k], 1
    return decisions


def test_mean_load_matches_the_mean_of_recorded_integrals():
    rng = np.random.default_rng(7)
    top = (1 << 22) - 1
    for trial in range(300):
        ki = int(rng.integers(0, 1 << (16 if trial % 2 else 8)))
        preset = int(rng.integers(0, 1024))
        decisions = no_overshoot(rng.random(int(rng.integers(0, 60))) < rng.uniform(0.1, 0.9))
        filt = held_filter(int(rng.integers(0, 1 << 16)), ki, preset)
        window = [preset << 12] * 16
        for decision in decisions:
            stepped = filt.integ - 16 * ki if decision else filt.integ + 16 * ki
            if not filt.started:
                stepped = (preset << 12) + (-16 * ki if decision else 16 * ki)
            forced(filt, bool(decision), False)
            window = [filt.integ] * 16 if filt.integ != stepped else window[1:] + [filt.integ]
        assert sum(window) % 16 == 0
        early = bool(rng.integers(0, 2))
        forced(filt, early, True)
        want = sum(window) // 16 + (-ki if early else ki)
        assert filt.integ == min(max(want, 0), top), f"trial {trial}"


def test_mean_load_only_at_the_shift():
    filt = held_filter(1280, 20, 512)
    for _ in range(20):
        forced(filt, False, False)
    forced(filt, False, True)
    loaded = filt.integ
    for count in range(1, 4):
        forced(filt, False, True)
        assert filt.integ == loaded + 20 * count
    forced(filt, True, False)
    assert filt.integ == loaded + 60 - 320


# Loop recursion

def test_open_loop_drift_sign_and_size():
    setup = LoopSetup(kp=0, ki=0, dac_preset=514, lock_code=512.0, phase0=100e-12, dac_lag=0.0)
    result = run(setup, 11)
    drift = (result.phase[10] - result.phase[0]) / 10
    assert drift == pytest.approx(-TREF * 160e-6 * 2 / (1 + 160e-6 * 2), rel=1e-6)


def test_decision_shows_at_next_edge():
    setup = LoopSetup(kp=1024, ki=0, dac_preset=512, lock_code=512.0, phase0=-50e-12, dac_lag=0.0, shift_auto=False)
    result = run(setup, 3)
    assert result.early[0] and result.dac[0] == 511
    step = result.phase[1] - result.phase[0]
    assert step == pytest.approx(TREF * 160e-6 / (1 - 160e-6), rel=1e-6)


def test_extra_delay_holds_the_code():
    setup = LoopSetup(kp=1024, ki=0, dac_preset=512, lock_code=512.0, phase0=-50e-12, dac_lag=0.0, extra_delay=1,
                      shift_auto=False)
    result = run(setup, 3)
    assert result.phase[1] == pytest.approx(result.phase[0], abs=1e-18)
    assert result.phase[2] > result.phase[1]


def test_noiseless_loop_settles():
    setup = LoopSetup(kp=1280, ki=20, dac_preset=514, lock_code=512.3, phase0=100e-12)
    result = run(setup, 400)
    cycle = settling_cycle(result.phase)
    assert cycle is not None and cycle < 300
    assert result.gear[-1] and not result.gear[0]
    assert np.abs(result.phase[-16:]).max() < 10e-12


def test_window_worst_either_order():
    rising = np.array([0, 0, 0, 50e-12, 120e-12, 0, 0, 0])
    for phase in (rising, rising[::-1], -rising):
        worst = window_worst(phase, width=4)
        assert worst[:3].tolist() == [np.inf] * 3
        assert worst[3:].max() == pytest.approx(120e-12)
    assert window_worst(np.array([10e-12, -130e-12, 20e-12]), width=2)[2] == pytest.approx(130e-12)


def test_settling_cycle_cases():
    phase = np.concatenate([np.full(10, 200e-12), np.full(30, 10e-12)])
    assert settling_cycle(phase, width=16) == 25
    assert settling_cycle(np.full(40, 150e-12)) is None
    late = np.concatenate([np.full(30, 10e-12), [150e-12], np.full(20, 10e-12)])
    assert settling_cycle(late, width=16) == 46
    with pytest.raises(ValueError):
        settling_cycle(np.zeros(10), width=16)


# Bandwidth against the linear loop

@pytest.mark.parametrize("extra_delay", [0, 1, 2])
def test_bandwidth_matches_closed_form(extra_delay):
    setup = LoopSetup(kp=1280, ki=20, dac_preset=512, lock_code=512.0, phase0=0.0, shift_auto=False, shift_limit=1,
                      sigma=8e-12, dac_lag=5e-9, extra_delay=extra_delay)
    freqs = np.logspace(5, np.log10(6e6), 16)
    bw, peak = measured_bandwidth(setup, freqs, cycles=16384)

    # Linearise the detector on its own noise plus the loop's wander
    wander = run(setup, 16384).phase[2048:].std()
    gain = loop_gain(1280 / 4096, 160, float(np.hypot(8e-12, wander)))
    bw_linear, peak_linear = closed_form_bandwidth(gain, 1 / 64, extra_delay, 0.25)
    print(f"loop latency {extra_delay + 1}: model {bw / 1e6:.3f} MHz {peak:.2f} dB, "
          f"linear {bw_linear / 1e6:.3f} MHz {peak_linear:.2f} dB", flush=True)
    assert bw == pytest.approx(bw_linear, rel=0.12)
    assert peak == pytest.approx(peak_linear, abs=0.4)


def test_closed_form_reference_points():
    assert closed_form_bandwidth(0.126, 1 / 64, 0)[0] == pytest.approx(1.21e6, rel=0.01)
    assert closed_form_bandwidth(0.126, 1 / 64, 1)[0] == pytest.approx(1.43e6, rel=0.01)
    bw, peak = closed_form_bandwidth(0.5, 4 / 64, 1)
    assert bw == pytest.approx(10.1e6, rel=0.02) and peak == pytest.approx(4.5, abs=0.1)


def test_bandwidth_needs_noise():
    with pytest.raises(ValueError):
        measured_bandwidth(LoopSetup(sigma=0.0), [1e6, 2e6])


# Plan script

def plan_figures(*options):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "loop_plan.py"), "--no-bandwidth", *options],
                            capture_output=True, text=True)
    print(result.stdout, flush=True)
    return result.returncode, dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def test_plan_prints_its_figures():
    code, figures = plan_figures("--kdco-ppm", "206", "--lock-code", "375.4")
    assert code == 0
    first, last = int(figures["shift_first"]), int(figures["shift_last"])
    assert 32 <= first <= last < 120
    assert int(figures["run_cycles"]) >= last + loop_plan.WINDOW_DELAY + 16
    assert int(figures["run_cycles"]) % 8 == 0
    assert float(figures["window_worst_ps"]) < 50 and abs(float(figures["window_mean_ps"])) < 25
    assert float(figures["hold_ps"]) < 25


def test_plan_fails_without_gain():
    code, _ = plan_figures("--kp", "0", "--ki", "0", "--max-cycles", "300")
    assert code != 0


def test_plan_run_length():
    assert loop_plan.run_cycles([50, 57, 46]) == 8 * math.ceil((57 + loop_plan.WINDOW_DELAY + 16 + loop_plan.SHIFT_MARGIN) / 8)
    assert loop_plan.run_cycles([57, 50]) == loop_plan.run_cycles([50, 57])
    with pytest.raises(ValueError):
        loop_plan.run_cycles([50, None])
    with pytest.raises(ValueError):
        loop_plan.run_cycles([])


def test_plan_shift_cycle():
    assert loop_plan.shift_cycle([False] * 5 + [True] * 3) == 5
    assert loop_plan.shift_cycle([False] * 5) is None


def test_plan_window_figures():
    ramp = np.linspace(-10e-12, 20e-12, 16)
    for sign in (1, -1):
        error = np.concatenate([np.full(20 + loop_plan.WINDOW_DELAY, 300e-12), sign * ramp, np.full(8, 300e-12)])
        worst, mean = loop_plan.window_figures(error, 20)
        assert worst == pytest.approx(20.0) and mean == pytest.approx(5.0 * sign)
    with pytest.raises(ValueError):
        loop_plan.window_figures(np.zeros(30), 20)


def test_plan_hold_error_either_sign():
    phase = np.array([300, 10, -40, 20, 5]) * 1e-12
    assert loop_plan.hold_error(phase, 1) == pytest.approx(40.0)
    assert loop_plan.hold_error(-phase, 1) == pytest.approx(40.0)
    assert loop_plan.hold_error(phase[::-1], 0) == pytest.approx(300.0)
    with pytest.raises(ValueError):
        loop_plan.hold_error(phase, None)


def test_plan_largest_either_order():
    for values in ([-5.0, 3.0], [7.0, -2.0]):
        assert loop_plan.largest(values) == values[0]
        assert loop_plan.largest(values[::-1]) == values[0]


# Gear shift rule

def rule_shift(decisions, bound, limit=0, auto=True, preset=512, kp=1024, ki=16):
    """First tracking cycle of the filter fed the decisions (1 early), None if it never shifts."""
    filt = LoopFilter(kp, ki, preset, shift_auto=auto, shift_bound=bound, shift_limit=limit)
    for k, decision in enumerate(decisions):
        filt.step(bool(decision))
        if filt.gear:
            return k + 1
    return None


def test_rule_two_balanced_windows():
    assert rule_shift([0, 1] * 40, 0) == 32
    assert rule_shift([1, 0] * 40, 0) == 32
    assert rule_shift([0] * 10 + [0, 1] * 40, 0) == 42


def test_rule_bound_is_inclusive_either_sign():
    late = [0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1]
    assert late.count(0) == 9
    for pattern in (late, [1 - bit for bit in late]):
        assert rule_shift(pattern * 5, 2) == 32
        assert rule_shift(pattern * 5, 1) is None


def test_rule_limit_and_hold():
    assert rule_shift([0] * 60, 4, limit=37) == 37
    assert rule_shift([0, 1] * 40, 4, limit=0, auto=False) is None
    assert rule_shift([0, 1] * 40, 4, limit=10, auto=False) == 10
    assert rule_shift([0, 1] * 40, 4, limit=60) == 32


def test_rule_first_slew_does_not_hold_the_limit():
    assert rule_shift([1] * 60, 4, limit=37) == 37
    assert rule_shift([0] * 30 + [1, 0] * 20, 4, limit=37, auto=False) == 37


def test_rule_overshoot_restarts_the_limit_either_sign():
    for first in (0, 1):
        # One-sided windows after the crossing end at cycle 40, so the limit of 37 counts from there
        decisions = [first] * 20 + [1 - first] * 20 + [first, 1 - first] * 40
        assert rule_shift(decisions, 0, limit=37, auto=False) == 40 + 37
        assert rule_shift(decisions, 0, limit=37, auto=False) != 37

        # Fifteen equal decisions after the crossing are not a whole one-sided window
        decisions = [first] * 20 + [1 - first] * 15 + [first, 1 - first] * 40
        assert rule_shift(decisions, 0, limit=37, auto=False) == 37


def test_turn_takes_the_integral_to_the_middle_of_the_run():
    ki = 16 << 4
    for first in (0, 1):
        for length, turns in ((20, True), (15, False)):
            filt = LoopFilter(1024, 16, 512, shift_auto=False)
            for decision in [first] * 3 + [1 - first] * length:
                filt.step(bool(decision))
            before = filt.integ
            filt.step(bool(first))
            step = ki if first == 0 else -ki
            expected = before + step - ((length >> 1) * -step if turns else 0)
            print(f"run of {length} {'early' if first == 0 else 'late'}: integral {before} to {filt.integ}", flush=True)
            assert filt.integ == expected
            assert (filt.history == []) == turns


def test_first_slew_takes_no_turn():
    filt = LoopFilter(1024, 16, 512, shift_auto=False)
    for decision in [0] * 40:
        filt.step(False)
    before = filt.integ
    filt.step(True)
    assert filt.integ == before - (16 << 4)


def test_rule_restarts_after_a_clamp():
    decisions = [0] * 20 + [1, 0] * 10 + [0] + [1, 0] * 30
    assert rule_shift(decisions, 0, kp=1280, ki=2000, preset=1020) == 73


def test_rule_stays_in_tracking():
    filt = LoopFilter(1024, 16, 512, shift_bound=0)
    gears = []
    for decision in [0, 1] * 32 + [0] * 40:
        filt.step(bool(decision))
        gears.append(filt.gear)
    assert gears.index(True) == 31 and all(gears[31:])


def test_rule_settings_checked():
    for options in ({"shift_bound": 32}, {"shift_bound": -1}, {"shift_limit": 1024}, {"shift_limit": -1}):
        with pytest.raises(ValueError):
            LoopFilter(1024, 16, 512, **options)


# Continuation of a recorded run

def test_record_continues_from_its_last_state():
    setup = LoopSetup(kp=1024, ki=16, dac_preset=374, lock_code=375.4, kdco_ppm=206, phase0=100e-12)
    whole = run(setup, 200)
    prefix = 70
    resumed = run(setup, 200, record=(whole.phase[:prefix], whole.early[:prefix]))
    assert np.array_equal(resumed.dac, whole.dac) and np.array_equal(resumed.gear, whole.gear)
    assert resumed.phase == pytest.approx(whole.phase, abs=1e-18)

    # A recorded run 20 ps later carries its own error into the continuation
    moved = whole.phase[:prefix] + 20e-12
    later = run(setup, 200, record=(moved, whole.early[:prefix]))
    assert later.phase[prefix - 1] == pytest.approx(whole.phase[prefix - 1] + 20e-12)
    assert later.phase[prefix] == pytest.approx(whole.phase[prefix] + 20e-12, abs=0.05e-12)


def test_record_of_the_wrong_shape_fails():
    setup = LoopSetup()
    with pytest.raises(ValueError):
        run(setup, 10, record=(np.zeros(5), np.zeros(4)))
    with pytest.raises(ValueError):
        run(setup, 10, record=(np.zeros(12), np.zeros(12)))
    with pytest.raises(ValueError):
        run(setup, 10, record=(np.full(5, np.nan), np.zeros(5)))
    with pytest.raises(ValueError):
        run(setup, 10, record=(np.zeros(5), np.full(5, 2)))


def test_inl_moves_each_edge_by_its_code():
    print("INL of 3 ps on code 8 only, at 15.125 from accumulator 0x2000")
    setup = LoopSetup(nf_int=15, nf_frac=0x2000, acc_start=0x2000, kp=0, ki=0, dac_preset=512, lock_code=512.0,
                      shift_auto=False, phase0=0.0)
    inl = np.zeros(32)
    inl[8] = 3e-12
    plain = run(setup, 12)
    moved = run(setup, 12, inl=inl)
    shift = (moved.fdiv - plain.fdiv) * 1e12

    # The code steps 4, 8, 12 ... from edge 0, so edge 1 and every eighth after it carry the error
    expected = np.zeros(13)
    expected[[1, 9]] = 3.0
    assert shift == pytest.approx(expected, abs=1e-6)


def test_inl_of_the_wrong_shape_fails():
    setup = LoopSetup()
    with pytest.raises(ValueError, match="32 finite"):
        run(setup, 4, inl=np.zeros(31))
    with pytest.raises(ValueError, match="32 finite"):
        run(setup, 4, inl=np.full(32, np.nan))
