"""Gain, duty cycle and VI's offset from the waveforms of the gain bench; run by signoff after each run of the deck.

Aout is pi/4 times the 433 MHz Fourier component of VOUT over the last 20 cycles of a step, so a full-swing square
wave reads half its swing and toggling at half the carrier reads near zero."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import ngspice, second_cut, waves

CARRIER = 433e6
STATES = ("high", "low")
FIRST_MV = 60           # the row's amplitude, held from rest
FIRST_CYCLES = 60       # 40 to settle and 20 judged
STEP_CYCLES = 35        # 15 to settle and 20 judged
JUDGED = 20
FLOOR_V = 1e-6          # Aout of a VOUT with no carrier in it at all
COLUMNS = ("v(vout)", "v(xdut.xcore.vi)", "v(xdut.vm)", "v(vdd)", "amp")


@dataclass(frozen=True)
class Step:
    amplitude_mv: float
    gain_db: float
    duty: float             # share of each period with VOUT above VDD/2
    vi_shift_mv: float      # VI's mean less VM's mean over the judged cycles


def steps(path):
    """The steps of one state's waveform: 60 mV from rest, then each step of the staircase that was run."""
    # A flat extracted netlist names VI as the runner renamed the deck's probe (xdut.xcore_vi)
    path = Path(path)
    header = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
    columns = COLUMNS if COLUMNS[1] in header else tuple(ngspice.flat_names(name) for name in COLUMNS)
    time, found = waves.read(path, columns)
    vout, vi, vm, vdd, amp = (found[name] for name in columns)
    period = 1 / CARRIER

    # Plateaus of the amplitude; pieces shorter than a cycle are the ramps between them
    plateaus = []
    start = 0
    for index in range(1, len(amp) + 1):
        if index == len(amp) or abs(amp[index] - amp[start]) > 1e-9:
            if amp[start] > 0 and time[index - 1] - time[start] > period:
                plateaus.append((amp[start], time[start], time[index - 1]))
            start = index
    if not plateaus:
        raise waves.WaveError(f"{path}: no carrier in the run")
    if abs(plateaus[0][0] - FIRST_MV) > 1e-6:
        raise waves.WaveError(f"{path}: the first step is {plateaus[0][0]:g} mV, not {FIRST_MV} mV")

    found_steps = []
    for number, (amplitude, begin, end) in enumerate(plateaus):
        needed = FIRST_CYCLES if number == 0 else STEP_CYCLES
        if (end - begin) / period < needed - 0.5:
            raise waves.WaveError(f"{path}: the {amplitude:g} mV step lasts {(end - begin) / period:.1f} cycles, fewer than {needed}")
        inside = (time >= end - JUDGED * period) & (time <= end)
        half = float(numpy.mean(vdd[inside])) / 2
        aout = max(math.pi / 4 * waves.fourier_amplitude(time, vout, CARRIER, JUDGED, end), FLOOR_V)
        duty = waves.duty_cycle(time, vout, half, CARRIER, JUDGED, end)
        start_judged = end - JUDGED * period
        shift = mean_over(time, vi - vm, start_judged, end)
        found_steps.append(Step(float(amplitude), 20 * math.log10(aout / (amplitude * 1e-3)), duty, 1000 * shift))
    return found_steps


def mean_over(time, signal, start, end):
    grid = numpy.linspace(start, end, 4000, endpoint=False)
    return float(numpy.mean(numpy.interp(grid, time, signal)))


def figures(folder):
    """The printed figures of both states, as (name, value) pairs; the row's figures come from the worse state."""
    folder = Path(folder)
    by_state = {state: steps(folder / f"gain_{state}.txt") for state in STATES}
    lines = []
    for state, found in by_state.items():
        first = found[0]
        lines.append((f"gain_60mv_{state}_db", first.gain_db))
        lines.append((f"duty_60mv_{state}_pct", 100 * first.duty))
        lines.append((f"vi_shift_60mv_{state}_mv", first.vi_shift_mv))
        for step in found[1:]:
            lines.append((f"gain_{step.amplitude_mv:g}mv_{state}_db", step.gain_db))
            lines.append((f"duty_{step.amplitude_mv:g}mv_{state}_pct", 100 * step.duty))
        peak = max(found, key=lambda step: step.gain_db)
        lines.append((f"gain_peak_{state}_db", peak.gain_db))
        lines.append((f"peak_at_{state}_mv", peak.amplitude_mv))
    lines.append(("gain_60mv_db", min(found[0].gain_db for found in by_state.values())))
    lines.append(("gain_peak_db", min(max(step.gain_db for step in found) for found in by_state.values())))
    return lines


# STUDY, OUTSIDE CI

BENCH = Path(__file__).resolve().parents[1] / "benches/gain.sp"
CROSSINGS = ("ss_cold_bcs", "ss_hot_bcs", "ff_cold_wcs", "ff_hot_wcs", "ss_cold_0v9")


def run(netlists, corner, folder, flat=True):
    """The gain bench's figures at CORNER, by name."""
    ngspice.run(BENCH, netlists, corner, folder, flat=flat)
    return dict(figures(folder))


def study(extracted, folder, jobs):
    """The gain bench at the row's corners, and the gain and threshold benches at the crossings, on the flat
    extracted bsamp."""
    extracted, folder = Path(extracted), Path(folder)
    if not extracted.is_file():
        raise waves.WaveError(f"{extracted}: no such netlist")
    crossings = {name: ngspice.Corner(name, process, temp, vdd, passive, passive)
                 for name, process, temp, vdd, passive in second_cut.CROSSINGS if name in CROSSINGS}
    runs = [("gain", name, ngspice.corner(name)) for name in second_cut.CORNERS]
    runs += [(bench, name, corner) for name, corner in crossings.items() for bench in ("threshold", "gain")]

    def one(item):
        bench, name, corner = item
        place = folder / bench / name
        if bench == "gain":
            return run([extracted], corner, place)
        return second_cut.run([extracted], corner, place, flat=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, runs))
    found = {}
    for (bench, name, _), result in zip(runs, results):
        found.setdefault(bench, {})[name] = result
    return found, crossings


def gain_rows(results):
    lines = ["| Corner | State | Gain at 60 mV (dB) | VOUT high (%) | VI - VM during the burst (mV) | Peak gain (dB) | at (mV) |",
             "|---|---|---|---|---|---|---|"]
    for name, found in results.items():
        for state in STATES:
            lines.append(f"| {name} | {state} | {found[f'gain_60mv_{state}_db']:.2f} | {found[f'duty_60mv_{state}_pct']:.1f} | "
                         f"{found[f'vi_shift_60mv_{state}_mv']:+.1f} | {found[f'gain_peak_{state}_db']:.2f} | {found[f'peak_at_{state}_mv']:g} |")
    return lines


def report(found, crossings, command, cores, extracted):
    corners = {name: found["gain"][name] for name in second_cut.CORNERS}
    worst = min(result["gain_60mv_db"] for result in corners.values())
    out = [f"<!-- generated by `{command}` at commit {second_cut.commit()}; do not edit by hand -->", "",
           "### Gain at the row's corners", "",
           f"Run: `{command}`, benches/gain.sp on {extracted} (signoff extract, parasitics rc, flat) on {cores} cores with one "
           f"ngspice thread each. The row's figure is the worse state's gain at 60 mV, {worst:.2f} dB at worst against 18 dB.", ""]
    out += gain_rows(corners) + [""]
    out += ["### Crossings", "",
            "Run: the same command, the threshold and gain benches once each at these corners outside the specification's table.", "",
            "| Crossing | MOS | rhigh, cmim | Temperature (C) | VDD (V) |", "|---|---|---|---|---|"]
    out += [f"| {item.name} | {item.process} | {item.res} | {item.temp:g} | {item.vdd:g} |" for item in crossings.values()]
    out += ["", "| Crossing | State | Threshold from rest (mV) | Release (mV) | Va (mV) | VI - VM at rest (mV) | Current (uA) |", "|---|---|---|---|---|---|---|"]
    for name, result in found["threshold"].items():
        for state in STATES:
            row = result[state]
            out.append(f"| {name} | {state} | {row['vth_rest']:.0f} | {row['vth_release']:.0f} | {row['va']:.1f} | {row['vi'] - row['vm']:+.1f} | {row['idd']:.1f} |")
    out += [""] + gain_rows({name: found["gain"][name] for name in crossings}) + [""]
    return "\n".join(out)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("azomid.gain: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        lines = figures(folder)
    except waves.WaveError as error:
        print(f"azomid.gain: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
