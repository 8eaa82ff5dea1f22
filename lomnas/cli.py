"""The lomnas command."""

import argparse
import sys

from lomnas import kit, lookup, tables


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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (kit.KitError, tables.TableBuildError, lookup.TableError, ValueError) as error:
        print(f"lomnas {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
