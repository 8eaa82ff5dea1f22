import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from lomnas import kit
from lomnas.ngspice import CornerSetting, corner_lines

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import nc  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = ROOT / "build" / "lna" / "lna.spice"
FINGERS = {"x3": ("vdd__3", "out__1", "g5__1"),
           "x7": ("vdd__4", "out__2", "g5__2"),
           "x9": ("vdd__5", "out", "g5")}


def reversed_cell(text):
    """The lna subcircuit's element lines in the opposite order, continuation lines kept with
    their own."""
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt lna"))
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    groups = []
    for line in lines[start + 1:end]:
        if line.startswith("+"):
            groups[-1].append(line)
        else:
            groups.append([line])
    body = [line for group in reversed(groups) for line in group]
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def cell_text(order):
    text = (CASES / "nc_cell.sp").read_text()
    return text if order == "forward" else reversed_cell(text)


# M5 by its nets

@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_m5_is_found_by_its_nets_not_its_name(order):
    fingers = nc.m5_fingers(nc.read_devices(cell_text(order)))
    assert sorted(f["name"] for f in fingers) == sorted(FINGERS)


@pytest.mark.parametrize("case, message", [
    ("nc_no_m5.sp", r"no M5 \(pmos between vdd and out\)"),
    ("nc_two_candidates.sp", "two candidates for M5: pmos between vdd and out on the gate nets"
                             " g5, g9"),
    ("nc_wrong_gate.sp", "its gate on bias, not on g5"),
])
def test_a_missing_or_doubtful_m5_fails(case, message):
    with pytest.raises(nc.BenchError, match=message):
        nc.m5_fingers(nc.read_devices((CASES / case).read_text()))


# the rewrite

def operating():
    return {"x3": (1.0e-5, 2.7e-15, 1.3e-15), "x7": (1.1e-5, 2.8e-15, 1.4e-15),
            "x9": (1.2e-5, 2.9e-15, 1.5e-15)}


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_each_finger_is_replaced_on_its_own_pieces(order):
    text = cell_text(order)
    fingers = nc.m5_fingers(nc.read_devices(text))
    rewritten = nc.without_m5(text, fingers, operating()).splitlines()

    added = []
    for name, (supply, output, gate) in FINGERS.items():
        current, to_supply, to_output = operating()[name]
        upper = name.upper()
        lines = [f"{upper} {supply} {supply} {supply} {supply} sg13_lv_pmos w=3.82u l=0.15u"
                 " pre_layout=0",
                 f"Inc_{upper} {supply} {output} dc {current:.9g}",
                 f"Cgs_{upper} {gate} {supply} {to_supply:.9g}",
                 f"Cgd_{upper} {gate} {output} {to_output:.9g}"]
        assert all(rewritten.count(line) == 1 for line in lines), lines
        added += lines + [line for line in rewritten if line.startswith(f"* {upper},")]

    # every other line as it was, the decoy XM5 and the other cell's X3 among them
    fingers = ("X3 vdd__3 g5__1 out__1", "X7 out__2 g5__2", "+ l=0.15u", "X9 vdd__5 g5 out")
    original = [line for line in text.splitlines() if not line.startswith(fingers)]
    assert [line for line in rewritten if line not in added] == original
    assert "X3 vdd g5 out vdd sg13_lv_pmos w=1u l=0.15u" in original
    assert "XM5 y__1 g2 vdd__1 vdd sg13_lv_pmos w=2.39u l=0.18u" in original


def test_the_rewritten_cell_keeps_the_finger_count_and_finds_no_m5():
    text = cell_text("forward")
    fingers = nc.m5_fingers(nc.read_devices(text))
    rewritten = nc.without_m5(text, fingers, operating())
    assert len(nc.read_devices(rewritten)) == len(nc.read_devices(text))
    with pytest.raises(nc.BenchError, match="no M5"):
        nc.m5_fingers(nc.read_devices(rewritten))


def test_a_finger_not_in_the_cell_fails():
    text = cell_text("forward")
    fingers = nc.m5_fingers(nc.read_devices(text)) + [dict(name="x99")]
    with pytest.raises(nc.BenchError, match="cannot find the lines of x99"):
        nc.without_m5(text, fingers, dict(operating(), x99=(1e-5, 1e-15, 1e-15)))


def probed(fingers, cgg, cgsol, cgdol):
    values = {}
    for finger in fingers:
        values[nc.vector(finger, "ids")] = -1e-5
        values.update({nc.vector(finger, q): value for q, value in
                       zip(nc.GATE_CAPACITANCE, (cgg, cgsol, cgdol))})
    return values


@pytest.mark.parametrize("order", ["forward", "reversed"])
def test_each_overlap_goes_to_its_own_terminal(order):
    text = cell_text(order)
    fingers = nc.m5_fingers(nc.read_devices(text))
    operating = nc.finger_values(probed(fingers, 1.3e-15, 1.4e-15, 1.2e-15), fingers)
    added = [line.split() for line in nc.without_m5(text, fingers, operating).splitlines()
             if line not in text.splitlines()]

    # x3 is written with drain and source swapped
    for supply, output, gate in FINGERS.values():
        capacitors = {words[2]: float(words[3]) for words in added
                      if words[0].lower().startswith("c") and words[1] == gate}
        assert capacitors == pytest.approx({supply: 2.7e-15, output: 1.2e-15},
                                           rel=1e-6, abs=0)


@pytest.mark.parametrize("cgsol, cgdol, message", [
    (-1.3e-15, 1.2e-15, "gate-source capacitance of 0 F"),
    (-1.2e-15, 1e-21, None),
    (1.4e-15, 0.0, "gate-drain capacitance of 0 F"),
    (1.4e-15, -1e-18, "gate-drain capacitance of -1e-18 F"),
])
def test_a_gate_capacitance_of_zero_or_less_fails(cgsol, cgdol, message):
    fingers = nc.m5_fingers(nc.read_devices(cell_text("forward")))
    values = probed(fingers, 1.3e-15, cgsol, cgdol)
    if message is None:
        nc.finger_values(values, fingers)
    else:
        with pytest.raises(nc.BenchError, match=message):
            nc.finger_values(values, fingers)


def test_the_held_nodes_are_the_ports_and_a_piece_of_y():
    assert nc.held_voltages(cell_text("forward")) == ["v(out)", "v(xdut.y__1)", "v(in)"]
    with pytest.raises(nc.BenchError, match="no net y"):
        nc.held_voltages((CASES / "nc_no_m5.sp").read_text().replace("y__1", "z"))


# deck and output

def test_the_op_and_its_probes_come_before_the_noise_analysis():
    bench = (ROOT / "benches" / "noise.sp").read_text()
    deck = nc.build_deck(bench, "/h.spice", "/n.spice", ["v(out)", "v(in)"]).splitlines()
    assert deck[1:3] == [".include /h.spice", ".include /n.spice"]
    noise = next(k for k, line in enumerate(deck) if line.startswith("noise "))
    assert deck[noise - 3:noise] == ["op", "print v(out)", "print v(in)"]


def test_a_deck_without_a_noise_analysis_fails():
    with pytest.raises(nc.BenchError, match="no noise line"):
        nc.build_deck("* title\n.control\nop\n.endc\n.end\n", "h", "n", [])


@pytest.mark.parametrize("output, message", [
    ("", "printed no nf_max_db"),
    ("nf_max_db = 7.5\n", "printed no nf_300_db"),
    ("nf_max_db = nan\nnf_300_db = 7.1\n", "unreadable"),
    ("nf_max_db = 7.5\nnf_300_db = -inf\n", "unreadable"),
])
def test_an_unreadable_nf_fails(output, message):
    with pytest.raises(nc.BenchError, match=message):
        nc.noise_figures(output)


@pytest.mark.parametrize("output, message", [
    ("v(in) = 3.8e-01\n", r"no value for v\(out\)"),
    ("v(out) = nan\nv(in) = 3.8e-01\n", "unreadable"),
])
def test_an_unreadable_probe_fails(output, message):
    with pytest.raises(nc.BenchError, match=message):
        nc.read_printed(output, ["v(out)", "v(in)"])


@pytest.mark.parametrize("shift, holds", [(0.99e-3, True), (1.01e-3, False),
                                          (-0.99e-3, True), (-1.01e-3, False)])
def test_the_operating_point_is_held_to_1_mv(shift, holds):
    before = {"v(out)": 0.5, "v(in)": 0.38}
    after = {"v(out)": 0.5 + shift, "v(in)": 0.38}
    if holds:
        nc.check_held(before, after)
    else:
        with pytest.raises(nc.BenchError, match=r"without M5, v\(out\) moves by"):
            nc.check_held(before, after)


# the driver

def header(folder, temp=27.0, vdd=1.2):
    root = kit.kit_root()
    corner = CornerSetting("tt", "tt", temp, vdd, "typ", "typ")
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(["* tt"] + corner_lines(corner, root) + [f".param vdd={vdd:g}"])
                    + "\n")
    kit.write_spiceinit(folder, root)
    return path


def run_driver(folder, netlist, path=None):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder)), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2",
               SIGNOFF_TEMP="27", SPICE_USERINIT_DIR=str(folder))
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, nc.__file__], env=env, capture_output=True, text=True,
                          timeout=600, cwd=ROOT)


def ngspice(folder, deck):
    """ngspice in batch on a deck of folder, with the folder's .spiceinit; it must exit 0."""
    # bounded only so that a hung run fails the test
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                         timeout=600, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert run.returncode == 0, run.stdout + run.stderr
    return run


def printed(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.M)
    assert match, f"no {name} in {output!r}"
    return float(match.group(1))


@pytest.mark.parametrize("variable", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_a_missing_variable_fails(monkeypatch, tmp_path, variable, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.delenv(variable)
    assert nc.main() == 2
    assert f"{variable} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    (None, "No such file"),
    ("nc_no_m5.sp", "no M5"),
    ("nc_two_candidates.sp", "two candidates for M5"),
    ("empty", "no subcircuit lna"),
])
def test_a_bad_netlist_fails_before_any_simulation(tmp_path, case, message):
    if case is None:
        netlist = tmp_path / "missing.spice"
    elif case == "empty":
        netlist = tmp_path / "empty.spice"
        netlist.write_text("")
    else:
        netlist = CASES / case
    run = run_driver(tmp_path, netlist)
    assert run.returncode == 1
    assert message in run.stderr
    assert run.stdout == ""
    assert not (tmp_path / "nc_with_m5.sp").exists()


@pytest.mark.parametrize("script, message", [
    ("exit 3", "ngspice exited with 3 on nc_with_m5.sp"),
    ("echo 'Error: no such vector v(out)'", "ngspice on nc_with_m5.sp: Error: no such vector"),
    ("echo 'nf_max_db = 7.5'", "no value for v(out)"),
], ids=["exit_code", "error_line", "no_probes"])
def test_a_failed_simulation_fails(tmp_path, script, message):
    stand_in = tmp_path / "bin"
    stand_in.mkdir()
    (stand_in / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (stand_in / "ngspice").chmod(0o755)
    run = run_driver(tmp_path, CASES / "nc_cell.sp", path=stand_in)
    assert run.returncode == 1
    assert message in run.stderr
    assert run.stdout == ""
    assert (tmp_path / "nc_with_m5.log").exists()


# gate capacitance: PSP's cgg against an ac measurement

@pytest.mark.parametrize("turned", [False, True], ids=["forward", "turned"])
def test_gate_capacitance_against_an_ac_measurement(tmp_path, turned):
    header(tmp_path)
    ends = "s d" if turned else "d s"
    quantities = [f"@n.x1.nsg13_lv_pmos[{q}]" for q in nc.GATE_CAPACITANCE]
    deck = "\n".join([
        "* one finger of M5 at its bias", f".include {tmp_path / 'header.spice'}",
        "Vd d 0 0.57", "Vg g 0 0.62 ac 1", "Vs s 0 1.2",
        f"X1 {ends.split()[0]} g {ends.split()[1]} s sg13_lv_pmos w=3.82u l=0.15u pre_layout=0",
        ".control", "op"] + [f"print {q}" for q in quantities] + [
        "ac lin 3 1e8 6e8",
        "let cac = -imag(i(vg))/(2*pi*frequency)", "let cac_low = real(cac[0])",
        "let cac_high = real(cac[2])", 'echo "cac_low = $&cac_low"', 'echo "cac_high = $&cac_high"',
        ".endc", ".end"]) + "\n"
    (tmp_path / "gate.sp").write_text(deck)
    run = ngspice(tmp_path, "gate.sp")
    values = nc.read_printed(run.stdout, quantities)
    whole = sum(values.values())
    for name in ("cac_low", "cac_high"):
        assert whole == pytest.approx(printed(run.stdout, name), rel=0.01, abs=0)

    # cgg alone misses the two overlaps, a third of the whole and more
    assert values[quantities[0]] < 0.7 * whole


@pytest.mark.parametrize("turned", [False, True], ids=["forward", "turned"])
def test_cgdol_is_the_overlap_at_the_output_node(tmp_path, turned):
    header(tmp_path)
    ends = "s g d" if turned else "d g s"
    quantities = [f"@n.x1.nsg13_lv_pmos[{q}]" for q in ("cgsol", "cgdol", "cgd")]
    deck = "\n".join([
        "* one finger of M5, its drain driven", f".include {tmp_path / 'header.spice'}",
        "Vd d 0 0.57 ac 1", "Vg g 0 0.62", "Vs s 0 1.2",
        f"X1 {ends} s sg13_lv_pmos w=3.82u l=0.15u pre_layout=0",
        ".control", "op"] + [f"print {q}" for q in quantities] + [
        "ac lin 1 3e8 3e8", "let gate_c = real(imag(i(vg))/(2*pi*frequency))", "print gate_c",
        ".endc", ".end"]) + "\n"
    (tmp_path / "drain.sp").write_text(deck)
    run = ngspice(tmp_path, "drain.sp")
    cgsol, cgdol, cgd = nc.read_printed(run.stdout, quantities).values()

    # gate to out, overlap and intrinsic
    assert printed(run.stdout, "gate_c") == pytest.approx(cgdol + cgd, rel=1e-3, abs=0)
    # the overlaps told apart
    assert abs(cgsol - cgdol) > 0.03 * cgdol


# nf_gain_db on the schematic against a second simulation

def noise_run(folder, name, netlist):
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    deck = [lines[0], f".include {folder / 'header.spice'}", f".include {netlist}"] + lines[1:]
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    run = ngspice(folder, f"{name}.sp")
    return printed(run.stdout, "nf_max_db")


def m5_line(text):
    lines = [line for line in text.splitlines() if line.startswith("XM5 ")]
    assert len(lines) == 1, "the schematic netlist has no single XM5 line"
    return lines[0]


def m5_bias(folder, text):
    """M5's current through a 0 V source at its source, and its gate and drain voltages."""
    line = m5_line(text)
    assert line.split()[1:5] == ["out", "g5", "vdd", "vdd"], line
    measured = text.replace(line, line.replace("XM5 out g5 vdd vdd", "XM5 out g5 s5 vdd")
                            + "\nVm5 vdd s5 0")
    (folder / "measured.spice").write_text(measured)
    deck = "\n".join([
        "* M5's operating point", f".include {folder / 'header.spice'}",
        f".include {folder / 'measured.spice'}", "Vdd vdd 0 {vdd}", "Rtee in 0 10meg",
        "Xdut in out vdd 0 lna", ".control", "op", "let i5 = i(v.xdut.vm5)",
        'echo "i5 = $&i5"', "let vg5 = v(xdut.g5)", 'echo "vg5 = $&vg5"',
        "let vout = v(out)", 'echo "vout = $&vout"', ".endc", ".end"]) + "\n"
    (folder / "bias.sp").write_text(deck)
    run = ngspice(folder, "bias.sp")
    return tuple(printed(run.stdout, name) for name in ("i5", "vg5", "vout"))


def m5_gate_capacitance(folder, text, vg5, vout):
    """M5 alone at its bias, its gate capacitance from an ac run at 300 MHz."""
    sizes = " ".join(m5_line(text).split()[5:])
    deck = "\n".join([
        "* M5's gate capacitance", f".include {folder / 'header.spice'}",
        "Vdd vdd 0 {vdd}", f"Vd d 0 {vout}", f"Vg g 0 {vg5} ac 1",
        f"X1 d g vdd vdd {sizes}", ".control", "ac lin 1 3e8 3e8",
        "let gate_c = real(-imag(i(vg))/(2*pi*frequency))", "print gate_c", ".endc",
        ".end"]) + "\n"
    (folder / "gate.sp").write_text(deck)
    run = ngspice(folder, "gate.sp")
    return printed(run.stdout, "gate_c")


def test_nf_gain_on_the_schematic_against_m5_removed_by_hand(tmp_path):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: run make netlist"
    bench_folder = tmp_path / "bench"
    bench_folder.mkdir()
    run = run_driver(bench_folder, SCHEMATIC)
    assert run.returncode == 0, run.stderr
    assert [line.split(" = ")[0] for line in run.stdout.splitlines()] == [
        "nf_gain_db", "nf_gain_300_db", "nf_max_db_with_m5", "nf_max_db_without_m5"]

    text = SCHEMATIC.read_text()
    header(tmp_path)
    current, vg5, vout = m5_bias(tmp_path, text)
    assert current > 0
    capacitance = m5_gate_capacitance(tmp_path, text, vg5, vout)
    removed = text.replace(m5_line(text) + "\n",
                           f"Im5 vdd out dc {current:.9g}\nCm5 g5 vdd {capacitance:.9g}\n")
    (tmp_path / "removed.spice").write_text(removed)

    with_m5 = noise_run(tmp_path, "with_m5", SCHEMATIC)
    without = noise_run(tmp_path, "without_m5", tmp_path / "removed.spice")
    assert printed(run.stdout, "nf_max_db_with_m5") == pytest.approx(with_m5, abs=0.01)
    assert printed(run.stdout, "nf_max_db_without_m5") == pytest.approx(without, abs=0.1)
    assert printed(run.stdout, "nf_gain_db") == pytest.approx(without - with_m5, abs=0.1)


def test_a_current_source_turned_round_moves_the_operating_point(tmp_path, monkeypatch):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: run make netlist"
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    turned = nc.finger_values
    monkeypatch.setattr(nc, "finger_values", lambda values, fingers: {
        name: (-current, *capacitances)
        for name, (current, *capacitances) in turned(values, fingers).items()})
    with pytest.raises(nc.BenchError, match=r"without M5, v\(out\) moves by"):
        nc.run(tmp_path, header(tmp_path), SCHEMATIC)


def mismatch_header(folder, seed):
    """The tt header with the kit's mismatch libraries and a fixed seed, as signoff writes a
    sample's."""
    path = header(folder)
    text = path.read_text()
    for part in ("mos_tt", "res_typ", "cap_typ"):
        text = re.sub(rf" {part}$", f" {part}_mismatch", text, flags=re.M)
    path.write_text(text + f".option seed={seed}\n")
    return path


def test_a_mismatch_sample_keeps_its_draws_with_m5_parked(tmp_path, monkeypatch):
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing: run make netlist"
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    results = nc.run(tmp_path, mismatch_header(tmp_path, 3), SCHEMATIC)
    assert "mos_tt_mismatch" in (tmp_path / "header.spice").read_text()
    assert results["nf_gain_db"] == pytest.approx(
        results["nf_max_db_without_m5"] - results["nf_max_db_with_m5"])

    # M5 deleted instead, every later device draws another sample and the output moves
    parked = nc.replacement
    monkeypatch.setattr(nc, "replacement", lambda words, *operating: [
        line for line in parked(words, *operating) if not line.startswith(words[0])])
    with pytest.raises(nc.BenchError, match=r"without M5, v\(out\) moves by"):
        nc.run(tmp_path, mismatch_header(tmp_path, 3), SCHEMATIC)
