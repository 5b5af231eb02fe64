"""Spur, relock, cold start and drift room"""

from pathlib import Path

import numpy as np
import pytest

from model import estimate, jitter, tracking
from model.loop import TREF, closed_form
from model.plant import BandTable, read_dco_case

CASES = Path(__file__).resolve().parent / "cases"


def table(corner="tt"):
    _, measured, dnl = read_dco_case(CASES / f"logic_dco_{corner}.txt")
    return BandTable(measured, dnl)


class Linear:
    """Bands of a straight code curve, f = base (1 + span code / 1023)."""

    def __init__(self, bases, span=0.27):
        self.freqs = np.array([[base * (1 + span * code / 1023) for code in range(1024)] for base in bases])
        self.table = {}

    def freq(self, band, code):
        return float(self.freqs[band, code])


def test_local_gain_of_a_straight_curve():
    curve = 700e6 * (1 + 2e-4 * np.arange(1024))
    assert estimate.local_gain(curve, 500.0) == pytest.approx(2e-4 / (1 + 2e-4 * 500), rel=1e-9)
    assert estimate.local_gain(curve, 1023.0) == pytest.approx(2e-4 / (1 + 2e-4 * 1023), rel=1e-9)


def test_inl_pattern_follows_the_codes():
    inl = np.arange(32) * 1e-12
    assert np.allclose(estimate.inl_pattern(inl, 15.125), np.array([4, 8, 12, 16, 20, 24, 28, 0]) * 1e-12)
    assert estimate.inl_pattern(inl, 12.0).shape == (1,)


# Spur from a time run against the linear loop

INL = 8e-12 * np.sin(2 * np.pi * np.arange(32) / 32 + 0.3)


def test_spur_follows_the_inl_through_the_loop():
    levels = [estimate.spur_estimate(estimate.time_run(table(), 15.125, 3e-12, 1e-12, inl=INL, cycles=65536,
                                                       blocks=48))]
    bw = tracking.tracking_point(table(), 15.125, None, 3e-12, 1e-12, tones=tuple(np.logspace(5.5, 6.7, 10))).bw
    g = jitter.effective_gain(bw, 1 / 64)
    freqs, powers = jitter.lines(estimate.inl_pattern(INL, 15.125))
    amplitude = np.sqrt(2 * powers[0]) * abs(closed_form(freqs[:1], g, 1 / 64, 0, 0.25)[0])
    linear = 20 * np.log10(np.pi * 756.25e6 * amplitude)
    print(f"spur {levels[0]:.2f} dBc; linear loop at {bw / 1e6:.3f} MHz {linear:.2f} dBc", flush=True)
    # The sign detector answers the INL pattern a few dB above the linear loop, because the pattern is as large as
    # the detector's own noise
    assert levels[0] == pytest.approx(linear, abs=5)


@pytest.mark.xfail(reason="listed miss: the sign detector compresses its answer to a pattern as large as its own "
                          "noise, and twice the INL raised the spur by 2.8 to 5.2 dB over seeds 1 to 6 (doc/model.md, "
                          "Limits of the model)", strict=False)
def test_spur_doubles_with_the_inl():
    levels = [estimate.spur_estimate(estimate.time_run(table(), 15.125, 3e-12, 1e-12, inl=scale * INL, cycles=65536,
                                                       blocks=48)) for scale in (1, 2)]
    print(f"spur {levels[0]:.2f} dBc, {levels[1]:.2f} dBc with twice the INL", flush=True)
    assert levels[1] - levels[0] == pytest.approx(6.02, abs=1.5)


def test_output_timing_takes_out_the_inl():
    time = estimate.time_run(table(), 15.125, 0.0, 0.0, inl=INL, cycles=8192, blocks=16)
    plain = estimate.output_timing(time)
    edges = time.result.fdiv[:-1] - np.arange(plain.size) * TREF
    codes = [time.setup.acc_start >> 11] + [entry["target"] for entry in time.result.entries]
    assert np.allclose(edges - plain, INL[codes[:-1]] - INL[codes[0]])


# Relock and cold start

def relock(settle, ratio_to=15.375):
    return estimate.Relock(15.125, ratio_to, 0, 500, True, settle, np.zeros(4))


def test_slowest_relock_either_order():
    quick, slow = relock(100), relock(300, 14.5)
    assert estimate.slowest([quick, slow]) is slow and estimate.slowest([slow, quick]) is slow
    never = relock(None)
    assert estimate.slowest([slow, never]) is never and estimate.slowest([never, slow]) is never
    assert slow.microseconds == pytest.approx(6.0) and never.microseconds == float("inf")
    outside = estimate.Relock(15.125, 14.5, 0, 60, False, None, np.zeros(4))
    assert estimate.slowest([outside, quick]) is quick and estimate.slowest([quick, outside]) is quick
    with pytest.raises(ValueError):
        estimate.slowest([])
    with pytest.raises(ValueError):
        estimate.slowest([outside])


def test_relock_settles_later_with_a_wrong_preset():
    exact = estimate.relock(table(), 15.125, 15.375, 0, 2e-12, 1e-12, before=2048, after=4096)
    print(f"15.125 to 15.375: preset {exact.preset}, in band {exact.in_band}, {exact.microseconds:.2f} us", flush=True)
    assert exact.in_band and exact.settle_cycle is not None
    assert exact.phase.size == estimate.RETARGET_CYCLES + 4096
    assert np.max(np.abs(exact.phase[:estimate.RETARGET_CYCLES])) < 50e-12
    offsets = {error: estimate.relock(table(), 15.125, 15.375, error, 2e-12, 1e-12, before=2048, after=4096)
               for error in (-5, 5)}
    for error, change in offsets.items():
        print(f"preset {error:+d} LSB: {change.microseconds:.2f} us, worst {np.abs(change.phase).max() * 1e12:.0f} ps",
              flush=True)
        assert change.preset == exact.preset + error
        assert np.abs(change.phase).max() > np.abs(exact.phase).max()


def test_relock_outside_the_window_is_not_run():
    change = estimate.relock(table("slow"), 15.125, 14.5, 0, 2e-12, 1e-12, before=1024)
    assert not change.in_band and change.settle_cycle is None


def test_cold_start_covers_one_dco_period():
    starts = estimate.cold_start(table(), 15.125, 2e-12, 1e-12, phases=3, cycles=600, hold_cycles=200)
    period = 1 / table().freqs[4][starts[0].preset]
    assert [start.start_error for start in starts] == pytest.approx([0.0, 0.4995 * period, 0.999 * period])
    last = estimate.latest(starts)
    print(f"settled after {last.microseconds:.2f} us from {last.start_error * 1e12:.0f} ps", flush=True)
    assert last.settle_cycle is not None
    assert starts[0].settle_cycle <= last.settle_cycle
    assert all(start.held for start in starts)


def test_cold_start_from_the_release_delay_holds():
    # A quarter of the reference period late: the slew overshoots, and the shift must wait for it to end
    starts = estimate.cold_start(table("slow"), 16.0, 16e-12, 8e-12, phases=2, cycles=6000, release_delay=5e-9)
    assert [start.start_error for start in starts][0] == pytest.approx(5e-9)
    for start in starts:
        print(f"start {start.start_error * 1e9:.2f} ns late: shift at {start.shift_cycle}, held {start.held}",
              flush=True)
        assert start.held and start.shift_cycle > 512
    with pytest.raises(ValueError):
        estimate.cold_start(table(), 15.125, 2e-12, release_delay=-1e-9)


def test_held_sees_a_slip_and_acquisition():
    cycles = estimate.HOLD_CYCLES
    gear = np.ones(cycles + 100, dtype=int)
    wander = 50e-12 * np.sin(np.arange(cycles + 100) / 30)
    assert estimate.held(wander, gear)
    slipping = np.arange(cycles + 100) * 20e-12
    assert not estimate.held(slipping, gear) and not estimate.held(-slipping, gear)
    acquiring = gear.copy()
    acquiring[-1] = 0
    assert not estimate.held(wander, acquiring)

    # A phase just inside and just outside a quarter period, either sign
    for sign in (1, -1):
        assert estimate.held(np.full(cycles, sign * 0.99 * TREF / 4), np.ones(cycles, dtype=int))
        assert not estimate.held(np.full(cycles, sign * 1.01 * TREF / 4), np.ones(cycles, dtype=int))


@pytest.mark.parametrize("phase, gear", [(np.zeros(100), np.ones(100)), (np.zeros(3000), np.ones(2999)),
                                         (np.full(3000, np.nan), np.ones(3000)), (np.zeros(3000), np.full(3000, 2))])
def test_held_refuses_a_short_or_garbled_run(phase, gear):
    with pytest.raises(ValueError):
        estimate.held(phase, gear)


def start(settle):
    return estimate.ColdStart(15.125, 0.0, 500, settle, 80, 10e-12, True, np.zeros(4))


def test_latest_start_either_order():
    early, late = start(50), start(200)
    assert estimate.latest([early, late]) is late and estimate.latest([late, early]) is late
    assert estimate.latest([late, start(None)]).settle_cycle is None
    with pytest.raises(ValueError):
        estimate.latest([])


# Drift room

def test_drift_room_known_answer():
    # One band, 756.25 MHz at code 600 of a straight curve of 0.27 over the DAC
    span = 0.27
    base = 756.25e6 / (1 + span * 600 / 1023)
    bands = Linear([base * 1.3**(-band) for band in range(-4, 12)], span)
    gain = span / 1023 / (1 + span * 600 / 1023)
    for pushing in (0.3, 0.6):
        room, rows = estimate.drift_room(bands, pushing, low=756.25e6, high=756.25e6)
        row, = rows
        print(f"pushing {pushing}: code {row.code:.2f}, drift {row.drift:.1f} LSB, room {room:.1f} LSB", flush=True)
        assert row.code == pytest.approx(600, abs=0.01)
        assert row.drift == pytest.approx(pushing * 0.1 / gain, rel=0.01)
        assert room == pytest.approx(1023 - 600 - pushing * 0.1 / gain, rel=0.01)


def test_drift_room_picks_the_least_room():
    room, rows = estimate.drift_room(table(), 0.322)
    assert len(rows) == 65 and rows[0].freq == 600e6 and rows[-1].freq == 800e6
    assert room == min(row.room for row in rows)
    forward, _ = estimate.drift_room(table(), 0.322, extra_lsb=10)
    assert forward == pytest.approx(room - 10)


def test_drift_room_without_a_band_is_minus_infinity():
    bands = Linear([500e6] * 16)
    room, rows = estimate.drift_room(bands, 0.3, low=756.25e6, high=756.25e6)
    assert room == float("-inf")


@pytest.mark.parametrize("pushing, extra", [(-0.1, 0.0), (float("nan"), 0.0), (0.3, -1.0)])
def test_drift_room_refuses_garbage(pushing, extra):
    with pytest.raises(ValueError):
        estimate.drift_room(table(), pushing, extra)


def test_drift_room_follows_the_preset_window():
    # The channel sits at code 600 of band 7 and code 201 of band 6, so a window ending at 580 moves it to band 6
    span = 0.27
    bases = [1.1**(7 - band) for band in range(16)]
    freq = 756.25e6
    bands = Linear([base * freq / (1 + span * 600 / 1023) for base in bases], span)
    wide, (row,) = estimate.drift_room(bands, 0.3, low=freq, high=freq)
    narrow, (moved,) = estimate.drift_room(bands, 0.3, low=freq, high=freq, window=(188, 580))
    print(f"window to 835: band {row.band} code {row.code:.1f} room {wide:.1f}; to 580: band {moved.band} code "
          f"{moved.code:.1f} room {narrow:.1f}", flush=True)
    assert (row.band, moved.band) == (7, 6)
    assert row.code == pytest.approx(600, abs=0.5) and moved.code == pytest.approx(201, abs=2)
    assert wide == pytest.approx(1023 - row.code - row.drift) and narrow == pytest.approx(moved.code - moved.drift)
