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

LOCK_FRACTIONS = (0.0, 0.25, 0.5, 0.75)
LIMIT = 100e-12
WINDOW = 16
GEAR_MARGIN = 8
GEAR_WINDOW_MEAN = 10e-12


def parse(argv):
    parser = argparse.ArgumentParser(description="Settling of the transistor loop bench from the model")
    parser.add_argument("--kdco-ppm", type=float, default=206.0, help="DCO gain, ppm a DAC LSB")
    parser.add_argument("--f0-mhz", type=float, default=756.25, help="channel")
    parser.add_argument("--preset-offset", type=int, default=2, help="DAC preset minus locked code, LSB")
    parser.add_argument("--phase-ps", type=float, default=100.0, help="initial phase error; sign picks fdiv late (+) or early (-)")
    parser.add_argument("--both-signs", action="store_true", help="take the worse of +phase and -phase")
    parser.add_argument("--sigma-ps", type=float, default=8.0, help="detector timing noise for the noisy run")
    parser.add_argument("--kp", type=int, default=1024)
    parser.add_argument("--ki", type=int, default=16)
    parser.add_argument("--lock-code", type=float, default=512.0, help="locked DAC code before the fractional offsets")
    parser.add_argument("--gear-cycle", type=int, help="fix the gear shift instead of choosing it")
    parser.add_argument("--max-cycles", type=int, default=2000)
    parser.add_argument("--dac-lag-ns", type=float, default=5.0, help="reference edge to DAC change")
    parser.add_argument("--no-bandwidth", action="store_true", help="skip the bandwidth runs")
    parser.add_argument("--trace", type=Path, help="write the noiseless run at --lock-code and --phase-ps as CSV")
    return parser.parse_args(argv)


def bench_runs(args, sigma, gear_cycle, phases):
    """Phase error of the bench sequence at each phase sign and lock fraction, as (phase, fraction, error)."""
    nf_int, nf_frac = accumulator.word(args.f0_mhz * 1e6 / FREF)
    runs = []
    for phase in phases:
        for fraction in LOCK_FRACTIONS:
            lock_code = args.lock_code + fraction
            setup = LoopSetup(
                nf_int=nf_int, nf_frac=nf_frac, kp=args.kp, ki=args.ki,
                dac_preset=math.floor(lock_code + 0.5) + args.preset_offset, lock_code=lock_code,
                gear_cycle=gear_cycle, kdco_ppm=args.kdco_ppm, phase0=phase,
                sigma=sigma, dac_lag=args.dac_lag_ns * 1e-9,
            )
            runs.append((phase, fraction, run(setup, args.max_cycles).phase))
    return runs


def worst_settling(runs):
    """Worst settling cycle over the runs, None if one never settles."""
    worst = -1
    for _, _, error in runs:
        cycle = settling_cycle(error, LIMIT, WINDOW)
        if cycle is None:
            return None
        worst = max(worst, cycle)
    return worst


def run_cycles(settle_cycle, gear_cycle):
    """Bench run length: settling, the judged window and a fifth more, ending at least a window into tracking."""
    length = 8 * math.ceil((settle_cycle + WINDOW + max(WINDOW, math.ceil(0.2 * settle_cycle))) / 8)
    return max(length, gear_cycle + WINDOW)


def choose_gear(args, phases):
    """Gear shift whose judged window, and that of the next shift, the model holds within GEAR_WINDOW_MEAN."""
    if args.gear_cycle is not None:
        return args.gear_cycle
    no_shift = worst_settling(bench_runs(args, 0.0, args.max_cycles, phases))
    if no_shift is None:
        raise SystemExit("the acquisition gear alone never settles; raise --max-cycles or the gains")

    # Sweep past the acquisition settling, because a shift before the integral
    # has converged leaves the slower tracking gear to pull it in.
    sweep = {}
    for gear_cycle in range(16, no_shift + 161, 8):
        runs = bench_runs(args, 0.0, gear_cycle, phases)
        settle = worst_settling(runs)
        if settle is None:
            sweep[gear_cycle] = None
            print(f"  gear {gear_cycle:4d}: never settles", flush=True)
            continue
        mean = largest_mean(window_figures(runs, run_cycles(settle, gear_cycle)))
        sweep[gear_cycle] = (settle, mean * 1e-12)
        print(f"  gear {gear_cycle:4d}: settles at {settle}, window mean {mean:+.1f} ps", flush=True)

    gear_cycle, spread = pick_gear(sweep)
    if gear_cycle is None:
        raise SystemExit("no gear shift settles; raise --max-cycles or the gains")
    if spread > GEAR_WINDOW_MEAN:
        print(f"  no shift holds the window mean within {GEAR_WINDOW_MEAN * 1e12:.0f} ps; "
              f"taking the pair with the least, {spread * 1e12:.1f} ps", flush=True)
    return gear_cycle


def pick_gear(sweep):
    """Gear shift from a sweep of {shift: (settling cycle, window mean) or None}, and the pair's larger |mean|.

    Returns (None, inf) when no shift settles.
    """
    settled = [entry[0] for entry in sweep.values() if entry is not None]
    if not settled:
        return None, math.inf
    best = min(settled)

    # Judge each shift together with the one GEAR_MARGIN later and shift at the later one
    # A transistor loop that converges a little later or sooner than the model
    # then still shifts inside the good span. The settling cycle alone cannot
    # choose, because with the mean load an early shift settles within 100 ps and
    # still leaves 30 to 40 ps of mean error in the window.
    pairs = []
    for gear_cycle in sorted(sweep):
        span = [sweep.get(gear_cycle + step) for step in range(0, GEAR_MARGIN + 1, 8)]
        if all(entry is not None and entry[0] == best for entry in span):
            pairs.append((max(abs(entry[1]) for entry in span), gear_cycle + GEAR_MARGIN))
    if not pairs:
        return min(gear for gear, entry in sweep.items() if entry is not None and entry[0] == best), math.inf
    within = [gear for spread, gear in pairs if spread <= GEAR_WINDOW_MEAN]
    if within:
        return within[0], max(spread for spread, gear in pairs if gear == within[0])
    spread, gear_cycle = min(pairs)
    return gear_cycle, spread


def window_figures(runs, run_length):
    """Worst |error| and mean error over the judged window of each run, in ps."""
    figures = []
    for phase, fraction, error in runs:
        if len(error) < run_length or run_length < WINDOW:
            raise ValueError(f"run of {len(error)} cycles has no {WINDOW}-cycle window ending at cycle {run_length}")
        window = error[run_length - WINDOW:run_length] * 1e12
        figures.append((phase, fraction, float(np.abs(window).max()), float(window.mean())))
    return figures


def largest_mean(figures):
    """Mean of the window whose mean is largest in magnitude."""
    return max((mean for *_, mean in figures), key=abs)


def main(argv=None):
    args = parse(argv)
    phases = (args.phase_ps * 1e-12, -args.phase_ps * 1e-12) if args.both_signs else (args.phase_ps * 1e-12,)
    nf_int, nf_frac = accumulator.word(args.f0_mhz * 1e6 / FREF)
    kp_acq, ki_acq = gear_gains(args.kp, args.ki, 0)
    print(f"channel {args.f0_mhz} MHz: nf_int {nf_int} nf_frac 0x{nf_frac:04x}, K_DCO {args.kdco_ppm} ppm/LSB")
    print(f"preset {args.preset_offset:+d} LSB, phase {', '.join(f'{p * 1e12:+.0f}' for p in phases)} ps, "
          f"lock fractions {LOCK_FRACTIONS}")

    # Choose the gear shift on the noiseless run
    print("choosing the gear shift on the noiseless run ...", flush=True)
    gear_cycle = choose_gear(args, phases)

    # Settle with and without detector noise
    results = {}
    for label, sigma in (("sigma 0 (transistor bench)", 0.0), (f"sigma {args.sigma_ps:g} ps", args.sigma_ps * 1e-12)):
        print(f"running {label} ...", flush=True)
        runs = bench_runs(args, sigma, gear_cycle, phases)
        results[label] = worst_settling(runs)
        if sigma == 0:
            noiseless = runs

    bench = results["sigma 0 (transistor bench)"]
    if bench is None:
        print("FAIL: the noiseless bench never settles within", args.max_cycles, "cycles")
        return 1
    run_length = run_cycles(bench, gear_cycle)

    # Judge the last 16 cycles of the noiseless bench
    window = window_figures(noiseless, run_length)
    for phase, fraction, worst, mean in window:
        print(f"  {phase * 1e12:+.0f} ps, lock fraction {fraction:.2f}: last {WINDOW} cycles worst {worst:.1f} ps, "
              f"mean {mean:+.1f} ps")

    # Measure both gears with a small reference modulation
    if not args.no_bandwidth:
        nf_int, nf_frac = accumulator.word(args.f0_mhz * 1e6 / FREF)
        sigma = args.sigma_ps * 1e-12
        for name, shift, kp, ki in (("tracking", 0, args.kp, args.ki), ("acquisition", 1 << 30, kp_acq, ki_acq)):
            print(f"measuring the {name} transfer at sigma {args.sigma_ps:g} ps ...", flush=True)
            setup = LoopSetup(nf_int=nf_int, nf_frac=nf_frac, kp=args.kp, ki=args.ki, dac_preset=512,
                              lock_code=512.0, gear_cycle=shift, kdco_ppm=args.kdco_ppm, phase0=0.0,
                              sigma=sigma, dac_lag=args.dac_lag_ns * 1e-9)
            bw, peak = measured_bandwidth(setup, np.logspace(5, np.log10(12e6), 20), cycles=16384)
            wander = run(setup, 16384).phase[2048:].std()
            gain = loop_gain(kp / 4096, args.kdco_ppm, float(np.hypot(sigma, wander)))
            bw_linear, peak_linear = closed_form_bandwidth(gain, ki / kp, 0, args.dac_lag_ns * 1e-9 / TREF)
            print(f"bw_mhz [{name}] = {bw / 1e6:.3f}")
            print(f"peaking_db [{name}] = {peak:.2f}")
            print(f"  linear loop at the same gain: {bw_linear / 1e6:.3f} MHz, {peak_linear:.2f} dB")

    # Write the cycle-by-cycle noiseless run for comparison with transistors
    if args.trace:
        setup = LoopSetup(nf_int=nf_int, nf_frac=nf_frac, kp=args.kp, ki=args.ki,
                          dac_preset=math.floor(args.lock_code + 0.5) + args.preset_offset,
                          lock_code=args.lock_code, gear_cycle=gear_cycle, kdco_ppm=args.kdco_ppm,
                          phase0=args.phase_ps * 1e-12, dac_lag=args.dac_lag_ns * 1e-9)
        result = run(setup, run_length)
        with open(args.trace, "w") as out:
            out.write("cycle,phase_ps,early,dac,gear\n")
            for k in range(run_length):
                out.write(f"{k},{result.phase[k] * 1e12:.3f},{int(result.early[k])},{result.dac[k]},{int(result.gear[k])}\n")
        print(f"wrote {args.trace}")

    # Report
    print(f"gains: kp {args.kp} ki {args.ki} (tracking), kp {kp_acq} ki {ki_acq} (acquisition), "
          f"12 fraction bits below the DAC LSB")
    print(f"g tracking {loop_gain(args.kp / 4096, args.kdco_ppm, args.sigma_ps * 1e-12):.3f}, "
          f"acquisition {loop_gain(kp_acq / 4096, args.kdco_ppm, args.sigma_ps * 1e-12):.3f} at sigma {args.sigma_ps:g} ps")
    print(f"gear_cycle = {gear_cycle}")
    for label, cycle in results.items():
        shown = "never" if cycle is None else cycle
        print(f"settle_cycle [{label}] = {shown}")
    print(f"window_worst_ps = {max(worst for _, _, worst, _ in window):.1f}")
    print(f"window_mean_ps = {largest_mean(window):+.1f}")
    print(f"run_cycles = {run_length}")
    print(f"run_us = {run_length / FREF * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
