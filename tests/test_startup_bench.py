import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lomnas import kit
from lomnas.ngspice import CornerSetting, corner_lines

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup  # noqa: E402
import startup_ramps  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 50e-9
STOP = 50e-6
I0 = 8e-6

LOOP = ["XA vb__2 ry__label1 rx vss sg13_lv_nmos w=2u l=0.5u",
        "XB rx__7 ry vb__3 vss sg13_lv_nmos w=2u l=0.5u"]
INJECTOR = ["XC vdd__label4 st__1 ry__5 vss sg13_lv_nmos w=1u l=0.13u"]
DECOYS = ["XD vb vb vdd vdd sg13_lv_pmos w=4u l=0.25u",
          "XE vb ry rx vdd sg13_lv_pmos w=2u l=0.5u",
          "XF rx vb vb__1 vss sg13_lv_nmos w=2u l=0.5u",
          "XG ry rx vss vss sg13_lv_nmos w=2u l=1u"]


def netlist(instances):
    return "* extracted\n.subckt lna in out vdd vss\n" + "\n".join(instances) + "\n.ends\n"


def record():
    return np.arange(0, STOP + STEP / 2, STEP)


def step_at(t, settle):
    return np.where(t < settle, 1.05 * I0, I0)


# measurement

@pytest.mark.parametrize("current", [
    lambda t: I0 * (1 + 0.05 * np.sin(2 * np.pi * t / 3e-6)),
    lambda t: I0 * (1 - np.exp(-t / 20e-6)),
    lambda t: step_at(t, 46e-6),
], ids=["sine", "slow_rc", "step_in_last_tenth"])
def test_a_current_that_does_not_settle_fails(current):
    t = record()
    with pytest.raises(startup.BenchError, match="does not settle within the record"):
        startup.figures(t, current(t), np.zeros_like(t))


def test_a_current_settled_before_the_last_tenth_passes():
    t = record()
    assert startup.figures(t, step_at(t, 44e-6), np.zeros_like(t))["settle_us"] == (
        pytest.approx(44, abs=STEP * 1e6))


@pytest.mark.parametrize("settle", [19e-6, 21e-6])
def test_settle_time_either_side_of_20_us(settle):
    t = record()
    measured = startup.figures(t, step_at(t, settle), np.zeros_like(t))["settle_us"]
    assert measured == pytest.approx(settle * 1e6, abs=STEP * 1e6)
    assert (measured < 20) == (settle < 20e-6)


def test_settle_time_of_an_rc_rise():
    t = record()
    start, tau = 1e-6, 2e-6
    current = np.where(t < start, 0.0, I0 * (1 - np.exp(-(t - start) / tau)))
    measured = startup.figures(t, current, np.zeros_like(t))["settle_us"]
    assert measured == pytest.approx((start + tau * math.log(100)) * 1e6, abs=STEP * 1e6)


def test_a_current_never_out_of_the_band_settles_at_the_start():
    t = record()
    assert startup.figures(t, np.full_like(t, I0), np.zeros_like(t))["settle_us"] == 0


def test_overshoot_of_a_known_peak():
    t = record()
    peak = 2e-6
    current = np.where(t < peak, 1.08 * I0 * t / peak,
                       I0 * (1 + 0.08 * np.exp(-(t - peak) / 1e-6)))
    assert startup.figures(t, current, np.zeros_like(t))["overshoot_pct"] == (
        pytest.approx(8.0, rel=1e-6))


def test_no_overshoot_reads_zero():
    t = record()
    current = np.minimum(I0, I0 * t / 5e-6)
    assert startup.figures(t, current, np.zeros_like(t))["overshoot_pct"] == (
        pytest.approx(0, abs=1e-12))


def test_injector_ratio_at_the_end():
    t = record()
    injector = np.where(t < 3e-6, 2e-6, -4e-18)
    assert startup.figures(t, np.full_like(t, I0), injector)["injector_ratio"] == (
        pytest.approx(4e-18 / I0))


@pytest.mark.parametrize("level, started", [(0.99e-9, False), (1.01e-9, True)])
def test_a_reference_below_one_nanoampere_did_not_start(level, started):
    t = record()
    current = np.full_like(t, level)
    if started:
        assert startup.figures(t, current, np.zeros_like(t))["settle_us"] == 0
    else:
        with pytest.raises(startup.BenchError, match="did not start"):
            startup.figures(t, current, np.zeros_like(t))


# waveform file

NAMES = ["@n.xdut.xa.nsg13_lv_nmos[ids]", "@n.xdut.xc.nsg13_lv_nmos[ids]"]
HEADING = " time " + " ".join(NAMES) + " time\n"


def test_waveforms_are_read_by_name(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(HEADING + " 0 0 0 0\n 1e-08 2e-06 -1e-18 1e-08\n")
    time, columns = startup.read_waveforms(path, NAMES[::-1])
    assert list(time) == [0, 1e-8]
    assert list(columns[NAMES[0]]) == [0, 2e-6]
    assert list(columns[NAMES[1]]) == [0, -1e-18]


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the waveforms"),
    ("", "no heading"),
    (" time @n.xdut.xa.nsg13_lv_nmos[ids] time\n 0 0 0\n 1e-08 2e-06 1e-08\n", "0 columns"),
    (HEADING + " 0 0 0 0\n 1e-08 2e-06 1e-08\n", "line 3"),
    (HEADING + " 0 0 0 0\n 1e-08 2e-06 x1 1e-08\n", "line 3"),
    (HEADING + " 0 0 0 0\n 1e-08 nan 0 1e-08\n", "line 3"),
    (HEADING + " 0 0 0 0\n 1e-08 inf 0 1e-08\n", "line 3"),
    (HEADING + " 0 0 0 0\n", "too few"),
    (HEADING + " 0 0 0 0\n 0 1e-6 0 0\n", "does not increase"),
], ids=["missing", "empty", "missing_column", "short_line", "garbled", "nan", "inf", "one_row",
        "time_stalls"])
def test_unreadable_waveforms_fail(tmp_path, text, message):
    path = tmp_path / "startup.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(startup.BenchError, match=message):
        startup.read_waveforms(path, NAMES)


# devices by nets

@pytest.mark.parametrize("lines", [LOOP + INJECTOR + DECOYS, (LOOP + INJECTOR + DECOYS)[::-1]],
                         ids=["forward", "reversed"])
def test_devices_are_found_by_their_nets(lines):
    loop, injector = startup.reference_devices(startup.read_devices(netlist(lines)))
    assert sorted(d["name"] for d in loop) == ["xa", "xb"]
    assert [d["name"] for d in injector] == ["xc"]


def test_instances_are_summed_by_magnitude():
    loop, _ = startup.reference_devices(startup.read_devices(netlist(LOOP + INJECTOR)))
    waveforms = {"@n.xdut.xa.nsg13_lv_nmos[ids]": np.array([1e-6, 3e-6]),
                 "@n.xdut.xb.nsg13_lv_nmos[ids]": np.array([-1e-6, -5e-6])}
    assert list(startup.branch(waveforms, loop)) == pytest.approx([2e-6, 8e-6])


@pytest.mark.parametrize("lines, message", [
    (LOOP + DECOYS, r"no injector MS1 \(nmos between vdd and ry with gate st\)"),
    (INJECTOR + DECOYS, r"no MR2 \(nmos between vb and rx with gate ry\)"),
], ids=["no_injector", "no_mirror"])
def test_a_missing_device_fails(lines, message):
    with pytest.raises(startup.BenchError, match=message):
        startup.reference_devices(startup.read_devices(netlist(lines)))


def test_deck_saves_the_currents_before_the_run():
    devices = startup.read_devices(netlist(LOOP + INJECTOR))
    deck = startup.build_deck((Path(startup.__file__).parent / "startup.sp").read_text(),
                              "h.spice", "n.spice", 1e-6, 50e-6, devices).splitlines()
    assert deck[1:4] == [".include h.spice", ".include n.spice", ".param ramp=1e-06 stop=5e-05"]
    run = deck.index("run")
    assert deck[run - 3:run] == [f"save @n.xdut.{name}.nsg13_lv_nmos[ids]"
                                 for name in ("xa", "xb", "xc")]


# ramp and stop

@pytest.mark.parametrize("environment, times", [
    ({}, (1e-6, 50e-6)),
    ({"SIGNOFF_RAMP": "10e-6", "SIGNOFF_STOP": "30.1e-6"}, (10e-6, 30.1e-6)),
])
def test_ramp_and_stop_from_the_environment(environment, times):
    assert startup.ramp_and_stop(environment) == pytest.approx(times)


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_RAMP": "10e-6", "SIGNOFF_STOP": "29.9e-6"}, "less than the ramp"),
    ({"SIGNOFF_RAMP": "35e-6"}, "less than the ramp"),
    ({"SIGNOFF_RAMP": "1us"}, "not a number"),
    ({"SIGNOFF_STOP": "nan"}, "not a positive time"),
    ({"SIGNOFF_RAMP": "0"}, "not a positive time"),
])
def test_bad_ramp_and_stop_fail(environment, message):
    with pytest.raises(startup.BenchError, match=message):
        startup.ramp_and_stop(environment)


# the driver

def header(folder, vdd=1.2):
    root = kit.kit_root()
    corner = CornerSetting("tt", "tt", 27.0, vdd, "typ", "typ")
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(["* tt"] + corner_lines(corner, root) + [f".param vdd={vdd:g}"])
                    + "\n")
    kit.write_spiceinit(folder, root)
    return path


def run_driver(folder, netlist_path, path=None, **variables):
    env = dict(os.environ, SIGNOFF_HEADER=str(header(folder)), SIGNOFF_NETLIST=str(netlist_path),
               SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", SPICE_USERINIT_DIR=str(folder),
               **variables)
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run([sys.executable, startup.__file__], env=env, capture_output=True,
                          text=True, timeout=300)


def printed(output, name):
    match = re.search(rf"^{name} = (\S+)$", output, re.M)
    assert match, f"the bench printed no {name}"
    return float(match.group(1))


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main() == 2


def test_a_netlist_without_the_injector_fails(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(netlist(LOOP + DECOYS))
    run = run_driver(tmp_path, cell)
    assert run.returncode == 1
    assert "no injector MS1" in run.stderr


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: timestep too small'", "ngspice: Error: timestep too small"),
    ("exit 3", "ngspice exited with 3"),
    ("printf ' time @n.xdut.xa.nsg13_lv_nmos[ids] @n.xdut.xc.nsg13_lv_nmos[ids]\\n"
     " 0 0 0\\n 1e-08 1e-06 0\\n' > startup.dat", "the record ends at 1e-08 s"),
    ("true", "cannot read the waveforms"),
], ids=["error_line", "exit_code", "short_record", "no_waveforms"])
def test_a_failed_simulation_fails(tmp_path, script, message):
    stand_in = tmp_path / "bin"
    stand_in.mkdir()
    (stand_in / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (stand_in / "ngspice").chmod(0o755)
    cell = tmp_path / "cell.sp"
    cell.write_text(netlist(LOOP[:1] + INJECTOR))
    run = run_driver(tmp_path, cell, path=stand_in)
    assert run.returncode == 1
    assert message in run.stderr


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    return folder, run_driver(folder, CASES / "startup_lna.sp")


def test_the_bench_on_the_reference_at_tt(reference):
    tmp_path, run = reference
    assert run.returncode == 0, run.stderr
    print(run.stdout)

    # the same figures from the written waveforms, and the current the reference was sized for
    data = np.loadtxt(tmp_path / "startup.dat", skiprows=1)
    time, iref, injector = data[:, 0], data[:, 1], data[:, 2]
    assert time[-1] == pytest.approx(STOP)
    assert np.max(np.diff(time)) <= STEP * (1 + 1e-9)
    final = np.mean(iref[time >= 0.9 * STOP])
    assert final == pytest.approx(8.3e-6, rel=0.02)
    assert printed(run.stdout, "overshoot_pct") == pytest.approx(
        (iref.max() / final - 1) * 100, rel=1e-5)
    assert printed(run.stdout, "injector_ratio") == pytest.approx(
        abs(injector[-1]) / final, rel=1e-5)
    outside = time[np.abs(iref - final) > 0.01 * final]
    assert outside[-1] * 1e6 <= printed(run.stdout, "settle_us") <= (outside[-1] + STEP) * 1e6


def test_a_split_and_turned_mr2_reads_the_same(tmp_path, reference):
    # MR2 in two halves as extraction writes them, one with drain and source swapped
    cell = (CASES / "startup_lna.sp").read_text()
    whole = "XMR2 vb ry rx vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1\n"
    assert whole in cell
    cell = cell.replace(whole, "XMR2A vb ry__1 rx vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n"
                               "XMR2B rx__2 ry vb vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1\n"
                               "R1 ry ry__1 1\nR2 rx rx__2 1\n")
    (tmp_path / "split.sp").write_text(cell)
    split = run_driver(tmp_path, tmp_path / "split.sp")
    whole = reference[1]
    assert split.returncode == 0 and whole.returncode == 0, split.stderr
    assert "save @n.xdut.xmr2b.nsg13_lv_nmos[ids]" in (tmp_path / "startup_run.sp").read_text()
    for name, tolerance in (("settle_us", 0.05), ("overshoot_pct", 0.5)):
        assert printed(split.stdout, name) == pytest.approx(printed(whole.stdout, name),
                                                            abs=tolerance)

    # each half carries half the reference current, the turned one too
    halves = np.loadtxt(tmp_path / "startup.dat", skiprows=1)[-1, 1:3]
    entire = np.loadtxt(reference[0] / "startup.dat", skiprows=1)[-1, 1]
    assert halves == pytest.approx([entire / 2, entire / 2], rel=0.02)


def test_a_longer_ramp_settles_later(tmp_path):
    run = run_driver(tmp_path, CASES / "startup_lna.sp", SIGNOFF_RAMP="10e-6",
                     SIGNOFF_STOP="35e-6")
    assert run.returncode == 0, run.stderr
    assert 10 < printed(run.stdout, "settle_us") < 15


# the ramp runner

def test_a_case_is_read():
    corner, ramp = startup_ramps.read_case("slow,ss,0,wcs,bcs,1.14,1e-5")
    assert corner == CornerSetting("slow", "ss", 0.0, 1.14, "wcs", "bcs")
    assert ramp == 1e-5


@pytest.mark.parametrize("arguments", [
    [],
    ["tests/cases/startup_lna.sp"],
    ["tests/cases/startup_lna.sp", "tt,tt,27,typ,typ,1.2"],
    ["tests/cases/startup_lna.sp", "tt,xx,27,typ,typ,1.2,1e-6"],
    ["tests/cases/startup_lna.sp", "tt,tt,27,typ,low,1.2,1e-6"],
    ["tests/cases/startup_lna.sp", "tt,tt,27,typ,typ,1.2V,1e-6"],
    ["tests/cases/startup_lna.sp", "tt,tt,27,typ,typ,1.2,-1e-6"],
    ["tests/cases/startup_lna.sp", "t/t,tt,27,typ,typ,1.2,1e-6"],
    ["tests/cases/startup_lna.sp", "tt,tt,27,typ,typ,1.2,1e-6", "tt,ss,0,wcs,wcs,1.2,1e-6"],
    ["tests/cases/missing.sp", "tt,tt,27,typ,typ,1.2,1e-6"],
], ids=["nothing", "no_case", "six_fields", "process", "cap", "vdd", "ramp", "name", "twice",
        "no_netlist"])
def test_bad_ramp_arguments_fail(arguments, monkeypatch):
    monkeypatch.chdir(startup_ramps.ROOT)
    with pytest.raises(SystemExit) as stop:
        startup_ramps.read_arguments(arguments)
    assert stop.value.code == 2
