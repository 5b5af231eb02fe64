# DCO noise sources

import os
import sys

from dataclasses import dataclass

import numpy as np
from scipy import optimize

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from benches import spicerun, waves  # noqa: E402
from model.jitter import NoiseSource  # noqa: E402

F_NOMINAL = 756.25e6
STEPS_PER_CYCLE = 200
WARM = 40e-9                # bias cell and ring settled before the reference cycle
REFERENCE_CYCLES = 4        # steady cycles before the first kick: bias points and supply charge
KICK_WIDTH = 4e-12          # base of the triangular current pulse
FIT_EDGES = 3               # least edges on either side of a kick
MAX_CONDITION = 10          # of the Fourier fit's basis, about 1 for evenly spread kicks
KICK_ORDERS = {
    14: (7, 2, 12, 0, 11, 8, 4, 10, 1, 5, 6, 3, 9, 13),
    4: (0, 2, 1, 3),
}
BIAS_POINTS = 12
NOISE_SWEEP = "dec 5 10k 1g"
NOISE_POINTS = 26
WHITE_BAND = (100e6, 1e9)
FLICKER_BAND = (100e3, 10e6)
FIT_TOLERANCE = 0.5         # largest relative miss of W + K / f on the fitted points


@dataclass(frozen=True)
class Source:
    name: str
    node: str
    count: int
    charge: float           # kick (C)
    kicks: int
    recovery: int           # cycles after the kick left out of the fit
    harmonics: int
    white_band: tuple = WHITE_BAND

    @property
    def slot(self):
        """Cycles from this kick to the next, room for FIT_EDGES edges after the recovery."""
        return self.recovery + FIT_EDGES + 2


# The bias nodes vp and vn feed every head and tail at once, so their noise is one source of one copy, not four.
# A kick there moves the phase over several cycles and about ten times as much per coulomb, hence the small charge.
# The phase in the cycle hardly matters there, so only the mean of the ISF is fitted.
# Their noise acts through the ISF's mean at baseband and rolls off above about 50 MHz, so its white level is read
# below that.
SOURCES = [
    Source("stage", "ph0", 8, 5e-15, 14, 2, 3),
    Source("head", "xdco.top0", 4, 5e-15, 14, 2, 3),
    Source("tail", "xdco.bot0", 4, 5e-15, 14, 2, 3),
    Source("bias_p", "xdco.vp", 1, 1e-15, 4, 5, 0, (10e6, 40e6)),
    Source("bias_n", "xdco.vn", 1, 1e-15, 4, 5, 0, (10e6, 40e6)),
]
HELD = ([f"ph{k}" for k in range(8)] + [f"xdco.top{k}" for k in range(4)] + [f"xdco.bot{k}" for k in range(4)]
        + ["xdco.vp", "xdco.vn"])

LOAD_N = "L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1"
LOAD_P = "L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1"
NEXT_N = "L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1"
NEXT_P = "L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1"
DIODE = "L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1"


def label(node):
    return node.replace("xdco.", "")


def dco_block(band, code, enable):
    """Bias cell, DCO and phase loads as the dco bench has them, at a fixed band and code."""
    band_nodes = " ".join("hi" if bit else "0" for bit in spicerun.bits(band, spicerun.BAND_BITS))
    dac_nodes = " ".join("hi" if bit else "0" for bit in spicerun.bits(code, spicerun.DAC_BITS))
    lines = [
        "vsupply supply 0 dc {vdd} ac 1",
        f"ven go 0 {enable}",
        "xen go 0 0 supply supply en sky130_fd_sc_hd__buf_2",
        "xtie 0 0 supply supply hi lo sky130_fd_sc_hd__conb_1",
        "xbias supply 0 hi ibias ipi icml bias",
        f"xdipi ipi ipi 0 0 sky130_fd_pr__nfet_01v8 {DIODE}",
        f"xdicml icml icml 0 0 sky130_fd_pr__nfet_01v8 {DIODE}",
        "vsense supply dvdd 0",
        f"xdco dvdd 0 en ibias {band_nodes} {dac_nodes} ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phb0 phb4 dco",
    ]
    for k in range(8):
        lines += [
            f"xlin{k} lx{k} ph{k} 0 0 sky130_fd_pr__nfet_01v8 {LOAD_N}",
            f"xlip{k} lx{k} ph{k} supply supply sky130_fd_pr__pfet_01v8 {LOAD_P}",
            f"xlon{k} ly{k} lx{k} 0 0 sky130_fd_pr__nfet_01v8 {NEXT_N}",
            f"xlop{k} ly{k} lx{k} supply supply sky130_fd_pr__pfet_01v8 {NEXT_P}",
        ]
    return lines


def preamble(title, settings):
    return [
        f"* {title}",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {spicerun.STDCELLS}",
        "",
    ]


def kick_plan(period=1 / F_NOMINAL):
    """(source index, centre time) of every kick, each source's kicks in one block.

    The k-th kick of a block falls at (order[k] + 0.5) / kicks of a nominal cycle. The true period differs from the
    nominal one by up to about 1%, which shifts each kick a little further, and KICK_ORDERS keeps the Fourier fit well
    conditioned for any such shift (condition below 4 for 3 harmonics over ±0.8% on 14 kicks).
    """
    start = WARM + (REFERENCE_CYCLES + FIT_EDGES) * period
    plan = []
    for index, source in enumerate(SOURCES):
        order = KICK_ORDERS.get(source.kicks)
        if order is None:
            raise spicerun.BenchError(f"no kick order for {source.kicks} kicks")
        for position in order:
            plan.append((index, start + (position + 0.5) / source.kicks * period))
            start += source.slot * period
    return plan


def kick_lines(plan):
    lines = []
    for index, source in enumerate(SOURCES):
        peak = 2 * source.charge / KICK_WIDTH
        points = ["0 0"]
        for own, centre in plan:
            if own != index:
                continue
            start = centre - KICK_WIDTH / 2
            points.append(f"{start:.6e} 0 {centre:.6e} {peak:.6e} {start + KICK_WIDTH:.6e} 0")
        lines.append(f"ikick_{source.name} 0 {source.node} pwl({' '.join(points)})")
    return lines


def isf_deck(settings, band, code, plan):
    period = 1 / F_NOMINAL
    stop = plan[-1][1] + (SOURCES[plan[-1][0]].slot + 1) * period
    step = period / STEPS_PER_CYCLE
    probes = ["v(ph0)", "v(ph4)", "vsense#branch"] + [f"v({node})" for node in HELD if node not in ("ph0", "ph4")]
    lines = preamble(f"DCO noise: charge kicks at band {band}, code {code}", settings)
    lines += dco_block(band, code, "dc 0 pwl 0 0 0.5n 0 0.56n {vdd}")
    lines += kick_lines(plan)
    lines += [
        ".options method=trap reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes)}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata isf.txt {' '.join(probes)}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return lines, [probe.lower() for probe in probes]


def noise_deck(settings, band, code, held):
    """One DC point a bias point, the ring's nodes held, and .noise of the current into each kicked node's holder.

    held maps each node of HELD to its voltage at every bias point. The sweep is run once a source and bias point,
    and ngspice names the spectrum of the i-th sweep noise(2i - 1).
    """
    lines = preamble(f"DCO noise: device noise at {BIAS_POINTS} bias points, band {band}, code {code}", settings)
    lines += dco_block(band, code, "dc {vdd}")
    for node in HELD:
        lines.append(f"vhold_{label(node)} {node} 0 dc {held[node][0]:.6f}")
    for source in SOURCES:
        node = label(source.node)
        lines.append(f"hsense_{node} sense_{node} 0 vhold_{node} 1")

    # Run without KLU, which breaks .noise
    lines += [".control", "set num_threads=1", "option numdgt=12"]
    sweep = 0
    for point in range(BIAS_POINTS):
        for node in HELD:
            lines.append(f"alter vhold_{label(node)} dc = {held[node][point]:.6f}")
        for source in SOURCES:
            node = label(source.node)
            sweep += 1
            lines += [
                f"noise v(sense_{node}) vsupply {NOISE_SWEEP}",
                f"setplot noise{2 * sweep - 1}",
                f"wrdata noise_{node}_{point}.txt onoise_spectrum",
            ]
    lines += ["rusage all", ".endc", ".end"]
    return lines


def phase_steps(edges, kicks, recovery):
    """Phase (rad) of each kick in the cycle and the phase shift (rad) it left, from the rising edges around it.

    Up to twice FIT_EDGES edges on either side, from the previous kick's recovery to the next kick, are fitted as a + b k + c k^2 + s [after the
    kick] over the cycle count k, so that a slow drift of the period does not pass for a step. An advance gives
    earlier edges, so the shift is -2 pi s / b.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    recovery = np.broadcast_to(np.asarray(recovery, dtype=float), kicks.shape)
    if edges.ndim != 1 or edges.size < 8 or np.any(np.diff(edges) <= 0):
        raise spicerun.BenchError("edge times must rise and hold at least eight edges")
    period = np.median(np.diff(edges))
    phases, shifts, misses = [], [], []
    for index, kick in enumerate(kicks):
        earliest = kicks[index - 1] + recovery[index - 1] * period if index else -np.inf
        latest = kicks[index + 1] if index + 1 < kicks.size else np.inf
        before = np.nonzero((edges > earliest) & (edges < kick))[0][-2 * FIT_EDGES:]
        after = np.nonzero((edges > kick + recovery[index] * period) & (edges < latest))[0][:2 * FIT_EDGES]
        if before.size < FIT_EDGES or after.size < FIT_EDGES:
            raise spicerun.BenchError(f"kick at {kick * 1e9:.3f} ns has {before.size} edges before it and "
                                      f"{after.size} after its recovery, at least {FIT_EDGES} each needed")
        chosen = np.concatenate([before, after])
        cycles = (chosen - before[-1]).astype(float)
        basis = np.column_stack([np.ones(chosen.size), cycles, cycles**2, (cycles > 0).astype(float)])
        fit, *_ = np.linalg.lstsq(basis, edges[chosen], rcond=None)
        misses.append(float(np.max(np.abs(basis @ fit - edges[chosen]))))
        local = fit[1]
        phases.append(2 * np.pi * (kick - edges[before[-1]]) / local)
        shifts.append(-2 * np.pi * fit[3] / local)
    return np.array(phases), np.array(shifts), np.array(misses)


def fourier_fit(phases, values, harmonics):
    """Coefficients a_n, n = 0 ... harmonics, of Gamma(x) = Re(sum a_n exp(j n x)) by least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise spicerun.BenchError("ISF phases and values differ in shape")
    if phases.size < 2 * harmonics + 2:
        raise spicerun.BenchError(f"{phases.size} kicks cannot fix {harmonics} harmonics")
    gaps = np.diff(np.sort(np.concatenate([phases % (2 * np.pi), [phases.min() % (2 * np.pi) + 2 * np.pi]])))
    if gaps.max() > np.pi:
        raise spicerun.BenchError(f"kicks leave {gaps.max():.2f} rad of the cycle unsampled")
    columns = [np.ones(phases.size) / np.sqrt(2)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), -np.sin(n * phases)]
    basis = np.column_stack(columns)
    condition = np.linalg.cond(basis)
    if condition > MAX_CONDITION:
        raise spicerun.BenchError(f"kick phases fix {harmonics} harmonics poorly (condition {condition:.1f})")
    fit, *_ = np.linalg.lstsq(basis, values, rcond=None)
    fit[0] /= np.sqrt(2)
    coefficients = [complex(fit[0], 0.0)]
    for n in range(1, harmonics + 1):
        coefficients.append(complex(fit[2 * n - 1], fit[2 * n]))
    return np.array(coefficients)


def split_psd(freqs, psd, white_band=WHITE_BAND, flicker_band=FLICKER_BAND, tolerance=FIT_TOLERANCE):
    """White level W (A^2/Hz) and flicker coefficient K (A^2) of S(f) = W + K / f.

    Both are fitted at once on the points of the two bands, each point by its relative miss, so that the flicker
    band sets K and the white band sets W.
    """
    freqs = np.asarray(freqs, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freqs.shape != psd.shape or freqs.ndim != 1 or not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise spicerun.BenchError("noise spectrum must be positive and finite at every frequency")
    chosen = ((freqs >= white_band[0]) & (freqs <= white_band[1])) | \
             ((freqs >= flicker_band[0]) & (freqs <= flicker_band[1]))
    if np.count_nonzero((freqs >= white_band[0]) & (freqs <= white_band[1])) < 2 or \
            np.count_nonzero((freqs >= flicker_band[0]) & (freqs <= flicker_band[1])) < 2:
        raise spicerun.BenchError("noise spectrum lacks points in the white or flicker band")
    f, s = freqs[chosen], psd[chosen]
    # Fit with both terms held non-negative, because a spectrum without flicker left an unconstrained fit a small
    # negative K at some bias points; the fit must still meet the tolerance below
    scale = np.array([1 / s.min(), f.min() / s.min()])
    basis = np.column_stack([1 / s, 1 / (f * s)]) / scale
    weights, _ = optimize.nnls(basis, np.ones(f.size))
    white, flicker = weights / scale
    if not white > 0:
        raise spicerun.BenchError(f"noise spectrum gave W {white:.3e}, no white level")
    miss = np.max(np.abs((white + flicker / f) / s - 1))
    if miss > tolerance:
        raise spicerun.BenchError(f"W + K / f misses the noise spectrum by {miss:.0%}")
    return float(white), float(flicker), float(miss)


def read_spectrum(path):
    """Frequencies and one-sided PSD (A^2/Hz) from a wrdata file of onoise_spectrum through a 1 Ohm CCVS."""
    if not os.path.isfile(path):
        raise spicerun.BenchError(f"no noise spectrum {path}")
    try:
        data = np.loadtxt(path, dtype=float, ndmin=2)
    except ValueError as error:
        raise spicerun.BenchError(f"{path}: garbled noise spectrum: {error}") from None
    if data.shape != (NOISE_POINTS, 2) or not np.all(np.isfinite(data)):
        raise spicerun.BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]}, expected {NOISE_POINTS} of 2")
    return data[:, 0], data[:, 1]**2


def noise_lines(header, sources):
    lines = [f"# {header}", "# source name count q_max_c, isf n real imag, bias phase_rad white_a2_hz flicker_a2"]
    for name, source in sources.items():
        lines.append(f"source {name} {source.count} {source.q_max:.6e}")
        lines += [f"isf {n} {value.real:.6e} {value.imag:.6e}" for n, value in enumerate(source.isf)]
        lines += [f"bias {phase:.6f} {white:.6e} {flicker:.6e}"
                  for phase, white, flicker in zip(source.phases, source.white, source.flicker)]
    return lines


def measure_isf(settings, band, code, folder):
    """Gamma of every source, q_max, the DCO frequency and the held voltages at the bias points."""
    plan = kick_plan()
    lines, probes = isf_deck(settings, band, code, plan)
    lines = [line.replace("{vdd}", f"{settings['vdd']:.4f}") for line in lines]
    run_folder = os.path.join(folder, "isf")
    deck = spicerun.write_deck(run_folder, lines)
    print(f"model: ISF transient, {len(plan)} kicks over {len(SOURCES)} sources, band {band}, code {code}",
          flush=True)
    seconds = spicerun.run(deck, os.path.join(run_folder, "run.log"), niceness=settings.get("niceness"))
    print(f"model: ISF transient took {seconds:.0f} s", flush=True)
    try:
        data = waves.read_wrdata(os.path.join(run_folder, "isf.txt"))
        t = data["time"]
        missing = [probe for probe in probes if probe not in data]
        if missing:
            raise spicerun.BenchError(f"ISF run lacks {', '.join(missing)}")
        edges = waves.crossings(t, data["v(ph0)"] - data["v(ph4)"], 0.0)
    except waves.WaveformError as error:
        raise spicerun.BenchError(f"ISF run: {error}") from None

    # Take frequency, supply charge and bias voltages from the steady cycles
    kicks = np.array([centre for _, centre in plan])
    steady = edges[(edges > WARM) & (edges < kicks[0] - KICK_WIDTH)]
    if steady.size < 3:
        raise spicerun.BenchError(f"DCO gave {steady.size} edges before the first kick")
    period = float(np.mean(np.diff(steady[-3:])))
    inside = (t >= steady[-3]) & (t <= steady[-1])
    charge = np.trapezoid(data["vsense#branch"][inside], t[inside]) / 2
    q_max = charge / 8
    if not q_max > 0:
        raise spicerun.BenchError("DCO drew no supply charge in its steady cycles")
    bias_phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = steady[-2] + bias_phases / (2 * np.pi) * period
    held = {node: np.interp(times, t, data[f"v({node})"]) for node in HELD}
    print(f"model: DCO at {1e-6 / period:.2f} MHz, q_max {q_max * 1e15:.1f} fC", flush=True)

    # Fit each source's Gamma
    isf = {}
    recovery = [SOURCES[index].recovery for index, _ in plan]
    phases, shifts, misses = phase_steps(edges, kicks, recovery)
    for index, source in enumerate(SOURCES):
        own = np.array([owner == index for owner, _ in plan])
        gamma = shifts[own] * q_max / source.charge
        isf[source.name] = fourier_fit(phases[own], gamma, source.harmonics)
        series = np.real(np.exp(1j * np.outer(phases[own], np.arange(source.harmonics + 1))) @ isf[source.name])
        print(f"model: ISF {source.name}: rms {np.sqrt(np.mean(gamma**2)):.4f}, "
              f"mean {isf[source.name][0].real:+.4f}, largest shift {np.abs(shifts[own]).max():.4f} rad, "
              f"fit residual {np.sqrt(np.mean((series - gamma)**2)):.4f}, "
              f"worst edge miss {misses[own].max() * 1e15:.0f} fs", flush=True)
    return isf, q_max, 1 / period, bias_phases, held, seconds


def measure_device_noise(settings, band, code, folder, held):
    """White level and flicker coefficient of each source at each bias point."""
    lines = noise_deck(settings, band, code, held)
    lines = [line.replace("{vdd}", f"{settings['vdd']:.4f}") for line in lines]
    run_folder = os.path.join(folder, "noise")
    deck = spicerun.write_deck(run_folder, lines)
    print(f"model: .noise at {BIAS_POINTS} bias points for {len(SOURCES)} sources", flush=True)
    seconds = spicerun.run(deck, os.path.join(run_folder, "run.log"), niceness=settings.get("niceness"))
    print(f"model: .noise took {seconds:.0f} s", flush=True)
    result = {}
    for source in SOURCES:
        name, node = source.name, source.node
        white, flicker, worst = [], [], 0.0
        for point in range(BIAS_POINTS):
            freqs, psd = read_spectrum(os.path.join(run_folder, f"noise_{label(node)}_{point}.txt"))
            try:
                w, k, miss = split_psd(freqs, psd, source.white_band)
            except spicerun.BenchError as error:
                raise spicerun.BenchError(f"{name} at bias point {point}: {error}") from None
            white.append(w)
            flicker.append(k)
            worst = max(worst, miss)
        result[name] = (np.array(white), np.array(flicker))
        print(f"model: noise {name}: white {min(white):.2e} to {max(white):.2e} A^2/Hz, "
              f"flicker {min(flicker):.2e} to {max(flicker):.2e} A^2, fit within {worst:.0%}", flush=True)
    return result, seconds


def measure_noise(settings, band, code, folder):
    """DCO noise sources at this corner: (name -> NoiseSource, lines of the noise file)."""
    isf, q_max, frequency, phases, held, isf_seconds = measure_isf(settings, band, code, folder)
    device, noise_seconds = measure_device_noise(settings, band, code, folder, held)
    sources = {}
    for source in SOURCES:
        white, flicker = device[source.name]
        try:
            sources[source.name] = NoiseSource(isf[source.name], q_max, phases, white, flicker, source.count)
        except ValueError as error:
            raise spicerun.BenchError(f"source {source.name}: {error}") from None
    header = (f"DCO noise at {settings['name']}, band {band}, code {code}, {frequency * 1e-6:.2f} MHz, "
              f"measured by benches/dco_noise.py (ISF {isf_seconds:.0f} s, .noise {noise_seconds:.0f} s)")
    return sources, noise_lines(header, sources)
