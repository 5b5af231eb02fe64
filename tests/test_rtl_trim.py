"""Gain trim and band search in Icarus against their arithmetic"""

import pytest

from rtl_bench import run, values

TRIM_BENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int BAND_START  = 5;
    parameter int NF          = 'h0f2000;
    parameter int KREF        = 864;
    parameter int LOW         = 188;
    parameter int HIGH        = 835;
    parameter int NF_NEW      = 0;
    parameter int INTEGRAL    = 512;
    parameter int SPAN_PPM    = 270000;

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
    logic [31:0]        base_khz [0:15];
    int                 wait_cycles = -1;

    pll_gain_trim dut (.*);

    always #10 ref_d = ~ref_d;

    // Serve a count of DCO/8 a few cycles after each restart
    function automatic int edges(input int b, input int c, input int w);
        real mhz;
        int cycles;
        cycles = (w == 0) ? 64 : (w == 1) ? 256 : (w == 2) ? 1024 : 2048;
        mhz = base_khz[b] / 1000.0 * (1.0 + SPAN_PPM * 1e-6 * c / 1023.0);
        return $rtoi(mhz * cycles * 20.0 / 8000.0);
    endfunction

    always @(posedge ref_d) begin
        done <= 0;
        if (restart)
            wait_cycles = 3;
        else if (wait_cycles > 0)
            wait_cycles = wait_cycles - 1;
        else if (wait_cycles == 0) begin
            count <= edges(band, code, window);
            done <= 1;
            $display("SERVE %0d %0d %0d %0d", band, code, window, edges(band, code, window));
            wait_cycles = -1;
        end
    end

    initial begin
        $readmemh("bands.mem", base_khz);
        #1 rst_n = 0;
        #4 rst_n = 1;
        @(posedge ref_d); #1 start = 1;
        @(posedge ref_d); #1 start = 0;
        for (int k = 0; k < 20000 && !ready; k++) @(posedge ref_d);
        #1 $display("RESULT %0d %0d %0d %0d %0d %0d %0d", ready, fail, band, preset, difference, scale, code);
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

# Band table at tt, code 0 in kHz (DCO guide, Band table at tt)
TT_BASE_MHZ = [931, 860, 785, 733, 684, 645, 602, 572, 530, 507, 480, 461, 442, 426, 407, 394]
SPACING = 64
ESTIMATE = 40


def nf_word(value):
    return round(value * 65536)


def clip(value, low, high):
    return max(low, min(high, value))


# Arithmetic of the logic guide (Gain trim)

def centre_estimate(nf, count_mid):
    error = (nf >> 9) - 16 * count_mid
    return clip(512 + ((error * ESTIMATE) >> 4), SPACING, 1023 - SPACING)


def trim_preset(nf, centre, count_low, count_high):
    difference = clip(count_high - count_low, -2048, 2047)
    if difference <= 0:
        return None, difference
    error = (nf >> 5) - 16 * count_low
    offset = min((16 * abs(error) + difference) // (2 * difference), 2047)
    return clip(centre - SPACING + (offset if error >= 0 else -offset), -2048, 2047), difference


def gain_scale(kref, nf, difference):
    expected = (kref * (nf >> 9) + (1 << 10)) >> 11
    return min((32 * expected + difference) // (2 * difference), 0xFFFF)


def retarget_preset(nf_new, nf_old, integral, difference, low, high):
    step = nf_new - nf_old
    offset = min((abs(step) + 2 * difference) // (4 * difference), 2047)
    moved = clip(integral + (offset if step >= 0 else -offset), -2048, 2047)
    return moved, low <= moved <= high


def expected_trim(served, band_start, nf, kref, low, high):
    """Replay the trim on the counts that the bench served."""
    attempts, band = [], band_start
    for attempt in range(2):
        mid, lower, upper = served[3 * attempt: 3 * attempt + 3]
        centre = centre_estimate(nf, mid[3])
        assert (mid[0], mid[1], mid[2]) == (band, 512, 0)
        assert (lower[0], lower[1], lower[2]) == (band, centre - SPACING, 2)
        assert (upper[0], upper[1], upper[2]) == (band, centre + SPACING, 2)
        preset, difference = trim_preset(nf, centre, lower[3], upper[3])
        if preset is None:
            return {"fail": 1, "band": band, "difference": difference, "moves": attempt}
        attempts.append((band, preset, difference))
        below = preset < low
        if low <= preset <= high:
            break
        if attempt == 0:
            if (below and band == 15) or (not below and band == 0):
                break
            band = band + 1 if below else band - 1
    if len(attempts) == 2 and not (low <= attempts[1][1] <= high):
        first, second = attempts
        kept = first if abs(first[1] - 512) <= abs(second[1] - 512) else second
    else:
        kept = attempts[-1]
    band, preset, difference = kept
    result = {"band": band, "preset": preset, "difference": difference, "moves": len(attempts) - 1}
    if not 0 <= preset <= 1023:
        result["fail"] = 1
        return result
    result["fail"] = 0
    result["scale"] = gain_scale(kref, nf, difference)
    return result


def simulate_trim(tmp_path, base_mhz=TT_BASE_MHZ, **params):
    files = {"bands.mem": "".join(f"{round(value * 1000):08x}\n" for value in base_mhz)}
    records = run(TRIM_BENCH, ["pll_gain_trim"], tmp_path, ("SERVE", "RESULT", "MOVE"), params, files)
    result, = values(records, "RESULT")
    keys = ("ready", "fail", "band", "preset", "difference", "scale", "code")
    result = dict(zip(keys, result))
    moves = [dict(zip(("ready", "band", "preset", "in_band", "code"), move)) for move in values(records, "MOVE")]
    return values(records, "SERVE"), result, moves


def true_code(base_mhz, band, mhz, span=0.27):
    return (mhz / base_mhz[band] - 1) * 1023 / span


CASES = {
    "in window": dict(band_start=5, nf=15.125),
    "move to a slower band": dict(band_start=4, nf=13.5),
    "move to a faster band": dict(band_start=6, nf=15.125),
    "band 0 above its window": dict(band_start=0, nf=16.0, scale=0.695),
    "band 15 below its window": dict(band_start=15, nf=12.0, scale=1.484),
}


@pytest.mark.parametrize("name", CASES)
def test_trim_matches_its_arithmetic(tmp_path, name):
    case = CASES[name]
    base = [value * case.get("scale", 1.0) for value in TT_BASE_MHZ]
    nf = nf_word(case["nf"])
    served, got, _ = simulate_trim(tmp_path, base, BAND_START=case["band_start"], NF=nf)
    want = expected_trim(served, case["band_start"], nf, 864, 188, 835)
    print(f"{name}: band {got['band']}, preset {got['preset']}, difference {got['difference']}, "
          f"scale {got['scale']}, {want['moves']} band moves, fail {got['fail']}", flush=True)
    assert got["ready"] == 1
    assert got["fail"] == want["fail"]
    assert (got["band"], got["preset"], got["difference"]) == (want["band"], want["preset"], want["difference"])
    if not want["fail"]:
        assert got["scale"] == want["scale"]
        assert got["code"] == got["preset"]
        assert abs(got["preset"] - true_code(base, got["band"], 50 * case["nf"])) < 4


def test_trim_moves_toward_the_target(tmp_path):
    served, got, _ = simulate_trim(tmp_path, BAND_START=4, NF=nf_word(13.5))
    assert [serve[0] for serve in served] == [4, 4, 4, 5, 5, 5]
    served, got, _ = simulate_trim(tmp_path, BAND_START=6, NF=nf_word(15.125))
    assert [serve[0] for serve in served] == [6, 6, 6, 5, 5, 5]


def narrow_table(first_offset, second_offset):
    """Two bands around 756.25 MHz whose presets fall outside the window by the given codes."""
    base = list(TT_BASE_MHZ)
    target = 756.25
    base[7] = target / (1 + 0.27 * (835 + first_offset) / 1023)
    base[6] = target / (1 + 0.27 * (188 - second_offset) / 1023)
    return base


@pytest.mark.parametrize("first_offset, second_offset, kept", [(40, 90, 7), (90, 40, 6)])
def test_two_rejected_presets_keep_the_one_nearer_mid(tmp_path, first_offset, second_offset, kept):
    base = narrow_table(first_offset, second_offset)
    served, got, _ = simulate_trim(tmp_path, base, BAND_START=7, NF=nf_word(15.125))
    want = expected_trim(served, 7, nf_word(15.125), 864, 188, 835)
    print(f"presets {835 + first_offset} and {188 - second_offset} outside the window: kept band {got['band']} "
          f"at {got['preset']}", flush=True)
    assert want["moves"] == 1
    assert (got["band"], got["preset"], got["fail"]) == (want["band"], want["preset"], 0) == (kept, want["preset"], 0)
    assert len(served) == 6


def test_far_preset_does_not_wrap(tmp_path):
    # Band 7 would need code -3000 and saturates at -2048, band 8 needs code 950
    base = list(TT_BASE_MHZ)
    base[7] = 756.25 / (1 - 0.27 * 3000 / 1023)
    base[8] = 756.25 / (1 + 0.27 * 950 / 1023)
    served, got, _ = simulate_trim(tmp_path, base, BAND_START=7, NF=nf_word(15.125))
    want = expected_trim(served, 7, nf_word(15.125), 864, 188, 835)
    print(f"presets -2048 and {got['preset']}: kept band {got['band']}", flush=True)
    assert (got["band"], got["preset"], got["fail"]) == (want["band"], want["preset"], want["fail"])
    assert got["band"] == 8 and abs(got["preset"] - 950) < 4 and got["fail"] == 0


def test_no_band_reaches_the_target(tmp_path):
    base = [value * 0.6 for value in TT_BASE_MHZ]
    served, got, _ = simulate_trim(tmp_path, base, BAND_START=0, NF=nf_word(16.0))
    print(f"800 MHz above every band: fail {got['fail']}, preset {got['preset']}", flush=True)
    assert got["fail"] == 1 and got["ready"] == 1
    assert got["preset"] > 1023


def test_falling_dac_fails(tmp_path):
    served, got, _ = simulate_trim(tmp_path, BAND_START=5, NF=nf_word(15.125), SPAN_PPM=-100000)
    assert got["fail"] == 1 and got["difference"] <= 0


@pytest.mark.parametrize("nf_new, in_band", [(15.375, True), (14.5, True), (15.0, True), (16.0, False),
                                             (12.5, False)])
def test_retarget_from_the_integral(tmp_path, nf_new, in_band):
    served, got, moves = simulate_trim(tmp_path, BAND_START=5, NF=nf_word(15.125), NF_NEW=nf_word(nf_new),
                                       INTEGRAL=600)
    move, = moves
    moved, inside = retarget_preset(nf_word(nf_new), nf_word(15.125), 600, got["difference"], 188, 835)
    preset = move["preset"]
    print(f"15.125 to {nf_new}: preset {preset} from integral 600, in band {move['in_band']}", flush=True)
    assert move["ready"] == 1 and move["band"] == got["band"]
    assert (preset, move["in_band"]) == (moved, int(inside))
    assert bool(move["in_band"]) == in_band


SEARCH_BENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int NF = 'h0f2000;

    logic        ref_d = 0, rst_n = 1, start = 0, done = 0;
    logic [20:0] nf = NF;
    logic [15:0] count = 0;
    logic [3:0]  band;
    logic        restart, ready;
    logic [15:0] table_counts [0:15];
    int          wait_cycles = -1;

    pll_band_search dut (.*);

    always #10 ref_d = ~ref_d;

    always @(posedge ref_d) begin
        done <= 0;
        if (restart)
            wait_cycles = 2;
        else if (wait_cycles > 0)
            wait_cycles = wait_cycles - 1;
        else if (wait_cycles == 0) begin
            count <= table_counts[band];
            done <= 1;
            $display("SERVE %0d %0d", band, table_counts[band]);
            wait_cycles = -1;
        end
    end

    initial begin
        $readmemh("counts.mem", table_counts);
        #1 rst_n = 0;
        #4 rst_n = 1;
        @(posedge ref_d); #1 start = 1;
        @(posedge ref_d); #1 start = 0;
        for (int k = 0; k < 2000 && !ready; k++) @(posedge ref_d);
        #1 $display("RESULT %0d %0d", ready, band);
        $display("END");
        $finish(0);
    end
endmodule
"""


def expected_search(counts, nf):
    """Binary search at mid code, then the neighbour across the target, keeping the nearer."""
    fast = [(count << 13) > nf for count in counts]
    kept = 0
    for bit in (8, 4, 2, 1):
        if fast[kept | bit]:
            kept |= bit
    if not fast[kept] or kept == 15:
        return kept
    distance = [abs((count << 13) - nf) for count in counts]
    return kept + 1 if distance[kept + 1] < distance[kept] else kept


def simulate_search(tmp_path, counts, nf):
    files = {"counts.mem": "".join(f"{count:04x}\n" for count in counts)}
    records = run(SEARCH_BENCH, ["pll_band_search"], tmp_path, ("SERVE", "RESULT"), {"NF": nf}, files)
    (ready, band), = values(records, "RESULT")
    return values(records, "SERVE"), ready, band


def counts_at_mid(base_mhz):
    return [int(value * (1 + 0.27 * 512 / 1023) * 64 * 20 / 8000) for value in base_mhz]


@pytest.mark.parametrize("scale", [0.70, 0.75, 0.80, 0.85, 1.0, 1.3])
@pytest.mark.parametrize("mhz", [600, 703.125, 756.25, 800])
def test_search_matches_its_rule(tmp_path, scale, mhz):
    counts = counts_at_mid([value * scale for value in TT_BASE_MHZ])
    nf = nf_word(mhz / 50)
    served, ready, band = simulate_search(tmp_path, counts, nf)
    print(f"{mhz} MHz, table x{scale}: band {band} after {len(served)} windows", flush=True)
    assert ready == 1
    assert band == expected_search(counts, nf)
    assert len(served) <= 6


@pytest.mark.parametrize("above, below, kept", [(122, 119, 5), (124, 120, 6), (123, 121, 6)])
def test_search_keeps_the_nearer_band_either_side(tmp_path, above, below, kept):
    # Target N.f x 8 = 121.0 lies between band 5 (fast) and band 6 (slow)
    counts = [200 - 10 * band for band in range(16)]
    counts[5], counts[6] = above, below
    served, ready, band = simulate_search(tmp_path, counts, nf_word(15.125))
    print(f"counts {above} and {below} around 121: band {band}", flush=True)
    assert band == kept == expected_search(counts, nf_word(15.125))
    assert served[-1][0] == 6


@pytest.mark.parametrize("counts, kept", [([100] * 16, 0), ([300] * 16, 15)])
def test_search_at_the_table_ends(tmp_path, counts, kept):
    served, ready, band = simulate_search(tmp_path, counts, nf_word(15.125))
    assert (ready, band) == (1, kept)
