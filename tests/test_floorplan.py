import re
import shutil
from pathlib import Path

import pytest

from lomnas import floorplan, wiring
from lomnas.floorplan import FloorplanError, tcl_sets, tcl_words
from lomnas.model import Design, Size
from test_layout_checks import run_magic

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_TRACKS = ("rx", "st_n", "ry_n", "vb_n", "vss_p", "st_p", "ry_p")
UNIT_GAP = 1.6


@pytest.fixture(scope="module")
def plan():
    return floorplan.plan(wiring.sized_design(ROOT / "design/lna/sizing.toml"))


def tiny_design(**changes):
    """A supply-kind design of round sizes: M1 has 0.5 um fingers, M2 0.75 um."""
    devices = {"M1": Size("sg13_lv_nmos", 3.0, 0.35, 6), "M2": Size("sg13_lv_pmos", 3.0, 0.18, 4),
               "M3": Size("sg13_lv_nmos", 4.0, 0.42, 4), "M3R": Size("sg13_lv_nmos", 2.0, 0.42, 2),
               "M4": Size("sg13_lv_nmos", 2.0, 0.25, 2), "M5": Size("sg13_lv_pmos", 4.0, 0.13, 4),
               "M5R": Size("sg13_lv_pmos", 2.0, 0.13, 2), "MB": Size("sg13_lv_pmos", 2.0, 0.18, 2)}
    devices.update(changes)
    return Design({name: device for name, device in devices.items() if device}, {}, {}, 50.0,
                  0.2e-12)


def centroid(plan, row, name):
    centres = [x + unit.width / 2 for unit, x in plan.units[row]
               if unit.instance in (f"x{row}_{name}_a", f"x{row}_{name}_b")]
    assert len(centres) == 2, f"{row} {name}: {len(centres)} halves"
    return sum(centres) / 2


# Tcl reader

def test_words_keep_nested_braces_and_plain_numbers():
    assert tcl_words(" {m1} {m4 {m3 m3r}}  1.6\n") == ["m1", "m4 {m3 m3r}", "1.6"]
    assert tcl_words("2") == ["2"]
    assert tcl_words("  ") == []


@pytest.mark.parametrize("text", ["{m1 {m4}", "m1} {m4}", "{m1}}"])
def test_unbalanced_words_raise(text):
    with pytest.raises(FloorplanError, match="unbalanced braces"):
        tcl_words(text)


def test_sets_skip_comments_and_keep_braces():
    text = ("# set hidden 1 {\n"
            "set groups { {m1} {m4 m3} }\n"
            "    # set indented 2\n"
            "set gap 1.6\n"
            "set tracks {\n    y_n 1.6\n    # a { brace in a comment\n    g4 0.6\n}\n")
    sets = tcl_sets(text)
    assert sets.keys() == {"groups", "gap", "tracks"}
    assert sets["gap"] == "1.6"
    assert [tcl_words(group) for group in tcl_words(sets["groups"])] == [["m1"], ["m4", "m3"]]
    assert tcl_words(sets["tracks"]) == ["y_n", "1.6", "g4", "0.6"]


def test_set_without_closing_brace_raises():
    with pytest.raises(FloorplanError, match="set groups has no closing brace"):
        tcl_sets("set gap 1.6\nset groups { {m1} {m4 m3}\n")


@pytest.mark.parametrize("text, message", [
    ("set gap 1.6\n", "set no unit_gap"),
    ("set unit_gap 1.6um\n", "not a number"),
    ("set unit_gap {}\n", "not a number"),
])
def test_missing_or_garbled_number_raises(text, message):
    with pytest.raises(FloorplanError, match=message):
        floorplan.number(tcl_sets(text), "unit_gap")


# layout parameters

def test_threshold_parameters_hold_the_groups_and_reference_tracks():
    sets = floorplan.parameters("threshold")
    assert tcl_words(sets["nmos_groups"]) == ["m1", "m4 m3 m3r"]
    assert tcl_words(sets["pmos_groups"]) == ["m2 mb", "m5 m5r"]
    tracks = tcl_words(sets["channel_tracks"])[::2]
    assert [track for track in tracks if track in REFERENCE_TRACKS] == list(REFERENCE_TRACKS)


def test_supply_parameters_have_no_reference_track():
    tracks = tcl_words(floorplan.parameters("supply")["channel_tracks"])[::2]
    assert "y_n" in tracks
    assert not set(tracks) & set(REFERENCE_TRACKS)


# plan of the committed sizing

def test_m3_and_m5_share_an_axis(plan):
    assert centroid(plan, "nmos", "m3") == pytest.approx(centroid(plan, "pmos", "m5"), abs=1e-9)


def test_m1_centroid_under_m2(plan):
    assert centroid(plan, "nmos", "m1") == pytest.approx(centroid(plan, "pmos", "m2"), abs=1e-9)
    assert plan.track_y["vss"] < plan.track_y["y_n"] < plan.track_y["y_p"] < plan.track_y["vdd"]


@pytest.mark.parametrize("row", ["nmos", "pmos"])
def test_units_in_a_row_sit_a_unit_gap_apart(plan, row):
    placed = sorted(plan.units[row], key=lambda pair: pair[1])
    for (left, x), (right, next_x) in zip(placed, placed[1:]):
        assert next_x - (x + left.width) >= UNIT_GAP - 1e-9, f"{left.instance} {right.instance}"


def test_drawn_rows_are_the_plan_rows(plan, tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    run = run_magic(tmp_path)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    found = re.search(r"lna rows \(um\): nmos (\S+) (\S+) pmos (\S+) (\S+)", run.stdout)
    assert found, run.stdout[-2000:]
    drawn = [float(value) for value in found.groups()]
    assert drawn == pytest.approx([*plan.rows["nmos"], *plan.rows["pmos"]], abs=0.01)


# wiring sums

def test_sidewall_of_y_by_hand():
    # M1 halves of 3 fingers: 4 columns, drains at 0 and 2; M2 halves of 2: 3 columns, drains at 0
    # and 2. Each drain column runs from its row's centre to its y track and over W, beside a
    # neighbour one pitch (L + 0.38) away less the column's 0.2 um.
    plan = floorplan.plan(tiny_design())
    to_n = plan.track_y["y_n"] - plan.row_y["nmos"]
    to_p = plan.row_y["pmos"] - plan.track_y["y_p"]
    y = plan.wiring["y"]
    assert y.sidewall == pytest.approx(4 * (to_n + 0.5) / (0.35 + 0.38 - 0.2)
                                       + 4 * (to_p + 0.75) / (0.18 + 0.38 - 0.2), rel=1e-12)
    assert y.columns == 8


def test_design_missing_a_group_device_raises():
    with pytest.raises(FloorplanError, match="the design has no device M3R"):
        floorplan.plan(tiny_design(M3R=None))


def test_connections_and_tracks_are_the_layout_scripts():
    script = tcl_sets((ROOT / "layout/lna.tcl").read_text())

    def table(name):
        words = tcl_words(script[name])
        return dict(zip(words[::2], words[1::2]))

    nets = {name: dict(zip(tcl_words(pins)[::2], tcl_words(pins)[1::2]))
            for name, pins in table("nets").items()}
    assert nets == floorplan.NETS
    for row in ("nmos", "pmos"):
        assert table(f"{row}_tracks") == floorplan.ROW_TRACKS[row]
    rows = {row: tuple(tcl_words(names)) for row, names in table("reference_rows").items()}
    assert rows == floorplan.REFERENCE_ROWS
