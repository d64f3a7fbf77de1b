import pytest

from azomid import ngspice, unit
from azomid.cli import main

CASE = "tests/cases/unit_small.spice"


def test_counts_against_a_hand_count():
    assert unit.count(CASE) == {"mos": 3, "resistors": 4, "rhigh": 2, "capacitors": 3}


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(ngspice.SimulationError, match="no such netlist"):
        unit.count(tmp_path / "absent.spice")
    assert main(["unit-time", str(tmp_path / "absent.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_netlist_without_the_core_fails(tmp_path, capsys):
    other = tmp_path / "other.spice"
    other.write_text("\n".join(line for line in open(CASE).read().splitlines() if "bsamp_core" not in line) + "\n")
    with pytest.raises(ngspice.SimulationError, match="no subcircuit bsamp_core"):
        unit.count(other)
    assert main(["unit-time", str(other)]) == 1
    assert "no subcircuit bsamp_core" in capsys.readouterr().err


def test_unknown_card_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(open(CASE).read().replace("C1 VOUT 0 0.8f", "M1 VOUT n1 VSS VSS nch"))
    with pytest.raises(ngspice.SimulationError, match="can't read 'M1"):
        unit.count(garbled)
    garbled.write_text(open(CASE).read().replace("sg13_lv_pmos w=1u", "nokit_pmos w=1u"))
    with pytest.raises(ngspice.SimulationError, match="can't read 'x2"):
        unit.count(garbled)


def test_ratio_is_the_unit_over_the_reference(monkeypatch, capsys):
    seconds = {unit.REFERENCE: 3.0, unit.DECK: 12.0}
    monkeypatch.setattr(unit, "timed", lambda netlists, folder, deck=unit.DECK, **rest: seconds[deck])
    assert main(["unit-time", CASE]) == 0
    out = capsys.readouterr().out
    assert "reference_time_s = 3.00" in out
    assert "unit_time_s = 12.00" in out
    assert "unit_ratio = 4.00" in out


def test_reference_deck_runs(tmp_path):
    assert unit.timed([], tmp_path / "reference", deck=unit.REFERENCE) > 0
    log = (tmp_path / "reference/run.log").read_text()
    assert log.count("Initial Transient Solution") == 1
