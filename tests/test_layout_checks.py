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


def drawn_or_stopped(run, folder, message):
    """A clean run writes the GDS; one stopped by a self-check names the failure and writes none."""
    if message is None:
        assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
        assert (folder / "build/lna/lna.gds").exists()
    else:
        assert run.returncode != 0
        assert message in run.stderr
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


# MB split to the row's ends, as the first block drew it, still has its centroid on the axis
def test_mb_at_the_row_ends_stops_the_script(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    edit_parameters(tmp_path, r"set pmos_half \{[^}]*\}", "set pmos_half {mb m2 m5 m5r}")
    run = run_magic(tmp_path)
    assert run.returncode != 0
    assert "MB is not centred: xpmos_m2_a lies between its halves" in run.stderr
    assert not (tmp_path / "build/lna/lna.gds").exists()


@pytest.mark.parametrize("patch, passes", [
    ("pmos_row_shift_0p9_pitch.patch", True),
    ("pmos_row_shift_1p1_pitch.patch", False),
])
def test_centroid_limit_is_one_finger_pitch(tmp_path, patch, passes):
    run = draw(tmp_path, CASES / patch)
    assert (run.returncode == 0) == passes, run.stdout[-2000:] + run.stderr[-2000:]
    if not passes:
        assert "M3 and M5 centroids differ" in run.stdout + run.stderr


@pytest.mark.parametrize("patch, kind, message", [
    ("mb_shift_0p9_pitch.patch", "supply", None),
    ("mb_shift_1p1_pitch.patch", "supply", "off the PMOS row's axis, more than one finger pitch"),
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
])
def test_garbled_parameters_stop_the_script(tmp_path, pattern, replacement, message):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    edit_parameters(tmp_path, pattern, replacement)
    run = run_magic(tmp_path)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "build/lna/lna.gds").exists()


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
