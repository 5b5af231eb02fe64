"""Gain trim model against pll_gain_trim in Icarus"""

from pathlib import Path

import pytest

from model import trim
from model.plant import BandTable, read_dco_case
from rtl_bench import run, values

CASES = Path(__file__).resolve().parent / "cases"

# Serve the counts that the model's own trim asked for, in order, and print every request
BENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int BAND_START = 5;
    parameter int NF         = 'h0f2000;
    parameter int NF_NEW     = 0;
    parameter int INTEGRAL   = 512;
    parameter int KREF       = 864;
    parameter int LOW        = 188;
    parameter int HIGH       = 835;
    parameter int SERVED     = 6;

    logic               ref_d = 0, rst_n = 1, start = 0, retarget = 0, done = 0;
    logic [3:0]         band_start = BAND_START;
    logic [20:0]        nf = NF, nf_old = NF;
    logic [9:0]         integral = INTEGRAL;
    logic [11:0]        kref = KREF;
    logic [9:0]         window_low = LOW, window_high = HIGH;
    logic [15:0]        count = 0;
    logic [3:0]         band;
    logic [9:0]         code;
    logic               restart, ready, fail, in_band;
    logic [1:0]         window;
    logic signed [11:0] preset, difference;
    logic [15:0]        scale;
    logic [15:0]        counts [0:7];
    int                 next = 0;
    int                 wait_cycles = -1;

    pll_gain_trim dut (.*);

    always #10 ref_d = ~ref_d;

    always @(posedge ref_d) begin
        done <= 0;
        if (restart)
            wait_cycles = 3;
        else if (wait_cycles > 0)
            wait_cycles = wait_cycles - 1;
        else if (wait_cycles == 0) begin
            $display("SERVE %0d %0d %0d %0d", band, code, window, counts[next]);
            count <= counts[next];
            done <= 1;
            next = next + 1;
            wait_cycles = -1;
        end
    end

    initial begin
        $readmemh("counts.mem", counts);
        #1 rst_n = 0;
        #4 rst_n = 1;
        @(posedge ref_d); #1 start = 1;
        @(posedge ref_d); #1 start = 0;
        for (int k = 0; k < 20000 && !ready; k++) @(posedge ref_d);
        #1 $display("RESULT %0d %0d %0d %0d %0d %0d %0d %0d", ready, fail, band, preset, difference, scale, code,
                    next);
        if (NF_NEW != 0 && ready && !fail) begin
            nf = NF_NEW;
            @(posedge ref_d); #1 retarget = 1;
            @(posedge ref_d); #1 retarget = 0;
            for (int k = 0; k < 200 && !ready; k++) @(posedge ref_d);
            #1 $display("MOVE %0d %0d %0d %0d %0d", ready, band, preset, in_band, code);
        end
        $display("END");
        $finish(0);
    end
endmodule
"""


def table(corner, scale=1.0):
    _, measured, dnl = read_dco_case(CASES / f"logic_dco_{corner}.txt")
    return BandTable(measured, dnl, scale)


def simulate(tmp_path, result, band_start, nf, nf_new=0, integral=512, window=trim.WINDOW):
    counts = [served[3] for served in result.windows]
    files = {"counts.mem": "".join(f"{value:04x}\n" for value in counts + [0] * (8 - len(counts)))}
    params = dict(BAND_START=band_start, NF=nf, NF_NEW=nf_new, INTEGRAL=integral, LOW=window[0], HIGH=window[1])
    records = run(BENCH, ["pll_gain_trim"], tmp_path, ("SERVE", "RESULT", "MOVE"), params, files)
    served = values(records, "SERVE")
    got, = values(records, "RESULT")
    moves = values(records, "MOVE")
    return served, dict(zip(("ready", "fail", "band", "preset", "difference", "scale", "code", "served"), got)), moves


def compare(tmp_path, result, band_start, nf, **options):
    served, got, moves = simulate(tmp_path, result, band_start, nf, **options)
    asked = [(band, code, trim.WINDOW_CODES[cycles], value) for band, code, cycles, value in result.windows]
    assert [tuple(fields) for fields in served] == asked
    assert got["ready"] == 1
    assert (got["fail"], got["band"], got["difference"]) == (int(result.fail), result.band, result.difference)
    if result.difference > 0:
        assert got["preset"] == result.preset
    if not result.fail:
        assert got["scale"] == result.scale
        assert got["code"] == result.preset
    return got, moves


CHANNELS = [12.0, 12.015625, 13.5, 15.125, 15.1328125, 15.375, 16.0]


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
@pytest.mark.parametrize("ratio", CHANNELS)
def test_trim_matches_rtl_on_band_tables(tmp_path, corner, ratio):
    bands = table(corner)
    nf = trim.nf_word(ratio)
    result = trim.calibrate(bands, ratio)
    start = result.windows[0][0]
    print(f"{corner} N.f {ratio}: band {result.band}, preset {result.preset}, difference {result.difference}, "
          f"scale {result.scale / 256:.3f}, {result.moves} band moves", flush=True)
    compare(tmp_path, result, start, nf)


@pytest.mark.parametrize("start, moves", [(3, 1), (7, 1), (5, 0)])
def test_trim_moves_a_band_like_rtl(tmp_path, start, moves):
    # Start beside the band that the search keeps, so that the first preset misses the window on either side
    bands = table("tt")
    nf = trim.nf_word(15.125)
    count = lambda band, code, cycles: trim.monitor_count(bands.freq(band, code), cycles)
    result = trim.gain_trim(count, start, nf)
    print(f"start band {start}: kept band {result.band} at {result.preset} after {result.moves} moves", flush=True)
    assert result.moves == moves
    compare(tmp_path, result, start, nf)


@pytest.mark.parametrize("nf_new", [15.375, 14.5, 16.0])
def test_retarget_matches_rtl(tmp_path, nf_new):
    bands = table("tt")
    nf = trim.nf_word(15.125)
    result = trim.calibrate(bands, 15.125)
    got, moves = compare(tmp_path, result, result.windows[0][0], nf, nf_new=trim.nf_word(nf_new), integral=600)
    moved = trim.retarget_preset(trim.nf_word(nf_new), nf, 600, result.difference)
    (ready, band, preset, in_band, code), = moves
    print(f"15.125 to {nf_new}: preset {moved}", flush=True)
    assert (ready, band, preset, code) == (1, result.band, moved, moved & 0x3FF)
    assert in_band == int(trim.WINDOW[0] <= moved <= trim.WINDOW[1])


def test_falling_gain_fails_like_rtl(tmp_path):
    nf = trim.nf_word(15.125)
    result = trim.gain_trim(lambda band, code, cycles: 5000 - code, 5, nf)
    assert result.fail and result.difference < 0
    compare(tmp_path, result, 5, nf)


# Known answers of the arithmetic

def test_scale_is_expected_over_measured():
    # kref 54.0 at 16.0 expects 54 counts, so a DCO at half that gain gets scale 2.0 (512)
    nf = trim.nf_word(16.0)
    assert trim.expected_difference(864, nf) == 864
    assert trim.gain_scale(864, nf, 27) == 512
    assert trim.gain_scale(864, nf, 54) == 256
    assert trim.gain_scale(864, nf, 108) == 128


def test_preset_sign_follows_the_error_either_way():
    nf = trim.nf_word(15.125)
    target = nf >> 5
    # 2 counts a code, lower window 20 counts short of N.f x 128: 10 codes up, and 10 down when over
    assert trim.trim_preset(nf, 512, (target - 320) // 16, 256) == 512 - 64 + 10
    assert trim.trim_preset(nf, 512, (target + 320) // 16, 256) == 512 - 64 - 10


def test_active_gain_rounds_and_limits():
    assert trim.active_gain(1024, 256) == 1024
    assert trim.active_gain(1024, 512) == 2048
    assert trim.active_gain(1, 1) == 1
    assert trim.active_gain(65535, 65535) == 0xFFFF
    assert trim.active_gain(3, 128) == 2


def test_monitor_count_known_answer():
    # 756.25 MHz over 1024 cycles of 20 ns is 15488 DCO periods, 1936 edges of DCO/8
    assert trim.monitor_count(756.25e6, 1024) == 1936
    assert trim.monitor_count(756.25e6 * 2, 1024) == 3872


@pytest.mark.parametrize("bad", [dict(cycles=100), dict(freq=0.0), dict(freq=float("nan"))])
def test_monitor_count_refuses_garbage(bad):
    with pytest.raises(ValueError):
        trim.monitor_count(bad.get("freq", 7e8), bad.get("cycles", 64))


def test_trim_refuses_garbage():
    with pytest.raises(ValueError):
        trim.gain_trim(lambda band, code, cycles: -1, 5, trim.nf_word(15.125))
    with pytest.raises(ValueError):
        trim.gain_trim(lambda band, code, cycles: 100, 5, trim.nf_word(15.125), window=(500, 400))
    with pytest.raises(ValueError):
        trim.nf_word(16.5)
