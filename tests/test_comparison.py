import os

import pytest

from azomid import comparison

LISTED = comparison.listed()


@pytest.fixture(scope="module")
def predicted():
    return comparison.predictions(jobs=min(len(comparison.CASES), len(os.sched_getaffinity(0))))


@pytest.fixture(scope="module")
def simulated():
    return comparison.read(comparison.FIGURES_FILE, comparison.bench_digest())


def cases():
    for corner in comparison.CORNERS:
        for name, _, _ in comparison.HELD:
            listed = f"azomid:miss:{name}:{corner}" in LISTED
            marks = [pytest.mark.xfail(strict=True, reason="a listed miss of the equations")] if listed else []
            yield pytest.param(corner, name, marks=marks, id=f"{corner}-{name}")


@pytest.mark.parametrize("corner, name", list(cases()))
def test_equations_beside_ngspice(predicted, simulated, corner, name):
    about = next(about for held, _, about in comparison.HELD if held == name)
    row = comparison.Row(corner, name, about, predicted[corner][name], simulated[corner][name])
    assert row.met, row.pending_line()


def test_figures_on_file_belong_to_this_sizing_and_these_benches():
    comparison.read(comparison.FIGURES_FILE, comparison.bench_digest())


# LIMITS

@pytest.mark.parametrize("predicted_value, met", [(125.1, False), (124.9, True), (75.1, True), (74.9, False)])
def test_relative_limit_both_ways(predicted_value, met):
    assert comparison.Row("tt", "va_mv", "Va", predicted_value, 100.0).met is met


@pytest.mark.parametrize("predicted_value, met", [(-7.4, False), (-7.6, True), (-12.4, True), (-12.6, False)])
def test_relative_limit_of_a_negative_figure(predicted_value, met):
    assert comparison.Row("tt", "vi_low_mv", "VI - VM", predicted_value, -10.0).met is met


@pytest.mark.parametrize("predicted_value, met", [(21.01, False), (20.99, True), (15.01, True), (14.99, False)])
def test_gain_limit_both_ways(predicted_value, met):
    assert comparison.Row("tt", "gain_high_db", "gain", predicted_value, 18.0).met is met


# FIGURES FILE

def test_figures_file_round_trip(tmp_path, simulated):
    path = comparison.write(tmp_path / "figures.csv", simulated, "abc")
    assert comparison.read(path, "abc") == simulated


def test_missing_figures_file_fails(tmp_path):
    with pytest.raises(comparison.ComparisonError, match="no such file"):
        comparison.read(tmp_path / "absent.csv")


def test_stale_figures_file_fails(tmp_path, simulated):
    path = comparison.write(tmp_path / "figures.csv", simulated, "abc")
    with pytest.raises(comparison.ComparisonError, match="make equations"):
        comparison.read(path, "def")


@pytest.mark.parametrize("change, message", [
    (lambda lines: ["# made by someone else"] + lines[1:], "first line"),
    (lambda lines: lines[:2] + ["tt,va_mv,fast"] + lines[3:], "not a number"),
    (lambda lines: lines[:2] + ["tt,va_mv"] + lines[3:], "not a corner"),
    (lambda lines: [line for line in lines if not line.startswith("ss_hot,idd_ua,")], "idd_ua at ss_hot is missing"),
    (lambda lines: lines + [lines[2]], "given twice"),
])
def test_garbled_figures_file_fails(tmp_path, simulated, change, message):
    path = comparison.write(tmp_path / "figures.csv", simulated, "abc")
    path.write_text("\n".join(change(path.read_text().rstrip("\n").split("\n"))) + "\n")
    with pytest.raises(comparison.ComparisonError, match=message):
        comparison.read(path, "abc")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(comparison.ComparisonError, match="no pending list"):
        comparison.listed(tmp_path / "pending")


# RELEASE HELD

FAKE = comparison.ROOT / "tests/cases/threshold_fake.spice"


@pytest.mark.parametrize("amplitude, toggles", [(34, 1.0), (33, 0.0)])
def test_release_hold_on_a_trigger_of_known_hysteresis(tmp_path, amplitude, toggles):
    cells = tmp_path / "fake.spice"
    cells.write_text(FAKE.read_text())      # hysteresis 33.4 mV
    log = comparison.ngspice.run(comparison.HOLD, [cells], comparison.ngspice.corner("tt"), tmp_path / "run", params={"hold": amplitude})
    assert comparison.ngspice.read_printed(log, ["toggles"]) == [toggles]


@pytest.mark.parametrize("printed, error", [("toggles = 0.5\nvi_shift_mv = 1", comparison.ComparisonError),
                                            ("vi_shift_mv = 1", comparison.ngspice.SimulationError)])
def test_release_hold_that_prints_no_verdict_fails(tmp_path, monkeypatch, printed, error):
    monkeypatch.setattr(comparison.ngspice, "run", lambda *args, **kwargs: printed)
    monkeypatch.setattr(comparison, "HOLDS", (("tt", (30,)),))
    with pytest.raises(error):
        comparison.hold(tmp_path, jobs=1)
