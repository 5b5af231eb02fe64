"""Lock detector in Icarus"""

import pytest

from rtl_bench import run, values

BENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int CYCLES = 1;

    logic        ref_d = 0, rst_n = 1, enable = 0, clear = 0, early = 0, done = 0, tracking = 0;
    logic [20:0] nf = 21'h0f2000;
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


def simulate(tmp_path, stimulus):
    records = run(BENCH, ["pll_lock_detect"], tmp_path, ("OUT",), {"CYCLES": len(stimulus.cycles)},
                  files={"stimulus.mem": stimulus.text()})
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


@pytest.mark.parametrize("offset, lost", [(5, True), (-5, True), (4, False), (-4, False)])
def test_loss_beyond_four_counts_in_1024_cycles(tmp_path, offset, lost):
    # One 64-cycle count off by the offset, in the 18th window
    stimulus = Stimulus().add(64 * 17).add(64, counts=(NF_8 + offset,)).add(200)
    outputs = simulate(tmp_path, stimulus)
    print(f"1024-cycle sum off by {offset}: loss at {first(outputs, 'loss')}", flush=True)
    assert first(outputs, "lock") == 255
    if lost:
        assert first(outputs, "loss") == 64 * 18 - 1
        assert outputs[64 * 18 - 1]["lock"] == 0
    else:
        assert first(outputs, "loss") is None
        assert all(out["lock"] for out in outputs[255:])


@pytest.mark.parametrize("early_count, lost", [(57, True), (7, True), (56, False), (8, False)])
def test_loss_beyond_48_of_64(tmp_path, early_count, lost):
    stimulus = Stimulus().add(320).add(64, early=balanced_pattern(early_count)).add(40)
    outputs = simulate(tmp_path, stimulus)
    assert first(outputs, "lock") == 255
    if lost:
        assert first(outputs, "loss") == 383
        assert outputs[383]["lock"] == 0
    else:
        assert first(outputs, "loss") is None


def test_loss_stays_until_cleared(tmp_path):
    stimulus = Stimulus().add(320).add(64, early=[1]).add(1600).add(20, clear_at=(5,))
    outputs = simulate(tmp_path, stimulus)
    relock = first(outputs[384:], "lock")
    print(f"loss at {first(outputs, 'loss')}, lock again {relock} cycles later", flush=True)
    assert first(outputs, "loss") == 383
    assert relock is not None
    assert all(out["loss"] for out in outputs[383:1984 + 5])
    assert outputs[1984 + 5]["loss"] == 0
    assert outputs[-1]["loss"] == 0


def test_restart_masks_loss(tmp_path):
    stimulus = Stimulus().add(320).add(64, early=[1], enable=0).add(64, early=[1])
    outputs = simulate(tmp_path, stimulus)
    assert first(outputs, "lock") == 255
    assert outputs[320]["lock"] == 0
    assert all(out["loss"] == 0 for out in outputs)


@pytest.mark.parametrize("integral, flag", [(31, 1), (32, 0), (512, 0), (991, 0), (992, 1), (0, 1), (1023, 1)])
def test_headroom_within_32_codes_of_either_end(tmp_path, integral, flag):
    outputs = simulate(tmp_path, Stimulus().add(4, integral=integral))
    assert outputs[-1]["headroom"] == flag


def test_headroom_off_while_the_loop_is_held(tmp_path):
    outputs = simulate(tmp_path, Stimulus().add(4, integral=0, enable=0))
    assert outputs[-1]["headroom"] == 0
