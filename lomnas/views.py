"""Writes a sized LNA's views."""

import math
import os
import tempfile
import tomllib
from pathlib import Path

import jinja2
import numpy as np

from lomnas import extracted, model
from lomnas.extracted import FIGURES
from lomnas.floorplan import SPLIT, WHOLE
from lomnas.size import (PICK_ROWS, REFERENCE_BUDGET, choice_table, noise_frequencies,
                          pick_margin, segments)
from lomnas.spec import AC_SWEEP, NF_FREQUENCY, NOISE_POINTS

TEMPLATES = Path(__file__).parent / "templates"
UNITS = {"supply_current": "uA", "noise_figure": "dB", "input_match": "dB", "gain": "dB",
         "bandwidth": "MHz", "area": "um2", "follower_share": "", "follower_share_mismatch": "",
         "saturation_margin": "mV", "supply_current_mismatch": "uA", "loop_margin": "mV",
         "reference_current": "uA"}
ROWS = tuple(UNITS)

# schematic places and nets
PLACES = (
    ("nmos", "M1", 0, 0, {"d": "y", "g": "in", "s": "vss", "b": "vss"}),
    ("pmos", "M2", 280, 0, {"d": "y", "g": "g2", "s": "vdd", "b": "vdd"}),
    ("rppd", "RF", 560, 0, {"p": "in", "m": "y"}),
    ("cmim", "C1", 840, 0, {"c0": "g2", "c1": "in"}),
    ("rppd", "RB1", 1120, 0, {"p": "vb", "m": "g2"}),
    ("nmos", "M3", 1400, 0, {"d": "out", "g": "in", "s": "vss", "b": "vss"}),
    ("pmos", "M5", 0, 220, {"d": "out", "g": "g5", "s": "vdd", "b": "vdd"}),
    ("cmim", "C2", 280, 220, {"c0": "g5", "c1": "in"}),
    ("rppd", "RB2", 560, 220, {"p": "r", "m": "g5"}),
    ("nmos", "M3R", 840, 220, {"d": "r", "g": "in", "s": "vss", "b": "vss"}),
    ("pmos", "M5R", 1120, 220, {"d": "r", "g": "r", "s": "vdd", "b": "vdd"}),
    ("nmos", "M4", 1400, 220, {"d": "vdd", "g": "g4", "s": "out", "b": "vss"}),
    ("cmim", "C3", 0, 440, {"c0": "g4", "c1": "y"}),
    ("rppd", "RB3", 280, 440, {"p": "vdd", "m": "g4"}),
    ("pmos", "MB", 560, 440, {"d": "vb", "g": "vb", "s": "vdd", "b": "vdd"}),
    ("rppd", "RREF", 840, 440, {"p": "vb", "m": "vss"}),
    ("cmim", "CB", 1120, 440, {"c0": "vb", "c1": "vdd"}),
    ("rppd", "RREFV", 1400, 440, {"p": "vb", "m": "vss"}),
    ("pmos", "MB2", 0, 660, {"d": "ry", "g": "vb", "s": "vdd", "b": "vdd"}),
    ("nmos", "MR1", 280, 660, {"d": "ry", "g": "rx", "s": "vss", "b": "vss"}),
    ("nmos", "MR2", 560, 660, {"d": "vb", "g": "ry", "s": "rx", "b": "vss"}),
    ("nmos", "MS1", 840, 660, {"d": "vdd", "g": "st", "s": "ry", "b": "vss"}),
    ("nmos", "MS2", 1120, 660, {"d": "st", "g": "rx", "s": "vss", "b": "vss"}),
    ("pmos", "MS3", 1400, 660, {"d": "st", "g": "vss", "s": "vdd", "b": "vdd"}),
)


def number(value, digits=6):
    """A short decimal without a trailing zero, for sizes in the schematic and the layout."""
    text = f"{value:.{digits}f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        if not math.isfinite(value):
            raise ValueError(f"a value to write is not finite: {value}")
        return repr(float(f"{float(value):.6g}"))
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"cannot write {value!r} to TOML")


def toml_table(name, table):
    lines = [f"[{name}]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines)


def toml_array(name, tables):
    blocks = []
    for table in tables:
        lines = [f"[[{name}]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def schematic(result, generator):
    design = result.design
    parts = []
    for kind, name, x, y, pins in PLACES:
        if kind in ("nmos", "pmos") and name not in design.devices:
            continue
        if kind == "rppd" and name not in design.resistors:
            continue
        if name == "RREF":
            pins = {"p": model.REFERENCE_RESISTORS[design.reference]["RREF"][0], "m": "vss"}
        if kind in ("nmos", "pmos"):
            size = design.devices[name]
            parts.append(dict(kind=kind, name=name, x=x, y=y, w=number(size.w), l=number(size.l),
                              ng=size.ng, **pins))
        elif kind == "rppd":
            parts.append(dict(kind=kind, name=name, x=x, y=y, w=number(design.width(name)),
                              l=number(design.resistors[name]), **pins))
        elif design.capacitors.get(name, 0) > 0:
            parts.append(dict(kind=kind, name=name, x=x, y=y, w=number(30.0), l=number(30.0),
                              m=design.capacitors[name], **pins))
    return environment().get_template("lna.sch.j2").render(parts=parts, generator=generator)


def spice_frequency(value):
    for suffix, scale in (("g", 1e9), ("meg", 1e6), ("k", 1e3)):
        if value >= scale:
            return number(value / scale) + suffix
    return number(value)


def noise_index(band):
    """The point of the noise bench's sweep at NF_FREQUENCY, or None when it falls between two
    points (read_spec has held it inside the band)."""
    low, high = band
    step = (high - low) / (NOISE_POINTS - 1)
    index = round((NF_FREQUENCY - low) / step)
    return index if abs(low + index * step - NF_FREQUENCY) <= 1 else None


def benches(spec, generator):
    low, high = spec.band
    values = dict(generator=generator, rs=number(spec.rs), load_pf=number(spec.load * 1e12),
                  gain_hz=f"{spec.gain_frequency:.6g}", gain_mhz=number(spec.gain_frequency / 1e6),
                  low_hz=f"{low:.6g}", high_hz=f"{high:.6g}", low_mhz=number(low / 1e6),
                  high_mhz=number(high / 1e6), sweep_start=spice_frequency(AC_SWEEP[0]),
                  sweep_stop=spice_frequency(AC_SWEEP[1]), points=NOISE_POINTS,
                  nf_hz=f"{NF_FREQUENCY:.6g}", nf_mhz=number(NF_FREQUENCY / 1e6),
                  nf_index=noise_index(spec.band))
    env = environment()
    return {name: env.get_template(f"{name}.sp.j2").render(**values)
            for name in ("ac", "noise", "dc")}


def layout_parameters(result, generator):
    design = result.design
    order = ("M1", "M3", "M3R", "M4", "M2", "MB", "M5", "M5R")
    devices = {SPLIT[name]: dict(w=number(design.devices[name].finger, 3),
                                 l=number(design.devices[name].l),
                                 nf=design.devices[name].ng // 2) for name in order}
    whole = {name.lower(): dict(w=number(design.devices[name].finger, 3),
                                l=number(design.devices[name].l), nf=design.devices[name].ng)
             for name in WHOLE if name in design.devices}
    resistors = {}
    for name, length in design.resistors.items():
        count = segments(name, length)
        resistors[name.lower()] = dict(length=number(length / count, 3), segments=count)
    resistors["rf"]["width"] = number(design.width("RF"), 3)
    capacitors = {name.lower(): units for name, units in design.capacitors.items()}
    return environment().get_template("lna_params.tcl.j2").render(
        generator=generator, devices=devices, resistors=resistors, capacitors=capacitors,
        reference=design.reference, reference_devices=whole)


def operating_point_table(op):
    table = {}
    for name, device in op.devices.items():
        table[name] = dict(id_ua=device.id * 1e6, vgs_v=device.vgs, vds_v=device.vds,
                           vsb_v=device.vsb, gm_ms=device.gm * 1e3,
                           gmid=device.gm / device.id, gds_us=device.gds * 1e6,
                           vdsat_v=device.vdsat, gamma=device.gamma)
    return table


def search_tables(result, kinds):
    """The search that picked the block, and each other kind's choice, so that `lomnas views`
    writes the same views again with no search."""
    blocks = [toml_table("search", {"score": result.score, "evaluations": result.evaluations})]
    for kind, other in kinds.items():
        if kind != result.design.reference:
            blocks.append(toml_table(f"search.{kind}", {
                "score": other.score, "evaluations": other.evaluations,
                **choice_table(other.choice)}))
    return blocks


def sizing_toml(result, generator, spec_path, limits_path, identity, kinds):
    spec, design = result.spec, result.design
    tt = result.operating["tt"]
    op = operating_point_table(tt)
    blocks = [f"# {generator}", toml_table("design", {
        "cell": "lna", "spec": str(spec_path), "limits": str(limits_path), "kit": identity,
        "reference": design.reference, "g_core_plane": "X", "vdd_v": spec.vdd, "rs_ohm": spec.rs,
        "budget_ua": spec.budget * 1e6, "load_pf": spec.load * 1e12,
        "band_mhz": [spec.band[0] / 1e6, spec.band[1] / 1e6]})]
    blocks.append(toml_table("choice", choice_table(result.choice)))
    blocks += search_tables(result, kinds)
    for name, size in design.devices.items():
        entry = {"model": size.model, "w_um": size.w, "l_um": size.l, "ng": size.ng, "m": 1,
                 "finger_um": size.finger}
        entry.update(op.get(name, {}))
        blocks.append(toml_table(f"device.{name}", entry))
    for name, length in design.resistors.items():
        count = segments(name, length)
        blocks.append(toml_table(f"resistor.{name}", {
            "w_um": design.width(name), "l_um": length, "b": 0, "m": 1,
            "segments": count, "r_ohm": tt.resistors[name]}))
    for name, units in design.capacitors.items():
        if units:
            blocks.append(toml_table(f"capacitor.{name}", {
                "w_um": 30.0, "l_um": 30.0, "m": units, "c_pf": tt.capacitors[name] * 1e12}))
    d = tt.devices
    blocks.append(toml_table("bias", {
        "iref_ua": tt.reference_current * 1e6, "mb_ua": d["MB"].id * 1e6,
        "inverter_ua": d["M2"].id * 1e6, "i3_ua": d["M3"].id * 1e6,
        "i4_ua": d["M4"].id * 1e6, "i5_ua": d["M5"].id * 1e6, "replica_ua": d["M5R"].id * 1e6,
        "total_ua": tt.supply_current * 1e6}))
    blocks.append(toml_table("nodes", {f"{name}_v": value for name, value in tt.nodes.items()}))
    corners = [p.name for p in result.points if p.name not in
               [c.name for c in spec.crossings]]
    blocks.append(toml_table("reference", {
        "kind": design.reference, "corners": corners,
        "iref_ua": [result.operating[name].reference_current * 1e6 for name in corners],
        "unsolved": [name for name in design.devices if name not in tt.devices]}))
    blocks.append(toml_table("cancellation", {
        "ratio": result.cancellation, "target": 1 + tt.resistors["RF"] / spec.rs}))
    lookups = []
    for entry in result.lookups:
        (vgs, vds, vsb) = entry["ranges"]
        lookups.append({"device": entry["device"], "model": entry["model"],
                        "corner": entry["corner"], "l_um": entry["l_um"],
                        "vgs_v": vgs, "vds_v": vds, "vsb_v": vsb})
    blocks.append(toml_array("lookup", lookups))
    for corner, terms in result.noise.items():
        blocks.append(toml_table(f"noise.{corner}", terms))
    return "\n\n".join(blocks) + "\n"


def fmt(value, row):
    if not math.isfinite(value):
        return "-"
    if row in ("follower_share", "follower_share_mismatch"):
        return f"{value:.3f}"
    if row in ("supply_current", "bandwidth", "saturation_margin", "area"):
        return f"{value:.0f}" if row == "area" else f"{value:.1f}"
    return f"{value:.2f}"


def reference_table(kinds, picked):
    """The kinds of reference side by side: each row's worst margin at the six corners, then
    the current, S11, gain and bandwidth at each crossing."""
    names = list(kinds)
    first = kinds[names[0]]
    corners = [p.name for p in first.points if p.name not in
               [c.name for c in first.spec.crossings]]
    lines = ["## Bias reference", "",
             f"Each kind of reference was sized; the {picked} kind has the best worst margin of"
             f" {', '.join(PICK_ROWS)} at the corners ({', '.join(corners)}), the measure"
             " by which the sizer picks the kind. Margins are fractions of each row's limit, worst over the"
             " corners; the noise row is given for comparison.", "",
             "| Row | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    rows = [row for row in ROWS if row != "area"]
    for row in rows:
        cells = []
        for name in names:
            worst = kinds[name].worst.get(row)
            cells.append(f"{worst[0] * 100:+.1f} % ({fmt(worst[1], row)} at {worst[2]})"
                         if worst else "-")
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    lines.append("| worst of " + ", ".join(PICK_ROWS) + " | " + " | ".join(
        f"{pick_margin(kinds[name]) * 100:+.1f} %" for name in names) + " |")
    lines.append("| area estimate um2 | " + " | ".join(
        f"{kinds[name].area:.0f}" for name in names) + " |")
    lines += ["", "At the crossings (not corners of the specification): supply current uA, S11 dB,"
              " gain dB and bandwidth MHz, with the rows each misses.", "",
              "| Crossing | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for crossing in first.spec.crossings:
        cells = []
        for name in names:
            f = kinds[name].figures[crossing.name]
            missed = [row for row in ("supply_current", "input_match", "gain", "bandwidth")
                      if margin_of(kinds[name], row, getattr(f, row)) < 0]
            cells.append(f"{f.supply_current:.0f}, {f.input_match:.2f}, {f.gain:.2f},"
                         f" {f.bandwidth:.0f}" + (f" (misses {', '.join(missed)})"
                                                  if missed else ""))
        lines.append(f"| {crossing.name} | " + " | ".join(cells) + " |")
    return lines


def margin_of(result, row, value):
    from lomnas.size import margin

    return margin(row, value, result.limits[row])


def sheet(result, generator, kinds):
    spec = result.spec
    points = [p.name for p in result.points]
    limits = result.limits
    wiring = (f"with the wiring model of the floorplan fitted to {spec.wiring.run}"
              if spec.wiring else "without wiring")
    lines = [f"<!-- {generator} -->", "# LNA sizing sheet", "",
             "Figures predicted by lomnas's small-signal model from the gm/ID tables, on the"
             f" schematic {wiring}. G_core is referred to node X (equation (8) of the"
             " LNA paper, doc/sizer.rst); every noise term divides by the source-plane G = G_core Zin/(Zin + RS).",
             ""]
    lines += reference_table(kinds, result.design.reference)
    lines += against_extracted(result)
    lines += wiring_table(result.design)
    lines += ["", "## Rows at every point", "",
             "| Row | Limit | " + " | ".join(points) + " | Worst margin |",
             "|---|---|" + "---|" * len(points) + "---|"]
    for row in ROWS:
        if row == "area" or (row == "loop_margin" and result.design.reference == "supply"):
            continue
        sense = "<=" if result.sense[row] == "max" else ">="
        unit = f" {UNITS[row]}" if UNITS[row] else ""
        values = [fmt(getattr(result.figures[p], row), row) for p in points]
        worst = result.worst.get(row)
        note = f"{worst[0] * 100:+.1f} % at {worst[2]}" if worst else "-"
        lines.append(f"| {row} | {sense} {limits[row]:g}{unit} | " + " | ".join(values)
                     + f" | {note} |")
    lines += ["", "follower_share_mismatch is I4/I3 less three sigma of the kit's mismatch"
              " (Pelgrom coefficients of VT and mobility over sqrt(W L)) in M3, M3R, M5 and M5R,"
              " at tt and ss_hot as signoff samples it. supply_current_mismatch is the supply"
              " current plus three sigma of MB against M2 and of the reference current's own"
              " mismatch. loop_margin is the least saturation margin of MB2, MR1 and MR2, and"
              " reference_current what MB, MB2 and the start-up draw, held at tt to"
              f" {REFERENCE_BUDGET * 1e6:g} uA."
              " The crossings hold the follower share and, with a threshold loop, its margin.",
              "",
              f"Area estimate: {result.area:.0f} um2 against {limits['area']:g} um2 (signoff's"
              " lna.area_um2 measures the drawn block).", "",
              "Choices on an end of their search range: " + (", ".join(
                  f"{name} = {value:g} ({end})" for name, value, end in result.bounds)
                  or "none") + ".", "",
              f"The search scored {result.score:+.4f} after {result.evaluations} evaluations."
              " Margins are fractions of the limit. The score is the noise row's margin while"
              " every other row keeps 2 % of margin (the area 5 %, the current under mismatch"
              " 4 %). Below that, the smallest"
              " margin of the current, the area, the follower share and the saturation margin"
              " adds a thousand times its shortfall, and that of the other rows a hundred"
              " times.", ""]

    lines += ["## Noise terms", "", "Parts of F - 1, each at the corner's temperature against a"
              " source at 290 K.", "",
              "| Corner | MHz | f1 (M1, M2, RB1, reference) | f2 (M3, M4, M5) | f_rf"
              " | f_rb2 (with r) | f_rb3 | NF dB |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, terms in result.noise.items():
        for k, frequency in enumerate(terms["frequencies_mhz"]):
            lines.append(f"| {corner} | {frequency:g} | " + " | ".join(
                f"{terms[name][k]:.4f}" for name in model.TERMS) + f" | {terms['nf_db'][k]:.2f} |")

    lines += closed_forms_table(result)

    tt = result.operating["tt"]
    lines += ["", "## Operating point at tt", "",
              "| Device | W um | L um | ng | ID uA | VGS V | VDS V | VSB V | gm/ID 1/V"
              " | VDS - VDSsat mV |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for name, size in result.design.devices.items():
        if name not in tt.devices:
            lines.append(f"| {name} | {size.w:.2f} | {size.l:g} | {size.ng} | start-up, not"
                         " solved | | | | | |")
            continue
        d = tt.devices[name]
        lines.append(f"| {name} | {size.w:.2f} | {size.l:g} | {size.ng} | {d.id * 1e6:.1f} |"
                     f" {d.vgs:.3f} | {d.vds:.3f} | {d.vsb:.3f} | {d.gm / d.id:.1f} |"
                     f" {d.margin * 1e3:.0f} |")
    lines += ["", f"Cancellation at tt: (gm3 + gm5)/gm4 = {result.cancellation:.3f} against"
              f" 1 + RF/RS = {1 + tt.resistors['RF'] / spec.rs:.3f}.", ""]
    return "\n".join(lines)


def closed_forms_table(result):
    """The closed forms at each sheet corner, at the band's centre as finish() solves them."""
    centre = noise_frequencies(result.spec.band)[1]
    lines = ["", f"## Closed forms at {centre / 1e6:g} MHz", "",
             "| Corner | Rin (2) ohm | ro ohm | Cin pF | gm12 mS | a1 | a2 | a3 | Gout mS"
             " | Cout pF | Gout/(2 pi Cout) MHz | G_core mS |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, forms in result.closed.items():
        lines.append(f"| {corner} | {forms['rin_ohm']:.1f} | {forms['ro_ohm']:.0f} |"
                     f" {forms['cin_pf']:.2f} | {forms['gm12_ms']:.2f} | {forms['a1']:.3f} |"
                     f" {forms['a2']:.3f} | {forms['a3']:.3f} | {forms['gout_ms']:.2f} |"
                     f" {forms['cout_pf']:.3f} | {forms['pole_mhz']:.0f} |"
                     f" {forms['g_core_ms']:.2f} |")
    return lines


def against_extracted(result):
    """The prediction beside the extracted figures of the recorded sign-off run, or why not."""
    spec = result.spec
    lines = ["", "## Predicted against extracted", ""]
    recorded = extracted.load(spec.extracted) if spec.extracted else None
    if recorded is None:
        where = os.path.relpath(spec.extracted) if spec.extracted else "no [layout] in the spec"
        return lines + [f"No sign-off run of a drawn sizing is recorded ({where}).", ""]
    run, choice, values = recorded
    predicted = {(row, corner): getattr(result.figures[corner], FIGURES[row][1])
                 for row in FIGURES for corner in extracted.CORNERS}
    same = choice == tomllib.loads(toml_table("choice", choice_table(result.choice)))["choice"]
    lines.append(f"Extracted: {run}. " + (
        "It drew this sizing." if same else
        "It drew another sizing than this one, so the rows compare two designs."))
    lines += ["", "| Row | Corner | Predicted | Extracted | Difference | Tolerance | Within |",
              "|---|---|---|---|---|---|---|"]
    for row, corner, mine, theirs, difference, tolerance, within in extracted.agreement(
            predicted, values):
        relative = FIGURES[row][3]
        shown = f"{difference * 100:+.1f} %" if relative else f"{difference:+.2f} dB"
        allowed = f"{tolerance * 100:g} %" if relative else f"{tolerance:g} dB"
        lines.append(f"| {row} | {corner} | {fmt(mine, row)} | {fmt(theirs, row)} | {shown} |"
                     f" {allowed} | {'yes' if within else 'no'} |")
    return lines + [""]


def wiring_table(design):
    if not design.wiring:
        return []
    lines = ["## Wiring", "", "The floorplan's wiring capacitance on each node of the network,"
             " each pair counted at both of its nodes (the supplies are AC ground).", "",
             "| Node | fF |", "|---|---|"]
    for node in model.NODES:
        lines.append(f"| {node} | {model.wiring_at(design, node) * 1e15:.1f} |")
    return lines + [""]


def misses(result, generator):
    lines = [f"# {generator}"]
    for row in ROWS:
        worst = result.worst.get(row)
        if worst and worst[0] < 0:
            sense = "at most" if result.sense[row] == "max" else "at least"
            unit = f" {UNITS[row]}" if UNITS[row] else ""
            lines.append(f"{row} {worst[2]}: {fmt(worst[1], row)}{unit}, limit {sense}"
                         f" {result.limits[row]:g}{unit}")
    return "\n".join(lines) + "\n"


def write(files, root):
    """Writes every file or none: each goes to a temporary file first, then all are renamed."""
    root = Path(root)
    for relative, text in files.items():
        if not isinstance(text, str):
            raise TypeError(f"{relative}: the rendered view is not text")
    staged = []
    try:
        for relative, text in files.items():
            target = root / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
            staged.append((temporary, target))
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, target in staged:
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    return [target for _, target in staged]


def render(result, spec_path, limits_path, identity, kinds=None, generator=None):
    """Every view of a sized LNA, by path relative to the project's root. kinds holds the
    result of each kind of reference that was sized, for the sheet's comparison."""
    generator = generator or f"generated by lomnas size from {spec_path}; do not edit"
    kinds = kinds or {result.design.reference: result}
    files = {
        "design/lna/sizing.toml": sizing_toml(result, generator, spec_path, limits_path, identity,
                                              kinds),
        "design/lna/lna.sch": schematic(result, generator),
        "design/lna/sheet.md": sheet(result, generator, kinds),
        "design/lna/misses.txt": misses(result, generator),
        "layout/lna_params.tcl": layout_parameters(result, generator),
    }
    for name, text in benches(result.spec, generator).items():
        files[f"benches/{name}.sp"] = text
    return files
