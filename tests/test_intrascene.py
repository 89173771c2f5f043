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
def sim_text():
    return (CASES / "intrascene_sim.txt").read_text()


def test_values_are_keyed_by_corner_and_both_currents():
    points = intrascene.read_values(sim_text())
    assert points[("tt", 2e-10, 2e-9)] == {"threshold_on": 0.17, "threshold_off": 0.16}
    assert points[("tt", 2e-8, 2e-9)]["threshold_off"] == pytest.approx(0.33)
    assert len(points) == 5


def test_a_void_run_is_kept_without_values():
    assert intrascene.read_values(sim_text())[("tt", 6e-11, 2e-9)] == {}


def test_output_without_any_run_fails():
    with pytest.raises(intrascene.SweepError):
        intrascene.read_values("Not a sign-off.\n")


def test_a_garbled_value_fails():
    with pytest.raises(intrascene.SweepError):
        intrascene.read_values(sim_text().replace("theta_on=0.17", "theta_on=0.1x"))


def test_a_run_with_one_threshold_fails():
    with pytest.raises(intrascene.SweepError):
        intrascene.read_values(sim_text().replace(", theta_off=0.16", ""))


def test_a_point_without_its_mean_fails():
    with pytest.raises(intrascene.SweepError):
        intrascene.read_values(sim_text().replace("iph=2n iph_mean=2n", "iph=2n"))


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
    lines, spans = intrascene.table(intrascene.read_values(sim_text()), ["tt"])
    assert any("60p" in line and "no event (run void)" in line for line in lines)
    # 670p is not in the case, so it counts as void and the span around the mean stops at it.
    assert spans["tt"] == (1.0, 1.0)
