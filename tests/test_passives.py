"""rppd and cap_cmim at a corner, against the kit's sheet values and with failing runs."""

from pathlib import Path

import pytest

from lomnas import passives

STAND_INS = Path(__file__).resolve().parent / "cases" / "ngspice"


def test_typical_values_against_the_kit_sheet():
    # rppd: 260 ohm/sq over w + 6 nm, so about 514 ohm per um at w = 0.5 um; cap_cmim:
    # 1.5 fF/um2, so 1.35 pF for a 30 um unit
    typical = passives.measure("typ", "typ", 27)
    assert typical.ohm_per_um == pytest.approx(260 / 0.506, rel=0.03)
    assert typical.unit_farad == pytest.approx(1.35e-12, rel=0.02)
    assert typical.resistance(100) == pytest.approx(typical.end_ohm + 100 * typical.ohm_per_um)
    assert typical.length(typical.resistance(42.0)) == pytest.approx(42.0)


def test_corner_sections_move_the_values_their_way():
    # the kit's rppd sheet is 234 ohm/sq at bcs and the MIM 0.9 and 1.1 times typical
    best = passives.measure("bcs", "bcs", 27)
    worst = passives.measure("wcs", "wcs", 27)
    typical = passives.measure("typ", "typ", 27)
    assert best.ohm_per_um / typical.ohm_per_um == pytest.approx(234 / 260, rel=0.01)
    assert best.unit_farad / typical.unit_farad == pytest.approx(0.9, rel=0.01)
    assert worst.unit_farad / typical.unit_farad == pytest.approx(1.1, rel=0.01)


def test_unknown_section_fails():
    with pytest.raises(passives.PassiveError, match="'best' is not one of typ, bcs, wcs"):
        passives.measure("best", "typ", 27)


def test_failing_ngspice_fails(tmp_path):
    with pytest.raises(passives.PassiveError, match="unknown subckt"):
        passives.measure("typ", "typ", 27, ngspice=str(STAND_INS / "error.sh"), folder=tmp_path)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(passives.PassiveError, match="no usable short_a"):
        passives.measure("typ", "typ", 27, ngspice=str(STAND_INS / "silent.sh"),
                         folder=tmp_path)


def test_wider_strips_follow_the_kit_formula():
    # rppd is rsh l/(w + 6 nm) + 2 rzspec/w: the resistance per um falls with w + 6 nm and the
    # ends with w, and RF's shortest strip at 2 um is 260 * 0.5/2.006 + 70/2, about 100 ohm
    typical = passives.measure("typ", "typ", 27)
    narrow_end, narrow_per_um = typical.strip(0.5)
    for width in (1.0, 2.0):
        end, per_um = typical.strip(width)
        assert per_um == pytest.approx(narrow_per_um * 0.506 / (width + 0.006), rel=0.02)
        assert end == pytest.approx(narrow_end * 0.5 / width, rel=0.01)
    assert typical.resistance(0.5, 2.0) == pytest.approx(260 * 0.5 / 2.006 + 70 / 2, rel=0.03)
    assert typical.length(typical.resistance(0.87, 1.0), 1.0) == pytest.approx(0.87)


def test_unmeasured_width_fails():
    typical = passives.measure("typ", "typ", 27)
    with pytest.raises(passives.PassiveError, match="rppd at w = 1.5 um was not measured"):
        typical.resistance(1.0, 1.5)
