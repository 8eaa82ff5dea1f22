"""lomnas check: its comparisons with numbers, the whole check on the v0 block, and its failures."""

import contextlib
import io
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from benchrun import figure, run_bench
from lomnas import check, cli, kit, ngspice
from lomnas.lookup import Table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
V0 = CASES / "check" / "v0"
STAND_INS = CASES / "check" / "ngspice"
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
NMOS_GRID = {"L": (0.13, 1.0), "VGS": (0.0, 1.26), "VDS": (0.1, 1.26), "VSB": (0.0, 0.9)}
T = 300.15


def run(directory, out, **options):
    """run_check with its printed report and error messages."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = check.run_check(directory, root=ROOT, out=out, **options)
    return status, output.getvalue(), errors.getvalue()


@pytest.fixture(scope="module")
def v0(tmp_path_factory):
    folder = tmp_path_factory.mktemp("v0")
    return (folder,) + run(V0, folder)


@pytest.fixture
def design(tmp_path):
    copy = tmp_path / "lna"
    shutil.copytree(V0, copy)
    return copy


# cancellation

@pytest.mark.parametrize("deviation, met", [(0.099, True), (0.101, False), (-0.099, True),
                                            (-0.101, False)])
def test_cancellation_within_ten_percent(deviation, met):
    target = 1 + 650 / 50
    gm4 = 1.2e-3
    gm3 = 0.8 * target * (1 + deviation) * gm4
    gm5 = 0.25 * gm3
    verdict = check.cancellation(gm3, gm4, gm5, 650.0, 50.0)
    assert verdict.met is met
    assert f"({deviation * 100:+.1f} %" in verdict.text
    if not met:
        assert verdict.text.startswith("cancellation condition (gm3 + gm5)/gm4 = 1 + RF/RS"
                                       " missed at tt:")


def test_v0_block_misses_the_cancellation(v0):
    folder, status, output, errors = v0
    assert status == 1, errors
    assert "cancellation condition (gm3 + gm5)/gm4 = 1 + RF/RS missed at tt: 1.3" in output
    assert "against 13.96" in output
    assert output.splitlines()[-1] == "lomnas check: missed cancellation at tt"


def test_v0_block_meets_range_and_budget_at_every_corner(v0):
    folder, status, output, errors = v0
    for corner in check.read_corners(LIMITS):
        assert f"table range met at {corner.name}: 8 transistors" in output
        assert f"current budget met at {corner.name}:" in output
    assert "least headroom 0.150 V (lookup M4 VSB 0.750 V, grid to 0.9 V)" in output


def test_v0_noise_split_against_the_noise_bench(v0, tmp_path):
    folder, status, output, errors = v0
    for frequency in (100, 300, 600):
        assert f"noise at tt, {frequency} MHz:" in output

    # the bench deck of signoff on the same netlist, 51 points from 100 to 600 MHz
    typical = next(c for c in check.read_corners(LIMITS) if c.name == "tt")
    lines = ngspice.corner_lines(typical, kit.kit_root()) + [f".include {folder / 'lna.spice'}"]
    (tmp_path / "cell.sp").write_text("\n".join(lines) + "\n")
    kit.write_spiceinit(tmp_path, kit.kit_root())
    bench = run_bench("noise.sp", tmp_path / "cell.sp", tmp_path, temp=27)
    printed = re.search(r"noise at tt, 300 MHz: NF predicted \S+ dB, simulated (\S+) dB", output)
    assert float(printed.group(1)) == pytest.approx(figure(bench, "nf_300_db"), abs=0.01)


# table range

@pytest.mark.parametrize("vsb, met", [(0.9 - 1e-4, True), (0.9 + 1e-4, False)])
def test_vsb_at_the_edge_of_the_grid(vsb, met):
    points = [check.Point("M4", "sg13_lv_nmos", "VSB", vsb),
              check.Point("M4", "sg13_lv_nmos", "L", 0.13)]
    verdict = check.table_range("ff_hot", points, {"sg13_lv_nmos": NMOS_GRID})
    assert verdict.met is met
    if not met:
        assert ("M4 VSB = 0.9001 V outside 0 to 0.9 V (sg13_lv_nmos at ff_hot)"
                in verdict.text)


@pytest.mark.parametrize("order", [0, 1])
def test_least_headroom_in_either_order(order):
    points = [check.Point("M4", "sg13_lv_nmos", "VSB", 0.70),
              check.Point("M3", "sg13_lv_nmos", "VDS", 1.00)]
    if order:
        points.reverse()
    verdict = check.table_range("tt", points, {"sg13_lv_nmos": NMOS_GRID})
    assert "least headroom 0.200 V (M4 VSB 0.700 V, grid to 0.9 V)" in verdict.text


@pytest.mark.parametrize("device, label", [("M1", "lookup M1"),
                                           (None, "lookup sg13_lv_nmos L 0.3 um")])
def test_lookup_outside_the_grid_is_named(device, label):
    entry = {"model": "sg13_lv_nmos", "corner": "tt", "l_um": 0.3, "vgs_v": [0.5, 1.3],
             "vds_v": [0.3, 0.4], "vsb_v": [0.0, 0.0]}
    if device:
        entry["device"] = device
    lookup = check.read_lookup(entry, "[[lookup]] 1")
    assert check.lookup_points([lookup], "ss_hot") == []
    verdict = check.table_range("tt", check.lookup_points([lookup], "tt"),
                                {"sg13_lv_nmos": NMOS_GRID})
    assert not verdict.met
    assert f"{label} VGS = 1.3 V outside 0 to 1.26 V (sg13_lv_nmos at tt)" in verdict.text


def test_bias_of_nmos_and_pmos():
    assert check.bias("sg13_lv_nmos", 1.2, 0.5, 0.68, 0.0) == pytest.approx(
        {"VGS": -0.18, "VDS": 0.52, "VSB": 0.68})
    assert check.bias("sg13_lv_pmos", 0.33, 0.75, 1.2, 1.2) == pytest.approx(
        {"VGS": 0.45, "VDS": 0.87, "VSB": 0.0})
    assert check.bias("sg13_lv_pmos", 0.33, 0.75, 1.0, 1.2)["VSB"] == pytest.approx(0.2)
    assert check.bias("sg13_lv_nmos", 0.6, 0.5, 0.1, 0.2)["VSB"] == pytest.approx(-0.1)


def test_grid_of_a_table_excerpt(tmp_path):
    excerpt = CASES / "sg13_lv_nmos_tt_excerpt.csv"
    grid = check.read_grid(excerpt, "sg13_lv_nmos", "tt")
    table = Table.read(excerpt)
    for name, axis in (("L", table.lengths), ("VGS", table.vgs), ("VDS", table.vds),
                       ("VSB", table.vsb)):
        assert grid[name] == (axis[0], axis[-1])

    with pytest.raises(check.CheckError, match="table of corner tt, expected corner ss_hot"):
        check.read_grid(excerpt, "sg13_lv_nmos", "ss_hot")
    lines = excerpt.read_text().splitlines()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(lines[:10] + ["0.13,0.5,x,0"] + lines[11:]) + "\n")
    with pytest.raises(check.CheckError, match="garbled rows"):
        check.read_grid(garbled, "sg13_lv_nmos", "tt")
    short = tmp_path / "short.csv"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(check.CheckError, match="do not form a full grid"):
        check.read_grid(short, "sg13_lv_nmos", "tt")


# current budget

@pytest.mark.parametrize("m4, met", [(99.0, True), (101.0, False)])
def test_current_one_microampere_from_the_budget(m4, met):
    branches = {"M2": 590.0, "M4": m4, "MB": 10.0}
    verdict = check.current_budget("ff_hot", branches, sum(branches.values()), 700.0)
    assert verdict.met is met
    assert f"{600 + m4:.1f} uA from the branches" in verdict.text


@pytest.mark.parametrize("branches, idd, met", [
    (690.0, 696.0, True), (690.0, 697.0, False), (696.0, 690.0, True), (697.0, 690.0, False)])
def test_branches_against_the_supply_current(branches, idd, met):
    verdict = check.current_budget("tt", {"M2": branches}, idd, 700.0)
    assert verdict.met is met
    assert ("a branch to vdd is missing" in verdict.text) is not met


def test_v0_branches_are_the_devices_on_vdd(v0):
    folder, status, output, errors = v0
    line = next(x for x in output.splitlines() if x.startswith("current budget met at tt"))
    assert "(M2 415.2, M5 15.5, M5R 10.4, M4 102.6, RB3 0.0, MB 8.8)" in line


# noise split

def test_noise_vectors_belong_to_devices():
    assert check.device_of("onoise_n.xdut.xm3r.nsg13_lv_nmos") == "M3R"
    assert check.device_of("onoise_n.xdut.xrb2.nr1") == "RB2"
    assert check.device_of("onoise_r.xdut.xc1.r1") == "C1"
    assert check.device_of("onoise_r.xdut.rf") == "RF"
    assert check.device_of("onoise_rtee") == "bench rtee"


def densities(total_f):
    """Noise vectors of M1, M3 and RF with F - 1 = total_f, shares 0.5, 0.3 and 0.2."""
    referred = math.sqrt(total_f * 4 * check.BOLTZMANN * check.T0 * 50)
    output = 2e-8
    found = {"inoise_spectrum": referred, "onoise_spectrum": output}
    for name, share in (("n.xdut.xm1.nsg13_lv_nmos", 0.5), ("n.xdut.xm3.nsg13_lv_nmos", 0.3),
                        ("r.xdut.rf", 0.2)):
        found[f"onoise_{name}"] = output * math.sqrt(share)
        found[f"onoise_{name}_thermal"] = output * math.sqrt(share)
    return found


def test_noise_split_by_term():
    split = check.noise_split(densities(1.5), 50.0, 300.0)
    assert split.total == pytest.approx(1.5)
    assert split.terms["f1"] == pytest.approx(0.75)
    assert split.terms["f2"] == pytest.approx(0.45)
    assert split.terms["f_rf"] == pytest.approx(0.30)
    assert split.terms["rest"] == 0


def test_noise_parts_that_do_not_add_up_fail():
    found = densities(1.5)
    del found["onoise_r.xdut.rf"], found["onoise_r.xdut.rf_thermal"]
    with pytest.raises(check.CheckError, match="add up to 1.2, F - 1 is 1.5"):
        check.noise_split(found, 50.0, 300.0)


@pytest.mark.parametrize("predicted, met", [(5.49, True), (5.51, False), (4.51, True),
                                            (4.49, False)])
def test_half_a_decibel_agreement(predicted, met):
    split = check.NoiseSplit(300.0, 10 ** 0.5 - 1, dict.fromkeys((*check.TERMS, "rest"), 0.0))
    numbers = dict.fromkeys(check.TERMS, 0.0)
    agreed, lines = check.noise_agreement(split, dict(numbers, nf_db=predicted))
    assert agreed is met
    assert lines[0].endswith(f"agreement {'met' if met else 'missed'}")


def nodal_parts(frequency):
    """F - 1 of each resistor of resistors.sp (and of the bias tee) in the noise bench, by nodal
    analysis."""
    w = 2 * math.pi * frequency
    nodes = {"a": 0, "in": 1, "out": 2}
    branches = [("a", None, 1 / 50), ("a", "in", 1j * w * 1e-6), ("in", None, 1e-7),
                ("in", "out", 1e-3), ("in", None, 1 / 60), ("out", None, 1 / 5e3),
                ("in", None, 1j * w * 5e-12),
                ("out", None, 1j * w * 0.2e-12)]
    admittance = np.zeros((3, 3), complex)
    for one, other, y in branches:
        i, j = nodes[one], nodes.get(other)
        admittance[i, i] += y
        if j is not None:
            admittance[j, j] += y
            admittance[i, j] -= y
            admittance[j, i] -= y
    impedance = np.linalg.inv(admittance)
    gain = abs(impedance[2, 0] / 50)
    source = 4 * check.BOLTZMANN * check.T0 * 50
    parts = {}
    for name, one, other, resistance in (("f_rf", "in", "out", 1e3), ("f_rb2", "in", None, 60),
                                         ("f_rb3", "out", None, 5e3),
                                         ("rest", "in", None, 1e7)):
        transfer = impedance[2, nodes[one]] - (impedance[2, nodes[other]] if other else 0)
        parts[name] = abs(transfer) ** 2 * 4 * check.BOLTZMANN * T / resistance / gain ** 2 / source
    return parts


def test_noise_split_of_resistors_by_hand(tmp_path):
    typical = next(c for c in check.read_corners(LIMITS) if c.name == "tt")
    cell = check.Cell("lna", ("in", "out", "vdd", "vss"), [])
    found = check.noise_run(cell, typical, CASES / "check" / "resistors.sp", tmp_path / "noise",
                            kit.kit_root(), 50.0, [100.0, 300.0, 600.0])
    for densities_at, frequency in zip(found, (100.0, 300.0, 600.0)):
        split = check.noise_split(densities_at, 50.0, frequency)
        expected = nodal_parts(frequency * 1e6)
        for term, value in expected.items():
            assert split.terms[term] == pytest.approx(value, rel=0.01), (frequency, term)
        assert split.total == pytest.approx(sum(expected.values()), rel=0.01)

        # shunt resistors at the input: RS/R at T/T0
        assert split.terms["f_rb2"] == pytest.approx(50 / 60 * T / check.T0, rel=0.01)
        assert split.terms["rest"] == pytest.approx(50 / 1e7 * T / check.T0, rel=0.01)


# netlist

NETLIST = """** sch_path: lna.sch
.subckt lna in out vdd vss
*.PININFO in:I out:O vdd:B vss:B
XM1 y in vss vss sg13_lv_nmos w=300u l=0.30u ng=100 m=1
XM2 y g2 vdd vdd sg13_lv_pmos
+ w=240u l=0.18u ng=80 m=1
XRF in y vss rppd w=0.5u l=1u m=1 b=0
XC1 g2 in cap_cmim w=30u l=30u m=4
.ends
"""


def test_netlist_elements_are_read():
    cell = check.read_cell(NETLIST)
    assert [e.device for e in cell.elements] == ["M1", "M2", "RF", "C1"]
    assert cell.element("M2").params["l"] == pytest.approx(0.18e-6)
    assert [check.supplied(e) for e in cell.elements] == [False, True, False, False]


@pytest.mark.parametrize("change, message", [
    (("XC1 g2", "V1 g2 in 1\nXC1 g2"), "line 8: unparsed line 'V1 g2 in 1'"),
    (("XRF in y", "XRF in net3"), "unconnected pin in the netlist: RF on net3"),
    (("l=0.30u", "l=0.30q"), "cannot read the value '0.30q'"),
    (("m=1\nXM2", "m=2\nXM2"), "M1 has m = 2"),
    ((".subckt lna", ".subckt amp"), "no subcircuit lna"),
])
def test_garbled_netlists_fail(change, message):
    with pytest.raises(check.CheckError, match=re.escape(message)):
        check.read_cell(NETLIST.replace(*change))


def test_netlist_with_an_unparsed_line_fails_the_check(design, tmp_path):
    status, output, errors = run(design, tmp_path / "run",
                                 xschem=str(CASES / "check" / "xschem_extra_line.sh"))
    assert status == 2
    assert "unparsed line 'B1 out vss v=0'" in errors


def test_sizing_that_disagrees_with_the_schematic_fails(design, tmp_path):
    sizing = design / "sizing.toml"
    sizing.write_text(sizing.read_text().replace("w_um = 36.0", "w_um = 18.0"))
    status, output, errors = run(design, tmp_path / "run")
    assert status == 2
    assert "M4 has w = 36 in the netlist, w_um = 18 in sizing.toml" in errors


# missing and garbled inputs

@pytest.mark.parametrize("damage, message", [
    (lambda d: shutil.rmtree(d), "design folder"),
    (lambda d: (d / "sizing.toml").unlink(), "sizing.toml does not exist"),
    (lambda d: (d / "lna.sch").unlink(), "lna.sch does not exist"),
    (lambda d: (d / "sizing.toml").write_text("[design\ncell = 'lna'\n"), "cannot read"),
    (lambda d: (d / "sizing.toml").write_text(
        (d / "sizing.toml").read_text().replace("rs_ohm = 50.0", "rs_ohm = '50'")),
     "rs_ohm is '50', not a positive number"),
    (lambda d: (d / "sizing.toml").write_text(
        (d / "sizing.toml").read_text().replace("f_rb3 = [0.004, 0.0013, 0.001]",
                                                "f_rb3 = [0.004, 0.0013]")),
     "f_rb3 is .*not a list of 3 numbers"),
    (lambda d: (d / "sizing.toml").write_text(
        (d / "sizing.toml").read_text().replace('corner = "ff_hot"', 'corner = "ff_cold"')),
     "lookup M4 at corner ff_cold, which"),
    (lambda d: (d / "sizing.toml").write_text(
        (d / "sizing.toml").read_text().replace("vds_v = [0.86, 0.88]", "vds_v = [0.88, 0.86]")),
     "lookup.. 2: vds_v runs from 0.88 down to 0.86"),
    (lambda d: (d / "sizing.toml").write_text(
        (d / "sizing.toml").read_text().replace('kind = "supply"', 'kind = "nokind"')),
     r"\[reference\]: kind is not one of"),
    (lambda d: (d / "sizing.toml").write_text(
        (d / "sizing.toml").read_text().replace("iref_ua = [8.779, ", "iref_ua = [")),
     "iref_ua is .*not a list of 6 numbers"),
    (lambda d: (d / "sizing.toml").write_text(
        (d / "sizing.toml").read_text().replace("unsolved = []", 'unsolved = ["MS9"]')),
     "unsolved is not a list of the sizing's devices"),
    (lambda d: (d / "sizing.toml").write_text(
        (d / "sizing.toml").read_text().replace('spec = "specs/lna.toml"\n', "")),
     r"\[design\] has no spec"),
])
def test_missing_or_garbled_input_fails(design, tmp_path, damage, message):
    damage(design)
    status, output, errors = run(design, tmp_path / "run")
    assert status == 2
    assert errors.startswith("lomnas check: ")
    assert re.search(message, errors), errors


def test_missing_table_fails(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    for path in TABLES.glob("*.csv"):
        if path.name != "sg13_lv_pmos_ff_hot.csv":
            (tables / path.name).symlink_to(path)
    status, output, errors = run(V0, tmp_path / "run", tables=tables)
    assert status == 2
    assert "sg13_lv_pmos_ff_hot.csv does not exist; build it with `lomnas tables`" in errors


def test_corner_with_an_unknown_passive_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('res = "bcs"', 'res = "best"', 1))
    with pytest.raises(kit.KitError, match="corner ff_hot has res = 'best'"):
        check.read_corners(limits)
    limits.write_text(LIMITS.read_text().replace("vdd = 1.2\ntemp = 27", "temp = 27", 1))
    with pytest.raises(kit.KitError, match="corner tt has no supply vdd"):
        check.read_corners(limits)


# failing ngspice

NO_GM4 = re.escape("operating point at tt: no value for @n.xdut.xm4.nsg13_lv_nmos[gm]")


@pytest.mark.parametrize("stand_in, message", [
    pytest.param(CASES / "ngspice" / "error.sh", "operating point at tt: Error: unknown subckt",
                 id="error"),
    pytest.param(CASES / "ngspice" / "segfault.sh",
                 "operating point at tt: ngspice died on signal 11", id="segfault"),
    pytest.param(CASES / "ngspice" / "error_line.sh",
                 "operating point at tt: Error: timestep too small", id="error_line"),
    pytest.param(STAND_INS / "unsaved_gm.sh", NO_GM4, id="unsaved_gm"),
    pytest.param(STAND_INS / "unknown_quantity.sh", NO_GM4, id="unknown_quantity"),
    pytest.param(STAND_INS / "garbled_raw.sh", r"op_tt/op\.raw line \d+: unparsed line",
                 id="garbled_raw"),
    pytest.param(STAND_INS / "noise_fails.sh",
                 "noise at tt: Error: noise analysis: no convergence", id="noise_fails"),
    pytest.param(STAND_INS / "no_summary.sh", "noise at 100 MHz: the device parts add up to 0,",
                 id="no_summary"),
    pytest.param(Path("nowhere") / "ngspice", "operating point at tt: cannot start",
                 id="no_ngspice"),
])
def test_failing_ngspice_fails_the_check(tmp_path, stand_in, message):
    status, output, errors = run(V0, tmp_path / "run", ngspice=str(stand_in))
    assert status == 2
    assert re.search(message, errors), errors


# the reference current against its prediction

@pytest.mark.parametrize("found, met", [(10.49, True), (10.51, False), (9.51, True),
                                        (9.49, False)])
def test_reference_current_limit_on_both_sides(found, met):
    devices = {"MR2": {"ids": found * 1e-6}, "MB": {"ids": -50e-6}}
    verdict = check.reference_current("tt", "threshold", devices, 10.0)
    assert verdict.met is met
    assert "MR2" in verdict.text


def test_reference_current_of_the_supply_kind_is_mb():
    devices = {"MB": {"ids": -10.3e-6}, "MR2": {"ids": 50e-6}}
    assert check.reference_current("ff_hot", "supply", devices, 10.0).met


def test_reference_current_without_its_device_misses():
    verdict = check.reference_current("tt", "mix", {"MB": {"ids": -10e-6}}, 10.0)
    assert not verdict.met
    assert "no MR2" in verdict.text



# the folder of the runs

@pytest.mark.parametrize("spec, name", [("specs/lna.toml", "lna"), ("mine/wide.toml", "wide"),
                                        ("/elsewhere/lna_700.toml", "lna_700")])
def test_runs_go_to_a_folder_named_after_the_specification(spec, name):
    assert check.run_folder(Path("here"), {"spec": spec}) == Path("here/build/check") / name


def test_check_command_takes_an_output_folder(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(check, "run_check", lambda directory, **options: calls.append(
        (directory, options)) or 0)
    assert cli.main(["check", "build/mine/design/lna", "--out", str(tmp_path / "runs")]) == 0
    assert cli.main(["check", "design/lna"]) == 0
    assert calls == [("build/mine/design/lna", {"out": str(tmp_path / "runs")}),
                     ("design/lna", {"out": None})]


def test_ctrl_c_ends_a_command_with_a_line_and_status_130(monkeypatch, capsys):
    def interrupted(directory, **options):
        raise KeyboardInterrupt

    monkeypatch.setattr(check, "run_check", interrupted)
    assert cli.main(["check", "design/lna"]) == 130
    assert capsys.readouterr().err == "lomnas check: interrupted\n"

