"""Model inputs typed from block benches"""

import sys
from pathlib import Path

import numpy as np
import pytest

from model import inputs, jitter

CASES = Path(__file__).resolve().parent / "cases"
INL = CASES / "model_inl_synthetic.txt"
NOISE = CASES / "model_noise_synthetic.txt"


def test_inl_case_reads_in_seconds():
    header, inl = inputs.read_inl(INL)
    assert "not measured" in header
    assert inl.shape == (32,)
    assert inl[0] == pytest.approx(8e-12 * np.sin(0.3), abs=1e-15)
    assert inl[8] == pytest.approx(8e-12 * np.sin(np.pi / 2 + 0.3), abs=1e-15)


def test_noise_case_reads_its_sources():
    header, sources = inputs.read_noise(NOISE)
    assert sorted(sources) == ["stage_pair", "starving"]
    pair = sources["stage_pair"]
    assert pair.count == 8 and pair.isf[1] == -0.45j and pair.phases.size == 8
    # The starving source is stationary: W = 4 (0.12^2 + 0.3^2 / 2) S / q^2
    white, flicker = jitter.dco_coefficients([sources["starving"]])
    assert white == pytest.approx(4 * (0.12**2 + 0.3**2 / 2) * 3.2e-22 / 1e-26, rel=1e-9)
    assert flicker == pytest.approx(4 * 0.12**2 * 1e-15 / 1e-26, rel=1e-9)


def edited(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    target = tmp_path / path.name
    target.write_text(text.replace(old, new, 1))
    return target


@pytest.mark.parametrize("old, new", [
    ("inl_ps 5 ", "inl_ps 4 "), ("inl_ps 31 ", "inl_ps 32 "), ("inl_ps 7 ", "inl_ps x "), ("inl_ps 9 ", "inl 9 "),
    ("inl_ps 3 +6.212", "inl_ps 3 nan"), ("inl_ps 3 +6.212", "inl_ps 3 six"), ("inl_ps 3 +6.212", "inl_ps 3"),
    ("# Synthetic", "Synthetic")])
def test_garbled_inl_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        inputs.read_inl(edited(tmp_path, INL, old, new))


def test_short_inl_fails(tmp_path):
    lines = INL.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="no INL at codes \\[31\\]"):
        inputs.read_inl(tmp_path / "short.txt")


@pytest.mark.parametrize("old, new", [
    ("isf 1 0.0 -0.45\n", ""), ("isf 2 0.10 0.0", "isf 1 0.10 0.0"), ("source starving 4", "source stage_pair 4"),
    ("source starving 4", "source starving four"), ("source starving 4", "source starving 0"),
    ("bias 0.0 3.2e-22 1.0e-15", "bias 0.0 -3.2e-22 1.0e-15"), ("bias 0.0 3.2e-22 1.0e-15", "bias 0.0 3.2e-22"),
    ("bias 0.0 3.2e-22 1.0e-15", "bias 0.0 inf 1.0e-15"), ("1.0e-13\nisf 0 0.12", "0\nisf 0 0.12"),
    ("source stage_pair 8 1.0e-13\n", ""), ("bias 0.0 3.2e-22 1.0e-15\n", "")])
def test_garbled_noise_fails(tmp_path, old, new):
    with pytest.raises(ValueError):
        inputs.read_noise(edited(tmp_path, NOISE, old, new))


def test_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        inputs.read_inl(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("# header only\n")
    with pytest.raises(ValueError):
        inputs.read_noise(tmp_path / "empty.txt")


def test_synthetic_cases_match_their_generator():
    sys.path.insert(0, str(CASES.parent.parent / "scripts"))
    import model_cases

    assert NOISE.read_text() == model_cases.noise_text()
    assert INL.read_text() == model_cases.inl_text()
