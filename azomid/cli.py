import argparse
import sys

from . import netlist
from .design import SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="azomid", description="Sizing of inverter-type RF amplifiers on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("netlist", help="write the SPICE subcircuits from the sizing")
    writer.add_argument("--sizing", default="design/bsamp.toml")
    writer.add_argument("--out", default="build/netlist")
    writer.add_argument("--cell", default="bsamp_core")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            print(netlist.write(args.sizing, args.out, args.cell))
    except SizingError as error:
        print(f"azomid: {error}", file=sys.stderr)
        return 1
    return 0
