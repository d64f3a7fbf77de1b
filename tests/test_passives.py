import re
from pathlib import Path

import pytest

from azomid import ngspice, passives

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
TABLE = ROOT / "tables/passives.csv"


@pytest.fixture(scope="module")
def kit():
    return passives.read()


def printed(text, name):
    """The value of a vector that an ngspice print command wrote."""
    found = re.findall(rf"(?m)^\s*(?:\w+\.)*{name} = (\S+)\s*$", text)
    if len(found) != 1:
        pytest.fail(f"ngspice printed {name} {len(found)} times, not once")
    return float(found[0])


# FIGURES OF THE KIT

def test_rhigh_figures(kit):
    assert kit.rhigh_rsh == {"typ": 1360.0, "bcs": 1020.0, "wcs": 1700.0}
    assert kit.rhigh_end == pytest.approx(80.0)
    assert kit.rhigh_dw_subckt == pytest.approx(-0.04)
    assert kit.rhigh_dw_model == pytest.approx(-0.04)
    assert (kit.rhigh_tc1, kit.rhigh_tc2) == (-2300e-6, 2.1e-6)
    assert (kit.rhigh_tc1_end, kit.rhigh_tc2_end) == (-2300e-6, 2.1e-6)
    assert kit.rhigh_tnom == 27.0


def test_cmim_figures(kit):
    assert kit.cmim_carea["typ"] == 1.5e-15
    assert kit.cmim_carea["bcs"] == pytest.approx(0.9 * 1.5e-15, rel=1e-12, abs=0)
    assert kit.cmim_carea["wcs"] == pytest.approx(1.1 * 1.5e-15, rel=1e-12, abs=0)
    assert kit.cmim_cjsw == 40e-18
    assert (kit.cmim_tc1, kit.cmim_tc2, kit.cmim_tnom) == (3.6e-6, 2e-9, 27.0)
    assert kit.cmim_series == pytest.approx(0.055)


# FAILURES

@pytest.mark.parametrize("case, library, parameter, message", [
    ("cornerRES_garbled.lib", "res", "rsh_rhigh", r"rsh_rhigh=10z0 is not a number"),
    ("cornerRES_no_wcs.lib", "res", "rsh_rhigh", r"no \.lib res_wcs section"),
    ("cornerCAP_sum.lib", "cap", "cap_carea", r"cap_carea=0\.1E-15\+1\.5E-15 is not a number or a product"),
    ("cornerCAP_sum.lib", "cap", "cap_cpara", r"cap_cpara is missing"),
    ("absent.lib", "res", "rsh_rhigh", r"no such model file"),
])
def test_bad_corner_file_fails(case, library, parameter, message):
    with pytest.raises(passives.PassivesError, match=message):
        passives.corner_values(CASES / case, library, parameter)


def test_unknown_corner_fails(kit):
    with pytest.raises(passives.PassivesError, match="nocorner"):
        kit.rhigh_ohm(0.5, 10, "nocorner", 27)
    with pytest.raises(passives.PassivesError, match="tt"):
        kit.cmim_farad(10, 20, "tt", 27)


def test_other_kit_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        passives.read("nokit")
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        passives.write(tmp_path / "passives.csv", "nokit")


# TABLE FILE

def test_table_round_trip(tmp_path, kit):
    written = passives.write(tmp_path / "passives.csv")
    assert written == kit
    assert passives.load(tmp_path / "passives.csv") == kit


def test_committed_table_is_current(kit):
    assert TABLE.read_text().split("\n", 1)[0] == passives.STAMP + ngspice.kit_stamp(list(passives.FILES))
    assert passives.load(TABLE) == kit


@pytest.mark.parametrize("old, new, message", [
    ("cmim_cjsw,F/um,4e-17", "cmim_cjsw,F/um,4e-17x", "not a number"),
    ("cmim_cjsw,F/um,4e-17", "cmim_cjsw,F/um", "2 fields"),
    ("cmim_cjsw,F/um,", "cmim_cjsw,F/um^2,", "not F/um"),
    ("rhigh_rsh_wcs,", "rhigh_rsh_corner,", "not a quantity"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    text = TABLE.read_text()
    assert old in text
    garbled = tmp_path / "passives.csv"
    garbled.write_text(text.replace(old, new))
    with pytest.raises(passives.PassivesError, match=message):
        passives.load(garbled)


def test_missing_row_or_table_fails(tmp_path):
    short = tmp_path / "passives.csv"
    short.write_text("".join(line for line in TABLE.read_text().splitlines(True) if not line.startswith("cmim_tnom,")))
    with pytest.raises(passives.PassivesError, match="cmim_tnom is missing"):
        passives.load(short)
    with pytest.raises(passives.PassivesError, match="no such table"):
        passives.load(tmp_path / "absent.csv")


# HAND FORMULAS AGAINST NGSPICE

@pytest.mark.parametrize("res, temp", [("typ", 27), ("wcs", -20), ("bcs", 85)])
def test_rhigh_against_op(tmp_path, kit, res, temp):
    circuit = "\n".join([
        "rhigh at a low bias",
        f".lib cornerRES.lib res_{res}",
        "V1 a 0 dc 0.01",
        "X1 a 0 0 rhigh w=0.5u l=10u",
    ])
    control = "\n".join([f"set temp={temp}", "op", "let resistance = -0.01/i(v1)", "print resistance"])
    found = printed(ngspice.run_control(tmp_path / "run", circuit, control), "resistance")
    assert found == pytest.approx(kit.rhigh_ohm(0.5, 10, res, temp), rel=1e-3, abs=0)


@pytest.mark.parametrize("cap", ["typ", "wcs"])
def test_cmim_against_ac(tmp_path, kit, cap):
    circuit = "\n".join([
        "cap_cmim driven by a unit ac source",
        f".lib cornerCAP.lib cap_{cap}",
        "V1 a 0 dc 0 ac 1",
        "X1 a 0 cap_cmim w=10u l=20u",
    ])
    control = "\n".join([
        "ac lin 1 1meg 1meg",
        "let nominal = -imag(v1#branch)/(2*pi*1e6)",
        "print nominal",
        "set temp=85",
        "ac lin 1 1meg 1meg",
        "let hot = -imag(v1#branch)/(2*pi*1e6)",
        "let shift = hot/ac1.nominal - 1",
        "print hot",
        "print shift",
    ])
    text = ngspice.run_control(tmp_path / "run", circuit, control)
    assert printed(text, "nominal") == pytest.approx(kit.cmim_farad(10, 20, cap, 27), rel=1e-3, abs=0)
    assert printed(text, "hot") == pytest.approx(kit.cmim_farad(10, 20, cap, 85), rel=1e-3, abs=0)

    # Hold the temperature shift on its own because at 2e-4 it lies within the tolerance above
    expected = kit.cmim_farad(10, 20, cap, 85) / kit.cmim_farad(10, 20, cap, 27) - 1
    assert printed(text, "shift") == pytest.approx(expected, rel=1e-3, abs=0)
