"""The extracted block's figures from a sign-off run, against the sizer's prediction."""

import csv
import math
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot")
# key, sizer's figure, tolerance, relative
FIGURES = {
    "gain": ("gain_db", "gain", 1.0, False),
    "bandwidth": ("bandwidth_mhz", "bandwidth", 0.10, True),
    "input_match": ("input_match_db", "input_match", 1.5, False),
}


class ExtractedError(Exception):
    pass


def read_values(path):
    """(row, corner) -> value of the extracted netlist's rows in signoff's spec/values.csv."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except OSError as error:
        raise ExtractedError(f"cannot read {path}: {error.strerror}") from None
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise ExtractedError(f"{path} has no columns row, where, value and netlist")
    found = {}
    for number, row in enumerate(rows, 2):
        if row["row"] not in FIGURES or row["where"] not in CORNERS or row["netlist"] != "layout":
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ExtractedError(f"{path}:{number}: {row['row']} at {row['where']} is"
                                 f" {row['value']!r}, not a number") from None
        if not math.isfinite(value):
            raise ExtractedError(f"{path}:{number}: {row['row']} at {row['where']} is {value}")
        found[(row["row"], row["where"])] = value
    missing = [f"{row} at {corner}" for row in FIGURES for corner in CORNERS
               if (row, corner) not in found]
    if missing:
        raise ExtractedError(f"{path} has no extracted value of {', '.join(missing)}")
    return found


def write(path, run, choice, values, generator):
    lines = [f"# {generator}", f'run = "{run}"', "", "[choice]"]
    lines += [f"{key} = {value!r}" for key, value in choice.items()]
    for corner in CORNERS:
        lines += ["", f"[{corner}]"]
        lines += [f"{FIGURES[row][0]} = {values[(row, corner)]!r}" for row in FIGURES]
    Path(path).write_text("\n".join(lines) + "\n")


def load(path):
    """The run, the choice it drew and its values, or None when there is no file."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractedError(f"cannot read {path}: {error}") from None
    if not isinstance(data.get("run"), str) or not isinstance(data.get("choice"), dict):
        raise ExtractedError(f"{path} names no run or holds no [choice]")
    values = {}
    for corner in CORNERS:
        table = data.get(corner)
        for row, (key, *_) in FIGURES.items():
            value = table.get(key) if isinstance(table, dict) else None
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ExtractedError(f"{path} has no number {key} in [{corner}]")
            values[(row, corner)] = float(value)
    return data["run"], data["choice"], values


def agreement(predicted, extracted):
    """Rows of (row, corner, predicted, extracted, difference, tolerance, within), with the
    difference as predicted less extracted, in percent of the extracted value where the
    tolerance is relative."""
    rows = []
    for row, (_, _, tolerance, relative) in FIGURES.items():
        for corner in CORNERS:
            mine, theirs = predicted[(row, corner)], extracted[(row, corner)]
            difference = (mine - theirs) / abs(theirs) if relative else mine - theirs
            rows.append((row, corner, mine, theirs, difference, tolerance,
                         abs(difference) <= tolerance))
    return rows
