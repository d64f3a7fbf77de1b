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
