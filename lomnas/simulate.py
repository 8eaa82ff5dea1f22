"""ngspice runs of the project's benches on a schematic, outside signoff."""

import math
import re
from pathlib import Path

from lomnas import ngspice

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class SimulationError(Exception):
    pass


def corner_header(point, root):
    """The corner's model sections, temperature and vdd, as signoff heads a bench."""
    lines = [f"* {point.name}"] + ngspice.corner_lines(point, root) + [f".param vdd={point.vdd:g}"]
    return "\n".join(lines) + "\n"


def netlist(schematic, folder, root):
    """xschem's netlist of a schematic, as the cell's subcircuit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        path = ngspice.netlist(Path(schematic).resolve(), folder, Path(root))
    except ngspice.NgspiceError as error:
        raise SimulationError(str(error)) from None
    text = path.read_text()
    if re.search(r"\bnet\d+\b", text):
        raise SimulationError(f"{path} has an unconnected pin")
    return text


def run_bench(folder, deck, header, cell_netlist, root, names):
    """Runs one bench deck with the header and the cell, and returns the named figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck.splitlines()
    text = "\n".join([lines[0], header, cell_netlist] + lines[1:]) + "\n"
    (folder / "bench.sp").write_text(text)
    try:
        ngspice.run_ngspice(folder, "bench.sp", f"bench in {folder}", Path(root))
    except ngspice.NgspiceError as error:
        raise SimulationError(str(error)) from None
    figures = {}
    for name, value in FIGURE.findall((folder / "ngspice.log").read_text(errors="replace")):
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"{folder}: {name} = {value} is not a number") from None
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SimulationError(f"{folder}: the bench printed no {', '.join(missing)}")
    return figures
