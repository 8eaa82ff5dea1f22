"""The crossings study's driver: its cases, the header it writes, the pick of met and worst, and
small benches on a divider that run, crash or print nothing."""

import csv
import os
import sys
import tomllib
from pathlib import Path

import pytest

from lomnas import kit, spec
from lomnas.ngspice import CornerSetting

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import crossings  # noqa: E402

CASES = Path("tests/cases/crossings")
CONFIG = CASES / "lna.toml"
NETLIST = ROOT / CASES / "divider_lna.spice"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
KIT = kit.kit_root()


# cases

def test_a_case_is_read_into_a_corner_setting():
    assert crossings.read_case("ss_0c_bcs_114,ss,0,bcs,bcs,1.14") == CornerSetting(
        "ss_0c_bcs_114", "ss", 0.0, 1.14, "bcs", "bcs")


@pytest.mark.parametrize("text, message", [
    ("ss_0c,ss,0,bcs,1.14", "is not name,process,temp,res,cap,vdd"),
    ("ss_0c,ss,0,bcs,bcs,1.14,1e-6", "is not name,process,temp,res,cap,vdd"),
    ("ss_0c,ss,cold,bcs,bcs,1.14", 'temp is "cold C", which does not begin with a number'),
    ("ss_0c,ss,0,bcs,bcs,1.14V", 'supply is "1.14V V", which does not begin with a number'),
    ("ss_0c,ss,0,bcs,bcs,-1.14", "expected a voltage above 0 V"),
    ("ss_0c,ss,-40.1,bcs,bcs,1.14", "expected a temperature from -40 C to 125 C"),
    ("ss_0c,ss,125.1,bcs,bcs,1.14", "expected a temperature from -40 C to 125 C"),
    ("ss 0c,ss,0,bcs,bcs,1.14", 'name is "ss 0c"'),
    ("ss_0c,xx,0,bcs,bcs,1.14", 'process is "xx", expected one of tt, ss, ff, sf, fs'),
    ("ss_0c,ss,0,max,bcs,1.14", 'res is "max", expected one of typ, bcs, wcs'),
    ("ss_0c,ss,0,bcs,max,1.14", 'cap is "max", expected one of typ, bcs, wcs'),
], ids=["five_fields", "seven_fields", "word_temp", "unit_on_vdd", "negative_vdd", "past_cold",
        "past_hot", "space_in_name", "unknown_process", "unknown_res", "unknown_cap"])
def test_a_garbled_case_fails(text, message):
    with pytest.raises(crossings.argparse.ArgumentTypeError, match=message):
        crossings.read_case(text)


def test_a_garbled_case_on_the_command_line_stops_the_study(capsys):
    with pytest.raises(SystemExit) as stop:
        crossings.main([str(NETLIST), "--config", str(CONFIG), "--case", "a,ss,0,bcs,1.14"])
    assert stop.value.code == 2
    assert "is not name,process,temp,res,cap,vdd" in capsys.readouterr().err


@pytest.fixture(scope="module")
def project():
    return crossings.read_configuration(crossings.CONFIG)


def test_the_study_runs_the_crossings_the_extremes_and_two_corners(project):
    cases = crossings.study_cases(project.corners)
    kinds = {case.name: crossings.kind(case, project.corners) for case in cases}
    assert len(cases) == len(kinds) == 18
    assert sorted(name for name, what in kinds.items() if what == "corner") == ["ff_hot",
                                                                                "ss_cold"]
    assert sum(what == "range" for what in kinds.values()) == 10
    assert sorted(name for name, what in kinds.items() if what == "characterised") == [
        f"{name}_{vdd}" for name in ("ff_125c_bcs", "ss_m40c_wcs") for vdd in (114, 120, 126)]

    # none repeats a corner of the specification; the project's own corners are crossings kept
    locked = tomllib.loads((ROOT / "signoff" / "lna.limits.toml").read_text())["corner"]
    held = {(c.process, c.temp, c.vdd, c.res, c.cap) for c in project.corners.values()
            if c.name in {corner["name"] for corner in locked}}
    assert all((c.process, c.temp, c.vdd, c.res, c.cap) not in held
               for c in cases if kinds[c.name] != "corner")
    own = set(project.corners) - {corner["name"] for corner in locked}
    assert own and all(kinds[name] == "range" for name in own)


def test_the_sizers_crossings_are_among_the_cases(project):
    cases = set(crossings.study_cases(project.corners))
    for crossing in spec.read_spec(ROOT / "specs" / "lna.toml").crossings:
        assert CornerSetting(crossing.name, crossing.process, crossing.temp_c, crossing.vdd,
                             crossing.res, crossing.cap) in cases


def test_the_project_rows_with_samples_are_left_out_and_said(project):
    names = {row.name for row in project.rows}
    assert "supply_current" in names and "supply_current_mismatch" not in names
    sampled = [note for note in project.notes if "samples mismatch" in note]
    assert len(sampled) == 5
    assert any("area" in note and "reads the layout" in note for note in project.notes)


@pytest.mark.parametrize("temp, vdd, expected", [
    (0, 1.14, "range"), (70, 1.26, "range"), (-0.1, 1.2, "characterised"),
    (70.1, 1.2, "characterised"), (27, 1.139, "characterised"), (27, 1.261, "characterised"),
], ids=["cold_low", "hot_high", "past_cold", "past_hot", "past_low", "past_high"])
def test_a_case_just_past_the_range_is_characterised(temp, vdd, expected):
    case = CornerSetting("x", "ss", temp, vdd, "bcs", "bcs")
    assert crossings.kind(case, {}) == expected


def test_a_case_named_after_a_corner_must_be_that_corner(tmp_path, capsys):
    code = crossings.main([str(NETLIST), "--config", str(CONFIG), "--runs", str(tmp_path),
                           "--case", "ss_cold,ss,0,wcs,wcs,1.26"])
    assert code == 2
    assert "case ss_cold is named after a corner" in capsys.readouterr().err


# the header

@pytest.mark.parametrize("name", ["ss_cold", "ff_hot"])
def test_the_header_of_a_locked_corner_is_signoffs(name):
    corner = crossings.read_configuration(crossings.CONFIG).corners[name]
    written = crossings.header_text(corner, KIT).splitlines()
    copied = (FIXTURES / f"signoff_header_{name}.spice").read_text().replace(
        "$PDK_ROOT", os.environ["PDK_ROOT"]).splitlines()[1:]
    # signoff leaves a space after its seed option
    assert [line.rstrip() for line in written] == [line.rstrip() for line in copied]


def test_a_deck_takes_the_header_the_cells_and_its_own_lines():
    case = CornerSetting("x", "ff", 125.0, 1.26, "wcs", "wcs")
    lines = crossings.deck_text(CASES / "divider.sp", case, Path("cells.spice"), KIT).splitlines()
    assert lines[0] == "* run at x, 1.26 V, 125 C"
    assert lines[1:11] == crossings.header_lines(case, KIT)
    assert lines[11] == ".include cells.spice"
    assert lines[12:] == (ROOT / CASES / "divider.sp").read_text().splitlines()[1:]


# met, missed and the worst

@pytest.mark.parametrize("value, status", [(15.999, "missed"), (16, "met"), (16.001, "met")])
def test_a_value_just_past_a_min_misses(value, status):
    assert crossings.Row("gain", "ac.gain_db", min=16).status(value) == status


@pytest.mark.parametrize("value, status", [(700.001, "missed"), (700, "met"), (699.999, "met")])
def test_a_value_just_past_a_max_misses(value, status):
    assert crossings.Row("supply", "dc.idd_ua", max=700).status(value) == status


@pytest.mark.parametrize("value, status", [(0.299, "missed"), (0.5, "met"), (1.001, "missed")])
def test_a_value_past_either_side_of_a_window_misses(value, status):
    assert crossings.Row("share", "dc.share", min=0.3, max=1).status(value) == status


def test_a_stretch_row_says_so():
    row = crossings.Row("iip3", "iip3.iip3_dbm", min=-15, stretch=True)
    assert (row.status(-15.1), row.status(-14.9)) == ("missed (stretch)", "met (stretch)")


@pytest.mark.parametrize("row, low, high, expected", [
    (crossings.Row("gain", "ac.gain_db", min=16), 15.9, 16.2, "low"),
    (crossings.Row("supply", "dc.idd_ua", max=700), 690, 710, "high"),
    (crossings.Row("share", "dc.share", min=0.3, max=1), 0.35, 0.98, "high"),
], ids=["min", "max", "window"])
@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_the_worst_is_picked_in_either_order(row, low, high, expected, reverse):
    values = [(low, "low"), (high, "high")]
    assert crossings.worst(row, values[::-1] if reverse else values)[1] == expected


def fake_run(name, temp, bench, figures, message=None):
    return crossings.Run(CornerSetting(name, "ss", temp, 1.2, "bcs", "bcs"),
                         crossings.Bench(bench, command="true"), figures, message, 1.0)


@pytest.mark.parametrize("reverse", [False, True], ids=["forward", "reversed"])
def test_the_summary_takes_the_worst_case_of_each_kind(reverse):
    row = crossings.Row("gain", "ac.gain_db", min=16)
    runs = [fake_run("a", 0, "ac", [("gain_db", 15.9)]), fake_run("b", 70, "ac",
                                                                   [("gain_db", 16.1)]),
            fake_run("c", 125, "ac", [("gain_db", 16.3)]), fake_run("d", -40, "ac",
                                                                    [("gain_db", 16.2)])]
    lines = crossings.summary_lines(runs[::-1] if reverse else runs, [row], {})
    assert lines == [["gain", "range", "at least 16", "15.9", "a", "missed"],
                     ["gain", "characterised", "at least 16", "16.2", "d", "met"]]


def test_a_failed_run_fails_its_rows_in_the_summary():
    row = crossings.Row("gain", "ac.gain_db", min=16)
    runs = [fake_run("a", 0, "ac", [("gain_db", 16.5)]), fake_run("b", 70, "ac", [], "crashed")]
    assert crossings.summary_lines(runs, [row], {}) == [
        ["gain", "range", "at least 16", "16.5", "a", "failed at 1 of 2"]]


def test_a_failed_run_is_a_failed_line():
    run = fake_run("a", 0, "ac", [], "ngspice exited with 1")
    assert crossings.figure_lines(run, [crossings.Row("gain", "ac.gain_db", min=16)]) == [
        ["a", "ss", "0", "bcs", "bcs", "1.2", "ac", "", "", "", "failed: ngspice exited with 1"]]


# the check against signoff

CORNERS = {"ss_cold": CornerSetting("ss_cold", "ss", 0.0, 1.2, "wcs", "wcs")}
GAIN = crossings.Row("gain", "ac.gain_db", min=16)


def checked(values, figures, message=None):
    run = crossings.Run(CORNERS["ss_cold"], crossings.Bench("ac", deck="ac.sp"), figures,
                        message, 1.0)
    return crossings.check_lines([run], [GAIN], CORNERS, lambda: values)


@pytest.mark.parametrize("theirs, status", [
    (15.2, "agrees"), (15.2 * 1.0009, "agrees"), (15.2 * 1.0011, "differs"),
    (15.2 * 0.9989, "differs"),
], ids=["equal", "inside", "past_above", "past_below"])
def test_the_checked_corner_agrees_within_a_thousandth(theirs, status):
    lines, agreed = checked({("gain", "ss_cold"): theirs}, [("gain_db", 15.2)])
    assert lines[0][-1] == status
    assert agreed == (status == "agrees")


@pytest.mark.parametrize("values, figures, message, status", [
    ({}, [("gain_db", 15.2)], None, "cannot compare: signoff's values hold no value here"),
    ({("gain", "ss_cold"): 15.2}, [], "crashed", "cannot compare: the run failed"),
], ids=["not_in_signoff", "run_failed"])
def test_a_check_that_cannot_compare_fails(values, figures, message, status):
    lines, agreed = checked(values, figures, message)
    assert lines[0][-1] == status
    assert not agreed


def signoff_run(folder, netlist_text, value, older=False):
    """A signoff run folder with its netlist and a values.csv that holds the row at ss_cold."""
    (folder / "netlists").mkdir(parents=True)
    (folder / "spec").mkdir()
    extracted = folder / "netlists" / "lna.spice"
    extracted.write_text(netlist_text)
    values = folder / "spec" / "values.csv"
    values.write_text(f"row,where,value,unit,netlist\ndivision,ss_cold,{value},,layout\n"
                      "supply,ss_cold,1.2,V,layout\n"
                      "division_mismatch,\"ss_cold, 3sigma of 30 samples\",0.5,,layout\n")
    if older:
        os.utime(values, (extracted.stat().st_mtime - 10,) * 2)
    return values


@pytest.mark.parametrize("netlist_text, older, message", [
    ("* another netlist\n", False, "not the one that signoff's run"),
    (None, True, "older than its run's netlist"),
], ids=["other_netlist", "unfinished_run"])
def test_signoffs_values_must_come_from_the_same_netlist(tmp_path, netlist_text, older, message):
    values = signoff_run(tmp_path, netlist_text or NETLIST.read_text(), 0.406122, older)
    with pytest.raises(crossings.StudyError, match=message):
        crossings.read_signoff_values(values, NETLIST)


def test_missing_signoff_values_fail(tmp_path):
    with pytest.raises(crossings.StudyError, match="no .*values.csv: run signoff run"):
        crossings.read_signoff_values(tmp_path / "spec" / "values.csv", NETLIST)


# the study on small benches

def study(tmp_path, *arguments, value=0.406122):
    values = signoff_run(tmp_path / "signoff", NETLIST.read_text(), value)
    runs = tmp_path / "crossings"
    code = crossings.main([str(NETLIST), "--config", str(CONFIG), "--runs", str(runs),
                           "--signoff-values", str(values), "-j", "4", *arguments])
    with open(runs / "crossings.csv", newline="") as handle:
        lines = list(csv.DictReader(handle))
    return code, lines, (runs / "table.md").read_text()


def value_of(lines, case, figure):
    found = [float(line["value"]) for line in lines
             if line["case"] == case and line["figure"] == figure]
    assert len(found) == 1, f"{case} {figure}: {found}"
    return found[0]


def test_decks_commands_and_posts_see_the_case(tmp_path, capsys):
    code, lines, table = study(tmp_path, "--bench", "divider,probe",
                               "--case", "cold,ss,-40,bcs,bcs,1.14",
                               "--case", "warm,ss,27,typ,typ,1.26",
                               "--case", "ss_cold,ss,0,wcs,wcs,1.2")
    assert code == 0, capsys.readouterr()
    for case, temp, vdd in (("cold", -40, 1.14), ("warm", 27, 1.26), ("ss_cold", 0, 1.2)):
        assert value_of(lines, case, "divider.temp_c") == pytest.approx(temp, abs=1e-6)
        assert value_of(lines, case, "divider.vdd_v") == vdd
        assert value_of(lines, case, "probe.vdd_v") == vdd
        assert value_of(lines, case, "probe.temp_c") == temp
        assert value_of(lines, case, "probe.seed") == 1
        assert value_of(lines, case, "probe.ss_process") == 1
        assert value_of(lines, case, "divider.from_root") == 1
        ratio = value_of(lines, case, "divider.ratio")
        assert value_of(lines, case, "divider.posted_ratio") == ratio
        assert value_of(lines, case, "probe.ratio") == ratio

    # the rppd corner reaches the cell: bcs is the lower resistance, so the higher ratio
    assert value_of(lines, "cold", "divider.ratio") > value_of(lines, "warm", "divider.ratio")
    assert value_of(lines, "ss_cold", "divider.ratio") < value_of(lines, "warm", "divider.ratio")

    statuses = {(line["case"], line["row"]): line["status"] for line in lines if line["row"]}
    assert statuses[("ss_cold", "division")] == "missed"
    assert statuses[("warm", "supply")] == "missed (stretch)"
    assert statuses[("cold", "supply")] == "met (stretch)"
    assert "| ss_cold | division | divider.ratio | 0.406122 | 0.406122 | agrees |" in table
    assert "row division_mismatch is left out: it samples mismatch" in table


def test_a_crashed_or_silent_bench_fails_its_case_and_the_rest_run(tmp_path, capsys):
    code, lines, table = study(tmp_path, "--bench", "divider,crash,silent,broken,partial",
                               "--case", "a,ss,0,bcs,bcs,1.14", "--case", "b,ff,70,wcs,wcs,1.26")
    assert code == 1
    failed = {(line["case"], line["figure"]): line["status"] for line in lines
              if line["status"].startswith("failed")}
    for case in ("a", "b"):
        assert "exited with 3: crash.py: the netlist has no node x" in failed[(case, "crash")]
        assert failed[(case, "silent")] == "failed: printed no figure"
        assert "unknown subckt" in failed[(case, "broken")]
        assert failed[(case, "partial")] == (
            "failed: printed no needed, which row partial_needed reads")
        assert value_of(lines, case, "divider.ratio") > 0.4
    assert "| partial_needed | range | at most 1 |  |  | failed at 2 of 2 |" in table
    assert "8 of 10 runs failed" in capsys.readouterr().out


def test_a_checked_corner_that_differs_from_signoff_fails(tmp_path, capsys):
    code, _, table = study(tmp_path, "--bench", "divider", "--case", "ss_cold,ss,0,wcs,wcs,1.2",
                           value=0.4070)
    assert code == 1
    assert "| 0.406122 | 0.407 | differs |" in table
    assert "do not agree with signoff's run" in capsys.readouterr().out


def test_an_unknown_bench_fails(tmp_path, capsys):
    code = crossings.main([str(NETLIST), "--config", str(CONFIG), "--runs", str(tmp_path),
                           "--bench", "divider,nc"])
    assert code == 2
    assert "no bench nc in tests/cases/crossings/lna.toml" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "* no cell here\n.subckt other a b\n.ends\n"],
                         ids=["missing", "without_the_cell"])
def test_a_missing_netlist_fails_with_a_message(tmp_path, capsys, text):
    netlist = tmp_path / "lna.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(SystemExit) as stop:
        crossings.main([str(netlist), "--config", str(CONFIG), "--runs", str(tmp_path)])
    assert stop.value.code == 2
    error = capsys.readouterr().err
    assert (f"no netlist {netlist}: run signoff run" in error if text is None else
            "holds no subcircuit lna" in error)
    assert not (tmp_path / "table.md").exists()


def test_without_the_kit_the_study_stops(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code = crossings.main([str(NETLIST), "--config", str(CONFIG), "--runs", str(tmp_path),
                           "--bench", "divider", "--case", "a,ss,0,bcs,bcs,1.14"])
    assert code == 2
    assert "kit ihp-sg13g2 is not under PDK_ROOT" in capsys.readouterr().err
