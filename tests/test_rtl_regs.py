"""Register block and its clock crossings in Icarus"""

import pytest

from rtl_bench import run, values

BENCH = """
`timescale 1ns / 1ps

module tb;
    logic        pclk = 0, presetn = 1, psel = 0, penable = 0, pwrite = 0;
    logic [7:0]  paddr = 0;
    logic [31:0] pwdata = 0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        ref_d = 0, rst_n = 1;
    logic        run, adapt, nf_write, clear_loss;
    logic [20:0] nf;
    logic [15:0] kp, ki;
    logic [4:0]  shift_bound;
    logic [9:0]  shift_limit;
    logic [11:0] kref;
    logic [9:0]  window_low, window_high;
    logic [10:0] goal;
    logic        lock = 0, loss = 0, cal_fail = 0, headroom = 0, gear = 0;
    logic [3:0]  band = 0, state = 0;
    logic [9:0]  dac = 0;
    logic [15:0] monitor_count = 0;
    logic [1:0]  monitor_window = 0;
    logic [11:0] difference = 0, preset = 0;
    logic [15:0] kp_active = 0, ki_active = 0, scale = 0;
    int          cycle = 0, nf_pulses = 0, clear_pulses = 0;
    logic [20:0] nf_seen = 21'h0f2000;

    pll_regs dut (.*);

    always #3.5 pclk = ~pclk;
    always #10 ref_d = ~ref_d;

    // Count the event pulses and note when N.f arrives
    always @(posedge ref_d) begin
        cycle <= cycle + 1;
        if (nf_write) nf_pulses++;
        if (clear_loss) clear_pulses++;
        if (nf != nf_seen) begin
            $display("ARRIVE %0d %0d", cycle, nf);
            nf_seen = nf;
        end
    end

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        logic error;
        @(posedge pclk); #1 psel = 1; pwrite = 1; paddr = address; pwdata = data; penable = 0;
        @(posedge pclk); #1 penable = 1;
        #1 error = pslverr && pready;
        @(posedge pclk); #1 psel = 0; penable = 0; pwrite = 0;
        $display("WRITE %0d %0d %0d %0d", cycle, address, data, error);
    endtask

    task automatic read(input logic [7:0] address);
        logic [31:0] data;
        logic error;
        @(posedge pclk); #1 psel = 1; pwrite = 0; paddr = address; penable = 0;
        @(posedge pclk); #1 penable = 1;
        #1 data = prdata;
        error = pslverr;
        @(posedge pclk); #1 psel = 0; penable = 0;
        $display("READ %0d %0d %0d", address, data, error);
    endtask

    task automatic show;
        $display("REF %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", run, adapt, nf, kp, ki, shift_bound,
                 shift_limit, kref, window_low, window_high, goal, nf_pulses, clear_pulses);
    endtask

    initial begin
        #1 presetn = 0; rst_n = 0;
        #19 presetn = 1; rst_n = 1;
        repeat (3) @(posedge ref_d);
{operations}
        $display("END");
        $finish(0);
    end
endmodule
"""

KEYS = ("WRITE", "READ", "REF", "ARRIVE")
REF_FIELDS = ("run", "adapt", "nf", "kp", "ki", "shift_bound", "shift_limit", "kref", "window_low", "window_high",
              "goal", "nf_pulses", "clear_pulses")
RESET = {0x00: 0x2, 0x04: 0x0F2000, 0x08: 1024, 0x0C: 16, 0x10: (512 << 16) | 4, 0x24: 864,
         0x28: (835 << 16) | 188, 0x2C: 40}
REF_RESET = {"run": 0, "adapt": 1, "nf": 0x0F2000, "kp": 1024, "ki": 16, "shift_bound": 4, "shift_limit": 512,
             "kref": 864, "window_low": 188, "window_high": 835, "goal": 40, "nf_pulses": 0, "clear_pulses": 0}


def simulate(tmp_path, operations):
    lines = []
    for operation in operations:
        kind, *args = operation
        if kind == "write":
            lines.append(f"        write(8'h{args[0]:02x}, 32'h{args[1]:08x});")
        elif kind == "read":
            lines.append(f"        read(8'h{args[0]:02x});")
        elif kind == "wait":
            lines.append(f"        repeat ({args[0]}) @(posedge ref_d);")
        elif kind == "set":
            lines.append(f"        {args[0]} = {args[1]};")
        elif kind == "show":
            lines.append("        #1 show();")
        else:
            raise ValueError(f"unknown operation {kind}")
    records = run(BENCH.replace("{operations}", "\n".join(lines)), ["pll_regs"], tmp_path, KEYS)
    shown = [dict(zip(REF_FIELDS, fields)) for fields in values(records, "REF")]
    return records, shown


def reads(records):
    return [(address, data, error) for address, data, error in values(records, "READ")]


def writes(records):
    return [(address, data, error) for _, address, data, error in values(records, "WRITE")]


def test_reset_values(tmp_path):
    operations = [("read", address) for address in RESET] + [("show",)]
    records, shown = simulate(tmp_path, operations)
    print(f"read back {len(RESET)} registers after reset", flush=True)
    assert reads(records) == [(address, value, 0) for address, value in RESET.items()]
    assert shown == [REF_RESET]


def test_write_reaches_ref_d_once(tmp_path):
    operations = [("write", 0x04, 0x100000), ("wait", 12), ("show",), ("read", 0x04), ("read", 0x14)]
    records, shown = simulate(tmp_path, operations)
    (written_at, _, _, error), = values(records, "WRITE")
    (arrived_at, value), = values(records, "ARRIVE")
    print(f"N.f written at ref_d edge {written_at}, arrived at {arrived_at}", flush=True)
    assert error == 0 and value == 0x100000
    assert 2 <= arrived_at - written_at <= 5
    assert shown[0]["nf"] == 0x100000 and shown[0]["nf_pulses"] == 1 and shown[0]["clear_pulses"] == 0
    assert reads(records) == [(0x04, 0x100000, 0), (0x14, 0, 0)]


def test_writes_in_a_row_leave_the_last(tmp_path):
    operations = [("write", 0x04, 0x0C8000), ("write", 0x08, 777), ("write", 0x04, 0x0E4000),
                  ("write", 0x0C, 9), ("wait", 20), ("show",)]
    records, shown = simulate(tmp_path, operations)
    assert all(error == 0 for _, _, error in writes(records))
    state = shown[0]
    print(f"after four writes in a row: N.f {state['nf']:#x}, KP {state['kp']}, KI {state['ki']}, "
          f"{state['nf_pulses']} N.f pulses", flush=True)
    assert (state["nf"], state["kp"], state["ki"]) == (0x0E4000, 777, 9)
    assert 1 <= state["nf_pulses"] <= 2


REFUSED = [
    ("nf below 12.0", 0x04, 0x0BFFFF),
    ("nf above 16.0", 0x04, 0x100001),
    ("nf 17.0", 0x04, 0x110000),
    ("kp zero", 0x08, 0x0),
    ("ki zero", 0x0C, 0xFFFF0000),
    ("kref zero", 0x24, 0x0),
    ("window reversed", 0x28, (100 << 16) | 700),
    ("window empty", 0x28, (300 << 16) | 300),
    ("goal zero", 0x2C, 0x0),
    ("status", 0x14, 0xFFFFFFFF),
    ("gain", 0x30, 0x1),
    ("unmapped", 0x3C, 0x1),
]


@pytest.mark.parametrize("name, address, data", REFUSED, ids=[case[0] for case in REFUSED])
def test_refused_write_changes_nothing(tmp_path, name, address, data):
    operations = [("write", 0x00, 0x3), ("wait", 10), ("show",), ("write", address, data), ("wait", 10), ("show",)]
    operations += [("read", address) for address in RESET] + [("read", 0x14), ("write", 0x18, 0x20), ("read", 0x14)]
    records, shown = simulate(tmp_path, operations)
    results = writes(records)
    print(f"{name}: pslverr {results[1][2]}, refused bit {(reads(records)[-2][1] >> 5) & 1}", flush=True)
    assert results[0][2] == 0 and results[1][2] == 1
    assert shown[1] == shown[0]
    expected = {**RESET, 0x00: 0x3}
    assert reads(records)[:-2] == [(address, value, 0) for address, value in expected.items()]
    assert (reads(records)[-2][1] >> 5) & 1 == 1
    assert (reads(records)[-1][1] >> 5) & 1 == 0


@pytest.mark.parametrize("address, data", [(0x04, 0x0C0000), (0x04, 0x100000), (0x04, 0x0FFFFF),
                                           (0x28, (189 << 16) | 188), (0x08, 0xFFFF)])
def test_boundary_write_is_taken(tmp_path, address, data):
    records, _ = simulate(tmp_path, [("write", address, data), ("read", address), ("read", 0x14)])
    assert writes(records)[0][2] == 0
    assert reads(records) == [(address, data, 0), (0x14, 0, 0)]


def test_clear_of_loss_is_one_pulse(tmp_path):
    records, shown = simulate(tmp_path, [("write", 0x18, 0x2), ("wait", 12), ("show",)])
    assert shown[0]["clear_pulses"] == 1 and shown[0]["nf_pulses"] == 0


def test_unmapped_read_is_an_error(tmp_path):
    records, _ = simulate(tmp_path, [("read", 0x40), ("read", 0x18)])
    assert reads(records) == [(0x40, 0, 1), (0x18, 0, 0)]


def test_status_returns_to_pclk(tmp_path):
    settings = {"lock": 1, "loss": 0, "cal_fail": 1, "headroom": 0, "gear": 1, "band": 10, "state": 6,
                "dac": 0x2F5, "monitor_count": 0x1234, "monitor_window": 2, "difference": 0x07B,
                "preset": 0x9AB, "kp_active": 0x1111, "ki_active": 0x2222, "scale": 0x3333}
    operations = [("set", name, value) for name, value in settings.items()] + [("wait", 8)]
    operations += [("read", address) for address in (0x14, 0x1C, 0x20, 0x30, 0x34)]
    records, _ = simulate(tmp_path, operations)
    got = {address: data for address, data, _ in reads(records)}
    print("status words: " + ", ".join(f"{address:#04x} {data:#010x}" for address, data in got.items()), flush=True)
    assert got[0x14] == (0x2F5 << 16) | (6 << 12) | (10 << 8) | 0b10101
    assert got[0x1C] == (2 << 16) | 0x1234
    assert got[0x20] == (0x9AB << 16) | 0x07B
    assert got[0x30] == (0x2222 << 16) | 0x1111
    assert got[0x34] == 0x3333


def test_unknown_operation_fails(tmp_path):
    with pytest.raises(ValueError):
        simulate(tmp_path, [("poke", 0x04)])
