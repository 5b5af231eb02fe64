# Closed-loop transistor bench

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import spicerun, waves  # noqa: E402
from model import accumulator  # noqa: E402

F_CHANNEL = 756.25e6
T_REF = 20e-9
PRESET_OFFSET = -2          # DAC preset against the locked code, LSB
PHASE_ERROR = 100e-12       # fdiv late at the first reference edge
LIMIT = 100e-12
WINDOW = 16
KP = 1280                   # tracking gains, 12 fraction bits below the DAC LSB
KI = 20

SETTLE = 100e-9             # bias settling before reset is released
CALIBRATION_EDGE = 5e-9     # one reference pulse during reset, to time the reference path
ALIGN_COUNT = 2             # fdiv edge that the first reference edge is placed against
BAND_CODE = 512
SAMPLED_BANDS = [0, 5, 10, 15]
SEGMENT = 30e-9            # time at each later DAC code
SEGMENT_SKIP = 10e-9
FINE_SPAN = 32

WHOLE_DECK_CORNERS = ["tt"]

RTL = ["benches/loop_logic.sv", "rtl/pll_loop_filter.sv", "rtl/pll_frac_accum.sv"]


def write_and_run(folder, lines):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    seconds = spicerun.run(deck, os.path.join(folder, "run.log"))
    return waves.read_wrdata(os.path.join(folder, "waves.txt")), seconds


def frequency(t, positive, negative, skip=10e-9):
    """Mean frequency of a differential pair after start-up."""
    edges = waves.crossings(t, positive - negative, 0.0)
    edges = edges[edges > skip]
    if len(edges) < 8:
        raise spicerun.BenchError(f"oscillator gave {len(edges)} edges after {skip * 1e9:.0f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def measure_dco(settings, points, label):
    """Frequency of the DCO alone at each (band, code), one instance each, with a kit gate on each phase."""
    lines = spicerun.preamble(f"loop bench: DCO {label}", settings)
    lines += spicerun.enable()
    lines += spicerun.static_bit("hi", 1, "hi")
    probes = []
    for index, (band, code) in enumerate(points):
        band_nodes = " ".join("hi" if bit else "0" for bit in spicerun.bits(band, spicerun.BAND_BITS))
        dac = " ".join("hi" if bit else "0" for bit in spicerun.bits(code, spicerun.DAC_BITS))
        phases = " ".join(f"p{index}_{k}" for k in range(8))
        lines.append(f"xbias{index} vdd 0 en ib{index} ipi{index} icml{index} bias")
        lines.append(f"xpi{index} ipi{index} ipi{index} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2")
        lines.append(f"xcml{index} icml{index} icml{index} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2")
        lines.append(f"xdco{index} vdd 0 en ib{index} {band_nodes} {dac} {phases} dco")
        for k in range(8):
            lines.append(f"xl{index}_{k} p{index}_{k} 0 0 vdd vdd l{index}_{k} sky130_fd_sc_hd__inv_1")
        probes += [f"v(p{index}_0)", f"v(p{index}_4)"]
    lines += spicerun.transient(SETTLE + SEGMENT, probes)
    data, seconds = write_and_run(os.path.join(settings["dir"], label), lines)
    result = [frequency(data["time"], data[f"v(p{i}_0)"], data[f"v(p{i}_4)"], skip=SETTLE)
              for i in range(len(points))]
    return result, seconds


def measure_codes(settings, band, codes, label):
    """DCO frequency inside the open-loop core at one band, stepping the DAC code every segment."""
    lines = spicerun.preamble(f"loop bench: core at band {band}", settings)
    lines += spicerun.enable()
    lines += spicerun.static_bit("ref", 0, "ref")
    lines += spicerun.static_bit("rst_n", 1, "rst_n")
    for index, bit in enumerate(spicerun.bits(band, spicerun.BAND_BITS)):
        lines += spicerun.static_bit(f"band{index}", bit, f"band{index}")
    for name, value, width in (("target", 0, 5), ("n", 3, 3), ("plus1", 0, 1)):
        for index, bit in enumerate(spicerun.bits(value, width)):
            node = name if width == 1 else f"{name}{index}"
            lines += spicerun.static_bit(node, bit, node)
    for index in range(spicerun.DAC_BITS):
        levels = [(code >> index) & 1 for code in codes]
        changes = [(SETTLE + (position - 1) * SEGMENT, level) for position, level in enumerate(levels) if position]
        lines += spicerun.pwl_bit(f"dac{index}", changes, f"dac{index}", initial=levels[0])
    lines.append(spicerun.core_line())
    lines += spicerun.core_loads()
    lines += spicerun.transient(SETTLE + (len(codes) - 1) * SEGMENT, ["v(xcore.ph0)", "v(xcore.ph4)"])
    data, seconds = write_and_run(os.path.join(settings["dir"], label), lines)
    t = data["time"]
    result = []
    for position in range(len(codes)):
        window = (t >= SETTLE + (position - 1) * SEGMENT + SEGMENT_SKIP) & (t <= SETTLE + position * SEGMENT)
        result.append(frequency(t[window], data["v(xcore.ph0)"][window], data["v(xcore.ph4)"][window], skip=0))
    return result, seconds


def locked_code(codes, freqs):
    """Code at the channel by a straight line through two measured points, and the gain in ppm an LSB."""
    (c0, c1), (f0, f1) = codes, freqs
    if f1 <= f0:
        raise spicerun.BenchError(f"DCO frequency does not rise with the code: {f0:.4e} at {c0}, {f1:.4e} at {c1}")
    slope = (f1 - f0) / (c1 - c0)
    return c0 + (F_CHANNEL - f0) / slope, slope / F_CHANNEL * 1e6


def plan(kdco_ppm, lock_code):
    """Gear shift, settling cycle and run length from the model of this exact sequence."""
    command = [sys.executable, os.path.join(spicerun.ROOT, "scripts/loop_plan.py"),
               "--kdco-ppm", f"{kdco_ppm:.3f}", "--lock-code", f"{lock_code:.4f}",
               "--preset-offset", str(PRESET_OFFSET), "--phase-ps", f"{PHASE_ERROR * 1e12:.1f}",
               "--kp", str(KP), "--ki", str(KI), "--no-bandwidth"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spicerun.BenchError(f"loop plan failed:\n{result.stdout}\n{result.stderr}")
    figures = {}
    for key in ("gear_cycle", "run_cycles"):
        match = re.search(rf"^{key} = (\d+)$", result.stdout, re.M)
        if not match:
            raise spicerun.BenchError(f"loop plan printed no {key}")
        figures[key] = int(match.group(1))
    match = re.search(r"^settle_cycle \[sigma 0[^\]]*\] = (\d+)$", result.stdout, re.M)
    if not match:
        raise spicerun.BenchError("loop plan gave no noiseless settling cycle")
    figures["settle_cycle"] = int(match.group(1))
    return figures


def compile_logic(folder, band, preset, nf_int, nf_frac, gear_cycle):
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "loop_logic.vvp")
    params = {"BAND": band, "DAC_PRESET": preset, "NF_INT": nf_int, "NF_FRAC": nf_frac,
              "ACC_START": 0, "KP": KP, "KI": KI, "GEAR_CYCLE": gear_cycle}
    command = ["iverilog", "-g2012", "-s", "loop_logic", "-o", target]
    command += [f"-Ploop_logic.{name}={value}" for name, value in params.items()]
    command += [os.path.join(spicerun.ROOT, path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spicerun.BenchError(f"iverilog failed:\n{result.stderr}")
    return target


def reference_wave(first_edge, cycles, edge=80e-12):
    """Calibration pulse during reset, then the reference from first_edge on."""
    points = [(0.0, 0), (CALIBRATION_EDGE, 0), (CALIBRATION_EDGE + edge, 1),
              (CALIBRATION_EDGE + 10e-9, 1), (CALIBRATION_EDGE + 10e-9 + edge, 0)]
    if first_edge is not None:
        for cycle in range(cycles):
            start = first_edge + cycle * T_REF
            points += [(start, 0), (start + edge, 1), (start + T_REF / 2, 1), (start + T_REF / 2 + edge, 0)]
    return "v_ref ref_src 0 pwl(" + " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in points) + ")"


def closed_loop_deck(settings, vvp, first_edge, cycles, stop, probes):
    lines = spicerun.preamble("loop bench: closed loop", settings)
    lines += spicerun.enable()
    lines += spicerun.pwl_bit("rst_n", [(SETTLE, 1)], "rst_n")
    lines += spicerun.driver("ref", reference_wave(first_edge, cycles), "ref")

    # Logic in Icarus, behind the core's kit buffers
    outputs = ([f"dac{i}" for i in range(9, -1, -1)] + [f"band{i}" for i in range(3, -1, -1)]
               + [f"target{i}" for i in range(4, -1, -1)] + ["n2", "n1", "n0", "plus1", "gear"])
    lines += [
        "aref [ref_d early fdiv rst_n] [d_ref_d d_early d_fdiv d_rst_n] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"alogic [d_ref_d d_early d_fdiv d_rst_n] [{' '.join('d_' + name for name in outputs)}] loop_logic",
        f".model loop_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=300p",
        f"aout [{' '.join('d_' + name for name in outputs)}] [{' '.join(name for name in outputs)}] to_volts",
        ".model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=80p t_fall=80p",
        spicerun.core_line(),
    ]
    lines += spicerun.core_loads()
    lines += spicerun.transient(stop, probes)

    # ngspice lowers trtol from 7 to 1 once XSPICE devices are in the deck, which doubles the time points
    # and rejects a quarter of them. The DCO and core runs that calibrate this deck have no XSPICE device
    # and run at 7, so the closed loop keeps 7 and its DCO runs at the frequency that was measured.
    control = lines.index(".control")
    lines.insert(control + 1, "set xtrtol=7")
    return lines


def start_timing(data, vdd):
    """fdiv edges of a start run, and the reference path from the start of the calibration ramp."""
    t = data["time"]
    fdiv = waves.crossings(t, data["v(xcore.fdiv_a)"] - data["v(xcore.fdivb_a)"], 0.0)
    ref_path = waves.crossings(t, data["v(xcore.ref_a)"], vdd / 2)
    source = waves.crossings(t, data["v(ref_src)"], vdd / 2)
    if len(fdiv) <= ALIGN_COUNT or len(ref_path) != 1 or len(source) != 1:
        raise spicerun.BenchError(f"start run gave {len(fdiv)} fdiv and {len(ref_path)} reference edges")

    # Time the path from the start of the source's ramp, because the main run places ramp starts
    return fdiv, ref_path[0] - CALIBRATION_EDGE


def main_edges(data, vdd, cycles):
    """Reference edges of the main run after the calibration pulse (cycles + 1 of them), and the fdiv edges."""
    t = data["time"]
    ref_all = waves.crossings(t, data["v(xcore.ref_a)"], vdd / 2)[1:]
    fdiv = waves.crossings(t, data["v(xcore.fdiv_a)"] - data["v(xcore.fdivb_a)"], 0.0)
    if len(ref_all) < cycles + 1:
        raise spicerun.BenchError(f"main run gave {len(ref_all)} reference edges, {cycles + 1} expected")
    return ref_all, fdiv


def main():
    began = time.time()
    settings = spicerun.corner()
    nf_int, nf_frac = accumulator.word(F_CHANNEL / 50e6)
    print(f"loop: corner {settings['name']}, channel {F_CHANNEL / 1e6:.2f} MHz (N.f {nf_int} + {nf_frac:#06x})",
          flush=True)

    # Pick the band whose mid code lies nearest the channel
    measured, seconds = measure_dco(settings, [(band, BAND_CODE) for band in SAMPLED_BANDS], "bands")
    fit = np.polyfit(SAMPLED_BANDS, 1 / np.array(measured), 2)
    band = int(np.argmin([abs(1 / np.polyval(fit, b) - F_CHANNEL) for b in range(16)]))
    print(f"loop: DCO at bands {SAMPLED_BANDS}, code {BAND_CODE}: " + " ".join(f"{f / 1e6:.0f}" for f in measured)
          + f" MHz; the fit puts the channel in band {band} ({seconds:.0f} s)", flush=True)

    # Find the code coarsely on the DCO alone, moving one band if the preset window misses it
    codes = [256, 768]
    for attempt in range(3):
        freqs, seconds = measure_dco(settings, [(band, code) for code in codes], f"coarse_band{band}")
        coarse, _ = locked_code(codes, freqs)
        print(f"loop: DCO at band {band}: {freqs[0] / 1e6:.2f} MHz at code {codes[0]}, {freqs[1] / 1e6:.2f} MHz "
              f"at code {codes[1]}, channel near code {coarse:.1f} ({seconds:.0f} s)", flush=True)
        if 64 <= coarse <= 959:
            break
        band += 1 if coarse < 64 else -1
        if not 0 <= band <= 15:
            raise spicerun.BenchError("no band reaches the channel")
    else:
        raise spicerun.BenchError("no preset within 64 to 959 after three bands")

    if settings["name"] not in WHOLE_DECK_CORNERS:
        raise spicerun.BenchError(
            f"the whole transistor deck takes over the 30-minute line at a corner (doc/loop.md gives its time "
            f"at tt), so corner {settings['name']} needs the two-run form (behavioural settling run and ten "
            f"cycles on transistors), "
            f"which is not built yet")

    # Find the locked code in the core itself, whose phases carry their real loads
    # A second pass brackets the code when the first one had to extrapolate.
    estimate = coarse
    for attempt in range(2):
        center = min(max(int(round(estimate)), 64 + FINE_SPAN // 2), 959 - FINE_SPAN // 2)
        codes = [center - FINE_SPAN // 2, center + FINE_SPAN // 2]
        freqs, seconds = measure_codes(settings, band, codes, f"fine{attempt}")
        estimate, kdco = locked_code(codes, freqs)
        print(f"loop: core at band {band}: {freqs[0] / 1e6:.3f} MHz at code {codes[0]}, {freqs[1] / 1e6:.3f} MHz at "
              f"code {codes[1]}; channel at code {estimate:.2f}, K_DCO {kdco:.1f} ppm/LSB ({seconds:.0f} s)", flush=True)
        if codes[0] <= estimate <= codes[1]:
            break
    lock_code = estimate
    if not 64 <= lock_code <= 959:
        raise spicerun.BenchError(f"the core locks at code {lock_code:.1f}, outside 64 to 959")
    preset = int(math.floor(lock_code + 0.5)) + PRESET_OFFSET
    print(f"loop: locked code {lock_code:.2f}, preset {preset}", flush=True)

    # Take the gear shift and the run length from the model
    figures = plan(kdco, lock_code)
    cycles = figures["run_cycles"]
    print(f"loop: model gear shift at cycle {figures['gear_cycle']}, settles at cycle {figures['settle_cycle']}, "
          f"run {cycles} cycles", flush=True)
    vvp = compile_logic(os.path.join(settings["dir"], "logic"), band, preset, nf_int, nf_frac,
                        figures["gear_cycle"])

    # Time the first fdiv edges and the reference path with the reference held
    probes = ["v(xcore.ref_a)", "v(xcore.fdiv_a)", "v(xcore.fdivb_a)", "v(ref_src)", "i(vsupply)"]
    stop = SETTLE + (ALIGN_COUNT + 1.5) * T_REF
    lines = closed_loop_deck(settings, vvp, None, 0, stop, probes)
    data, seconds = write_and_run(os.path.join(settings["dir"], "start"), lines)
    fdiv, path_delay = start_timing(data, settings["vdd"])
    first_edge = fdiv[ALIGN_COUNT] - PHASE_ERROR - path_delay
    print(f"loop: reference path {path_delay * 1e12:.0f} ps, first fdiv edges "
          + " ".join(f"{e * 1e9:.3f}" for e in fdiv) + f" ns ({seconds:.0f} s)", flush=True)

    # Run the closed loop
    stop = first_edge + (cycles + 0.5) * T_REF
    lines = closed_loop_deck(settings, vvp, first_edge, cycles + 1, stop, probes)
    data, seconds = write_and_run(os.path.join(settings["dir"], "loop"), lines)
    ref_all, fdiv = main_edges(data, settings["vdd"], cycles)
    ref = ref_all[:cycles]
    errors = waves.phase_errors_ps(ref, fdiv)
    print("loop: phase error by cycle (ps): " + " ".join(f"{e:.0f}" for e in errors), flush=True)
    worst, first = waves.lock_error_ps(ref, fdiv, WINDOW)
    if first < figures["settle_cycle"]:
        raise spicerun.BenchError(f"window starts at cycle {first}, before the model settles at "
                                  f"{figures['settle_cycle']}")
    # Power over the 16 reference periods that the window's edges start
    power = waves.power_mw(data["time"], settings["vdd"], data["i(vsupply)"], ref_all[first], ref_all[first + WINDOW])
    settled = waves.settle_cycle(errors, LIMIT * 1e12, WINDOW)
    print(f"loop: transistor loop settles at cycle {settled}, window from cycle {first} ({seconds:.0f} s)")
    print(f"lock_error_ps = {worst:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"loop: run time {time.time() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, waves.WaveformError, FileNotFoundError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
