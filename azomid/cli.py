import argparse
import os
import sys
from pathlib import Path

from . import equations, fingers, mismatch, netlist, ngspice, passives, tables, unit, waves
from .design import SizingError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="azomid", description="Sizing of inverter-type RF amplifiers on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("netlist", help="write the SPICE subcircuits from the sizing")
    writer.add_argument("--sizing", default="design/bsamp.toml")
    writer.add_argument("--out", default="build/netlist")
    writer.add_argument("--cell", help="one cell; every cell when left out")
    timing = commands.add_parser("unit-time", help="time one transient unit of bsamp at tt on one thread, on an extracted bsamp or with the given netlist of bsamp_core")
    timing.add_argument("cell_netlist", metavar="NETLIST")
    timing.add_argument("--netlist", default="build/netlist", help="folder of the schematic netlists of bsamp and bsamp_vgen")
    timing.add_argument("--folder", default="build/unit_time")
    count = commands.add_parser("units", help="count the transient units that signoff's runs simulated, per bench and corner and per fault, and gate CI on the count")
    count.add_argument("root", nargs="?", default="build/signoff/bsamp", metavar="FOLDER", help="signoff's folder of the run")
    count.add_argument("--pending", default="signoff/pending")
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
    finger_study = commands.add_parser("finger-study", help="hold devices of other finger widths and counts against the tables at tt")
    finger_study.add_argument("--folder", default="build/finger_study")
    second = commands.add_parser("second-cut", help="run the threshold bench on the schematic and on the extracted bsamp, and write the figures into the report")
    second.add_argument("--netlist", default="build/netlist")
    second.add_argument("--extracted", default="build/extracted/bsamp.spice")
    second.add_argument("--folder", default="build/second_cut")
    second.add_argument("--report", default="doc/reports/second_cut.md")
    second.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    cross = commands.add_parser("crossings", help="run the threshold bench once on the schematic of bsamp at the crossings of the corners")
    cross.add_argument("--netlist", default="build/netlist")
    cross.add_argument("--folder", default="build/crossings")
    cross.add_argument("--report", default="doc/reports/crossings.md")
    cross.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    gains = commands.add_parser("gain-study", help="run the gain bench on the extracted bsamp, and both benches at the crossings, and write the figures into the gain report")
    gains.add_argument("--extracted", default="build/extracted/bsamp.spice")
    gains.add_argument("--folder", default="build/gain_study")
    gains.add_argument("--report", default="doc/reports/gain.md")
    gains.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    forecast = commands.add_parser("predict", help="print the design equations' figures for the sizing at one corner, one line a figure")
    forecast.add_argument("--corner", required=True, help="a corner of the specification")
    forecast.add_argument("--vdd", type=float, help="supply in V, when not the corner's own")
    forecast.add_argument("--code", type=int, default=1, help="SELV code, 0 to 3")
    forecast.add_argument("--amplitude", type=float, default=60.0, help="carrier amplitude at VIN for the gain, mV")
    forecast.add_argument("--frequency", type=float, default=433.0, help="carrier frequency, MHz")
    forecast.add_argument("--sizing", default="design/bsamp.toml")
    forecast.add_argument("--tables", default="tables")
    held = commands.add_parser("equations", help="hold the equations against ngspice on the schematic at the five corners and write the comparison")
    held.add_argument("--build", default="build/equations")
    held.add_argument("--jobs", type=int, default=min(5, len(os.sched_getaffinity(0))))
    held.add_argument("--report", default="doc/reports/equations.md")
    held.add_argument("--figures", default="tests/cases/equations/ngspice.csv")
    carlo = commands.add_parser("mc200", help="run the detect bench through signoff sim for 200 samples at tt and 0.9 V on the extracted bsamp and on the schematic, and write the detect report")
    carlo.add_argument("--samples", type=int, default=200)
    carlo.add_argument("--jobs", type=int, default=min(6, len(os.sched_getaffinity(0))))
    carlo.add_argument("--netlist", nargs="*", choices=("extracted", "schematic"), default=["extracted", "schematic"], help="the netlists to simulate; none writes the report from the tables already written")
    carlo.add_argument("--signoff", default="build/signoff/bsamp/spec/detect", help="a signoff run's folder of the detect row, whose 40 samples are held against the first 40 of the extracted run; 'none' keeps the table already written")
    carlo.add_argument("--signoff-commit", help="the commit at which that signoff run was made, when not the present one")
    carlo.add_argument("--signoff-command", default="signoff run signoff/bsamp.toml", help="the command of that signoff run, for the report")
    where = commands.add_parser("detect-study", help="each state's threshold from rest and rest distance on the extracted bsamp at tt and 0.9 V, nominal and with one mismatch draw at a time")
    where.add_argument("--jobs", type=int, default=3)
    where.add_argument("--extracted", default="build/extracted/bsamp.spice")
    where.add_argument("--sizing", default="design/bsamp.toml")
    where.add_argument("--only", nargs="+", metavar="ROW", help="rows by key (ma1n_delvto_device_p1); the nominal row is always run")
    where.add_argument("--from-cache", action="store_true", help="simulate nothing, and list the rows that have no cached result as not run")
    where.add_argument("--scratch", nargs=2, metavar=("LABEL", "CHANGE"), help="write tests/cases/detect/where_LABEL.csv for a changed sizing, and leave the report alone")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            written = [netlist.write(args.sizing, args.out, args.cell)] if args.cell else netlist.write_all(args.sizing, args.out)
            print("\n".join(str(path) for path in written))
        elif args.command == "unit-time":
            others = [os.path.join(args.netlist, f"{cell}.spice") for cell in ("bsamp", "bsamp_vgen")]
            found = unit.measure(args.cell_netlist, others, args.folder)
            print(f"reference_time_s = {found['reference_time_s']:.2f}")
            print(f"unit_time_s = {found['unit_time_s']:.2f}")
            print(f"unit_ratio = {found['unit_time_s'] / found['reference_time_s']:.2f}")
            print(f"mos = {found['mos']}")
            print(f"resistors = {found['resistors']}")
            print(f"rhigh = {found['rhigh']}")
            print(f"capacitors = {found['capacitors']}")
            print(f"cores = {len(os.sched_getaffinity(0))}")
        elif args.command == "units":
            found = unit.tally(args.root)
            for line, units in found.items():
                print(f"units: {line} {units:.1f}")
            total = sum(found.values())
            count = unit.counted(total)
            print(f"units: total {total:.1f}, counted as {count} against the target of {unit.TARGET_UNITS} and the gate of {unit.GATE_UNITS}")
            passed, why = unit.gate(count, unit.pending_reason(args.pending))
            print(f"units: {'pass' if passed else 'FAIL'}, {why}")
            if not passed:
                return 1
        elif args.command == "tables":
            for path in tables.build(jobs=args.jobs, build_folder=args.build, folder=args.out, kit=args.kit):
                print(path)
            passives.write(os.path.join(args.out, "passives.csv"), kit=args.kit)
            print(os.path.join(args.out, "passives.csv"))
            print(fingers.build(jobs=args.jobs, build_folder=os.path.join(args.build, "fingers"), path=os.path.join(args.out, "fingers.csv"), kit=args.kit))
        elif args.command == "mismatch":
            text = mismatch.study(args.folder, args.jobs, command=f"azomid mismatch --jobs {args.jobs}")
            print(text)
            if mismatch.FAILED in text:
                return 1
        elif args.command == "finger-study":
            print(tables.finger_study(args.folder))
        elif args.command == "second-cut":
            from . import second_cut
            from .coupling import totals
            found = second_cut.study(args.netlist, args.extracted, args.folder, args.jobs)
            unit_s = unit.timed([args.extracted], os.path.join(args.folder, "unit"), flat=True)
            text = second_cut.report(found, "make second-cut", min(args.jobs, second_cut.cores()), unit_s, totals(args.extracted), args.extracted)
            print(text)
            second_cut.write(args.report, text)
        elif args.command == "crossings":
            from . import second_cut
            found, corners = second_cut.crossings(args.netlist, args.folder, args.jobs)
            text = second_cut.crossings_report(found, corners, "make crossings", min(args.jobs, second_cut.cores()))
            print(text)
            Path(args.report).write_text(text)
        elif args.command == "gain-study":
            from . import gain, second_cut
            found, crossings = gain.study(args.extracted, args.folder, args.jobs)
            text = gain.report(found, crossings, "make gain", min(args.jobs, second_cut.cores()), args.extracted)
            print(text)
            second_cut.write(args.report, text, "gain")
        elif args.command == "predict":
            for figure in equations.predict(args.corner, args.vdd, args.sizing, args.tables, args.code, args.amplitude / 1e3, args.frequency * 1e6):
                print(f"{figure.name} = {figure.value:.6g}")
        elif args.command == "mc200":
            from . import detect_mc
            found = detect_mc.run(args.netlist, args.samples, args.jobs, None if args.signoff == "none" else args.signoff, signoff_commit=args.signoff_commit, signoff_command=args.signoff_command)
            for kind, samples in found.items():
                print(f"mc200: {kind}, {detect_mc.yield_line(samples)[1]}")
        elif args.command == "equations":
            from . import comparison, second_cut
            key, simulated = comparison.simulate(args.build, args.jobs)
            comparison.write(args.figures, simulated, key)
            held = comparison.hold(args.build, args.jobs)
            predicted = comparison.predictions(jobs=args.jobs)
            rows = comparison.compare(predicted, simulated)
            text = comparison.report(rows, key, "make equations", min(args.jobs, second_cut.cores()), held, predicted)
            second_cut.write(args.report, text, "equations")
            print(text)
            for row in rows:
                if not row.met:
                    print(row.pending_line())
        elif args.command == "detect-study":
            from . import detect_study
            scratch = {"label": args.scratch[0], "change": args.scratch[1]} if args.scratch else None
            missing = detect_study.command(args.jobs, Path(args.extracted).resolve(), Path(args.sizing).resolve(), only=args.only,
                                           cached_only=args.from_cache, scratch=scratch)
            if missing:
                print(f"azomid: not run: {', '.join(missing)}", file=sys.stderr)
                return 1
        elif args.command == "figures":
            from . import figures
            for path in figures.plot_all(args.tables, args.out):
                print(path)
    except (SizingError, waves.WaveError, ngspice.SimulationError, tables.TableError, unit.CountError, passives.PassivesError, equations.EquationError) as error:
        print(f"azomid: {error}", file=sys.stderr)
        return 1
    return 0
