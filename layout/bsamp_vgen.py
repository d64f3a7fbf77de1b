import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Plan, write

PLAN = Plan(
    cell="bsamp_vgen",
    inner_labels=("PD", "ND"),

    # ROWS, left to right
    # The replica stands at the right edge, beside MA1 of bsamp_core in the top cell, with its NMOS outermost as
    # MA1's NMOS is. The SELV inverters sit on VDD in a well of their own, apart from the ringed well on NW.
    rows=(
        ("mi0p", "mi1p"),
        ("mi0n", "mi1n", "msn0", "msn1", "mcn"),
        ("mcp", "msp0", "msp1", "mrp1", "mrp0", "mrp"),
        ("mrn1", "mrn0", "mrn"),
    ),
    ringed=("NW",),

    # UPPER STACKS, all standing on the resistor bank
    upper=(("ch",), ("cl",)),
    bank=(("rgh", "rgl"), ("rsp", "rsn")),

    supplies=frozenset({"VSS", "VDD", "VX"}),
    channel=(
        ("VSS",),
        (),
        ("VX",),
        (),
        ("VDD",),
    ),

    # nets that the top cell joins to bsamp_core, which stands on the right
    right_edge=("VDD", "VSS", "VX", "NW", "STBY", "STBY_N", "VH", "VM", "VL"),
)

if __name__ == "__main__":
    write(PLAN, sys.argv)
