import re

import pytest

from azomid import netlist
from azomid.design import SizingError, load


def write_fails(sizing, tmp_path, *words):
    out = tmp_path / "netlist"
    with pytest.raises(SizingError) as caught:
        netlist.write(sizing, out)
    for word in words:
        assert word in str(caught.value)
    assert not (out / "bsamp_core.spice").exists()
    return str(caught.value)


def test_sizing_reads():
    sizes = load("design/bsamp.toml")
    assert sizes["ma1n"]["w"] > 0 and sizes["rnwt"]["segments"] >= 1
    assert load("design/bsamp.toml", "bsamp_vgen")["rgh"]["l"] > 0
    assert load("design/bsamp.toml", "bsamp") == {}


def test_missing_file(tmp_path):
    write_fails(tmp_path / "absent.toml", tmp_path, "absent.toml", "no such sizing file")


def test_garbled_value(sizing_copy, tmp_path):
    text = sizing_copy.read_text()
    sizing_copy.write_text(re.sub(r"(\[bsamp_core\.ma1n\]\nw = )[0-9.]+", r'\1"eight"', text))
    write_fails(sizing_copy, tmp_path, str(sizing_copy), "bsamp_core.ma1n.w")


def test_garbled_toml(sizing_copy, tmp_path):
    sizing_copy.write_text(sizing_copy.read_text().replace("[bsamp_core.cx]", "[bsamp_core.cx"))
    write_fails(sizing_copy, tmp_path, str(sizing_copy), "TOML")


def test_missing_device(sizing_copy, tmp_path):
    text = sizing_copy.read_text()
    sizing_copy.write_text(re.sub(r"\[bsamp_core\.cx\]\n(?:\w+ = .*\n)+", "", text))
    write_fails(sizing_copy, tmp_path, str(sizing_copy), "[bsamp_core.cx] is missing")


def test_missing_size(sizing_copy, tmp_path):
    text = sizing_copy.read_text()
    sizing_copy.write_text(re.sub(r"(\[bsamp_core\.mph\]\nw = [0-9.]+\nl = [0-9.]+\n)ng = \d+\n", r"\1", text))
    write_fails(sizing_copy, tmp_path, "bsamp_core.mph.ng is missing")


@pytest.mark.parametrize("value", ["-4.0", "0.0"])
def test_width_not_positive(sizing_copy, tmp_path, value):
    text = sizing_copy.read_text()
    sizing_copy.write_text(re.sub(r"(\[bsamp_core\.ma2p\]\nw = )[0-9.]+", rf"\g<1>{value}", text))
    write_fails(sizing_copy, tmp_path, str(sizing_copy), "bsamp_core.ma2p.w", "positive")


def test_unknown_device(sizing_copy, tmp_path):
    sizing_copy.write_text(sizing_copy.read_text() + "\n[bsamp_core.ma4n]\nw = 1.0\nl = 0.13\nng = 1\n")
    write_fails(sizing_copy, tmp_path, "bsamp_core.ma4n", "not a device")


def test_wrong_kit(sizing_copy, tmp_path):
    sizing_copy.write_text(sizing_copy.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    write_fails(sizing_copy, tmp_path, "nokit")


def test_uncontactable_finger(sizing_copy, tmp_path):
    text = sizing_copy.read_text()
    sizing_copy.write_text(re.sub(r"(\[bsamp_core\.mvpd\]\nw = )[0-9.]+(\nl = [0-9.]+\nng = )\d+", r"\g<1>0.875\g<2>3", text))
    write_fails(sizing_copy, tmp_path, "mvpd", "finger")
