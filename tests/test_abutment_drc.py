from pathlib import Path

import pytest

import abutment_drc

CASES = Path(__file__).resolve().parent / "cases"


def test_a_clean_report_has_no_violations():
    assert abutment_drc.violations((CASES / "abutment_clean.lyrdb").read_text()) == {}


def test_violations_are_counted_by_rule():
    found = abutment_drc.violations((CASES / "abutment_three.lyrdb").read_text())
    assert found == {"M2.b": 2, "TM2.b": 1}


@pytest.mark.parametrize("name", ["abutment_garbled.lyrdb", "abutment_unnamed.lyrdb"])
def test_a_broken_report_fails(name):
    with pytest.raises(abutment_drc.ReportError):
        abutment_drc.violations((CASES / name).read_text())


def test_a_report_without_items_fails():
    with pytest.raises(abutment_drc.ReportError):
        abutment_drc.violations("<report-database><categories/></report-database>")
