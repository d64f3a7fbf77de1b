"""The transient unit that the CI time line is counted in, and the size of the netlist it ran on."""

import time
from pathlib import Path

from . import ngspice
from .topology import CMIM, NMOS, PMOS, RHIGH

DECK = Path(__file__).resolve().parents[1] / "benches/unit_time.sp"
CELL = "bsamp_core"
TIES = ("ntap1", "ptap1")


def cards(path, cell=CELL):
    """The element lines of CELL's subcircuit, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path}: no such netlist")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    body, inside, found = [], False, False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise ngspice.SimulationError(f"{path}: no subcircuit {cell}")
    return body


def count(path, cell=CELL):
    """MOS instances, wiring resistors, rhigh segments and capacitors in CELL."""
    found = {"mos": 0, "resistors": 0, "rhigh": 0, "capacitors": 0}
    for line in cards(path, cell):
        words = line.split()
        kind = words[0][0].upper()
        model = next((word for word in words[1:] if word in (NMOS, PMOS, RHIGH, CMIM) + TIES), None)
        if kind == "R" and len(words) >= 4:
            found["resistors"] += 1
        elif kind == "C" and len(words) >= 4:
            found["capacitors"] += 1
        elif kind == "X" and model in (NMOS, PMOS):
            found["mos"] += 1
        elif kind == "X" and model == RHIGH:
            found["rhigh"] += 1
        elif kind == "X" and model == CMIM:
            found["capacitors"] += 1
        elif not (kind == "X" and model in TIES):
            raise ngspice.SimulationError(f"{path}: can't read '{line.strip()}' in {cell}")
    return found


def timed(netlists, folder, params=None, options=None, flat=False):
    """Seconds of one unit at tt on one thread."""
    start = time.perf_counter()
    ngspice.run(DECK, netlists, ngspice.corner("tt"), folder, params=params, options=options, flat=flat)
    return time.perf_counter() - start


def measure(netlist, others, folder):
    """Counts the devices of NETLIST and times a unit of bsamp on it. A netlist of the whole bsamp (extracted, so
    flat) runs alone; one of bsamp_core runs inside the schematics in OTHERS."""
    text = Path(netlist).read_text().lower() if Path(netlist).is_file() else ""
    whole = ".subckt bsamp " in text and ".subckt bsamp_core " not in text
    found = count(netlist, "bsamp" if whole else CELL)
    found["unit_time_s"] = timed([netlist] if whole else [netlist] + list(others), folder, flat=whole)
    return found
