"""The project's ngspice and xschem runs, corner lines and raw files, with failing runs and garbled
files."""

import re
import shutil
from pathlib import Path

import pytest

from lomnas import kit, ngspice

CASES = Path(__file__).resolve().parent / "cases"
STAND_INS = CASES / "ngspice"


def test_corner_lines_name_the_sections_and_temperature():
    corner = ngspice.CornerSetting("slow", "ss", -40.0, 1.08, "wcs", "bcs")
    models = Path("nokit") / "libs.tech" / "ngspice" / "models"
    assert ngspice.corner_lines(corner, Path("nokit")) == [
        f".lib {models / 'cornerMOSlv.lib'} mos_ss", f".lib {models / 'cornerRES.lib'} res_wcs",
        f".lib {models / 'cornerCAP.lib'} cap_bcs", ".temp -40"]


def test_fresh_folder_is_empty(tmp_path):
    folder = tmp_path / "run"
    (folder / "old").mkdir(parents=True)
    (folder / "old" / "ngspice.log").write_text("stale")
    assert ngspice.fresh(folder) == folder
    assert list(folder.iterdir()) == []


# running ngspice

def run(folder, stand_in="ngspice"):
    shutil.copy(CASES / "divider.sp", folder / "divider.sp")
    ngspice.run_ngspice(folder, "divider.sp", "divider", kit.kit_root(), str(stand_in))
    return (folder / "ngspice.log").read_text()


def test_deck_runs_on_one_thread_with_the_kit(tmp_path):
    assert re.search(r"^vb_v = 0\.75$", run(tmp_path), re.MULTILINE)
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()


@pytest.mark.parametrize("stand_in, message", [
    (STAND_INS / "error.sh", "divider: Error: unknown subckt: .* \\(log in .*ngspice.log\\)"),
    (STAND_INS / "error_line.sh", "divider: Error: timestep too small"),
    (STAND_INS / "segfault.sh", "divider: ngspice died on signal 11"),
    (Path("nowhere") / "ngspice", "divider: cannot start nowhere/ngspice"),
], ids=["error", "error_line", "segfault", "no_ngspice"])
def test_failing_ngspice_fails(tmp_path, stand_in, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        run(tmp_path, stand_in)


# netlisting with xschem

def test_schematic_is_netlisted_as_its_subcircuit(tmp_path):
    path = ngspice.netlist((CASES / "check" / "v0" / "lna.sch").resolve(), tmp_path,
                           kit.kit_root())
    assert path == tmp_path / "lna.spice"
    assert re.search(r"^\.subckt lna ", path.read_text(), re.MULTILINE)


@pytest.mark.parametrize("xschem, message", [
    ("false", "xschem did not netlist .*lna.sch \\(exit code 1\\)"),
    (str(Path("nowhere") / "xschem"), "cannot start nowhere/xschem"),
], ids=["exit_code", "no_xschem"])
def test_failing_xschem_fails(tmp_path, xschem, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.netlist(CASES / "check" / "v0" / "lna.sch", tmp_path, kit.kit_root(), xschem)


# raw files

RAW = """Title: * lomnas check: operating point
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\ti(vdd)\tcurrent
\t1\t@n.xdut.xm4.nsg13_lv_nmos[gm]\tadmittance dims=0
\t2\tv(out)\tvoltage
Values:
 0\t-5.5e-04
\t0.000000000000000e+00
\t6.858e-01
"""


def test_raw_file_is_read_and_an_empty_vector_is_no_value(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    data = ngspice.read_raw(path, "Operating Point")
    assert ngspice.scalar(data, "i(vdd)", "op") == pytest.approx(-5.5e-4)
    assert ngspice.scalar(data, "v(out)", "op") == pytest.approx(0.6858)
    with pytest.raises(ngspice.NgspiceError, match=re.escape("no value for @n.xdut.xm4")):
        ngspice.scalar(data, "@n.xdut.xm4.nsg13_lv_nmos[gm]", "op")

    path.write_text(RAW + "\t1.0\n")
    with pytest.raises(ngspice.NgspiceError, match="line 15: unparsed line"):
        ngspice.read_raw(path, "Operating Point")
    path.write_text(RAW.replace("6.858e-01", "nan"))
    with pytest.raises(ngspice.NgspiceError, match="v\\(out\\) is nan"):
        ngspice.read_raw(path, "Operating Point")
    path.write_text(RAW)
    with pytest.raises(ngspice.NgspiceError, match="not the real plot 'Noise"):
        ngspice.read_raw(path, "Noise Spectral Density Curves")


TRANSIENT = """Title: two points
Date: today
Plotname: Transient Analysis (linearized)
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
Values:
 0\t0.000000000000000e+00
\t5.0e-01

 1\t5.000000000000000e-11
\t5.5e-01

"""


def test_a_plot_of_several_points_is_read_across_its_empty_lines(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_text(TRANSIENT)
    data = ngspice.read_raw(path, "Transient Analysis (linearized)")
    assert data == {"time": [0.0, 5e-11], "v(out)": [0.5, 0.55]}

    # a point's number out of order, or a value missing before the empty line, is unparsed
    path.write_text(TRANSIENT.replace(" 1\t5.0", " 2\t5.0"))
    with pytest.raises(ngspice.NgspiceError, match="unparsed line ' 2"):
        ngspice.read_raw(path, "Transient Analysis (linearized)")
    path.write_text(TRANSIENT.replace("\t5.0e-01\n", ""))
    with pytest.raises(ngspice.NgspiceError, match="unparsed line"):
        ngspice.read_raw(path, "Transient Analysis (linearized)")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="ngspice wrote no .*op.raw"):
        ngspice.read_raw(tmp_path / "op.raw", "Operating Point")
    (tmp_path / "op.raw").write_text(RAW.replace("No. Points: 1\n", ""))
    with pytest.raises(ngspice.NgspiceError, match="no count of variables and points"):
        ngspice.read_raw(tmp_path / "op.raw", "Operating Point")
