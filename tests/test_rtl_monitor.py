"""Frequency monitor in Icarus"""

import pytest

from rtl_bench import parse, run, values

BENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int PERIOD_PS = 5310;
    parameter int STEP_PS   = 5310;
    parameter int WINDOW    = 0;
    parameter int WINDOWS   = 6;

    logic        clk_mon = 0, ref_d = 0, rst_n = 1, restart = 0;
    logic [1:0]  window = WINDOW;
    logic [15:0] count;
    logic        done;
    real         half = PERIOD_PS / 2000.0;
    int          cycle = 0, seen = 0;
    logic        restarted = 0;

    pll_freq_monitor dut (.*);

    always #10 ref_d = ~ref_d;
    always #(half) clk_mon = ~clk_mon;

    // Count edges and report every window
    always @(posedge ref_d) begin
        cycle <= cycle + 1;
        if (done && restarted) begin
            $display("COUNT %0d %0d", cycle, count);
            seen = seen + 1;
            if (seen == WINDOWS) begin
                $display("END");
                $finish(0);
            end
        end
        if (cycle > 40000) begin
            $display("END");
            $finish(0);
        end
    end

    // Change the clock and restart, as a band change does
    initial begin
        #1 rst_n = 0;
        #34 rst_n = 1;
        repeat (300) @(posedge ref_d);
        #1 restart = 1;
        half = STEP_PS / 2000.0;
        restarted = 1;
        $display("RESTART %0d", cycle);
        @(posedge ref_d);
        #1 restart = 0;
    end
endmodule
"""

LENGTHS = (64, 256, 1024, 2048)
SETTLE = 8


def monitor(tmp_path, period_ps, window, windows=6, step_ps=None):
    params = {"PERIOD_PS": period_ps, "STEP_PS": step_ps or period_ps, "WINDOW": window, "WINDOWS": windows}
    records = run(BENCH, ["pll_freq_monitor"], tmp_path, ("COUNT", "RESTART"), params)
    restart = values(records, "RESTART")
    counts = values(records, "COUNT")
    if len(restart) != 1:
        raise RuntimeError("the monitor was not restarted")
    return restart[0][0], [(cycle, count) for cycle, count in counts if cycle > restart[0][0]]


@pytest.mark.parametrize("window", range(4))
@pytest.mark.parametrize("period_ps", [5310, 13338])
def test_counts_within_one_of_the_edges(tmp_path, window, period_ps):
    length = LENGTHS[window]
    expected = length * 20000 / period_ps
    restart, counts = monitor(tmp_path, period_ps, window, windows=4 if window < 2 else 3)
    print(f"clk_mon {period_ps} ps over {length} cycles: {[count for _, count in counts]}, expected {expected:.2f}",
          flush=True)
    assert len(counts) >= 2

    # Allow one count of quantisation and one lost in the crossing
    # The bench's clk_mon edges meet ref_d edges exactly now and then, where Icarus may take either value.
    for _, count in counts:
        assert abs(count - expected) < 2

    # Back-to-back windows lose nothing between them
    total = sum(count for _, count in counts)
    assert abs(total - len(counts) * expected) < 2

    # The first window ends SETTLE + length edges after the restart edge, the others follow without a gap
    assert counts[0][0] == restart + SETTLE + length + 1
    assert all(later - earlier == length for (earlier, _), (later, _) in zip(counts, counts[1:]))


@pytest.mark.parametrize("before, after", [(5310, 13338), (13338, 5310)])
def test_first_window_after_a_step_sees_the_new_clock(tmp_path, before, after):
    restart, counts = monitor(tmp_path, before, 0, windows=8, step_ps=after)
    expected = 64 * 20000 / after
    print(f"step from {before} to {after} ps: first count {counts[0][1]}, expected {expected:.2f}", flush=True)
    assert abs(counts[0][1] - expected) < 2


def test_garbled_output_fails():
    with pytest.raises(ValueError):
        parse("COUNT 12 x\nEND\n", ("COUNT",))
    with pytest.raises(ValueError):
        parse("SOMETHING 1\nEND\n", ("COUNT",))
    with pytest.raises(RuntimeError):
        parse("COUNT 12 13\n", ("COUNT",))


def test_missing_module_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run(BENCH, ["pll_no_such_module"], tmp_path, ("COUNT",))
