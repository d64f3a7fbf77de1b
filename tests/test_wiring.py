from pathlib import Path

import klayout.db as db
import pytest

from azomid import coupling

ROOT = Path(__file__).resolve().parents[1]

GDS = ROOT / "build/gds/bsamp.gds"
EXTRACTED = ROOT / "build/extracted/bsamp.spice"

# Metal1 to Metal5 of the kit's Magic extraction rules, first style: area (aF/um2) and fringe (aF/um) to substrate,
# and sidewall coupling (aF, over separation plus offset in um) to the facing edge of any other shape.
METALS = {
    "Metal1": ((8, 0), 35.015, 39.585, 28.735, -0.057),
    "Metal2": ((10, 0), 18.180, 34.798, 40.981, -0.033),
    "Metal3": ((30, 0), 11.994, 31.352, 37.679, -0.045),
    "Metal4": ((50, 0), 8.948, 29.083, 49.526, 0.004),
    "Metal5": ((67, 0), 7.136, 27.527, 53.129, 0.021),
}
VIAS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0)}
REACH = 1500     # nm, farthest facing edge counted


def hand_sum(gds, net, label_layer="Metal4"):
    """Wiring capacitance of the labelled NET in fF from its drawn metal: each piece's area and edge length to the
    substrate, and the length of each edge that faces another shape at its separation."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {name: l2n.make_layer(layout.layer(*spec_[0]), name) for name, spec_ in METALS.items()}
    vias = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in VIAS.items()}
    labels = l2n.make_text_layer(layout.layer(METALS[label_layer][0][0], 25), "labels")
    stack = list(metals.values())
    for index, via in enumerate(vias.values()):
        l2n.connect(stack[index], via)
        l2n.connect(via, stack[index + 1])
    for layer in stack:
        l2n.connect(layer)
    l2n.connect(metals[label_layer], labels)
    l2n.extract_netlist()
    found = l2n.netlist().circuit_by_name(top.name).net_by_name(net)
    if found is None:
        raise SystemExit(f"{gds}: no net labelled {net}")

    total = 0.0
    for name, (layer, area_cap, fringe, sidewall, offset) in METALS.items():
        mine = l2n.shapes_of_net(found, metals[name], True).merged()
        total += mine.area() / 1e6 * area_cap + mine.perimeter() / 1e3 * fringe
        others = db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged() - mine
        for pair in mine.separation_check(others, REACH, False, db.Metrics.Projection).each():
            total += pair.first.length() / 1e3 * sidewall / (pair.distance() / 1e3 + offset)
    return total / 1000


def test_extracted_chain_net_agrees_with_its_drawn_metal():
    # VO crosses the channel on one Metal4 track, and the core's inner labels carry its name to the top cell.
    if not GDS.is_file() or not EXTRACTED.is_file():
        pytest.fail(f"{GDS} and {EXTRACTED} are made by `make extract`")
    extracted = coupling.net_total(coupling.totals(EXTRACTED), "VO")
    drawn = hand_sum(GDS, "VO")
    assert drawn > 3.0
    assert extracted == pytest.approx(drawn, rel=0.3), f"VO: {extracted:.2f} fF extracted against {drawn:.2f} fF by hand"


def test_unlabelled_net_fails():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is made by `make layout`")
    with pytest.raises(SystemExit, match="no net labelled"):
        hand_sum(GDS, "NOKIT_NET")


def test_net_missing_from_the_netlist_fails():
    with pytest.raises(SystemExit, match="no capacitor"):
        coupling.net_total({("VSS", "XCORE_VI"): 1.0}, "VO")


def test_core_net_is_found_under_its_instance():
    pairs = {("VSS", "XCORE_VO"): 2.0, ("XCORE_VO", "XCORE_VS"): 0.5, ("VOUT", "VSS"): 1.0}
    assert coupling.net_total(pairs, "VO") == pytest.approx(2.5)
    assert coupling.net_total(pairs, "VOUT") == pytest.approx(1.0)
