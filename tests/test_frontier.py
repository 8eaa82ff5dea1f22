"""The frontier command's options, its progress lines and the order of its results."""

import multiprocessing
import re
import sys
from pathlib import Path

import pytest

from lomnas import cli, frontier, size

from test_size import Lines

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TABLES = ROOT / "build" / "tables"


@pytest.fixture
def asked(monkeypatch):
    found = {}

    def run(spec_path, limits_path, tables, budgets, out_csv, out_png, folder, generations,
            seeds, jobs=1, modes=tuple(frontier.MODES), reference="supply"):
        found.update(out_csv=out_csv, out_png=out_png, folder=folder, modes=modes,
                     reference=reference, budgets=budgets)
    monkeypatch.setattr(frontier, "run", run)
    return found


def test_results_go_into_build_unless_told(asked):
    assert cli.main(["frontier", str(SPEC)]) == 0
    assert (asked["out_csv"], asked["out_png"]) == ("build/frontier/frontier.csv",
                                                    "build/frontier/frontier.png")
    assert (asked["modes"], asked["reference"]) == (("sizer", "bound"), "supply")


def test_modes_and_reference_are_passed_on(asked):
    assert cli.main(["frontier", str(SPEC), "--modes", "bound", "--reference", "threshold",
                     "--csv", "doc/frontier.csv", "--png", "doc/frontier.png"]) == 0
    assert (asked["modes"], asked["reference"]) == (("bound",), "threshold")
    assert (asked["out_csv"], asked["out_png"]) == ("doc/frontier.csv", "doc/frontier.png")


@pytest.mark.parametrize("arguments, message", [
    (["--modes", "sizer,nope"], "mode 'nope' is not one of sizer, bound"),
    (["--modes", ""], "mode '' is not one of sizer, bound"),
    (["--modes", "bound,bound"], "mode 'bound' is named twice"),
    (["--reference", "nokind"], "invalid choice: 'nokind'"),
    (["--jobs", "0"], "'0' is not a whole number of at least 1"),
    (["--jobs", "1.5"], "'1.5' is not a whole number of at least 1"),
    (["--budgets", "700,0"], "'700,0' is not a comma-separated list of currents in uA above 0"),
    (["--budgets", "700,"], "'700,' is not a comma-separated list"),
    (["--budgets", "inf"], "'inf' is not a comma-separated list"),
    (["--budgets", "nan"], "'nan' is not a comma-separated list"),
], ids=["unknown mode", "empty mode", "repeated mode", "unknown reference", "no jobs",
        "fraction of jobs", "zero budget", "empty budget", "infinite budget", "nan budget"])
def test_garbled_options_fail(asked, capsys, arguments, message):
    with pytest.raises(SystemExit) as stop:
        cli.main(["frontier", str(SPEC), *arguments])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
    assert asked == {}


def test_least_jobs_and_budget_are_taken(asked):
    assert cli.main(["frontier", str(SPEC), "--jobs", "1", "--budgets", "0.001,700"]) == 0
    assert asked["budgets"] == pytest.approx([1e-9, 700e-6])


def test_documented_command_writes_the_committed_files():
    text = (ROOT / "doc" / "frontier.rst").read_text()
    command = re.search(r"lomnas frontier specs/lna.toml .*?\n\n", text, re.S).group(0)
    assert "--csv doc/frontier.csv --png doc/frontier.png" in command
    assert "--modes" not in command and "--reference" not in command


def test_garbled_limits_stop_the_command_without_a_traceback(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("vdd = 1.2\ntemp = 70\n", "vdd = 1.2\n", 1))
    status = cli.main(["frontier", str(SPEC), "--limits", str(limits), "--budgets", "700",
                       "--folder", str(tmp_path / "runs"), "--csv", str(tmp_path / "f.csv"),
                       "--png", str(tmp_path / "f.png")])
    assert status == 1
    assert f"{limits}: corner ss_hot has no temp" in capsys.readouterr().err
    assert not (tmp_path / "f.csv").exists()


def stand_in_point(gate):
    """A row from the mode and budget alone; on two workers the first point waits until the
    other has been printed."""
    def point(spec, library, points, budget, mode, folder, root, generations, seeds, reference):
        if gate is not None and mode == "sizer":
            assert gate.wait(120)
        nf = {"sizer": 8.5, "bound": 5.0}[mode]
        row = {name: 0.0 for name in frontier.COLUMNS}
        row.update(mode=mode, budget_ua=budget * 1e6, nf_ss_hot_db=nf, nf_ss_hot_ngspice_db=nf,
                   rows_missed=reference, score=-nf / 10, evaluations=int(nf * 100))
        return row
    return point


@pytest.mark.parametrize("jobs", [1, 2])
def test_points_are_reported_as_they_end_and_kept_in_order(tmp_path, monkeypatch, jobs):
    gate = multiprocessing.Event() if jobs > 1 else None
    output = Lines(gate, 1)
    monkeypatch.setattr(sys, "stdout", output)
    monkeypatch.setattr(frontier, "point", stand_in_point(gate))
    monkeypatch.setattr(size, "load_library", lambda *arguments, **options: None)
    rows = frontier.run(SPEC, LIMITS, TABLES, [700e-6], tmp_path / "out" / "frontier.csv",
                        tmp_path / "out" / "frontier.png", tmp_path / "runs", 1, (1,), jobs,
                        reference="threshold")
    assert [(row["mode"], row["rows_missed"]) for row in rows] == [("sizer", "threshold"),
                                                                   ("bound", "threshold")]
    lines = (tmp_path / "out" / "frontier.csv").read_text().splitlines()
    assert lines[0] == f"# generated by lomnas frontier from {SPEC} with the threshold reference"
    assert [line.split(",")[0] for line in lines[2:]] == ["sizer", "bound"]
    assert (tmp_path / "out" / "frontier.png").read_bytes().startswith(b"\x89PNG")

    progress = [line for line in output.getvalue().splitlines() if " left" in line]
    assert [line.rsplit(";", 1)[1] for line in progress] == [" 1 of 2 points left",
                                                              " 0 of 2 points left"]
    ended = [line.split(":")[1].strip() for line in progress]
    assert sorted(ended) == ["bound 700 uA, threshold reference",
                             "sizer 700 uA, threshold reference"]
    if jobs > 1:
        assert ended == ["bound 700 uA, threshold reference", "sizer 700 uA, threshold reference"]
    assert any(line.startswith("lomnas frontier: bound 700 uA, threshold reference: score -0.5,"
                               " 500 evaluations, ") and " min; " in line for line in progress)
