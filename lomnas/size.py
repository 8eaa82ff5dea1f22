"""The sizer: from a specification and the gm/ID tables to a sized LNA.

A Choice holds the designer's variables (gm/ID and L of the devices, the inverter and auxiliary
currents, RF and the coupling capacitors). size_design() turns one into drawn sizes at tt, meeting
the cancellation condition through the M5/M4 current split, and evaluate() predicts every row at
the corners where it binds with lomnas.model. search() runs scipy's differential evolution over
the choices from each of a few fixed seeds and keeps the best score.
"""

import math
import signal
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, differential_evolution, minimize

from lomnas import floorplan, kit, model, passives
from lomnas.lookup import LookupRangeError, Table
from lomnas.model import KINDS, CancellationError, Design, ModelError, Point, Size
from lomnas.tables import table_path

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"
LENGTHS = (0.13, 0.15, 0.18, 0.25, 0.3, 0.35, 0.42, 0.5, 0.7, 1.0)
FINGER_MIN, FINGER_MAX = 1.0, 4.0
SEGMENT_MAX = 25.0
RF_MIN_LENGTH = 0.5
GATE_FEED_OHM = 5.0
COUPLING_LOSS = 0.1
# bias reference
MIRROR_FINGERS = 2
UNIT_CURRENT = 2e-6
REFERENCE_BUDGET = 20e-6  # A at tt
LOOP_LENGTH = 1.0
LOOP_GMID = 16.0
LOOP_FOLLOWER_LENGTH = 0.5
LOOP_FOLLOWER_GMID = 18.0
# start-up sizes, um
INJECTOR = (1.0, 0.13)
PULL_UP = (0.3, 10.0)
# g2's charge on a 1 us ramp to 1.2 V, against the loop's overshoot (startup_feed)
STARTUP_SLEW = 1.2e6
STARTUP_TIME = 0.6e-6
# corners where the mix cancels the threshold terms
SPLIT_CORNERS = ("ss_hot", "ff_hot")
# CB at vb is left out: RB1 is at least ten times the impedance of C1 and M2's gate at 100 MHz,
# so in the band g2 follows X and not vb, and CB would not reach M2's gate (doc/reference.rst)
BIAS_CB_UNITS = 0
CANCELLATION_TOLERANCE = 0.05
HEADROOM = 0.02
PENALTY = 100.0
HARD = 1000.0
HARD_ROWS = ("supply_current", "supply_current_mismatch", "area", "follower_share",
             "follower_share_mismatch", "saturation_margin", "loop_margin", "reference_current")
# The area estimate fell 0 to 4 % below the drawn area on four layouts, and the current under
# mismatch came out 0.1 to 3.5 % above its prediction on the extracted layout (doc/sizer.rst).
HEADROOMS = {"area": 0.05, "supply_current_mismatch": 0.04}
MISMATCH_SIGMAS = 3
MISMATCH_CORNERS = ("tt", "ss_hot")
GM_ROWS = ("noise_figure", "input_match", "gain", "bandwidth")
GM_CORNERS = ("ss_hot", "ss_cold")
SWEEP = 11
# layout geometry for the area estimate, um: the rings, n-well and RF beside the floorplan's rows
RING_EXTRA = 8.0
CAPACITOR_PITCH = 32.0
SEGMENT_PITCH = 1.4
STRIP_EXTRA = 3.0
TIER_GAP = 4.0
ROWS_HEIGHT = 33.1
# a threshold loop's seven channel tracks of 0.4 um at 0.5 um spacing
LOOP_TRACKS_HEIGHT = 6.3
POLISH = 400
SEEDS = (1, 2, 3)
GENERATIONS = 80
# above the highest gm/ID of either device in the tables (33.4 /V, the pmos at L = 1 um), so
# that the kit sets the top
GMID_TOP = 34.0


@dataclass(frozen=True)
class Choice:
    i_inverter: float       # A at tt
    gmid1: float
    l1: float
    gmid2: float
    l2: float
    i3: float               # A at tt
    l3: float
    gmid4: float
    l4: float
    gmid5: float
    l5: float
    rf: float               # ohm at tt
    c1: int                 # MIM units
    c2: int
    c3: int
    replica: int            # M3R's fingers, of M3's width
    mb_fingers: int = 4     # MB's fingers, of M2's unit
    gmid_r1: float = LOOP_GMID      # MR1's gm/ID at tt (threshold and mix kinds)
    reference: str = "supply"


# the choice as sizing.toml records it, in the table's units
CHOICE_UNITS = {"i_inverter": ("i_inverter_ua", 1e-6), "gmid1": ("gmid1", 1), "l1": ("l1_um", 1),
                "gmid2": ("gmid2", 1), "l2": ("l2_um", 1), "i3": ("i3_ua", 1e-6),
                "l3": ("l3_um", 1), "gmid4": ("gmid4", 1), "l4": ("l4_um", 1),
                "gmid5": ("gmid5", 1), "l5": ("l5_um", 1), "rf": ("rf_ohm", 1),
                "c1": ("c1_units", None), "c2": ("c2_units", None), "c3": ("c3_units", None),
                "replica": ("replica_fingers", None), "mb_fingers": ("mb_fingers", None),
                "gmid_r1": ("gmid_r1", 1)}


def choice_table(choice):
    """The choice in sizing.toml's keys and units, six significant digits as the file holds them;
    the supply kind has no loop, so no gmid_r1."""
    table = {}
    for field, (key, scale) in CHOICE_UNITS.items():
        if field == "gmid_r1" and choice.reference == "supply":
            continue
        value = getattr(choice, field)
        table[key] = int(value) if scale is None else float(f"{value / scale:.6g}")
    return table


def choice_from_table(table, reference, where="the choice"):
    """A Choice from sizing.toml's table; a missing, extra or ill-typed key is an error."""
    keys = {key for field, (key, _) in CHOICE_UNITS.items()
            if not (field == "gmid_r1" and reference == "supply")}
    missing = sorted(keys - set(table))
    extra = sorted(set(table) - keys)
    if missing or extra:
        raise SizingError(f"{where}: " + "; ".join(
            ([f"no {', '.join(missing)}"] if missing else [])
            + ([f"unknown {', '.join(extra)}"] if extra else [])))
    values = {}
    for field, (key, scale) in CHOICE_UNITS.items():
        if key not in table:
            continue
        value = table[key]
        if scale is None:
            if isinstance(value, bool) or not isinstance(value, int):
                raise SizingError(f"{where}: {key} = {value!r} is not a whole number")
            values[field] = value
        else:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise SizingError(f"{where}: {key} = {value!r} is not a number above 0")
            values[field] = float(value) * scale
    return Choice(**values, reference=reference)


def recorded(choice):
    """The choice as it reads back from sizing.toml, so that the views written after a search
    and those written again from the file are the same."""
    return choice_from_table(choice_table(choice), choice.reference)


# search ranges: continuous (low, high) or a tuple of allowed values
BOUNDS = {
    "i_inverter": (80e-6, 450e-6),
    "gmid1": (8.0, GMID_TOP),
    "l1": LENGTHS,
    "gmid2": (8.0, GMID_TOP),
    "l2": LENGTHS,
    "i3": (80e-6, 450e-6),
    "l3": LENGTHS,
    "gmid4": (4.0, 18.0),
    "l4": LENGTHS,
    "gmid5": (8.0, GMID_TOP),
    "l5": LENGTHS,
    "rf": (100.0, 3000.0),
    "c1": tuple(range(1, 13)),
    "c2": tuple(range(1, 13)),
    "c3": tuple(range(1, 9)),
    "replica": (2, 4, 6, 8),
    "mb_fingers": (4, 6, 8),
    "gmid_r1": (8.0, GMID_TOP),
}


def kind_ranges(kind, ranges=None):
    """The search ranges of one kind of reference: the supply kind has no loop to size."""
    ranges = dict(BOUNDS if ranges is None else ranges)
    if kind == "supply":
        ranges.pop("gmid_r1", None)
    return ranges


class SizingError(Exception):
    pass


# cancellation step

def cancellation_error(gm3, gm4, gm5, rf, rs):
    """How far (gm3 + gm5)/gm4 is from 1 + RF/RS, as a difference of the two sides."""
    return (gm3 + gm5) / gm4 - (1 + rf / rs)


def follower_split(gmid3, gmid4, gmid5, rf, rs):
    """I5/I3 that meets the cancellation condition with I4 = I3 - I5, per unit of I3."""
    def error(share):
        return cancellation_error(gmid3, gmid4 * (1 - share), gmid5 * share, rf, rs)

    low, high = 1e-6, 1 - 1e-6
    if error(low) * error(high) > 0:
        raise CancellationError(
            f"cancellation condition (gm3 + gm5)/gm4 = 1 + RF/RS cannot be met: with gm/ID"
            f" {gmid3:.3g}, {gmid4:.3g} and {gmid5:.3g} 1/V for M3, M4 and M5 and RF ="
            f" {rf:.0f} ohm, no split of I3 between M4 and M5 gives {1 + rf / rs:.3g}")
    return brentq(error, low, high, xtol=1e-10)


# conditions

def read_points(limits_file, spec):
    """The specification's corners, then its crossings on the tables of the corner with the same
    process and temperature."""
    corners, entries = kit.read_limits(limits_file)
    points = []
    for corner in corners:
        vdd, res, cap = kit.corner_supplies(limits_file, corner, entries[corner.name], spec.vdd)
        points.append(Point(corner.name, corner.name, corner.process, corner.temp, vdd, res, cap))
    for crossing in spec.crossings:
        same = [c for c in corners if c.process == crossing.process and c.temp == crossing.temp_c]
        if not same:
            raise SizingError(f"crossing {crossing.name}: no corner of {limits_file} has"
                              f" process {crossing.process} at {crossing.temp_c:g} C, so no"
                              f" table serves it")
        points.append(Point(crossing.name, same[0].name, crossing.process, crossing.temp_c,
                            crossing.vdd,
                            crossing.res, crossing.cap))
    if not points or points[0].name != "tt":
        raise SizingError(f"{limits_file} must name tt first, the corner the sizer sizes at")
    return points


def load_library(points, tables_dir, identity=None, root=None):
    tables = {}
    for point in points:
        for device in (NMOS, PMOS):
            key = (device, point.tables)
            if key not in tables:
                tables[key] = Table.read(table_path(tables_dir, device, point.tables),
                                         device=device, corner=point.tables, identity=identity)
    measured = {}
    for point in points:
        key = (point.res, point.cap, float(point.temp))
        if key not in measured:
            measured[key] = passives.measure(point.res, point.cap, point.temp, root=root)
    return model.Library(tables, measured, model.read_mismatch(root or kit.kit_root()))


# sizing at tt

def fingers(width, finger=None):
    """Even finger count and finger width for a total width, or the given finger width."""
    if finger is None:
        count = 2 * max(1, math.ceil(width / (2 * FINGER_MAX)))
        finger = round(width / count, 2)
    else:
        count = max(2, 2 * round(width / (2 * finger)))
    if not FINGER_MIN <= finger <= 5.0:
        raise ModelError(f"a finger of {finger:.2f} um is outside 1 to 5 um")
    return Size("", round(count * finger, 4), 0.0, count)


def unit_finger(density):
    """M2's finger width, so that one finger carries UNIT_CURRENT at tt and MB, drawn from 4 to 8
    of them, keeps the reference within its budget."""
    return round(min(FINGER_MAX, max(FINGER_MIN, UNIT_CURRENT / (density * 1e-6))), 2)


def device(model_name, length, width, finger=None):
    size = fingers(width, finger)
    return Size(model_name, size.w, length, size.ng)


def segments(name, length):
    """Straight rppd segments of a resistor in the layout: RF is one strip, the others are split
    into segments of at most SEGMENT_MAX."""
    return 1 if name == "RF" else max(1, math.ceil(length / SEGMENT_MAX - 1e-9))


def segmented(name, length):
    count = segments(name, length)
    return count, math.ceil(length / count * 100) / 100


def size_design(choice, spec, library, tt):
    """Drawn sizes from one choice, with the tt operating point that the choice asks for."""
    vdd, rs = tt.vdd, spec.rs
    typical = library.passive(tt)
    curves = {name: library.curves(model_name, tt.tables, length) for name, model_name, length in (
        ("M1", NMOS, choice.l1), ("M2", PMOS, choice.l2), ("M3", NMOS, choice.l3),
        ("M4", NMOS, choice.l4), ("M5", PMOS, choice.l5))}

    # inverter, X = Y
    x = 0.5
    for _ in range(5):
        x = curves["M1"].vgs_at_gmid(choice.gmid1, x, 0.0)
    vsg2 = curves["M2"].vgs_at_gmid(choice.gmid2, vdd - x, 0.0)

    # follower level
    out = 0.6
    for _ in range(8):
        out = vdd - curves["M4"].vgs_at_gmid(choice.gmid4, vdd - out, out)
    vgs4 = vdd - out
    gmid3 = curves["M3"].point(x, out, 0.0)["gm/ID"]
    vsg5 = curves["M5"].vgs_at_gmid(choice.gmid5, vdd - out, 0.0)

    # M4/M5 split for cancellation
    share = follower_split(gmid3, choice.gmid4, choice.gmid5, choice.rf, rs)
    i5 = share * choice.i3
    i4 = choice.i3 - i5

    # core widths
    def width(name, vgs, vds, vsb, current):
        return current / (curves[name].density(vgs, vds, vsb) * 1e-6)

    sizes = {
        "M1": device(NMOS, choice.l1, width("M1", x, x, 0.0, choice.i_inverter)),
        "M2": device(PMOS, choice.l2, width("M2", vsg2, vdd - x, 0.0, choice.i_inverter),
                     unit_finger(curves["M2"].density(vsg2, vdd - x, 0.0))),
        "M3": device(NMOS, choice.l3, width("M3", x, out, 0.0, choice.i3)),
        "M4": device(NMOS, choice.l4, width("M4", vgs4, vgs4, out, i4)),
        "M5": device(PMOS, choice.l5, width("M5", vsg5, vdd - out, 0.0, i5)),
    }

    # replica M3R and M5R
    r = vdd - vsg5
    finger3 = sizes["M3"].finger
    sizes["M3R"] = device(NMOS, choice.l3, choice.replica * finger3, finger3)
    replica = sizes["M3R"].w * curves["M3"].density(x, r, 0.0) * 1e-6
    m5r = replica / (curves["M5"].density(vsg5, vsg5, 0.0) * 1e-6)
    sizes["M5R"] = device(PMOS, choice.l5, m5r)

    # bias reference
    finger2 = sizes["M2"].finger
    sizes["MB"] = device(PMOS, choice.l2, choice.mb_fingers * finger2, finger2)
    iref = sizes["MB"].w * curves["M2"].density(vsg2, vsg2, 0.0) * 1e-6
    references = reference_sizes(choice, sizes, library, tt, vsg2, iref)
    sizes.update(references.pop("devices"))

    # gate feeds: Re(Z) = 1/(w^2 C^2 RB) under 5 ohm at the band's low end, without Miller terms
    w_low = 2 * math.pi * spec.band[0]
    unit = typical.unit_farad
    c1, c2, c3 = (choice.c1 * unit, choice.c2 * unit, choice.c3 * unit)
    cg2 = curves["M2"].point(vsg2, vdd - x, 0.0)["Cgg/W"] * sizes["M2"].w * 1e-15
    cg4 = curves["M4"].point(vgs4, vgs4, out)["Cgg/W"] * sizes["M4"].w * 1e-15
    cg5 = curves["M5"].point(vsg5, vdd - out, 0.0)["Cgg/W"] * sizes["M5"].w * 1e-15
    rb2 = 1 / (GATE_FEED_OHM * (w_low * (c2 + cg5)) ** 2)
    rb3 = 1 / (GATE_FEED_OHM * (w_low * (c3 + cg4)) ** 2)
    # RB1 only has to keep C1's high-pass below the band, since its noise is cancelled. With a
    # threshold loop it also slows g2's charge on a supply ramp, which MB would otherwise carry
    # and MB2 copy into the loop as an overshoot.
    rb1 = 1 / (COUPLING_LOSS * w_low * (c1 + cg2))
    if choice.reference != "supply":
        rb1 = max(rb1, startup_feed(c1 + cg2, iref))

    # RF on the narrowest strip at least RF_MIN_LENGTH long, the rest 0.5 um wide
    lengths = {}
    rf_width = next((width for width in passives.WIDTHS
                     if typical.length(choice.rf, width) >= RF_MIN_LENGTH), None)
    if rf_width is None:
        raise ModelError(f"RF = {choice.rf:.0f} ohm needs less than {RF_MIN_LENGTH} um of rppd"
                         f" even at {passives.WIDTHS[-1]:g} um wide")
    lengths["RF"] = round(typical.length(choice.rf, rf_width), 2)
    for name, ohms in (("RB1", rb1), ("RB2", rb2), ("RB3", rb3),
                       *references["resistors"].items()):
        count, segment = segmented(name, max(typical.length(ohms), 1.0))
        lengths[name] = round(count * segment, 2)
    design = Design(sizes, lengths, {"C1": choice.c1, "C2": choice.c2, "C3": choice.c3,
                                     "CB": BIAS_CB_UNITS}, rs, spec.load, choice.reference,
                    references["loop_current"], {"RF": rf_width})
    if spec.wiring is not None:
        design.wiring = tuple(spec.wiring.capacitances(design))
    intent = {"x": x, "out": out, "r": r, "vsg2": vsg2, "gmid3": gmid3, "share": share,
              "i4": i4, "i5": i5, "iref": iref, "replica": replica}
    return design, intent


def startup_feed(capacitance, iref):
    """RB1 for a threshold loop. On a supply ramp MB charges g2 through RB1, and MB2 copies
    that charge current into the loop, which overshoots by about 20 % of p / (1 + tau/0.6 us),
    with p = C slew / Iref at 80 % of its tt value and tau = RB1 C (fitted to ngspice ramps of
    the hand-sized block at ff_hot, doc/sizer.rst). RB1 keeps the overshoot at 5 %."""
    ratio = capacitance * STARTUP_SLEW / (0.8 * iref)
    return STARTUP_TIME * max(0.0, 4 * ratio - 1) / capacitance


def whole(model_name, length, width):
    """A device drawn whole: fingers of at most FINGER_MAX, any count."""
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    finger = max(round(width / count, 2), 0.15)
    return Size(model_name, round(count * finger, 4), length, count)


def reference_sizes(choice, sizes, library, tt, vsg2, iref):
    """The reference's devices and resistors for MB's current iref at M2's VSG.

    supply: RREF from vb carries iref at VSG2. threshold: MB2 copies MB into MR1, whose VGS at
    gm/ID gmid_r1 sets rx, and RREF = rx/iref. mix: the same loop, and RREFV from vb carries the
    part of iref that makes MB's VSG and MR1's VGS cancel between the split corners at equal
    current densities."""
    vdd = tt.vdd
    if choice.reference == "supply":
        return {"devices": {}, "resistors": {"RREF": (vdd - vsg2) / iref}, "loop_current": 0.0}
    finger2 = sizes["M2"].finger
    mb2 = device(PMOS, choice.l2, MIRROR_FINGERS * finger2, finger2)
    mirror = iref * mb2.w / sizes["MB"].w
    loop = library.curves(NMOS, tt.tables, LOOP_LENGTH)
    ry = 0.7
    rx = loop.vgs_at_gmid(choice.gmid_r1, ry, 0.0)
    r1 = whole(NMOS, LOOP_LENGTH, mirror / (loop.density(rx, ry, 0.0) * 1e-6))

    share = 0.0
    if choice.reference == "mix":
        share = supply_share(library, sizes["MB"], r1, vsg2, rx, iref, mirror, tt, ry)
    loop_current = (1 - share) * iref
    follower = library.curves(NMOS, tt.tables, LOOP_FOLLOWER_LENGTH)
    vb = vdd - vsg2
    vgs2 = follower.vgs_at_gmid(LOOP_FOLLOWER_GMID, vb - rx, rx)
    r2 = whole(NMOS, LOOP_FOLLOWER_LENGTH,
               loop_current / (follower.density(vgs2, vb - rx, rx) * 1e-6))
    devices = {"MB2": mb2, "MR1": r1, "MR2": r2,
               "MS1": Size(NMOS, INJECTOR[0], INJECTOR[1], 1), "MS2": Size(NMOS, r1.w, r1.l, r1.ng),
               "MS3": Size(PMOS, PULL_UP[0], PULL_UP[1], 1)}
    resistors = {"RREF": rx / loop_current}
    if share > 0:
        resistors["RREFV"] = vb / (share * iref)
    return {"devices": devices, "resistors": resistors, "loop_current": loop_current}


def supply_share(library, mb, r1, vsg2, rx, iref, mirror, tt, ry):
    """The mix's part of iref from the supply branch. With RREFV = vb/(s iref) and
    RREF = rx/((1 - s) iref), iref moves by -dVSG s/(VDD - VSG) + dVGS (1 - s)/rx between the
    split corners, where dVSG and dVGS are MB's and MR1's changes at fixed current, and s
    makes it zero."""
    vdd = tt.vdd
    changes = []
    for size, density, vds, model_name in ((mb, iref / mb.w * 1e6, vsg2, PMOS),
                                           (r1, mirror / r1.w * 1e6, ry, NMOS)):
        values = [library.curves(model_name, corner, size.l).vgs_at_density(density, vds, 0.0)
                  for corner in SPLIT_CORNERS]
        changes.append(values[0] - values[1])
    d_vsg, d_vgs = changes
    if d_vsg <= 0 or d_vgs <= 0:
        raise ModelError(f"the mix cannot cancel the threshold terms: MB's VSG moves by"
                         f" {d_vsg * 1e3:.0f} mV and MR1's VGS by {d_vgs * 1e3:.0f} mV between"
                         f" {SPLIT_CORNERS[0]} and {SPLIT_CORNERS[1]}")
    # s d_vsg/(vdd - vsg2) = (1 - s) d_vgs/rx
    a, b = d_vsg / (vdd - vsg2), d_vgs / rx
    return b / (a + b)


# evaluation

@dataclass
class Figures:
    supply_current: float       # uA
    follower_share: float
    follower_share_mismatch: float      # less three sigma
    saturation_margin: float    # mV
    supply_current_mismatch: float = math.nan     # uA, plus three sigma
    loop_margin: float = math.nan       # mV, the threshold reference's loop
    reference_current: float = math.nan     # uA, MB, MB2 and the start-up
    input_match: float = math.nan       # dB
    gain: float = math.nan              # dB
    bandwidth: float = math.nan         # MHz
    noise_figure: float = math.nan      # dB


ROW_SENSE = {"supply_current": "max", "noise_figure": "max", "input_match": "max", "gain": "min",
             "bandwidth": "min", "area": "max", "follower_share": "min",
             "follower_share_mismatch": "min", "saturation_margin": "min",
             "supply_current_mismatch": "max", "loop_margin": "min",
             "reference_current": "max"}


def limits(spec):
    t = spec.targets
    return {"supply_current": spec.budget * 1e6, "noise_figure": t.noise_figure_db,
            "input_match": t.input_match_db, "gain": t.gain_db, "bandwidth": t.bandwidth / 1e6,
            "area": t.area_um2, "follower_share": t.follower_share,
            "follower_share_mismatch": t.follower_share,
            "saturation_margin": t.saturation_margin * 1e3,
            "supply_current_mismatch": spec.budget * 1e6, "loop_margin": t.saturation_margin * 1e3,
            "reference_current": REFERENCE_BUDGET * 1e6}


def margin(row, value, limit):
    """Margin of a value against its limit, as a fraction of the limit; negative misses."""
    if not math.isfinite(value):
        return -math.inf
    if ROW_SENSE[row] == "max":
        return (limit - value) / abs(limit)
    return (value - limit) / abs(limit)


def band_frequencies(spec, count=SWEEP):
    return np.linspace(spec.band[0], spec.band[1], count)


def small_signal(op, design, spec, count=SWEEP):
    net = model.stamp(op, design)
    response = model.respond(op, design, band_frequencies(spec, count), net)
    gain = model.respond_gain(op, design, [spec.gain_frequency], net)[0]
    return (float(20 * np.log10(np.max(np.abs(response.s11)))), float(20 * np.log10(abs(gain))),
            model.upper_corner(op, design, spec.gain_frequency, net=net) / 1e6,
            float(10 * np.log10(np.max(response.noise_factor))), response)


def area_estimate(design):
    """Block area in um2 as layout/lna.tcl draws it: the wider of the transistor rows and of the
    MIM grid with the resistor strip beside it, over the rows, the channel and the grid. The rows
    are the floorplan's; the grid takes the row count that gives the least area, as the layout
    script does. The other constants were fitted to drawn layouts (doc/sizer.rst)."""
    fingers = {}
    for size in design.devices.values():
        fingers[size.model] = max(fingers.get(size.model, 0.0), size.finger)
    rows = floorplan.plan(design).width + RING_EXTRA
    height = ROWS_HEIGHT + sum(fingers.values())
    if design.reference != "supply":
        height += LOOP_TRACKS_HEIGHT

    # Each resistor keeps its segments side by side in one tier of the strip, and the tiers
    # stack beside the grid, so the strip is as wide as its widest tier.
    resistors = [SEGMENT_PITCH * segments(name, length)
                 for name, length in design.resistors.items() if name != "RF"]
    units = sum(design.capacitors.values())
    best = math.inf
    for grid_rows in range(1, units + 1):
        grid_height = grid_rows * CAPACITOR_PITCH
        grid_width = math.ceil(units / grid_rows) * CAPACITOR_PITCH
        tiers = max(1, int(grid_height // (SEGMENT_MAX + TIER_GAP)))
        strip = max(max(resistors), sum(resistors) / tiers)
        width = max(rows, grid_width + strip + STRIP_EXTRA)
        best = min(best, width * (height + grid_height))
    return best


def evaluate(design, spec, library, points, gm_points=GM_CORNERS, count=SWEEP):
    """Figures at every point, with the small-signal rows at gm_points (every point if None)."""
    figures = {}
    operating = {}
    for point in points:
        tt = operating.get(points[0].name)
        op = model.solve(design, point, library, tt)
        operating[point.name] = op
        spread = MISMATCH_SIGMAS * op.follower_sigma(design.devices, library.mismatch)
        current = op.supply_current + MISMATCH_SIGMAS * op.supply_sigma(design.devices,
                                                                         library.mismatch)
        found = Figures(op.supply_current * 1e6, op.follower_share, op.follower_share - spread,
                        op.saturation_margin * 1e3, current * 1e6, op.loop_margin * 1e3,
                        op.reference_draw * 1e6)
        if gm_points is None or point.name in gm_points:
            s11, gain, f3db, nf, _ = small_signal(op, design, spec, count)
            found = replace(found, input_match=s11, gain=gain, bandwidth=f3db, noise_figure=nf)
        figures[point.name] = found
    return figures, operating


def row_worst(row, figures, points):
    """Worst value of a row over the points that hold it, and its point."""
    values = [(getattr(figures[p], row), p) for p in points
              if math.isfinite(getattr(figures[p], row))]
    if not values:
        raise SizingError(f"no point predicts {row}")
    pick = max if ROW_SENSE[row] == "max" else min
    return pick(values, key=lambda item: item[0])


def binding(spec, points, crossings, held=None, loop=False):
    """The points at which each row binds in the search; held names the rows the search holds
    beside the noise row (every binding row if None)."""
    corners = [p.name for p in points if p.name not in crossings]
    rows = {"supply_current": corners, "saturation_margin": corners,
            "follower_share": [p.name for p in points], "area": [],
            "follower_share_mismatch": list(MISMATCH_CORNERS),
            "supply_current_mismatch": corners, "reference_current": [points[0].name]}
    if loop:
        rows["loop_margin"] = [p.name for p in points]
    for row in GM_ROWS:
        rows[row] = list(GM_CORNERS)
    if held is not None:
        rows = {row: names for row, names in rows.items()
                if row in held or row in ("supply_current", "noise_figure")}
    return rows


def margins(design, figures, spec, rows):
    limit = limits(spec)
    found = {}
    for row, names in rows.items():
        if row == "area":
            value, where = area_estimate(design), "estimate"
        else:
            value, where = row_worst(row, figures, names)
        found[row] = (margin(row, value, limit[row]), value, where)
    return found


def score(found):
    """The rows that the block already meets, and that `lomnas check` holds, come first: below
    2 % of margin (5 % for the area, 4 % for the current under mismatch) the smallest margin of
    the current budget, the area, the follower share (also less three sigma of mismatch) and the
    saturation margin counts a thousand times. Then the other binding rows: below 2 % their
    smallest margin counts a hundred times. Above both, the noise row's margin is maximised."""
    hard = min(found[row][0] - HEADROOMS.get(row, HEADROOM) + HEADROOM for row in HARD_ROWS
               if row in found)
    others = [value for row, (value, _, _) in found.items()
              if row not in HARD_ROWS and row != "noise_figure"]
    other = min(others) if others else HEADROOM
    return (HARD * min(0.0, hard - HEADROOM) + PENALTY * min(0.0, other - HEADROOM)
            + found["noise_figure"][0])


# search

def continuous(name):
    return not name.startswith(("l", "c", "replica", "mb_"))


def on_bounds(choice, ranges=BOUNDS):
    """The choices that sit on an end of their search range, as (name, value, end)."""
    found = []
    for name, bound in kind_ranges(choice.reference, ranges).items():
        value = getattr(choice, name)
        low, high = (bound[0], bound[1]) if continuous(name) else (bound[0], bound[-1])
        for end, limit in (("lower", low), ("upper", high)):
            if math.isclose(value, limit, rel_tol=1e-6):
                found.append((name, value, end))
    return found


def scaled_ranges(factor):
    """The search ranges with the inverter's and M3's currents reaching factor times higher,
    for budgets above the specification's."""
    ranges = dict(BOUNDS)
    for name in ("i_inverter", "i3"):
        low, high = BOUNDS[name]
        ranges[name] = (low, high * max(1.0, factor))
    return ranges


def decode(vector, ranges=BOUNDS, reference="supply"):
    values = {}
    for k, (name, bound) in enumerate(ranges.items()):
        values[name] = float(vector[k]) if continuous(name) else bound[int(round(vector[k]))]
    return Choice(**values, reference=reference)


def search_space(ranges=BOUNDS):
    bounds, integral = [], []
    for name, bound in ranges.items():
        if continuous(name):
            bounds.append(bound)
            integral.append(False)
        else:
            bounds.append((0, len(bound) - 1))
            integral.append(True)
    return bounds, integral


class Tally:
    """Why candidates failed, so that a search in which none can be solved ends with a message
    that names the cancellation condition whenever candidates missed it."""

    def __init__(self):
        self.cancelled = None
        self.cancelled_count = 0
        self.failed = None
        self.failed_count = 0
        self.passed_cancellation = 0

    def failure(self):
        """The error that ends a search in which no candidate could be solved. Seeds run side by
        side and the first to end is reported, so each seed's message names every cause."""
        if self.passed_cancellation == 0 and self.cancelled is not None:
            return self.cancelled
        causes = []
        if self.cancelled is not None:
            causes.append(f"{self.cancelled_count} missed the cancellation step, the last"
                          f" with: {self.cancelled}")
        if self.failed is not None:
            causes.append(f"{self.failed_count} failed in the model, the last with:"
                          f" {self.failed}")
        text = "no choice in the search ranges gives a design the model can solve"
        return SizingError(f"{text}; of its candidates, {'; '.join(causes)}" if causes else text)


def objective(vector, spec, library, points, rows, tt, tally, ranges=BOUNDS, reference="supply"):
    try:
        choice = decode(vector, ranges, reference)
        design, _ = size_design(choice, spec, library, tt)
        tally.passed_cancellation += 1
        figures, _ = evaluate(design, spec, library, points, count=6)
        return -score(margins(design, figures, spec, rows))
    except CancellationError as error:
        tally.cancelled = error
        tally.cancelled_count += 1
        return 1e3
    except (ModelError, LookupRangeError) as error:
        tally.failed = error
        tally.failed_count += 1
        return 1e3


def search(spec, library, points, budget=None, seeds=SEEDS, generations=GENERATIONS, population=8,
           held=None, ranges=None, reference="supply"):
    """The best choice under a current budget (the specification's if None) with one kind of
    reference: one search from each seed, and the best score of them, the first seed's on a
    tie."""
    best = None
    count = 0
    ranges = kind_ranges(reference, ranges)
    for seed in seeds:
        choice, value, evaluations = search_once(spec, library, points, budget, seed,
                                                 generations, population, held, ranges,
                                                 reference)
        count += evaluations
        if best is None or value > best[1]:
            best = (choice, value)
    return best[0], best[1], count


def search_points(spec, points):
    """The points a search evaluates: the corners, and the crossings at the lowest supply of
    each, where the follower share and the loop's margin are least. finish() predicts all."""
    crossings = {c.name: c for c in spec.crossings}
    lowest = {}
    for c in spec.crossings:
        key = (c.process, c.temp_c, c.res, c.cap)
        lowest[key] = min(lowest.get(key, c.vdd), c.vdd)
    return [p for p in points if p.name not in crossings
            or crossings[p.name].vdd == lowest[(crossings[p.name].process, crossings[p.name].temp_c,
                                                 crossings[p.name].res, crossings[p.name].cap)]]


def search_once(spec, library, points, budget, seed, generations, population, held,
                ranges=BOUNDS, reference="supply"):
    if budget is not None:
        spec = replace(spec, budget=budget)
    tt = points[0]
    points = search_points(spec, points)
    rows = binding(spec, points, [c.name for c in spec.crossings], held,
                   loop=reference != "supply")
    bounds, integral = search_space(ranges)
    tally = Tally()
    result = differential_evolution(
        objective, bounds, args=(spec, library, points, rows, tt, tally, ranges, reference),
        seed=seed,
        maxiter=generations, popsize=population, integrality=integral, polish=False,
        tol=0, mutation=(0.5, 1.0), recombination=0.8, init="sobol", workers=1)
    if result.fun >= 1e3:
        raise tally.failure()

    # polish the continuous choices
    free = [k for k, name in enumerate(ranges) if continuous(name)]
    low = np.array([bounds[k][0] for k in free])
    high = np.array([bounds[k][1] for k in free])

    def polished(values):
        vector = np.array(result.x, dtype=float)
        vector[free] = np.clip(values, low, high)
        return objective(vector, spec, library, points, rows, tt, tally, ranges, reference)

    local = minimize(polished, np.array(result.x, dtype=float)[free], method="Nelder-Mead",
                     options={"maxfev": POLISH, "xatol": 1e-4, "fatol": 1e-5})
    best = np.array(result.x, dtype=float)
    if local.fun < result.fun:
        best[free] = np.clip(local.x, low, high)
    return decode(best, ranges, reference), -min(local.fun, result.fun), result.nfev + local.nfev


# the whole sizing

@dataclass
class Result:
    spec: object
    choice: Choice
    design: Design
    points: list
    figures: dict
    operating: dict
    limits: dict
    sense: dict
    worst: dict
    area: float
    score: float
    evaluations: int
    noise: dict
    closed: dict
    lookups: list
    cancellation: float
    bounds: list


def noise_frequencies(band):
    """The band's ends and its geometric centre, where the sheet gives the noise terms and the
    check compares them."""
    low, high = band
    return low, math.sqrt(low * high), high


SHEET_CORNERS = ("tt", "ss_hot")


def finish(choice, spec, library, points, score_value, evaluations):
    """The design of a choice, predicted at every point, with the sizer's own checks."""
    tt = points[0]
    library.record(True)
    design, _ = size_design(choice, spec, library, tt)
    figures, operating = evaluate(design, spec, library, points, gm_points=None)
    lookups = library.ranges()
    library.record(False)
    for entry in lookups:
        entry["device"] = " ".join(name for name, drawn in design.devices.items()
                                   if drawn.model == entry["model"]
                                   and abs(drawn.l - entry["l_um"]) < 1e-9)

    # cancellation check at tt
    op = operating[tt.name]
    d = op.devices
    ratio = (d["M3"].gm + d["M5"].gm) / d["M4"].gm
    target = 1 + op.resistors["RF"] / spec.rs
    if abs(ratio / target - 1) > CANCELLATION_TOLERANCE:
        raise CancellationError(
            f"cancellation condition (gm3 + gm5)/gm4 = 1 + RF/RS missed by the sized design at"
            f" tt: {ratio:.3f} against {target:.3f}")

    # every row's margin
    corners = [p.name for p in points if p.name not in [c.name for c in spec.crossings]]
    rows = {row: corners for row in ("supply_current", "supply_current_mismatch",
                                     "saturation_margin") + GM_ROWS}
    rows["follower_share"] = [p.name for p in points]
    rows["reference_current"] = [tt.name]
    if choice.reference != "supply":
        rows["loop_margin"] = [p.name for p in points]
    rows["follower_share_mismatch"] = list(MISMATCH_CORNERS)
    rows["area"] = []
    found = margins(design, figures, spec, rows)
    # sheet noise terms
    noise, closed = {}, {}
    frequencies = noise_frequencies(spec.band)
    for name in SHEET_CORNERS:
        response = model.respond(operating[name], design, frequencies)
        terms = {"frequencies_mhz": [f / 1e6 for f in frequencies]}
        terms.update({term: [float(v) for v in values] for term, values in response.terms.items()})
        terms["nf_db"] = [float(v) for v in 10 * np.log10(response.noise_factor)]
        noise[name] = terms
        closed[name] = model.closed_forms(operating[name], design, frequencies[1])
    return Result(spec, choice, design, points, figures, operating, limits(spec), ROW_SENSE,
                  found, found["area"][1], score_value, evaluations, noise, closed, lookups,
                  ratio, on_bounds(choice))


# the three kinds of reference

# rows that pick the kind
PICK_ROWS = ("supply_current", "input_match", "gain", "bandwidth")
WORKER = {}
START_FAILURE = []


def begin(start, arguments):
    """Starts a worker process, which leaves Ctrl-C to the main process that ends the pool."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    try:
        if start:
            start(*arguments)
    except Exception as error:
        # kept for the first task, whose error then names it
        START_FAILURE.append(error)


def timed(item):
    work, k, task = item
    if START_FAILURE:
        raise START_FAILURE[0]
    began = time.monotonic()
    result = work(task)
    return k, result, (time.monotonic() - began) / 60


def run_tasks(work, tasks, jobs, report, start=None, arguments=()):
    """work(task) for every task, in the order of tasks. Where jobs > 1 they run on that many
    worker processes, each prepared by start(*arguments), else here on what the caller prepared.
    report(task, result, minutes, left) follows each as it ends. Ctrl-C or any error, a worker
    that dies included, ends every worker."""
    items = [(work, k, task) for k, task in enumerate(tasks)]
    found = {}

    def ended(k, result, minutes):
        found[k] = result
        report(tasks[k], result, minutes, len(tasks) - len(found))

    if jobs < 2 or len(tasks) < 2:
        for item in items:
            ended(*timed(item))
        return [found[k] for k in range(len(tasks))]

    pool = ProcessPoolExecutor(min(jobs, len(tasks)), initializer=begin,
                               initargs=(start, arguments))
    try:
        for future in as_completed([pool.submit(timed, item) for item in items]):
            ended(*future.result())
    except BaseException:
        # The executor has no public way to stop a task that runs, so its workers are ended here.
        for process in list(pool._processes.values()):
            process.terminate()
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return [found[k] for k in range(len(tasks))]


def start_worker(spec_path, limits_path, tables, identity):
    from lomnas import spec as specs

    spec = specs.read_spec(spec_path)
    points = read_points(limits_path, spec)
    WORKER.update(spec=spec, points=points,
                  library=load_library(points, tables, identity=identity))


def search_task(task):
    kind, seed, generations = task
    choice, value, count = search_once(WORKER["spec"], WORKER["library"], WORKER["points"], None,
                                       seed, generations, 8, None, kind_ranges(kind), kind)
    return kind, seed, choice, value, count


def pick_margin(result):
    """The worst margin over PICK_ROWS at the specification's corners."""
    return min(result.worst[row][0] for row in PICK_ROWS)


def size_kinds(spec_path, limits_path, tables, kinds=KINDS, seeds=SEEDS, generations=GENERATIONS,
               jobs=1, identity=None):
    """Sizes the block with each kind of reference, (kind, seed) searches on jobs worker
    processes, and returns every kind's finished result and the kind picked: the best worst
    margin of PICK_ROWS at the six corners, the higher score on a tie."""
    from lomnas import spec as specs

    spec = specs.read_spec(spec_path)
    points = read_points(limits_path, spec)
    library = load_library(points, tables, identity=identity)
    WORKER.update(spec=spec, points=points, library=library)
    tasks = [(kind, seed, generations) for kind in kinds for seed in seeds]

    def report(task, item, minutes, left):
        kind, seed, _, value, count = item
        print(f"lomnas size: {kind} reference, seed {seed}: score {value:.4g}, {count}"
              f" evaluations, {minutes:.1f} min; {left} of {len(tasks)} searches left",
              flush=True)

    found = run_tasks(search_task, tasks, jobs, report, start_worker,
                      (spec_path, limits_path, tables, identity))

    results = {}
    for kind in kinds:
        runs = [item for item in found if item[0] == kind]
        best = runs[0]
        for item in runs[1:]:
            if item[3] > best[3]:
                best = item
        count = sum(item[4] for item in runs)
        results[kind] = finish(recorded(best[2]), spec, library, points, best[3], count)
    return results, pick(results)


def read_sizing(path, tables, identity):
    """Every kind's result again from a sizing.toml, with no search: the block's [choice] and
    each other kind's choice under [search], finished as the sizer finished them. Returns the
    results, the kind picked, and the specification and limits that the file names."""
    from lomnas import spec as specs

    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    for name in ("design", "choice", "search"):
        if not isinstance(data.get(name), dict):
            raise SizingError(f"{path} has no [{name}] table" + (
                "; it was written before the sizer recorded its search, so size again"
                if name == "search" else ""))
    design, search = data["design"], data["search"]
    for key in ("spec", "limits", "reference", "kit"):
        if not isinstance(design.get(key), str):
            raise SizingError(f"{path}: [design] has no {key}")
    if design["kit"] != identity:
        raise SizingError(f"{path} was sized on {design['kit']}, not on this kit ({identity});"
                          f" size again")
    picked = design["reference"]

    # choices and search records of each kind
    records = {picked: (data["choice"], search)}
    for kind, table in search.items():
        if isinstance(table, dict):
            if kind == picked:
                raise SizingError(f"{path}: [search.{kind}] names the picked kind, whose choice"
                                  f" is [choice]")
            records[kind] = (table, table)
    for kind in records:
        if kind not in KINDS:
            raise SizingError(f"{path}: {kind} is not a kind of reference ({', '.join(KINDS)})")
    sized = {}
    for kind, (table, record) in records.items():
        for key in ("score", "evaluations"):
            value = record.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                where = "[search]" if record is search else f"[search.{kind}]"
                raise SizingError(f"{path}: {where} has no {key}")
        choice = {key: value for key, value in table.items()
                  if key not in ("score", "evaluations")}
        where = f"{path} [choice]" if kind == picked else f"{path} [search.{kind}]"
        sized[kind] = (choice_from_table(choice, kind, where), float(record["score"]),
                       int(record["evaluations"]))

    spec = specs.read_spec(design["spec"])
    points = read_points(design["limits"], spec)
    library = load_library(points, tables, identity=identity)
    results = {}
    for kind in KINDS:
        if kind in sized:
            choice, score_value, evaluations = sized[kind]
            results[kind] = finish(choice, spec, library, points, score_value, evaluations)
    return results, picked, design["spec"], design["limits"]


def pick(results):
    """The kind with the best worst margin of PICK_ROWS, the higher score on a tie."""
    return max(results, key=lambda kind: (pick_margin(results[kind]), results[kind].score))
