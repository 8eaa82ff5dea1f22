#!/usr/bin/env python3
"""Cancellation bench of the LNA: gm3, gm4 and gm5 at the operating point and RF alone."""

import math
import re
import sys
import tomllib
from pathlib import Path

from dc import CORE, BenchError, base_net, build_deck, fingers, read_devices, report, vector
from nc import cell_lines, read_printed, simulate

CELL = "lna"
RESISTOR = "rppd"
# name, model, drain and source in either order, gate
TRANSISTORS = tuple((name, model, pair, gate) for name, model, gate, pair in CORE
                    if name in ("M3", "M4", "M5"))
# across RF's segments
DRIVE_V = 1e-3
SIZING = Path(__file__).resolve().parent.parent / "design" / "lna" / "sizing.toml"
SPICE_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpf])?")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


def transconductances(values, found):
    """Each transistor's gm in S, summed over its fingers."""
    sums = {}
    for name, group in found.items():
        total = sum(values[vector(finger, "gm")] for finger in group)
        if not total > 0:
            raise BenchError(f"{name} has a gm of {total:g} S")
        sums[name] = total
    return sums


def spice_value(text):
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        return None
    return float(match.group(1) + (match.group(2) or "")) * SUFFIXES.get(match.group(3), 1.0)


def read_segments(netlist_text, cell=CELL):
    """Every rppd instance of the cell as its name, the base nets of its two ends and its
    parameters as written."""
    segments = []
    for _, _, words in cell_lines(netlist_text.splitlines(), cell):
        lowered = [word.lower() for word in words]
        if RESISTOR not in lowered:
            continue
        line = " ".join(words)
        if lowered.index(RESISTOR) != 4:
            raise BenchError(f"cannot read the terminals of {words[0]}: {line}")
        params = {}
        for word in words[5:]:
            key, equals, value = word.partition("=")
            if not key or not equals or spice_value(value) is None:
                raise BenchError(f"cannot read the parameters of {words[0]}: {line}")
            params[key.lower()] = spice_value(value)
        if not all(params.get(key, 0) > 0 for key in ("w", "l")):
            raise BenchError(f"{words[0]} has no positive w and l: {line}")
        segments.append(dict(name=lowered[0], ends=(base_net(words[1]), base_net(words[2])),
                             params=words[5:]))
    return segments


def rf_path(segments, devices):
    """RF's segments in order from in to y. The nets between them must carry nothing else: no
    other segment and no transistor."""
    at = {}
    for segment in segments:
        for net in set(segment["ends"]):
            at.setdefault(net, []).append(segment)
    tapped = {device[terminal] for device in devices for terminal in ("d", "g", "s", "b")}

    net = "in"
    path = []
    seen = {net}
    while net != "y":
        onward = [s for s in at.get(net, []) if not path or s is not path[-1]]
        if not onward:
            raise BenchError("no rppd path from in to y (RF open)" if not path else
                             f"no rppd path from in to y: RF's segments stop at net {net}"
                             " (RF open)")
        if len(onward) > 1:
            raise BenchError(f"RF branches at net {net} into"
                             f" {', '.join(s['name'] for s in onward)}")
        segment = onward[0]
        first, second = segment["ends"]
        following = second if first == net else first
        if following in seen:
            raise BenchError(f"RF's segments close a loop at net {following} ({segment['name']})")
        if following != "y" and following in tapped:
            raise BenchError(f"RF's path from in reaches net {following}, which a transistor"
                             " uses, before y")
        path.append(segment)
        seen.add(following)
        net = following

    others = [s for s in at["y"] if s is not path[-1]]
    if others:
        raise BenchError(f"RF branches at net y into {', '.join(s['name'] for s in others)}")
    return path


def rf_deck(header, path):
    """The segments alone in series, the path's ends driven by DRIVE_V."""
    nodes = ["in"] + [f"n{k}" for k in range(1, len(path))] + ["y"]
    lines = ["* RF's segments alone, written by benches/cancel.py", f".include {header}",
             "Vend y 0 0", f"Vrf in y dc {DRIVE_V:g}"]
    lines += [" ".join([segment["name"], nodes[k], nodes[k + 1], "0", RESISTOR]
                       + segment["params"]) for k, segment in enumerate(path)]
    lines += [".control", "set num_threads=1", "op", "let rf_ohm = v(in, y)/(-i(vrf))",
              "print rf_ohm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def source_resistance(path=SIZING):
    try:
        design = tomllib.loads(Path(path).read_text()).get("design")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the source resistance: {error}")
    value = design.get("rs_ohm") if isinstance(design, dict) else None
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise BenchError(f"{path}: [design] has no positive rs_ohm")
    return float(value)


def cancel_error_pct(gm3, gm4, gm5, rf_ohm, rs_ohm):
    return 100 * ((gm3 + gm5) / (gm4 * (1 + rf_ohm / rs_ohm)) - 1)


def resistance(folder, header, path):
    """RF in ohm from its segments in a deck of their own. Under a mismatch header the segments
    draw other samples than in the whole cell, because ngspice draws instance by instance."""
    output = simulate(folder, "cancel_rf", rf_deck(header, path))
    value = read_printed(output, ["rf_ohm"])["rf_ohm"]
    if not value > 0:
        raise BenchError(f"RF reads {value:g} ohm")
    return value


def run(folder, header, netlist, sizing=SIZING):
    """cancel_error_pct, with the gm of M3, M4 and M5 in mS and RF in ohm that give it."""
    rs_ohm = source_resistance(sizing)
    text = Path(netlist).read_text()
    devices = read_devices(text, CELL)
    found = {name: fingers(devices, name, *nets) for name, *nets in TRANSISTORS}
    path = rf_path(read_segments(text), devices)

    header = Path(header).resolve()
    probes = [vector(finger, "gm") for group in found.values() for finger in group]
    bench = (Path(__file__).resolve().parent / "dc.sp").read_text()
    deck = build_deck(bench, header, Path(netlist).resolve(), [f"print {p}" for p in probes])
    output = simulate(folder, "cancel_op", deck)
    gm = transconductances(read_printed(output, probes), found)
    rf_ohm = resistance(folder, header, path)

    return {"cancel_error_pct": cancel_error_pct(gm["M3"], gm["M4"], gm["M5"], rf_ohm, rs_ohm),
            "gm3_ms": gm["M3"] * 1e3, "gm4_ms": gm["M4"] * 1e3, "gm5_ms": gm["M5"] * 1e3,
            "rf_ohm": rf_ohm}


def main():
    return report("cancel.py", lambda header, netlist, folder: run(folder, header, netlist))


if __name__ == "__main__":
    sys.exit(main())
