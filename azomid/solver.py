"""Solver settings held against the core figures: rest voltages, toggle, quiet and release, smallest toggling amplitude."""

import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import core_loop, ngspice, sweep, unit

BENCH = Path(__file__).resolve().parents[1] / "benches/core_loop.sp"
CORNERS = ("tt", "ss_cold", "ff_hot")
REST_MV = 1.0
RESTS = ("vi", "vm", "vx")
RESULTS = ("toggle_80", "quiet_15", "release_25")


@dataclass(frozen=True)
class Setting:
    name: str
    options: str
    tmax: str


# The first is the reference that the others are held against
SETTINGS = (
    Setting("maxstep 20 ps (as before)", "", "20p"),
    Setting("maxstep 40 ps", "", "40p"),
    Setting("maxstep 80 ps", "", "80p"),
    Setting("maxstep 160 ps", "", "160p"),
    Setting("reltol 3e-3", "reltol=3e-3", "20p"),
    Setting("method gear", "method=gear", "20p"),
    Setting("maxstep 80 ps, reltol 3e-3", "reltol=3e-3", "80p"),
    Setting("maxstep 80 ps, method gear", "method=gear", "80p"),
    Setting("maxstep 80 ps, trtol 10", "trtol=10", "80p"),
    Setting("maxstep 40 ps, reltol 3e-3", "reltol=3e-3", "40p"),
    Setting("maxstep 40 ps, trtol 10", "trtol=10", "40p"),
)


def loop_figures(netlist, setting, corner_name, folder):
    corner = ngspice.corner(corner_name)
    ngspice.run(BENCH, [netlist], corner, folder, params={"tmax": setting.tmax}, options=setting.options)
    return core_loop.figures(folder, corner.vdd)


def core_figures(netlist, setting, folder, jobs, reference=None):
    """Core loop figures and the smallest toggling amplitude at each corner.

    Without a reference the amplitude is swept from 10 mV; with one, only its step and the step below are run."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        loops = {name: pool.submit(loop_figures, netlist, setting, name, folder / name / "loop") for name in CORNERS}
        found = {name: future.result() for name, future in loops.items()}

    for name in CORNERS:
        corner = ngspice.corner(name)
        params = {"tmax": setting.tmax}
        if reference is None:
            least = sweep.smallest(netlist, corner, folder / name / "sweep", jobs=jobs, params=params, options=setting.options)
        else:
            least = {}
            wanted = sorted({step for state in core_loop.STATES for step in (reference[name][f"least_{state}"] - sweep.STEP_MV, reference[name][f"least_{state}"])})
            with ThreadPoolExecutor(max_workers=jobs) as pool:
                runs = dict(zip(wanted, pool.map(lambda step: sweep.run_step(netlist, corner, step, folder / name / f"{step}mV", params, setting.options), wanted)))
            for state in core_loop.STATES:
                step = reference[name][f"least_{state}"]
                below, at = runs[step - sweep.STEP_MV][state], runs[step][state]
                least[state] = step if at and not below else (f"{step - sweep.STEP_MV} or less" if below else f"over {step}")
        for state in core_loop.STATES:
            found[name][f"least_{state}"] = least[state]
    return found


def compare(found, reference):
    """The largest rest voltage move in mV, and the results and amplitudes that changed."""
    moved, changed = 0.0, []
    for name in CORNERS:
        for state in core_loop.STATES:
            for rest in RESTS:
                key = f"{rest}_{state}_mv"
                moved = max(moved, abs(found[name][key] - reference[name][key]))
            for result in RESULTS + ("least",):
                key = f"{result}_{state}"
                if found[name][key] != reference[name][key]:
                    changed.append(f"{key} at {name}: {reference[name][key]} -> {found[name][key]}")
    return moved, changed


def unit_time(netlist, setting, folder, repeats=3):
    """Median of REPEATS unit runs at tt, one at a time."""
    params = {"tmax": setting.tmax}
    return statistics.median(unit.timed(netlist, Path(folder) / f"unit{index}", params, setting.options) for index in range(repeats))


def study(netlist, folder, jobs=4, settings=SETTINGS):
    """A markdown table: each setting's unit time, rest voltage move and changed results against the first."""
    folder = Path(folder)
    reference = core_figures(netlist, settings[0], folder / "0", jobs)
    for name in CORNERS:
        for state in core_loop.STATES:
            if reference[name][f"least_{state}"] is None:
                raise ngspice.SimulationError(f"the reference toggled at no amplitude up to {sweep.STOP_MV} mV at {name} from the {state} state, so no setting can be held against it")
    rows = ["| Setting | Options | Maxstep | Unit at tt (s) | Ratio | Rest move (mV) | Changed | Kept |", "|---|---|---|---|---|---|---|---|"]
    base = None
    for index, setting in enumerate(settings):
        found = reference if index == 0 else core_figures(netlist, setting, folder / str(index), jobs, reference)
        moved, changed = compare(found, reference)
        seconds = unit_time(netlist, setting, folder / str(index))
        base = base or seconds
        kept = "yes" if moved <= REST_MV and not changed else "no"
        rows.append(f"| {setting.name} | {setting.options or 'none'} | {setting.tmax} | {seconds:.2f} | {seconds / base:.2f} | {moved:.2f} | {'; '.join(changed) or 'none'} | {kept} |")
    least = ", ".join(f"{name} {reference[name]['least_high']}/{reference[name]['least_low']}" for name in CORNERS)
    return "\n".join(rows + ["", f"Smallest toggling amplitude of the reference, high/low state (mV): {least}"])
