"""Design equations of the BSAMP's second cut, from the device tables, the passives and the sizing, at one corner."""

import math
from dataclasses import dataclass, replace
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from . import design, fingers, mismatch, ngspice, passives, tables

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/bsamp.toml"

CARRIER = 433e6
VDDH = 1.2              # always-on rail, the n-well of MPH
STBY_N = 1.2            # gate of the NMOS cut-offs in active mode
LOAD_F = 20e-15         # VOUT's load in the benches
DEFAULT_CODE = 1
VDS_STEP = 0.01         # V, resampled grid of the fast lookups
BODY_STEP = 0.05        # V
VDS_LOW, VDS_SECOND, VDS_THIRD, VDS_TOP = tables.VDS[0], tables.VDS[1], tables.VDS[2], tables.VDS[-1]
VDS_POINTS = int(round((VDS_TOP - VDS_LOW) / VDS_STEP)) + 1
VGS_POINTS = int(round(tables.VGS_MAX / tables.VGS_STEP)) + 1
KELVIN = 1.380649e-23 / 1.602176634e-19     # k/q, V/K
MARGIN_VS = 0.15        # V, beyond VH and VL on the sub amplifier's grid


class EquationError(Exception):
    pass


# FAST LOOKUPS

def _charge(x):
    """The EKV interpolation F(x) = ln(1 + exp(x/2))^2, the channel charge at a pinch-off less a terminal in UT."""
    return math.log1p(math.exp(x / 2)) ** 2 if x < 60 else (x / 2) ** 2


def _inverse_charge(level):
    return 2 * np.log(np.expm1(np.sqrt(level)))


class Lookup:
    """One device kind at one corner and one channel length, resampled onto a fine grid of VDS and VSB so that a
    lookup is a linear interpolation. Pchip along L, VDS and VSB is done once, as Table.at does it.

    Below the table's least VDS the current follows the EKV form F(xf) - F(xf - VDS/UT) (see __init__), and below
    VGS = 0 it falls on with the slope of its first 50 mV."""

    QUANTITIES = ("id_ua_um", "gm_id_v", "gm_gds", "cgg_ff_um", "cgd_ff_um", "cdd_ff_um")

    def __init__(self, table, l_um):
        if not (tables.LENGTHS[0] <= l_um <= tables.LENGTHS[-1]):
            raise EquationError(f"{table.device} at {table.corner}: L = {l_um:g} um is outside the tables' {tables.LENGTHS[0]:g} to {tables.LENGTHS[-1]:g} um")
        self.device, self.corner, self.l_um = table.device, table.corner, l_um
        body, grids = np.asarray(table.body, dtype=float), table.grids
        self.vds = np.round(np.arange(tables.VDS[0], tables.VDS[-1] + VDS_STEP / 2, VDS_STEP), 6)
        self.body = np.round(np.arange(body[0], body[-1] + BODY_STEP / 2, BODY_STEP), 6) if len(body) > 1 else body
        self.vgs = np.asarray(table.vgs)
        self.values = {}
        for name in self.QUANTITIES:
            data = np.log(grids[name]) if name == "id_ua_um" else np.asarray(grids[name])
            data = PchipInterpolator(tables.LENGTHS, data, axis=1)(l_um)
            data = PchipInterpolator(tables.VDS, data, axis=1)(self.vds)
            if len(body) > 1:
                data = PchipInterpolator(body, data, axis=0)(self.body)
            self.values[name] = data
        log_current = self.values["id_ua_um"]
        second, third = (int(round((value - VDS_LOW) / VDS_STEP)) for value in (VDS_SECOND, VDS_THIRD))

        # Below 50 mV of VDS the current follows the EKV form F(xf) - F(xf - VDS/UT), with the forward inversion
        # level taken from gm/ID in saturation and n UT from the greatest gm/ID, and the table's own drain-induced
        # barrier lowering, which would otherwise read as a lower inversion level
        self.thermal = KELVIN * (ngspice.corner(table.corner).temp + 273.15)
        self.dibl = np.maximum((log_current[:, third, :] - log_current[:, second, :]) / (VDS_THIRD - VDS_SECOND), 0.0)
        gm_id = self.values["gm_id_v"][:, second, :]
        slope_factor = 1 / np.max(gm_id, axis=1, keepdims=True)
        level = ((np.maximum(2 / (gm_id * slope_factor), 1.0 + 1e-9) - 1) ** 2 - 1) / 4
        self.pinch = _inverse_charge(np.maximum(level, 1e-8))
        self.slope = (log_current[:, :, 5] - log_current[:, :, 0]) / (self.vgs[5] - self.vgs[0])
        self._rows = log_current.tolist()
        self._pinches, self._dibls = self.pinch.tolist(), self.dibl.tolist()
        self._body_origin = float(self.body[0])
        self._body_last = len(self.body) - 1
        self._vt = {}

    def _index(self, axis, value, name):
        if len(axis) == 1:
            return 0, 0.0
        if not (axis[0] - 1e-9 <= value <= axis[-1] + 1e-9):
            raise EquationError(f"{self.device} at {self.corner}: {name} = {value:.4g} V is outside the table's {axis[0]:g} to {axis[-1]:g} V")
        step = axis[1] - axis[0]
        position = min(max((value - axis[0]) / step, 0.0), len(axis) - 1.000001)
        index = int(position)
        return index, position - index

    def _trilinear(self, data, vsb, vds, vgs):
        b, fb = self._index(self.body, vsb, "VSB")
        d, fd = self._index(self.vds, vds, "VDS")
        g, fg = self._index(self.vgs, vgs, "VGS")
        b1 = min(b + 1, data.shape[0] - 1)
        total = 0.0
        for bi, wb in ((b, 1 - fb), (b1, fb)):
            if wb == 0:
                continue
            for di, wd in ((d, 1 - fd), (d + 1, fd)):
                if wd == 0:
                    continue
                row = data[bi, di]
                total += wb * wd * ((1 - fg) * row[g] + fg * row[g + 1])
        return total

    def current(self, vgs, vds, vsb=0.0):
        """Drain current in uA per um of width at |VGS|, |VDS| (VDS >= 0) and VSB."""
        if vds < 0:
            raise EquationError(f"{self.device}: VDS = {vds:g} V is negative; the caller swaps source and drain")
        if vds == 0:
            return 0.0

        # body
        if self._body_last:
            position = (vsb - self._body_origin) / BODY_STEP
            if position < -1e-6 or position > self._body_last + 1e-6:
                raise EquationError(f"{self.device} at {self.corner}: VSB = {vsb:.4g} V is outside the table's {self.body[0]:g} to {self.body[-1]:g} V")
            position = min(max(position, 0.0), self._body_last - 1e-9)
            b = int(position)
            fb = position - b
        else:
            b, fb = 0, 0.0

        # Searches try the ends of their brackets, where a gate or drain can pass the table's top; the current is
        # held at the top there, since no bias point of the block lies above it
        drain = VDS_LOW if vds < VDS_LOW else (VDS_TOP if vds > VDS_TOP else vds)
        position = (drain - VDS_LOW) / VDS_STEP
        d = min(int(position), VDS_POINTS - 2)
        fd = position - d
        gate = 0.0 if vgs < 0 else (tables.VGS_MAX if vgs > tables.VGS_MAX else vgs)
        position = gate / tables.VGS_STEP
        g = min(int(position), VGS_POINTS - 2)
        fg = position - g

        rows = self._rows[b]
        low, high = rows[d], rows[d + 1]
        log_current = (1 - fd) * (low[g] + fg * (low[g + 1] - low[g])) + fd * (high[g] + fg * (high[g + 1] - high[g]))
        if fb:
            rows = self._rows[b + 1]
            low, high = rows[d], rows[d + 1]
            other = (1 - fd) * (low[g] + fg * (low[g + 1] - low[g])) + fd * (high[g] + fg * (high[g + 1] - high[g]))
            log_current += fb * (other - log_current)
        if vgs < 0:
            log_current += self._corner_value(self.slope, b, fb, d, fd) * vgs
        if vds < VDS_LOW:
            b1 = b + 1 if fb else b
            pinches, dibls = self._pinches, self._dibls
            pinch = (1 - fb) * (pinches[b][g] + fg * (pinches[b][g + 1] - pinches[b][g])) + fb * (pinches[b1][g] + fg * (pinches[b1][g + 1] - pinches[b1][g]))
            dibl = (1 - fb) * (dibls[b][g] + fg * (dibls[b][g + 1] - dibls[b][g])) + fb * (dibls[b1][g] + fg * (dibls[b1][g + 1] - dibls[b1][g]))
            forward = _charge(pinch)
            shape = (forward - _charge(pinch - vds / self.thermal)) / (forward - _charge(pinch - VDS_LOW / self.thermal))
            return math.exp(log_current + dibl * (vds - VDS_LOW)) * shape
        return math.exp(log_current)

    @staticmethod
    def _corner_value(data, b, fb, d, fd):
        b1 = min(b + 1, data.shape[0] - 1)
        return (1 - fb) * ((1 - fd) * data[b, d] + fd * data[b, d + 1]) + fb * ((1 - fd) * data[b1, d] + fd * data[b1, d + 1])

    def at(self, quantity, vgs, vds, vsb=0.0):
        """A tabulated quantity other than the current, held at the table's edges below 50 mV of VDS and at VGS = 0."""
        if quantity == "id_ua_um":
            return self.current(vgs, vds, vsb)
        return self._trilinear(self.values[quantity], vsb, min(max(vds, VDS_LOW), self.vds[-1]), min(max(vgs, 0.0), self.vgs[-1]))

    def threshold(self, vsb=0.0, vds=VDS_LOW):
        """Threshold by linear extrapolation at the greatest gm, at |VDS| = 50 mV."""
        key = round(vsb, 6)
        if key not in self._vt:
            currents = np.array([self.current(vgs, vds, vsb) for vgs in self.vgs])
            gm = np.gradient(currents, self.vgs)
            peak = int(np.argmax(gm))
            self._vt[key] = self.vgs[peak] - currents[peak] / gm[peak] - vds / 2
        return self._vt[key]


@lru_cache(maxsize=64)
def _table(device, corner_name, folder):
    return tables.load(device, corner_name, Path(folder))


@lru_cache(maxsize=8)
def _fingers(folder):
    return fingers.load(Path(folder) / "fingers.csv")


@lru_cache(maxsize=128)
def lookup(device, corner_name, l_um, folder=str(tables.TABLES)):
    return Lookup(_table(device, corner_name, folder), l_um)


# THE BLOCK AT ONE CORNER

@dataclass(frozen=True)
class Stage:
    name: str
    nmos: str
    pmos: str
    rail: str       # VX or VDD
    well: str       # NW or VDD


STAGES = (
    Stage("ma1", "ma1n", "ma1p", "VX", "NW"),
    Stage("ma2", "ma2n", "ma2p", "VX", "NW"),
    Stage("ma3", "ma3n", "ma3p", "VX", "NW"),
    Stage("mb1", "mb1n", "mb1p", "VX", "NW"),
    Stage("mb2", "mb2n", "mb2p", "VDD", "VDD"),
)
CHAIN = STAGES[:3]
LOADS = {"ma1": ("ma2n", "ma2p"), "ma2": ("ma3n", "ma3p"), "ma3": ("msp", "msn", "mb1n", "mb1p"), "mb1": ("mb2n", "mb2p"), "mb2": ()}
NEXT = {"ma1": "ma2", "ma2": "ma3", "mb1": "mb2"}


@dataclass
class Rail:
    vx: float
    nw: float
    vdd: float

    def of(self, name):
        return {"VX": self.vx, "NW": self.nw, "VDD": self.vdd}[name]


@dataclass
class Generator:
    vm: float
    vh: float
    vl: float
    current: float      # I_rep, A
    code: int

    @property
    def va(self):
        return (self.vh - self.vl) / 2


@dataclass
class State:
    name: str
    vi: float
    rail: Rail
    generator: Generator
    nodes: dict                 # N1, N2, VO, VS, VB1, VOUT
    currents: dict              # A, by branch
    header_drop: float
    header_margin: float


class Block:
    """bsamp (core and generator) at one corner of the specification, at its VDD or at another."""

    def __init__(self, corner_name, vdd=None, sizing=SIZING, folder=tables.TABLES, kit=ngspice.KIT):
        if kit != ngspice.KIT:
            raise EquationError(f"kit {kit!r} is not one Azomid knows; it sizes for {ngspice.KIT} only")
        try:
            corner = ngspice.corner(corner_name)
        except ngspice.SimulationError as error:
            raise EquationError(str(error)) from None
        if corner_name not in tables.CORNERS:
            raise EquationError(f"corner {corner_name}: no device tables; the tables hold {', '.join(tables.CORNERS)}")
        self.table_corner = corner_name
        self.corner = replace(corner, vdd=corner.vdd if vdd is None else float(vdd))
        self.vdd = self.corner.vdd
        self.folder = Path(folder)
        self.passives = passives.load(self.folder / "passives.csv")
        self.sizes = {}
        for cell in ("bsamp_core", "bsamp_vgen"):
            self.sizes.update(design.load(sizing, cell))
        self.factors = {}       # current factors of devices, for the offset's sensitivities
        self.ratios = _fingers(str(self.folder))
        self._widths = {}
        self._lookups = {}
        self._branches = {}

    # DEVICES

    def _lookup(self, name):
        found = self._lookups.get(name)
        if found is None:
            size = self.sizes[name]
            device = tables.DEVICES[0] if name in NMOS_NAMES else tables.DEVICES[1]
            found = self._lookups[name] = (lookup(device, self.table_corner, float(size["l"]), str(self.folder)), size)
        return found

    def width(self, name, vgs, vsb):
        """Effective width in um: the drawn width times the finger table's ratio for the device's finger width at
        |VGS| and VSB, since the tables hold a 1 um finger and wider fingers carry more current per um."""
        grid = self._widths.get(name)
        if grid is None:
            size = self.sizes[name]
            device = tables.DEVICES[0] if name in NMOS_NAMES else tables.DEVICES[1]
            ratios = self.ratios[(device, self.table_corner)]
            grid = self._widths[name] = (ratios.body[0], ratios.body[1] - ratios.body[0],
                                         (size["w"] * ratios.curve(size["l"], size["w"] / size["ng"])).tolist())
        origin, step, rows = grid
        position = min(max((vsb - origin) / step, 0.0), len(rows) - 1.000001)
        row = int(position)
        across = position - row
        point = min(max(vgs, 0.0), tables.VGS_MAX) / fingers.VGS_STEP
        index = min(int(point), len(rows[0]) - 2)
        fraction = point - index
        low, high = rows[row], rows[row + 1]
        return ((1 - across) * (low[index] + fraction * (low[index + 1] - low[index]))
                + across * (high[index] + fraction * (high[index + 1] - high[index])))

    def nmos(self, name, vg, vd, vs, vb=0.0):
        """Current into the drain of an NMOS, A; negative when it flows the other way."""
        if vd < vs:
            return -self.nmos(name, vg, vs, vd, vb)
        table, _ = self._lookup(name)
        return table.current(vg - vs, vd - vs, vs - vb) * self.width(name, vg - vs, vs - vb) * 1e-6 * self.factors.get(name, 1.0)

    def pmos(self, name, vg, vd, vs, vb):
        """Current out of the drain of a PMOS, A; negative when it flows the other way."""
        if vd > vs:
            return -self.pmos(name, vg, vs, vd, vb)
        table, _ = self._lookup(name)
        return table.current(vs - vg, vs - vd, vs - vb) * self.width(name, vs - vg, vs - vb) * 1e-6 * self.factors.get(name, 1.0)

    def small_signal(self, name, vgs, vds, vsb):
        """gm, gds (S) and Cgg, Cgd, Cdd (F) of a device at magnitudes |VGS|, |VDS| and its VSB."""
        table, size = self._lookup(name)
        width = size["w"]
        current = table.current(vgs, vds, vsb) * self.width(name, vgs, vsb) * 1e-6 * self.factors.get(name, 1.0)
        gm = table.at("gm_id_v", vgs, vds, vsb) * current
        gds = gm / table.at("gm_gds", vgs, vds, vsb)
        caps = [table.at(quantity, vgs, vds, vsb) * width * 1e-15 for quantity in ("cgg_ff_um", "cgd_ff_um", "cdd_ff_um")]
        return gm, gds, *caps

    def resistance(self, name):
        size = self.sizes[name]
        return size["segments"] * self.passives.rhigh_ohm(size["w"], size["l"], self.corner.res, self.corner.temp)

    def capacitance(self, name):
        size = self.sizes[name]
        return self.passives.cmim_farad(size["w"], size["l"], self.corner.cap, self.corner.temp)

    # INVERTER STAGES

    def stage_currents(self, stage, vin, vout, rail):
        top, well = rail.of(stage.rail), rail.of(stage.well)
        return self.nmos(stage.nmos, vin, vout, 0.0), self.pmos(stage.pmos, vin, vout, top, well)

    def stage_output(self, stage, vin, rail):
        """DC output of an inverter stage at input VIN on its rail."""
        top = rail.of(stage.rail)

        def balance(vout):
            down, up = self.stage_currents(stage, vin, vout, rail)
            return math.log(max(down, 1e-30)) - math.log(max(up, 1e-30))

        low, high = 1e-7, top - 1e-7
        if balance(low) > 0:
            return low
        if balance(high) < 0:
            return high
        return brentq(balance, low, high, xtol=1e-7)

    def switching_point(self, stage, rail):
        """Input at which the stage's output equals its input, and the crowbar current there."""
        top = rail.of(stage.rail)

        def balance(vm):
            down, up = self.stage_currents(stage, vm, vm, rail)
            return math.log(down) - math.log(up)

        low, high = VDS_LOW, top - VDS_LOW
        if balance(low) * balance(high) > 0:
            raise EquationError(f"{stage.name}: no switching point between {low:g} and {high:.3g} V on {stage.rail} at {self.corner.name}")
        vm = brentq(balance, low, high, xtol=1e-7)
        return vm, self.stage_currents(stage, vm, vm, rail)[0]

    def stage_small_signal(self, stage, vin, vout, rail):
        """gm of both devices, gds of both, input capacitance and own output capacitance of a stage."""
        top, well = rail.of(stage.rail), rail.of(stage.well)
        gm_n, gds_n, cgg_n, cgd_n, cdd_n = self.small_signal(stage.nmos, vin, vout, 0.0)
        gm_p, gds_p, cgg_p, cgd_p, cdd_p = self.small_signal(stage.pmos, top - vin, top - vout, top - well)
        return {"gm_n": gm_n, "gm_p": gm_p, "gds_n": gds_n, "gds_p": gds_p,
                "cgg": cgg_n + cgg_p, "cgd": cgd_n + cgd_p, "cdd": cdd_n + cdd_p}

    def gate_load(self, name, rail):
        """Gate capacitance of one device of a later stage or of the sub amplifier, at mid supply."""
        table, size = self._lookup(name)
        return table.at("cgg_ff_um", rail.vx / 2, rail.vx / 2, 0.0) * size["w"] * 1e-15

    def stages(self, rail, frequency=CARRIER):
        """Each stage at its switching point: switching point, crowbar current, gain, output pole with its real load
        and gain at FREQUENCY. The chain is worked from its end, so that each load holds the next stage's Miller
        capacitance at FREQUENCY."""
        found = {}
        for stage in reversed(STAGES):
            vm, current = self.switching_point(stage, rail)
            small = self.stage_small_signal(stage, vm, vm, rail)
            gain = gain_of(small)
            if stage.name == "mb2":
                load = LOAD_F
            elif stage.name in NEXT:
                following = found[NEXT[stage.name]]
                load = following["cin"] + following["cgd"] * following["gain_at"]
            else:
                load = sum(self.gate_load(name, rail) for name in LOADS[stage.name])
            total = small["cdd"] + load
            pole = (small["gds_n"] + small["gds_p"]) / (2 * math.pi * total)
            found[stage.name] = {
                "vm": vm, "current": current, "gain": gain, "pole": pole, "load": total,
                "gain_at": gain / math.sqrt(1 + (frequency / pole) ** 2),
                "cin": small["cgg"], "cgd": small["cgd"],
            }
        return {stage.name: found[stage.name] for stage in STAGES}

    # RAILS

    def divider(self, vx):
        top, bottom = self.resistance("rnwt"), self.resistance("rnwb")
        return vx * bottom / (top + bottom), vx / (top + bottom)

    def header(self, load):
        """VX behind MPH at LOAD amperes: the drop, and the margin by which MPH stays in triode (its overdrive less
        the drop; negative once it has left triode)."""
        table, _ = self._lookup("mph")
        body = self.vdd - VDDH

        def balance(drop):
            return self.pmos("mph", 0.0, self.vdd - drop, self.vdd, VDDH) - load

        if load <= 0:
            drop = 0.0
        else:
            high = self.vdd - 1e-6
            if balance(high) < 0:
                raise EquationError(f"MPH can't carry {load * 1e6:.1f} uA from {self.vdd:g} V at {self.corner.name}")
            drop = brentq(balance, 0.0, high, xtol=1e-9)
        overdrive = self.vdd - table.threshold(body)
        return self.vdd - drop, drop, overdrive - drop

    # GENERATOR

    def generator(self, vx, nw, code=DEFAULT_CODE):
        """VM, VH, VL and I_rep of the replica with RG between its drains, at VX and NW. The code fingers' switches
        are taken as closed wires, so every replica finger shares the source nodes PD and ND."""
        if code not in (0, 1, 2, 3):
            raise EquationError(f"SELV code {code} is not 0 to 3")
        pmos = ["mrp"] + (["mrp0"] if code & 1 else []) + (["mrp1"] if code & 2 else [])
        nmos = ["mrn"] + (["mrn0"] if code & 1 else []) + (["mrn1"] if code & 2 else [])
        rsp, rsn = self.resistance("rsp"), self.resistance("rsn")
        rgh, rgl = self.resistance("rgh"), self.resistance("rgl")

        def pull_up(vm, current):
            source = vx - current * rsp
            return sum(self.pmos(name, vm, vm + current * rgh, source, nw) for name in pmos)

        def pull_down(vm, current):
            source = current * rsn
            return sum(self.nmos(name, vm, vm - current * rgl, source, 0.0) for name in nmos)

        def vm_up(current):
            high = vx - current * rsp
            if high <= 0 or pull_up(0.0, current) < current:
                return -1.0
            return brentq(lambda vm: pull_up(vm, current) - current, 0.0, high, xtol=1e-8)

        def vm_down(current):
            low = current * (rsn + rgl)
            if pull_down(vx, current) < current:
                return 2 * vx
            return brentq(lambda vm: pull_down(vm, current) - current, low, vx, xtol=1e-8)

        low, high = 1e-10, 1e-6
        while vm_up(high) > vm_down(high):
            high *= 2
            if high > 1e-2:
                raise EquationError(f"the replica finds no bias below 10 mA at {self.corner.name}")
        current = brentq(lambda value: vm_up(value) - vm_down(value), low, high, rtol=1e-7)
        vm = vm_up(current)
        return Generator(vm, vm + current * rgh, vm - current * rgl, current, code)

    # SUB AMPLIFIER

    def branch_up(self, vs, vo, generator, rail):
        """Current from VH into VS through the cut-off mshc, the leg rsu and msp, either way."""
        rsu = self.resistance("rsu")

        def balance(su):
            through = self.pmos("msp", vo, vs, su, rail.vdd)
            return self.nmos("mshc", STBY_N, generator.vh, su + through * rsu, 0.0) - through

        low, high = min(vs, generator.vh), max(vs, generator.vh)
        if high - low < 1e-9:
            return 0.0
        return self.pmos("msp", vo, vs, brentq(balance, low, high, xtol=1e-9), rail.vdd)

    def branch_down(self, vs, vo, generator, rail):
        """Current from VS into VL through msn, the leg rsd and the cut-off mslc, either way."""
        rsd = self.resistance("rsd")

        def balance(sd):
            through = self.nmos("msn", vo, vs, sd, 0.0)
            # at the bracket's ends a large current would put SL below VSS, where the sign is already plain
            return through - self.nmos("mslc", STBY_N, max(sd - through * rsd, 0.0), generator.vl, 0.0)

        low, high = min(vs, generator.vl), max(vs, generator.vl)
        if high - low < 1e-9:
            return 0.0
        return self.nmos("msn", vo, vs, brentq(balance, low, high, xtol=1e-9), 0.0)

    def sub_output(self, vo, generator, rail, rfb=None):
        """DC level of VS for the sub amplifier's input at VO, with RFB and RB to VM as its load."""
        if generator.vh - generator.vl < 1e-6:
            return generator.vm
        load = (self.resistance("rfb") if rfb is None else rfb) + self.resistance("rb")

        def balance(vs):
            return self.branch_up(vs, vo, generator, rail) - self.branch_down(vs, vo, generator, rail) - (vs - generator.vm) / load

        return brentq(balance, generator.vl + 1e-7, generator.vh - 1e-7, xtol=1e-8)

    # LOOP

    def divide(self, rfb=None):
        """The share of VS that reaches VI through RFB against RB to VM."""
        rfb = self.resistance("rfb") if rfb is None else rfb
        rb = self.resistance("rb")
        return rb / (rb + rfb)

    def chain(self, vi, rail):
        nodes = {}
        level = vi
        for stage, node in zip(CHAIN, ("N1", "N2", "VO")):
            level = self.stage_output(stage, level, rail)
            nodes[node] = level
        return nodes

    def loop_map(self, vi, rail, generator, rfb=None):
        """VI that the loop returns for VI: through the chain, the sub amplifier and the divider of RFB and RB. RFB may
        be given in ohm in place of the sizing's."""
        vo = self.chain(vi, rail)["VO"]
        vs = self.sub_output(vo, generator, rail, rfb)
        return generator.vm + (vs - generator.vm) * self.divide(rfb)

    def intersections(self, rail, generator, rfb=None, points=81):
        """Every VI where the loop's transfer meets VI, each with its loop gain; a point is stable where the loop
        gain is below one. The transfer is scanned between VL and VH, and each change of sign is refined."""
        vm, spread = generator.vm, max(generator.vh - generator.vl, 2e-3)
        grid = np.linspace(vm - spread, vm + spread, points)
        residual = [self.loop_map(vi, rail, generator, rfb) - vi for vi in grid]
        found = []
        for index in range(len(grid) - 1):
            left, right = residual[index], residual[index + 1]
            if left == 0:
                found.append(grid[index])
            elif left * right < 0:
                found.append(brentq(lambda vi: self.loop_map(vi, rail, generator, rfb) - vi, grid[index], grid[index + 1], xtol=1e-7))
        points_found = []
        for vi in found:
            step = 2e-5
            slope = (self.loop_map(vi + step, rail, generator, rfb) - self.loop_map(vi - step, rail, generator, rfb)) / (2 * step)
            points_found.append((vi, slope, slope < 1))
        return points_found

    def rest(self, name, code=DEFAULT_CODE, iterations=12):
        """The stable state NAME (high: VI above VM and VO low; low: the other) with VX, NW and the generator worked
        out together, since the chain's current in each state sets VX through MPH."""
        sign = 1 if name == "high" else -1
        vx = self.vdd
        vi = None
        for _ in range(iterations):
            nw, divider_current = self.divider(vx)
            rail = Rail(vx, nw, self.vdd)
            generator = self.generator(vx, nw, code)
            if vi is None:
                vi = generator.vm + sign * self.divide() * generator.va
            for _ in range(40):
                following = self.loop_map(vi, rail, generator)
                if abs(following - vi) < 1e-7:
                    vi = following
                    break
                vi = following
            else:
                raise EquationError(f"the {name} state's VI does not settle at {self.corner.name}")
            nodes = self.chain(vi, rail)
            nodes["VS"] = self.sub_output(nodes["VO"], generator, rail)
            nodes["VB1"] = self.stage_output(STAGES[3], nodes["VO"], rail)
            nodes["VOUT"] = self.stage_output(STAGES[4], nodes["VB1"], rail)
            currents = {}
            level = vi
            for stage, node in zip(STAGES, ("N1", "N2", "VO", "VB1", "VOUT")):
                currents[stage.name] = max(self.stage_currents(stage, level, nodes[node], rail))
                level = nodes[node]
            currents["replica"] = generator.current
            currents["divider"] = divider_current
            on_vx = sum(value for key, value in currents.items() if key != "mb2")
            vx_new, drop, margin = self.header(on_vx)
            if abs(vx_new - vx) < 1e-7:
                break
            vx = vx_new
        else:
            raise EquationError(f"VX of the {name} state does not settle at {self.corner.name}")
        return State(name, vi, rail, generator, nodes, currents, drop, margin)

    # CHAIN IN TIME

    def node_capacitances(self, rail):
        """Lumped capacitance of N1, N2 and VO: the stage's own drains, the next gates and twice the next gate-drain
        capacitance, since the next stage's output swings against its input. Taken at mid supply."""
        half = rail.vx / 2

        def device(name):
            table, size = self._lookup(name)
            width = size["w"] * 1e-15
            return tuple(table.at(quantity, half, half, 0.0) * width for quantity in ("cgg_ff_um", "cgd_ff_um", "cdd_ff_um"))

        def drains(stage):
            return device(stage.nmos)[2] + device(stage.pmos)[2]

        def gates(names):
            return sum(device(name)[0] + 2 * device(name)[1] for name in names)

        return [drains(stage) + gates(LOADS[stage.name]) for stage in CHAIN]

    def _step(self, stage, vin, previous, capacitance, dt, rail):
        """One implicit Euler step of a stage's output node."""
        top = rail.of(stage.rail)

        def residual(vout):
            down, up = self.stage_currents(stage, vin, vout, rail)
            return capacitance * (vout - previous) / dt - (up - down)

        low, high = 0.0, top
        vout, value = previous, residual(previous)
        for _ in range(40):
            if value > 0:
                high = vout
            else:
                low = vout
            probe = vout + (1e-4 if vout + 1e-4 < top else -1e-4)
            slope = (residual(probe) - value) / (probe - vout)
            following = vout - value / slope if slope > 0 else (low + high) / 2
            if not low < following < high:
                following = (low + high) / 2
            if abs(following - vout) < 1e-7:
                return following
            vout, value = following, residual(following)
        return vout

    def branches(self, generator, rail):
        """The sub amplifier's net current into VS on a grid of VS (from 150 mV below VL to 150 mV above VH) and VO,
        so that a transient step reads it by bilinear interpolation."""
        key = (generator.vh, generator.vl, rail.vx)
        if key not in self._branches:
            # VO's edges throw VS past VH and VL, by about 35 mV at ss_cold
            levels = np.linspace(generator.vl - MARGIN_VS, generator.vh + MARGIN_VS, 81)
            inputs = np.linspace(0.0, rail.vx, 21)
            net = [[self.branch_up(vs, vo, generator, rail) - self.branch_down(vs, vo, generator, rail) for vo in inputs] for vs in levels]
            self._branches[key] = (levels[0], levels[1] - levels[0], inputs[1] - inputs[0], net)
        return self._branches[key]

    @staticmethod
    def _net(branches, vs, vo):
        origin, step, vo_step, net = branches
        position = min(max((vs - origin) / step, 0.0), len(net) - 1.000001)
        row = int(position)
        fraction = position - row
        column_position = min(max(vo / vo_step, 0.0), len(net[0]) - 1.000001)
        column = int(column_position)
        across = column_position - column
        low, high = net[row], net[row + 1]
        return ((1 - fraction) * (low[column] + across * (low[column + 1] - low[column]))
                + fraction * (high[column] + across * (high[column + 1] - high[column])))

    def loop_run(self, rail, generator, mean, amplitude, vs_start=None, frequency=CARRIER, cycles=3, steps=64):
        """VO and VS over the last cycle of a transient of the loop's fast part under a carrier of AMPLITUDE at VI,
        with VI's slow mean held at MEAN: the chain's three nodes, and VS as a node of its own driven by the sub
        amplifier's branches, RFB, CFB from VI and the gate-drain overlap of msp and msn from VO. VI takes CFB's
        share of VS's swing. The chain starts at its DC state at MEAN, and VS at VS_START or at its DC level."""
        capacitances = self.node_capacitances(rail)
        branches = self.branches(generator, rail)
        half = rail.vx / 2

        def device(name, quantity):
            table, size = self._lookup(name)
            return table.at(quantity, half, half, 0.0) * size["w"] * 1e-15

        overlap = sum(device(name, "cgd_ff_um") for name in ("msp", "msn"))
        node = self.capacitance("cfb") + sum(device(name, "cdd_ff_um") for name in ("msp", "msn"))
        cfb, rfb = self.capacitance("cfb"), self.resistance("rfb")
        kick = cfb / (self.capacitance("cin") + cfb + sum(device(name, "cgg_ff_um") for name in ("ma1n", "ma1p")))
        rest = generator.vm + (mean - generator.vm) / self.divide()
        vs = rest if vs_start is None else vs_start

        levels = list(self.chain(mean, rail).values())
        dt = 1 / (frequency * steps)
        vi_before, vo_before = mean, levels[-1]
        outputs, nodes = [], []
        for index in range(1, cycles * steps + 1):
            vi = mean + amplitude * math.sin(2 * math.pi * index / steps) + kick * (vs - rest)
            level = vi
            for number, stage in enumerate(CHAIN):
                levels[number] = self._step(stage, level, levels[number], capacitances[number], dt, rail)
                level = levels[number]
            vo = level

            # VS by implicit Euler, Newton on its one equation
            drive = cfb * (vi - vi_before) / dt + overlap * (vo - vo_before) / dt

            def residual(value):
                return node * (value - vs) / dt - self._net(branches, value, vo) + (value - vi) / rfb - drive

            guess, value = vs, residual(vs)
            for _ in range(20):
                slope = (residual(guess + 1e-5) - value) / 1e-5
                following = guess - value / slope
                if abs(following - guess) < 1e-8:
                    guess = following
                    break
                guess, value = following, residual(following)
            vs, vi_before, vo_before = guess, vi, vo
            if index > (cycles - 1) * steps:
                outputs.append(vo)
                nodes.append(vs)
        return outputs, nodes

    @staticmethod
    def toggling(outputs, trip):
        """Whether VO crosses TRIP both ways in the run's last cycle, and the share of that cycle with VO above it."""
        crossings, share = 0, 0.0
        for first, second in zip(outputs, outputs[1:] + outputs[:1]):
            if (first > trip) != (second > trip):
                crossings += 1
                part = (first - trip) / (first - second)
                share += part if first > trip else 1 - part
            elif first > trip:
                share += 1
        return crossings >= 2, share / len(outputs)

    # THRESHOLD

    def input_share(self, state, frequency=CARRIER, stages=None):
        """VI over VIN at FREQUENCY: CIN against MA1's gate (with its Miller capacitance), RB to VM, and CFB and RFB
        to VS, which the sub amplifier holds only through its leg and switch."""
        stages = stages or self.stages(state.rail, frequency)
        omega = 2 * math.pi * frequency
        cin, cfb = self.capacitance("cin"), self.capacitance("cfb")
        first = stages["ma1"]
        gate = first["cin"] + first["cgd"] * first["gain_at"]
        rfb, rb = self.resistance("rfb"), self.resistance("rb")
        leg = self.resistance("rsu") if state.name == "high" else self.resistance("rsd")
        vs_cap = sum(self.gate_load(name, state.rail) for name in ("msp", "msn")) * 0.5

        # nodal equations of VI and VS with VIN = 1 and every rail at ground
        y_in, y_gate, y_rb = 1j * omega * cin, 1j * omega * gate, 1 / rb
        y_fb = 1 / rfb + 1j * omega * cfb
        y_vs = 1 / leg + 1j * omega * vs_cap
        matrix = np.array([[y_in + y_gate + y_rb + y_fb, -y_fb], [-y_fb, y_fb + y_vs]])
        vi, _ = np.linalg.solve(matrix, np.array([y_in, 0]))
        return abs(vi)

    def least_amplitude(self, test, start, limit=0.3, resolution=1e-4):
        """Least amplitude at VI for which TEST holds, by doubling from START and then bisection; TEST is taken to
        hold at every amplitude above one where it holds."""
        low, high = 0.0, max(start, 1e-3)
        while not test(high):
            low, high = high, 2 * high
            if high > limit:
                raise EquationError(f"nothing up to {1e3 * limit:g} mV at VI toggles the chain at {self.corner.name}")
        while high - low > resolution:
            middle = (low + high) / 2
            if test(middle):
                high = middle
            else:
                low = middle
        return high

    def threshold_from_rest(self, state, trip, frequency=CARRIER):
        """Least amplitude at VI that toggles the loop's fast part from the state's rest point."""
        distance = abs(state.vi - self.switching_point(STAGES[0], state.rail)[0])

        def test(amplitude):
            outputs, _ = self.loop_run(state.rail, state.generator, state.vi, amplitude, state.nodes["VS"], frequency)
            return self.toggling(outputs, trip)[0]

        return self.least_amplitude(test, distance + 2e-3)

    def burst(self, states, amplitude, trip, frequency=CARRIER):
        """VI's mean less VM and the share of each period with VOUT high while the loop toggles at AMPLITUDE at VI,
        or None where it can't keep toggling. VI's mean follows VS's mean through RB and RFB, so a mean holds where
        the divider's share of VS's mean, run at that mean, gives it back. From VM the mean drifts toward the first
        such point on the side where the run pushes it, which is stable, and the loop falls quiet if it stops toggling
        on the way."""
        rail, generator = states["high"].rail, states["high"].generator
        share = self.divide()

        def run(offset):
            outputs, nodes = self.loop_run(rail, generator, generator.vm + offset, amplitude, None, frequency)
            toggling, duty = self.toggling(outputs, trip)
            if not toggling:
                return None
            return share * (sum(nodes) / len(nodes) - generator.vm) - offset, duty

        inside, found = 0.0, run(0.0)
        if found is None:
            return None
        push = 1 if found[0] > 0 else -1
        step = 1e-3
        while True:
            outside = inside + push * step
            if abs(outside) > amplitude:
                return None
            trial = run(outside)
            if trial is None:
                return None
            if (trial[0] > 0) != (push > 0):
                break
            inside, found, step = outside, trial, 1.5 * step
        while abs(outside - inside) > 5e-5:
            middle = (inside + outside) / 2
            trial = run(middle)
            if trial is None:
                return None
            if (trial[0] > 0) == (push > 0):
                inside, found = middle, trial
            else:
                outside = middle
        return inside, found[1]

    def release(self, states, trip, frequency=CARRIER):
        """Least amplitude at VI at which a toggling loop keeps toggling, with VI's mean where the loop puts it."""
        return self.least_amplitude(lambda amplitude: self.burst(states, amplitude, trip, frequency) is not None, 5e-3, resolution=2.5e-4)


NMOS_NAMES = frozenset(("mvpd", "ma1n", "ma2n", "ma3n", "mshc", "msn", "mslc", "mb1n", "mb2n", "mb2f",
                        "mrn", "mrn0", "msn0", "mrn1", "msn1", "mcn", "mi0n", "mi1n"))


def gain_of(small):
    """Small-signal gain of an inverter stage: both devices' gm over both devices' gds."""
    return (small["gm_n"] + small["gm_p"]) / (small["gds_n"] + small["gds_p"])


# OFFSET BETWEEN VM AND MA1

REPLICA = {0: ("mrn", "mrp"), 1: ("mrn", "mrn0", "mrp", "mrp0"), 2: ("mrn", "mrn1", "mrp", "mrp1"), 3: ("mrn", "mrn0", "mrn1", "mrp", "mrp0", "mrp1")}
STEP = 1e-3


def offset_sensitivities(block, state, code=DEFAULT_CODE):
    """d(VM - VSW1)/d(ln I) of MA1's devices and of the replica's, at the state's rails."""
    rail = state.rail
    base_vm = block.generator(rail.vx, rail.nw, code).vm
    base_switch = block.switching_point(STAGES[0], rail)[0]
    found = {}
    for name in ("ma1n", "ma1p") + REPLICA[code]:
        block.factors = {name: 1 + STEP}
        try:
            if name.startswith("ma1"):
                found[name] = -(block.switching_point(STAGES[0], rail)[0] - base_switch) / math.log(1 + STEP)
            else:
                found[name] = (block.generator(rail.vx, rail.nw, code).vm - base_vm) / math.log(1 + STEP)
        finally:
            block.factors = {}
    return found


def current_sigmas(block, name, vgs, vds, vsb, coefficients):
    """One-sigma relative current of device NAME from each of the kit's four draws, as one instance (the
    schematic) and as one instance a finger (the extracted netlist)."""
    size = block.sizes[name]
    table, _ = block._lookup(name)
    device = tables.DEVICES[0] if name in NMOS_NAMES else tables.DEVICES[1]
    kit = coefficients[device]
    width, length, fingers = size["w"], size["l"], size["ng"]
    gm_id = table.at("gm_id_v", vgs, vds, vsb)
    longer = lookup(device, block.table_corner, round(length + 0.01, 6), str(block.folder))
    per_length = (math.log(longer.current(vgs, vds, vsb)) - math.log(table.current(vgs, vds, vsb))) / 0.01   # 1/um
    area = width * length
    threshold = gm_id * kit.delvto / math.sqrt(area)
    mobility = kit.factuo / math.sqrt(area)
    schematic = {"delvto": threshold, "factuo": mobility, "dw": kit.dw * 1e6 / width, "dl": abs(per_length) * kit.dl * 1e6}
    finger = width / fingers
    extracted = {"delvto": threshold, "factuo": mobility,
                 "dw": kit.dw * 1e6 / (finger * math.sqrt(fingers)), "dl": abs(per_length) * kit.dl * 1e6 / math.sqrt(fingers)}
    return schematic, extracted


def offset_sigma(block, state, code=DEFAULT_CODE, coefficients=None):
    """One-sigma offset between VM and MA1's switching point, V: from delvto alone, from every draw with one draw
    per device (the schematic), and from every draw with one draw per finger (the extracted netlist)."""
    coefficients = coefficients or mismatch.coefficients()
    rail, generator = state.rail, block.generator(state.rail.vx, state.rail.nw, code)
    switch = block.switching_point(STAGES[0], rail)[0]
    bias = {
        "ma1n": (switch, switch, 0.0), "ma1p": (rail.vx - switch, rail.vx - switch, rail.vx - rail.nw),
    }
    source_n = generator.current * block.resistance("rsn")
    source_p = rail.vx - generator.current * block.resistance("rsp")
    for name in REPLICA[code]:
        if name in NMOS_NAMES:
            bias[name] = (generator.vm - source_n, generator.vl - source_n, source_n)
        else:
            bias[name] = (source_p - generator.vm, source_p - generator.vh, source_p - rail.nw)
    sensitivity = offset_sensitivities(block, state, code)
    totals = {"delvto": 0.0, "schematic": 0.0, "extracted": 0.0}
    for name, slope in sensitivity.items():
        schematic, extracted = current_sigmas(block, name, *bias[name], coefficients)
        totals["delvto"] += (slope * schematic["delvto"]) ** 2
        totals["schematic"] += slope ** 2 * sum(value ** 2 for value in schematic.values())
        totals["extracted"] += slope ** 2 * sum(value ** 2 for value in extracted.values())
    return {key: math.sqrt(value) for key, value in totals.items()}


# PREDICTIONS

FLOOR_V = 1e-6          # Aout of a quiet VOUT, as the gain bench floors it
STATES = ("high", "low")


def greater(by_state):
    """The greater of the states' values."""
    return max(by_state.values())


def lesser(by_state):
    """The lesser of the states' values."""
    return min(by_state.values())


@dataclass
class Figure:
    name: str
    value: float
    unit: str
    about: str


def predict(corner_name, vdd=None, sizing=SIZING, folder=tables.TABLES, code=DEFAULT_CODE, amplitude=0.06, frequency=CARRIER):
    """Every figure of the equations for the sizing at one corner, in print order."""
    block = Block(corner_name, vdd, sizing, folder)
    states = {name: block.rest(name, code) for name in STATES}
    figures = []

    def add(name, value, unit, about):
        figures.append(Figure(name, float(value), unit, about))

    # stages at the high state's rails
    rails = {name: states[name].rail for name in STATES}
    stages = {name: block.stages(rails[name], frequency) for name in STATES}
    for stage in STAGES:
        found = stages["high"][stage.name]
        add(f"sw_{stage.name}_mv", 1e3 * found["vm"], "mV", f"switching point of {stage.name} on {stage.rail}, n-well on {stage.well}")
        add(f"gain_{stage.name}", found["gain"], "V/V", f"small-signal gain of {stage.name} at its switching point")
        add(f"pole_{stage.name}_mhz", found["pole"] / 1e6, "MHz", f"output pole of {stage.name} with its load")
        add(f"gain_{stage.name}_at_f", found["gain_at"], "V/V", f"gain of {stage.name} at {frequency / 1e6:g} MHz")

    # rails
    for name in STATES:
        add(f"vx_{name}_mv", 1e3 * rails[name].vx, "mV", f"VX in the {name} state")
    add("nw_mv", 1e3 * rails["high"].nw, "mV", "NW from the divider on VX, high state")
    for name in STATES:
        add(f"header_drop_{name}_mv", 1e3 * states[name].header_drop, "mV", f"drop across MPH in the {name} state")
    add("header_margin_mv", 1e3 * lesser({name: state.header_margin for name, state in states.items()}), "mV",
        "MPH's overdrive less its drop, the lesser state; MPH is in triode while this is positive")

    # generator
    generator = states["high"].generator
    add("vm_mv", 1e3 * generator.vm, "mV", "VM, high state")
    add("vh_mv", 1e3 * generator.vh, "mV", "VH")
    add("vl_mv", 1e3 * generator.vl, "mV", "VL")
    add("irep_ua", 1e6 * generator.current, "uA", "replica current")
    add("va_mv", 1e3 * generator.va, "mV", f"Va = I_rep RG at code {code}")
    for each in range(4):
        other = block.generator(rails["high"].vx, rails["high"].nw, each)
        add(f"va_code{each}_mv", 1e3 * other.va, "mV", f"Va at code {each}")
    for name in STATES:
        add(f"offset_{name}_mv", 1e3 * (states[name].generator.vm - stages[name]["ma1"]["vm"]), "mV",
            f"VM less MA1's switching point in the {name} state")
    sigma = offset_sigma(block, states["high"], code)
    add("offset_sigma_delvto_mv", 1e3 * sigma["delvto"], "mV", "one sigma of that offset from the area-scaled threshold draws alone")
    add("offset_sigma_mv", 1e3 * sigma["schematic"], "mV", "one sigma from all four draws, one draw a device (schematic)")
    add("offset_sigma_extracted_mv", 1e3 * sigma["extracted"], "mV", "one sigma from all four draws, one draw a finger (extracted)")

    # bias points
    middle = Rail(*(sum(getattr(rails[name], key) for name in STATES) / 2 for key in ("vx", "nw", "vdd")))
    points = block.intersections(middle, block.generator(middle.vx, middle.nw, code))
    stable = [point for point in points if point[2]]
    add("stable_points", len(stable), "", "intersections of the loop with a loop gain below one")
    for name in STATES:
        add(f"vi_{name}_mv", 1e3 * (states[name].vi - states[name].generator.vm), "mV", f"VI - VM at rest in the {name} state")
    unstable = [point for point in points if not point[2]]
    if unstable:
        add("vi_unstable_mv", 1e3 * (unstable[0][0] - block.generator(middle.vx, middle.nw, code).vm), "mV", "VI - VM at the unstable point")

    # thresholds
    trip = stages["high"]["mb1"]["vm"]
    shares = {name: block.input_share(states[name], frequency, stages[name]) for name in STATES}
    rest = {}
    for name in STATES:
        distance = abs(states[name].vi - stages[name]["ma1"]["vm"])
        rest[name] = block.threshold_from_rest(states[name], trip, frequency)
        add(f"share_{name}", shares[name], "", f"VI over VIN at {frequency / 1e6:g} MHz")
        add(f"speed_{name}_mv", 1e3 * (rest[name] - distance), "mV", "amplitude at VI beyond the distance from rest to MA1's switching point that the chain needs to flip")
        add(f"vth_rest_{name}_mv", 1e3 * rest[name] / shares[name], "mV", f"threshold at VIN from rest in the {name} state")
    share = min(shares.values())
    release = block.release(states, trip, frequency) / share
    add("vth_release_mv", 1e3 * release, "mV", "release amplitude at VIN after a burst")
    add("vth_mv", 1e3 * min(lesser({name: rest[name] / shares[name] for name in STATES}), release), "mV", "least of the thresholds from rest and the release")

    # current
    for name in STATES:
        state = states[name]
        add(f"idd_{name}_ua", 1e6 * sum(state.currents.values()), "uA", f"current from VDD at rest in the {name} state")
    add("idd_ua", 1e6 * greater({name: sum(state.currents.values()) for name, state in states.items()}), "uA", "active current with no input, the greater state")

    # gain
    gains = {}
    for name in STATES:
        on_vi = amplitude * shares[name]
        found = block.burst(states, on_vi, trip, frequency) if on_vi >= rest[name] else None
        if found is None:
            gain, duty = 20 * math.log10(FLOOR_V / amplitude), 0.0
        else:
            shift, duty = found
            gain = 20 * math.log10(max(block.vdd / 2 * math.sin(math.pi * duty), FLOOR_V) / amplitude)
            add(f"vi_shift_{name}_mv", 1e3 * shift, "mV", "VI's mean less VM while the loop toggles")
        gains[name] = gain
        add(f"gain_{name}_db", gain, "dB", f"gain at {1e3 * amplitude:g} mV from the {name} state, pi/4 times the carrier's Fourier component of VOUT")
        add(f"duty_{name}_pct", 100 * duty, "%", f"share of each period with VOUT high at {1e3 * amplitude:g} mV")
    add("gain_db", lesser(gains), "dB", f"gain at {1e3 * amplitude:g} mV, the worse state")
    return figures
