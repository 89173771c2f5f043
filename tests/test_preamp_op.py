import argparse

import pytest

import preamp_op

TEMPLATE = "preamp op\n.param iph=2n vadc1=2.0 vadc2=0.9\n.include benches/periphery.spice\n.end\n"


def good_figures(**changes):
    figures = {"vadc1_v": 2.0, "vadc2_v": 0.9, "sf1_na": 100.0, "stage1_na": 280.0, "sf2_na": 100.0, "stage2_na": 280.0,
               "g_pre": 8.1, "g_darker": 8.9, "g_brighter": 7.3, "vo1_error_mv": 0.0, "vo_error_mv": 0.0}
    figures.update({f"margin_mv_{device}": 400.0 for device in preamp_op.DEVICES})
    figures.update(changes)
    return figures


# CURRENTS ON THE COMMAND LINE
def test_parse_current_scales_prefixes():
    assert preamp_op.parse_current("2n") == pytest.approx(2e-9)
    assert preamp_op.parse_current("200p") == pytest.approx(200e-12)


@pytest.mark.parametrize("text", ["2", "2x", "", "abc", "1u"])
def test_parse_current_rejects_bad_or_out_of_range_text(text):
    with pytest.raises(argparse.ArgumentTypeError):
        preamp_op.parse_current(text)


# SEARCH
def test_solve_finds_a_known_root():
    assert preamp_op.solve(lambda volts: (volts - 1.234) * 1000, 0.5, 3.0) == pytest.approx(1.234, abs=1e-4)


def test_solve_works_for_a_falling_error():
    assert preamp_op.solve(lambda volts: (2.0 - volts) * 1000, 0.5, 3.0) == pytest.approx(2.0, abs=1e-4)


def test_solve_without_a_crossing_fails():
    with pytest.raises(preamp_op.SearchError):
        preamp_op.solve(lambda volts: volts * 1000 + 5, 0.5, 3.0)


# DECK
def test_deck_text_sets_the_sources_and_the_corner():
    text = preamp_op.deck_text(TEMPLATE, "ss_cold", 2e-9, 1.8, 0.95)
    assert ".param iph=2e-09 vadc1=1.800000 vadc2=0.950000" in text
    assert "mos_ss" in text and ".param vdd=3.0" in text
    assert str(preamp_op.ROOT / "benches/periphery.spice") in text


def test_deck_without_its_parameter_line_fails():
    with pytest.raises(SystemExit):
        preamp_op.deck_text("preamp op\n.end\n", "tt", 2e-9, 2.0, 0.9)


# TABLE
def test_table_marks_a_current_out_of_budget():
    rows, broken = preamp_op.table({"tt": good_figures(stage1_na=380.0)}, ["tt"])
    assert broken == ["stage 1 current (nA) at tt"]
    assert any("380.0*" in row for row in rows)


def test_table_marks_only_the_worse_corner_in_either_order():
    results = {"tt": good_figures(g_pre=8.1), "ff_hot": good_figures(g_pre=6.5)}
    for corners in (["tt", "ff_hot"], ["ff_hot", "tt"]):
        _, broken = preamp_op.table(results, corners)
        assert broken == ["G_pre at the mean at ff_hot"]


def test_table_holds_margins_only_at_the_cold_corner():
    results = {"tt": good_figures(margin_mv_driver1=50.0), "ss_cold": good_figures(margin_mv_driver1=50.0)}
    _, broken = preamp_op.table(results, ["tt", "ss_cold"])
    assert broken == ["margin driver1 (mV) at ss_cold"]


def test_table_shows_a_missing_corner_as_a_dash():
    rows, broken = preamp_op.table({}, ["tt"])
    assert broken == []
    assert rows[1].rstrip().endswith("-")
