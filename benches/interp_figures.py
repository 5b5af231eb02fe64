#!/usr/bin/env python3
# Interpolator INL on the DCO phase path

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import run_time  # noqa: E402

DATA = "interp_wave.txt"
SIGNALS = ("out", "ph0", "ph4", "load", "target4_a")
CODES = 32
SWEEP = list(range(CODES - 1, -1, -1))
SETTLED_EDGE = 4
STROBE_EARLIEST = 50e-12
STROBE_MARGIN = 200e-12
CHANNEL = 756.25e6
CHANNEL_TOLERANCE = 0.005
DAC_CODES = 1024

PROBE = re.compile(r"^interp_search: code (\S+) at (\S+) MHz\s*$", re.M)
SETTING = re.compile(r"^interp_sweep: band (\S+) code (\S+) (searched|held)\s*$", re.M)


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    with open(path) as handle:
        names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in handle.readline().split()]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is garbled: {error}") from None
    if data.shape[1] != len(names):
        raise ValueError(f"{path} has {data.shape[1]} columns under {len(names)} names")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, volts, level, rising=True):
    if rising:
        index = np.where((volts[:-1] < level) & (volts[1:] >= level))[0]
    else:
        index = np.where((volts[:-1] > level) & (volts[1:] <= level))[0]
    fraction = (level - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def midpoint(volts, name):
    low, high = np.min(volts), np.max(volts)
    if high - low < 0.5:
        raise ValueError(f"{name} never switches ({high - low:.3f} V swing)")
    return (low + high) / 2


def check_waves(waves):
    missing = [name for name in ("time",) + SIGNALS if name not in waves]
    if missing:
        raise ValueError(f"no waveform of {', '.join(missing)}")
    time = waves["time"]
    if len(time) < 100 or any(len(waves[name]) != len(time) for name in SIGNALS):
        raise ValueError("waveforms too short or of unequal length")
    if not all(np.all(np.isfinite(waves[name])) for name in ("time",) + SIGNALS):
        raise ValueError("waveforms hold non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")


def strobes(waves, out_edges, period):
    """Falls of the strobe before the sweep and of the sweep's own, each checked against the timing rule."""
    time = waves["time"]
    level = midpoint(waves["load"], "load")
    rises = crossings(time, waves["load"], level)
    falls = crossings(time, waves["load"], level, rising=False)

    # Find the sweep by the first rise of target bit 4 (code 31)
    start = crossings(time, waves["target4_a"], midpoint(waves["target4_a"], "target4_a"))
    if len(start) == 0:
        raise ValueError("target bit 4 never rises, so the sweep never starts")
    before = np.count_nonzero(falls < start[0])
    if before < 1 or len(falls) - before < len(SWEEP):
        raise ValueError(f"{before} strobes before the sweep and {len(falls) - before} in it, "
                         f"it needs 1 and {len(SWEEP)}")
    falls = falls[before - 1:before + len(SWEEP)]

    # Check that each strobe lasts one period and that none is missing
    index = np.searchsorted(rises, falls) - 1
    if np.any(index < 0):
        raise ValueError("a strobe falls without rising")
    width = falls - rises[index]
    if np.any(np.abs(width - period) > 0.3 * period):
        raise ValueError(f"strobes last {width.min() * 1e12:.0f} to {width.max() * 1e12:.0f} ps, not one period")
    spacing = np.diff(falls)
    if np.any(np.abs(spacing - np.median(spacing)) > 1.5 * period):
        raise ValueError("strobes are unevenly spaced, one is missing or extra")

    # Check that load changes between 50 ps and T - 200 ps after the rising edge of out
    changes = np.concatenate([rises[index], falls])
    after = np.searchsorted(out_edges, changes) - 1
    if np.any(after < 0):
        raise ValueError("load changes before the first edge of out")
    delay = changes - out_edges[after]
    if delay.min() < STROBE_EARLIEST or delay.max() > period - STROBE_MARGIN:
        raise ValueError(f"load changes {delay.min() * 1e12:.0f} to {delay.max() * 1e12:.0f} ps after out, "
                         f"outside {STROBE_EARLIEST * 1e12:.0f} to {(period - STROBE_MARGIN) * 1e12:.0f} ps")
    return falls, (delay.min(), delay.max())


def edge_phase(edge, ph0_edges):
    """Delay after the ph0 edge before it, in local DCO periods, and that period."""
    index = np.searchsorted(ph0_edges, edge) - 1
    first = min(index - 1, len(ph0_edges) - 4)
    if index < 0 or first < 0:
        raise ValueError(f"too few ph0 edges around {edge * 1e9:.3f} ns")
    local = (ph0_edges[first + 3] - ph0_edges[first]) / 3
    return ((edge - ph0_edges[index]) / local) % 1.0, local


def sweep(waves):
    """Settled phase of every code, INL in seconds in code order, the DCO period and the bench's checks."""
    check_waves(waves)
    time = waves["time"]
    out_edges = crossings(time, waves["out"], midpoint(waves["out"], "out"))
    differential = waves["ph0"] - waves["ph4"]
    midpoint(differential, "ph0 - ph4")
    ph0_edges = crossings(time, differential, 0.0)
    if len(ph0_edges) < 10 or len(out_edges) < 10:
        raise ValueError(f"{len(ph0_edges)} ph0 edges and {len(out_edges)} out edges are too few")
    falls, timing = strobes(waves, out_edges, np.median(np.diff(ph0_edges[-20:])))

    # Take the settled edge after each strobe, before the next strobe's sub-step
    phases = []
    periods = []
    for number, fall in enumerate(falls):
        later = out_edges[out_edges > fall]
        if len(later) < SETTLED_EDGE:
            raise ValueError(f"strobe {number} is followed by only {len(later)} edges of out")
        edge = later[SETTLED_EDGE - 1]
        if number + 1 < len(falls) and edge > np.min(out_edges[out_edges > falls[number + 1]], initial=np.inf):
            raise ValueError(f"strobe {number + 1} comes before the settled edge of strobe {number}")
        phase, local = edge_phase(edge, ph0_edges)
        phases.append(phase)
        periods.append(local)
    phases = np.array(phases)
    period = float(np.mean(periods[1:]))

    # Compare each phase with c/32 about their circular mean, in code order
    codes = np.array(SWEEP)
    error = phases[1:] - codes / CODES
    center = np.angle(np.mean(np.exp(2j * np.pi * error))) / (2 * np.pi)
    error = (error - center + 0.5) % 1.0 - 0.5
    inl = np.empty(CODES)
    inl[codes] = (error - error.mean()) * period
    drift = ((phases[-1] - phases[0] + 0.5) % 1.0 - 0.5) * period
    return {"inl": inl, "period": period, "drift": drift, "strobe": timing}


def code_value(text, limit, name):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{name} {text!r} is not a number") from None
    if not 0 <= value < limit or value != int(value):
        raise ValueError(f"{name} {text!r} is not a whole number from 0 to {limit - 1}")
    return int(value)


def setting(log):
    """Band and code of the sweep, whether they were searched, and the probes of the search as (code, Hz)."""
    found = SETTING.findall(log)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} lines of the sweep's band and code, where 1 is needed")
    band, code, mode = found[0]
    probes = []
    for probe_code, megahertz in PROBE.findall(log):
        try:
            frequency = float(megahertz) * 1e6
        except ValueError:
            raise ValueError(f"probe frequency {megahertz!r} is not a number") from None
        if not np.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"probe frequency {megahertz!r} MHz is not positive")
        probes.append((code_value(probe_code, DAC_CODES, "probe code"), frequency))
    searched = mode == "searched"
    if len(probes) != (2 if searched else 0):
        raise ValueError(f"the log holds {len(probes)} probes for a sweep code {mode}")
    return {"band": code_value(band, 16, "band"), "code": code_value(code, DAC_CODES, "code"),
            "searched": searched, "probes": probes}


def check_channel(period, searched):
    """Fail when a searched sweep ran off the channel by more than the tolerance."""
    offset = 1 / (period * CHANNEL) - 1
    if searched and abs(offset) > CHANNEL_TOLERANCE:
        raise ValueError(f"the sweep ran at {1e-6 / period:.2f} MHz, {offset * 100:+.2f}% from the channel, "
                         f"outside {CHANNEL_TOLERANCE * 100:.1f}%")
    return offset


def measure(waves):
    """INL of codes 0 to 31 in seconds and the measured DCO period."""
    result = sweep(waves)
    return result["inl"], result["period"]


def measure_file(path):
    return measure(read_waves(path))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / DATA
    print(f"interp: reading {path}", flush=True)
    log = (folder / "run.log").read_text(errors="replace")
    used = setting(log)
    result = sweep(read_waves(path))
    period = result["period"]
    earliest, latest = result["strobe"]
    for code, frequency in used["probes"]:
        print(f"interp: probe at code {code}: {frequency * 1e-6:.2f} MHz")
    offset = check_channel(period, used["searched"])
    how = "searched" if used["searched"] else "held"
    print(f"interp: sweep at band {used['band']}, code {used['code']} ({how}), DCO period {period * 1e12:.2f} ps "
          f"({1e-6 / period:.2f} MHz, {offset * 100:+.2f}% from the channel)")
    print(f"interp: load changes {earliest * 1e12:.0f} to {latest * 1e12:.0f} ps after the rising edge of out")
    print(f"interp: code 0 moved by {result['drift'] * 1e12:+.2f} ps from before the sweep to its end")
    for code, value in enumerate(result["inl"]):
        print(f"interp: code {code:2d} INL {value * 1e12:+.2f} ps")
    print(f"dac_code = {used['code']}")
    print(f"dco_mhz = {1e-6 / period:.2f}")
    print(f"run_seconds = {run_time.run_seconds(log):.1f}")
    print(f"inl_ps = {np.max(np.abs(result['inl'])) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"interp_figures: {error}", file=sys.stderr)
        sys.exit(1)
