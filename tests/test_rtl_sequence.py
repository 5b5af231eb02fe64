"""Sequencer through pll_logic around a behavioural DCO in Icarus"""

import pytest

from rtl_bench import run, synthesise, values

# The plant is a linear DCO per band, a counter of the accumulator's 12 + n + delta/32 periods, a sign detector with
# seeded Gaussian noise, and DCO/8 on clk_mon. A DAC change reaches the counter 4.5 ns into the count, as in the loop.
BENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int SCALE_PPM = 1000000;
    parameter int NOISE_FS  = 8000;
    parameter int SEED      = 1;

    logic        ref_clk = 0, ref_d = 0, rst_n = 1, early = 0, fdiv = 0, clk_mon = 0;
    logic        pclk = 0, presetn = 1, psel = 0, penable = 0, pwrite = 0;
    logic [7:0]  paddr = 0;
    logic [31:0] pwdata = 0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        en, div_rst_n, plus1, lock, cal_fail, headroom, gear;
    logic [3:0]  band;
    logic [9:0]  dac;
    logic [4:0]  target;
    logic [2:0]  n;
    int          seed = SEED, cycle = 0;
    real         period, t_rise, f_start, length;
    logic [4:0]  target_before, step;
    logic [3:0]  state_seen = 0;
    logic        lock_seen = 0;

    pll_logic dut (.*);

    always #10 ref_clk = ~ref_clk;
    always @(ref_clk) ref_d <= #4 ref_clk;
    always #5 pclk = ~pclk;

    function automatic real mhz(input logic [3:0] b, input logic [9:0] c);
        return SCALE_PPM * 1e-6 * 931.0 * (0.935 ** b) * (1.0 + 0.27 * c / 1023.0);
    endfunction

    // DCO/8
    initial forever begin
        if (en) begin
            #(4000.0 / mhz(band, dac));
            clk_mon = ~clk_mon;
        end else begin
            clk_mon = 0;
            @(posedge en);
        end
    end

    // Counter of 12 + n + delta/32 periods from the accumulator's outputs, started as the core starts it
    // The release flop and kit buffer (0.5 ns), the reset lead (0.25 ns), half a DCO period of wait for an
    // interpolator edge and the clk to fdiv delay (0.394 ns) put the first edge 5 to 6 ns after the reference edge.
    initial forever begin
        fdiv = 0;
        @(posedge div_rst_n);
        #(1.144 + 500.0 / mhz(band, dac));
        target_before = target;
        while (div_rst_n) begin
            fdiv = 1;
            t_rise = $realtime;
            f_start = mhz(band, dac);
            #0.1;
            step = 5'(target - target_before);
            length = 12 + n + (plus1 ? ((step == 0) ? 32 : step) : 0) / 32.0;
            target_before = target;
            #4.4;
            period = 4.5 + (length - 4.5 * f_start / 1000.0) * 1000.0 / mhz(band, dac);
            #(period / 2 - 4.5) fdiv = 0;
            #(period / 2);
        end
    end

    // Sign detector with noise
    always @(posedge ref_clk) begin
        real offset;
        offset = $realtime + NOISE_FS * 1e-6 * $dist_normal(seed, 0, 1000) / 1000.0 - t_rise;
        early <= div_rst_n && offset >= 0 && offset < period / 2;
    end

    // Report every change of state, lock and counter reset
    always @(posedge ref_d) begin
        cycle <= cycle + 1;
        #1;
        if (dut.state != state_seen) begin
            $display("STATE %0d %0d %0d %0d %0d", cycle, dut.state, band, dac, cal_fail);
            state_seen = dut.state;
        end
        if (lock != lock_seen) begin
            $display("LOCK %0d %0d", cycle, lock);
            lock_seen = lock;
        end
    end

    always @(div_rst_n) if (rst_n) $display("COUNTER %0d %0d %0d", cycle, div_rst_n, $rtoi($realtime * 1000) % 20000);

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(posedge pclk); #1 psel = 1; pwrite = 1; paddr = address; pwdata = data; penable = 0;
        @(posedge pclk); #1 penable = 1;
        @(posedge pclk); #1 psel = 0; penable = 0; pwrite = 0;
        $display("WRITE %0d %0d %0d", cycle, address, data);
    endtask

    task automatic read(input logic [7:0] address);
        logic [31:0] data;
        @(posedge pclk); #1 psel = 1; pwrite = 0; paddr = address; penable = 0;
        @(posedge pclk); #1 penable = 1;
        #1 data = prdata;
        @(posedge pclk); #1 psel = 0; penable = 0;
        $display("READ %0d %0d %0d", cycle, address, data);
    endtask

    task automatic outputs;
        $display("OUTPUTS %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", prdata, pready, pslverr, en,
                 div_rst_n, band, dac, target, n, plus1, lock, cal_fail, headroom, gear, fdiv);
    endtask

    task automatic settle(input int cycles, input int until_lock);
        for (int k = 0; k < cycles && !(until_lock && lock); k++) @(posedge ref_d);
    endtask

    initial begin
        #1 rst_n = 0; presetn = 0;
        #99 rst_n = 1; presetn = 1;
{operations}
        $display("END");
        $finish(0);
    end
endmodule
"""

KEYS = ("STATE", "LOCK", "COUNTER", "WRITE", "READ", "OUTPUTS")
MODULES = ["pll_logic", "pll_regs", "pll_sequencer", "pll_freq_monitor", "pll_band_search", "pll_gain_trim",
           "pll_gain_adapt", "pll_lock_detect", "pll_loop_filter", "pll_frac_accum"]
OFF, BIAS, SEARCH, TRIM, RELEASE, ACQUIRE, TRACK, RETARGET, FAIL = range(9)


def simulate(tmp_path, operations, sources=None, **params):
    lines = []
    for kind, *args in operations:
        if kind == "write":
            lines.append(f"        write(8'h{args[0]:02x}, 32'h{args[1]:08x});")
        elif kind == "read":
            lines.append(f"        read(8'h{args[0]:02x});")
        elif kind == "outputs":
            lines.append("        outputs();")
        elif kind == "settle":
            lines.append(f"        settle({args[0]}, {int(args[1])});")
        else:
            raise ValueError(f"unknown operation {kind}")
    records = run(BENCH.replace("{operations}", "\n".join(lines)), MODULES, tmp_path, KEYS, params, sources=sources)
    return {key: values(records, key) for key in KEYS}


def states(result):
    return [state for _, state, _, _, _ in result["STATE"]]


def nf_word(value):
    return round(value * 65536)


def start_up(nf):
    return [("write", 0x04, nf_word(nf)), ("write", 0x00, 0x3), ("settle", 6000, True), ("settle", 300, False)]


def test_outputs_known_after_reset(tmp_path):
    # A printed x or z fails the parse, so every output must be 0 or 1 here
    result = simulate(tmp_path, [("settle", 4, False), ("outputs",), ("write", 0x00, 0x3), ("settle", 20, False),
                                 ("outputs",)])
    first, running = result["OUTPUTS"]
    print(f"outputs after reset {first}, after run {running}", flush=True)
    assert first == [0, 1, 0, 0, 0, 0, 512, 0, 0, 0, 0, 0, 0, 0, 0]
    assert running[3] == 1 and running[4] == 0


def test_start_up_to_lock(tmp_path):
    result = simulate(tmp_path, start_up(15.125) + [("read", 0x14), ("read", 0x20)])
    path = states(result)
    changes = {state: cycle for cycle, state, _, _, _ in result["STATE"]}
    lock_cycle = next(cycle for cycle, value in result["LOCK"] if value == 1)
    print(f"states {path}, bias {changes[SEARCH] - changes[BIAS]} cycles, lock at cycle {lock_cycle} "
          f"({lock_cycle - changes[ACQUIRE]} after the release)", flush=True)
    assert path == [BIAS, SEARCH, TRIM, RELEASE, ACQUIRE, TRACK]
    assert changes[SEARCH] - changes[BIAS] == 64
    (_, _, status), (_, _, kdco) = result["READ"]
    preset = (kdco >> 16) & 0xFFF
    print(f"status {status:#010x}, band {(status >> 8) & 0xF}, preset {preset}", flush=True)
    assert status & 0b111111 == 0b010001
    assert (status >> 8) & 0xF == 5

    # Released once, on a ref_d edge, 4 ns after the reference edges at 10 ns in every 20
    assert [(value, phase) for _, value, phase in result["COUNTER"]] == [(1, 14000)]
    assert abs(preset - 517.3) < 4


def test_channel_change_in_band_keeps_the_counter(tmp_path):
    operations = start_up(15.125) + [("write", 0x04, nf_word(15.375)), ("settle", 20, False),
                                     ("settle", 3000, True), ("settle", 300, False), ("read", 0x14)]
    result = simulate(tmp_path, operations)
    written = result["WRITE"][-1][0]
    relock = next(cycle for cycle, value in result["LOCK"] if value == 1 and cycle > written)
    dropped = next(cycle for cycle, value in result["LOCK"] if value == 0 and cycle > written)
    print(f"15.125 to 15.375: lock dropped {dropped - written} and returned {relock - written} cycles after the write "
          f"({(relock - written) * 0.02:.1f} us)", flush=True)
    assert states(result)[6:] == [RETARGET, RELEASE, ACQUIRE, TRACK]
    assert len(result["COUNTER"]) == 1
    (_, _, status), = result["READ"]
    assert status & 0b11 == 0b01
    assert (status >> 8) & 0xF == 5
    assert relock - written < 500


def test_channel_change_out_of_band_resets_the_counter(tmp_path):
    operations = start_up(15.125) + [("write", 0x04, nf_word(12.5)), ("settle", 20, False),
                                     ("settle", 8000, True), ("settle", 300, False), ("read", 0x14)]
    result = simulate(tmp_path, operations)
    (_, _, status), = result["READ"]
    print(f"15.125 to 12.5: states {states(result)}, band {(status >> 8) & 0xF}", flush=True)
    assert states(result)[6:] == [RETARGET, SEARCH, TRIM, RELEASE, ACQUIRE, TRACK]
    assert [(value, phase) for _, value, phase in result["COUNTER"]] == [(1, 14000), (0, 14000), (1, 14000)]
    assert status & 0b11 == 0b01
    assert (status >> 8) & 0xF > 5


def test_write_during_trim_starts_the_search_again(tmp_path):
    operations = [("write", 0x04, nf_word(15.125)), ("write", 0x00, 0x3), ("settle", 1000, False),
                  ("write", 0x04, nf_word(13.0)), ("settle", 8000, True), ("settle", 300, False), ("read", 0x14),
                  ("read", 0x20)]
    result = simulate(tmp_path, operations)
    (_, _, status), (_, _, kdco) = result["READ"]
    print(f"N.f written in TRIM: states {states(result)}, band {(status >> 8) & 0xF}, preset {(kdco >> 16) & 0xFFF}",
          flush=True)
    assert states(result) == [BIAS, SEARCH, TRIM, SEARCH, TRIM, RELEASE, ACQUIRE, TRACK]
    assert status & 0b111 == 0b001
    assert [(value, phase) for _, value, phase in result["COUNTER"]] == [(1, 14000)]


def test_no_band_reaches_the_target(tmp_path):
    result = simulate(tmp_path, start_up(16.0) + [("read", 0x14)], SCALE_PPM=600000)
    (_, _, status), = result["READ"]
    print(f"800 MHz with the table x0.6: states {states(result)}, status {status:#010x}", flush=True)
    assert states(result)[-1] == FAIL
    assert result["STATE"][-1][4] == 1
    assert status & 0b101 == 0b100
    assert result["LOCK"] == [] and result["COUNTER"] == []


def test_run_cleared_turns_the_core_off(tmp_path):
    operations = start_up(15.125) + [("write", 0x00, 0x2), ("settle", 10, False), ("read", 0x14)]
    result = simulate(tmp_path, operations)
    (_, _, status), = result["READ"]
    assert states(result)[-1] == OFF
    assert status & 0x1 == 0 and (status >> 12) & 0xF == OFF
    assert result["COUNTER"][-1][1] == 0


def test_netlist_matches_rtl(tmp_path):
    # The generic netlist from Yosys runs the same start-up and two channel changes, record for record
    netlist = synthesise("pll_logic", MODULES, tmp_path)
    operations = start_up(15.125) + [("read", 0x14), ("read", 0x20), ("write", 0x04, nf_word(15.375)),
                                     ("settle", 20, False), ("settle", 3000, True), ("settle", 300, False),
                                     ("write", 0x04, nf_word(12.5)), ("settle", 20, False), ("settle", 8000, True),
                                     ("read", 0x14)]
    for name in ("rtl", "gates"):
        (tmp_path / name).mkdir()
    rtl = simulate(tmp_path / "rtl", operations)
    gates = simulate(tmp_path / "gates", operations, sources=[netlist])
    print(f"netlist of {netlist.stat().st_size} bytes: {len(gates['STATE'])} state changes, "
          f"{len(gates['LOCK'])} lock changes, {len(gates['READ'])} reads", flush=True)
    assert gates == rtl
    assert states(rtl)[-1] == TRACK
