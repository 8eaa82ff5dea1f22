"""Runs the project's benches with ngspice on a schematic outside signoff: the netlist from xschem,
a corner header like signoff's, one run folder and one thread per run."""

import math
import re
import subprocess
from pathlib import Path

from lomnas import check, kit

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class SimulationError(Exception):
    pass


def corner_header(point, root):
    lines = [f"* {point.name}"] + check.corner_lines(point, root) + [f".param vdd={point.vdd:g}"]
    return "\n".join(lines) + "\n"


def netlist(schematic, folder, root):
    """xschem's netlist of a schematic, as the cell's subcircuit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        path = check.netlist(Path(schematic).resolve(), folder, Path(root))
    except check.CheckError as error:
        raise SimulationError(str(error)) from None
    text = path.read_text()
    if re.search(r"\bnet\d+\b", text):
        raise SimulationError(f"{path} has an unconnected pin")
    return text


def run_bench(folder, deck, header, cell_netlist, root, names):
    """Runs one bench deck with the header and the cell, and returns the named figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.write_spiceinit(folder, root)
    lines = deck.splitlines()
    text = "\n".join([lines[0], header, cell_netlist] + lines[1:]) + "\n"
    (folder / "bench.sp").write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice did not run in {folder}: {error}") from None
    output = run.stdout + run.stderr
    (folder / "bench.out").write_text(output)
    if run.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    figures = {}
    for name, value in FIGURE.findall(run.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"{folder}: {name} = {value} is not a number") from None
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SimulationError(f"{folder}: the bench printed no {', '.join(missing)}")
    return figures
