"""The LNA's floorplan as layout/lna.tcl draws it, for the sizer's area and wiring."""

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import jinja2

TEMPLATE = Path(__file__).parent / "templates" / "lna_params.tcl.j2"

# unit geometry, from layout/lna_lib.tcl
FINGER_SPACE = 0.38         # finger pitch less L
UNIT_EDGE = 0.15            # edge beyond the end columns
HALF_HEIGHT = 0.37          # unit half height beyond W/2
COLUMN_WIDTH = 0.2          # metal2 of a diffusion column

# device nets, from layout/lna.tcl
NETS = {
    "m1": {"drain": "y", "gate": "in", "source": "vss"},
    "m3": {"drain": "out", "gate": "in", "source": "vss"},
    "m3r": {"drain": "r", "gate": "in", "source": "vss"},
    "m4": {"drain": "vdd", "gate": "g4", "source": "out"},
    "m2": {"drain": "y", "gate": "g2", "source": "vdd"},
    "mb": {"drain": "vb", "gate": "vb", "source": "vdd"},
    "m5": {"drain": "out", "gate": "g5", "source": "vdd"},
    "m5r": {"drain": "r", "gate": "r", "source": "vdd"},
    "mb2": {"drain": "ry", "gate": "vb", "source": "vdd"},
    "mr1": {"drain": "ry", "gate": "rx", "source": "vss"},
    "mr2": {"drain": "vb", "gate": "ry", "source": "rx"},
    "ms1": {"drain": "vdd", "gate": "st", "source": "ry"},
    "ms2": {"drain": "st", "gate": "rx", "source": "vss"},
    "ms3": {"drain": "st", "gate": "vss", "source": "vdd"},
}
# row tracks by net
ROW_TRACKS = {
    "nmos": {"y": "y_n", "out": "out_n", "r": "r_n", "vdd": "vdd_n", "ry": "ry_n", "st": "st_n",
             "vb": "vb_n"},
    "pmos": {"y": "y_p", "out": "out_p", "r": "r_p", "ry": "ry_p", "st": "st_p", "vss": "vss_p"},
}
REFERENCE_ROWS = {"nmos": ("ms2", "ms1", "mr1", "mr2"), "pmos": ("ms3", "mb2")}
SPLIT = {"M1": "m1", "M2": "m2", "M3": "m3", "M3R": "m3r", "M4": "m4", "M5": "m5", "M5R": "m5r",
         "MB": "mb"}
WHOLE = ("MB2", "MR1", "MR2", "MS1", "MS2", "MS3")


class FloorplanError(Exception):
    pass


# Tcl

def tcl_words(text):
    """The words of a Tcl list, braces kept as one word without their outer pair."""
    words, depth, word = [], 0, ""
    for char in text:
        if char == "{":
            if depth:
                word += char
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise FloorplanError(f"unbalanced braces in {text.strip()[:40]!r}")
            if depth:
                word += char
            else:
                words.append(word)
                word = ""
        elif char.isspace() and not depth:
            if word:
                words.append(word)
                word = ""
        else:
            word += char
    if depth:
        raise FloorplanError(f"unbalanced braces in {text.strip()[:40]!r}")
    if word:
        words.append(word)
    return words


def tcl_sets(text):
    """name -> value of each top-level `set name value` in a Tcl file of plain assignments."""
    found = {}
    code = "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("#"))
    for command in re.finditer(r"^set\s+(\w+)\s+", code, re.M):
        rest = code[command.end():]
        if rest.startswith("{"):
            depth = 0
            for end, char in enumerate(rest):
                depth += {"{": 1, "}": -1}.get(char, 0)
                if depth == 0:
                    break
            if depth:
                raise FloorplanError(f"set {command.group(1)} has no closing brace")
            found[command.group(1)] = rest[1:end]
        else:
            found[command.group(1)] = rest.split("\n", 1)[0].strip()
    return found


@lru_cache(maxsize=None)
def parameters(reference):
    """The static layout parameters of a kind of reference, rendered from the template."""
    text = jinja2.Template(TEMPLATE.read_text(), undefined=jinja2.StrictUndefined).render(
        generator="", devices={}, resistors={}, capacitors={}, reference=reference,
        reference_devices={})
    return tcl_sets(text)


def number(sets, name):
    try:
        return float(sets[name])
    except KeyError:
        raise FloorplanError(f"the layout parameters set no {name}") from None
    except ValueError:
        raise FloorplanError(f"the layout parameter {name} is {sets[name]!r}, not a number") \
            from None


# floorplan

@dataclass(frozen=True)
class Unit:
    instance: str
    role: str           # device, or dummy
    w: float            # um per finger
    l: float
    nf: int

    @property
    def pitch(self):
        return self.l + FINGER_SPACE

    @property
    def width(self):
        return self.nf * self.pitch + 2 * UNIT_EDGE

    @property
    def half_height(self):
        return self.w / 2 + HALF_HEIGHT


@dataclass
class Wiring:
    """The sidewall of a net's diffusion columns: each column's metal (to its track, and W over
    the diffusion) over its space to the neighbouring column, summed in um per um."""
    sidewall: float = 0.0
    columns: int = 0


@dataclass
class Floorplan:
    reference: str
    units: dict                         # row -> [(Unit, left x)]
    rows: dict                          # row -> (left, right)
    row_y: dict                         # row -> centre y
    track_y: dict
    wiring: dict = field(default_factory=dict)      # net -> Wiring

    @property
    def width(self):
        return max(right for _, right in self.rows.values()) \
            - min(left for left, _ in self.rows.values())

    def track(self, row, net, rail):
        track = net if net == rail else ROW_TRACKS[row].get(net, net)
        if track not in self.track_y:
            raise FloorplanError(f"no track {track} for net {net} of the {row} row")
        return track

    def column(self, track, y, unit):
        """A metal2 column from a unit's diffusion at y to its track."""
        wiring = self.wiring.setdefault(track_net(track), Wiring())
        length = abs(y - self.track_y[track])
        wiring.sidewall += (length + unit.w) / (unit.pitch - COLUMN_WIDTH)
        wiring.columns += 1


def units_of(design):
    """Layout units (w per finger, l, fingers per half or whole) by lower-case name."""
    units = {}
    for name, size in design.devices.items():
        finger = round(size.w / size.ng, 3)
        if name in SPLIT:
            units[SPLIT[name]] = (finger, size.l, size.ng // 2)
        elif name in WHOLE:
            units[name.lower()] = (finger, size.l, size.ng)
    return units


def plan(design):
    """The floorplan of a sized design, as layout/lna.tcl would draw it."""
    return planned(design.reference, tuple(sorted(units_of(design).items())))


@lru_cache(maxsize=64)
def planned(reference, unit_sizes):
    sets = parameters(reference)
    sizes = dict(unit_sizes)
    gap = number(sets, "unit_gap")
    dummy_fingers = int(number(sets, "dummy_fingers"))
    groups = {row: [tcl_words(group) for group in tcl_words(sets[f"{row}_groups"])]
              for row in ("nmos", "pmos")}
    if len(groups["nmos"]) != len(groups["pmos"]):
        raise FloorplanError("the rows have different counts of groups")

    def unit(instance, name):
        if name not in sizes:
            raise FloorplanError(f"the design has no device {name.upper()}")
        return Unit(instance, name, *sizes[name])

    def dummy(instance, neighbour):
        like = unit(instance, neighbour)
        return Unit(instance, "dummy", like.w, like.l, dummy_fingers)

    def row_width(units):
        return sum(u.width for u in units) + gap * (len(units) - 1)

    def group_units(row, group):
        return ([unit(f"x{row}_{name}_a", name) for name in group]
                + [unit(f"x{row}_{name}_b", name) for name in reversed(group)])

    # shared group axes
    axes, last = [], None
    for nmos, pmos in zip(groups["nmos"], groups["pmos"]):
        widths = (row_width(group_units("nmos", nmos)), row_width(group_units("pmos", pmos)))
        if last is None:
            axes.append(0.0)
        else:
            axes.append(axes[-1] + max((a + b) / 2 + gap for a, b in zip(last, widths)))
        last = widths

    placed, cores = {}, {}
    for row in ("nmos", "pmos"):
        core = []
        for group, axis in zip(groups[row], axes):
            units = group_units(row, group)
            x = axis - row_width(units) / 2
            for u in units:
                core.append((u, x))
                x += u.width + gap
        left = dummy(f"x{row}_dummy_a", groups[row][0][0])
        right = dummy(f"x{row}_dummy_b", groups[row][-1][0])
        core.insert(0, (left, core[0][1] - gap - left.width))
        core.append((right, core[-1][1] + core[-1][0].width + gap))
        placed[row] = core
        cores[row] = core[-1][1] + core[-1][0].width

    if reference != "supply":
        start = max(cores.values()) + gap
        for row, names in REFERENCE_ROWS.items():
            x = start
            units = [unit(f"x{row}_{name}", name) for name in names]
            units.append(dummy(f"x{row}_dummy_end", names[-1]))
            for u in units:
                placed[row].append((u, x))
                x += u.width + gap

    rows = {row: (units[0][1], units[-1][1] + units[-1][0].width) for row, units in placed.items()}

    # tracks bottom up, rails outside
    half = {row: max(u.half_height for u, _ in units) for row, units in placed.items()}
    rail = number(sets, "rail_width")
    clearance = number(sets, "rail_clearance")
    side_margin = number(sets, "ring_side_margin")
    track_margin = number(sets, "track_margin")
    space = number(sets, "track_space")
    track_y = {"vss": -(half["nmos"] + clearance + rail / 2)}
    edge = half["nmos"] + side_margin + track_margin
    words = tcl_words(sets["channel_tracks"])
    for name, width in zip(words[::2], words[1::2]):
        track_y[name] = edge + float(width) / 2
        top = edge + float(width)
        edge = top + space
    pmos_y = top + track_margin + side_margin + half["pmos"]
    track_y["vdd"] = pmos_y + half["pmos"] + clearance + rail / 2

    # diffusion columns to their tracks
    floor = Floorplan(reference, placed, rows, {"nmos": 0.0, "pmos": pmos_y}, track_y)
    for row, units in placed.items():
        rail_name = "vss" if row == "nmos" else "vdd"
        for u, _ in units:
            if u.role == "dummy":
                continue
            nets = NETS[u.role]
            for k in range(u.nf + 1):
                track = floor.track(row, nets["drain" if k % 2 == 0 else "source"], rail_name)
                floor.column(track, floor.row_y[row], u)
    return floor


def track_net(track):
    return track[:-2] if track.endswith(("_n", "_p")) else track

