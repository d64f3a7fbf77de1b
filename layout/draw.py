import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if not os.environ.get("PDK_ROOT"):
    print("layout: PDK_ROOT must name the folder that holds ihp-sg13g2", file=sys.stderr)
    sys.exit(1)
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
for folder in (str(KIT / "python" / "pycell4klayout-api" / "source" / "python"), str(KIT / "python"), str(ROOT)):
    if folder not in sys.path:
        sys.path.insert(0, folder)
os.environ.setdefault("KLAYOUT_PATH", str(KIT))

import klayout.db as db
import pya  # the kit library imports it by this name

# The kit's library writes its preprocessed PCell code under one fixed name in the temp folder and deletes it once
# loaded, so two layouts built at once (signoff builds its faults side by side) can delete each other's file. It is
# loaded with a temp folder of this process's own.
_shared_temp, tempfile.tempdir = tempfile.tempdir, tempfile.mkdtemp(prefix="layout-")
try:
    import sg13g2_pycell_lib  # registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = _shared_temp

from azomid.design import load
from azomid.topology import CELLS, CMIM, NMOS, PMOS, RHIGH

SIZING = ROOT / "design" / "bsamp.toml"


# FLOORPLAN OF A CELL
@dataclass
class Plan:
    cell: str
    rows: tuple                      # MOS groups left to right, one diffusion island and tap each
    bank: tuple                      # resistor rows from the bottom up
    upper: tuple                     # stacks above the bank, left to right, each from the bottom up
    channel: tuple                   # Metal4 tracks from the rows up
    chain: tuple = ()                # signal nets whose devices take gate and drain at opposite ends
    supplies: frozenset = frozenset()
    inner_labels: tuple = ()
    header: tuple = ()               # MOS groups in a row of their own above the channel
    header_floor: int = 2500
    mirrored: tuple = ()             # drain on the left, gate on the right
    ringed: tuple = ()               # bodies whose well is ringed by substrate ties
    left_tabs: tuple = ()            # capacitors whose top plate is reached at the left end
    left_edge: tuple = ()            # nets whose channel track runs out to the cell's left side
    right_edge: tuple = ()

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0),
}
LABEL_TYPE = 25

# ROUTING GRID, in nm
PITCH = 480        # Metal3 columns and Metal4 tracks
WIRE = 240         # width of both
VIA = 190          # Via1 to Via4
CAP = 145          # half a via plus its 50 nm endcap
DOUBLE_VIA = 410   # centres of two vias side by side
M3_LENGTH = 600    # shortest Metal3 vertical of WIRE width (M3.d)
NMOS_TO_PMOS = 4   # empty columns between row groups
WELL_TO_WELL = 8   # keeps nBuLay of two ntap strips 3.2 um apart (NBL.c)
WELL_MARGIN = 310  # NWell beyond a PMOS group's columns and active

# MOS BLOCK, offsets from the active edges
BAR_POLY = (-480, -180)
BAR_CONT = (-410, -250)
BAR_METAL = (-460, -200)
GATE_VIA = -330
SOURCE_PAD = (250, 540)
DRAIN_PAD = (750, 1040)
TAP_TOP = -800      # tap active top, clear of pSD.j and of the nBuLay rule NBL.f
TAP_HEIGHT = 1000
TIE_REACH = 20000   # LU.a: all P+ active of a well within 20 um of its tie; taller groups get a second tap above
TIE_GAP = 400       # second tap above the drain pads
RING_GAP = 500      # ring active off the well, which also clears the tap's nBuLay (NBL.f)
RING_WIDTH = 780
RING_COLUMNS = 5    # empty columns beside a ringed group

# RESISTOR BANK, in nm
ROW_GAP = 420       # SalBlock space between two rows (Sal.b)
END_GAP = 1200      # between the bodies of two segments in one row


def um(nm):
    return f"{nm / 1000:.3f}u"


def snap(value, grid=10):
    return int(round(value / grid)) * grid


def box(x1, y1, x2, y2):
    return db.Box(int(min(x1, x2)), int(min(y1, y2)), int(max(x1, x2)), int(max(y1, y2)))


def centred(x, y, width, height):
    return box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


class Canvas:
    def __init__(self, layout, cell, dy=0):
        self.layout, self.cell, self.dy = layout, cell, dy

    def add(self, layer, shape):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape.moved(0, self.dy))

    def place(self, child, x, y, rotation=db.Trans.R0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(int(x), int(y + self.dy)) * rotation))

    def label(self, text, layer, x, y):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_TYPE)).insert(db.Text(text, db.Trans(int(x), int(y + self.dy))))


def via(canvas, layer, x, y):
    canvas.add(layer, centred(x, y, VIA, VIA))


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


# PINS
@dataclass
class Pin:
    net: str
    low: int            # lowest x a column may take
    high: int
    y: int              # Metal3 starts here, on a via
    upper: bool         # above the channel
    draw: object        # draw(canvas, x, y) builds the stack up to Metal3
    column: int = None

    def choices(self):
        first, last = math.ceil(self.low / PITCH), math.floor(self.high / PITCH)
        middle = (self.low + self.high) / 2
        return sorted(range(first, last + 1), key=lambda index: abs(index * PITCH - middle))


def metal1_stack(canvas, x, y):
    via(canvas, "Via1", x, y)
    canvas.add("Metal2", centred(x, y, 260, 560))
    via(canvas, "Via2", x, y)


def bridge_stack(pad_x):
    """Via1 on a fixed pad, Metal2 across to the column that the router gave."""
    def draw(canvas, x, y):
        if x == pad_x:
            metal1_stack(canvas, x, y)
            return
        via(canvas, "Via1", pad_x, y)
        left, right = min(x, pad_x) - 100, max(x, pad_x) + 100
        middle, reach = snap((left + right) / 2), snap(max(right - left, 520) / 2 + 5)  # Metal2 minimum area
        canvas.add("Metal2", box(middle - reach, y - 145, middle + reach, y + 145))
        via(canvas, "Via2", x, y)
    return draw


def metal2_stack(canvas, x, y):
    via(canvas, "Via2", x, y)


def metal5_stack(canvas, x, y):
    via(canvas, "Via4", x, y)
    canvas.add("Metal4", centred(x, y, 290, 500))
    via(canvas, "Via3", x, y)


# MOS
class Mos:
    def __init__(self, layout, device, size, plan):
        self.device, self.plan = device, plan
        kind = "pmos" if device.model == PMOS else "nmos"
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": um(size["w"] * 1000), "l": um(size["l"] * 1000), "ng": str(size["ng"])})
        self.active = region(self.cell, "Activ").bbox()
        if region(self.cell, "Cont").is_empty():
            raise SystemExit(f"{device.name}: the PCell drew no contacts (w/ng = {size['w'] / size['ng']:g} um)")
        self.strips = sorted((shape.bbox() for shape in region(self.cell, "Metal1").each()), key=lambda strip: strip.left)
        self.gates = sorted((shape.bbox() for shape in region(self.cell, "GatPoly").each()), key=lambda gate: gate.left)
        _, gate, source, _ = device.nets
        self.guard = gate in plan.chain and source not in plan.supplies   # an empty column between gate and source
        self.columns = max(4 if self.guard else 3, math.ceil((self.active.width() - 430) / PITCH) + 1)

    def place(self, first, base, upper):
        self.upper = upper
        self.first, self.last = first, first + self.columns - 1
        middle = (self.first + self.last) * PITCH / 2
        self.x = snap(middle - self.active.center().x)
        self.base = base
        self.y = base - self.active.bottom
        self.span = (self.first * PITCH - CAP, self.last * PITCH + CAP)
        self.top = base + self.active.height()

    def pins(self):
        drain, gate, source, _ = self.device.nets
        if gate not in self.plan.chain and drain not in self.plan.chain:
            low, high = self.first * PITCH, self.last * PITCH
            return [Pin(gate, low, high, self.base + GATE_VIA, self.upper, metal1_stack),
                    Pin(source, low, high, self.top + sum(SOURCE_PAD) // 2, self.upper, metal2_stack),
                    Pin(drain, low, high, self.top + sum(DRAIN_PAD) // 2, self.upper, metal2_stack)]

        # chain devices: gate at one end, drain at the other, the source between as a shield
        gate_column, drain_column = self.first, self.last
        if self.device.name in self.plan.mirrored:
            gate_column, drain_column = drain_column, gate_column
        step = 1 if drain_column > gate_column else -1
        sources = range(gate_column + step * (2 if self.guard else 1), drain_column, step)
        low, high = min(sources) * PITCH, max(sources) * PITCH
        return [Pin(gate, gate_column * PITCH, gate_column * PITCH, self.base + GATE_VIA, self.upper, metal1_stack),
                Pin(source, low, high, self.top + sum(SOURCE_PAD) // 2, self.upper, metal2_stack),
                Pin(drain, drain_column * PITCH, drain_column * PITCH, self.top + sum(DRAIN_PAD) // 2, self.upper, metal2_stack)]

    def draw(self, canvas):
        canvas.place(self.cell, self.x, self.y)
        left, right = self.span
        top, base = self.top, self.base

        # gate bar under the fingers
        gates = [gate.moved(self.x, self.y) for gate in self.gates]
        poly_left, poly_right = gates[0].left, gates[-1].right
        if poly_right - poly_left < 300:
            middle = (poly_left + poly_right) // 2
            poly_left, poly_right = middle - 150, middle + 150
        canvas.add("GatPoly", box(poly_left, base + BAR_POLY[0], poly_right, base + BAR_POLY[1]))
        for gate in gates:
            if gate.bottom > base + BAR_POLY[1]:
                canvas.add("GatPoly", box(gate.left, base + BAR_POLY[1] - 10, gate.right, gate.bottom + 10))
        count = (poly_right - poly_left - 140 + 180) // 340
        start = (poly_left + poly_right) // 2 - (count * 340 - 180) // 2
        for index in range(count):
            x = start + index * 340
            canvas.add("Cont", box(x, base + BAR_CONT[0], x + 160, base + BAR_CONT[1]))
        canvas.add("Metal1", box(left, base + BAR_METAL[0], right, base + BAR_METAL[1]))

        # source and drain straps above the active
        for index, strip in enumerate(self.strips):
            strip = strip.moved(self.x, self.y)
            pad = SOURCE_PAD if index % 2 == 0 else DRAIN_PAD
            middle = strip.center().x
            canvas.add("Metal1", box(strip.left, strip.top - 10, strip.right, top + pad[1]))
            canvas.add("Metal1", box(middle - 145, top + pad[0], middle + 145, top + pad[1]))
            via(canvas, "Via1", middle, top + sum(pad) // 2)
        middles = [strip.center().x + self.x for strip in self.strips]
        left, right = min(left, middles[0] - 145), max(right, middles[-1] + 145)
        for pad in (SOURCE_PAD, DRAIN_PAD):
            canvas.add("Metal2", box(left, top + pad[0], right, top + pad[1]))


# SUBSTRATE AND WELL TIES
class Tap:
    def __init__(self, layout, kind, net, span, bottom, upper, height=TAP_HEIGHT, pinned=True):
        self.net, self.upper, self.pinned = net, upper, pinned
        length = snap(span[1] - span[0])
        self.cell = layout.create_cell(kind, "SG13_dev", {"w": um(length), "l": um(height)})
        self.x, self.y = span[0], bottom
        self.top = bottom + self.cell.bbox().top
        self.metal = region(self.cell, "Metal1").bbox().moved(self.x, self.y)
        self.well = region(self.cell, "NWell").bbox().moved(self.x, self.y)

    def pins(self):
        if not self.pinned:
            return []
        return [Pin(self.net, self.metal.left + CAP, self.metal.right - CAP, self.metal.center().y, self.upper, metal1_stack)]

    def draw(self, canvas):
        canvas.place(self.cell, self.x, self.y)


class Ring:
    """Substrate ties around a well, as four ptap1 strips whose actives abut at the corners."""

    def __init__(self, layout, net, well, top, upper):
        left, right = well.left - RING_GAP - RING_WIDTH, well.right + RING_GAP + RING_WIDTH
        bottom = well.bottom - RING_GAP - RING_WIDTH
        self.inner = box(left + RING_WIDTH, bottom + RING_WIDTH, right - RING_WIDTH, top)
        self.strips = [
            Tap(layout, "ptap1", net, (left, right), bottom, upper, RING_WIDTH, pinned=False),
            Tap(layout, "ptap1", net, (left, right), top, upper, RING_WIDTH),
        ]
        for x in (left, right - RING_WIDTH):
            self.strips.append(Tap(layout, "ptap1", net, (x, x + RING_WIDTH), self.inner.bottom, upper, top - self.inner.bottom, pinned=False))
        self.net, self.x, self.upper = net, left, upper
        self.top = max(strip.top for strip in self.strips)

    def pins(self):
        return [pin for strip in self.strips for pin in strip.pins()]

    def draw(self, canvas):
        for strip in self.strips:
            strip.draw(canvas)
        # the side strips join the top and bottom strips in Metal1 as well as in active
        bottom, top = self.strips[0].metal, self.strips[1].metal
        for strip in self.strips[2:]:
            canvas.add("Metal1", box(strip.metal.left, bottom.bottom, strip.metal.right, top.top))


# RESISTOR BANK
class Bank:
    """Straight rhigh segments lying along x, in the rows of the plan's bank."""

    def __init__(self, layout, devices, sizes, rows):
        self.devices = {device.name: device for device in devices}
        self.nets = {net for device in devices for net in device.nets[:2]}
        self.cells, self.rows = {}, []
        for row in rows:
            if len(row) == 1:
                device = self.devices[row[0]]
                for segment in range(sizes[device.name]["segments"]):
                    self.rows.append([(device, segment, sizes[device.name]["segments"])])
                continue
            for name in row:
                if sizes[name]["segments"] != 1:
                    raise SystemExit(f"{name}: a resistor of several segments takes rows of its own in the bank")
            self.rows.append([(self.devices[name], 0, 1) for name in row])
        for device in devices:
            size = sizes[device.name]
            self.cells[device.name] = layout.create_cell("rhigh", "SG13_dev", {"w": um(size["w"] * 1000), "l": um(size["l"] * 1000)})
        named = [name for row in rows for name in row]
        if sorted(named) != sorted(self.devices):
            raise SystemExit(f"the bank holds {sorted(named)}, the cell has the resistors {sorted(self.devices)}")

        # Each segment lies turned a quarter, its body along x from the origin.
        self.turn = db.Trans(db.Trans.R270)
        self.width = max(region(cell, "EXTBlock").transformed(self.turn).bbox().height() for cell in self.cells.values())
        self.lengths = {name: region(cell, "PolyRes").transformed(self.turn).bbox().width() for name, cell in self.cells.items()}
        self.pitch = self.width + ROW_GAP
        self.height = len(self.rows) * self.pitch - ROW_GAP
        self.reach = max(-region(cell, "EXTBlock").transformed(self.turn).bbox().left for cell in self.cells.values())

    def place(self, left, base):
        self.left, self.base = left + self.reach, base
        self.segments = []
        for index, row in enumerate(self.rows):
            middle = base + index * self.pitch + self.width // 2
            x = self.left
            for device, segment, count in row:
                cell = self.cells[device.name]
                shape = region(cell, "PolyRes").transformed(self.turn).bbox()
                trans = db.Trans(db.Trans.R270, x - shape.left, middle - shape.center().y)
                pads = sorted((pad.bbox().transformed(trans) for pad in region(cell, "Metal1").each()), key=lambda pad: pad.left)
                ends = [f"{device.name}_{segment}" if segment else device.nets[0], device.nets[1] if segment == count - 1 else f"{device.name}_{segment + 1}"]
                if index % 2 == 1:
                    pads.reverse()
                self.segments.append((cell, trans, list(zip(ends, pads)), index))
                x += self.lengths[device.name] + END_GAP
        self.right = max(pad.right for _, _, ends, _ in self.segments for _, pad in ends) + 200
        self.top = base + self.height

    def joins(self):
        """Pairs of neighbouring ends on one net, in a row or at the same side of two rows."""
        ends = [(net, pad, row) for _, _, pairs, row in self.segments for net, pad in pairs]
        found = []
        for index, (net, pad, row) in enumerate(ends):
            for other, far, other_row in ends[index + 1:]:
                if other != net:
                    continue
                beside = row == other_row and abs(far.left - pad.right) < 2 * END_GAP
                above = abs(row - other_row) == 1 and abs(far.center().x - pad.center().x) < END_GAP
                if beside or above:
                    found.append((pad, far))
        return found

    def pins(self):
        """One pin for each run of joined ends on a net of the cell; a series node has no pin."""
        ends = [(net, pad) for _, _, pairs, _ in self.segments for net, pad in pairs]
        group = list(range(len(ends)))

        def root(index):
            while group[index] != index:
                index = group[index]
            return index

        for pad, far in self.joins():
            first = next(index for index, (_, shape) in enumerate(ends) if shape == pad)
            second = next(index for index, (_, shape) in enumerate(ends) if shape == far)
            group[root(second)] = root(first)
        found, seen = [], set()
        for index, (net, pad) in enumerate(ends):
            members = [other for other in range(len(ends)) if root(other) == root(index)]
            if net not in self.nets:
                if len(members) != 2:
                    raise SystemExit(f"{net}: the two ends of this series node are not neighbours in the bank")
                continue
            if root(index) in seen:
                continue
            seen.add(root(index))
            x, y = snap(pad.center().x), snap(pad.center().y)
            found.append(Pin(net, x - 3 * PITCH, x + 3 * PITCH, y, True, bridge_stack(x)))
        return found

    def draw(self, canvas):
        for cell, trans, _, _ in self.segments:
            canvas.place(cell, trans.disp.x, trans.disp.y, db.Trans.R270)
        for pad, far in self.joins():
            canvas.add("Metal1", box(min(pad.left, far.left), min(pad.bottom, far.bottom), max(pad.right, far.right), max(pad.top, far.top)))


# MIM CAPACITORS
class Capacitor:
    DROP = 2155      # lowest stack metal below the MIM

    def __init__(self, layout, device, size, plan):
        self.device, self.plan = device, plan
        self.cell = layout.create_cell("cmim", "SG13_dev", {"w": um(size["w"] * 1000), "l": um(size["l"] * 1000)})
        self.mim = region(self.cell, "MIM").bbox()
        self.plate = region(self.cell, "Metal5").bbox()
        self.roof = region(self.cell, "TopMetal1").bbox()
        self.height = self.plate.top - self.mim.bottom + self.DROP

    def place(self, left, base):
        self.x = left - self.plate.left
        self.y = base + self.DROP - self.mim.bottom
        self.mim_placed = self.mim.moved(self.x, self.y)
        self.plate_placed = self.plate.moved(self.x, self.y)
        self.roof_placed = self.roof.moved(self.x, self.y)
        self.right, self.top = self.plate_placed.right, base + self.height

    def pins(self):
        top, bottom = self.device.nets
        middle = self.mim_placed.center().x
        roof, plate, mim = self.roof_placed, self.plate_placed, self.mim_placed
        island = plate.bottom - 250

        # top plate tab, right of the middle where the cap is wide enough, or at the left end for the plan's left tabs
        low, high = max(roof.left + 820, middle + 600), roof.right - 820
        left_tab = self.device.name in self.plan.left_tabs
        if low > high or left_tab:
            low, high = roof.left + 820, roof.right - 820
        if low > high:
            raise SystemExit(f"{self.device.name}: top plate narrower than a TopMetal1 tab")
        middle = low if left_tab else (low + high) / 2
        tab = math.ceil(middle / PITCH) * PITCH if left_tab else round(middle / PITCH) * PITCH
        if not low <= tab <= high:
            tab = snap(middle)
        double = top in self.plan.supplies

        def roof_stack(canvas, x, y):
            canvas.add("TopMetal1", box(tab - 820, island - 940, tab + 820, roof.bottom + 500))
            canvas.add("Metal5", box(tab - 310, island - 1200, tab + 310, island))
            canvas.add("TopVia1", box(tab - 210, island - 520, tab + 210, island - 100))
            if x == tab and not double:
                metal5_stack(canvas, x, y)
                return
            reach = max(100, 500 - abs(x - tab) - 100)  # keeps the bar above the Metal4 minimum area
            extra = DOUBLE_VIA if double else 0
            if x > tab:
                canvas.add("Metal4", box(tab - reach, y - 145, x + 100, y + 145 + extra))
            else:
                canvas.add("Metal4", box(x - 100, y - 145, tab + reach, y + 145 + extra))
            for lift in sorted({0, extra}):
                via(canvas, "Via4", tab, y + lift)
                via(canvas, "Via3", x, y + lift)
            canvas.add("Metal3", box(x - WIRE // 2, y - 145, x + WIRE // 2, y + 145 + extra))

        # the bottom plate vertical keeps two columns clear of the tab, whose verticals run side by side otherwise
        if left_tab:
            low, high = tab + 4 * PITCH, min(tab + 12 * PITCH, plate.right - 300)
        else:
            low, high = plate.left + 300, tab - 4 * PITCH if tab - 4 * PITCH >= plate.left + 300 else plate.right - 300
        return [Pin(bottom, low, high, mim.bottom - 300, True, metal5_stack),
                Pin(top, tab - 2 * PITCH, tab + 2 * PITCH, island - 1200 + 145, True, roof_stack)]

    def draw(self, canvas):
        canvas.place(self.cell, self.x, self.y)


# ROUTER
class Crowded(Exception):
    pass


def level(net, channel):
    return next((index for index, nets in enumerate(channel) if net in nets), None)


def clears(lower, upper, channel):
    """A vertical from above may share a column with one from the rows when it stops two tracks higher."""
    if lower.net == upper.net:
        return True
    bottom, top = level(lower.net, channel), level(upper.net, channel)
    return bottom is not None and (len(channel) if top is None else top) >= bottom + 2


def assign_columns(pins, channel, below=None):
    below = below or {}
    owner = {}

    def claim(pin, seen):
        for column in pin.choices():
            if column in seen or (column in below and not clears(below[column], pin, channel)):
                continue
            seen.add(column)
            if column not in owner or claim(owner[column], seen):
                owner[column] = pin
                pin.column = column
                return True
        return False

    for pin in sorted(pins, key=lambda pin: len(pin.choices())):
        if not claim(pin, set()):
            raise Crowded(f"no free column for a pin of {pin.net} between x = {pin.low / 1000:g} and {pin.high / 1000:g} um")
    return owner


def spread(owner, below, plan):
    """Moves a vertical from above off a column beside another signal's vertical where a free column allows."""
    def beside(pin, column):
        neighbours = (owner.get(column - 1), owner.get(column + 1))
        return pin.net not in plan.supplies and any(other and other is not pin and other.net not in plan.supplies | {pin.net} for other in neighbours)

    for pin in sorted(owner.values(), key=lambda pin: pin.column):
        if not beside(pin, pin.column):
            continue
        for column in pin.choices():
            if column not in owner and (column not in below or clears(below[column], pin, plan.channel)) and not beside(pin, column):
                del owner[pin.column]
                owner[column], pin.column = pin, column
                break


def assign_tracks(pins, labelled, channel, reach=None):
    """reach gives a net's track ends at the cell's sides, (left, None) or (None, right)."""
    spans = {}
    for pin in pins:
        x = pin.column * PITCH
        low, high = spans.get(pin.net, (x, x))
        spans[pin.net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        if net in labelled and high - low < 1200:
            middle = (low + high) // 2
            spans[net] = (middle - 600, middle + 600)
    for net, (left, right) in (reach or {}).items():
        low, high = spans[net]
        spans[net] = (low if left is None else min(low, left + CAP), high if right is None else max(high, right - CAP))
    tracks = {}
    for index, nets in enumerate(channel):
        end = -math.inf
        for net in sorted((net for net in nets if net in spans), key=spans.get):
            low, high = spans.pop(net)
            if low - CAP <= end + CAP + 300:
                raise SystemExit(f"{net} runs into another net on channel track {index}")
            end = high
            tracks[net] = (index, low - CAP, high + CAP)
    ends = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if low - CAP > end + CAP + 300:
                ends[index] = high
                break
        else:
            index = len(ends)
            ends.append(high)
        tracks[net] = (len(channel) + index, low - CAP, high + CAP)
    return tracks, len(channel) + len(ends)


def route(pins, tracks, track_y, lower, upper, plan, labelled=()):
    """Draws each pin's stack, its Metal3 vertical to its net's channel track, and the tracks."""
    patches = set()
    for pin in sorted(pins, key=lambda pin: pin.column):
        x = pin.column * PITCH
        canvas = upper if pin.upper else lower
        pin.draw(canvas, x, pin.y)
        y = pin.y + canvas.dy
        index = tracks[pin.net][0]
        level = track_y[index]
        side = 1 if y > level else -1
        far = y if abs(y - level) >= M3_LENGTH - 2 * CAP else level + side * (M3_LENGTH - 2 * CAP)  # Metal3 minimum area
        lower.add("Metal3", box(x - WIRE // 2, min(far, level) - CAP, x + WIRE // 2, max(far, level) + CAP))
        via(lower, "Via3", x, level)

        # a supply lands with a second Via3 on a patch in the empty track on the vertical's side, one patch in
        # two neighbouring columns (M4.b)
        if pin.net in plan.supplies and 0 <= index + side < len(plan.channel) and not plan.channel[index + side] and abs(y - level) > PITCH \
                and (pin.column - 1, index, side) not in patches:
            patches.add((pin.column, index, side))
            via(lower, "Via3", x, level + side * DOUBLE_VIA)
            lower.add("Metal4", box(x - CAP, level, x + CAP, level + side * (DOUBLE_VIA + CAP)))
    for net, (index, low, high) in tracks.items():
        lower.add("Metal4", box(low, track_y[index] - WIRE // 2, high, track_y[index] + WIRE // 2))
        if net in labelled:
            lower.label(net, "Metal4", (low + high) // 2, track_y[index])


def well_box(members, span, own):
    wells = [region(mos.cell, "NWell").bbox().moved(mos.x, mos.y) for mos in members] + [tap.well for tap in own]
    active_top = max(mos.top for mos in members)
    return box(min(min(b.left for b in wells), span[0] - WELL_MARGIN), min(tap.well.bottom for tap in own),
               max(max(b.right for b in wells), span[1] + WELL_MARGIN), max(max(b.top for b in wells), active_top + WELL_MARGIN))


def place_rows(layout, transistors, groups, spacing, ground, ringed, floor=0, upper=False, column=0):
    """Groups hang from one top line, so the short chain devices reach the channel without long verticals."""
    previous, rows, taps = None, [], []
    ceiling = max(transistors[name].active.height() for group in groups for name in group if name in transistors)
    for group in groups:
        members = [transistors[name] for name in group if name in transistors]
        model, body = members[0].device.model, members[0].device.nets[3]
        base = floor + snap(ceiling - max(mos.active.height() for mos in members), 5)
        if previous is not None:
            gap = NMOS_TO_PMOS if previous[0] != model else WELL_TO_WELL
            column += max(gap, RING_COLUMNS) if body in ringed or previous[1] in ringed else gap
        start = column
        for name in group:
            transistors[name].place(column, base, upper)
            column = transistors[name].last + 1 + spacing
        column -= spacing
        span = (start * PITCH - CAP, (column - 1) * PITCH + CAP)
        kind, top = "ptap1" if model == NMOS else "ntap1", max(mos.top for mos in members)
        own = [Tap(layout, kind, body, span, base + TAP_TOP - TAP_HEIGHT, upper)]
        if top - base - TAP_TOP > TIE_REACH:
            own.append(Tap(layout, kind, body, span, top + DRAIN_PAD[1] + TIE_GAP, upper))
        taps += own
        if body in ringed:
            if len(own) > 1:
                raise SystemExit(f"{', '.join(group)}: too tall for one tie, and the ring takes the place of a second")
            taps.append(Ring(layout, ground, well_box(members, span, own), top + DRAIN_PAD[1] + TIE_GAP, upper))
        rows.append(((model, body), members, span, own))
        previous = (model, body)
    return rows, taps


# HEADER ROW
class Header:
    def __init__(self, layout, transistors, spacing, ground, plan):
        self.layout, self.transistors, self.spacing, self.ground, self.plan = layout, transistors, spacing, ground, plan

    def place(self, left, base):
        first = math.ceil((left + CAP + WELL_MARGIN) / PITCH)
        self.rows, self.taps = place_rows(self.layout, self.transistors, self.plan.header, self.spacing, self.ground, self.plan.ringed,
                                          base + self.plan.header_floor, True, first)
        self.members = [mos for _, members, _, _ in self.rows for mos in members]
        self.right = max(max(tap.well.right for tap in self.taps), max(span[1] for _, _, span, _ in self.rows) + WELL_MARGIN)
        self.top = max(max(mos.top + DRAIN_PAD[1] for mos in self.members), max(tap.top for tap in self.taps)) + 500


def place_upper(items, bank, left, stacks):
    """The bank lies across the foot of the stacks, which stand side by side 1 um apart and 400 nm above it."""
    bank.place(left, 0)
    floor = bank.top + 400
    for stack in stacks:
        base, right = floor, left
        for name in stack:
            item = items[name]
            item.place(left, base)
            base = item.top
            right = max(right, item.right)
        left = right + 1000


# BUILD
@dataclass
class Built:
    layout: object
    top: object
    tracks: dict           # net: (y, left, right) of its Metal4 channel track, in nm
    edge: tuple            # x of the cell's left and right edges on the channel, in nm


def build(plan, sizing=SIZING, layout=None):
    """Draws plan.cell into layout (a new one by default). Cells of the crowded tries are pruned."""
    ports, devices = CELLS[plan.cell]
    sizes = load(sizing, plan.cell)
    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
    before = {cell.cell_index() for cell in layout.each_cell()}
    top = layout.create_cell(plan.cell)

    # row groups
    substrate = {device.nets[3] for device in devices if device.model == NMOS}
    if len(substrate) != 1:
        raise SystemExit(f"NMOS bodies on {sorted(substrate)}: one ground only")
    substrate = substrate.pop()
    floating = sorted(device.name for device in devices if device.model == RHIGH and device.nets[2] != substrate)
    if floating:
        raise SystemExit(f"{', '.join(floating)}: an rhigh body can only be the substrate, {substrate}")
    transistors = {device.name: Mos(layout, device, sizes[device.name], plan) for device in devices if device.model in (NMOS, PMOS)}
    placed = [name for group in plan.rows + plan.header for name in group if name in transistors]
    named = {name for group in plan.rows + plan.header for name in group} | set(plan.mirrored)
    missing, unknown = sorted(set(transistors) - set(placed)), sorted(named - set(transistors))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or unknown or twice:
        raise SystemExit(f"rows and header: not placed {missing}, unknown {unknown}, placed twice {twice}")
    for group in plan.rows + plan.header:
        kinds = {(transistors[name].device.model, transistors[name].device.nets[3]) for name in group if name in transistors}
        if len(kinds) != 1:
            raise SystemExit(f"{', '.join(group)}: one model and one body to a group")

    capacitors = [Capacitor(layout, device, sizes[device.name], plan) for device in devices if device.model == CMIM]
    bank = Bank(layout, [device for device in devices if device.model == RHIGH], sizes, plan.bank)
    labelled = set(ports) | set(plan.inner_labels)
    stacked = [name for stack in plan.upper for name in stack]
    wanted = [capacitor.device.name for capacitor in capacitors] + ["header"] * bool(plan.header)
    if sorted(stacked) != sorted(wanted):
        raise SystemExit(f"the upper stacks hold {sorted(stacked)}, the cell needs {sorted(wanted)}")
    unknown = sorted(set(plan.left_edge + plan.right_edge) - labelled)
    if unknown:
        raise SystemExit(f"edge nets {unknown} are neither ports nor inner labels of {plan.cell}")

    # Devices start one empty column apart; where the verticals find too few columns the rows spread out.
    for spacing in range(1, 6):
        rows, taps = place_rows(layout, transistors, plan.rows, spacing, substrate, plan.ringed)
        block = Header(layout, transistors, spacing, substrate, plan)
        items = {capacitor.device.name: capacitor for capacitor in capacitors} | {"header": block}
        place_upper(items, bank, min(tap.x for tap in taps) - 400, plan.upper)
        header_rows, header_taps, header = (block.rows, block.taps, block.members) if plan.header else ([], [], [])
        mos_all = [mos for _, members, _, _ in rows for mos in members]
        pins = [pin for mos in mos_all for pin in mos.pins()] + [pin for tap in taps for pin in tap.pins()]
        upper = [pin for item in header + header_taps + capacitors + [bank] for pin in item.pins()]
        try:
            below = assign_columns(pins, plan.channel)
            spread(assign_columns(upper, plan.channel, below), below, plan)
            break
        except Crowded as error:
            crowded = error
    else:
        raise SystemExit(str(crowded))

    # edge nets run their track out to the cell's side
    left = min(tap.x for tap in taps) - 400
    right = max(max(span[1] for _, _, span, _ in rows), max(tap.metal.right for tap in taps if isinstance(tap, Tap)))
    reach = {net: (left, None) for net in plan.left_edge} | {net: (None, right) for net in plan.right_edge}

    # The channel may pass over a ring's top strip, which is Metal1 alone.
    row_top = max(max(mos.top + DRAIN_PAD[1] for mos in mos_all), max(tap.top for tap in taps if not isinstance(tap, Ring)))
    tracks, count = assign_tracks(pins + upper, labelled, plan.channel, reach)
    missing = sorted(labelled - set(tracks))
    if missing:
        raise SystemExit(f"nets to label but not drawn: {missing}")
    channel = row_top + 400
    track_y = [channel + WIRE // 2 + index * PITCH for index in range(count)]
    lift = channel + count * PITCH + 400

    # drawing
    lower_canvas, upper_canvas = Canvas(layout, top), Canvas(layout, top, lift)
    for mos in mos_all:
        mos.draw(lower_canvas)
    for tap in taps:
        tap.draw(lower_canvas)
    for item in header + header_taps:
        item.draw(upper_canvas)
    for capacitor in capacitors:
        capacitor.draw(upper_canvas)
    bank.draw(upper_canvas)
    route(pins + upper, tracks, track_y, lower_canvas, upper_canvas, plan, labelled)

    # wells, and one pSD over each PMOS group so that unequal devices leave no pSD notch
    groups = [row + (lower_canvas,) for row in rows] + [row + (upper_canvas,) for row in header_rows]
    for (model, _), members, span, own, canvas in groups:
        if model != PMOS:
            continue
        implants = [region(mos.cell, "pSD").bbox().moved(mos.x, mos.y) for mos in members]
        canvas.add("pSD", box(min(b.left for b in implants), min(b.bottom for b in implants),
                              max(b.right for b in implants), max(b.top for b in implants)))
        canvas.add("NWell", well_box(members, span, own))

    # tap variants of the crowded tries
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index() and cell.cell_index() not in before:
            cell.prune_cell()
    placed_tracks = {net: (track_y[index], low, high) for net, (index, low, high) in tracks.items()}
    return Built(layout, top, placed_tracks, (left, right))


def write(plan, argv):
    """Command line of a cell script: [sizing] [output]."""
    sizing = Path(argv[1]) if len(argv) > 1 else SIZING
    output = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "gds" / f"{plan.cell}.gds"
    try:
        built = build(plan, sizing)
    except SystemExit as error:
        # klayout -r ends with status 0 and prints nothing on a SystemExit that carries a message
        print(f"{plan.cell}: {error}", file=sys.stderr)
        sys.exit(1)
    output.parent.mkdir(parents=True, exist_ok=True)
    built.layout.write(str(output))
    bbox = built.top.dbbox()
    print(f"{output}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
