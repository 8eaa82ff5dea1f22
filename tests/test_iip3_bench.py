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
    lower_iip3, upper_iip3 = (-40 + 20 * math.log10(fundamental / product) / 2
                              for product in (lower, upper))
    figures = iip3.figures(time, source, pin, out)
    assert figures["iip3_lower_dbm"] == pytest.approx(lower_iip3, abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(upper_iip3, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(min(lower_iip3, upper_iip3), abs=0.01)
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


@pytest.mark.parametrize("wave", [1, 2, 3])
def test_a_point_that_is_not_a_number_fails(wave):
    waves = [np.array(each) for each in two_tones()]
    waves[wave][100] = np.nan
    with pytest.raises(iip3.BenchError, match="not a finite number"):
        iip3.figures(*waves)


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


# the 200 ns record's bins are 5 MHz apart
BIN = 5e6


def linear_with_products(lines, product=1e-5):
    """A linear block's waves with both third-order products at one amplitude, and a line on each
    bin of the 200 ns record given in lines, that many dB below the products."""
    time, source, pin, _ = two_tones()
    out = 4 * pin
    for frequency in (iip3.LOWER_IM3, iip3.UPPER_IM3):
        out = out + product * np.sin(2 * np.pi * frequency * time)
    for index, below_db in lines.items():
        out = out + product * 10 ** (-below_db / 20) * np.cos(2 * np.pi * index * BIN * time)
    return time, source, pin, out


@pytest.mark.parametrize("lower_db, upper_db", [(19, 30), (30, 19), (21, 30), (30, 21)])
def test_a_line_near_the_products_just_either_side_of_the_floor_margin(lower_db, upper_db):
    # bins 44 and 56, three bins out from the products, are the nearest that the floor reads
    waves = linear_with_products({44: lower_db, 56: upper_db})
    if min(lower_db, upper_db) > iip3.FLOOR_MARGIN_DB:
        figures = iip3.figures(*waves)
        assert figures["floor_margin_db"] == pytest.approx(min(lower_db, upper_db), abs=0.01)
    else:
        with pytest.raises(iip3.BenchError, match="undecided"):
            iip3.figures(*waves)


@pytest.mark.parametrize("index, read", [(36, False), (37, True), (44, True), (45, False),
                                         (50, False), (55, False), (56, True), (63, True),
                                         (64, False)])
def test_the_floor_reads_the_bins_near_the_products_only(index, read):
    # A line 16 dB below the products fails where the floor reads its bin. Where it does not, the
    # window puts half of it into each next bin, 22 dB below, which passes.
    waves = linear_with_products({index: 16})
    if read:
        with pytest.raises(iip3.BenchError, match="undecided"):
            iip3.figures(*waves)
    else:
        assert iip3.figures(*waves)["floor_margin_db"] > 16 + 6.02 - 0.01


# the tt record of the extracted block drifts by about 60 uV over its 200 ns
DRIFTS = dict(ramp=lambda time: 100e-6 * (time - time[0]) / (time[-1] - time[0]),
              decaying_step=lambda time: 200e-6 * np.exp(-(time - time[0]) / 200e-9))


@pytest.mark.parametrize("drift", DRIFTS)
def test_a_drift_of_the_output_leaves_both_sides_alike(drift):
    time, source, pin, out = two_tones()
    clean = iip3.figures(time, source, pin, out)
    figures = iip3.figures(time, source, pin, out + DRIFTS[drift](time))
    assert figures["iip3_dbm"] == pytest.approx(clean["iip3_dbm"], abs=0.1)
    assert figures["iip3_lower_dbm"] == pytest.approx(figures["iip3_upper_dbm"], abs=0.1)


@pytest.mark.parametrize("jump", [0.0, 300e-6])
def test_the_clean_cubic_clears_the_floor_and_a_jump_in_the_record_does_not(jump):
    # A jump half-way through the record is not periodic over it, and no window takes its leakage
    # out of the bins near the products.
    time, source, pin, out = two_tones()
    out = out + jump * (time >= time[len(time) // 2])
    if jump == 0:
        assert iip3.figures(time, source, pin, out)["floor_margin_db"] > 100
    else:
        with pytest.raises(iip3.BenchError, match="undecided"):
            iip3.figures(time, source, pin, out)
