#!/usr/bin/env python3
"""DC bench of the LNA: the figures of dc.sp and those that need single devices."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DUT = "xdut"
# summed over a device's fingers
CONDUCTING_A = 1e-6
# name, model, gate and the {drain, source} pair
CORE = (("M1", "sg13_lv_nmos", "in", ("y", "vss")),
        ("M2", "sg13_lv_pmos", "g2", ("y", "vdd")),
        ("M3", "sg13_lv_nmos", "in", ("out", "vss")),
        ("M4", "sg13_lv_nmos", "g4", ("vdd", "out")),
        ("M5", "sg13_lv_pmos", "g5", ("vdd", "out")),
        ("M3R", "sg13_lv_nmos", "in", ("r", "vss")),
        ("M5R", "sg13_lv_pmos", "r", ("r", "vdd")))
# The start-up's switches sit in triode by design, so the startup bench holds them instead.
STARTUP_NET = "st"


class BenchError(Exception):
    pass


def base_net(net):
    # rc pieces NET__SUFFIX
    return net.lower().split("__")[0]


def read_devices(netlist_text, cell="lna"):
    """Each MOS finger of the cell as its name, model and the nets on d, g, s and b.

    Extraction renumbers the instances, so the benches find a device by its nets."""
    lines = []
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    devices = []
    inside = False
    found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        models = [w for w in words if w.lower() in MOS_MODELS]
        if not models:
            continue
        position = [w.lower() for w in words].index(models[0].lower())
        if position != 5:
            raise BenchError(f"cannot read the terminals of {words[0]}: {line.strip()}")
        drain, gate, source, bulk = (base_net(n) for n in words[1:5])
        devices.append(dict(name=words[0].lower(), model=models[0].lower(),
                            d=drain, g=gate, s=source, b=bulk))

    if not found:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    if not devices:
        raise BenchError(f"no transistor in subcircuit {cell}")
    return devices


def number(text, name):
    """A finite value; ngspice prints nan or inf for a failed evaluation."""
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"unreadable value for {name}: {text}")
    if not math.isfinite(value):
        raise BenchError(f"unreadable value for {name}: {text}")
    return value


def vector(device, quantity):
    inner = "n" + device["model"]
    return f"@n.{DUT}.{device['name']}.{inner}[{quantity}]"


def probe_lines(devices):
    return [f"print {vector(d, q)}" for d in devices for q in ("ids", "vds", "vdss")]


def read_values(output, devices):
    values = {}
    for device in devices:
        for quantity in ("ids", "vds", "vdss"):
            name = vector(device, quantity)
            match = re.search(re.escape(name) + r"\s*=\s*(\S+)", output, re.I)
            if not match:
                raise BenchError(f"no value for {name} in the ngspice output")
            values[(device["name"], quantity)] = number(match.group(1), name)
    return values


def between(device, net_a, net_b):
    return device["model"] == "sg13_lv_nmos" and {device["d"], device["s"]} == {net_a, net_b}


def reference_current(devices, values):
    """The reference current in uA: MR2's (nmos from vb to rx) in a threshold reference, else
    MB's (the pmos diode on vb)."""
    loop = [d for d in devices if between(d, "vb", "rx")]
    diode = [d for d in devices if d["model"] == "sg13_lv_pmos" and d["d"] == d["g"] == "vb"]
    chosen = loop or diode
    if not chosen:
        raise BenchError("no reference device (MR2 from vb to rx, or the diode MB on vb)")
    return sum(abs(values[(d["name"], "ids")]) for d in chosen) * 1e6


def core_name(device):
    """The core device a finger belongs to, or None for the reference's and the start-up's."""
    for name, model, gate, pair in CORE:
        if device["model"] == model and device["g"] == gate \
                and {device["d"], device["s"]} == set(pair):
            return name
    return None


def transistors(fingers):
    """The fingers grouped by model and nets, drain and source in either order."""
    groups = {}
    for finger in fingers:
        key = (finger["model"], finger["g"], finger["b"], frozenset((finger["d"], finger["s"])))
        groups.setdefault(key, []).append(finger)
    return list(groups.values())


def figures(devices, values):
    """I4/I3 and the least saturation margin VDS - VDSsat in mV over every finger of the core
    devices whatever their current and of each other transistor that carries at least 1 uA in
    all, the start-up's left out."""
    follower = [d for d in devices if between(d, "vdd", "out")]
    auxiliary = [d for d in devices if between(d, "out", "vss")]
    if not follower:
        raise BenchError("no follower M4 (nmos between vdd and out)")
    if not auxiliary:
        raise BenchError("no auxiliary M3 (nmos between out and vss)")
    i4 = sum(abs(values[(d["name"], "ids")]) for d in follower)
    i3 = sum(abs(values[(d["name"], "ids")]) for d in auxiliary)
    if i3 <= 0:
        raise BenchError("M3 carries no current")

    found = {core_name(d) for d in devices}
    missing = [f"{name} ({model[-4:]} between {pair[0]} and {pair[1]}, gate {gate})"
               for name, model, gate, pair in CORE if name not in found]
    if missing:
        raise BenchError(f"no core device {', '.join(missing)}")

    # A core device that carries next to nothing is a fault of its own (an open RF starves M1
    # and leaves M2 at VSD near zero), so it is held whatever its current.
    margins = []
    for fingers in transistors(devices):
        first = fingers[0]
        # start-up, any terminal on st
        if STARTUP_NET in (first["d"], first["g"], first["s"]):
            continue
        if core_name(first) is None \
                and sum(abs(values[(f["name"], "ids")]) for f in fingers) < CONDUCTING_A:
            continue
        margins += [abs(values[(f["name"], "vds")]) - values[(f["name"], "vdss")]
                    for f in fingers]
    return i4 / i3, min(margins) * 1e3


def fingers(devices, name, model, ends, gate):
    """The instances of one transistor, found by model, gate and {drain, source} in either order."""
    kind = "nmos" if model == "sg13_lv_nmos" else "pmos"
    place = f"{kind} between {ends[0]} and {ends[1]}"
    candidates = [d for d in devices if d["model"] == model and {d["d"], d["s"]} == set(ends)]
    if not candidates:
        raise BenchError(f"no {name} ({place})")
    gates = sorted({d["g"] for d in candidates})
    if len(gates) > 1:
        raise BenchError(f"two candidates for {name}: {place} on the gate nets {', '.join(gates)}")
    if gates != [gate]:
        raise BenchError(f"no {name}: the {place} has its gate on {gates[0]}, not on {gate}")
    return candidates


def build_deck(bench_text, header, netlist, probes):
    """The op deck after the header and the netlist, printing the probes before its .endc."""
    lines = bench_text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise BenchError("the op deck has no .endc")
    k = ends[0]
    deck = ([lines[0], f".include {header}", f".include {netlist}"] + lines[1:k] + probes
            + lines[k:])
    return "\n".join(deck) + "\n"


def signoff_inputs(program):
    """Signoff's header, netlist and run folder, or None once a missing variable is named."""
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        print(f"{program}: {missing.args[0]} is not set", file=sys.stderr)
        return None


def report(program, measure):
    """Prints measure(header, netlist, folder)'s figures; 2 for a missing input, 1 for a failure."""
    inputs = signoff_inputs(program)
    if inputs is None:
        return 2
    try:
        results = measure(*inputs)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    root = Path(__file__).resolve().parent
    inputs = signoff_inputs("dc.py")
    if inputs is None:
        return 2
    header, netlist, folder = inputs

    try:
        devices = read_devices(Path(netlist).read_text())
        deck = build_deck((root / "dc.sp").read_text(), header, netlist, probe_lines(devices))
        (folder / "dc_run.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", "dc_run.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=600)
        (folder / "dc_run.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"ngspice exited with {run.returncode}")
        values = read_values(run.stdout, devices)
        share, margin = figures(devices, values)
        iref = reference_current(devices, values)
        for name in ("idd_ua", "vout_v"):
            match = re.search(rf"^{name} = (\S+)", run.stdout, re.M)
            if not match:
                raise BenchError(f"dc.sp printed no {name}")
            print(f"{name} = {number(match.group(1), name):.6g}")
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"dc.py: {error}", file=sys.stderr)
        return 1

    print(f"i4_over_i3 = {share:.6g}")
    print(f"sat_margin_mv = {margin:.6g}")
    print(f"iref_ua = {iref:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
