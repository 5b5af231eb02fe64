"""Icarus runs of small logic testbenches"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"


def run(bench, modules, workdir, keys, params=None, files=(), sources=None):
    """Compile a testbench with the named RTL modules, or with other sources, run it, and return its records as
    (key, [integers])."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    sources = [Path(path) for path in sources] if sources else [RTL / f"{module}.sv" for module in modules]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"missing source: {', '.join(missing)}")
    workdir = Path(workdir)
    (workdir / "tb.sv").write_text(bench)
    for name, text in dict(files).items():
        (workdir / name).write_text(text)
    command = ["iverilog", "-g2012", "-s", "tb", "-o", "tb.vvp"]
    command += [f"-Ptb.{name}={value}" for name, value in (params or {}).items()]
    command += ["tb.sv"] + [str(path.resolve()) for path in sources]
    compiled = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed:\n{result.stdout}{result.stderr}")
    return parse(result.stdout, keys)


def parse(text, keys):
    """Records of a testbench's output, which must end with END and hold no other line."""
    records, ended = [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if ended:
            raise ValueError(f"line {number} after END: {line!r}")
        if words == ["END"]:
            ended = True
            continue
        if words[0] not in keys:
            raise ValueError(f"line {number} not understood: {line!r}")
        try:
            records.append((words[0], [int(word, 0) for word in words[1:]]))
        except ValueError:
            raise ValueError(f"line {number} has a value that is not an integer: {line!r}") from None
    if not ended:
        raise RuntimeError("testbench ended without END")
    return records


def values(records, key):
    """Values of every record with that key."""
    return [fields for name, fields in records if name == key]


def synthesise(top, modules, workdir):
    """Synthesise the named RTL modules with Yosys and write the netlist as Verilog for Icarus."""
    if shutil.which("yosys") is None:
        raise RuntimeError("yosys is not installed")
    netlist = Path(workdir) / f"{top}_netlist.v"
    sources = " ".join(str(RTL / f"{module}.sv") for module in modules)
    script = f"read_slang {sources}; synth -top {top}; check -assert; write_verilog -noattr {netlist}"
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if result.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"yosys failed:\n{result.stdout}{result.stderr}")
    return netlist
