"""Mismatch coefficients of the lv MOS devices, held against a Monte Carlo of device pairs."""

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import astuple, dataclass
from pathlib import Path

import numpy
from scipy import stats

from . import ngspice

MODELS = "libs.tech/ngspice/models"
COEFFICIENTS = f"{MODELS}/sg13g2_moslv_mismatch.lib"
APPLICATION = f"{MODELS}/sg13g2_moslv_mod_mismatch.lib"
KIT_FILES = (COEFFICIENTS, APPLICATION, f"{MODELS}/cornerMOSlv.lib", f"{MODELS}/sg13g2_moslv_parm.lib")
REPORT = Path(__file__).resolve().parents[1] / "doc/reports/mismatch.md"

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZES = ((1.0, 0.13), (10.0, 1.0))  # W, L in um
PAIRS = 100
SEED = 17
CONFIDENCE = 0.99
TEMP = 27
VDS = 0.05
VGS_ON = 1.0
STEP = 0.001
SQUARE_CURRENT = 100e-9  # A per W/L
DRAWN = ("delvto", "factuo", "w", "l")
VARIANTS = ("nom", "wide", "narrow", "long", "short")
FAILED = "**The check fails**"


class MismatchError(ngspice.SimulationError):
    pass


@dataclass(frozen=True)
class Coefficients:
    delvto: float  # V um
    factuo: float  # um
    dw: float  # m
    dl: float  # m


def prefix(device):
    """The kit's parameter prefix of a device (sg13g2_lv_nmos for sg13_lv_nmos)."""
    if device not in DEVICES:
        raise MismatchError(f"{device!r} is not one of {', '.join(DEVICES)}")
    return device.replace("sg13_", "sg13g2_", 1)


def polarity(device):
    prefix(device)
    return 1 if device.endswith("nmos") else -1


# COEFFICIENTS

_PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)$", re.IGNORECASE)


def coefficients(kit=ngspice.KIT, path=None):
    """The mismatch coefficients of each lv device, read from the kit's mismatch library or from PATH."""
    path = Path(path) if path is not None else ngspice.kit_root(kit) / COEFFICIENTS
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such mismatch library") from None

    wanted = {f"{prefix(device)}_{name}_mm": (device, name) for device in DEVICES for name in ("delvto", "factuo", "dw", "dl")}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        match = _PARAM.match(line.strip())
        if match is None:
            named = [name for name in wanted if re.search(rf"\b{name}\b", line, re.IGNORECASE)]
            if named:
                raise MismatchError(f"{path}:{number}: the line for {named[0]} can't be parsed")
            continue
        name = match[1].lower()
        if name not in wanted:
            continue
        if name in found:
            raise MismatchError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(match[2])
        except ValueError:
            raise MismatchError(f"{path}:{number}: the value of {name} ({match[2]!r}) can't be parsed") from None
        if not math.isfinite(value) or value <= 0:
            raise MismatchError(f"{path}:{number}: the value of {name} ({match[2]}) is not a positive number")
        found[name] = value

    missing = [name for name in wanted if name not in found]
    if missing:
        raise MismatchError(f"{path}: no coefficient {missing[0]}")
    return {device: Coefficients(*(found[f"{prefix(device)}_{name}_mm"] for name in ("delvto", "factuo", "dw", "dl"))) for device in DEVICES}


def application(kit=ngspice.KIT, path=None):
    """For each device, the number of model instances in its subcircuit that draw w, l, delvto and factuo as
    agauss(w, dw_mm), agauss(l, dl_mm), agauss(0, delvto_mm/sqrt(m*l*w*1e12)) and agauss(1, factuo_mm/sqrt(m*l*w*1e12)).

    The ESD clamps in the same library reuse the instance name Nsg13_lv_pmos without any draw, so only the statements
    between .subckt and .ends of the device itself are read."""
    path = Path(path) if path is not None else ngspice.kit_root(kit) / APPLICATION
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such mismatch model library") from None

    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    counts = {}
    for device in DEVICES:
        name = prefix(device)
        draw = "(mm_ok!=1?0:1))'"
        expected = (
            f"w='agauss(w,{name}_dw_mm,{draw}",
            f"l='agauss(l,{name}_dl_mm,{draw}",
            f"delvto='agauss(0,{name}_delvto_mm/sqrt(m*l*w*1e12),{draw}",
            f"factuo='agauss(1,{name}_factuo_mm/sqrt(m*l*w*1e12),{draw}",
        )
        instances, inside = [], False
        for statement in statements:
            words = statement.lower().split()
            if words[:1] == [".subckt"]:
                inside = words[1:2] == [device]
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words[:1] == [f"n{device}"]:
                instances.append(statement)
        if not instances:
            raise MismatchError(f"{path}: no model instance of {device}")
        for statement in instances:
            flat = re.sub(r"\s+", "", statement).lower()
            for fragment in expected:
                if fragment not in flat:
                    raise MismatchError(f"{path}: an instance of {device} does not draw {fragment.split('=')[0]} as {fragment}")
        counts[device] = len(instances)
    return counts


# STATISTICS

@dataclass(frozen=True)
class Check:
    name: str
    predicted: float
    sample: float
    count: int
    low: float
    high: float

    @property
    def passed(self):
        return self.low <= self.sample <= self.high

    @property
    def excursion(self):
        """Log distance beyond the nearer edge of the interval; negative inside it."""
        return max(math.log(self.sample / self.high), math.log(self.low / self.sample))


def sigma_check(name, predicted, sample, count, confidence=CONFIDENCE):
    """Holds the sample standard deviation of COUNT values against PREDICTED, by the chi-square interval."""
    if not (math.isfinite(predicted) and predicted > 0 and math.isfinite(sample) and sample > 0):
        raise MismatchError(f"{name}: no usable sigma (predicted {predicted}, sample {sample})")
    if count < 2 or not 0 < confidence < 1:
        raise MismatchError(f"{name}: {count} values at confidence {confidence} decide nothing")
    freedom = count - 1
    tail = (1 - confidence) / 2
    low = predicted * math.sqrt(stats.chi2.ppf(tail, freedom) / freedom)
    high = predicted * math.sqrt(stats.chi2.ppf(1 - tail, freedom) / freedom)
    return Check(name, predicted, sample, count, low, high)


def worst(checks):
    checks = list(checks)
    if not checks:
        raise MismatchError("no checks to rank")
    return max(checks, key=lambda check: check.excursion)


def pair_sigma(values):
    """Sample standard deviation of the differences of consecutive values (pairs 0-1, 2-3, ...), and the pair count."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4 or values.size % 2 or not numpy.all(numpy.isfinite(values)):
        raise MismatchError(f"{values.size} values do not form two or more pairs of numbers")
    differences = values[0::2] - values[1::2]
    return float(numpy.std(differences, ddof=1)), differences.size


def pair_offset(delvto, width, length):
    """One-sigma threshold offset in V of two devices of W by L um, from the delvto coefficient alone (V um)."""
    return math.sqrt(2) * delvto / math.sqrt(width * length)


# SWEEP

def threshold(vgs, current, level):
    """|VGS| at which |ID| reaches LEVEL, interpolated in log |ID| on a sweep of rising |VGS|."""
    gate, magnitude = numpy.abs(numpy.asarray(vgs, dtype=float)), numpy.abs(numpy.asarray(current, dtype=float))
    if gate.size < 2 or numpy.any(numpy.diff(gate) <= 0):
        raise MismatchError("the gate sweep does not rise")
    if numpy.any(magnitude <= 0):
        raise MismatchError("a current of zero in the sweep")
    above = magnitude >= level
    edges = numpy.flatnonzero(above[1:] != above[:-1])
    if above[0] or len(edges) != 1:
        raise MismatchError(f"the current does not cross {level:.3g} A exactly once")
    index = edges[0]
    lower, upper = math.log(magnitude[index]), math.log(magnitude[index + 1])
    return float(gate[index] + (math.log(level) - lower) / (upper - lower) * (gate[index + 1] - gate[index]))


# MONTE CARLO

@dataclass(frozen=True)
class Sample:
    device: str
    width: float  # um
    length: float  # um
    seed: int
    steps: tuple  # W and L steps of the nominal variants, m
    thresholds: numpy.ndarray  # |VGS| in V, per pair device
    currents: numpy.ndarray  # |ID| at |VGS| = VGS_ON in A, per pair device
    draws: numpy.ndarray  # delvto, factuo, w, l per pair device
    nominal: dict  # variant: (threshold, current)
    gm_id_threshold: float  # 1/V, nominal device
    gm_id_on: float  # 1/V, nominal device
    version: str


def variants(width, length, steps):
    dw, dl = (step * 1e6 for step in steps)
    return {"nom": (width, length), "wide": (width + dw, length), "narrow": (width - dw, length), "long": (width, length + dl), "short": (width, length - dl)}


def pairs_circuit(device, width, length, pairs, seed, steps):
    sign = polarity(device)
    lines = [
        f"* {pairs} pairs of {device} at W/L = {width:g}/{length:g} um, seed {seed}",
        f".options seed={seed}",
        ".lib cornerMOSlv.lib mos_tt_mismatch",
        f".temp {TEMP}",
        "vg g 0 0",
        f"vd d 0 {sign * VDS:g}",
    ]
    for index in range(1, 2 * pairs + 1):
        lines += [f"vd{index} d d{index} 0", f"xd{index} d{index} g 0 0 {device} w={width:g}u l={length:g}u ng=1"]

    # NOMINAL VARIANTS
    for name, (w, l) in variants(width, length, steps).items():
        lines += [f"v{name} d d{name} 0", f"x{name} d{name} g 0 0 {device} w={w:.6g}u l={l:.6g}u ng=1 mm_ok=0"]
    return "\n".join(lines)


def instance(device, name, parameter):
    return f"@n.{name}.n{device}[{parameter}]"


def pairs_control(device, pairs):
    sign = polarity(device)
    ammeters = [f"vd{index}" for index in range(1, 2 * pairs + 1)] + [f"v{name}" for name in VARIANTS]
    gm = instance(device, "xnom", "gm")
    lines = [
        f"save all {gm}",
        f"dc vg 0 {sign * VGS_ON:g} {sign * STEP:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "wrdata sweep.txt " + " ".join(f"i({name})" for name in ammeters) + f" {gm}",
    ]
    lines += [f"print {instance(device, name, parameter)}" for name in [f"xd{index}" for index in range(1, 2 * pairs + 1)] + [f"x{name}" for name in VARIANTS] for parameter in DRAWN]
    return "\n".join(lines)


def run_pairs(folder, device, width, length, steps, pairs=PAIRS, seed=SEED, kit=ngspice.KIT):
    """Thresholds, currents and drawn parameters of 2 PAIRS mismatched devices and of five nominal ones, in one run."""
    if pairs < 2:
        raise MismatchError(f"{pairs} pairs are too few")
    folder = Path(folder)
    text = ngspice.run_control(folder, pairs_circuit(device, width, length, pairs, seed, steps), pairs_control(device, pairs), kit=kit)
    version = re.search(r"\bngspice-(\d+)\b", text)
    if version is None:
        raise MismatchError(f"{folder}/run.log: no ngspice version")

    # SWEEP
    count = 2 * pairs
    points = round(VGS_ON / STEP) + 1
    gm = instance(device, "xnom", "gm")
    columns = [f"i(vd{index})" for index in range(1, count + 1)] + [f"i(v{name})" for name in VARIANTS] + [gm]
    sweep, found = ngspice.read_wrdata(folder / "sweep.txt", columns, points)
    grid = polarity(device) * STEP * numpy.arange(points)
    if numpy.max(numpy.abs(sweep - grid)) > 1e-9:
        raise MismatchError(f"{folder}/sweep.txt: the gate sweep is not 0 to {VGS_ON} V in {STEP * 1000:g} mV steps")
    level = SQUARE_CURRENT * width / length
    thresholds = numpy.array([threshold(sweep, found[f"i(vd{index})"], level) for index in range(1, count + 1)])
    currents = numpy.abs([found[f"i(vd{index})"][-1] for index in range(1, count + 1)])
    nominal = {name: (threshold(sweep, found[f"i(v{name})"], level), abs(found[f"i(v{name})"][-1])) for name in VARIANTS}
    gate = numpy.abs(sweep)
    gm_id_threshold = abs(float(numpy.interp(nominal["nom"][0], gate, found[gm]))) / level
    gm_id_on = abs(found[gm][-1]) / nominal["nom"][1]

    # DRAWS
    names = [instance(device, f"xd{index}", parameter) for index in range(1, count + 1) for parameter in DRAWN]
    draws = numpy.array(ngspice.read_printed(text, names)).reshape(count, len(DRAWN))
    for name, (w, l) in variants(width, length, steps).items():
        printed = ngspice.read_printed(text, [instance(device, f"x{name}", parameter) for parameter in DRAWN])
        if not numpy.allclose(printed, [0.0, 1.0, w * 1e-6, l * 1e-6], rtol=1e-9, atol=1e-15):
            raise MismatchError(f"{folder}: the nominal device x{name} drew {printed}, not delvto 0, factuo 1, w {w:g} um, l {l:g} um")
    return Sample(device, width, length, seed, tuple(steps), thresholds, currents, draws, nominal, gm_id_threshold, gm_id_on, f"ngspice-{version[1]}")


# PREDICTION

@dataclass(frozen=True)
class Terms:
    """One-sigma contributions of the four drawn parameters to a figure of one device."""
    delvto: float
    factuo: float
    width: float
    length: float

    def pair(self):
        return math.sqrt(2 * (self.delvto ** 2 + self.factuo ** 2 + self.width ** 2 + self.length ** 2))


def sigmas(sample, coefficient):
    """One-device sigmas of the drawn delvto (V), factuo, w (m) and l (m)."""
    area = sample.width * sample.length
    return coefficient.delvto / math.sqrt(area), coefficient.factuo / math.sqrt(area), coefficient.dw, coefficient.dl


def predict(sample, coefficient):
    """Threshold terms (V) and relative current terms of one device.

    delvto moves the threshold one to one, and factuo by -1/(gm/ID) at the threshold, since it scales the current.
    The current moves by -gm/ID times delvto at VGS_ON and by factuo itself. W and L act through the nominal variants."""
    if tuple(sample.steps) != (coefficient.dw, coefficient.dl):
        raise MismatchError(f"{sample.device}: the nominal variants were run at steps {sample.steps}, not at dw_mm and dl_mm")
    vt_sigma, factuo_sigma, _, _ = sigmas(sample, coefficient)
    vt, current = ({name: value[index] for name, value in sample.nominal.items()} for index in (0, 1))
    threshold_terms = Terms(vt_sigma, factuo_sigma / sample.gm_id_threshold, (vt["wide"] - vt["narrow"]) / 2, (vt["long"] - vt["short"]) / 2)
    current_terms = Terms(
        sample.gm_id_on * vt_sigma,
        factuo_sigma,
        math.log(current["wide"] / current["narrow"]) / 2,
        math.log(current["long"] / current["short"]) / 2,
    )
    return threshold_terms, current_terms


def relative_currents(sample):
    return sample.currents / sample.nominal["nom"][1]


def fitted(sample, coefficient):
    """Threshold and relative current terms with the sensitivities fitted by least squares to the drawn values."""
    width, length = sample.width * 1e-6, sample.length * 1e-6
    shifts = sample.draws - numpy.array([0.0, 1.0, width, length])
    design = numpy.column_stack([numpy.ones(len(shifts)), shifts])
    spread = sigmas(sample, coefficient)
    found = []
    for figure in (sample.thresholds, numpy.log(relative_currents(sample))):
        solution, _, rank, _ = numpy.linalg.lstsq(design, figure, rcond=None)
        if rank != design.shape[1]:
            raise MismatchError(f"{sample.device}: the drawn values do not separate the four parameters")
        found.append(Terms(*(abs(slope) * sigma for slope, sigma in zip(solution[1:], spread))))
    return tuple(found)


def checks(sample, coefficient, confidence=CONFIDENCE):
    """Pair sigma of the threshold and of the relative current, each held against its prediction."""
    label = f"{sample.device} {sample.width:g}/{sample.length:g}"
    threshold_terms, current_terms = predict(sample, coefficient)
    vt_sample, count = pair_sigma(sample.thresholds)
    current_sample, _ = pair_sigma(relative_currents(sample))
    return (
        sigma_check(f"{label} threshold", threshold_terms.pair(), vt_sample, count, confidence),
        sigma_check(f"{label} current", current_terms.pair(), current_sample, count, confidence),
    )


def draw_checks(sample, coefficient, confidence=CONFIDENCE):
    """Standard deviation of each drawn parameter over every instance, held against its coefficient."""
    label = f"{sample.device} {sample.width:g}/{sample.length:g}"
    found = []
    for column, (parameter, sigma) in enumerate(zip(DRAWN, sigmas(sample, coefficient))):
        values = sample.draws[:, column]
        found.append(sigma_check(f"{label} {parameter}", sigma, float(numpy.std(values, ddof=1)), values.size, confidence))
    return found


def distinct(sample):
    """True when no two instances drew the same value of any parameter."""
    return all(len(set(sample.draws[:, column])) == len(sample.draws) for column in range(len(DRAWN)))


def same_draws(first, second):
    return numpy.array_equal(first.draws, second.draws) and numpy.array_equal(first.thresholds, second.thresholds) and numpy.array_equal(first.currents, second.currents)


def all_differ(first, second):
    return bool(numpy.all(first.draws[:, 0] != second.draws[:, 0]))


def shared_deviates(first, second, coefficients_first, coefficients_second):
    """True when two runs drew the same normal deviates, each scaled by its own coefficients."""
    spread_first, spread_second = sigmas(first, coefficients_first), sigmas(second, coefficients_second)
    centres = numpy.array([0.0, 1.0, first.width * 1e-6, first.length * 1e-6]), numpy.array([0.0, 1.0, second.width * 1e-6, second.length * 1e-6])
    deviates_first = (first.draws - centres[0]) / numpy.array(spread_first)
    deviates_second = (second.draws - centres[1]) / numpy.array(spread_second)
    return deviates_first.shape == deviates_second.shape and bool(numpy.allclose(deviates_first, deviates_second, rtol=1e-6, atol=1e-6))


# STUDY

def seeds(seed=SEED):
    """One seed for each device and size, so that no two figure runs share their normal deviates."""
    return {(device, width, length): seed + index for index, (device, (width, length)) in enumerate((device, size) for device in DEVICES for size in SIZES)}


def study(folder="build/mismatch", jobs=3, command="azomid mismatch", report=REPORT, pairs=PAIRS, seed=SEED, kit=ngspice.KIT):
    """Runs the Monte Carlo of both devices at both sizes and the seed checks at the small size, and writes the report.
    Returns its text."""
    started = time.monotonic()
    folder = Path(folder)
    found = coefficients(kit)
    instances = application(kit)
    stamp = ngspice.kit_stamp(list(KIT_FILES), kit)

    # RUNS
    figure_seeds = seeds(seed)
    small = SIZES[0]
    runs = [(device, width, length, run_seed, "") for (device, width, length), run_seed in figure_seeds.items()]
    for index, device in enumerate(DEVICES):
        runs.append((device, *small, figure_seeds[(device, *small)], "_repeat"))
        runs.append((device, *small, seed + len(figure_seeds) + index, ""))
    runs.append((DEVICES[1], *small, figure_seeds[(DEVICES[0], *small)], ""))

    def work(run):
        device, width, length, run_seed, suffix = run
        steps = (found[device].dw, found[device].dl)
        return run_pairs(folder / f"{device}_{width:g}x{length:g}_seed{run_seed}{suffix}", device, width, length, steps, pairs, run_seed, kit)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        samples = dict(zip(runs, pool.map(work, runs)))
    elapsed = time.monotonic() - started

    text = write_report(samples, found, instances, stamp, command, figure_seeds, seed, pairs, jobs, elapsed, folder)
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text(text)
    return text


def _mv(value):
    return f"{value * 1e3:.2f}"


def _percent(value):
    return f"{value * 1e2:.2f}"


def write_report(samples, found, instances, stamp, command, figure_seeds, seed, pairs, jobs, elapsed, folder):
    small = SIZES[0]
    figure_samples = [samples[(device, width, length, run_seed, "")] for (device, width, length), run_seed in figure_seeds.items()]
    versions = sorted({sample.version for sample in samples.values()})
    figure_checks = {(sample.device, sample.width): checks(sample, found[sample.device]) for sample in figure_samples}
    parameter_checks = {(sample.device, sample.width): draw_checks(sample, found[sample.device]) for sample in figure_samples}
    every = [check for group in figure_checks.values() for check in group] + [check for group in parameter_checks.values() for check in group]
    failed = [check.name for check in every if not check.passed]
    lead = worst(every)

    # SEED CHECKS
    seed_rows = []
    for index, device in enumerate(DEVICES):
        first_seed, other_seed = figure_seeds[(device, *small)], seed + len(figure_seeds) + index
        first = samples[(device, *small, first_seed, "")]
        repeat = samples[(device, *small, first_seed, "_repeat")]
        other = samples[(device, *small, other_seed, "")]
        own = all(distinct(sample) for key, sample in samples.items() if key[0] == device)
        results = (own, same_draws(first, repeat), all_differ(first, other))
        seed_rows.append(f"| {device} | {first_seed}, {first_seed}, {other_seed} | " + " | ".join("yes" if result else "**no**" for result in results) + " |")
        failed += [f"{device} {name}" for name, result in zip(("own draws per instance", "repeat at one seed", "change with the seed"), results) if not result]
    nmos_seed = figure_seeds[(DEVICES[0], *small)]
    shared = shared_deviates(samples[(DEVICES[0], *small, nmos_seed, "")], samples[(DEVICES[1], *small, nmos_seed, "")], found[DEVICES[0]], found[DEVICES[1]])

    out = []
    out.append("# Mismatch of the lv MOS devices")
    out.append("")
    out.append(
        "The lv MOS models of the PDK draw four mismatch parameters for every device instance when the corner section "
        "`mos_tt_mismatch` of the lv MOS corner library is loaded. We read the coefficients of these draws from the kit, "
        "predict from them the one-sigma difference between the two devices of a pair, and hold the prediction against a "
        f"Monte Carlo of {pairs} pairs for each device at two sizes."
    )
    out.append("")
    if failed:
        out.append(f"{FAILED} for {', '.join(failed)}. The tables below give the figures.")
    else:
        out.append(
            f"Every sample pair sigma lies inside the {CONFIDENCE:.0%} chi-square interval of its prediction, and so does the spread of every drawn parameter. "
            f"The check nearest to an edge of its interval is {lead.name} (sample {lead.sample / lead.predicted:.3f} times the expected sigma, "
            f"interval {lead.low / lead.predicted:.3f} to {lead.high / lead.predicted:.3f})."
        )
    out.append("")

    # COEFFICIENTS
    out.append("## Coefficients")
    out.append("")
    out.append("| Device | delvto_mm (mV um) | factuo_mm (% um) | dw_mm (nm) | dl_mm (nm) | Model instances checked |")
    out.append("|---|---|---|---|---|---|")
    for device in DEVICES:
        value = found[device]
        out.append(f"| {device} | {value.delvto * 1e3:g} | {value.factuo * 1e2:g} | {value.dw * 1e9:g} | {value.dl * 1e9:g} | {instances[device]} |")
    out.append("")
    out.append("Every model instance in the subcircuit of each device draws, with W and L the drawn sizes in um and m the multiplier:")
    out.append("")
    out.append("- delvto, a shift of the threshold, around 0 with sigma delvto_mm/sqrt(m W L)")
    out.append("- factuo, a factor on the zero-field mobility, around 1 with sigma factuo_mm/sqrt(m W L)")
    out.append("- w and l around their drawn values with the absolute sigmas dw_mm and dl_mm")
    out.append("")
    out.append(
        "The third argument of each agauss call is 1, so the coefficients are one-sigma values. An instance given mm_ok=0 draws nothing, "
        "and the testbench uses this for its nominal devices."
    )
    out.append("")

    # SEED
    out.append("## Seed and draws per instance")
    out.append("")
    out.append(
        "ngspice takes the seed from `.options seed=N` in the circuit, and the draws are made when the circuit is sourced. "
        "A `set rndseed=N` before `source` in the control script did not fix the draws in a separate probe on the same ngspice, which this run did not repeat."
    )
    out.append("")
    out.append(
        "The seed fixes a sequence of normal deviates and not the values of a device, so two circuits at one seed draw the same deviates, "
        "each scaled by its own coefficients and sizes. "
        + ("This run confirms it for" if shared else "This run did **not** confirm it for")
        + f" sg13_lv_pmos at {small[0]:g}/{small[1]:g} um run at the seed of sg13_lv_nmos. "
        "Each device and size therefore has its own seed, so that the four figure runs are independent."
    )
    out.append("")
    out.append("Each device was run twice more at the small size, once at its own seed again and once at a seed that no figure run uses.")
    out.append("")
    out.append("| Device | Seeds | Every instance draws its own values | One seed twice gives equal draws and figures | Another seed changes every delvto |")
    out.append("|---|---|---|---|---|")
    out.extend(seed_rows)
    out.append("")

    # TESTBENCH
    out.append("## Testbench")
    out.append("")
    out.append(
        f"Each run holds the {2 * pairs} devices of one type and size, paired as the first with the second, the third with the fourth and so on, "
        "and five nominal devices (mm_ok=0) at W and L, W plus and minus dw_mm, and L plus and minus dl_mm. "
        f"Every device has its own 0 V ammeter in the drain. The shared gate is swept from 0 to {VGS_ON:g} V in {STEP * 1e3:g} mV steps "
        f"(to -{VGS_ON:g} V for the PMOS), with |VDS| = {VDS * 1e3:g} mV and source and bulk at 0, at {TEMP} C."
    )
    out.append("")
    out.append(f"- The threshold of a device is |VGS| at |ID| = {SQUARE_CURRENT * 1e9:g} nA times the nominal W/L, interpolated in log |ID| between sweep points.")
    out.append(f"- Its current is |ID| at |VGS| = {VGS_ON:g} V, divided by that of the nominal device.")
    out.append("- A pair figure is the difference of the two devices' figures.")
    out.append("")

    # PREDICTION
    out.append("## Prediction")
    out.append("")
    out.append("The pair sigma is predicted from the one-device terms of the four drawn parameters:")
    out.append("")
    out.append("sigma_pair^2 = 2 (t_delvto^2 + t_factuo^2 + t_w^2 + t_l^2)")
    out.append("")
    out.append(
        "For the threshold, t_delvto is delvto_mm/sqrt(W L), because delvto shifts the threshold one to one. factuo scales the current, "
        "so at a fixed current it moves the threshold by -1/(gm/ID) times its change, and t_factuo is factuo_mm/sqrt(W L)/(gm/ID), "
        "with gm/ID of the nominal device at its threshold. This is a first-order approximation. "
        f"For the relative current at |VGS| = {VGS_ON:g} V, t_delvto is gm/ID times delvto_mm/sqrt(W L), with gm/ID of the nominal device there, "
        "and t_factuo is taken as factuo_mm/sqrt(W L), a sensitivity of 1. "
        "In both figures t_w and t_l are half the change between the nominal devices at plus and minus one sigma of W or L, from the same run."
    )
    out.append("")

    # RESULTS
    out.append("## Results")
    out.append("")
    out.append(
        f"The interval is the {CONFIDENCE:.0%} chi-square interval of a sample standard deviation of {pairs} pair differences "
        f"({pairs - 1} degrees of freedom) around the prediction. Thresholds are in mV and currents in % of the nominal current. "
        "The signs of the w and l terms are those of the sensitivities."
    )
    for device in DEVICES:
        out.append("")
        out.append(f"### {device}")
        out.append("")
        out.append("| W/L (um) | Seed | Figure | One-device terms delvto, factuo, w, l | Predicted pair sigma | Sample pair sigma | Interval | Verdict |")
        out.append("|---|---|---|---|---|---|---|---|")
        for width, length in SIZES:
            run_seed = figure_seeds[(device, width, length)]
            sample = samples[(device, width, length, run_seed, "")]
            terms = predict(sample, found[device])
            for label, term, check, scale in zip(("threshold (mV)", "current (%)"), terms, figure_checks[(device, width)], (_mv, _percent)):
                values = ", ".join(scale(value) for value in (term.delvto, term.factuo, term.width, term.length))
                verdict = "pass" if check.passed else "**fail**"
                out.append(f"| {width:g}/{length:g} | {run_seed} | {label} | {values} | {scale(check.predicted)} | {scale(check.sample)} | {scale(check.low)} to {scale(check.high)} | {verdict} |")
    out.append("")

    # SENSITIVITIES
    out.append("## Sensitivities held against the draws")
    out.append("")
    out.append(
        f"As a cross-check of the first-order sensitivities, the figure of each of the {2 * pairs} devices of a run is fitted by least squares "
        "to its own drawn delvto, factuo, w and l, and the fitted slopes are turned into terms in the same way (magnitudes only). "
        "The gm/ID values are those of the nominal device, at its threshold and at 1 V."
    )
    out.append("")
    out.append("| Device | W/L (um) | Figure | gm/ID (1/V) | Terms from the prediction | Terms from the fit | Pair sigma from the fit |")
    out.append("|---|---|---|---|---|---|---|")
    for sample in figure_samples:
        predicted_terms = predict(sample, found[sample.device])
        fitted_terms = fitted(sample, found[sample.device])
        for label, gm_id, old, new, scale in zip(("threshold (mV)", "current (%)"), (sample.gm_id_threshold, sample.gm_id_on), predicted_terms, fitted_terms, (_mv, _percent)):
            old_text = ", ".join(scale(abs(value)) for value in (old.delvto, old.factuo, old.width, old.length))
            new_text = ", ".join(scale(value) for value in (new.delvto, new.factuo, new.width, new.length))
            out.append(f"| {sample.device} | {sample.width:g}/{sample.length:g} | {label} | {gm_id:.2f} | {old_text} | {new_text} | {scale(new.pair())} |")
    out.append("")
    factuo_fits = [fitted(sample, found[sample.device])[1].factuo / sigmas(sample, found[sample.device])[1] for sample in figure_samples]
    others = [
        abs(abs(old) / new - 1)
        for sample in figure_samples
        for index, (old_terms, new_terms) in enumerate(zip(predict(sample, found[sample.device]), fitted(sample, found[sample.device])))
        for name, (old, new) in enumerate(zip(astuple(old_terms), astuple(new_terms)))
        if not (index == 1 and name == 1)
    ]
    current_excess = [predict(sample, found[sample.device])[1].pair() / fitted(sample, found[sample.device])[1].pair() - 1 for sample in figure_samples]
    out.append(
        f"The fitted sensitivity of the current to factuo is {min(factuo_fits):.2f} to {max(factuo_fits):.2f}, where 1 was assumed, "
        f"so the predicted pair sigma of the current is {min(current_excess):+.1%} to {max(current_excess):+.1%} off the one from the fit. "
        f"Every other term of the prediction lies within {max(others):.1%} of its fitted value."
    )
    out.append("")

    # DRAWS
    out.append("## Spread of the drawn parameters")
    out.append("")
    out.append(f"The drawn values of all {2 * pairs} instances of a figure run, against the sigma that the coefficients give, with the same interval for {2 * pairs - 1} degrees of freedom.")
    out.append("")
    out.append("| Device | W/L (um) | Parameter | Expected sigma | Sample sigma | Interval | Verdict |")
    out.append("|---|---|---|---|---|---|---|")
    units = {"delvto": (1e3, "mV"), "factuo": (1e2, "%"), "w": (1e9, "nm"), "l": (1e9, "nm")}
    for sample in figure_samples:
        for parameter, check in zip(DRAWN, parameter_checks[(sample.device, sample.width)]):
            scale, unit = units[parameter]
            verdict = "pass" if check.passed else "**fail**"
            out.append(
                f"| {sample.device} | {sample.width:g}/{sample.length:g} | {parameter} ({unit}) | {check.predicted * scale:.3g} | {check.sample * scale:.3g} | "
                f"{check.low * scale:.3g} to {check.high * scale:.3g} | {verdict} |"
            )
    out.append("")

    # AREA
    out.append("## Threshold offset against area")
    out.append("")
    out.append(
        "For the offset between the generator's replica and the first stage, the equations take the delvto term alone. "
        "For a pair of equal devices of area W L (um^2) the one-sigma threshold offset is"
    )
    out.append("")
    out.append("sigma(dVT) = sqrt(2) delvto_mm / sqrt(W L)")
    out.append("")
    out.append(
        "and for two devices of unequal areas the variances add, sigma(dVT)^2 = delvto_mm^2 (1/(W1 L1) + 1/(W2 L2)). "
        "The table compares this term with the full prediction and the Monte Carlo at the two sizes run."
    )
    out.append("")
    out.append("| Device | sqrt(2) delvto_mm (mV um) | W/L (um) | delvto term (mV) | Full prediction (mV) | Sample (mV) |")
    out.append("|---|---|---|---|---|---|")
    for sample in figure_samples:
        check = figure_checks[(sample.device, sample.width)][0]
        coefficient = found[sample.device].delvto
        out.append(
            f"| {sample.device} | {math.sqrt(2) * coefficient * 1e3:.2f} | {sample.width:g}/{sample.length:g} | "
            f"{_mv(pair_offset(coefficient, sample.width, sample.length))} | {_mv(check.predicted)} | {_mv(check.sample)} |"
        )
    out.append("")
    excess = [figure_checks[(sample.device, sample.width)][0].predicted / pair_offset(found[sample.device].delvto, sample.width, sample.length) - 1 for sample in figure_samples]
    largest = figure_samples[int(numpy.argmax(excess))]
    out.append(
        f"The factuo, w and l terms raise the predicted offset above the delvto term by {min(excess):.1%} to {max(excess):.1%}, "
        f"the most for {largest.device} at {largest.width:g}/{largest.length:g} um."
    )
    out.append("")

    # RUN
    out.append("## Run")
    out.append("")
    out.append(f"- Command: `{command}`")
    out.append(f"- Seeds {', '.join(str(value) for value in figure_seeds.values())} for the figure runs in the order of the tables, and the seeds in the table of seed checks, with {pairs} pairs ({2 * pairs} devices) in every run")
    out.append(f"- Kit: {stamp}")
    out.append(f"- Simulator: {', '.join(versions)}, one thread per run")
    out.append(f"- {len(samples)} runs in {folder}, at most {jobs} at once, in {elapsed:.1f} s all told")
    out.append("")
    out.append(
        "Only the typical mismatch section at 27 C was run, with single-finger devices (ng=1, m=1), VSB = 0 and |VDS| = 50 mV. "
        "Other corners and temperatures, the hv devices, the saturation region and multi-finger devices were not run."
    )
    out.append("")
    return "\n".join(out)

