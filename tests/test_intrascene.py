from pathlib import Path

import pytest

import intrascene

CASES = Path(__file__).resolve().parent / "cases"


# CURRENTS
def test_currents_carry_their_prefix():
    assert intrascene.amps("670p") == pytest.approx(6.7e-10)
    assert intrascene.amps("2n") == pytest.approx(2e-9)
    assert intrascene.amps("3e-9") == pytest.approx(3e-9)


def test_a_current_without_a_number_fails():
    with pytest.raises(intrascene.SweepError):
        intrascene.amps("n")


# VALUES
def test_values_are_keyed_by_corner_and_both_currents():
    points = intrascene.read_values((CASES / "intrascene_values.csv").read_text())
    assert points[("tt", 2e-10, 2e-9)] == {"threshold_on": 0.17, "threshold_off": 0.16}
    assert points[("tt", 2e-8, 2e-9)]["threshold_off"] == pytest.approx(0.33)
    assert len(points) == 4


def test_values_without_their_header_fail():
    text = (CASES / "intrascene_values.csv").read_text().split("\n", 1)[1]
    with pytest.raises(intrascene.SweepError):
        intrascene.read_values(text)


def test_a_garbled_value_fails():
    text = (CASES / "intrascene_values.csv").read_text().replace("0.17", "0.1x")
    with pytest.raises(intrascene.SweepError):
        intrascene.read_values(text)


def test_a_point_without_its_mean_fails():
    text = (CASES / "intrascene_values.csv").read_text().replace("iph=2n iph_mean=2n", "iph=2n")
    with pytest.raises(intrascene.SweepError):
        intrascene.read_values(text)


# RANGE
def test_both_thresholds_must_lie_within_range():
    assert intrascene.in_range(0.2, 0.2)
    assert not intrascene.in_range(0.2, 0.33)
    assert not intrascene.in_range(0.33, 0.2)
    assert not intrascene.in_range(0.11, 0.2)
    assert not intrascene.in_range(None, 0.2)


def test_span_grows_from_a_ratio_of_one():
    rows = [(0.01, 0.41, 0.11), (0.1, 0.17, 0.16), (1.0, 0.21, 0.20), (10.0, 0.27, 0.33), (100.0, 0.2, 0.2)]
    assert intrascene.span(rows) == (0.1, 1.0)
    assert intrascene.span(list(reversed(rows))) == (0.1, 1.0)


def test_span_is_none_when_the_mean_itself_fails():
    assert intrascene.span([(0.1, 0.2, 0.2), (1.0, 0.35, 0.2), (10.0, 0.2, 0.2)]) is None


def test_a_void_point_is_listed_as_such():
    points = intrascene.read_values((CASES / "intrascene_values.csv").read_text())
    lines, spans = intrascene.table(points, ["tt"])
    assert any("60p" in line and "no event (run void)" in line for line in lines)
    assert spans["tt"] == (1.0, 1.0)
