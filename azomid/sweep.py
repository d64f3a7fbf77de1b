"""Smallest carrier amplitude that toggles VOUT on every cycle, from each stable state (benches/core_step.sp)."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice, waves
from .core_loop import CARRIER, STATES

DECK = Path(__file__).resolve().parents[1] / "benches/core_step.sp"
STEP_MV = 10
STOP_MV = 300


def toggles(folder, vdd):
    """For each state, whether VOUT toggled on each of the last 20 cycles."""
    found = {}
    for state in STATES:
        time, wave = waves.read(Path(folder) / f"step_{state}.txt", ("v(vout)",))
        found[state] = waves.toggles_every_cycle(time, wave["v(vout)"], vdd / 2, CARRIER)
    return found


def run_step(netlist, corner, amplitude_mv, folder, params=None, options=None):
    values = dict(params or {}, amp=f"{amplitude_mv / 1000:.4f}")
    ngspice.run(DECK, [netlist], corner, folder, params=values, options=options)
    return toggles(folder, corner.vdd)


def smallest(netlist, corner, folder, start_mv=10, stop_mv=STOP_MV, jobs=1, params=None, options=None):
    """The first amplitude of the ascending 10 mV steps that toggles, for each state; None past STOP_MV.

    Amplitudes run JOBS at a time, each in its own folder, and the sweep ends once both states have toggled."""
    amplitudes = list(range(start_mv, stop_mv + 1, STEP_MV))
    found = {state: None for state in STATES}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for first in range(0, len(amplitudes), jobs):
            batch = amplitudes[first:first + jobs]
            results = pool.map(lambda amplitude: run_step(netlist, corner, amplitude, Path(folder) / f"{amplitude}mV", params, options), batch)
            for amplitude, toggled in zip(batch, results):
                for state in STATES:
                    if toggled[state] and found[state] is None:
                        found[state] = amplitude
            if all(value is not None for value in found.values()):
                break
    return found
