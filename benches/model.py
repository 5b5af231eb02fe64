# Model bench

import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import dco_figures, dco_noise, loop, spicerun, waves  # noqa: E402
from model import corner, plant, trim  # noqa: E402
from model.loop import FREF  # noqa: E402
from model.plant import CARRIES, TABLE_CODES, BandTable  # noqa: E402

# The detector's own white timing noise is not measured: the ring's jitter over a reference period, which the model
# adds from the DCO's noise sources, is the larger part of what the detector sees (doc/model.md, Parameters)
DETECTOR_SIGMA = 1e-12
NO_ROOM_LSB = -1024.0       # printed for a channel that no band calibrates: short by a whole DAC span
WORKERS = 2
NICENESS = -3               # ahead of the block runs that fill the other slots, behind the loop bench's whole deck


def measure_table(settings):
    """Band table, carry DNL and pushing of the DCO, from the dco bench's own deck at this corner."""
    folder = os.path.join(settings["dir"], "dco")
    deck = spicerun.write_deck(folder, loop.corner_deck(settings, "benches/dco.sp", "model bench: DCO band table"))
    seconds = spicerun.run(deck, os.path.join(folder, "run.log"))
    times, traces = dco_figures.read_waves(os.path.join(folder, "dco_wave.txt"))
    result, table = dco_figures.figures(times, traces)
    dnl = dco_figures.carry_dnl(dco_figures.read_dc_points(os.path.join(folder, "dco_dnl.txt")))
    hertz = {(band, code): f_mhz * 1e6 for (band, code), f_mhz in table.items() if code in TABLE_CODES}
    return hertz, dnl, result["pushing_pct_per_pct"], seconds


def channel_setting(table):
    """Band that calibration keeps at 15.125 on this table, and the code that puts it at the channel."""
    calibration = trim.calibrate(table, corner.CHANNEL)
    if calibration.fail:
        raise spicerun.BenchError(f"calibration at N.f {corner.CHANNEL} fails on the measured band table")
    code = table.code(calibration.band, corner.CHANNEL * FREF)
    if code is None:
        raise spicerun.BenchError(f"band {calibration.band} does not reach the channel")
    return calibration.band, int(round(code))


def measure_detector_and_noise(settings, band, code):
    """Detector offset and ref_d delay from its own deck, the counter's delay, then the DCO's noise sources at the
    channel."""
    offset, ref_d_delay, detector_seconds = loop.measure_detector(settings)
    counter_delay, counter_seconds = loop.measure_counter_delay(settings)
    release = plant.release_delay(ref_d_delay, counter_delay)
    print(f"model: detector offset {offset * 1e12:+.2f} ps, ref_d {ref_d_delay * 1e9:.2f} ns "
          f"({detector_seconds:.0f} s); counter delay {counter_delay * 1e12:.0f} ps ({counter_seconds:.0f} s); "
          f"the first fdiv edge after a release {release * 1e9:.2f} ns after the reference edge and up to one DCO "
          f"period more", flush=True)
    sources, lines = dco_noise.measure_noise(settings, band, code, os.path.join(settings["dir"], "noise"))
    return offset, release, sources, lines


def case_lines(header, hertz, dnl):
    """The band table in the form of the typed DCO cases."""
    lines = [f"# {header}", "# f_mhz band code frequency, dnl_lsb carry value"]
    lines += [f"f_mhz {band} {code} {hertz[band, code] / 1e6:.3f}" for band, code in sorted(hertz)]
    lines += [f"dnl_lsb {carry} {dnl[carry]:.4f}" for carry in CARRIES]
    return lines


def inl_lines(header, inl):
    return [f"# {header}"] + [f"inl_ps {code} {value * 1e12:.3f}" for code, value in enumerate(inl)]


def write_lines(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def relock_figure(figures):
    """Slowest relock in us, or the run's length where a change never relocked, said as such."""
    if math.isfinite(figures.relock_us):
        return figures.relock_us, None
    lengths = [len(change.phase) for change in figures.relocks if change.in_band]
    if not lengths:
        return None, "every channel change leaves the preset window, so relock_us is not printed"
    longest = max(lengths) * 20e-3
    return longest, f"a change never relocked within its {longest:.2f} us run, printed as that length, a floor"


def drift_figure(figures):
    if math.isfinite(figures.drift_room_lsb):
        return figures.drift_room_lsb, None
    return NO_ROOM_LSB, f"a channel has no calibrated band, printed as {NO_ROOM_LSB:.0f} LSB"


def cold_figure(figures, settings):
    if math.isfinite(figures.cold_start_us):
        return figures.cold_start_us, None
    if not figures.starts:
        return None, "no cold start could be calibrated, so cold_start_us is not printed"
    longest = settings.cold_cycles * 20e-3
    return longest, f"a cold start did not settle within its {longest:.2f} us run, printed as that length, a floor"


def main():
    settings = spicerun.corner()
    name = settings["name"]
    started = time.time()
    raised = spicerun.raise_priority(NICENESS)
    print(f"model: {name} at {settings['vdd']} V, niceness {NICENESS if raised else 'inherited'}", flush=True)

    # Measure the band table, then the INL and the noise at the channel side by side
    hertz, dnl, pushing, table_seconds = measure_table(settings)
    try:
        table = BandTable(hertz, dnl)
    except ValueError as error:
        raise spicerun.BenchError(f"band table: {error}") from None
    band, code = channel_setting(table)
    print(f"model: band table of 16 bands, pushing {pushing:.3f} %/%, carry DNL "
          + " ".join(f"{carry}:{value:+.3f}" for carry, value in dnl.items())
          + f" LSB; calibration keeps band {band}, channel at code {code} ({table_seconds:.0f} s)", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        inl_run = pool.submit(loop.measure_inl, settings, band, code, True)
        noise_run = pool.submit(measure_detector_and_noise, settings, band, code)
        inl, period, inl_seconds = inl_run.result()
        print(f"model: INL at {1e-6 / period:.2f} MHz, " + " ".join(f"{value * 1e12:+.2f}" for value in inl)
              + f" ps ({inl_seconds:.0f} s)", flush=True)
        offset, release, sources, noise_lines = noise_run.result()

    # Keep the inputs beside the run in the typed form
    header = f"model bench at {name}, {settings['vdd']} V"
    write_lines(os.path.join(settings["dir"], "model_dco.txt"), case_lines(header, hertz, dnl))
    write_lines(os.path.join(settings["dir"], "model_inl.txt"), inl_lines(header, inl))
    write_lines(os.path.join(settings["dir"], "model_noise.txt"), noise_lines)
    with open(os.path.join(settings["dir"], "model_scalars.txt"), "w") as handle:
        handle.write(f"# {header}\npushing {pushing:.4f}\noffset_ps {offset * 1e12:.3f}\n"
                     f"detector_ps {DETECTOR_SIGMA * 1e12:.3f}\nrelease_ns {release * 1e9:.3f}\n")

    # Run the model after gain trim
    inputs = corner.Inputs(table, pushing, np.asarray(inl, dtype=float), list(sources.values()), DETECTOR_SIGMA,
                           offset, release_delay=release)
    model_started = time.time()
    run_settings = corner.Settings()
    figures = corner.run_corner(inputs, run_settings, report=lambda line: print(f"model: {line}", flush=True))
    print(f"model: the model ran {time.time() - model_started:.0f} s", flush=True)

    # Print the rows, both bandwidth ends under the one figure
    relock, relock_note = relock_figure(figures)
    room, room_note = drift_figure(figures)
    cold, cold_note = cold_figure(figures, run_settings)
    for note in (relock_note, room_note, cold_note):
        if note:
            print(f"model: {note}", flush=True)
    for skipped in figures.skipped:
        print(f"model: left out, {skipped}", flush=True)
    print("model: jitter is an estimate from simulated sensitivities and device noise", flush=True)
    print(f"bw_mhz = {figures.bw_low_mhz:.4f}")
    print(f"bw_mhz = {figures.bw_high_mhz:.4f}")
    print(f"peaking_db = {figures.peaking_db:.3f}")
    print(f"jitter_ps = {figures.jitter_ps:.3f}")
    print(f"spur_dbc = {figures.spur_dbc:.2f}")
    if relock is not None:
        print(f"relock_us = {relock:.3f}")
    print(f"drift_room_lsb = {room:.2f}")
    if cold is not None:
        print(f"cold_start_us = {cold:.3f}")
    if figures.starts:
        print(f"cold_start_slips = {figures.cold_start_slips}")
    else:
        print("model: no cold start could be calibrated, so cold_start_slips is not printed", flush=True)
    print(f"run_seconds = {time.time() - started:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, waves.WaveformError, FileNotFoundError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
