#!/usr/bin/env python3
"""Loop bench plan"""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import accumulator  # noqa: E402
import numpy as np  # noqa: E402

from model.loop import (  # noqa: E402
    FREF, TREF, LoopSetup, gear_gains, closed_form_bandwidth, loop_gain, measured_bandwidth, run, settling_cycle,
)

LOCK_FRACTIONS = (-0.5, -0.25, 0.0, 0.25)
LIMIT = 100e-12
WINDOW = 16
WINDOW_DELAY = 8            # cycles from the shift to the judged window
SHIFT_MARGIN = 16           # cycles that the transistor loop may shift after the model's latest
HOLD_CYCLES = 600


def parse(argv):
    parser = argparse.ArgumentParser(description="Settling of the transistor loop bench from the model")
    parser.add_argument("--kdco-ppm", type=float, default=206.0, help="DCO gain, ppm a DAC LSB")
    parser.add_argument("--f0-mhz", type=float, default=756.25, help="channel")
    parser.add_argument("--preset-offset", type=int, default=-1, help="DAC preset minus the rounded locked code, LSB")
    parser.add_argument("--phase-ps", type=float, default=100.0, help="initial phase error; sign picks fdiv late (+) or early (-)")
    parser.add_argument("--both-signs", action="store_true", help="take the worse of +phase and -phase")
    parser.add_argument("--sigma-ps", type=float, default=8.0, help="detector timing noise for the noisy run")
    parser.add_argument("--kp", type=int, default=1024)
    parser.add_argument("--ki", type=int, default=16)
    parser.add_argument("--shift-bound", type=int, default=4, help="largest sum of signs of a balanced window")
    parser.add_argument("--shift-limit", type=int, default=0, help="acquisition cycles before a forced shift, 0 none")
    parser.add_argument("--lock-code", type=float, default=512.0, help="locked DAC code before the fractional offsets")
    parser.add_argument("--max-cycles", type=int, default=HOLD_CYCLES)
    parser.add_argument("--dac-lag-ns", type=float, default=5.0, help="reference edge to DAC change")
    parser.add_argument("--no-bandwidth", action="store_true", help="skip the bandwidth runs")
    parser.add_argument("--trace", type=Path, help="write the noiseless run at --lock-code and --phase-ps as CSV")
    return parser.parse_args(argv)


def bench_setup(args, lock_code, phase, sigma=0.0):
    """The bench's loop with its preset from the measured code, args.lock_code, and the DCO locked at lock_code."""
    nf_int, nf_frac = accumulator.word(args.f0_mhz * 1e6 / FREF)
    return LoopSetup(
        nf_int=nf_int, nf_frac=nf_frac, kp=args.kp, ki=args.ki,
        dac_preset=math.floor(args.lock_code + 0.5) + args.preset_offset, lock_code=lock_code,
        shift_bound=args.shift_bound, shift_limit=args.shift_limit, kdco_ppm=args.kdco_ppm, phase0=phase,
        sigma=sigma, dac_lag=args.dac_lag_ns * 1e-9,
    )


def bench_runs(args, sigma, phases):
    """The bench sequence at each phase sign and lock fraction, as (phase, fraction, run)."""
    runs = []
    for phase in phases:
        for fraction in LOCK_FRACTIONS:
            setup = bench_setup(args, args.lock_code + fraction, phase, sigma)
            runs.append((phase, fraction, run(setup, args.max_cycles)))
    return runs


def shift_cycle(gear):
    """First cycle in tracking gear, None if the run never shifts."""
    found = np.nonzero(np.asarray(gear, dtype=bool))[0]
    return int(found[0]) if found.size else None


def window_start(shift):
    return shift + WINDOW_DELAY


def run_cycles(shifts):
    """Bench run length: the latest shift, the delay, the judged window and a margin for a later transistor shift."""
    if not shifts or any(shift is None for shift in shifts):
        raise ValueError("a run of the plan never shifts gear")
    return 8 * math.ceil((window_start(max(shifts)) + WINDOW + SHIFT_MARGIN) / 8)


def window_figures(phase, shift):
    """Worst |error| and mean error in ps over the judged window that starts WINDOW_DELAY cycles after the shift."""
    phase = np.asarray(phase, dtype=float)
    first = window_start(shift)
    if first + WINDOW > phase.size:
        raise ValueError(f"run of {phase.size} cycles has no {WINDOW}-cycle window from cycle {first}")
    window = phase[first:first + WINDOW] * 1e12
    return float(np.abs(window).max()), float(window.mean())


def hold_error(phase, shift):
    """Worst |error| in ps from the shift to the end of the run."""
    phase = np.asarray(phase, dtype=float)
    if shift is None or shift >= phase.size:
        raise ValueError("no cycle after the shift")
    return float(np.abs(phase[shift:]).max() * 1e12)


def largest(values):
    """The value largest in magnitude."""
    return max(values, key=abs)


def main(argv=None):
    args = parse(argv)
    phases = (args.phase_ps * 1e-12, -args.phase_ps * 1e-12) if args.both_signs else (args.phase_ps * 1e-12,)
    nf_int, nf_frac = accumulator.word(args.f0_mhz * 1e6 / FREF)
    kp_acq, ki_acq = gear_gains(args.kp, args.ki, 0)
    print(f"channel {args.f0_mhz} MHz: nf_int {nf_int} nf_frac 0x{nf_frac:04x}, K_DCO {args.kdco_ppm} ppm/LSB")
    print(f"preset {args.preset_offset:+d} LSB from the rounded locked code, phase "
          f"{', '.join(f'{p * 1e12:+.0f}' for p in phases)} ps, lock fractions {LOCK_FRACTIONS}, "
          f"shift on two windows within +-{args.shift_bound}" +
          (f" or at cycle {args.shift_limit}" if args.shift_limit else ""))

    # Run the bench sequence with and without detector noise
    print("running the bench sequence ...", flush=True)
    noiseless = bench_runs(args, 0.0, phases)
    noisy = bench_runs(args, args.sigma_ps * 1e-12, phases)
    shifts = [shift_cycle(result.gear) for _, _, result in noiseless]
    try:
        length = run_cycles(shifts)
    except ValueError:
        print(f"FAIL: a noiseless run never shifts gear within {args.max_cycles} cycles")
        return 1
    settles = {}
    for label, runs in (("sigma 0 (transistor bench)", noiseless), (f"sigma {args.sigma_ps:g} ps", noisy)):
        cycles = [settling_cycle(result.phase, LIMIT, WINDOW) for _, _, result in runs]
        settles[label] = None if any(cycle is None for cycle in cycles) else max(cycles)

    # Judge the window after each shift, and the hold to the end of the run
    window, hold = [], []
    for (phase, fraction, result), shift in zip(noiseless, shifts):
        worst, mean = window_figures(result.phase, shift)
        held = hold_error(result.phase, shift)
        window.append((worst, mean))
        hold.append(held)
        print(f"  {phase * 1e12:+.0f} ps, lock fraction {fraction:.2f}: shift at cycle {shift}, window from cycle "
              f"{window_start(shift)} worst {worst:.1f} ps, mean {mean:+.1f} ps; worst after the shift to cycle "
              f"{args.max_cycles} {held:.1f} ps")

    # Measure both gears with a small reference modulation
    if not args.no_bandwidth:
        sigma = args.sigma_ps * 1e-12
        for name, limit, kp, ki in (("tracking", 1, args.kp, args.ki), ("acquisition", 0, kp_acq, ki_acq)):
            print(f"measuring the {name} transfer at sigma {args.sigma_ps:g} ps ...", flush=True)
            setup = LoopSetup(nf_int=nf_int, nf_frac=nf_frac, kp=args.kp, ki=args.ki, dac_preset=512,
                              lock_code=512.0, shift_auto=False, shift_limit=limit, kdco_ppm=args.kdco_ppm,
                              phase0=0.0, sigma=sigma, dac_lag=args.dac_lag_ns * 1e-9)
            bw, peak = measured_bandwidth(setup, np.logspace(5, np.log10(12e6), 20), cycles=16384)
            wander = run(setup, 16384).phase[2048:].std()
            gain = loop_gain(kp / 4096, args.kdco_ppm, float(np.hypot(sigma, wander)))
            bw_linear, peak_linear = closed_form_bandwidth(gain, ki / kp, 0, args.dac_lag_ns * 1e-9 / TREF)
            print(f"bw_mhz [{name}] = {bw / 1e6:.3f}")
            print(f"peaking_db [{name}] = {peak:.2f}")
            print(f"  linear loop at the same gain: {bw_linear / 1e6:.3f} MHz, {peak_linear:.2f} dB")

    # Write the cycle-by-cycle noiseless run for comparison with transistors
    if args.trace:
        result = run(bench_setup(args, args.lock_code, args.phase_ps * 1e-12), length)
        with open(args.trace, "w") as out:
            out.write("cycle,phase_ps,early,dac,gear\n")
            for k in range(length):
                out.write(f"{k},{result.phase[k] * 1e12:.3f},{int(result.early[k])},{result.dac[k]},"
                          f"{int(result.gear[k])}\n")
        print(f"wrote {args.trace}")

    # Report
    print(f"gains: kp {args.kp} ki {args.ki} (tracking), kp {kp_acq} ki {ki_acq} (acquisition), "
          f"12 fraction bits below the DAC LSB")
    print(f"g tracking {loop_gain(args.kp / 4096, args.kdco_ppm, args.sigma_ps * 1e-12):.3f}, "
          f"acquisition {loop_gain(kp_acq / 4096, args.kdco_ppm, args.sigma_ps * 1e-12):.3f} at sigma {args.sigma_ps:g} ps")
    print(f"shift_first = {min(shifts)}")
    print(f"shift_last = {max(shifts)}")
    for label, cycle in settles.items():
        print(f"settle_cycle [{label}] = {'never' if cycle is None else cycle}")
    print(f"window_worst_ps = {max(worst for worst, _ in window):.1f}")
    print(f"window_mean_ps = {largest([mean for _, mean in window]):+.1f}")
    print(f"hold_ps = {max(hold):.1f}")
    print(f"run_cycles = {length}")
    print(f"run_us = {length / FREF * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
