from pathlib import Path

import pytest

from azomid import netlist, ngspice, passives
from azomid.design import load

ROOT = Path(__file__).resolve().parents[1]
VGEN = ROOT / "benches/vgen.sp"
NW_DECK = ROOT / "tests/cases/nw_divider.sp"


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return netlist.write_all(ROOT / "design/bsamp.toml", folder)


def test_va_against_replica_current_times_rg(cells, tmp_path):
    # Every replica finger's current runs from VH through both RG to VL, so Va = I_rep RG
    log = ngspice.run(VGEN, cells, ngspice.corner("tt"), tmp_path)
    va_mv, irep_ua, pgen_uw = ngspice.read_printed(log, ["va_mv", "irep_ua", "pgen_uw"])
    size = load(ROOT / "design/bsamp.toml", "bsamp_vgen")["rgh"]
    rg_ohm = passives.load(ROOT / "tables/passives.csv").rhigh_ohm(size["w"], size["l"], "typ", 27.0)
    assert va_mv == pytest.approx(irep_ua * 1e-6 * rg_ohm * 1e3, rel=0.03)
    assert pgen_uw == pytest.approx(irep_ua * 1.0, rel=0.02)   # VX = VDD = 1.0 V carries it all


def test_va_rises_with_the_code(cells, tmp_path):
    log = ngspice.run(VGEN, cells, ngspice.corner("tt"), tmp_path)
    codes = ngspice.read_printed(log, [f"va_code{code}_mv" for code in range(4)])
    assert codes == sorted(codes) and codes[0] < codes[-1]
    assert codes[1] == pytest.approx(ngspice.read_printed(log, ["va_mv"])[0], rel=1e-3)


def test_nw_against_the_divider_ratio(cells, tmp_path):
    sizes = load(ROOT / "design/bsamp.toml")
    top, bottom = (sizes[name]["segments"] * sizes[name]["l"] for name in ("rnwt", "rnwb"))
    assert sizes["rnwt"]["w"] == sizes["rnwb"]["w"]
    log = ngspice.run(NW_DECK, cells, ngspice.corner("tt"), tmp_path)
    vx_mv, nw_mv = ngspice.read_printed(log, ["vx_mv", "nw_mv"])
    assert nw_mv / vx_mv == pytest.approx(bottom / (top + bottom), abs=0.01)
