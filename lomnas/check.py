"""`lomnas check`: the invariants of a sized LNA, measured on its schematic with ngspice."""

import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pandas as pd

from lomnas.model import KINDS as REFERENCE_KINDS
from lomnas import kit
from lomnas.lookup import EDGE, TableError, read_heading
from lomnas.model import T0
from lomnas.ngspice import (CornerSetting, NgspiceError, corner_lines, fresh,
                            netlist, read_raw, run_ngspice, scalar)
from lomnas.tables import BOLTZMANN, table_path

DUT = "xdut"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd", "rsil", "rhigh")
CAPACITOR_MODELS = ("cap_cmim",)
PORTS = {"in": "in", "out": "out", "vdd": "vdd", "vss": "0"}
COORDINATES = ("L", "VGS", "VDS", "VSB")
UNITS = {"L": "um", "VGS": "V", "VDS": "V", "VSB": "V"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")
MOS_QUANTITIES = ("ids", "gm", "gds", "vdss")

CANCELLATION_TOLERANCE = 0.10
BRANCH_TOLERANCE = 0.01
REFERENCE_TOLERANCE = 0.05
NOISE_SUM_TOLERANCE = 0.01
NF_AGREEMENT_DB = 0.5
# sizing.toml and the schematic each round a size to six digits
AGREEMENT = 1e-4

# noise factor terms by device
TERMS = {
    "f1": ("M1", "M2", "RB1", "MB", "MB2", "MR1", "MR2", "MS1", "MS2", "MS3", "RREF", "RREFV"),
    "f2": ("M3", "M4", "M5"),
    "f_rf": ("RF",),
    "f_rb2": ("RB2", "M3R", "M5R"),
    "f_rb3": ("RB3",),
}
REST = "rest"


class CheckError(Exception):
    pass


@dataclass
class Verdict:
    invariant: str
    corner: str
    met: bool
    text: str


@dataclass
class Element:
    name: str
    device: str
    kind: str
    model: str
    nets: tuple
    params: dict


@dataclass
class Cell:
    name: str
    ports: tuple
    elements: list

    def transistors(self):
        return [e for e in self.elements if e.kind == "mos"]

    def element(self, device):
        for element in self.elements:
            if element.device == device:
                return element
        raise CheckError(f"no device {device} in cell {self.name}")


@dataclass(frozen=True)
class Point:
    source: str
    model: str
    coordinate: str
    value: float


@dataclass
class OperatingPoint:
    corner: str
    devices: dict
    branches: dict
    idd_ua: float


@dataclass
class NoiseSplit:
    frequency_mhz: float
    total: float
    terms: dict
    devices: dict = field(default_factory=dict)

    @property
    def nf_db(self):
        return 10 * math.log10(1 + self.total)


# inputs

def spice_number(text, where):
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        raise CheckError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def table_of(data, key, where):
    value = data.get(key)
    if not isinstance(value, dict):
        raise CheckError(f"{where}: no table [{key}]")
    return value


def positive(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise CheckError(f"{where}: {key} is {value!r}, not a positive number")
    return float(value)


def numbers(table, key, where, length=None):
    value = table.get(key)
    if (not isinstance(value, list) or not value
            or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in value)
            or (length is not None and len(value) != length)):
        count = "" if length is None else f" of {length}"
        raise CheckError(f"{where}: {key} is {value!r}, not a list{count} numbers")
    return [float(x) for x in value]


def read_sizing(path):
    """The parts of sizing.toml that the check uses, each one required."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CheckError(f"{path} does not exist; write it with `lomnas size`") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    design = table_of(data, "design", path)
    sizing = {}
    for key in ("cell", "spec", "limits"):
        if not isinstance(design.get(key), str) or not design[key]:
            raise CheckError(f"{path}: [design] has no {key}")
        sizing[key] = design[key]
    sizing["rs_ohm"] = positive(design, "rs_ohm", f"{path} [design]")
    sizing["budget_ua"] = positive(design, "budget_ua", f"{path} [design]")
    sizing["devices"] = {}
    for device, entry in table_of(data, "device", path).items():
        where = f"{path} [device.{device}]"
        if not isinstance(entry, dict) or entry.get("model") not in MOS_MODELS:
            raise CheckError(f"{where} names no model of {', '.join(MOS_MODELS)}")
        sizing["devices"][device] = {"model": entry["model"]}
        for key in ("w_um", "l_um", "ng"):
            sizing["devices"][device][key] = positive(entry, key, where)
    sizing["resistors"] = {}
    for device, entry in table_of(data, "resistor", path).items():
        where = f"{path} [resistor.{device}]"
        if not isinstance(entry, dict):
            raise CheckError(f"{where} is not a table")
        sizing["resistors"][device] = {key: positive(entry, key, where)
                                       for key in ("w_um", "l_um", "r_ohm")}
    if "RF" not in sizing["resistors"]:
        raise CheckError(f"{path}: no table [resistor.RF]")
    sizing["rf_ohm"] = sizing["resistors"]["RF"]["r_ohm"]

    noise = table_of(table_of(data, "noise", path), "tt", f"{path} [noise]")
    where = f"{path} [noise.tt]"
    frequencies = numbers(noise, "frequencies_mhz", where)
    if not all(f > 0 for f in frequencies):
        raise CheckError(f"{where}: frequencies_mhz holds a frequency that is not positive")
    sizing["noise"] = {"frequencies_mhz": frequencies}
    for key in (*TERMS, "nf_db"):
        sizing["noise"][key] = numbers(noise, key, where, len(frequencies))

    reference = table_of(data, "reference", path)
    where = f"{path} [reference]"
    if reference.get("kind") not in REFERENCE_KINDS:
        raise CheckError(f"{where}: kind is not one of {', '.join(REFERENCE_KINDS)}")
    corners = reference.get("corners")
    if not isinstance(corners, list) or not corners or not all(
            isinstance(name, str) for name in corners):
        raise CheckError(f"{where}: corners is not a list of corner names")
    unsolved = reference.get("unsolved")
    if not isinstance(unsolved, list) or any(name not in sizing["devices"] for name in unsolved):
        raise CheckError(f"{where}: unsolved is not a list of the sizing's devices")
    sizing["reference"] = {"kind": reference["kind"], "unsolved": unsolved,
                           "iref_ua": dict(zip(corners, numbers(reference, "iref_ua", where,
                                                                len(corners))))}

    lookups = data.get("lookup", [])
    if not isinstance(lookups, list):
        raise CheckError(f"{path}: lookup is not an array of tables [[lookup]]")
    sizing["lookups"] = [read_lookup(entry, f"{path} [[lookup]] {number}")
                         for number, entry in enumerate(lookups, start=1)]
    return sizing


def read_lookup(entry, where):
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is not a table")
    for key in ("model", "corner"):
        if not isinstance(entry.get(key), str) or not entry[key]:
            raise CheckError(f"{where} has no {key}")
    if entry["model"] not in MOS_MODELS:
        raise CheckError(f"{where}: model {entry['model']} is not one of {', '.join(MOS_MODELS)}")
    lookup = {key: entry[key] for key in ("model", "corner")}
    lookup["L"] = (positive(entry, "l_um", where),) * 2

    # by device, else by model and length
    device = entry.get("device")
    if device is not None and (not isinstance(device, str) or not device):
        raise CheckError(f"{where}: device is {device!r}, not a name")
    lookup["label"] = "lookup " + (device or f"{entry['model']} L {lookup['L'][0]:g} um")
    for coordinate, key in (("VGS", "vgs_v"), ("VDS", "vds_v"), ("VSB", "vsb_v")):
        low, high = numbers(entry, key, where, 2)
        if low > high:
            raise CheckError(f"{where}: {key} runs from {low:g} down to {high:g}")
        lookup[coordinate] = (low, high)
    return lookup


def read_corners(limits_file):
    """The corners of the limits file with the supply and the passive corners of each."""
    found, tables = kit.read_limits(limits_file)
    settings = []
    for corner in found:
        vdd, res, cap = kit.corner_supplies(limits_file, corner, tables[corner.name])
        settings.append(CornerSetting(corner.name, corner.process, corner.temp, vdd, res, cap))
    return settings


def read_cell(text, cell="lna"):
    """Every line of the netlist, parsed; the subcircuit of the cell as its elements."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        else:
            lines.append((number, raw))

    found = None
    current = None
    inside = False
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and not inside and len(words) > 1:
            inside = True
            if words[1].lower() == cell:
                if found is not None:
                    raise CheckError(f"netlist line {number}: a second subcircuit {cell}")
                found = current = Cell(cell, tuple(w.lower() for w in words[2:]), [])
            continue
        if keyword == ".ends" and inside:
            inside = False
            current = None
            continue
        if keyword == ".end" and not inside:
            continue
        if not inside:
            raise CheckError(f"netlist line {number}: unparsed line {line.strip()!r}")
        element = read_element(words, number, line)
        if current is not None:
            current.elements.append(element)

    if found is None:
        raise CheckError(f"no subcircuit {cell} in the netlist")
    return finish_cell(found)


def read_element(words, number, line):
    where = f"netlist line {number}"
    name = words[0].lower()
    if name[0] == "x":
        models = [(k, w.lower()) for k, w in enumerate(words) if k > 0 and w.lower() in
                  MOS_MODELS + RESISTOR_MODELS + CAPACITOR_MODELS]
        if not models:
            raise CheckError(f"{where}: unparsed line {line.strip()!r}")
        position, model = models[0]
        kind, count = (("mos", 4) if model in MOS_MODELS else ("resistor", 3)
                       if model in RESISTOR_MODELS else ("capacitor", 2))
        if position != count + 1:
            raise CheckError(f"{where}: {model} needs {count} nodes: {line.strip()!r}")
        params = read_params(words[position + 1:], where, line)
        return Element(name, name[1:].upper(), kind, model,
                       tuple(w.lower() for w in words[1:position]), params)
    if name[0] in "rc" and len(words) >= 4:
        params = dict(read_params(words[4:], where, line), value=spice_number(words[3], where))
        kind = "resistor" if name[0] == "r" else "capacitor"
        return Element(name, name.upper(), kind, "", (words[1].lower(), words[2].lower()), params)
    raise CheckError(f"{where}: unparsed line {line.strip()!r}")


def read_params(words, where, line):
    params = {}
    for word in words:
        key, sep, value = word.partition("=")
        if not sep or not key:
            raise CheckError(f"{where}: unparsed parameter {word!r} in {line.strip()!r}")
        params[key.lower()] = spice_number(value, where)
    return params


def finish_cell(cell):
    if sorted(cell.ports) != sorted(PORTS):
        raise CheckError(f"subcircuit {cell.name} has ports {' '.join(cell.ports)}, not"
                         f" {' '.join(PORTS)}")
    for element in cell.elements:
        for net in element.nets:
            if re.fullmatch(r"net\d+", net):
                raise CheckError(f"unconnected pin in the netlist: {element.device} on {net}")
        if element.kind == "mos":
            for key in ("w", "l"):
                if key not in element.params:
                    raise CheckError(f"{element.device} has no {key} in the netlist")
            if element.params.get("m", 1.0) != 1.0:
                raise CheckError(f"{element.device} has m = {element.params['m']:g}; the sizing"
                                 f" contract draws every transistor with m = 1")
    devices = [element.device for element in cell.elements]
    repeated = sorted({d for d in devices if devices.count(d) > 1})
    if repeated:
        raise CheckError(f"device {', '.join(repeated)} appears twice in subcircuit {cell.name}")
    if not cell.transistors():
        raise CheckError(f"no transistor in subcircuit {cell.name}")
    return cell


def read_grid(path, model, corner, identity=None):
    """The extremes of a table's four axes, from its heading and first four columns only."""
    path = Path(path)
    try:
        with open(path) as table:
            heading = [table.readline().rstrip("\n") for _ in range(3)]
    except FileNotFoundError:
        raise CheckError(f"{path} does not exist; build it with `lomnas tables`") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    try:
        read_heading(path, heading, kit.KIT, model, corner, identity)
    except TableError as error:
        raise CheckError(str(error)) from None

    try:
        rows = pd.read_csv(path, skiprows=3, header=None, usecols=range(4), dtype=float,
                           engine="c").to_numpy()
    except (ValueError, pd.errors.ParserError) as error:
        raise CheckError(f"{path}: garbled rows ({error})") from None
    if not len(rows) or not pd.notna(rows).all() or not abs(rows).max() < math.inf:
        raise CheckError(f"{path}: no rows, or an axis value that is not a finite number")
    axes = [sorted(set(rows[:, k])) for k in range(4)]
    if len(rows) != math.prod(len(axis) for axis in axes):
        raise CheckError(f"{path}: {len(rows)} rows do not form a full grid")
    return {name: (axis[0], axis[-1]) for name, axis in zip(COORDINATES, axes)}


def agreement(cell, sizing):
    """Differences between the devices of sizing.toml and those of the netlist."""
    found = []
    netlisted = {e.device: e for e in cell.elements if e.kind in ("mos", "resistor")}
    for device, entry in sizing["devices"].items():
        element = netlisted.get(device)
        if element is None or element.kind != "mos":
            found.append(f"transistor {device} is not in the netlist")
            continue
        if element.model != entry["model"]:
            found.append(f"{device} is {element.model} in the netlist, {entry['model']} in"
                         f" sizing.toml")
        for key, name, scale in (("w_um", "w", 1e-6), ("l_um", "l", 1e-6), ("ng", "ng", 1.0)):
            value = element.params.get(name, 1.0) / scale
            if not math.isclose(value, entry[key], rel_tol=AGREEMENT):
                found.append(f"{device} has {name} = {value:g} in the netlist, {key} ="
                             f" {entry[key]:g} in sizing.toml")
    for device, entry in sizing["resistors"].items():
        element = netlisted.get(device)
        if element is None or element.kind != "resistor":
            found.append(f"resistor {device} is not in the netlist")
            continue
        for key, name in (("w_um", "w"), ("l_um", "l")):
            value = element.params.get(name, math.nan) / 1e-6
            if not math.isclose(value, entry[key], rel_tol=AGREEMENT):
                found.append(f"{device} has {name} = {value:g} in the netlist, {key} ="
                             f" {entry[key]:g} in sizing.toml")
    for element in cell.transistors():
        if element.device not in sizing["devices"]:
            found.append(f"transistor {element.device} of the netlist is not in sizing.toml")
    return found


# netlist and simulation

def node(net):
    return PORTS.get(net, f"{DUT}.{net}")


def instance(element, inner=None):
    path = f"{DUT}.{element.name}"
    if element.model:
        return f"@n.{path}.{inner or 'n' + element.model}"
    return f"@{element.name[0]}.{path}"


def supplied(element):
    """Whether the element draws current from vdd through its drain, source or one end."""
    if element.kind == "mos":
        terminals = element.nets[0::2]
    elif element.kind == "resistor":
        terminals = element.nets[:2]
    else:
        return False
    return terminals.count("vdd") == 1


def saved_vectors(cell):
    nets = sorted({net for e in cell.elements for net in e.nets if node(net) != "0"})
    groups = [["i(vdd)"] + [f"v({node(net)})" for net in nets]]
    for element in cell.transistors():
        groups.append([f"{instance(element)}[{q}]" for q in MOS_QUANTITIES])
    for element in cell.elements:
        if element.kind == "resistor" and supplied(element):
            if element.model:
                groups.append([f"{instance(element, 'nr1')}[{q}]" for q in ("v", "r_dc")])
            else:
                groups.append([f"{instance(element)}[i]"])
    return groups


def dut_line(cell):
    return f"Xdut {' '.join(node(port) for port in cell.ports)} {cell.name}"


def deck(title, cell, corner, netlist_path, kit_path, source):
    """A deck's title, corner, cell, supply and bench elements up to its control section."""
    lines = [f"* lomnas check: {title} of {cell.name} at corner {corner.name}"]
    lines += corner_lines(corner, kit_path)
    lines += [f".include {netlist_path}", f"Vdd vdd 0 {corner.vdd:g}"] + source
    lines += ["Rtee in 0 10meg", "Cl out 0 0.2p", dut_line(cell), "", ".control",
              "set num_threads=1", "set filetype=ascii"]
    return lines


def op_deck(cell, corner, netlist_path, kit_path):
    lines = deck("operating point", cell, corner, netlist_path, kit_path,
                 ["* bias tee termination, ideal, bench only"])
    lines += ["save " + " ".join(group) for group in saved_vectors(cell)]
    lines += ["op", "write op.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(cell, corner, netlist_path, kit_path, rs_ohm, frequencies_mhz):
    lines = deck("noise", cell, corner, netlist_path, kit_path, [
        "Vsrc src 0 dc 0 ac 1",
        "* Keep the source resistor noiseless, because NF is defined against T0 = 290 K at"
        " every corner.",
        f"Rs src a {rs_ohm:g} noisy=0",
        "* off-chip coupling capacitor and bias tee, ideal, bench only",
        "Cc a in 1u"])
    lines += ["* One point per summary gives every generator's share at each frequency."]
    for frequency in frequencies_mhz:
        lines += [f"noise v(out) Vsrc lin 1 {frequency:g}meg {frequency:g}meg 1",
                  f"write {noise_file(frequency)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_file(frequency_mhz):
    return f"noise_{frequency_mhz:g}mhz.raw"


def operating_point(cell, corner, netlist_path, folder, kit_path, ngspice="ngspice"):
    """Runs the op of the cell at one corner and reads every device's bias."""
    folder = fresh(folder)
    (folder / "op.sp").write_text(op_deck(cell, corner, netlist_path, kit_path))
    where = f"operating point at {corner.name}"
    run_ngspice(folder, "op.sp", where, kit_path, ngspice)
    data = read_raw(folder / "op.raw", "Operating Point")

    def voltage(net):
        return 0.0 if node(net) == "0" else scalar(data, f"v({node(net)})", where)

    devices = {}
    for element in cell.transistors():
        values = {q: scalar(data, f"{instance(element)}[{q}]", where) for q in MOS_QUANTITIES}
        values.update(bias(element.model, *(voltage(net) for net in element.nets)),
                      L=element.params["l"] * 1e6)
        devices[element.device] = dict(values, model=element.model)

    branches = {}
    for element in cell.elements:
        if not supplied(element):
            continue
        if element.kind == "mos":
            current = abs(devices[element.device]["ids"])
        elif element.model:
            v = scalar(data, f"{instance(element, 'nr1')}[v]", where)
            current = abs(v) / scalar(data, f"{instance(element, 'nr1')}[r_dc]", where)
        else:
            current = abs(scalar(data, f"{instance(element)}[i]", where))
        branches[element.device] = current * 1e6

    write_devices(folder / "devices.csv", devices)
    return OperatingPoint(corner.name, devices, branches, -scalar(data, "i(vdd)", where) * 1e6)


def bias(model, drain, gate, source, bulk):
    """VGS, VDS and VSB from the terminal voltages, as magnitudes for pmos like the tables."""
    sign = 1.0 if model == "sg13_lv_nmos" else -1.0
    # adding zero turns the -0.0 of a pmos at its own bulk into 0.0
    return {"VGS": sign * (gate - source) + 0.0, "VDS": sign * (drain - source) + 0.0,
            "VSB": sign * (source - bulk) + 0.0}


def write_devices(path, devices):
    columns = ("L", "VGS", "VDS", "VSB", "ids", "gm", "gds", "vdss")
    lines = ["device,model," + ",".join(columns)]
    for name, values in devices.items():
        lines.append(f"{name},{values['model']}," + ",".join(f"{values[c]:.6g}" for c in columns))
    path.write_text("\n".join(lines) + "\n")


def noise_run(cell, corner, netlist_path, folder, kit_path, rs_ohm, frequencies_mhz,
              ngspice="ngspice"):
    """One noise analysis per frequency; for each, the output noise densities by name."""
    folder = fresh(folder)
    (folder / "noise.sp").write_text(noise_deck(cell, corner, netlist_path, kit_path, rs_ohm,
                                                frequencies_mhz))
    run_ngspice(folder, "noise.sp", f"noise at {corner.name}", kit_path, ngspice)
    found = []
    for frequency in frequencies_mhz:
        path = folder / noise_file(frequency)
        data = read_raw(path, "Noise Spectral Density Curves")
        if "frequency" not in data or not math.isclose(data["frequency"][0], frequency * 1e6,
                                                       rel_tol=1e-9):
            raise CheckError(f"{path} is not at {frequency:g} MHz")
        found.append({name: values[0] for name, values in data.items()})
    return found


# comparisons

def cancellation(gm3, gm4, gm5, rf_ohm, rs_ohm, corner="tt"):
    ratio = (gm3 + gm5) / gm4
    target = 1 + rf_ohm / rs_ohm
    deviation = ratio / target - 1
    met = abs(deviation) <= CANCELLATION_TOLERANCE
    text = (f"cancellation condition (gm3 + gm5)/gm4 = 1 + RF/RS {'met' if met else 'missed'} at"
            f" {corner}: {ratio:.2f} against {target:.2f} ({deviation * 100:+.1f} %); within"
            f" {CANCELLATION_TOLERANCE * 100:g} % needed, gm3 {gm3 * 1e3:.3g} mS, gm4"
            f" {gm4 * 1e3:.3g} mS, gm5 {gm5 * 1e3:.3g} mS, RF {rf_ohm:g} ohm, RS {rs_ohm:g} ohm")
    return Verdict("cancellation", corner, met, text)


def device_points(operating, unsolved=()):
    """Every solved device's bias; the start-up's switches, which the sizer does not look up
    (MS2 sits in triode by design), are left out."""
    return [Point(device, values["model"], coordinate, values[coordinate])
            for device, values in operating.devices.items() if device not in unsolved
            for coordinate in COORDINATES]


def reference_current(corner, kind, devices, predicted_ua):
    """The reference current (MB's in the supply kind, MR2's otherwise) within
    REFERENCE_TOLERANCE of the sizer's prediction."""
    device = "MB" if kind == "supply" else "MR2"
    if device not in devices:
        return Verdict("reference current", corner, False,
                       f"reference current missed at {corner}: no {device} in the netlist")
    found = abs(devices[device]["ids"]) * 1e6
    apart = found / predicted_ua - 1
    met = abs(apart) <= REFERENCE_TOLERANCE
    return Verdict("reference current", corner, met,
                   f"reference current {'met' if met else 'missed'} at {corner}: {device}"
                   f" {found:.2f} uA against {predicted_ua:.2f} uA predicted,"
                   f" {round(apart * 100, 2) + 0.0:+.2f} % apart (at most"
                   f" {REFERENCE_TOLERANCE * 100:g} %)")


def lookup_points(lookups, corner):
    points = []
    for lookup in lookups:
        if lookup["corner"] != corner:
            continue
        for coordinate in COORDINATES:
            for value in sorted(set(lookup[coordinate])):
                points.append(Point(lookup["label"], lookup["model"], coordinate, value))
    return points


def table_range(corner, points, grids):
    """Every point inside the grid of its model's table at the corner; grids[model] holds the
    (low, high) extremes of each coordinate."""
    misses = []
    headroom = None
    for point in points:
        low, high = grids[point.model][point.coordinate]
        unit = UNITS[point.coordinate]
        if not low - EDGE <= point.value <= high + EDGE:
            misses.append(f"{point.source} {point.coordinate} = {point.value:.4g} {unit} outside"
                          f" {low:g} to {high:g} {unit} ({point.model} at {corner})")
        elif point.coordinate != "L" and (headroom is None or high - point.value < headroom[0]):
            headroom = (high - point.value, point, high)
    transistors = len({p.source for p in points if not p.source.startswith("lookup")})
    lookups = len({p.source for p in points if p.source.startswith("lookup")})
    if misses:
        return Verdict("table range", corner, False,
                       f"table range missed at {corner}: " + "; ".join(misses))
    text = (f"table range met at {corner}: {transistors} transistors and {lookups} looked-up"
            f" device{'' if lookups == 1 else 's'} inside the grid")
    if headroom:
        space, point, high = headroom
        text += (f", least headroom {space:.3f} V ({point.source} {point.coordinate}"
                 f" {point.value:.3f} V, grid to {high:g} V)")
    return Verdict("table range", corner, True, text)


def current_budget(corner, branches, idd_ua, budget_ua):
    """The sum of the branch currents (uA) at most the budget, and i(Vdd) within 1 % of it."""
    total = sum(branches.values())
    listed = ", ".join(f"{device} {current:.1f}" for device, current in branches.items())
    apart = (total / idd_ua - 1) if idd_ua > 0 else math.inf
    within = total <= budget_ua
    agreed = abs(apart) <= BRANCH_TOLERANCE
    text = (f"current budget {'met' if within and agreed else 'missed'} at {corner}:"
            f" {total:.1f} uA from the branches ({listed}) against at most {budget_ua:g} uA;"
            f" i(Vdd) {idd_ua:.1f} uA, {round(apart * 100, 2) + 0.0:+.2f} % apart")
    if not agreed:
        text += (f", more than {BRANCH_TOLERANCE * 100:g} %, so a branch to vdd is missing from"
                 f" the sum")
    return Verdict("current budget", corner, within and agreed, text)


def device_of(vector):
    """The cell's device that a noise vector belongs to, or the bench's own element."""
    parts = vector.removeprefix("onoise_").split(".")
    if DUT not in parts[:-1]:
        return "bench " + ".".join(parts)
    name = parts[parts.index(DUT) + 1]
    return (name[1:] if name.startswith("x") else name).upper()


def term_of(device):
    for term, devices in TERMS.items():
        if device in devices:
            return term
    return REST


def noise_split(densities, rs_ohm, frequency_mhz):
    """Splits F - 1 into the terms of the sizing contract. densities holds ngspice's noise
    vectors in V/sqrt(Hz) at one frequency: inoise_spectrum, onoise_spectrum and every
    generator's onoise_..., of which each device's total is the name the others extend."""
    try:
        output = densities["onoise_spectrum"]
        referred = densities["inoise_spectrum"]
    except KeyError as missing:
        raise CheckError(f"noise at {frequency_mhz:g} MHz: no {missing.args[0]}") from None
    if not output > 0 or not referred > 0:
        raise CheckError(f"noise at {frequency_mhz:g} MHz: no output noise")
    total = referred ** 2 / (4 * BOLTZMANN * T0 * rs_ohm)

    names = [n for n in densities if n.startswith("onoise_") and n != "onoise_spectrum"]
    totals = [n for n in names if not any(n != m and n.startswith(m + "_") for m in names)]
    devices = {}
    for name in totals:
        device = device_of(name)
        devices[device] = devices.get(device, 0.0) + densities[name] ** 2 / output ** 2 * total
    terms = {term: 0.0 for term in (*TERMS, REST)}
    for device, part in devices.items():
        terms[term_of(device)] += part

    parts = sum(terms.values())
    if not abs(parts / total - 1) <= NOISE_SUM_TOLERANCE:
        raise CheckError(f"noise at {frequency_mhz:g} MHz: the device parts add up to"
                         f" {parts:.4g}, F - 1 is {total:.4g}, more than"
                         f" {NOISE_SUM_TOLERANCE * 100:g} % apart")
    return NoiseSplit(frequency_mhz, total, terms, devices)


def noise_agreement(split, predicted):
    """The report of one frequency: predicted terms and NF (from [noise.tt]) against ngspice."""
    difference = split.nf_db - predicted["nf_db"]
    met = abs(difference) <= NF_AGREEMENT_DB
    lines = [f"noise at tt, {split.frequency_mhz:g} MHz: NF predicted {predicted['nf_db']:.2f} dB,"
             f" simulated {split.nf_db:.2f} dB ({difference:+.2f} dB),"
             f" {NF_AGREEMENT_DB:g} dB agreement {'met' if met else 'missed'}",
             f"  {'term':6} {'predicted':>9} {'simulated':>9}  devices"]
    for term, simulated in split.terms.items():
        guess = f"{predicted[term]:9.4f}" if term in predicted else f"{'-':>9}"
        members = sorted((d for d in split.devices if term_of(d) == term),
                         key=lambda d: -split.devices[d])
        listed = ", ".join(f"{d} {split.devices[d]:.4f}" for d in members)
        lines.append(f"  {term:6} {guess} {simulated:9.4f}  {listed}")
    lines.append(f"  {'F - 1':6} {sum(predicted[t] for t in TERMS):9.4f} {split.total:9.4f}")
    return met, lines


# the command

def run_check(directory, root=".", out=None, tables=None, ngspice="ngspice", xschem="xschem"):
    """Checks the sized design in directory and prints the report. The exit status is 0 when
    cancellation, table range, current budget and reference current are met, 1 when one misses,
    2 when the check cannot run."""
    try:
        return check(Path(root), Path(directory), out, tables, ngspice, xschem)
    except (CheckError, NgspiceError, kit.KitError, OSError) as error:
        print(f"lomnas check: {error}", file=sys.stderr)
        return 2


def run_folder(root, sizing):
    """The default folder of the runs, named after the specification the design was sized from,
    because every design folder that lomnas size writes is named after the cell."""
    return root / "build" / "check" / Path(sizing["spec"]).stem


def check(root, directory, out, tables, ngspice, xschem):
    # inputs
    design = root / directory
    if not design.is_dir():
        raise CheckError(f"design folder {design} does not exist")
    sizing = read_sizing(design / "sizing.toml")
    schematic = design / f"{sizing['cell']}.sch"
    if not schematic.is_file():
        raise CheckError(f"{schematic} does not exist")
    limits = root / sizing["limits"]
    corners = read_corners(limits)
    names = [corner.name for corner in corners]
    if "tt" not in names:
        raise CheckError(f"{limits} has no corner tt, where cancellation and noise are checked")
    for lookup in sizing["lookups"]:
        if lookup["corner"] not in names:
            raise CheckError(f"sizing.toml holds a {lookup['label']} at corner"
                             f" {lookup['corner']}, which {limits} does not name")
    corners.sort(key=lambda corner: corner.name != "tt")
    folder = Path(out) if out else run_folder(root, sizing)
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()
    tables = Path(tables) if tables else root / "build" / "tables"
    kit_path = kit.kit_root()
    identity = kit.identity(kit_path)

    # netlist
    spice = netlist(schematic.resolve(), folder, kit_path, xschem)
    cell = read_cell(spice.read_text(), sizing["cell"])
    differences = agreement(cell, sizing)
    if differences:
        raise CheckError(f"sizing.toml and {schematic} disagree: " + "; ".join(differences))
    for device in ("M3", "M4", "M5"):
        if cell.element(device).kind != "mos":
            raise CheckError(f"{device} is not a transistor in {schematic}")

    # grids
    models = sorted({e.model for e in cell.transistors()} | {x["model"] for x in sizing["lookups"]})
    grids = {corner.name: {model: read_grid(table_path(tables, model, corner.name), model,
                                            corner.name, identity) for model in models}
             for corner in corners}

    print(f"lomnas check: {directory}, cell {cell.name}, {len(corners)} corners of"
          f" {sizing['limits']}, runs in {folder}")

    # operating points
    operating = {corner.name: operating_point(cell, corner, spice, folder / f"op_{corner.name}",
                                              kit_path, ngspice)
                 for corner in corners}
    typical = operating["tt"].devices
    verdicts = [cancellation(typical["M3"]["gm"], typical["M4"]["gm"], typical["M5"]["gm"],
                             sizing["rf_ohm"], sizing["rs_ohm"])]
    verdicts += [table_range(name, device_points(operating[name],
                                                 sizing["reference"]["unsolved"])
                             + lookup_points(sizing["lookups"], name), grids[name])
                 for name in names]
    verdicts += [current_budget(name, operating[name].branches, operating[name].idd_ua,
                                sizing["budget_ua"])
                 for name in names]
    predicted_iref = sizing["reference"]["iref_ua"]
    missing = [name for name in names if name not in predicted_iref]
    if missing:
        raise CheckError(f"sizing.toml predicts no reference current at {', '.join(missing)}")
    verdicts += [reference_current(name, sizing["reference"]["kind"], operating[name].devices,
                                   predicted_iref[name]) for name in names]
    for verdict in verdicts:
        print(verdict.text)
    sys.stdout.flush()

    # noise at tt
    predicted = sizing["noise"]
    frequencies = predicted["frequencies_mhz"]
    typical_corner = next(corner for corner in corners if corner.name == "tt")
    found = noise_run(cell, typical_corner, spice, folder / "noise_tt", kit_path,
                      sizing["rs_ohm"], frequencies, ngspice)
    for k, (densities, frequency) in enumerate(zip(found, frequencies)):
        split = noise_split(densities, sizing["rs_ohm"], frequency)
        _, lines = noise_agreement(split, {key: values[k] for key, values in predicted.items()})
        print("\n".join(lines))

    misses = [f"{v.invariant} at {v.corner}" for v in verdicts if not v.met]
    if misses:
        print(f"lomnas check: missed {', '.join(misses)}")
        return 1
    print("lomnas check: cancellation, table range, current budget and reference current met")
    return 0
