#!/usr/bin/env python3
"""Interpolator INL from the static code sweep"""

import os
import sys
from pathlib import Path

import numpy as np

FREQ = 756.25e6
PERIOD = 1 / FREQ
PH0_CROSSING = 60e-12
START = 8 * PERIOD
WINDOW = 8 * PERIOD
CODES = [0] + list(range(31, -1, -1))
DATA = "interp_out.txt"


def rising_edges(time, volts):
    if len(time) < 3 or len(time) != len(volts):
        raise ValueError("waveform too short or garbled")
    threshold = (np.max(volts) + np.min(volts)) / 2
    if np.max(volts) - np.min(volts) < 0.5:
        raise ValueError("output never switches")
    below = volts[:-1] < threshold
    above = volts[1:] >= threshold
    index = np.where(below & above)[0]
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def code_delays(edges, codes=CODES, start=START, window=WINDOW, period=PERIOD, reference=PH0_CROSSING):
    delays = {}
    # take the last edge of each window, after the move has settled
    for n, code in enumerate(codes):
        if n == 0:
            continue
        end = start + (n + 1) * window
        inside = edges[(edges > end - 1.6 * period) & (edges < end)]
        if len(inside) == 0:
            raise ValueError(f"no output edge in the window of code {code}")
        delays[code] = (inside[-1] - reference) % period
    if sorted(delays) != list(range(32)):
        raise ValueError("the sweep does not cover codes 0 to 31")
    return delays


def inl(delays, period=PERIOD):
    codes = np.arange(32)
    measured = np.array([delays[c] for c in codes])
    error = (measured - measured[0] - codes * period / 32 + period / 2) % period - period / 2
    return error - error.mean()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / DATA
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    print(f"reading {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise ValueError(f"{path} holds no waveform")
    edges = rising_edges(data[:, 0], data[:, 1])
    print(f"{len(edges)} output edges")
    values = inl(code_delays(edges))
    for code, value in enumerate(values):
        print(f"code {code:2d}: {value * 1e12:+.2f} ps")
    print(f"inl_ps = {np.max(np.abs(values)) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"interp_figures: {error}", file=sys.stderr)
        sys.exit(1)
