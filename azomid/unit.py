"""The transient unit that the CI time line is counted in, and the size of the netlist it ran on."""

import math
import re
import time
from pathlib import Path

from . import ngspice
from .topology import CMIM, NMOS, PMOS, RHIGH

DECK = Path(__file__).resolve().parents[1] / "benches/unit_time.sp"
REFERENCE = Path(__file__).resolve().parents[1] / "benches/unit_reference.sp"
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


def timed(netlists, folder, params=None, options=None, flat=False, deck=DECK):
    """Seconds of one unit at tt on one thread."""
    start = time.perf_counter()
    ngspice.run(deck, netlists, ngspice.corner("tt"), folder, params=params, options=options, flat=flat)
    return time.perf_counter() - start


def measure(netlist, others, folder):
    """Counts the devices of NETLIST and times a unit of bsamp on it. A netlist of the whole bsamp (extracted, so
    flat) runs alone; one of bsamp_core runs inside the schematics in OTHERS."""
    text = Path(netlist).read_text().lower() if Path(netlist).is_file() else ""
    whole = ".subckt bsamp " in text and ".subckt bsamp_core " not in text
    found = count(netlist, "bsamp" if whole else CELL)
    found["reference_time_s"] = timed([], f"{folder}_reference", deck=REFERENCE)
    found["unit_time_s"] = timed([netlist] if whole else [netlist] + list(others), folder, flat=whole)
    return found


# COUNT OF TRANSIENT UNITS

UNIT_NS = 60e9 / 433e6          # 60 carrier cycles, 138.57 ns
OP_UNITS = 0.025                # an operating point, as Transient unit time and the CI budget counts the vgen bench
DC_UNITS = 0.1                  # a DC sweep, as it counts the dcbias bench's two curves
TARGET_UNITS = 450
GATE_UNITS = 600
MISS_ROW = "azomid:miss:ci_count"

_SIMULATED = re.compile(r"^simulated: (?:(?P<end>end)|(?P<plot>[a-z]+)(?P<index>\d*)(?: (?P<ns>\S+) ns)?)\s*$")


class CountError(Exception):
    pass


def run_units(folder):
    """Transient units that one signoff run simulated, from the lines with which each deck lists its plots."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise CountError(f"{folder}: no run.log")
    text = log.read_text(errors="replace")

    units, trans, ended = 0.0, 0, False
    for line in text.splitlines():
        if not line.startswith("simulated:"):
            continue
        match = _SIMULATED.match(line.strip())
        if match is None or ended:
            raise CountError(f"{folder}: can't read '{line.strip()}'")
        if match["end"]:
            ended = True
            continue
        kind, ns = match["plot"], match["ns"]
        if kind == "tran" and ns is not None:
            try:
                value = float(ns)
            except ValueError:
                raise CountError(f"{folder}: can't read '{line.strip()}'") from None
            if not math.isfinite(value) or value < 0:
                raise CountError(f"{folder}: '{line.strip()}' is no simulated time")
            units += value / UNIT_NS
            trans += 1
        elif kind == "op" and ns is None:
            units += OP_UNITS
        elif kind == "dc" and ns is None:
            units += DC_UNITS
        elif not (kind == "const" and ns is None):
            raise CountError(f"{folder}: can't count '{line.strip()}'")

    # A plot that a deck destroyed would be missed, so ngspice's own count of transient starts must agree
    if not ended:
        raise CountError(f"{folder}: the run was cut short, or its deck lists no plots")
    started = text.count("Initial Transient Solution")
    if started != trans:
        raise CountError(f"{folder}: {trans} transients listed where ngspice started {started}")
    return units


def _runs(root):
    """Every run folder of a signoff run, each with the line it is counted under."""
    root = Path(root)
    found = []
    for deck in sorted(root.glob("spec/*/*/**/run.sp")):
        bench, corner = deck.relative_to(root).parts[1:3]
        found.append((f"spec {bench} {corner}", deck.parent))
    for deck in sorted(root.glob("faults/*/run/spec/*/*/**/run.sp")):
        found.append((f"fault {deck.relative_to(root).parts[1]}", deck.parent))
    return found


def tally(root):
    """Units a line, sorted, from signoff's run folders under ROOT (build/signoff/NAME)."""
    root = Path(root)
    if not (root / "spec").is_dir():
        raise CountError(f"{root}: no spec folder, so signoff's spec check did not run there")
    found = {}
    for line, folder in _runs(root):
        found[line] = found.get(line, 0.0) + run_units(folder)
    if not any(line.startswith("spec ") for line in found):
        raise CountError(f"{root}: no run of a bench under spec")
    return dict(sorted(found.items(), key=lambda item: (item[0].startswith("fault "), item[0])))


def counted(total):
    """The count that the gate reads: the total rounded up to a whole unit."""
    return math.ceil(round(total, 6))


def pending_reason(path, key=MISS_ROW):
    """The reason of KEY's row in the pending list, or None where there is no such row."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path}: no pending list")
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0] == key:
            return words[1].strip() if len(words) > 1 else ""
    return None


def gate(count, reason):
    """Whether CI passes on COUNT units, given the reason of the ci_count row (None where it is not listed)."""
    if count > GATE_UNITS:
        return False, f"{count} units, above the gate of {GATE_UNITS}"
    if count > TARGET_UNITS:
        if reason is None:
            return False, f"{count} units, above the target of {TARGET_UNITS}, and signoff/pending does not list {MISS_ROW}"
        if not re.search(rf"(?<![\d.]){count} units\b", reason):
            return False, f"{count} units, above the target of {TARGET_UNITS}, and the reason of {MISS_ROW} does not name '{count} units'"
        return True, f"{count} units, above the target of {TARGET_UNITS} and listed as {MISS_ROW}"
    if reason is not None:
        return False, f"{count} units, within the target of {TARGET_UNITS}, so {MISS_ROW} must leave signoff/pending"
    return True, f"{count} units, within the target of {TARGET_UNITS}"
