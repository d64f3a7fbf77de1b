import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from azomid.design import load
from azomid.topology import CELLS

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import bsamp_core  # noqa: E402
import bsamp_vgen  # noqa: E402
import draw  # noqa: E402

SIZING = ROOT / "design/bsamp.toml"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell("test")


def device(cell, name):
    return next(device for device in CELLS[cell][1] if device.name == name)


def shapes(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*draw.LAYERS[layer]))).merged()


def placed(cell_name, name, column=3):
    layout, cell = new_layout()
    plan = bsamp_core.PLAN if cell_name == "bsamp_core" else bsamp_vgen.PLAN
    mos = draw.Mos(layout, device(cell_name, name), load(SIZING, cell_name)[name], plan)
    mos.place(column, 0, False)
    mos.draw(draw.Canvas(layout, cell))
    return layout, cell, mos


# PLACED DEVICES
@pytest.mark.parametrize("cell_name, name", [("bsamp_core", "ma1n"), ("bsamp_core", "ma1p"), ("bsamp_core", "msp"), ("bsamp_vgen", "mcp")])
def test_placed_device_keeps_its_pcell_box_and_pins_land_on_its_strips(cell_name, name):
    layout, cell, mos = placed(cell_name, name)

    # one instance of the PCell, at the device's own offset
    instances = list(cell.each_inst())
    assert len(instances) == 1
    assert instances[0].bbox() == mos.cell.bbox().moved(mos.x, mos.y)
    assert mos.active.moved(mos.x, mos.y).bottom == 0

    # every source strip and every drain strip of the PCell carries a Via1 into its own Metal2 pad
    strips = [strip.moved(mos.x, mos.y) for strip in mos.strips]
    via1, metal2 = shapes(layout, cell, "Via1"), shapes(layout, cell, "Metal2")
    gate, source, drain = sorted(mos.pins(), key=lambda pin: pin.y)
    for index, strip in enumerate(strips):
        pin = source if index % 2 == 0 else drain
        spot = db.Region(db.Box(strip.center().x - 1, pin.y - 1, strip.center().x + 1, pin.y + 1))
        assert not (spot & via1).is_empty(), f"no Via1 on strip {index} of {name}"
        assert not (spot & metal2).is_empty()

    # pins lie on their pads, and the gate pin on the bar that joins every gate finger
    metal1 = shapes(layout, cell, "Metal1")
    poly = shapes(layout, cell, "GatPoly")
    for pin, pad in ((source, metal2), (drain, metal2), (gate, metal1)):
        for x in (pin.low, pin.high):
            assert not (db.Region(db.Box(x - 1, pin.y - 1, x + 1, pin.y + 1)) & pad).is_empty(), f"{name}: {pin.net} pin off its pad at x = {x}"
    bar = [polygon for polygon in poly.each() if polygon.bbox().contains(db.Point(mos.gates[0].center().x + mos.x, gate.y))]
    assert len(bar) == 1
    for finger in mos.gates:
        assert bar[0].bbox().contains(finger.moved(mos.x, mos.y).center())


def test_source_and_drain_pads_are_apart():
    layout, cell, mos = placed("bsamp_core", "ma1n")
    _, source, drain = sorted(mos.pins(), key=lambda pin: pin.y)
    metal2 = shapes(layout, cell, "Metal2")
    pads = [polygon.bbox() for polygon in metal2.each() if polygon.bbox().height() < 400]
    assert len([pad for pad in pads if pad.top >= source.y >= pad.bottom]) == 1
    assert len([pad for pad in pads if pad.top >= drain.y >= pad.bottom]) == 1
    assert source.y != drain.y


def test_finger_without_contacts_fails():
    layout, _ = new_layout()
    size = {"w": 0.155, "l": 0.13, "ng": 1}
    with pytest.raises(SystemExit, match="no contacts"):
        draw.Mos(layout, device("bsamp_core", "ma1n"), size, bsamp_core.PLAN)


# ROUTES
def connected(layout, cell, points):
    """Net id of each (layer, x, y) point, by the wiring from Metal2 up to Metal4."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    names = ("Metal2", "Via2", "Metal3", "Via3", "Metal4")
    layers = {name: l2n.make_layer(layout.layer(*draw.LAYERS[name]), name) for name in names}
    for lower, upper in zip(names, names[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name in names:
        l2n.connect(layers[name])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    found = []
    for layer, x, y in points:
        net = l2n.probe_net(layers[layer], db.DPoint(x / 1000, y / 1000))
        found.append(None if net is None else net.cluster_id)
    assert circuit is not None
    return found


def two_pins(net, first, second, y=0):
    pins = []
    for low in (first, second):
        pins.append(draw.Pin(net, low, low + 2 * draw.PITCH, y, False, draw.metal2_stack))
    return pins


def routed(pins, channel):
    """Pins on Metal2 pads, routed to their tracks 3 um above."""
    layout, cell = new_layout()
    canvas = draw.Canvas(layout, cell)
    for pin in pins:
        canvas.add("Metal2", draw.box(pin.low - 200, pin.y - 300, pin.high + 200, pin.y + 300))
    draw.assign_columns(pins, channel)
    tracks, count = draw.assign_tracks(pins, set(), channel)
    track_y = [3000 + index * draw.PITCH for index in range(count)]
    draw.route(pins, tracks, track_y, canvas, canvas, replace(bsamp_core.PLAN, channel=channel))
    return layout, cell


def test_route_joins_both_pins_and_keeps_nets_apart():
    first = two_pins("N1", 0, 20 * draw.PITCH)
    second = two_pins("N2", 5 * draw.PITCH, 12 * draw.PITCH)
    channel = (("N1",), (), ("N2",))
    layout, cell = routed(first + second, channel)
    points = [("Metal2", pin.low + draw.PITCH, pin.y) for pin in first + second]
    nets = connected(layout, cell, points)
    assert None not in nets
    assert nets[0] == nets[1]
    assert nets[2] == nets[3]
    assert nets[0] != nets[2]


def test_route_without_its_track_leaves_the_pins_apart():
    first = two_pins("N1", 0, 20 * draw.PITCH)
    layout, cell = routed(first, (("N1",),))
    points = [("Metal2", pin.low + draw.PITCH, pin.y) for pin in first]
    assert len(set(connected(layout, cell, points))) == 1

    # the probe itself must see the break when the Metal4 track is taken away
    cell.shapes(layout.layer(*draw.LAYERS["Metal4"])).clear()
    nets = connected(layout, cell, points)
    assert nets[0] != nets[1]


def test_two_nets_on_one_track_that_overlap_fail():
    first = two_pins("N1", 0, 20 * draw.PITCH)
    second = two_pins("N2", 5 * draw.PITCH, 12 * draw.PITCH)
    channel = (("N1", "N2"),)
    draw.assign_columns(first + second, channel)
    with pytest.raises(SystemExit, match="runs into another net"):
        draw.assign_tracks(first + second, set(), channel)


def test_edge_net_runs_to_the_side_given():
    pins = two_pins("VM", 10 * draw.PITCH, 20 * draw.PITCH)
    draw.assign_columns(pins, ())
    tracks, _ = draw.assign_tracks(pins, set(), (), {"VM": (-5000, None)})
    assert tracks["VM"][1] == -5000
    tracks, _ = draw.assign_tracks(pins, set(), (), {"VM": (None, 40000)})
    assert tracks["VM"][2] == 40000


# CELL PLANS
def test_plan_that_leaves_a_device_out_fails():
    rows = tuple(tuple(name for name in group if name != "mrn") for group in bsamp_vgen.PLAN.rows)
    with pytest.raises(SystemExit, match="not placed \\['mrn'\\]"):
        draw.build(replace(bsamp_vgen.PLAN, rows=rows))


def test_edge_net_that_is_no_port_fails():
    with pytest.raises(SystemExit, match="edge nets"):
        draw.build(replace(bsamp_vgen.PLAN, right_edge=("VH", "nokit_net")))


def test_generator_keeps_its_nw_well_apart_and_ringed():
    built = draw.build(bsamp_vgen.PLAN)
    layout, top = built.layout, built.top
    wells = sorted((polygon for polygon in shapes(layout, top, "NWell").each()), key=lambda polygon: polygon.area())
    assert len(wells) == 2, "one well on VDD for the SELV inverters and one on NW"
    nw = wells[-1].bbox()
    holes = [db.Polygon(list(polygon.each_point_hole(index))).bbox()
             for polygon in shapes(layout, top, "Activ").each() for index in range(polygon.holes())]
    assert any(hole.contains(nw.p1) and hole.contains(nw.p2) for hole in holes), "no substrate ring around the NW well"


def test_kit_library_loads_in_a_temp_folder_of_its_own(tmp_path):
    import os
    import subprocess
    # a folder where the kit would write its preprocessed file makes that write fail in the shared temp folder
    (tmp_path / "via_stack_code_pre.py").mkdir()
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", f"import sys; sys.path.insert(0, {str(ROOT / 'layout')!r}); import draw"],
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["via_stack_code_pre.py"]
