"""Lock detector in Icarus"""

import pytest

from rtl_bench import run, values

BENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int CYCLES = 1;
    parameter logic [20:0] NF = 21'h0f2000;

    logic        ref_d = 0, rst_n = 1, enable = 0, clear = 0, early = 0, done = 0, tracking = 0;
    logic [20:0] nf = NF;
    logic [15:0] count = 0;
    logic [9:0]  integral = 512;
    logic        lock, loss, headroom;
    logic [30:0] stimulus [0:CYCLES-1];

    pll_lock_detect dut (.*);

    initial begin
        $readmemh("stimulus.mem", stimulus);
        #1 rst_n = 0;
        #4 rst_n = 1;
        for (int k = 0; k < CYCLES; k++) begin
            {tracking, enable, clear, early, done, count, integral} = stimulus[k];
            #10 ref_d = 1;
            #1 $display("OUT %0d %0d %0d %0d", k, lock, loss, headroom);
            #9 ref_d = 0;
        end
        $display("END");
        $finish(0);
    end
endmodule
"""

NF_8 = 121
NF_32 = 484
NF_128 = 1936


class Stimulus:
    """One line of inputs for every ref_d edge."""

    def __init__(self):
        self.cycles = []

    def add(self, cycles, early=None, enable=1, counts=(NF_8,), integral=512, clear_at=(), tracking=1):
        """Cycles with early bits from a pattern, and 64-cycle monitor counts from another."""
        pattern = early or [0, 1]
        start = len(self.cycles)
        for k in range(cycles):
            index = start + k
            done = (index + 1) % 64 == 0
            self.cycles.append({
                "tracking": tracking, "enable": enable, "clear": int(k in clear_at), "early": pattern[k % len(pattern)],
                "done": int(done), "count": counts[(index // 64) % len(counts)], "integral": integral,
            })
        return self

    def text(self):
        lines = []
        for cycle in self.cycles:
            word = (cycle["tracking"] << 30) | (cycle["enable"] << 29) | (cycle["clear"] << 28) | (cycle["early"] << 27) | (cycle["done"] << 26)
            word |= (cycle["count"] << 10) | cycle["integral"]
            lines.append(f"{word:08x}")
        return "\n".join(lines) + "\n"


def simulate(tmp_path, stimulus, nf=None):
    params = {"CYCLES": len(stimulus.cycles)}
    if nf is not None:
        params["NF"] = f"21'h{nf:06x}"
    records = run(BENCH, ["pll_lock_detect"], tmp_path, ("OUT",), params, files={"stimulus.mem": stimulus.text()})
    outputs = values(records, "OUT")
    if len(outputs) != len(stimulus.cycles):
        raise RuntimeError("the testbench did not report every cycle")
    return [{"lock": lock, "loss": loss, "headroom": headroom} for _, lock, loss, headroom in outputs]


def first(outputs, name, value=1):
    return next((k for k, out in enumerate(outputs) if out[name] == value), None)


def balanced_pattern(early_count):
    """A 64-cycle pattern with that many early decisions."""
    return [1] * early_count + [0] * (64 - early_count)


def test_lock_at_the_first_count_after_two_balanced_windows(tmp_path):
    # Four 64-cycle counts and two balanced blocks are first there at cycle 255
    outputs = simulate(tmp_path, Stimulus().add(600))
    print(f"lock asserted at cycle {first(outputs, 'lock')}", flush=True)
    assert first(outputs, "lock") == 255
    assert all(out["loss"] == 0 for out in outputs)


def test_blocks_count_only_in_tracking(tmp_path):
    # Lock is judged at a count on the two blocks before it. The first two blocks to end in tracking end at 255
    # and 319 when the shift comes at 200, and at 191 and 255 when it comes at 190.
    for shift, locked in ((200, 383), (190, 319)):
        outputs = simulate(tmp_path, Stimulus().add(shift, tracking=0).add(600 - shift))
        print(f"tracking from cycle {shift}: lock asserted at cycle {first(outputs, 'lock')}", flush=True)
        assert first(outputs, "lock") == locked
    outputs = simulate(tmp_path, Stimulus().add(600, tracking=0))
    assert first(outputs, "lock") is None


@pytest.mark.parametrize("counts, locks", [
    ((NF_8, NF_8, NF_8, NF_8 + 2), True), ((NF_8, NF_8, NF_8, NF_8 - 2), True),
    ((NF_8, NF_8, NF_8, NF_8 + 3), False), ((NF_8, NF_8, NF_8, NF_8 - 3), False),
    ((NF_8 // 2,), False), ((NF_8 * 2,), False),
])
def test_count_must_lie_within_two(tmp_path, counts, locks):
    # Every run of four consecutive counts adds up to the same 256-cycle sum
    outputs = simulate(tmp_path, Stimulus().add(600, counts=counts))
    offset = sum(counts * (4 // len(counts))) - NF_32
    shown = "asserted" if first(outputs, "lock") is not None else "never asserted"
    print(f"256-cycle sums off by {offset}: lock {shown}", flush=True)
    assert (first(outputs, "lock") is not None) == locks


@pytest.mark.parametrize("early_count, locks", [(40, True), (24, True), (41, False), (23, False), (64, False),
                                                (0, False)])
def test_balance_must_lie_within_sixteen(tmp_path, early_count, locks):
    outputs = simulate(tmp_path, Stimulus().add(600, early=balanced_pattern(early_count)))
    assert (first(outputs, "lock") is not None) == locks


@pytest.mark.parametrize("steps, lost_at", [
    ((2,), 383), ((-2,), 383), ((1, 1), 447), ((-1, -1), 447), ((1, -1, 1, -1), None), ((1, 0, 0, -1, 0, 1), None),
])
def test_loss_when_the_counts_since_lock_drift_beyond_one_and_a_half(tmp_path, steps, lost_at):
    # Counts off N.f x 8 by the steps, one a window from the sixth, which ends at 383. A phase that holds moves the
    # sum of the counts since lock by one count at most; two counts is a drift of at least 8 DCO periods.
    counts = (NF_8,) * 5 + tuple(NF_8 + step for step in steps) + (NF_8,) * 20
    outputs = simulate(tmp_path, Stimulus().add(64 * len(counts), counts=counts))
    print(f"counts off by {steps} after lock: loss at {first(outputs, 'loss')}", flush=True)
    assert first(outputs, "lock") == 255
    assert first(outputs, "loss") == lost_at
    if lost_at is None:
        assert all(out["lock"] for out in outputs[255:])
    else:
        assert outputs[lost_at]["lock"] == 0


@pytest.mark.parametrize("counts, lost_at", [((120, 121), None), ((121, 120), None), ((121,), 511), ((120,), 511)])
def test_drift_takes_the_fraction_of_n_f(tmp_path, counts, lost_at):
    # At 15.0625, N.f x 8 is 120.5: counts alternating 120 and 121 hold the phase, while every count 121 (or 120)
    # drifts half a count a window, 1.5 counts at 447 (not yet lost) and 2 at 511
    outputs = simulate(tmp_path, Stimulus().add(64 * 24, counts=counts), nf=0x0F1000)
    print(f"counts {counts} at 15.0625: lock at {first(outputs, 'lock')}, loss at {first(outputs, 'loss')}",
          flush=True)
    assert first(outputs, "lock") == 255
    assert first(outputs, "loss") == lost_at


@pytest.mark.parametrize("offset, lost", [(5, True), (-5, True), (4, False), (-4, False)])
def test_loss_beyond_four_counts_in_1024_cycles(tmp_path, offset, lost):
    # Counts off by one in as many of the ten windows before the shift as the offset, the last of windows 0 to 9.
    # Lock comes at 831, the first count after the two blocks that end in tracking at 703 and 767, with the 256-cycle
    # sum of windows 9 to 12 off by one. The counts since lock hold, so only the 1024-cycle sum of windows 0 to 15,
    # at 1023, sees the offset.
    step = 1 if offset > 0 else -1
    before = [NF_8] * (10 - abs(offset)) + [NF_8 + step] * abs(offset)
    stimulus = Stimulus().add(640, counts=tuple(before), tracking=0).add(800)
    outputs = simulate(tmp_path, stimulus)
    print(f"1024-cycle sum off by {offset}: loss at {first(outputs, 'loss')}", flush=True)
    assert first(outputs, "lock") == 831
    if lost:
        assert first(outputs, "loss") == 1023
        assert outputs[1023]["lock"] == 0
    else:
        assert first(outputs, "loss") is None
        assert all(out["lock"] for out in outputs[831:])


@pytest.mark.parametrize("early_count", [64, 57, 49, 15, 7, 0])
def test_runs_of_one_sign_keep_lock(tmp_path, early_count):
    # A phase that stays a few ps on one side gives whole blocks of one sign while the counts hold
    stimulus = Stimulus().add(320).add(64 * 8, early=balanced_pattern(early_count)).add(64)
    outputs = simulate(tmp_path, stimulus)
    assert first(outputs, "lock") == 255
    assert first(outputs, "loss") is None
    assert all(out["lock"] for out in outputs[255:])


def test_loss_stays_until_cleared(tmp_path):
    # A count two off at 383 sets loss; lock returns with the counts, and loss stays until CLEAR
    stimulus = Stimulus().add(320).add(64, counts=(NF_8 + 2,)).add(1600).add(20, clear_at=(5,))
    outputs = simulate(tmp_path, stimulus)
    relock = first(outputs[384:], "lock")
    print(f"loss at {first(outputs, 'loss')}, lock again {relock} cycles later", flush=True)
    assert first(outputs, "loss") == 383
    assert relock is not None
    assert all(out["loss"] for out in outputs[383:1984 + 5])
    assert outputs[1984 + 5]["loss"] == 0
    assert outputs[-1]["loss"] == 0


def test_restart_masks_loss(tmp_path):
    # Counts far off while the sequencer holds the detector, then exact again
    stimulus = Stimulus().add(320).add(64, counts=(NF_8 + 8,), enable=0).add(64 * 8)
    outputs = simulate(tmp_path, stimulus)
    assert first(outputs, "lock") == 255
    assert outputs[320]["lock"] == 0
    assert all(out["loss"] == 0 for out in outputs)
    assert first(outputs[384:], "lock") is not None


@pytest.mark.parametrize("integral, flag", [(31, 1), (32, 0), (512, 0), (991, 0), (992, 1), (0, 1), (1023, 1)])
def test_headroom_within_32_codes_of_either_end(tmp_path, integral, flag):
    outputs = simulate(tmp_path, Stimulus().add(4, integral=integral))
    assert outputs[-1]["headroom"] == flag


def test_headroom_off_while_the_loop_is_held(tmp_path):
    outputs = simulate(tmp_path, Stimulus().add(4, integral=0, enable=0))
    assert outputs[-1]["headroom"] == 0
