"""SPICE subcircuits of the BSAMP cells, written from the sizing."""

from pathlib import Path

from .design import SizingError, load
from .topology import CELLS, CMIM, NMOS, PMOS, RHIGH


def _um(value):
    return f"{value:.6g}u"


def _fingers_ok(width, fingers):
    """The PCell draws no contacts on a finger under 0.3 um unless it is a multiple of 10 nm."""
    finger = width / fingers
    if finger < 0.15 - 1e-9:
        return False
    return finger >= 0.3 or abs(finger * 100 - round(finger * 100)) < 1e-6


def lines(cell, sizes):
    ports, devices = CELLS[cell]
    out = [f".subckt {cell} {' '.join(ports)}"]
    for device in devices:
        size = sizes.get(device.name)
        instance = "X" + device.name.upper()
        if device.model in (NMOS, PMOS):
            if not _fingers_ok(size["w"], size["ng"]):
                raise SizingError(f"{cell}.{device.name}: w/ng = {size['w'] / size['ng']:g} um makes a finger the PCell can't contact")
            out.append(f"{instance} {' '.join(device.nets)} {device.model} w={_um(size['w'])} l={_um(size['l'])} ng={size['ng']}")
        elif device.model == RHIGH:
            end_a, end_b, body = device.nets
            count = size["segments"]
            nodes = [end_a] + [f"{device.name.upper()}_{index}" for index in range(1, count)] + [end_b]
            for index in range(count):
                name = instance if count == 1 else f"{instance}_{index + 1}"
                out.append(f"{name} {nodes[index]} {nodes[index + 1]} {body} {device.model} w={_um(size['w'])} l={_um(size['l'])}")
        elif device.model == CMIM:
            out.append(f"{instance} {' '.join(device.nets)} {device.model} w={_um(size['w'])} l={_um(size['l'])}")
        else:
            out.append(f"{instance} {' '.join(device.nets)} {device.model}")
    out.append(f".ends {cell}")
    return out


def write(sizing, folder, cell="bsamp_core"):
    """Writes FOLDER/CELL.spice. Nothing is written when the sizing can't be read."""
    sizes = load(sizing, cell)
    text = "\n".join([f"* {cell}, written by azomid netlist from {sizing}"] + lines(cell, sizes)) + "\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{cell}.spice"
    target.write_text(text)
    return target


def write_all(sizing, folder):
    """Writes every cell, each to its own file, once every cell's sizes have been read."""
    for cell in CELLS:
        load(sizing, cell)
    return [write(sizing, folder, cell) for cell in CELLS]
