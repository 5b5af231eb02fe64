"""Plant of the logic bench"""

import numpy as np
import pytest

from model import plant

CASE = "tests/cases/logic_dco_tt.txt"


def test_dco_case_reads_its_run():
    header, table, dnl = plant.read_dco_case(CASE)
    assert "67d92d9" in header
    assert len(table) == 48 and len(dnl) == 11
    assert table[7, 512] == pytest.approx(654.31e6)
    assert dnl[767] == pytest.approx(0.045)


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("f_mhz 7 512")],
    lambda lines: [line for line in lines if not line.startswith("dnl_lsb 767")],
    lambda lines: [line.replace("f_mhz 3 0 733.00", "f_mhz 3 0 7x3") for line in lines],
    lambda lines: [line.replace("f_mhz 3 0 733.00", "f_mhz 3 0 -733") for line in lines],
    lambda lines: lines + ["f_mhz 3 0 733.00"],
    lambda lines: [line for line in lines if not line.startswith("#")],
    lambda lines: lines + ["band 3 code 0"],
])
def test_dco_case_refuses_a_garbled_file(tmp_path, change):
    with open(CASE) as source:
        lines = source.read().splitlines()
    path = tmp_path / "dco.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(ValueError):
        plant.read_dco_case(path)


def test_band_table_passes_through_every_measured_point():
    _, table, dnl = plant.read_dco_case(CASE)
    dco = plant.BandTable(table, dnl)
    for (band, code), freq in table.items():
        assert dco.freq(band, code) == pytest.approx(freq, rel=1e-9)
    assert np.all(np.diff(dco.freqs, axis=1) > 0)
    assert plant.BandTable(table, dnl, 0.75).freq(7, 512) == pytest.approx(0.75 * 654.31e6)


def test_band_table_code_and_reach():
    _, table, dnl = plant.read_dco_case(CASE)
    dco = plant.BandTable(table, dnl)
    code = dco.code(5, 756.25e6)
    assert dco.freq(5, int(code)) <= 756.25e6 <= dco.freq(5, int(code) + 1)
    assert dco.code(0, 756.25e6) is None
    assert 5 in dco.bands_reaching(756.25e6) and 0 not in dco.bands_reaching(756.25e6)


def test_carry_dnl_moves_the_step():
    # a DNL of +1 LSB at the 511 carry doubles that step against its neighbours
    codes = plant.effective_codes({carry: (1.0 if carry == 511 else 0.0) for carry in plant.CARRIES})
    assert codes[512] - codes[511] == pytest.approx(2.0)
    assert codes[511] - codes[510] == pytest.approx(1.0)


def test_min_overlap_table():
    _, table, dnl = plant.read_dco_case(CASE)
    for overlap in (0.4, 0.6):
        assert plant.BandTable(plant.min_overlap_table(table, overlap), dnl).least_overlap() == \
            pytest.approx(overlap, abs=1e-3)


def test_count_length():
    assert plant.count_length(3, 1, 4, 0) == pytest.approx(15.125)
    assert plant.count_length(3, 1, 2, 30) == pytest.approx(15.125)
    assert plant.count_length(4, 1, 7, 7) == pytest.approx(17.0)
    assert plant.count_length(0, 0, 9, 9) == pytest.approx(12.0)
    with pytest.raises(ValueError):
        plant.count_length(3, 0, 4, 0)


def test_counter_edges_follow_the_counts():
    dco = plant.Plant(table=None, sigma=0.0, seed=3)
    f = 756.25e6
    dco.set_frequency(0.0, f)
    dco.release(5e-9, 20e-9)
    first = dco.next_rise()
    assert 20e-9 <= first < 20e-9 + 1 / f
    assert dco.rise() == pytest.approx(first)
    dco.start_count(3, 1, 4)
    assert dco.next_rise() == pytest.approx(first + 15.125 / f)

    # a frequency step halfway through the count moves only the half that follows it
    middle = first + 7.5625 / f
    dco.set_frequency(middle, 1.01 * f)
    assert dco.next_rise() == pytest.approx(middle + 7.5625 / (1.01 * f))


def test_release_delay_places_the_first_edge():
    f = 800e6
    for phase in (0.0, 0.5):
        dco = plant.Plant(table=None, sigma=0.0, release_delay=4.9e-9)
        dco.set_frequency(0.0, f)
        dco.release(25e-9, 20e-9, phase=phase)
        assert dco.next_rise() == pytest.approx(24.9e-9 + phase / f)

    # an edge that falls before the step that saw the release is still counted from its own time
    dco = plant.Plant(table=None, sigma=0.0, release_delay=3.9e-9)
    dco.set_frequency(0.0, f)
    dco.release(25e-9, 20e-9, phase=0.0)
    assert dco.rise() == pytest.approx(23.9e-9)
    dco.start_count(4, 0, 0)
    assert dco.next_rise() == pytest.approx(23.9e-9 + 16 / f)
    with pytest.raises(ValueError):
        plant.Plant(table=None, release_delay=-1e-9)


def test_release_delay_adds_its_parts():
    assert plant.release_delay(3.8e-9, 0.4e-9) == pytest.approx(3.8e-9 + 0.5e-9 + 0.25e-9 + 0.4e-9)
    for ref_d, counter in ((0.0, 0.4e-9), (3.8e-9, -0.4e-9), (float("nan"), 0.4e-9)):
        with pytest.raises(ValueError):
            plant.release_delay(ref_d, counter)


def test_release_delays_follow_the_corners():
    assert plant.RELEASE_DELAY["fast"] < plant.RELEASE_DELAY["tt"] < plant.RELEASE_DELAY["slow"]
    assert 4e-9 < plant.RELEASE_DELAY["tt"] < 6e-9


def test_counter_held_and_stopped():
    dco = plant.Plant(table=None, sigma=0.0)
    with pytest.raises(ValueError):
        dco.release(0.0, 20e-9)
    dco.set_frequency(0.0, 700e6)
    assert dco.next_rise() is None
    dco.release(0.0, 20e-9)
    dco.hold(10e-9)
    assert dco.next_rise() is None


def test_phase_errors_take_the_nearest_edge():
    dco = plant.Plant(table=None)
    dco.rises = [20e-9 + 5e-12, 40e-9 - 7e-12, 75e-9]
    errors = dco.phase_errors([20e-9, 40e-9, 60e-9, 120e-9])
    assert errors[:2] == pytest.approx([5e-12, -7e-12])
    assert np.isnan(errors[2])
    assert np.isnan(errors[3])


def test_detector_noise_is_seeded():
    first = [plant.Plant(None, 8e-12, seed=5).noise() for _ in range(2)]
    assert first[0] == first[1]
    samples = plant.Plant(None, 8e-12, seed=5)
    assert np.std([samples.noise() for _ in range(4000)]) == pytest.approx(8e-12, rel=0.05)


def test_random_walk_spreads_the_edges():
    # K cycles of a 3.2 ps walk move an edge by 3.2 ps x sqrt(K) rms, and the detector's draws do not move with it
    f, cycles, runs = 756.25e6, 16, 2000
    shifts = []
    for seed in range(runs):
        dco = plant.Plant(table=None, sigma=0.0, seed=seed, walk=3.2e-12)
        dco.set_frequency(0.0, f)
        dco.release(0.0, 0.0, phase=0.0)
        start = dco.next_rise()
        for _ in range(cycles):
            dco.wander()
        shifts.append(dco.next_rise() - start)
    assert np.mean(shifts) == pytest.approx(0.0, abs=0.5e-12)
    assert np.std(shifts) == pytest.approx(3.2e-12 * np.sqrt(cycles), rel=0.05)
    quiet, walking = plant.Plant(None, 8e-12, seed=5), plant.Plant(None, 8e-12, seed=5, walk=3.2e-12)
    walking.set_frequency(0.0, f)
    walking.release(0.0, 0.0)
    quiet.rng.uniform()
    walking.wander()
    assert quiet.noise() == walking.noise()

    # a held counter does not wander, and a negative walk is refused
    held = plant.Plant(None, 0.0, walk=3.2e-12)
    held.wander()
    assert held.next_rise() is None
    with pytest.raises(ValueError):
        plant.Plant(None, walk=-1e-12)


def test_truncation_rms():
    # 1/128 leaves 0, 1/4, 1/2 and 3/4 of an interpolator step in turn, 1.118 quarter steps rms
    step = 1 / 756.25e6 / 32
    assert plant.truncation_rms(0x0200, 756.25e6) == pytest.approx(np.sqrt(1.25) / 4 * step)
    assert plant.truncation_rms(0x2000, 756.25e6) == 0.0


def test_plant_repeats_the_loop_model():
    # close the model's own filter around the plant and compare every fdiv edge with model/loop.py
    from model import accumulator
    from model.loop import LoopSetup, TREF, run

    setup = LoopSetup(nf_int=15, nf_frac=0x2000, dac_preset=514, lock_code=512.0, phase0=100e-12)
    cycles = 300
    reference = run(setup, cycles)
    dco, loop_filter = setup.dco(), setup.filter()
    entries = accumulator.sequence(setup.nf_int, setup.nf_frac, cycles)

    counter = plant.Plant(table=None, sigma=0.0)
    counter.set_frequency(0.0, dco.freq(loop_filter.dac))
    counter.release(0.0, 0.0, target=0, phase=setup.phase0 * dco.freq(loop_filter.dac))
    for k in range(cycles):
        rise = counter.rise()
        counter.start_count(entries[k]["n"], entries[k]["plus1"], entries[k]["target"])
        assert rise == pytest.approx(reference.fdiv[k], abs=1e-15)
        code = loop_filter.step(rise < k * TREF)
        assert code == reference.dac[k]
        counter.set_frequency(k * TREF + setup.dac_lag, dco.freq(code))
    assert counter.next_rise() == pytest.approx(reference.fdiv[cycles], abs=1e-15)
