"""The gm/ID charts: all tables read before any chart is written."""

from pathlib import Path

import pytest

from lomnas import cli, kit, plots
from lomnas.lookup import TableError

CASES = Path(__file__).resolve().parent / "cases"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def tables_at(folder, corner="tt", change=None):
    """The excerpts as the tables of one corner; change edits the pmos text."""
    folder.mkdir()
    for model in MODELS:
        text = (CASES / f"{model}_tt_excerpt.csv").read_text()
        if corner != "tt":
            text = text.replace("; corner tt (process tt, 27 C);",
                                f"; corner {corner} (process ss, 70 C);", 1)
        if change and model == "sg13_lv_pmos":
            text = change(text)
        (folder / f"{model}_{corner}.csv").write_text(text)
    return folder


def old_charts(folder, corner="tt"):
    folder.mkdir()
    for model in MODELS:
        (folder / f"gmid_{model}_{corner}.png").write_bytes(b"old chart")


def charts(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


def test_both_charts_are_drawn(tmp_path):
    tables = tables_at(tmp_path / "tables")
    written = plots.draw(tables, tmp_path / "out", "tt", kit.identity(kit.kit_root()))
    assert [path.name for path in written] == [f"gmid_{model}_tt.png" for model in MODELS]
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in written)


@pytest.mark.parametrize("change, message", [
    (lambda text: text[:-3], "does not end in a newline"),
    (lambda text: text.replace("\n0.13,", "\n0.13,x", 1), "not a finite number"),
    (lambda text: text.replace("sha256 d1aa9fd7270a", "sha256 000000000000", 1),
     "was built from other models"),
], ids=["truncated", "garbled", "other models"])
def test_broken_pmos_table_leaves_every_chart_as_it_was(tmp_path, change, message):
    tables = tables_at(tmp_path / "tables", change=change)
    old_charts(tmp_path / "out")
    with pytest.raises(TableError, match=message):
        plots.draw(tables, tmp_path / "out", "tt", kit.identity(kit.kit_root()))
    assert charts(tmp_path / "out") == {f"gmid_{model}_tt.png": b"old chart" for model in MODELS}


def shift_vds(text):
    lines = text.splitlines()
    for k, line in enumerate(lines[3:], start=3):
        fields = line.split(",")
        fields[2] = "0.61" if fields[2] == "0.6" else fields[2]
        lines[k] = ",".join(fields)
    return "\n".join(lines) + "\n"


def test_table_without_the_charted_grid_line_writes_nothing(tmp_path):
    tables = tables_at(tmp_path / "tables", change=shift_vds)
    old_charts(tmp_path / "out")
    with pytest.raises(ValueError, match="sg13_lv_pmos_tt.csv has no grid line at VDS 0.6 V"):
        plots.draw(tables, tmp_path / "out", "tt", kit.identity(kit.kit_root()))
    assert charts(tmp_path / "out") == {f"gmid_{model}_tt.png": b"old chart" for model in MODELS}


def test_command_with_a_broken_table_fails_and_writes_nothing(tmp_path, capsys):
    tables = tables_at(tmp_path / "tables", change=lambda text: text[:-3])
    old_charts(tmp_path / "out")
    assert cli.main(["plots", "--tables", str(tables), "--out", str(tmp_path / "out")]) == 1
    assert "sg13_lv_pmos_tt.csv does not end in a newline" in capsys.readouterr().err
    assert charts(tmp_path / "out") == {f"gmid_{model}_tt.png": b"old chart" for model in MODELS}


def test_other_corner_goes_to_build_unless_told(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    tables = tables_at(tmp_path / "tables", corner="ss_hot")
    assert cli.main(["plots", "--tables", str(tables), "--corner", "ss_hot"]) == 0
    assert not (tmp_path / "doc").exists()
    assert sorted(path.name for path in (tmp_path / "build" / "plots").iterdir()) == [
        f"gmid_{model}_ss_hot.png" for model in MODELS]
    assert f"wrote {Path('build') / 'plots' / 'gmid_sg13_lv_nmos_ss_hot.png'}" in \
        capsys.readouterr().out

    assert cli.main(["plots", "--tables", str(tables), "--corner", "ss_hot", "--out",
                     str(tmp_path / "chosen")]) == 0
    assert (tmp_path / "chosen" / "gmid_sg13_lv_pmos_ss_hot.png").is_file()


def test_typical_corner_goes_to_doc(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "doc").mkdir()
    tables = tables_at(tmp_path / "tables")
    assert cli.main(["plots", "--tables", str(tables)]) == 0
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == [
        f"gmid_{model}_tt.png" for model in MODELS]
