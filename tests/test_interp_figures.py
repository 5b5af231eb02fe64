# Interpolator INL measurement tests

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "interp_figures.py"
spec = importlib.util.spec_from_file_location("interp_figures", SCRIPT)
interp_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(interp_figures)

PERIOD = 1 / 756.25e6
VDD = 1.71
RAMP = 40e-12
STEP = 5e-12
LATENCY = 1.7
STROBE_DELAY = 0.45
WARMUP = 3
SLOT = 4


def trapezoid(time, rises, falls):
    """A 0 to VDD waveform with straight edges centred on the given crossing times, starting low."""
    corners = [(time[0], 0.0)]
    for moment, level in sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls]):
        corners.append((moment - RAMP / 2, 1.0 - level))
        corners.append((moment + RAMP / 2, level))
    corners.append((time[-1], corners[-1][1]))
    points = np.array(corners)
    return VDD * np.interp(time, points[:, 0], points[:, 1])


def sweep_waves(errors=None, period=PERIOD, latency=LATENCY, drift=0.0, unsettled=None, stop_early=False,
                extra_strobe=False, strobe_delay=STROBE_DELAY, slot=SLOT, fall_wobble=0.2, after=1, end_edge=None):
    """Waveforms of a sweep in which the output edge of code c lies (latency + c/32) periods after ph0.

    errors adds seconds to a code's edges, drift stretches the DCO period linearly over the run, and
    unsettled adds seconds to the first edge of a code after its sub-step and half of it to the second."""
    errors = errors or {}
    unsettled = unsettled or {}
    rng = np.random.default_rng(7)
    sequence = [0] * WARMUP + interp_figures.SWEEP + [31] * after
    count = (len(sequence) + 2) * slot + 12
    lengths = period * (1 + drift * np.arange(count) / count)
    ph0 = 5e-9 + np.concatenate([[0.0], np.cumsum(lengths)])

    # Place the output edges, each code taking effect two edges after its strobe falls
    codes = np.zeros(count, dtype=int)
    settling = np.zeros(count)
    strobe_edges = []
    for number, code in enumerate(sequence):
        fall_edge = 2 + number * slot
        strobe_edges.append(fall_edge)
        codes[fall_edge + 2:] = code
        settling[fall_edge + 2] = unsettled.get(code, 0.0)
        settling[fall_edge + 3] = unsettled.get(code, 0.0) / 2
    if extra_strobe:
        strobe_edges.append(strobe_edges[-5] + 2)
    out = np.array([ph0[n] + (latency + codes[n] / 32) * lengths[n] + errors.get(codes[n], 0.0) + settling[n]
                    for n in range(count - 4)])
    out_falls = out + (0.5 + fall_wobble * rng.uniform(-1, 1, len(out))) * period
    ph0_falls = ph0[:-1] + (0.5 + fall_wobble * rng.uniform(-1, 1, count)) * lengths

    # Make strobes one period long, changing a fixed share of a period after out
    load_rises = [out[n - 1] + strobe_delay * period for n in strobe_edges]
    load_falls = [out[n] + strobe_delay * period for n in strobe_edges]

    # Change target bit 4 between strobes
    target_rises, target_falls = [], []
    for number in range(1, len(sequence)):
        high, was_high = sequence[number] >= 16, sequence[number - 1] >= 16
        moment = out[strobe_edges[number] - 2] + 0.1 * period
        if high and not was_high:
            target_rises.append(moment)
        elif was_high and not high:
            target_falls.append(moment)
    end = out[-1] if not stop_early else out[strobe_edges[WARMUP + 31] + 2]
    if end_edge is not None:
        end = out[strobe_edges[WARMUP + 31] + end_edge]
    time = np.arange(0, end + 0.2 * period, STEP)
    ph0_wave = trapezoid(time, ph0, ph0_falls)
    return {
        "time": time,
        "out": trapezoid(time, out, out_falls),
        "ph0": ph0_wave,
        "ph4": VDD - ph0_wave,
        "load": trapezoid(time, load_rises, load_falls),
        "target4_a": trapezoid(time, target_rises, target_falls),
    }


def worst(values):
    return np.max(np.abs(values))


def write_waves(path, waves):
    names = ["time"] + [f"v({name})" for name in interp_figures.SIGNALS]
    columns = [waves["time"]] + [waves[name] for name in interp_figures.SIGNALS]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments=" ")


SEARCHED_LOG = ("interp_search: code 233 at 750.249 MHz\n"
                "interp_search: code 268 at 756.1 MHz\n"
                "interp_sweep: band 1 code 269 searched\n"
                "Total elapsed time (seconds) = 301.5 \n")


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)


def test_ideal_sweep_reads_zero():
    print("checking an ideal sweep and its period")
    values, period = interp_figures.measure(sweep_waves())
    assert len(values) == 32
    assert worst(values) < 0.01e-12
    assert period == pytest.approx(PERIOD, rel=1e-6)


def test_one_late_code_in_its_place_and_sign():
    print("checking one code 4 ps late")
    values, _ = interp_figures.measure(sweep_waves({9: 4e-12}))
    assert values[9] == pytest.approx(4e-12 * 31 / 32, abs=0.01e-12)
    assert np.delete(values, 9) == pytest.approx(np.full(31, -4e-12 / 32), abs=0.01e-12)


def test_early_code_reads_negative():
    print("checking one code 6 ps early")
    values, _ = interp_figures.measure(sweep_waves({22: -6e-12}))
    assert values[22] == pytest.approx(-6e-12 * 31 / 32, abs=0.01e-12)
    assert np.argmax(np.abs(values)) == 22


def test_worst_is_picked_in_both_orders():
    print("checking the worst of unequal errors, either sign and code first")
    for errors in ({3: 2e-12, 20: -5e-12}, {3: -5e-12, 20: 2e-12}, {3: 5e-12, 20: -2e-12}):
        values, _ = interp_figures.measure(sweep_waves(errors))
        shifts = np.array([errors.get(code, 0.0) for code in range(32)])
        assert worst(values) == pytest.approx(worst(shifts - shifts.mean()), abs=0.01e-12)


def test_steps_scale_with_the_measured_period():
    print("checking a DCO at 700 MHz, with and without an error")
    period = 1 / 700e6
    values, measured = interp_figures.measure(sweep_waves(period=period))
    assert measured == pytest.approx(period, rel=1e-6)
    assert worst(values) < 0.01e-12
    values, _ = interp_figures.measure(sweep_waves({30: 0.01 * period}, period=period))
    assert values[30] == pytest.approx(0.01 * period * 31 / 32, abs=0.01e-12)


def test_period_taken_locally():
    print("checking a DCO whose period drifts by 1% over the sweep")
    values, _ = interp_figures.measure(sweep_waves(drift=0.01))
    assert worst(values) < 0.2e-12


def test_codes_wrapping_past_a_period():
    print("checking edges that wrap past the next ph0 edge")
    for latency in (0.03, 0.5, 0.97):
        values, _ = interp_figures.measure(sweep_waves({0: 3e-12}, latency=latency))
        assert values[0] == pytest.approx(3e-12 * 31 / 32, abs=0.01e-12)


def test_unsettled_edge_is_skipped():
    print("checking that the edge right after a sub-step is not taken")
    values, _ = interp_figures.measure(sweep_waves(unsettled={8: 20e-12, 17: -10e-12}))
    assert worst(values) < 0.01e-12


def test_edges_read_at_the_right_level():
    print("checking crossings of a sampled edge")
    time = np.arange(0, 2e-9, STEP)
    wave = trapezoid(time, [0.5123e-9], [1.4e-9])
    assert interp_figures.crossings(time, wave, VDD / 2) == pytest.approx([0.5123e-9], abs=0.01e-12)
    assert interp_figures.crossings(time, wave, VDD / 2, rising=False) == pytest.approx([1.4e-9], abs=0.01e-12)


def test_strobes_around_the_sweep_are_ignored():
    print("checking sweeps with and without a strobe after them")
    for after in (0, 1, 3):
        values, _ = interp_figures.measure(sweep_waves({4: 2e-12}, after=after))
        assert values[4] == pytest.approx(2e-12 * 31 / 32, abs=0.01e-12)


def test_sweep_without_its_start_fails():
    print("checking a run in which target bit 4 never rises")
    waves = sweep_waves()
    waves["target4_a"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError, match="target"):
        interp_figures.measure(waves)


def test_run_ending_right_after_the_last_edge():
    print("checking a run that ends just after the last code's settled edge")
    values, period = interp_figures.measure(sweep_waves({0: 3e-12}, end_edge=4))
    assert values[0] == pytest.approx(3e-12 * 31 / 32, abs=0.01e-12)
    assert period == pytest.approx(PERIOD, rel=1e-6)


def test_truncated_sweep_fails():
    print("checking a run that stops before the last code settles")
    with pytest.raises(ValueError):
        interp_figures.measure(sweep_waves(stop_early=True))


def test_extra_strobe_fails():
    print("checking a strobe in the middle of a slot")
    with pytest.raises(ValueError):
        interp_figures.measure(sweep_waves(extra_strobe=True))


def test_slot_too_short_fails():
    print("checking strobes too close for the settled edge")
    with pytest.raises(ValueError):
        interp_figures.measure(sweep_waves(slot=2))


def test_strobe_outside_its_window_fails():
    print("checking load changing late and early after out")
    for delay in (0.9, 0.02):
        with pytest.raises(ValueError, match="after out"):
            interp_figures.measure(sweep_waves(strobe_delay=delay))


def test_flat_output_fails():
    print("checking an output that never switches")
    waves = sweep_waves()
    waves["out"] = np.full_like(waves["time"], 0.9)
    with pytest.raises(ValueError, match="never switches"):
        interp_figures.measure(waves)


def test_missing_signal_fails():
    print("checking waveforms without load")
    waves = sweep_waves()
    del waves["load"]
    with pytest.raises(ValueError, match="load"):
        interp_figures.measure(waves)


def test_missing_file_exits_nonzero(tmp_path):
    print("checking a run folder without the waveform")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "inl_ps" not in result.stdout


def test_garbled_file_exits_nonzero(tmp_path):
    print("checking a garbled waveform file")
    (tmp_path / "run.log").write_text(SEARCHED_LOG)
    (tmp_path / interp_figures.DATA).write_text(" time v(out) v(ph0) v(ph4) v(load) v(target4_a)\n"
                                                " 1e-9 0.1 oops 0.2 0.3 0.0\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "inl_ps" not in result.stdout


def test_file_without_a_column_exits_nonzero(tmp_path):
    print("checking a waveform file that lacks ph4")
    waves = sweep_waves()
    data = np.column_stack([waves["time"], waves["out"], waves["ph0"], waves["load"], waves["target4_a"]])
    np.savetxt(tmp_path / interp_figures.DATA, data, header="time v(out) v(ph0) v(load) v(target4_a)", comments=" ")
    (tmp_path / "run.log").write_text(SEARCHED_LOG)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "ph4" in result.stderr


def test_script_prints_every_code_and_the_figure(tmp_path):
    print("checking the printed figure from a written waveform")
    write_waves(tmp_path / interp_figures.DATA, sweep_waves({12: -6e-12}))
    (tmp_path / "run.log").write_text(SEARCHED_LOG)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "run_seconds = 301.5" in lines
    assert "dac_code = 269" in lines
    assert "dco_mhz = 756.25" in lines
    assert "interp: probe at code 268: 756.10 MHz" in lines
    assert sum(" INL " in line for line in lines) == 32
    assert [line for line in lines if line.startswith("interp: code 12 ")] == ["interp: code 12 INL -5.81 ps"]
    figure = [line for line in lines if line.startswith("inl_ps = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(6 * 31 / 32, abs=0.01)


def test_script_fails_without_the_run_log(tmp_path):
    print("a waveform but no ngspice log")
    write_waves(tmp_path / interp_figures.DATA, sweep_waves({}))
    assert run_script(tmp_path).returncode != 0


def test_script_fails_without_the_sweep_setting(tmp_path):
    print("a waveform and a log that does not say which code the sweep used")
    write_waves(tmp_path / interp_figures.DATA, sweep_waves({}))
    (tmp_path / "run.log").write_text("Total elapsed time (seconds) = 301.5 \n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "inl_ps" not in result.stdout


def test_script_fails_off_the_channel(tmp_path):
    print("a searched sweep that ran 1% off the channel")
    write_waves(tmp_path / interp_figures.DATA, sweep_waves({}, period=PERIOD / 1.01))
    (tmp_path / "run.log").write_text(SEARCHED_LOG)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "from the channel" in result.stderr
    assert "inl_ps" not in result.stdout


def test_setting_of_a_search():
    print("reading the probes and the searched code from a log")
    used = interp_figures.setting("noise\n" + SEARCHED_LOG)
    assert used["band"] == 1 and used["code"] == 269 and used["searched"]
    assert used["probes"] == [(233, pytest.approx(750.249e6)), (268, pytest.approx(756.1e6))]


def test_setting_held():
    print("reading a held code, which has no probes")
    used = interp_figures.setting("interp_sweep: band 4 code 382 held\n")
    assert (used["band"], used["code"], used["searched"], used["probes"]) == (4, 382, False, [])


@pytest.mark.parametrize("log", [
    "",
    "interp_sweep: band 1 code 269 searched\n" * 2,
    "interp_sweep: band 1 code 269 searched\n",
    "interp_search: code 233 at 750.2 MHz\ninterp_sweep: band 1 code 269 searched\n",
    "interp_search: code 233 at 750.2 MHz\ninterp_sweep: band 1 code 233 held\n",
    SEARCHED_LOG.replace("code 269", "code 269.5"),
    SEARCHED_LOG.replace("code 269", "code 1024"),
    SEARCHED_LOG.replace("code 269", "code -1"),
    SEARCHED_LOG.replace("code 269", "code inf"),
    SEARCHED_LOG.replace("code 269", "code nan"),
    SEARCHED_LOG.replace("band 1", "band x"),
    SEARCHED_LOG.replace("756.1 MHz", "$&mhz MHz"),
    SEARCHED_LOG.replace("756.1 MHz", "-756.1 MHz"),
    SEARCHED_LOG.replace("code 233 at", "code $&code_first at"),
])
def test_setting_garbled(log):
    print("a log without one clear sweep setting, or with a garbled probe")
    with pytest.raises(ValueError):
        interp_figures.setting(log)


def test_channel_tolerance():
    print("checking the channel offset against the tolerance")
    assert interp_figures.check_channel(1 / 756.25e6, True) == pytest.approx(0.0)
    assert interp_figures.check_channel(1 / (756.25e6 * 1.004), True) == pytest.approx(0.004)
    with pytest.raises(ValueError, match="from the channel"):
        interp_figures.check_channel(1 / (756.25e6 * 0.994), True)
    assert interp_figures.check_channel(1 / 796e6, False) == pytest.approx(796 / 756.25 - 1)
