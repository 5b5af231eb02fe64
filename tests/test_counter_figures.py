# Counter figure script tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "counter_figures.py"
spec = importlib.util.spec_from_file_location("counter_figures", SCRIPT)
counter_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(counter_figures)

PERIOD = 1e-6 / 756.25


def run_log(**changes):
    values = dict(clk_period=PERIOD, count_length=13 * PERIOD, fdiv_delay=400e-12,
                  fdiv_fall=6 * PERIOD + 380e-12, load_rise=3 * PERIOD + 350e-12,
                  load_fall=4 * PERIOD + 420e-12, supply=-188e-6)
    values.update(changes)
    lines = ["Circuit: counter", "Doing analysis at TEMP = 27.000000"]
    for name, value in values.items():
        if value is not None:
            lines.append(f"{name:<20}=  {value:e} targ=  1.000000e-08 trig=  5.000000e-09")
    lines.append("count_period        =  1.199900e-08 targ=  3.363742e-08 trig=  2.163963e-08")
    lines.append("Total elapsed time (seconds) = 117.6 ")
    return "\n".join(lines) + "\n"


# Known answer

def test_known_count():
    print("13-period count at 756.25 MHz")
    result = counter_figures.figures(counter_figures.read_measures(run_log()))
    assert result["fdiv_delay_ps"] == pytest.approx(400, abs=0.01)
    assert result["load_rise_periods"] == pytest.approx(3 + 350e-12 / PERIOD, rel=1e-6)
    assert result["load_high_periods"] == pytest.approx(1 + 70e-12 / PERIOD, rel=1e-6)
    assert result["fdiv_high_pct"] == pytest.approx(100 * (6 * PERIOD - 20e-12) / (13 * PERIOD), rel=1e-6)
    assert result["idd_ua"] == pytest.approx(188, rel=1e-6)


def test_halved_clock_changes_periods():
    print("same edges against half the clock period")
    result = counter_figures.figures(counter_figures.read_measures(run_log(clk_period=PERIOD / 2)))
    assert result["load_rise_periods"] == pytest.approx(2 * (3 + 350e-12 / PERIOD), rel=1e-6)


# Edge order

@pytest.mark.parametrize("changes", [
    dict(load_rise=4 * PERIOD + 420e-12, load_fall=3 * PERIOD + 350e-12),
    dict(fdiv_delay=6 * PERIOD + 380e-12, fdiv_fall=400e-12),
])
def test_swapped_edges_fail(changes):
    print(f"swapped edges {sorted(changes)}")
    with pytest.raises(ValueError):
        counter_figures.figures(counter_figures.read_measures(run_log(**changes)))


# Missing and garbled input

def test_missing_measure_fails():
    print("log without supply")
    with pytest.raises(ValueError):
        counter_figures.read_measures(run_log(supply=None))


def test_garbled_measure_fails():
    print("log with a garbled fdiv_delay")
    text = run_log().replace("fdiv_delay          =  4.000000e-10", "fdiv_delay          =  failed")
    with pytest.raises(ValueError):
        counter_figures.read_measures(text)


def test_script_exit_codes(tmp_path):
    print("script on a good log, an empty log and no log")
    good = tmp_path / "good.log"
    good.write_text(run_log())
    empty = tmp_path / "empty.log"
    empty.write_text("")
    passed = subprocess.run([sys.executable, str(SCRIPT), str(good)], capture_output=True, text=True)
    assert passed.returncode == 0
    assert "fdiv_delay_ps = 400" in passed.stdout
    assert "run_seconds = 117.6" in passed.stdout
    for path in (empty, tmp_path / "absent.log"):
        assert subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True).returncode != 0
