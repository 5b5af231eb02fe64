"""Band search and gain trim arithmetic"""

import math
from dataclasses import dataclass, field

from model.loop import TREF

SPACING = 64
ESTIMATE = 40
KREF = 864
WINDOW = (188, 835)
MID_CODE = 512
SEARCH_CYCLES = 64
TRIM_CYCLES = 1024
WINDOW_CODES = {64: 0, 256: 1, 1024: 2, 2048: 3}
DIV8 = 8


def clip(value, low, high):
    return max(low, min(high, value))


def nf_word(ratio):
    """N.f as the 21-bit word of the NF register, 16 fraction bits."""
    word = round(ratio * 65536)
    if not 12 << 16 <= word <= 16 << 16:
        raise ValueError(f"N.f {ratio} outside 12.0 to 16.0")
    return word


def monitor_count(freq, cycles):
    """clk_mon edges that a gated window of `cycles` reference periods holds, DCO/8 at `freq`."""
    if cycles not in WINDOW_CODES:
        raise ValueError(f"no monitor window of {cycles} cycles")
    if not (math.isfinite(freq) and freq > 0):
        raise ValueError(f"DCO frequency {freq} must be positive")
    return int(math.floor(freq / DIV8 * cycles * TREF))


# Band search

def search_band(counts, nf):
    """Band that pll_band_search keeps from the 64-cycle counts of every band at mid code."""
    if len(counts) != 16:
        raise ValueError("band search needs a count for each of 16 bands")
    fast = [(count << 13) > nf for count in counts]
    kept = 0
    for bit in (8, 4, 2, 1):
        if fast[kept | bit]:
            kept |= bit
    if not fast[kept] or kept == 15:
        return kept
    distance = [abs((count << 13) - nf) for count in counts]
    return kept + 1 if distance[kept + 1] < distance[kept] else kept


# Gain trim, steps 1 to 6

def centre_estimate(nf, count_mid):
    error = (nf >> 9) - 16 * count_mid
    return clip(MID_CODE + ((error * ESTIMATE) >> 4), SPACING, 1023 - SPACING)


def count_difference(count_low, count_high):
    return clip(count_high - count_low, -2048, 2047)


def trim_preset(nf, centre, count_low, difference):
    error = (nf >> 5) - 16 * count_low
    offset = min((16 * abs(error) + difference) // (2 * difference), 2047)
    return clip(centre - SPACING + (offset if error >= 0 else -offset), -2048, 2047)


def expected_difference(kref, nf):
    return (kref * (nf >> 9) + (1 << 10)) >> 11


def gain_scale(kref, nf, difference):
    return min((32 * expected_difference(kref, nf) + difference) // (2 * difference), 0xFFFF)


def retarget_preset(nf_new, nf_old, integral, difference):
    step = nf_new - nf_old
    offset = min((abs(step) + 2 * difference) // (4 * difference), 2047)
    return clip(integral + (offset if step >= 0 else -offset), -2048, 2047)


def active_gain(gain, scale):
    """Gain that the filter uses, the register scaled with 8 fraction bits and kept within 1 to 65535."""
    product = gain * scale + 128
    if product >> 24:
        return 0xFFFF
    return max(product >> 8, 1)


@dataclass
class Trim:
    """Outcome of one gain trim, with every window it asked for as (band, code, cycles, count)."""

    fail: bool
    band: int
    preset: int
    difference: int
    scale: int = 0
    moves: int = 0
    windows: list = field(default_factory=list)


def gain_trim(count, band_start, nf, kref=KREF, window=WINDOW):
    """Run the trim of pll_gain_trim on monitor counts, count(band, code, cycles) giving each window's count."""
    low, high = window
    if not 0 <= low < high <= 1023:
        raise ValueError(f"preset window {window} must satisfy 0 <= low < high <= 1023")
    if not 0 <= band_start <= 15:
        raise ValueError(f"band {band_start} outside 0..15")
    windows = []

    def measure(band, code, cycles):
        value = int(count(band, code, cycles))
        if not 0 <= value < 1 << 16:
            raise ValueError(f"count {value} at band {band} code {code} outside 16 bits")
        windows.append((band, code, cycles, value))
        return value

    # Measure at most two bands, moving once toward the window
    attempts, band = [], band_start
    for attempt in range(2):
        centre = centre_estimate(nf, measure(band, MID_CODE, SEARCH_CYCLES))
        count_low = measure(band, centre - SPACING, TRIM_CYCLES)
        difference = count_difference(count_low, measure(band, centre + SPACING, TRIM_CYCLES))
        if difference <= 0:
            return Trim(True, band, 0, difference, moves=attempt, windows=windows)
        preset = trim_preset(nf, centre, count_low, difference)
        attempts.append((band, preset, difference))
        below = preset < low
        if low <= preset <= high or attempt == 1:
            break
        if (below and band == 15) or (not below and band == 0):
            break
        band = band + 1 if below else band - 1

    # Keep the preset nearer mid code once both bands missed the window
    kept = attempts[-1]
    if len(attempts) == 2 and not low <= kept[1] <= high:
        first, second = attempts
        kept = first if abs(first[1] - MID_CODE) <= abs(second[1] - MID_CODE) else second
    band, preset, difference = kept
    if not 0 <= preset <= 1023:
        return Trim(True, band, preset, difference, moves=len(attempts) - 1, windows=windows)
    return Trim(False, band, preset, difference, gain_scale(kref, nf, difference), len(attempts) - 1, windows)


def calibrate(table, ratio, kref=KREF, window=WINDOW):
    """Band search and gain trim on a band table (model.plant.BandTable), as the sequencer runs them."""
    nf = nf_word(ratio)
    counts = [monitor_count(table.freq(band, MID_CODE), SEARCH_CYCLES) for band in range(16)]
    band = search_band(counts, nf)
    return gain_trim(lambda b, code, cycles: monitor_count(table.freq(b, code), cycles), band, nf, kref, window)
