import argparse
import os
import sys

from . import core_loop, mismatch, netlist, ngspice, passives, solver, tables, unit, waves
from .design import SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="azomid", description="Sizing of inverter-type RF amplifiers on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("netlist", help="write the SPICE subcircuits from the sizing")
    writer.add_argument("--sizing", default="design/bsamp.toml")
    writer.add_argument("--out", default="build/netlist")
    writer.add_argument("--cell", help="one cell; every cell when left out")
    loop = commands.add_parser("core-loop", help="print the figures of the core loop bench from its waveforms")
    loop.add_argument("folder")
    loop.add_argument("--vdd", type=float, required=True)
    timing = commands.add_parser("unit-time", help="time one transient unit on a netlist of bsamp_core at tt, one thread")
    timing.add_argument("cells")
    timing.add_argument("--folder", default="build/unit_time")
    settings = commands.add_parser("solver-study", help="hold the solver settings against the core figures on a netlist of bsamp_core")
    settings.add_argument("cells")
    settings.add_argument("--folder", default="build/solver_study")
    settings.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    table = commands.add_parser("tables", help="run the device sweeps at the corners and write the tables")
    table.add_argument("--kit", default=ngspice.KIT)
    table.add_argument("--out", default="tables")
    table.add_argument("--build", default="build/tables")
    table.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    plots = commands.add_parser("figures", help="plot the device tables into doc/figures")
    plots.add_argument("--tables", default="tables")
    plots.add_argument("--out", default="doc/figures")
    pairs = commands.add_parser("mismatch", help="hold the kit's lv MOS mismatch coefficients against a Monte Carlo of device pairs")
    pairs.add_argument("--folder", default="build/mismatch")
    pairs.add_argument("--jobs", type=int, default=3)
    fingers = commands.add_parser("finger-study", help="hold devices of other finger widths and counts against the tables at tt")
    fingers.add_argument("--folder", default="build/finger_study")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            written = [netlist.write(args.sizing, args.out, args.cell)] if args.cell else netlist.write_all(args.sizing, args.out)
            print("\n".join(str(path) for path in written))
        elif args.command == "core-loop":
            print(core_loop.report(core_loop.figures(args.folder, args.vdd)))
        elif args.command == "unit-time":
            found = unit.measure(args.cells, args.folder)
            print(f"unit_time_s = {found['unit_time_s']:.2f}")
            print(f"mos = {found['mos']}")
            print(f"resistors = {found['resistors']}")
            print(f"rhigh = {found['rhigh']}")
            print(f"capacitors = {found['capacitors']}")
            print(f"cores = {len(os.sched_getaffinity(0))}")
        elif args.command == "solver-study":
            print(solver.study(args.cells, args.folder, args.jobs))
        elif args.command == "tables":
            for path in tables.build(jobs=args.jobs, build_folder=args.build, folder=args.out, kit=args.kit):
                print(path)
            passives.write(os.path.join(args.out, "passives.csv"), kit=args.kit)
            print(os.path.join(args.out, "passives.csv"))
        elif args.command == "mismatch":
            text = mismatch.study(args.folder, args.jobs, command=f"azomid mismatch --jobs {args.jobs}")
            print(text)
            if mismatch.FAILED in text:
                return 1
        elif args.command == "finger-study":
            print(tables.finger_study(args.folder))
        elif args.command == "figures":
            from . import figures
            for path in figures.plot_all(args.tables, args.out):
                print(path)
    except (SizingError, waves.WaveError, ngspice.SimulationError, tables.TableError) as error:
        print(f"azomid: {error}", file=sys.stderr)
        return 1
    return 0
