#!/usr/bin/env python3
"""Noise-cancelling bench of the LNA: the NF that M5 gains."""

import re
import subprocess
import sys
from pathlib import Path

from dc import DUT, BenchError, base_net, fingers, number, read_devices, report, vector

CELL = "lna"
PMOS = "sg13_lv_pmos"
# PSP gives cgg without the overlaps. It names cgsol and cgdol by the terminals as biased, not as
# written, so cgdol is the overlap at out whichever way round extraction writes a finger.
GATE_CAPACITANCE = ("cgg", "cgsol", "cgdol")
# held on out, Y and in
HELD_V = 1e-3


def m5_fingers(devices):
    """The instances of M5: the pmos between vdd and out, in either order, with its gate on g5."""
    return fingers(devices, "M5", PMOS, ("vdd", "out"), "g5")


def cell_lines(lines, cell=CELL):
    """Each element line of the cell's subcircuit as its first and past-the-last physical line
    and its words, continuation lines joined."""
    inside = False
    start = 0
    while start < len(lines):
        end = start + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        words = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end]]).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword and not keyword.startswith(("*", ".")):
            yield start, end, words
        start = end


def net_piece(netlist_text, net):
    """One piece of the net, as the cell's element lines name it."""
    for _, _, words in cell_lines(netlist_text.splitlines()):
        for word in words[1:]:
            if "=" not in word and base_net(word) == net:
                return word.lower()
    raise BenchError(f"no net {net} in subcircuit {CELL}")


def replacement(words, current, to_supply, to_output):
    """A finger's current source and gate capacitors on the finger's own pieces of vdd, out and
    g5: to_supply from g5 to vdd, M5's source, and to_output from g5 to out, its drain. An I
    source drives its current from n+ through itself into n-, here from vdd into out.

    The finger itself stays with all four terminals on its vdd piece, where it carries nothing,
    because ngspice draws mismatch instance by instance: deleting it would give every later
    device another sample."""
    name, drain, gate, source = words[:4]
    supply, output = (drain, source) if base_net(drain) == "vdd" else (source, drain)
    return [f"* {name}, M5's finger, replaced by its current and its gate capacitance",
            " ".join([name] + [supply] * 4 + words[5:]),
            f"Inc_{name} {supply} {output} dc {current:.9g}",
            f"Cgs_{name} {gate} {supply} {to_supply:.9g}",
            f"Cgd_{name} {gate} {output} {to_output:.9g}"]


def without_m5(netlist_text, fingers, operating):
    """The netlist with each finger of M5 replaced; operating maps a finger's name to
    replacement's current and capacitances."""
    lines = netlist_text.splitlines()
    names = {f["name"] for f in fingers}
    rewritten = []
    replaced = set()
    last = 0
    for start, end, words in cell_lines(lines):
        name = words[0].lower()
        if name not in names:
            continue
        rewritten += lines[last:start]
        rewritten += replacement(words, *operating[name])
        replaced.add(name)
        last = end
    rewritten += lines[last:]

    if replaced != names:
        raise BenchError(f"cannot find the lines of {', '.join(sorted(names - replaced))}")
    return "\n".join(rewritten) + "\n"


def held_voltages(netlist_text):
    """The output and the input at the ports, and Y at one of its pieces."""
    return ["v(out)", f"v({DUT}.{net_piece(netlist_text, 'y')})", "v(in)"]


def build_deck(bench_text, header, netlist, probes):
    """The noise deck after the header and the netlist, with an op printing the probes before
    the noise analysis."""
    lines = bench_text.splitlines()
    analyses = [k for k, line in enumerate(lines) if line.lower().split()[:1] == ["noise"]]
    if not analyses:
        raise BenchError("the noise deck has no noise line")
    k = analyses[0]
    deck = ([lines[0], f".include {header}", f".include {netlist}"] + lines[1:k] + ["op"]
            + [f"print {probe}" for probe in probes] + lines[k:])
    return "\n".join(deck) + "\n"


def read_printed(output, names):
    values = {}
    for name in names:
        match = re.search(re.escape(name) + r"\s*=\s*(\S+)", output, re.I)
        if not match:
            raise BenchError(f"no value for {name} in the ngspice output")
        values[name] = number(match.group(1), name)
    return values


def noise_figures(output):
    """The worst NF from 100 to 600 MHz and the NF at 300 MHz, as the noise deck prints them."""
    values = []
    for name in ("nf_max_db", "nf_300_db"):
        match = re.search(rf"^{name} = (\S+)", output, re.M)
        if not match:
            raise BenchError(f"the noise deck printed no {name}")
        values.append(number(match.group(1), name))
    return values


def simulate(folder, stem, deck):
    (folder / f"{stem}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    log = run.stdout + run.stderr
    (folder / f"{stem}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode} on {stem}.sp")
    errors = [line.strip() for line in log.splitlines() if "error" in line.lower()]
    if errors:
        raise BenchError(f"ngspice on {stem}.sp: {errors[0]}")
    return run.stdout


def finger_values(values, fingers):
    """Each finger's current magnitude, cgg with cgsol, and cgdol."""
    operating = {}
    for finger in fingers:
        current = abs(values[vector(finger, "ids")])
        cgg, cgsol, cgdol = (values[vector(finger, q)] for q in GATE_CAPACITANCE)
        for side, capacitance in (("source", cgg + cgsol), ("drain", cgdol)):
            if capacitance <= 0:
                raise BenchError(f"{finger['name']} has a gate-{side} capacitance of"
                                 f" {capacitance:g} F")
        operating[finger["name"]] = (current, cgg + cgsol, cgdol)
    return operating


def check_held(original, rewritten):
    for name, value in original.items():
        shift = rewritten[name] - value
        if abs(shift) > HELD_V:
            raise BenchError(f"without M5, {name} moves by {shift * 1e3:.3g} mV, more than"
                             f" {HELD_V * 1e3:g} mV")


def run(folder, header, netlist):
    """nf_gain_db from the worst NFs, nf_gain_300_db from the NFs at 300 MHz, and the two worst
    NFs, in dB, from noise.sp with M5 and with each of its fingers replaced."""
    bench = (Path(__file__).resolve().parent / "noise.sp").read_text()
    text = Path(netlist).read_text()
    fingers = m5_fingers(read_devices(text, CELL))
    held = held_voltages(text)
    quantities = [vector(f, q) for f in fingers for q in ("ids",) + GATE_CAPACITANCE]

    header = Path(header).resolve()
    deck = build_deck(bench, header, Path(netlist).resolve(), held + quantities)
    output = simulate(folder, "nc_with_m5", deck)
    values = read_printed(output, held + quantities)
    with_m5, with_m5_300 = noise_figures(output)

    rewritten = folder / "nc_without_m5.spice"
    rewritten.write_text(without_m5(text, fingers, finger_values(values, fingers)))
    output = simulate(folder, "nc_without_m5", build_deck(bench, header, rewritten, held))
    check_held({name: values[name] for name in held}, read_printed(output, held))
    without, without_300 = noise_figures(output)
    return {"nf_gain_db": without - with_m5, "nf_gain_300_db": without_300 - with_m5_300,
            "nf_max_db_with_m5": with_m5, "nf_max_db_without_m5": without}


def main():
    return report("nc.py", lambda header, netlist, folder: run(folder, header, netlist))


if __name__ == "__main__":
    sys.exit(main())
