"""Loop bench sequence with stand-in runs"""

import numpy as np
import pytest

from benches import loop
from model import loop as model

F = loop.F_CHANNEL
LOCK = 383.51


def line(code):
    return F * (1 + 240e-6 * (code - LOCK))


def model_run(preset, cycles, auto=True, limit=0, phase=100e-12):
    """A closed-loop record made by the model, as the bench's runs return it."""
    setup = model.LoopSetup(nf_int=15, nf_frac=0x2000, kp=loop.KP, ki=loop.KI, dac_preset=preset, lock_code=LOCK,
                            kdco_ppm=240, shift_auto=auto, shift_bound=loop.SHIFT_BOUND, shift_limit=limit,
                            phase0=phase)
    result = model.run(setup, cycles)
    return {"errors": (result.phase * 1e12).tolist(), "early": result.early.astype(int).tolist(),
            "code": result.dac.tolist(), "gear": result.gear[1:].tolist() + [bool(result.gear[-1])],
            "preset": preset, "start": 200e-9, "seconds": 1.0}


@pytest.fixture
def stand_ins(monkeypatch, tmp_path):
    """Every simulation of the bench replaced by a linear DCO and the model's own loop."""
    settings = {"header": "h", "netlist": "n", "dir": str(tmp_path), "vdd": 1.8, "name": "tt", "seed": 1}
    monkeypatch.setattr(loop.spicerun, "corner", lambda: settings)
    monkeypatch.setattr(loop, "find_channel", lambda s: loop.Coarse(
        4, [256, 512, 768], [line(256) - 1e3, line(512), line(768) + 2e3], 190e-12, 173e-12))
    monkeypatch.setattr(loop, "measure_dco",
                        lambda s, points, label, **options: ([line(code) for _, code in points], 1.0, None))
    codes = list(range(378, 389))
    monkeypatch.setattr(loop, "measure_curve", lambda s, coarse: (
        loop.Curve(4, codes, [line(code) for code in codes], [300e-9] * len(codes), 190e-12, 173e-12), 1.0))
    monkeypatch.setattr(loop, "measure_detector", lambda s: (-1e-12, 3.8e-9, 1.0))
    monkeypatch.setattr(loop, "measure_counter_delay", lambda s: (394e-12, 1.0))
    monkeypatch.setattr(loop, "measure_inl", lambda s, band, code: (np.zeros(32), 1 / F, 1.0))
    monkeypatch.setattr(loop, "measure_creep", lambda s, band, code: (
        loop.Creep(code, [110e-9 + 20e-9 * k for k in range(loop.CREEP_WINDOWS)], [line(code)] * loop.CREEP_WINDOWS),
        1.0))

    def driven(s, curve, driven_codes):
        times = [240e-9 + 20e-9 * k for k in range(len(driven_codes) + 1)]
        edges = np.arange(200e-9, times[-1] + 5e-9, 1 / line(LOCK))
        return {"offset": 0.0, "codes": driven_codes, "times": times, "edges": edges.tolist()}, 1.0

    def whole(s, reference, figures):
        run = model_run(int(np.floor(reference.lock_code + 0.5)) + loop.PRESET_OFFSET, figures["run_cycles"],
                        limit=figures["shift_limit"])
        run.update(power_mw=7.0, power_blocks_mw={"dco": 2.0})
        return run

    def short(s, reference):
        run = model_run(int(np.floor(reference.lock_code + 0.5)), loop.SHORT_CYCLES, auto=False, phase=150e-12)
        run.update(count_error_ps=1.0, count_errors=[0.0] * loop.SHORT_CYCLES, wrong_sign=0, judged=9)
        return run

    monkeypatch.setattr(loop, "measure_driven", driven)
    monkeypatch.setattr(loop, "run_whole_deck", whole)
    monkeypatch.setattr(loop, "run_short_deck", short)
    monkeypatch.setattr(loop, "run_settling", lambda s, curve, creep, figures, inl, latency, preset, shift_lsb=0.0:
                        model_run(preset, figures["run_cycles"], limit=figures["shift_limit"]))
    return settings


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if " = " in line and not line.startswith("loop")}


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_bench_sequence_prints_every_figure(stand_ins, corner, capsys):
    print(f"the bench at {corner} with every run replaced by the model's loop on a linear DCO")
    stand_ins["name"] = corner
    loop.main()
    figures = figures_of(capsys.readouterr().out)
    want = {"lock_error_ps", "lock_window_mean_ps", "hold_error_ps", "shift_cycle", "agreement_pct"}
    want |= {"power_mw"} if corner == "tt" else {"count_error_ps", "wrong_sign_count"}
    assert want <= set(figures)
    assert figures["lock_error_ps"] < 20 and abs(figures["lock_window_mean_ps"]) < 20
    assert figures["hold_error_ps"] < 20 and 31 <= figures["shift_cycle"] < 80


@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_driven_run_on_request_leaves_the_figure_on_the_static_curve(stand_ins, corner, monkeypatch, capsys):
    print(f"the bench at {corner} with the driven run asked for prints its comparisons beside the same figure")
    stand_ins["name"] = corner
    loop.main()
    alone = figures_of(capsys.readouterr().out)
    monkeypatch.setattr(loop, "DRIVEN", True)
    loop.main()
    text = capsys.readouterr().out
    assert "with the driven run's mean offset" in text
    assert figures_of(text)["agreement_pct"] == alone["agreement_pct"]


@pytest.mark.parametrize("corner, driven", [("tt", False), ("slow", False), ("tt", True)])
def test_recompare_of_a_finished_run(stand_ins, corner, driven, monkeypatch, capsys):
    print(f"the recompare of a {corner} run reads the records that the bench left, the fine run's at slow; "
          f"a phase by change only where the driven run was made ({driven})")
    stand_ins["name"] = corner
    monkeypatch.setattr(loop, "DRIVEN", driven)
    loop.main()
    capsys.readouterr()
    loop.recompare(stand_ins["dir"], 0.5)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("agreement_pct")]
    assert len(lines) == (3 if driven else 2)
