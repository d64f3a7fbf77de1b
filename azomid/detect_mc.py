"""Detect Monte Carlo of bsamp at tt and 0.9 V through signoff sim, on the extracted block and on the schematic."""

import csv
import re
import shutil
import subprocess
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy import stats

from . import ngspice, second_cut

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/bsamp.toml"
SIM_FOLDER = ROOT / "build/signoff/bsamp.sim.detect/spec/detect"
SIGNOFF_FOLDER = ROOT / "build/signoff/bsamp/spec/detect"
CASES = ROOT / "tests/cases/detect"
FIGURE = ROOT / "doc/figures/detect_rest.png"
REPORT = ROOT / "doc/reports/detect_mc.md"
SAMPLES = 200
ROW_SAMPLES = 40
ROW_YIELD = 0.95
NETLISTS = ("extracted", "schematic")
STATES = ("high", "low")
HALF_MV = 450.0    # VDD/2 at 0.9 V, where the bench reads VOUT's level
RUN = re.compile(r"^tt_vdd_0\.9_sample_(\d+)$")
SEED = re.compile(r"(?m)^\.option seed=(\d+)\s*$")


@dataclass(frozen=True)
class Sample:
    number: int
    seed: int
    passed: int
    vi_rest_high_mv: float
    vi_rest_low_mv: float
    vout_rest_high_mv: float
    vout_rest_low_mv: float
    crossings_15mv_high: int
    crossings_15mv_low: int
    toggles_80mv_high: int
    toggles_80mv_low: int
    first_cycle_80mv_high: int
    first_cycle_80mv_low: int

    def failures(self):
        """What failed, as (state, what) pairs; a rest shared by both runs is the state that lost its own rest."""
        found = []
        if (self.vi_rest_high_mv > 0) == (self.vi_rest_low_mv > 0):
            lost = "low" if self.vi_rest_high_mv > 0 else "high"
            found.append((lost, "no rest of its own"))
        elif (self.vout_rest_high_mv > HALF_MV) == (self.vout_rest_low_mv > HALF_MV):
            found.append(("high" if self.vout_rest_high_mv > HALF_MV else "low", "VOUT rests at the other state's level"))
        for state in STATES:
            if getattr(self, f"crossings_15mv_{state}") > 0:
                found.append((state, f"{getattr(self, f'crossings_15mv_{state}')} crossings at 15 mV"))
            if not getattr(self, f"toggles_80mv_{state}"):
                found.append((state, "80 mV does not toggle"))
        return found


PRINTED = [field.name for field in fields(Sample) if field.name not in ("number", "seed", "passed")]


def read_sample(folder):
    """The figures that benches/detect.sp printed in one run folder of signoff."""
    folder = Path(folder)
    match = RUN.match(folder.name)
    if match is None:
        raise ngspice.SimulationError(f"{folder}: not a run folder of a sample at tt and 0.9 V")
    log, deck = folder / "run.log", folder / "run.sp"
    for path in (log, deck):
        if not path.is_file():
            raise ngspice.SimulationError(f"{path}: missing")
    seeds = SEED.findall(deck.read_text())
    if len(seeds) != 1:
        raise ngspice.SimulationError(f"{deck}: no single seed")
    text = log.read_text()
    values = ngspice.read_printed(text, ["pass"] + PRINTED)
    if values[0] not in (0, 1):
        raise ngspice.SimulationError(f"{log}: pass = {values[0]:g} is neither 0 nor 1")
    numbers = [int(value) if name.startswith(("crossings", "toggles", "first")) else value for name, value in zip(PRINTED, values[1:])]
    sample = Sample(int(match[1]), int(seeds[0]), int(values[0]), *numbers)
    if bool(sample.passed) != (not sample.failures()):
        raise ngspice.SimulationError(f"{log}: pass = {sample.passed} disagrees with the printed figures ({sample.failures()})")
    return sample


def read_run(folder, count):
    """Samples 1 to COUNT of a signoff run folder of the detect bench; every one must be there."""
    folder = Path(folder)
    samples = []
    for number in range(1, count + 1):
        run = folder / f"tt_vdd_0.9_sample_{number}"
        if not run.is_dir():
            raise ngspice.SimulationError(f"{run}: missing, so the run of {count} samples is incomplete (a signoff run of the detect row must come first)")
        samples.append(read_sample(run))
    return samples


def simulate(netlist, count=SAMPLES, jobs=6, config=CONFIG):
    """Runs the detect bench through signoff sim for COUNT samples at tt and 0.9 V."""
    if shutil.which("signoff") is None:
        raise ngspice.SimulationError("signoff is not on PATH")
    shown = Path(config).relative_to(ROOT) if Path(config).is_relative_to(ROOT) else config
    command = ["signoff", "sim", str(shown), "detect", "--corner", "tt", "--at", "vdd=0.9", "--samples", str(count), "-j", str(jobs)]
    if netlist == "schematic":
        command.append("--schematic")
    elif netlist != "extracted":
        raise ngspice.SimulationError(f"netlist {netlist!r} is neither extracted nor schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    # signoff sim exits 1 on a missed row as well as on a failure, so a missed row must say that it was measured
    verdict = re.search(r"(?m)^row detect_mc, (.*)$", done.stdout)
    measured = verdict is not None and not verdict[1].startswith("not measured")
    if done.returncode not in (0, 1) or not measured or (done.returncode == 1 and "missed" not in verdict[1]):
        raise ngspice.SimulationError(f"{' '.join(command)} failed (exit {done.returncode}): {done.stdout[-400:]}{done.stderr[-400:]}")
    return read_run(SIM_FOLDER, count), " ".join(command)


# SAMPLE TABLES
def write_samples(path, samples, command, commit):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = [field.name for field in fields(Sample)]
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by `azomid mc200` from `{command}` at commit {commit}; do not edit by hand\n")
        writer = csv.writer(handle)
        writer.writerow(names)
        for sample in samples:
            writer.writerow([getattr(sample, name) for name in names])
    return path


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"{path}: no such table of samples")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.reader(lines))
    names = [field.name for field in fields(Sample)]
    if not rows or rows[0] != names:
        raise ngspice.SimulationError(f"{path}: the header is not {','.join(names)}")
    samples = []
    for row in rows[1:]:
        if len(row) != len(names):
            raise ngspice.SimulationError(f"{path}: a row has {len(row)} fields, not {len(names)}")
        try:
            values = [float(word) if field.type is float or field.type == "float" else int(word) for word, field in zip(row, fields(Sample))]
        except ValueError as error:
            raise ngspice.SimulationError(f"{path}: a row can't be read ({error})") from None
        if not all(np.isfinite(values)):
            raise ngspice.SimulationError(f"{path}: a row holds a non-number")
        samples.append(Sample(*values))
    if [sample.number for sample in samples] != list(range(1, len(samples) + 1)):
        raise ngspice.SimulationError(f"{path}: the samples are not numbered 1 to {len(samples)} in order")
    return samples


# STATISTICS
def interval(passed, count, confidence=0.95):
    """Clopper-Pearson interval of a yield of PASSED in COUNT."""
    if count < 1 or not 0 <= passed <= count:
        raise ValueError(f"no yield of {passed} in {count}")
    tail = (1 - confidence) / 2
    low = 0.0 if passed == 0 else float(stats.beta.ppf(tail, passed, count - passed + 1))
    high = 1.0 if passed == count else float(stats.beta.ppf(1 - tail, passed + 1, count - passed))
    return low, high


def agreement(first, second):
    """Samples of FIRST and SECOND (same seeds) whose verdicts differ, as numbers; raises where the seeds differ."""
    if len(first) != len(second):
        raise ngspice.SimulationError(f"{len(first)} samples against {len(second)}")
    for one, other in zip(first, second):
        if (one.number, one.seed) != (other.number, other.seed):
            raise ngspice.SimulationError(f"sample {one.number} has seed {one.seed} in one run and {other.seed} in the other")
    return [one.number for one, other in zip(first, second) if one.passed != other.passed]


def weakest(samples):
    """The state whose rest lies nearer VM in more samples, with both counts."""
    nearer = {state: 0 for state in STATES}
    for sample in samples:
        high, low = abs(sample.vi_rest_high_mv), abs(sample.vi_rest_low_mv)
        if high != low:
            nearer["high" if high < low else "low"] += 1
    if nearer["high"] == nearer["low"]:
        return None, nearer
    return max(nearer, key=nearer.get), nearer


# FIGURE
def plot(found, path=FIGURE, commit=""):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(found), figsize=(7.0, 2.6), dpi=80, sharey=True)
    edges = np.arange(-16, 16.25, 0.25)
    for axes, (netlist, samples) in zip(np.atleast_1d(panels), found.items()):
        for state, colour in zip(STATES, ("tab:blue", "tab:orange")):
            values = [getattr(sample, f"vi_rest_{state}_mv") for sample in samples]
            axes.hist(np.clip(values, edges[0], edges[-1]), bins=edges, color=colour, alpha=0.7, label=f"started {state}")
        axes.set_title(f"{netlist}, {len(samples)} samples", fontsize=8)
        axes.set_xlabel("VI - VM at rest (mV)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    np.atleast_1d(panels)[0].set_ylabel("samples", fontsize=8)
    np.atleast_1d(panels)[0].legend(fontsize=7)
    figure.text(0.01, 0.01, f"made by azomid mc200 at commit {commit}", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": "azomid mc200"})
    plt.close(figure)
    return path


# REPORT
def yield_line(samples):
    passed = sum(sample.passed for sample in samples)
    low, high = interval(passed, len(samples))
    return passed, f"{passed} of {len(samples)} ({100 * passed / len(samples):.1f} %, 95 % interval {100 * low:.1f} to {100 * high:.1f} %)"


def report(found, made, signoff, signoff_made):
    commits = sorted({commit for _, commit in made})
    out = [f"<!-- generated by `azomid mc200` at commit {', '.join(commits)}; do not edit by hand -->", "",
           "Run: " + "; ".join(f"`{command}` at commit {commit}" for command, commit in made) + ". Every sample is one run of benches/detect.sp "
           "with signoff's seed for it, and the interval is the two-sided 95 % Clopper-Pearson interval of a binomial yield.", "",
           "| Netlist | Samples | Yield | First 40 samples |", "|---|---|---|---|"]
    for netlist, samples in found.items():
        _, whole = yield_line(samples)
        _, first = yield_line(samples[:ROW_SAMPLES])
        out.append(f"| {netlist} | {len(samples)} | {whole} | {first} |")
    out.append("")

    extracted = found.get("extracted")
    if extracted is not None:
        differ = agreement(extracted[:ROW_SAMPLES], signoff)
        passed = sum(sample.passed for sample in signoff)
        out += [f"`{signoff_made[0]}` at commit {signoff_made[1]} drew the same seeds, 1 to {ROW_SAMPLES}, for the detect row "
                f"and passed {passed} of {ROW_SAMPLES} (detect_mc {passed / ROW_SAMPLES:g} against a least of {ROW_YIELD:g}). "
                + ("Every sample has the same verdict in both runs." if not differ else
                   f"Samples {', '.join(map(str, differ))} have another verdict in the two runs."), ""]

    for netlist, samples in found.items():
        failing = [sample for sample in samples if not sample.passed]
        state, nearer = weakest(samples)
        out += [f"### Failing samples, {netlist}", ""]
        if not failing:
            out += ["None.", ""]
        else:
            out += ["| Sample (seed) | What failed | VI - VM at rest, high / low state (mV) |", "|---|---|---|"]
            for sample in failing:
                what = "; ".join(f"{where} state: {text}" for where, text in sample.failures())
                out.append(f"| {sample.number} ({sample.seed}) | {what} | {sample.vi_rest_high_mv:.2f} / {sample.vi_rest_low_mv:.2f} |")
            counts = {where: sum(any(w == where for w, _ in sample.failures()) for sample in failing) for where in STATES}
            out += ["", f"{counts['low']} failing samples lost the low state (VI below VM) and {counts['high']} the high state."]
        rests = {where: np.array([getattr(sample, f"vi_rest_{where}_mv") for sample in samples]) for where in STATES}
        kept = {where: rests[where][(rests[where] > 0) == (where == "high")] for where in STATES}
        out += ["", "| State | Samples that rest on their own side | Mean VI - VM (mV) | Sigma (mV) | Least distance from VM (mV) |",
                "|---|---|---|---|---|"]
        for where in STATES:
            values = kept[where]
            if len(values):
                out.append(f"| {where} | {len(values)} | {values.mean():.2f} | {values.std(ddof=1) if len(values) > 1 else 0:.2f} | {np.abs(values).min():.2f} |")
            else:
                out.append(f"| {where} | 0 | | | |")
        out += ["", f"VI rests nearer VM in the {state} state in {nearer[state]} samples and in the other in {nearer['low' if state == 'high' else 'high']}." if state else
                f"VI rests nearer VM in the high state in {nearer['high']} samples and in the low state in {nearer['low']}.", ""]
    out += [f"![VI - VM at rest]({Path('../figures') / FIGURE.name})", ""]
    return "\n".join(out)


def header(path):
    """The command and commit that the first line of a table of samples names."""
    line = Path(path).read_text().split("\n", 1)[0]
    match = re.match(r"^# generated by `azomid mc200` from `(.+)` at commit (.+); do not edit by hand$", line)
    if match is None:
        raise ngspice.SimulationError(f"{path}: the first line does not name the command and commit that made it")
    return match[1], match[2]


def run(netlists=NETLISTS, count=SAMPLES, jobs=6, signoff_folder=SIGNOFF_FOLDER, report_path=REPORT, cases=CASES, signoff_commit=None,
        signoff_command="signoff run signoff/bsamp.toml"):
    """Simulates NETLISTS and writes their tables of samples, reads the signoff run's 40 samples, and writes the report
    from the tables of both netlists. With no NETLISTS it writes the report from the tables already there."""
    cases = Path(cases)
    commit = second_cut.commit()
    for netlist in netlists:
        samples, command = simulate(netlist, count, jobs)
        write_samples(cases / f"mc200_{netlist}.csv", samples, command, commit)
    if signoff_folder is not None:
        signoff = read_run(signoff_folder, ROW_SAMPLES)
        write_samples(cases / "signoff40.csv", signoff, signoff_command, signoff_commit or commit)

    found, made = {}, []
    for netlist in NETLISTS:
        path = cases / f"mc200_{netlist}.csv"
        if not path.is_file():
            raise ngspice.SimulationError(f"{path}: missing, so `azomid mc200 --netlist {netlist}` must run before the report can be written")
        found[netlist] = read_samples(path)
        made.append(header(path))
    signoff = read_samples(cases / "signoff40.csv")
    signoff_made = header(cases / "signoff40.csv")
    plot(found, commit=", ".join(sorted({made_commit for _, made_commit in made})))
    second_cut.write(report_path, report(found, made, signoff, signoff_made), name="mc200")
    return found
