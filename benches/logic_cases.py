"""Logic bench cases"""

import json
import os
import time

import cocotb
import numpy as np

from benches import logic_figures as figures
from benches.logic_harness import (ADAPT, ADAPT_ON, CLEAR, CTRL, DAC_LAG, GAIN, KDCO, KI, KP, NF, OUTPUTS, RUN, SHIFT,
                                   STATE_NAMES, WINDOW, Bench, BenchError, nf_word, signed)
from model import accumulator
from model.loop import DETECTOR_GAIN, FREF, TREF
from model.plant import RELEASE_DELAY, BandTable, min_overlap_table, read_dco_case, truncation_rms

SIGMA = 8e-12
SEED = 1
CASE_DIR = os.environ.get("LOGIC_CASES", "tests/cases")
RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.json")
ONLY = [name for name in os.environ.get("LOGIC_ONLY", "").split(",") if name]

START_LIMIT = 8000
MOVE_LIMIT = 12000
RELOCK_LIMIT = 3000
LOCK_PHASE_LIMIT = 100e-12
SETTLE_LIMIT = 100e-12
RELOCK_US = 10.0
R5_WINDOW = (64, 959)
R5_SCALES = (0.70, 0.75, 0.80, 0.85)
CHANNEL_STEP = 3.125e6
ADAPT_WINDOWS = 64
DEFAULT_KP = 1024
MONITOR_SPAN = 2048

# A quiet detector and the DCO's phase walking a few ps a reference cycle, so that the decisions come in runs of one
# sign while the loop holds its phase
QUIET_WALK = 3.2e-12
HOLD_CYCLES = 2048

# A perturbation of half KP for one cycle moves the next edge by the share of the cycle after the DAC moves, so the
# correlation over 1024 decisions reads 1024 g PERTURB_SHARE / 2
PERTURB_SHARE = 1 - DAC_LAG / TREF


class Record:
    """Named checks of one case, printed as they are made."""

    def __init__(self, log):
        self.log = log
        self.checks = []
        self.values = {}
        self.monitor = []

    def check(self, name, passed, detail=""):
        self.checks.append({"name": name, "passed": bool(passed), "detail": detail})
        self.log.info("%s %s%s", "pass" if passed else "MISS", name, f": {detail}" if detail else "")
        return passed

    def note(self, name, value):
        self.values[name] = value
        self.log.info("%s = %s", name, value)


def dco(corner="tt", scale=1.0, overlap=None):
    _, table, dnl = read_dco_case(os.path.join(CASE_DIR, f"logic_dco_{corner}.txt"))
    if overlap is not None:
        table = min_overlap_table(table, overlap)
    return BandTable(table, dnl, scale)


def ratio(nf_int, nf_frac):
    return nf_int + nf_frac / 65536


def channel_label(nf_int, nf_frac):
    return f"{ratio(nf_int, nf_frac):.6g}"


def find_monitor(dut):
    # Take the monitor's own count and done strobe, which give every window exactly
    for handle in dut.dut:
        if "monitor" in handle._name and hasattr(handle, "done") and hasattr(handle, "count"):
            return handle
    raise BenchError("no frequency monitor instance with count and done inside pll_logic")


class MonitorTap:
    """Every monitor count with the reference cycle whose step saw its done strobe, the band and the gear."""

    def __init__(self, bench):
        self.monitor = find_monitor(bench.dut)
        self.counts = []
        bench.taps.append(self.sample)

    def sample(self, bench):
        if int(self.monitor.done.value):
            self.counts.append((bench.cycle, int(self.monitor.count.value), int(self.monitor.window.value),
                                bench.pin["band"], bench.pin["gear"]))

    def tracking(self):
        return [(cycle, count, window) for cycle, count, window, _, gear in self.counts if gear]

    def bands(self, window):
        return sorted({band for _, _, code, band, _ in self.counts if code == window})


def monitor_errors(bench, tap):
    return figures.monitor_runs(tap.tracking(), bench.records["freq"], MONITOR_SPAN)


async def program(bench, nf_int, nf_frac, ctrl=RUN | ADAPT_ON, kp=None):
    refused = await bench.write(NF, nf_word(nf_int, nf_frac))
    if kp is not None:
        refused |= await bench.write(KP, kp)
    refused |= await bench.write(CTRL, ctrl)
    if refused:
        raise BenchError("a start-up write was refused")


async def start_up(bench, record, nf_int, nf_frac, limit=START_LIMIT, window=R5_WINDOW, label=None):
    """Run from reset to lock at one channel and check calibration; the lock cycle or None."""
    label = label or channel_label(nf_int, nf_frac)
    f_target = ratio(nf_int, nf_frac) * FREF
    start = bench.cycle
    await program(bench, nf_int, nf_frac)
    locked = await bench.until("lock", 1, limit)
    failed = 1 in bench.records["cal_fail"][start:]
    record.check(f"{label} no cal_fail", not failed)
    if locked is None:
        status = await bench.status()
        state = STATE_NAMES[status["state"]] if status["state"] < len(STATE_NAMES) else status["state"]
        record.check(f"{label} lock within {limit} cycles", False,
                     f"state {state}, band {status['band']}, dac {status['dac']}")
        return None
    record.check(f"{label} lock within {limit} cycles", True, f"{figures.microseconds(locked - start):.1f} us")

    # Check the band and preset that calibration kept
    band = bench.records["band"][locked]
    reach = bench.table.bands_reaching(f_target)
    record.check(f"{label} band reaches the channel", band in reach, f"band {band}, reaching {reach}")
    kdco = await bench.read_register(KDCO)
    preset = signed(kdco >> 16 & 0xFFF, 12)
    record.check(f"{label} preset in {window[0]} to {window[1]}", window[0] <= preset <= window[1],
                 f"preset {preset}, code for the channel {bench.table.code(band, f_target) or float('nan'):.1f}")
    return locked


def check_latency(bench, record, label, start):
    """Decision to DAC latency over acquisition, from the release to the gear shift."""
    released = bench.records["div_rst_n"].index(1, start)
    shifted = bench.records["gear"].index(1, released)
    lags = figures.decision_lag(bench.records["early"][released:shifted], bench.records["dac"][released:shifted])
    record.check(f"{label} an early decision lowers the DAC within its own cycle",
                 lags[0] < 0 and abs(lags[0]) > max(abs(value) for value in lags[1:]),
                 "correlation at lags 0, 1 and 2: " + ", ".join(f"{value:+.2f}" for value in lags))


def check_locked(bench, record, label, locked, nf_int, nf_frac, cycles=256):
    """Phase error and divide ratio over `cycles` cycles after lock."""
    phase = bench.phase_errors(locked, locked + cycles)
    worst = float(np.nanmax(np.abs(phase))) if np.any(np.isfinite(phase)) else float("inf")
    record.check(f"{label} phase error after lock within {LOCK_PHASE_LIMIT * 1e12:.0f} ps",
                 np.all(np.isfinite(phase)) and worst <= LOCK_PHASE_LIMIT, f"worst {worst * 1e12:.1f} ps")
    lengths = bench.plant.lengths[-cycles:]
    mean = float(np.mean(lengths)) if len(lengths) == cycles else float("nan")
    record.check(f"{label} mean count over {cycles} is N.f", abs(mean - ratio(nf_int, nf_frac)) <= 1 / (32 * cycles),
                 f"{mean:.6f} against {ratio(nf_int, nf_frac):.6f}")


# Cases, each given the simulator's top and its record

async def case_reset(dut, record):
    dut.rst_n.value = 0
    dut.presetn.value = 0
    samples = []
    for wait in (3, 8):
        await cocotb.triggers.Timer(wait * 20, "ns")
        samples.append({name: str(getattr(dut, name).value) for name in OUTPUTS})
    dut.rst_n.value = 1
    dut.presetn.value = 1
    for wait in (3, 8):
        await cocotb.triggers.Timer(wait * 20, "ns")
        samples.append({name: str(getattr(dut, name).value) for name in OUTPUTS})
    unknown = figures.unknown_outputs(samples, OUTPUTS)
    bad = sorted({name for sample in samples for name in OUTPUTS if set(sample[name]) & figures.UNKNOWN_LEVELS})
    record.values["unknown_outputs"] = unknown
    record.check("reset leaves no output unknown", unknown == 0, ", ".join(bad) or "every output known")


async def case_start(dut, record, nf_int, nf_frac, corner="tt"):
    bench = Bench(dut, dco(corner), SIGMA, SEED, RELEASE_DELAY[corner])
    tap = None
    await bench.start()
    try:
        tap = MonitorTap(bench)
    except BenchError as error:
        record.check("frequency monitor reachable", False, str(error))
    label = channel_label(nf_int, nf_frac) + ("" if corner == "tt" else f" at {corner}")
    start = bench.cycle
    locked = await start_up(bench, record, nf_int, nf_frac, label=label)
    if locked is not None:
        await bench.cycles(MONITOR_SPAN + 512)
        check_latency(bench, record, label, start)
        check_locked(bench, record, label, locked, nf_int, nf_frac)
        status = await bench.status()
        record.check(f"{label} no loss of lock", not status["loss"] and all(bench.records["lock"][locked:]))
        if tap is not None:
            errors = monitor_errors(bench, tap)
            record.monitor.extend(errors)
            record.check(f"{label} monitor read over 2048 cycles", bool(errors),
                         ", ".join(f"{error:+.0f} ppm" for error in errors) or "no run of counts over 2048 cycles")
    await bench.stop()


async def case_hold(dut, record, nf_int, nf_frac, corner="tt"):
    """Start-up with no detector noise and the DCO's random walk, then a hold in tracking."""
    bench = Bench(dut, dco(corner), 0.0, SEED, RELEASE_DELAY[corner], walk=QUIET_WALK)
    await bench.start()
    label = f"quiet {channel_label(nf_int, nf_frac)}" + ("" if corner == "tt" else f" at {corner}")
    locked = await start_up(bench, record, nf_int, nf_frac, label=label)
    if locked is not None:
        await bench.cycles(HOLD_CYCLES)
        held = bench.records["lock"][locked:locked + HOLD_CYCLES]
        fell = held.index(0) if 0 in held else None
        record.check(f"{label} lock held for {HOLD_CYCLES} cycles", fell is None and len(held) == HOLD_CYCLES,
                     "held" if fell is None else f"fell {fell} cycles after it rose")
        status = await bench.status()
        record.check(f"{label} no loss of lock", not status["loss"])
        phase = bench.phase_errors(locked, locked + HOLD_CYCLES)
        worst = float(np.nanmax(np.abs(phase))) if np.any(np.isfinite(phase)) else float("inf")
        record.check(f"{label} phase error within {LOCK_PHASE_LIMIT * 1e12:.0f} ps over the hold",
                     np.all(np.isfinite(phase)) and worst <= LOCK_PHASE_LIMIT, f"worst {worst * 1e12:.1f} ps")
    await bench.stop()


async def case_step(dut, record, nf_int, nf_frac):
    bench = Bench(dut, dco(), SIGMA, SEED)
    await bench.start()
    label = f"15.125 to {channel_label(nf_int, nf_frac)}"
    locked = await start_up(bench, record, 15, 0x2000, label="15.125")
    if locked is None:
        record.check(f"{label} run", False, "no lock at 15.125 to step from")
        await bench.stop()
        return
    await bench.cycles(300)
    write = bench.cycle
    refused = await bench.write(NF, nf_word(nf_int, nf_frac))
    record.check(f"{label} write taken", not refused)
    await bench.cycles(RELOCK_LIMIT)
    drop, back = figures.lock_return(bench.records["lock"], write)
    record.check(f"{label} lock falls within one monitor window", drop is not None and drop <= 1024,
                 f"after {figures.microseconds(drop) or float('nan'):.2f} us")
    record.note(f"relock_flag_us_{channel_label(nf_int, nf_frac)}", figures.microseconds(back))
    record.check(f"{label} lock returns within {RELOCK_US:.0f} us", back is not None and
                 figures.microseconds(back) <= RELOCK_US,
                 "never" if back is None else f"{figures.microseconds(back):.2f} us")
    record.check(f"{label} counter not reset", all(bench.records["div_rst_n"][write:]))
    status = await bench.status()
    record.check(f"{label} no loss of lock", not status["loss"])

    # Judge relock from the phase error too
    phase = bench.phase_errors(write, bench.cycle)
    settle = figures.settle_cycle(phase, SETTLE_LIMIT)
    record.note(f"relock_phase_us_{channel_label(nf_int, nf_frac)}", figures.microseconds(settle))
    if back is not None:
        check_locked(bench, record, label, write + back, nf_int, nf_frac)
    await bench.stop()


async def case_slip(dut, record):
    bench = Bench(dut, dco(), SIGMA, SEED)
    await bench.start()
    tap = MonitorTap(bench)
    locked = await start_up(bench, record, 15, 0x2000, label="15.125 slip")
    if locked is None:
        record.check("slip run", False, "no lock at 15.125")
        await bench.stop()
        return
    await bench.cycles(256)
    slip = bench.cycle
    bench.pinned = 1.005 * ratio(15, 0x2000) * FREF
    await bench.cycles(1024 + 64)
    clear = bench.cycle
    await bench.cycles(4096)
    status = await bench.status()
    record.check("0.5% slip sets loss of lock", status["loss"])
    late = bench.records["lock"][clear:]
    record.check("0.5% slip never asserts lock after one long window", not any(late),
                 f"lock high in {sum(late)} of {len(late)} cycles")
    dropped = figures.lock_return(bench.records["lock"], slip)[0]
    record.check("0.5% slip drops lock within one long window", dropped is not None and dropped <= 1024 + 64,
                 f"after {dropped} cycles")

    # Read the monitor at the slipping frequency, where a count is not a whole number of edges
    errors = figures.monitor_runs([count for count in tap.tracking() if count[0] >= slip + 8],
                                  bench.records["freq"], MONITOR_SPAN)
    record.monitor.extend(errors)
    record.check("monitor read over 2048 cycles while slipping", bool(errors),
                 ", ".join(f"{error:+.0f} ppm" for error in errors) or "no run of counts over 2048 cycles")
    await bench.stop()


async def case_cal_fail(dut, record):
    # Scale the tt table so that 16.0 lies 1.5% above the top code of the fastest band
    table = dco()
    scale = 16 * FREF / (1.015 * table.freqs[0, -1])
    bench = Bench(dut, dco(scale=scale), SIGMA, SEED)
    await bench.start()
    start = bench.cycle
    await program(bench, 16, 0)
    failed = await bench.until("cal_fail", 1, START_LIMIT)
    record.check("target 1.5% above the top code raises cal_fail", failed is not None,
                 "never" if failed is None else f"after {figures.microseconds(failed - start):.1f} us")
    await bench.cycles(1024)
    record.check("target 1.5% above the top code never asserts lock", not any(bench.records["lock"][start:]))
    await bench.stop()


async def case_sweep(dut, record, scale):
    table = dco(scale=scale)
    channels = np.arange(600e6, 800e6 + 1, CHANNEL_STEP)
    missed = []
    for f_target in channels:
        nf_int, nf_frac = accumulator.word(f_target / FREF)
        bench = Bench(dut, table, SIGMA, SEED)
        await bench.start()
        label = f"x{scale:.2f} {f_target / 1e6:.3f} MHz"
        before = sum(not check["passed"] for check in record.checks)
        await start_up(bench, record, nf_int, nf_frac, label=label)
        if sum(not check["passed"] for check in record.checks) > before:
            missed.append(f"{f_target / 1e6:.3f}")
        await bench.stop()
    record.note(f"sweep_x{scale:.2f}_missed", " ".join(missed) or "none")


async def case_min_overlap(dut, record):
    table = dco(overlap=0.4)
    record.note("min_overlap_table", f"least overlap {table.least_overlap() * 100:.1f}%")
    window = (188, 835)

    # Channels across the overlap of bands 6 and 7 with the preset window as reset
    for f_target in (table.freq(7, 900), table.freq(6, 300), table.freq(6, 120)):
        nf_int, nf_frac = accumulator.word(f_target / FREF)
        bench = Bench(dut, table, SIGMA, SEED)
        await bench.start()
        await start_up(bench, record, nf_int, nf_frac, window=window, label=f"overlap 40% {f_target / 1e6:.3f} MHz")
        await bench.stop()

    # A window that neither band's preset meets, so that trim moves once and keeps the preset nearer mid code
    low_code = 150
    f_target = table.freq(6, low_code)
    high_code = table.code(7, f_target)
    narrow = (low_code + 100, round(high_code) - 100)
    kept = 6 if abs(low_code - 512) < abs(high_code - 512) else 7
    nf_int, nf_frac = accumulator.word(f_target / FREF)
    label = f"overlap 40% {f_target / 1e6:.3f} MHz, window {narrow[0]} to {narrow[1]}"
    bench = Bench(dut, table, SIGMA, SEED)
    bench.sleep = False
    await bench.start()
    tap = MonitorTap(bench)
    start = bench.cycle
    await bench.write(WINDOW, narrow[1] << 16 | narrow[0])
    await program(bench, nf_int, nf_frac)
    locked = await bench.until("lock", 1, MOVE_LIMIT)
    record.check(f"{label} no cal_fail", 1 not in bench.records["cal_fail"][start:])
    record.check(f"{label} lock within {MOVE_LIMIT} cycles", locked is not None,
                 "never" if locked is None else f"{figures.microseconds(locked - start):.1f} us")
    trimmed = tap.bands(2)
    record.check(f"{label} trim measures at most two bands", 1 <= len(trimmed) <= 2, f"bands {trimmed}")
    band = bench.records["band"][-1]
    record.check(f"{label} keeps the band whose preset lies nearer mid code", band == kept,
                 f"band {band}, codes {low_code} in band 6 and {high_code:.0f} in band 7")
    await bench.stop()


async def case_adapt(dut, record):
    # Start the off-grid channel 15 + 17/128 at the nominal gain and at four times it
    nf_int, nf_frac = 15, 0x2200
    f_target = ratio(nf_int, nf_frac) * FREF
    sigma = float(np.hypot(SIGMA, truncation_rms(nf_frac, f_target)))
    finals = {}
    for factor in (1.0, 4.0):
        bench = Bench(dut, dco(), SIGMA, SEED)
        await bench.start()
        label = f"adapt from KP x{factor:g}"
        await program(bench, nf_int, nf_frac, kp=round(DEFAULT_KP * factor))
        tracking = await bench.until("gear", 1, START_LIMIT)
        if tracking is None:
            record.check(f"{label} reaches tracking", False)
            await bench.stop()
            continue
        goal = (await bench.read_register(ADAPT)) & 0x7FF
        gains = []
        for _ in range(ADAPT_WINDOWS):
            await bench.cycles(1024)
            gains.append((await bench.read_register(GAIN)) & 0xFFFF)

        # Loop gain against the detector noise and the truncation pattern of the channel
        band, code = bench.records["band"][-1], int(np.mean(bench.records["dac"][-256:]))
        slope = (bench.table.freq(band, min(code + 8, 1023)) - bench.table.freq(band, max(code - 8, 0))) / 16
        loop_gain = [DETECTOR_GAIN * TREF * slope / f_target * kp / 4096 / sigma for kp in gains]
        record.note(f"{label} KP", " ".join(str(kp) for kp in gains[::4]) + f" ... {gains[-1]}")
        record.note(f"{label} g", f"{loop_gain[0]:.3f} to {loop_gain[-1]:.3f} at sigma {sigma * 1e12:.1f} ps, "
                    f"goal {goal / 1024 * 2 / PERTURB_SHARE:.3f}")
        finals[factor] = (gains, loop_gain, goal / 1024 * 2 / PERTURB_SHARE)
        await bench.stop()
    # Judge the mean of the last quarter of the windows, because every window's correlation carries its own noise
    late = ADAPT_WINDOWS // 4
    if 4.0 in finals:
        gains = finals[4.0][0]
        record.check("gain adaptation lowers KP started at four times nominal", np.mean(gains[-late:]) < gains[0],
                     f"{gains[0]} to a mean of {np.mean(gains[-late:]):.0f} over the last {late} windows")
    if 1.0 in finals:
        _, loop_gain, target = finals[1.0]
        mean = float(np.mean(loop_gain[-late:]))
        record.check("gain adaptation from nominal KP ends within a factor 1.5 of its loop gain goal",
                     target / 1.5 <= mean <= target * 1.5,
                     f"g {loop_gain[0]:.3f} to a mean of {mean:.3f} over the last {late} of {ADAPT_WINDOWS} windows "
                     f"of 1024 cycles, goal {target:.3f}")


async def case_refused(dut, record):
    bench = Bench(dut, dco(), SIGMA, SEED)
    await bench.start()
    locked = await start_up(bench, record, 15, 0x2000, label="15.125 refused writes")
    if locked is None:
        record.check("refused writes run", False, "no lock at 15.125")
        await bench.stop()
        return
    await bench.cycles(64)
    kept = {address: await bench.read_register(address) for address in (NF, KP, KI, CTRL, SHIFT, WINDOW)}
    dac_before = bench.records["dac"][-64:]
    trials = [
        ("N.f 11.999", NF, nf_word(11, 0xFFFF)),
        ("N.f 16 + 1/65536", NF, nf_word(16, 1)),
        ("N.f 17.0", NF, nf_word(17, 0)),
        ("N.f 0", NF, 0),
        ("KP 0", KP, 0),
        ("KI 0", KI, 0),
    ]
    for name, address, data in trials:
        await bench.write(CLEAR, 1 << 5)
        mark = bench.cycle
        refused = await bench.write(address, data)
        await bench.cycles(16)
        status = await bench.status()
        now = {reg: await bench.read_register(reg) for reg in kept}
        record.check(f"{name} refused with pslverr", refused)
        record.check(f"{name} sets the refused bit", status["refused"])
        record.check(f"{name} leaves every register", now == kept,
                     ", ".join(f"0x{reg:02X} {kept[reg]:#x} to {now[reg]:#x}" for reg in kept if now[reg] != kept[reg]))
        record.check(f"{name} leaves the loop locked", all(bench.records["lock"][mark:]) and status["state"] == 6
                     and all(bench.records["div_rst_n"][mark:]))
    dac_after = bench.records["dac"][-64:]
    record.check("refused writes leave the DAC where it was", abs(np.mean(dac_after) - np.mean(dac_before)) <= 2,
                 f"mean {np.mean(dac_before):.1f} then {np.mean(dac_after):.1f}")
    await bench.write(CLEAR, 1 << 5)
    status = await bench.status()
    record.check("CLEAR clears the refused bit", not status["refused"])
    await bench.stop()


CASES = [
    ("reset", case_reset, ()),
    ("start 12.0", case_start, (12, 0)),
    ("start 15.125", case_start, (15, 0x2000)),
    ("start 16.0", case_start, (16, 0)),
    ("start 12 + 1/64", case_start, (12, 0x0400)),
    ("start 12.0 at slow", case_start, (12, 0, "slow")),
    ("start 15.125 at slow", case_start, (15, 0x2000, "slow")),
    ("start 16.0 at slow", case_start, (16, 0, "slow")),
    ("start 12.0 at fast", case_start, (12, 0, "fast")),
    ("start 15.125 at fast", case_start, (15, 0x2000, "fast")),
    ("start 16.0 at fast", case_start, (16, 0, "fast")),
    ("step to 15.375", case_step, (15, 0x6000)),
    ("step to 14.5", case_step, (14, 0x8000)),
    ("slip of 0.5%", case_slip, ()),
    ("no band reaches", case_cal_fail, ()),
    ("refused writes", case_refused, ()),
    ("gain adaptation off the grid", case_adapt, ()),
    ("minimum overlap", case_min_overlap, ()),
] + [(f"band search x{scale:.2f}", case_sweep, (scale,)) for scale in R5_SCALES] + [
    # Last, so that every case before them keeps the start phases that its place in the run gives it
    (f"hold {label}" + ("" if corner == "tt" else f" at {corner}"), case_hold, (nf_int, nf_frac, corner))
    for corner in ("tt", "slow", "fast") for label, nf_int, nf_frac in (("12.0", 12, 0), ("15.125", 15, 0x2000),
                                                                        ("16.0", 16, 0))
]


@cocotb.test()
async def logic_bench(dut):
    """Every case in order, each a list of named checks."""
    results = []
    for name, case, args in CASES:
        if ONLY and name not in ONLY:
            continue
        dut._log.info("case %s", name)
        record = Record(dut._log)
        started = time.time()
        try:
            await case(dut, record, *args)
        except (BenchError, ValueError) as error:
            record.check(f"{name} ran to its end", False, f"{type(error).__name__}: {error}")
        finally:
            for bench in list(Bench.active):
                await bench.stop()
        seconds = time.time() - started
        dut._log.info("case %s took %.1f s", name, seconds)
        results.append({"case": name, "checks": record.checks, "values": record.values, "monitor": record.monitor,
                        "seconds": seconds})
        with open(RESULTS, "w") as out:
            json.dump(results, out, indent=1)
