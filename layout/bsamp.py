import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import CAP, M3_LENGTH, PITCH, ROOT, SIZING, WIRE, Canvas, box, build, via

import bsamp_core
import bsamp_vgen
from azomid.topology import CELLS

CELL = "bsamp"
INNER_LABELS = ("VI", "VO", "VH", "VL", "VM", "VX")
MARGIN = 2000        # from each cell's side to the nearest column of the joining wires
STUB_SPACE = 210     # Metal4 space (M4.b)


def joins(left, right):
    """Nets that both cells bring to the facing sides, each with the y of its track in either cell."""
    nets = sorted(set(left.plan.right_edge) & set(right.plan.left_edge))
    if set(left.plan.right_edge) != set(right.plan.left_edge):
        raise SystemExit(f"the facing sides differ: {sorted(left.plan.right_edge)} against {sorted(right.plan.left_edge)}")
    return nets


def columns(nets, left_y, right_y):
    """A column for each net, so that a stub from the left never reaches a column where another net's stub
    from the right starts at nearly the same height."""
    order = {}
    near = WIRE + STUB_SPACE
    pending = sorted(nets, key=lambda net: (left_y[net] + right_y[net]) / 2)
    while pending:
        ready = [net for net in pending
                 if all(other in order for other in nets if other != net and other in pending and abs(left_y[other] - right_y[net]) < near)]
        if not ready:
            raise SystemExit(f"the joining wires of {pending} cross each other at the cells' sides")
        net = ready[0]
        after = [order[other] + 2 for other in order if abs(left_y[other] - right_y[net]) < near]
        order[net] = max([max(order.values(), default=-1) + 1] + after)
        pending.remove(net)
    return order


def main():
    sizing = Path(sys.argv[1]) if len(sys.argv) > 1 else SIZING
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "gds" / f"{CELL}.gds"
    ports, _ = CELLS[CELL]
    try:
        core = build(bsamp_core.PLAN, sizing)
        layout = core.layout
        vgen = build(bsamp_vgen.PLAN, sizing, layout)
    except SystemExit as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        sys.exit(1)
    core.plan, vgen.plan = bsamp_core.PLAN, bsamp_vgen.PLAN
    top = layout.create_cell(CELL)
    nets = joins(vgen, core)

    # PLACEMENT
    # The generator stands left of the core with the row bases level, so that its replica faces MA1 across the
    # joining wires. It is raised by less than a pitch to bring its tracks onto the core's track grid.
    shift = (core.tracks["VSS"][0] - vgen.tracks["VSS"][0]) % PITCH
    left_y = {net: vgen.tracks[net][0] + shift for net in nets}
    order = columns(nets, left_y, {net: core.tracks[net][0] for net in nets})
    first = vgen.edge[1] + MARGIN
    x_of = {net: first + index * PITCH for net, index in order.items()}
    core_x = max(x_of.values()) + MARGIN - core.edge[0]
    right_y = {net: core.tracks[net][0] for net in nets}
    canvas = Canvas(layout, top)
    canvas.place(vgen.top, 0, shift)
    canvas.place(core.top, core_x, 0)

    # JOINING WIRES
    # Metal4 stubs continue each cell's track to the net's Metal3 column in the gap.
    for net in nets:
        x = x_of[net]
        start = vgen.tracks[net][2]
        end = core.tracks[net][1] + core_x
        low, high = sorted((left_y[net], right_y[net]))
        canvas.add("Metal4", box(start - CAP, left_y[net] - WIRE // 2, x + CAP, left_y[net] + WIRE // 2))
        canvas.add("Metal4", box(x - CAP, right_y[net] - WIRE // 2, end + CAP, right_y[net] + WIRE // 2))
        if high - low < M3_LENGTH - 2 * CAP:
            high = low + M3_LENGTH - 2 * CAP
        canvas.add("Metal3", box(x - WIRE // 2, low - CAP, x + WIRE // 2, high + CAP))
        for y in (left_y[net], right_y[net]):
            via(canvas, "Via3", x, y)

    # LABELS
    # Every port and each probed inner net is labelled once in the top cell, on a track of a cell below.
    where = {}
    for built, dx, dy in ((core, core_x, 0), (vgen, 0, shift)):
        for net, (y, low, high) in built.tracks.items():
            where.setdefault(net, ((low + high) // 2 + dx, y + dy))
    for net in nets:
        where[net] = (x_of[net], (left_y[net] + right_y[net]) // 2)
    wanted = list(ports) + [net for net in INNER_LABELS if net not in ports]
    missing = [net for net in wanted if net not in where]
    if missing:
        raise SystemExit(f"{CELL}: no track to label for {missing}")
    for net in wanted:
        x, y = where[net]
        canvas.label(net, "Metal3" if net in nets else "Metal4", x, y)

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    bbox = top.dbbox()
    print(f"{output}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")


if __name__ == "__main__":
    main()
