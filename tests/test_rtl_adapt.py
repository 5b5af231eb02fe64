"""Gain adaptation in Icarus"""

import pytest

from rtl_bench import run, values

BENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int MODE       = 0;
    parameter int ADAPT      = 1;
    parameter int TRACKING   = 1;
    parameter int SCALE_TRIM = 256;
    parameter int KP         = 1024;
    parameter int KI         = 16;
    parameter int CYCLES     = 4200;

    logic               ref_d = 0, rst_n = 1, adapt = ADAPT, tracking = 0, load = 0, early = 0;
    logic [15:0]        scale_trim = SCALE_TRIM;
    logic [10:0]        goal = 53;
    logic [15:0]        kp = KP, ki = KI;
    logic [15:0]        kp_active, ki_active, scale;
    logic signed [15:0] perturb;
    logic [15:0]        scale_seen = 0;
    logic               pushed = 0;
    int                 pushes = 0, wrong = 0;

    pll_gain_adapt dut (.*);

    initial begin
        #1 rst_n = 0;
        #4 rst_n = 1;
        #5 ref_d = 1; #1 load = 1; #9 ref_d = 0;
        #10 ref_d = 1; #1 load = 0; tracking = TRACKING; #9 ref_d = 0;
        for (int k = 0; k < CYCLES; k++) begin
            // Answer the perturbation of the edge before, as a detector would
            case (MODE)
                0: early = pushed;
                1: early = !pushed;
                default: early = k[0];
            endcase
            #9;
            pushed = perturb > 0;
            if (perturb != 0) begin
                pushes++;
                if (perturb != (pushed ? 16'(kp_active >> 1) : -16'(kp_active >> 1))) wrong++;
            end
            #1 ref_d = 1;
            #1 if (scale != scale_seen) begin
                $display("SCALE %0d %0d %0d %0d", k, scale, kp_active, ki_active);
                scale_seen = scale;
            end
            #9 ref_d = 0;
        end
        #1 $display("LAST %0d %0d %0d %0d %0d", scale, kp_active, ki_active, pushes, wrong);
        $display("END");
        $finish(0);
    end
endmodule
"""


def scaled(gain, scale):
    return max(1, min(0xFFFF, (gain * scale + 128) >> 8))


def expected_scales(start, windows, up):
    """Scale after each window when every correlation lies on one side of the goal."""
    low, high = start >> 2, min(start << 2, 0xFFFF)
    scales, scale = [], start
    for _ in range(windows):
        scale = min(high, scale + (scale >> 5)) if up else max(low, scale - (scale >> 5))
        scales.append(scale)
    return scales


def simulate(tmp_path, **params):
    records = run(BENCH, ["pll_gain_adapt"], tmp_path, ("SCALE", "LAST"), params)
    last, = values(records, "LAST")
    return values(records, "SCALE"), dict(zip(("scale", "kp", "ki", "pushes", "wrong"), last))


@pytest.mark.parametrize("mode, up", [(0, False), (1, True)])
def test_scale_steps_toward_the_goal(tmp_path, mode, up):
    changes, last = simulate(tmp_path, MODE=mode, CYCLES=4200)
    scales = [scale for _, scale, _, _ in changes][1:]
    print(f"{'correlated' if mode == 0 else 'anticorrelated'} decisions: scales {scales}", flush=True)
    assert scales == expected_scales(256, 4, up)
    assert (last["kp"], last["ki"]) == (scaled(1024, last["scale"]), scaled(16, last["scale"]))
    assert last["pushes"] > 4000 and last["wrong"] == 0


@pytest.mark.parametrize("mode, bound", [(0, 64), (1, 1024)])
def test_scale_stays_within_four_times_the_trim(tmp_path, mode, bound):
    changes, last = simulate(tmp_path, MODE=mode, CYCLES=1025 * 80)
    print(f"after 80 windows: scale {last['scale']} against the bound {bound}", flush=True)
    assert last["scale"] == bound


@pytest.mark.parametrize("adapt, tracking", [(0, 1), (1, 0)])
def test_off_means_no_perturbation_and_the_trimmed_gains(tmp_path, adapt, tracking):
    changes, last = simulate(tmp_path, MODE=1, ADAPT=adapt, TRACKING=tracking, SCALE_TRIM=300, CYCLES=3000)
    assert last["pushes"] == 0
    assert (last["scale"], last["kp"], last["ki"]) == (300, scaled(1024, 300), scaled(16, 300))


def test_gains_saturate(tmp_path):
    changes, last = simulate(tmp_path, ADAPT=0, SCALE_TRIM=0xFFFF, KP=0xFFFF, KI=1, CYCLES=4)
    assert (last["kp"], last["ki"]) == (0xFFFF, scaled(1, 0xFFFF)) == (0xFFFF, 256)
    changes, last = simulate(tmp_path, ADAPT=0, SCALE_TRIM=1, KP=100, KI=1, CYCLES=4)
    assert (last["kp"], last["ki"]) == (1, 1)
