#!/usr/bin/env python3
"""Runs the start-up bench outside signoff over corners and supply ramps, one table line a case."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# lomnas from this checkout
sys.path.insert(0, str(ROOT))
from lomnas import kit  # noqa: E402
from lomnas.ngspice import CornerSetting, corner_lines, fresh  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
FIGURES = ("settle_us", "injector_ratio", "overshoot_pct")
FIELDS = "name,process,temp,res,cap,vdd,ramp"
RUNS = ROOT / "build" / "startup_ramps"


def read_case(text):
    """A case NAME,PROCESS,TEMP,RES,CAP,VDD,RAMP as a corner and a ramp time in seconds."""
    words = text.split(",")
    if len(words) != 7:
        raise argparse.ArgumentTypeError(f"{text!r} is not {FIELDS}")
    name, process, temp, res, cap, vdd, ramp = words
    if not re.fullmatch(r"[A-Za-z0-9_.-]+", name):
        raise argparse.ArgumentTypeError(f"{text!r}: {name!r} cannot name a run folder")
    if process not in PROCESSES:
        raise argparse.ArgumentTypeError(f"{text!r}: process {process!r} is not one of"
                                         f" {', '.join(PROCESSES)}")
    for key, value in (("res", res), ("cap", cap)):
        if value not in kit.PASSIVE_CORNERS:
            raise argparse.ArgumentTypeError(f"{text!r}: {key} {value!r} is not one of"
                                             f" {', '.join(kit.PASSIVE_CORNERS)}")
    try:
        temp, vdd, ramp = float(temp), float(vdd), float(ramp)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r}: temp, vdd and ramp must be numbers") from None
    if not all(math.isfinite(x) for x in (temp, vdd, ramp)) or vdd <= 0 or ramp <= 0:
        raise argparse.ArgumentTypeError(f"{text!r}: vdd and ramp must be positive, temp finite")
    return CornerSetting(name, process, temp, vdd, res, cap), ramp


def read_arguments(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="netlist holding subcircuit lna")
    parser.add_argument("cases", nargs="+", type=read_case, metavar="CASE",
                        help=f"{FIELDS}, for example tt,tt,27,typ,typ,1.2,1e-6")
    parser.add_argument("--stop", type=float, default=50e-6,
                        help="transient stop time in seconds, at least the ramp plus 20 us")
    options = parser.parse_args(arguments)

    names = [corner.name for corner, _ in options.cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        parser.error(f"case {', '.join(repeated)} is named more than once")
    if not options.netlist.is_file():
        parser.error(f"no netlist {options.netlist}")
    return options


def run_case(corner, ramp, stop, netlist, kit_path):
    """The bench's figures at one case, or its message when it fails."""
    folder = fresh(RUNS / corner.name)
    header = folder / "header.spice"
    lines = [f"* {corner.name}"] + corner_lines(corner, kit_path) + [f".param vdd={corner.vdd:g}"]
    header.write_text("\n".join(lines) + "\n")
    kit.write_spiceinit(folder, kit_path)

    environment = dict(os.environ, PDK=kit.KIT, SPICE_USERINIT_DIR=str(folder),
                       OMP_NUM_THREADS="1", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist.resolve()), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=corner.name, SIGNOFF_PROCESS=corner.process,
                       SIGNOFF_TEMP=f"{corner.temp:g}", SIGNOFF_VDD=f"{corner.vdd:g}",
                       SIGNOFF_RAMP=f"{ramp:.9g}", SIGNOFF_STOP=f"{stop:.9g}")
    bench = ROOT / "benches" / "startup.py"
    result = subprocess.run([sys.executable, str(bench)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return None, result.stderr.strip() or f"startup.py exited with {result.returncode}"

    values = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)$", result.stdout, re.M)
        if not match:
            return None, f"startup.py printed no {name}"
        values[name] = float(match.group(1))
    return values, None


def main(arguments=None):
    options = read_arguments(arguments)
    try:
        kit_path = kit.kit_root()
    except kit.KitError as error:
        print(f"startup_ramps.py: {error}", file=sys.stderr)
        return 2

    print(f"{'case':<14}{'process':>8}{'temp':>7}{'res':>5}{'cap':>5}{'vdd':>6}{'ramp_us':>9}"
          f"{'settle_us':>11}{'injector_ratio':>16}{'overshoot_pct':>15}", flush=True)
    failed = 0
    for corner, ramp in options.cases:
        values, message = run_case(corner, ramp, options.stop, options.netlist, kit_path)
        line = (f"{corner.name:<14}{corner.process:>8}{corner.temp:>7g}{corner.res:>5}"
                f"{corner.cap:>5}{corner.vdd:>6g}{ramp * 1e6:>9g}")
        if values is None:
            failed += 1
            print(f"{line}  fails", flush=True)
            print(f"startup_ramps.py: {corner.name}: {message}", file=sys.stderr)
        else:
            print(f"{line}{values['settle_us']:>11.4g}{values['injector_ratio']:>16.3g}"
                  f"{values['overshoot_pct']:>15.3g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
