import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Plan, write

PLAN = Plan(
    cell="bsamp_core",
    inner_labels=("VI", "VO", "VS", "VX"),

    # ROWS, left to right
    # Each group is one diffusion island with its own tap. The inverter chain runs in stage order, so that every
    # chain net stays a short local wire; a stage's NMOS and PMOS meet across a well gap, never at one column pitch.
    # MA1 stands at the left edge, beside the generator's replica of MA1 in the top cell.
    rows=(
        ("ma1n", "ma2n", "mvpd"),
        ("ma1p", "ma2p", "ma3p", "mb1p"),
        ("ma3n", "msn", "mb1n"),
        ("msp", "mb2p"),
        ("mb2n", "mb2f", "mshc", "mslc"),
    ),
    header=(("mph",),),             # in a row of its own above the channel
    header_floor=2500,              # clears what the header stands on with its tap well
    mirrored=("msp", "mb2n", "mb2f"),

    # The n-well on NW sits below the PMOS sources, so a ring of substrate ties collects what its junctions inject.
    ringed=("NW",),

    # UPPER STACKS, all standing on the resistor bank
    upper=(("cfb", "cin"), ("header",), ("cx",)),
    left_tabs=("cx",),              # VX enters CX at the end nearest the chain sources and the header

    # RESISTOR BANK
    # A row holds one segment, or single segments end to end. A resistor of several segments takes as many rows and
    # turns at alternate ends; neighbouring ends of one net are joined in Metal1 and share one pin.
    bank=(("rfb", "rb"), ("rsu",), ("rsd",), ("rnwt",), ("rnwb",)),

    chain=("VI", "N1", "N2", "VO", "VB1", "VOUT"),
    supplies=frozenset({"VSS", "VDD", "VDDH", "VX"}),

    # CHANNEL, Metal4 tracks from the rows up; the other nets pack above
    # Chain nets share a track only end to end, and a supply or an empty track lies between any two chain tracks.
    channel=(
        ("N1", "VO", "VOUT"),
        (),
        ("VSS",),
        (),
        ("N2",),
        (),
        ("VX",),
        (),
        ("VI", "VB1"),
        (),
        ("VDD",),
    ),

    # nets that the top cell joins to bsamp_vgen, which stands on the left
    left_edge=("VDD", "VSS", "VX", "NW", "STBY", "STBY_N", "VH", "VM", "VL"),
)

if __name__ == "__main__":
    write(PLAN, sys.argv)
