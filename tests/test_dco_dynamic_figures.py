"""DCO creep and dither figure tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "dco_dynamic_figures.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dco_dynamic_figures  # noqa: E402

STEP = 10e-12
VDD = 1.8
END = 2605e-9
LOWER_CODE = 399
LOG = "Total elapsed time (seconds) = 212.5 \n"


def deck_code(time):
    # the deck's code sequence: lower, upper, cleared, lower, then the pair in turn from 2280 ns
    code = np.full(time.shape, LOWER_CODE)
    code[(time >= 2040e-9) & (time < 2120e-9)] = LOWER_CODE + 1
    code[(time >= 2120e-9) & (time < 2200e-9)] = LOWER_CODE - 15
    toggling = time >= 2280e-9
    turn = ((time[toggling] - 2280e-9) // 20e-9).astype(int)
    code[toggling] = np.where(turn % 2 == 0, LOWER_CODE + 1, LOWER_CODE)
    return code


def run_waves(f_lower=756.0, lsb=0.15, creep=0.0, dither=0.0, code_of=deck_code, band=4):
    # a DCO whose frequency follows the code, creeps linearly after the band change and shifts while toggled
    time = np.arange(0, END, STEP)
    code = code_of(time)
    f = f_lower + lsb * (code - LOWER_CODE)
    f[code == LOWER_CODE - 15] = f_lower + lsb - 16 * lsb
    ramp = np.clip((time - 140e-9) / (2040e-9 - 140e-9), 0, 1)
    f = f + creep * lsb * ramp
    f[time >= 2280e-9] += dither * lsb
    phase = 2 * np.pi * np.cumsum(f * 1e6 * STEP)
    waves = {"d": np.sin(phase), "supply": np.full_like(time, VDD)}
    bands = np.where(time < 40e-9, 15, band)
    for bit in range(4):
        waves[f"band{bit}"] = np.where((bands >> bit) & 1, VDD, 0.0)
    for bit in range(10):
        waves[f"dac{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)
    return time, waves


def write_run(folder, time, waves):
    names = ["d", "supply"] + [f"band{bit}" for bit in range(4)] + [f"dac{bit}" for bit in range(10)]
    table = np.column_stack([time] + [waves[name] for name in names])
    np.savetxt(os.path.join(folder, "dco_dynamic_wave.txt"), table[::2], fmt="%.9e",
               header=" ".join(["time"] + names), comments="")
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(LOG)


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("creep, dither", [(0.5, -0.2), (-0.3, 0.12), (0.0, 0.0)])
def test_known_creep_and_dither(creep, dither):
    result = dco_dynamic_figures.figures(*run_waves(creep=creep, dither=dither))
    late_share = ((2014e-9 - 140e-9) - (165e-9 - 140e-9)) / 1900e-9
    assert result["creep_lsb"] == pytest.approx(creep * late_share, abs=0.01)
    assert result["dither_lsb"] == pytest.approx(dither, abs=0.01)
    assert result["dynamic_band"] == 4 and result["dynamic_code"] == LOWER_CODE


def test_gain_scales_the_figures():
    # the same shift in MHz reads half as many LSB at twice the gain
    narrow = dco_dynamic_figures.figures(*run_waves(lsb=0.1, dither=0.2))
    wide = dco_dynamic_figures.figures(*run_waves(lsb=0.2, dither=0.1))
    assert narrow["k_local_ppm"] == pytest.approx(0.1 / 756.0 * 1e6, rel=0.01)
    assert wide["k_local_ppm"] == pytest.approx(2 * narrow["k_local_ppm"], rel=0.01)
    assert narrow["dither_lsb"] == pytest.approx(0.2, abs=0.01)
    assert wide["dither_lsb"] == pytest.approx(0.1, abs=0.01)


def test_mean_over_partial_periods():
    # a 100 MHz tone over 10.25 ns reads exactly, not rounded to whole periods
    time = np.arange(0, 100e-9, 1e-12)
    edges = dco_dynamic_figures.rising_crossings(time, np.sin(2 * np.pi * 100e6 * time - 0.3))
    assert dco_dynamic_figures.mean_mhz(edges, 20e-9, 30.25e-9) == pytest.approx(100.0, rel=1e-4)


def test_channel_too_far_fails():
    with pytest.raises(ValueError, match="too far from the channel"):
        dco_dynamic_figures.figures(*run_waves(f_lower=640.0))


def test_wrong_pair_fails():
    def shifted(time):
        return deck_code(time) + 1
    with pytest.raises(ValueError, match="not a carry into bit 4"):
        dco_dynamic_figures.figures(*run_waves(code_of=shifted))


def test_missing_window_fails():
    time, waves = run_waves()
    cut = time < 2500e-9
    with pytest.raises(ValueError):
        dco_dynamic_figures.figures(time[cut], {name: wave[cut] for name, wave in waves.items()})


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, *run_waves(dither=0.1))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["dither_lsb"]) == pytest.approx(0.1, abs=0.02)
    assert float(printed["run_seconds"]) == pytest.approx(212.5)


def test_script_fails_without_waves(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    done = run_script(tmp_path)
    assert done.returncode != 0 and "dco_dynamic_wave.txt" in done.stderr


def test_script_fails_on_garbled_row(tmp_path):
    write_run(tmp_path, *run_waves())
    path = tmp_path / "dco_dynamic_wave.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0 and "garbled" in done.stderr


def test_script_fails_without_run_time(tmp_path):
    write_run(tmp_path, *run_waves())
    (tmp_path / "run.log").write_text("no report\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
