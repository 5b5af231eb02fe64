# Interpolator INL script tests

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

PERIOD = interp_figures.PERIOD
LATENCY = 550e-12


def sweep_edges(errors=None):
    errors = errors or {}
    edges = []
    for n, code in enumerate(interp_figures.CODES):
        begin = interp_figures.START + n * interp_figures.WINDOW
        first = np.ceil((begin - interp_figures.PH0_CROSSING) / PERIOD)
        for cycle in range(int(first), int(first) + 8):
            edge = (interp_figures.PH0_CROSSING + cycle * PERIOD + LATENCY + code * PERIOD / 32
                    + errors.get(code, 0.0))
            if begin < edge < begin + interp_figures.WINDOW:
                edges.append(edge)
    return np.array(sorted(edges))


def waveform(edges, step=5e-12, vdd=1.71):
    time = np.arange(0, edges[-1] + PERIOD, step)
    volts = np.zeros_like(time)
    for edge in edges:
        volts[(time >= edge) & (time < edge + PERIOD / 2)] = vdd
    return time, volts


def worst(errors):
    return np.max(np.abs(interp_figures.inl(interp_figures.code_delays(sweep_edges(errors)))))


def test_ideal_sweep_reads_zero():
    print("checking an ideal sweep")
    assert worst({}) < 1e-15


def test_one_late_code_reads_its_error():
    print("checking one code 4 ps late")
    assert worst({9: 4e-12}) == pytest.approx(4e-12 * 31 / 32, rel=1e-6)


def test_worst_is_picked_in_both_orders():
    print("checking the worst of unequal errors, either sign first")
    assert worst({3: 2e-12, 20: -5e-12}) == pytest.approx(5e-12 + 3e-12 / 32, rel=1e-6)
    assert worst({3: -5e-12, 20: 2e-12}) == pytest.approx(5e-12 + 3e-12 / 32, rel=1e-6)


def test_wrap_near_a_whole_period():
    print("checking codes whose delay wraps past one period")
    delays = {c: (c * PERIOD / 32 + 0.9 * PERIOD) % PERIOD for c in range(32)}
    assert np.max(np.abs(interp_figures.inl(delays))) < 1e-15


def test_edges_from_a_waveform():
    print("checking edge extraction from a sampled waveform")
    edges = sweep_edges({5: 3e-12})
    time, volts = waveform(edges)
    found = interp_figures.rising_edges(time, volts)
    assert len(found) == len(edges)
    assert np.max(np.abs(found - edges)) < 5e-12


def test_missing_window_fails():
    print("checking a sweep with a silent window")
    edges = sweep_edges()
    end = interp_figures.START + 5 * interp_figures.WINDOW
    edges = edges[(edges < end - 2 * PERIOD) | (edges > end)]
    with pytest.raises(ValueError):
        interp_figures.code_delays(edges)


def test_flat_output_fails():
    print("checking an output that never switches")
    with pytest.raises(ValueError):
        interp_figures.rising_edges(np.linspace(0, 1e-6, 100), np.full(100, 0.9))


def test_missing_file_exits_nonzero(tmp_path):
    print("checking a run folder without the waveform")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "inl_ps" not in result.stdout


def test_garbled_file_exits_nonzero(tmp_path):
    print("checking a garbled waveform file")
    (tmp_path / interp_figures.DATA).write_text("time volts\nnot numbers\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0


def test_script_prints_the_figure(tmp_path):
    print("checking the printed figure from a written waveform")
    time, volts = waveform(sweep_edges({12: -6e-12}), step=2e-12)
    np.savetxt(tmp_path / interp_figures.DATA, np.column_stack([time, volts]))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    line = [x for x in result.stdout.splitlines() if x.startswith("inl_ps = ")][0]
    assert float(line.split("=")[1]) == pytest.approx(6 * 31 / 32, abs=0.3)
