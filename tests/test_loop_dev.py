# Development deck of the closed loop

import re

import numpy as np
import pytest

from benches import loop_dev, waves

SETTINGS = {"header": "/models/header.spice", "netlist": "/cells/cells.spice", "dir": "/run", "vdd": 1.8,
            "name": "tt", "seed": 1}


def deck(stage, centers=None):
    args = loop_dev.parse(["--stage", stage, "--dir", "/run"])
    return loop_dev.stage_deck(stage, args, SETTINGS, "/run/logic/loop_logic.vvp", 15.125, 141e-9, 4, 230e-9,
                               centers)


def instances(lines, cell):
    return [line for line in lines if line.lower().startswith("x") and line.split()[-1] == cell]


def test_behavioural_deck_has_the_logic_and_no_swapped_cell():
    lines = deck("behavioural")
    assert any(line.startswith(".model loop_logic d_cosim") for line in lines)
    for cell in ("dco", "interp", "counter", "bbpd", "bias", "div8", "cml2cmos", "pll_core"):
        assert not instances(lines, cell), cell
    assert not any("pll_core.spice" in line for line in lines)
    assert "set xtrtol=7" in lines
    assert any(re.match(r"tran \S+ \S+ 0 2\.600e-11 uic", line) for line in lines)


def test_each_stage_swaps_its_own_blocks():
    bbpd = deck("bbpd")
    assert len(instances(bbpd, "bbpd")) == 1
    assert not instances(bbpd, "interp") and not instances(bbpd, "dco")
    divider = deck("divider")
    for cell in ("bbpd", "interp", "counter", "bias", "div8", "cml2cmos"):
        assert len(instances(divider, cell)) == 1, cell
    assert not instances(divider, "dco")
    assert sum(bool(re.match(r"bph\d ", line)) for line in divider) == 8


def test_time_grid_brackets_each_center():
    lines = loop_dev.time_grid([100e-9, 120e-9])
    times = [float(token) for line in lines if line.startswith("+ ") and line != "+ )"
             for token in line[2:].split()[0::2]]
    assert np.all(np.diff(times) > 0)
    assert times[0] == pytest.approx(100e-9 - loop_dev.GRID_SPAN)
    assert times[-1] == pytest.approx(120e-9 + loop_dev.GRID_SPAN)
    assert np.min(np.diff(times)) == pytest.approx(loop_dev.GRID_STEP)
    assert loop_dev.time_grid([]) == []


def write(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    return str(path)


def test_read_trace_known_answer(tmp_path):
    path = write(tmp_path, "cycle,phase_ps,early,dac,gear\n0,100.000,0,592,0\n1,-3.5,1,593,0\n")
    assert list(loop_dev.read_trace(path)) == [100.0, -3.5]


@pytest.mark.parametrize("text", [
    "",
    "cycle,phase_ps\n",
    "cycle,dac\n0,592\n",
    "cycle,phase_ps\n0,abc\n",
    "cycle,phase_ps\n0,1.0\n2,2.0\n",
    "cycle,phase_ps\n0,nan\n",
    "cycle,phase_ps\n0\n",
])
def test_read_trace_refuses_garbled_input(tmp_path, text):
    with pytest.raises(waves.WaveformError):
        loop_dev.read_trace(write(tmp_path, text))


def test_read_trace_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop_dev.read_trace(str(tmp_path / "none.csv"))


def test_model_difference_known_answer():
    model = np.zeros(20)
    errors = np.zeros(24)
    errors[5] = -30.0
    errors[9] = 5.0
    errors[22] = 500.0           # past the model's run, not compared
    assert loop_dev.model_difference_ps(errors, model) == (30.0, 5)


def test_model_difference_in_both_orders():
    errors = np.zeros(16)
    errors[[2, 7]] = [-40.0, 25.0]
    assert loop_dev.model_difference_ps(errors, np.zeros(16)) == (40.0, 2)
    errors[[2, 7]] = [25.0, -40.0]
    assert loop_dev.model_difference_ps(errors, np.zeros(16)) == (40.0, 7)
    assert loop_dev.model_difference_ps(np.zeros(16), errors) == (40.0, 7)


def test_model_difference_refuses_short_or_bad_input():
    with pytest.raises(waves.WaveformError):
        loop_dev.model_difference_ps(np.zeros(10), np.zeros(30))
    bad = np.zeros(20)
    bad[3] = np.nan
    with pytest.raises(waves.WaveformError):
        loop_dev.model_difference_ps(bad, np.zeros(20))


def test_parse_refuses_a_run_shorter_than_the_window():
    with pytest.raises(SystemExit):
        loop_dev.parse(["--stage", "behavioural", "--dir", "/run", "--cycles", "8"])
