"""DCO figure tests"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "dco_figures.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import dco_figures  # noqa: E402

STEP = 5e-12
VDD = 1.8
LOG = "No. of Data Rows : 1000\nTotal elapsed time (seconds) = 97.312 \nTotal analysis time (seconds) = 96.1\n"


def band_table(bottom, step, span):
    # frequencies of every band at codes 0, 512 and 1023
    table = {}
    for band in range(16):
        low = bottom * step ** (15 - band)
        table[band, 0], table[band, 512], table[band, 1023] = low, low * (1 + span / 2), low * (1 + span)
    return table


def run_waves(steps, slot=12e-9, step=STEP):
    # one DCO stepping through (band, code, supply, MHz) settings
    time = np.arange(0, slot * len(steps), step)
    index = np.minimum((time // slot).astype(int), len(steps) - 1)
    band, code, supply, f = (np.array(column, dtype=float)[index] for column in zip(*steps))
    phase = 2 * np.pi * np.cumsum(f * 1e6 * step)
    waves = {"d": np.sin(phase), "idd": np.full_like(time, 1.2e-3), "supply": VDD * supply}
    for bit in range(4):
        waves[f"band{bit}"] = np.where((band.astype(int) >> bit) & 1, VDD * supply, 0.0)
    for bit in range(10):
        waves[f"dac{bit}"] = np.where((code.astype(int) >> bit) & 1, VDD * supply, 0.0)
    return time, waves


def bench_steps(table, pushed):
    # the deck's order: three passes from band 15 down, then the supply low, high and low again
    steps = []
    for code in (0, 1023, 512):
        steps.append((14, code, 1.0, table[14, code]))
        steps += [(band, code, 1.0, table[band, code]) for band in range(15, -1, -1)]
    for level, f in zip((0.99, 1.01, 0.99), pushed):
        steps += [(6, 512, level, table[6, 512]), (7, 512, level, f)]
    return steps


def dac_volts(errors=None, falling=True):
    # head diode voltage of a DAC through a curved mirror, with errors in LSB on bits 0 to 7 and cells 8 to 10
    errors = errors or {}
    weights = [2 ** bit + errors.get(bit, 0.0) for bit in range(8)]
    cells = [256 + errors.get(cell, 0.0) for cell in (8, 9, 10)]
    current = np.array([sum(w for bit, w in enumerate(weights) if code >> bit & 1) + sum(cells[:code >> 8])
                        for code in range(1024)]) / 1023
    rise = 0.25 * current - 0.04 * current ** 2
    return 0.7 - rise if falling else 0.4 + rise


def dc_table(volts, codes=None):
    # the codes and voltages as the deck's print writes them
    codes = dco_figures.dnl_codes() if codes is None else codes
    rule = "-" * 80
    lines = ["                                Constant values", "                                constants", rule,
             "Index   dnl_code        dnl_vp          ", rule]
    lines += [f"{index}\t{code:.12e}\t{volts[code]:.12e}\t" for index, code in enumerate(codes)]
    return "\n".join(lines) + "\n"


def write_run(folder, time, waves, log=LOG, dnl=None):
    # write the wrdata table, the DC table and the log as the deck would
    names = ["time"] + list(waves)
    data = np.column_stack([time] + list(waves.values()))
    np.savetxt(os.path.join(folder, "dco_wave.txt"), data, header=" ".join(names), comments="")
    (folder / "dco_dnl.txt").write_text(dc_table(dac_volts(dnl)))
    if log is not None:
        (folder / "run.log").write_text(log)


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_frequency_of_known_sine():
    print("measuring a 700 MHz sine and an inverted 350 MHz one")
    time = np.arange(0, 20e-9, STEP)
    assert dco_figures.frequency_mhz(time, np.sin(2 * np.pi * 700e6 * time), 5e-9, 20e-9) == pytest.approx(700, rel=1e-4)
    assert dco_figures.frequency_mhz(time, -np.sin(2 * np.pi * 350e6 * time), 0, 20e-9) == pytest.approx(350, rel=1e-4)


def test_frequency_needs_edges():
    print("rejecting a stopped or too slow oscillator")
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(ValueError, match="rising edges"):
        dco_figures.frequency_mhz(time, np.full_like(time, -0.5), 0, 20e-9)
    with pytest.raises(ValueError, match="rising edges"):
        dco_figures.frequency_mhz(time, np.sin(2 * np.pi * 80e6 * time), 0, 20e-9)


def test_frequency_rejects_a_drifting_window():
    print("rejecting a window whose halves differ by 3%, rising or falling")
    time = np.arange(0, 40e-9, STEP)
    for sign in (1, -1):
        f = 500e6 * (1 + sign * 0.03 * (time > 20e-9))
        with pytest.raises(ValueError, match="not settled"):
            dco_figures.frequency_mhz(time, np.sin(2 * np.pi * np.cumsum(f * STEP)), 0, 40e-9)
    steady = 500e6 * (1 + 0.002 * (time > 20e-9))
    assert dco_figures.frequency_mhz(time, np.sin(2 * np.pi * np.cumsum(steady * STEP)), 0, 40e-9) == pytest.approx(
        501, rel=1e-3)


def test_segments_keep_every_stretch_in_order():
    print("splitting a run by setting")
    time, waves = run_waves([(3, 0, 1.0, 500), (4, 1023, 1.0, 600), (3, 0, 1.0, 700)])
    band, code, supply = dco_figures.settings(waves)
    found = dco_figures.segments(time, band, code, supply)
    assert sorted(found) == [(3, 0, 1800), (4, 1023, 1800)]
    assert len(found[3, 0, 1800]) == 2
    assert found[3, 0, 1800][0][0] == 0
    assert found[3, 0, 1800][1][0] == pytest.approx(24e-9, abs=2 * STEP)


def test_measure_keeps_the_last_stretch_and_averages_pushing():
    print("keeping the last visit of a setting and the mean of the pushed ones")
    time, waves = run_waves([(14, 0, 1.0, 400), (15, 0, 1.0, 380), (14, 0, 1.0, 410), (7, 512, 1.0, 600),
                             (7, 512, 0.99, 594), (7, 512, 1.01, 606), (7, 512, 0.99, 596)])
    table, pushed = dco_figures.measure(time, waves)
    assert table[14, 0] == pytest.approx(410, rel=1e-4)
    assert table[15, 0] == pytest.approx(380, rel=1e-4)
    assert pushed[1782][0] == pytest.approx(595, rel=1e-4)
    assert pushed[1818][0] == pytest.approx(606, rel=1e-4)
    assert (7, 512) in table and len(table) == 3


def test_overlap_worst_in_both_orders():
    print("picking the worst overlap wherever it sits")
    table = band_table(500.0, 1.10, 0.18)
    first = dict(table)
    first[1, 1023] = table[0, 0] * 1.01
    second = dict(table)
    second[14, 1023] = table[13, 0] * 1.01
    for case, band in ((first, 1), (second, 14)):
        narrower = case[band, 1023] - case[band, 0]
        expected = 100 * (case[band, 1023] - case[band - 1, 0]) / narrower
        assert dco_figures.least_overlap_pct(case) == pytest.approx(expected, rel=1e-9)
    assert dco_figures.least_overlap_pct(table) == pytest.approx(100 * (1.18 - 1.10) / 0.18)


def test_overlap_of_a_gap_is_negative():
    print("reporting a gap between bands as negative overlap")
    assert dco_figures.least_overlap_pct(band_table(500.0, 1.25, 0.10)) < 0


def test_pushing_known_answer_and_sign():
    print("scaling pushing to one percent of supply")
    assert dco_figures.pushing_pct_per_pct({1782: 747.0, 1800: 750.0, 1818: 753.0}) == pytest.approx(0.4)
    assert dco_figures.pushing_pct_per_pct({1782: 753.0, 1800: 750.0, 1818: 747.0}) == pytest.approx(0.4)
    assert dco_figures.pushing_pct_per_pct({1782: 744.0, 1800: 750.0, 1818: 756.0}) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        dco_figures.pushing_pct_per_pct({1800: 750.0, 1818: 753.0})


def test_channel_setting():
    print("finding the band and code of the channel")
    table = band_table(500.0, 1.10, 0.18)
    target = table[6, 0] * 1.09
    band, code, gain = dco_figures.channel_setting(table, target=target)
    assert (band, code) == (6, pytest.approx(512))
    assert gain == pytest.approx(table[6, 0] * 0.09 / 512 / target * 1e6, rel=1e-9)
    assert dco_figures.channel_setting(table, target=5000.0) is None


def test_channel_nearest_mid_code_in_both_orders():
    print("choosing the band whose code lies nearer mid code")
    table = band_table(500.0, 1.10, 0.18)
    high = table[5, 0] * 1.02
    assert table[6, 0] < high < table[6, 1023]
    assert dco_figures.channel_setting(table, target=high)[0] == 6
    low = table[5, 0] * 1.07
    assert table[5, 0] < low < table[6, 1023]
    assert dco_figures.channel_setting(table, target=low)[0] == 5


def test_dnl_of_a_planted_carry():
    print("reading a carry of 1.5 LSB as +0.5 and one of 0.4 LSB as -0.6, whichever way vp moves")
    for falling in (True, False):
        dnl = dco_figures.carry_dnl(dict(enumerate(dac_volts({8: 0.5, 9: -0.6}, falling))))
        assert dnl[255] == pytest.approx(0.5, abs=0.01)
        assert dnl[511] == pytest.approx(-0.6, abs=0.01)
        for carry in set(dco_figures.CARRIES) - {255, 511}:
            assert abs(dnl[carry]) < 0.01
    straight = dco_figures.carry_dnl(dict(enumerate(dac_volts())))
    assert max(abs(value) for value in straight.values()) < 0.01


def test_dnl_of_a_weak_lsb_section():
    print("reading bits 0 to 3 at 98% as +0.3 LSB at every carry above them, and a heavy bit 5 at its carries")
    dnl = dco_figures.carry_dnl(dict(enumerate(dac_volts({bit: -0.02 * 2 ** bit for bit in range(4)}))))
    for carry in (0, 1, 3, 7):
        assert dnl[carry] == pytest.approx(-0.02, abs=0.005)
    for carry in (15, 31, 255, 767):
        assert dnl[carry] == pytest.approx(0.3, abs=0.01)
    dnl = dco_figures.carry_dnl(dict(enumerate(dac_volts({5: 0.7}))))
    assert dnl[31] == pytest.approx(0.7, abs=0.01)
    assert dnl[63] == pytest.approx(-0.7, abs=0.01)
    assert dnl[511] == pytest.approx(-0.7, abs=0.01)


def test_dnl_worst_in_both_orders():
    print("finding the worst carry wherever it sits")
    for errors, carry, expected in (({8: -0.9, 10: 0.6}, 255, -0.9), ({8: 0.6, 10: -0.9}, 767, -0.9),
                                    ({8: 0.7, 9: -0.4}, 255, 0.7)):
        dnl = dco_figures.carry_dnl(dict(enumerate(dac_volts(errors))))
        assert dco_figures.worst_dnl(dnl) == pytest.approx(dnl[carry])
        assert dco_figures.worst_dnl(dnl) == pytest.approx(expected, abs=0.01)


def test_dc_points_missing_or_garbled(tmp_path):
    print("failing on a missing, garbled, repeated or unfilled DC point")
    volts = dac_volts({7: 0.3})
    path = tmp_path / "dco_dnl.txt"
    path.write_text(dc_table(volts))
    points = dco_figures.read_dc_points(str(path))
    assert sorted(points) == dco_figures.dnl_codes()
    assert dco_figures.carry_dnl(points)[127] == pytest.approx(0.3, abs=0.01)
    assert dco_figures.carry_dnl(points)[255] == pytest.approx(-0.3, abs=0.01)

    path.write_text(dc_table(volts, [code for code in dco_figures.dnl_codes() if code != 768]))
    with pytest.raises(ValueError, match="768"):
        dco_figures.read_dc_points(str(path))
    path.write_text(dc_table(volts).replace(f"{volts[512]:.12e}", "garbage"))
    with pytest.raises(ValueError, match="garbled"):
        dco_figures.read_dc_points(str(path))
    path.write_text(dc_table(volts, dco_figures.dnl_codes() + [16]))
    with pytest.raises(ValueError, match="repeated"):
        dco_figures.read_dc_points(str(path))
    unfilled = dict(enumerate(volts))
    unfilled[256] = 0.0
    path.write_text(dc_table(unfilled))
    with pytest.raises(ValueError, match="code 256"):
        dco_figures.read_dc_points(str(path))
    path.write_text(dc_table(volts).replace(f"{volts[0]:.12e}", "nan"))
    with pytest.raises(ValueError, match="code 0"):
        dco_figures.read_dc_points(str(path))


def test_run_seconds(tmp_path):
    print("reading the run time from the log")
    (tmp_path / "run.log").write_text(LOG)
    assert dco_figures.run_seconds(str(tmp_path / "run.log")) == pytest.approx(97.312)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 96.1\n")
    with pytest.raises(ValueError):
        dco_figures.run_seconds(str(tmp_path / "run.log"))


def test_whole_bench(tmp_path):
    print("running the post script on a made-up run")
    table = band_table(450.0, 1.09, 0.18)
    middle = table[7, 512]
    pushed = (middle * 0.9955, middle * 1.004, middle * 0.9965)
    time, waves = run_waves(bench_steps(table, pushed))
    write_run(tmp_path, time, waves)
    out = run_script(tmp_path)
    assert out.returncode == 0, out.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.stdout.splitlines())}
    assert values["f_min_mhz"] == pytest.approx(450.0, rel=1e-3)
    assert values["f_max_mhz"] == pytest.approx(table[0, 1023], rel=1e-3)
    assert values["overlap_pct"] == pytest.approx(50.0, abs=0.2)
    assert values["pushing_pct_per_pct"] == pytest.approx(0.4, rel=0.01)
    assert values["channel_band"] == dco_figures.channel_setting(table)[0]
    assert values["f_mid_mhz"] == pytest.approx(middle, rel=1e-3)
    assert values["i_mid_ma"] == pytest.approx(1.2)
    assert values["run_seconds"] == pytest.approx(97.31)
    assert values["dnl_lsb"] == pytest.approx(0.0, abs=0.01)
    assert len((tmp_path / "dco_table.csv").read_text().splitlines()) == 1 + 48

    write_run(tmp_path, time, waves, dnl={8: -0.45, 10: 0.7})
    out = run_script(tmp_path)
    assert out.returncode == 0, out.stderr
    assert "dnl_lsb = 0.7" in out.stdout


def test_channel_out_of_reach_still_prints(tmp_path):
    print("printing the range figures when no band reaches the channel")
    table = band_table(170.0, 1.09, 0.18)
    middle = table[7, 512]
    time, waves = run_waves(bench_steps(table, (middle * 0.996, middle * 1.004, middle * 0.996)), slot=36e-9, step=20e-12)
    write_run(tmp_path, time, waves)
    out = run_script(tmp_path)
    assert out.returncode == 0, out.stderr
    assert "channel: no band reaches" in out.stdout
    assert "channel_band" not in out.stdout
    assert "f_max_mhz = " in out.stdout


def test_missing_or_garbled_input_fails(tmp_path):
    print("failing on a missing, garbled or incomplete run")
    assert run_script(tmp_path).returncode != 0

    (tmp_path / "dco_wave.txt").write_text("time d\n0 0.1\n1e-12 garbage\n")
    assert run_script(tmp_path).returncode != 0
    with pytest.raises(ValueError):
        dco_figures.read_waves(str(tmp_path / "dco_wave.txt"))

    table = band_table(450.0, 1.09, 0.18)
    middle = table[7, 512]
    steps = bench_steps(table, (middle * 0.996, middle * 1.004, middle * 0.996))
    time, waves = run_waves(steps)
    write_run(tmp_path, time, waves, log=None)
    (tmp_path / "run.log").unlink(missing_ok=True)
    assert run_script(tmp_path).returncode != 0

    stopped = dict(waves)
    stopped["d"] = np.where(time > 12e-9 * (len(steps) - 1), -1.0, waves["d"])
    write_run(tmp_path, time, stopped)
    out = run_script(tmp_path)
    assert out.returncode != 0 and "rising edges" in out.stderr

    write_run(tmp_path, time, waves)
    (tmp_path / "dco_dnl.txt").unlink()
    out = run_script(tmp_path)
    assert out.returncode != 0 and "dco_dnl.txt" in out.stderr
    (tmp_path / "dco_dnl.txt").write_text(dc_table(dac_volts(), dco_figures.dnl_codes()[:-1]))
    out = run_script(tmp_path)
    assert out.returncode != 0 and "no DC point" in out.stderr

    short = [step for step in steps if step[:2] != (3, 1023)]
    time, waves = run_waves(short)
    write_run(tmp_path, time, waves)
    out = run_script(tmp_path)
    assert out.returncode != 0 and "band 3 code 1023" in out.stderr
