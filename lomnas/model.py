"""The LNA's DC and small-signal model, evaluated from the gm/ID tables.

solve() finds the operating point at one corner from the drawn sizes, one node at a time: the
bias reference, the inverter's X = Y, the replica node r and the output node. respond() stamps
every device, resistor, capacitor and wiring pair into the node equations and solves them at
each frequency for the source and for each noise source. Each noise term divides by the
source-plane transconductance G = G_core Zin / (Zin + RS), with G_core referred to node X as in
equation (8) of the paper.
"""

import bisect
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from lomnas.lookup import LookupRangeError, TableError
from lomnas.passives import RESISTOR_WIDTH
from lomnas.spec import AC_SWEEP
from lomnas.tables import BOLTZMANN

T0 = 290.0
KELVIN = 273.15
EDGE = 1e-9
NODES = ("x", "y", "g2", "g4", "g5", "r", "vb", "out")
QUANTITIES = ("ID/W", "gm/ID", "gm/gds", "Cgg/W", "Cgd/W", "Cdb/W", "VDSsat", "gamma")

# model, drain, gate, source
CONNECTIONS = {
    "M1": ("sg13_lv_nmos", "y", "x", "vss"),
    "M2": ("sg13_lv_pmos", "y", "g2", "vdd"),
    "MB": ("sg13_lv_pmos", "vb", "vb", "vdd"),
    "M3": ("sg13_lv_nmos", "out", "x", "vss"),
    "M3R": ("sg13_lv_nmos", "r", "x", "vss"),
    "M5": ("sg13_lv_pmos", "out", "g5", "vdd"),
    "M5R": ("sg13_lv_pmos", "r", "r", "vdd"),
    "M4": ("sg13_lv_nmos", "vdd", "g4", "out"),
}
RESISTORS = {"RF": ("x", "y"), "RB1": ("vb", "g2"), "RB2": ("r", "g5"), "RB3": ("vdd", "g4")}
# bias reference resistors by kind
REFERENCE_RESISTORS = {"supply": {"RREF": ("vb", "vss")},
                       "threshold": {"RREF": ("rx", "vss")},
                       "mix": {"RREF": ("rx", "vss"), "RREFV": ("vb", "vss")}}
KINDS = tuple(REFERENCE_RESISTORS)
# threshold loop, solved at DC
LOOP = {
    "MB2": ("sg13_lv_pmos", "ry", "vb", "vdd"),
    "MR1": ("sg13_lv_nmos", "ry", "rx", "vss"),
    "MR2": ("sg13_lv_nmos", "vb", "ry", "rx"),
}
# The start-up (MS1 to MS3) is off once the reference runs, so it is not solved. Its pull-up MS3
# still draws about 1 uA, which this allowance adds to the supply current.
STARTUP_ALLOWANCE = 1e-6
# -3 dB search block
CORNER_BLOCK = 32
# loop currents scanned
LOOP_SCAN = np.logspace(-8, -3, 26).tolist()
# node solve's first step
NODE_STEP = 0.04
# loop search factor around tt
LOOP_NEAR = 1.4
CAPACITORS = {"C1": ("g2", "x"), "C2": ("g5", "x"), "C3": ("g4", "y"), "CB": ("vb", "vdd")}

# terms of F - 1
TERMS = {
    "f1": ("M1", "M2", "RB1", "MB", "RREF", "RREFV"),
    "f2": ("M3", "M4", "M5"),
    "f_rf": ("RF",),
    "f_rb2": ("RB2", "M3R", "M5R"),
    "f_rb3": ("RB3",),
}


class ModelError(Exception):
    pass


def read_mismatch(root):
    """The kit's one-sigma mismatch of VT (V um) and of mobility (fraction um) per device, from
    its ngspice mismatch parameters, each divided by sqrt(W L) in um."""
    path = Path(root) / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the kit's mismatch parameters: {error}") from None
    found = {}
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        values = []
        for name in ("delvto", "factuo"):
            key = f"sg13g2_{device[5:]}_{name}_mm"
            match = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)", text, re.MULTILINE)
            if not match:
                raise ModelError(f"{path} has no parameter {key}")
            values.append(float(match.group(1)))
        found[device] = tuple(values)
    return found


def current_sigma(size, gmid, mismatch):
    """One-sigma relative mismatch of a device's drain current at a given gm/ID."""
    vt, mobility = mismatch[size.model]
    root_area = math.sqrt(size.w * size.l)
    return math.hypot(gmid * vt / root_area, mobility / root_area)


class CancellationError(ModelError):
    pass


@dataclass(frozen=True)
class Point:
    """Conditions of one evaluation: MOS tables of a corner, passives, temperature, supply."""
    name: str
    tables: str
    process: str
    temp: float
    vdd: float
    res: str = "typ"
    cap: str = "typ"


def uniform(axis):
    """The step of an evenly spaced axis, or None."""
    steps = np.diff(axis)
    if len(steps) and np.allclose(steps, steps[0], rtol=0, atol=1e-9):
        return float(steps[0])
    return None


def even_steps(table, name, axis):
    """An evenly spaced axis as (first, step, lowest, highest, top cell) for inline lookups."""
    step = uniform(axis)
    if len(axis) < 2 or not step:
        raise TableError(f"{table.device} ({table.corner}): the {name} axis is not evenly"
                         f" spaced ({', '.join(f'{value:g}' for value in axis)})")
    return axis[0], step, axis[0] - EDGE, axis[-1] + EDGE, len(axis) - 2


def bracketer(axis, outside):
    """A function from a coordinate to its grid cell and the weight of the cell's upper end on
    one axis: by arithmetic on an evenly spaced axis, by bisection otherwise. outside(value)
    makes the error for a coordinate off the grid."""
    first, last = axis[0], axis[-1]
    low, high = first - EDGE, last + EDGE
    top = len(axis) - 2
    step = uniform(axis)
    if step:
        def bracket(value):
            if not low <= value <= high:
                raise outside(value)
            position = (value - first) / step
            i = int(position)
            if i < 0:
                i = 0
            elif i > top:
                i = top
            t = position - i
            if t < 0.0:
                t = 0.0
            elif t > 1.0:
                t = 1.0
            return i, t
    else:
        def bracket(value):
            if not low <= value <= high:
                raise outside(value)
            if value <= first:
                return 0, 0.0
            if value >= last:
                return top, 1.0
            i = bisect.bisect_right(axis, value) - 1
            return i, (value - axis[i]) / (axis[i + 1] - axis[i])
    return bracket


class Curves:
    """One device model at one corner and one length of the grid, with fast trilinear lookups
    in VGS, VDS and VSB. The grids are kept as Python lists too, because the sizer asks for one
    point at a time and plain floats are several times quicker there than numpy's scalars.
    Every lookup widens the recorded range of its coordinates."""

    def __init__(self, table, length):
        matches = [i for i, value in enumerate(table.lengths) if abs(value - length) < EDGE]
        if not matches:
            lengths = ", ".join(f"{value:g}" for value in table.lengths)
            raise LookupRangeError(f"{table.device} ({table.corner}): L = {length:g} um is not"
                                   f" a length of the grid ({lengths})")
        index = matches[0]
        self.device = table.device
        self.corner = table.corner
        self.length = float(table.lengths[index])
        self.vgs = [float(v) for v in table.vgs]
        self.vds = [float(v) for v in table.vds]
        self.vsb = [float(v) for v in table.vsb]
        self.stack = np.ascontiguousarray(
            np.stack([table.data[name][index] for name in QUANTITIES], axis=-1))
        self.density_grid = table.data["ID/W"][index]
        self.gmid_grid = table.data["gm/ID"][index]
        self.ranges = None
        self.recording = False

        # ID/W as plain lists
        self.density_flat = self.density_grid.ravel().tolist()
        self.strides = (len(self.vds) * len(self.vsb), len(self.vsb))
        self.density_lines = [[self.density_grid[:, j, k].tolist() for k in range(len(self.vsb))]
                              for j in range(len(self.vds))]
        falls = np.argwhere(np.diff(self.density_grid, axis=0) <= 0)
        if len(falls):
            j, k = falls[0][1:]
            raise TableError(f"{self.device} ({self.corner}): ID/W does not rise with VGS at"
                             f" L = {self.length:g} um, VDS {self.vds[j]:g} V, VSB"
                             f" {self.vsb[k]:g} V, so VGS at a current density is not unique")
        self.vgs_steps = even_steps(table, "VGS", self.vgs)
        self.vsb_steps = even_steps(table, "VSB", self.vsb)
        self.at_vgs = bracketer(self.vgs, lambda value: self.outside("VGS", self.vgs, value))
        self.at_vds = bracketer(self.vds, lambda value: self.outside("VDS", self.vds, value))
        self.at_vsb = bracketer(self.vsb, lambda value: self.outside("VSB", self.vsb, value))

    def outside(self, name, axis, value):
        return LookupRangeError(f"{self.device} ({self.corner}): {name} = {value:.4g} V is"
                                f" outside the grid, {axis[0]:g} to {axis[-1]:g} V"
                                f" (L = {self.length:g} um)")

    def reset(self):
        self.ranges = None

    def note(self, vgs, vds, vsb):
        if self.ranges is None:
            self.ranges = [[vgs, vgs], [vds, vds], [vsb, vsb]]
            return
        for bounds, value in zip(self.ranges, (vgs, vds, vsb)):
            if value < bounds[0]:
                bounds[0] = value
            elif value > bounds[1]:
                bounds[1] = value

    def locate(self, vgs, vds, vsb):
        if self.recording:
            self.note(vgs, vds, vsb)
        return self.at_vgs(vgs), self.at_vds(vds), self.at_vsb(vsb)

    def density(self, vgs, vds, vsb):
        """ID/W in uA/um. The most frequent lookup of the sizer, so its cells are found inline:
        VGS and VSB on their even steps, VDS by bisection."""
        if self.recording:
            self.note(vgs, vds, vsb)
        first, step, low, high, top = self.vgs_steps
        if not low <= vgs <= high:
            raise self.outside("VGS", self.vgs, vgs)
        position = (vgs - first) / step
        i = int(position)
        i = 0 if i < 0 else top if i > top else i
        a = position - i
        a = 0.0 if a < 0.0 else 1.0 if a > 1.0 else a
        j, b = self.at_vds(vds)
        first, step, low, high, top = self.vsb_steps
        if not low <= vsb <= high:
            raise self.outside("VSB", self.vsb, vsb)
        position = (vsb - first) / step
        k = int(position)
        k = 0 if k < 0 else top if k > top else k
        c = position - k
        c = 0.0 if c < 0.0 else 1.0 if c > 1.0 else c

        g = self.density_flat
        across, along = self.strides
        n = i * across + j * along + k
        m = n + across
        if c == 0.0:
            # Every device but M4 and MR2 has its source at the bulk, on the VSB = 0 line.
            low = (1 - b) * g[n] + b * g[n + along]
            high = (1 - b) * g[m] + b * g[m + along]
        else:
            low = ((1 - b) * ((1 - c) * g[n] + c * g[n + 1])
                   + b * ((1 - c) * g[n + along] + c * g[n + along + 1]))
            high = ((1 - b) * ((1 - c) * g[m] + c * g[m + 1])
                    + b * ((1 - c) * g[m + along] + c * g[m + along + 1]))
        return (1 - a) * low + a * high

    def point(self, vgs, vds, vsb):
        (i, a), (j, b), (k, c) = self.locate(vgs, vds, vsb)
        cube = self.stack[i:i + 2, j:j + 2, k:k + 2].reshape(8, len(QUANTITIES))
        x0, x1, y0, y1, z0, z1 = 1 - a, a, 1 - b, b, 1 - c, c
        weights = np.array([x0 * y0 * z0, x0 * y0 * z1, x0 * y1 * z0, x0 * y1 * z1,
                            x1 * y0 * z0, x1 * y0 * z1, x1 * y1 * z0, x1 * y1 * z1])
        return dict(zip(QUANTITIES, (weights @ cube).tolist()))

    def vgs_at_density(self, density, vds, vsb):
        """VGS at which ID/W (uA/um) takes a value, on the rising curve at VDS and VSB."""
        j, b = self.at_vds(vds)
        k, c = self.at_vsb(vsb)
        lines = self.density_lines
        first, second = lines[j][k], lines[j + 1][k]
        w1, w2 = (1 - b) * (1 - c), b * (1 - c)
        if c == 0.0:
            def curve(n):
                return w1 * first[n] + w2 * second[n]

            starts = (bisect.bisect_left(first, density), bisect.bisect_left(second, density))
        else:
            third, fourth = lines[j][k + 1], lines[j + 1][k + 1]
            w3, w4 = (1 - b) * c, b * c

            def curve(n):
                return w1 * first[n] + w2 * second[n] + w3 * third[n] + w4 * fourth[n]

            starts = (bisect.bisect_left(first, density), bisect.bisect_left(second, density),
                      bisect.bisect_left(third, density), bisect.bisect_left(fourth, density))

        count = len(first)
        bottom, top = curve(0), curve(count - 1)
        if not bottom <= density <= top:
            raise LookupRangeError(f"{self.device} ({self.corner}): ID/W = {density:.4g} uA/um is"
                                   f" outside the grid, {bottom:.4g} to {top:.4g} uA/um"
                                   f" (L = {self.length:g} um, VDS {vds:.3g} V, VSB {vsb:.3g} V)")

        # Every line rises with VGS, so the blended curve reaches density between the points
        # where its own lines reach it. Only that stretch is bisected.
        low, high = min(starts), min(count - 1, max(starts)) + 1
        while low < high:
            middle = (low + high) >> 1
            if curve(middle) < density:
                low = middle + 1
            else:
                high = middle
        n = low
        vgs = self.vgs[n]
        if n > 0:
            before, after = curve(n - 1), curve(n)
            t = (density - before) / (after - before)
            vgs = self.vgs[n - 1] + t * (self.vgs[n] - self.vgs[n - 1])
        if self.recording:
            self.note(vgs, vds, vsb)
        return float(vgs)

    def vgs_at_gmid(self, gmid, vds, vsb):
        """VGS on the falling branch of gm/ID, past its peak."""
        j, b = self.at_vds(vds)
        k, c = self.at_vsb(vsb)
        grid = self.gmid_grid
        curve = ((1 - b) * (1 - c) * grid[:, j, k] + b * (1 - c) * grid[:, j + 1, k]
                 + (1 - b) * c * grid[:, j, k + 1] + b * c * grid[:, j + 1, k + 1])
        peak = int(np.argmax(curve))
        branch = curve[peak:]
        if not branch.min() <= gmid <= branch[0]:
            raise LookupRangeError(f"{self.device} ({self.corner}): gm/ID = {gmid:.4g} 1/V is"
                                   f" outside the falling branch, {branch.min():.4g} to"
                                   f" {branch[0]:.4g} 1/V (L = {self.length:g} um,"
                                   f" VDS {vds:.3g} V, VSB {vsb:.3g} V)")
        n = peak + int(np.argmax(branch <= gmid))
        vgs = self.vgs[n]
        if n > peak:
            t = (curve[n - 1] - gmid) / (curve[n - 1] - curve[n])
            vgs = self.vgs[n - 1] + t * (self.vgs[n] - self.vgs[n - 1])
        if self.recording:
            self.note(vgs, vds, vsb)
        return float(vgs)


class Library:
    """The tables of both devices at every corner, and the passives at each condition."""

    def __init__(self, tables, passives, mismatch):
        self.tables = tables            # (model, table corner) -> lookup.Table
        self.passives = passives        # (res, cap, temp) -> passives.Passives
        self.mismatch = mismatch        # model -> one-sigma (VT, mobility)
        self.cache = {}
        self.recording = False

    def curves(self, model, corner, length):
        key = (model, corner, round(length, 6))
        if key not in self.cache:
            if (model, corner) not in self.tables:
                raise TableError(f"no table of {model} at corner {corner}")
            self.cache[key] = Curves(self.tables[(model, corner)], length)
            self.cache[key].recording = self.recording
        return self.cache[key]

    def record(self, on):
        """Starts or stops recording the range of every lookup, from nothing."""
        self.recording = on
        for curves in self.cache.values():
            curves.reset()
            curves.recording = on

    def ranges(self):
        found = []
        for (model, corner, length), curves in sorted(self.cache.items()):
            if curves.ranges is not None:
                found.append({"model": model, "corner": corner, "l_um": length,
                              "ranges": [list(bounds) for bounds in curves.ranges]})
        return found

    def passive(self, point):
        key = (point.res, point.cap, float(point.temp))
        if key not in self.passives:
            raise ModelError(f"no passives measured at {point.res}/{point.cap}, {point.temp} C")
        return self.passives[key]


@dataclass
class Size:
    model: str
    w: float            # um, total
    l: float            # um
    ng: int             # fingers, total

    @property
    def finger(self):
        return self.w / self.ng


@dataclass
class Design:
    devices: dict                       # name -> Size
    resistors: dict                     # name -> rppd length, um
    capacitors: dict                    # name -> MIM units
    rs: float
    load: float                         # F
    reference: str = "supply"           # supply, threshold or mix
    loop_current: float = 0.0           # A at tt, or 0
    widths: dict = field(default_factory=dict)      # name -> non-default rppd width
    wiring: tuple = ()                  # (node, node, F) of wiring

    @property
    def resistor_nodes(self):
        return {**RESISTORS, **REFERENCE_RESISTORS[self.reference]}

    def width(self, name):
        return self.widths.get(name, RESISTOR_WIDTH)

    def resistance(self, name, passives):
        return passives.resistance(self.resistors[name], self.width(name))

    def capacitance(self, name, passives):
        return self.capacitors.get(name, 0) * passives.unit_farad


@dataclass
class DeviceOp:
    vgs: float
    vds: float
    vsb: float
    id: float               # A
    gm: float
    gds: float
    gmb: float
    cgg: float              # F
    cgd: float
    cdb: float
    vdsat: float
    gamma: float

    @property
    def margin(self):
        return self.vds - self.vdsat


@dataclass
class OperatingPoint:
    point: Point
    nodes: dict                         # DC node voltages
    devices: dict = field(default_factory=dict)
    resistors: dict = field(default_factory=dict)     # ohm
    capacitors: dict = field(default_factory=dict)    # F

    reference: str = "supply"

    @property
    def supply_current(self):
        return self.reference_draw + sum(self.devices[name].id
                                         for name in ("M2", "M5", "M5R", "M4"))

    @property
    def reference_draw(self):
        """What the reference itself draws from VDD: MB, MB2 and the start-up."""
        drawn = sum(self.devices[name].id for name in ("MB", "MB2") if name in self.devices)
        return drawn + (STARTUP_ALLOWANCE if self.reference != "supply" else 0.0)

    @property
    def reference_current(self):
        """The current that RREF carries: MB's in the supply kind, MR2's otherwise."""
        return self.devices["MB" if self.reference == "supply" else "MR2"].id

    @property
    def follower_share(self):
        return self.devices["M4"].id / self.devices["M3"].id

    def follower_sigma(self, sizes, mismatch):
        """One sigma of I4/I3 under mismatch. I4 = I3 - I5, and I5/I3 follows M3R against M3
        and M5 against M5R, so the four devices' current mismatch adds in I5/I3."""
        share = self.devices["M5"].id / self.devices["M3"].id
        parts = [current_sigma(sizes[name], self.devices[name].gm / self.devices[name].id,
                               mismatch) for name in ("M3", "M3R", "M5", "M5R")]
        return share * math.sqrt(sum(part * part for part in parts))

    @property
    def saturation_margin(self):
        return min(op.margin for op in self.devices.values())

    @property
    def loop_margin(self):
        """The smallest saturation margin in the threshold reference's loop, or nan."""
        margins = [self.devices[name].margin for name in LOOP if name in self.devices]
        return min(margins) if margins else math.nan

    def supply_sigma(self, sizes, mismatch):
        """One sigma of the supply current under mismatch, in A. Everything but the reference's
        own branches follows M2's current, which is MB's mirrored; MB against M2 and the
        reference current's own mismatch add. The supply kind's current moves with MB's VT
        over VDD - VSG + 1/(gm/ID); the threshold kind's with MR1's VT, and with MB2 against MB
        through MR1's VGS, over rx; the mix weighs both by its split. rppd's mismatch is left
        out."""
        d = self.devices

        def relative(name):
            return current_sigma(sizes[name], d[name].gm / d[name].id, mismatch)

        mirror = math.hypot(relative("MB"), relative("M2"))
        vt_b = mismatch[sizes["MB"].model][0] / math.sqrt(sizes["MB"].w * sizes["MB"].l)
        vsg = d["MB"].vgs
        supply = vt_b / (self.point.vdd - vsg + d["MB"].id / d["MB"].gm)
        if self.reference == "supply":
            reference = supply
        else:
            rx = self.nodes["rx"]
            vt_r1 = mismatch[sizes["MR1"].model][0] / math.sqrt(sizes["MR1"].w * sizes["MR1"].l)
            copy = math.hypot(relative("MB2"), relative("MB"))
            threshold = math.hypot(vt_r1, copy / (d["MR1"].gm / d["MR1"].id)) / rx
            share = 1 - d["MR2"].id / d["MB"].id if self.reference == "mix" else 0.0
            reference = math.hypot(share * supply, (1 - share) * threshold)
        branches = sum(d[name].id for name in ("MB", "MB2") if name in d)
        return (self.supply_current - branches) * math.hypot(mirror, reference)


def root(function, low, high, what, point, ends=None, xtol=1e-9):
    """The root of function between low and high by Brent's method, to xtol in volts, so that
    the solution does not depend on where its bracket came from. ends holds the function's
    values at low and high when the caller has them already, so that neither end is solved
    again."""
    try:
        f_low, f_high = ends if ends else (function(low), function(high))
    except LookupRangeError as error:
        raise ModelError(f"{what} at {point.name}: {error}") from None
    if f_low * f_high > 0:
        raise ModelError(f"{what} at {point.name} has no solution between {low:.3g} and"
                         f" {high:.3g} V")
    known = {low: f_low, high: f_high}

    def value(x):
        found = known.pop(x) if x in known else function(x)
        if found is None:
            raise ModelError(f"{what} at {point.name} leaves its solvable range between"
                             f" {low:.4g} and {high:.4g}")
        return found

    try:
        return brentq(value, low, high, xtol=xtol, maxiter=200)
    except LookupRangeError as error:
        raise ModelError(f"{what} at {point.name}: {error}") from None


def near_root(function, guess, low, high, what, point):
    """The root of a function that rises through zero once between low and high, bracketed
    from a guess (the same node at tt) in steps that double from NODE_STEP."""
    if guess is None or not low < guess < high:
        return root(function, low, high, what, point)
    try:
        start = function(guess)
    except LookupRangeError:
        return root(function, low, high, what, point)
    if start == 0:
        return guess
    direction = -1.0 if start > 0 else 1.0
    step = NODE_STEP
    while True:
        end = min(max(guess + direction * step, low), high)
        try:
            value = function(end)
        except LookupRangeError:
            return root(function, low, high, what, point)
        if (value > 0) != (start > 0) or value == 0:
            if direction > 0:
                return root(function, guess, end, what, point, (start, value))
            return root(function, end, guess, what, point, (value, start))
        if end in (low, high):
            raise ModelError(f"{what} at {point.name} has no solution between {low:.3g} and"
                             f" {high:.3g} V")
        guess, start, step = end, value, 2 * step


def solve_loop(design, point, passives, curve, current, vdd, low, near=None):
    """The threshold reference (and the mix) at DC: MB's VSG, and the loop's biases and nodes.

    MB's VSG sets the loop current I through MR2 and RREF: MB carries I and, in the mix, the
    supply branch vb/RREFV. Then rx = I RREF, MR2's VGS at I sets ry, and MB2 mirrors MB at
    VDS = VDD - ry. The operating point is where MR1, at VGS = rx and VDS = ry, sinks MB2's
    current. Below it MR1 sinks less than MB2 gives and above it more, so a scan of I up from a
    nanoampere skips the state with no current, which the start-up leaves. The scan finds the
    step that holds the running state, and MB's VSG is then solved within it. near is the loop
    current at tt, around which the running state is looked for first."""
    rref = design.resistance("RREF", passives)
    rrefv = design.resistance("RREFV", passives) if design.reference == "mix" else math.inf
    width2 = design.devices["MR2"].w * 1e-6
    width_b = design.devices["MB"].w * 1e-6
    top = curve["MB"].vgs[-1]

    def state(vsg):
        loop_current = current["MB"](vsg, vsg, 0.0) - (vdd - vsg) / rrefv
        rx = loop_current * rref
        vb = vdd - vsg
        if loop_current <= 0 or rx >= vb - low:
            return None
        vgs2 = curve["MR2"].vgs_at_density(loop_current / width2, vb - rx, rx)
        ry = rx + vgs2
        if ry >= vdd - low:
            return None
        return vb, rx, ry, vgs2

    def mismatch(vsg):
        found = state(vsg)
        if found is None:
            return None
        vb, rx, ry, _ = found
        return current["MR1"](rx, ry, 0.0) - current["MB2"](vsg, vdd - ry, 0.0)

    def diode(loop_current, vsg):
        """MB's VSG near a loop current, as a place to sample the scan: a few steps of fixed
        point on VDS = VSG from the last step's VSG."""
        for _ in range(2):
            density = (loop_current + (vdd - vsg) / rrefv) / width_b
            vsg = curve["MB"].vgs_at_density(density, min(max(vsg, low), top), 0.0)
        return vsg

    what = f"the threshold reference ({design.reference} kind)"
    # Brackets from the narrowest: LOOP_NEAR around the loop current at tt, an eighth to 1.6
    # times the sized current, then scans in steps of 1.6 from that eighth and from 10 nA. A scan
    # step can pass over a running state near the edge of MR2's grid, which a wider bracket holds.
    grids = [LOOP_SCAN]
    if design.loop_current > 0:
        grids.insert(0, [design.loop_current / 8 * 1.6 ** k for k in range(12)])
        grids.insert(0, [design.loop_current / 8, design.loop_current * 1.6])
    if near:
        grids.insert(0, [near / LOOP_NEAR, near * LOOP_NEAR])
    for grid in grids:
        previous = None
        vsg = 0.5
        for loop_current in grid:
            try:
                vsg = diode(loop_current, vsg)
                value = mismatch(vsg)
            except LookupRangeError:
                value = None
            if value is not None and previous is not None and previous[1] < 0 <= value:
                break
            previous = (vsg, value) if value is not None else None
        else:
            continue
        break
    else:
        raise ModelError(f"{what} at {point.name} has no running state between 10 nA and"
                         f" 1 mA of loop current")
    vsg_b = root(mismatch, previous[0], vsg, what, point, (previous[1], value), xtol=1e-10)
    vb, rx, ry, vgs2 = state(vsg_b)
    biases = {"MB2": (vsg_b, vdd - ry, 0.0), "MR1": (rx, ry, 0.0), "MR2": (vgs2, vb - rx, rx)}
    return vsg_b, {"biases": biases, "nodes": {"rx": rx, "ry": ry}}


def solve(design, point, library, guess=None):
    """DC operating point of the block at one point, from the tables. guess is the operating
    point of the same design at tt, from which the solves start."""
    nodes = guess.nodes if guess else {}
    vdd = point.vdd
    passives = library.passive(point)
    sizes = design.devices
    solved = [name for name in sizes if name in CONNECTIONS or name in LOOP]
    curve = {name: library.curves(sizes[name].model, point.tables, sizes[name].l)
             for name in solved}
    current = {name: (lambda vgs, vds, vsb, density=curve[name].density, width=sizes[name].w:
                      density(vgs, vds, vsb) * width * 1e-6)
               for name in solved}
    rref = design.resistance("RREF", passives)
    low = curve["M1"].vds[0]

    loop = {}
    if design.reference == "supply":
        # reference diode against RREF
        vsg_b = root(lambda v: current["MB"](v, v, 0.0) - (vdd - v) / rref, low, vdd - 0.01,
                     "the reference MB/RREF", point)
    else:
        near = guess.devices["MR2"].id if guess else None
        vsg_b, loop = solve_loop(design, point, passives, curve, current, vdd, low, near)

    # inverter, X = Y
    x = near_root(lambda v: current["M1"](v, v, 0.0) - current["M2"](vsg_b, vdd - v, 0.0),
                  nodes.get("x"), low, vdd - low, "the inverter M1/M2", point)

    # replica node r
    r = near_root(lambda v: current["M3R"](x, v, 0.0) - current["M5R"](vdd - v, vdd - v, 0.0),
                  nodes.get("r"), low, vdd - low, "the replica M3R/M5R", point)

    # output node
    top = min(vdd - low, curve["M4"].vsb[-1])
    out = near_root(lambda v: current["M3"](x, v, 0.0) - current["M5"](vdd - r, vdd - v, 0.0)
                    - current["M4"](vdd - v, vdd - v, v), nodes.get("out"), low, top,
                    "the output node", point)

    biases = {"M1": (x, x, 0.0), "M2": (vsg_b, vdd - x, 0.0), "MB": (vsg_b, vsg_b, 0.0),
              "M3": (x, out, 0.0), "M3R": (x, r, 0.0), "M5": (vdd - r, vdd - out, 0.0),
              "M5R": (vdd - r, vdd - r, 0.0), "M4": (vdd - out, vdd - out, out)}
    nodes = {"vb": vdd - vsg_b, "x": x, "y": x, "r": r, "out": out, "g2": vdd - vsg_b,
             "g4": vdd, "g5": r}
    if loop:
        biases.update(loop["biases"])
        nodes.update(loop["nodes"])
    op = OperatingPoint(point, nodes, reference=design.reference)
    for name, (vgs, vds, vsb) in biases.items():
        values = curve[name].point(vgs, vds, vsb)
        width = sizes[name].w
        drain = values["ID/W"] * width * 1e-6
        gm = values["gm/ID"] * drain
        gmb = 0.0
        if name == "M4":
            step = min(0.05, vsb, curve[name].vsb[-1] - vsb)
            if step > 0:
                gmb = (current[name](vgs, vds, vsb - step)
                       - current[name](vgs, vds, vsb + step)) / (2 * step)
        op.devices[name] = DeviceOp(vgs, vds, vsb, drain, gm, gm / values["gm/gds"], gmb,
                                    values["Cgg/W"] * width * 1e-15,
                                    values["Cgd/W"] * width * 1e-15,
                                    values["Cdb/W"] * width * 1e-15,
                                    values["VDSsat"], values["gamma"])
    for name in design.resistor_nodes:
        op.resistors[name] = design.resistance(name, passives)
    for name in CAPACITORS:
        op.capacitors[name] = design.capacitance(name, passives)
    return op


# small-signal network

class Network:
    """The node equations Y(s) = G + s C, stamped once and then solved at any set of frequencies
    as one stacked matrix."""

    def __init__(self):
        size = len(NODES)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    @staticmethod
    def index(node):
        return NODES.index(node) if node in NODES else None

    def admittance(self, matrix, a, b, value):
        i, j = self.index(a), self.index(b)
        if i is not None:
            matrix[i, i] += value
        if j is not None:
            matrix[j, j] += value
        if i is not None and j is not None:
            matrix[i, j] -= value
            matrix[j, i] -= value

    def conductance(self, a, b, g):
        self.admittance(self.g, a, b, g)

    def capacitance(self, a, b, c):
        self.admittance(self.c, a, b, c)

    def transconductance(self, a, b, c, d, g):
        """Current g (v(c) - v(d)) flowing from node a to node b through the element."""
        for node, sign in ((a, 1), (b, -1)):
            i = self.index(node)
            if i is None:
                continue
            for control, polarity in ((c, 1), (d, -1)):
                j = self.index(control)
                if j is not None:
                    self.g[i, j] += sign * polarity * g

    def matrix(self, frequencies):
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        return self.g + s[:, None, None] * self.c


def stamp(op, design):
    """The network of the block at op, with the source resistor at X."""
    net = Network()
    for name, (model, drain, gate, source) in CONNECTIONS.items():
        device = op.devices[name]
        net.transconductance(drain, source, gate, source, device.gm)
        net.conductance(drain, source, device.gds)
        if device.gmb:
            net.transconductance(drain, source, "vss", source, device.gmb)
        bulk = "vss" if model == "sg13_lv_nmos" else "vdd"
        net.capacitance(gate, drain, device.cgd)
        net.capacitance(gate, source, device.cgg - device.cgd)
        net.capacitance(drain, bulk, device.cdb)
        if source not in ("vss", "vdd"):
            # The tables hold no source junction, so it is taken equal to the drain's.
            net.capacitance(source, bulk, device.cdb)
    for name, (a, b) in design.resistor_nodes.items():
        if a in NODES or b in NODES:
            net.conductance(a, b, 1 / op.resistors[name])
    for name, (a, b) in CAPACITORS.items():
        if op.capacitors[name] > 0:
            net.capacitance(a, b, op.capacitors[name])
    for a, b, value in design.wiring:
        net.capacitance(a, b, value)
    net.conductance("x", "vss", 1 / design.rs)
    net.capacitance("out", "vss", design.load)
    return net


def noise_sources(op, design):
    """Each noise source: name, the nodes it drives a current between, its PSD in A^2/Hz. The
    threshold reference's loop (MB2, MR1, MR2 and RREF at rx) reaches vb only through MB's diode
    and is left out: vb feeds only g2, whose noise cancels."""
    kt = BOLTZMANN * (op.point.temp + KELVIN)
    sources = []
    for name, (model, drain, gate, source) in CONNECTIONS.items():
        device = op.devices[name]
        sources.append((name, drain, source, 4 * kt * device.gamma * device.gm))
    for name, (a, b) in design.resistor_nodes.items():
        if a in NODES or b in NODES:
            sources.append((name, a, b, 4 * kt / op.resistors[name]))
    return sources


@dataclass
class Response:
    frequencies: np.ndarray
    zin: np.ndarray
    s11: np.ndarray
    gain: np.ndarray                    # v(out)/v(x)
    terms: dict                         # term -> F per frequency
    parts: dict                         # source -> F per frequency

    @property
    def noise_factor(self):
        return 1 + sum(self.terms.values())


def respond(op, design, frequencies, net=None):
    matrix = (net or stamp(op, design)).matrix(frequencies)
    size = len(NODES)
    sources = noise_sources(op, design)
    x, out = NODES.index("x"), NODES.index("out")

    # source current, then noise sources
    rhs = np.zeros((len(matrix), size, 1 + len(sources)), dtype=complex)
    rhs[:, x, 0] = 1 / design.rs
    for k, (name, a, b, psd) in enumerate(sources, start=1):
        for node, sign in ((a, -1), (b, 1)):
            if node in NODES:
                rhs[:, NODES.index(node), k] = sign
    solution = np.linalg.solve(matrix, rhs)

    vx, vout = solution[:, x, 0], solution[:, out, 0]
    zin = design.rs * vx / (1 - vx)
    # source noise at T0
    source = 4 * BOLTZMANN * T0 / design.rs * np.abs(vout * design.rs) ** 2
    parts = {}
    for k, (name, a, b, psd) in enumerate(sources, start=1):
        parts[name] = psd * np.abs(solution[:, out, k]) ** 2 / source
    terms = {term: sum(parts[name] for name in names if name in parts)
             for term, names in TERMS.items()}
    return Response(np.asarray(frequencies, dtype=float), zin, 2 * vx - 1, vout / vx, terms,
                    parts)


def upper_corner(op, design, reference_frequency, stop=AC_SWEEP[1], per_decade=200, net=None):
    """First frequency above reference_frequency where the gain falls 3 dB below its value
    there, on a sweep of per_decade points a decade, interpolated linearly. The sweep is solved
    CORNER_BLOCK frequencies at a time up to the block that holds the crossing."""
    net = net or stamp(op, design)
    decades = math.log10(stop / reference_frequency)
    frequencies = reference_frequency * 10 ** (np.arange(int(decades * per_decade) + 1)
                                                / per_decade)
    limit = None
    last = None
    for start in range(0, len(frequencies), CORNER_BLOCK):
        block = frequencies[start:start + CORNER_BLOCK]
        gain = np.abs(respond_gain(op, design, block, net))
        if limit is None:
            limit = gain[0] / math.sqrt(2)
        below = np.nonzero(gain < limit)[0]
        if len(below):
            n = below[0]
            before = (block[n - 1], gain[n - 1]) if n > 0 else last
            t = (before[1] - limit) / (before[1] - gain[n])
            return before[0] + t * (block[n] - before[0])
        last = (block[-1], gain[-1])
    return stop


def respond_gain(op, design, frequencies, net=None):
    matrix = (net or stamp(op, design)).matrix(frequencies)
    rhs = np.zeros((len(matrix), len(NODES)), dtype=complex)
    rhs[:, NODES.index("x")] = 1 / design.rs
    solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return solution[:, NODES.index("out")] / solution[:, NODES.index("x")]


# closed forms for the sheet

def closed_forms(op, design, frequency):
    """Rin from equation (2), the Miller input capacitance at X, the coupling factors, Gout,
    Cout and G_core of equation (8), each from the operating point."""
    d, res, cap = op.devices, op.resistors, op.capacitors
    w = 2 * math.pi * frequency
    rf = res["RF"]
    ro = 1 / (d["M1"].gds + d["M2"].gds)

    def coupling(c, gate_c, rb):
        return abs(1j * w * c / (1j * w * (c + gate_c) + 1 / rb))

    gm12_raw = d["M1"].gm + d["M2"].gm
    av = (1 - gm12_raw * rf) * ro / (ro + rf)
    gout = d["M4"].gm + d["M4"].gmb + d["M3"].gds + d["M4"].gds + d["M5"].gds
    gain_out = abs((d["M4"].gm * av - d["M3"].gm - d["M5"].gm) / gout)
    a1 = coupling(cap["C1"], d["M2"].cgg + d["M2"].cgd * abs(av), res["RB1"])
    a2 = coupling(cap["C2"], d["M5"].cgg + d["M5"].cgd * gain_out, res["RB2"])
    a3 = coupling(cap["C3"], d["M4"].cgg, res["RB3"])
    gm12 = d["M1"].gm + a1 * d["M2"].gm
    rin = (rf + ro) / (1 + gm12 * ro)
    miller = {"M1": d["M1"].cgg + d["M1"].cgd * abs(av),
              "M3": d["M3"].cgg + d["M3"].cgd * gain_out}
    cin = (miller["M1"] + miller["M3"] + d["M3R"].cgg
           + a1 * (d["M2"].cgg + d["M2"].cgd * abs(av))
           + a2 * (d["M5"].cgg + d["M5"].cgd * gain_out))
    cout = (design.load + d["M3"].cdb + d["M3"].cgd + d["M5"].cdb + d["M5"].cgd + d["M4"].cdb
            + d["M4"].cgg - d["M4"].cgd + wiring_at(design, "out"))
    cin += wiring_at(design, "x")
    gm5 = a2 * d["M5"].gm
    g_core = a3 * d["M4"].gm * (1 - gm12 * rf) - (d["M3"].gm + gm5)
    return {"rin_ohm": rin, "ro_ohm": ro, "cin_pf": cin * 1e12, "a1": a1, "a2": a2, "a3": a3,
            "gm12_ms": gm12 * 1e3, "gout_ms": gout * 1e3, "cout_pf": cout * 1e12,
            "pole_mhz": gout / (2 * math.pi * cout) / 1e6, "g_core_ms": abs(g_core) * 1e3}


def wiring_at(design, node):
    """The floorplan's wiring capacitance at a node, each pair counted whole."""
    return sum(value for a, b, value in design.wiring if node in (a, b))


def paper_terms(gm, rf, rs, gamma, temp):
    """Equations (5) to (8) of the paper for ideal devices (no capacitance, infinite ro),
    where Zin = 1/gm12 and so the source-plane G is G_core / (1 + gm12 RS); every term is
    scaled by T/T0. gm and gamma are dicts over M1 to M5."""
    gm12 = gm["M1"] + gm["M2"]
    g_core = abs(gm["M4"] * (1 - gm12 * rf) - (gm["M3"] + gm["M5"]))
    g = g_core / (1 + gm12 * rs)
    scale = (temp + KELVIN) / T0
    bracket = (gm["M4"] * (rf + rs) - rs * (gm["M3"] + gm["M5"])) / (1 + rs * gm12)
    f1 = scale * (gamma["M1"] * gm["M1"] + gamma["M2"] * gm["M2"]) * bracket ** 2 / (rs * g * g)
    auxiliary = gamma["M3"] * gm["M3"] + gamma["M4"] * gm["M4"] + gamma["M5"] * gm["M5"]
    f2 = scale * auxiliary / (rs * g * g)
    f_rf = scale * rf * gm["M4"] ** 2 / (rs * g * g)
    return {"f1": f1, "f2": f2, "f_rf": f_rf}
