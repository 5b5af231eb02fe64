#!/usr/bin/env python3
"""DCO bench figures"""

import csv
import math
import os
import re
import sys

import numpy as np

CHANNEL_MHZ = 756.25
MID_BAND, MID_CODE = 7, 512
MIN_SEGMENT = 2e-9
SETTLE_SHARE = 0.25
MIN_PERIODS = 2
SETTLED = 0.01
CARRIES = (0, 1, 3, 7, 15, 31, 63, 127, 255, 511, 767)
UNIT_CODES = 16
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = +([0-9.eE+-]+)\s*$", re.MULTILINE)


def read_waves(path):
    # read the wrdata table with its header of vector names
    with open(path) as table:
        names = table.readline().split()
        rows = [line.split() for line in table if line.strip()]
    if len(names) < 2 or names[0] != "time" or not rows:
        raise ValueError(f"{path}: no waveform table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: garbled row") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: table shape does not match its header")
    return data[:, 0], {name: data[:, i] for i, name in enumerate(names) if i}


def rising_crossings(time, signal):
    # interpolate every upward zero crossing
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency_mhz(time, signal, start, stop, min_periods=MIN_PERIODS):
    # average over whole periods between start and stop, and insist that the halves agree
    edges = rising_crossings(time, signal)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < min_periods + 1:
        raise ValueError(f"only {len(edges)} rising edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    middle = len(edges) // 2
    first = middle / (edges[middle] - edges[0])
    second = (len(edges) - 1 - middle) / (edges[-1] - edges[middle])
    if abs(second / first - 1) > SETTLED:
        raise ValueError(f"not settled from {start * 1e9:.1f} to {stop * 1e9:.1f} ns: "
                         f"{first / 1e6:.1f} then {second / 1e6:.1f} MHz")
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6


def settings(waves):
    # decode band, code and supply (mV) at every sample from the applied levels
    supply = waves["supply"]
    half = supply / 2
    band = sum((waves[f"band{bit}"] > half).astype(int) << bit for bit in range(4))
    code = sum((waves[f"dac{bit}"] > half).astype(int) << bit for bit in range(10))
    return band, code, np.round(supply * 1e3).astype(int)


def segments(time, band, code, supply):
    # find stretches of constant setting, every stretch of each in time order
    change = np.nonzero((np.diff(band) != 0) | (np.diff(code) != 0) | (np.diff(supply) != 0))[0] + 1
    bounds = np.concatenate(([0], change, [len(time) - 1]))
    found = {}
    for first, last in zip(bounds[:-1], bounds[1:]):
        if time[last] - time[first] >= MIN_SEGMENT:
            key = int(band[first]), int(code[first]), int(supply[first])
            found.setdefault(key, []).append((time[first], time[last]))
    return found


def measure(time, waves):
    # measure the last stretch of every setting at the nominal supply, and every stretch of the pushed one
    if "d" not in waves:
        raise ValueError("no oscillator waveform")
    band, code, supply = settings(waves)
    nominal = int(np.median(supply))
    table, pushed = {}, {}
    for (b, c, mv), stretches in segments(time, band, code, supply).items():
        pushing = (b, c) == (MID_BAND, MID_CODE)
        if not pushing and abs(mv - nominal) > 1:
            continue
        freqs = []
        for start, stop in stretches if pushing else stretches[-1:]:
            try:
                freqs.append(frequency_mhz(time, waves["d"], start + SETTLE_SHARE * (stop - start), stop))
            except ValueError as error:
                raise ValueError(f"band {b} code {c} at {mv} mV: {error}") from error
        if abs(mv - nominal) <= 1:
            table[b, c] = freqs[-1]
        if pushing:
            print(f"band {b} code {c} at {mv} mV: " + ", ".join(f"{f:.3f}" for f in freqs) + " MHz", file=sys.stderr)
            pushed[mv] = (float(np.mean(freqs)), *stretches[-1])
    return table, pushed


def least_overlap_pct(table):
    # find the worst overlap of adjacent bands, over the narrower DAC span
    bands = sorted({band for band, _ in table})
    worst = math.inf
    for band in bands[:-1]:
        spans = [tuple(sorted((table[b, 0], table[b, 1023]))) for b in (band, band + 1)]
        overlap = min(spans[0][1], spans[1][1]) - max(spans[0][0], spans[1][0])
        narrower = min(high - low for low, high in spans)
        if narrower <= 0:
            raise ValueError(f"band {band} or {band + 1} has no DAC span")
        worst = min(worst, 100 * overlap / narrower)
    if worst is math.inf:
        raise ValueError("fewer than two bands")
    return worst


def pushing_pct_per_pct(levels):
    # relative frequency change over relative supply change, from the lowest to the highest supply
    if len(levels) != 3:
        raise ValueError(f"pushing needs three supply levels, found {len(levels)}")
    low, middle, high = sorted(levels)
    return abs(levels[high] - levels[low]) / levels[middle] / ((high - low) / middle)


def channel_setting(table, target=CHANNEL_MHZ):
    # find the band that holds the target nearest mid code, then its code and local gain
    best = None
    for band in sorted({band for band, _ in table}):
        codes = sorted(code for b, code in table if b == band)
        for low, high in zip(codes, codes[1:]):
            f_low, f_high = table[band, low], table[band, high]
            if min(f_low, f_high) <= target <= max(f_low, f_high) and f_high != f_low:
                code = low + (target - f_low) / (f_high - f_low) * (high - low)
                gain_ppm = (f_high - f_low) / (high - low) / target * 1e6
                if best is None or abs(code - MID_CODE) < abs(best[1] - MID_CODE):
                    best = (band, code, gain_ppm)
    return best


def figures(time, waves):
    # derive the bench figures from the measured settings
    table, pushed = measure(time, waves)
    for band in range(16):
        for code in (0, MID_CODE, 1023):
            if (band, code) not in table:
                raise ValueError(f"no slot at band {band} code {code}")
    levels = {mv: f for mv, (f, _, _) in pushed.items()}
    result = {
        "f_min_mhz": table[15, 0],
        "f_max_mhz": table[0, 1023],
        "overlap_pct": least_overlap_pct({key: f for key, f in table.items() if key[1] in (0, 1023)}),
        "pushing_pct_per_pct": pushing_pct_per_pct(levels),
    }

    # place the channel, when some band reaches it
    channel = channel_setting(table)
    if channel:
        result["channel_band"], result["channel_code"], result["k_dco_ppm"] = channel

    # average the supply current at mid band and code, nominal supply
    middle = sorted(pushed)[1]
    f_mid, start, stop = pushed[middle]
    window = (time >= start + SETTLE_SHARE * (stop - start)) & (time <= stop)
    result["f_mid_mhz"] = f_mid
    result["i_mid_ma"] = float(np.mean(waves["idd"][window])) * 1e3
    return result, table


def slope_codes(carry):
    # pair the code after the carry, bit 4 cleared, with the code 16 above, which differ by the bit-4 cell alone
    base = (carry + 1) & ~UNIT_CODES
    return base, base + UNIT_CODES


def dnl_codes():
    # list every code that the DC points must hold
    codes = set()
    for carry in CARRIES:
        codes.update((carry, carry + 1, *slope_codes(carry)))
    return sorted(codes)


def read_dc_points(path):
    # read the printed table of codes and head diode voltages
    points = {}
    with open(path) as table:
        for line in table:
            fields = line.split()
            if not fields or not fields[0].isdigit():
                continue
            try:
                if len(fields) != 3:
                    raise ValueError
                code, volts = float(fields[1]), float(fields[2])
            except ValueError as error:
                raise ValueError(f"{path}: garbled row {line.strip()!r}") from error
            if code != int(code) or int(code) in points:
                raise ValueError(f"{path}: code {fields[1]} not a whole code or repeated")
            points[int(code)] = volts
    missing = [code for code in dnl_codes() if code not in points]
    if missing:
        raise ValueError(f"{path}: no DC point at codes {missing}")
    for code, volts in points.items():
        if not math.isfinite(volts) or volts <= 0:
            raise ValueError(f"{path}: DC point at code {code} reads {volts}")
    return points


def carry_dnl(points):
    # divide every carry's step by the local LSB, a sixteenth of the bit-4 unit cell beside it
    dnl = {}
    for carry in CARRIES:
        low, high = slope_codes(carry)
        step = points[carry + 1] - points[carry]
        slope = (points[high] - points[low]) / UNIT_CODES
        if slope == 0:
            raise ValueError(f"no slope around code {carry}")
        dnl[carry] = step / slope - 1
    return dnl


def worst_dnl(dnl):
    # pick the DNL of largest size, keeping its sign
    return max(dnl.values(), key=abs)


def run_seconds(path):
    # read the elapsed time that ngspice's rusage wrote into the log
    with open(path) as log:
        found = ELAPSED.findall(log.read())
    if not found:
        raise ValueError(f"{path}: no elapsed time from rusage")
    return float(found[-1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading {folder}/dco_wave.txt", file=sys.stderr)
    time, waves = read_waves(os.path.join(folder, "dco_wave.txt"))
    result, table = figures(time, waves)
    print(f"measured {len(table)} settings", file=sys.stderr)
    print(f"reading {folder}/dco_dnl.txt", file=sys.stderr)
    dnl = carry_dnl(read_dc_points(os.path.join(folder, "dco_dnl.txt")))
    for carry, value in dnl.items():
        print(f"carry {carry} to {carry + 1}: DNL {value:+.3f} LSB", file=sys.stderr)
    result["dnl_lsb"] = worst_dnl(dnl)
    result["run_seconds"] = run_seconds(os.path.join(folder, "run.log"))

    # keep the band table beside the run for the datasheet
    with open(os.path.join(folder, "dco_table.csv"), "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band", "code", "f_mhz"])
        for (band, code), f in sorted(table.items()):
            writer.writerow([band, code, f"{f:.2f}"])
    if "channel_band" not in result:
        print(f"channel: no band reaches {CHANNEL_MHZ} MHz")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"dco_figures: {error}", file=sys.stderr)
        sys.exit(1)
