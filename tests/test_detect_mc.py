import math
from dataclasses import replace
from pathlib import Path

import pytest

from azomid import detect_mc, ngspice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/detect"

PASSED = {
    "vi_rest_high_mv": 9.86, "vout_rest_high_mv": 0.32, "crossings_15mv_high": 0, "toggles_80mv_high": 1, "first_cycle_80mv_high": 1,
    "vi_rest_low_mv": -9.53, "vout_rest_low_mv": 899.2, "crossings_15mv_low": 0, "toggles_80mv_low": 1, "first_cycle_80mv_low": 1,
}


def write_run(folder, number, figures=None, passed=1, seed=None, extra=""):
    run = Path(folder) / f"tt_vdd_0.9_sample_{number}"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(f"* run at tt, 0.9 V, 27 C\n.option seed={number if seed is None else seed} \n.temp 27\n")
    lines = [f"{name} = {value}" for name, value in {**PASSED, **(figures or {})}.items()]
    lines += [f"judged_cycle_80mv_{state} = 21" for state in detect_mc.STATES] + [f"pass = {passed}", extra]
    (run / "run.log").write_text("\n".join(lines) + "\n")
    return run


def test_sample_is_read_from_its_run_folder(tmp_path):
    sample = detect_mc.read_sample(write_run(tmp_path, 7, seed=7))
    assert (sample.number, sample.seed, sample.passed) == (7, 7, 1)
    assert sample.vi_rest_low_mv == -9.53 and sample.crossings_15mv_high == 0 and sample.failures() == []


@pytest.mark.parametrize("figures, failures", [
    ({"crossings_15mv_low": 1}, [("low", "1 crossings at 15 mV")]),
    ({"crossings_15mv_high": 3}, [("high", "3 crossings at 15 mV")]),
    ({"toggles_80mv_high": 0}, [("high", "80 mV does not toggle")]),
    ({"toggles_80mv_low": 0}, [("low", "80 mV does not toggle")]),
    ({"vi_rest_low_mv": 2.3, "vout_rest_low_mv": 899.2}, [("low", "no rest of its own")]),
    ({"vi_rest_high_mv": -2.3}, [("high", "no rest of its own")]),
    ({"vout_rest_high_mv": 899.0}, [("high", "VOUT rests at the other state's level")]),
    ({"vout_rest_low_mv": 0.3}, [("low", "VOUT rests at the other state's level")]),
])
def test_each_failure_names_its_state_in_both_orders(tmp_path, figures, failures):
    sample = detect_mc.read_sample(write_run(tmp_path, 1, figures, passed=0))
    assert sample.failures() == failures


def test_pass_that_disagrees_with_the_figures_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="disagrees"):
        detect_mc.read_sample(write_run(tmp_path, 1, {"crossings_15mv_low": 1}, passed=1))
    with pytest.raises(ngspice.SimulationError, match="disagrees"):
        detect_mc.read_sample(write_run(tmp_path / "b", 1, passed=0))


@pytest.mark.parametrize("change, message", [
    (lambda run: (run / "run.log").unlink(), "missing"),
    (lambda run: (run / "run.sp").write_text("* no seed\n"), "no single seed"),
    (lambda run: (run / "run.log").write_text((run / "run.log").read_text().replace("pass = 1", "")), "pass was not printed"),
    (lambda run: (run / "run.log").write_text((run / "run.log").read_text().replace("vi_rest_low_mv = -9.53", "vi_rest_low_mv = nan")), "not a number"),
    (lambda run: (run / "run.log").write_text((run / "run.log").read_text().replace("vi_rest_low_mv = -9.53", "vi_rest_low_mv = -9.5x")), "can't be parsed"),
    (lambda run: (run / "run.log").write_text((run / "run.log").read_text().replace("pass = 1", "pass = 0.5")), "neither 0 nor 1"),
])
def test_missing_or_garbled_run_fails(tmp_path, change, message):
    run = write_run(tmp_path, 1)
    change(run)
    with pytest.raises(ngspice.SimulationError, match=message):
        detect_mc.read_sample(run)


def test_run_with_a_sample_missing_fails(tmp_path):
    for number in (1, 2, 4):
        write_run(tmp_path, number)
    assert len(detect_mc.read_run(tmp_path, 2)) == 2
    with pytest.raises(ngspice.SimulationError, match="sample_3: missing"):
        detect_mc.read_run(tmp_path, 4)


# Clopper-Pearson against the beta quantiles worked by hand from the binomial sums at 38 of 40 and the closed forms at the ends
def test_interval_at_the_row_and_at_both_ends():
    low, high = detect_mc.interval(38, 40)
    assert low == pytest.approx(0.8308, abs=1e-4) and high == pytest.approx(0.9939, abs=1e-4)
    assert detect_mc.interval(40, 40) == (pytest.approx(0.025 ** (1 / 40)), 1.0)
    assert detect_mc.interval(0, 40) == (0.0, pytest.approx(1 - 0.025 ** (1 / 40)))
    for passed, count in ((41, 40), (-1, 40), (0, 0)):
        with pytest.raises(ValueError):
            detect_mc.interval(passed, count)


def test_interval_holds_its_binomial_tails():
    low, high = detect_mc.interval(170, 200)
    above = sum(math.comb(200, k) * low ** k * (1 - low) ** (200 - k) for k in range(170, 201))
    below = sum(math.comb(200, k) * high ** k * (1 - high) ** (200 - k) for k in range(0, 171))
    assert above == pytest.approx(0.025, rel=1e-6) and below == pytest.approx(0.025, rel=1e-6)


def sample(number, high, low, passed=1, seed=None):
    return detect_mc.Sample(number, number if seed is None else seed, passed, high, low, 0.3, 899.0, 0, 0, 1, 1, 1, 1)


def test_weakest_state_in_both_orders():
    assert detect_mc.weakest([sample(1, 9.0, -10.0), sample(2, 8.0, -10.0), sample(3, 11.0, -10.0)]) == ("high", {"high": 2, "low": 1})
    assert detect_mc.weakest([sample(1, 10.0, -9.0), sample(2, 10.0, -8.0), sample(3, 10.0, -11.0)]) == ("low", {"high": 1, "low": 2})
    assert detect_mc.weakest([sample(1, 10.0, -10.0)]) == (None, {"high": 0, "low": 0})


def test_agreement_lists_differing_verdicts_and_refuses_other_seeds():
    first = [sample(1, 10, -10), sample(2, 10, -10), sample(3, 10, -10)]
    second = [sample(1, 10, -10), replace(sample(2, 10, -10), passed=0), sample(3, 10, -10)]
    assert detect_mc.agreement(first, first) == []
    assert detect_mc.agreement(first, second) == [2] == detect_mc.agreement(second, first)
    with pytest.raises(ngspice.SimulationError, match="seed"):
        detect_mc.agreement(first, [sample(1, 10, -10), sample(2, 10, -10, seed=9), sample(3, 10, -10)])
    with pytest.raises(ngspice.SimulationError, match="against"):
        detect_mc.agreement(first, first[:2])


def test_sample_table_round_trip_and_garbled_tables(tmp_path):
    samples = [sample(1, 10.1, -9.5), sample(2, 9.9, 2.2, passed=0)]
    path = detect_mc.write_samples(tmp_path / "samples.csv", samples, "signoff sim", "abc1234")
    assert path.read_text().startswith("# generated by `azomid mc200`")
    assert detect_mc.read_samples(path) == samples
    text = path.read_text()
    for garbled, message in ((text.replace("10.1", "ten"), "can't be read"), (text.replace("10.1", "nan"), "non-number"),
                             (text.replace("number,", "sample,"), "header"), (text.replace("\n2,2,0,", "\n3,3,0,"), "numbered")):
        path.write_text(garbled)
        with pytest.raises(ngspice.SimulationError, match=message):
            detect_mc.read_samples(path)
    with pytest.raises(ngspice.SimulationError, match="no such"):
        detect_mc.read_samples(tmp_path / "none.csv")


# SECOND SIMULATION: the first 40 samples of the 200-run target have the seeds of the signoff run's detect row
def test_first_forty_samples_of_the_target_agree_with_signoff():
    target = detect_mc.read_samples(CASES / "mc200_extracted.csv")
    signoff = detect_mc.read_samples(CASES / "signoff40.csv")
    assert len(target) == detect_mc.SAMPLES and len(signoff) == detect_mc.ROW_SAMPLES
    assert detect_mc.agreement(target[:detect_mc.ROW_SAMPLES], signoff) == []
    # The two runs were made on two extractions of one layout, which Magic writes with the wire pieces in another
    # order, so the rests agree to a few hundredths of a mV, against a spread of 0.4 mV between samples
    for one, other in zip(target, signoff):
        for state in detect_mc.STATES:
            assert getattr(one, f"vi_rest_{state}_mv") == pytest.approx(getattr(other, f"vi_rest_{state}_mv"), abs=0.05)
