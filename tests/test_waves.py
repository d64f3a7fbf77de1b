import numpy
import pytest

from azomid import waves

CARRIER = 433e6


def square(frequency, cycles=60, high=1.0, points=100):
    time = numpy.arange(int(cycles * points)) / (points * CARRIER)
    level = numpy.where(numpy.sin(2 * numpy.pi * frequency * time + 0.3) > 0, high, 0.0)
    return time, level


def write(path, time, columns):
    rows = [" time " + " ".join(columns)] + [" ".join(f"{value:.9e}" for value in (moment, *(columns[name][index] for name in columns))) for index, moment in enumerate(time)]
    path.write_text("\n".join(rows) + "\n")


def test_full_rate_square_toggles():
    time, level = square(CARRIER)
    assert waves.toggles_every_cycle(time, level, 0.5, CARRIER)


def test_half_rate_square_does_not():
    time, level = square(CARRIER / 2)
    assert not waves.toggles_every_cycle(time, level, 0.5, CARRIER)


def test_one_missed_cycle_does_not():
    time, level = square(CARRIER)
    period = 1 / CARRIER
    gap = (time > time[-1] - 5.2 * period) & (time < time[-1] - 3.9 * period)
    level = numpy.where(gap, 1.0, level)
    assert not waves.toggles_every_cycle(time, level, 0.5, CARRIER)


def test_crossings_by_edge():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rising, falling = waves.crossings(time, numpy.array([0.0, 1.0, 1.0, 0.0, 0.0]), 0.25)
    assert rising.tolist() == [0.25] and falling.tolist() == [2.75]


def test_crossing_count_zero_and_after():
    time, level = square(CARRIER, cycles=10)
    assert waves.crossing_count(time, numpy.zeros_like(time), 0.5, 0.0) == 0
    assert waves.crossing_count(time, level, 0.5, 0.0) == 20
    assert waves.crossing_count(time, level, 0.5, time[-1] / 2) == 10


def test_short_run_fails():
    time, level = square(CARRIER, cycles=10)
    with pytest.raises(waves.WaveError):
        waves.toggles_every_cycle(time, level, 0.5, CARRIER)


def test_value_outside_run_fails():
    with pytest.raises(waves.WaveError):
        waves.value_at(numpy.array([0.0, 1.0]), numpy.array([0.0, 1.0]), 2.0)


def test_read(tmp_path):
    time, level = square(CARRIER, cycles=2)
    write(tmp_path / "wave.txt", time, {"v(vout)": level})
    read_time, read = waves.read(tmp_path / "wave.txt", ["v(vout)"])
    assert numpy.allclose(read_time, time) and numpy.allclose(read["v(vout)"], level)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no column", "ragged", "time backwards"])
def test_bad_file_fails(tmp_path, damage):
    path = tmp_path / "wave.txt"
    text = " time v(vout)\n 0 0\n 1e-9 1\n 2e-9 0\n"
    if damage == "garbled":
        text = text.replace("1e-9 1", "1e-9 1.0.0")
    if damage == "no column":
        text = text.replace("v(vout)", "v(vo)")
    if damage == "ragged":
        text = text.replace("1e-9 1", "1e-9")
    if damage == "time backwards":
        text = text.replace("2e-9 0", "0.5e-9 0")
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read(path, ["v(vout)"])


def test_fourier_of_full_rate_square_is_half_swing():
    time, level = square(CARRIER, points=400)
    assert numpy.pi / 4 * waves.fourier_amplitude(time, level, CARRIER) == pytest.approx(0.5, rel=0.01)


def test_fourier_of_half_rate_square_is_near_zero():
    time, level = square(CARRIER / 2, points=400)
    assert numpy.pi / 4 * waves.fourier_amplitude(time, level, CARRIER) < 0.02


def test_fourier_of_sine():
    time = numpy.linspace(0, 30 / CARRIER, 30 * 300, endpoint=False)
    assert waves.fourier_amplitude(time, 0.5 + 0.04 * numpy.sin(2 * numpy.pi * CARRIER * time), CARRIER) == pytest.approx(0.04, rel=0.005)
