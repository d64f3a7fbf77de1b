import numpy
import pytest

from azomid import ngspice, solver, sweep, waves

CARRIER = 433e6


def write_step(folder, state, toggling, rest=0.0):
    time = numpy.arange(int(288.6e-9 * CARRIER * 50) + 1) / (50 * CARRIER)
    square = numpy.where(numpy.sin(2 * numpy.pi * CARRIER * time + 0.3) > 0, 1.0, 0.0)
    vout = numpy.where(time >= 150e-9, square, rest) if toggling else numpy.full_like(time, rest)
    rows = [" time v(vout)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, vout)]
    (folder / f"step_{state}.txt").write_text("\n".join(rows) + "\n")


def test_toggles_read_per_state(tmp_path):
    write_step(tmp_path, "high", True)
    write_step(tmp_path, "low", False, rest=1.0)
    assert sweep.toggles(tmp_path, 1.0) == {"high": True, "low": False}
    write_step(tmp_path, "high", False)
    write_step(tmp_path, "low", True, rest=1.0)
    assert sweep.toggles(tmp_path, 1.0) == {"high": False, "low": True}


def test_missing_or_garbled_step_fails(tmp_path):
    write_step(tmp_path, "high", True)
    with pytest.raises(waves.WaveError, match="step_low.txt"):
        sweep.toggles(tmp_path, 1.0)
    (tmp_path / "step_low.txt").write_text(" time v(vout)\n0 1\n1e-9 one\n")
    with pytest.raises(waves.WaveError, match="can't be read"):
        sweep.toggles(tmp_path, 1.0)


def fake_steps(monkeypatch, high, low):
    """Each state toggles from its own amplitude up; records the amplitudes run."""
    ran = []

    def run_step(netlist, corner, amplitude, folder, params=None, options=None):
        ran.append(amplitude)
        return {"high": amplitude >= high, "low": amplitude >= low}
    monkeypatch.setattr(sweep, "run_step", run_step)
    return ran


@pytest.mark.parametrize("high, low", [(40, 70), (70, 40)])
def test_smallest_in_both_orders(monkeypatch, tmp_path, high, low):
    ran = fake_steps(monkeypatch, high, low)
    found = sweep.smallest("cells.spice", ngspice.corner("tt"), tmp_path, start_mv=20, stop_mv=200, jobs=2)
    assert found == {"high": high, "low": low}
    assert max(ran) == 70   # the batch of 60 and 70 ends the sweep


def test_no_toggle_in_the_bracket_is_none(monkeypatch, tmp_path):
    fake_steps(monkeypatch, 60, 1000)
    found = sweep.smallest("cells.spice", ngspice.corner("tt"), tmp_path, start_mv=20, stop_mv=100, jobs=3)
    assert found == {"high": 60, "low": None}


def figures(**changes):
    found = {}
    for name in solver.CORNERS:
        found[name] = {}
        for state in ("high", "low"):
            for rest in solver.RESTS:
                found[name][f"{rest}_{state}_mv"] = 500.0
            for result in solver.RESULTS:
                found[name][f"{result}_{state}"] = 1
            found[name][f"least_{state}"] = 40
    for key, value in changes.items():
        name, figure = key.split("__")
        found[name][figure] = value
    return found


def test_rest_move_just_past_the_limit_in_both_senses():
    reference = figures()
    assert solver.compare(figures(tt__vi_high_mv=500.99), reference) == (pytest.approx(0.99), [])
    moved, _ = solver.compare(figures(ss_cold__vx_low_mv=501.01), reference)
    assert moved > solver.REST_MV
    moved, _ = solver.compare(figures(ff_hot__vm_high_mv=498.99), reference)
    assert moved > solver.REST_MV


def test_changed_results_and_amplitudes_are_named():
    reference = figures()
    moved, changed = solver.compare(figures(ss_cold__toggle_80_low=0, ff_hot__least_high="30 or less"), reference)
    assert moved == 0
    assert sorted(changed) == ["least_high at ff_hot: 40 -> 30 or less", "toggle_80_low at ss_cold: 1 -> 0"]


@pytest.mark.parametrize("high, low, expected", [
    (40, 60, (40, 60)),
    (30, 60, ("30 or less", 60)),
    (40, 70, (40, "over 60")),
    (60, 50, ("over 40", "50 or less")),
])
def test_held_step_against_the_reference(monkeypatch, tmp_path, high, low, expected):
    # The reference toggled at 40 mV from the high state and 60 mV from the low state at every corner
    reference = {name: {"least_high": 40, "least_low": 60} for name in solver.CORNERS}
    fake_steps(monkeypatch, high, low)
    monkeypatch.setattr(solver, "loop_figures", lambda *args: {})
    found = solver.core_figures("cells.spice", solver.SETTINGS[1], tmp_path, 2, reference)
    for name in solver.CORNERS:
        assert (found[name]["least_high"], found[name]["least_low"]) == expected


def test_study_without_a_reference_amplitude_fails(monkeypatch, tmp_path):
    fake_steps(monkeypatch, 40, 1000)
    monkeypatch.setattr(solver, "loop_figures", lambda *args: {})
    with pytest.raises(ngspice.SimulationError, match="toggled at no amplitude up to 300 mV at tt from the low state"):
        solver.study("cells.spice", tmp_path, jobs=4)


def test_step_deck_agrees_with_the_core_loop_bench(tmp_path):
    # A second simulation of the same carrier: the core loop bench's 80 mV runs toggle from both states
    # at tt on the schematic, and its first view found 50 and 30 mV the smallest toggling steps there
    from azomid import core_loop, netlist
    cells = netlist.write("design/bsamp.toml", tmp_path / "netlist")
    corner = ngspice.corner("tt")
    ngspice.run(solver.BENCH, [cells], corner, tmp_path / "loop")
    loop = core_loop.figures(tmp_path / "loop", 1.0)
    assert sweep.run_step(cells, corner, 80, tmp_path / "80mV") == {"high": bool(loop["toggle_80_high"]), "low": bool(loop["toggle_80_low"])}
    assert sweep.run_step(cells, corner, 40, tmp_path / "40mV") == {"high": False, "low": True}
    assert sweep.run_step(cells, corner, 50, tmp_path / "50mV") == {"high": True, "low": True}
