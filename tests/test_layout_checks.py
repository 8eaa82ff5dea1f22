import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases"

# the v0 unit counts, which the capacitor faults are written against
V0_UNITS = "c1 4 c2 2 c3 2 cb 1"

# parameter lines that turn the committed parameters into each kind of bias reference
KINDS = {"supply": ["reference_supply.tcl"], "threshold": ["reference_threshold.tcl"],
         "mix": ["reference_threshold.tcl", "reference_mix.tcl"]}


def magic_command(script):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit), str(script)]


def edit_parameters(folder, pattern, replacement):
    path = folder / "layout/lna_params.tcl"
    text, count = re.subn(pattern, replacement, path.read_text())
    assert count == 1, pattern
    path.write_text(text)


def set_units(folder, units):
    edit_parameters(folder, r"set capacitor_units \{[^}]*\}", "set capacitor_units {%s}" % units)


def set_kind(folder, kind, extra=""):
    path = folder / "layout/lna_params.tcl"
    text = path.read_text()
    for case in KINDS[kind]:
        text += "\n" + (CASES / case).read_text()
    path.write_text(text + extra + "\n")


def draw(folder, patch=None, units=None, kind="supply", extra=""):
    shutil.copytree(ROOT / "layout", folder / "layout")
    if units is not None:
        set_units(folder, units)
    set_kind(folder, kind, extra)
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    return run_magic(folder)


def run_magic(folder, script="layout/lna.tcl"):
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(magic_command(script), cwd=folder, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=900)


def check_failures(run):
    prefix = "lna layout check failed: "
    return [line[len(prefix):] for line in run.stderr.splitlines() if line.startswith(prefix)]


def drawn_or_stopped(run, folder, message, first=False):
    """A clean run writes the GDS; one stopped by a self-check names the failure and writes none.
    With first, the failure is the first that the checks report."""
    if message is None:
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
        assert (folder / "build/lna/lna.gds").exists()
    else:
        assert run.returncode != 0
        assert message in run.stderr
        if first:
            assert check_failures(run)[0].startswith(message), run.stderr[-2000:]
        assert not (folder / "build/lna/lna.gds").exists()


def test_clean_script_writes_the_gds(tmp_path):
    run = draw(tmp_path)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert (tmp_path / "build/lna/lna.gds").stat().st_size > 0


@pytest.mark.parametrize("kind", ["threshold", "mix"])
def test_reference_kinds_write_the_gds(tmp_path, kind):
    run = draw(tmp_path, kind=kind)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert (tmp_path / "build/lna/lna.gds").stat().st_size > 0


@pytest.mark.parametrize("patch, units, kind, extra, message", [
    ("no_guard_ring.patch", None, "supply", "", "guard ring missing: nmos"),
    ("open_guard_ring.patch", None, "supply", "", "guard ring open: pmos"),
    ("m5_off_axis.patch", None, "supply", "", "M3 and M5 centroids differ"),
    ("capacitor_unit_missing.patch", V0_UNITS, "supply", "",
     "capacitor c1: 3 units drawn, 4 in the parameters"),
    ("capacitor_unit_extra.patch", V0_UNITS, "supply", "",
     "capacitor c2: 3 units drawn, 2 in the parameters"),
    ("capacitor_apart.patch", V0_UNITS, "supply", "", "capacitor c3: units not in one group"),
    ("resistor_segment_missing.patch", None, "supply", "", "resistor rb2:"),
    ("resistor_segment_extra.patch", None, "supply", "", "resistor rb3:"),
    ("reference_device_missing.patch", None, "threshold", "", "reference device ms1 missing"),
    ("reference_device_missing.patch", None, "mix", "", "reference device ms1 missing"),
    ("reference_in_supply.patch", None, "threshold", "set reference supply",
     "reference device mb2 drawn in the supply kind"),
    ("rf_drawn_narrow.patch", None, "supply", "dict set resistors rf width 1.0",
     "resistor rf: drawn 0.500 um wide, 1.0 um in the parameters"),
])
def test_planted_fault_stops_the_script(tmp_path, patch, units, kind, extra, message):
    run = draw(tmp_path, FAULTS / patch, units, kind, extra)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not (tmp_path / "build/lna/lna.gds").exists()


# group orders that draw, and ones that stop on the rule they break first
@pytest.mark.parametrize("nmos, pmos, message", [
    ("{m4 m3 m3r} {m1}", "{m5 m5r} {m2 mb}", None),
    ("{m1} {m4 m3r m3}", None, None),
    (None, "{mb m2} {m5 m5r}", "MB's halves enclose xpmos_m2_a"),
    ("{m4 m1} {m3 m3r}", None, "M4 and M3 centroids differ"),
    ("{m1 m3r} {m4 m3}", None, "M1's halves enclose xnmos_m3r_a"),
    ("{m4 m3 m3r m1}", "{m5 m5r m2 mb}", "M4's halves enclose xnmos_m1_a"),
    ("{m4 m1 m3 m3r}", "{m2 mb m5 m5r}", "M1's halves enclose xnmos_m3_a"),
])
def test_row_groups_limits(tmp_path, nmos, pmos, message):
    extra = ""
    for row, groups in [("nmos", nmos), ("pmos", pmos)]:
        if groups is not None:
            extra += "\nset %s_groups { %s }" % (row, groups)
    run = draw(tmp_path, extra=extra)
    drawn_or_stopped(run, tmp_path, message, first=True)


# each shared axis just inside and just past one finger pitch
@pytest.mark.parametrize("patch, message", [
    ("m5_shift_0p9_pitch.patch", None),
    ("m5_shift_1p1_pitch.patch", "M3 and M5 centroids differ"),
    ("m1_shift_0p9_pitch.patch", None),
    ("m1_shift_1p1_pitch.patch", "M1 and M2 centroids differ"),
    ("m4_shift_0p9_pitch.patch", None),
    ("m4_shift_1p1_pitch.patch", "M4 and M3 centroids differ"),
    ("mb_shift_0p9_pitch.patch", None),
    ("mb_shift_1p1_pitch.patch", "MB and M2 centroids differ"),
])
def test_centroid_limit_is_one_finger_pitch(tmp_path, patch, message):
    run = draw(tmp_path, CASES / patch)
    drawn_or_stopped(run, tmp_path, message)
    if message is not None:
        assert len(check_failures(run)) == 1, run.stderr[-2000:]


@pytest.mark.parametrize("patch, kind, message", [
    ("reference_ring_inside.patch", "threshold", None),
    ("reference_ring_outside.patch", "threshold", "reference device mb2 outside the pmos ring"),
])
def test_reference_placement_limits(tmp_path, patch, kind, message):
    run = draw(tmp_path, CASES / patch, kind=kind)
    drawn_or_stopped(run, tmp_path, message)


# CB may be left out, while C1 to C3 need a unit each
@pytest.mark.parametrize("units, message", [
    ("c1 4 c2 2 c3 2 cb 0", None),
    ("c1 4 c2 2 c3 2 cb -1", "capacitor cb: -1 units is not valid"),
    ("c1 4 c2 2 c3 1 cb 1", None),
    ("c1 4 c2 2 c3 0 cb 1", "capacitor c3: 0 units is not valid"),
])
def test_capacitor_unit_limits(tmp_path, units, message):
    run = draw(tmp_path, units=units)
    drawn_or_stopped(run, tmp_path, message)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"set capacitor_units \{[^}]*\}", "set capacitor_units {c1 4 c3 2 cb 1}",
     "capacitor c2 has no unit count"),
    (r"set capacitor_units \{[^}]*\}", "set capacitor_units {c1 4 c2 2 c3}",
     "capacitor_units is not a list of names and counts"),
    (r"set capacitor_units \{[^}]*\}", "set capacitor_units {c1 4 c2 2 c3 2 cb 1 c4 1}",
     "capacitor c4 is not in the circuit"),
    (r"(\n\s*m3\s+\{w \S+\s+l \S+\s+nf )\S+\}", r"\g<1>4x}", "device m3: nf 4x is not valid"),
    (r"(\n\s*rb2\s+\{length \S+\s+segments )\S+\}", r"\g<1>0}", "resistor rb2: segments 0 is not valid"),
    (r"set nmos_groups [^\n]*", "set nmos_groups { {m4 m1 m3 m3r} }",
     "the rows have 1 and 2 groups, which share their axes"),
    (r"set pmos_groups [^\n]*", "set pmos_groups { {m2 mb m5 m5r} {} }", "a row group is empty"),
    (r"set nmos_groups [^\n]*", "set nmos_groups { {m1 m3r} {m4 m3 m3r} }",
     "device m3r is in more than one group"),
    (r"set pmos_groups [^\n]*", "set pmos_groups { {m2 mb} {m5 m5r m3r} }",
     "device m3r is in more than one group"),
])
def test_garbled_parameters_stop_the_script(tmp_path, pattern, replacement, message):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    edit_parameters(tmp_path, pattern, replacement)
    run = run_magic(tmp_path)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "build/lna/lna.gds").exists()


# a device left out of the groups
def test_device_in_no_group_is_named(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    edit_parameters(tmp_path, r"set nmos_groups [^\n]*", "set nmos_groups { {m1} {m4 m3} }")
    run = run_magic(tmp_path)
    assert run.returncode != 0
    assert not (tmp_path / "build/lna/lna.gds").exists()
    assert any("m3r" in failure for failure in check_failures(run)), run.stderr[-2000:]


@pytest.mark.parametrize("kind, extra, message", [
    ("supply", "set reference thershold", "reference kind thershold is not supply, threshold or mix"),
    ("supply", "unset reference", "the parameters name no reference kind"),
    ("supply", "set reference_devices {mb2 {w 3.94 l 0.25 nf 2}}",
     "reference_devices must be empty for the supply kind"),
    ("threshold", "set reference_devices {mb2}", "reference_devices is not a list of names and sizes"),
    ("threshold", "dict unset reference_devices ms3", "reference device ms3 has no size"),
    ("threshold", "dict set reference_devices mb2 nf 0", "reference device mb2: nf 0 is not valid"),
    ("threshold", "dict set reference_devices ms3 w 0", "reference device ms3: w 0 is not valid"),
    ("threshold", "dict set reference_devices mr3 {w 1.0 l 1.0 nf 1}",
     "reference device mr3 is not in the circuit"),
    ("threshold", "dict unset channel_tracks st_n", "track st_n of ms2's drain is not in channel_tracks"),
    ("threshold", "dict set resistors rrefv {length 60.0 segments 2}",
     "resistor rrefv is not in the circuit"),
    ("mix", "dict unset resistors rrefv", "resistor rrefv has no length"),
    ("supply", "set resistors {rf {length 0.51 segments 1}", "lna layout failed"),
])
def test_garbled_reference_stops_the_script(tmp_path, kind, extra, message):
    run = draw(tmp_path, kind=kind, extra=extra)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "build/lna/lna.gds").exists()


# RF from the kit's narrowest strip to the widest that the sizer picks, on the layout grid, and
# resistor_width for RF without a width of its own
@pytest.mark.parametrize("extra, message", [
    ("dict set resistors rf width 0.5", None),
    ("dict set resistors rf width 1.0", None),
    ("dict set resistors rf width 2.0", None),
    ("dict unset resistors rf width", None),
    ("dict set resistors rf width 0.495", "resistor rf: width 0.495 um is outside 0.5 to 2.0 um"),
    ("dict set resistors rf width 2.005", "resistor rf: width 2.005 um is outside 0.5 to 2.0 um"),
    ("dict set resistors rf width 1.002", "resistor rf: width 1.002 um is off the 0.005 um grid"),
    ("dict set resistors rf width 1.0x", "resistor rf: width 1.0x is not valid"),
    ("dict set resistors rb2 width 1.0",
     "resistor rb2: width 1.0 um, but the strip draws at resistor_width"),
])
def test_rf_width_limits(tmp_path, extra, message):
    run = draw(tmp_path, kind="threshold", extra=extra)
    drawn_or_stopped(run, tmp_path, message)


# Magic exits 0 after a Tcl error, so the sweep must reach its last line.
def test_capacitor_plans_hold_for_every_unit_count(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    run = run_magic(tmp_path, CASES / "capacitor_plans.tcl")
    assert "plans checked: 5744" in run.stdout, run.stdout[-2000:] + run.stderr[-2000:]
    assert "plan fault" not in run.stdout, run.stdout[-3000:]


def test_capacitor_plan_sweep_finds_a_split_capacitor(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "capacitor_apart.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    run = run_magic(tmp_path, CASES / "capacitor_plans.tcl")
    assert "plans checked: 5744" in run.stdout, run.stdout[-2000:] + run.stderr[-2000:]
    assert "c3 units not in one group" in run.stdout
