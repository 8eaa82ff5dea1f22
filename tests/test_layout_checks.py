import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases"


def magic_command():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(kit), "layout/lna.tcl"]


def draw(folder, patch=None):
    shutil.copytree(ROOT / "layout", folder / "layout")
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    env = dict(os.environ, PDK="ihp-sg13g2")
    return subprocess.run(magic_command(), cwd=folder, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=900)


def test_clean_script_writes_the_gds(tmp_path):
    run = draw(tmp_path)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    assert (tmp_path / "build/lna/lna.gds").stat().st_size > 0


@pytest.mark.parametrize("patch, message", [
    ("no_guard_ring.patch", "guard ring missing: nmos"),
    ("open_guard_ring.patch", "guard ring open: pmos"),
    ("m5_off_axis.patch", "M3 and M5 centroids differ"),
])
def test_planted_fault_stops_the_script(tmp_path, patch, message):
    run = draw(tmp_path, FAULTS / patch)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not (tmp_path / "build/lna/lna.gds").exists()


@pytest.mark.parametrize("patch, passes", [
    # M3's finger pitch is 0.68 um; the PMOS row moves by 0.9 and by 1.1 pitches
    ("pmos_row_shift_0p61.patch", True),
    ("pmos_row_shift_0p75.patch", False),
])
def test_centroid_limit_is_one_finger_pitch(tmp_path, patch, passes):
    run = draw(tmp_path, CASES / patch)
    assert (run.returncode == 0) == passes, run.stdout[-2000:] + run.stderr[-2000:]
    if not passes:
        assert "M3 and M5 centroids differ" in run.stdout + run.stderr
