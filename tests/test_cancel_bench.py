import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benchrun import figure
from lomnas import check, kit
from lomnas.ngspice import netlist as xschem_netlist
from test_nc_bench import header

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cancel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = ROOT / "build" / "lna" / "lna.spice"
SIZING = ROOT / "design" / "lna" / "sizing.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
FIGURES = ["cancel_error_pct", "gm3_ms", "gm4_ms", "gm5_ms", "rf_ohm"]


def text(case):
    return (CASES / case).read_text()


def found(netlist_text):
    devices = cancel.read_devices(netlist_text)
    return {name: cancel.fingers(devices, name, *nets) for name, *nets in cancel.TRANSISTORS}


def path_of(netlist_text):
    return cancel.rf_path(cancel.read_segments(netlist_text), cancel.read_devices(netlist_text))


def run_driver(folder, netlist, path=None):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder)), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_TEMP="27", SPICE_USERINIT_DIR=str(folder))
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, cancel.__file__], env=env, capture_output=True,
                          text=True, timeout=600, cwd=ROOT)


def figures(run):
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == FIGURES
    return {name: figure(run.stdout, name) for name in FIGURES}


# M3, M4 and M5 by their nets

def test_m4_is_found_in_its_fingers_either_way_round():
    groups = found(text("cancel_fingers.sp"))
    assert {name: sorted(f["name"] for f in group) for name, group in groups.items()} == {
        "M3": ["x4"], "M4": ["x5", "x6"], "M5": ["x7"]}


@pytest.mark.parametrize("case, change, message", [
    ("cancel_two_m4.sp", None, "two candidates for M4: nmos between vdd and out on the gate nets"
                               " g4, g9"),
    ("cancel_cell.sp", ("XM5 out g5 vdd vdd", "XM5 out g5 y vdd"),
     r"no M5 \(pmos between vdd and out\)"),
    ("cancel_cell.sp", ("XM3 out in vss", "XM3 out g5 vss"),
     "no M3: the nmos between out and vss has its gate on g5, not on in"),
])
def test_a_missing_or_doubtful_device_fails(case, change, message):
    netlist_text = text(case)
    if change:
        netlist_text = netlist_text.replace(*change)
    with pytest.raises(cancel.BenchError, match=message):
        found(netlist_text)


# gm summed over the fingers

def gm_values(groups, gm):
    return {cancel.vector(f, "gm"): gm[f["name"]] for group in groups.values() for f in group}


@pytest.mark.parametrize("pair", [(0.3e-3, 0.7e-3), (0.7e-3, 0.3e-3)])
def test_gm_is_summed_over_the_fingers(pair):
    groups = found(text("cancel_fingers.sp"))
    gm = {"x4": 2e-3, "x5": pair[0], "x6": pair[1], "x7": 0.5e-3}
    sums = cancel.transconductances(gm_values(groups, gm), groups)
    assert sums == pytest.approx({"M3": 2e-3, "M4": 1e-3, "M5": 0.5e-3}, rel=1e-12)


@pytest.mark.parametrize("second, message", [(-0.3e-3, "M4 has a gm of 0 S"),
                                             (-0.3e-3 - 1e-9, "M4 has a gm of -1e-09 S"),
                                             (-0.3e-3 + 1e-9, None)])
def test_a_gm_of_zero_or_less_fails(second, message):
    groups = found(text("cancel_fingers.sp"))
    gm = {"x4": 2e-3, "x5": 0.3e-3, "x6": second, "x7": 0.5e-3}
    if message is None:
        assert cancel.transconductances(gm_values(groups, gm), groups)["M4"] > 0
    else:
        with pytest.raises(cancel.BenchError, match=message):
            cancel.transconductances(gm_values(groups, gm), groups)


@pytest.mark.parametrize("output, message", [
    ("", "no value for @n.xdut.x4.nsg13_lv_nmos"),
    ("@n.xdut.x4.nsg13_lv_nmos[gm] = nan\n", "unreadable"),
])
def test_an_unreadable_gm_fails(output, message):
    probes = [cancel.vector(f, "gm") for f in found(text("cancel_fingers.sp"))["M3"]]
    with pytest.raises(cancel.BenchError, match=re.escape(message)):
        cancel.read_printed(output, probes)


# RF's segments

def test_rf_is_its_one_segment_or_its_three_in_order():
    assert [s["name"] for s in path_of(text("cancel_cell.sp"))] == ["xrf"]
    assert [s["name"] for s in path_of(text("cancel_fingers.sp"))] == ["x3"]
    three = path_of(text("cancel_rf_three.sp"))
    assert [s["name"] for s in three] == ["xrf1", "xrf2", "xrf3"]
    assert [s["ends"] for s in three] == [("in", "net_1"), ("net_1", "net_2"), ("y", "net_2")]


def test_the_rf_deck_holds_the_segments_in_series_and_nothing_else():
    deck = cancel.rf_deck("/h.spice", path_of(text("cancel_rf_three.sp"))).splitlines()
    assert deck[0] == "* RF's segments alone, written by benches/cancel.py"
    assert deck[1:7] == [".include /h.spice", "Vend y 0 0", "Vrf in y dc 0.001",
                         "xrf1 in n1 0 rppd w=1u l=0.27u m=1 b=0",
                         "xrf2 n1 n2 0 rppd w=1u l=0.27u m=1 b=0",
                         "xrf3 n2 y 0 rppd w=1u l=0.27u m=1 b=0"]
    assert not [line for line in deck if line.lower().startswith(("xm", "xrb", "rw", "rg"))]


@pytest.mark.parametrize("case, change, message", [
    ("cancel_rf_open.sp", None,
     r"no rppd path from in to y: RF's segments stop at net net_1 \(RF open\)"),
    ("cancel_cell.sp", ("XRF in y vss rppd w=1u l=0.81u m=1 b=0\n", ""),
     r"^no rppd path from in to y \(RF open\)$"),
    ("cancel_cell.sp", ("XRF in", "XRF in__1"), None),
    ("cancel_cell.sp", (".ends", "XP in y vss rppd w=1u l=0.81u\n.ends"),
     "RF branches at net in into xrf, xp"),
    ("cancel_rf_three.sp", (".ends", "XP net_1 net_2__a_3 vss rppd w=1u l=0.27u\n.ends"),
     "RF branches at net net_1 into xrf2, xp"),
    ("cancel_rf_three.sp", (".ends", "XP net_1__b g4 vss rppd w=1u l=1u\n.ends"),
     "RF branches at net net_1 into xrf2, xp"),
    ("cancel_rf_three.sp", (".ends", "XP y g4 vss rppd w=1u l=1u\n.ends"),
     "RF branches at net y into xp"),
    ("cancel_rf_open.sp", (".ends", "XP net_1 net_1__a_1 vss rppd w=1u l=1u\n.ends"),
     "RF's segments close a loop at net net_1 \\(xp\\)"),
    ("cancel_rf_three.sp", (".ends", "XT out net_2 vss vss sg13_lv_nmos w=1u l=1u\n.ends"),
     "RF's path from in reaches net net_2, which a transistor uses, before y"),
])
def test_an_open_branching_or_tapped_rf_fails(case, change, message):
    netlist_text = text(case)
    if change:
        assert change[0] in netlist_text
        netlist_text = netlist_text.replace(*change)
    if message is None:
        assert [s["name"] for s in path_of(netlist_text)] == ["xrf"]
    else:
        with pytest.raises(cancel.BenchError, match=message):
            path_of(netlist_text)


@pytest.mark.parametrize("line, message", [
    (None, "cannot read the parameters of XRF"),
    ("XRF in y vss rppd w=1u l= m=1", "cannot read the parameters of XRF"),
    ("XRF in y vss rppd w=1u l0.81u", "cannot read the parameters of XRF"),
    ("XRF in y vss rppd w=1u =0.81u", "cannot read the parameters of XRF"),
    ("XRF in y rppd w=1u l=0.81u", "cannot read the terminals of XRF"),
    ("XRF in y vss rppd w=1u", "XRF has no positive w and l"),
    ("XRF in y vss rppd w=0 l=0.81u", "XRF has no positive w and l"),
    ("XRB3 vdd g4 vss rppd w=0.5u l=2Ou", "cannot read the parameters of XRB3"),
])
def test_a_garbled_rppd_line_fails(line, message):
    netlist_text = text("cancel_rppd_garbled.sp")
    if line:
        netlist_text = text("cancel_cell.sp")
        name = line.split()[0]
        written = next(w for w in netlist_text.splitlines() if w.startswith(name + " "))
        netlist_text = netlist_text.replace(written, line)
    with pytest.raises(cancel.BenchError, match=message):
        cancel.read_segments(netlist_text)


def test_spice_numbers():
    assert cancel.spice_value("0.81u") == pytest.approx(0.81e-6)
    assert cancel.spice_value("2meg") == pytest.approx(2e6)
    assert cancel.spice_value("1.5e-6") == pytest.approx(1.5e-6)
    for garbled in ("", "0,81u", "0.81uu", "u", "1q"):
        assert cancel.spice_value(garbled) is None


# RS and the figure

def test_rs_is_the_sizing_source_resistance():
    assert cancel.SIZING == SIZING
    assert cancel.source_resistance() == 50.0


@pytest.mark.parametrize("content, message", [
    (None, "cannot read the source resistance"),
    ("[design\n", "cannot read the source resistance"),
    ("[choice]\nrs_ohm = 50.0\n", r"\[design\] has no positive rs_ohm"),
    ("[design]\ncell = \"lna\"\n", r"\[design\] has no positive rs_ohm"),
    ("[design]\nrs_ohm = 0.0\n", r"\[design\] has no positive rs_ohm"),
    ("[design]\nrs_ohm = \"50\"\n", r"\[design\] has no positive rs_ohm"),
    ("[design]\nrs_ohm = nan\n", r"\[design\] has no positive rs_ohm"),
    ("[design]\nrs_ohm = -1e-9\n", r"\[design\] has no positive rs_ohm"),
    ("[design]\nrs_ohm = 1e-9\n", None),
])
def test_a_missing_or_garbled_source_resistance_fails(tmp_path, content, message):
    path = tmp_path / "sizing.toml"
    if content is not None:
        path.write_text(content)
    if message is None:
        assert cancel.source_resistance(path) == 1e-9
    else:
        with pytest.raises(cancel.BenchError, match=message):
            cancel.source_resistance(path)


def test_the_source_resistance_is_read_before_any_simulation(tmp_path):
    with pytest.raises(cancel.BenchError, match="cannot read the source resistance"):
        cancel.run(tmp_path, tmp_path / "header.spice", CASES / "cancel_cell.sp",
                   tmp_path / "missing.toml")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("gm3, gm4, expected", [(5e-3, 1e-3, 0.0), (6.2e-3, 1e-3, 20.0),
                                                (5e-3, 1.25e-3, -20.0)])
def test_the_figure_by_hand(gm3, gm4, expected):
    # 1 + 250/50 = 6
    assert cancel.cancel_error_pct(gm3, gm4, 1e-3, 250.0, 50.0) == pytest.approx(expected,
                                                                                  abs=1e-9)


# the driver

@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_a_missing_variable_exits_2(monkeypatch, tmp_path, variable, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv(variable)
    assert cancel.main() == 2
    captured = capsys.readouterr()
    assert f"{variable} is not set" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("case, message", [
    (None, "No such file"),
    ("cancel_rf_open.sp", "no rppd path from in to y: RF's segments stop at net net_1 (RF open)"),
    ("cancel_two_m4.sp", "two candidates for M4"),
    ("cancel_rppd_garbled.sp", "cannot read the parameters of XRF"),
])
def test_a_bad_netlist_fails_before_any_simulation(tmp_path, case, message):
    netlist = tmp_path / "missing.spice" if case is None else CASES / case
    run = run_driver(tmp_path, netlist)
    assert run.returncode == 1
    assert message in run.stderr
    assert run.stdout == ""
    assert not (tmp_path / "cancel_op.sp").exists()


def stand_in(folder, script):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (bin_folder / "ngspice").chmod(0o755)
    return bin_folder


# a stand-in ngspice: every gm for the op deck, then the RF deck's line
STAND_IN_GM = ("case $2 in cancel_op.sp) printf '%s\\n' '@n.xdut.xm3.nsg13_lv_nmos[gm] = 1e-3'"
               " '@n.xdut.xm4.nsg13_lv_nmos[gm] = 1e-3' '@n.xdut.xm5.nsg13_lv_pmos[gm] = 1e-3';;"
               " *) ")


@pytest.mark.parametrize("script, message", [
    ("exit 3", "ngspice exited with 3 on cancel_op.sp"),
    ("echo 'Error: no such vector'", "ngspice on cancel_op.sp: Error: no such vector"),
    ("echo '@n.xdut.xm3.nsg13_lv_nmos[gm] = 1e-3'", "no value for @n.xdut.xm4"),
    (STAND_IN_GM + "echo 'rf_ohm = -inf';; esac", "unreadable value for rf_ohm"),
    (STAND_IN_GM + "echo 'rf_ohm = 0';; esac", "RF reads 0 ohm"),
], ids=["exit_code", "error_line", "no_gm", "rf_infinite", "rf_zero"])
def test_a_failed_simulation_fails(tmp_path, script, message):
    run = run_driver(tmp_path, CASES / "cancel_cell.sp", path=stand_in(tmp_path, script))
    assert run.returncode == 1
    assert message in run.stderr
    assert run.stdout == ""


def test_the_least_positive_rf_passes_and_gives_the_figure(tmp_path):
    script = STAND_IN_GM + "echo 'rf_ohm = 1e-6';; esac"
    printed = figures(run_driver(tmp_path, CASES / "cancel_cell.sp",
                                 path=stand_in(tmp_path, script)))
    # (gm3 + gm5)/gm4 = 2 against 1 + RF/RS = 1 + 2e-8
    assert printed == pytest.approx({"cancel_error_pct": 100.0, "gm3_ms": 1.0, "gm4_ms": 1.0,
                                     "gm5_ms": 1.0, "rf_ohm": 1e-6}, rel=1e-6)


# simulations

def test_m4_in_fingers_gives_the_gm_of_m4_whole(tmp_path):
    whole = figures(run_driver(tmp_path, CASES / "cancel_cell.sp"))
    fingered_folder = tmp_path / "fingers"
    fingered_folder.mkdir()
    fingered = figures(run_driver(fingered_folder, CASES / "cancel_fingers.sp"))
    for name in FIGURES:
        assert fingered[name] == pytest.approx(whole[name], rel=1e-3), name

    # each finger carries about half, the turned one included
    log = (fingered_folder / "cancel_op.log").read_text()
    for finger in ("x5", "x6"):
        gm = float(re.search(rf"xdut\.{finger}\.nsg13_lv_nmos\[gm\] = (\S+)", log).group(1))
        assert gm * 1e3 == pytest.approx(fingered["gm4_ms"] / 2, rel=0.01)


def kit_rppd():
    """rzspec of the kit's rppd and its sheet resistance at res_typ."""
    models = kit.ngspice_dir(kit.kit_root()) / "models"
    resistors = (models / "resistors_mod.lib").read_text()
    rppd = re.search(r"^\.subckt rppd .*?^\.ends rppd", resistors, re.M | re.S | re.I)
    assert rppd, "no subcircuit rppd in the kit's resistors_mod.lib"
    rzspec = re.search(r"\brzspec=(\S+)", rppd.group(0))
    corners = (models / "cornerRES.lib").read_text()
    typical = re.search(r"^\.LIB res_typ\n.*?^\.ENDL res_typ", corners, re.M | re.S | re.I)
    assert typical, "no section res_typ in the kit's cornerRES.lib"
    rsh = re.search(r"\.param rsh_rppd\s*=\s*(\S+)", typical.group(0))
    assert rzspec and rsh
    return float(rzspec.group(1)), float(rsh.group(1))


def test_rf_of_three_segments_is_one_segment_and_four_heads(tmp_path):
    rzspec, _ = kit_rppd()
    one = cancel.resistance(tmp_path, header(tmp_path), path_of(text("cancel_cell.sp")))
    three = cancel.resistance(tmp_path, header(tmp_path), path_of(text("cancel_rf_three.sp")))
    # The same length in three segments adds the head resistance of four more ends, rzspec/w
    # each: 278.103 and 418.103 ohm.
    assert three - one == pytest.approx(4 * rzspec / 1e-6, rel=1e-3)


def test_rf_against_the_kit_formula_by_hand(tmp_path):
    rzspec, rsh = kit_rppd()
    width, length = 1.0e-6, 0.81e-6
    segment = path_of(text("cancel_cell.sp"))
    assert segment[0]["params"][:2] == ["w=1u", "l=0.81u"]
    simulated = cancel.resistance(tmp_path, header(tmp_path), segment)

    # rsh 260 ohm and rzspec 35e-6 ohm m give 209.344 + 70 = 279.344 ohm by hand; ngspice gives
    # 278.103 ohm (-0.44 %). The sheet alone gives 210.6 ohm.
    by_hand = rsh * length / (width + 6e-9) + 2 * rzspec / width
    assert simulated == pytest.approx(by_hand, rel=0.02)
    assert simulated != pytest.approx(rsh * length / width, rel=0.02)


def test_a_narrower_m4_gives_a_larger_error(tmp_path):
    full = figures(run_driver(tmp_path, CASES / "cancel_cell.sp"))
    narrower_folder = tmp_path / "narrower"
    narrower_folder.mkdir()
    cell = text("cancel_cell.sp")
    written = "XM4 vdd g4 out vss sg13_lv_nmos w=4.64u l=0.25u ng=2 m=1"
    assert written in cell
    (narrower_folder / "cell.sp").write_text(
        cell.replace(written, "XM4 vdd g4 out vss sg13_lv_nmos w=2.32u l=0.25u ng=1 m=1"))
    narrower = figures(run_driver(narrower_folder, narrower_folder / "cell.sp"))
    assert narrower["gm4_ms"] < full["gm4_ms"]
    assert narrower["cancel_error_pct"] > full["cancel_error_pct"]


def test_the_ratio_against_lomnas_check_on_the_schematic(tmp_path):
    bench_folder = tmp_path / "bench"
    bench_folder.mkdir()
    if SCHEMATIC.is_file():
        schematic = SCHEMATIC
    else:
        schematic = xschem_netlist(ROOT / "design" / "lna" / "lna.sch", tmp_path,
                                   kit.kit_root())
    bench = figures(run_driver(bench_folder, schematic))

    typical = next(c for c in check.read_corners(LIMITS) if c.name == "tt")
    assert (typical.process, typical.temp, typical.vdd, typical.res, typical.cap) == (
        "tt", 27, 1.2, "typ", "typ")
    operating = check.operating_point(check.read_cell(schematic.read_text()), typical,
                                      schematic.resolve(), tmp_path / "check", kit.kit_root())
    gm = {name: operating.devices[name]["gm"] for name in ("M3", "M4", "M5")}
    ratio = (bench["gm3_ms"] + bench["gm5_ms"]) / bench["gm4_ms"]
    assert ratio == pytest.approx((gm["M3"] + gm["M5"]) / gm["M4"], rel=0.01)

    sizing = check.read_sizing(SIZING)
    assert bench["rf_ohm"] == pytest.approx(sizing["rf_ohm"], rel=0.02)
