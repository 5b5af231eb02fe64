# Fractional divider bench

import os
import random
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import loop, spicerun, waves  # noqa: E402
from model import accumulator  # noqa: E402

F_CHANNEL = 756.25e6

# Band and DAC code that put the DCO of the open-loop core near the channel, the loop bench's locked code at each corner
SETTINGS = {
    "tt": (4, 375),
    "slow": (1, 233),
    "fast": (11, 527),
}
FREQUENCY_TOLERANCE = 0.005

# Judged counts of each channel, one period of its code pattern. The locked channels all move by multiples of four
# codes, so the interpolator's four-code pattern cancels in their counts. PATTERN moves 2 codes a count and sees it
# whole: its counts run alternately from a code with all four units on one phase to a code between phases and back.
CHANNELS = {12.0: 1, 15.125: 8, 15.5: 6, 15.875: 8, 16.0: 1}
PATTERN = 15 + 30 / 32
OFF_GRID = {12 + 1 / 64: 4, 15 + 63 / 64: 4, PATTERN: 4}

# Both transients start with the same counts of one channel, the second started later by a fraction of the time step
# so that its edges fall elsewhere between the simulator's time points: their difference is the time-step scatter.
# Each then runs its own channels on the same start-up.
REPEATED = 15.5
REPEAT_DELAY = 0.37 * spicerun.DIVIDER_STEP
LANES = [
    [REPEATED, 16.0, 15 + 63 / 64, 15.875],
    [REPEATED, 12.0, 12 + 1 / 64, 15.125, PATTERN],
]

# Start codes. 16.0 and 12.0 keep the codes 7 and 28 that they had when each lane had its own start-up, so that every
# channel's judged codes compare with earlier runs. A channel that starts elsewhere than the previous count left the
# codes is reached by one count that is not judged.
STARTS = {REPEATED: 10, 16.0: 7, 12.0: 28}

# A move of this many codes or more is long: the count that it times shows the settling tail of its last sub-steps
LONG_MOVE = 28

SETTLE = 100e-9         # bias, oscillator and interpolator start-up before the counter leaves reset
FIRST_EDGE = 1.0        # first fdiv edge after the release, in DCO periods
POWER_UP_MOVE = 16      # codes, guessed for the first count because the target latches start unknown
CHANGE_DELAY = 0.5      # code change after the predicted fdiv edge, in DCO periods
SETUP = 0.4e-9          # source edge, two kit buffers and the counter's register ahead of the load strobe
SEED = 2026

PROBES = ["v(xcore.ph0)", "v(xcore.ph4)", "v(xcore.fdiv_a)", "v(xcore.fdivb_a)", "v(xcore.load)"]


def label(ratio):
    return f"{ratio:.6f}".rstrip("0").rstrip(".")


def move(before, after):
    return (before - after) % 32


def exact_start(ratio, previous, rng):
    """Accumulator start on the previous count's target, such that the loop's own count before it equals that count.

    Only a count without a move qualifies, because its length alone then sets the interpolator's state. Returns
    None when no start fits, and the channel then needs a lead-in count.
    """
    if previous["move"] != 0:
        return None
    nf_int, nf_frac = accumulator.word(ratio)
    lows = list(range(1 << accumulator.TARGET_SHIFT))
    rng.shuffle(lows)
    for low in lows:
        start = (previous["entry"]["target"] << accumulator.TARGET_SHIFT) | low
        before, _ = accumulator.step((start - nf_frac) & accumulator.MASK, nf_int, nf_frac)
        if before["delta"] % 32 == 0 and 12 + before["n"] + before["plus1"] == previous["modulus"]:
            return start
    return None


def bridge(previous, target):
    """Count that is not judged and takes the codes to a channel's start, as a count of 15 + f with f = delta/32."""
    delta = (target - previous["entry"]["target"]) % 32
    modulus = 15 + int(delta != 0)
    shift = move(previous["entry"]["target"], target)
    return {"entry": {"target": target, "n": 3, "plus1": int(delta != 0)}, "ratio": None, "judged": False,
            "length": modulus - shift / 32, "move": shift, "modulus": modulus, "start": None}


def plan(channels, rng, starts=None):
    """Counts of one transient: a warm-up count, then each channel's lead-in and judged counts.

    Each channel starts its accumulator on the target that the previous channel left, so that its first move is
    one of its own, unless starts names its own start target. Every count but the first has a known length in DCO
    periods.
    """
    starts = starts or {}
    target = starts.get(channels[0], rng.randrange(1 << accumulator.TARGET_BITS))
    counts = [{"entry": {"target": target, "n": 0, "plus1": 0}, "ratio": None, "judged": False, "length": None,
               "move": None, "modulus": 12}]
    for ratio in channels:
        nf_int, nf_frac = accumulator.word(ratio)
        judged = {**CHANNELS, **OFF_GRID}[ratio]
        if starts.get(ratio, target) != target:
            counts.append(bridge(counts[-1], starts[ratio]))
            target = starts[ratio]
        start = exact_start(ratio, counts[-1], rng)
        lead_in = 0 if start is not None else 1
        if start is None:
            start = (target << accumulator.TARGET_SHIFT) | rng.randrange(1 << accumulator.TARGET_SHIFT)
        for index, entry in enumerate(accumulator.sequence(nf_int, nf_frac, lead_in + judged, start=start)):
            modulus = 12 + entry["n"] + entry["plus1"]
            shift = move(target, entry["target"])
            counts.append({"entry": {name: entry[name] for name in ("target", "n", "plus1")}, "ratio": ratio,
                           "judged": index >= lead_in, "length": modulus - shift / 32, "move": shift,
                           "modulus": modulus, "start": start})
            target = entry["target"]
    return counts


def shared_counts(first, second, ratio):
    """Number of counts up to the last judged count of ratio, which must be the same in both plans."""
    ends = [max((index for index, count in enumerate(counts) if count["judged"] and count["ratio"] == ratio),
                default=None) for counts in (first, second)]
    if None in ends:
        raise spicerun.BenchError(f"N.f {label(ratio)} is not judged in both lanes")
    keys = ("entry", "ratio", "judged", "length", "move", "modulus")
    if ends[0] != ends[1] or any({key: a[key] for key in keys} != {key: b[key] for key in keys}
                                 for a, b in zip(first[:ends[0] + 1], second[:ends[1] + 1])):
        raise spicerun.BenchError(f"the lanes differ before the last judged count of N.f {label(ratio)}")
    return ends[0] + 1


def judged_moves(counts, ratio):
    """Code before the first judged count of ratio, then the code and move of each judged count."""
    found = [(previous["entry"]["target"], count["entry"]["target"], count["move"])
             for previous, count in zip(counts, counts[1:]) if count["judged"] and count["ratio"] == ratio]
    if not found:
        raise spicerun.BenchError(f"no judged count for N.f {label(ratio)} in the lane")
    return found


def moves_text(found):
    moves = [shift for _, _, shift in found]
    codes = [found[0][0]] + [after for _, after, _ in found]
    text = f"moves {moves[0]} every count" if len(set(moves)) == 1 else "moves " + " ".join(map(str, moves))
    return text + ", codes " + " ".join(map(str, codes))


def check_pattern(found, ratio):
    """Fail unless the judged counts run both ways between a code at 0 mod 4 and one at 2 mod 4."""
    pairs = {(before % 4, after % 4) for before, after, _ in found}
    if not {(0, 2), (2, 0)} <= pairs:
        raise spicerun.BenchError(f"N.f {label(ratio)} never moves both from and to a code at 0 mod 4 (code pairs "
                                  f"mod 4: {sorted(pairs)})")


def schedule(counts, period, settle=SETTLE):
    """Predicted fdiv edges and the (time, entry) list that sets each count's codes just after its edge."""
    edge = settle + FIRST_EDGE * period
    edges = [edge]
    changes = [(0.0, counts[0]["entry"])]
    for index, count in enumerate(counts):
        length = count["length"]
        if length is None:
            length = count["modulus"] - POWER_UP_MOVE / 32
        edge += length * period
        edges.append(edge)
        if index + 1 < len(counts):
            changes.append((edge + CHANGE_DELAY * period, counts[index + 1]["entry"]))
    return np.array(edges), changes


def deck_lines(settings, title, changes, stop, band, code, settle=SETTLE):
    """Open-loop core: fixed band and code, ref held low, codes changed at the scheduled times."""
    lines = spicerun.preamble(title, settings)

    # Hold the oscillator setting and the reference
    for index, bit in enumerate(spicerun.bits(band, spicerun.BAND_BITS)):
        lines += spicerun.static_bit(f"band{index}", bit, f"band{index}")
    for index, bit in enumerate(spicerun.bits(code, spicerun.DAC_BITS)):
        lines += spicerun.static_bit(f"dac{index}", bit, f"dac{index}")
    lines += spicerun.enable()
    lines += spicerun.static_bit("ref", 0, "ref")
    lines += spicerun.pwl_bit("rst_n", [(settle, 1)], "rst_n")

    # Drive the accumulator outputs count by count
    initial = changes[0][1]
    for name, width in (("target", 5), ("n", 3)):
        for index in range(width):
            levels = [(when, (entry[name] >> index) & 1) for when, entry in changes[1:]]
            lines += spicerun.pwl_bit(f"{name}{index}", levels, f"{name}{index}",
                                      initial=(initial[name] >> index) & 1)
    levels = [(when, entry["plus1"]) for when, entry in changes[1:]]
    lines += spicerun.pwl_bit("plus1", levels, "plus1", initial=initial["plus1"])

    # Core, with the output clock loaded as rated
    lines.append(spicerun.core_line())
    lines += spicerun.core_loads()
    lines += spicerun.transient(stop, PROBES, step=spicerun.DIVIDER_STEP)
    return lines


def edges(data, vdd):
    """DCO and fdiv rising edges from the differential signals, and the load strobe's edges."""
    missing = [name for name in ["time"] + PROBES if name not in data]
    if missing:
        raise spicerun.BenchError(f"the waveforms lack {', '.join(missing)}")
    t = data["time"]
    ph = data["v(xcore.ph0)"] - data["v(xcore.ph4)"]
    fd = data["v(xcore.fdiv_a)"] - data["v(xcore.fdivb_a)"]
    load = data["v(xcore.load)"]
    return {
        "dco": waves.crossings(t, ph, 0.0),
        "fdiv": waves.crossings(t, fd, 0.0),
        "load_rise": waves.crossings(t, load, vdd / 2),
        "load_fall": waves.crossings(t, load, vdd / 2, edge="fall"),
    }


def check_schedule(found, changes, period):
    """Fail unless every code change lands after the previous load strobe and ahead of its own.

    Returns the earliest and latest change after its count's fdiv edge, in DCO periods.
    """
    fdiv = found["fdiv"]
    rises, falls = found["load_rise"], found["load_fall"]
    offsets = []
    for index, (when, _) in enumerate(changes[1:], start=1):
        previous = falls[falls > fdiv[index - 1]]
        own = rises[rises > fdiv[index]]
        if not previous.size or not own.size:
            raise spicerun.BenchError(f"no load strobe found around the code change of count {index}")
        if when <= previous[0]:
            raise spicerun.BenchError(
                f"the codes of count {index} changed at {when * 1e9:.3f} ns, before the strobe of count {index - 1} "
                f"fell at {previous[0] * 1e9:.3f} ns")
        if when + SETUP >= own[0]:
            raise spicerun.BenchError(
                f"the codes of count {index} changed at {when * 1e9:.3f} ns, too late for its strobe at "
                f"{own[0] * 1e9:.3f} ns")
        offsets.append((when - fdiv[index]) / period)
    return min(offsets), max(offsets)


def judge(found, counts, settle=SETTLE):
    """Period error of every count after the first, in ps, from the fdiv edges that bound it."""
    dco, fdiv = found["dco"], found["fdiv"]
    fdiv = fdiv[fdiv > settle]
    if fdiv.size != len(counts) + 1:
        raise spicerun.BenchError(f"{fdiv.size} fdiv edges after the release, {len(counts) + 1} expected")
    if found["fdiv"].size != fdiv.size:
        raise spicerun.BenchError("fdiv rose while the counter was held in reset")
    lengths = [count["length"] for count in counts[1:]]
    _, errors = waves.period_error_ps(dco, fdiv[1:], lengths)
    return np.concatenate(([np.nan], errors))


def dco_frequency(found):
    """Mean DCO frequency from the first to the last fdiv edge."""
    dco = found["dco"]
    dco = dco[(dco >= found["fdiv"][0]) & (dco <= found["fdiv"][-1])]
    if dco.size < 100:
        raise spicerun.BenchError(f"only {dco.size} DCO edges between the first and last fdiv edges")
    return (dco.size - 1) / (dco[-1] - dco[0])


def check_frequency(measured, band, code):
    if abs(measured / F_CHANNEL - 1) > FREQUENCY_TOLERANCE:
        raise spicerun.BenchError(
            f"the DCO ran at {measured / 1e6:.2f} MHz at band {band}, code {code}, far from {F_CHANNEL / 1e6:.2f} MHz; "
            f"set this corner's band and code anew")


def judged_errors(counts, errors, ratio):
    """Errors of the judged counts of one channel in one lane, in order."""
    found = [float(error) for count, error in zip(counts, errors) if count["judged"] and count["ratio"] == ratio]
    if not found:
        raise spicerun.BenchError(f"no judged count for N.f {label(ratio)} in the lane")
    return found


def channel_errors(plans, results):
    """Judged errors of each channel, with its accumulator start, in the order of the lanes.

    A channel that runs in more than one lane keeps the errors of its first.
    """
    found = {}
    for counts, errors in zip(plans, results):
        mine = {}
        for count, error in zip(counts, errors):
            if count["judged"]:
                mine.setdefault(count["ratio"], (count["start"], []))[1].append(float(error))
        for ratio, entry in mine.items():
            found.setdefault(ratio, entry)
    missing = [label(ratio) for ratio in list(CHANNELS) + list(OFF_GRID) if ratio not in found]
    if missing:
        raise spicerun.BenchError(f"no judged count for N.f {', '.join(missing)}")
    return found


def figures(found):
    """Worst |error| over the on-grid channels and over the off-grid ones."""
    worst = {ratio: max(abs(error) for error in errors) for ratio, (_, errors) in found.items()}
    return max(worst[ratio] for ratio in CHANNELS), max(worst[ratio] for ratio in OFF_GRID)


def inl_span(inl):
    """Largest INL difference of any two codes, in ps: the worst error of a count from the INL alone."""
    inl = np.asarray(inl, dtype=float)
    if inl.size != 32 or not np.all(np.isfinite(inl)):
        raise spicerun.BenchError(f"the INL run gave {inl.size} codes, or codes without a figure, where 32 are needed")
    return float((inl.max() - inl.min()) * 1e12)


def scatter(first, second):
    """Largest difference of the same judged counts in two runs of one channel, in ps."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.size == 0 or first.size != second.size:
        raise spicerun.BenchError(f"the repeated channel gave {first.size} and {second.size} judged counts")
    return float(np.max(np.abs(first - second)))


def tails(plans, results, inl, long_move=LONG_MOVE):
    """Error of each count timed by a long move, less what the settled INL of its two codes gives, in ps.

    A count's edges are timed by the codes of the counts before it and of its own; once the sub-steps have settled,
    its error is INL(own code) - INL(previous code). What is left after a long move is the tail of its sub-steps,
    with the time-step scatter of the two edges. Returns (previous code, code, move, residual) of each such count.
    """
    inl = np.asarray(inl, dtype=float) * 1e12
    found = []
    for counts, errors in zip(plans, results):
        for previous, count, error in zip(counts, counts[1:], errors[1:]):
            if count["judged"] and count["move"] >= long_move and np.isfinite(error):
                before, after = previous["entry"]["target"], count["entry"]["target"]
                found.append((before, after, count["move"], float(error) - (inl[after] - inl[before])))
    if not found:
        raise spicerun.BenchError(f"no judged count follows a move of {long_move} codes or more")
    return found


def run_lane(settings, index, channels, counts, settle=SETTLE):
    band, code = SETTINGS[settings["name"]]
    period = 1 / F_CHANNEL
    predicted, changes = schedule(counts, period, settle)
    folder = os.path.join(settings["dir"], f"lane{index}")
    os.makedirs(folder, exist_ok=True)
    names = ", ".join(label(ratio) for ratio in channels)
    print(f"divider: lane {index} runs {names} in {len(counts)} counts, {predicted[-1] * 1e9:.0f} ns", flush=True)

    # Simulate the lane
    deck = os.path.join(folder, "run.sp")
    lines = deck_lines(settings, f"divider lane {index}", changes, predicted[-1] + 4 * period, band, code, settle)
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    seconds = spicerun.run(deck, os.path.join(folder, "run.log"))
    found = edges(waves.read_wrdata(os.path.join(folder, "waves.txt")), settings["vdd"])

    # Check the oscillator and the code schedule, then judge
    errors = judge(found, counts, settle)
    measured = dco_frequency(found)
    check_frequency(measured, band, code)
    earliest, latest = check_schedule(found, changes, 1 / measured)
    print(f"divider: lane {index} took {seconds:.0f} s; DCO {measured / 1e6:.2f} MHz, codes changed "
          f"{earliest:+.2f} to {latest:+.2f} DCO periods after their fdiv edge", flush=True)
    return errors


def main():
    began = time.time()
    settings = spicerun.corner()
    if settings["name"] not in SETTINGS:
        raise spicerun.BenchError(f"no DCO setting for corner {settings['name']}")
    band, code = SETTINGS[settings["name"]]
    rng = random.Random(SEED)
    plans = [plan(channels, rng, STARTS) for channels in LANES]
    shared = shared_counts(plans[0], plans[1], REPEATED)
    pattern = judged_moves(next(counts for counts in plans if any(count["ratio"] == PATTERN for count in counts)),
                           PATTERN)
    check_pattern(pattern, PATTERN)
    print(f"divider: {len(CHANNELS) + len(OFF_GRID)} channels at {settings['name']}, band {band}, code {code}; "
          f"both lanes share their first {shared} counts", flush=True)

    # Run both lanes and the INL sweep at once, one thread each
    jobs = [(1, LANES[0], plans[0], SETTLE), (2, LANES[1], plans[1], SETTLE + REPEAT_DELAY)]
    with ThreadPoolExecutor(max_workers=len(jobs) + 1) as pool:
        inl_job = pool.submit(loop.measure_inl, settings, band, code)
        results = list(pool.map(lambda job: run_lane(settings, *job), jobs))
        inl, _, seconds = inl_job.result()
    print(f"divider: INL run took {seconds:.0f} s: " + " ".join(f"{value * 1e12:+.1f}" for value in inl) + " ps",
          flush=True)

    # Report each channel's moves and judged counts, from the first lane that runs it
    found = channel_errors(plans, results)
    for ratio, (start, errors) in found.items():
        counts = next(counts for counts in plans if any(count["ratio"] == ratio for count in counts))
        text = " ".join(f"{error:+.1f}" for error in errors)
        print(f"divider: N.f {label(ratio)} start {start:#06x}, {moves_text(judged_moves(counts, ratio))}: "
              f"worst {max(map(abs, errors)):.2f} ps, per count {text}", flush=True)
    on_grid, off_grid = figures(found)

    # The three parts: INL span, time-step scatter and settling tail
    again = judged_errors(plans[1], results[1], REPEATED)
    print(f"divider: N.f {label(REPEATED)} started {REPEAT_DELAY * 1e12:.1f} ps later: per count "
          + " ".join(f"{error:+.1f}" for error in again), flush=True)
    spread = scatter(found[REPEATED][1], again)
    long_moves = tails(plans, results, inl)
    for before, after, shift, residual in long_moves:
        print(f"divider: move of {shift} codes from {before} to {after}: {residual:+.2f} ps beyond the settled INL",
              flush=True)
    print(f"period_error_ps = {on_grid:.3f}")
    print(f"offgrid_period_error_ps = {off_grid:.3f}")
    print(f"inl_step_ps = {inl_span(inl):.3f}")
    print(f"scatter_ps = {spread:.3f}")
    print(f"tail_ps = {max(abs(entry[3]) for entry in long_moves):.3f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"divider: run time {time.time() - began:.0f} s wall, {cpu:.0f} s CPU", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, waves.WaveformError, FileNotFoundError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
