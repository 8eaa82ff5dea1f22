#!/usr/bin/env python3
"""The crossings study: the LNA's sign-off benches at the cases that its corners do not hold."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# this checkout's lomnas
sys.path.insert(0, str(ROOT))
from lomnas import kit, spec  # noqa: E402
from lomnas.ngspice import (CornerSetting, NgspiceError, corner_lines, fresh,  # noqa: E402
                            run_ngspice)
from lomnas.spec import Crossing  # noqa: E402

CONFIG = Path("signoff/lna.toml")
RUNS = Path("build/crossings")
SIGNOFF_VALUES = Path("build/signoff/lna/spec/values.csv")
CELL = "lna"
FIELDS = "name,process,temp,res,cap,vdd"

# the specification's range
SUPPLY_V = 1.2
SUPPLY_TOLERANCE = 0.05
TEMPERATURES_C = (0.0, 70.0)
# run against signoff's values
CHECKED_CORNERS = ("ss_cold", "ff_hot")
AGREEMENT = 1e-3

# inside the range, then the kit's extremes
# name, process, temperature, rppd and MIM corner, supplies
CROSSINGS = (
    ("ss_0c_wcs", "ss", 0, "wcs", (1.14, 1.26)),
    ("ff_70c_bcs", "ff", 70, "bcs", (1.14, 1.26)),
    ("ss_0c_bcs", "ss", 0, "bcs", (1.14, 1.2, 1.26)),
    ("ff_70c_wcs", "ff", 70, "wcs", (1.14, 1.2, 1.26)),
    ("ss_m40c_wcs", "ss", -40, "wcs", (1.14, 1.2, 1.26)),
    ("ff_125c_bcs", "ff", 125, "bcs", (1.14, 1.2, 1.26)),
)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str | None = None
    command: str | None = None
    post: str | None = None


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return f"at most {self.max:g}{unit}"

    def margin(self, value):
        """The distance inside the limits in the figure's unit; negative when missed."""
        sides = []
        if self.min is not None:
            sides.append(value - self.min)
        if self.max is not None:
            sides.append(self.max - value)
        return min(sides)

    def status(self, value):
        status = "met" if self.margin(value) >= 0 else "missed"
        return f"{status} (stretch)" if self.stretch else status


@dataclass
class Configuration:
    benches: list
    rows: list
    corners: dict
    notes: list = field(default_factory=list)


@dataclass
class Run:
    case: CornerSetting
    bench: Bench
    figures: list
    message: str | None
    seconds: float


# cases

def read_case(text):
    """A case NAME,PROCESS,TEMP,RES,CAP,VDD, in C and V, read as the sizer reads a crossing."""
    words = [word.strip() for word in text.split(",")]
    if len(words) != 6:
        raise argparse.ArgumentTypeError(f"{text!r} is not {FIELDS}")
    name, process, temp, res, cap, vdd = words
    table = dict(name=name, process=process, temp=f"{temp} C", supply=f"{vdd} V", res=res, cap=cap)
    try:
        crossing = Crossing(**spec.Reader(f"case {text!r}").values(table, "",
                                                                   spec.CROSSING_KEYS))
    except spec.SpecError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return CornerSetting(crossing.name, crossing.process, crossing.temp_c, crossing.vdd,
                         crossing.res, crossing.cap)


def study_cases(corners):
    cases = [CornerSetting(f"{name}_{round(vdd * 100)}", process, float(temp), vdd, passive,
                           passive)
             for name, process, temp, passive, supplies in CROSSINGS for vdd in supplies]
    for name in CHECKED_CORNERS:
        if name not in corners:
            raise StudyError(f"the specification has no corner {name} to check against")
        cases.append(corners[name])
    return cases


def kind(case, corners):
    """corner for a checked corner, range for a case inside the range, else characterised."""
    if case.name in corners and case.name in CHECKED_CORNERS:
        return "corner"
    low, high = TEMPERATURES_C
    supply = abs(case.vdd - SUPPLY_V) <= SUPPLY_V * SUPPLY_TOLERANCE * (1 + 1e-9)
    return "range" if low <= case.temp <= high and supply else "characterised"


# the sign-off configuration

def read_toml(path):
    try:
        return tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def read_row(entry, source):
    try:
        name, figure = entry["name"], entry["figure"]
        low, high = entry.get("min"), entry.get("max")
        row = Row(name, figure, None if low is None else float(low),
                  None if high is None else float(high), entry.get("unit", ""),
                  bool(entry.get("stretch", False)))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{source}: a row lacks a name, a figure or a numeric limit"
                         f" ({error})") from None
    if "." not in figure:
        raise StudyError(f"{source}: row {name} reads {figure!r}, not BENCH.FIGURE")
    if row.min is None and row.max is None:
        raise StudyError(f"{source}: row {name} has no min or max")
    return row


def read_configuration(path):
    """The benches, the rows that a single run can judge, the corners, and a note on each row
    that the study leaves out."""
    data = read_toml(path)
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    entries = []
    corners = {}
    for source in includes + [path]:
        included = data if source == path else read_toml(source)
        entries += [(entry, source) for entry in included.get("spec", [])]
        for corner in included.get("corner", []):
            try:
                corners[corner["name"]] = CornerSetting(
                    corner["name"], corner["process"], float(corner["temp"]),
                    float(corner["vdd"]), corner.get("res", "typ"), corner.get("cap", "typ"))
            except (KeyError, TypeError, ValueError) as error:
                raise StudyError(f"{source}: a corner lacks a name, process, temp or vdd"
                                 f" ({error})") from None

    benches = []
    for entry in data.get("bench", []):
        name = entry.get("name")
        deck, command = entry.get("deck"), entry.get("command")
        if not name or (deck is None) == (command is None):
            raise StudyError(f"{path}: bench {name} needs a deck or a command, not both")
        if command is not None and entry.get("cell") != CELL:
            raise StudyError(f"{path}: command bench {name} holds cell {entry.get('cell')},"
                             f" and the study has only {CELL}'s netlist")
        benches.append(Bench(name, deck, command, entry.get("post")))

    cells = {cell.get("name") for cell in data.get("cell", [])}
    bench_names = {bench.name for bench in benches}
    configuration = Configuration(benches, [], corners)
    for entry, source in entries:
        row = read_row(entry, source)
        if "samples" in entry:
            configuration.notes.append(f"row {row.name} is left out: it samples mismatch, and"
                                       " the study runs none")
        elif "at" in entry:
            configuration.notes.append(f"row {row.name} is left out: it sets its own"
                                       " conditions (at)")
        elif row.bench in cells:
            configuration.notes.append(f"row {row.name} is left out: it reads the layout"
                                       f" ({row.figure}), not a bench")
        elif row.bench not in bench_names:
            configuration.notes.append(f"row {row.name} is not run: {path} has no bench"
                                       f" {row.bench}")
        else:
            configuration.rows.append(row)
    return configuration


# one run

def header_lines(case, kit_path):
    """Signoff's lines before the cells: models, seed, temperature and supply."""
    models = kit.ngspice_dir(kit_path) / "models"
    mos, res, cap, temp = corner_lines(case, kit_path)
    # Signoff's headers take the diode's corner from the process and keep the HBT's typical.
    diode = case.process if case.process in ("ss", "ff") else "tt"
    return [mos, f".lib {models / 'cornerMOShv.lib'} mos_{case.process}", res, cap,
            f".lib {models / 'cornerHBT.lib'} hbt_typ",
            f".lib {models / 'cornerDIO.lib'} dio_{diode}",
            f".include {models / 'sg13g2_bondpad.lib'}",
            ".option seed=1", temp, f".param vdd={case.vdd:g}"]


def header_text(case, kit_path):
    """The header file that signoff hands a command bench."""
    return "\n".join([f"* {case.name}"] + header_lines(case, kit_path)) + "\n"


def deck_text(deck, case, netlist, kit_path):
    lines = (ROOT / deck).read_text().splitlines()
    title = f"* run at {case.name}, {case.vdd:g} V, {case.temp:g} C"
    return "\n".join([title] + header_lines(case, kit_path) + [f".include {netlist}"]
                     + lines[1:]) + "\n"


def run_command(what, command, environment, log):
    """The command's output, run from the project root as signoff runs it."""
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT,
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        said = result.stderr.strip().splitlines()
        raise StudyError(f"the {what} exited with {result.returncode}"
                         f"{': ' + said[-1] if said else ''} (log in {log})")
    return result.stdout


def read_figures(output):
    figures = []
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise StudyError(f"{name} = {text}")
        figures.append((name, value))
    return figures


def run_bench(case, bench, rows, netlist, kit_path, runs):
    """The bench's figures at one case, or the message that fails it."""
    started = time.monotonic()
    folder = fresh(runs / case.name / bench.name)
    header = folder / "header.spice"
    header.write_text(header_text(case, kit_path))
    kit.write_spiceinit(folder, kit_path)
    environment = dict(os.environ, PDK=kit.KIT, SPICE_USERINIT_DIR=str(folder),
                       OMP_NUM_THREADS="1", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=case.name, SIGNOFF_PROCESS=case.process,
                       SIGNOFF_VDD=f"{case.vdd:g}", SIGNOFF_TEMP=f"{case.temp:g}",
                       SIGNOFF_SEED="1")

    try:
        if bench.deck:
            (folder / "run.sp").write_text(deck_text(bench.deck, case, netlist, kit_path))
            run_ngspice(folder, "run.sp", f"{bench.name} at {case.name}", kit_path)
            output = (folder / "ngspice.log").read_text(errors="replace")
        else:
            output = run_command("command", bench.command, environment, folder / "command.log")
        if bench.post:
            output += run_command("post script", bench.post, environment, folder / "post.log")
        figures = read_figures(output)
        if not figures:
            raise StudyError("printed no figure")
        printed = {name for name, _ in figures}
        for row in rows:
            name = row.figure.split(".", 1)[1]
            if row.bench == bench.name and name not in printed:
                raise StudyError(f"printed no {name}, which row {row.name} reads")
    except (StudyError, NgspiceError, OSError) as error:
        return Run(case, bench, [], str(error), time.monotonic() - started)
    return Run(case, bench, figures, None, time.monotonic() - started)


# the table

def case_cells(case):
    return [case.name, case.process, f"{case.temp:g}", case.res, case.cap, f"{case.vdd:g}"]


CASE_HEADING = ["case", "process", "temp", "res", "cap", "vdd"]
LINE_HEADING = CASE_HEADING + ["figure", "value", "row", "limit", "status"]


def figure_lines(run, rows):
    """One line a figure and row that reads it, or one line for a failed run."""
    if run.message is not None:
        return [case_cells(run.case) + [run.bench.name, "", "", "", f"failed: {run.message}"]]
    lines = []
    for name, value in run.figures:
        figure = f"{run.bench.name}.{name}"
        readers = [row for row in rows if row.figure == figure]
        for row in readers or [None]:
            lines.append(case_cells(run.case) + [figure, f"{value:.6g}"] +
                         ([row.name, row.limit(), row.status(value)] if row else
                          ["", "", "no row"]))
    return lines


def worst(row, values):
    """The (value, case) of least margin against the row; the first of equal margins."""
    return min(values, key=lambda pair: row.margin(pair[0]))


def summary_lines(runs, rows, corners):
    lines = []
    for row in rows:
        for group in ("range", "characterised"):
            chosen = [run for run in runs if run.bench.name == row.bench
                      and kind(run.case, corners) == group]
            if not chosen:
                continue
            failed = sum(run.message is not None for run in chosen)
            values = [(value, run.case.name) for run in chosen
                      for name, value in run.figures if f"{row.bench}.{name}" == row.figure]
            cells = [row.name, group, row.limit(), "", ""]
            if values:
                value, where = worst(row, values)
                cells[3:] = [f"{value:.6g}", where]
            # any failed run fails the row
            cells.append(f"failed at {failed} of {len(chosen)}" if failed else
                         row.status(value))
            lines.append(cells)
    return lines


SUMMARY_HEADING = ["row", "cases", "limit", "worst", "where", "status"]


def read_signoff_values(path, netlist):
    """signoff's values as {(row, corner): value}, once the netlist is the one that its run
    extracted and the values were written after it."""
    extracted = path.parent.parent / "netlists" / f"{CELL}.spice"
    if not path.is_file():
        raise StudyError(f"no {path}: run signoff run {CONFIG} first")
    if not extracted.is_file() or extracted.read_bytes() != netlist.read_bytes():
        raise StudyError(f"the netlist is not the one that signoff's run in"
                         f" {path.parent.parent} extracted")
    if path.stat().st_mtime < extracted.stat().st_mtime:
        raise StudyError(f"{path} is older than its run's netlist: that run did not finish")
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                values[(entry["row"], entry["where"])] = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path}: cannot read {entry}") from None
    return values


def check_lines(runs, rows, corners, read_values):
    """The checked corners' figures against signoff's, each row a line; False when any does
    not agree or cannot be compared."""
    checked = [run for run in runs if run.case.name in CHECKED_CORNERS
               and kind(run.case, corners) == "corner"]
    if not checked:
        return [], True
    try:
        values = read_values()
    except StudyError as error:
        return [["", "", "", "", "", f"cannot compare: {error}"]], False

    lines = []
    agreed = True
    for run in checked:
        printed = {f"{run.bench.name}.{name}": value for name, value in run.figures}
        for row in rows:
            if row.bench != run.bench.name:
                continue
            ours = printed.get(row.figure)
            theirs = values.get((row.name, run.case.name))
            if ours is None:
                status = "cannot compare: the run failed"
            elif theirs is None:
                status = "cannot compare: signoff's values hold no value here"
            elif abs(ours - theirs) <= AGREEMENT * max(abs(ours), abs(theirs)):
                status = "agrees"
            else:
                status = "differs"
            agreed &= status == "agrees"
            lines.append([run.case.name, row.name, row.figure,
                          "" if ours is None else f"{ours:.6g}",
                          "" if theirs is None else f"{theirs:.6g}", status])
    return lines, agreed


CHECK_HEADING = ["corner", "row", "figure", "study", "signoff", "status"]


def text_table(heading, lines):
    widths = [max(len(str(cells[k])) for cells in [heading] + lines)
              for k in range(len(heading))]
    return "\n".join("  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths))
                     .rstrip() for cells in [heading] + lines)


def markdown_table(heading, lines):
    rows = [heading, ["---"] * len(heading)] + lines
    return "\n".join("| " + " | ".join(str(cell).replace("|", "/") for cell in cells) + " |"
                     for cells in rows)


# the study

def read_arguments(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help=f"extracted netlist holding subcircuit {CELL}")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="runs at once, one thread each")
    parser.add_argument("--bench", action="append", default=[], metavar="NAME[,NAME]",
                        help="run only these benches of the configuration")
    parser.add_argument("--case", action="append", type=read_case, default=[], metavar="CASE",
                        help=f"{FIELDS}, in place of the study's cases")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="signoff configuration, relative to the project root")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the runs and tables")
    parser.add_argument("--signoff-values", type=Path, default=SIGNOFF_VALUES,
                        help="values.csv of the signoff run that extracted the netlist")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("-j must be at least 1")
    if not options.netlist.is_file():
        parser.error(f"no netlist {options.netlist}: run signoff run {CONFIG} first")
    text = options.netlist.read_text(errors="replace")
    if not re.search(rf"^\.subckt\s+{CELL}\b", text, re.M | re.I):
        parser.error(f"{options.netlist} holds no subcircuit {CELL}")
    return options


def choose(configuration, options):
    """The benches and cases to run."""
    benches = configuration.benches
    if options.bench:
        wanted = [name for text in options.bench for name in text.split(",") if name]
        known = {bench.name for bench in benches}
        unknown = [name for name in wanted if name not in known]
        if unknown:
            raise StudyError(f"no bench {', '.join(unknown)} in {options.config}"
                             f" (it has {', '.join(sorted(known))})")
        benches = [bench for bench in benches if bench.name in wanted]

    cases = options.case or study_cases(configuration.corners)
    names = [case.name for case in cases]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StudyError(f"case {', '.join(repeated)} is named more than once")
    for case in cases:
        corner = configuration.corners.get(case.name)
        if corner is not None and corner != case:
            raise StudyError(f"case {case.name} is named after a corner of the specification"
                             f" but differs from it: {corner}")
    return benches, cases


def main(arguments=None):
    options = read_arguments(arguments)
    try:
        configuration = read_configuration(options.config)
        benches, cases = choose(configuration, options)
        kit_path = kit.kit_root()
    except (StudyError, kit.KitError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 2

    runs_folder = ROOT / options.runs
    runs_folder.mkdir(parents=True, exist_ok=True)
    netlist = runs_folder / "cells.spice"
    shutil.copyfile(options.netlist, netlist)
    chosen = {bench.name for bench in benches}
    rows = [row for row in configuration.rows if row.bench in chosen]
    configuration.notes += [f"row {row.name} is not run: --bench leaves out bench {row.bench}"
                            for row in configuration.rows if row.bench not in chosen]

    runs = []
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_bench, case, bench, rows, netlist, kit_path, runs_folder)
                   for case in cases for bench in benches]
        for future in as_completed(futures):
            run = future.result()
            runs.append(run)
            outcome = "done" if run.message is None else f"failed: {run.message}"
            print(f"crossings.py: {run.case.name} {run.bench.name} {outcome}"
                  f" ({run.seconds:.0f} s)", file=sys.stderr, flush=True)
    order = {(case.name, bench.name): k for k, (case, bench) in
             enumerate((case, bench) for case in cases for bench in benches)}
    runs.sort(key=lambda run: order[(run.case.name, run.bench.name)])

    lines = [line for run in runs for line in figure_lines(run, rows)]
    summary = summary_lines(runs, rows, configuration.corners)
    checks, agreed = check_lines(runs, rows, configuration.corners,
                                 lambda: read_signoff_values(ROOT / options.signoff_values,
                                                             Path(options.netlist)))
    timing = [[run.case.name, run.bench.name, f"{run.seconds:.0f}",
               "done" if run.message is None else "failed"] for run in runs]
    failed = [run for run in runs if run.message is not None]
    notes = configuration.notes + [f"{len(failed)} of {len(runs)} runs failed" if failed else
                                   f"all {len(runs)} runs gave their figures"]
    if not agreed:
        notes.append("the checked corners do not agree with signoff's run")

    sections = [("Figures", LINE_HEADING, lines),
                ("Worst case of each row", SUMMARY_HEADING, summary),
                ("Checked corners against signoff", CHECK_HEADING, checks),
                ("Runs", ["case", "bench", "seconds", "status"], timing)]
    print("\n\n".join(f"{title}\n{text_table(heading, body)}" for title, heading, body in sections
                      if body) + "\n\n" + "\n".join(notes))
    (runs_folder / "table.md").write_text(
        "\n\n".join(f"## {title}\n\n{markdown_table(heading, body)}"
                    for title, heading, body in sections if body)
        + "\n\n" + "\n".join(f"- {note}" for note in notes) + "\n")
    with open(runs_folder / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(LINE_HEADING)
        writer.writerows(lines)
    return 1 if failed or not agreed else 0


if __name__ == "__main__":
    sys.exit(main())
