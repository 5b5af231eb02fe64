# Closed-loop bench

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import spicerun, waves  # noqa: E402
from model import accumulator  # noqa: E402
from model import loop as loop_model  # noqa: E402

F_CHANNEL = 756.25e6
T_REF = 20e-9
LIMIT = 100e-12
WINDOW = 16
KP = 1024                   # tracking gains, 12 fraction bits below the DAC LSB, for K_DCO near 206 ppm/LSB
KI = 16

PRESET_OFFSET = -1          # whole deck and settling run: DAC preset against the rounded locked code, LSB
PHASE_ERROR = 100e-12       # whole deck and settling run: fdiv late at cycle 0
SHORT_PHASE_ERROR = 150e-12 # ten-cycle run: fdiv late at cycle 0, acquisition gear, preset at the locked code
SHORT_CYCLES = 10
SIGN_THRESHOLD = 20e-12     # cycles whose error is smaller are not judged for the sign of the correction
POWER_BLOCKS = ["bias", "dco", "interp", "counter", "bbpd", "div8", "out"]
SHIFT_BOUND = 4             # the filter shifts gear once two 16-cycle windows in a row sum their signs within this
WINDOW_DELAY = 8            # judged window from this many cycles after the shift that the logic reports
HOLD_CYCLES = 600           # every closed-loop run continues in the model of the same run to this cycle
DRIVEN_FIRST = 16           # the DCO is driven through the model's codes from this cycle of the bench sequence
DRIVEN_CYCLES = 16          # for this many reference periods, in the acquisition limit cycle
QUIET = 10e-12              # continuation reported settled once every 16-cycle window stays within this
CREEP_WINDOWS = 15          # creep run: windows of one reference period from the release of the bias. The DCO in its
                            # surroundings settled with a time constant near 20 ns and read within 0.05 LSB from 200 ns
                            # on at tt and slow over 2 us (clean-clone run of 67d92d9), so 400 ns shows it whole
CREEP_TAIL = 5              # the last five windows against the five before them
CREEP_SETTLED = 0.1         # LSB: beyond this the creep still moves where the model would hold it flat
DRIVEN = os.environ.get("LOOP_DRIVEN") == "1"   # the driven run, on request only (doc/loop.md, Driven run)

SETTLE = 100e-9             # counter held in reset while the bias and the ring settle
REF_EDGE = 1                # fdiv edge after the release that times the first reference edge
CALIBRATION_EDGE = 5e-9
BAND_CODE = 512
SAMPLED_BANDS = [0, 5, 10, 15]
BAND_WARM = 70e-9           # enough to tell bands apart
BAND_SEGMENT = 30e-9        # six periods of the slowest band at code 512 (about 300 MHz at slow)
CURVE_SPAN = 5              # codes on either side of the locked code
CURVE_SEGMENT = 20e-9       # time at each code, one reference period as in the loop
CURVE_SKIP = 5e-9
CURVE_WARM = 240e-9         # the first code of the coarse and curve runs waits for the bias cell and the DCO to settle
COSIM_DELAY = 300e-12       # d_cosim output delay
BRIDGE_EDGE = 80e-12
DAC_LOGIC_DELAY = 0.5e-9    # ref_d edge to the DAC switches: d_cosim delay, bridge and kit buffer

WHOLE_DECK_CORNERS = ["tt"]
WHOLE_DECK_NICENESS = -10   # the whole deck is the sign-off's critical path
CHAIN_NICENESS = -5         # slow and fast: the coarse, fine, creep and settling runs, one after another

RTL = ["benches/loop_cosim.sv", "benches/loop_logic.sv", "rtl/pll_loop_filter.sv", "rtl/pll_frac_accum.sv"]
LOGIC_OUTPUTS = ([f"dac{i}" for i in range(9, -1, -1)] + [f"band{i}" for i in range(3, -1, -1)]
                 + [f"target{i}" for i in range(4, -1, -1)] + ["n2", "n1", "n0", "plus1", "gear", "ref_src"])


@dataclass
class Curve:
    """DCO frequency at each code near the channel, with the delays that place the reference."""

    band: int
    codes: list
    freqs: list
    times: list
    path_delay: float
    fdiv_buffer_delay: float

    def __post_init__(self):
        if len(self.codes) < 4 or list(self.codes) != list(range(self.codes[0], self.codes[0] + len(self.codes))):
            raise ValueError("the curve needs four or more consecutive codes")
        if len(self.freqs) != len(self.codes) or not np.all(np.isfinite(self.freqs)):
            raise ValueError("the curve needs one finite frequency at every code")
        if len(self.times) != len(self.codes):
            raise ValueError("the curve needs the time at which each code was measured")
        slope, intercept = np.polyfit(self.codes, self.freqs, 1)
        if slope <= 0:
            raise ValueError("the frequency does not rise with the code")
        self.slope, self.intercept = float(slope), float(intercept)

    def freq(self, code):
        """Frequency at any code, between the measured codes and on the mean slope beyond them."""
        first, last = self.codes[0], self.codes[-1]
        if code < first:
            return self.freqs[0] - self.slope * (first - code)
        if code > last:
            return self.freqs[-1] + self.slope * (code - last)
        return float(np.interp(code, self.codes, self.freqs))

    @property
    def kdco_ppm(self):
        return self.slope / F_CHANNEL * 1e6

    @property
    def lock_code(self):
        """Code at which the straight line through the measured codes crosses the channel."""
        return (F_CHANNEL - self.intercept) / self.slope

    def dnl_lsb(self):
        """Step of each measured code over the one below it, less one mean LSB."""
        return np.diff(self.freqs) / self.slope - 1

    def time(self, code):
        """Mean time at which a code was measured, the nearest measured code's beyond the table."""
        return float(np.interp(code, self.codes, self.times))


@dataclass
class Creep:
    """Frequency of the DCO held at one code, window by window, as its band bank settles."""

    code: int
    times: list
    freqs: list

    def __post_init__(self):
        if len(self.times) < 2 or len(self.freqs) != len(self.times) or np.any(np.diff(self.times) <= 0):
            raise ValueError("the creep needs two or more windows in time order")
        if not np.all(np.isfinite(self.freqs)):
            raise ValueError("NaN or infinite creep frequency")

    def between(self, start, stop):
        """Frequency change from one time to another, held flat outside the measured span."""
        return float(np.interp(stop, self.times, self.freqs) - np.interp(start, self.times, self.freqs))


@dataclass
class Coarse:
    """The channel's band and code from three codes across the band, with the reference path delays."""

    band: int
    codes: list
    freqs: list
    path_delay: float
    fdiv_buffer_delay: float

    def __post_init__(self):
        if len(self.codes) != 3 or not self.freqs[0] < self.freqs[1] < self.freqs[2]:
            raise ValueError(f"DCO frequency does not rise with the code at band {self.band}")
        self.fit = np.polyfit(self.codes, self.freqs, 2)

    def freq(self, code):
        return float(np.polyval(self.fit, code))

    @property
    def lock_code(self):
        """Code of the channel on the quadratic, the root nearest mid code, or -1 where there is none."""
        roots = [root.real for root in np.roots(self.fit - np.array([0, 0, F_CHANNEL])) if abs(root.imag) < 1e-9]
        return float(min(roots, key=lambda root: abs(root - 512))) if roots else -1.0

    @property
    def kdco_ppm(self):
        return float(np.polyval(np.polyder(self.fit), self.lock_code) / F_CHANNEL * 1e6)


@dataclass
class Fine:
    """The channel's code from a few codes near the coarse code, on a straight line, with the reference path delays."""

    band: int
    codes: list
    freqs: list
    path_delay: float
    fdiv_buffer_delay: float
    times: list = None

    def __post_init__(self):
        if len(self.codes) < 2 or len(self.freqs) != len(self.codes) or not np.all(np.diff(self.freqs) > 0):
            raise ValueError(f"DCO frequency does not rise with the code near the channel at band {self.band}")
        self.slope, self.intercept = (float(value) for value in np.polyfit(self.codes, self.freqs, 1))

    def freq(self, code):
        return self.intercept + self.slope * code

    def time(self, code):
        """Mean time at which a code was measured, the nearest measured code's beyond the run's codes."""
        if self.times is None:
            raise ValueError("the fine run kept no measurement times")
        return float(np.interp(code, self.codes, self.times))

    @property
    def lock_code(self):
        return (F_CHANNEL - self.intercept) / self.slope

    @property
    def kdco_ppm(self):
        return self.slope / F_CHANNEL * 1e6


class TableDco:
    """The model's DCO: the measured curve, moved by the creep since each code was measured, and shifted in LSB.

    time counts from the first reference edge, which the transistor run placed at start. kicks maps a DAC change
    (previous code, code) to the phase in DCO periods that the driven run showed beyond the static curve over the
    period that the change starts; a change that the driven run never made adds none.
    """

    def __init__(self, curve, creep, start, shift_lsb=0.0, kicks=None):
        self.curve = curve
        self.creep = creep
        self.start = start
        self.shift = shift_lsb
        self.kicks = dict(kicks or {})

    def freq(self, code, time=0.0):
        code = code - self.shift
        return self.curve.freq(code) + self.creep.between(self.curve.time(code), self.start + time)

    def kick(self, previous, code):
        return self.kicks.get((int(previous), int(code)), 0.0)


def write_and_run(folder, lines, output="waves.txt", niceness=None):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    seconds = spicerun.run(deck, os.path.join(folder, "run.log"), niceness)
    return waves.read_wrdata(os.path.join(folder, output)), seconds


def frequency(t, positive, negative, start, stop, least=6):
    """Mean frequency of a differential pair over whole periods between start and stop."""
    edges = waves.crossings(t, positive - negative, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < least:
        raise spicerun.BenchError(f"oscillator gave {len(edges)} edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def dco_with_bias(index, band_nodes, dac_nodes):
    """A DCO and its bias cell, with the interpolator's bias diode on the bias cell: the phase nodes and the lines."""
    phases = [f"p{index}_{k}" for k in range(8)]
    lines = [
        f"xbias{index} vdd 0 en ibd{index} ipi{index} icml{index} bias",
        f"xdco{index} vdd 0 en ibd{index} {band_nodes} {dac_nodes} {' '.join(phases)} tb{index}_0 tb{index}_4 dco",
        f"xpi{index} ipi{index} ipi{index} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2",
    ]
    return phases, lines


def surroundings(index, band_nodes, dac_nodes, interp_nodes="0 0 0 0 0 0"):
    """A DCO with its bias cell and every load that it has in the core.

    The interpolator is the whole block, its targets and strobe held low and each output on a kit inverter, because
    its phase drivers load the DCO phases through their own outputs, which the unit pairs load in turn. The block
    holds its own bias diode, so the stand-in diode of dco_with_bias is left out.
    """
    phases, lines = dco_with_bias(index, band_nodes, dac_nodes)
    lines = [line for line in lines if not line.startswith(f"xpi{index} ")]
    lines += [
        f"xint{index} vdd 0 ipi{index} {' '.join(phases)} {interp_nodes} po{index} pob{index} interp",
        f"xpo{index} po{index} 0 0 vdd vdd pol{index} sky130_fd_sc_hd__inv_2",
        f"xpob{index} pob{index} 0 0 vdd vdd pobl{index} sky130_fd_sc_hd__inv_2",
        f"xdiv{index} vdd 0 tb{index}_4 mon{index} div8",
        f"xmon{index} mon{index} 0 0 vdd vdd monl{index} sky130_fd_sc_hd__buf_2",
        f"xout{index} vdd 0 icml{index} tb{index}_4 tb{index}_0 clk{index} cml2cmos",
        f"xclk{index} clk{index} 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1",
    ]
    return lines, (f"v({phases[0]})", f"v({phases[4]})")


def static_nodes(value, width):
    return " ".join("hi" if bit else "0" for bit in spicerun.bits(value, width))


def measure_dco(settings, settings_list, label, light=False, warm=SETTLE, replicas=False, segment=CURVE_SEGMENT,
                step=spicerun.STEP):
    """Frequency of one DCO stepped through (band, code) settings, each held one segment after a warm-up.

    The DCO carries its surroundings from the core, or kit inverters where the band alone is sought.
    """
    lines = spicerun.preamble(f"loop bench: DCO {label}", settings)
    lines += spicerun.enable()
    for name, width, values in (("band", spicerun.BAND_BITS, [band for band, _ in settings_list]),
                                ("dac", spicerun.DAC_BITS, [code for _, code in settings_list])):
        for index in range(width):
            changes = [(warm + (position - 1) * segment, (value >> index) & 1)
                       for position, value in enumerate(values) if position]
            lines += spicerun.pwl_bit(f"{name}{index}", changes, f"{name}{index}", initial=(values[0] >> index) & 1)
    band_nodes = " ".join(f"band{i}" for i in range(spicerun.BAND_BITS))
    dac_nodes = " ".join(f"dac{i}" for i in range(spicerun.DAC_BITS))
    block, pair = (light_loads if light else surroundings)(0, band_nodes, dac_nodes)
    lines += block
    probes = list(pair)
    if replicas:
        lines += reference_replica()
        probes += ["v(rep_ref_a)", "v(rep_fdiv_a)", "v(rep_fdiv)"]
    stop = warm + (len(settings_list) - 1) * segment
    lines += spicerun.transient(stop, probes, step=step)
    data, seconds = write_and_run(os.path.join(settings["dir"], label), lines,
                                  niceness=settings.get("lead_niceness"))
    result = []
    for position in range(len(settings_list)):
        begin = warm + (position - 1) * segment if position else warm - segment
        result.append(frequency(data["time"], data[pair[0]], data[pair[1]], begin + CURVE_SKIP, begin + segment))
    if not replicas:
        return result, seconds, None

    # Time the replicas from the start of each source ramp
    vdd = settings["vdd"]
    ref_a = waves.crossings(data["time"], data["v(rep_ref_a)"], vdd / 2)
    fdiv_a = waves.crossings(data["time"], data["v(rep_fdiv_a)"], vdd / 2)
    fdiv = waves.crossings(data["time"], data["v(rep_fdiv)"], vdd / 2)
    if len(ref_a) != 1 or len(fdiv_a) != 1 or len(fdiv) != 1:
        raise spicerun.BenchError("reference path replicas gave no single edge")
    return result, seconds, (float(ref_a[0] - CALIBRATION_EDGE), float(fdiv[0] - fdiv_a[0]))


def light_loads(index, band_nodes, dac_nodes):
    """A DCO with its bias cell and a kit inverter on each phase, enough to choose the band."""
    phases, lines = dco_with_bias(index, band_nodes, dac_nodes)
    lines += [
        f"xcml{index} icml{index} icml{index} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2",
    ]
    lines += [f"xl{index}_{k} {phases[k]} 0 0 vdd vdd l{index}_{k} sky130_fd_sc_hd__inv_1" for k in range(8)]
    return lines, (f"v({phases[0]})", f"v({phases[4]})")


def curve_codes(center):
    """Codes of the curve run: up through the span and back down, so that each code is entered from both sides."""
    low, high = center - CURVE_SPAN, center + CURVE_SPAN
    if low < 0 or high > 1023:
        raise spicerun.BenchError(f"curve around code {center} leaves the DAC")
    up = list(range(low, high + 1))
    return up + up[-2::-1]


def reference_replica():
    """Reference path of the core (kit buf_2 and buf_4 into the detector) and the fdiv line buffer, as replicas."""
    edge = BRIDGE_EDGE
    start = CALIBRATION_EDGE
    return [
        f"v_rep_ref rep_src 0 pwl(0 0 {start:.4e} 0 {start + edge:.4e} {{vdd}} {start + 10e-9:.4e} {{vdd}} "
        f"{start + 10e-9 + edge:.4e} 0)",
        "xrep_drive rep_src 0 0 vdd vdd rep_ref sky130_fd_sc_hd__buf_2",
        "xrep_ref rep_ref 0 0 vdd vdd rep_ref_a sky130_fd_sc_hd__buf_4",
        "xrep_pd vdd 0 rep_ref_a 0 vdd rep_early rep_ref_d bbpd",
        f"v_rep_fdiv rep_fdiv_a 0 pwl(0 0 {start:.4e} 0 {start + 2 * edge:.4e} {{vdd}})",
        "xrep_fdiv rep_fdiv_a 0 0 vdd vdd rep_fdiv sky130_fd_sc_hd__buf_2",
        "xrep_wire rep_fdiv 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1",
        "xrep_load rep_fdiv 0 0 vdd vdd rep_fdiv_load sky130_fd_sc_hd__inv_2",
    ]


def measure_curve(settings, coarse):
    """Frequency of the DCO in its surroundings at each code near the channel."""
    band = coarse.band
    center = int(round(coarse.lock_code))
    codes = curve_codes(center)
    lines = spicerun.preamble(f"loop bench: DCO curve at band {band}", settings)
    lines += spicerun.enable()
    lines += spicerun.static_bit("hi", 1, "hi")
    for index in range(spicerun.DAC_BITS):
        changes = [(CURVE_WARM + (position - 1) * CURVE_SEGMENT, (code >> index) & 1)
                   for position, code in enumerate(codes) if position]
        lines += spicerun.pwl_bit(f"dac{index}", changes, f"dac{index}", initial=(codes[0] >> index) & 1)
    block, pair = surroundings(0, static_nodes(band, spicerun.BAND_BITS), " ".join(f"dac{i}" for i in range(10)))
    lines += block
    probes = list(pair)
    stop = CURVE_WARM + (len(codes) - 1) * CURVE_SEGMENT
    lines += spicerun.transient(stop, probes)
    data, seconds = write_and_run(os.path.join(settings["dir"], "curve"), lines,
                                  niceness=settings.get("chain_niceness"))
    t = data["time"]

    # Average each code over its two visits
    measured = {}
    for position, code in enumerate(codes):
        start = (CURVE_WARM - CURVE_SEGMENT if position == 0 else CURVE_WARM + (position - 1) * CURVE_SEGMENT) + CURVE_SKIP
        stop_segment = CURVE_WARM + position * CURVE_SEGMENT
        freq = frequency(t, data[pair[0]], data[pair[1]], start, stop_segment)
        measured.setdefault(code, []).append((freq, (start + stop_segment) / 2))
    table = sorted((code, float(np.mean([f for f, _ in visits])), float(np.mean([w for _, w in visits])))
                   for code, visits in measured.items())
    table_codes = [code for code, _, _ in table]
    table_freqs = [freq for _, freq, _ in table]
    table_times = [when for _, _, when in table]

    try:
        curve = Curve(band=band, codes=table_codes, freqs=table_freqs, times=table_times,
                      path_delay=coarse.path_delay, fdiv_buffer_delay=coarse.fdiv_buffer_delay)
    except ValueError as error:
        raise spicerun.BenchError(f"DCO curve near code {center}: {error}") from None
    return curve, seconds


def driven_codes(curve, preset, cycles, first=DRIVEN_FIRST):
    """DAC codes of the model's loop over cycles of the bench sequence from first on, one a reference period."""
    nf_int, nf_frac = accumulator.word(F_CHANNEL / 50e6)
    setup = loop_model.LoopSetup(
        nf_int=nf_int, nf_frac=nf_frac, kp=KP, ki=KI, dac_preset=preset, lock_code=curve.lock_code,
        kdco_ppm=curve.kdco_ppm, shift_bound=SHIFT_BOUND, phase0=PHASE_ERROR)
    return [int(code) for code in loop_model.run(setup, first + cycles).dac[first:]]


def driven_offset_lsb(curve, codes, times, edges, start, stop):
    """Mean frequency of a DCO driven through codes (code k from times[k] to times[k + 1]), against its static curve.

    The frequency comes from the edges between start and stop, the static one from the curve weighted by the time
    that each code held within the same span. Returns the difference in LSB of the curve's mean slope.
    """
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(codes) + 1 != times.size or np.any(np.diff(times) <= 0):
        raise waves.WaveformError("driven codes need one more boundary time than codes, rising")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 8:
        raise waves.WaveformError(f"{inside.size} oscillator edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    first, last = inside[0], inside[-1]
    measured = (inside.size - 1) / (last - first)
    held = np.clip(np.minimum(times[1:], last) - np.maximum(times[:-1], first), 0.0, None)
    if held.sum() <= 0:
        raise waves.WaveformError("no driven code lies within the measured edges")
    static = float(np.dot(held, [curve.freq(code) for code in codes]) / held.sum())
    return (measured - static) / curve.slope


def driven_kicks(curve, creep, codes, times, edges):
    """Phase beyond the static curve, in DCO periods, over each driven period, by the change that starts it.

    Period k runs from times[k] to times[k + 1] at code k, entered from code k - 1; the static phase is the curve at
    code k moved by the creep to the middle of the period. The first period, entered from the warm-up, is left out.
    Returns {(previous, code): mean excess} over every change that the run made, no change included.
    """
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if len(codes) < 2 or len(codes) + 1 != times.size or np.any(np.diff(times) <= 0):
        raise waves.WaveformError("driven codes need two or more periods and one more boundary time, rising")
    if edges.size < 3 or edges[1] > times[1] or edges[-1] < times[-1]:
        raise waves.WaveformError("oscillator edges do not span the driven periods")

    # Carry each boundary's phase on from the edges before it, so that a kick just after a change counts whole in
    # the period that the change starts
    last = np.clip(np.searchsorted(edges, times, side="right") - 1, 1, edges.size - 1)
    phase = last + (times - edges[last]) / (edges[last] - edges[last - 1])
    excess = {}
    for k in range(1, len(codes)):
        middle = (times[k] + times[k + 1]) / 2
        static = (curve.freq(codes[k]) + creep.between(curve.time(codes[k]), middle)) * (times[k + 1] - times[k])
        excess.setdefault((int(codes[k - 1]), int(codes[k])), []).append(phase[k + 1] - phase[k] - static)
    return {change: float(np.mean(values)) for change, values in excess.items()}


def measure_driven(settings, curve, codes):
    """The DCO in its surroundings driven through the loop's codes, one a reference period, with the interpolator
    stepping its target and loading it as it does at the channel; returns the offset from the static curve in LSB."""
    lines = spicerun.preamble(f"loop bench: DCO driven as the loop drives it at band {curve.band}", settings)
    lines += spicerun.enable()
    lines += spicerun.static_bit("hi", 1, "hi")
    starts = [CURVE_WARM + position * CURVE_SEGMENT for position in range(len(codes))]
    for index in range(spicerun.DAC_BITS):
        changes = [(when, (code >> index) & 1) for when, code in zip(starts[1:], codes[1:])]
        lines += spicerun.pwl_bit(f"dac{index}", changes, f"dac{index}", initial=(codes[0] >> index) & 1)

    # Step the interpolator's target by the channel's move at each period, loaded by a strobe 2 ns later
    targets = [entry["target"] for entry in accumulator.sequence(*accumulator.word(F_CHANNEL / 50e6), len(codes))]
    for index in range(5):
        changes = [(when, (target >> index) & 1) for when, target in zip(starts, targets)]
        lines += spicerun.pwl_bit(f"target{index}", changes, f"target{index}")
    strobes = []
    for when in starts:
        strobes += [(when + 2e-9, 1), (when + 3e-9, 0)]
    lines += spicerun.pwl_bit("load", strobes, "load")
    interp_nodes = " ".join([f"target{i}" for i in range(5)] + ["load"])
    block, pair = surroundings(0, static_nodes(curve.band, spicerun.BAND_BITS), " ".join(f"dac{i}" for i in range(10)),
                               interp_nodes)
    lines += block
    stop = starts[-1] + CURVE_SEGMENT
    lines += spicerun.transient(stop + 3e-9, list(pair))
    data, seconds = write_and_run(os.path.join(settings["dir"], "driven"), lines)
    edges = waves.crossings(data["time"], data[pair[0]] - data[pair[1]], 0.0)
    times = starts + [stop]
    offset = driven_offset_lsb(curve, codes, times, edges, starts[0] + CURVE_SKIP, stop)
    return {"offset": offset, "codes": codes, "times": times, "edges": edges.tolist()}, seconds


def measure_creep(settings, band, code, windows=CREEP_WINDOWS):
    """Frequency of the DCO in its surroundings held at one code, in windows of one reference period."""
    lines = spicerun.preamble(f"loop bench: DCO creep at band {band}, code {code}", settings)
    lines += spicerun.enable()
    lines += spicerun.static_bit("hi", 1, "hi")
    block, pair = surroundings(0, static_nodes(band, spicerun.BAND_BITS), static_nodes(code, spicerun.DAC_BITS))
    lines += block
    lines += spicerun.transient(SETTLE + windows * CURVE_SEGMENT, list(pair))
    data, seconds = write_and_run(os.path.join(settings["dir"], "creep"), lines,
                                  niceness=settings.get("chain_niceness"))
    starts = SETTLE + CURVE_SEGMENT * np.arange(windows)
    freqs = [frequency(data["time"], data[pair[0]], data[pair[1]], begin, begin + CURVE_SEGMENT) for begin in starts]
    return Creep(code=code, times=(starts + CURVE_SEGMENT / 2).tolist(), freqs=freqs), seconds


def creep_change_lsb(creep, slope, windows=CREEP_TAIL):
    """Change from the mean of the windows before the last ones to the mean of the last ones, in LSB of slope (Hz).

    The model holds the creep flat beyond its last window, so the run must end where it no longer moves: beyond
    CREEP_SETTLED the bench fails.
    """
    freqs = np.asarray(creep.freqs, dtype=float)
    if freqs.size < 2 * windows:
        raise spicerun.BenchError(f"the creep has {freqs.size} windows, {2 * windows} or more needed")
    if not slope > 0:
        raise spicerun.BenchError("the creep needs a rising code curve to count its change in LSB")
    change = float((freqs[-windows:].mean() - freqs[-2 * windows:-windows].mean()) / slope)
    if abs(change) > CREEP_SETTLED:
        raise spicerun.BenchError(f"the DCO held at code {creep.code} still moves {change:+.3f} LSB over its last "
                                  f"{2 * windows} windows, beyond {CREEP_SETTLED} LSB")
    return change


FINE_STEP = 2               # fine run: the coarse code and codes this far on either side


def measure_fine(settings, coarse, step=spicerun.STEP):
    """The channel's code from the DCO in its surroundings at three codes around the coarse code, at a time step."""
    center = int(round(coarse.lock_code))
    codes = [center - FINE_STEP, center, center + FINE_STEP]
    freqs, seconds, _ = measure_dco(settings, [(coarse.band, code) for code in codes], f"fine_band{coarse.band}",
                                    warm=CURVE_WARM, step=step)
    times = [CURVE_WARM + (position - 0.5) * CURVE_SEGMENT for position in range(len(codes))]
    try:
        fine = Fine(coarse.band, codes, freqs, coarse.path_delay, coarse.fdiv_buffer_delay, times)
    except ValueError as error:
        raise spicerun.BenchError(str(error)) from None
    return fine, seconds


def find_channel(settings):
    """Band and coarse code of the channel, from DCOs with kit inverters and then in their surroundings."""
    measured, seconds, _ = measure_dco(settings, [(band, BAND_CODE) for band in SAMPLED_BANDS], "bands", light=True,
                                       warm=BAND_WARM, segment=BAND_SEGMENT)
    fit = np.polyfit(SAMPLED_BANDS, 1 / np.array(measured), 2)
    band = int(np.argmin([abs(1 / np.polyval(fit, b) - F_CHANNEL) for b in range(16)]))
    print(f"loop: DCO at bands {SAMPLED_BANDS}, code {BAND_CODE}: " + " ".join(f"{f / 1e6:.0f}" for f in measured)
          + f" MHz; the fit puts the channel in band {band} ({seconds:.0f} s)", flush=True)

    # Move one band when the code falls outside the preset window
    codes = [256, 512, 768]
    for attempt in range(3):
        freqs, seconds, delays = measure_dco(settings, [(band, code) for code in codes], f"coarse_band{band}",
                                             warm=CURVE_WARM, replicas=True)
        try:
            coarse = Coarse(band, codes, freqs, *delays)
        except ValueError as error:
            raise spicerun.BenchError(str(error)) from None
        print(f"loop: DCO at band {band}, codes {codes}: " + " ".join(f"{f / 1e6:.2f}" for f in freqs)
              + f" MHz, channel near code {coarse.lock_code:.1f}, K_DCO {coarse.kdco_ppm:.1f} ppm/LSB there; "
              f"reference path {coarse.path_delay * 1e12:.0f} ps, fdiv buffer {coarse.fdiv_buffer_delay * 1e12:.0f} ps "
              f"({seconds:.0f} s)", flush=True)
        if 64 <= coarse.lock_code <= 959:
            return coarse
        band += 1 if coarse.lock_code < 64 else -1
        if not 0 <= band <= 15:
            raise spicerun.BenchError("no band reaches the channel")
    raise spicerun.BenchError("no preset within 64 to 959 after three bands")


def corner_deck(settings, path, title):
    """A bench deck of the project run with this corner's models and cells."""
    with open(os.path.join(spicerun.ROOT, path)) as handle:
        body = handle.read().splitlines()
    return [f"* {title}", f".include {settings['header']}", f".include {settings['netlist']}",
            f".include {spicerun.STDCELLS}"] + body[1:]


def printed(text, name):
    match = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise spicerun.BenchError(f"run printed no {name}")
    try:
        return float(match[-1])
    except ValueError:
        raise spicerun.BenchError(f"{name} is not a number: {match[-1]}") from None


def measure_detector(settings):
    """Static offset and ref_d delay of the detector, from its own bench deck at this corner."""
    folder = os.path.join(settings["dir"], "detector")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(corner_deck(settings, "benches/bbpd.sp", "loop bench: detector offset")) + "\n")
    seconds = spicerun.run(deck, os.path.join(folder, "run.log"))
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    return printed(text, "offset_signed_ps") * 1e-12, printed(text, "ref_d_delay_ns") * 1e-9, seconds


def measure_inl(settings, band, code, search=False):
    """INL of the interpolator on the real phase path, code by code, from its own bench deck.

    With search, the deck first finds the code near `code` that puts the DCO at the channel.
    """
    from benches import interp_figures
    folder = os.path.join(settings["dir"], "inl")
    os.makedirs(folder, exist_ok=True)
    lines = corner_deck(settings, "benches/interp.sp", "loop bench: interpolator INL")
    replaced = 0
    for position, line in enumerate(lines):
        if re.match(r"^\.param\s+inl_band\s*=", line):
            lines[position] = f".param inl_band = {band}"
            replaced += 1
        elif re.match(r"^\.param\s+inl_code\s*=", line):
            lines[position] = f".param inl_code = {code}"
            replaced += 1
        elif re.match(r"^\.param\s+inl_search\s*=", line):
            lines[position] = f".param inl_search = {int(search)}"
            replaced += 1
    if replaced != 3:
        raise spicerun.BenchError("benches/interp.sp has no single inl_band, inl_code and inl_search lines")
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    seconds = spicerun.run(deck, os.path.join(folder, "run.log"), stops=search)
    inl, period = interp_figures.measure_file(os.path.join(folder, interp_figures.DATA))
    return np.asarray(inl, dtype=float), float(period), seconds


def plan(kdco_ppm, lock_code):
    """Shift cycles, settling cycle and run length from the model of this exact sequence, with the logic's limit.

    The cycle limit makes the logic shift late enough for its judged window to end inside the run at the latest.
    """
    command = [sys.executable, os.path.join(spicerun.ROOT, "scripts/loop_plan.py"),
               "--kdco-ppm", f"{kdco_ppm:.3f}", "--lock-code", f"{lock_code:.4f}",
               "--preset-offset", str(PRESET_OFFSET), "--phase-ps", f"{PHASE_ERROR * 1e12:.1f}",
               "--kp", str(KP), "--ki", str(KI), "--shift-bound", str(SHIFT_BOUND), "--no-bandwidth"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spicerun.BenchError(f"loop plan failed:\n{result.stdout}\n{result.stderr}")
    figures = {}
    for key in ("shift_first", "shift_last", "run_cycles"):
        match = re.search(rf"^{key} = (\d+)$", result.stdout, re.M)
        if not match:
            raise spicerun.BenchError(f"loop plan printed no {key}")
        figures[key] = int(match.group(1))
    match = re.search(r"^settle_cycle \[sigma 0[^\]]*\] = (\d+)$", result.stdout, re.M)
    if not match:
        raise spicerun.BenchError("loop plan gave no noiseless settling cycle")
    figures["settle_cycle"] = int(match.group(1))
    figures["shift_limit"] = figures["run_cycles"] - WINDOW_DELAY - WINDOW
    if figures["shift_limit"] <= figures["shift_last"]:
        raise spicerun.BenchError(f"loop plan runs {figures['run_cycles']} cycles, no room after its shift at "
                                  f"{figures['shift_last']}")
    return figures


def idle_error(kdco_ppm, lock_code, preset, cycle):
    """Phase error at a cycle of a loop that never corrects, from the preset's frequency error alone."""
    return PHASE_ERROR + cycle * T_REF * (lock_code - preset) * kdco_ppm * 1e-6


def check_idle_drift(kdco_ppm, lock_code, figures):
    """Fail unless a loop that does nothing drifts past the limit before the earliest judged window starts."""
    preset = int(math.floor(lock_code + 0.5)) + PRESET_OFFSET
    first = figures["shift_first"] + WINDOW_DELAY
    error = idle_error(kdco_ppm, lock_code, preset, first)
    if abs(error) <= LIMIT:
        raise spicerun.BenchError(f"preset {preset} against locked code {lock_code:.2f}: a loop that does nothing "
                                  f"is only {error * 1e12:.0f} ps off at cycle {first}, inside the limit")
    print(f"loop: a loop that does nothing would be {error * 1e12:.0f} ps off at cycle {first}, where the window "
          f"starts", flush=True)


def compile_logic(folder, band, preset, nf_int, nf_frac, shift_limit, ref_delay, ref_cycles, shift_auto=True):
    os.makedirs(folder, exist_ok=True)
    target = os.path.join(folder, "loop_cosim.vvp")
    params = {"BAND": band, "DAC_PRESET": preset, "NF_INT": nf_int, "NF_FRAC": nf_frac, "ACC_START": 0,
              "KP": KP, "KI": KI, "SHIFT_AUTO": int(shift_auto), "SHIFT_BOUND": SHIFT_BOUND,
              "SHIFT_LIMIT": shift_limit, "REF_EDGE": REF_EDGE,
              "REF_DELAY": f"{ref_delay * 1e9:.4f}", "REF_PERIOD": f"{T_REF * 1e9:.4f}", "REF_CYCLES": ref_cycles}
    command = ["iverilog", "-g2012", "-s", "loop_cosim", "-o", target]
    command += [f"-Ploop_cosim.{name}={value}" for name, value in params.items()]
    command += [os.path.join(spicerun.ROOT, path) for path in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spicerun.BenchError(f"iverilog failed:\n{result.stderr}")
    return target


def reference_delay(curve, period_count, phase_error):
    """Time from the aligning fdiv edge, as the logic sees it, to the reference event.

    The bridge sees the buffered fdiv up to one time step late, so the cycle-0 error lies up to 26 ps below the
    target. Each run measures its own.
    """
    return period_count - phase_error - curve.path_delay - curve.fdiv_buffer_delay - COSIM_DELAY


def logic_lines(vvp, blocks):
    """Logic in Icarus behind kit buffers, with the reference source, around the analog blocks."""
    outputs = " ".join("d_" + name for name in LOGIC_OUTPUTS)
    return [
        "aref [ref_d early fdiv rst_n] [d_ref_d d_early d_fdiv d_rst_n] to_logic",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"alogic [d_ref_d d_early d_fdiv d_rst_n] [{outputs}] loop_cosim",
        f".model loop_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={COSIM_DELAY * 1e12:.0f}p",
        f"aout [{outputs}] [{' '.join(LOGIC_OUTPUTS)}] to_volts",
        f".model to_volts dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f "
        f"t_rise={BRIDGE_EDGE * 1e12:.0f}p t_fall={BRIDGE_EDGE * 1e12:.0f}p",
        "xd_ref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
    ] + blocks


def closed_loop_deck(settings, vvp, stop, probes, title, blocks=None, step=spicerun.STEP):
    lines = spicerun.preamble(title, settings)
    lines += spicerun.enable()
    lines += spicerun.pwl_bit("rst_n", [(SETTLE, 1)], "rst_n")
    if blocks is None:
        blocks = [spicerun.core_line()] + spicerun.core_loads()
    lines += logic_lines(vvp, blocks)
    lines += spicerun.transient(stop, probes, step=step)

    # ngspice lowers trtol from 7 to 1 once XSPICE devices are in the deck, which doubles the time points
    # and rejects a quarter of them. The DCO runs that calibrate this deck have no XSPICE device and run at 7.
    lines.insert(lines.index(".control") + 1, "set xtrtol=7")
    return lines


def cycle_record(data, vdd, names, cycles):
    """Reference and fdiv edges at the detector, the decision taken at each edge, and the DAC code it left."""
    t = data["time"]
    ref = waves.crossings(t, data[names["ref"]], vdd / 2)
    fdiv = waves.crossings(t, data[names["fdiv"]] - data[names["fdivb"]], 0.0)
    ref_d = waves.crossings(t, data["v(ref_d)"], vdd / 2)
    if len(ref) < cycles:
        raise spicerun.BenchError(f"run gave {len(ref)} reference edges, {cycles} expected")
    ref = ref[:cycles]
    errors = waves.phase_errors_ps(ref, fdiv)

    # Read the decision as the logic samples it and the code a little after it moves
    # ref_d crosses half the supply once while the supply ramps, before any reference edge, so only the edges after
    # the first reference edge belong to cycles.
    ref_d = ref_d[ref_d > ref[0]]
    if len(ref_d) < cycles:
        raise spicerun.BenchError(f"run gave {len(ref_d)} ref_d edges after the first reference edge, {cycles} expected")
    if np.any(ref_d[:cycles] - ref > T_REF / 2):
        raise spicerun.BenchError("a ref_d edge lies more than half a reference period after its reference edge")
    ref_d = ref_d[:cycles]
    early = np.interp(ref_d - 50e-12, t, data["v(early)"]) > vdd / 2
    settled = ref_d + DAC_LOGIC_DELAY + 1e-9
    code = sum((np.interp(settled, t, data[f"v(dac{i})"]) > vdd / 2).astype(int) << i
               for i in range(spicerun.DAC_BITS))
    gear = np.interp(settled, t, data["v(gear)"]) > vdd / 2
    return {"ref": ref, "fdiv": fdiv, "errors": errors, "early": early, "code": code, "gear": gear}


def shift_cycle(gear_after):
    """First cycle in tracking gear from the gear that the logic showed after each cycle's edge, None without one."""
    found = np.nonzero(np.asarray(gear_after, dtype=bool))[0]
    return int(found[0]) + 1 if found.size else None


def window_figures(errors, shift, window=WINDOW, delay=WINDOW_DELAY):
    """Worst |error| and mean error over the judged window, which starts a fixed delay after the shift."""
    errors = np.asarray(errors, dtype=float)
    if shift is None:
        raise waves.WaveformError("the logic never shifted gear")
    first = shift + delay
    if first + window > errors.size:
        raise waves.WaveformError(f"{errors.size} cycles hold no {window}-cycle window from cycle {first}, "
                                  f"{delay} after the shift at {shift}")
    judged = errors[first:first + window]
    return float(np.max(np.abs(judged))), float(np.mean(judged)), first


def hold_error(errors, shift):
    """Worst |error| from the shift to the end of a record."""
    errors = np.asarray(errors, dtype=float)
    if shift is None or not 0 <= shift < errors.size:
        raise waves.WaveformError("no cycle after the shift to judge")
    if not np.all(np.isfinite(errors)):
        raise waves.WaveformError("NaN or infinite phase error")
    tail = np.abs(errors[shift:])
    return float(tail.max()), shift + int(np.argmax(tail))


def wrong_signs(errors_ps, early, threshold_ps=SIGN_THRESHOLD * 1e12):
    """Decisions whose sign would not reduce the error, among the cycles beyond the threshold.

    early = 1 lowers the DAC code, which is right when fdiv is early (negative error).
    """
    errors_ps = np.asarray(errors_ps, dtype=float)
    early = np.asarray(early, dtype=bool)
    if errors_ps.shape != early.shape or errors_ps.size == 0:
        raise waves.WaveformError("errors and decisions differ in length or are empty")
    judged = np.abs(errors_ps) > threshold_ps
    wrong = judged & (early != (errors_ps < 0))
    return int(np.count_nonzero(wrong)), int(np.count_nonzero(judged))


def agreement_pct(transistor_ps, model_ps):
    """Worst cycle-by-cycle difference of two phase error records, as a share of the first cycle's error."""
    transistor_ps = np.asarray(transistor_ps, dtype=float)
    model_ps = np.asarray(model_ps, dtype=float)
    if transistor_ps.shape != model_ps.shape or transistor_ps.size < 2:
        raise waves.WaveformError("records to compare differ in length or hold fewer than two cycles")
    if not np.all(np.isfinite(transistor_ps)) or not np.all(np.isfinite(model_ps)):
        raise waves.WaveformError("NaN or infinite phase error")
    if abs(transistor_ps[0]) < 1.0:
        raise waves.WaveformError(f"first error {transistor_ps[0]:.2f} ps is too small to scale the comparison")
    difference = np.abs(transistor_ps - model_ps)
    return float(100 * difference.max() / abs(transistor_ps[0])), int(np.argmax(difference))


def model_setup(start, offset, lag, shift_limit, shift_auto=True):
    """The model's loop in the state in which a transistor run started, with the logic's own gains and shift rule."""
    nf_int, nf_frac = accumulator.word(F_CHANNEL / 50e6)
    return loop_model.LoopSetup(
        nf_int=nf_int, nf_frac=nf_frac, acc_start=start["acc"], kp=KP, ki=KI, dac_preset=start["preset"],
        shift_auto=shift_auto, shift_bound=SHIFT_BOUND, shift_limit=shift_limit, phase0=start["phase"],
        offset=offset, dac_lag=lag)


def model_record(curve, creep, start, cycles, inl, offset, lag, shift_limit, shift_auto=True, shift_lsb=0.0,
                 record=None, kicks=None):
    """The model from the state of a transistor run, carrying the measured curve, creep, INL, offset and delays.

    With record (phase errors in ps and decisions), the model takes the run's own cycles and continues after them.
    """
    setup = model_setup(start, offset, lag, shift_limit, shift_auto)
    dco = TableDco(curve, creep, start["time"], shift_lsb, kicks)
    if record is not None:
        record = (np.asarray(record[0], dtype=float) * 1e-12, np.asarray(record[1], dtype=int))
    return loop_model.run(setup, cycles, dco=dco, inl=inl, record=record)


def save_record(folder, name, record):
    with open(os.path.join(folder, f"{name}.json"), "w") as handle:
        json.dump(record, handle, indent=1)


def load_record(folder, name):
    path = os.path.join(folder, f"{name}.json")
    if not os.path.isfile(path):
        raise FileNotFoundError(f"record not found: {path}")
    with open(path) as handle:
        return json.load(handle)


COUNTER_SWEEP = "* sweep the clock"


def counter_delay_deck(settings):
    """The counter's bench deck up to the end of its run at the channel, without its speed sweep."""
    lines = corner_deck(settings, "benches/counter.sp", "loop bench: counter delay")
    marks = [index for index, line in enumerate(lines) if line.startswith(COUNTER_SWEEP)]
    if len(marks) != 1:
        raise spicerun.BenchError(f"benches/counter.sp has {len(marks)} lines starting '{COUNTER_SWEEP}', not one")
    return lines[:marks[0]] + ["rusage totalcputime", ".endc", ".end"]


def measure_counter_delay(settings):
    """Clock-to-fdiv delay of the counter, from its own bench deck at this corner."""
    folder = os.path.join(settings["dir"], "counter")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(counter_delay_deck(settings)) + "\n")
    seconds = spicerun.run(deck, os.path.join(folder, "run.log"))
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    return printed(text, "fdiv_delay"), seconds


def count_sequence(cycles):
    """Count lengths in DCO periods and the interpolator code at the end of each count, from the release on.

    Count 0 is the first count after reset (n = 0, no move). Count j + 1 starts at fdiv edge j with the
    accumulator's entry j.
    """
    nf_int, nf_frac = accumulator.word(F_CHANNEL / 50e6)
    entries = accumulator.sequence(nf_int, nf_frac, cycles)
    lengths = [12.0] + [accumulator.period(entry) for entry in entries]
    codes = [0] + [entry["target"] for entry in entries]
    return lengths, codes


def first_reference(curve, preset, phase_error):
    """Delay programmed into the reference source, and the expected time of the first reference edge."""
    lengths, _ = count_sequence(REF_EDGE + 2)
    period = 1 / curve.freq(preset)
    count = lengths[REF_EDGE + 1] * period
    delay = reference_delay(curve, count, phase_error)
    expected = SETTLE + sum(lengths[:REF_EDGE + 2]) * period - phase_error + 1e-9
    return delay, expected


def drift_table(creep, hold=1.0):
    """The creep since its first window as pwl points (s, GHz), held at its last value to a time far beyond the run.

    ngspice's pwl() carries the line through its last two points on beyond the table, while the model holds the
    creep flat, so the table ends with a point at the same value at the time hold.
    """
    first = creep.times[0]
    points = [(when, creep.between(first, when)) for when in creep.times]
    if hold <= points[-1][0]:
        raise spicerun.BenchError(f"the creep's hold point at {hold:.3e} s lies inside its windows")
    points.append((hold, points[-1][1]))
    return ", ".join(f"{when:.4e}, {value / 1e9:.9f}" for when, value in points)


def behavioural_blocks(curve, creep, inl, latency, cycles, shift_lsb=0.0):
    """Oscillator, interpolator and counter as behavioural sources, between the core's kit buffers.

    The detector, the bias cell, div8 and cml2cmos stay on transistors. The oscillator follows the measured code
    curve, moved by shift_lsb where one is given, and the measured creep. The
    divider counts oscillator cycles from the release of reset and rises at the end of each count, the count lengths
    coming from the accumulator and each edge moved by the INL of the code that times it.
    """
    lengths, codes = count_sequence(cycles)
    period = 1 / F_CHANNEL
    offset = latency / period
    ends = np.cumsum(lengths) + offset + np.array([inl[code] for code in codes]) / period
    points = [(0.0, -0.25)] + [(float(end), float(index)) for index, end in enumerate(ends)]
    points.append((float(ends[-1] + 1000.0), len(ends) - 1 + 1000.0 / lengths[-1]))
    divider = ", ".join(f"{x:.6f}, {y:.6f}" for x, y in points)

    # Refer every measured code to the first creep window, and let the creep move them all together
    first = creep.times[0]
    table = [(code, curve.freq(code - shift_lsb) + creep.between(curve.time(code - shift_lsb), first))
             for code in [0] + list(curve.codes) + [1023]]
    oscillator = ", ".join(f"{code}, {freq / 1e9:.9f}" for code, freq in table)
    drift = drift_table(creep)
    weights = " + ".join(f"{1 << index}*v(dac{index}_a)" for index in range(spicerun.DAC_BITS))
    sharpness = 2.2 / (2 * math.pi * F_CHANNEL / lengths[-1] * BRIDGE_EDGE)

    lines = ["* kit buffers at the logic boundary, as in the core"]
    for name in ["en", "rst_n"] + [f"dac{i}" for i in range(10)] + [f"band{i}" for i in range(4)] \
            + [f"target{i}" for i in range(5)] + ["n0", "n1", "n2", "plus1"]:
        node = "rst_a" if name == "rst_n" else f"{name}_a"
        lines.append(f"xb_{name} {name} 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2")
        lines.append(f"xw_{name} {node} 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1")
    lines.append("xb_ref ref 0 0 vdd vdd ref_a sky130_fd_sc_hd__buf_4")
    lines += [
        "* bias cell and the loads it has in the core",
        "xbias vdd 0 en_a ibias_dco ibias_pi ibias_cml bias",
        "xdco_in ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 m=43",
        "xpi_in ibias_pi ibias_pi 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=2",
        "xpi_cap ibias_pi 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1",
        "* behavioural oscillator: code from the buffered DAC lines, frequency in GHz from the measured curve",
        f"bcode code 0 v=({weights})/{{vdd}}",
        f"bfreq freq 0 v=(v(en_a) > {{vdd/2}} ? 1 : 0)*(pwl(v(code), {oscillator}) + pwl(time, {drift}))",
        "bphase 0 phase i=v(freq)",
        "cphase phase 0 1n",
    ]
    for k in range(8):
        lines.append(f"bph{k} ph{k} 0 v={{vdd/2}}*(1 + tanh(1.2*sin(6.283185307179586*(v(phase) - {k / 8:.3f}))))"
                     f"/tanh(1.2)")
    lines += [
        "* behavioural interpolator and counter: oscillator cycles since the release, warped so that count k ends at k",
        "bdivphase 0 divphase i=v(freq)*(v(rst_a) > {vdd/2} ? 1 : 0)",
        "cdivphase divphase 0 1n",
        f"bcount count 0 v=pwl(v(divphase), {divider})",
        f"bfdiv fdiv_a 0 v={{vdd/2}}*(1 + tanh({sharpness:.2f}*sin(6.283185307179586*v(count))))",
        f"bfdivb fdivb_a 0 v={{vdd/2}}*(1 - tanh({sharpness:.2f}*sin(6.283185307179586*v(count))))",
        "* transistor detector, monitor prescaler and output converter",
        "xbbpd vdd 0 ref_a fdiv_a fdivb_a early_a ref_d_a bbpd",
        "* the DCO's phase taps that feed the monitor prescaler and the output converter",
        "xtn0 phb0 ph0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42",
        "xtp0 phb0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84",
        "xtn4 phb4 ph4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42",
        "xtp4 phb4 ph4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84",
        "xdiv8 vdd 0 phb4 clk_mon_a div8",
        "xout vdd 0 ibias_cml phb4 phb0 clk_out cml2cmos",
    ]
    for name in ("early", "ref_d", "fdiv", "clk_mon"):
        lines.append(f"xb_{name}_out {name}_a 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
        lines.append(f"xw_{name}_out {name} 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1")
    lines.append("xb_fdivb_out fdivb_a 0 0 vdd vdd fdivb_load sky130_fd_sc_hd__buf_2")
    lines += spicerun.core_loads()
    return lines


def detector_probes(prefix):
    names = {"ref": f"v({prefix}ref_a)", "fdiv": f"v({prefix}fdiv_a)", "fdivb": f"v({prefix}fdivb_a)"}
    probes = list(names.values()) + ["v(ref_d)", "v(early)", "v(gear)", "i(vsupply)"]
    probes += [f"v(dac{i})" for i in range(10)]
    return names, probes


def run_whole_deck(settings, reference, figures):
    """The whole loop on transistors from a preset off the locked code, through acquisition and the gear shift.

    reference gives the band, the locked code, the DCO frequency at the preset and the reference path delays.
    """
    nf_int, nf_frac = accumulator.word(F_CHANNEL / 50e6)
    preset = int(math.floor(reference.lock_code + 0.5)) + PRESET_OFFSET
    cycles = figures["run_cycles"]
    delay, expected = first_reference(reference, preset, PHASE_ERROR)
    folder = os.path.join(settings["dir"], "whole")
    vvp = compile_logic(folder, reference.band, preset, nf_int, nf_frac, figures["shift_limit"], delay, cycles + 1)
    names, probes = detector_probes("xcore.")
    probes += [block_probe(block) for block in POWER_BLOCKS]
    stop = expected + (cycles + 0.5) * T_REF

    # Give each block its own supply source, through a copy of the core with a supply pin a block
    os.makedirs(folder, exist_ok=True)
    sensed = os.path.join(folder, "pll_core_sensed.spice")
    with open(spicerun.CORE) as handle:
        core_text = handle.read()
    with open(sensed, "w") as handle:
        handle.write(sensed_core(core_text))
    blocks_lines = [f".include {sensed}", sensed_core_line()] + spicerun.core_loads()
    blocks_lines += [f"{block_source(block)} vdd_{block} 0 pwl(0 0 {spicerun.RAMP:.3e} {{vdd}})"
                     for block in POWER_BLOCKS]
    lines = closed_loop_deck(settings, vvp, stop, probes, "loop bench: whole transistor deck", blocks=blocks_lines)

    # Run the one long job of the sign-off ahead of the others where the user may raise its priority
    print(f"loop: whole deck asks for niceness {WHOLE_DECK_NICENESS}, which only root is granted; the bench runs "
          f"{'as' if os.geteuid() == 0 else 'not as'} root", flush=True)
    data, seconds = write_and_run(folder, lines, niceness=WHOLE_DECK_NICENESS)
    record = cycle_record(data, settings["vdd"], names, cycles + 1)

    # Power over the 16 reference periods that the window's edges start
    first = cycles - WINDOW
    start, end = record["ref"][first], record["ref"][first + WINDOW]
    power = total_power(data, settings["vdd"], start, end)
    blocks = power_by_block(data, settings["vdd"], power, start, end)
    errors = record["errors"][:cycles]
    return {"errors": errors.tolist(), "early": record["early"][:cycles].tolist(),
            "code": record["code"][:cycles].tolist(), "gear": record["gear"][:cycles].tolist(), "preset": preset,
            "start": float(record["ref"][0]), "power_mw": power, "power_blocks_mw": blocks, "seconds": seconds}


def block_source(block):
    return f"vsupply_{block}"


def block_probe(block):
    return f"i({block_source(block)})"


def sensed_core(text):
    """The core netlist as pll_core_sensed, with each block on a supply pin of its own after the core's pins.

    A 0 V sense source in series with each block's supply made the closed-loop decks crawl from their start at
    tt and fast, so the whole deck drives each block from a source of its own instead.
    """
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt pll_core ")]
    if len(heads) != 1:
        raise spicerun.BenchError(f"the core netlist has {len(heads)} pll_core definitions, 1 expected")
    lines[heads[0]] = (lines[heads[0]].replace(".subckt pll_core ", ".subckt pll_core_sensed ", 1) + " "
                       + " ".join(f"vdd_{block}" for block in POWER_BLOCKS))
    for block in POWER_BLOCKS:
        found = [k for k, line in enumerate(lines) if line.split()[:1] == [f"x{block}"]]
        if len(found) != 1:
            raise spicerun.BenchError(f"the core netlist has {len(found)} instances x{block}, 1 expected")
        words = lines[found[0]].split()
        if words[1] != "vdd":
            raise spicerun.BenchError(f"x{block} takes {words[1]} as its supply, not vdd")
        words[1] = f"vdd_{block}"
        lines[found[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def sensed_core_line():
    words = spicerun.core_line().split()
    words[-1] = " ".join(f"vdd_{block}" for block in POWER_BLOCKS) + " pll_core_sensed"
    return " ".join(words)


def total_power(data, vdd, start, end):
    """Mean power of the bench's main supply and every block's own supply."""
    sources = [data["i(vsupply)"]] + [data[block_probe(block)] for block in POWER_BLOCKS]
    return sum(waves.power_mw(data["time"], vdd, current, start, end) for current in sources)


def power_by_block(data, vdd, total, start, end):
    """Mean power of each block from its own supply source, the rest put down to the boundary cells."""
    blocks = {block: waves.power_mw(data["time"], vdd, data[block_probe(block)], start, end)
              for block in POWER_BLOCKS}
    blocks["boundary"] = total - sum(blocks.values())
    if blocks["boundary"] < 0:
        raise spicerun.BenchError(f"blocks draw {total - blocks['boundary']:.3f} mW of a total of {total:.3f} mW")
    return blocks


def run_short_deck(settings, curve):
    """Ten reference cycles of the whole loop on transistors, from the locked code in acquisition gear."""
    nf_int, nf_frac = accumulator.word(F_CHANNEL / 50e6)
    preset = int(math.floor(curve.lock_code + 0.5))
    delay, expected = first_reference(curve, preset, SHORT_PHASE_ERROR)
    folder = os.path.join(settings["dir"], "short")
    vvp = compile_logic(folder, curve.band, preset, nf_int, nf_frac, 0, delay, SHORT_CYCLES + 1, shift_auto=False)
    names, probes = detector_probes("xcore.")
    probes += ["v(xcore.ph0)", "v(xcore.ph4)"]
    stop = expected + (SHORT_CYCLES + 0.5) * T_REF
    # Judge each count at the divider's 13 ps step, because at 26 ps the same counts read up to 6.3 ps apart at fast
    lines = closed_loop_deck(settings, vvp, stop, probes, "loop bench: ten cycles on transistors",
                             step=spicerun.DIVIDER_STEP)
    data, seconds = write_and_run(folder, lines)
    record = cycle_record(data, settings["vdd"], names, SHORT_CYCLES + 1)

    # Count every fdiv period against its N.f, in DCO periods measured across it
    dco = waves.crossings(data["time"], data["v(xcore.ph0)"] - data["v(xcore.ph4)"], 0.0)
    paired = record["fdiv"][np.searchsorted(record["fdiv"], record["ref"] - T_REF / 2)]
    lengths, _ = count_sequence(REF_EDGE + SHORT_CYCLES + 3)
    expected_counts = lengths[REF_EDGE + 2:REF_EDGE + 2 + SHORT_CYCLES]
    worst, count_errors = waves.period_error_ps(dco, paired, expected_counts)
    errors = record["errors"][:SHORT_CYCLES]
    wrong, judged = wrong_signs(errors, record["early"][:SHORT_CYCLES])
    return {"errors": errors.tolist(), "early": record["early"][:SHORT_CYCLES].tolist(),
            "code": record["code"][:SHORT_CYCLES].tolist(), "preset": preset, "start": float(record["ref"][0]),
            "count_error_ps": worst,
            "count_errors": count_errors.tolist(), "wrong_sign": wrong, "judged": judged, "seconds": seconds}


def run_settling(settings, curve, creep, figures, inl, latency, preset, shift_lsb=0.0):
    """The preset sequence of the whole deck with behavioural oscillator, interpolator and counter."""
    nf_int, nf_frac = accumulator.word(F_CHANNEL / 50e6)
    cycles = figures["run_cycles"]
    delay, expected = first_reference(curve, preset, PHASE_ERROR)
    folder = os.path.join(settings["dir"], "settling")
    vvp = compile_logic(folder, curve.band, preset, nf_int, nf_frac, figures["shift_limit"], delay, cycles + 1)
    names, probes = detector_probes("")
    blocks = behavioural_blocks(curve, creep, inl, latency, cycles + REF_EDGE + 8, shift_lsb)
    stop = expected + (cycles + 0.5) * T_REF
    lines = closed_loop_deck(settings, vvp, stop, probes, "loop bench: settling run", blocks)
    data, seconds = write_and_run(folder, lines, niceness=settings.get("chain_niceness"))
    record = cycle_record(data, settings["vdd"], names, cycles)
    return {"errors": record["errors"].tolist(), "early": record["early"].tolist(),
            "code": record["code"].tolist(), "gear": record["gear"].tolist(), "preset": preset,
            "start": float(record["ref"][0]), "seconds": seconds}


def run_start(run):
    nf_int, nf_frac = accumulator.word(F_CHANNEL / 50e6)
    return {"acc": (REF_EDGE + 1) * nf_frac % (1 << accumulator.FRACTION_BITS), "preset": run["preset"],
            "phase": run["errors"][0] * 1e-12, "time": run["start"]}


def compare(curve, creep, run, inl, offset, lag, shift_limit, cycles, shift_auto=True, shift_lsb=0.0, kicks=None):
    """The model against a transistor run, cycle by cycle, from the run's own first state.

    Returns the agreement, its worst cycle, the model's errors and the model's own shift cycle.
    """
    result = model_record(curve, creep, run_start(run), cycles, inl, offset, lag, shift_limit, shift_auto, shift_lsb,
                          kicks=kicks)
    model = result.phase * 1e12
    pct, at = agreement_pct(run["errors"][:cycles], model)
    return pct, at, model, loop_model_shift(result.gear)


def loop_model_shift(gear):
    """First tracking cycle of a model run, None without one."""
    found = np.nonzero(np.asarray(gear, dtype=bool))[0]
    return int(found[0]) if found.size else None


def continue_run(curve, creep, run, inl, offset, lag, shift_limit, cycles=HOLD_CYCLES, shift_lsb=0.0, kicks=None):
    """The model of a closed-loop run continued from the run's own records to a cycle count.

    The model replays the run's decisions through the logic's filter and checks the codes against the run's own,
    then steps on its own from the run's last cycle. Returns the joined errors (ps), the model's codes and the
    number of cycles whose replayed code differs from the run's.
    """
    recorded = len(run["errors"])
    if recorded >= cycles:
        raise spicerun.BenchError(f"run of {recorded} cycles is already as long as the continuation")
    result = model_record(curve, creep, run_start(run), cycles, inl, offset, lag, shift_limit, shift_lsb=shift_lsb,
                          record=(run["errors"], run["early"]), kicks=kicks)
    differing = int(np.count_nonzero(result.dac[:recorded] != np.asarray(run["code"][:recorded])))
    return result.phase * 1e12, result, differing


def report(label, errors):
    print(f"loop: {label} phase error by cycle (ps): " + " ".join(f"{e:.0f}" for e in errors), flush=True)


def hold_report(label, curve, creep, run, inl, offset, lag, figures, shift, shift_lsb=0.0, kicks=None):
    """Continue a closed-loop run in the model to HOLD_CYCLES and print where it settles; returns the worst error."""
    joined, result, differing = continue_run(curve, creep, run, inl, offset, lag, figures["shift_limit"],
                                             shift_lsb=shift_lsb, kicks=kicks)
    worst, at = hold_error(joined, shift)
    settle = loop_model.settling_cycle(joined * 1e-12, LIMIT, WINDOW)
    quiet = loop_model.settling_cycle(joined * 1e-12, QUIET, WINDOW)
    tail = joined[-WINDOW:]
    print(f"loop: the model continues the {label} from its cycle {len(run['errors'])} to {HOLD_CYCLES}; its filter "
          f"replays the run's decisions with {differing} of {len(run['errors'])} codes differing from the run's; "
          f"worst error after the shift at cycle {shift} is {worst:.2f} ps at cycle {at}; within {LIMIT * 1e12:.0f} ps "
          f"from cycle {settle} and within {QUIET * 1e12:.0f} ps from cycle {quiet}; the last {WINDOW} cycles read "
          f"{np.abs(tail).max():.2f} ps worst, {tail.mean():+.2f} ps mean", flush=True)
    if differing:
        raise spicerun.BenchError(f"the model's filter gave {differing} codes other than the {label}'s own")
    return worst


def driven_report(static_pct, mean_pct, kicks_pct):
    print(f"loop: agreement with the static curve {static_pct:.2f}% (the figure); with the driven run's mean offset "
          f"{mean_pct:.2f}%, with its phase by change {kicks_pct:.2f}%", flush=True)


def plan_and_check(reference):
    """The plan of the bench sequence from a measured DCO, printed, with the check that a loop doing nothing drifts."""
    figures = plan(reference.kdco_ppm, reference.lock_code)
    print(f"loop: the model of this sequence shifts gear at cycles {figures['shift_first']} to {figures['shift_last']} "
          f"over the locked code's positions, settles within {LIMIT * 1e12:.0f} ps at cycle "
          f"{figures['settle_cycle']}; run {figures['run_cycles']} cycles, with the logic's cycle limit at "
          f"{figures['shift_limit']}", flush=True)
    check_idle_drift(reference.kdco_ppm, reference.lock_code, figures)
    return figures


def main():
    began = time.time()
    settings = spicerun.corner()
    whole = settings["name"] in WHOLE_DECK_CORNERS
    nf_int, nf_frac = accumulator.word(F_CHANNEL / 50e6)
    print(f"loop: corner {settings['name']}, channel {F_CHANNEL / 1e6:.2f} MHz (N.f {nf_int} + {nf_frac:#06x}), "
          f"{'whole transistor deck' if whole else 'settling run and ten cycles on transistors'}", flush=True)

    # Find the channel, then measure the blocks beside the transistor run
    # The block runs share one worker, the curve (and at slow and fast the settling run after it) a second, and the
    # transistor run a third, so that the bench keeps at most three ngspice processes busy and leaves the cores to the
    # other benches that signoff runs beside it. The runs that the whole deck waits for share its priority, and at
    # slow and fast the runs that the settling run waits for take a priority between the whole deck's and the other
    # benches'.
    settings["lead_niceness"] = WHOLE_DECK_NICENESS if whole else CHAIN_NICENESS
    settings["chain_niceness"] = None if whole else CHAIN_NICENESS
    coarse = find_channel(settings)
    center = int(round(coarse.lock_code))
    prep = ThreadPoolExecutor(max_workers=1)
    deck = ThreadPoolExecutor(max_workers=1)
    side = ThreadPoolExecutor(max_workers=1)
    creep_job = prep.submit(measure_creep, settings, coarse.band, center)
    detector_job = prep.submit(measure_detector, settings)
    counter_job = prep.submit(measure_counter_delay, settings)
    inl_job = prep.submit(measure_inl, settings, coarse.band, center)
    curve_job = side.submit(measure_curve, settings, coarse)

    # Find the locked code from three codes near the coarse code, and start the transistor run from it
    # A preset from the coarse code alone lay 1.3 LSB off at tt, and the acquisition gear ramps its integral by only
    # 1/16 LSB a cycle, so the run waits for this short run but not for the curve. The ten-cycle run judges its
    # counts at the divider's 13 ps step, at which trap integration puts a ring 0.1% faster than at 26 ps, about 4 LSB,
    # so its fine run takes the same step.
    fine_step = spicerun.STEP if whole else spicerun.DIVIDER_STEP
    fine, seconds = measure_fine(settings, coarse, fine_step)
    settings["lead_niceness"] = None
    save_record(settings["dir"], "fine", asdict(fine))
    print(f"loop: DCO at band {fine.band}, codes {fine.codes}: " + " ".join(f"{f / 1e6:.3f}" for f in fine.freqs)
          + f" MHz at a {fine_step * 1e12:.0f} ps step, channel at code {fine.lock_code:.2f}, K_DCO "
          f"{fine.kdco_ppm:.1f} ppm/LSB ({seconds:.0f} s)", flush=True)
    if whole:
        figures = plan_and_check(fine)
        deck_job = deck.submit(run_whole_deck, settings, fine, figures)
    else:
        deck_job = deck.submit(run_short_deck, settings, fine)

    # The curve near the channel, for the model and the settling run
    curve, seconds = curve_job.result()
    dnl = curve.dnl_lsb()
    print(f"loop: curve at band {curve.band}, codes {curve.codes[0]} to {curve.codes[-1]}: "
          + " ".join(f"{f / 1e6:.3f}" for f in curve.freqs) + " MHz, each the mean of a step up and a step down "
          f"({seconds:.0f} s)", flush=True)
    print(f"loop: K_DCO {curve.kdco_ppm:.1f} ppm/LSB, steps from {dnl.min():+.2f} to {dnl.max():+.2f} LSB off the "
          f"mean, locked code {curve.lock_code:.2f}", flush=True)
    if not curve.codes[0] <= curve.lock_code <= curve.codes[-1]:
        raise spicerun.BenchError(f"locked code {curve.lock_code:.2f} lies outside the measured codes")
    save_record(settings["dir"], "curve", asdict(curve))

    # The settling run follows the curve, so its sequence is planned from it
    reference = fine if whole else curve
    if not whole:
        figures = plan_and_check(curve)
    preset = int(math.floor(reference.lock_code + 0.5)) + PRESET_OFFSET
    driven_job = (prep.submit(measure_driven, settings, curve, driven_codes(curve, preset, DRIVEN_CYCLES))
                  if DRIVEN else None)

    creep, seconds = creep_job.result()
    change = creep_change_lsb(creep, curve.slope)
    print(f"loop: DCO held at code {center} moves by {(creep.freqs[-1] - creep.freqs[0]) / curve.slope:+.2f} LSB from "
          f"{creep.times[0] * 1e9:.0f} to {creep.times[-1] * 1e9:.0f} ns, {change:+.3f} LSB over its last "
          f"{2 * CREEP_TAIL} windows, and is held there beyond them ({seconds:.0f} s)", flush=True)
    offset, ref_d_delay, seconds = detector_job.result()
    counter_delay, counter_seconds = counter_job.result()
    lag = ref_d_delay + DAC_LOGIC_DELAY
    print(f"loop: detector offset {offset * 1e12:+.2f} ps, ref_d {ref_d_delay * 1e9:.2f} ns ({seconds:.0f} s); "
          f"counter delay {counter_delay * 1e12:.0f} ps ({counter_seconds:.0f} s)", flush=True)
    inl, inl_period, seconds = inl_job.result()
    print(f"loop: interpolator INL at code {center} of band {curve.band}: "
          + " ".join(f"{e * 1e12:+.1f}" for e in inl) + f" ps, worst {np.max(np.abs(inl)) * 1e12:.2f} ps "
          f"({seconds:.0f} s)", flush=True)

    # Start the settling run on the curve's worker
    if not whole:
        settling_job = side.submit(run_settling, settings, curve, creep, figures, inl, counter_delay, preset)
    kicks, shift_lsb = None, None
    if driven_job is not None:
        driven, seconds = driven_job.result()
        shift_lsb = -driven["offset"]
        kicks = driven_kicks(curve, creep, driven["codes"], driven["times"], driven["edges"])
        print(f"loop: DCO driven through the model's codes of cycles {DRIVEN_FIRST} to "
              f"{DRIVEN_FIRST + DRIVEN_CYCLES - 1} of this sequence, with the interpolator stepping, runs "
              f"{driven['offset']:+.3f} LSB off its static curve ({seconds:.0f} s); phase beyond the curve by change "
              f"(ps): " + ", ".join(f"{previous}->{code} {value / F_CHANNEL * 1e12:+.2f}"
                                    for (previous, code), value in sorted(kicks.items())), flush=True)
    measured = {"inl": inl.tolist(), "offset": offset, "lag": lag, "counter_delay": counter_delay,
                "creep": asdict(creep), "driven_lsb": None if driven_job is None else driven["offset"],
                "kicks": [[previous, code, value] for (previous, code), value in sorted((kicks or {}).items())],
                **figures}
    save_record(settings["dir"], "measured", measured)
    delays = lag + counter_delay

    if whole:
        run = deck_job.result()
        save_record(settings["dir"], "whole", run)
        report("whole deck", run["errors"])
        shift = shift_cycle(run["gear"])
        worst, mean, first = window_figures(run["errors"], shift)
        if first < figures["settle_cycle"]:
            raise spicerun.BenchError(f"window starts at cycle {first}, before the model settles at "
                                      f"{figures['settle_cycle']}")
        pct, at, model, _ = compare(curve, creep, run, inl, offset, delays, figures["shift_limit"], shift)
        _, _, _, model_shift = compare(curve, creep, run, inl, offset, delays, figures["shift_limit"],
                                       len(run["errors"]))
        if kicks is not None:
            driven_report(pct, *(compare(curve, creep, run, inl, offset, delays, figures["shift_limit"], shift,
                                         **options)[0] for options in ({"shift_lsb": shift_lsb}, {"kicks": kicks})))
        report("model of the whole deck's acquisition", model)
        print(f"loop: gear shift at cycle {shift} on transistors and at cycle {model_shift} in the model of the same "
              f"run", flush=True)
        held = hold_report("whole deck", curve, creep, run, inl, offset, delays, figures, shift)
        print(f"loop: lock_error_ps, lock_window_mean_ps and power_mw come from the whole transistor deck "
              f"(preset {run['preset']}, window from cycle {first}, {WINDOW_DELAY} after its shift, "
              f"{run['seconds']:.0f} s); agreement_pct compares it with the model over its {shift} acquisition cycles "
              f"(worst at cycle {at}); hold_error_ps comes from the model continuing the deck's own records")
        print(f"lock_error_ps = {worst:.2f}")
        print(f"lock_window_mean_ps = {mean:.2f}")
        print(f"hold_error_ps = {held:.2f}")
        print(f"power_mw = {run['power_mw']:.3f}")
        print("loop: power by block (mW): " + ", ".join(f"{block} {value:.3f}"
                                                        for block, value in run["power_blocks_mw"].items()))
        for block, value in run["power_blocks_mw"].items():
            print(f"power_{block}_mw = {value:.3f}")
        print(f"shift_cycle = {shift}")
        print(f"agreement_pct = {pct:.2f}")
    else:
        short = deck_job.result()
        save_record(settings["dir"], "short", short)
        report("ten-cycle run", short["errors"])
        print("loop: count errors of the ten-cycle run (ps): " + " ".join(f"{e:+.1f}" for e in short["count_errors"]))
        # Compare with the DCO of the fine run, which shares the ten-cycle run's time step
        pct, at, model, _ = compare(fine, creep, short, inl, offset, delays, 0, SHORT_CYCLES, shift_auto=False)
        report("model of the ten-cycle run", model)
        if kicks is not None:
            driven_report(pct, *(compare(fine, creep, short, inl, offset, delays, 0, SHORT_CYCLES, shift_auto=False,
                                         **options)[0] for options in ({"shift_lsb": shift_lsb}, {"kicks": kicks})))
        settling = settling_job.result()
        save_record(settings["dir"], "settling", settling)
        report("settling run", settling["errors"])
        shift = shift_cycle(settling["gear"])
        worst, mean, first = window_figures(settling["errors"], shift)
        if first < figures["settle_cycle"]:
            raise spicerun.BenchError(f"window starts at cycle {first}, before the model settles at "
                                      f"{figures['settle_cycle']}")
        _, _, _, model_shift = compare(curve, creep, settling, inl, offset, counter_delay, figures["shift_limit"],
                                       len(settling["errors"]))
        print(f"loop: gear shift at cycle {shift} in the settling run and at cycle {model_shift} in the model of the "
              f"same run", flush=True)
        held = hold_report("settling run", curve, creep, settling, inl, offset, counter_delay, figures, shift)
        print(f"loop: lock_error_ps and lock_window_mean_ps come from the settling run (behavioural oscillator, "
              f"interpolator and counter, window from cycle {first}, {WINDOW_DELAY} after its shift, "
              f"{settling['seconds']:.0f} s); hold_error_ps from the model continuing its records; count_error_ps, "
              f"wrong_sign_count and agreement_pct from the ten-cycle run on transistors ({short['seconds']:.0f} s, "
              f"{short['judged']} cycles judged for sign, worst model difference at cycle {at})")
        print(f"lock_error_ps = {worst:.2f}")
        print(f"lock_window_mean_ps = {mean:.2f}")
        print(f"hold_error_ps = {held:.2f}")
        print(f"shift_cycle = {shift}")
        print(f"count_error_ps = {short['count_error_ps']:.2f}")
        print(f"wrong_sign_count = {short['wrong_sign']}")
        print(f"agreement_pct = {pct:.2f}")
    for pool in (prep, deck, side):
        pool.shutdown()
    print(f"loop: run time {time.time() - began:.0f} s")


def recompare(folder, shift_lsb):
    """The comparison of a finished run again: static curve, the driven run's phase by change where the run made one,
    and a shifted curve."""
    curve = Curve(**load_record(folder, "curve"))
    measured = load_record(folder, "measured")
    creep = Creep(**measured["creep"])
    kicks = {(previous, code): value for previous, code, value in measured["kicks"]}
    name = "whole" if os.path.isfile(os.path.join(folder, "whole.json")) else "short"
    run = load_record(folder, name)
    if name == "whole":
        cycles, limit, auto = shift_cycle(run["gear"]), measured["shift_limit"], True
    else:
        # The ten-cycle run is compared with the fine run at its own time step, as the bench does
        curve = Fine(**load_record(folder, "fine"))
        cycles, limit, auto = SHORT_CYCLES, 0, False
    # A run without the driven run has no phase by change to compare
    cases = [("static curve", 0.0, None)] + ([("phase by change", 0.0, kicks)] if kicks else [])
    for label, shift, table in cases + [(f"curve shifted by {shift_lsb:+.2f} LSB", shift_lsb, None)]:
        pct, at, _, _ = compare(curve, creep, run, np.array(measured["inl"]), measured["offset"],
                                measured["lag"] + measured["counter_delay"], limit, cycles, auto, shift, table)
        print(f"agreement_pct with the {label} = {pct:.2f} (worst at cycle {at})")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Closed-loop bench, run by signoff at each corner")
    parser.add_argument("--recompare", help="run folder of a finished run: repeat its model comparison")
    parser.add_argument("--shift-lsb", type=float, default=0.5, help="shift of the model's DCO curve")
    arguments = parser.parse_args()
    try:
        if arguments.recompare:
            recompare(arguments.recompare, arguments.shift_lsb)
        else:
            main()
    except (spicerun.BenchError, waves.WaveformError, FileNotFoundError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
