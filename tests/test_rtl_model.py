"""RTL against the model, cycle by cycle"""

import shutil
import subprocess
from pathlib import Path

import pytest

from model import accumulator
from model.loop import LoopFilter

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE_NAMES = [
    "loop_mid", "loop_top", "loop_bottom", "loop_offgrid", "loop_wrap",
    "loop_shift_mixed", "loop_shift_run", "loop_shift_short", "loop_shift_clamp",
    "loop_rule_descent", "loop_rule_bound", "loop_rule_limit", "loop_rule_clamp", "loop_rule_overshoot", "loop_rule_turn",
]
RTL = [ROOT / "rtl" / "pll_loop_filter.sv", ROOT / "rtl" / "pll_frac_accum.sv"]
TOP = ROOT / "benches" / "loop_logic.sv"
KEYS = ("kp", "ki", "dac_preset", "band", "shift_auto", "shift_bound", "shift_limit", "nf_int", "nf_frac", "acc_start",
        "cycles")

TESTBENCH = """
`timescale 1ns / 1ps

module tb;
    parameter int CYCLES = 1;

    logic [3:0]  pins_in;
    logic [23:0] pins_out;
    logic        ref_d = 0, early = 0, fdiv = 0, rst_n = 1;
    logic        bits [0:CYCLES-1];

    assign pins_in = {ref_d, early, fdiv, rst_n};

    loop_logic #({overrides}) dut (.pins_in(pins_in), .pins_out(pins_out));

    initial begin
        $readmemb("early.mem", bits);
        #1 rst_n = 0;
        #4 $display("Z %b", pins_out);
        #25 rst_n = 1;
        for (int k = 0; k < CYCLES; k++) begin
            #6 early = bits[k];
            #4 ref_d = 1;
            #1 $display("R %0d %b %b", k, pins_out, dut.filter.integ);
            #1 fdiv = 1;
            #1 $display("F %0d %b %b %b", k, pins_out, dut.accum.acc, dut.accum.delta);
            #2 ref_d = 0;
            #3 fdiv = 0;
        end
        $finish;
    end
endmodule
"""


def read_case(path):
    """Parameters and early bits of one case file."""
    if not path.is_file():
        raise FileNotFoundError(f"case {path} is missing")
    params, bits, in_bits = {}, "", False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if in_bits:
            if set(line) - {"0", "1"}:
                raise ValueError(f"{path.name}:{number}: early bits must be 0 or 1")
            bits += line
            continue
        key, sep, value = line.partition("=")
        key, value = key.strip(), value.strip()
        if not sep or key not in KEYS + ("early",):
            raise ValueError(f"{path.name}:{number}: unknown line {line!r}")
        if key == "early":
            in_bits = True
        else:
            params[key] = int(value, 0)
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"{path.name}: missing {', '.join(missing)}")
    if len(bits) != params["cycles"]:
        raise ValueError(f"{path.name}: {len(bits)} early bits for {params['cycles']} cycles")
    return params, [int(bit) for bit in bits]


def fields(word):
    """Split the output vector of loop_logic."""
    if len(word) != 24 or set(word) - {"0", "1"}:
        raise ValueError(f"output vector {word!r} is not 24 known bits")
    value = int(word, 2)
    return {
        "dac": value >> 14,
        "band": (value >> 10) & 0xF,
        "target": (value >> 5) & 0x1F,
        "n": (value >> 2) & 0x7,
        "plus1": (value >> 1) & 1,
        "gear": value & 1,
    }


def simulate_rtl(params, bits, workdir):
    """Run loop_logic in Icarus and return its printed lines."""
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not installed")
    overrides = {
        "BAND": params["band"], "DAC_PRESET": params["dac_preset"], "NF_INT": params["nf_int"],
        "NF_FRAC": params["nf_frac"], "ACC_START": params["acc_start"], "KP": params["kp"],
        "KI": params["ki"], "SHIFT_AUTO": params["shift_auto"], "SHIFT_BOUND": params["shift_bound"],
        "SHIFT_LIMIT": params["shift_limit"],
    }
    text = TESTBENCH.replace("{overrides}", ", ".join(f".{name}({value})" for name, value in overrides.items()))
    (workdir / "tb.sv").write_text(text)
    (workdir / "early.mem").write_text("".join(f"{bit}\n" for bit in bits))
    command = ["iverilog", "-g2012", "-s", "tb", "-o", "tb.vvp", f"-Ptb.CYCLES={params['cycles']}"]
    command += ["tb.sv", str(TOP)] + [str(path) for path in RTL]
    subprocess.run(command, cwd=workdir, check=True)
    result = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=workdir, check=True, capture_output=True, text=True)
    return [line.split() for line in result.stdout.splitlines() if line[:2] in ("Z ", "R ", "F ")]


def case_filter(params):
    return LoopFilter(params["kp"], params["ki"], params["dac_preset"], shift_auto=params["shift_auto"],
                      shift_bound=params["shift_bound"], shift_limit=params["shift_limit"])


def compare(params, bits, lines):
    """Check every printed cycle against the model, returning the cycles checked and the model's shift cycle."""
    filt = case_filter(params)
    entries = accumulator.sequence(params["nf_int"], params["nf_frac"], params["cycles"], params["acc_start"])
    resets = [line for line in lines if line[0] == "Z"]
    refs = [line for line in lines if line[0] == "R"]
    fdivs = [line for line in lines if line[0] == "F"]
    assert len(resets) == 1 and len(refs) == params["cycles"] and len(fdivs) == params["cycles"], "missing RTL output"

    # Check the reset state
    start = fields(resets[0][1])
    assert start["dac"] == params["dac_preset"] and start["band"] == params["band"]
    assert start["target"] == params["acc_start"] >> 11 and start["plus1"] == 0 and start["n"] == 0
    assert start["gear"] == 0

    # Check the filter after each ref_d edge
    shift = None
    for k, line in enumerate(refs):
        got = fields(line[2])
        want = filt.step(bool(bits[k]))
        assert int(line[1]) == k
        assert got["dac"] == want, f"cycle {k}: DAC {got['dac']}, model {want}"
        assert int(line[3], 2) == filt.integ, f"cycle {k}: integral {int(line[3], 2)}, model {filt.integ}"
        assert got["band"] == params["band"]
        assert got["gear"] == int(filt.gear), f"cycle {k}: gear {got['gear']}, model {int(filt.gear)}"
        if filt.gear and shift is None:
            shift = k + 1

    # Check the accumulator after each fdiv edge
    for k, line in enumerate(fdivs):
        got, entry = fields(line[2]), entries[k]
        acc, delta = int(line[3], 2), int(line[4], 2)
        delta -= (delta & 0x40) << 1
        assert (got["target"], got["n"], got["plus1"]) == (entry["target"], entry["n"], entry["plus1"]), f"count {k}"
        assert (acc, delta) == (entry["acc"], entry["delta"]), f"count {k}: acc or delta"
    return len(refs), shift


@pytest.mark.parametrize("name", CASE_NAMES)
def test_case_matches_model(name, tmp_path):
    params, bits = read_case(CASES / f"{name}.txt")
    print(f"case {name}: {params['cycles']} cycles in Icarus", flush=True)
    checked, shift = compare(params, bits, simulate_rtl(params, bits, tmp_path))
    shown = "no shift" if shift is None else f"tracking from cycle {shift}"
    print(f"case {name}: {checked} filter cycles and {checked} counts match the model, {shown}", flush=True)


def test_every_case_file_is_listed():
    found = sorted(path.stem for path in CASES.glob("loop_*.txt"))
    assert found == sorted(CASE_NAMES)


def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_case(tmp_path / "loop_none.txt")


@pytest.mark.parametrize("damage", ["bits", "count", "key", "missing"])
def test_garbled_case_fails(tmp_path, damage):
    text = (CASES / "loop_mid.txt").read_text()
    if damage == "bits":
        text = text.replace("early =\n1", "early =\n2", 1) if "early =\n1" in text else text.replace("early =\n0", "early =\nx", 1)
    elif damage == "count":
        text = text.rstrip("\n")[:-3] + "\n"
    elif damage == "key":
        text = "gain = 3\n" + text
    else:
        text = text.replace("ki = 20\n", "")
    path = tmp_path / "loop_bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_case(path)


def test_wrong_dac_is_caught(tmp_path):
    params, bits = read_case(CASES / "loop_mid.txt")
    lines = simulate_rtl(params, bits, tmp_path)
    flipped = ["1" if bit == "0" else "0" for bit in lines[5][2][:1]]
    lines[5][2] = "".join(flipped) + lines[5][2][1:]
    with pytest.raises(AssertionError):
        compare(params, bits, lines)


def test_wrong_integral_is_caught(tmp_path):
    params, bits = read_case(CASES / "loop_shift_run.txt")
    lines = simulate_rtl(params, bits, tmp_path)
    shift = params["shift_limit"]
    line = next(line for line in lines if line[:2] == ["R", str(shift)])
    line[3] = format(int(line[3], 2) + params["ki"], "024b")
    with pytest.raises(AssertionError, match=f"cycle {shift}: integral"):
        compare(params, bits, lines)


def test_unknown_output_is_caught():
    with pytest.raises(ValueError):
        fields("x" * 24)


@pytest.mark.parametrize("top", ["pll_loop_filter", "pll_frac_accum"])
def test_synthesis(top):
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not installed")
    sources = " ".join(str(path) for path in RTL)
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_slang {sources}; synth -top {top}; check -assert"],
        capture_output=True, text=True,
    )
    print(f"synthesis of {top}: exit {result.returncode}", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr
