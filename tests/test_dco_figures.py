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


def band_table(bottom, step, span):
    # frequencies of every band at codes 0 and 1023
    table = {}
    for band in range(16):
        low = bottom * step ** (15 - band)
        table[band, 0], table[band, 1023] = low, low * (1 + span)
    return table


def run_waves(steps, slot=12e-9):
    # one run stepping through (band, code, supply, MHz) settings
    time = np.arange(0, slot * len(steps), STEP)
    index = np.minimum((time // slot).astype(int), len(steps) - 1)
    band, code, supply, f = (np.array(column, dtype=float)[index] for column in zip(*steps))
    phase = 2 * np.pi * np.cumsum(f * 1e6 * STEP)
    waves = {"d": np.sin(phase), "vdd": VDD * supply, "i": np.full_like(time, 1.2e-3)}
    for bit in range(4):
        waves[f"band{bit}"] = np.where((band.astype(int) >> bit) & 1, VDD * supply, 0.0)
    for bit in range(10):
        waves[f"dac{bit}"] = np.where((code.astype(int) >> bit) & 1, VDD * supply, 0.0)
    return time, waves


def bench_waves(table, pushed):
    # the three runs of the deck, padded to one time axis
    runs = {
        "a": [(15, 0, 1.0, table[15, 0])] + [(b, 0, 1.0, table[b, 0]) for b in range(16)],
        "b": [(15, 1023, 1.0, table[15, 1023])] + [(b, 1023, 1.0, table[b, 1023]) for b in range(16)],
        "c": [(b, 512, 1.0, pushed[1] if b == 7 else table[b, 0] * 1.09) for b in range(16)]
        + [(7, 512, 0.99, pushed[0]), (7, 512, 1.01, pushed[2])],
    }
    longest = max(len(steps) for steps in runs.values())
    waves = {}
    for run, steps in runs.items():
        time, single = run_waves(steps + [steps[-1]] * (longest - len(steps)))
        waves.update({f"{name}_{run}": value for name, value in single.items()})
    return time, waves


def write_waves(folder, time, waves):
    # write a wrdata table as the deck would
    names = ["time"] + list(waves)
    data = np.column_stack([time] + list(waves.values()))
    np.savetxt(os.path.join(folder, "dco_wave.txt"), data, header=" ".join(names), comments="")


def test_frequency_of_known_sine():
    print("measuring a 700 MHz sine")
    time = np.arange(0, 20e-9, STEP)
    assert dco_figures.frequency_mhz(time, np.sin(2 * np.pi * 700e6 * time), 5e-9, 20e-9) == pytest.approx(700, rel=1e-3)
    assert dco_figures.frequency_mhz(time, -np.sin(2 * np.pi * 350e6 * time), 0, 20e-9) == pytest.approx(350, rel=1e-3)


def test_frequency_needs_edges():
    print("rejecting a stopped or too slow oscillator")
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(ValueError):
        dco_figures.frequency_mhz(time, np.full_like(time, -0.5), 0, 20e-9)
    with pytest.raises(ValueError):
        dco_figures.frequency_mhz(time, np.sin(2 * np.pi * 100e6 * time), 0, 20e-9)


def test_segments_keep_the_last_stretch():
    print("splitting a run by setting")
    time, waves = run_waves([(3, 0, 1.0, 500), (4, 1023, 1.0, 600), (3, 0, 1.0, 700)])
    band, code, supply = dco_figures.settings({f"{k}_x": v for k, v in waves.items()}, "x")
    found = dco_figures.segments(time, band, code, supply)
    assert sorted(found) == [(3, 0, 1800), (4, 1023, 1800)]
    assert found[3, 0, 1800][0] == pytest.approx(24e-9, abs=2 * STEP)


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
    assert dco_figures.least_overlap_pct(table) > dco_figures.least_overlap_pct(first)


def test_overlap_of_a_gap_is_negative():
    print("reporting a gap between bands as negative overlap")
    assert dco_figures.least_overlap_pct(band_table(500.0, 1.25, 0.10)) < 0


def test_pushing_known_answer_and_sign():
    print("scaling pushing to one percent of supply")
    assert dco_figures.pushing_pct_per_pct({1782: 747.0, 1800: 750.0, 1818: 753.0}) == pytest.approx(0.4)
    assert dco_figures.pushing_pct_per_pct({1782: 753.0, 1800: 750.0, 1818: 747.0}) == pytest.approx(0.4)
    with pytest.raises(ValueError):
        dco_figures.pushing_pct_per_pct({1800: 750.0, 1818: 753.0})


def test_channel_setting():
    print("finding the band and code of the channel")
    table = band_table(500.0, 1.10, 0.18)
    target = table[6, 0] * 1.09
    band, code, gain = dco_figures.channel_setting(table, target=target)
    assert (band, code) == (6, pytest.approx(511.5))
    assert gain == pytest.approx(table[6, 0] * 0.18 / 1023 / target * 1e6, rel=1e-9)
    with pytest.raises(ValueError):
        dco_figures.channel_setting(table, target=5000.0)


def test_whole_bench(tmp_path):
    print("running the post script on a made-up run")
    table = band_table(450.0, 1.09, 0.18)
    time, waves = bench_waves(table, (748.5, 750.0, 751.5))
    write_waves(tmp_path, time, waves)
    out = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in out.stdout.splitlines())}
    assert values["f_min_mhz"] == pytest.approx(450.0, rel=2e-3)
    assert values["f_max_mhz"] == pytest.approx(table[0, 1023], rel=2e-3)
    assert values["pushing_pct_per_pct"] == pytest.approx(0.2, rel=0.05)
    assert values["i_mid_ma"] == pytest.approx(1.2)
    assert (tmp_path / "dco_table.csv").exists()


def test_missing_or_garbled_input_fails(tmp_path):
    print("failing on a missing, garbled or incomplete table")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True).returncode != 0

    (tmp_path / "dco_wave.txt").write_text("time d_a\n0 0.1\n1e-12 garbage\n")
    assert subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True).returncode != 0
    with pytest.raises(ValueError):
        dco_figures.read_waves(str(tmp_path / "dco_wave.txt"))

    table = band_table(450.0, 1.09, 0.18)
    time, waves = bench_waves(table, (748.5, 750.0, 751.5))
    waves["d_c"][time > 200e-9] = -1.0
    write_waves(tmp_path, time, waves)
    assert subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True).returncode != 0
