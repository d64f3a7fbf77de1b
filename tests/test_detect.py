import re
from pathlib import Path

import pytest

from azomid import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/detect.sp"
FAKE = ROOT / "tests/cases/detect/detect_fake.spice"
STATES = ("high", "low")
PERIOD_NS = 1e9 / 433e6
ONSET_NS = 90 * PERIOD_NS      # 10 cycles of settling and 80 at 15 mV
AT_0V9 = ngspice.Corner("tt", "tt", 27.0, 0.9, "typ", "typ")


def run_fake(tmp_path, hysteresis_mv=33.4, push="", extra="", text=None):
    """Runs the detect bench on the stand-in, with PUSH added to the trigger's input and EXTRA to its hysteresis."""
    text = text or FAKE.read_text()
    text = text.replace(".param fake_k=0.0334", f".param fake_k={hysteresis_mv / 1000}")
    if push:
        text = text.replace("fake_push + ", f"({push}) + ")
    if extra:
        text = text.replace("fake_k + fake_extra", f"fake_k + ({extra})")
    cells = tmp_path / "fake.spice"
    cells.write_text(text)
    log = ngspice.run(BENCH, [cells], AT_0V9, tmp_path / "run")
    names = ["pass"] + [f"vi_rest_{state}_mv" for state in STATES]
    names += [f"{figure}_{state}" for state in STATES for figure in ("crossings_15mv", "toggles_80mv", "first_cycle_80mv", "judged_cycle_80mv")]
    return dict(zip(names, ngspice.read_printed(log, names))), log


def test_clean_stand_in_passes(tmp_path):
    found, log = run_fake(tmp_path)
    assert found["pass"] == 1
    for state in STATES:
        assert found[f"crossings_15mv_{state}"] == 0
        assert found[f"toggles_80mv_{state}"] == 1
        assert found[f"first_cycle_80mv_{state}"] == 1
    # The carrier's first half flips the low state at once, while the high state's first edge comes in the second
    # half, so its first cycle holds no falling edge of VOUT
    assert (found["judged_cycle_80mv_high"], found["judged_cycle_80mv_low"]) == (21, 20)
    assert found["vi_rest_high_mv"] == pytest.approx(20, abs=0.5)
    assert found["vi_rest_low_mv"] == pytest.approx(-20, abs=0.5)
    # Three operating points of 1 ps for each state's own VM, then runs of 10 + 80 + 21 and 10 + 80 + 20 cycles
    times = [float(value) for value in re.findall(r"(?m)^simulated: tran\d+ (\S+) ns$", log)]
    assert times == pytest.approx([0.001] * 3 + [111 * PERIOD_NS] + [0.001] * 3 + [110 * PERIOD_NS], rel=1e-3)


# LIMITS: the hysteresis just above and just below each amplitude
@pytest.mark.parametrize("hysteresis_mv, passed, crossings, toggles", [
    (15.5, 1, 0, 1),
    (14.5, 0, None, 1),     # 15 mV already toggles
    (79.5, 1, 0, 1),
    (80.5, 0, 0, 0),        # 80 mV stays quiet
])
def test_amplitudes_just_past_each_limit(tmp_path, hysteresis_mv, passed, crossings, toggles):
    found, _ = run_fake(tmp_path, hysteresis_mv)
    assert found["pass"] == passed
    for state in STATES:
        if crossings is None:
            assert found[f"crossings_15mv_{state}"] > 2
        else:
            assert found[f"crossings_15mv_{state}"] == crossings
        assert found[f"toggles_80mv_{state}"] == toggles


# One kick during the 15 mV step flips a state once, so VOUT crosses VDD/2 exactly once, in that state alone
@pytest.mark.parametrize("sense, failing", [(1, "low"), (-1, "high")])
def test_single_crossing_at_15mv_fails(tmp_path, sense, failing):
    found, log = run_fake(tmp_path, push=f"{sense}*0.2*(time > 150n)*(time < 151n)")
    assert found["pass"] == 0
    assert found[f"crossings_15mv_{failing}"] == 1
    other = "high" if failing == "low" else "low"
    assert found[f"crossings_15mv_{other}"] == 0
    assert found[f"toggles_80mv_{failing}"] == 1 and found[f"toggles_80mv_{other}"] == 1


# A kick during the settling is no crossing after the onset, but it leaves both runs in one rest
@pytest.mark.parametrize("sense, rest", [(1, "high"), (-1, "low")])
def test_two_runs_in_the_same_rest_fail(tmp_path, sense, rest):
    found, log = run_fake(tmp_path, push=f"{sense}*0.2*(time < 5n)")
    assert found["pass"] == 0
    assert "both runs rest on the same side of VM" in log
    assert "both runs rest with VOUT at the same level" in log
    assert found["crossings_15mv_high"] == found["crossings_15mv_low"] == 0
    sign = 1 if rest == "high" else -1
    assert sign * found["vi_rest_high_mv"] > 0 and sign * found["vi_rest_low_mv"] > 0


def lost_cycles(first, every=None):
    """Hysteresis raised past 80 mV for one cycle, from cycle FIRST after the onset of 80 mV and then every EVERY."""
    start = f"(time - {ONSET_NS}n - {first - 1}*{PERIOD_NS}n)"
    if every is None:
        return f"0.2*({start} > 0)*({start} < {PERIOD_NS}n)"
    return f"0.2*({start} > 0)*(({start} - {every}*{PERIOD_NS}n*floor({start}/({every}*{PERIOD_NS}n))) < {PERIOD_NS}n)"


def test_80mv_that_misses_one_cycle_in_every_twenty_fails(tmp_path):
    found, log = run_fake(tmp_path, extra=lost_cycles(5, every=19))
    assert found["pass"] == 0
    for state in STATES:
        assert found[f"toggles_80mv_{state}"] == 0
        assert found[f"judged_cycle_80mv_{state}"] == 100
    assert "80 mV does not toggle VOUT in 20 cycles in a row within 100 cycles" in log


def test_80mv_that_misses_one_early_cycle_is_judged_later(tmp_path):
    found, _ = run_fake(tmp_path, extra=lost_cycles(10))
    assert found["pass"] == 1
    for state in STATES:
        assert found[f"judged_cycle_80mv_{state}"] == 30      # 20 in a row from cycle 11, judged after every cycle from the 20th


# Toggling that starts at cycle 80 has 20 whole cycles in a row by the 100th, the last one judged, in both states.
# From cycle 81 the high state's first cycle holds only a rising edge, so it falls one cycle short.
@pytest.mark.parametrize("start, high, low", [(80, 1, 1), (81, 0, 1)])
def test_late_onset_just_past_the_limit(tmp_path, start, high, low):
    found, _ = run_fake(tmp_path, extra=f"0.2*(time < {ONSET_NS + (start - 1) * PERIOD_NS}n)*(time > {ONSET_NS}n)")
    assert found["pass"] == high * low
    assert (found["toggles_80mv_high"], found["toggles_80mv_low"]) == (high, low)
    for state in STATES:
        assert found[f"first_cycle_80mv_{state}"] == start


def test_missing_waveform_fails(tmp_path):
    # No XCORE, so the bench's probe of VI finds no vector
    text = FAKE.read_text().replace("XCORE VIN VOUT VDD VSS VM fake_core", "RIN VIN VOUT 1k")
    with pytest.raises(ngspice.SimulationError):
        run_fake(tmp_path, text=text)


def test_garbled_netlist_fails(tmp_path):
    # ngspice rejects the stand-in, since its square root has a negative argument from the start
    text = FAKE.read_text().replace("BOUT VOUT VSS v=", "BOUT VOUT VSS v=sqrt(v(VI) - 2) + ")
    with pytest.raises(ngspice.SimulationError):
        run_fake(tmp_path, text=text)


def test_garbled_waveform_fails(tmp_path):
    # ngspice runs on with VOUT clamped to 1e32 after a division by zero, so only the bench's own check stops it
    text = FAKE.read_text().replace("BOUT VOUT VSS v=", "BOUT VOUT VSS v=(time > 100n ? 1/(time - time) : 0) + ")
    with pytest.raises(ngspice.SimulationError, match="ngspice failed"):
        run_fake(tmp_path, text=text)
    log = (tmp_path / "run/run.log").read_text()
    assert "VOUT or VI is not a number" in log
    assert not re.search(r"(?m)^pass = ", log)


# The bench starts each state at a share of Va from VM, which must be the nominal extracted block's own rest
def test_rest_shares_are_those_of_the_extracted_block():
    extracted = ROOT / "build/extracted/bsamp.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted}: missing, so `make extract` must run first")
    log = ngspice.run(ROOT / "tests/cases/detect/detect_rest.sp", [extracted], AT_0V9, ROOT / "build/tests/detect_rest", flat=True)
    found = ngspice.read_printed(log, ["share_high", "share_low", "settling_high_ns", "settling_low_ns"])
    text = BENCH.read_text()
    used = [float(re.search(rf"(?m)^set share_{state} = (\S+)$", text)[1]) for state in STATES]
    assert found[0] == pytest.approx(used[0], abs=0.01) and -found[1] == pytest.approx(used[1], abs=0.01)
    # 10 cycles of settling (23 ns) take about half of a start's offset away only while the time constant stays near 35 ns
    assert 25 < found[2] < 45 and 25 < found[3] < 45
