import re

from azomid import netlist
from azomid.design import load
from azomid.topology import CORE, RHIGH


def test_each_device_once_with_its_sizes(tmp_path):
    text = netlist.write("design/bsamp.toml", tmp_path).read_text()
    sizes = load("design/bsamp.toml")
    instances = [line.split() for line in text.split("\n") if line.startswith("X")]
    for device in CORE:
        mine = [words for words in instances if re.fullmatch(rf"X{device.name.upper()}(_\d+)?", words[0])]
        expected = sizes[device.name].get("segments", 1) if device.model == RHIGH else 1
        assert len(mine) == expected, device.name
        for words in mine:
            assert words[len(device.nets) + 1] == device.model
            assert f"w={sizes[device.name]['w']:.6g}u" in words
            assert f"l={sizes[device.name]['l']:.6g}u" in words
            if "ng" in sizes[device.name]:
                assert f"ng={sizes[device.name]['ng']}" in words
    assert len(instances) == sum(sizes[device.name].get("segments", 1) for device in CORE)


def test_resistor_segments_in_series(tmp_path):
    text = netlist.write("design/bsamp.toml", tmp_path).read_text()
    segments = [line.split() for line in text.split("\n") if line.startswith("XRREF")]
    assert segments[0][1] == "VBP" and segments[-1][2] == "VSS"
    for first, second in zip(segments, segments[1:]):
        assert first[2] == second[1]


def test_no_multiplier(tmp_path):
    text = netlist.write("design/bsamp.toml", tmp_path).read_text()
    assert not re.search(r"(?i)\bm\s*=", text)


def test_ports():
    text = "\n".join(netlist.lines("bsamp_core", load("design/bsamp.toml")))
    assert ".subckt bsamp_core VDD VDDH VSS VIN VOUT STBY STBY_N VH VL VX" in text
