# Bench deck helpers

import os
import subprocess
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CORE = os.path.join(ROOT, "spice/pll_core.spice")

RAMP = 2e-9
ENABLE = 6e-9
STEP = 26e-12              # 50 steps a period at 756 MHz
DIVIDER_STEP = 13e-12      # 100 steps a period, where one period's error is judged to 1 ps
DAC_BITS = 10
BAND_BITS = 4


class BenchError(RuntimeError):
    """A simulation that failed or gave no usable result."""


def corner():
    """Settings that signoff passes to a command bench."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
    }


def preamble(title, settings):
    """Title, models, cells and supply of a deck."""
    return [
        f"* {title}",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {STDCELLS}",
        f".include {CORE}",
        "* Ramp the supply from zero, because the operating point of a full core with rings and latches does not converge",
        f"vsupply vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "",
    ]


def core_line(name="xcore"):
    """The core with its logic-side pins on nets of the same names."""
    dac = " ".join(f"dac{i}" for i in range(DAC_BITS))
    band = " ".join(f"band{i}" for i in range(BAND_BITS))
    target = " ".join(f"target{i}" for i in range(5))
    return f"{name} vdd 0 en rst_n ref {dac} {band} {target} n0 n1 n2 plus1 early ref_d fdiv clk_mon clk_out pll_core"


def core_loads():
    """Rated load on the output clock, and a kit gate on every line back to the logic."""
    lines = ["xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1"]
    for net in ("early", "ref_d", "fdiv", "clk_mon"):
        lines.append(f"xload_{net} {net} 0 0 vdd vdd {net}_load sky130_fd_sc_hd__inv_2")
    return lines


def driver(name, source_line, node):
    """An input driven through a kit buffer, so that it has a real source impedance and real edges."""
    return [
        source_line,
        f"xd_{name} {name}_src 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2",
    ]


def static_bit(name, value, node):
    """A constant logic level through a kit buffer."""
    level = f"pwl(0 0 {RAMP:.3e} {{vdd}})" if value else "0"
    return driver(name, f"v_{name} {name}_src 0 {level}", node)


def pwl_bit(name, changes, node, edge=50e-12, initial=0):
    """A logic level that changes at the given (time, value) pairs, through a kit buffer."""
    points = [(0.0, 0), (RAMP, initial)] if initial else [(0.0, 0)]
    for when, value in changes:
        if value == points[-1][1]:
            continue
        points.append((when, points[-1][1]))
        points.append((when + edge, value))
    text = " ".join(f"{when:.6e} {'{vdd}' if value else 0}" for when, value in points)
    return driver(name, f"v_{name} {name}_src 0 pwl({text})", node)


def enable():
    """Enable after the supply ramp, so that the oscillator leaves its reset state instead of a balanced one."""
    return pwl_bit("en", [(ENABLE, 1)], "en")


def bits(value, width):
    if not 0 <= value < (1 << width):
        raise BenchError(f"{value} does not fit {width} bits")
    return [(value >> index) & 1 for index in range(width)]


def transient(stop, probes, step=STEP, output="waves.txt"):
    """Transient from a zero state, with KLU and trap at about 50 steps a DCO period."""
    return [
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes)}",
        f"tran {step / 4:.3e} {stop:.4e} 0 {step:.3e} uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} {' '.join(probes)}",
        "rusage all",
        ".endc",
        ".end",
    ]


def raise_priority(niceness):
    """Lower the niceness of the calling process where the user may, and say whether it did."""
    try:
        os.setpriority(os.PRIO_PROCESS, 0, niceness)
    except PermissionError:
        return False
    return True


def write_deck(folder, lines):
    """Write a deck as run.sp in its own run folder and return its path."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return deck


def run(deck_path, log_path, niceness=None, stops=False):
    """Run ngspice in batch mode on one thread and fail on any error it reports.

    With niceness, ngspice runs at that scheduling priority where the user may set it, and at the inherited one
    otherwise. With stops, the deck halts its own transient with `stop when` and resumes it, so that ngspice's
    "simulation interrupted" is expected; the caller must then check that the deck wrote all of its output.
    """
    start = time.time()
    preexec = None if niceness is None else (lambda: raise_priority(niceness))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(deck_path), preexec_fn=preexec)
    with open(log_path) as log:
        text = log.read()
    lowered = text.lower()
    errors = [line for line in lowered.splitlines() if line.lstrip().startswith(("error", "fatal"))
              or "error:" in line]
    if result.returncode != 0 or errors:
        tail = "\n".join(text.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {deck_path} (exit {result.returncode}):\n{tail}")
    if ("simulation interrupted" in lowered and not stops) or "timestep too small" in lowered:
        raise BenchError(f"ngspice did not finish {deck_path}")
    return time.time() - start
