"""Model figures at one corner"""

import itertools
from dataclasses import dataclass, field

import numpy as np

from model import estimate, jitter, tracking, trim
from model.loop import FREF

CHANNEL = 15.125
CODES = (tracking.MID_SEGMENT, tracking.BOUNDARY)
COLD_CHANNELS = (12.0, 15.125, 16.0)


@dataclass
class Inputs:
    """What the model takes from the corner's block benches."""

    table: object
    pushing_pct: float
    inl: np.ndarray
    sources: list
    detector_sigma: float
    offset: float = 0.0
    extra_drift_lsb: float = 0.0
    window: tuple = trim.WINDOW
    release_delay: float = 0.0


@dataclass
class Settings:
    """Run lengths, the bench's by default, shorter for tests."""

    tones: tuple = tracking.TONES
    tone_cycles: int = 65536
    blocks: int = 48
    jitter_cycles: int = 131072
    relock_after: int = 4096
    cold_phases: int = 9
    cold_cycles: int = estimate.COLD_CYCLES
    cold_hold: int = estimate.HOLD_CYCLES
    noise_scales: tuple = (1.0,)
    acc_starts: tuple = (0,)
    seed: int = 1


@dataclass
class Figures:
    bw_mhz: float = 0.0
    bw_low_mhz: float = 0.0
    bw_high_mhz: float = 0.0
    peaking_db: float = 0.0
    jitter_ps: float = 0.0
    spur_dbc: float = 0.0
    relock_us: float = 0.0
    drift_room_lsb: float = 0.0
    cold_start_us: float = 0.0
    cold_start_slips: int = 0
    points: list = field(default_factory=list, repr=False)
    budget: object = field(default=None, repr=False)
    relocks: list = field(default_factory=list, repr=False)
    starts: list = field(default_factory=list, repr=False)
    rooms: list = field(default_factory=list, repr=False)
    skipped: list = field(default_factory=list, repr=False)


def run_corner(inputs, settings=Settings(), report=print):
    """Every figure of the model at one corner, each line reported as it is found."""
    figures = Figures()
    white, flicker = jitter.dco_coefficients(inputs.sources)
    f0 = CHANNEL * FREF
    cycle = jitter.cycle_jitter(white, f0)
    l_1mhz = float(jitter.dbc(jitter.dco_phase_noise([1e6], inputs.sources))[0])
    report(f"DCO noise: {l_1mhz:.1f} dBc/Hz at 1 MHz, flicker corner {flicker / white / 1e3:.0f} kHz, "
           f"{cycle * 1e12:.3f} ps a reference cycle of white frequency noise in the time runs")

    # Bandwidth and peaking over channels and codes
    for ratio, code, noise, start in itertools.product(tracking.CHANNELS, CODES, settings.noise_scales,
                                                       settings.acc_starts):
        try:
            point = tracking.tracking_point(inputs.table, ratio, code, noise * cycle, noise * inputs.detector_sigma,
                                            settings.tones, settings.tone_cycles, settings.blocks, settings.seed,
                                            offset=inputs.offset, acc_start=start)
        except ValueError as error:
            figures.skipped.append(f"N.f {ratio} code {code}: {error}")
            report(f"N.f {ratio:<10} code {code:6.1f}: no bandwidth point, {error}")
            continue
        figures.points.append(point)
        report(f"N.f {ratio:<10} code {code:6.1f} noise x{noise:g}, accumulator {start:#06x}: band {point.band}, "
               f"scale {point.scale_trim} trimmed, "
               f"{point.scale} adapted, detector rms {point.sigma * 1e12:.2f} ps, "
               f"{point.bw / 1e6:.3f} MHz, {point.peaking:.2f} dB (fit), tones {point.raw_bw / 1e6:.3f} MHz, "
               f"{point.raw_peaking:.2f} dB")
    if not figures.points:
        raise ValueError("no channel of the bandwidth points can be calibrated")
    low, high, peak = tracking.worst(figures.points)
    nearest = tracking.least_margin(figures.points)
    figures.bw_mhz, figures.peaking_db = nearest.bw / 1e6, peak.peaking
    figures.bw_low_mhz, figures.bw_high_mhz = low.bw / 1e6, high.bw / 1e6
    report(f"bandwidth {figures.bw_low_mhz:.3f} to {figures.bw_high_mhz:.3f} MHz, nearest the window's ends at "
           f"N.f {nearest.ratio} code {nearest.code:.1f}; peaking {figures.peaking_db:.2f} dB at N.f {peak.ratio} "
           f"code {peak.code:.1f}")

    # Jitter and spur at the channel from one time run
    time = estimate.time_run(inputs.table, CHANNEL, cycle, inputs.detector_sigma, inputs.offset, inputs.inl,
                             settings.jitter_cycles, settings.blocks, settings.seed)
    own = tracking.tracking_point(inputs.table, CHANNEL, None, cycle, inputs.detector_sigma, settings.tones,
                                  settings.tone_cycles, settings.blocks, settings.seed, offset=inputs.offset)
    figures.budget = estimate.jitter_estimate(time, own.bw, white, flicker, inputs.detector_sigma)
    figures.jitter_ps = figures.budget.total * 1e12
    report(f"jitter at {f0 / 1e6:.2f} MHz, loop at {own.bw / 1e6:.3f} MHz: "
           + ", ".join(f"{name} {value * 1e12:.2f}" for name, value in figures.budget.rms.items())
           + f", {figures.jitter_ps:.2f} ps in all (estimate from simulated sensitivities and device noise)")
    report("limit cycle by part: " + ", ".join(f"{name} {value * 1e12:.2f} ps"
                                               for name, value in figures.budget.limit_parts.items()))
    figures.spur_dbc = estimate.spur_estimate(time)
    report(f"spur at 6.25 MHz: {figures.spur_dbc:.2f} dBc")

    # Relock with the preset off either way
    for ratio in estimate.RELOCK_STEPS:
        for error in estimate.PRESET_ERRORS:
            change = estimate.relock(inputs.table, CHANNEL, ratio, error, cycle, inputs.detector_sigma,
                                     inputs.offset, inputs.inl, after=settings.relock_after, seed=settings.seed)
            figures.relocks.append(change)
            if not change.in_band:
                report(f"relock {CHANNEL} to {ratio}: preset {change.preset - error} outside the preset window, so "
                       f"the change goes through the band search and is not a relock within the band")
                continue
            report(f"relock {CHANNEL} to {ratio}, preset {change.preset} ({error:+d} LSB): "
                   f"{change.microseconds:.2f} us, worst {np.max(np.abs(change.phase)) * 1e12:.0f} ps")
    if any(change.in_band for change in figures.relocks):
        figures.relock_us = estimate.slowest(figures.relocks).microseconds
    else:
        figures.relock_us = float("nan")
        report("relock: every change leaves the preset window, so no relock within the band is modelled")

    # Cold start from the counter's release
    for ratio in COLD_CHANNELS:
        try:
            starts = estimate.cold_start(inputs.table, ratio, cycle, inputs.detector_sigma, inputs.offset,
                                         inputs.inl, settings.cold_phases, settings.cold_cycles, settings.seed,
                                         release_delay=inputs.release_delay, hold_cycles=settings.cold_hold)
        except ValueError as error:
            figures.skipped.append(f"cold start at N.f {ratio}: {error}")
            report(f"cold start at N.f {ratio}: not run, {error}")
            continue
        last = estimate.latest(starts)
        figures.starts.append(last)
        slipped = [start for start in starts if not start.held]
        figures.cold_start_slips += len(slipped)
        shifts = [start.shift_cycle for start in starts if start.shift_cycle is not None]
        report(f"cold start at N.f {ratio}, fdiv {starts[0].start_error * 1e9:.2f} to "
               f"{starts[-1].start_error * 1e9:.2f} ns late: {len(starts) - len(slipped)} of {len(starts)} held "
               f"over the last {settings.cold_hold} of {settings.cold_cycles} cycles, shifts at cycles "
               f"{min(shifts) if shifts else None} to {max(shifts) if shifts else None}; the last to settle "
               f"{last.microseconds:.2f} us after a start {last.start_error * 1e12:.0f} ps late, worst "
               f"{last.worst_after_shift * 1e12:.1f} ps after its shift")
    figures.cold_start_us = estimate.latest(figures.starts).microseconds if figures.starts else float("nan")

    # Drift room over the channel grid
    figures.drift_room_lsb, figures.rooms = estimate.drift_room(inputs.table, inputs.pushing_pct,
                                                                inputs.extra_drift_lsb, window=inputs.window)
    least = min(figures.rooms, key=lambda row: row.room)
    report(f"drift room: {figures.drift_room_lsb:.1f} LSB at {least.freq / 1e6:.3f} MHz, band {least.band}, "
           f"code {least.code:.1f}, drift {least.drift:.1f} LSB")
    return figures
