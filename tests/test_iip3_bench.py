import math
import os
import subprocess
import sys

import numpy as np
import pytest

from benchrun import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import iip3  # noqa: E402

CASES = ROOT / "tests" / "cases"
DECK = (ROOT / "benches" / "iip3.sp").read_text()
# the cubic's IIP3 by hand (tests/cases/cubic_lna.sp)
CUBIC_IIP3_DBM = -10.0


def run_deck(folder, text, cell=CASES / "cubic_lna.sp"):
    """The deck as signoff runs it (a header, the cell, the deck's lines), then the post script."""
    lines = text.splitlines()
    deck = "\n".join([lines[0], ".temp 27", ".param vdd=1.2", f".include {cell}"] + lines[1:])
    (folder / "iip3.sp").write_text(deck + "\n")
    run = subprocess.run(["ngspice", "-b", "iip3.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return subprocess.run([sys.executable, str(ROOT / "benches" / "iip3.py")], cwd=ROOT,
                          capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def printed(run):
    assert run.returncode == 0, run.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in run.stdout.splitlines()}


def edited(old, new):
    assert DECK.count(old) == 1, old
    return DECK.replace(old, new)


# the deck and the script on a cubic known by hand

def test_the_cubic_reads_its_iip3(tmp_path):
    figures = printed(run_deck(tmp_path, DECK))
    assert figures["iip3_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=0.5)
    assert figures["pin_dbm"] == pytest.approx(-40, abs=0.01)


def test_six_db_more_input_moves_the_products_by_18_db(tmp_path):
    low, high = tmp_path / "low", tmp_path / "high"
    low.mkdir()
    high.mkdir()
    at_40 = printed(run_deck(low, DECK))
    at_34 = printed(run_deck(high, edited(".param pin_dbm=-40", ".param pin_dbm=-34")))
    assert at_34["p3_dbm"] - at_40["p3_dbm"] == pytest.approx(18, abs=1)
    assert at_34["p1_dbm"] - at_40["p1_dbm"] == pytest.approx(6, abs=0.1)
    assert at_34["iip3_dbm"] == pytest.approx(at_40["iip3_dbm"], abs=0.1)


def test_a_missing_tone_fails(tmp_path):
    run = run_deck(tmp_path, edited("sin(0 {tone} 255meg)", "sin(0 0 255meg)"))
    assert run.returncode != 0
    assert "no tone at 255 MHz" in run.stderr


def test_a_record_shorter_than_the_tone_period_fails(tmp_path):
    # 150 ns covers one period of the 10 MHz beat but not the 200 ns of the four frequencies
    run = run_deck(tmp_path, edited("tran 50p 220n 20n 50p", "tran 50p 170n 20n 50p"))
    assert run.returncode != 0
    assert "shorter than one 200 ns period" in run.stderr


def test_a_garbled_raw_file_fails(tmp_path):
    (tmp_path / "iip3.raw").write_text("Title: iip3\nNo. Variables: four\n")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "iip3.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=60,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert run.returncode != 0
    assert "iip3.py:" in run.stderr


def test_a_missing_raw_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "iip3.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=60,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert run.returncode != 0
    assert "wrote no" in run.stderr


# the script on waves made here

STEP = 20e-12


def two_tones(periods=1, a1=4.0, a3=533.3333333, tone=2 * 0.1 * 10 ** (-15 / 10), upper=1.0):
    """Source, pin and output of the cubic over whole periods plus a closing point."""
    time = np.arange(round(periods * iip3.PERIOD / STEP) + 1) * STEP
    source = tone * (np.sin(2 * np.pi * iip3.F1 * time) + upper * np.sin(2 * np.pi * iip3.F2 * time))
    pin = source / 2
    return time, source, pin, a1 * pin - a3 * pin ** 3


def test_the_cubic_by_hand_without_ngspice():
    # a source peak of 2 x 0.1 V x 10^(-15/20) puts each tone 30 dB below IIP3, at -40 dBm
    figures = iip3.figures(*two_tones())
    assert figures["pin_dbm"] == pytest.approx(-40, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=0.05)


@pytest.mark.parametrize("lower, upper", [(1e-5, 2e-5), (2e-5, 1e-5)])
def test_the_larger_product_sets_the_figure_on_either_side(lower, upper):
    # products 6 dB apart: the larger one gives the lower IIP3, 3 dB below the other side's
    time, source, pin, _ = two_tones()
    out = 4 * pin
    for frequency, amplitude in ((iip3.LOWER_IM3, lower), (iip3.UPPER_IM3, upper)):
        out = out + amplitude * np.sin(2 * np.pi * frequency * time)
    fundamental = 4 * 2 * 0.1 * 10 ** (-15 / 10) / 2
    expected = -40 + 20 * math.log10(fundamental / max(lower, upper)) / 2
    figures = iip3.figures(time, source, pin, out)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert figures["p3_dbm"] == pytest.approx(
        10 * math.log10(max(lower, upper) ** 2 / 100 / 1e-3), abs=0.01)


def test_the_last_whole_periods_are_taken():
    time, source, pin, out = two_tones(periods=2.5)
    step, waves = iip3.last_periods(time, dict(out=out))
    assert len(waves["out"]) == round(2 * iip3.PERIOD / STEP)
    assert waves["out"][-1] == out[-2]


def test_a_record_of_one_beat_period_fails():
    time, source, pin, out = two_tones(periods=0.5)
    with pytest.raises(iip3.BenchError, match="shorter than one 200 ns period"):
        iip3.figures(time, source, pin, out)


def test_a_step_that_does_not_divide_the_period_fails():
    time = np.arange(0, 401e-9, 30e-12)
    wave = np.sin(2 * np.pi * iip3.F1 * time)
    with pytest.raises(iip3.BenchError, match="does not divide"):
        iip3.figures(time, wave, wave, wave)


def test_an_uneven_step_fails():
    time, source, pin, out = two_tones()
    time = time.copy()
    time[5] += STEP / 3
    with pytest.raises(iip3.BenchError, match="not uniform"):
        iip3.figures(time, source, pin, out)


def test_a_product_in_the_floor_is_undecided():
    # a linear block has no third-order product above the spectrum's floor
    time, source, pin, _ = two_tones()
    rng = np.random.default_rng(1)
    out = 4 * pin + 1e-9 * rng.standard_normal(len(time))
    with pytest.raises(iip3.BenchError, match="undecided"):
        iip3.figures(time, source, pin, out)


@pytest.mark.parametrize("balance_db", [0.9, 1.1])
def test_a_tone_just_either_side_of_the_balance_limit(balance_db):
    time, source, pin, out = two_tones(upper=10 ** (-balance_db / 20))
    if balance_db < iip3.TONE_BALANCE_DB:
        assert math.isfinite(iip3.figures(time, source, pin, out)["iip3_dbm"])
    else:
        with pytest.raises(iip3.BenchError, match="no tone at 255 MHz in v\\(src\\)"):
            iip3.figures(time, source, pin, out)


@pytest.mark.parametrize("margin_db", [19.0, 21.0])
def test_a_product_just_either_side_of_the_floor_margin(margin_db):
    # every bin from 1 GHz up at one amplitude sets the floor's median exactly
    time, source, pin, _ = two_tones()
    floor = 1e-7
    bins = np.arange(200, round(iip3.PERIOD / STEP) // 2)
    out = 4 * pin + floor * np.cos(2 * np.pi * 5e6 * np.outer(time, bins)).sum(axis=1)
    product = floor * 10 ** (margin_db / 20)
    for frequency in (iip3.LOWER_IM3, iip3.UPPER_IM3):
        out = out + product * np.sin(2 * np.pi * frequency * time)
    if margin_db > iip3.FLOOR_MARGIN_DB:
        assert math.isfinite(iip3.figures(time, source, pin, out)["iip3_dbm"])
    else:
        with pytest.raises(iip3.BenchError, match="undecided"):
            iip3.figures(time, source, pin, out)
