import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lomnas import check, kit
from lomnas.ngspice import CornerSetting, corner_lines

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "build" / "lna" / "lna.spice"
TT = CornerSetting("tt", "tt", 27.0, 1.2, "typ", "typ")

NETLIST = """* extracted
.subckt lna in out vdd vss
XA vdd__label3xt7 g4 out__label2xt0 vss sg13_lv_nmos w=4u l=0.13u
XB out in vss__3 vss__label4xt1 sg13_lv_nmos w=2u l=0.3u
XC out g5 vdd vdd sg13_lv_pmos w=2u l=0.3u
R1 out out__1 2.5
.ends
"""


# core devices that a test cell lacks, each given 100 uA and a margin of 0.4 V by values()
FILLERS = {"xm1": "XM1 y in vss vss sg13_lv_nmos w=2u l=0.18u",
           "xm2": "XM2 vdd g2 y vdd sg13_lv_pmos w=4u l=0.18u",
           "xm5": "XM5 out g5 vdd vdd sg13_lv_pmos w=2u l=0.15u",
           "xm3r": "XM3R r in vss vss sg13_lv_nmos w=1u l=0.18u",
           "xm5r": "XM5R r r vdd vdd sg13_lv_pmos w=1u l=0.15u"}


def with_core(text, *names):
    return text.replace(".ends", "\n".join(FILLERS[name] for name in names) + "\n.ends")


# NETLIST holds M4, M3 and M5
CELL = with_core(NETLIST, "xm1", "xm2", "xm3r", "xm5r")


def signoff_corners():
    """The corners of signoff/lna.limits.toml and the [[corner]]s of signoff/lna.toml."""
    corners = check.read_corners(ROOT / "signoff" / "lna.limits.toml")
    own = ROOT / "signoff" / "lna.toml"
    for entry in tomllib.loads(own.read_text())["corner"]:
        corner = kit.Corner(entry["name"], entry["process"], float(entry["temp"]))
        vdd, res, cap = kit.corner_supplies(own, corner, entry)
        corners.append(CornerSetting(corner.name, corner.process, corner.temp, vdd, res, cap))
    return corners


def header(folder, corner=TT):
    root = kit.kit_root()
    path = Path(folder) / "header.spice"
    path.write_text("\n".join([f"* {corner.name}"] + corner_lines(corner, root)
                              + [f".param vdd={corner.vdd:g}"]) + "\n")
    kit.write_spiceinit(folder, root)
    return path


def values(ids, vds, vdss):
    found = {(name, q): v for name in ids for q, v in
             (("ids", ids[name]), ("vds", vds[name]), ("vdss", vdss[name]))}
    for name in FILLERS:
        found.setdefault((name, "ids"), 1e-4)
        found.setdefault((name, "vds"), 0.5)
        found.setdefault((name, "vdss"), 0.1)
    return found


def test_devices_are_found_by_their_nets():
    devices = dc.read_devices(NETLIST)
    assert [d["name"] for d in devices] == ["xa", "xb", "xc"]
    assert devices[0]["d"] == "vdd" and devices[0]["s"] == "out"
    assert devices[1]["s"] == "vss"


def test_continuation_lines_are_joined():
    devices = dc.read_devices((CASES / "dc_cell.sp").read_text())
    assert [d["g"] for d in devices if d["name"] == "xm3"] == ["bias"]


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "no subcircuit lna"),
    (".subckt lna in out vdd vss\nR1 in out 1k\n.ends\n", "no transistor"),
    (".subckt lna in out vdd vss\nXA out in vss sg13_lv_nmos w=1u\n.ends\n", "terminals"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(dc.BenchError, match=message):
        dc.read_devices(text)


@pytest.mark.parametrize("order", [("xb", "xc"), ("xc", "xb")])
def test_least_margin_is_taken_in_either_order(order):
    devices = dc.read_devices(CELL)
    low, high = order
    vds = {"xa": 0.5, low: 0.20, high: 0.60}
    vdss = {"xa": 0.1, low: 0.15, high: 0.10}
    ids = {"xa": 1e-4, "xb": 2e-4, "xc": 1e-4}
    share, margin = dc.figures(devices, values(ids, vds, vdss))
    assert margin == pytest.approx(50.0)
    assert share == pytest.approx(0.5)


def test_a_reference_device_below_one_microampere_holds_no_margin():
    # xd is MB2, pmos from ry to vdd
    devices = dc.read_devices(CELL.replace(".ends", "XD ry vb vdd vdd sg13_lv_pmos w=2u\n.ends"))
    vds = {"xa": 0.5, "xb": 0.6, "xc": 0.5, "xd": 0.01}
    vdss = dict.fromkeys(vds, 0.1)
    ids = {"xa": 1e-4, "xb": 2e-4, "xc": 1e-4, "xd": 0.9e-6}
    assert dc.figures(devices, values(ids, vds, vdss))[1] == pytest.approx(400.0)
    ids["xd"] = 1.1e-6
    assert dc.figures(devices, values(ids, vds, vdss))[1] == pytest.approx(-90.0)


# M4, M3 and M5 of NETLIST, then the fillers
CORE = (("M4", "xa"), ("M3", "xb"), ("M5", "xc"), ("M1", "xm1"), ("M2", "xm2"), ("M3R", "xm3r"),
        ("M5R", "xm5r"))


def healthy(**changes):
    """values() for CELL with 100 uA and a margin of 0.4 V on each device, but for changes,
    which map a device to its current and VDS."""
    names = ("xa", "xb", "xc") + tuple(FILLERS)
    ids = dict.fromkeys(names, 1e-4)
    vds = dict.fromkeys(names, 0.5)
    for name, (current, drain_source) in changes.items():
        ids[name], vds[name] = current, drain_source
    return values(ids, vds, dict.fromkeys(names, 0.1))


@pytest.mark.parametrize("current", [0.9e-6, 1e-9])
@pytest.mark.parametrize("name, device", CORE)
def test_a_core_device_below_one_microampere_holds_its_margin(name, device, current):
    margin = dc.figures(dc.read_devices(CELL), healthy(**{device: (current, 0.01)}))[1]
    assert margin == pytest.approx(-90.0)


@pytest.mark.parametrize("order", [("xm2", "xm1"), ("xm1", "xm2")])
def test_the_least_margin_over_weak_core_devices_is_taken_in_either_order(order):
    weaker, weak = order
    changes = {weaker: (1e-8, 0.02), weak: (2e-8, 0.05)}
    assert dc.figures(dc.read_devices(CELL), healthy(**changes))[1] == pytest.approx(-80.0)


@pytest.mark.parametrize("name, device", CORE)
def test_a_missing_core_device_fails_with_its_name(name, device):
    devices = [d for d in dc.read_devices(CELL) if d["name"] != device]
    with pytest.raises(dc.BenchError, match=re.escape(f" {name} (")):
        dc.figures(devices, healthy())


@pytest.mark.parametrize("old, new, name", [
    ("XM1 y in", "XM1 y g1", "M1"),
    ("XM2 vdd g2 y vdd sg13_lv_pmos", "XM2 vdd g2 y vdd sg13_lv_nmos", "M2"),
    ("XC out g5 vdd", "XC out g5 y", "M5"),
    ("XM5R r r vdd", "XM5R r r vss", "M5R"),
])
def test_a_core_device_on_other_nets_or_of_the_other_model_is_missing(old, new, name):
    devices = dc.read_devices(CELL.replace(old, new))
    with pytest.raises(dc.BenchError, match=re.escape(f"no core device {name} (")):
        dc.figures(devices, healthy())


def test_core_devices_are_found_with_drain_and_source_either_way():
    lines = []
    for line in CELL.splitlines():
        words = line.split()
        if "sg13_lv_" in line:
            words[1], words[3] = words[3], words[1]
        lines.append(" ".join(words))
    devices = dc.read_devices("\n".join(lines) + "\n")
    assert dc.figures(devices, healthy(xm5r=(1e-9, 0.01)))[1] == pytest.approx(-90.0)


# fingers grouped into devices

def fingered_cell(gates):
    """M4 and M3, then for each (gate, count) an nmos of count fingers from y to vss, each finger
    on its own pieces and every other one with drain and source swapped."""
    lines = [".subckt lna in out vdd vss", "XA vdd g4 out vss sg13_lv_nmos w=4u l=0.13u",
             "XB out in vss vss sg13_lv_nmos w=2u l=0.3u"]
    fingers = []
    for gate, count in gates:
        for k in range(count):
            name = f"xf{len(fingers)}"
            drain, source = (f"y__{k}", f"vss__{k}") if k % 2 == 0 else (f"vss__{k}", f"y__{k}")
            lines.append(f"{name.upper()} {drain} {gate}__{k} {source} vss sg13_lv_nmos w=1u"
                         " l=0.5u")
            fingers.append((name, k % 2 == 1))
    return "\n".join(lines + [".ends"]) + "\n", fingers


def fingered_margin(gates, current, margins):
    """sat_margin_mv of fingered_cell(gates), each finger carrying current; margins maps a
    finger to its VDS - VDSsat, and every other finger and device has 0.4 V."""
    text, fingers = fingered_cell(gates)
    ids = {"xa": 1e-4, "xb": 1e-4}
    vds = {"xa": 0.5, "xb": 0.5}
    for name, swapped in fingers:
        ids[name] = -current if swapped else current
        vds[name] = (0.1 + margins.get(name, 0.4)) * (-1 if swapped else 1)
    devices = dc.read_devices(with_core(text, "xm1", "xm2", "xm5", "xm3r", "xm5r"))
    return dc.figures(devices, values(ids, vds, dict.fromkeys(ids, 0.1)))[1]


@pytest.mark.parametrize("current", [1.5e-6, 0.5e-6])
def test_one_finger_out_of_saturation_fails_its_device(current):
    text, _ = fingered_cell([("g2", 150)])
    assert len(dc.transistors(dc.read_devices(text))) == 3
    assert fingered_margin([("g2", 150)], current, {"xf77": -0.05}) == pytest.approx(-50.0)


def test_a_device_of_two_fingers_of_0p4_microampere_is_left_out():
    assert fingered_margin([("g2", 2)], 0.4e-6, {"xf1": -0.05}) == pytest.approx(400.0)


@pytest.mark.parametrize("current, margin", [(0.499e-6, 400.0), (0.501e-6, -50.0)])
def test_the_threshold_is_on_the_summed_current(current, margin):
    assert fingered_margin([("g2", 2)], current, {"xf1": -0.05}) == pytest.approx(margin)


@pytest.mark.parametrize("order", [("g2", "g6"), ("g6", "g2")])
def test_the_least_margin_over_devices_is_taken_in_either_order(order):
    # xf0 to xf2 on the first gate, xf3 to xf5 on the second
    low = ("xf0", "xf1", "xf2") if order[0] == "g2" else ("xf3", "xf4", "xf5")
    margins = {name: 0.06 for name in ("xf0", "xf1", "xf2", "xf3", "xf4", "xf5")}
    margins.update({low[0]: 0.05, low[1]: 0.03, low[2]: 0.2})
    assert fingered_margin([("g2", 3), ("g6", 3)], 0.5e-6, margins) == pytest.approx(30.0)


def test_fingers_on_two_gate_nets_are_two_devices():
    # xf0 and xf1 on g2 carry 1.2 uA in all, xf2 on g6 0.6 uA
    text, _ = fingered_cell([("g2", 2), ("g6", 1)])
    assert sorted(len(fingers) for fingers in dc.transistors(dc.read_devices(text))) == [1, 1, 1, 2]
    margins = {"xf0": 0.2, "xf1": 0.25, "xf2": -0.05}
    assert fingered_margin([("g2", 2), ("g6", 1)], 0.6e-6, margins) == pytest.approx(200.0)


def test_a_missing_follower_fails():
    devices = [d for d in dc.read_devices(NETLIST) if d["name"] != "xa"]
    ids = {"xb": 2e-4, "xc": 1e-4}
    with pytest.raises(dc.BenchError, match="no follower"):
        dc.figures(devices, values(ids, {"xb": 0.5, "xc": 0.5}, {"xb": 0.1, "xc": 0.1}))


@pytest.mark.parametrize("output, message", [
    ("", "no value"),
    ("@n.xdut.xa.nsg13_lv_nmos[ids] = nan(x)\n", "unreadable"),
    ("@n.xdut.xa.nsg13_lv_nmos[ids] = nan\n@n.xdut.xa.nsg13_lv_nmos[vds] = 0.5\n"
     "@n.xdut.xa.nsg13_lv_nmos[vdss] = 0.1\n", "unreadable"),
])
def test_unparsed_output_fails(output, message):
    devices = dc.read_devices(NETLIST)[:1]
    with pytest.raises(dc.BenchError, match=message):
        dc.read_values(output, devices)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert dc.main() == 2


def run_driver(folder, netlist, corner=TT):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder, corner)), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SPICE_USERINIT_DIR=str(folder))
    bench = Path(dc.__file__)
    return subprocess.run([sys.executable, str(bench)], env=env, capture_output=True, text=True,
                          timeout=300)


def printed(output, name):
    return float(re.search(rf"^{name} = (\S+)", output, re.M).group(1))


def test_share_against_branch_currents(tmp_path):
    run = run_driver(tmp_path, CASES / "dc_core_cell.sp")
    assert run.returncode == 0, run.stderr

    # second simulation: 0 V sources in series with the drains of M4 and M3
    cell = (CASES / "dc_core_cell.sp").read_text()
    cell = cell.replace("XM4 vdd g4", "XM4 d4 g4").replace("XM3 out\n", "XM3 d3\n")
    cell = cell.replace(".ends", "V4 vdd d4 0\nV3 out d3 0\n.ends")
    (tmp_path / "cell2.sp").write_text(cell)
    deck = (f"* branch currents\n.include {header(tmp_path)}\n.include cell2.sp\n"
            "Vdd vdd 0 1.2\nXdut in out vdd 0 lna\nRin in 0 1meg\n"
            ".control\nop\nlet r = i(v.xdut.v4)/i(v.xdut.v3)\necho \"r = $&r\"\n"
            "let vout = v(out)\necho \"vout = $&vout\"\n.endc\n.end\n")
    (tmp_path / "branch.sp").write_text(deck)
    second = subprocess.run(["ngspice", "-b", "branch.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300, env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert printed(run.stdout, "i4_over_i3") == pytest.approx(printed(second.stdout, "r"), rel=1e-3)
    assert printed(run.stdout, "vout_v") == pytest.approx(printed(second.stdout, "vout"), abs=1e-4)


def test_triode_device_gives_the_least_margin_and_a_negative_one(tmp_path):
    run = run_driver(tmp_path, CASES / "dc_core_cell.sp")
    assert run.returncode == 0, run.stderr
    log = (tmp_path / "dc_run.log").read_text()
    vds = float(re.search(r"xmt\.nsg13_lv_nmos\[vds\]\s*=\s*(\S+)", log).group(1))
    vdss = float(re.search(r"xmt\.nsg13_lv_nmos\[vdss\]\s*=\s*(\S+)", log).group(1))
    assert vds < 0.1
    assert printed(run.stdout, "sat_margin_mv") == pytest.approx((vds - vdss) * 1e3, rel=1e-4)
    assert printed(run.stdout, "sat_margin_mv") < 0


@pytest.mark.parametrize("corner", signoff_corners(), ids=lambda corner: corner.name)
def test_an_open_rf_fails_the_saturation_margin(tmp_path, corner):
    run = run_driver(tmp_path, CASES / "dc_rf_open.sp", corner)
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout, "sat_margin_mv") < 50


def test_the_clean_schematic_holds_the_saturation_margin(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: run make netlist"
    run = run_driver(tmp_path, SCHEMATIC)
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout, "sat_margin_mv") > 50


REFERENCE = """* extracted, threshold reference
.subckt lna in out vdd vss
XA vdd g4 out vss sg13_lv_nmos w=4u l=0.13u
XB out in vss vss sg13_lv_nmos w=2u l=0.3u
XD vb vb vdd vdd sg13_lv_pmos w=4u l=0.25u
XE vb__2 ry rx__label1 vss sg13_lv_nmos w=2u l=0.5u
XF vb ry rx vss sg13_lv_nmos w=2u l=0.5u
XG st__1 rx vss vss sg13_lv_nmos w=2u l=1u
XI vss rx st__2 vss sg13_lv_nmos w=2u l=1u
XH vdd st ry vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def currents(ids):
    return values(ids, dict.fromkeys(ids, 0.5), dict.fromkeys(ids, 0.1))


def test_start_up_switches_hold_no_margin():
    devices = dc.read_devices(with_core(REFERENCE, "xm1", "xm2", "xm5", "xm3r", "xm5r"))
    # xi is MS2 as extraction may write it, with drain and source swapped
    names = ("xa", "xb", "xd", "xe", "xf", "xg", "xh", "xi")
    ids = dict.fromkeys(names, 1e-5)
    vds = dict.fromkeys(names, 0.5)
    vdss = dict.fromkeys(names, 0.1)
    vds["xg"] = vds["xi"] = 0.005
    assert dc.figures(devices, values(ids, vds, vdss))[1] == pytest.approx(400.0)


@pytest.mark.parametrize("order", [("xe", "xf"), ("xf", "xe")])
def test_reference_current_sums_the_loop_device(order):
    devices = dc.read_devices(REFERENCE)
    ids = dict.fromkeys(("xa", "xb", "xd", "xg", "xh", "xi"), 1e-3)
    ids[order[0]], ids[order[1]] = 3e-6, -5e-6
    assert dc.reference_current(devices, currents(ids)) == pytest.approx(8.0)


def test_reference_current_of_the_supply_kind_is_the_diode():
    devices = [d for d in dc.read_devices(REFERENCE) if d["name"] not in ("xe", "xf")]
    ids = dict.fromkeys(("xa", "xb", "xd", "xg", "xh", "xi"), 1e-3)
    ids["xd"] = 12e-6
    assert dc.reference_current(devices, currents(ids)) == pytest.approx(12.0)


def test_no_reference_device_fails():
    devices = [d for d in dc.read_devices(REFERENCE) if d["name"] not in ("xd", "xe", "xf")]
    with pytest.raises(dc.BenchError, match="no reference device"):
        dc.reference_current(devices, currents(dict.fromkeys(("xa", "xb"), 1e-3)))


def test_deck_without_its_control_end_fails():
    with pytest.raises(dc.BenchError, match="the op deck has no .endc"):
        dc.build_deck("* dc\n.control\nop\n.end\n", "header.sp", "cell.spice", ["print v(out)"])


def test_deck_prints_the_probes_before_its_control_end():
    deck = dc.build_deck("* dc\n.control\nop\n.endc\n.end\n", "header.sp", "cell.spice",
                         ["print v(out)"]).splitlines()
    assert deck[:3] == ["* dc", ".include header.sp", ".include cell.spice"]
    assert deck.index("print v(out)") == deck.index(".endc") - 1
