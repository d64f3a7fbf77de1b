"""Figures of the second cut from the threshold bench: on the schematic of bsamp and on the extracted bsamp."""

import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice
from .coupling import CHAIN, SUPPLIES, named, net_total, pair

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/threshold.sp"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
STATES = ("high", "low")
FIGURES = ("vth_rest", "vth_release", "va", "vi", "vm", "vx", "nw", "vout", "idd")
LOW_MV, HIGH_MV = 25, 60        # the threshold row
TARGET_LOW_MV, TARGET_HIGH_MV = 30, 42
CURRENT_LIMIT_UA = 300


def names(state):
    return [f"{figure}_{state}_{'ua' if figure == 'idd' else 'mv'}" for figure in FIGURES]


def figures(log):
    """The bench's figures of each state, keyed by state and figure, read strictly from its log."""
    found = {}
    for state in STATES:
        found[state] = dict(zip(FIGURES, ngspice.read_printed(log, names(state))))
    return found


LOW_SUPPLY = "tt at 0.9 V"     # the corner of the detect Monte Carlo, without its mismatch


def corner(name):
    if isinstance(name, ngspice.Corner):
        return name
    if name == LOW_SUPPLY:
        typical = ngspice.corner("tt")
        return ngspice.Corner(LOW_SUPPLY, typical.process, typical.temp, 0.9, typical.res, typical.cap)
    return ngspice.corner(name)


def run(netlists, corner_name, folder, flat=False):
    """The bench's figures, and the seconds that the run took."""
    start = time.perf_counter()
    found = figures(ngspice.run(BENCH, netlists, corner(corner_name), folder, flat=flat))
    found["seconds"] = time.perf_counter() - start
    return found


def cells(netlist_folder):
    """The schematic netlists of bsamp; each must exist."""
    netlist_folder = Path(netlist_folder)
    found = [netlist_folder / "bsamp.spice", netlist_folder / "bsamp_core.spice", netlist_folder / "bsamp_vgen.spice"]
    return existing(found)


def existing(found):
    for path in found:
        if not path.is_file():
            raise ngspice.SimulationError(f"{path}: no such netlist")
    return found


def commit():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def study(netlist_folder, extracted, folder, jobs):
    """Runs the threshold bench on the schematic and on the flat extracted netlist of bsamp, JOBS at a time, and
    returns the results by kind and corner."""
    folder = Path(folder)
    schematic, extracted = cells(netlist_folder), existing([Path(extracted)])
    runs = [(kind, name, netlists) for kind, netlists in (("extracted", extracted), ("schematic", schematic)) for name in CORNERS + (LOW_SUPPLY,)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run(item[2], item[1], folder / item[0] / item[1].replace(" ", "_"), item[0] == "extracted"), runs))
    found = {}
    for (kind, corner, _), result in zip(runs, results):
        found.setdefault(kind, {})[corner] = result
    return found


def worst(found, kind):
    """Least and greatest threshold (rest and release, both states) and the greatest current of KIND, at the row's corners."""
    corners = [name for name in found[kind] if name in CORNERS]
    values = [found[kind][name][state][figure] for name in corners for state in STATES for figure in ("vth_rest", "vth_release")]
    current = max(found[kind][name][state]["idd"] for name in corners for state in STATES)
    return min(values), max(values), current


def table(found, kind):
    lines = ["| Corner | State | Va (mV) | VI (mV) | VM (mV) | VI - VM (mV) | VX (mV) | NW (mV) | Threshold from rest (mV) | Release (mV) | Current (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in found[kind].items():
        for state in STATES:
            row = result[state]
            lines.append(f"| {name} | {state} | {row['va']:.1f} | {row['vi']:.1f} | {row['vm']:.1f} | {row['vi'] - row['vm']:+.1f} | "
                         f"{row['vx']:.1f} | {row['nw']:.1f} | {row['vth_rest']:.0f} | {row['vth_release']:.0f} | {row['idd']:.1f} |")
    return lines


def verdict(low, high, current):
    window = "inside" if LOW_MV <= low and high <= HIGH_MV else "outside"
    target = "inside" if TARGET_LOW_MV <= low and high <= TARGET_HIGH_MV else "outside"
    return (f"Thresholds span {low:.0f} to {high:.0f} mV, {window} the row's {LOW_MV} to {HIGH_MV} mV and {target} the target of "
            f"{TARGET_LOW_MV} to {TARGET_HIGH_MV} mV. The greatest current at rest is {current:.1f} uA against {CURRENT_LIMIT_UA} uA.")


def beside(found):
    """The extracted bsamp's figures with the schematic's beside them in parentheses."""
    lines = ["| Corner | State | Va (mV) | VI - VM (mV) | VM (mV) | VX (mV) | NW (mV) | Threshold from rest (mV) | Release (mV) | Current (uA) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    formats = (("va", ".1f"), ("offset", "+.1f"), ("vm", ".1f"), ("vx", ".1f"), ("nw", ".1f"), ("vth_rest", ".0f"), ("vth_release", ".0f"), ("idd", ".1f"))
    for name, result in found["extracted"].items():
        for state in STATES:
            both = [dict(kind[name][state], offset=kind[name][state]["vi"] - kind[name][state]["vm"]) for kind in (found["extracted"], found["schematic"])]
            entries = [f"{both[0][key]:{form}} ({both[1][key]:{form}})" for key, form in formats]
            lines.append(f"| {name} | {state} | " + " | ".join(entries) + " |")
    return lines


def wiring_table(pairs):
    """Wiring capacitance of each chain net of the extracted bsamp, in all and to each supply."""
    lines = ["| Net | Wiring (fF) | " + " | ".join(f"to {supply} (fF)" for supply in SUPPLIES) + " |", "|---|---|" + "---|" * len(SUPPLIES)]
    for net in CHAIN:
        name = named(pairs, net)
        each = [pairs.get(pair(name, named(pairs, supply)), 0.0) for supply in SUPPLIES]
        lines.append(f"| {net} | {net_total(pairs, net):.2f} | " + " | ".join(f"{value:.2f}" for value in each) + " |")
    return lines


BUDGET_S = 2 * 35 * 60      # signoff in CI: 35 minutes on 2 cores


def budget(found, unit_s):
    """Units that the threshold row takes on the extracted bsamp at the row's corners, and the units that the
    budget holds. signoff runs the whole row again for the rfb_short fault, so CI takes twice the first figure."""
    seconds = [found["extracted"][name]["seconds"] for name in CORNERS]
    return sum(seconds) / unit_s, BUDGET_S / unit_s


def report(found, command, cores, unit_s=None, pairs=None, extracted="build/extracted/bsamp.spice"):
    """The generated part of the second-cut report: the figures on the extracted bsamp beside the schematic's, with
    the run that made them, the chain's wiring and the time taken."""
    out = [f"<!-- generated by `{command}` at commit {commit()}; do not edit by hand -->", ""]
    out += ["### Extracted bsamp beside its schematic", ""]
    out += [f"Run: `{command}`, benches/threshold.sp on {extracted} (signoff extract, parasitics rc, flat) and, in "
            f"parentheses, on the schematic netlists build/netlist/bsamp.spice, bsamp_core.spice and bsamp_vgen.spice, at the "
            f"{len(CORNERS)} corners of the row and {LOW_SUPPLY}, on {cores} cores with one ngspice thread each. The verdicts "
            f"below the table are over the row's corners only.", ""]
    out += beside(found) + [""]
    out += ["Extracted: " + verdict(*worst(found, "extracted")), "", "Schematic: " + verdict(*worst(found, "schematic")), ""]
    if pairs is not None:
        out += ["### Wiring of the chain", "",
                f"Run: `python3 -m azomid.coupling {extracted}`. The schematic carries no wiring, so its figures are all 0.", ""]
        out += wiring_table(pairs) + [""]
    if unit_s is not None:
        units, allowed = budget(found, unit_s)
        seconds = [found["extracted"][name]["seconds"] for name in CORNERS]
        out += ["### Time", "",
                f"One transient unit on {extracted} took {unit_s:.2f} s (`azomid unit-time`, run after the figures, when no run of this command shares the cores). "
                f"The threshold bench took {min(seconds):.0f} to {max(seconds):.0f} s a corner on the extracted bsamp, "
                f"{units:.0f} units at the {len(CORNERS)} corners, and signoff runs the row again at every corner for the rfb_short fault, "
                f"{2 * units:.0f} units in all. The runs shared the cores with each other, so these counts are high. "
                f"The budget of 35 minutes on 2 cores holds {allowed:.0f} units of this length.", ""]
    return "\n".join(out)


def write(path, text, name="second-cut"):
    """Puts TEXT between the report's generated markers, leaving the written notes around it."""
    path = Path(path)
    start, end = f"<!-- {name} figures -->", f"<!-- end of {name} figures -->"
    document = path.read_text() if path.is_file() else f"{start}\n{end}\n"
    if document.count(start) != 1 or document.count(end) != 1 or document.index(start) > document.index(end):
        raise ngspice.SimulationError(f"{path}: the markers of the generated figures are missing or out of order")
    head, rest = document.split(start)
    _, tail = rest.split(end)
    path.write_text(f"{head}{start}\n{text}\n{end}{tail}")
    return path


def cores():
    return len(os.sched_getaffinity(0))


# CROSSINGS
# Corners outside the specification's table, run once and outside CI: the passive corner that Va does not
# follow, the skewed processes at both temperatures, and the slow and fast extremes at 0.9 V.
CROSSINGS = (
    ("ss_cold_bcs", "ss", -20.0, 1.0, "bcs"),
    ("ss_hot_bcs", "ss", 85.0, 1.0, "bcs"),
    ("ff_cold_wcs", "ff", -20.0, 1.0, "wcs"),
    ("ff_hot_wcs", "ff", 85.0, 1.0, "wcs"),
    ("sf_cold", "sf", -20.0, 1.0, "typ"),
    ("sf_hot", "sf", 85.0, 1.0, "typ"),
    ("fs_cold", "fs", -20.0, 1.0, "typ"),
    ("fs_hot", "fs", 85.0, 1.0, "typ"),
    ("ss_cold_0v9", "ss", -20.0, 0.9, "wcs"),
    ("ff_hot_0v9", "ff", 85.0, 0.9, "bcs"),
)


def crossings(netlist_folder, folder, jobs):
    schematic = cells(netlist_folder)
    corners = [ngspice.Corner(name, process, temp, vdd, passive, passive) for name, process, temp, vdd, passive in CROSSINGS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run(schematic, item, Path(folder) / item.name), corners))
    return {"crossings": dict(zip((item.name for item in corners), results))}, corners


def misses(found, kind):
    """Crossings whose threshold, from rest or at release in either state, lies outside the row."""
    out = []
    for name, result in found[kind].items():
        values = [result[state][figure] for state in STATES for figure in ("vth_rest", "vth_release")]
        if min(values) < LOW_MV or max(values) > HIGH_MV:
            out.append((name, min(values), max(values)))
    return out


def crossings_report(found, corners, command, cores):
    out = [f"<!-- generated by `{command}` at commit {commit()}; do not edit by hand -->", "",
           "# Threshold of bsamp at the crossings", "",
           f"The threshold bench (benches/threshold.sp) on the schematic of bsamp at corners outside the specification's table, "
           f"run once and outside CI by `{command}` on {cores} cores. MOS, passive section and temperature of each:", "",
           "| Crossing | MOS | rhigh, cmim | Temperature (C) | VDD (V) |", "|---|---|---|---|---|"]
    out += [f"| {item.name} | {item.process} | {item.res} | {item.temp:g} | {item.vdd:g} |" for item in corners]
    out += [""] + table(found, "crossings") + [""]
    missed = misses(found, "crossings")
    if missed:
        out += ["These crossings leave the threshold row's window of 25 to 60 mV:", ""]
        out += [f"- {name}: {low:.0f} to {high:.0f} mV" for name, low, high in missed]
    else:
        out += ["Every crossing lies inside the threshold row's window of 25 to 60 mV."]
    return "\n".join(out) + "\n"
