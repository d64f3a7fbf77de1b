"""Where the detect yield goes: each state's threshold from rest and rest distance on the extracted bsamp at tt and
0.9 V, nominal, with an offset planted at MA1's gate, and with one mismatch draw of one device at a time."""

import csv
import hashlib
import json
import math
import queue
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import design, mismatch, ngspice, second_cut
from .topology import CELLS, NMOS, PMOS, RHIGH, TOP, TOP_PORTS

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build/extracted/bsamp.spice"
SIZING = ROOT / "design/bsamp.toml"
BENCH = ROOT / "benches/threshold_fine.sp"
SWEEP = ROOT / "benches/ma1_switching.sp"
BUILD = ROOT / "build/detect_study"
WORK = BUILD / "work"
TABLE = ROOT / "tests/cases/detect/where.csv"
REPORT = ROOT / "doc/reports/detect_mc.md"
BEGIN, END = "<!-- where the yield goes -->", "<!-- end where the yield goes -->"
MADE_BY = "# made by azomid detect-study at "
CORNER = second_cut.LOW_SUPPLY

STATES = ("high", "low")
STEP_Q = 1                      # bisection step, in quarters of a mV
FLOOR_Q, CEILING_Q = 20, 600    # bracket ends, 5 and 150 mV
NOMINAL_BRACKET_Q = (100, 164)  # 25 to 41 mV
FIRST_WIDTH_Q = 16              # offset rows, before a slope is known
WIDTH_Q = 8                     # device rows, around the threshold the rest distance predicts
DRIFT_MV = 0.25                 # VI's largest drift over the last 100 ns of a rest run
NO_REST = "no rest in this state"
CYCLES = 50

OFFSETS_MV = (-10.0, -5.0, 5.0, 10.0)
MOS = (("bsamp_core", "ma1n"), ("bsamp_core", "ma1p"), ("bsamp_vgen", "mrn"), ("bsamp_vgen", "mrp"),
       ("bsamp_vgen", "mrn0"), ("bsamp_vgen", "mrp0"), ("bsamp_core", "msp"), ("bsamp_core", "msn"),
       ("bsamp_core", "ma2n"), ("bsamp_core", "ma2p"), ("bsamp_core", "ma3n"), ("bsamp_core", "ma3p"),
       ("bsamp_core", "mb1n"), ("bsamp_core", "mb1p"))
RESISTORS = (("bsamp_core", "rb"), ("bsamp_core", "rfb"), ("bsamp_vgen", "rgh"), ("bsamp_vgen", "rgl"))
DRAWS = ("delvto", "dl", "dw")
MA1 = ("ma1n", "ma1p")

COLUMNS = ("device", "draw", "scope", "instances", "sigmas", "move", "unit",
           "threshold_high_mv", "bracket_high", "rest_high_mv", "vi_vm_high_mv",
           "threshold_low_mv", "bracket_low", "rest_low_mv", "vi_vm_low_mv",
           "vsw1_mv", "vx_sw1_mv", "nw_sw1_mv", "runs")


class DetectStudyError(ngspice.SimulationError):
    pass


class CachedOnly(Exception):
    pass


# NETLIST

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def value(text):
    match = _NUMBER.match(text.strip())
    if match is None:
        raise DetectStudyError(f"{text!r} is not a SPICE number")
    return float(match[1]) * _SCALE.get((match[2] or "").lower(), 1.0)


@dataclass(frozen=True)
class Instance:
    line: int
    name: str
    nets: tuple
    model: str
    params: dict = field(hash=False)


def base(net):
    """The net that a piece belongs to (xcore_vi__label5xt6 is a piece of xcore_vi)."""
    return net.split("__", 1)[0]


def instances(text):
    found = []
    for number, line in enumerate(text.split("\n")):
        words = line.split()
        if not words or words[0][0].upper() != "X":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if len(positional) < 2:
            raise DetectStudyError(f"line {number + 1}: {line!r} is not an instance with nets and a model")
        found.append(Instance(number, words[0], tuple(positional[:-1]), positional[-1], params))
    return found


def flat_net(cell, net):
    """The name of a cell's net in the flat extracted bsamp: nets of the top cell keep their name if they are ports
    and are lower case otherwise, and a cell's own nets carry its instance's name."""
    ports, _ = CELLS[cell]
    instance = next(device for device in TOP if device.model == cell)
    if net in ports:
        top = instance.nets[ports.index(net)]
        return top if top in TOP_PORTS else top.lower()
    return f"x{instance.name}_{net.lower()}"


def device_of(cell, name):
    _, devices = CELLS[cell]
    found = [device for device in devices if device.name == name]
    if not found:
        raise DetectStudyError(f"{name} is not a device of {cell}")
    return found[0]


def pieces(text, cell, name, sizes):
    """The instances of the flat netlist that make up a device: its fingers, or a resistor's segments."""
    device = device_of(cell, name)
    size = sizes[cell][name]
    nets = [flat_net(cell, net) for net in device.nets]
    if device.model in (NMOS, PMOS):
        count, width, length = size["ng"], size["w"] / size["ng"], size["l"]

        def fits(item):
            if len(item.nets) != 4:
                return False
            drain, gate, source, bulk = (base(net) for net in item.nets)
            return base(gate) == nets[1] and {drain, source} == {nets[0], nets[2]} and bulk == nets[3]
    elif device.model == RHIGH:
        count, width, length = size["segments"], size["w"], size["l"] / size["segments"]

        def fits(item):
            return len(item.nets) == 3 and {base(item.nets[0]), base(item.nets[1])} == {nets[0], nets[1]}
    else:
        raise DetectStudyError(f"{name} is a {device.model}, which the study does not move")

    found = []
    for item in instances(text):
        if item.model != device.model or not fits(item):
            continue
        try:
            drawn = (value(item.params["w"]) * 1e6, value(item.params["l"]) * 1e6)
        except KeyError as missing:
            raise DetectStudyError(f"{item.name}: no {missing.args[0]}= on the instance line") from None
        if math.isclose(drawn[0], width, rel_tol=1e-6) and math.isclose(drawn[1], length, rel_tol=1e-6):
            found.append(item)
    if len(found) != count:
        raise DetectStudyError(f"{name}: found {len(found)} instances of {width:g}/{length:g} um on {', '.join(nets)} in the netlist, "
                               f"where the sizing gives {count}")
    return found


# DRAWS

@dataclass(frozen=True)
class Row:
    device: str     # a device, "nominal" or "ma1" for the planted offset
    draw: str       # none, offset, delvto, dl, dw or r
    scope: str      # finger, device, or "" for the nominal row
    sigmas: float   # the move in sigmas, or the planted offset in mV
    cell: str = ""

    @property
    def key(self):
        if self.draw == "none":
            return "nominal"
        return f"{self.device}_{self.draw}_{self.scope}_{self.sigmas:+g}".replace("+", "p").replace("-", "m")


NOMINAL = Row("nominal", "none", "", 0.0)


def rows(sizes):
    """Every row of the study, nominal first, then the planted offsets, the MOS draws and the resistors."""
    found = [NOMINAL] + [Row("ma1", "offset", "device", offset) for offset in OFFSETS_MV]
    for cell, name in MOS:
        scopes = ("device", "finger") if sizes[cell][name]["ng"] > 1 else ("device",)
        for draw in DRAWS:
            for scope in scopes:
                for sigmas in (-1.0, 1.0):
                    found.append(Row(name, draw, scope, sigmas, cell))
    for cell, name in RESISTORS:
        for sigmas in (-1.0, 1.0):
            found.append(Row(name, "r", "device", sigmas, cell))
    return found


def priority(row):
    """The order in which rows are run, so that a study cut short has the rows that move the most: the device draws
    of MA1, the replica and the sub amplifier, the resistors, then the dw draws, the later stages and the fingers."""
    early = row.device in MA1 + ("mrn", "mrp", "mrn0", "mrp0", "msp", "msn")
    if row.draw == "r":
        return 1
    if row.scope == "device":
        if early:
            return 2 if row.draw == "dw" else 0
        return 5 if row.draw == "dw" else 3
    return 4 if early else 5


def mos_sigma(coefficients, model, draw, width_um, length_um):
    """One sigma of a draw on one instance: delvto in V, dw and dl in m."""
    if draw == "delvto":
        return coefficients[model].delvto / math.sqrt(width_um * length_um)
    if draw == "dw":
        return coefficients[model].dw
    if draw == "dl":
        return coefficients[model].dl
    raise DetectStudyError(f"{draw!r} is not a draw of a MOS device")


_SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)


def resistor_coefficients(kit=ngspice.KIT, corner_file=None):
    """smm_rsh (% um), smm_w and smm_l (um^1.5) of rhigh, from the file that cornerRES.lib's res_typ_mismatch includes."""
    corner_file = Path(corner_file) if corner_file else ngspice.kit_root(kit) / "libs.tech/ngspice/models/cornerRES.lib"
    try:
        lines = corner_file.read_text().splitlines()
    except FileNotFoundError:
        raise DetectStudyError(f"{corner_file}: no such corner library") from None
    inside, included = False, None
    for line in lines:
        words = line.split()
        if _SECTION.match(line) and words[1].lower() == "res_typ_mismatch":
            inside = True
        elif inside and words and words[0].lower() == ".endl":
            break
        elif inside and words and words[0].lower() == ".include":
            included = corner_file.parent / words[1].strip("'\"")
    if included is None:
        raise DetectStudyError(f"{corner_file}: no section res_typ_mismatch that includes a model file")
    try:
        text = included.read_text()
    except FileNotFoundError:
        raise DetectStudyError(f"{included}: no such resistor model file") from None

    block = re.search(r"^\.subckt\s+rhigh\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if block is None:
        raise DetectStudyError(f"{included}: no subcircuit rhigh")
    found = {}
    for name in ("smm_rsh", "smm_w", "smm_l"):
        matches = re.findall(rf"^\+?\s*{name}\s*=\s*(\S+)", block[1], re.IGNORECASE | re.MULTILINE)
        if len(matches) != 1:
            raise DetectStudyError(f"{included}: rhigh gives {name} {len(matches)} times")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise DetectStudyError(f"{included}: rhigh's {name} = {matches[0]!r} can't be parsed") from None
        if not math.isfinite(found[name]) or found[name] < 0:
            raise DetectStudyError(f"{included}: rhigh's {name} = {matches[0]} is not a sigma")
    return found


def resistor_sigma(coefficients, width_um, length_um):
    """One sigma of a resistor's value, relative: the sheet term and the width and length terms of r3_cmc's local
    variation in quadrature, on the drawn width and length."""
    sheet = 0.01 * coefficients["smm_rsh"] / math.sqrt(width_um * length_um)
    width = coefficients["smm_w"] / math.sqrt(length_um) / width_um
    length = coefficients["smm_l"] / math.sqrt(width_um) / length_um
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


@dataclass(frozen=True)
class Plan:
    """The edits of one row: gate sources (instance, volts added to what the gate sees), sizes (instance, w or l,
    metres), resistors in series or in parallel (instance, ohms) and the move in the row's unit."""
    gates: tuple = ()
    sizes: tuple = ()
    series: tuple = ()
    parallel: tuple = ()
    move: float = 0.0
    unit: str = ""
    instances: int = 0      # fingers or segments of the device moved


def plan(row, text, sizes, coefficients, resistance=None, resistor_kit=None):
    """What a row changes in the netlist, and its move. RESISTANCE gives a resistor instance's nominal ohms."""
    if row.draw == "none":
        return Plan()
    if row.draw == "offset":
        # the gates see VI less the offset, so a positive offset raises MA1's switching point by the offset
        fingers = [item for name in MA1 for item in pieces(text, "bsamp_core", name, sizes)]
        return Plan(gates=tuple((item.name, -row.sigmas * 1e-3) for item in fingers), move=row.sigmas, unit="mV", instances=len(fingers))

    found = pieces(text, row.cell, row.device, sizes)
    model = device_of(row.cell, row.device).model
    if row.draw == "r":
        width, length = value(found[0].params["w"]) * 1e6, value(found[0].params["l"]) * 1e6
        relative = resistor_sigma(resistor_kit, width, length)
        if resistance is None:
            raise DetectStudyError(f"{row.device}: no nominal resistance to move")
        # A lower value takes a resistor in parallel, because a negative one in series leaves a node whose
        # capacitance it makes unstable, and the transient stops with a time step too small.
        if row.sigmas > 0:
            edits = {"series": tuple((item.name, row.sigmas * relative * resistance(item)) for item in found)}
        else:
            shrink = -row.sigmas * relative
            edits = {"parallel": tuple((item.name, resistance(item) * (1 - shrink) / shrink) for item in found)}
        return Plan(**edits, move=row.sigmas * 100 * relative, unit="%", instances=len(found))

    chosen = found if row.scope == "device" else found[:1]
    first_width, first_length = value(found[0].params["w"]) * 1e6, value(found[0].params["l"]) * 1e6
    one = mos_sigma(coefficients, model, row.draw, first_width, first_length)
    if row.draw == "delvto":
        # a positive delvto raises |VT| of both types, so an NMOS gate sees VG - delvto and a PMOS gate VG + delvto
        sign = -1.0 if model == NMOS else 1.0
        gates = []
        for item in chosen:
            width, length = value(item.params["w"]) * 1e6, value(item.params["l"]) * 1e6
            gates.append((item.name, sign * row.sigmas * mos_sigma(coefficients, model, "delvto", width, length)))
        return Plan(gates=tuple(gates), move=row.sigmas * one * 1e3, unit="mV", instances=len(found))
    key = "w" if row.draw == "dw" else "l"
    edits = tuple((item.name, key, value(item.params[key]) + row.sigmas * one) for item in chosen)
    return Plan(sizes=edits, move=row.sigmas * one * 1e9, unit="nm", instances=len(found))


def apply(text, edits, force=False):
    """The netlist with a row's edits, and with VFORCE from VI to ground when FORCE."""
    lines = text.split("\n")
    by_name = {item.name: item for item in instances(text)}
    extra = []
    for name, volts in edits.gates:
        item = by_name[name]
        gate = item.nets[1]
        words = lines[item.line].split()
        words[2] = f"{gate}_plant_{name}"
        lines[item.line] = " ".join(words)
        extra.append(f"VPLANT_{name} {gate}_plant_{name} {gate} {volts:.9g}")
    for name, key, metres in edits.sizes:
        item = by_name[name]
        words = lines[item.line].split()
        words = [f"{key}={metres:.9g}" if word.lower().startswith(f"{key}=") else word for word in words]
        lines[item.line] = " ".join(words)
    for name, ohms in edits.series:
        item = by_name[name]
        words = lines[item.line].split()
        words[2] = f"{item.nets[1]}_plant_{name}"
        lines[item.line] = " ".join(words)
        extra.append(f"RPLANT_{name} {item.nets[1]}_plant_{name} {item.nets[1]} {ohms:.9g}")
    for name, ohms in edits.parallel:
        item = by_name[name]
        extra.append(f"RPLANT_{name} {item.nets[0]} {item.nets[1]} {ohms:.9g}")
    if force:
        extra.append("VFORCE xcore_vi 0 0.5")
    ends = [number for number, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise DetectStudyError(f"the netlist has {len(ends)} .ends lines, where one subcircuit was expected")
    return "\n".join(lines[:ends[0]] + extra + lines[ends[0]:])


# RUNS

class Runner:
    """Runs the decks of the study, each in a folder of its own worker, and caches the figures of every run under
    FOLDER by a digest of the deck, the edited netlist, the parameters and the corner, so that a rerun repeats nothing."""

    def __init__(self, extracted=EXTRACTED, sizing=SIZING, folder=BUILD, work=WORK, jobs=3, log=print, cached_only=False):
        self.extracted, self.sizing = Path(extracted), Path(sizing)
        try:
            self.text = self.extracted.read_text()
        except FileNotFoundError:
            raise DetectStudyError(f"{self.extracted}: no such netlist; `make extract` writes it") from None
        self.sizes = {cell: design.load(self.sizing, cell) for cell in ("bsamp_core", "bsamp_vgen")}
        self.corner = second_cut.corner(CORNER)
        self.coefficients = mismatch.coefficients()
        self.folder = Path(folder)
        self.jobs = jobs
        self.log = log
        self.cached_only = cached_only
        self.idle = queue.Queue()
        for number in range(jobs):
            self.idle.put(Path(work) / f"worker{number}")
        self.ohms = {}
        self.resistor_kit = None
        self.plans = {}

    def simulate(self, deck, netlist_text, params, names):
        """The NAMES that the deck printed, from the cache or from a run."""
        deck = Path(deck)
        digest = hashlib.sha256()
        for part in (deck.read_text(), netlist_text, json.dumps(params, sort_keys=True), repr(self.corner), " ".join(names)):
            digest.update(part.encode() + b"\0")
        path = self.folder / "runs" / f"{digest.hexdigest()[:20]}.json"
        if path.is_file():
            return json.loads(path.read_text())
        if self.cached_only:
            raise CachedOnly()
        folder = self.idle.get()
        try:
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder.parent / f"{folder.name}.spice"
            netlist.write_text(netlist_text)
            text = ngspice.run(deck, [netlist], self.corner, folder / "run", params=params, flat=True)
        finally:
            self.idle.put(folder)
        found = dict(zip(names, ngspice.read_printed(text, names)))
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(found))
        return found

    def resistance(self, item):
        """The nominal ohms of one rhigh instance, from an operating point of its own line."""
        line = self.text.split("\n")[item.line].split()
        geometry = " ".join(word for word in line[1:] if "=" in word)
        if geometry not in self.ohms:
            circuit = "\n".join([f"* {item.name} alone"] + ngspice.header(self.corner) + ["vtest a 0 0.1", f"xr a 0 0 {item.model} {geometry}"])
            path = self.folder / "ohms" / f"{hashlib.sha256(circuit.encode()).hexdigest()[:20]}.json"
            if not path.is_file():
                folder = self.idle.get()
                try:
                    text = ngspice.run_control(folder / "ohms", circuit, "op\nlet r = -0.1 / i(vtest)\nprint r")
                finally:
                    self.idle.put(folder)
                ohms, = ngspice.read_printed(text, ["r"])
                if ohms <= 0:
                    raise DetectStudyError(f"{item.name}: the operating point gives {ohms:g} ohm")
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps({"ohms": ohms}))
            self.ohms[geometry] = json.loads(path.read_text())["ohms"]
        return self.ohms[geometry]

    def plan(self, row):
        if row.key not in self.plans:
            if row.draw == "r" and self.resistor_kit is None:
                self.resistor_kit = resistor_coefficients()
            self.plans[row.key] = plan(row, self.text, self.sizes, self.coefficients, self.resistance, self.resistor_kit)
        return self.plans[row.key]

    def rest(self, row, state):
        """VI, VM and Va at the state's rest, in V and mV, and whether the state holds: VOUT ends on the state's side
        and VI drifts no more than DRIFT_MV over the last 100 ns."""
        names = ["vi_rest_v", "vm_rest_v", "va_rest_mv", "vout_rest_v", "vi_drift_mv"]
        found = self.simulate(BENCH, apply(self.text, self.plan(row)), {"rest": 1, "high": int(state == "high")}, names)
        side = (found["vout_rest_v"] < self.corner.vdd / 2) == (state == "high")
        return dict(found, holds=side and abs(found["vi_drift_mv"]) <= DRIFT_MV)

    def sweep(self, row):
        """MA1's switching point, and VX and NW there, in V."""
        return self.simulate(SWEEP, apply(self.text, self.plan(row), force=True), {}, ["vsw1_v", "vx_sw1_v", "nw_sw1_v"])

    def carrier(self, row, state, quarters):
        """Whether VOUT toggles in each of the last 20 cycles of a run from the state's rest at QUARTERS/4 mV."""
        vi0 = self.rest(row, state)["vi_rest_v"]
        params = {"rest": 0, "amp": f"{quarters / 4000:.6g}", "vi0": f"{vi0:.9g}", "cycles": CYCLES}
        found, = self.simulate(BENCH, apply(self.text, self.plan(row)), params, ["toggles"]).values()
        if found not in (0.0, 1.0):
            raise DetectStudyError(f"{row.key}, {state} state, {quarters / 4:g} mV: the deck printed toggles = {found:g}")
        return found == 1.0


# BISECTION

@dataclass
class Threshold:
    quarters: int
    runs: int
    bracket: str    # "" inside the bracket, or the bracket end that the search reached

    @property
    def mv(self):
        return self.quarters / 4


def bisect(toggles, low, high, floor=FLOOR_Q, ceiling=CEILING_Q, step=STEP_Q):
    """The least amplitude, in quarters of a mV, that toggles, to STEP. The bracket's ends are run only once the
    search has narrowed to them; an end that fails moves the bracket by its width, to at most CEILING or at least
    FLOOR, where the search stops and says so."""
    if not (floor <= low < high <= ceiling):
        raise DetectStudyError(f"the bracket {low / 4:g} to {high / 4:g} mV is not inside {floor / 4:g} to {ceiling / 4:g} mV")
    known = {}

    def judge(quarters):
        if quarters not in known:
            known[quarters] = bool(toggles(quarters))
        return known[quarters]

    width = high - low
    while True:
        if high - low > step:
            middle = (low + high) // 2
            if judge(middle):
                high = middle
            else:
                low = middle
            continue
        if not judge(high):
            if high >= ceiling:
                return Threshold(ceiling, len(known), f"nothing up to {ceiling / 4:g} mV toggles")
            low, high = high, min(high + width, ceiling)
            width *= 2
            continue
        if judge(low):
            if low <= floor:
                return Threshold(floor, len(known), f"{floor / 4:g} mV already toggles")
            low, high = max(low - width, floor), low
            width *= 2
            continue
        return Threshold(high, len(known), "")


def grid(mv):
    return int(round(mv * 4))


# STUDY

@dataclass
class Result:
    row: Row
    plan: Plan
    sweep: dict
    rests: dict
    thresholds: dict

    def distance(self, state):
        return 1e3 * (self.rests[state]["vi_rest_v"] - self.sweep["vsw1_v"])

    def vi_vm(self, state):
        return 1e3 * (self.rests[state]["vi_rest_v"] - self.rests[state]["vm_rest_v"])


def predict(nominal, slope, state, distance):
    """The threshold that the rest distance predicts: along SLOPE, in mV per mV of the distance's magnitude, or in
    proportion to the nominal rest distance while no slope is known."""
    threshold, rest = nominal.thresholds[state].mv, nominal.distance(state)
    if slope is None:
        return threshold * distance / rest
    return threshold + slope * (abs(distance) - abs(rest))


def fit(results, state="high"):
    """The slope of a state's threshold against the magnitude of its rest distance over the nominal and
    planted-offset rows. The high state's slope serves both, since the low state's threshold need not follow its
    distance: where the high state holds more strongly, a carrier flips the loop into it once and VOUT stays."""
    results = [result for result in results if result.rests[state]["holds"]]
    if len(results) < 3:
        raise DetectStudyError("fewer than three offset rows to fit a slope to")
    distances = [abs(result.distance(state)) for result in results]
    thresholds = [result.thresholds[state].mv for result in results]
    return float(np.polyfit(distances, thresholds, 1)[0])


def study(runner, only=None):
    """Runs every row (or those whose key is in ONLY) and returns their results in the order of the rows, with the
    keys of rows that have no result."""
    every = rows(runner.sizes)
    unknown = sorted(set(only or ()) - {row.key for row in every})
    if unknown:
        raise DetectStudyError(f"no such row: {', '.join(unknown)}")
    wanted = [NOMINAL] + [row for row in every[1:] if only is None or row.key in only]
    done, missing = {}, []
    started = time.perf_counter()

    def one(row, centre=None, width=None, slope=None, nominal=None):
        try:
            sweep = runner.sweep(row)
            rests = {state: runner.rest(row, state) for state in STATES}
            thresholds = {}
            for state in STATES:
                distance = 1e3 * (rests[state]["vi_rest_v"] - sweep["vsw1_v"])
                if not rests[state]["holds"]:
                    thresholds[state] = Threshold(0, 0, NO_REST)
                    continue
                if centre is not None:
                    low, high = centre
                else:
                    middle = grid(predict(nominal, slope, state, distance)) if nominal.rests[state]["holds"] else grid(30)
                    middle = min(max(middle, FLOOR_Q + width // 2), CEILING_Q - width // 2)
                    low, high = middle - width // 2, middle + width // 2
                thresholds[state] = bisect(lambda quarters: runner.carrier(row, state, quarters), low, high)
        except CachedOnly:
            missing.append(row.key)
            return None
        except ngspice.SimulationError as error:
            # one row's failure is listed and the others go on, since a study takes hours
            runner.log(f"{row.key}: failed: {error}")
            missing.append(f"{row.key} ({error})")
            return None
        result = Result(row, runner.plan(row), sweep, rests, thresholds)
        done[row.key] = result
        runner.log(f"{row.key}: " + ", ".join(f"{state} {result.thresholds[state].mv:.2f} mV ({result.thresholds[state].runs} runs), "
                                              f"rest distance {result.distance(state):+.2f} mV, VI - VM {result.vi_vm(state):+.2f} mV" for state in STATES)
                   + f", {time.perf_counter() - started:.0f} s")
        return result

    nominal = one(NOMINAL, centre=NOMINAL_BRACKET_Q)
    if nominal is None:
        raise DetectStudyError(f"the nominal row has no result: {missing[0]}")

    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        offsets = [row for row in wanted if row.draw == "offset"]
        list(pool.map(lambda row: one(row, width=FIRST_WIDTH_Q, nominal=nominal), offsets))
        fitted = [nominal] + [done[row.key] for row in offsets if row.key in done]
        slope = fit(fitted) if sum(result.rests["high"]["holds"] for result in fitted) >= 3 else None
        others = sorted((row for row in wanted if row.draw not in ("none", "offset")), key=priority)
        list(pool.map(lambda row: one(row, width=WIDTH_Q, slope=slope, nominal=nominal), others))
    return [done[row.key] for row in wanted if row.key in done], missing


# TABLE FILE

def _shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def write(path, results, commit, command, extracted=EXTRACTED):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.write(f"{MADE_BY}{commit} ({command}); ngspice on {_shown(extracted)} at tt and 0.9 V, nominal models\n")
        table = csv.writer(file, lineterminator="\n")
        table.writerow(COLUMNS)
        for result in results:
            row = result.row
            fields = [row.device, row.draw, row.scope, result.plan.instances, f"{row.sigmas:g}", f"{result.plan.move:.6g}", result.plan.unit]
            for state in STATES:
                fields += [f"{result.thresholds[state].mv:g}", result.thresholds[state].bracket,
                           f"{result.distance(state):.4f}", f"{result.vi_vm(state):.4f}"]
            fields += [f"{1e3 * result.sweep[name]:.4f}" for name in ("vsw1_v", "vx_sw1_v", "nw_sw1_v")]
            fields.append(sum(result.thresholds[state].runs for state in STATES))
            table.writerow(fields)
    return path


@dataclass(frozen=True)
class Line:
    device: str
    draw: str
    scope: str
    instances: int
    sigmas: float
    move: float
    unit: str
    threshold: dict
    bracket: dict
    distance: dict
    vi_vm: dict
    vsw1_mv: float
    vx_sw1_mv: float
    nw_sw1_mv: float


def read(path=TABLE):
    """The study's rows from its table file; a missing file, a foreign first line or a garbled row raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DetectStudyError(f"{path}: no such file; `make detect-study` writes it") from None
    if not lines or not lines[0].startswith(MADE_BY):
        raise DetectStudyError(f"{path}: the first line does not say that azomid detect-study made it")
    table = list(csv.reader(lines[1:]))
    if not table or tuple(table[0]) != COLUMNS:
        raise DetectStudyError(f"{path}:2: the header is not {','.join(COLUMNS)}")
    found = []
    for number, fields in enumerate(table[1:], 3):
        if len(fields) != len(COLUMNS):
            raise DetectStudyError(f"{path}:{number}: {len(fields)} fields where {len(COLUMNS)} were expected")
        entry = dict(zip(COLUMNS, fields))
        try:
            numbers = {name: float(entry[name]) for name in COLUMNS if name not in ("device", "draw", "scope", "unit", "bracket_high", "bracket_low")}
        except ValueError as error:
            raise DetectStudyError(f"{path}:{number}: a figure can't be read ({error})") from None
        if not all(math.isfinite(item) for item in numbers.values()):
            raise DetectStudyError(f"{path}:{number}: a figure is not a number")
        if entry["draw"] not in ("none", "offset", "r") + DRAWS or entry["scope"] not in ("", "finger", "device"):
            raise DetectStudyError(f"{path}:{number}: {entry['draw']!r} / {entry['scope']!r} is not a draw and a scope of the study")
        if not numbers["instances"].is_integer() or numbers["instances"] < 0:
            raise DetectStudyError(f"{path}:{number}: {entry['instances']!r} is not a count of instances")
        found.append(Line(entry["device"], entry["draw"], entry["scope"], int(numbers["instances"]), numbers["sigmas"], numbers["move"], entry["unit"],
                          {state: numbers[f"threshold_{state}_mv"] for state in STATES},
                          {state: entry[f"bracket_{state}"] for state in STATES},
                          {state: numbers[f"rest_{state}_mv"] for state in STATES},
                          {state: numbers[f"vi_vm_{state}_mv"] for state in STATES},
                          numbers["vsw1_mv"], numbers["vx_sw1_mv"], numbers["nw_sw1_mv"]))
    if not found or found[0].draw != "none":
        raise DetectStudyError(f"{path}: the first row is not the nominal row")
    return found


def find(lines, device, draw, scope, sigmas):
    matches = [line for line in lines if (line.device, line.draw, line.scope) == (device, draw, scope) and line.sigmas == sigmas]
    if len(matches) != 1:
        raise DetectStudyError(f"{len(matches)} rows of {device} {draw} on the {scope} at {sigmas:+g}")
    return matches[0]


# READING THE TABLE

def slopes(lines, side=1.0):
    """Each state's threshold against the planted offset, mV per mV, fitted over the nominal row and the offset rows
    on one SIDE of it (positive or negative offsets) in which the state holds. The two sides differ, because the
    low state's threshold does not fall where its rest distance shrinks."""
    nominal = lines[0]
    found = {}
    for state in STATES:
        points = [(0.0, nominal.threshold[state])] + [(line.sigmas, line.threshold[state]) for line in lines
                                                       if line.draw == "offset" and line.sigmas * side > 0 and line.bracket[state] != NO_REST]
        if len(points) < 2:
            raise DetectStudyError(f"{state} state: no planted-offset row on the {'positive' if side > 0 else 'negative'} side in which the state holds")
        found[state] = float(np.polyfit([offset for offset, _ in points], [threshold for _, threshold in points], 1)[0])
    return found


def hand_check(lines, sizes):
    """The +1 sigma delvto of MA1's NMOS on the whole device by hand: the rise of MA1's switching point,
    delvto gm_n/(gm_n + gm_p) with gm from the device tables at the nominal switching point, and each state's
    threshold shift as the positive-offset slope times that rise, beside the measured figures."""
    from . import tables
    nominal, moved = lines[0], find(lines, "ma1n", "delvto", "device", 1.0)
    vsw, vx, nw = nominal.vsw1_mv / 1e3, nominal.vx_sw1_mv / 1e3, nominal.nw_sw1_mv / 1e3
    nmos, pmos = tables.load(NMOS, "tt"), tables.load(PMOS, "tt")
    core = sizes["bsamp_core"]
    length_n, length_p = core["ma1n"]["l"], core["ma1p"]["l"]
    gm_n = nmos.at("gm_id_v", length_n, vsw, vsw) * nmos.at("id_ua_um", length_n, vsw, vsw) * core["ma1n"]["w"]
    gm_p = (pmos.at("gm_id_v", length_p, vx - vsw, vx - vsw, vx - nw) * pmos.at("id_ua_um", length_p, vx - vsw, vx - vsw, vx - nw)
            * core["ma1p"]["w"])
    rise = moved.move * gm_n / (gm_n + gm_p)
    slope = slopes(lines, 1.0)
    return {"delvto_mv": moved.move, "gm_n_us": gm_n, "gm_p_us": gm_p, "rise_mv": rise, "measured_rise_mv": moved.vsw1_mv - nominal.vsw1_mv,
            "hand": {state: slope[state] * rise for state in STATES},
            "measured": {state: moved.threshold[state] - nominal.threshold[state] for state in STATES}}


def largest_loss(lines, state="low"):
    """The device draw that takes most of a state's range: the largest fall of its threshold or of its rest
    distance's magnitude, each as a fraction of its nominal value, since the threshold is taken at VIN and the
    distance at VI. A state that does not hold at rest has lost all of it."""
    nominal = lines[0]
    draws = [line for line in lines if line.draw not in ("none", "offset")]
    if not draws:
        raise DetectStudyError("the table holds no device draws")

    def loss(line):
        if line.bracket[state] == NO_REST:
            return 1.0
        threshold = 1 - line.threshold[state] / nominal.threshold[state]
        distance = 1 - abs(line.distance[state]) / abs(nominal.distance[state])
        return max(threshold, distance)
    return max(draws, key=loss), loss


# REPORT

def _draw_name(line):
    return {"delvto": "delvto", "dl": "dl", "dw": "dw", "r": "resistance", "offset": "planted offset", "none": ""}[line.draw]


def block(lines, commit, command, not_run, scratch=(), sizes=None):
    """The generated block of the detect report."""
    nominal = lines[0]
    rise, fall = slopes(lines, 1.0), slopes(lines, -1.0)
    offsets = [line for line in lines if line.draw == "offset"]
    follows = float(np.mean([(line.vsw1_mv - nominal.vsw1_mv) / line.sigmas for line in offsets]))
    hand = hand_check(lines, sizes)
    worst, loss = largest_loss(lines)
    cached = " from runs cached under build/detect_study by the digest of each deck, edited netlist, parameters and corner" if "--from-cache" in command else ""
    out = [f"Made at {commit} by `{command}`{cached} on the flat extracted bsamp at tt and 0.9 V with the kit's nominal models "
           f"(mos_tt, res_typ, cap_typ). Thresholds are from rest at 433 MHz, by bisection to 0.25 mV, and the rest distance "
           f"is VI at rest less MA1's switching point (the VI at which V(N1) = VI in a DC sweep with VI forced).",
           "",
           "Each row moves one draw of one device, on one finger (its own sigma) or on every finger of the device (each by "
           "the finger's sigma, in one direction, which is the worst case of a correlated move). delvto is planted as a source "
           "in series with the finger's gate. In PSP a positive delvto raises |VT| of either type (the study's tests hold this "
           "for the PMOS with a one-device operating point), so an NMOS gate sees VG - delvto and a PMOS gate VG + delvto. dw and "
           "dl are moved on the finger's w= and l=, and a resistor is raised by a resistor in series and lowered by one in parallel, "
           "by the sigma of rhigh's sheet, width and length terms in res_typ_mismatch.",
           "",
           f"Nominal: threshold {nominal.threshold['high']:.2f} mV from the high state and {nominal.threshold['low']:.2f} mV from the low state, "
           f"rest distance {nominal.distance['high']:+.2f} and {nominal.distance['low']:+.2f} mV, "
           f"VI - VM at rest {nominal.vi_vm['high']:+.2f} and {nominal.vi_vm['low']:+.2f} mV, "
           f"MA1's switching point {nominal.vsw1_mv:.2f} mV.",
           "",
           f"A planted offset d makes MA1's gates see VI - d, so a positive d raises MA1's switching point by about d "
           f"({follows:.2f} d in the sweeps, which take the point where N1 equals VI and not the gates' voltage, so MA1's finite gain "
           f"takes a little of d). For positive d "
           f"the threshold moves {rise['high']:+.2f} mV per mV of d from the high state and {rise['low']:+.2f} mV per mV from the low state, "
           f"and for negative d {fall['high']:+.2f} and {fall['low']:+.2f} mV per mV. A state that does not hold at rest is marked no rest.",
           "",
           f"By hand, a +1 sigma delvto on every finger of MA1's NMOS ({hand['delvto_mv']:+.2f} mV) "
           f"raises MA1's switching point by delvto gm_n/(gm_n + gm_p) = {hand['rise_mv']:+.2f} mV, with gm_n = {hand['gm_n_us']:.0f} uS and "
           f"gm_p = {hand['gm_p_us']:.0f} uS from the tt device tables at the nominal switching point. The sweep gives {hand['measured_rise_mv']:+.2f} mV. "
           f"The positive-offset slopes then predict threshold shifts of {hand['hand']['high']:+.2f} mV (high state) and {hand['hand']['low']:+.2f} mV (low state), "
           f"against {hand['measured']['high']:+.2f} and {hand['measured']['low']:+.2f} mV measured. A test holds this within 0.6 to 1.6 times the hand figure.",
           "",
           "| Device | Draw | Scope | Sigma | High: threshold (mV) | High: shift (mV) | High: rest distance (mV) "
           "| Low: threshold (mV) | Low: shift (mV) | Low: rest distance (mV) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for line in lines:
        cells = [line.device, _draw_name(line), line.scope or "", _sigma(line)]
        for state in STATES:
            if line.bracket[state] == NO_REST:
                cells += ["no rest", "", ""]
                continue
            mark = f" ({line.bracket[state]})" if line.bracket[state] else ""
            cells += [f"{line.threshold[state]:.2f}{mark}", f"{line.threshold[state] - nominal.threshold[state]:+.2f}", f"{line.distance[state]:+.2f}"]
        out.append("| " + " | ".join(cells) + " |")
    out += ["",
            f"Most of the low state's range goes to {worst.device} {_draw_name(worst)} at {worst.sigmas:+g} sigma on the {worst.scope}: "
            f"the low state's rest distance goes from {nominal.distance['low']:+.2f} to {worst.distance['low']:+.2f} mV and its threshold "
            f"from {nominal.threshold['low']:.2f} to {worst.threshold['low']:.2f} mV, a loss of {100 * loss(worst):.0f} % of the nominal figure."]
    if scratch:
        out += ["", f"Sizings of {worst.device} against the same draw ({_draw_name(worst)} at {worst.sigmas:+g} sigma), low state. "
                f"Where the fingers draw independently, the device's own sigma moves the rest distance by about sqrt(n) times the "
                f"move of one finger, against n times for the device row.", ""]
        out += ["| Sizing | Fingers | Nominal threshold (mV) | Nominal rest distance (mV) | Device: threshold shift (mV) "
                "| Device: rest distance change (mV) | One finger: threshold shift (mV) | One finger: rest distance change (mV) "
                "| sqrt(n) times one finger (mV) |",
                "|---|---|---|---|---|---|---|---|---|"]
        for label, _, _, scratch_lines in [("as sized", "", "", lines)] + list(scratch):
            out.append(lever_line(label, scratch_lines, worst))
        out += ["", "The scratch sizings are copies of the project with design/bsamp.toml changed and its netlist, layout and "
                "extraction rebuilt by `make extract`, each run on its own flat extracted bsamp:", ""]
        out += [f"- {label}: {change} (made at {made_by})" for label, change, made_by, _ in scratch]
    out += ["", "Not run: the factuo draws, the fingers of the other SELV codes (mrn1, mrp1) and the other codes, other corners "
            "and supplies, the schematic netlist, and in the scratch sizings every row but the nominal row and the draw named above."]
    if not_run:
        out += ["", "Rows of this table not run: " + ", ".join(not_run) + "."]
    return "\n".join(out)


def lever_line(label, lines, worst):
    nominal = lines[0]
    cells = [label]
    device = find(lines, worst.device, worst.draw, "device", worst.sigmas)
    if nominal.bracket["low"] == NO_REST:
        return "| " + " | ".join(cells + [str(device.instances), "no rest"] + [""] * 6) + " |"
    fingers = [line for line in lines if (line.device, line.draw, line.scope, line.sigmas) == (worst.device, worst.draw, "finger", worst.sigmas)]
    cells += [str(device.instances), f"{nominal.threshold['low']:.2f}", f"{nominal.distance['low']:+.2f}",
              f"{device.threshold['low'] - nominal.threshold['low']:+.2f}", f"{device.distance['low'] - nominal.distance['low']:+.2f}"]
    if fingers:
        change = fingers[0].distance["low"] - nominal.distance["low"]
        cells += [f"{fingers[0].threshold['low'] - nominal.threshold['low']:+.2f}", f"{change:+.2f}", f"{math.sqrt(device.instances) * change:+.2f}"]
    else:
        cells += ["", "", ""]
    return "| " + " | ".join(cells) + " |"


def _sigma(line):
    if line.draw == "none":
        return ""
    if line.draw == "offset":
        return f"{line.move:+g} mV"
    precision = {"mV": ".2f", "nm": ".1f", "%": ".2f"}.get(line.unit, "g")
    return f"{line.sigmas:+g} ({line.move:+{precision}} {line.unit})"


def write_block(path, text):
    path = Path(path)
    try:
        document = path.read_text()
    except FileNotFoundError:
        raise DetectStudyError(f"{path}: no such report") from None
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise DetectStudyError(f"{path}: the markers of the generated block are missing or out of order")
    head, rest = document.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")
    return path


# COMMAND

_FIRST = re.compile(r"^# made by azomid detect-study at (.+?) \((azomid detect-study[^)]*)\); .*; ([^;]+)$")


def scratch_tables(folder):
    """The scratch studies beside the table: where_LABEL.csv, each with its commit, command and change in the
    first line."""
    found = []
    for path in sorted(Path(folder).glob("where_*.csv")):
        first = path.read_text().split("\n", 1)[0]
        match = _FIRST.match(first)
        if match is None:
            raise DetectStudyError(f"{path}: the first line does not name a commit, a command and a change")
        found.append((path.stem.removeprefix("where_"), match[3].strip(), f"{match[1]}, `{match[2]}`", read(path)))
    return found


def command(jobs=3, extracted=EXTRACTED, sizing=SIZING, build=BUILD, table=TABLE, report=REPORT, only=None, cached_only=False,
            scratch=None, log=print):
    """Runs the study and writes its table and, unless it is a scratch run, the report's block. Returns the rows
    that have no result."""
    runner = Runner(extracted, sizing, build, WORK / scratch["label"] if scratch else WORK, jobs, log, cached_only)
    words = ["azomid detect-study", f"--jobs {jobs}"] + ([f"--only {' '.join(only)}"] if only else []) + (["--from-cache"] if cached_only else [])
    results, missing = study(runner, only)
    commit = second_cut.commit()
    if scratch:
        path = Path(table).parent / f"where_{scratch['label']}.csv"
        words += [f"--scratch {scratch['label']} '{scratch['change']}'", f"--extracted {extracted}", f"--sizing {sizing}"]
        write(path, results, commit, " ".join(words), extracted)
        text = path.read_text().split("\n")
        text[0] += f"; {scratch['change']}"
        path.write_text("\n".join(text))
        return missing
    write(table, results, commit, " ".join(words), extracted)
    lines = read(table)
    wanted = {row.key for row in rows(runner.sizes)}
    not_run = sorted(wanted - {result.row.key for result in results})
    write_block(report, block(lines, commit, " ".join(words), not_run, scratch_tables(Path(table).parent), runner.sizes))
    return missing
