import os
import shutil
from pathlib import Path

import pytest

from azomid import ngspice, unit
from azomid.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/units"
PERIOD_NS = 1e9 / 433e6
UNIT_NS = 60 * PERIOD_NS

# Hand sums of the fixture's runs: simulated nanoseconds over 60 carrier periods, and 0.025 unit an operating point
THRESHOLD_TT = (400 + 120.092 + 304.85) / UNIT_NS + 0.025
THRESHOLD_FF_HOT = (400 + 2 * 120.092 + 531.87) / UNIT_NS + 0.025
GAIN_TT = (400 + 161.663) / UNIT_NS + 0.025
VGEN_TT = 5 * 0.025
RFB_SHORT = (400 + 3 * 120.092 + 138.57) / UNIT_NS + 0.025
MAIN_NMOS_HALF = 2 * GAIN_TT
TOTAL = THRESHOLD_TT + THRESHOLD_FF_HOT + GAIN_TT + VGEN_TT + RFB_SHORT + MAIN_NMOS_HALF


def copy_case(tmp_path):
    root = tmp_path / "bsamp"
    shutil.copytree(CASE, root)
    return root


def pending(tmp_path, reason=None):
    path = tmp_path / "pending"
    rows = ["azomid:equations                     not built: the design equations"]
    if reason is not None:
        rows.append(f"{unit.MISS_ROW}               {reason}")
    path.write_text("\n".join(rows) + "\n")
    return path


# COUNT

def test_count_of_the_fixture_against_hand_sums():
    found = unit.tally(CASE)
    expected = {
        "spec gain tt": GAIN_TT,
        "spec threshold ff_hot": THRESHOLD_FF_HOT,
        "spec threshold tt": THRESHOLD_TT,
        "spec vgen tt": VGEN_TT,
        "fault main_nmos_half": MAIN_NMOS_HALF,
        "fault rfb_short": RFB_SHORT,
    }
    assert list(found) == list(expected)
    for line, units in expected.items():
        assert found[line] == pytest.approx(units, abs=1e-6)
    assert sum(found.values()) == pytest.approx(TOTAL, abs=1e-6)
    assert unit.counted(sum(found.values())) == 34


def test_count_is_printed_with_the_gate(tmp_path, capsys):
    assert main(["units", str(CASE), "--pending", str(pending(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert f"units: spec threshold tt {THRESHOLD_TT:.1f}\n" in out
    assert f"units: fault rfb_short {RFB_SHORT:.1f}\n" in out
    assert "units: total 33.3, counted as 34 against the target of 450 and the gate of 600\n" in out
    assert "units: pass, 34 units, within the target of 450" in out


# Two benches with unequal counts, each folder tree made in both orders
@pytest.mark.parametrize("order", [("threshold", "gain"), ("gain", "threshold")])
def test_benches_in_either_order_give_the_same_lines(tmp_path, order):
    root = tmp_path / "bsamp"
    for bench in order:
        shutil.copytree(CASE / "spec" / bench, root / "spec" / bench)
    found = unit.tally(root)
    assert list(found) == ["spec gain tt", "spec threshold ff_hot", "spec threshold tt"]
    assert found["spec gain tt"] == pytest.approx(GAIN_TT, abs=1e-6)
    assert found["spec threshold ff_hot"] == pytest.approx(THRESHOLD_FF_HOT, abs=1e-6)
    assert found["spec threshold tt"] == pytest.approx(THRESHOLD_TT, abs=1e-6)


def test_each_log_is_counted_on_its_own_line(tmp_path):
    root = copy_case(tmp_path)
    small = (root / "spec/vgen/tt/run.log").read_text()
    large = (root / "spec/threshold/ff_hot/run.log").read_text()
    (root / "spec/vgen/tt/run.log").write_text(large)
    (root / "spec/threshold/ff_hot/run.log").write_text(small)
    found = unit.tally(root)
    assert found["spec vgen tt"] == pytest.approx(THRESHOLD_FF_HOT, abs=1e-6)
    assert found["spec threshold ff_hot"] == pytest.approx(VGEN_TT, abs=1e-6)


# Seconds are never read: ngspice's own time, the run's wall time and the files' ages leave the count as it is
def test_a_run_long_in_wall_time_counts_its_simulated_time_only(tmp_path):
    root = copy_case(tmp_path)
    log = root / "spec/gain/tt/run.log"
    log.write_text(log.read_text() + "Total analysis time (seconds) = 5400.3\nTotal elapsed time (seconds) = 5412.9\n")
    os.utime(root / "spec/gain/tt/run.sp", (0, 0))
    found = unit.tally(root)
    assert found["spec gain tt"] == pytest.approx(GAIN_TT, abs=1e-6)
    assert unit.gate(unit.counted(sum(found.values())), None)[0]


# A real run of the threshold bench, on the stand-in of its own tests: in each state 400 ns of rest, runs of 52
# periods while the bisection closes on 34 mV (five from the high state's bracket of 32 mV, four from the low
# state's of 16 mV), and a release run of 2 periods of settling, 50 at 60 mV and 80 at 34 and 31 mV, where the
# second step is quiet
def test_count_of_a_threshold_run_against_the_bench_timing(tmp_path):
    cells = tmp_path / "fake.spice"
    cells.write_text((ROOT / "tests/cases/threshold_fake.spice").read_text())
    folder = tmp_path / "spec/threshold/tt"
    ngspice.run(ROOT / "benches/threshold.sp", [cells], ngspice.corner("tt"), folder)
    (folder / "run.sp").write_text((folder / "deck.sp").read_text())
    expected = (2 * 400 + 9 * 52 * PERIOD_NS + 2 * 132 * PERIOD_NS) / UNIT_NS + 0.025
    assert unit.run_units(folder) == pytest.approx(expected, rel=1e-3)


# GATE

@pytest.mark.parametrize("count, reason, passes", [
    (601, None, False),
    (601, "601 units in CI at this commit, above the target", False),
    (600, "600 units in CI at this commit, above the target", True),
    (600, None, False),
    (451, None, False),
    (451, "451 units in CI at this commit, above the target", True),
    (451, "452 units in CI at this commit, above the target", False),
    (451, "1451 units in CI at this commit, above the target", False),
    (450, "450 units in CI at this commit, above the target", False),
    (450, None, True),
    (12, None, True),
])
def test_gate(count, reason, passes):
    assert unit.gate(count, reason)[0] is passes


# The fixture's 33.33 units and copies of its ff_hot threshold run of 8.48 units: 449.02 with 49 copies, 457.50 with 50
@pytest.mark.parametrize("copies, count", [(49, 450), (50, 458)])
def test_gate_reads_the_row_from_the_pending_list(tmp_path, capsys, copies, count):
    root = copy_case(tmp_path)
    for index in range(copies):
        shutil.copytree(CASE / "spec/threshold/ff_hot", root / f"spec/threshold/copy_{index}")
    assert unit.counted(sum(unit.tally(root).values())) == count
    listed = main(["units", str(root), "--pending", str(pending(tmp_path, f"{count} units in CI at this commit"))])
    unlisted = main(["units", str(root), "--pending", str(pending(tmp_path))])
    assert (listed, unlisted) == ((1, 0) if count <= 450 else (0, 1))
    out = capsys.readouterr().out
    assert ("must leave signoff/pending" in out) == (count <= 450)
    assert ("does not list azomid:miss:ci_count" in out) == (count > 450)


def test_counted_rounds_up():
    assert unit.counted(450.0) == 450
    assert unit.counted(450.01) == 451


# FAILURES

def test_missing_log_fails_with_the_folder(tmp_path):
    root = copy_case(tmp_path)
    (root / "spec/gain/tt/run.log").unlink()
    with pytest.raises(unit.CountError, match=r"spec/gain/tt: no run.log"):
        unit.tally(root)


@pytest.mark.parametrize("old, new", [
    ("simulated: tran2 120.092 ns", "simulated: tran2 120,092 ns"),
    ("simulated: tran2 120.092 ns", "simulated: tran2 ns"),
    ("simulated: tran2 120.092 ns", "simulated: tran2 nan ns"),
    ("simulated: tran2 120.092 ns", "simulated: tran2 -120.092 ns"),
    ("simulated: op1", "simulated: ac1"),
    ("simulated: op1", "simulated: op1 4 ns"),
    ("simulated: end", "simulated: end\nsimulated: tran9 1 ns"),
])
def test_garbled_line_fails_with_the_folder(tmp_path, old, new):
    root = copy_case(tmp_path)
    log = root / "spec/threshold/tt/run.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(unit.CountError, match=r"spec/threshold/tt: "):
        unit.tally(root)


def test_run_cut_short_fails_with_the_folder(tmp_path):
    root = copy_case(tmp_path)
    log = root / "spec/threshold/tt/run.log"
    text = log.read_text()
    log.write_text(text[:text.index("simulated: tran3")])
    with pytest.raises(unit.CountError, match=r"spec/threshold/tt: the run was cut short"):
        unit.tally(root)
    log.write_text(text[:text.index("simulated:")])
    with pytest.raises(unit.CountError, match=r"spec/threshold/tt: the run was cut short"):
        unit.tally(root)


def test_a_transient_missing_from_the_list_fails(tmp_path):
    root = copy_case(tmp_path)
    log = root / "spec/threshold/tt/run.log"
    log.write_text(log.read_text().replace("simulated: tran2 120.092 ns\n", ""))
    with pytest.raises(unit.CountError, match=r"spec/threshold/tt: 2 transients listed where ngspice started 3"):
        unit.tally(root)


def test_folder_without_spec_runs_fails(tmp_path, capsys):
    with pytest.raises(unit.CountError, match="no spec folder"):
        unit.tally(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(unit.CountError, match="no run of a bench"):
        unit.tally(tmp_path)
    assert main(["units", str(tmp_path), "--pending", str(pending(tmp_path))]) == 1
    assert "no run of a bench" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(unit.CountError, match="no pending list"):
        unit.pending_reason(tmp_path / "pending")
