import math

import numpy
import pytest

from azomid import mismatch, ngspice

CASES = mismatch.Path(__file__).resolve().parent / "cases"


# COEFFICIENTS

def test_coefficients_from_the_kit():
    found = mismatch.coefficients()
    assert found["sg13_lv_nmos"] == mismatch.Coefficients(0.0039, 0.005, 4e-9, 2e-9)
    assert found["sg13_lv_pmos"] == mismatch.Coefficients(0.0022, 0.0033, 4e-9, 2e-9)
    counts = mismatch.application()
    assert set(counts) == set(mismatch.DEVICES) and min(counts.values()) >= 1


def test_made_up_library_is_read():
    found = mismatch.coefficients(path=CASES / "mismatch_made_up.lib")
    assert found["sg13_lv_nmos"] == mismatch.Coefficients(0.0041, 0.0052, 5e-9, 3e-9)
    assert found["sg13_lv_pmos"] == mismatch.Coefficients(0.0024, 0.0031, 6e-9, 1e-9)


def test_garbled_value_fails():
    with pytest.raises(ngspice.SimulationError, match="sg13g2_lv_pmos_factuo_mm.*can't be parsed"):
        mismatch.coefficients(path=CASES / "mismatch_garbled.lib")


def test_missing_coefficient_fails():
    with pytest.raises(ngspice.SimulationError, match="no coefficient sg13g2_lv_nmos_dl_mm"):
        mismatch.coefficients(path=CASES / "mismatch_missing.lib")


def test_missing_file_or_other_kit_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such mismatch library"):
        mismatch.coefficients(path=tmp_path / "absent.lib")
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        mismatch.coefficients(kit="nokit")
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        mismatch.application(kit="nokit")


def test_instance_without_a_draw_fails():
    with pytest.raises(ngspice.SimulationError, match="sg13_lv_pmos does not draw factuo"):
        mismatch.application(path=CASES / "mismatch_models_undrawn.lib")


# STATISTICS

def test_sigma_check_at_the_edges_of_its_interval():
    check = mismatch.sigma_check("edge", 1.0, 1.0, 100)
    assert check.low == pytest.approx(math.sqrt(66.5101 / 99), rel=1e-4)
    assert check.high == pytest.approx(math.sqrt(138.9868 / 99), rel=1e-4)
    assert mismatch.sigma_check("inside", 1.0, check.high * (1 - 1e-9), 100).passed
    assert not mismatch.sigma_check("outside", 1.0, check.high * (1 + 1e-9), 100).passed
    assert mismatch.sigma_check("inside", 1.0, check.low * (1 + 1e-9), 100).passed
    assert not mismatch.sigma_check("outside", 1.0, check.low * (1 - 1e-9), 100).passed


def test_unusable_sigma_fails():
    with pytest.raises(ngspice.SimulationError, match="no usable sigma"):
        mismatch.sigma_check("zero", 1.0, 0.0, 100)
    with pytest.raises(ngspice.SimulationError, match="no usable sigma"):
        mismatch.sigma_check("nan", float("nan"), 1.0, 100)
    with pytest.raises(ngspice.SimulationError, match="decide nothing"):
        mismatch.sigma_check("one", 1.0, 1.0, 1)


def test_worst_check_in_either_order():
    edge = mismatch.sigma_check("edge", 1.0, 1.0, 100)
    inside = mismatch.sigma_check("inside", 1.0, edge.high * (1 - 1e-9), 100)
    outside = mismatch.sigma_check("outside", 1.0, edge.low * (1 - 1e-9), 100)
    assert mismatch.worst([inside, outside]).name == "outside"
    assert mismatch.worst([outside, inside]).name == "outside"
    centre = mismatch.sigma_check("centre", 1.0, 1.0, 100)
    assert mismatch.worst([centre, inside]).name == "inside"
    assert mismatch.worst([inside, centre]).name == "inside"
    with pytest.raises(ngspice.SimulationError, match="no checks"):
        mismatch.worst([])


def test_pair_sigma_by_hand():
    sigma, count = mismatch.pair_sigma([1.0, 0.0, 0.0, 1.0, 3.0, 0.0])
    assert count == 3
    assert sigma == pytest.approx(math.sqrt(((1 - 1) ** 2 + (-1 - 1) ** 2 + (3 - 1) ** 2) / 2))
    with pytest.raises(ngspice.SimulationError, match="pairs"):
        mismatch.pair_sigma([1.0, 2.0, 3.0])
    with pytest.raises(ngspice.SimulationError, match="pairs"):
        mismatch.pair_sigma([1.0, 2.0, float("nan"), 0.0])


def test_pair_offset_by_hand():
    assert mismatch.pair_offset(3.9e-3, 1.0, 0.13) == pytest.approx(15.296e-3, rel=1e-4)
    assert mismatch.pair_offset(2.2e-3, 10.0, 1.0) == pytest.approx(0.98387e-3, rel=1e-4)


# SWEEP

def test_threshold_of_an_exponential_by_hand():
    gate = numpy.arange(1001) * 1e-3
    current = 1e-12 * numpy.exp(gate / 0.035)
    crossing = 0.035 * math.log(1e-7 / 1e-12)
    assert mismatch.threshold(gate, current, 1e-7) == pytest.approx(crossing, abs=1e-12)
    assert mismatch.threshold(-gate, -current, 1e-7) == pytest.approx(crossing, abs=1e-12)
    with pytest.raises(ngspice.SimulationError, match="exactly once"):
        mismatch.threshold(gate, current, 1e3)
    with pytest.raises(ngspice.SimulationError, match="does not rise"):
        mismatch.threshold(gate[::-1], current, 1e-7)


# MONTE CARLO

def test_small_monte_carlo_draws_per_instance_and_repeats(tmp_path):
    found = mismatch.coefficients()["sg13_lv_nmos"]
    steps = (found.dw, found.dl)
    first, again, other = (mismatch.run_pairs(tmp_path / name, "sg13_lv_nmos", 1.0, 0.13, steps, pairs=10, seed=seed) for name, seed in (("first", 5), ("again", 5), ("other", 6)))
    assert first.draws.shape == (20, 4) and first.thresholds.shape == (20,)
    assert mismatch.distinct(first)
    assert mismatch.same_draws(first, again)
    assert mismatch.all_differ(first, other)
    assert 0.2 < first.nominal["nom"][0] < 0.7
    assert numpy.std(first.thresholds) > 1e-3
