import re
from pathlib import Path

from azomid import netlist
from azomid.design import load
import pytest

from azomid.topology import CELLS, RHIGH


@pytest.mark.parametrize("cell", ["bsamp_core", "bsamp_vgen"])
def test_each_device_once_with_its_sizes(tmp_path, cell):
    text = netlist.write("design/bsamp.toml", tmp_path, cell).read_text()
    sizes = load("design/bsamp.toml", cell)
    instances = [line.split() for line in text.split("\n") if line.startswith("X")]
    devices = CELLS[cell][1]
    for device in devices:
        mine = [words for words in instances if re.fullmatch(rf"X{device.name.upper()}(_\d+)?", words[0])]
        expected = sizes[device.name].get("segments", 1) if device.model == RHIGH else 1
        assert len(mine) == expected, device.name
        for words in mine:
            assert words[len(device.nets) + 1] == device.model
            assert f"w={sizes[device.name]['w']:.6g}u" in words
            assert f"l={sizes[device.name]['l']:.6g}u" in words
            if "ng" in sizes[device.name]:
                assert f"ng={sizes[device.name]['ng']}" in words
    assert len(instances) == sum(sizes[device.name].get("segments", 1) for device in devices)


def test_resistor_segments_in_series(tmp_path):
    text = netlist.write("design/bsamp.toml", tmp_path).read_text()
    segments = [line.split() for line in text.split("\n") if line.startswith("XRNWB")]
    assert len(segments) == load("design/bsamp.toml")["rnwb"]["segments"] > 1
    assert segments[0][1] == "NW" and segments[-1][2] == "VSS"
    for first, second in zip(segments, segments[1:]):
        assert first[2] == second[1]


def test_top_cell_instantiates_both_cells_by_their_ports(tmp_path):
    paths = netlist.write_all("design/bsamp.toml", tmp_path)
    assert sorted(path.name for path in paths) == ["bsamp.spice", "bsamp_core.spice", "bsamp_vgen.spice"]
    top = [line.split() for line in (tmp_path / "bsamp.spice").read_text().split("\n") if line.startswith("X")]
    assert [(words[0], words[-1]) for words in top] == [("XCORE", "bsamp_core"), ("XVGEN", "bsamp_vgen")]
    assert top[0][1:-1] == list(CELLS["bsamp_core"][0]) and top[1][1:-1] == list(CELLS["bsamp_vgen"][0])


def test_no_multiplier(tmp_path):
    for path in netlist.write_all("design/bsamp.toml", tmp_path):
        assert not re.search(r"(?i)\bm\s*=", path.read_text())


def test_ports():
    sizes = {cell: load("design/bsamp.toml", cell) for cell in CELLS}
    assert ".subckt bsamp_core VDD VDDH VSS VIN VOUT STBY STBY_N VH VM VL VX NW" in netlist.lines("bsamp_core", sizes["bsamp_core"])
    assert ".subckt bsamp_vgen VDD VSS VX NW STBY STBY_N SELV0 SELV1 VH VM VL" in netlist.lines("bsamp_vgen", sizes["bsamp_vgen"])
    assert ".subckt bsamp VDD VDDH VSS VIN VOUT STBY STBY_N SELV0 SELV1" in netlist.lines("bsamp", sizes["bsamp"])


def test_rfb_short_patch_joins_the_ends_of_rfb(tmp_path):
    import shutil
    import subprocess

    shutil.copytree("azomid", tmp_path / "azomid")
    shutil.copytree("layout", tmp_path / "layout")
    patch = Path("tests/faults/rfb_short.patch")
    assert "deliberate test bug" in patch.read_text().split("\n", 1)[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch.resolve())], cwd=tmp_path, check=True)
    text = (tmp_path / "azomid/topology.py").read_text()
    assert 'Device("rfb", RHIGH, ("VI", "VI", "VSS")' in text and '"VS"' not in text
    assert '"VS"' not in (tmp_path / "layout/bsamp_core.py").read_text()


def test_main_nmos_half_patch_halves_ma1n(tmp_path):
    import shutil
    import subprocess

    shutil.copytree("design", tmp_path / "design")
    patch = Path("tests/faults/main_nmos_half.patch")
    assert "deliberate test bug" in patch.read_text().split("\n", 1)[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch.resolve())], cwd=tmp_path, check=True)
    before, after = load("design/bsamp.toml", "bsamp_core"), load(tmp_path / "design/bsamp.toml", "bsamp_core")
    assert after["ma1n"]["w"] == before["ma1n"]["w"] / 2 and after["ma1n"]["ng"] == before["ma1n"]["ng"]
    assert {name: size for name, size in after.items() if name != "ma1n"} == {name: size for name, size in before.items() if name != "ma1n"}
