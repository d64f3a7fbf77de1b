"""Figures of the core loop bench (benches/core_loop.sp) from the waveforms it wrote."""

from pathlib import Path

from . import waves

CARRIER = 433e6    # fc of the deck
SETTLE = 150e-9    # tsettle of the deck
STATES = ("high", "low")
COLUMNS = ("v(vout)", "v(xdut.vi)", "v(vx)", "v(vm)")


def state_figures(folder, state, vdd):
    folder = Path(folder)
    half = vdd / 2
    figures = {}

    time, wave = waves.read(folder / f"core_{state}_0.08.txt", COLUMNS)
    rest = SETTLE - 1e-9
    figures[f"vi_{state}_mv"] = 1e3 * waves.value_at(time, wave["v(xdut.vi)"], rest)
    figures[f"vm_{state}_mv"] = 1e3 * waves.value_at(time, wave["v(vm)"], rest)
    figures[f"vx_{state}_mv"] = 1e3 * waves.value_at(time, wave["v(vx)"], rest)
    figures[f"vout_{state}_mv"] = 1e3 * waves.value_at(time, wave["v(vout)"], rest)
    figures[f"toggle_80_{state}"] = int(waves.toggles_every_cycle(time, wave["v(vout)"], half, CARRIER))

    # Any crossing from the carrier's onset counts, so a flip that then holds is not quiet
    time, wave = waves.read(folder / f"core_{state}_0.015.txt", COLUMNS)
    count = waves.crossing_count(time, wave["v(vout)"], half, SETTLE)
    figures[f"crossings_15_{state}"] = count
    figures[f"quiet_15_{state}"] = int(count == 0)

    time, wave = waves.read(folder / f"core_{state}_release.txt", COLUMNS)
    last = time[-1] - 20 / CARRIER
    figures[f"release_25_{state}"] = int(waves.crossing_count(time, wave["v(vout)"], half, last) == 0)
    return figures


def figures(folder, vdd):
    found = {}
    for state in STATES:
        found |= state_figures(folder, state, vdd)

    # Each state must rest on its own side of VM, with VOUT on opposite rails
    apart = found["vi_high_mv"] > found["vm_high_mv"] and found["vi_low_mv"] < found["vm_low_mv"]
    outputs = (found["vout_high_mv"] - 500 * vdd) * (found["vout_low_mv"] - 500 * vdd) < 0
    found["two_states"] = int(apart and outputs)
    for name in ("toggle_80", "quiet_15", "release_25"):
        found[name] = min(found[f"{name}_{state}"] for state in STATES)
    return found


def report(found):
    return "\n".join(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}" for name, value in found.items())
