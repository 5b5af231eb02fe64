"""Jitter, spur, relock, cold start and drift room at a corner"""

from dataclasses import dataclass

import numpy as np

from model import accumulator, jitter, trim, tracking
from model.adapt import GainAdapt
from model.loop import FREF, TREF, run, settling_cycle
from model.tracking import KI, KP, TableDco

CHANNEL = 15.125
SPUR_TONE = 6.25e6
SETTLE_LIMIT = 100e-12
RETARGET_CYCLES = 37
RELEASE_CYCLES = 5
PRESET_ERRORS = (-5, 5)
RELOCK_STEPS = (15.375, 14.5)
GRID_STEP = 3.125e6
SUPPLY_SPAN_PCT = 10.0
COLD_CYCLES = 8192
HOLD_CYCLES = 2048


def local_gain(curve, code):
    """Relative frequency step a code near a fractional code, over four codes either side."""
    low = int(np.clip(np.floor(code) - 4, 0, len(curve) - 9))
    return float((curve[low + 8] - curve[low]) / 8 / np.interp(code, np.arange(len(curve)), curve))


def noise_series(setup, cycles):
    """The detector noise and offset that model.loop.run adds at each edge of a run of this setup.

    The draw must stay the one that model.loop.run makes from the setup's seed, or the quantisation is misjudged.
    """
    rng = np.random.default_rng(setup.seed)
    noise = setup.sigma * rng.standard_normal(cycles) if setup.sigma > 0 else np.zeros(cycles)
    return noise + setup.offset


@dataclass
class TimeRun:
    """A tracking run at one channel with adaptation at its settled scale."""

    result: object
    setup: object
    table: object
    calibration: object
    lock_code: float
    kdco: float
    scale: int
    inl: np.ndarray


def time_run(table, ratio, dco_jitter, detector_sigma=0.0, offset=0.0, inl=None, cycles=65536, blocks=48, seed=1):
    """Converge gain adaptation at the channel's own code, then run the loop from there for `cycles` edges."""
    calibration = trim.calibrate(table, ratio)
    if calibration.fail:
        raise ValueError(f"calibration fails at N.f {ratio}")
    curve = table.freqs[calibration.band]
    lock_code = tracking.fractional_code(curve, ratio * FREF)
    scale, _, _ = tracking.converge(table, ratio, calibration, dco_jitter, detector_sigma, blocks, seed, offset=offset)
    setup = tracking.loop_setup(ratio, calibration, detector_sigma, seed + 7, offset)
    adapt = GainAdapt(KP, KI, calibration.scale, scale=scale)
    dco = TableDco(table, calibration.band, dco_jitter, seed + 2000)
    result = run(setup, cycles, dco=dco, adapt=adapt, inl=inl)
    inl = np.zeros(32) if inl is None else np.asarray(inl, dtype=float)
    return TimeRun(result, setup, table, calibration, lock_code, local_gain(curve, lock_code), scale, inl)


def output_timing(time):
    """Timing error of the DCO's own edges at each fdiv edge (s), the interpolator's INL taken out."""
    result = time.result
    codes = np.array([time.setup.acc_start >> accumulator.TARGET_SHIFT] + [entry["target"] for entry in
                                                                           result.entries])
    edges = result.fdiv[:-1] - np.arange(result.fdiv.size - 1) * TREF
    return edges - (time.inl[codes[:-1]] - time.inl[codes[0]])


def inl_pattern(inl, ratio, cycles=None):
    """Timing error that the INL puts on each fdiv edge over whole periods of the channel's code pattern."""
    nf_int, nf_frac = accumulator.word(ratio)
    period = 65536 // np.gcd(nf_frac, 65536) if nf_frac else 1
    entries = accumulator.sequence(nf_int, nf_frac, cycles or period)
    return np.asarray(inl, dtype=float)[[entry["target"] for entry in entries]]


def jitter_estimate(time, bw, dco_white, dco_flicker, detector_sigma, skip=4096):
    """Output jitter by source at the time run's channel, with the limit cycle from the run itself."""
    f0 = time.setup.ratio * FREF
    detector = noise_series(time.setup, time.result.phase.size)
    freqs, psd, parts = jitter.quantisation(time.result, time.kdco, bw, KI / KP, detector=detector, skip=skip)
    budget = jitter.jitter_budget(f0, bw, KI / KP, dco_white=dco_white, dco_flicker=dco_flicker,
                                  inl_pattern=inl_pattern(time.inl, time.setup.ratio), detector_sigma=detector_sigma,
                                  limit_cycle=(freqs, psd))
    band = (freqs >= jitter.BAND[0]) & (freqs <= jitter.BAND[1])
    budget.limit_parts = {name: jitter.integrate(freqs[band], part[band]) for name, part in parts.items()}
    return budget


def spur_estimate(time, tone=SPUR_TONE, skip=4096):
    """Fractional spur (dBc) on the DCO clock at `tone`, over the whole periods of the run after `skip`."""
    output = output_timing(time)[skip:]
    periods = int(np.floor(output.size * tone * TREF))
    length = int(round(periods / (tone * TREF)))
    return jitter.spur_dbc(output[:length], time.setup.ratio * FREF, tone)


# Relock and cold start

@dataclass
class Relock:
    ratio_from: float
    ratio_to: float
    preset_error: int
    preset: int
    in_band: bool
    settle_cycle: int | None
    phase: np.ndarray

    @property
    def microseconds(self):
        if self.settle_cycle is None:
            return float("inf")
        return self.settle_cycle * TREF * 1e6


def relock(table, ratio_from, ratio_to, preset_error, dco_jitter, detector_sigma=0.0, offset=0.0, inl=None,
           before=4096, after=4096, seed=1, limit=SETTLE_LIMIT):
    """Channel change while tracking: 37 edges at the old N.f while the trim moves the preset, then the filter
    held at the new preset for 5 edges, acquisition and the gear shift, with the counter running throughout."""
    time = time_run(table, ratio_from, dco_jitter, detector_sigma, offset, inl, before + RETARGET_CYCLES,
                    blocks=24, seed=seed)
    result = time.result
    integral = result.filter.integ >> result.filter.frac
    preset = trim.retarget_preset(trim.nf_word(ratio_to), trim.nf_word(ratio_from), integral,
                                  time.calibration.difference)
    in_band = trim.WINDOW[0] <= preset <= trim.WINDOW[1]
    preset = int(np.clip(preset + preset_error, 0, 1023))

    # A preset outside the window goes back to the band search with the counter reset, which is not modelled here
    if not in_band:
        return Relock(ratio_from, ratio_to, preset_error, preset, False, None, result.phase[-RETARGET_CYCLES:])

    # Continue from the last edge with the new N.f, the adaptation's state and the same DCO
    nf_int, nf_frac = accumulator.word(ratio_to)
    setup = tracking.loop_setup(ratio_to, time.calibration, detector_sigma, seed + 11)
    setup.nf_int, setup.nf_frac, setup.dac_preset, setup.offset = nf_int, nf_frac, preset, offset
    setup.acc_start = result.entries[-1]["acc"]
    setup.phase0 = result.fdiv[-1] - (result.fdiv.size - 1) * TREF
    adapt = GainAdapt(KP, KI, time.calibration.scale, scale=time.scale)
    dco = TableDco(table, time.calibration.band, dco_jitter, seed + 3000)
    moved = run(setup, after, dco=dco, adapt=adapt, inl=inl, hold=RELEASE_CYCLES)
    phase = np.concatenate([result.phase[-RETARGET_CYCLES:], moved.phase])
    cycle = settling_cycle(phase, limit)
    return Relock(ratio_from, ratio_to, preset_error, preset, in_band, cycle, phase)


def slowest(relocks):
    """The change within the band that settles last, one that never settles first of all."""
    relocks = [change for change in relocks if change.in_band]
    if not relocks:
        raise ValueError("no channel change within the band to judge")
    return max(relocks, key=lambda change: np.inf if change.settle_cycle is None else change.settle_cycle)


@dataclass
class ColdStart:
    ratio: float
    start_error: float
    preset: int
    settle_cycle: int | None
    shift_cycle: int | None
    worst_after_shift: float
    held: bool
    phase: np.ndarray

    @property
    def microseconds(self):
        return float("inf") if self.settle_cycle is None else self.settle_cycle * TREF * 1e6


def held(phase, gear, cycles=HOLD_CYCLES):
    """True when the loop tracks with its phase error within a quarter of the reference period over the last
    `cycles` edges, so that it has not slipped."""
    phase, gear = np.asarray(phase, dtype=float), np.asarray(gear)
    if phase.ndim != 1 or phase.shape != gear.shape:
        raise ValueError("phase and gear must be two equal series")
    if phase.size < cycles:
        raise ValueError(f"run of {phase.size} cycles is shorter than the {cycles} judged")
    if not np.all(np.isfinite(phase)) or not np.isin(gear, (0, 1)).all():
        raise ValueError("run holds a non-finite phase or a gear other than 0 or 1")
    return bool(np.all(gear[-cycles:]) and np.max(np.abs(phase[-cycles:])) <= TREF / 4)


def cold_start(table, ratio, dco_jitter, detector_sigma=0.0, offset=0.0, inl=None, phases=9, cycles=COLD_CYCLES,
               seed=1, limit=SETTLE_LIMIT, release_delay=0.0, hold_cycles=HOLD_CYCLES):
    """Start from the trimmed preset with fdiv late by the counter's release, as the sequencer leaves it.

    The first fdiv edge comes release_delay after the reference edge and a wait for the first interpolator edge,
    swept over one DCO period with its last point just short of a whole period. Every start is returned, each
    judged held or not over the last hold_cycles edges.
    """
    if not release_delay >= 0:
        raise ValueError(f"release delay {release_delay} must not be negative")
    calibration = trim.calibrate(table, ratio)
    if calibration.fail:
        raise ValueError(f"calibration fails at N.f {ratio}")
    f_start = table.freqs[calibration.band][int(np.clip(calibration.preset, 0, 1023))]
    starts = []
    for index, share in enumerate(np.linspace(0, 0.999, phases)):
        setup = tracking.loop_setup(ratio, calibration, detector_sigma, seed + index)
        setup.phase0, setup.offset = release_delay + share / f_start, offset
        adapt = GainAdapt(KP, KI, calibration.scale)
        dco = TableDco(table, calibration.band, dco_jitter, seed + 4000 + index)
        result = run(setup, cycles, dco=dco, adapt=adapt, inl=inl)
        cycle = settling_cycle(result.phase, limit)
        shifted = np.nonzero(result.gear)[0]
        shift = int(shifted[0]) if shifted.size else None
        after = float(np.max(np.abs(result.phase[shift:]))) if shift is not None else float("inf")
        starts.append(ColdStart(ratio, setup.phase0, calibration.preset, cycle, shift, after,
                                held(result.phase, result.gear, hold_cycles), result.phase))
    return starts


def latest(starts):
    """The start that settles last, one that never settles first of all."""
    if not starts:
        raise ValueError("no start to judge")
    return max(starts, key=lambda start: np.inf if start.settle_cycle is None else start.settle_cycle)


# Drift room

@dataclass
class Room:
    freq: float
    band: int
    code: float
    drift: float
    room: float


def drift_room(table, pushing_pct, extra_lsb=0.0, low=600e6, high=800e6, step=GRID_STEP,
               supply_span_pct=SUPPLY_SPAN_PCT, window=trim.WINDOW):
    """DAC room left at every channel of the grid after the supply drift that the pushing gives.

    Each channel is calibrated as the logic does it, the loop sits at the code where the kept band runs at the
    channel, and the drift over the whole supply span (pushing x span, relative) is counted in LSB at that code's
    own gain, plus extra_lsb for temperature or mismatch. window is the trim's preset window (the WINDOW register).
    A channel that cannot be calibrated has no room (-inf).
    """
    if not (np.isfinite(pushing_pct) and pushing_pct >= 0):
        raise ValueError(f"pushing {pushing_pct} %/% must be a finite figure of 0 or more")
    if not (np.isfinite(extra_lsb) and extra_lsb >= 0):
        raise ValueError(f"extra drift {extra_lsb} LSB must be a finite figure of 0 or more")
    rows = []
    for freq in np.arange(low, high + step / 2, step):
        calibration = trim.calibrate(table, freq / FREF, window=window)
        curve = table.freqs[calibration.band]
        if calibration.fail or not curve[0] <= freq <= curve[-1]:
            rows.append(Room(freq, calibration.band, float("nan"), float("nan"), float("-inf")))
            continue
        code = tracking.fractional_code(curve, freq)
        drift = pushing_pct * supply_span_pct / 100 / local_gain(curve, code) + extra_lsb
        rows.append(Room(freq, calibration.band, code, drift, min(code, len(curve) - 1 - code) - drift))
    return min(row.room for row in rows), rows
