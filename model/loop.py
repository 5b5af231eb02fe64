"""Reference-rate loop model"""

from dataclasses import dataclass, field

import numpy as np

from model import accumulator

FREF = 50e6
TREF = 1 / FREF
DETECTOR_GAIN = np.sqrt(2 / np.pi)


def gear_gains(kp, ki, gear):
    """Filter gains in one gear, with the shift-add of the RTL."""
    if gear:
        return kp, ki
    return kp << 2, ki << 4


class LoopFilter:
    """Proportional-integral filter, delta-sigma and gear shift, bit for bit with pll_loop_filter.

    The filter leaves acquisition once the sum of signs over its 16-cycle window has stayed within shift_bound for
    two windows in a row (with shift_auto), or after shift_limit acquisition cycles (0 never). After the first change
    of sign, a run of 16 or more equal decisions is an overshoot: the cycle count restarts at every window of 16 equal
    decisions, and when the run ends the integral goes back by half the run's steps, to its value in the middle of the
    run, where the phase error turned.
    """

    SPAN = 16
    LIMIT_MAX = 1023

    def __init__(self, kp, ki, dac_preset, frac=12, shift_auto=True, shift_bound=4, shift_limit=0):
        if not (0 <= kp < 1 << 16 and 0 <= ki < 1 << 16):
            raise ValueError("kp and ki are 16-bit words")
        if not 0 <= dac_preset <= 1023:
            raise ValueError(f"DAC preset {dac_preset} outside 0..1023")
        if not 0 <= shift_bound <= 31:
            raise ValueError(f"shift bound {shift_bound} outside 0..31")
        if not 0 <= shift_limit <= self.LIMIT_MAX:
            raise ValueError(f"shift limit {shift_limit} outside 0..{self.LIMIT_MAX}")
        self.kp, self.ki, self.frac = kp, ki, frac
        self.dac_preset = dac_preset
        self.shift_auto, self.shift_bound, self.shift_limit = bool(shift_auto), shift_bound, shift_limit
        self.integ_max = (1 << (10 + frac)) - 1
        self.reset()

    def reset(self):
        self.started = False
        self.integ = 0
        self.residue = 0
        self.dac_reg = 0
        self.history = []
        self.mean = 0
        self.slope = 0
        self.balance = 0
        self.balanced = [False] * self.SPAN
        self.acquired = 0
        self.crossed = False
        self.last = False
        self.run = 0
        self.middle = 0
        self.gear = False
        self.commands = []
        self.perturbs = []

    @property
    def dac(self):
        return self.dac_reg if self.started else self.dac_preset

    @property
    def window_mean(self):
        """Mean of the last 16 acquisition integrals, earlier cycles counted at the value the window started from."""
        return self.mean if self.started else self.dac_preset << self.frac

    def step(self, early, perturb=0):
        gear = self.gear
        kp, ki = gear_gains(self.kp, self.ki, gear)
        integ = self.integ if self.started else self.dac_preset << self.frac
        mean = self.window_mean

        # Start tracking from the window mean
        if gear:
            integ = mean

        # Take the integral back to the middle of an overshoot as it ends
        flip = self.run != 0 and early != self.last
        turn = not gear and self.crossed and flip and self.run >= self.SPAN
        if turn:
            integ = self.middle

        # Step and clamp the integral
        stepped = integ - ki if early else integ + ki
        integ = min(max(stepped, 0), self.integ_max)
        clamped = integ != stepped

        # Add the proportional step, the perturbation and the residue
        command = integ + (-kp if early else kp) + perturb
        total = command + self.residue
        code = total >> self.frac
        self.commands.append(command)
        self.perturbs.append(perturb)

        # Decide the shift on the window that includes this decision
        if not gear:
            full = len(self.history) == self.SPAN
            balance = self.balance + (-1 if early else 1)
            if full:
                balance -= -1 if self.history[-1] else 1
            window_balanced = not (clamped or turn) and len(self.history) >= self.SPAN - 1 and \
                abs(balance) <= self.shift_bound
            one_sided = len(self.history) >= self.SPAN - 1 and abs(balance) == self.SPAN

            # Restart the cycle limit at an overshoot
            self.crossed = self.crossed or flip
            acquired = 0 if self.crossed and one_sided else min(self.acquired + 1, self.LIMIT_MAX)
            shift = (self.shift_auto and window_balanced and self.balanced[-1]) or \
                (self.shift_limit != 0 and acquired >= self.shift_limit)
            self.balanced = [False] * self.SPAN if clamped or turn else [window_balanced] + self.balanced[:-1]
            self.acquired = acquired
            self.gear = shift

        # Count the run of equal decisions and keep the integral after decision ceil(n/2) of a run of n
        self.run = min(self.run + 1, self.LIMIT_MAX) if self.run != 0 and not flip else 1
        self.last = early
        if self.run == 1:
            self.middle = integ
        elif self.run % 2:
            self.middle = min(max(self.middle - ki if early else self.middle + ki, 0), self.integ_max)

        # Slide the window, or restart it in tracking, after a clamp and after a turn
        if gear or clamped or turn:
            self.history, self.mean, self.slope, self.balance = [], integ, 0, 0
        else:
            self.slope += -self.ki if early else self.ki
            if len(self.history) == self.SPAN:
                self.slope -= -self.ki if self.history.pop() else self.ki
            self.history.insert(0, early)
            self.mean = mean + self.slope
            self.balance = balance

        self.started = True
        self.integ = integ
        self.residue = total & ((1 << self.frac) - 1)
        self.dac_reg = min(max(code, 0), 1023)
        return self.dac_reg


@dataclass
class Dco:
    """Linear DCO around the code that locks at f_lock."""

    f_lock: float
    lock_code: float = 512.0
    kdco_ppm: float = 160.0

    def freq(self, code, time=0.0):
        return self.f_lock * (1 + self.kdco_ppm * 1e-6 * (code - self.lock_code))


@dataclass
class LoopSetup:
    """Everything the bench fixes before the first reference edge."""

    nf_int: int = 15
    nf_frac: int = 0x2000
    acc_start: int = 0
    kp: int = 1152
    ki: int = 18
    dac_preset: int = 514
    shift_auto: bool = True
    shift_bound: int = 4
    shift_limit: int = 0
    kdco_ppm: float = 160.0
    lock_code: float | None = None
    phase0: float = 100e-12
    sigma: float = 0.0
    offset: float = 0.0
    seed: int = 1
    dac_lag: float = 5e-9
    extra_delay: int = 0
    frac: int = 12

    @property
    def ratio(self):
        return self.nf_int + self.nf_frac / 65536

    @property
    def f_lock(self):
        return self.ratio * FREF

    def filter(self):
        return LoopFilter(self.kp, self.ki, self.dac_preset, self.frac, self.shift_auto, self.shift_bound,
                          self.shift_limit)

    def dco(self):
        lock_code = self.dac_preset - 2 if self.lock_code is None else self.lock_code
        return Dco(self.f_lock, lock_code, self.kdco_ppm)


@dataclass
class LoopRun:
    phase: np.ndarray
    early: np.ndarray
    dac: np.ndarray
    gear: np.ndarray
    fdiv: np.ndarray
    entries: list = field(repr=False, default_factory=list)
    filter: object = field(repr=False, default=None)


def wrap(x):
    """Phase error as the detector sees it, fdiv near 50% duty."""
    return (x + TREF / 2) % TREF - TREF / 2


def run(setup, cycles, ref_phase=None, dco=None, inl=None, record=None, adapt=None, hold=0):
    """Step the loop once per reference edge.

    ref_phase (s) moves each reference edge, dco replaces the linear DCO (its freq takes the code and the time
    from the first reference edge, and an optional kick(previous, code) gives the phase in DCO periods that a DAC
    change adds at once), and inl (32 values, s) moves each fdiv edge by the interpolator error of the
    code that times it. record, a pair of phase errors (s) and decisions from another run of the same loop, takes
    the place of the model's own for as many cycles as it holds, so that the model continues that run from its
    last state. adapt (model.adapt.GainAdapt) gives the filter its gains and perturbation at every edge. The filter
    is held at its preset for the first `hold` edges, as the sequencer holds it in reset.
    """
    if cycles < 1:
        raise ValueError("cycles must be positive")
    if record is not None:
        record_phase = np.asarray(record[0], dtype=float)
        record_early = np.asarray(record[1])
        if record_phase.ndim != 1 or record_phase.shape != record_early.shape or record_phase.size > cycles:
            raise ValueError("record must hold two equal series no longer than the run")
        if not np.all(np.isfinite(record_phase)) or not np.isin(record_early, (0, 1)).all():
            raise ValueError("record holds a non-finite phase or a decision other than 0 or 1")
        record_early = record_early.astype(bool)
    else:
        record_phase = np.empty(0)
    if inl is not None:
        inl = np.asarray(inl, dtype=float)
        if inl.shape != (32,) or not np.all(np.isfinite(inl)):
            raise ValueError("inl must hold 32 finite values")
    dco = dco or setup.dco()
    rng = np.random.default_rng(setup.seed)
    noise = setup.sigma * rng.standard_normal(cycles) if setup.sigma > 0 else np.zeros(cycles)
    ref = np.arange(cycles + 1) * TREF
    if ref_phase is not None:
        ref = ref + np.asarray(ref_phase, dtype=float)[: cycles + 1]

    entries = accumulator.sequence(setup.nf_int, setup.nf_frac, cycles, setup.acc_start)
    counts = [accumulator.period(entry) for entry in entries]
    codes = [setup.acc_start >> accumulator.TARGET_SHIFT] + [entry["target"] for entry in entries]
    filt = setup.filter()

    # Pending DAC changes as (time, frequency)
    freq_now = dco.freq(filt.dac, 0.0)
    pending = []
    kick = getattr(dco, "kick", None)
    previous = filt.dac

    phase = np.empty(cycles)
    early = np.empty(cycles, dtype=bool)
    dac = np.empty(cycles, dtype=int)
    gear = np.empty(cycles, dtype=bool)
    fdiv = np.empty(cycles + 1)
    fdiv[0] = ref[0] + setup.phase0

    for k in range(cycles):
        # Decide at the reference edge, or take the recorded run's edge and decision
        if k < record_phase.size:
            fdiv[k] = ref[k] + record_phase[k]
            phase[k] = record_phase[k]
            early[k] = record_early[k]
        else:
            phase[k] = fdiv[k] - ref[k]
            early[k] = wrap(phase[k] + setup.offset + noise[k]) < 0
        gear[k] = filt.gear
        if k < hold:
            dac[k] = filt.dac
            if adapt is not None:
                adapt.clock(bool(early[k]), False)
        elif adapt is None:
            dac[k] = filt.step(bool(early[k]))
        else:
            filt.kp, filt.ki = adapt.kp_active, adapt.ki_active
            dac[k] = filt.step(bool(early[k]), adapt.perturb())
            adapt.clock(bool(early[k]), bool(gear[k]))
        apply_at = ref[min(k + setup.extra_delay, cycles)] + setup.dac_lag
        advance = kick(previous, int(dac[k])) if kick is not None else 0.0
        pending.append((apply_at, dco.freq(dac[k], apply_at), advance))
        previous = int(dac[k])

        # Count M DCO periods across any DAC change
        time = fdiv[k]
        remaining = counts[k]
        while True:
            if pending and pending[0][0] <= time:
                _, freq_now, advance = pending.pop(0)
                remaining -= advance
                continue
            span = remaining / freq_now
            if not pending or time + span <= pending[0][0]:
                time += span
                break
            remaining -= (pending[0][0] - time) * freq_now
            time = pending[0][0]
        if inl is not None:
            time += inl[codes[k + 1]] - inl[codes[k]]
        fdiv[k + 1] = time

    return LoopRun(phase, early, dac, gear, fdiv, entries, filt)


def window_worst(phase, width=16):
    """Worst |phase error| over each window of `width` cycles, indexed by its last cycle."""
    magnitude = np.abs(np.asarray(phase, dtype=float))
    if magnitude.size < width:
        raise ValueError(f"run of {magnitude.size} cycles is shorter than the {width}-cycle window")
    windows = np.lib.stride_tricks.sliding_window_view(magnitude, width)
    return np.concatenate([np.full(width - 1, np.inf), windows.max(axis=1)])


def settling_cycle(phase, limit=100e-12, width=16):
    """Last cycle of the first window within `limit` after which every window stays within it."""
    worst = window_worst(phase, width)
    bad = np.nonzero(worst > limit)[0]
    if bad.size == 0:
        return width - 1
    if bad[-1] == worst.size - 1:
        return None
    return int(bad[-1] + 1)


def loop_gain(kp, kdco_ppm, sigma):
    """Proportional loop gain a cycle, g = 0.8 delta / sigma."""
    delta = TREF * kdco_ppm * 1e-6 * kp
    return DETECTOR_GAIN * delta / sigma


def closed_form(freqs, g, ki_ratio, extra_delay=0, lag_fraction=0.0):
    """Linear jitter transfer of the discrete loop at each frequency (Hz)."""
    zinv = np.exp(-2j * np.pi * np.asarray(freqs, dtype=float) * TREF)
    shape = (1 - lag_fraction) + lag_fraction * zinv
    open_loop = g * (1 + ki_ratio / (1 - zinv)) * shape * zinv ** (extra_delay + 1) / (1 - zinv)
    return open_loop / (1 + open_loop)


def bandwidth(freqs, gain):
    """-3 dB frequency and peaking (dB) from a transfer magnitude on a rising frequency grid."""
    freqs = np.asarray(freqs, dtype=float)
    db = 20 * np.log10(np.abs(gain))
    below = np.nonzero(db < -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("transfer does not cross -3 dB inside the grid")
    i = below[0]
    logf = np.interp(-3.0103, [db[i], db[i - 1]], np.log10([freqs[i], freqs[i - 1]]))
    return 10**logf, max(db.max(), 0.0)


def closed_form_bandwidth(g, ki_ratio, extra_delay=0, lag_fraction=0.0):
    """Bandwidth (Hz) and peaking (dB) of the linear loop."""
    freqs = np.logspace(3, np.log10(FREF / 2) - 1e-6, 4000)
    return bandwidth(freqs, closed_form(freqs, g, ki_ratio, extra_delay, lag_fraction))


def modulation_amplitude(freq, sigma):
    """Reference modulation for one tone, a quarter of sigma near and above the bandwidth."""
    # Below the bandwidth the loop follows the tone, so a larger tone keeps the
    # detector error small while it lifts the response above the loop's own wander.
    return sigma / 4 * float(np.clip(1e6 / freq, 1, 4))


def measured_transfer(setup, freqs, cycles=32768, settle=2048):
    """Jitter transfer from a small sinusoidal reference phase modulation."""
    if setup.sigma <= 0:
        raise ValueError("a bang-bang loop needs detector noise for a linear transfer")
    transfer = []
    for freq in freqs:
        # Put a whole number of periods in the measured span
        periods = max(1, round(freq * cycles * TREF))
        tone = periods / (cycles * TREF)
        k = np.arange(settle + cycles + 1)
        amplitude = modulation_amplitude(tone, setup.sigma)
        ref_phase = amplitude * np.sin(2 * np.pi * tone * k * TREF)
        result = run(setup, settle + cycles, ref_phase=ref_phase)
        out = result.fdiv[settle:-1] - k[settle:-1] * TREF
        ref = ref_phase[settle:-1]
        basis = np.exp(-2j * np.pi * tone * k[settle:-1] * TREF)
        transfer.append(np.sum((out - out.mean()) * basis) / np.sum(ref * basis))
    return np.array(transfer)


def measured_bandwidth(setup, freqs=None, **options):
    """Bandwidth (Hz) and peaking (dB) of the model with its sign detector."""
    if freqs is None:
        freqs = np.logspace(np.log10(1e5), np.log10(8e6), 24)
    gain = measured_transfer(setup, freqs, **options)
    return bandwidth(freqs, gain)
