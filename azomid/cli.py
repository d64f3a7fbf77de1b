import argparse
import os
import sys
import time

from . import core_loop, netlist, ngspice, waves
from .design import SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="azomid", description="Sizing of inverter-type RF amplifiers on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("netlist", help="write the SPICE subcircuits from the sizing")
    writer.add_argument("--sizing", default="design/bsamp.toml")
    writer.add_argument("--out", default="build/netlist")
    writer.add_argument("--cell", default="bsamp_core")
    loop = commands.add_parser("core-loop", help="print the figures of the core loop bench from its waveforms")
    loop.add_argument("folder")
    loop.add_argument("--vdd", type=float, required=True)
    unit = commands.add_parser("unit-time", help="time one transient unit on a netlist of bsamp_core at tt, one thread")
    unit.add_argument("cells")
    unit.add_argument("--folder", default="build/unit_time")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            print(netlist.write(args.sizing, args.out, args.cell))
        elif args.command == "core-loop":
            print(core_loop.report(core_loop.figures(args.folder, args.vdd)))
        elif args.command == "unit-time":
            start = time.perf_counter()
            ngspice.run("benches/unit_time.sp", [args.cells], ngspice.corner("tt"), args.folder)
            print(f"unit_time_s = {time.perf_counter() - start:.2f}")
            print(f"cores = {os.cpu_count()}")
    except (SizingError, waves.WaveError, ngspice.SimulationError) as error:
        print(f"azomid: {error}", file=sys.stderr)
        return 1
    return 0
