# Fractional divider bench

import os
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import spicerun, waves  # noqa: E402
from model import accumulator  # noqa: E402

# Fixed oscillator setting, near the middle of the range at every corner
BAND = 4
CODE = 512

# Channels of the row, and off-grid channels whose step changes from count to count
CHANNELS = [12.0, 15.125, 15.5, 15.875, 16.0]
OFF_GRID = [12 + 1 / 64, 15 + 63 / 64]

SETTLE = 80e-9          # bias and oscillator start-up before the counter leaves reset
WARMUP_COUNTS = 2       # counts at reset codes while the interpolator reaches its first target
RESET_ENTRY = {"target": 0, "n": 3, "plus1": 0}
JUDGED_COUNTS = 10      # counts judged per channel
CHANGE_DELAY = 1.5      # code change after the predicted fdiv edge, in DCO periods
SEED = 2026

PROBES = ["v(xcore.ph0)", "v(xcore.ph4)", "v(xcore.fdiv_a)", "v(xcore.fdivb_a)"]


def deck_lines(settings, title, schedule, stop):
    """Open-loop core: fixed band and code, ref held low, codes from a schedule of (time, entry)."""
    lines = spicerun.preamble(title, settings)

    # Hold the oscillator setting and the reference
    for index, bit in enumerate(spicerun.bits(BAND, spicerun.BAND_BITS)):
        lines += spicerun.static_bit(f"band{index}", bit, f"band{index}")
    for index, bit in enumerate(spicerun.bits(CODE, spicerun.DAC_BITS)):
        lines += spicerun.static_bit(f"dac{index}", bit, f"dac{index}")
    lines += spicerun.enable()
    lines += spicerun.static_bit("ref", 0, "ref")
    lines += spicerun.pwl_bit("rst_n", [(SETTLE, 1)], "rst_n")

    # Drive the accumulator outputs count by count
    initial = schedule[0][1]
    for name, width in (("target", 5), ("n", 3)):
        for index in range(width):
            changes = [(when, (entry[name] >> index) & 1) for when, entry in schedule[1:]]
            lines += spicerun.pwl_bit(f"{name}{index}", changes, f"{name}{index}",
                                      initial=(initial[name] >> index) & 1)
    changes = [(when, entry["plus1"]) for when, entry in schedule[1:]]
    lines += spicerun.pwl_bit("plus1", changes, "plus1", initial=initial["plus1"])

    # Core, with the output clock loaded as rated
    lines.append(spicerun.core_line())
    lines += spicerun.core_loads()
    lines += spicerun.transient(stop, PROBES)
    return lines


def edges(data):
    """DCO and fdiv rising edges from the differential signals."""
    ph = data["v(xcore.ph0)"] - data["v(xcore.ph4)"]
    fd = data["v(xcore.fdiv_a)"] - data["v(xcore.fdivb_a)"]
    return waves.crossings(data["time"], ph, 0.0), waves.crossings(data["time"], fd, 0.0)


def simulate(settings, folder, title, schedule, stop):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(deck_lines(settings, title, schedule, stop)) + "\n")
    spicerun.run(deck, os.path.join(folder, "run.log"))
    return waves.read_wrdata(os.path.join(folder, "waves.txt"))


def start_run(settings):
    """First fdiv edges and the DCO period with the reset codes that every channel shares."""
    first = simulate(settings, os.path.join(settings["dir"], "start"), "divider start", [(0.0, RESET_ENTRY)],
                     SETTLE + (WARMUP_COUNTS + 0.5) * 17 * 1.7e-9)
    dco, fdiv = edges(first)
    if len(fdiv) < WARMUP_COUNTS + 1 or len(dco) < 10:
        raise spicerun.BenchError(f"the divider gave {len(fdiv)} fdiv edges at start")
    return fdiv[WARMUP_COUNTS], (dco[-1] - dco[-10]) / 9


def expected_periods(entries):
    """Count lengths in DCO periods, from each count's modulus and the interpolator's backward move."""
    periods = []
    previous = RESET_ENTRY["target"]
    for entry in entries:
        move = (previous - entry["target"]) % 32
        periods.append(12 + entry["n"] + entry["plus1"] - move / 32)
        previous = entry["target"]
    return periods


def channel(settings, ratio, start, first_edge, period):
    """Worst period error of one channel, and its per-count errors."""
    nf_int, nf_frac = accumulator.word(ratio)
    label = f"{ratio:.6f}".rstrip("0").rstrip(".")
    entries = accumulator.sequence(nf_int, nf_frac, JUDGED_COUNTS + 1, start=start)
    nf = expected_periods(entries)

    # Apply each count's codes just after its predicted fdiv edge
    schedule = [(0.0, RESET_ENTRY)]
    edge = first_edge
    for entry, length in zip(entries, nf):
        schedule.append((edge + CHANGE_DELAY * period, entry))
        edge += length * period
    data = simulate(settings, os.path.join(settings["dir"], f"nf_{label}"), f"divider {label}", schedule,
                    edge + 2e-9)

    # Judge every count from the first scheduled one
    dco, fdiv = edges(data)
    return waves.period_error_ps(dco, fdiv[WARMUP_COUNTS:], nf[:JUDGED_COUNTS])


def main():
    began = time.time()
    settings = spicerun.corner()
    rng = random.Random(SEED)
    # Seed the accumulator's low bits only, so that its first target is the reset target and the first judged count
    # makes an ordinary move.
    jobs = [(ratio, rng.randrange(1 << accumulator.TARGET_SHIFT)) for ratio in CHANNELS + OFF_GRID]
    print(f"divider: {len(jobs)} channels at {settings['name']}, band {BAND}, code {CODE}", flush=True)
    first_edge, period = start_run(settings)
    print(f"divider: fdiv edge {WARMUP_COUNTS} at {first_edge * 1e9:.3f} ns, DCO period {period * 1e12:.2f} ps",
          flush=True)

    # Run the channels two at a time, one thread each, to leave cores for the loop bench
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: channel(settings, *job, first_edge, period), jobs))

    worst_locked = 0.0
    worst_off_grid = 0.0
    for (ratio, start), (worst, errors) in zip(jobs, results):
        text = " ".join(f"{error:+.1f}" for error in errors)
        print(f"divider: N.f {ratio:.6f} start {start:#06x}: worst {worst:.2f} ps, per count {text}", flush=True)
        if ratio in CHANNELS:
            worst_locked = max(worst_locked, worst)
        else:
            worst_off_grid = max(worst_off_grid, worst)

    print(f"period_error_ps = {worst_locked:.3f}")
    print(f"offgrid_period_error_ps = {worst_off_grid:.3f}")
    print(f"divider: run time {time.time() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, waves.WaveformError, FileNotFoundError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
