"""Model figures at one corner, short runs"""

import subprocess
import sys
from pathlib import Path

import numpy as np

from model import corner
from model.inputs import read_inl, read_noise
from model.plant import BandTable, read_dco_case

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SHORT = corner.Settings(tones=tuple(np.logspace(np.log10(3e5), np.log10(5e6), 8)), tone_cycles=8192, blocks=20,
                        jitter_cycles=32768, relock_after=2048, cold_phases=3, cold_cycles=800, cold_hold=200)


def test_corner_reports_every_figure():
    _, measured, dnl = read_dco_case(CASES / "logic_dco_tt.txt")
    _, inl = read_inl(CASES / "model_inl_synthetic.txt")
    _, sources = read_noise(CASES / "model_noise_synthetic.txt")
    inputs = corner.Inputs(BandTable(measured, dnl), 0.322, inl, list(sources.values()), 1e-12)
    lines = []
    figures = corner.run_corner(inputs, SHORT, report=lambda line: (lines.append(line), print(line, flush=True)))
    assert len(figures.points) == 10 and len(figures.relocks) == 4 and len(figures.starts) == 3
    assert sum("noise x1, accumulator 0x0000" in line for line in lines) == 10
    for name in ("bw_mhz", "peaking_db", "jitter_ps", "spur_dbc", "drift_room_lsb", "cold_start_us"):
        assert np.isfinite(getattr(figures, name)), name
    assert figures.bw_low_mhz <= figures.bw_mhz <= figures.bw_high_mhz
    assert set(figures.budget.rms) == {"dco", "reference", "detector", "inl", "limit_cycle"}
    assert any("estimate from simulated sensitivities and device noise" in line for line in lines)


def test_script_fails_on_a_garbled_input(tmp_path):
    bad = tmp_path / "inl.txt"
    bad.write_text("# broken\ninl_ps 0 1.0\n")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_figures.py"), "--pushing", "0.3",
                             "--inl", str(bad)], capture_output=True, text=True)
    print(result.stderr.splitlines()[-1], flush=True)
    assert result.returncode != 0 and "no INL at codes" in result.stderr


def test_script_needs_the_pushing():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_figures.py")], capture_output=True,
                            text=True)
    assert result.returncode != 0


def test_channel_without_a_band_is_left_out_and_said():
    _, measured, dnl = read_dco_case(CASES / "logic_dco_tt.txt")
    _, inl = read_inl(CASES / "model_inl_synthetic.txt")
    _, sources = read_noise(CASES / "model_noise_synthetic.txt")
    table = BandTable(measured, dnl, scale=1.6)
    print(f"lowest band at code 0: {table.freq(15, 0) / 1e6:.1f} MHz", flush=True)
    inputs = corner.Inputs(table, 0.322, inl, list(sources.values()), 1e-12)
    lines = []
    figures = corner.run_corner(inputs, SHORT, report=lambda line: (lines.append(line), print(line, flush=True)))
    assert len(figures.points) == 8
    assert sum("N.f 12.0" in entry for entry in figures.skipped) == 3
    assert any("no bandwidth point" in line for line in lines)
    assert figures.drift_room_lsb == -np.inf
