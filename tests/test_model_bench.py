import math
import types

import numpy as np
import pytest

from benches import model as bench
from model.estimate import Relock
from model.inputs import read_inl
from model import trim
from model.plant import CARRIES, TABLE_CODES, BandTable, read_dco_case


def table_and_dnl():
    hertz = {(band, code): (900e6 - 20e6 * band) * (1 + 0.2 * code / 1023) for band in range(16) for code in TABLE_CODES}
    dnl = {carry: 0.01 * position - 0.03 for position, carry in enumerate(CARRIES)}
    return hertz, dnl


def test_band_table_reads_back_as_a_dco_case(tmp_path):
    hertz, dnl = table_and_dnl()
    path = tmp_path / "dco.txt"
    bench.write_lines(path, bench.case_lines("model bench at tt", hertz, dnl))
    header, table, read_dnl = read_dco_case(path)
    assert header == "model bench at tt"
    assert table[3, 512] == pytest.approx(hertz[3, 512], abs=1e3)
    assert table[15, 1023] == pytest.approx(hertz[15, 1023], abs=1e3)
    assert read_dnl[511] == pytest.approx(dnl[511], abs=1e-4)
    assert read_dnl[0] == pytest.approx(-0.03, abs=1e-4)


def test_inl_reads_back_in_picoseconds(tmp_path):
    inl = np.linspace(-2e-12, 3e-12, 32)
    path = tmp_path / "inl.txt"
    bench.write_lines(path, bench.inl_lines("model bench at slow", inl))
    _, read = read_inl(path)
    assert read[0] == pytest.approx(-2e-12, abs=1e-15)
    assert read[31] == pytest.approx(3e-12, abs=1e-15)


def test_band_table_without_a_band_fails(tmp_path):
    hertz, dnl = table_and_dnl()
    del hertz[7, 512]
    path = tmp_path / "dco.txt"
    bench.write_lines(path, bench.case_lines("model bench at tt", hertz, dnl))
    with pytest.raises(ValueError, match="no frequency"):
        read_dco_case(path)


def relock(in_band, cycle, length=100):
    return Relock(15.125, 15.375, -5, 300, in_band, cycle, np.zeros(length))


def test_relock_figure_is_the_slowest_or_a_stated_floor():
    settled = types.SimpleNamespace(relock_us=3.5, relocks=[relock(True, 175)])
    assert bench.relock_figure(settled) == (3.5, None)

    never = types.SimpleNamespace(relock_us=math.inf, relocks=[relock(True, None, 4133), relock(False, None, 37)])
    value, note = bench.relock_figure(never)
    assert value == pytest.approx(82.66)
    assert "floor" in note

    outside = types.SimpleNamespace(relock_us=math.nan, relocks=[relock(False, None, 37)])
    value, note = bench.relock_figure(outside)
    assert value is None and "not printed" in note


def test_drift_room_without_a_band_prints_a_whole_span_short():
    assert bench.drift_figure(types.SimpleNamespace(drift_room_lsb=12.5)) == (12.5, None)
    value, note = bench.drift_figure(types.SimpleNamespace(drift_room_lsb=-math.inf))
    assert value == -1024 and "no calibrated band" in note


def test_missing_dco_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.spicerun, "run", lambda deck, log, niceness=None: 1.0)
    settings = {"dir": str(tmp_path), "header": "h.spice", "netlist": "n.spice", "vdd": 1.8, "name": "tt", "seed": 1}
    with pytest.raises(FileNotFoundError):
        bench.measure_table(settings)


def test_channel_setting_puts_the_kept_band_at_the_channel():
    _, measured, dnl = read_dco_case("tests/cases/logic_dco_tt.txt")
    table = BandTable(measured, dnl)
    band, code = bench.channel_setting(table)
    assert band == trim.calibrate(table, 15.125).band
    step = table.freq(band, code + 1) - table.freq(band, code)
    assert abs(table.freq(band, code) - 756.25e6) <= step


def test_channel_setting_fails_where_no_band_reaches():
    _, measured, dnl = read_dco_case("tests/cases/logic_dco_tt.txt")
    with pytest.raises(bench.spicerun.BenchError):
        bench.channel_setting(BandTable(measured, dnl, scale=0.5))


STOPPING_DECK = """* deck that halts its own transient and resumes it
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
stop when time = 2n
tran 10p 5n
resume
wrdata out.txt v(out)
.endc
.end
"""


def test_a_deck_that_stops_itself_passes_only_when_allowed(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(STOPPING_DECK)
    with pytest.raises(bench.spicerun.BenchError, match="did not finish"):
        bench.spicerun.run(str(deck), str(tmp_path / "run.log"))
    bench.spicerun.run(str(deck), str(tmp_path / "run.log"), stops=True)
    assert (tmp_path / "out.txt").exists()
