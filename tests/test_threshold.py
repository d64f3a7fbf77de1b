import re
from pathlib import Path

import pytest

from azomid import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/threshold.sp"
FAKE = ROOT / "tests/cases/threshold_fake.spice"
STATES = ("high", "low")


def run_fake(tmp_path, hysteresis_mv, text=None):
    cells = tmp_path / "fake.spice"
    cells.write_text((text or FAKE.read_text()).replace(".param fake_k=0.0334", f".param fake_k={hysteresis_mv / 1000}"))
    log = ngspice.run(BENCH, [cells], ngspice.corner("tt"), tmp_path / "run")
    values = [float(value) for value in re.findall(r"(?m)^vth_mv = (\S+)$", log)]
    assert len(values) == 4, "vth_mv must be printed for rest and release in each state"
    names = [f"vth_{kind}_{state}_mv" for state in STATES for kind in ("rest", "release")]
    return dict(zip(names, ngspice.read_printed(log, names))), log


@pytest.mark.parametrize("hysteresis_mv, rest_mv", [(33.4, 34), (33.6, 34), (34.2, 35)])
def test_bisection_lands_just_above_the_known_amplitude(tmp_path, hysteresis_mv, rest_mv):
    found, log = run_fake(tmp_path, hysteresis_mv)
    for state in STATES:
        assert found[f"vth_rest_{state}_mv"] == rest_mv
        assert f"{state} state, {rest_mv} mV, toggles 1" in log
        assert f"{state} state, {rest_mv - 1} mV, toggles 0" in log
        assert found[f"vth_release_{state}_mv"] == rest_mv   # the first step, since the next, 31 mV, is below 33.4 to 34.2


# The stand-in's hysteresis changes once the rest runs are over (120.1 ns), so only the release run sees it
@pytest.mark.parametrize("scale, release_mv", [(0.8, 28), (1.1, 40), (1.5, 60)])
def test_release_steps_down_from_the_threshold_from_rest(tmp_path, scale, release_mv):
    text = FAKE.read_text().replace("fake_k*tanh", f"fake_k*(1 + {scale - 1}*u(time - 121n))*tanh")
    found, log = run_fake(tmp_path, 33.4, text)
    for state in STATES:
        assert found[f"vth_rest_{state}_mv"] == 34
        assert found[f"vth_release_{state}_mv"] == release_mv
    assert ("so the whole list follows" in log) == (scale > 1)
    assert ("so 60 is printed" in log) == (release_mv == 60)


# A node that holds VI's state from the operating point through each run adds +-12 mV to the hysteresis, so the
# two states' thresholds lie 24 mV apart and the low state's bracket of 16 mV must move to reach its own
@pytest.mark.parametrize("sense, high_mv, low_mv", [(1, 46, 22), (-1, 22, 46)])
def test_low_state_bracket_moves_to_a_threshold_far_from_the_high_state(tmp_path, sense, high_mv, low_mv):
    text = FAKE.read_text().replace("fake_k*tanh", f"(fake_k + {sense}*0.012*tanh(50*(v(M) - 0.5)))*tanh")
    text = text.replace("CQ VI VSS 10f", "CQ VI VSS 10f\nRM VI M 1g\nCM M VSS 1p")
    found, _ = run_fake(tmp_path, 33.4, text)
    assert (found["vth_rest_high_mv"], found["vth_rest_low_mv"]) == (high_mv, low_mv)


@pytest.mark.parametrize("hysteresis_mv, rest_mv, release_mv", [(70.3, 71, 150), (100.3, 101, 150), (12.3, 13, 13)])
def test_bracket_widens_when_the_threshold_lies_outside(tmp_path, hysteresis_mv, rest_mv, release_mv):
    found, _ = run_fake(tmp_path, hysteresis_mv)
    for state in STATES:
        assert found[f"vth_rest_{state}_mv"] == rest_mv
        assert found[f"vth_release_{state}_mv"] == release_mv


@pytest.mark.parametrize("hysteresis_mv, amplitudes", [
    (70.3, [46, 54, 62, 78, 70, 74, 72, 71]),   # the top fails early and the bracket moves up at once
    (56.3, [46, 54, 62, 58, 56, 57]),           # the top toggles and the bisection goes on below it
])
def test_top_of_the_bracket_runs_once_the_bisection_nears_it(tmp_path, hysteresis_mv, amplitudes):
    _, log = run_fake(tmp_path, hysteresis_mv)
    assert [int(value) for value in re.findall(r"high state, (\d+) mV, toggles", log)] == amplitudes


def test_nothing_toggles_prints_the_top_of_the_bracket(tmp_path):
    found, log = run_fake(tmp_path, 200)
    assert set(found.values()) == {150}
    assert "nothing up to 150 mV toggles" in log and "150 mV from rest stays quiet" in log


# The release run's first 52 cycles are a run from rest at 60 mV, so it is left out once a run from rest at 60 mV
# or above stayed quiet. The bisection from 30 to 62 mV runs 60 for a threshold of 61, and 62 but not 60 for 63.
@pytest.mark.parametrize("hysteresis_mv, rest_mv, release_mv, quiet_mv, runs", [
    (60.3, 61, 150, 60, 6),     # 46 54 62 58 60 61: the release run is left out
    (62.3, 63, 150, 62, 8),     # 46 54 62 78 70 66 64 63: the release run is left out
    (58.3, 59, 59, None, 7),    # 46 54 62 58 60 59 and the release run: only 58 mV was quiet
])
def test_release_run_is_left_out_once_sixty_stays_quiet_from_rest(tmp_path, hysteresis_mv, rest_mv, release_mv, quiet_mv, runs):
    found, log = run_fake(tmp_path, hysteresis_mv)
    assert (found["vth_rest_high_mv"], found["vth_release_high_mv"]) == (rest_mv, release_mv)
    assert f"high state, {runs} runs" in log
    if quiet_mv is None:
        assert "stays quiet" not in log
        assert log.count("Initial Transient Solution") == 2 + 7 + 5     # rest runs, high state, low state
    else:
        assert f"high state, {quiet_mv} mV from rest stays quiet, so there is no release" in log


def test_everything_toggles_prints_the_bottom_of_the_bracket(tmp_path):
    found, log = run_fake(tmp_path, 2)
    for state in STATES:
        assert found[f"vth_rest_{state}_mv"] == 5
        assert found[f"vth_release_{state}_mv"] == 5
    assert "5 mV already toggles" in log and "still toggling at the last step" in log


def test_missing_waveform_fails(tmp_path):
    # No XCORE, so the bench's probe of VI finds no vector
    text = FAKE.read_text().replace("XCORE VIN VOUT VDD VSS fake_core", "RIN VIN VOUT 1k")
    with pytest.raises(ngspice.SimulationError):
        run_fake(tmp_path, 33.4, text)


def test_garbled_waveform_fails(tmp_path):
    text = FAKE.read_text().replace("BOUT VOUT VSS v=v(VDD)*(1 - v(VI))", "BOUT VOUT VSS v=sqrt(v(VI) - 2)")
    with pytest.raises(ngspice.SimulationError):
        run_fake(tmp_path, 33.4, text)


def test_edges_on_the_cycle_boundaries_still_count(tmp_path):
    # VOUT's edges sit near the cycle boundaries of one grid or the other at 34 mV. Judged on the first grid alone,
    # both the threshold from rest and the release read 35 mV here.
    late = (ROOT / "tests/cases/threshold_fake_late.spice").read_text()
    found, _ = run_fake(tmp_path, 33.4, late)
    for state in STATES:
        assert found[f"vth_rest_{state}_mv"] == 34
        assert found[f"vth_release_{state}_mv"] == 34
