"""Wiring capacitance of the LNA's nets, from the floorplan and extracted netlists."""

import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import tomllib

import numpy as np
from scipy.optimize import nnls

from lomnas import floorplan

# network nets, by layout name
NETS = ("in", "y", "out", "g2", "g4", "g5", "r", "vb")
NODE = {"in": "x"}
# all other nets, AC ground
GROUND = "ground"

# each pair's measures
PAIR_MEASURES = {
    ("y", GROUND): ("sidewall y",),
    ("out", GROUND): ("sidewall out",),
    ("r", GROUND): ("sidewall r",),
    ("vb", GROUND): ("sidewall vb",),
    ("in", GROUND): ("units C1", "units C2"),
    ("g4", GROUND): ("units C3",),
    ("g5", GROUND): ("units C2",),
    ("in", "y"): ("device M1",),
    ("g2", "y"): ("device M2",),
    ("in", "out"): ("device M3",),
    ("g5", "out"): ("device M5",),
    ("g4", "out"): ("device M4",),
    ("in", "r"): ("device M3R",),
    ("in", "g5"): ("units C2",),
    ("in", "g2"): ("units C1",),
    ("g4", "y"): ("units C3",),
}
FARAD_PER_FF = 1e-15


class WiringError(Exception):
    pass


def pair_key(a, b):
    """A pair in one order: a net before ground, otherwise the order of NETS."""
    if b == GROUND:
        return (a, b)
    if a == GROUND:
        return (b, a)
    return tuple(sorted((a, b), key=NETS.index))


MEASURES = {pair_key(*pair): names for pair, names in PAIR_MEASURES.items()}


def all_pairs():
    pairs = [(net, GROUND) for net in NETS]
    pairs += [(a, b) for i, a in enumerate(NETS) for b in NETS[i + 1:]]
    return [pair_key(*pair) for pair in pairs]


def measure_names(pair):
    return MEASURES.get(pair, ())


def measure(name, design, plan):
    """The value of a measure for a sized design and its floorplan."""
    kind, *args = name.split()
    if kind == "sidewall":
        wiring = plan.wiring.get(args[0])
        return wiring.sidewall if wiring else 0.0
    if kind == "device":
        return design.devices[args[0]].w
    if kind == "units":
        return float(design.capacitors.get(args[0], 0))
    raise WiringError(f"unknown measure {name!r}")


# extracted netlists

UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    found = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text.lower())
    if not found:
        raise WiringError(f"cannot read the capacitance {text!r}")
    return float(found.group(1)) * UNIT[found.group(2)]


def extracted_pairs(path):
    """Capacitance between each pair of the modelled nets (and to ground: the supplies and every
    other net) in an extracted netlist, whose pieces of a net are named net__piece."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}") from None
    found = defaultdict(float)
    capacitors = 0
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise WiringError(f"{path}:{number}: a capacitor line needs two nodes and a value")
        a, b = (node.split("__")[0] for node in fields[1:3])
        value = farads(fields[3])
        capacitors += 1
        a, b = (net if net in NETS else GROUND for net in (a, b))
        if a == b:
            continue
        found[pair_key(a, b)] += value
    if not capacitors:
        raise WiringError(f"{path} holds no capacitor")
    return dict(found)


# the model

@dataclass
class Term:
    offset: float               # F
    per: dict                   # measure -> F per unit


@dataclass
class Model:
    run: str
    terms: dict                 # pair -> Term

    def pair(self, pair, design, plan):
        term = self.terms[pair]
        return term.offset + sum(coefficient * measure(name, design, plan)
                                 for name, coefficient in term.per.items())

    def capacitances(self, design, plan=None):
        """(a, b, farads) of each pair, with the network's node names and ground as vss."""
        plan = plan or floorplan.plan(design)
        found = []
        for pair in self.terms:
            value = self.pair(pair, design, plan)
            if value > 0:
                a, b = (NODE.get(net, net) if net != GROUND else "vss" for net in pair)
                found.append((a, b, value))
        return found


def fit(samples, run):
    """Offsets and coefficients, each at least zero, that come nearest to the extracted pairs of
    every sample (pairs, design) in the least-squares sense. Each pair needs one sample more than
    it has measures."""
    plans = [floorplan.plan(design) for _, design in samples]
    terms = {}
    for pair in all_pairs():
        names = measure_names(pair)
        if len(samples) < len(names) + 1:
            raise WiringError(f"{pair[0]}-{pair[1]} has {len(names)} measures and needs"
                              f" {len(names) + 1} extracted netlists, not {len(samples)}")
        rows = [[1.0] + [measure(name, design, plan) for name in names]
                for (_, design), plan in zip(samples, plans)]
        values = [pairs.get(pair, 0.0) / FARAD_PER_FF for pairs, _ in samples]
        solution, _ = nnls(np.array(rows), np.array(values))
        terms[pair] = Term(solution[0] * FARAD_PER_FF,
                           {name: value * FARAD_PER_FF for name, value in zip(names, solution[1:])})
    return Model(run, terms)


def write(model, path, generator):
    lines = [f"# {generator}", f'run = "{model.run}"', ""]
    for pair, term in model.terms.items():
        lines += ["[[pair]]", f'nets = ["{pair[0]}", "{pair[1]}"]',
                  f"offset = {term.offset / FARAD_PER_FF:.9g}   # fF"]
        if term.per:
            lines.append("[pair.per]")
        for name, coefficient in term.per.items():
            lines.append(f'"{name}" = {coefficient / FARAD_PER_FF:.9g}'
                         f"   # fF per {UNITS_OF[name.split()[0]]}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


UNITS_OF = {"sidewall": "um of column per um of space", "device": "um of device width",
            "units": "MIM unit"}


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"{path}: {error}") from None


def load(path):
    data = read_toml(path)
    if "run" not in data or not isinstance(data.get("pair"), list):
        raise WiringError(f"{path} names no run or holds no [[pair]]")
    terms = {}
    for entry in data["pair"]:
        nets = entry.get("nets")
        if (not isinstance(nets, list) or len(nets) != 2
                or any(net not in NETS + (GROUND,) for net in nets) or nets[0] == nets[1]):
            raise WiringError(f"{path}: {nets!r} is not a pair of the nets {', '.join(NETS)}"
                              f" or {GROUND}")
        pair = pair_key(*nets)
        label = f"{pair[0]}-{pair[1]}"
        if pair in terms:
            raise WiringError(f"{path}: {label} is given twice")
        per = entry.get("per", {})
        if not isinstance(per, dict) or sorted(per) != sorted(measure_names(pair)):
            given = ", ".join(per) if isinstance(per, dict) and per else repr(per)
            raise WiringError(f"{path}: {label} is measured by"
                              f" {', '.join(measure_names(pair)) or 'its offset alone'},"
                              f" not {given}")
        values = {"offset": entry.get("offset"), **per}
        for name, value in values.items():
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value < 0):
                raise WiringError(f"{path}: {label} has {name} {value!r}")
        terms[pair] = Term(values["offset"] * FARAD_PER_FF,
                           {name: per[name] * FARAD_PER_FF for name in measure_names(pair)})
    return Model(data["run"], terms)


def compare(model, design, pairs):
    """Rows of net, predicted fF and extracted fF for each modelled net's total and for each
    pair above 1 fF in either."""
    plan = floorplan.plan(design)
    predicted = {pair: model.pair(pair, design, plan) for pair in model.terms}
    rows = []
    for net in NETS:
        mine = sum(v for pair, v in predicted.items() if net in pair)
        theirs = sum(v for pair, v in pairs.items() if net in pair)
        rows.append((net, mine / FARAD_PER_FF, theirs / FARAD_PER_FF))
    for pair in all_pairs():
        mine, theirs = predicted.get(pair, 0.0), pairs.get(pair, 0.0)
        if max(mine, theirs) > FARAD_PER_FF:
            rows.append((f"{pair[0]}-{pair[1]}", mine / FARAD_PER_FF, theirs / FARAD_PER_FF))
    return rows


def sized_design(path):
    """The devices, resistors and MIM units of a sizing.toml, as drawn."""
    from lomnas.model import Design, Size

    data = read_toml(path)
    try:
        devices = {name: Size(entry["model"], entry["w_um"], entry["l_um"], entry["ng"])
                   for name, entry in data["device"].items()}
        units = {name: entry["m"] for name, entry in data.get("capacitor", {}).items()}
        resistors = data.get("resistor", {})
        return Design(devices, {name: entry["l_um"] for name, entry in resistors.items()}, units,
                      data["design"]["rs_ohm"], data["design"]["load_pf"] * 1e-12,
                      data["design"]["reference"],
                      widths={name: entry["w_um"] for name, entry in resistors.items()})
    except (KeyError, TypeError) as error:
        raise WiringError(f"{path} has no {error} where the floorplan needs it") from None
