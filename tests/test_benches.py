import math

import pytest

from benchrun import ROOT, figure, run_bench

CASES = ROOT / "tests" / "cases"
T0 = 290.0


@pytest.mark.parametrize("temp, expected", [
    # the pad at 290 K: F = 2
    (T0 - 273.15, 10 * math.log10(2)),
    # the pad at 70 C, source at 290 K: F = 1 + 343.15/290
    (70.0, 10 * math.log10(1 + 343.15 / T0)),
])
def test_noise_bench_reads_a_matched_pad(tmp_path, temp, expected):
    output = run_bench("noise.sp", CASES / "pad_3db.sp", tmp_path, temp=temp)
    assert figure(output, "nf_max_db") == pytest.approx(expected, abs=0.05)
    assert figure(output, "nf_300_db") == pytest.approx(expected, abs=0.05)


def test_noise_bench_pad_at_70c_is_not_3db(tmp_path):
    # A bench that held the source at the corner's temperature would read 3.01 dB here.
    output = run_bench("noise.sp", CASES / "pad_3db.sp", tmp_path, temp=70.0)
    assert figure(output, "nf_max_db") > 3.3


def test_ac_bench_reads_a_75_ohm_load(tmp_path):
    output = run_bench("ac.sp", CASES / "load_75.sp", tmp_path)
    assert figure(output, "s11_max_db") == pytest.approx(20 * math.log10(25 / 125), abs=0.05)


def test_ac_bench_gain_and_corner_of_a_known_rc(tmp_path):
    output = run_bench("ac.sp", CASES / "load_75.sp", tmp_path)
    corner = 1 / (2 * math.pi * 1e3 * 0.2e-12)
    gain = 1 / math.sqrt(1 + (250e6 / corner) ** 2)
    assert figure(output, "gain_db") == pytest.approx(20 * math.log10(gain), abs=0.02)
    # 3 dB below the 250 MHz gain, not below the gain at DC
    upper = corner * math.sqrt(2 * (1 + (250e6 / corner) ** 2) - 1)
    assert figure(output, "f3db_mhz") == pytest.approx(upper / 1e6, rel=0.01)


def test_noise_bench_frequency_points_of_a_shunt_rc(tmp_path):
    # F = 1 + RS Rp / |Rp + 1/(j w Cp)|^2, rising with frequency
    def nf_db(frequency):
        reactance = 1 / (2 * math.pi * frequency * 10e-12)
        return 10 * math.log10(1 + 50 * 50 / (50 ** 2 + reactance ** 2))

    output = run_bench("noise.sp", CASES / "shunt_rc.sp", tmp_path, temp=T0 - 273.15)
    assert figure(output, "nf_300_db") == pytest.approx(nf_db(300e6), abs=0.01)
    assert figure(output, "nf_max_db") == pytest.approx(nf_db(600e6), abs=0.01)
