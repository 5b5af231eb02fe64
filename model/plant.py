"""Plant of the logic bench"""

import math

import numpy as np

from model import accumulator
from model.loop import TREF

BANDS = 16
CODES = 1024
TABLE_CODES = (0, 512, 1023)
CARRIES = (0, 1, 3, 7, 15, 31, 63, 127, 255, 511, 767)
DIV8 = 8

RELEASE_LOGIC = 0.5e-9      # ref_d edge to the counter's rst_n: the logic's release flop and the core's kit buffer
RESET_LEAD = 0.25e-9        # rst_n must lead the interpolator edge that starts the first count by this much


def release_delay(ref_d_delay, counter_delay):
    """Reference edge to the counter's first fdiv edge at a release, short of the wait for an interpolator edge."""
    if not (ref_d_delay > 0 and counter_delay > 0):
        raise ValueError(f"ref_d delay {ref_d_delay} and counter delay {counter_delay} must be positive")
    return ref_d_delay + RELEASE_LOGIC + RESET_LEAD + counter_delay


# The logic bench's corners, from the middle of the detector bench's ref_d delays over its mismatch samples (3.85,
# 5.12 and 2.85 ns) and the counter bench's clk to fdiv delay at 756.25 MHz (394, 503 and 311 ps). RELEASE_LOGIC is an estimate until the logic has
# been through the flow.
RELEASE_DELAY = {
    "tt": release_delay(3.85e-9, 0.394e-9),
    "slow": release_delay(5.12e-9, 0.503e-9),
    "fast": release_delay(2.85e-9, 0.311e-9),
}


def read_dco_case(path):
    """Header, band table (Hz at band and code) and carry DNL (LSB) typed from one dco bench run."""
    header, table, dnl = None, {}, {}
    with open(path) as text:
        for number, line in enumerate(text, 1):
            stripped = line.strip()
            if not stripped:
                continue
            if stripped.startswith("#"):
                header = header or stripped.lstrip("#").strip()
                continue
            fields = stripped.split()
            try:
                if fields[0] == "f_mhz" and len(fields) == 4:
                    band, code, f_mhz = int(fields[1]), int(fields[2]), float(fields[3])
                    if band not in range(BANDS) or code not in TABLE_CODES or (band, code) in table:
                        raise ValueError
                    if not (math.isfinite(f_mhz) and f_mhz > 0):
                        raise ValueError
                    table[band, code] = f_mhz * 1e6
                elif fields[0] == "dnl_lsb" and len(fields) == 3:
                    carry, value = int(fields[1]), float(fields[2])
                    if carry not in CARRIES or carry in dnl or not math.isfinite(value):
                        raise ValueError
                    dnl[carry] = value
                else:
                    raise ValueError
            except ValueError as error:
                raise ValueError(f"{path}:{number}: garbled line {stripped!r}") from error
    if not header:
        raise ValueError(f"{path}: no header line naming the run")
    missing = [(band, code) for band in range(BANDS) for code in TABLE_CODES if (band, code) not in table]
    if missing:
        raise ValueError(f"{path}: no frequency at band and code {missing}")
    if sorted(dnl) != sorted(CARRIES):
        raise ValueError(f"{path}: no DNL at carries {sorted(set(CARRIES) - set(dnl))}")
    return header, table, dnl


def effective_codes(dnl):
    """DAC code in LSB of its own curve, each carry stepping by 1 + its DNL."""
    codes = np.arange(CODES, dtype=float)
    return codes + sum(value * (codes > carry) for carry, value in dnl.items())


class BandTable:
    """DCO frequency at every band and code.

    Each band follows the quadratic through its three measured codes, taken in the DAC's effective code, so that the
    curve passes through every measured point and carries the DNL at each carry.
    """

    def __init__(self, table, dnl, scale=1.0):
        if not scale > 0:
            raise ValueError(f"scale {scale} must be positive")
        effective = effective_codes(dnl)
        points = effective[list(TABLE_CODES)]
        self.freqs = np.empty((BANDS, CODES))
        for band in range(BANDS):
            measured = [table[band, code] for code in TABLE_CODES]
            self.freqs[band] = scale * np.polyval(np.polyfit(points, measured, 2), effective)
        if np.any(np.diff(self.freqs, axis=1) <= 0):
            raise ValueError("band table does not rise with code in every band")
        self.table = {key: scale * f for key, f in table.items()}

    def freq(self, band, code):
        return float(self.freqs[band, code])

    def code(self, band, freq):
        """Fractional code at which `band` runs at `freq`, or None outside its span."""
        curve = self.freqs[band]
        if not curve[0] <= freq <= curve[-1]:
            return None
        return float(np.interp(freq, curve, np.arange(CODES)))

    def bands_reaching(self, freq, low=0, high=CODES - 1):
        """Bands whose codes low to high reach `freq`."""
        return [band for band in range(BANDS) if self.freqs[band, low] <= freq <= self.freqs[band, high]]

    def least_overlap(self):
        """Worst overlap of adjacent bands, a share of the narrower span."""
        worst = math.inf
        for band in range(BANDS - 1):
            fast_low, slow_high = self.freqs[band, 0], self.freqs[band + 1, -1]
            narrower = min(np.ptp(self.freqs[band]), np.ptp(self.freqs[band + 1]))
            worst = min(worst, (slow_high - fast_low) / narrower)
        return worst


def min_overlap_table(table, overlap=0.4, band=7):
    """Band table whose adjacent bands all overlap by exactly `overlap`, built on the code curve of one band.

    Band k runs at band `band` times rho^(band - k). With R the ratio of the top to the bottom code, adjacent bands
    overlap by (R - rho) / (R - 1), so rho = 1 + (1 - overlap) (R - 1).
    """
    span = table[band, TABLE_CODES[-1]] / table[band, TABLE_CODES[0]]
    rho = 1 + (1 - overlap) * (span - 1)
    return {(k, code): table[band, code] * rho ** (band - k) for k in range(BANDS) for code in TABLE_CODES}


def count_length(n, plus1, target, previous_target):
    """DCO periods of the count that the logic's words start, as the counter and interpolator make it."""
    delta = (target - previous_target) % 32
    if plus1 and delta == 0:
        delta = 32
    if bool(plus1) != (delta != 0):
        raise ValueError(f"plus1 {plus1} with the target moving {previous_target} to {target}")
    return accumulator.period({"n": n, "delta": delta})


class Plant:
    """DCO, counter and detector noise, advanced by the bench between reference edges.

    The counter runs while released. Its first fdiv edge comes release_delay after the reference edge whose ref_d
    edge released it, and a further wait for the first interpolator edge, drawn from zero to one DCO period by the
    seeded generator. Every later count lasts 12 + n + delta/32 DCO periods from the logic's words of the edge that
    starts it.

    `walk` is the DCO's white frequency noise as the rms time error that it adds to the running count in each
    reference cycle (s), a random walk of the fdiv edges drawn from a second seeded generator, so that the detector
    noise's draws do not move with it.
    """

    def __init__(self, table, sigma=8e-12, seed=1, release_delay=0.0, walk=0.0):
        if not release_delay >= 0:
            raise ValueError(f"release delay {release_delay} must not be negative")
        if not walk >= 0:
            raise ValueError(f"random walk {walk} must not be negative")
        self.table = table
        self.sigma = sigma
        self.walk = walk
        self.release_delay = release_delay
        self.rng = np.random.default_rng(seed)
        self.walk_rng = np.random.default_rng([seed, 1])
        self.freq = 0.0
        self.time = 0.0
        self.left = None
        self.length = 12.0
        self.target = 0
        self.rises = []
        self.lengths = []

    def set_frequency(self, time, freq):
        """Run the count to `time` at the old frequency, then at `freq`."""
        if time < self.time:
            raise ValueError("plant time runs backwards")
        if self.left is not None:
            self.left -= (time - self.time) * self.freq
        self.time, self.freq = time, freq

    def hold(self, time):
        self.set_frequency(time, self.freq)
        self.left = None

    def release(self, time, ref_edge, target=0, phase=None):
        """Start the counter so that its first edge falls release_delay and `phase` DCO periods after `ref_edge`.

        phase is drawn from 0 to 1 when not given. The edge may lie before `time`, the step that saw the release.
        """
        if self.freq <= 0:
            raise ValueError("counter released with the DCO stopped")
        self.set_frequency(time, self.freq)
        wait = self.rng.uniform() if phase is None else phase
        self.left = (ref_edge + self.release_delay - time) * self.freq + wait
        self.target = target

    def wander(self):
        """Move the running count by one reference cycle's random walk of the DCO's phase."""
        if self.walk > 0 and self.left is not None and self.freq > 0:
            self.left += float(self.walk * self.freq * self.walk_rng.standard_normal())

    def next_rise(self):
        """Time of the next fdiv rising edge at the present frequency, None while the counter is held."""
        if self.left is None or self.freq <= 0:
            return None
        return self.time + self.left / self.freq

    def fall_delay(self):
        """fdiv high time, half of the last count."""
        return self.length / 2 / self.freq

    def rise(self):
        """Move to the next rising edge and return its time."""
        time = self.next_rise()
        self.time, self.left = time, 0.0
        self.rises.append(time)
        return time

    def start_count(self, n, plus1, target):
        """Add the count that the logic's words set at the last rise."""
        self.length = count_length(n, plus1, target, self.target)
        self.target = target
        self.left += self.length
        self.lengths.append(self.length)

    def noise(self):
        """Detector timing noise for the next reference edge (s)."""
        return float(self.sigma * self.rng.standard_normal()) if self.sigma > 0 else 0.0

    def phase_errors(self, ref_edges):
        """fdiv edge nearest each reference edge less the edge (s), NaN where none lies within half a period."""
        ref_edges = np.asarray(ref_edges, dtype=float)
        rises = np.asarray(self.rises, dtype=float)
        if rises.size == 0:
            return np.full(ref_edges.shape, np.nan)
        index = np.clip(np.searchsorted(rises, ref_edges), 1, max(rises.size - 1, 1))
        before, after = rises[index - 1], rises[np.minimum(index, rises.size - 1)]
        nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
        error = nearest - ref_edges
        return np.where(np.abs(error) <= TREF / 2, error, np.nan)


def truncation_rms(nf_frac, freq, counts=2048):
    """rms of the fdiv timing error (s) that truncating the accumulator to the interpolator's 5 bits leaves."""
    entries = accumulator.sequence(12, nf_frac, counts)
    below = np.array([entry["acc"] & ((1 << accumulator.TARGET_SHIFT) - 1) for entry in entries])
    return float(np.std(below)) / (1 << accumulator.FRACTION_BITS) / freq


def monitor_half_period(freq):
    """Half period of clk_mon (s), DCO/8, or 0 while the DCO is stopped."""
    return DIV8 / 2 / freq if freq > 0 else 0.0
