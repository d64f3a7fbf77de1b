"""Drain current of a single finger of another width against the 1 um finger of the device tables, by corner."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice, tables

WIDTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)    # um, one finger each
VDS = 0.5               # V, magnitude
VGS_STEP = 0.04
PATH = tables.TABLES / "fingers.csv"
MADE_BY = "# made by azomid tables from "
COLUMNS = ("device", "corner", "vsb_v", "l_um", "finger_um", "vgs_v", "ratio")


class FingerError(tables.TableError):
    pass


def vgs_grid():
    return np.round(np.arange(0.0, tables.VGS_MAX + VGS_STEP / 2, VGS_STEP), 6)


def circuit(device, corner_name):
    corner = ngspice.corner(corner_name)
    sign = 1 if device.endswith("nmos") else -1
    lines = [f"* {device} at {corner_name}, one finger of each width and length, |VDS| = {VDS:g} V, VSB swept",
             f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}", "vg g 0 0", f"vd d 0 {sign * VDS:g}", "vb b 0 0"]
    for row, length in enumerate(tables.LENGTHS):
        for column, width in enumerate(WIDTHS):
            name = f"{row}_{column}"
            lines += [f"vm{name} d d{name} 0", f"xm{name} d{name} g 0 b {device} w={width:g}u l={length:g}u ng=1"]
    return "\n".join(lines)


def _names():
    return [f"i(vm{row}_{column})" for row in range(len(tables.LENGTHS)) for column in range(len(WIDTHS))]


def control(device):
    sign = 1 if device.endswith("nmos") else -1
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for index, vsb in enumerate(tables.BODY[device]):
        # the sources sit at 0 V, so the bulk goes to -VSB for either device
        lines += [f"alter vb dc = {0.0 - vsb:g}", f"dc vg 0 {sign * tables.VGS_MAX:g} {sign * VGS_STEP:g}",
                  f"wrdata sweep_{index}.txt v(g) " + " ".join(_names())]
    return "\n".join(lines)


def run(device, corner_name, build="build/fingers", kit=ngspice.KIT):
    """Ratios of one device at one corner: the current per um of each finger width over that of the 1 um finger."""
    folder = Path(build) / f"{device}_{corner_name}"
    ngspice.run_control(folder, circuit(device, corner_name), control(device), kit=kit)
    reference = WIDTHS.index(1.0)
    sign = 1 if device.endswith("nmos") else -1
    rows = []
    for index, vsb in enumerate(tables.BODY[device]):
        try:
            _, found = ngspice.read_wrdata(folder / f"sweep_{index}.txt", ["v(g)"] + _names(), len(vgs_grid()))
        except ngspice.SimulationError as error:
            raise FingerError(str(error)) from None
        for row, length in enumerate(tables.LENGTHS):
            unit = sign * found[f"i(vm{row}_{reference})"]
            for column, width in enumerate(WIDTHS):
                current = sign * found[f"i(vm{row}_{column})"] / width
                if np.any(current <= 0) or np.any(unit <= 0):
                    raise FingerError(f"{folder}: no drain current at VSB = {vsb:g} V, L = {length} um, finger {width} um")
                for vgs, ratio in zip(vgs_grid(), current / unit):
                    rows.append((device, corner_name, vsb, length, width, vgs, ratio))
    return rows


def build(jobs=None, build_folder="build/fingers", path=PATH, kit=ngspice.KIT):
    ngspice.kit_root(kit)
    pairs = [(device, corner) for device in tables.DEVICES for corner in tables.CORNERS]
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda pair: run(*pair, build=build_folder, kit=kit), pairs))
    path = Path(path)
    lines = [f"{MADE_BY}{ngspice.kit_stamp(tables.KIT_FILES, kit)}; one finger of each width against 1 um, "
             f"|VDS| = {VDS:g} V, VSB = V(source) - V(bulk) on the device tables' axis, PMOS as magnitudes", ",".join(COLUMNS)]
    for rows in results:
        lines += [f"{device},{corner},{vsb:g},{length:g},{width:g},{vgs:.2f},{ratio:.4g}" for device, corner, vsb, length, width, vgs, ratio in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


class Ratios:
    """Ratio of the current per um of a finger of width W to the tables' 1 um finger, at VSB, L and |VGS|, linear
    between grid points (in the logarithm of the width)."""

    def __init__(self, device, corner_name, data):
        self.device, self.corner = device, corner_name
        self.body, self.lengths, self.widths, self.vgs = np.array(tables.BODY[device]), np.array(tables.LENGTHS), np.array(WIDTHS), vgs_grid()
        self.data = data        # (VSB, L, width, VGS)

    def curve(self, l_um, finger_um):
        """The ratio over the (VSB, VGS) grid of one device's length and finger width."""
        if not (self.lengths[0] - 1e-9 <= l_um <= self.lengths[-1] + 1e-9):
            raise FingerError(f"{self.device} at {self.corner}: L = {l_um:g} um is outside the finger table")
        if not (self.widths[0] - 1e-9 <= finger_um <= self.widths[-1] + 1e-9):
            raise FingerError(f"{self.device} at {self.corner}: a finger of {finger_um:g} um is outside the finger table's "
                              f"{self.widths[0]:g} to {self.widths[-1]:g} um")
        along_length = np.array([[np.interp(l_um, self.lengths, self.data[body, :, column, point])
                                  for column in range(len(self.widths))] for body in range(len(self.body)) for point in range(len(self.vgs))])
        logs = np.log(self.widths)
        values = np.array([np.interp(math.log(finger_um), logs, row) for row in along_length])
        return values.reshape(len(self.body), len(self.vgs))

    def at(self, l_um, finger_um, vgs_v, vsb_v=0.0):
        if not (self.body[0] - 1e-9 <= vsb_v <= self.body[-1] + 1e-9):
            raise FingerError(f"{self.device} at {self.corner}: VSB = {vsb_v:g} V is outside the finger table")
        curve = self.curve(l_um, finger_um)
        gate = min(max(vgs_v, 0.0), self.vgs[-1])
        return float(np.interp(vsb_v, self.body, [np.interp(gate, self.vgs, row) for row in curve]))


def load(path=PATH):
    """Every device and corner of the finger table; a missing file, a foreign first line or a garbled or short table
    raises."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise FingerError(f"{path}: no such table; `make tables` writes it") from None
    if not lines[0].startswith(MADE_BY):
        raise FingerError(f"{path}: the first line does not say that azomid tables made it")
    if lines[1].strip() != ",".join(COLUMNS):
        raise FingerError(f"{path}: the columns are not {','.join(COLUMNS)}")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = line.split(",")
        try:
            device, corner, values = fields[0], fields[1], [float(field) for field in fields[2:]]
        except (ValueError, IndexError):
            raise FingerError(f"{path}: line {number} is garbled: {line!r}") from None
        if len(values) != 5 or device not in tables.DEVICES or corner not in tables.CORNERS or not all(math.isfinite(value) for value in values) or values[4] <= 0:
            raise FingerError(f"{path}: line {number} is garbled: {line!r}")
        found.setdefault((device, corner), []).append(values)
    ratios = {}
    for device in tables.DEVICES:
        shape = (len(tables.BODY[device]), len(tables.LENGTHS), len(WIDTHS), len(vgs_grid()))
        expected = np.array([(vsb, length, width, vgs) for vsb in tables.BODY[device] for length in tables.LENGTHS for width in WIDTHS for vgs in vgs_grid()])
        for corner in tables.CORNERS:
            rows = np.array(found.get((device, corner), []))
            if rows.shape != (len(expected), 5) or not np.allclose(rows[:, :4], expected, atol=1e-6):
                raise FingerError(f"{path}: {device} at {corner} does not cover the grid of VSB, L, finger width and VGS in order")
            ratios[(device, corner)] = Ratios(device, corner, rows[:, 4].reshape(shape))
    return ratios
