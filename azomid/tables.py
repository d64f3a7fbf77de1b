"""Device tables of sg13_lv_nmos and sg13_lv_pmos at the corners, and lookups into them."""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator
from scipy.optimize import brentq

from . import ngspice

TABLES = Path(__file__).resolve().parents[1] / "tables"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_room", "fs_room")
LENGTHS = (0.13, 0.18, 0.26, 0.5, 1.0)  # um
VDS = (0.05, 0.25, 0.5, 0.75, 1.0)  # V, magnitude
BODY = {"sg13_lv_nmos": (0.0, 0.2, 0.4, 0.6, 0.8), "sg13_lv_pmos": (-0.6, -0.4, -0.2, 0.0, 0.2, 0.4)}  # V(source) - V(bulk), signed
VGS_STEP = 0.01
VGS_MAX = 1.2
COLUMNS = ("vsb_v", "l_um", "vds_v", "vgs_v", "id_ua_um", "gm_id_v", "gm_gds", "cgg_ff_um", "cgd_ff_um", "cdd_ff_um")
QUANTITIES = COLUMNS[4:]
KIT_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
)
MADE_BY = "# made by azomid tables from "

# operating-point values saved for each device; the PSP totals need the overlap and junction parts added
OP_VALUES = ("gm", "gds", "cgg", "cgd", "cdd", "cgsol", "cgdol", "cjd", "ijd")


class TableError(Exception):
    pass


def vgs_grid():
    return np.round(np.arange(0.0, VGS_MAX + VGS_STEP / 2, VGS_STEP), 6)


def table_path(device, corner_name, folder=TABLES):
    return Path(folder) / f"{device}_{corner_name}.csv"


def _check(device, corner_name):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    if corner_name not in CORNERS:
        raise TableError(f"unknown corner {corner_name!r}; the tables hold {', '.join(CORNERS)}")


# DECKS

def circuit(device, corner_name):
    """The circuit of one table run: one device of each length on a shared gate, drain and bulk."""
    _check(device, corner_name)
    corner = ngspice.corner(corner_name)
    lines = [
        f"* {device} at {corner_name}, W = 1 um, ng = 1, VSB swept",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        "vg g 0 0",
        "vd d 0 0",
        "vb b 0 0",
    ]
    for index, length in enumerate(LENGTHS, 1):
        lines += [f"vm{index} d d{index} 0", f"xm{index} d{index} g 0 b {device} w=1u l={length:g}u ng=1"]
    return "\n".join(lines)


def _vectors(device):
    names = []
    for index in range(1, len(LENGTHS) + 1):
        names.append(f"i(vm{index})")
        names += [f"@n.xm{index}.n{device}[{value}]" for value in OP_VALUES]
    return names


def sweep_name(body_index, vds_index):
    return f"vsb_{body_index}_vds_{vds_index}.txt"


def control(device):
    """The control script: one dc sweep of VGS at each VSB and VDS, each written to its own file."""
    sign = 1 if device.endswith("nmos") else -1
    vectors = _vectors(device)
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", "save v(g) " + " ".join(vectors)]
    for body_index, vsb in enumerate(BODY[device]):
        # the sources sit at 0 V, so the bulk goes to -VSB for either device
        lines.append(f"alter vb dc = {0.0 - vsb:g}")
        for index, vds in enumerate(VDS):
            lines += [
                f"alter vd dc = {sign * vds:g}",
                f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
                f"wrdata {sweep_name(body_index, index)} v(g) " + " ".join(vectors),
            ]
    return "\n".join(lines)


# RUNS

def _read_sweep(path, device):
    """Rows of one written sweep as an array: VGS, then per length the current and operating-point values."""
    try:
        _, found = ngspice.read_wrdata(path, ["v(g)"] + _vectors(device), len(vgs_grid()))
    except ngspice.SimulationError as error:
        raise TableError(str(error)) from None
    if not np.allclose(np.abs(found["v(g)"]), vgs_grid(), atol=1e-6):
        raise TableError(f"{path}: the gate sweep is not the table's grid")
    return np.column_stack([found[name] for name in ["v(g)"] + _vectors(device)])


def forward_junction(device, vsb, vds):
    """Whether the drain-bulk junction is forward biased, with the source at 0 and VDS a magnitude."""
    sign = 1 if device.endswith("nmos") else -1
    return -sign * vsb > vds


def rows_of_run(folder, device):
    """Table rows from the sweeps of one run, per width and as magnitudes for the PMOS."""
    sign = 1 if device.endswith("nmos") else -1
    stride = 1 + len(OP_VALUES)
    rows = []
    for body_index, vsb in enumerate(BODY[device]):
        sweeps = [_read_sweep(Path(folder) / sweep_name(body_index, index), device) for index in range(len(VDS))]
        for index, length in enumerate(LENGTHS):
            for vds, data in zip(VDS, sweeps):
                block = data[:, 1 + index * stride: 1 + (index + 1) * stride]
                meter, gm, gds, cgg, cgd, cdd, cgsol, cgdol, cjd, junction = block.T
                current, gm, gds = sign * meter, np.abs(gm), np.abs(gds)

                # A forward-biased drain junction carries its own current through the ammeter, against the
                # channel's, so PSP's junction current is added back to leave the channel current.
                if forward_junction(device, vsb, vds):
                    current = current + junction

                for vgs, i_d, g_m, g_ds, c_gg, c_gd, c_dd, c_gsol, c_gdol, c_jd in zip(vgs_grid(), current, gm, gds, cgg, cgd, cdd, cgsol, cgdol, cjd):
                    if i_d <= 0 or g_ds <= 0:
                        raise TableError(f"{folder}: no drain current or output conductance at VSB = {vsb:g} V, L = {length} um, VDS = {vds} V, VGS = {vgs} V")
                    rows.append((vsb, length, vds, vgs, i_d * 1e6, g_m / i_d, g_m / g_ds,
                                 abs(c_gg + c_gsol + c_gdol) * 1e15, abs(c_gd + c_gdol) * 1e15, abs(c_dd + c_gdol + c_jd) * 1e15))
    return rows


def run(device, corner_name, build="build/tables", kit=ngspice.KIT):
    """Runs the table deck of DEVICE at CORNER in a folder of its own and returns its rows."""
    folder = Path(build) / f"{device}_{corner_name}"
    ngspice.run_control(folder, circuit(device, corner_name), control(device), kit=kit)
    return rows_of_run(folder, device)


def write(device, corner_name, rows, folder=TABLES, kit=ngspice.KIT):
    corner = ngspice.corner(corner_name)
    path = table_path(device, corner_name, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    body = ", ".join(f"{vsb:g}" for vsb in BODY[device])
    head = (f"{MADE_BY}{ngspice.kit_stamp(KIT_FILES, kit)}; {device} at {corner_name} "
            f"(mos_{corner.process}, {corner.temp:g} C), W = 1 um, ng = 1, VSB = V(source) - V(bulk) at {body} V, "
            "ID from the drain ammeter plus PSP's ijd where the drain junction is forward biased")
    if device.endswith("pmos"):
        head += ", VGS, VDS and ID as magnitudes"
    lines = [head, ",".join(COLUMNS)]
    lines += [f"{row[0]:g},{row[1]:g},{row[2]:g},{row[3]:.2f}," + ",".join(f"{value:.5g}" for value in row[4:]) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def build(devices=DEVICES, corners=CORNERS, jobs=None, build_folder="build/tables", folder=TABLES, kit=ngspice.KIT):
    """Runs every table deck, JOBS at a time with one ngspice thread each, and writes the tables."""
    ngspice.kit_root(kit)
    for device in devices:
        for corner_name in corners:
            _check(device, corner_name)
    jobs = jobs or len(os.sched_getaffinity(0))
    pairs = [(device, corner_name) for device in devices for corner_name in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda pair: run(*pair, build=build_folder, kit=kit), pairs))
    return [write(device, corner_name, rows, folder, kit) for (device, corner_name), rows in zip(pairs, results)]


# READING

class Table:
    """One device at one corner: every quantity on the grid (VSB, L, VDS, VGS) in grids and at VSB = 0 in grid, with interpolated lookups."""

    def __init__(self, device, corner_name, path, head, data):
        self.device, self.corner, self.path, self.head = device, corner_name, path, head
        self.body, self.lengths, self.vds, self.vgs = np.array(BODY[device]), np.array(LENGTHS), np.array(VDS), vgs_grid()
        shape = (len(self.body), len(LENGTHS), len(VDS), len(self.vgs))
        self.grids = {name: data[:, 4 + index].reshape(shape) for index, name in enumerate(QUANTITIES)}
        zero = BODY[device].index(0.0)
        self.grid = {name: values[zero] for name, values in self.grids.items()}
        axes = (self.body, self.lengths, self.vds, self.vgs)
        # the current spans decades below threshold, so it is interpolated as its logarithm
        self._interpolators = {
            name: RegularGridInterpolator(axes, np.log(values) if name == "id_ua_um" else values, method="pchip", bounds_error=True)
            for name, values in self.grids.items()
        }

    def _where(self, vsb_v, l_um, vds_v, vgs_v):
        for name, value, axis in (("VSB", vsb_v, self.body), ("L", l_um, self.lengths), ("VDS", vds_v, self.vds), ("VGS", vgs_v, self.vgs)):
            if not (axis[0] <= value <= axis[-1]):
                raise TableError(f"{self.device} at {self.corner}: {name} = {value:g} is outside the table's {axis[0]:g} to {axis[-1]:g}")

    def at(self, quantity, l_um, vds_v, vgs_v, vsb_v=0.0):
        """QUANTITY (a column name) at L, |VDS|, |VGS| and VSB; outside the grid it raises."""
        if quantity not in self._interpolators:
            raise TableError(f"unknown quantity {quantity!r}; the tables hold {', '.join(QUANTITIES)}")
        self._where(vsb_v, l_um, vds_v, vgs_v)
        value = float(self._interpolators[quantity]([vsb_v, l_um, vds_v, vgs_v])[0])
        return math.exp(value) if quantity == "id_ua_um" else value

    def vgs_at_gm_id(self, gm_id, l_um, vds_v, vsb_v=0.0):
        """|VGS| at which gm/ID takes GM_ID, on the branch above the peak of gm/ID."""
        self._where(vsb_v, l_um, vds_v, self.vgs[0])
        curve = self._interpolators["gm_id_v"]([(vsb_v, l_um, vds_v, vgs) for vgs in self.vgs])

        # the branch that falls steadily to the top of the sweep; below it lie the flat weak-inversion
        # plateau and the leakage-bound first points, where one gm/ID has more than one VGS
        start = len(curve) - 1
        while start > 0 and curve[start - 1] > curve[start]:
            start -= 1
        branch_vgs, branch = self.vgs[start:], curve[start:]
        where = f"L = {l_um:g} um, VDS = {vds_v:g} V, VSB = {vsb_v:g} V"
        if len(branch) < 4:
            raise TableError(f"{self.device} at {self.corner}: gm/ID does not fall towards the top of the sweep at {where}")
        if not (branch[-1] <= gm_id <= branch[0]):
            raise TableError(f"{self.device} at {self.corner}: gm/ID = {gm_id:g} /V is outside the table's {branch[-1]:.3g} to {branch[0]:.3g} /V at {where}")
        inverse = PchipInterpolator(branch[::-1], branch_vgs[::-1], extrapolate=False)
        return float(inverse(gm_id))

    def at_gm_id(self, quantity, gm_id, l_um, vds_v, vsb_v=0.0):
        """QUANTITY at a given gm/ID, L, |VDS| and VSB."""
        return self.at(quantity, l_um, vds_v, self.vgs_at_gm_id(gm_id, l_um, vds_v, vsb_v), vsb_v)


def load(device, corner_name, folder=TABLES):
    """Reads one table; a missing file, a foreign first line, a garbled row or a short grid raises."""
    _check(device, corner_name)
    path = table_path(device, corner_name, folder)
    try:
        lines = path.read_text().split("\n")
    except FileNotFoundError:
        raise TableError(f"{path}: no such table; `make tables` writes it") from None
    if not lines[0].startswith(MADE_BY):
        raise TableError(f"{path}: the first line does not say that azomid tables made it")
    if lines[1].strip() != ",".join(COLUMNS):
        raise TableError(f"{path}: the columns are not {','.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}: line {number} is garbled: {line!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}: line {number} is garbled: {line!r}")
        rows.append(values)
    data = np.array(rows)
    expected = [(vsb, length, vds, vgs) for vsb in BODY[device] for length in LENGTHS for vds in VDS for vgs in vgs_grid()]
    if len(rows) != len(expected) or not np.allclose(data[:, :4], expected, atol=1e-6):
        raise TableError(f"{path}: the rows do not cover the grid of VSB, L, VDS and VGS in order")
    if np.any(data[:, 4] <= 0):
        raise TableError(f"{path}: a drain current is not positive")
    return Table(device, corner_name, path, lines[0], data)


# INVERTER

def switching_point(nmos, pmos, wn_um, wp_um, l_um, vdd):
    """Switching point (VIN = VOUT) and crowbar current of an inverter from two tables at one corner."""
    def balance(vm):
        pull_down = nmos.at("id_ua_um", l_um, vm, vm) * wn_um
        pull_up = pmos.at("id_ua_um", l_um, vdd - vm, vdd - vm) * wp_um
        return math.log(pull_down / pull_up)

    low, high = VDS[0], vdd - VDS[0]
    if balance(low) * balance(high) > 0:
        raise TableError(f"no switching point between {low:g} and {high:g} V for {wn_um:g}/{wp_um:g} um at L = {l_um:g} um")
    vm = brentq(balance, low, high, xtol=1e-6)
    return vm, nmos.at("id_ua_um", l_um, vm, vm) * wn_um * 1e-6


# FINGER STUDY

POINT = (0.13, 0.5, 0.6)  # L um, |VDS| V, |VGS| V


def device_point(device, corner_name, w_um, ng, point=POINT, folder="build/tables_point", kit=ngspice.KIT, vsb=0.0):
    """ID/W, gm/ID, gm/gds and Cgg/W of one device of width W in NG fingers at VSB, from its own operating point."""
    _check(device, corner_name)
    corner = ngspice.corner(corner_name)
    l_um, vds, vgs = point
    sign = 1 if device.endswith("nmos") else -1
    name = f"@n.xm1.n{device}"
    vectors = ["i(vm)"] + [f"{name}[{value}]" for value in ("gm", "gds", "cgg", "cgsol", "cgdol")]
    text = ngspice.run_control(folder, "\n".join([
        f"* {device} of {w_um:g} um in {ng} fingers",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f"vg g 0 {sign * vgs:g}",
        f"vd d 0 {sign * vds:g}",
        f"vb b 0 {0.0 - vsb:g}",
        "vm d d1 0",
        f"xm1 d1 g 0 b {device} w={w_um:g}u l={l_um:g}u ng={ng}",
    ]), "op\n" + "\n".join(f"print {vector}" for vector in vectors), kit=kit)

    values = dict(zip(vectors, ngspice.read_printed(text, vectors)))
    current, gm, gds = abs(values["i(vm)"]), abs(values[f"{name}[gm]"]), abs(values[f"{name}[gds]"])
    gate = abs(values[f"{name}[cgg]"] + values[f"{name}[cgsol]"] + values[f"{name}[cgdol]"])
    return {"id_ua_um": current * 1e6 / w_um, "gm_id_v": gm / current, "gm_gds": gm / gds, "cgg_ff_um": gate * 1e15 / w_um}


def inverter_sweep(folder, corner_name, wn_um, wp_um, fingers_n, fingers_p, l_um=0.13, vdd=1.0, kit=ngspice.KIT):
    """Switching point and crowbar current of an inverter from a direct dc sweep, 0.5 mV steps."""
    corner = ngspice.corner(corner_name)
    text = ngspice.run_control(folder, "\n".join([
        f"* inverter of {wn_um:g}/{wp_um:g} um at L = {l_um:g} um",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {vdd:g}",
        "vin in 0 0",
        f"xp out in vdd vdd sg13_lv_pmos w={wp_um:g}u l={l_um:g}u ng={fingers_p}",
        f"xn out in 0 0 sg13_lv_nmos w={wn_um:g}u l={l_um:g}u ng={fingers_n}",
    ]), f"dc vin 0 {vdd:g} 0.0005\nlet diff = v(out) - v(in)\nlet supply = -i(vdd)\n"
        "meas dc vm when diff=0\nmeas dc crowbar find supply when diff=0", kit=kit)
    vm, crowbar = ngspice.read_printed(text, ["vm", "crowbar"])
    return vm, crowbar


# W um, fingers; the first is the table's own device
FINGERINGS = ((1.0, 1), (0.5, 1), (2.0, 1), (4.0, 1), (10.0, 1), (4.0, 2), (4.0, 4))
INVERTER_FINGERS = ((10, 20), (5, 10), (1, 1))


def finger_study(folder="build/finger_study", corner_name="tt"):
    """How far devices of other finger widths and counts, and an inverter, stray from the tables."""
    folder = Path(folder)
    lines = [f"Devices at {corner_name}, L = {POINT[0]:g} um, |VDS| = {POINT[1]:g} V, |VGS| = {POINT[2]:g} V, "
             "per um of width, with the difference from the table in %:", "",
             "| Device | W (um) | Fingers | Finger width (um) | ID/W (uA/um) | gm/ID (1/V) | gm/gds | Cgg/W (fF/um) |",
             "|---|---|---|---|---|---|---|---|"]
    for device in DEVICES:
        table = load(device, corner_name)
        reference = {quantity: table.at(quantity, *POINT) for quantity in ("id_ua_um", "gm_id_v", "gm_gds", "cgg_ff_um")}
        for w_um, fingers in FINGERINGS:
            found = device_point(device, corner_name, w_um, fingers, folder=folder / f"{device}_{w_um:g}_{fingers}")
            cells = [f"{found[name]:.4g} ({100 * (found[name] / reference[name] - 1):+.1f})" for name in reference]
            lines.append(f"| {device} | {w_um:g} | {fingers} | {w_um / fingers:g} | " + " | ".join(cells) + " |")

    lines += ["", "Inverter of 10/20 um at L = 0.13 um and 1.0 V, from the tables and from a direct dc sweep:", "",
              "| Corner | Fingers N/P | Finger width (um) | VM tables (V) | VM sweep (V) | Crowbar tables (uA) | Crowbar sweep (uA) |",
              "|---|---|---|---|---|---|---|"]
    for corner in ("tt", "ss_cold", "ff_hot"):
        vm, crowbar = switching_point(load(DEVICES[0], corner), load(DEVICES[1], corner), 10.0, 20.0, 0.13, 1.0)
        for fingers_n, fingers_p in INVERTER_FINGERS:
            swept_vm, swept = inverter_sweep(folder / f"inverter_{corner}_{fingers_n}", corner, 10.0, 20.0, fingers_n, fingers_p)
            lines.append(f"| {corner} | {fingers_n}/{fingers_p} | {10 / fingers_n:g} | {vm:.4f} | {swept_vm:.4f} | {crowbar * 1e6:.1f} | {swept * 1e6:.1f} |")
    return "\n".join(lines)
