"""Gain adaptation model against pll_gain_adapt in Icarus"""

import numpy as np
import pytest

from model.adapt import GainAdapt
from rtl_bench import run, values

# Apply one decision and one gear a cycle from files, and print the outputs after every edge
BENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int SCALE_TRIM = 230;
    parameter int KP         = 1024;
    parameter int KI         = 16;
    parameter int GOAL       = 40;
    parameter int ADAPT      = 1;
    parameter int CYCLES     = 4;

    logic               ref_d = 0, rst_n = 1, adapt = ADAPT, tracking = 0, load = 0, early = 0;
    logic [15:0]        scale_trim = SCALE_TRIM;
    logic [10:0]        goal = GOAL;
    logic [15:0]        kp = KP, ki = KI;
    logic [15:0]        kp_active, ki_active, scale;
    logic signed [15:0] perturb;
    logic               decisions [0:8191];
    logic               gears [0:8191];

    pll_gain_adapt dut (.*);

    initial begin
        $readmemb("early.mem", decisions, 0, CYCLES - 1);
        $readmemb("gear.mem", gears, 0, CYCLES - 1);
        #1 rst_n = 0;
        #4 rst_n = 1;
        for (int k = 0; k < 4; k++) begin
            #5 ref_d = 1; #5 ref_d = 0;
        end
        #5 ref_d = 1; #1 load = 1; #4 ref_d = 0;
        #5 ref_d = 1; #1 load = 0; #4 ref_d = 0;
        for (int k = 0; k < 4; k++) begin
            #5 ref_d = 1; #5 ref_d = 0;
        end
        for (int k = 0; k < CYCLES; k++) begin
            early = decisions[k];
            tracking = k > 0 && gears[k - 1];
            #4 $display("BEFORE %0d %0d %0d %0d", k, perturb, kp_active, ki_active);
            #1 ref_d = 1;
            #5 ref_d = 0;
        end
        #1 $display("LAST %0d %0d %0d", scale, kp_active, ki_active);
        $display("END");
        $finish(0);
    end
endmodule
"""


def model_outputs(early, gear, scale_trim, kp=1024, ki=16, goal=40, enabled=True):
    adapt = GainAdapt(kp, ki, scale_trim, goal, enabled)
    # Settle the alternating multiplier as the bench does before the first decision
    for _ in range(4):
        adapt.clock(False, False)
    rows = []
    for k, (decision, shifted) in enumerate(zip(early, gear)):
        rows.append([k, adapt.perturb(), adapt.kp_active, adapt.ki_active])
        adapt.clock(bool(decision), bool(shifted))
    return rows, [adapt.scale, adapt.kp_active, adapt.ki_active], adapt


def compare(tmp_path, early, gear, scale_trim, goal=40, enabled=True):
    files = {"early.mem": "".join(f"{int(bit)}\n" for bit in early),
             "gear.mem": "".join(f"{int(bit)}\n" for bit in gear)}
    params = dict(SCALE_TRIM=scale_trim, GOAL=goal, ADAPT=int(enabled), CYCLES=len(early))
    records = run(BENCH, ["pll_gain_adapt"], tmp_path, ("BEFORE", "LAST"), params, files)
    rows, last, adapt = model_outputs(early, gear, scale_trim, goal=goal, enabled=enabled)
    got = values(records, "BEFORE")
    mismatched = [k for k, (a, b) in enumerate(zip(got, rows)) if a != b]
    print(f"{len(rows)} edges, scale {scale_trim} to {last[0]}, first mismatch "
          f"{mismatched[0] if mismatched else 'none'}", flush=True)
    assert len(got) == len(rows)
    assert not mismatched
    assert values(records, "LAST") == [last]
    return adapt


@pytest.mark.parametrize("share, direction", [(0.9, -1), (0.1, +1)])
def test_adaptation_matches_rtl_every_edge(tmp_path, share, direction):
    # Decisions that follow the perturbation in most cycles push the scale down, the other way up
    rng = np.random.default_rng(7)
    cycles = 5000
    gear = np.ones(cycles, dtype=bool)
    gear[:20] = False
    rows, _, probe = model_outputs(np.zeros(cycles), gear, 230)
    pushes = np.array([row[1] > 0 for row in rows])
    follow = rng.uniform(size=cycles) < share
    early = np.where(follow, np.roll(pushes, 1), ~np.roll(pushes, 1))
    adapt = compare(tmp_path, early, gear, 230)
    assert len(adapt.scales) == 4
    assert all(np.sign(np.diff([230] + adapt.scales)) == direction)


def test_adaptation_off_matches_rtl(tmp_path):
    rng = np.random.default_rng(3)
    early = rng.uniform(size=1500) < 0.5
    adapt = compare(tmp_path, early, np.ones(1500, dtype=bool), 300, enabled=False)
    assert adapt.scales == [] and adapt.perturb() == 0


def test_scale_limits_and_step():
    adapt = GainAdapt(1024, 16, 256)
    assert (adapt.scale_low, adapt.scale_high) == (64, 1024)
    adapt.step_scale(100)
    assert adapt.scale == 248
    adapt.step_scale(0)
    assert adapt.scale == 255
    adapt.step_scale(40)
    assert adapt.scale == 255
    for _ in range(200):
        adapt.step_scale(0)
    assert adapt.scale == 1024


def test_adaptation_refuses_garbage():
    for bad in (dict(kp=0), dict(scale_trim=0), dict(goal=0), dict(goal=4096)):
        arguments = dict(kp=1024, ki=16, scale_trim=256, goal=40) | bad
        with pytest.raises(ValueError):
            GainAdapt(**arguments)
