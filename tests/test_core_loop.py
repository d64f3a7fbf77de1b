import numpy
import pytest

from azomid import core_loop, waves

CARRIER = 433e6
SETTLE = core_loop.SETTLE


def carrier_wave(end, toggling_from=None, toggling_until=None, rest=0.0, points=50):
    """VOUT resting at REST, toggling at the carrier between the two times given."""
    time = numpy.arange(int(end * CARRIER * points) + 1) / (points * CARRIER)
    square = numpy.where(numpy.sin(2 * numpy.pi * CARRIER * time + 0.3) > 0, 1.0, 0.0)
    level = numpy.full_like(time, rest)
    if toggling_from is not None:
        window = (time >= toggling_from) & (time <= (toggling_until or end))
        level = numpy.where(window, square, level)
    return time, level


def write_state(folder, state, toggles_80=True, crossings_15=0, holds_25=False, vi=None, vm=470.0):
    rest = 0.0 if state == "high" else 1.0
    vi = vi if vi is not None else (vm + 15 if state == "high" else vm - 15)

    def save(name, time, vout):
        columns = [time, vout, numpy.full_like(time, vi / 1e3), numpy.full_like(time, 0.93), numpy.full_like(time, vm / 1e3)]
        rows = [" time v(vout) v(xdut.vi) v(vx) v(vm)"] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
        (folder / f"core_{state}_{name}.txt").write_text("\n".join(rows) + "\n")

    save("0.08", *carrier_wave(288.6e-9, SETTLE if toggles_80 else None, rest=rest))
    time, vout = carrier_wave(288.6e-9, rest=rest)
    for index in range(crossings_15):
        vout = numpy.where(time >= SETTLE + 2e-9 + index * 4e-9, 1 - vout, vout)
    save("0.015", time, vout)
    save("release", *carrier_wave(311.7e-9, SETTLE, None if holds_25 else 219.28e-9, rest=rest))


def folder_with(tmp_path, high=None, low=None):
    for state, settings in (("high", high or {}), ("low", low or {})):
        write_state(tmp_path, state, **settings)
    return tmp_path


def test_clean_loop(tmp_path):
    found = core_loop.figures(folder_with(tmp_path), 1.0)
    assert (found["toggle_80"], found["quiet_15"], found["release_25"], found["two_states"]) == (1, 1, 1, 1)
    assert found["vi_high_mv"] - found["vm_high_mv"] == pytest.approx(15, abs=1e-6)


@pytest.mark.parametrize("failing", ["high", "low"])
def test_worse_state_is_reported(tmp_path, failing):
    for name, setting in (("toggle_80", {"toggles_80": False}), ("quiet_15", {"crossings_15": 3}), ("release_25", {"holds_25": True})):
        folder = tmp_path / name
        folder.mkdir()
        found = core_loop.figures(folder_with(folder, **{failing: setting}), 1.0)
        assert found[name] == 0 and found[f"{name}_{failing}"] == 0
        assert found[f"{name}_{'low' if failing == 'high' else 'high'}"] == 1


def test_one_flip_that_holds_is_not_quiet(tmp_path):
    found = core_loop.figures(folder_with(tmp_path, low={"crossings_15": 1}), 1.0)
    assert found["crossings_15_low"] == 1 and found["quiet_15"] == 0


def test_flip_before_onset_is_quiet(tmp_path):
    write_state(tmp_path, "high")
    write_state(tmp_path, "low")
    time, columns = waves.read(tmp_path / "core_low_0.015.txt", core_loop.COLUMNS)
    early = numpy.where(time < SETTLE - 1e-9, 0.0, 1.0)
    rows = [" time " + " ".join(core_loop.COLUMNS)] + [" ".join(f"{value:.9e}" for value in (moment, early[index], *(columns[name][index] for name in core_loop.COLUMNS[1:]))) for index, moment in enumerate(time)]
    (tmp_path / "core_low_0.015.txt").write_text("\n".join(rows) + "\n")
    found = core_loop.figures(tmp_path, 1.0)
    assert found["crossings_15_low"] == 0 and found["quiet_15"] == 1


def test_state_on_wrong_side_of_vm(tmp_path):
    found = core_loop.figures(folder_with(tmp_path, low={"vi": 471.0}), 1.0)
    assert found["two_states"] == 0


def test_missing_waveform_fails(tmp_path):
    folder = folder_with(tmp_path)
    (folder / "core_low_release.txt").unlink()
    with pytest.raises(waves.WaveError):
        core_loop.figures(folder, 1.0)
