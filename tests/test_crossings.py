"""Crossing configuration tests"""

import os
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402


@pytest.fixture
def project(tmp_path, monkeypatch):
    # a project with a limits file and two benches
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pll.limits.toml").write_text(
        'kind = "models"\nkit = "sky130"\n\n[models]\nno_liberty = "a \\"quoted\\" reason"\n\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    (tmp_path / "signoff" / "pll.toml").write_text(
        'include = "signoff/pll.limits.toml"\n\n[library]\ncells = ["dco", "bias"]\n'
        'schematic = "build/xschem/{cell}.spice"\n\n[spice]\ninit = ["set num_threads=1"]\n\n'
        '[[bench]]\nname = "dco"\ndeck = "benches/dco.sp"\nminutes = 3\n\n'
        '[[bench]]\nname = "counter"\ndeck = "benches/counter.sp"\nmay_fail = ["count_period"]\nminutes = 5\n\n'
        '[[spec]]\nname = "range_low"\nfigure = "dco.f_min_mhz"\nmax = 600\n')
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_config_has_crossings_and_no_rows(project):
    crossings.write_config(["dco"])
    config = tomllib.loads((project / "build" / "dev_crossings.toml").read_text())
    assert "include" not in config and "spec" not in config
    assert config["models"]["no_liberty"] == 'a "quoted" reason'
    assert [bench["name"] for bench in config["bench"]] == ["dco"]
    assert config["bench"][0]["minutes"] == 6
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ss_rc_low_cold"] == {"name": "ss_rc_low_cold", "process": "ss", "vdd": 1.71, "temp": -40,
                                         "res": "low", "cap": "low"}
    assert corners["ff_rc_high_hot"]["res"] == "high" and corners["ff_rc_high_hot"]["temp"] == 125
    assert len(corners) == 4


def test_config_keeps_bench_order_and_lists(project):
    crossings.write_config(["counter", "dco"])
    config = tomllib.loads((project / "build" / "dev_crossings.toml").read_text())
    assert [bench["name"] for bench in config["bench"]] == ["counter", "dco"]
    assert config["bench"][0]["may_fail"] == ["count_period"]
    assert config["bench"][0]["minutes"] == 10


def test_unknown_bench_fails(project):
    with pytest.raises(SystemExit):
        crossings.write_config(["div8"])


def test_missing_project_file_fails(project):
    (project / "signoff" / "pll.toml").unlink()
    with pytest.raises(FileNotFoundError):
        crossings.write_config(["dco"])
