"""Loop bench figures"""

import numpy as np
import pytest

from benches import loop, waves

F = loop.F_CHANNEL
LSB = 156e-6 * F


def curve_from(freqs, first=605, times=None):
    codes = list(range(first, first + len(freqs)))
    times = [200e-9] * len(codes) if times is None else times
    return loop.Curve(band=3, codes=codes, freqs=list(freqs), times=list(times), path_delay=0.0,
                      fdiv_buffer_delay=0.0)


# DCO curve

def test_locked_code_gain_and_steps():
    print("uniform 156 ppm an LSB crossing the channel at code 610.25, then one step of 3 LSB")
    codes = range(605, 616)
    freqs = [F + (code - 610.25) * LSB for code in codes]
    curve = curve_from(freqs)
    assert curve.lock_code == pytest.approx(610.25, abs=1e-9)
    assert curve.kdco_ppm == pytest.approx(156.0, rel=1e-9)
    assert curve.freq(610.5) == pytest.approx(F + 0.25 * LSB)
    assert curve.dnl_lsb() == pytest.approx(np.zeros(10), abs=1e-9)

    # A step of 3 LSB at code 608 shows as +2 LSB there
    stepped = [freq + (2 * LSB if code >= 608 else 0) for code, freq in zip(codes, freqs)]
    dnl = curve_from(stepped).dnl_lsb()
    assert dnl[2] == pytest.approx(3 * LSB / curve_from(stepped).slope - 1, rel=1e-9)
    assert dnl[2] > 1.4 and abs(dnl[3]) < 0.3


def test_curve_runs_on_the_mean_slope_beyond_its_codes():
    freqs = [F + (code - 610) * LSB for code in range(605, 616)]
    curve = curve_from(freqs)
    assert curve.freq(600) == pytest.approx(F - 10 * LSB)
    assert curve.freq(620) == pytest.approx(F + 10 * LSB)


def test_curve_refuses_bad_tables():
    with pytest.raises(ValueError, match="does not rise"):
        curve_from([5e8, 4e8, 3e8, 2e8, 1e8])
    with pytest.raises(ValueError, match="four or more"):
        curve_from([1e8, 2e8, 3e8])
    with pytest.raises(ValueError, match="finite"):
        curve_from([1e8, np.nan, 3e8, 4e8])
    with pytest.raises(ValueError, match="consecutive"):
        loop.Curve(band=3, codes=[600, 601, 603, 604], freqs=[1e8, 2e8, 3e8, 4e8], times=[0.0] * 4,
                   path_delay=0.0, fdiv_buffer_delay=0.0)
    with pytest.raises(ValueError, match="time"):
        loop.Curve(band=3, codes=[600, 601, 602, 603], freqs=[1e8, 2e8, 3e8, 4e8], times=[0.0] * 3,
                   path_delay=0.0, fdiv_buffer_delay=0.0)


# Window figures

def test_window_worst_and_mean():
    print("sixteen cycles of +10 and -30 ps from the delay after a shift at cycle 3, 500 ps around them")
    delay = loop.WINDOW_DELAY
    errors = [500.0] * (3 + delay) + [10.0, -30.0] * 8 + [500.0] * 4
    worst, mean, first = loop.window_figures(errors, 3)
    assert (worst, mean, first) == (30.0, -10.0, 3 + delay)
    errors = [500.0] * (3 + delay) + [-30.0, 10.0] * 8
    worst, mean, _ = loop.window_figures(errors, 3)
    assert (worst, mean) == (30.0, -10.0)


def test_window_needs_sixteen_cycles_after_the_shift():
    errors = [1.0] * (3 + loop.WINDOW_DELAY + 15)
    with pytest.raises(waves.WaveformError, match="hold no 16-cycle window"):
        loop.window_figures(errors, 3)
    with pytest.raises(waves.WaveformError, match="never shifted"):
        loop.window_figures([1.0] * 60, None)


def test_shift_cycle_from_the_gear_after_each_edge():
    assert loop.shift_cycle([False, False, True, True]) == 3
    assert loop.shift_cycle([False] * 4) is None


def test_hold_error_either_sign_and_order():
    errors = [300.0, 5.0, -60.0, 20.0]
    assert loop.hold_error(errors, 1) == (60.0, 2)
    assert loop.hold_error([-e for e in errors], 1) == (60.0, 2)
    assert loop.hold_error([300.0, 20.0, -60.0, 5.0], 1) == (60.0, 2)
    assert loop.hold_error([300.0, -60.0, 20.0, 5.0], 1) == (60.0, 1)
    with pytest.raises(waves.WaveformError):
        loop.hold_error(errors, None)
    with pytest.raises(waves.WaveformError):
        loop.hold_error([1.0, float("nan")], 0)


# Sign of the corrections

def test_right_and_wrong_signs():
    print("fdiv late needs early = 0, fdiv early needs early = 1, small errors are not judged")
    errors = [150.0, -80.0, 10.0, -15.0, 60.0, -45.0]
    right = [False, True, True, False, False, True]
    assert loop.wrong_signs(errors, right) == (0, 4)
    swapped = [not bit for bit in right]
    assert loop.wrong_signs(errors, swapped) == (4, 4)
    assert loop.wrong_signs(errors, [False, False, True, False, False, True]) == (1, 4)


def test_signs_need_matching_records():
    with pytest.raises(waves.WaveformError):
        loop.wrong_signs([1.0, 2.0], [True])
    with pytest.raises(waves.WaveformError):
        loop.wrong_signs([], [])


# Agreement with the model

def test_agreement_is_worst_difference_over_first_error():
    print("records 100, 80, 60 and 100, 90, 50 ps: worst difference 10 ps of 100")
    pct, at = loop.agreement_pct([100.0, 80.0, 60.0], [100.0, 90.0, 50.0])
    assert (pct, at) == (pytest.approx(10.0), 1)
    pct, at = loop.agreement_pct([100.0, 80.0, 60.0], [100.0, 80.0, 40.0])
    assert (pct, at) == (pytest.approx(20.0), 2)
    pct, _ = loop.agreement_pct([-50.0, -40.0], [-50.0, -30.0])
    assert pct == pytest.approx(20.0)


def test_agreement_refuses_bad_records():
    with pytest.raises(waves.WaveformError):
        loop.agreement_pct([100.0, 80.0], [100.0])
    with pytest.raises(waves.WaveformError):
        loop.agreement_pct([100.0, np.nan], [100.0, 90.0])
    with pytest.raises(waves.WaveformError, match="too small"):
        loop.agreement_pct([0.2, 5.0], [0.2, 4.0])


# Count plan

def test_counts_from_the_release():
    print("15.125: a reset count of 12, then 15.125 with the target stepping by 4")
    lengths, codes = loop.count_sequence(4)
    assert lengths == [12.0, 15.125, 15.125, 15.125, 15.125]
    assert codes == [0, 4, 8, 12, 16]


def test_shifted_curve_runs_slower_by_the_shift():
    curve = curve_from([F + (code - 610) * LSB for code in range(605, 616)])
    still = loop.Creep(code=610, times=[100e-9, 300e-9], freqs=[F, F])
    assert loop.TableDco(curve, still, 0.0, 0.5).freq(610) == pytest.approx(F - 0.5 * LSB)
    assert loop.TableDco(curve, still, 0.0, -0.5).freq(610) == pytest.approx(F + 0.5 * LSB)


def test_creep_moves_the_curve_from_when_it_was_measured():
    print("codes measured at 200 ns, the DCO creeping 2 LSB from 100 to 300 ns")
    curve = curve_from([F + (code - 610) * LSB for code in range(605, 616)])
    creep = loop.Creep(code=610, times=[100e-9, 300e-9], freqs=[F - LSB, F + LSB])
    dco = loop.TableDco(curve, creep, 150e-9)
    assert dco.freq(610, 0.0) == pytest.approx(F - 0.5 * LSB)
    assert dco.freq(610, 150e-9) == pytest.approx(F + LSB)
    assert dco.freq(610, 1e-6) == pytest.approx(F + LSB)
    assert creep.between(300e-9, 100e-9) == pytest.approx(-2 * LSB)


def test_creep_refuses_bad_windows():
    with pytest.raises(ValueError, match="time order"):
        loop.Creep(code=610, times=[200e-9, 100e-9], freqs=[F, F])
    with pytest.raises(ValueError, match="two or more"):
        loop.Creep(code=610, times=[100e-9], freqs=[F])
    with pytest.raises(ValueError, match="NaN"):
        loop.Creep(code=610, times=[100e-9, 200e-9], freqs=[F, np.nan])


def creep_windows(tau, start_lsb, drift_lsb_per_us=0.0, windows=15):
    """A DCO settling exponentially from start_lsb off, with a steady drift, in 20 ns windows from 110 ns."""
    times = 110e-9 + 20e-9 * np.arange(windows)
    lsb = start_lsb * np.exp(-(times - times[0]) / tau) + drift_lsb_per_us * times * 1e6
    return loop.Creep(code=610, times=times.tolist(), freqs=(F + lsb * LSB).tolist())


def test_creep_change_known_answer_and_sign():
    print("a settled creep reads near zero; a steady drift of 0.5 LSB a microsecond reads +0.05 LSB over 100 ns")
    assert abs(loop.creep_change_lsb(creep_windows(20e-9, 4.3), LSB)) < 0.01
    assert loop.creep_change_lsb(creep_windows(1e-3, 0.0, 0.5), LSB) == pytest.approx(0.05, abs=1e-6)
    assert loop.creep_change_lsb(creep_windows(1e-3, 0.0, -0.5), LSB) == pytest.approx(-0.05, abs=1e-6)
    print("the same drift counted on a slope twice as steep reads half")
    assert loop.creep_change_lsb(creep_windows(1e-3, 0.0, 0.5), 2 * LSB) == pytest.approx(0.025, abs=1e-6)


def test_creep_still_moving_fails():
    print("a creep with a 200 ns time constant still moves about 0.4 LSB over its last ten windows; either sign fails")
    for start in (4.0, -4.0):
        with pytest.raises(loop.spicerun.BenchError, match="still moves"):
            loop.creep_change_lsb(creep_windows(200e-9, start), LSB)


def test_creep_change_refuses_short_or_garbled_input():
    with pytest.raises(loop.spicerun.BenchError, match="windows"):
        loop.creep_change_lsb(creep_windows(20e-9, 1.0, windows=9), LSB)
    with pytest.raises(loop.spicerun.BenchError, match="rising"):
        loop.creep_change_lsb(creep_windows(20e-9, 1.0), 0.0)


def test_drift_table_holds_the_last_window_flat():
    print("the settling run's creep table ends with its last value held to 1 s, as the model holds it")
    creep = creep_windows(20e-9, 4.3)
    pairs = [float(value) for value in loop.drift_table(creep).split(",")]
    times, values = pairs[0::2], pairs[1::2]
    assert times[-1] == pytest.approx(1.0) and values[-1] == values[-2]
    assert values[0] == 0.0
    assert values[-2] * 1e9 == pytest.approx(creep.between(creep.times[0], creep.times[-1]), abs=1.0)
    assert values[-2] < 0
    with pytest.raises(loop.spicerun.BenchError, match="hold point"):
        loop.drift_table(creep, hold=200e-9)


# Cycle record from waveforms

def square(t, edges, width, vdd=1.8, rise=50e-12):
    """Pulses of the given width from each rising edge, with linear edges."""
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / rise + 0.5, 0, 1) - np.clip((t - edge - width) / rise + 0.5, 0, 1)
    return vdd * v


def test_cycle_record_reads_errors_decisions_and_codes():
    print("fdiv 120 ps late then 40 ps early, decisions 0 then 1, codes 609 then 608")
    t = np.arange(0, 45e-9, 5e-12)
    ref = [2e-9, 22e-9]
    fdiv = [ref[0] + 120e-12, ref[1] - 40e-12]
    ref_d = [edge + 4e-9 for edge in ref]
    data = {"time": t, "v(ref_a)": square(t, ref, 10e-9), "v(fdiv_a)": square(t, fdiv, 9e-9),
            "v(ref_d)": square(t, ref_d, 10e-9)}
    data["v(fdivb_a)"] = 1.8 - data["v(fdiv_a)"]
    data["v(early)"] = np.where(t > 20e-9, 1.8, 0.0)
    data["v(gear)"] = np.where(t > 27e-9, 1.8, 0.0)
    codes = np.where(t < 15e-9, 609, 608)
    codes = np.where(t < 6.3e-9, 610, codes)
    for bit in range(10):
        data[f"v(dac{bit})"] = 1.8 * ((codes >> bit) & 1)
    names = {"ref": "v(ref_a)", "fdiv": "v(fdiv_a)", "fdivb": "v(fdivb_a)"}
    record = loop.cycle_record(data, 1.8, names, 2)
    assert record["errors"] == pytest.approx([120.0, -40.0], abs=0.5)
    assert record["early"].tolist() == [False, True]
    assert record["code"].tolist() == [609, 608]
    assert record["gear"].tolist() == [False, True]


def test_cycle_record_needs_every_reference_edge():
    t = np.arange(0, 25e-9, 5e-12)
    data = {"time": t, "v(ref_a)": square(t, [2e-9], 10e-9), "v(fdiv_a)": square(t, [2.1e-9], 9e-9),
            "v(ref_d)": square(t, [6e-9], 10e-9), "v(early)": np.zeros_like(t), "v(gear)": np.zeros_like(t)}
    data["v(fdivb_a)"] = 1.8 - data["v(fdiv_a)"]
    for bit in range(10):
        data[f"v(dac{bit})"] = np.zeros_like(t)
    names = {"ref": "v(ref_a)", "fdiv": "v(fdiv_a)", "fdivb": "v(fdivb_a)"}
    with pytest.raises(Exception, match="reference edges"):
        loop.cycle_record(data, 1.8, names, 2)


def test_coarse_code_from_three_codes():
    print("a quadratic through 700, 740 and 772 MHz at codes 256, 512 and 768")
    coarse = loop.Coarse(band=5, codes=[256, 512, 768], freqs=[700e6, 740e6, 772e6], path_delay=0.0,
                         fdiv_buffer_delay=0.0)
    assert coarse.freq(512) == pytest.approx(740e6)
    assert coarse.freq(coarse.lock_code) == pytest.approx(F, rel=1e-12)
    assert 512 < coarse.lock_code < 768
    slope = np.polyval(np.polyder(coarse.fit), coarse.lock_code)
    assert coarse.kdco_ppm == pytest.approx(slope / F * 1e6)
    assert (772e6 - 740e6) / 256 < slope < (740e6 - 700e6) / 256


def test_coarse_refuses_a_falling_band():
    with pytest.raises(ValueError, match="does not rise"):
        loop.Coarse(band=5, codes=[256, 512, 768], freqs=[700e6, 690e6, 772e6], path_delay=0.0,
                    fdiv_buffer_delay=0.0)


def test_counter_delay_deck_stops_before_the_sweep():
    settings = {"header": "header.spice", "netlist": "cells.spice"}
    lines = loop.counter_delay_deck(settings)
    assert lines[-3:] == ["rusage totalcputime", ".endc", ".end"]
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert any(line.startswith("meas tran fdiv_delay ") for line in lines)
    assert not any(line.startswith("while") for line in lines)


def test_counter_delay_deck_needs_its_sweep_mark(monkeypatch):
    settings = {"header": "header.spice", "netlist": "cells.spice"}
    monkeypatch.setattr(loop, "corner_deck", lambda *args: [".control", "tran 1p 1n", ".endc", ".end"])
    with pytest.raises(loop.spicerun.BenchError):
        loop.counter_delay_deck(settings)
    twice = [".control", loop.COUNTER_SWEEP + " a", loop.COUNTER_SWEEP + " b", ".endc"]
    monkeypatch.setattr(loop, "corner_deck", lambda *args: twice)
    with pytest.raises(loop.spicerun.BenchError):
        loop.counter_delay_deck(settings)


def power_data(main_ma, block_ma):
    t = np.linspace(0, 20e-9, 201)
    data = {"time": t, "i(vsupply)": np.full(t.size, -main_ma * 1e-3)}
    for block in loop.POWER_BLOCKS:
        data[loop.block_probe(block)] = np.full(t.size, -block_ma.get(block, 0.0) * 1e-3)
    return data


def test_power_by_block_from_block_supplies():
    data = power_data(0.5, {"dco": 1.0, "interp": 1.5})
    total = loop.total_power(data, 1.8, 0, 20e-9)
    blocks = loop.power_by_block(data, 1.8, total, 0, 20e-9)
    assert total == pytest.approx(5.4)
    assert blocks["dco"] == pytest.approx(1.8)
    assert blocks["interp"] == pytest.approx(2.7)
    assert blocks["bias"] == pytest.approx(0.0)
    assert blocks["boundary"] == pytest.approx(0.9)


def test_power_by_block_refuses_more_than_the_total():
    data = power_data(1.0, {"dco": 2.0})
    with pytest.raises(loop.spicerun.BenchError):
        loop.power_by_block(data, 1.8, 1.8, 0, 20e-9)


def test_power_by_block_needs_every_sense_source():
    data = power_data(3.0, {"dco": 1.0})
    del data[loop.block_probe("div8")]
    with pytest.raises(KeyError):
        loop.power_by_block(data, 1.8, 5.4, 0, 20e-9)


CORE_TEXT = """* core
.subckt pll_core vdd vss en ref
xbias vdd vss en ibd ipi icml bias
xdco vdd vss en ibd ph0 ph4 dco
xinterp vdd vss ipi ph0 ph4 out interp
xcounter vdd vss out fdiv counter
xbbpd vdd vss ref fdiv early bbpd
xdiv8 vdd vss ph0 mon div8
xout vdd vss icml ph0 ph4 clk cml2cmos
xb_ref ref vss vss vdd vdd ref_a sky130_fd_sc_hd__buf_4
.ends
"""


def test_sensed_core_gives_each_block_its_own_supply():
    text = loop.sensed_core(CORE_TEXT)
    lines = text.splitlines()
    assert lines[1] == (".subckt pll_core_sensed vdd vss en ref vdd_bias vdd_dco vdd_interp vdd_counter vdd_bbpd "
                        "vdd_div8 vdd_out")
    assert "xdco vdd_dco vss en ibd ph0 ph4 dco" in lines
    assert "xout vdd_out vss icml ph0 ph4 clk cml2cmos" in lines
    assert "xb_ref ref vss vss vdd vdd ref_a sky130_fd_sc_hd__buf_4" in lines
    assert loop.sensed_core_line().endswith("vdd_div8 vdd_out pll_core_sensed")


def test_sensed_core_needs_every_block_on_vdd():
    with pytest.raises(loop.spicerun.BenchError):
        loop.sensed_core(CORE_TEXT.replace("xdiv8 vdd vss ph0 mon div8\n", ""))
    with pytest.raises(loop.spicerun.BenchError):
        loop.sensed_core(CORE_TEXT.replace("xdco vdd vss", "xdco vss vdd"))
    with pytest.raises(loop.spicerun.BenchError):
        loop.sensed_core(CORE_TEXT.replace(".subckt pll_core ", ".subckt core "))


def test_raise_priority_reports_a_refusal(monkeypatch):
    def refuse(*args):
        raise PermissionError("not permitted")
    monkeypatch.setattr(loop.spicerun.os, "setpriority", refuse)
    assert loop.spicerun.raise_priority(-10) is False
    monkeypatch.setattr(loop.spicerun.os, "setpriority", lambda *args: None)
    assert loop.spicerun.raise_priority(-10) is True


def test_idle_error_grows_with_the_preset_offset():
    # 1.3 LSB slow at 200 ppm/LSB: 5.2 ps more each 20 ns cycle, from 100 ps late
    assert loop.idle_error(200.0, 600.3, 599, 56) == pytest.approx(100e-12 + 56 * 5.2e-12, rel=1e-9)
    assert loop.idle_error(200.0, 598.7, 599, 10) == pytest.approx(100e-12 - 10 * 1.2e-12, rel=1e-9)


def test_idle_drift_check_passes_a_preset_that_drifts_out():
    loop.check_idle_drift(206.0, 637.0, {"shift_first": 48, "run_cycles": 96})


def test_idle_drift_check_fails_a_window_before_the_drift_builds_up(monkeypatch):
    # 0.55 LSB slow adds 2.3 ps a cycle, so a window from cycle 0 still sees only the 100 ps start
    monkeypatch.setattr(loop, "WINDOW_DELAY", 0)
    with pytest.raises(loop.spicerun.BenchError):
        loop.check_idle_drift(206.0, 635.55, {"shift_first": 0, "run_cycles": 40})


# Continuation of a closed-loop run in the model

def model_made_run(cycles=90):
    """A run record made by the model itself, at 206 ppm/LSB with the locked code 375.4."""
    curve = curve_from([F * (1 + 206e-6 * (code - 375.4)) for code in range(370, 381)], first=370)
    creep = loop.Creep(code=375, times=[100e-9, 3e-6], freqs=[F, F])
    run = {"errors": [100.0], "preset": 374, "start": 200e-9}
    result = loop.model_record(curve, creep, loop.run_start(run), cycles, np.zeros(32), 0.0, 5e-9, 70)
    run.update(errors=(result.phase * 1e12).tolist(), early=result.early.astype(int).tolist(),
               code=result.dac.tolist(), gear=result.gear[1:].tolist() + [True])
    return curve, creep, run, result


def test_continuation_of_a_model_run_repeats_it():
    curve, creep, run, result = model_made_run()
    joined, longer, differing = loop.continue_run(curve, creep, run, np.zeros(32), 0.0, 5e-9, 70, cycles=200)
    assert differing == 0
    assert joined[:90] == pytest.approx(run["errors"], abs=1e-9)
    again = loop.model_record(curve, creep, loop.run_start(run), 200, np.zeros(32), 0.0, 5e-9, 70)
    assert joined == pytest.approx(again.phase * 1e12, abs=1e-6)
    shift = loop.shift_cycle(run["gear"])
    assert shift == loop.loop_model_shift(longer.gear) and 30 < shift < 70


def test_continuation_finds_codes_other_than_the_run_s():
    curve, creep, run, _ = model_made_run()
    run["code"][40] += 1
    _, _, differing = loop.continue_run(curve, creep, run, np.zeros(32), 0.0, 5e-9, 70, cycles=200)
    assert differing == 1
    figures = {"shift_limit": 70}
    with pytest.raises(loop.spicerun.BenchError, match="codes other than"):
        loop.hold_report("test run", curve, creep, run, np.zeros(32), 0.0, 5e-9, figures, 50)


def test_continuation_must_be_longer_than_the_run():
    curve, creep, run, _ = model_made_run()
    with pytest.raises(loop.spicerun.BenchError):
        loop.continue_run(curve, creep, run, np.zeros(32), 0.0, 5e-9, 70, cycles=90)


# DCO driven as the loop drives it

def test_driven_offset_known_answer_and_sign():
    print("a DCO 0.2 LSB faster than its curve at codes 374, 376, 375 held 20 ns each")
    curve = curve_from([F * (1 + 206e-6 * (code - 375.4)) for code in range(370, 381)], first=370)
    codes = [374, 376, 375]
    times = [100e-9, 120e-9, 140e-9, 160e-9]
    for shift in (0.2, -0.2):
        edges = []
        now = 100e-9
        for code in codes:
            freq = curve.freq(code + shift)
            stop = now + 20e-9
            while now < stop:
                edges.append(now)
                now += 1 / freq
        offset = loop.driven_offset_lsb(curve, codes, times, edges, 100e-9, 160e-9)
        assert offset == pytest.approx(shift, abs=0.01)


def test_driven_offset_refuses_bad_records():
    curve = curve_from([F * (1 + 206e-6 * (code - 375.4)) for code in range(370, 381)], first=370)
    edges = np.arange(100e-9, 160e-9, 1 / F)
    with pytest.raises(waves.WaveformError):
        loop.driven_offset_lsb(curve, [374, 376], [100e-9, 120e-9], edges, 100e-9, 160e-9)
    with pytest.raises(waves.WaveformError):
        loop.driven_offset_lsb(curve, [374, 376], [100e-9, 90e-9, 140e-9], edges, 100e-9, 160e-9)
    with pytest.raises(waves.WaveformError):
        loop.driven_offset_lsb(curve, [374, 376], [100e-9, 120e-9, 140e-9], edges[:5], 100e-9, 160e-9)


def test_driven_codes_start_at_the_preset_and_stay_near_the_channel():
    curve = curve_from([F * (1 + 206e-6 * (code - 375.4)) for code in range(370, 381)], first=370)
    codes = loop.driven_codes(curve, 374, 32, first=0)
    assert len(codes) == 32
    assert abs(codes[0] - 374) <= 2
    assert loop.driven_codes(curve, 374, 16, first=16) == loop.driven_codes(curve, 374, 32, first=0)[16:]
    assert all(370 <= code <= 381 for code in codes)


def test_driven_kicks_known_answer():
    print("a DCO on its curve that gains 0.01 period when it steps from 384 to 383 and none otherwise")
    curve = curve_from([F * (1 + 206e-6 * (code - 375.4)) for code in range(370, 390)], first=370)
    creep = loop.Creep(code=383, times=[100e-9, 2e-6], freqs=[F, F])
    codes = [384, 384, 383, 384, 383, 383]
    times = [240e-9 + 20e-9 * k for k in range(len(codes) + 1)]
    edges, phase, now = [], 0.0, 230e-9
    t = np.arange(230e-9, times[-1] + 5e-9, 1e-12)
    cycles = np.zeros_like(t)
    for k, when in enumerate(t[1:], 1):
        index = min(max(int((when - 240e-9) // 20e-9), 0), len(codes) - 1)
        cycles[k] = cycles[k - 1] + curve.freq(codes[index]) * 1e-12
    for k in range(1, len(codes)):
        if (codes[k - 1], codes[k]) == (384, 383):
            cycles[t >= times[k]] += 0.01
    edges = np.interp(np.arange(np.ceil(cycles[0]), np.floor(cycles[-1])), cycles, t)
    kicks = loop.driven_kicks(curve, creep, codes, times, edges)
    assert kicks[(384, 383)] == pytest.approx(0.01, abs=2e-4)
    assert kicks[(383, 384)] == pytest.approx(0.0, abs=2e-4)
    assert kicks[(384, 384)] == pytest.approx(0.0, abs=2e-4)
    assert kicks[(383, 383)] == pytest.approx(0.0, abs=2e-4)
    dco = loop.TableDco(curve, creep, 0.0, kicks=kicks)
    assert dco.kick(384, 383) == kicks[(384, 383)] and dco.kick(390, 391) == 0.0


def test_driven_kicks_refuse_bad_records():
    curve = curve_from([F * (1 + 206e-6 * (code - 375.4)) for code in range(370, 390)], first=370)
    creep = loop.Creep(code=383, times=[100e-9, 2e-6], freqs=[F, F])
    edges = np.arange(200e-9, 400e-9, 1 / F)
    with pytest.raises(waves.WaveformError):
        loop.driven_kicks(curve, creep, [384], [240e-9, 260e-9], edges)
    with pytest.raises(waves.WaveformError):
        loop.driven_kicks(curve, creep, [384, 383], [240e-9, 260e-9], edges)
    with pytest.raises(waves.WaveformError):
        loop.driven_kicks(curve, creep, [384, 383], [240e-9, 260e-9, 280e-9], edges[edges > 262e-9])


def test_model_takes_the_kick_of_each_change():
    print("a kick of 0.01 period on every step from 384 to 383 brings fdiv 13 ps early in the next count")
    from model import loop as model
    curve = curve_from([F * (1 + 206e-6 * (code - 375.4)) for code in range(370, 390)], first=370)
    creep = loop.Creep(code=383, times=[100e-9, 2e-6], freqs=[F, F])
    setup = model.LoopSetup(kp=1024, ki=0, dac_preset=384, shift_auto=False, phase0=-50e-12, dac_lag=5e-9)
    plain = model.run(setup, 3, dco=loop.TableDco(curve, creep, 0.0))
    kicked = model.run(setup, 3, dco=loop.TableDco(curve, creep, 0.0, kicks={(384, 383): 0.01}))
    assert plain.dac[0] == 383
    assert (plain.fdiv[1] - kicked.fdiv[1]) * 1e12 == pytest.approx(0.01 / F * 1e12, rel=5e-3)


def test_fine_run_line_and_times():
    fine = loop.Fine(band=4, codes=[381, 383, 385], freqs=[755.8e6, 756.2e6, 756.6e6], path_delay=0.0,
                     fdiv_buffer_delay=0.0, times=[230e-9, 250e-9, 270e-9])
    assert fine.lock_code == pytest.approx(383.25)
    assert fine.kdco_ppm == pytest.approx(0.2e6 / F * 1e6)
    assert fine.time(383) == pytest.approx(250e-9) and fine.time(400) == pytest.approx(270e-9)
    with pytest.raises(ValueError):
        loop.Fine(band=4, codes=[381, 383], freqs=[756.2e6, 755.8e6], path_delay=0.0, fdiv_buffer_delay=0.0)
    with pytest.raises(ValueError):
        loop.Fine(band=4, codes=[381, 383], freqs=[755.8e6, 756.2e6], path_delay=0.0, fdiv_buffer_delay=0.0).time(382)


def test_cycle_record_skips_the_ramp_crossing_of_ref_d():
    print("ref_d crosses once at 0.5 ns while the supply ramps; decisions 0 then 1 must stay on their cycles")
    t = np.arange(0, 45e-9, 5e-12)
    ref = [2e-9, 22e-9]
    fdiv = [ref[0] + 120e-12, ref[1] - 40e-12]
    ref_d = [0.5e-9] + [edge + 4e-9 for edge in ref]
    data = {"time": t, "v(ref_a)": square(t, ref, 10e-9), "v(fdiv_a)": square(t, fdiv, 9e-9),
            "v(ref_d)": square(t, ref_d, 1e-9)}
    data["v(fdivb_a)"] = 1.8 - data["v(fdiv_a)"]
    data["v(early)"] = np.where(t > 20e-9, 1.8, 0.0)
    data["v(gear)"] = np.zeros_like(t)
    codes = np.where(t < 6.3e-9, 610, np.where(t < 26.3e-9, 609, 608))
    for bit in range(10):
        data[f"v(dac{bit})"] = 1.8 * ((codes >> bit) & 1)
    names = {"ref": "v(ref_a)", "fdiv": "v(fdiv_a)", "fdivb": "v(fdivb_a)"}
    record = loop.cycle_record(data, 1.8, names, 2)
    assert record["early"].tolist() == [False, True]
    assert record["code"].tolist() == [609, 608]


def test_ten_cycle_comparison_takes_the_fine_run():
    print("a ten-cycle record made by the model on a fine run's line, compared on that line, agrees within 0.1%")
    fine = loop.Fine(band=1, codes=[233, 235, 237], freqs=[F * (1 + 230e-6 * (code - 235.4)) for code in (233, 235, 237)],
                     path_delay=0.0, fdiv_buffer_delay=0.0, times=[230e-9, 250e-9, 270e-9])
    creep = loop.Creep(code=235, times=[100e-9, 2e-6], freqs=[F, F])
    run = {"errors": [150.0], "preset": 235, "start": 200e-9}
    made = loop.model_record(fine, creep, loop.run_start(run), loop.SHORT_CYCLES, np.zeros(32), 0.0, 5e-9, 0,
                             shift_auto=False)
    run["errors"] = (made.phase * 1e12).tolist()
    pct, _, _, shift = loop.compare(fine, creep, run, np.zeros(32), 0.0, 5e-9, 0, loop.SHORT_CYCLES, shift_auto=False,
                                    kicks={(235, 236): 0.0})
    assert pct < 0.1 and shift is None
