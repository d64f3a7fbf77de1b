"""The equations held against ngspice on the schematic of bsamp at the five corners of the binding rows and at tt and 0.9 V."""

import csv
import hashlib
import inspect
import math
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design, equations, gain, netlist, ngspice, second_cut

ROOT = Path(__file__).resolve().parents[1]
# the five corners of the binding rows, and tt at the detect row's 0.9 V: name, corner, VDD where not the corner's own
CASES = tuple((name, name, None) for name in second_cut.CORNERS) + (("tt_0v9", "tt", 0.9),)
CORNERS = tuple(name for name, _, _ in CASES)
FIGURES_FILE = ROOT / "tests/cases/equations/ngspice.csv"
REPORT = ROOT / "doc/reports/equations.md"
PENDING = ROOT / "signoff/pending"
MADE_BY = "# made by azomid equations from "
RELATIVE = 0.25         # every figure but the gain
GAIN_DB = 3.0

# figure held, the equations' figure that stands for it, and what it is
HELD = (
    ("sw_ma1_mv", "sw_ma1_mv", "switching point of MA1"),
    ("sw_ma2_mv", "sw_ma2_mv", "switching point of MA2"),
    ("sw_ma3_mv", "sw_ma3_mv", "switching point of MA3"),
    ("sw_mb1_mv", "sw_mb1_mv", "switching point of the buffer's first stage"),
    ("sw_mb2_mv", "sw_mb2_mv", "switching point of the buffer's second stage"),
    ("nw_mv", "nw_mv", "NW"),
    ("vx_high_mv", "vx_high_mv", "VX, high state"),
    ("vx_low_mv", "vx_low_mv", "VX, low state"),
    ("va_mv", "va_mv", "Va"),
    ("vi_high_mv", "vi_high_mv", "stable point, VI - VM, high state"),
    ("vi_low_mv", "vi_low_mv", "stable point, VI - VM, low state"),
    ("vth_rest_high_mv", "vth_rest_high_mv", "threshold from rest, high state"),
    ("vth_rest_low_mv", "vth_rest_low_mv", "threshold from rest, low state"),
    ("vth_release_high_mv", "vth_release_mv", "release after a burst, high state"),
    ("vth_release_low_mv", "vth_release_mv", "release after a burst, low state"),
    ("idd_ua", "idd_ua", "active current with no input, greater state"),
    ("gain_high_db", "gain_high_db", "gain at 60 mV, high state"),
    ("gain_low_db", "gain_low_db", "gain at 60 mV, low state"),
)
NAMES = tuple(name for name, _, _ in HELD)

# release held for 250 cycles at amplitudes around the threshold bench's release, outside the held figures
HOLD = ROOT / "benches/release_hold.sp"
HOLDS = (("tt", (31, 33, 36)), ("ss_cold", (25, 28, 30)), ("ss_hot", (31, 34, 37)), ("tt_0v9", (26, 28, 30)))


class ComparisonError(ngspice.SimulationError):
    pass


# NGSPICE

def bench_digest(sizing=equations.SIZING):
    """A digest of what the ngspice figures depend on: the sizing, the two benches and the stage deck."""
    digest = hashlib.sha256(Path(sizing).read_bytes())
    for path in (second_cut.BENCH, gain.BENCH, HOLD):
        digest.update(Path(path).read_bytes())
    for function in (stage_circuit, run_corner):
        digest.update(inspect.getsource(function).encode())
    return digest.hexdigest()[:16]


def stage_circuit(sizes, corner, vx, nw):
    """Each inverter stage of bsamp_core with its input tied to its output, on VX and NW or on VDD."""
    lines = [f"* stages of bsamp_core at {corner.name}", f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
             f"vx vx 0 {vx:.6g}", f"vnw nw 0 {nw:.6g}", f"vdd vdd 0 {corner.vdd:g}"]
    for stage in equations.STAGES:
        node = f"s_{stage.name}"
        rail, well = stage.rail.lower(), stage.well.lower()
        for name, model, top, bulk in ((stage.nmos, "sg13_lv_nmos", "0", "0"), (stage.pmos, "sg13_lv_pmos", rail, well)):
            size = sizes[name]
            lines.append(f"x{name} {node} {node} {top} {bulk} {model} w={size['w']:g}u l={size['l']:g}u ng={size['ng']}")
    return "\n".join(lines)


def run_stages(sizing, corner, vx, nw, folder):
    sizes = design.load(sizing, "bsamp_core")
    text = ngspice.run_control(folder, stage_circuit(sizes, corner, vx, nw),
                               "op\n" + "\n".join(f"print v(s_{stage.name})" for stage in equations.STAGES))
    values = ngspice.read_printed(text, [f"v(s_{stage.name})" for stage in equations.STAGES])
    return {f"sw_{stage.name}_mv": 1e3 * value for stage, value in zip(equations.STAGES, values)}


def case_corner(name):
    _, base, vdd = next(case for case in CASES if case[0] == name)
    corner = ngspice.corner(base)
    return corner if vdd is None else ngspice.Corner(name, corner.process, corner.temp, vdd, corner.res, corner.cap)


def run_corner(name, netlists, folder, sizing):
    """The held figures of ngspice at one corner: the threshold bench, the gain bench and the stage deck."""
    corner = case_corner(name)
    folder = Path(folder)
    threshold = second_cut.run(netlists, corner, folder / "threshold")
    gains = gain.run(netlists, corner, folder / "gain", flat=False)
    high, low = threshold["high"], threshold["low"]
    found = run_stages(sizing, corner, high["vx"] / 1e3, high["nw"] / 1e3, folder / "stages")
    found.update({
        "nw_mv": high["nw"], "vx_high_mv": high["vx"], "vx_low_mv": low["vx"], "va_mv": high["va"],
        "vi_high_mv": high["vi"] - high["vm"], "vi_low_mv": low["vi"] - low["vm"],
        "vth_rest_high_mv": high["vth_rest"], "vth_rest_low_mv": low["vth_rest"],
        "vth_release_high_mv": high["vth_release"], "vth_release_low_mv": low["vth_release"],
        "idd_ua": max(high["idd"], low["idd"]),
        "gain_high_db": gains["gain_60mv_high_db"], "gain_low_db": gains["gain_60mv_low_db"],
    })
    return {key: found[key] for key in NAMES}


def simulate(build="build/equations", jobs=5, sizing=equations.SIZING):
    """ngspice's figures at the five corners, cached under the digest of the sizing and the benches. The schematic
    netlists are written from the sizing into the same folder."""
    key = bench_digest(sizing)
    folder = Path(build) / key
    cached = folder / "figures.csv"
    if cached.is_file():
        return key, read(cached, key)
    netlists = netlist.write_all(sizing, folder / "netlist")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda name: run_corner(name, netlists, folder / name, sizing), CORNERS))
    found = dict(zip(CORNERS, results))
    write(cached, found, key)
    return key, found


def hold(build="build/equations", jobs=5, sizing=equations.SIZING):
    """Whether VOUT still toggles after 250 cycles at each amplitude of HOLDS, and VI's mean less VM then, by case."""
    folder = Path(build) / bench_digest(sizing)
    netlists = netlist.write_all(sizing, folder / "netlist")
    runs = [(name, amplitude) for name, amplitudes in HOLDS for amplitude in amplitudes]

    def one(item):
        name, amplitude = item
        text = ngspice.run(HOLD, netlists, case_corner(name), folder / "hold" / f"{name}_{amplitude}", params={"hold": amplitude})
        toggles, shift = ngspice.read_printed(text, ["toggles", "vi_shift_mv"])
        if toggles not in (0.0, 1.0):
            raise ComparisonError(f"{HOLD} at {name} and {amplitude} mV printed toggles = {toggles:g}")
        return bool(toggles), shift

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    found = {}
    for (name, amplitude), result in zip(runs, results):
        found.setdefault(name, {})[amplitude] = result
    return found


def hold_table(found, predicted):
    lines = ["| Corner | Amplitude held (mV) | Toggles after 250 cycles | VI - VM then (mV) | Release of the equations (mV) |",
             "|---|---|---|---|---|"]
    for name, amplitudes in found.items():
        for amplitude, (toggles, shift) in amplitudes.items():
            lines.append(f"| {name} | {amplitude} | {'yes' if toggles else 'no'} | {shift:+.1f} | {predicted[name]['vth_release_high_mv']:.1f} |")
    return lines


# FIGURES FILE

def write(path, found, key):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        file.write(f"{MADE_BY}{key} (sizing and benches); ngspice on the schematic of bsamp at the five corners and tt at 0.9 V\n")
        table = csv.writer(file, lineterminator="\n")
        table.writerow(["corner", "figure", "value"])
        for corner, figures in found.items():
            for name in NAMES:
                table.writerow([corner, name, repr(float(figures[name]))])
    return path


def read(path, key=None):
    """ngspice's figures by corner; a foreign or stale file, a missing figure or a garbled line raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ComparisonError(f"{path}: no such file; `make equations` writes it") from None
    if not lines or not lines[0].startswith(MADE_BY):
        raise ComparisonError(f"{path}: the first line does not say that azomid equations made it")
    found_key = lines[0][len(MADE_BY):].split()[0]
    if key is not None and found_key != key:
        raise ComparisonError(f"{path}: made for {found_key}, but the sizing and benches are now {key}; run `make equations`")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != ["corner", "figure", "value"]:
        raise ComparisonError(f"{path}:2: the header is not corner,figure,value")
    found = {}
    for number, row in enumerate(rows[1:], 3):
        if len(row) != 3 or row[0] not in CORNERS or row[1] not in NAMES:
            raise ComparisonError(f"{path}:{number}: {row!r} is not a corner, a held figure and a value")
        try:
            value = float(row[2])
        except ValueError:
            raise ComparisonError(f"{path}:{number}: {row[2]!r} is not a number") from None
        if not math.isfinite(value) or row[1] in found.get(row[0], {}):
            raise ComparisonError(f"{path}:{number}: {row[1]} at {row[0]} is not a number or is given twice")
        found.setdefault(row[0], {})[row[1]] = value
    for corner in CORNERS:
        missing = [name for name in NAMES if name not in found.get(corner, {})]
        if missing:
            raise ComparisonError(f"{path}: {missing[0]} at {corner} is missing")
    return found


# COMPARISON

@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    about: str
    predicted: float
    simulated: float

    @property
    def unit(self):
        return "dB" if self.figure.endswith("_db") else ("uA" if self.figure.endswith("_ua") else "mV")

    @property
    def difference(self):
        if self.unit == "dB":
            return self.predicted - self.simulated
        return (self.predicted - self.simulated) / abs(self.simulated)

    @property
    def met(self):
        if self.unit == "dB":
            return abs(self.difference) <= GAIN_DB
        return abs(self.difference) <= RELATIVE

    def pending_name(self):
        return f"azomid:miss:{self.figure}:{self.corner}"

    def pending_line(self):
        return (f"{self.pending_name():<36} equations {self.predicted:.4g} {self.unit} against ngspice {self.simulated:.4g} {self.unit} "
                f"on the schematic (Design equations of bsamp, Equations beside ngspice)")


def predicted(name, sizing=equations.SIZING, folder=equations.tables.TABLES):
    """The equations' figures that stand for the held ones at case NAME."""
    _, base, vdd = next(case for case in CASES if case[0] == name)
    figures = {figure.name: figure.value for figure in equations.predict(base, vdd, sizing=sizing, folder=folder)}
    return {held: figures[source] for held, source, _ in HELD}


def predictions(corners=CORNERS, sizing=equations.SIZING, folder=equations.tables.TABLES, jobs=1):
    """The equations at every case, JOBS processes at a time."""
    if jobs <= 1:
        return {name: predicted(name, sizing, folder) for name in corners}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return dict(zip(corners, pool.map(predicted, corners, [sizing] * len(corners), [folder] * len(corners))))


def compare(predicted, simulated):
    rows = []
    for corner in CORNERS:
        for name, _, about in HELD:
            rows.append(Row(corner, name, about, predicted[corner][name], simulated[corner][name]))
    return rows


def listed(pending=PENDING):
    """The names of the pending list's rows."""
    try:
        text = Path(pending).read_text()
    except FileNotFoundError:
        raise ComparisonError(f"{pending}: no pending list") from None
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.startswith("#")}


def table(rows):
    lines = ["| Corner | Figure | Equations | ngspice | Difference | Verdict |", "|---|---|---|---|---|---|"]
    for row in rows:
        difference = f"{row.difference:+.2f} dB" if row.unit == "dB" else f"{100 * row.difference:+.1f} %"
        lines.append(f"| {row.corner} | {row.about} | {row.predicted:.4g} {row.unit} | {row.simulated:.4g} {row.unit} | {difference} | "
                     f"{'within' if row.met else '**miss**'} |")
    return lines


def report(rows, key, command, cores, held=None, predicted=None):
    misses = [row for row in rows if not row.met]
    out = [f"<!-- generated by `{command}` at commit {second_cut.commit()}; do not edit by hand -->", "",
           "### Equations beside ngspice", "",
           f"Run: `{command}`, `azomid predict` at each corner beside ngspice on the schematic netlists of bsamp, bsamp_core "
           f"and bsamp_vgen written from the sizing (benches/threshold.sp, benches/gain.sp and a deck of the five stages with "
           f"each input tied to its output on ngspice's own VX and NW of the high state), on {cores} cores with one ngspice "
           f"thread each, at the five corners of the binding rows and at tt and 0.9 V (tt_0v9, the supply of the detect row "
           f"without its mismatch). ngspice's figures are cached under {key}, the digest of the sizing and the benches. A gain more than "
           f"{GAIN_DB:g} dB and any other figure more than {100 * RELATIVE:.0f} % from ngspice is a miss.", ""]
    out += table(rows) + [""]
    if misses:
        out += [f"{len(misses)} of {len(rows)} figures miss. Each is listed in signoff/pending:", ""]
        out += [f"- {row.pending_name()}" for row in misses]
    else:
        out += [f"Every one of the {len(rows)} figures is within its limit."]
    if held is not None:
        out += ["", "### Release held", "",
                f"Run: the same command, {HOLD.relative_to(ROOT)} on the same netlists: 60 mV for 50 cycles from the high state, "
                f"then one amplitude for 250 cycles, judged over the last 20 (VOUT crossing VDD/2 both ways) with VI's mean "
                f"over the same 20 cycles.", ""]
        out += hold_table(held, predicted)
    return "\n".join(out) + "\n"
