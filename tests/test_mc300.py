import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mc300  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "mc300"


def yields(summary):
    return {name: held for name, _, held in summary["yields"]}


# figures

def test_hand_made_set_gives_the_hand_worked_statistic():
    # 3.8, 4.0 and 4.2 dB: mean 4.0, sample sigma sqrt((0.04 + 0 + 0.04) / 2) = 0.2
    summary = mc300.evaluate(CASES / "hand", 3)

    assert summary["mean"] == pytest.approx(4.0, abs=1e-12)
    assert summary["sigma"] == pytest.approx(0.2, abs=1e-12)
    assert summary["high"] == pytest.approx(4.6, abs=1e-12)
    assert summary["low"] == pytest.approx(3.4, abs=1e-12)


def test_the_nominal_run_is_not_a_sample():
    summary = mc300.evaluate(CASES / "hand", 3)

    assert summary["count"] == 3
    assert summary["greatest"] == (4.2, "tt_sample_3")


def test_both_orders_give_the_same_figures():
    forward = mc300.evaluate(CASES / "hand", 3)
    backward = mc300.evaluate(CASES / "hand_reversed", 3)

    for key in ("mean", "sigma", "low", "high"):
        assert forward[key] == pytest.approx(backward[key], abs=1e-12)
    assert forward["least"] == (3.8, "tt_sample_1")
    assert backward["least"] == (3.8, "tt_sample_3")
    assert forward["greatest"] == (4.2, "tt_sample_3")
    assert backward["greatest"] == (4.2, "tt_sample_1")
    assert yields(forward) == yields(backward) == {"noise_figure": 2, "noise_figure_mc": 3}


def test_a_value_at_a_limit_is_held_and_one_just_past_it_is_not():
    # 4.0, 4.001, 4.5 and 4.501 dB
    summary = mc300.evaluate(CASES / "limits", 4)

    assert yields(summary) == {"noise_figure": 1, "noise_figure_mc": 3}
    assert summary["least"] == (4.0, "tt_sample_1")
    assert summary["greatest"] == (4.501, "tt_sample_4")


def test_the_report_gives_every_figure(capsys):
    assert mc300.main([str(CASES / "limits"), "--samples", "4"]) == 0
    text = capsys.readouterr().out

    assert "mean            4.2505 dB" in text
    assert "mean + 3 sigma  5.1165 dB" in text
    assert "least           4 dB (tt_sample_1)" in text
    assert "greatest        4.501 dB (tt_sample_4)" in text
    assert "yield at 4.0 dB (noise_figure): 1 of 4, 25.0 %" in text
    assert "yield at 4.5 dB (noise_figure_mc): 3 of 4, 75.0 %" in text


# inputs that must fail

@pytest.mark.parametrize("case, count, message", [
    ("absent", 3, "does not exist"),
    ("missing_log", 3, r"tt_sample_2/run\.log does not exist"),
    ("missing_values", 3, r"values\.csv does not exist"),
    ("garbled_log", 3, r"tt_sample_2/run\.log:\d+: 'nf_max_db = 4\.0x'"),
    ("garbled_values", 3, r"values\.csv:4: .* is not 'tt, 3sigma of N samples'"),
    ("no_figure", 3, r"tt_sample_2/run\.log prints no line 'nf_max_db = number'"),
    ("hand", 4, "holds 3 samples at tt, not 4"),
    ("hand", 2, "holds 3 samples at tt, not 2"),
    ("other_count", 3, "values.csv gives noise_figure_mc over 4 samples, not 3"),
    ("population_sigma", 3, r"mean - 3 sigma is 3\.4 dB .* but 3\.51010205 dB in values\.csv"),
])
def test_a_bad_folder_fails(case, count, message):
    with pytest.raises(mc300.RunError, match=message):
        mc300.evaluate(CASES / case, count)


def test_a_folder_that_is_no_sim_fails(tmp_path):
    with pytest.raises(mc300.RunError, match="is not a finished signoff sim of the noise bench"):
        mc300.evaluate(tmp_path, 3)


def test_the_command_fails_with_its_message(capsys):
    assert mc300.main([str(CASES / "no_figure"), "--samples", "3"]) == 1
    assert "prints no line 'nf_max_db = number'" in capsys.readouterr().err
