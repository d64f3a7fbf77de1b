"""Figures read from ngspice wrdata waveforms: crossings, toggling, quiet and rest values."""

import math
from pathlib import Path

import numpy


class WaveError(Exception):
    pass


def read(path, columns):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such waveform file")
    rows = path.read_text().split("\n")
    names = rows[0].split()
    if not names or names[0] != "time":
        raise WaveError(f"{path}: the first line names no columns")
    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveError(f"{path}: no column {missing[0]}")
    try:
        data = numpy.array([[float(word) for word in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise WaveError(f"{path}: a row can't be read ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not numpy.all(numpy.isfinite(data)):
        raise WaveError(f"{path}: the table is short, ragged or holds a non-number")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return data[:, 0], {name: data[:, names.index(name)] for name in columns}


def crossings(time, signal, level):
    """Times at which SIGNAL crosses LEVEL, rising and falling, by linear interpolation."""
    above = signal > level
    rising, falling = [], []
    for index in numpy.flatnonzero(above[1:] != above[:-1]):
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > v0 else falling).append(moment)
    return numpy.array(rising), numpy.array(falling)


def toggles_every_cycle(time, signal, level, frequency, cycles=20):
    """True when SIGNAL crosses LEVEL in both directions in each of the last CYCLES carrier periods."""
    period = 1.0 / frequency
    end = time[-1]
    start = end - cycles * period
    if start < time[0]:
        raise WaveError(f"the run is shorter than {cycles} carrier cycles")
    rising, falling = crossings(time, signal, level)
    for cycle in range(cycles):
        low, high = start + cycle * period, start + (cycle + 1) * period
        if not (numpy.any((rising >= low) & (rising < high)) and numpy.any((falling >= low) & (falling < high))):
            return False
    return True


def crossing_count(time, signal, level, after):
    """Crossings of LEVEL in either direction from AFTER on, 0 when there are none."""
    rising, falling = crossings(time, signal, level)
    return int(numpy.sum(rising >= after) + numpy.sum(falling >= after))


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise WaveError(f"{moment:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(numpy.interp(moment, time, signal))


def window(time, end, frequency, cycles=20):
    """The span of the CYCLES carrier periods that end at END, which must lie inside the run."""
    start = end - cycles / frequency
    if start < time[0] or end > time[-1] * (1 + 1e-9):
        raise WaveError(f"{cycles} carrier cycles before {end:g} s do not lie inside the run ({time[0]:g} to {time[-1]:g} s)")
    return start, end


def fourier_amplitude(time, signal, frequency, cycles=20, end=None):
    """Amplitude of the FREQUENCY component of SIGNAL over the CYCLES periods that end at END (by default the
    run's end)."""
    start, end = window(time, time[-1] if end is None else end, frequency, cycles)
    grid = numpy.linspace(start, end, cycles * 400, endpoint=False)
    samples = numpy.interp(grid, time, signal)
    phase = 2 * math.pi * frequency * grid
    return 2 * math.hypot(numpy.mean(samples * numpy.cos(phase)), numpy.mean(samples * numpy.sin(phase)))


def duty_cycle(time, signal, level, frequency, cycles=20, end=None):
    """Share of the CYCLES periods that end at END during which SIGNAL lies above LEVEL, from its crossings."""
    start, end = window(time, time[-1] if end is None else end, frequency, cycles)
    rising, falling = crossings(time, signal, level)
    edges = sorted([(moment, 1) for moment in rising if start < moment < end] + [(moment, 0) for moment in falling if start < moment < end])
    high = float(numpy.interp(start, time, signal)) > level
    above, since = 0.0, start
    for moment, rise in edges:
        if high:
            above += moment - since
        high, since = bool(rise), moment
    if high:
        above += end - since
    return above / (end - start)
