"""The lomnas command."""

import argparse
import os
import sys

from lomnas import kit, lookup, tables
from lomnas.model import KINDS


def run_tables(args):
    corners = kit.corners(args.limits)
    if args.corner:
        known = {corner.name: corner for corner in corners}
        missing = [name for name in args.corner if name not in known]
        if missing:
            raise kit.KitError(f"corner {', '.join(missing)} is not in {args.limits}"
                               f" (it names {', '.join(known)})")
        corners = [known[name] for name in args.corner]
    summary = tables.build(corners, args.out, jobs=args.jobs)
    print(f"lomnas tables: {summary['corners']} corners, {summary['ngspice_processes']} ngspice"
          f" processes, {summary['jobs']} at a time, {summary['seconds']:.1f} s")
    print(f"lomnas tables: {len(summary['tables'])} tables, {summary['bytes'] / 1e6:.1f} MB in"
          f" {args.out}")
    print(f"lomnas tables: peak resident memory of lomnas itself {summary['peak_rss_mb']:.0f} MB")


def run_plots(args):
    from lomnas import plots

    for path in plots.draw(args.tables, args.out, args.corner):
        print(f"lomnas plots: wrote {path}")


def seed_list(text):
    try:
        return tuple(int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of"
                                         f" integers") from None


def default_jobs():
    return max(1, len(os.sched_getaffinity(0)))


def size_seeds():
    from lomnas import size

    return size.SEEDS


def run_size(args):
    from lomnas import size, views

    identity = kit.identity(kit.kit_root())
    kinds = KINDS if args.reference == "all" else (args.reference,)
    results, picked = size.size_kinds(args.spec, args.limits, args.tables, kinds, args.seeds,
                                      args.generations, args.jobs, identity)
    for kind in kinds:
        print(f"lomnas size: {kind} reference: worst margin of"
              f" {', '.join(size.PICK_ROWS)} {size.pick_margin(results[kind]) * 100:+.1f} %")
    print(f"lomnas size: picked the {picked} reference")
    result = results[picked]
    files = views.render(result, args.spec, args.limits, identity, results)
    for path in views.write(files, args.root):
        print(f"lomnas size: wrote {path}")
    misses = [row for row, (value, _, _) in result.worst.items() if value < 0]
    print(f"lomnas size: rows predicted to miss: {', '.join(misses) if misses else 'none'}")


def run_frontier(args):
    from lomnas import frontier

    budgets = [float(text) * 1e-6 for text in args.budgets.split(",")]
    frontier.run(args.spec, args.limits, args.tables, budgets, args.csv, args.png, args.folder,
                 args.generations, args.seeds, args.jobs)


def run_check(args):
    from lomnas import check

    return check.run_check(args.directory)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lomnas", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("tables", help="build the gm/ID tables from ngspice sweeps")
    build.add_argument("--limits", default="signoff/lna.limits.toml",
                       help="specification whose corners are built")
    build.add_argument("--corner", action="append", help="build only this corner (repeatable)")
    build.add_argument("--out", default="build/tables", help="folder for the tables")
    build.add_argument("--jobs", type=int, help="ngspice processes at a time (default: cores)")
    build.set_defaults(run=run_tables)

    chart = commands.add_parser("plots", help="draw gm/ID charts from the tables")
    chart.add_argument("--tables", default="build/tables", help="folder of the tables")
    chart.add_argument("--corner", default="tt", help="corner to draw")
    chart.add_argument("--out", default="doc", help="folder for the PNG files")
    chart.set_defaults(run=run_plots)

    sizer = commands.add_parser("size", help="size the LNA from a specification")
    sizer.add_argument("spec", help="specification file, e.g. specs/lna.toml")
    sizer.add_argument("--limits", default="signoff/lna.limits.toml",
                       help="specification whose corners the sizer holds")
    sizer.add_argument("--tables", default="build/tables", help="folder of the tables")
    sizer.add_argument("--root", default=".", help="folder under which the views are written")
    sizer.add_argument("--generations", type=int, default=40, help="generations of the search")
    sizer.add_argument("--reference", choices=("all",) + KINDS, default="all",
                       help="kind of bias reference to size; all sizes each and picks one")
    sizer.add_argument("--jobs", type=int, default=default_jobs(),
                       help="searches at a time (default: the cores this process may use)")
    sizer.add_argument("--seeds", type=seed_list, default=size_seeds(),
                       help="seeds of the searches, comma-separated; the best result is kept")
    sizer.set_defaults(run=run_size)

    line = commands.add_parser("frontier", help="NF against supply current over budgets")
    line.add_argument("spec", help="specification file, e.g. specs/lna.toml")
    line.add_argument("--limits", default="signoff/lna.limits.toml", help="corners")
    line.add_argument("--tables", default="build/tables", help="folder of the tables")
    line.add_argument("--budgets", default="400,500,600,700,800,900,1000",
                      help="current budgets in uA, comma-separated")
    line.add_argument("--csv", default="doc/frontier.csv", help="table of the results")
    line.add_argument("--png", default="doc/frontier.png", help="plot of the results")
    line.add_argument("--folder", default="build/frontier", help="run folders")
    line.add_argument("--generations", type=int, default=40, help="generations of each search")
    line.add_argument("--seeds", type=seed_list, default=size_seeds(),
                      help="seeds of the searches at each budget, comma-separated")
    line.add_argument("--jobs", type=int, default=1, help="searches at a time")
    line.set_defaults(run=run_frontier)

    checker = commands.add_parser("check", help="check a sized design's invariants")
    checker.add_argument("directory", help="folder of the sized design, e.g. design/lna")
    checker.set_defaults(run=run_check)

    args = parser.parse_args(argv)
    from lomnas import model, passives, simulate, size, spec

    failures = (kit.KitError, tables.TableBuildError, lookup.TableError, ValueError,
                spec.SpecError, size.SizingError, model.ModelError, passives.PassiveError,
                simulate.SimulationError, OSError)
    try:
        status = args.run(args)
    except failures as error:
        print(f"lomnas {args.command}: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
