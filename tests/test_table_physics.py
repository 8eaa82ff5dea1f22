"""The tt excerpts of tests/cases against second simulations of one device and against theory."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lomnas import kit
from lomnas.lookup import QUANTITIES, Table
from lomnas.tables import BOLTZMANN

CASES = Path(__file__).resolve().parent / "cases"
BIAS = {"L": 0.13, "VGS": 0.6, "VDS": 0.6, "VSB": 0.3}
CHARGE = 1.602176634e-19
TT = kit.Corner("tt", "tt", 27.0)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def noise_coefficient(model):
    """FNT of the kit's model card, the factor on the PSP model's thermal drain noise."""
    text = (kit.ngspice_dir(kit.kit_root()) / "models" / "sg13g2_moslv_parm.lib").read_text()
    card = text.split(f".model sg13g2_{model.removeprefix('sg13_')}_psp ", 1)[1]
    return float(re.search(r"\bfnto\s*=\s*(\S+)", card).group(1))


def rows(table, length=0):
    """The rows of one length of a table, as columns."""
    vgs, vds, vsb = np.meshgrid(table.vgs, table.vds, table.vsb, indexing="ij")
    found = {name: table.data[name][length].reshape(-1) for name in QUANTITIES}
    found.update(VGS=vgs.reshape(-1), VDS=vds.reshape(-1), VSB=vsb.reshape(-1))
    return found


def excerpt(model):
    return rows(Table.read(CASES / f"{model}_tt_excerpt.csv", device=model, corner="tt"))


def entry(table, bias):
    return {name: table.at_vgs(name, bias["L"], bias["VGS"], bias["VDS"], bias["VSB"])
            for name in QUANTITIES}


def excerpt_entry(model, bias=BIAS):
    return entry(Table.read(CASES / f"{model}_tt_excerpt.csv", device=model, corner="tt"), bias)


def simulate(deck, folder):
    root = kit.kit_root()
    text = deck.replace("MODELS", str(kit.ngspice_dir(root) / "models"))
    (folder / "device.sp").write_text(text)
    kit.write_spiceinit(folder, root)
    run = subprocess.run(["ngspice", "-b", "device.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in
            re.findall(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.M)}


def head(title, corner):
    return (f"{title}\n.lib MODELS/cornerMOSlv.lib mos_{corner.process}\n"
            f".temp {corner.temp:g}\n")


def device_lines(model, bias):
    sign = 1 if model.endswith("nmos") else -1
    return (f"vg g 0 dc {sign * bias['VGS']} ac 0\n"
            f"vd d 0 dc {sign * bias['VDS']} ac 0\n"
            f"vb b 0 {-sign * bias['VSB']}\n"
            f"xm d g 0 b {model} w=12u l={bias['L']}u ng=4\n")


def operating_point(model, bias, folder, corner=TT):
    """Every column of a table row, from an operating point and two ac runs of one device."""
    op = f"@n.xm.n{model}"
    deck = (head("direct operating point", corner) + device_lines(model, bias)
            + ".control\nop\n"
            f"let idrain = abs(i(vd))\nlet gm = {op}[gm]\nlet gds = {op}[gds]\n"
            f"let vdsat = {op}[vdss]\nlet sid = {op}[sid]\n"
            "print idrain gm gds vdsat sid\n"
            "alter vg ac = 1\nac lin 1 1e6 1e6\n"
            "let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)\nprint cgg\n"
            "alter vg ac = 0\nalter vd ac = 1\nac lin 1 1e6 1e6\n"
            "let cgd = abs(imag(i(vg))) / (2 * pi * 1e6)\n"
            "let cdb = abs(imag(i(vb))) / (2 * pi * 1e6)\nprint cgd cdb\n"
            ".endc\n.end\n")
    found = simulate(deck, folder)

    width = 12e-6
    return {
        "ID/W": found["idrain"] / width,
        "gm/ID": found["gm"] / found["idrain"],
        "gm/gds": found["gm"] / found["gds"],
        "fT": found["gm"] / (2 * math.pi * found["cgg"]),
        "Cgg/W": found["cgg"] / width * 1e9,
        "Cgd/W": found["cgd"] / width * 1e9,
        "Cdb/W": found["cdb"] / width * 1e9,
        "VDSsat": found["vdsat"],
        "gamma": found["sid"] / (4 * BOLTZMANN * (corner.temp + 273.15) * found["gm"]),
    }


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_table_entry_against_a_direct_operating_point(model, tmp_path):
    found = excerpt_entry(model)
    for name, value in operating_point(model, BIAS, tmp_path).items():
        assert found[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_gamma_against_a_noise_analysis(model, tmp_path):
    # Gate resistance and flicker noise add about 2.5 % to the drain noise at 3.16 GHz.
    found = excerpt_entry(model)
    deck = (head("drain current noise", TT) + device_lines(model, BIAS).replace("xm d ", "xm dm ")
            + "vm dm d 0\nh1 out 0 vm 1\n"
            ".control\nop\nlet gm = @n.xm.n" + model + "[gm]\nprint gm\n"
            "noise v(out) vg dec 2 1e9 1e10\nsetplot noise1\n"
            "let sid = onoise_spectrum[1]^2\nprint sid\n.endc\n.end\n")
    noise = simulate(deck, tmp_path)
    gamma = noise["sid"] / (4 * BOLTZMANN * 300.15 * noise["gm"])
    assert found["gamma"] == pytest.approx(gamma, rel=0.05)


def current_gain(model, bias, folder, frequency=None):
    """The frequency of unity current gain, or |h21| times f at the frequency given."""
    sign = 1 if model.endswith("nmos") else -1
    if frequency is None:
        analysis = "ac dec 200 1e8 1e12\nlet gain = mag(i(vd))\nmeas ac crossing when gain=1\n"
    else:
        analysis = (f"ac lin 1 {frequency:g} {frequency:g}\n"
                    f"let product = mag(i(vd)) * {frequency:g}\nprint product\n")
    deck = (head("current gain", TT)
            + f"vg gb 0 {sign * bias['VGS']}\nlg gb g 1\nig 0 g dc 0 ac 1\n"
            + device_lines(model, bias).replace("vg g 0", "* vg g 0")
            + ".control\n" + analysis + ".endc\n.end\n")
    found = simulate(deck, folder)
    return found["crossing"] if frequency is None else found["product"]


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_ft_against_the_current_gain_slope(model, tmp_path):
    # Well below fT the current gain falls as 1/f, and |h21| f extrapolates it to unity.
    ft = excerpt_entry(model)["fT"]
    assert ft == pytest.approx(current_gain(model, BIAS, tmp_path, frequency=ft / 20), rel=0.01)


def test_ft_against_unity_current_gain_shortest_length_pmos(tmp_path):
    crossing = current_gain("sg13_lv_pmos", BIAS, tmp_path)
    assert excerpt_entry("sg13_lv_pmos")["fT"] == pytest.approx(crossing, rel=0.10)


@pytest.mark.xfail(strict=True, reason="listed miss: at L = 0.13 um the capacitive part of the"
                   " drain current (overlap and intrinsic transcapacitance) lifts the unity current"
                   " gain 11.7 % above gm/(2 pi Cgg)")
def test_ft_against_unity_current_gain_shortest_length_nmos(tmp_path):
    crossing = current_gain("sg13_lv_nmos", BIAS, tmp_path)
    assert excerpt_entry("sg13_lv_nmos")["fT"] == pytest.approx(crossing, rel=0.10)


def weak_inversion(table, temp=27.0):
    """n from the subthreshold slope and gamma between each two VGS points where gm/ID is
    within 5 % of its peak (an inversion coefficient below about 0.05), at VDS = 0.6 V and VSB = 0."""
    chosen = np.isclose(table["VDS"], 0.6) & np.isclose(table["VSB"], 0)
    vgs, current, gamma, gmid = (table[name][chosen] for name in ("VGS", "ID/W", "gamma", "gm/ID"))
    order = np.argsort(vgs)
    vgs, current, gamma, gmid = vgs[order], current[order], gamma[order], gmid[order]
    slope = np.diff(np.log(current)) / np.diff(vgs)
    middle = (gamma[:-1] + gamma[1:]) / 2
    weak = gmid >= 0.95 * gmid.max()
    span = weak[:-1] & weak[1:]
    assert span.sum() >= 3, f"{span.sum()} steps in weak inversion"
    return 1 / (slope[span] * thermal_voltage(temp)), middle[span]


def test_gamma_is_half_the_slope_factor_in_weak_inversion_nmos():
    n, gamma = weak_inversion(excerpt("sg13_lv_nmos"))
    assert np.all(np.abs(gamma / (n / 2) - 1) <= 0.20), gamma / (n / 2)


@pytest.mark.xfail(strict=True, reason="listed miss: the kit's pmos model sets the thermal noise"
                   " coefficient FNT = 1.85, and the table gives the model's own Sid, about 1.6"
                   " times n/2 in weak inversion")
def test_gamma_is_half_the_slope_factor_in_weak_inversion_pmos():
    n, gamma = weak_inversion(excerpt("sg13_lv_pmos"))
    assert np.all(np.abs(gamma / (n / 2) - 1) <= 0.20), gamma / (n / 2)


def test_pmos_gamma_over_its_noise_coefficient_in_weak_inversion():
    n, gamma = weak_inversion(excerpt("sg13_lv_pmos"))
    ratio = gamma / noise_coefficient("sg13_lv_pmos") / (n / 2)
    assert np.all(np.abs(ratio - 1) <= 0.20), ratio


def test_noise_coefficients_of_the_kit():
    assert noise_coefficient("sg13_lv_nmos") == 1.0
    assert noise_coefficient("sg13_lv_pmos") == 1.85


def strong_inversion(model):
    table = excerpt(model)
    chosen = (np.isclose(table["VDS"], 0.6) & np.isclose(table["VSB"], 0)
              & (table["gm/ID"] >= 5) & (table["gm/ID"] <= 10))
    assert chosen.sum() >= 3
    return table["gamma"][chosen]


def test_gamma_in_strong_inversion_nmos():
    gamma = strong_inversion("sg13_lv_nmos")
    assert np.all((gamma >= 0.6) & (gamma <= 1.5)), gamma


@pytest.mark.xfail(strict=True, reason="listed miss: with the pmos model's FNT = 1.85, gamma"
                   " reaches 1.58 at gm/ID = 5")
def test_gamma_in_strong_inversion_pmos():
    gamma = strong_inversion("sg13_lv_pmos")
    assert np.all((gamma >= 0.6) & (gamma <= 1.5)), gamma


def test_pmos_gamma_over_its_noise_coefficient_in_strong_inversion():
    gamma = strong_inversion("sg13_lv_pmos") / noise_coefficient("sg13_lv_pmos")
    assert np.all((gamma >= 0.6) & (gamma <= 1.5)), gamma
