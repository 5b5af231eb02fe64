# Divider bench tests

import random

import numpy as np
import pytest

from benches import divider, spicerun, waves

PERIOD = 1 / 756.25e6
RELEASE = divider.SETTLE + 0.7e-9


def lane_plan(channels, seed=7):
    return divider.plan(channels, random.Random(seed))


def dco_train(stop, period=PERIOD, start=0.3e-9):
    return start + period * np.arange(int((stop - start) / period) + 2)


def fdiv_edges(counts, first=RELEASE, period=PERIOD, first_length=14.5, offsets=None):
    """fdiv edges of a plan, each count lasting its expected length plus an optional offset in seconds."""
    lengths = [first_length] + [count["length"] for count in counts[1:]]
    edges = first + period * np.concatenate(([0.0], np.cumsum(lengths)))
    if offsets:
        for index, offset in offsets.items():
            edges[index + 1:] += offset
    return edges


def found_for(counts, offsets=None):
    fdiv = fdiv_edges(counts, offsets=offsets)
    return {"dco": dco_train(fdiv[-1] + 5 * PERIOD), "fdiv": fdiv}


def strobes(fdiv, rise=3.3, fall=4.4, period=PERIOD):
    return {"load_rise": fdiv + rise * period, "load_fall": fdiv + fall * period}


# Plan of a lane

def test_plan_counts_and_order():
    print("one warm-up count, then lead-in and judged counts in lane order")
    counts = lane_plan([15.125, 12 + 1 / 64, 16.0])
    assert counts[0]["length"] is None and not counts[0]["judged"]
    assert len(counts) == 1 + (1 + 8) + (1 + 4) + (1 + 1)
    ratios = [count["ratio"] for count in counts[1:]]
    assert ratios == [15.125] * 9 + [12 + 1 / 64] * 5 + [16.0] * 2
    judged = [count["judged"] for count in counts[1:]]
    assert judged == [False] + [True] * 8 + [False] + [True] * 4 + [False, True]


@pytest.mark.parametrize("ratio", [12.0, 15.125, 15.5, 15.875, 16.0, 12 + 1 / 64, 15 + 63 / 64])
def test_plan_judged_counts_average_to_ratio(ratio):
    print(f"judged counts of {ratio} span one period of its code pattern")
    counts = lane_plan([ratio])
    lengths = [count["length"] for count in counts if count["judged"]]
    assert len(lengths) == {**divider.CHANNELS, **divider.OFF_GRID}[ratio]
    assert np.mean(lengths) == pytest.approx(ratio, abs=1e-12)


def test_plan_channel_starts_on_previous_target():
    print("each channel's accumulator starts on the target that the previous channel left")
    counts = lane_plan([15.875, 15 + 63 / 64, 16.0, 15.5])
    for previous, count in zip(counts, counts[1:]):
        if count["ratio"] != previous["ratio"] and previous["ratio"] is not None:
            assert count["start"] >> 11 == previous["entry"]["target"]


def test_plan_lengths_follow_moves():
    print("a count's length is 12 + n + plus1 less the backward move in thirty-seconds")
    counts = lane_plan([15.125])
    for previous, count in zip(counts, counts[1:]):
        move = (previous["entry"]["target"] - count["entry"]["target"]) % 32
        assert move == 28
        assert count["length"] == pytest.approx(12 + 3 + 1 - 28 / 32)
    counts = lane_plan([12 + 1 / 64])
    assert sorted({count["length"] for count in counts[1:]}) == [12.0, 12 + 1 / 32]


def test_plan_lanes_cover_every_channel_once():
    print("every lane starts with the repeated channel, and the lanes hold every other channel exactly once")
    assert all(lane[0] == divider.REPEATED for lane in divider.LANES)
    ratios = [divider.REPEATED] + [ratio for lane in divider.LANES for ratio in lane[1:]]
    assert sorted(ratios) == sorted(list(divider.CHANNELS) + list(divider.OFF_GRID))


def bench_plans():
    rng = random.Random(divider.SEED)
    return [divider.plan(channels, rng, divider.STARTS) for channels in divider.LANES]


def first_lane(plans, ratio):
    return next(counts for counts in plans if any(count["ratio"] == ratio for count in counts))


CODES = {
    15.5: "moves 16 every count, codes 26 10 26 10 26 10 26",
    16.0: "moves 0 every count, codes 7 7",
    15 + 63 / 64: "moves 1 0 1 0, codes 7 6 6 5 5",
    15.875: "moves 4 every count, codes 1 29 25 21 17 13 9 5 1",
    12.0: "moves 0 every count, codes 28 28",
    12 + 1 / 64: "moves 31 0 31 0, codes 28 29 29 30 30",
    15.125: "moves 28 every count, codes 2 6 10 14 18 22 26 30 2",
    15 + 30 / 32: "moves 2 every count, codes 0 30 28 26 24",
}


@pytest.mark.parametrize("ratio", list(CODES))
def test_plan_bench_codes(ratio):
    print(f"{ratio}: the bench's lanes judge it on fixed codes and moves")
    plans = bench_plans()
    assert divider.moves_text(divider.judged_moves(first_lane(plans, ratio), ratio)) == CODES[ratio]


def test_plan_start_reached_by_a_bridge():
    print("a channel with its own start code is reached by one count that is not judged, then its lead-in")
    counts = divider.plan([15.5, 12.0], random.Random(3), {15.5: 10, 12.0: 28})
    assert counts[0]["entry"]["target"] == 10
    bridge = counts[8]
    assert bridge["ratio"] is None and not bridge["judged"]
    assert bridge["entry"] == {"target": 28, "n": 3, "plus1": 1}
    assert bridge["move"] == 30 and bridge["length"] == pytest.approx(16 - 30 / 32)
    assert [count["judged"] for count in counts[9:]] == [False, True]
    assert all(count["entry"]["target"] == 28 for count in counts[9:])


def test_plan_no_bridge_on_the_same_code():
    print("a start code equal to the code that the previous count left adds no count")
    counts = divider.plan([15.5, 12.0], random.Random(3), {15.5: 10, 12.0: 26})
    assert len(counts) == 1 + 7 + 2
    assert all(count["ratio"] is not None for count in counts[1:])


def test_shared_counts_known():
    print("both lanes share the warm-up and the seven counts of 15.5, in either order")
    plans = bench_plans()
    assert divider.shared_counts(plans[0], plans[1], divider.REPEATED) == 8
    assert divider.shared_counts(plans[1], plans[0], divider.REPEATED) == 8


def test_shared_counts_differ():
    print("lanes whose repeated channel starts on another code, or lacks it, fail")
    plans = bench_plans()
    other = divider.plan(divider.LANES[1], random.Random(1), {**divider.STARTS, divider.REPEATED: 11})
    with pytest.raises(spicerun.BenchError, match="differ"):
        divider.shared_counts(plans[0], other, divider.REPEATED)
    without = divider.plan([16.0], random.Random(1))
    with pytest.raises(spicerun.BenchError, match="not judged in both"):
        divider.shared_counts(plans[0], without, divider.REPEATED)


def test_moves_text_constant_and_changing():
    print("a constant move prints once, changing moves print count by count")
    assert divider.moves_text([(3, 5, 30), (5, 7, 30)]) == "moves 30 every count, codes 3 5 7"
    assert divider.moves_text([(5, 7, 30), (7, 7, 0)]) == "moves 30 0, codes 5 7 7"


def test_judged_moves_missing_channel():
    print("a channel that the lane does not judge fails")
    with pytest.raises(spicerun.BenchError, match="no judged count"):
        divider.judged_moves(lane_plan([15.5]), 12.0)


def test_pattern_channel_sees_both_residues():
    print("the 2-code channel runs from 0 to 2 mod 4 and back, in either order; odd codes or 28-code moves fail")
    found = divider.judged_moves(first_lane(bench_plans(), divider.PATTERN), divider.PATTERN)
    divider.check_pattern(found, divider.PATTERN)
    divider.check_pattern(found[::-1], divider.PATTERN)
    odd = divider.judged_moves(divider.plan([divider.PATTERN], random.Random(1), {divider.PATTERN: 5}),
                               divider.PATTERN)
    assert {after % 2 for _, after, _ in odd} == {1}
    for bad in (odd, divider.judged_moves(lane_plan([15.125]), 15.125), found[:1], []):
        with pytest.raises(spicerun.BenchError, match="0 mod 4"):
            divider.check_pattern(bad, divider.PATTERN)


def test_plan_warm_up_count():
    print("the warm-up count runs n = 0 on the first channel's start target")
    counts = lane_plan([15.5])
    assert counts[0]["entry"]["n"] == 0 and counts[0]["entry"]["plus1"] == 0
    assert counts[1]["start"] >> 11 == counts[0]["entry"]["target"]


CHAINS = [(16.0, 15 + 63 / 64, [1, 0, 1, 0]), (12.0, 12 + 1 / 64, [31, 0, 31, 0])]


@pytest.mark.parametrize("first, second, moves", CHAINS)
def test_plan_chain_without_lead_in(first, second, moves):
    print(f"{second} needs no lead-in after a count of {first}, whose length and lack of move match its own")
    counts = lane_plan([15.125, first, second])
    chained = [count for count in counts if count["ratio"] == second]
    assert len(chained) == 4 and all(count["judged"] for count in chained)
    assert [count["move"] for count in chained] == moves
    assert chained[0]["modulus"] == (16 if first == 16.0 else 13)

    # The loop's own count before the chained one has no move and the modulus of the count it follows
    nf_int, nf_frac = divider.accumulator.word(second)
    before, _ = divider.accumulator.step((chained[0]["start"] - nf_frac) & 0xFFFF, nf_int, nf_frac)
    assert before["delta"] % 32 == 0
    assert 12 + before["n"] + before["plus1"] == (16 if first == 16.0 else 12)


@pytest.mark.parametrize("channels", [[15.875, 16.0], [16.0, 12.0], [15.125, 15.5], [12 + 1 / 64, 15 + 63 / 64]])
def test_plan_lead_in_where_no_count_matches(channels):
    print(f"{channels[1]} after {channels[0]} keeps its lead-in count")
    counts = lane_plan(channels)
    second = [count for count in counts if count["ratio"] == channels[1]]
    assert not second[0]["judged"] and all(count["judged"] for count in second[1:])


def test_exact_start_refuses_a_move():
    print("a previous count with a move never stands for the loop's own count")
    previous = {"entry": {"target": 5, "n": 3, "plus1": 1}, "move": 4, "modulus": 16}
    assert divider.exact_start(16.0, previous, random.Random(1)) is None
    previous = dict(previous, move=0)
    assert divider.exact_start(16.0, previous, random.Random(1)) >> 11 == 5


# Schedule

def test_schedule_changes_after_predicted_edges():
    print("codes change half a DCO period after each predicted fdiv edge")
    counts = lane_plan([15.5, 12.0])
    predicted, changes = divider.schedule(counts, PERIOD)
    assert len(predicted) == len(counts) + 1
    assert changes[0] == (0.0, counts[0]["entry"])
    assert len(changes) == len(counts)
    for index, (when, entry) in enumerate(changes[1:], start=1):
        assert when == pytest.approx(predicted[index] + divider.CHANGE_DELAY * PERIOD)
        assert entry == counts[index]["entry"]
    assert np.diff(predicted)[1:] == pytest.approx([count["length"] * PERIOD for count in counts[1:]])


# Judging

def test_judge_exact_counts():
    print("exact counts give zero error")
    counts = lane_plan([15.125, 12.0])
    errors = divider.judge(found_for(counts), counts)
    assert np.isnan(errors[0])
    assert np.max(np.abs(errors[1:])) < 1e-3


def test_judge_error_sign_and_place():
    print("a count 3 ps long shows +3 ps at its own index and -3 ps where it is 3 ps short")
    counts = lane_plan([15.875])
    errors = divider.judge(found_for(counts, {4: 3e-12, 6: -3e-12}), counts)
    assert errors[4] == pytest.approx(3.0, abs=0.01)
    assert errors[6] == pytest.approx(-3.0, abs=0.01)
    assert np.max(np.abs(np.delete(errors[1:], [3, 5]))) < 0.01


def test_judge_missing_and_extra_edges():
    print("a missing or extra fdiv edge fails")
    counts = lane_plan([15.5])
    found = found_for(counts)
    with pytest.raises(spicerun.BenchError, match="expected"):
        divider.judge(dict(found, fdiv=found["fdiv"][:-1]), counts)
    extra = np.sort(np.append(found["fdiv"], found["fdiv"][2] + 6 * PERIOD))
    with pytest.raises(spicerun.BenchError, match="expected"):
        divider.judge(dict(found, fdiv=extra), counts)


def test_judge_edge_during_reset():
    print("an fdiv edge while the counter is held in reset fails")
    counts = lane_plan([15.5])
    found = found_for(counts)
    early = np.concatenate(([divider.SETTLE / 2], found["fdiv"]))
    with pytest.raises(spicerun.BenchError):
        divider.judge(dict(found, fdiv=early), counts)


def test_judge_too_few_dco_edges():
    print("DCO edges that stop before the last count fail")
    counts = lane_plan([15.5])
    found = found_for(counts)
    with pytest.raises(waves.WaveformError):
        divider.judge(dict(found, dco=found["dco"][:100]), counts)


# Oscillator and schedule checks

def test_dco_frequency_known():
    print("the DCO frequency of a 756.25 MHz train")
    counts = lane_plan([15.125])
    assert divider.dco_frequency(found_for(counts)) == pytest.approx(756.25e6, rel=1e-9)


def test_dco_frequency_checked():
    print("a DCO 1% fast or slow fails, 0.2% passes")
    divider.check_frequency(756.25e6 * 1.002, 5, 610)
    divider.check_frequency(756.25e6 * 0.998, 5, 610)
    for factor in (1.01, 0.99):
        with pytest.raises(spicerun.BenchError, match="far from"):
            divider.check_frequency(756.25e6 * factor, 5, 610)


def test_dco_frequency_too_few_edges():
    print("too few DCO edges fail")
    counts = lane_plan([15.125])
    found = found_for(counts)
    with pytest.raises(spicerun.BenchError, match="DCO edges"):
        divider.dco_frequency(dict(found, dco=found["dco"][:50]))


def test_schedule_check_passes_and_reports_offsets():
    print("changes half a period after their edges pass")
    counts = lane_plan([15.125, 16.0])
    found = found_for(counts)
    _, changes = divider.schedule(counts, PERIOD)
    fdiv = found["fdiv"]
    placed = [changes[0]] + [(fdiv[index] + 0.5 * PERIOD, entry) for index, (_, entry) in enumerate(changes[1:], 1)]
    earliest, latest = divider.check_schedule(dict(found, **strobes(fdiv)), placed, PERIOD)
    assert earliest == pytest.approx(0.5) and latest == pytest.approx(0.5)


@pytest.mark.parametrize("offset", [3.2, -11.5])
def test_schedule_check_fails_outside_window(offset):
    print(f"a change {offset} periods from its edge misses a strobe")
    counts = lane_plan([15.125])
    found = found_for(counts)
    fdiv = found["fdiv"]
    _, changes = divider.schedule(counts, PERIOD)
    placed = [changes[0]] + [(fdiv[index] + 0.5 * PERIOD, entry) for index, (_, entry) in enumerate(changes[1:], 1)]
    placed[5] = (fdiv[5] + offset * PERIOD, placed[5][1])
    with pytest.raises(spicerun.BenchError, match="count 5"):
        divider.check_schedule(dict(found, **strobes(fdiv)), placed, PERIOD)


def test_schedule_check_missing_strobe():
    print("a count without a strobe fails")
    counts = lane_plan([15.5])
    found = found_for(counts)
    fdiv = found["fdiv"]
    _, changes = divider.schedule(counts, PERIOD)
    edges = strobes(fdiv[:-3])
    with pytest.raises(spicerun.BenchError, match="no load strobe"):
        divider.check_schedule(dict(found, **edges), changes, PERIOD)


# Figures

def results_for(values):
    """Per-channel errors in the lane layout, with the given worst error on each channel."""
    plans = bench_plans()
    results = []
    for counts in plans:
        errors = np.full(len(counts), np.nan)
        for index, count in enumerate(counts):
            if count["ratio"] is not None:
                errors[index] = 0.1
        for ratio, value in values.items():
            judged = [index for index, count in enumerate(counts) if count["ratio"] == ratio and count["judged"]]
            if judged:
                errors[judged[-1]] = value
        results.append(errors)
    return plans, results


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_figures_pick_worst_in_both_orders(order):
    print(f"worst of unequal channel errors, {order}")
    values = {15.125: -6.5, 15.5: 4.0, 12 + 1 / 64: 22.0, 15 + 63 / 64: -30.0, divider.PATTERN: 12.0}
    if order == "reverse":
        values = {15.125: 4.0, 15.5: -6.5, 12 + 1 / 64: -30.0, 15 + 63 / 64: 12.0, divider.PATTERN: 22.0}
    found = divider.channel_errors(*results_for(values))
    on_grid, off_grid = divider.figures(found)
    assert on_grid == pytest.approx(6.5)
    assert off_grid == pytest.approx(30.0)


def test_figures_ignore_unjudged_counts():
    print("a lead-in count's error never reaches the figures")
    plans, results = results_for({})
    lead_in = next(index for index, count in enumerate(plans[0]) if count["ratio"] and not count["judged"])
    results[0][lead_in] = 900.0
    assert divider.figures(divider.channel_errors(plans, results)) == pytest.approx((0.1, 0.1))


def test_figures_take_the_pattern_channel():
    print("the 2-code channel alone sets the off-grid figure when it is the worst, and never the on-grid one")
    on_grid, off_grid = divider.figures(divider.channel_errors(*results_for({divider.PATTERN: -5.4})))
    assert on_grid == pytest.approx(0.1)
    assert off_grid == pytest.approx(5.4)


def test_channel_missing_fails():
    print("a channel without judged counts fails")
    plans, results = results_for({})
    with pytest.raises(spicerun.BenchError, match="no judged count"):
        divider.channel_errors(plans[:1], results[:1])


def test_channel_in_two_lanes_keeps_first():
    print("the repeated channel keeps the first lane's errors, whichever lane reads worse")
    plans, results = results_for({})
    results[1] = np.where([count["ratio"] == divider.REPEATED for count in plans[1]], 7.0, results[1])
    found = divider.channel_errors(plans, results)
    assert found[divider.REPEATED][1] == [0.1] * divider.CHANNELS[divider.REPEATED]


def test_judged_errors_of_one_lane():
    print("the judged counts of one channel in one lane, in order, without the other channels")
    counts = lane_plan([15.5])
    errors = np.arange(len(counts), dtype=float)
    judged = [index for index, count in enumerate(counts) if count["judged"]]
    assert divider.judged_errors(counts, errors, 15.5) == [float(index) for index in judged]
    with pytest.raises(spicerun.BenchError, match="no judged count"):
        divider.judged_errors(counts, errors, 12.0)


# The three parts of a count's error

def test_inl_span_known():
    print("INL span: largest minus smallest code, in ps, wherever they sit")
    inl = np.zeros(32)
    inl[5], inl[20] = 1.25e-12, -0.5e-12
    assert divider.inl_span(inl) == pytest.approx(1.75)
    assert divider.inl_span(inl[::-1]) == pytest.approx(1.75)
    assert divider.inl_span(2 * inl) == pytest.approx(3.5)


@pytest.mark.parametrize("inl", [np.zeros(31), np.array([np.nan] + [0.0] * 31), np.array([])])
def test_inl_span_garbled(inl):
    print("an INL run with a code short or without a figure fails")
    with pytest.raises(spicerun.BenchError, match="INL run"):
        divider.inl_span(inl)


def test_scatter_known_in_both_orders():
    print("scatter: the largest difference of the same counts in two runs, either run first")
    first, second = [0.2, -1.0, 0.5], [0.3, -0.2, 0.4]
    assert divider.scatter(first, second) == pytest.approx(0.8)
    assert divider.scatter(second, first) == pytest.approx(0.8)
    assert divider.scatter([0.0, 0.0], [0.0, -1.6]) == pytest.approx(1.6)


@pytest.mark.parametrize("second", [[0.1], [], [0.1, 0.2, 0.3]])
def test_scatter_unequal_runs_fail(second):
    print("two runs with a different number of judged counts fail")
    first = [] if not second else [0.1, 0.2]
    with pytest.raises(spicerun.BenchError, match="repeated channel"):
        divider.scatter(first, second)


def inl_ramp():
    """An INL of -1.5 to +1.5 ps over the codes, so that a count's INL part depends on its two codes."""
    return np.linspace(-1.5e-12, 1.5e-12, 32)


def settled_errors(counts, inl):
    errors = np.full(len(counts), np.nan)
    for index in range(1, len(counts)):
        before, after = counts[index - 1]["entry"]["target"], counts[index]["entry"]["target"]
        errors[index] = (inl[after] - inl[before]) * 1e12
    return errors


def test_tails_zero_when_settled():
    print("counts whose error is the settled INL of their codes leave no tail")
    counts, inl = lane_plan([12 + 1 / 64]), inl_ramp()
    found = divider.tails([counts], [settled_errors(counts, inl)], inl)
    assert found and all(abs(entry[3]) < 1e-9 for entry in found)
    assert all(entry[2] >= divider.LONG_MOVE for entry in found)


@pytest.mark.parametrize("extra", [0.9, -2.0])
def test_tails_find_planted_residual(extra):
    print(f"a count {extra:+.1f} ps beyond its settled INL after a long move reads {extra:+.1f} ps")
    counts, inl = lane_plan([12 + 1 / 64]), inl_ramp()
    errors = settled_errors(counts, inl)
    index = next(i for i, count in enumerate(counts) if i and count["judged"] and count["move"] >= divider.LONG_MOVE)
    errors[index] += extra
    residuals = [entry[3] for entry in divider.tails([counts], [errors], inl)]
    assert max(residuals, key=abs) == pytest.approx(extra)


def test_tails_need_a_long_move():
    print("a lane without long moves cannot give a tail")
    counts, inl = lane_plan([12.0, 16.0]), inl_ramp()
    with pytest.raises(spicerun.BenchError, match="no judged count follows a move"):
        divider.tails([counts], [settled_errors(counts, inl)], inl)


# Waveforms

def test_edges_missing_probe():
    print("waveforms without the strobe fail")
    t = np.linspace(0, 10e-9, 101)
    data = {"time": t, "v(xcore.ph0)": t, "v(xcore.ph4)": t, "v(xcore.fdiv_a)": t, "v(xcore.fdivb_a)": t}
    with pytest.raises(spicerun.BenchError, match="load"):
        divider.edges(data, 1.8)


def test_edges_known_signals():
    print("edges of clean square waves")
    t = np.linspace(0, 39.5e-9, 39501)
    ph = np.where((t % 1e-9) < 0.5e-9, 1.8, 0.0)
    fd = np.where((t % 10e-9) < 5e-9, 1.8, 0.0)
    load = np.where(((t - 3e-9) % 10e-9) < 1e-9, 1.8, 0.0)
    data = {"time": t, "v(xcore.ph0)": ph, "v(xcore.ph4)": 1.8 - ph, "v(xcore.fdiv_a)": fd,
            "v(xcore.fdivb_a)": 1.8 - fd, "v(xcore.load)": load}
    found = divider.edges(data, 1.8)
    assert found["dco"] == pytest.approx(np.arange(1, 40) * 1e-9, abs=2e-12)
    assert found["fdiv"] == pytest.approx(np.array([10, 20, 30]) * 1e-9, abs=2e-12)
    assert found["load_rise"] == pytest.approx(np.array([3, 13, 23, 33]) * 1e-9, abs=2e-12)
    assert found["load_fall"] == pytest.approx(np.array([4, 14, 24, 34]) * 1e-9, abs=2e-12)


def test_main_outside_signoff(monkeypatch):
    print("the bench refuses to run without signoff's settings")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spicerun.BenchError, match="not run by signoff"):
        divider.main()


# Whole lane on written waveforms

def ramps(t, rises, falls, width, vdd):
    """Piecewise-linear logic signal with straight edges centred on the given times."""
    level = np.zeros_like(t)
    for when in rises:
        level += np.clip((t - when) / width + 0.5, 0, 1)
    for when in falls:
        level -= np.clip((t - when) / width + 0.5, 0, 1)
    return vdd * level


def lane_waves(path, counts, vdd=1.8, drop_last=False):
    """A wrdata file whose fdiv edges follow the plan exactly, with the strobe 3 periods into each count."""
    fdiv = fdiv_edges(counts, first=divider.SETTLE + divider.FIRST_EDGE * PERIOD,
                      first_length=12 - divider.POWER_UP_MOVE / 32)
    if drop_last:
        fdiv = fdiv[:-1]
    t = np.arange(0.0, fdiv[-1] + 6 * PERIOD, PERIOD / 64)
    triangle = 2 * np.abs(((t - 0.3e-9) / PERIOD - 0.25) % 1 - 0.5) - 0.5
    ph0 = vdd / 2 + vdd * triangle
    fd = ramps(t, fdiv, fdiv + 6 * PERIOD, 80e-12, vdd)
    load = ramps(t, fdiv + 3 * PERIOD, fdiv + 4 * PERIOD, 80e-12, vdd)
    columns = [t, ph0, vdd - ph0, fd, vdd - fd, load]
    header = "time " + " ".join(divider.PROBES)
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def fake_run(counts, **options):
    def run(deck, log):
        lane_waves(deck.replace("run.sp", "waves.txt"), counts, **options)
        return 1.0
    return run


def test_run_lane_on_exact_waves(tmp_path, monkeypatch):
    print("a lane whose edges follow its plan gives zero error")
    counts = lane_plan([15.125, 12.0])
    monkeypatch.setattr(spicerun, "run", fake_run(counts))
    settings = {"header": "h", "netlist": "n", "dir": str(tmp_path), "vdd": 1.8, "name": "tt", "seed": 1}
    errors = divider.run_lane(settings, 1, [15.125, 12.0], counts)
    assert np.max(np.abs(errors[1:])) < 0.01
    deck = (tmp_path / "lane1" / "run.sp").read_text()
    assert deck.startswith("* divider lane 1") and "xcore vdd 0 en rst_n" in deck


def test_run_lane_missing_edge(tmp_path, monkeypatch):
    print("a lane that ends one fdiv edge short fails")
    counts = lane_plan([15.5])
    monkeypatch.setattr(spicerun, "run", fake_run(counts, drop_last=True))
    settings = {"header": "h", "netlist": "n", "dir": str(tmp_path), "vdd": 1.8, "name": "tt", "seed": 1}
    with pytest.raises(spicerun.BenchError, match="fdiv edges"):
        divider.run_lane(settings, 1, [15.5], counts)


@pytest.mark.parametrize("text", [None, "", "time v(xcore.ph0)\n0 1\n1e-12 x\n"])
def test_run_lane_missing_or_garbled_waves(tmp_path, monkeypatch, text):
    print(f"waveform file {'missing' if text is None else repr(text[:12])} fails")
    counts = lane_plan([15.5])

    def run(deck, log):
        if text is not None:
            with open(deck.replace("run.sp", "waves.txt"), "w") as handle:
                handle.write(text)
        return 1.0

    monkeypatch.setattr(spicerun, "run", run)
    settings = {"header": "h", "netlist": "n", "dir": str(tmp_path), "vdd": 1.8, "name": "tt", "seed": 1}
    with pytest.raises((FileNotFoundError, waves.WaveformError)):
        divider.run_lane(settings, 1, [15.5], counts)


def test_main_prints_three_parts(tmp_path, monkeypatch, capsys):
    print("main: counts at their settled INL, one long-move count 0.7 ps late and the repeated channel's second run "
          "0.3 ps late give the INL span, scatter and tail exactly")
    inl = inl_ramp()
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    planted = {}

    def lane(settings, index, channels, counts, settle=divider.SETTLE):
        errors = settled_errors(counts, inl)
        if index == 2:
            late = next(i for i, count in enumerate(counts) if count["judged"] and count["move"] >= divider.LONG_MOVE)
            errors[late] += 0.7
            planted["tail"] = late
            planted["settle"] = settle
            errors += np.where([count["ratio"] == divider.REPEATED for count in counts], 0.3, 0.0)
        return errors

    monkeypatch.setattr(divider, "run_lane", lane)
    monkeypatch.setattr(divider.loop, "measure_inl", lambda settings, band, code: (inl, PERIOD, 1.0))
    divider.main()
    out = capsys.readouterr().out
    assert "inl_step_ps = 3.000" in out
    assert "scatter_ps = 0.300" in out
    assert "tail_ps = 0.700" in out
    assert planted["settle"] == pytest.approx(divider.SETTLE + divider.REPEAT_DELAY)
    assert "N.f 15.9375 start 0x" in out and "moves 2 every count, codes 0 30 28 26 24" in out
