"""The sizer's cancellation step, its margins and score, its failures and its views."""

import io
import math
import multiprocessing
import os
import re
import shutil
import signal
import subprocess
import sys
import tomllib
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path
from dataclasses import replace
from types import SimpleNamespace

import pytest

from lomnas import cli, extracted, kit, model, simulate, size, views, wiring
from lomnas.model import CancellationError, Design, Size
from lomnas.spec import read_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
TABLES = ROOT / "build" / "tables"
FAULTS = ROOT / "tests" / "faults"
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# the hand-sized first block, as a fixed design point for the model against the benches
HAND = Design({"M1": Size(NMOS, 300, 0.3, 100), "M2": Size(PMOS, 240, 0.18, 80),
               "M3": Size(NMOS, 60, 0.3, 20), "M3R": Size(NMOS, 6, 0.3, 4),
               "M4": Size(NMOS, 36, 0.13, 12), "M5": Size(PMOS, 18, 0.42, 4),
               "M5R": Size(PMOS, 12, 0.42, 4), "MB": Size(PMOS, 6, 0.18, 4)},
              {"RF": 1.0, "RB1": 20.0, "RB2": 200.0, "RB3": 200.0, "RREF": 168.0},
              {"C1": 4, "C2": 2, "C3": 2, "CB": 1}, 50.0, 0.2e-12)


@pytest.fixture(scope="module")
def typical():
    spec = read_spec(SPEC)
    points = size.read_points(LIMITS, spec)[:1]
    return spec, points, size.load_library(points, TABLES, identity=kit.identity(kit.kit_root()))


# cancellation step

def test_split_meets_the_cancellation_condition():
    share = size.follower_split(15.0, 8.0, 16.0, 600.0, 50.0)
    assert 0 < share < 1
    gm3, gm4, gm5 = 15.0, 8.0 * (1 - share), 16.0 * share
    assert (gm3 + gm5) / gm4 == pytest.approx(1 + 600 / 50, rel=1e-6)


def test_impossible_split_ends_with_the_cancellation_message():
    with pytest.raises(CancellationError, match=r"cancellation condition \(gm3 \+ gm5\)/gm4"):
        size.follower_split(30.0, 1.0, 1.0, 50.0, 50.0)


def test_infeasible_choice_ends_with_the_cancellation_message(typical):
    # RF of 50 ohm asks (gm3 + gm5)/gm4 = 2, below gm3/gm4 alone: no split reaches it, and the
    # sizer says so before it looks up any width
    spec, points, library = typical
    choice = size.Choice(300e-6, 16.0, 0.18, 14.0, 0.18, 300e-6, 0.3, 6.0, 0.13, 16.0, 0.3,
                         50.0, 4, 2, 2, 2)
    with pytest.raises(CancellationError, match="cancellation condition"):
        size.size_design(choice, spec, library, points[0])


def test_feasible_choice_is_sized_on_the_cancellation_condition(typical):
    spec, points, library = typical
    choice = size.Choice(300e-6, 16.0, 0.18, 14.0, 0.18, 300e-6, 0.3, 8.0, 0.13, 16.0, 0.3,
                         500.0, 4, 2, 2, 2)
    design, intent = size.size_design(choice, spec, library, points[0])
    assert 0 < intent["share"] < 1
    assert all(size.FINGER_MIN <= d.finger <= 5 and d.ng % 2 == 0
               for d in design.devices.values())
    op = model.solve(design, points[0], library)
    d = op.devices
    ratio = (d["M3"].gm + d["M5"].gm) / d["M4"].gm
    assert ratio == pytest.approx(1 + op.resistors["RF"] / 50, rel=0.05)


# margins, worst values and the score

def test_margin_sense():
    assert size.margin("supply_current", 699.0, 700.0) > 0
    assert size.margin("supply_current", 701.0, 700.0) < 0
    assert size.margin("input_match", -10.1, -10.0) > 0
    assert size.margin("input_match", -9.9, -10.0) < 0
    assert size.margin("gain", 16.1, 16.0) > 0
    assert size.margin("gain", 15.9, 16.0) < 0
    assert size.margin("bandwidth", math.nan, 700.0) == -math.inf


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_value_in_both_orders(order):
    values = {"a": size.Figures(690.0, 0.40, 0.31, 80.0, gain=17.0),
              "b": size.Figures(650.0, 0.35, 0.33, 120.0, gain=16.5)}
    figures = {name: values[name] for name in order}
    assert size.row_worst("supply_current", figures, list(order)) == (690.0, "a")
    assert size.row_worst("follower_share", figures, list(order)) == (0.35, "b")
    assert size.row_worst("saturation_margin", figures, list(order)) == (80.0, "a")
    assert size.row_worst("follower_share_mismatch", figures, list(order)) == (0.31, "a")
    assert size.row_worst("gain", figures, list(order)) == (16.5, "b")


def test_no_point_predicting_a_row_fails():
    figures = {"a": size.Figures(690.0, 0.4, 0.35, 80.0)}
    with pytest.raises(size.SizingError, match="no point predicts gain"):
        size.row_worst("gain", figures, ["a"])


def found(current, other, noise):
    return {"supply_current": (current, 0, "x"), "gain": (other, 0, "x"),
            "follower_share": (0.5, 0, "x"), "noise_figure": (noise, 0, "x")}


def test_score_holds_the_current_first_then_the_other_rows_then_noise():
    assert size.score(found(0.01, 0.5, 0.0)) < size.score(found(0.03, 0.0, -0.5))
    assert size.score(found(0.03, 0.01, 0.2)) < size.score(found(0.03, 0.03, -0.3))
    assert size.score(found(0.03, 0.03, -0.2)) < size.score(found(0.03, 0.03, -0.1))


def test_score_holds_the_follower_share_with_the_current():
    short = dict(found(0.5, 0.5, 0.0), follower_share=(0.0, 0, "x"))
    assert size.score(short) < size.score(found(0.5, -0.1, -0.5))


def test_scaled_ranges_raise_only_the_upper_currents():
    assert size.scaled_ranges(1.0) == size.BOUNDS
    assert size.scaled_ranges(0.6) == size.BOUNDS
    wider = size.scaled_ranges(2.0)
    for name, bound in size.BOUNDS.items():
        if name in ("i_inverter", "i3"):
            assert wider[name] == (bound[0], 2 * bound[1])
        else:
            assert wider[name] == bound


@pytest.mark.parametrize("scores", [(-0.3, -0.1, -0.2), (-0.1, -0.3, -0.2), (-0.2, -0.3, -0.1)])
def test_search_keeps_the_best_seed_in_any_order(monkeypatch, scores):
    results = dict(zip((1, 2, 3), scores))
    monkeypatch.setattr(size, "search_once", lambda spec, library, points, budget, seed, *rest:
                        (f"choice of seed {seed}", results[seed], 100))
    choice, value, count = size.search(None, None, None, seeds=(1, 2, 3))
    best = max(results, key=results.get)
    assert (choice, value, count) == (f"choice of seed {best}", results[best], 300)


def test_score_keeps_five_percent_of_area_margin():
    # 4 % of area margin is short of the area's 5 %; 6 % is not, at a far worse noise margin
    tight = dict(found(0.5, 0.5, 0.0), area=(0.04, 0, "estimate"))
    loose = dict(found(0.5, 0.5, -0.9), area=(0.06, 0, "estimate"))
    assert size.score(tight) < size.score(loose)
    assert size.score(dict(found(0.5, 0.5, 0.0), area=(0.05, 0, "estimate"))) == 0.0


def test_score_without_other_rows_is_the_noise_margin():
    rows = {"supply_current": (0.05, 0, "x"), "follower_share": (0.1, 0, "x"),
            "saturation_margin": (1.0, 0, "x"), "noise_figure": (-0.4, 0, "x")}
    assert size.score(rows) == -0.4


FIRST_FLOORPLAN = ("drawn with the single-group rows of the first floorplan, which layout/lna.tcl"
                   " no longer draws; the estimate follows the grouped rows")


@pytest.mark.xfail(strict=True, reason=FIRST_FLOORPLAN)
def test_area_estimate_against_the_drawn_hand_sized_block():
    # the hand-sized block drawn by layout/lna.tcl measured 15,481 um2 in signoff (lna.area_um2)
    assert size.area_estimate(HAND) == pytest.approx(15481, rel=0.03)


@pytest.mark.parametrize("sizing, drawn", [
    # 452988e's sizes drawn with the grouped rows: 164.99 um x 111.22 um, where the rows set the
    # width (signoff's lna.area_um2 with --only drc,lvs)
    ("sizing_452988e.toml", 18350),
    # a sizing whose MIM grid and strip set the width, 143.69 um x 110.80 um (the whole
    # sign-off run of doc/attempts.rst, attempt 4, run A)
    ("sizing_run_a.toml", 15921),
])
def test_area_estimate_against_the_drawn_grouped_rows(sizing, drawn):
    design = wiring.sized_design(ROOT / "tests/cases" / sizing)
    assert size.area_estimate(design) == pytest.approx(drawn, rel=0.01)


@pytest.mark.xfail(strict=True, reason=FIRST_FLOORPLAN)
def test_area_estimate_against_the_drawn_threshold_block():
    # the sized block with its threshold loop, drawn at 165.55 um x 110.97 um (18,371 um2,
    # signoff's lna.area_um2 with --only drc,lvs): the loop's tracks and its group at the
    # rows' end are in the estimate
    sizes = {"M1": Size(NMOS, 302.48, 0.25, 76), "M2": Size(PMOS, 348.5, 0.25, 170),
             "M3": Size(NMOS, 160.86, 0.25, 42), "M5": Size(PMOS, 43.32, 0.13, 12),
             "M3R": Size(NMOS, 7.66, 0.25, 2), "M5R": Size(PMOS, 5.52, 0.13, 2),
             "M4": Size(NMOS, 2.46, 0.15, 2), "MB": Size(PMOS, 16.4, 0.25, 8),
             "MB2": Size(PMOS, 4.1, 0.25, 2), "MR1": Size(NMOS, 3.13, 1.0, 1),
             "MR2": Size(NMOS, 8.04, 0.5, 3), "MS1": Size(NMOS, 1.0, 0.13, 1),
             "MS2": Size(NMOS, 3.13, 1.0, 1), "MS3": Size(PMOS, 0.3, 10.0, 1)}
    design = Design(sizes, {"RF": 0.51, "RB1": 143.28, "RB2": 130.86, "RB3": 60.03,
                            "RREF": 40.02}, {"C1": 2, "C2": 2, "C3": 3, "CB": 1}, 50.0,
                    0.2e-12, "threshold")
    assert size.area_estimate(design) == pytest.approx(18371, rel=0.01)
    supply = Design({k: v for k, v in sizes.items() if k in HAND.devices}, design.resistors,
                    design.capacitors, 50.0, 0.2e-12)
    assert size.area_estimate(design) > size.area_estimate(supply) * 1.05


def test_area_estimate_grows_with_the_capacitors():
    larger = Design(HAND.devices, HAND.resistors, dict(HAND.capacitors, C1=10), 50.0, 0.2e-12)
    assert size.area_estimate(larger) > size.area_estimate(HAND) + 5 * 900


def test_follower_share_sigma_by_hand():
    # sigma(I/I) = sqrt((gm/ID sigma_VT)^2 + sigma_mobility^2) with both over sqrt(W L), and
    # sigma(I4/I3) = I5/I3 times the four devices' sigmas added in quadrature
    mismatch = {NMOS: (0.0039, 0.005), PMOS: (0.0022, 0.0033)}
    op = model.OperatingPoint(None, {})
    currents = {"M3": 300e-6, "M3R": 30e-6, "M5": 200e-6, "M5R": 30e-6}
    for name, current in currents.items():
        op.devices[name] = model.DeviceOp(0.4, 0.6, 0.0, current, 15 * current, 0, 0, 0, 0, 0,
                                          0.1, 1.0)
    sizes = {"M3": Size(NMOS, 64.0, 0.25, 16), "M3R": Size(NMOS, 4.0, 0.25, 2),
             "M5": Size(PMOS, 100.0, 0.16, 20), "M5R": Size(PMOS, 16.0, 0.16, 4)}
    parts = [math.hypot(15 * vt / math.sqrt(w * l), mobility / math.sqrt(w * l))
             for (vt, mobility), w, l in ((mismatch[NMOS], 64.0, 0.25), (mismatch[NMOS], 4.0, 0.25),
                                         (mismatch[PMOS], 100.0, 0.16), (mismatch[PMOS], 16.0, 0.16))]
    expected = 200 / 300 * math.sqrt(sum(part * part for part in parts))
    assert op.follower_sigma(sizes, mismatch) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.0430, abs=0.0005)


def test_kit_mismatch_parameters_are_read():
    found = model.read_mismatch(kit.kit_root())
    assert found[NMOS] == (0.0039, 0.005)
    assert found[PMOS] == (0.0022, 0.0033)


def test_missing_mismatch_parameters_fail(tmp_path):
    (tmp_path / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
    with pytest.raises(model.ModelError, match="mismatch"):
        model.read_mismatch(tmp_path)


# failures of the command

def run_lomnas(arguments, cwd, python_path=None):
    env = dict(os.environ, PDK="ihp-sg13g2")
    if python_path:
        env["PYTHONPATH"] = str(python_path)
    return subprocess.run([sys.executable, "-m", "lomnas", *arguments], cwd=cwd, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_missing_key_stops_the_sizer_and_writes_nothing(tmp_path):
    spec = tmp_path / "lna.toml"
    spec.write_text(SPEC.read_text().replace('load = "0.2 pF"\n', ""))
    out = tmp_path / "out"
    run = run_lomnas(["size", str(spec), "--limits", str(LIMITS), "--tables", str(TABLES),
                      "--root", str(out)], ROOT)
    assert run.returncode == 1
    assert str(spec) in run.stderr and "lna.load" in run.stderr
    assert not out.exists()


def patched_package(folder, patch):
    """A copy of the package in folder with one of tests/faults applied."""
    shutil.copytree(ROOT / "lomnas", folder / "lomnas",
                    ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=folder,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr


def test_swap_fault_ends_a_fresh_sizing_with_the_cancellation_message(tmp_path):
    patched_package(tmp_path, "swap_gm3_gm4.patch")
    out = tmp_path / "out"
    run = run_lomnas(["size", str(SPEC), "--limits", str(LIMITS), "--tables", str(TABLES),
                      "--root", str(out), "--generations", "1"], tmp_path, tmp_path)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "cancellation condition (gm3 + gm5)/gm4 = 1 + RF/RS cannot be met" in run.stderr
    assert "Traceback" not in run.stderr
    assert not out.exists()


SEARCH_EVERY_SEED = """
import sys
from lomnas import kit, size
from lomnas.spec import read_spec
spec = read_spec(sys.argv[1])
points = size.read_points(sys.argv[2], spec)
library = size.load_library(points, sys.argv[3], identity=kit.identity(kit.kit_root()))
for kind in size.KINDS:
    for seed in size.SEEDS:
        try:
            size.search_once(spec, library, points, None, seed, 1, 8, None,
                             size.kind_ranges(kind), kind)
            print(kind, seed, "sized")
        except Exception as error:
            print(kind, seed, type(error).__name__, error)
"""


def test_swap_fault_names_the_cancellation_condition_from_every_search(tmp_path):
    # Seeds run side by side and the first to end is reported, so every (kind, seed) search
    # under the swap must name the condition; seed 2 of the threshold kind once ended with only
    # "no choice ... the model can solve", because a few of its candidates met the swapped split
    # and then failed in the model.
    patched_package(tmp_path, "swap_gm3_gm4.patch")
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(tmp_path))
    run = subprocess.run([sys.executable, "-c", SEARCH_EVERY_SEED, str(SPEC), str(LIMITS),
                          str(TABLES)], cwd=tmp_path, env=env, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == len(size.KINDS) * len(size.SEEDS), run.stdout
    for line in lines:
        assert "cancellation condition (gm3 + gm5)/gm4 = 1 + RF/RS cannot be met" in line, line


def test_failed_search_names_every_cause():
    cancelled = CancellationError("cancellation condition (gm3 + gm5)/gm4 = 1 + RF/RS cannot be"
                                  " met: no split gives 35.5")
    tally = size.Tally()
    assert str(tally.failure()) == ("no choice in the search ranges gives a design the model"
                                    " can solve")
    tally.cancelled, tally.cancelled_count = cancelled, 3
    assert tally.failure() is cancelled
    tally.passed_cancellation = 1
    tally.failed, tally.failed_count = model.ModelError("gm/ID outside the table"), 2
    error = tally.failure()
    assert isinstance(error, size.SizingError)
    assert "3 missed the cancellation step, the last with: cancellation condition" in str(error)
    assert "2 failed in the model, the last with: gm/ID outside the table" in str(error)
    # model failures alone, with no candidate cut by the cancellation step
    tally = size.Tally()
    tally.passed_cancellation = 4
    tally.failed, tally.failed_count = model.ModelError("singular"), 4
    assert "cancellation" not in str(tally.failure())
    assert "4 failed in the model, the last with: singular" in str(tally.failure())


# the limits file

def cut(text):
    return text[:text.index('name = "ss_hot"') + 10]


def replaced(old, new):
    def change(text):
        assert old in text
        return text.replace(old, new, 1)
    return change


GARBLED_LIMITS = [
    (cut, kit.KitError, "cannot read corners from {limits}: "),
    (replaced("vdd = 1.2\ntemp = 70\n", "vdd = 1.2\n"), kit.KitError,
     "{limits}: corner ss_hot has no temp"),
    (replaced('kit = "ihp-sg13g2"', 'kit = "nokit"'), kit.KitError,
     "{limits} names kit nokit, not ihp-sg13g2"),
    (replaced('res = "bcs"', 'res = "best"'), kit.KitError,
     "{limits}: corner ff_hot has res = 'best', not one of typ, wcs, bcs"),
    (replaced('cap = "wcs"', "cap = 2"), kit.KitError,
     "{limits}: corner ss_hot has cap = 2, not one of typ, wcs, bcs"),
    (replaced("vdd = 1.2\ntemp = 70", 'vdd = "high"\ntemp = 70'), kit.KitError,
     "{limits}: corner ss_hot has vdd = 'high', not a supply in volts above 0"),
    (replaced("vdd = 1.2\ntemp = 70", "vdd = 0\ntemp = 70"), kit.KitError,
     "{limits}: corner ss_hot has vdd = 0, not a supply in volts above 0"),
    (replaced("vdd = 1.2\ntemp = 70", "vdd = true\ntemp = 70"), kit.KitError,
     "{limits}: corner ss_hot has vdd = True, not a supply in volts above 0"),
]
GARBLED_IDS = ["truncated", "no temp", "nokit", "res", "cap", "text vdd", "zero vdd", "true vdd"]


@pytest.mark.parametrize("change, error, message", GARBLED_LIMITS, ids=GARBLED_IDS)
def test_garbled_limits_fail_naming_the_file_and_key(tmp_path, change, error, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(change(LIMITS.read_text()))
    with pytest.raises(error, match=re.escape(message.format(limits=limits))):
        size.read_points(limits, read_spec(SPEC))


def test_small_supply_and_default_passives_are_taken(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("vdd = 1.2\ntemp = 70", "vdd = 0.001\ntemp = 70",
                                                 1))
    points = size.read_points(limits, read_spec(SPEC))
    assert (points[1].name, points[1].vdd, points[1].res) == ("ss_hot", 0.001, "wcs")
    assert (points[0].name, points[0].vdd, points[0].res, points[0].cap) == ("tt", 1.2, "typ",
                                                                             "typ")


@pytest.mark.parametrize("change, error, message", GARBLED_LIMITS[:2], ids=GARBLED_IDS[:2])
def test_garbled_limits_stop_the_command_without_a_traceback(tmp_path, capsys, change, error,
                                                            message):
    limits = tmp_path / "limits.toml"
    limits.write_text(change(LIMITS.read_text()))
    out = tmp_path / "out"
    status = cli.main(["size", str(SPEC), "--limits", str(limits), "--tables", str(TABLES),
                       "--root", str(out), "--jobs", "1"])
    assert status == 1
    assert message.format(limits=limits) in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("jobs", ["0", "-2", "two"])
def test_jobs_below_one_are_refused(tmp_path, capsys, jobs):
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", str(SPEC), "--root", str(tmp_path / "out"), "--jobs", jobs])
    assert stop.value.code == 2
    assert f"{jobs!r} is not a whole number of at least 1" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


# worker processes

def tenfold(task):
    return task * 10


def refuse_to_start(limits):
    raise kit.KitError(f"{limits} names kit nokit, not ihp-sg13g2")


@pytest.mark.parametrize("jobs", [1, 2])
def test_tasks_end_in_the_order_given_and_each_is_reported(jobs):
    ended = []
    found = size.run_tasks(tenfold, [3, 1, 2], jobs,
                           lambda task, result, minutes, left: ended.append((task, result, left)))
    assert found == [30, 10, 20]
    assert [left for _, _, left in ended] == [2, 1, 0]
    assert sorted((task, result) for task, result, _ in ended) == [(1, 10), (2, 20), (3, 30)]


GATE = {}


def first_waits(task):
    if task == 0:
        assert GATE["event"].wait(120)
    return task


def test_each_task_is_reported_here_as_it_ends(monkeypatch):
    monkeypatch.setitem(GATE, "event", multiprocessing.Event())
    ended = []

    def report(task, result, minutes, left):
        ended.append(task)
        if left == 1:
            GATE["event"].set()

    assert size.run_tasks(first_waits, [0, 1, 2], 2, report) == [0, 1, 2]
    assert ended[-1] == 0 and sorted(ended[:2]) == [1, 2]


def test_worker_that_cannot_start_stops_the_tasks_with_its_error():
    with pytest.raises(kit.KitError, match="nokit"):
        size.run_tasks(tenfold, [1, 2, 3], 2, lambda *ended: None, refuse_to_start,
                       ("limits.toml",))


def dies(task):
    if task == 2:
        os.kill(os.getpid(), signal.SIGKILL)
    return task


def test_worker_that_dies_stops_the_tasks():
    # a multiprocessing.Pool waits for ever on a task whose worker was killed
    with pytest.raises(BrokenProcessPool):
        size.run_tasks(dies, [1, 2, 3], 2, lambda *ended: None)


BLOCKED = """
import os, signal
from lomnas import size

def blocked(task):
    os.write(1, f"started {os.getpid()}\\n".encode())
    signal.pause()

size.run_tasks(blocked, [1, 2, 3], 2, lambda *ended: None)
"""


def running(pid):
    try:
        status = Path(f"/proc/{pid}/status").read_text()
    except FileNotFoundError:
        return False
    return "\nState:\tZ" not in status


def test_interrupt_stops_every_worker():
    process = subprocess.Popen([sys.executable, "-c", BLOCKED], cwd=ROOT, text=True,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               start_new_session=True)
    workers = []
    try:
        for line in process.stdout:
            workers.append(int(line.split()[1]))
            if len(workers) == 2:
                break
        assert len(workers) == 2, process.stderr.read()
        process.send_signal(signal.SIGINT)
        # The wait is bounded only so that a worker pool which never exits fails the test.
        process.wait(timeout=120)
        left = [pid for pid in workers if running(pid)]
        assert left == [], process.stderr.read()
    finally:
        for pid in workers:
            if running(pid):
                os.kill(pid, signal.SIGKILL)
        if process.poll() is None:
            process.kill()
            process.wait()
    assert "KeyboardInterrupt" in process.stderr.read()


class Lines(io.StringIO):
    """Standard output that opens a gate once it holds count lines."""

    def __init__(self, gate, count):
        super().__init__()
        self.gate = gate
        self.count = count

    def write(self, text):
        written = super().write(text)
        if self.gate is not None and self.getvalue().count("\n") >= self.count:
            self.gate.set()
        return written


def stand_in_search(scores, gate):
    """Scores by kind and seed; on several workers the first search waits until the other three
    have been printed."""
    def search_once(spec, library, points, budget, seed, generations, population, held, ranges,
                    kind):
        if gate is not None and (kind, seed) == ("supply", 1):
            assert gate.wait(120)
        return f"{kind} {seed}", scores[(kind, seed)], 100 * seed + len(kind)
    return search_once


def stand_in_finish(choice, spec, library, points, value, count):
    margin = {"supply": 0.01, "threshold": 0.02}[choice.split()[0]]
    return SimpleNamespace(choice=choice, score=value, evaluations=count,
                           worst={row: (margin, 0.0, "tt") for row in size.PICK_ROWS})


# the supply kind's better seed second, then first; the threshold kind's seeds tie
SEED_SCORES = [({("supply", 1): -0.2, ("supply", 2): -0.1}, "supply 2"),
               ({("supply", 1): -0.1, ("supply", 2): -0.2}, "supply 1")]


@pytest.mark.parametrize("scores, supply_pick", SEED_SCORES, ids=["second", "first"])
@pytest.mark.parametrize("jobs", [1, 4])
def test_sizing_on_workers_reports_each_search_and_keeps_its_picks(monkeypatch, jobs, scores,
                                                                  supply_pick):
    gate = multiprocessing.Event() if jobs > 1 else None
    output = Lines(gate, 3)
    monkeypatch.setattr(sys, "stdout", output)
    scores = {**scores, ("threshold", 1): -0.3, ("threshold", 2): -0.3}
    monkeypatch.setattr(size, "search_once", stand_in_search(scores, gate))
    monkeypatch.setattr(size, "finish", stand_in_finish)
    monkeypatch.setattr(size, "recorded", lambda choice: choice)
    monkeypatch.setattr(size, "load_library", lambda *arguments, **options: None)
    results, picked = size.size_kinds(SPEC, LIMITS, TABLES, ("supply", "threshold"), (1, 2), 5,
                                      jobs)
    assert picked == "threshold"
    assert list(results) == ["supply", "threshold"]
    assert [(r.choice, r.score, r.evaluations) for r in results.values()] == [
        (supply_pick, -0.1, 100 + 6 + 200 + 6), ("threshold 1", -0.3, 100 + 9 + 200 + 9)]

    lines = output.getvalue().splitlines()
    assert len(lines) == 4
    assert [line.rsplit(";", 1)[1] for line in lines] == [
        f" {left} of 4 searches left" for left in (3, 2, 1, 0)]
    ended = [line.split(":")[1].strip() for line in lines]
    assert sorted(ended) == ["supply reference, seed 1", "supply reference, seed 2",
                             "threshold reference, seed 1", "threshold reference, seed 2"]
    if jobs > 1:
        assert ended[-1] == "supply reference, seed 1"
    assert any(line.startswith("lomnas size: supply reference, seed 2: score"
                               f" {scores[('supply', 2)]:g}, 206 evaluations, ")
               and " min; " in line for line in lines)


# views

GENERATED = ("design/lna/sizing.toml", "design/lna/lna.sch", "design/lna/sheet.md",
             "design/lna/misses.txt", "layout/lna_params.tcl", "benches/ac.sp",
             "benches/noise.sp", "benches/dc.sp")


@pytest.mark.parametrize("path", GENERATED)
def test_committed_views_name_their_generator_in_the_first_line(path):
    first = (ROOT / path).read_text().split("\n", 1)[0]
    assert "generated by lomnas size from specs/lna.toml" in first


def test_views_command_writes_the_committed_views_again(tmp_path):
    run = run_lomnas(["views", "design/lna/sizing.toml", "--root", str(tmp_path)], ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    for path in GENERATED:
        first, rest = (tmp_path / path).read_text().split("\n", 1)
        assert "generated by lomnas views from design/lna/sizing.toml" in first, path
        assert rest == (ROOT / path).read_text().split("\n", 1)[1], path


def test_m4_fault_halves_m4_fingers_in_every_view(tmp_path):
    # a copy of the project's sources, so that the patched package is the one imported
    package = tmp_path / "package"
    for folder in ("specs", "design"):
        shutil.copytree(ROOT / folder, package / folder)
    (package / "signoff").mkdir()
    shutil.copy(LIMITS, package / "signoff")
    patched_package(package, "m4_half_width.patch")
    out = tmp_path / "out"
    run = run_lomnas(["views", "design/lna/sizing.toml", "--root", str(out), "--tables",
                      str(TABLES)], package, package)
    assert run.returncode == 0, run.stdout + run.stderr
    clean = tomllib.loads((ROOT / "design/lna/sizing.toml").read_text())["device"]["M4"]
    halved = tomllib.loads((out / "design/lna/sizing.toml").read_text())["device"]["M4"]
    assert halved["ng"] == clean["ng"]
    assert halved["w_um"] == pytest.approx(clean["w_um"] / 2)
    assert halved["finger_um"] == pytest.approx(clean["finger_um"] / 2)
    for path, clean_text, halved_text in [
            ("design/lna/lna.sch", f"name=M4 l={views.number(clean['l_um'])}u"
             f" w={views.number(clean['w_um'])}u ng={clean['ng']} ",
             f"name=M4 l={views.number(clean['l_um'])}u w={views.number(clean['w_um'] / 2)}u"
             f" ng={clean['ng']} "),
            ("layout/lna_params.tcl", f"m4  {{w {views.number(clean['finger_um'], 3)}",
             f"m4  {{w {views.number(clean['finger_um'] / 2, 3)}")]:
        assert clean_text in (ROOT / path).read_text(), path
        assert halved_text in (out / path).read_text(), path
    # every other device as drawn
    for name, device in tomllib.loads((ROOT / "design/lna/sizing.toml").read_text())[
            "device"].items():
        if name != "M4":
            drawn = tomllib.loads((out / "design/lna/sizing.toml").read_text())["device"][name]
            assert (drawn["w_um"], drawn["ng"]) == (device["w_um"], device["ng"]), name


def test_choice_reads_back_as_written():
    for choice in (RECORDED, replace(RECORDED, reference="supply")):
        table = size.choice_table(choice)
        assert ("gmid_r1" in table) == (choice.reference != "supply")
        again = size.choice_from_table(table, choice.reference)
        assert again == size.recorded(choice)
        assert again.i_inverter == pytest.approx(choice.i_inverter, rel=1e-6)
        assert again.c1 == choice.c1 and again.reference == choice.reference


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("rf_ohm"), "no rf_ohm"),
    (lambda t: t.update(rf_kohm=0.3), "unknown rf_kohm"),
    (lambda t: t.update(c1_units=2.0), "c1_units = 2.0 is not a whole number"),
    (lambda t: t.update(c2_units=True), "c2_units = True is not a whole number"),
    (lambda t: t.update(i3_ua=0.0), "i3_ua = 0.0 is not a number above 0"),
    (lambda t: t.update(gmid4="8"), "gmid4 = '8' is not a number above 0"),
])
def test_garbled_choice_fails_with_its_key(change, message):
    table = size.choice_table(RECORDED)
    change(table)
    with pytest.raises(size.SizingError, match=re.escape(message)):
        size.choice_from_table(table, "threshold", "sizing.toml [choice]")


def sizing_copy(tmp_path, change):
    path = tmp_path / "sizing.toml"
    path.write_text(change((ROOT / "design" / "lna" / "sizing.toml").read_text()))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:text.index("[search]")] + text[text.index("[device.M1]"):],
     "has no [search] table; it was written before the sizer recorded its search"),
    (lambda text: text.replace("ihp-sg13g2 (MOS", "nokit (MOS", 1), "was sized on nokit"),
    (lambda text: text.replace("[search.supply]", "[search.nokind]", 1),
     "nokind is not a kind of reference"),
    (lambda text: text.replace("[search.supply]", "[search.threshold]", 1),
     "[search.threshold] names the picked kind"),
    (lambda text: text.replace("[search]\nscore = ", "[search]\npoints = ", 1),
     "[search] has no score"),
    (lambda text: text.replace("[choice]\n", "[choice\n", 1), "cannot read"),
])
def test_views_refuse_a_sizing_they_cannot_draw_again(tmp_path, change, message):
    path = sizing_copy(tmp_path, change)
    with pytest.raises(size.SizingError, match=re.escape(message)):
        size.read_sizing(path, TABLES, kit.identity(kit.kit_root()))
    run = run_lomnas(["views", str(path), "--root", str(tmp_path / "out")], ROOT)
    assert run.returncode == 1 and message in run.stderr and "Traceback" not in run.stderr
    assert not (tmp_path / "out").exists()


def test_views_are_written_all_or_none(tmp_path):
    files = {"a/one.txt": "one\n", "two.txt": object()}
    with pytest.raises(TypeError):
        views.write(files, tmp_path)
    assert [path for path in tmp_path.rglob("*") if path.is_file()] == []


# the model against the ac bench at one design point

def test_predicted_ac_figures_against_the_bench(typical, tmp_path):
    spec, points, library = typical
    tt = points[0]
    op = model.solve(HAND, tt, library)
    s11, gain, f3db, _, _ = size.small_signal(op, HAND, spec)

    root = kit.kit_root()
    (tmp_path / "lna.sch").write_text(views.schematic(SimpleNamespace(design=HAND), "test"))
    cell = simulate.netlist(tmp_path / "lna.sch", tmp_path / "netlist", root)
    deck = views.benches(spec, "test")["ac"]
    bench = simulate.run_bench(tmp_path / "ac", deck, simulate.corner_header(tt, root), cell,
                               root, ("gain_db", "f3db_mhz", "s11_max_db"))
    assert gain == pytest.approx(bench["gain_db"], abs=1.0)
    assert f3db == pytest.approx(bench["f3db_mhz"], rel=0.10)
    assert s11 == pytest.approx(bench["s11_max_db"], abs=1.5)


# choices on an end of the search ranges

def test_choices_on_an_end_are_named_and_those_inside_are_not():
    base = size.Choice(300e-6, 16.0, 0.18, 14.0, 0.18, 300e-6, 0.3, 8.0, 0.13, 16.0, 0.3,
                       500.0, 4, 2, 2, 4, mb_fingers=6, reference="threshold")
    assert size.on_bounds(base) == [("l4", 0.13, "lower")]
    low_rf, high_gmid = size.BOUNDS["rf"][0], size.BOUNDS["gmid1"][1]
    ends = replace(base, rf=low_rf, gmid1=high_gmid, l4=0.15, replica=8, mb_fingers=4)
    assert sorted(size.on_bounds(ends)) == sorted([
        ("gmid1", high_gmid, "upper"), ("rf", low_rf, "lower"), ("replica", 8, "upper"),
        ("mb_fingers", 4, "lower")])
    inside = replace(ends, rf=low_rf * 1.001, gmid1=high_gmid * 0.999, replica=6, mb_fingers=6)
    assert size.on_bounds(inside) == []


def test_the_supply_kind_has_no_loop_choice_on_a_bound():
    choice = size.Choice(300e-6, 16.0, 0.18, 14.0, 0.18, 300e-6, 0.3, 8.0, 0.15, 16.0, 0.3,
                         500.0, 4, 2, 2, 4, mb_fingers=6, gmid_r1=size.BOUNDS["gmid_r1"][0])
    assert size.on_bounds(choice) == []
    assert size.on_bounds(replace(choice, reference="mix")) == [
        ("gmid_r1", size.BOUNDS["gmid_r1"][0], "lower")]


# the sheet's prediction against a recorded sign-off run

def sheet_result(path, choice, gain=14.5, bandwidth=600.0, match=-9.5):
    figures = {corner: SimpleNamespace(gain=gain, bandwidth=bandwidth, input_match=match)
               for corner in ("tt", "ss_hot")}
    return SimpleNamespace(spec=SimpleNamespace(extracted=path), figures=figures, choice=choice)


RECORDED = size.Choice(300e-6, 16.0, 0.18, 14.0, 0.18, 300e-6, 0.3, 8.0, 0.13, 16.0, 0.3, 300.0,
                       2, 2, 2, 4, 6, 12.0, "threshold")


def record(tmp_path, gain=14.0, bandwidth=550.0, match=-9.0):
    choice = tomllib.loads(views.toml_table("choice", views.choice_table(RECORDED)))["choice"]
    values = {(row, corner): value for row, value in (("gain", gain), ("bandwidth", bandwidth),
                                                      ("input_match", match))
              for corner in ("tt", "ss_hot")}
    extracted.write(tmp_path / "extracted.toml", "signoff run at abc1234", choice, values, "test")
    return tmp_path / "extracted.toml"


def test_sheet_without_a_recorded_run_says_so(tmp_path):
    lines = views.against_extracted(sheet_result(tmp_path / "extracted.toml", RECORDED))
    assert any("No sign-off run of a drawn sizing is recorded" in line for line in lines)


def test_sheet_sets_the_recorded_run_beside_the_prediction(tmp_path):
    lines = views.against_extracted(sheet_result(record(tmp_path), RECORDED))
    assert "Extracted: signoff run at abc1234. It drew this sizing." in lines
    assert "| gain | tt | 14.50 | 14.00 | +0.50 dB | 1 dB | yes |" in lines
    assert "| bandwidth | ss_hot | 600.0 | 550.0 | +9.1 % | 10 % | yes |" in lines
    assert "| input_match | tt | -9.50 | -9.00 | -0.50 dB | 1.5 dB | yes |" in lines


def test_sheet_marks_a_row_past_its_tolerance_and_another_sizing(tmp_path):
    other = replace(RECORDED, rf=301.0)
    lines = views.against_extracted(sheet_result(record(tmp_path, bandwidth=540.0), other,
                                                 bandwidth=600.0))
    assert any("It drew another sizing than this one" in line for line in lines)
    assert "| bandwidth | tt | 600.0 | 540.0 | +11.1 % | 10 % | no |" in lines


# the noise terms and the closed forms at the band's ends and its centre

@pytest.mark.parametrize("band, centre", [((100e6, 600e6), 244.949e6), ((100e6, 700e6), 264.575e6),
                                          ((300e6, 301e6), 300.4996e6)])
def test_noise_frequencies_are_the_band_ends_and_its_geometric_centre(band, centre):
    low, middle, high = size.noise_frequencies(band)
    assert (low, high) == band
    assert middle == pytest.approx(centre, rel=1e-6)


def test_sheet_and_check_frequencies_follow_another_band():
    spec = replace(read_spec(SPEC), band=(100e6, 700e6))
    points = size.read_points(LIMITS, spec)
    library = size.load_library(points, TABLES, identity=kit.identity(kit.kit_root()))
    result = size.finish(RECORDED, spec, library, points, 0.0, 0)
    for corner in size.SHEET_CORNERS:
        assert result.noise[corner]["frequencies_mhz"] == pytest.approx([100.0, 264.575, 700.0],
                                                                         rel=1e-6)
    assert "## Closed forms at 264.575 MHz" in views.closed_forms_table(result)
    written = tomllib.loads(views.sizing_toml(result, "test", SPEC, LIMITS, "kit",
                                              {"threshold": result}))
    assert written["noise"]["tt"]["frequencies_mhz"] == [100.0, 264.575, 700.0]
