# Tests of the interpolator bench at the supply and temperature ends

import numpy as np
import pytest

from benches import interp_ends, spicerun


def test_setting_known_corners():
    print("each corner takes the divider bench's band and code")
    assert interp_ends.setting("slow") == (1, 233)
    assert interp_ends.setting("fast") == (11, 527)


def test_setting_unknown_corner():
    print("a corner without a setting fails")
    with pytest.raises(spicerun.BenchError, match="no DCO setting"):
        interp_ends.setting("nokit")


@pytest.mark.parametrize("sign", [1, -1])
def test_report_worst_either_sign(sign):
    print(f"the worst |INL| is printed in ps whatever its sign ({sign:+d})")
    inl = np.zeros(32)
    inl[3], inl[17] = 2.5e-12 * sign, -1.0e-12 * sign
    lines = interp_ends.report(inl, 1 / 756.25e6)
    assert lines[0] == "interp_ends: DCO 756.25 MHz"
    assert lines[-1] == "inl_ps = 2.500"
    assert "code  3 INL " + ("+2.50" if sign > 0 else "-2.50") + " ps" in lines[4]


@pytest.mark.parametrize("inl, period", [(np.zeros(31), 1e-9), (np.array([np.nan] + [0.0] * 31), 1e-9),
                                         (np.zeros(32), 0.0), (np.zeros(32), float("nan"))])
def test_report_garbled(inl, period):
    print("an INL run short of a code, without a figure or without a period fails")
    with pytest.raises(spicerun.BenchError, match="INL run"):
        interp_ends.report(inl, period)


def test_main_outside_signoff(monkeypatch):
    print("the bench fails when signoff's settings are missing")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spicerun.BenchError, match="not run by signoff"):
        interp_ends.main()


def test_search_option():
    print("the bench holds the code unless asked to search, and refuses an unknown option")
    assert interp_ends.options([]).search is False
    assert interp_ends.options(["--search"]).search is True
    with pytest.raises(SystemExit):
        interp_ends.options(["--serach"])
