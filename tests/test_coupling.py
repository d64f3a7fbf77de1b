from pathlib import Path

import pytest

from azomid import coupling

ROOT = Path(__file__).resolve().parents[1]

CASE = ROOT / "tests/cases/coupling_small.spice"


def test_pieces_add_up_in_either_order():
    pairs = coupling.totals(CASE)
    assert pairs[("N1", "N2")] == pytest.approx(0.75)
    assert pairs[("N2", "VO")] == pytest.approx(1.2)


def test_ground_node_is_vss_and_a_net_to_itself_is_left_out():
    pairs = coupling.totals(CASE)
    assert pairs[("N1", "VSS")] == pytest.approx(4.0)
    assert ("N1", "N1") not in pairs


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("0.5f", "half"))
    with pytest.raises(SystemExit):
        coupling.totals(bad)


def test_short_line_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("C2 n2__a_2_0t0 VO__label3xt0 1.2e-15", "C2 n2__a_2_0t0"))
    with pytest.raises(SystemExit):
        coupling.totals(bad)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["coupling.py", str(tmp_path / "absent.spice")])
    with pytest.raises(SystemExit):
        coupling.main()
