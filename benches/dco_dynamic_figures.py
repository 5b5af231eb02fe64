#!/usr/bin/env python3
"""DCO creep and dither figures"""

import os
import sys

import numpy as np

from dco_figures import read_waves, rising_crossings, run_seconds, settings

CHANNEL_MHZ = 756.25
CHANNEL_REACH = 0.06
BAND_CHANGE = 40e-9
CREEP_EARLY = (BAND_CHANGE + 100e-9, BAND_CHANGE + 150e-9)
CREEP_LATE = (BAND_CHANGE + 1949e-9, BAND_CHANGE + 1999e-9)
UPPER = (2060e-9, 2119e-9)
CLEARED = (2140e-9, 2199e-9)
LOWER = (2220e-9, 2279e-9)
TOGGLED = (2360e-9, 2600e-9)
TOGGLE_PERIOD = 40e-9
UNIT_CODES = 16


def mean_mhz(edges, start, stop):
    # count whole and partial periods between start and stop, from the interpolated phase at both ends
    if stop <= start:
        raise ValueError(f"empty window {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    if len(edges) < 2 or edges[0] > start or edges[-1] < stop:
        raise ValueError(f"no edges around {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    phase = np.interp([start, stop], edges, np.arange(len(edges)))
    return (phase[1] - phase[0]) / (stop - start) / 1e6


def window_code(time, code, start, stop):
    # insist on one applied code through a static window
    inside = code[(time >= start) & (time <= stop)]
    if len(inside) == 0 or np.any(inside != inside[0]):
        raise ValueError(f"code not constant from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return int(inside[0])


def figures(time, waves):
    # derive creep and dither in LSB at the local gain from one run
    if "d" not in waves:
        raise ValueError("no oscillator waveform")
    band, code, _ = settings(waves)
    edges = rising_crossings(time, waves["d"])

    # check the codes that the deck applied
    lower = window_code(time, code, *LOWER)
    upper = window_code(time, code, *UPPER)
    cleared = window_code(time, code, *CLEARED)
    if window_code(time, code, *CREEP_EARLY) != lower or window_code(time, code, *CREEP_LATE) != lower:
        raise ValueError("the creep windows do not hold the lower code")
    if upper != lower + 1 or lower % 32 != 15 or cleared != upper - UNIT_CODES:
        raise ValueError(f"codes {lower}, {upper}, {cleared} are not a carry into bit 4 and its cleared code")
    periods = (TOGGLED[1] - TOGGLED[0]) / TOGGLE_PERIOD
    if abs(periods - round(periods)) > 1e-6:
        raise ValueError("the toggled window is not a whole number of toggle periods")
    centres = TOGGLED[0] + TOGGLE_PERIOD / 4 + TOGGLE_PERIOD / 2 * np.arange(2 * round(periods))
    if centres[-1] > time[-1]:
        raise ValueError("the run ends inside the toggled window")
    toggled = code[np.searchsorted(time, centres)]
    if set(toggled[::2]) | set(toggled[1::2]) != {lower, upper} or len(set(toggled[::2])) != 1:
        raise ValueError("the toggled window does not alternate the pair")
    held = band[time >= BAND_CHANGE + 1e-9]
    if np.any(held != held[0]):
        raise ValueError("band not held after the change")

    # local gain from the bit-4 cell alone, sixteen LSB
    f_lower, f_upper = mean_mhz(edges, *LOWER), mean_mhz(edges, *UPPER)
    lsb_mhz = (f_upper - mean_mhz(edges, *CLEARED)) / UNIT_CODES
    if lsb_mhz <= 0:
        raise ValueError(f"DAC gain {lsb_mhz:.4f} MHz an LSB is not positive")
    if abs(f_lower / CHANNEL_MHZ - 1) > CHANNEL_REACH:
        raise ValueError(f"band {held[0]} code {lower} runs at {f_lower:.1f} MHz, too far from the channel")

    early, late = mean_mhz(edges, *CREEP_EARLY), mean_mhz(edges, *CREEP_LATE)
    static = (f_lower + f_upper) / 2
    toggled_mhz = mean_mhz(edges, *TOGGLED)
    return {
        "creep_lsb": (late - early) / lsb_mhz,
        "dither_lsb": (toggled_mhz - static) / lsb_mhz,
        "dynamic_band": int(held[0]),
        "dynamic_code": lower,
        "f_lower_mhz": f_lower,
        "f_upper_mhz": f_upper,
        "f_toggled_mhz": toggled_mhz,
        "k_local_ppm": lsb_mhz / f_lower * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading {folder}/dco_dynamic_wave.txt", file=sys.stderr)
    time, waves = read_waves(os.path.join(folder, "dco_dynamic_wave.txt"))
    result = figures(time, waves)
    result["run_seconds"] = run_seconds(os.path.join(folder, "run.log"))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"dco_dynamic_figures: {error}", file=sys.stderr)
        sys.exit(1)
