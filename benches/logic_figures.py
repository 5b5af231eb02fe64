"""Logic bench measurements"""

import math

import numpy as np

from model.loop import TREF
from model.plant import DIV8

LOGIC_LEVELS = set("01xzXZ")
UNKNOWN_LEVELS = set("xzXZ")


def monitor_expected(freqs):
    """clk_mon edges that the DCO gives over the window, from its frequency (Hz) in each reference cycle."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size == 0:
        raise ValueError("no reference cycles in the window")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("window holds a stopped or non-finite DCO frequency")
    return float(np.sum(freqs) * TREF / DIV8)


def monitor_error_ppm(count, freqs, window=2048):
    """Error of a monitor count against the model's frequency over a window of `window` reference cycles (ppm)."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"monitor count {count!r} is not a count")
    if len(freqs) != window:
        raise ValueError(f"{len(freqs)} cycles of frequency for a {window}-cycle window")
    expected = monitor_expected(freqs)
    return (int(count) - expected) / expected * 1e6


WINDOW_LENGTHS = (64, 256, 1024, 2048)


def monitor_runs(counts, freqs, span=2048, lag=2):
    """Errors (ppm) of runs of back-to-back counts that add up to `span` cycles, each against its own cycles.

    `counts` holds (cycle, count, window code) for every count in time order, the cycle being the step that saw the
    monitor's done strobe and the code 0 to 3 for windows of 64, 256, 1024 and 2048 cycles. `freqs` holds the DCO
    frequency of every reference cycle. A count covers the clk_mon edges between the samples that the synchroniser
    took `lag` ref_d edges before its first and last edges. A gap or a change of window starts a new run.
    """
    errors, run = [], []
    for cycle, count, code in counts:
        if code not in range(len(WINDOW_LENGTHS)):
            raise ValueError(f"monitor window code {code} outside 0 to 3")
        length = WINDOW_LENGTHS[code]
        if span % length:
            raise ValueError(f"a {length}-cycle window does not divide {span} cycles")
        if run and (code != run[-1][2] or cycle - run[-1][0] != length):
            run = []
        run.append((cycle, count, code))
        if len(run) * length == span:
            end = cycle - lag
            if end - span >= 0 and end <= len(freqs):
                errors.append(monitor_error_ppm(sum(int(item[1]) for item in run), freqs[end - span:end], span))
            run = []
    return errors


def settle_cycle(phase, limit, width=16):
    """First cycle after which the phase error stays within `limit`, None when the last `width` cycles do not.

    A cycle without an fdiv edge near its reference edge (NaN) counts as outside the limit.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < width:
        raise ValueError(f"need at least {width} cycles of phase error")
    magnitude = np.where(np.isfinite(phase), np.abs(phase), np.inf)
    bad = np.nonzero(magnitude > limit)[0]
    if bad.size == 0:
        return 0
    if bad[-1] >= magnitude.size - width:
        return None
    return int(bad[-1] + 1)


def decision_lag(early, dac, lags=3):
    """Correlation of each decision (+1 early) with the DAC change that follows it by 0, 1 ... lags - 1 steps.

    A step reads the DAC after the ref_d edge that sampled its own decision, so a filter that moves the DAC within
    the decision's cycle shows its largest correlation, negative, at lag 0.
    """
    early = np.asarray(early)
    dac = np.asarray(dac, dtype=float)
    if early.ndim != 1 or early.shape != dac.shape or early.size < lags + 16:
        raise ValueError("decisions and DAC codes must be two equal series of at least 16 more cycles than lags")
    if not np.isin(early, (0, 1)).all() or not np.all(np.isfinite(dac)):
        raise ValueError("a decision other than 0 or 1, or a non-finite DAC code")
    sign = 2.0 * early - 1
    change = np.diff(dac)
    sign = sign[1:]
    return [float(np.mean(sign[:sign.size - lag] * change[lag:])) for lag in range(lags)]


def worst(values):
    """Value of largest size, keeping its sign."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("nothing to take the worst of")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    return max(values, key=abs)


def _levels(lock):
    samples = np.asarray(lock)
    if samples.ndim != 1 or samples.size == 0:
        raise ValueError("no lock samples")
    if not np.isin(samples, (0, 1)).all():
        raise ValueError("lock sample other than 0 or 1")
    return samples.astype(bool)


def lock_return(lock, write):
    """Cycles from `write` until lock falls and until it returns, from one sample a reference cycle.

    Returns (drop, back), each None when it never happens. Lock still asserted at the write must fall first.
    """
    samples = _levels(lock)
    if not 0 <= write < samples.size:
        raise ValueError(f"write at cycle {write} outside the {samples.size} samples")
    after = samples[write:]
    low = np.nonzero(~after)[0]
    if low.size == 0:
        return None, None
    drop = int(low[0])
    high = np.nonzero(after[drop:])[0]
    return drop, (int(drop + high[0]) if high.size else None)


def first_lock(lock, start=0):
    """Cycles from `start` until lock is first asserted, None if never."""
    samples = _levels(lock)
    if not 0 <= start < samples.size:
        raise ValueError(f"start at cycle {start} outside the {samples.size} samples")
    high = np.nonzero(samples[start:])[0]
    return int(high[0]) if high.size else None


def microseconds(cycles):
    return None if cycles is None else cycles * TREF * 1e6


def unknown_outputs(values, ports):
    """Number of ports among `ports` whose sampled value holds an X or Z bit in any sample.

    `values` is a list of samples, each a dictionary from port name to its value as a string of logic levels.
    """
    if not values:
        raise ValueError("no samples of the outputs")
    unknown = set()
    for sample in values:
        missing = [port for port in ports if port not in sample]
        if missing:
            raise ValueError(f"no value for ports {missing}")
        for port in ports:
            text = sample[port]
            if not isinstance(text, str) or not text or not set(text) <= LOGIC_LEVELS:
                raise ValueError(f"port {port} reads {text!r}, not a string of logic levels")
            if set(text) & UNKNOWN_LEVELS:
                unknown.add(port)
    return len(unknown)
