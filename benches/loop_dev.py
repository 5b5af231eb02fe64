# Closed-loop development deck

import argparse
import csv
import math
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import loop, spicerun, waves  # noqa: E402
from model import accumulator  # noqa: E402

STAGES = ["behavioural", "bbpd", "divider", "transistor"]
LEAVES = ["bias", "dco", "interp", "counter", "bbpd", "div8", "cml2cmos"]
CORNERS = {                 # fet, res and cap, temperature, vdd, as signoff's corners
    "tt": ("tt", "typical", "nom", 27, 1.8),
    "slow": ("ss", "high", "high", 125, 1.71),
    "fast": ("ff", "low", "low", -40, 1.89),
}

LOCK_CODE = 610.46          # tt figures of the transistor loop bench
K_PPM = 156.5
F_LOCK = 756.25e6
BAND = 5

REF_D_DELAY = 3.8e-9        # ref to ref_d of the transistor bbpd at tt
EARLY_DELAY = 1.0e-9        # retiming of early after the reference edge
FDIV_SHARPNESS = 90         # about 80 ps 10-90% edges on the behavioural fdiv

# Phases of the transistor DCO in the open-loop core at tt, band 5, code 594, static logic inputs, measured over
# 110 to 150 ns of a 150 ns run on 2026-12-20 (working tree after 2d7cf22): rail to rail from -0.007 to 1.813 V,
# 190 to 210 ps from 20% to 80% at 755.2 MHz, duty 0.48 at mid-swing. tanh(1.2 sin) gives the same rise time.
PHASE_LOW = -0.007
PHASE_HIGH = 1.813
PHASE_SHARPNESS = 1.2
GRID_STEP = 2e-12           # time points near the reference edge in the behavioural detector
GRID_SPAN = 60e-12

PROBES = ["v(ref_a)", "v(fdiv_a)", "v(fdivb_a)", "v(ref_src)", "v(code)"]


def parse(argv):
    parser = argparse.ArgumentParser(description="Closed loop on behavioural blocks, then one group on transistors")
    parser.add_argument("--stage", choices=STAGES, required=True)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--header", help="models of the corner (default SIGNOFF_HEADER, else written from the kit)")
    parser.add_argument("--netlist", help="cell netlists (default SIGNOFF_NETLIST, else build/xschem)")
    parser.add_argument("--lock-code", type=float, default=LOCK_CODE)
    parser.add_argument("--kdco-ppm", type=float, default=K_PPM)
    parser.add_argument("--f-lock-mhz", type=float, default=F_LOCK / 1e6)
    parser.add_argument("--band", type=int, default=BAND)
    parser.add_argument("--cycles", type=int, help="stop after this many reference cycles instead of the plan's run")
    args = parser.parse_args(argv)
    if args.cycles is not None and args.cycles < loop.WINDOW:
        parser.error(f"--cycles must be at least the {loop.WINDOW}-cycle window")
    return args


def cell_netlist(folder):
    """One file with every leaf netlist, as signoff gives a command bench."""
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as out:
        for leaf in LEAVES:
            source = os.path.join(spicerun.ROOT, "build/xschem", f"{leaf}.spice")
            if not os.path.isfile(source):
                raise spicerun.BenchError(f"{source} is missing; run make netlists")
            with open(source) as handle:
                out.write(handle.read())
    return path


def corner_header(folder, corner):
    """Kit models of a corner, written like the header that signoff gives a bench."""
    fet, rescap, level, temperature, vdd = CORNERS[corner]
    combined = os.path.join(spicerun.PDK_ROOT, "sky130A/libs.tech/combined")
    parameters = [f"parameters_fet_{fet}", f"parameters_res_{level}", f"parameters_cap_{level}", "models_global",
                  "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in parameters]
    lines += [f".include {combined}/corners/{fet}.spice", f".include {combined}/corners/{fet}/specialized_cells.spice",
              f".include {combined}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {combined}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              ".option seed=1", f".temp {temperature}", f".param vdd={vdd}"]
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")
    return path


def settings_for(args):
    folder = os.path.abspath(args.dir)
    os.makedirs(folder, exist_ok=True)
    header = args.header or os.environ.get("SIGNOFF_HEADER") or corner_header(folder, args.corner)
    if not os.path.isfile(header):
        raise FileNotFoundError(f"model header not found: {header}")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST") or cell_netlist(folder)
    return {"header": os.path.abspath(header), "netlist": os.path.abspath(netlist), "dir": folder,
            "vdd": float(os.environ.get("SIGNOFF_VDD") or CORNERS[args.corner][4]), "name": args.corner, "seed": 1}


def buffered(name, node_in, node_out, cell="sky130_fd_sc_hd__buf_2", wire=True):
    """A boundary buffer as in pll_core, with its wire load."""
    lines = [f"xb_{name} {node_in} 0 0 vdd vdd {node_out} {cell}"]
    if wire:
        lines.append(f"xw_{name} {node_out} 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1")
    return lines


def oscillator(args):
    """Code read from the buffered DAC bits, frequency linear in the code."""
    weights = " + ".join(f"{1 << index}*v(dac{index}_a)" for index in range(spicerun.DAC_BITS))
    gain = args.kdco_ppm * 1e-6
    return [
        "* behavioural oscillator, frequency in GHz on node freq",
        f"bcode code 0 v=({weights})/{{vdd}}",
        f"bfreq freq 0 v={args.f_lock_mhz / 1e3:.9f}*(1 + {gain:.6e}*(v(code) - {args.lock_code:.4f}))",
    ] + [line for index in range(spicerun.DAC_BITS) for line in buffered(f"dac{index}", f"dac{index}", f"dac{index}_a")]


def behavioural_divider(nf):
    """fdiv from the oscillator phase counted since reset, rising every N.f cycles."""
    argument = f"{FDIV_SHARPNESS}*cos(6.283185307179586*v(divphase)/{nf:.10f})"
    return [
        "* behavioural divider, phase in DCO cycles since the reset is released",
        "bdivphase 0 divphase i=v(freq)*(v(rst_a) > {vdd/2} ? 1 : 0)",
        "cdivphase divphase 0 1n",
        f"bfdiv fdiv_a 0 v={{vdd/2}}*(1 - tanh({argument}))",
        f"bfdivb fdivb_a 0 v={{vdd/2}}*(1 + tanh({argument}))",
    ] + buffered("rst", "rst_n", "rst_a")


def phases():
    """Eight phases of the transistor DCO's swing and common mode, ph(k+1) lagging ph(k) by T/8."""
    middle = (PHASE_HIGH + PHASE_LOW) / 2
    half = (PHASE_HIGH - PHASE_LOW) / 2
    lines = ["* behavioural DCO phases, phase in DCO cycles",
             "bphase 0 phase i=v(freq)",
             "cphase phase 0 1n"]
    for k in range(8):
        lines.append(f"bph{k} ph{k} 0 v={middle:.4f} + {half:.4f}*tanh({PHASE_SHARPNESS}*"
                     f"sin(6.283185307179586*(v(phase) - {k / 8:.3f})))/tanh({PHASE_SHARPNESS})")
    return lines


def transistor_divider():
    """Interpolator and counter as in pll_core, with the bias cell and the monitor and output loads."""
    phase_nodes = " ".join(f"ph{k}" for k in range(8))
    targets = " ".join(f"target{i}_a" for i in range(5))
    lines = ["* transistor divider"]
    lines += buffered("en", "en", "en_a")
    lines += buffered("rst", "rst_n", "rst_a")
    for name in [f"target{i}" for i in range(5)] + ["n0", "n1", "n2", "plus1"]:
        lines += buffered(name, name, f"{name}_a")
    lines += [
        "xbias vdd 0 en_a ibias_dco ibias_pi ibias_cml bias",
        "* ibias_dco ends in a diode like the DCO's own",
        "xdiode_dco ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2",
        f"xinterp vdd 0 ibias_pi {phase_nodes} {targets} load pi_out pi_outb interp",
        "xcounter vdd 0 rst_a pi_out n0_a n1_a n2_a plus1_a fdiv_a fdivb_a load counter",
        "xdiv8 vdd 0 ph0 clk_mon_a div8",
        "xout vdd 0 ibias_cml ph0 ph4 clk_out cml2cmos",
        "xload clk_out 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1",
    ]
    lines += buffered("clk_mon", "clk_mon_a", "clk_mon")
    lines.append("xload_clk_mon clk_mon 0 0 vdd vdd clk_mon_load sky130_fd_sc_hd__inv_2")
    return lines


def time_grid(centers):
    """A PWL source whose corners force time points around each expected reference edge."""
    if not centers:
        return []
    count = int(round(2 * GRID_SPAN / GRID_STEP))
    points = [f"{center - GRID_SPAN + index * GRID_STEP:.6e} {index % 2}m"
              for center in centers for index in range(count + 1)]
    lines = ["* The bridges see the analog nodes only at time points, which lie up to 26 ps apart, so force",
             "* time points every 2 ps around the reference edges to keep the sampling offset within them.",
             "v_grid grid 0 pwl(0 0"]
    lines += ["+ " + " ".join(points[start:start + 8]) for start in range(0, len(points), 8)]
    lines += ["+ )", "r_grid grid 0 1meg"]
    return lines


def behavioural_detector(centers=None):
    """early is fdiv sampled at the reference edge, ref_d is the reference delayed."""
    return time_grid(centers) + [
        "* behavioural detector",
        "apd_in [ref_a fdiv_a] [pd_ref pd_fdiv] pd_bridge",
        f".model pd_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p",
        "apd_late [ref_a] [pd_ref_late] pd_delay",
        f".model pd_delay adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={REF_D_DELAY - 40e-12:.4e} "
        f"fall_delay={REF_D_DELAY - 40e-12:.4e}",
        "apd_flop pd_fdiv pd_ref NULL NULL pd_early NULL pd_sample",
        f".model pd_sample d_dff clk_delay={EARLY_DELAY:.3e}",
        "apd_out [pd_early pd_ref_late] [early_a ref_d_a] pd_volts",
        ".model pd_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=80p t_fall=80p",
    ]


def transistor_detector():
    return ["* transistor detector", "xbbpd vdd 0 ref_a fdiv_a fdivb_a early_a ref_d_a bbpd"]


def stage_blocks(stage, args, nf, centers=None):
    """The blocks between the logic's buffers, by stage."""
    lines = buffered("ref", "ref", "ref_a", cell="sky130_fd_sc_hd__buf_4", wire=False)
    lines += oscillator(args)
    if stage == "divider":
        lines += phases() + transistor_divider()
    else:
        lines += behavioural_divider(nf)
    lines += behavioural_detector(centers) if stage == "behavioural" else transistor_detector()

    # Buffer the lines back to the logic and load them
    for name in ("early", "ref_d", "fdiv"):
        lines += buffered(name, f"{name}_a", name)
        lines.append(f"xload_{name} {name} 0 0 vdd vdd {name}_load sky130_fd_sc_hd__inv_2")
    lines += buffered("fdivb", "fdivb_a", "fdivb_load", wire=False)
    return lines


def stage_deck(stage, args, settings, vvp, nf, first_edge, cycles, stop, centers=None):
    """The transistor bench's closed-loop deck with the core swapped for the stage's blocks."""
    lines = loop.closed_loop_deck(settings, vvp, first_edge, cycles, stop, PROBES)
    core = spicerun.core_line()
    loads = set(spicerun.core_loads())
    result = [f"* loop_dev: {stage} stage"]
    for line in lines[1:]:
        if line == f".include {spicerun.CORE}" or line in loads:
            continue
        if line == core:
            result += stage_blocks(stage, args, nf, centers)
            continue
        result.append(line)

    # Keep trtol at 7 with the XSPICE devices, as the transistor bench does
    if "set xtrtol=7" not in result:
        result.insert(result.index(".control") + 1, "set xtrtol=7")
    return result


def read_trace(path):
    """Phase error of the model by cycle, in ps, from a loop_plan trace."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"model trace not found: {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise waves.WaveformError(f"{path}: no cycles")
    try:
        cycles = [int(row["cycle"]) for row in rows]
        errors = np.array([float(row["phase_ps"]) for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise waves.WaveformError(f"{path}: garbled trace: {error}") from None
    if cycles != list(range(len(rows))):
        raise waves.WaveformError(f"{path}: cycles are not 0, 1, 2, ...")
    if not np.all(np.isfinite(errors)):
        raise waves.WaveformError(f"{path}: NaN or infinite phase error")
    return errors


def model_difference_ps(errors, model, least=16):
    """Largest |simulated - model| phase error over the cycles that both hold, in ps."""
    errors = np.asarray(errors, dtype=float)
    model = np.asarray(model, dtype=float)
    count = min(errors.size, model.size)
    if count < least:
        raise waves.WaveformError(f"{count} cycles to compare, at least {least} needed")
    difference = np.abs(errors[:count] - model[:count])
    if not np.all(np.isfinite(difference)):
        raise waves.WaveformError("NaN or infinite phase error")
    return float(difference.max()), int(np.argmax(difference))


def model_trace(args, folder, gear_cycle):
    path = os.path.join(folder, "model_trace.csv")
    command = [sys.executable, os.path.join(spicerun.ROOT, "scripts/loop_plan.py"),
               "--kdco-ppm", f"{args.kdco_ppm:.3f}", "--lock-code", f"{args.lock_code:.4f}",
               "--preset-offset", str(loop.PRESET_OFFSET), "--phase-ps", f"{loop.PHASE_ERROR * 1e12:.1f}",
               "--kp", str(loop.KP), "--ki", str(loop.KI), "--gear-cycle", str(gear_cycle),
               "--no-bandwidth", "--trace", path]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spicerun.BenchError(f"model trace failed:\n{result.stdout}\n{result.stderr}")
    return read_trace(path)


def main(argv=None):
    began = time.time()
    args = parse(argv)
    if args.stage == "transistor":
        raise spicerun.BenchError("the transistor stage is the loop bench: signoff sim signoff/pll.toml loop "
                                  f"--corner {args.corner} (benches/loop.py)")
    settings = settings_for(args)
    nf_int, nf_frac = accumulator.word(loop.F_CHANNEL / 50e6)
    nf = nf_int + nf_frac / (1 << accumulator.FRACTION_BITS)
    print(f"loop_dev: stage {args.stage}, corner {args.corner}, N.f {nf_int} + {nf_frac:#06x}, "
          f"lock code {args.lock_code:.2f}, K_DCO {args.kdco_ppm:.1f} ppm/LSB, {args.f_lock_mhz:.3f} MHz",
          flush=True)

    # Take the gear shift and run length from the model
    figures = loop.plan(args.kdco_ppm, args.lock_code)
    model = model_trace(args, settings["dir"], figures["gear_cycle"])
    cycles = figures["run_cycles"] if args.cycles is None else args.cycles
    preset = int(math.floor(args.lock_code + 0.5)) + loop.PRESET_OFFSET
    print(f"loop_dev: preset {preset}, plan shifts gear at cycle {figures['gear_cycle']} and settles at cycle "
          f"{figures['settle_cycle']}, run {cycles} of {figures['run_cycles']} cycles", flush=True)
    vvp = loop.compile_logic(os.path.join(settings["dir"], "logic"), args.band, preset, nf_int, nf_frac,
                             figures["gear_cycle"])

    # Time the first fdiv edges and the reference path with the reference held
    stop = loop.SETTLE + (loop.ALIGN_COUNT + 1.5) * loop.T_REF
    lines = stage_deck(args.stage, args, settings, vvp, nf, None, 0, stop)
    data, seconds = loop.write_and_run(os.path.join(settings["dir"], "start"), lines)
    t = data["time"]
    fdiv = waves.crossings(t, data["v(fdiv_a)"] - data["v(fdivb_a)"], 0.0)
    ref_path = waves.crossings(t, data["v(ref_a)"], settings["vdd"] / 2)
    source = waves.crossings(t, data["v(ref_src)"], settings["vdd"] / 2)
    if len(fdiv) <= loop.ALIGN_COUNT or len(ref_path) != 1 or len(source) != 1:
        raise spicerun.BenchError(f"start run gave {len(fdiv)} fdiv and {len(ref_path)} reference edges")
    path_delay = ref_path[0] - source[0]

    # Start the reference ramp half an edge early, because the path delay is timed from mid-swing
    half_edge = source[0] - loop.CALIBRATION_EDGE
    first_edge = fdiv[loop.ALIGN_COUNT] - loop.PHASE_ERROR - path_delay - half_edge
    centers = [fdiv[loop.ALIGN_COUNT] - loop.PHASE_ERROR + cycle * loop.T_REF for cycle in range(cycles + 1)]
    print(f"loop_dev: reference path {path_delay * 1e12:.0f} ps, first fdiv edges "
          + " ".join(f"{edge * 1e9:.3f}" for edge in fdiv) + f" ns ({seconds:.0f} s)", flush=True)

    # Run the closed loop
    stop = first_edge + (cycles + 0.5) * loop.T_REF
    lines = stage_deck(args.stage, args, settings, vvp, nf, first_edge, cycles + 1, stop, centers)
    data, seconds = loop.write_and_run(os.path.join(settings["dir"], "loop"), lines)
    t = data["time"]
    ref_all = waves.crossings(t, data["v(ref_a)"], settings["vdd"] / 2)[1:]
    fdiv = waves.crossings(t, data["v(fdiv_a)"] - data["v(fdivb_a)"], 0.0)
    if len(ref_all) < cycles + 1:
        raise spicerun.BenchError(f"main run gave {len(ref_all)} reference edges, {cycles + 1} expected")
    ref = ref_all[:cycles]
    errors = waves.phase_errors_ps(ref, fdiv)
    print("loop_dev: phase error by cycle (ps): " + " ".join(f"{e:.0f}" for e in errors), flush=True)
    print("loop_dev: model phase error (ps):    " + " ".join(f"{e:.0f}" for e in model[:cycles]), flush=True)

    # Judge the lock and compare with the model
    worst, first = waves.lock_error_ps(ref, fdiv, loop.WINDOW)
    settled = waves.settle_cycle(errors, loop.LIMIT * 1e12, loop.WINDOW)
    difference, at = model_difference_ps(errors, model)
    modelled = waves.settle_cycle(model[:cycles], loop.LIMIT * 1e12, loop.WINDOW)
    print(f"loop_dev: window from cycle {first}, model trace settles at cycle {modelled} "
          f"({seconds:.0f} s for the main run)")
    print(f"lock_error_ps = {worst:.2f}")
    print(f"settle_cycle = {'never' if settled is None else settled}")
    print(f"model_difference_ps = {difference:.2f} (cycle {at})")
    print(f"run_seconds = {time.time() - began:.0f}")
    if worst > loop.LIMIT * 1e12:
        raise spicerun.BenchError(f"stage {args.stage} does not lock: {worst:.1f} ps over the last "
                                  f"{loop.WINDOW} cycles")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, waves.WaveformError, FileNotFoundError) as error:
        print(f"loop_dev: {error}", file=sys.stderr)
        sys.exit(1)
