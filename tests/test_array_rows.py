import re
from pathlib import Path

import pytest

import array_rows

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def resistors(lines, line):
    return [text.split() for text in lines if re.match(rf"r{line}_\d+ ", text)]


# LADDERS
def test_a_ladder_has_half_pitches_at_both_edges_and_whole_ones_between():
    ladder = resistors(array_rows.ladders(4), "vss")
    assert [row[1:] for row in ladder] == [
        ["vss", "vss_1", "{r_vss/2}"], ["vss_1", "vss_2", "{r_vss}"], ["vss_2", "vss_3", "{r_vss}"],
        ["vss_3", "vss_4", "{r_vss}"], ["vss_4", "vss", "{r_vss/2}"]]


def test_every_line_gets_its_own_ladder_and_prefix():
    lines = array_rows.ladders(3, prefix="full_")
    assert len(lines) == 4 * len(array_rows.LINES)
    assert all(" full_" in text for text in lines)


# ROWS
def test_the_burst_row_serves_each_pixel_once_and_leaves_the_quiet_place_open():
    sites = [text for text in array_rows.burst_row() if text.startswith("xburst")]
    slots = sorted(int(re.search(r"slot=(\d+)", text).group(1)) for text in sites)
    assert slots == list(range(64))
    assert not any(text.startswith(f"xburst{array_rows.BURST_QUIET} ") for text in sites)
    contrasts = [float(re.search(r"contrast=(\S+)", text).group(1)) for text in sites]
    assert contrasts.count(0.5) == 32 and contrasts.count(-0.5) == 32


def test_the_lumped_row_copies_every_pin_at_62_places():
    lines = array_rows.lumped_row()
    for line in array_rows.LINES:
        copies = [text.split() for text in lines if text.startswith(f"fcopy_{line}_")]
        assert len(copies) == 62
        assert {row[3] for row in copies} == {f"vsense_{line}"} and {row[4] for row in copies} == {"1"}
        places = {int(row[1].rsplit("_", 1)[1]) for row in copies}
        assert places.isdisjoint({array_rows.SPAN_QUIET, array_rows.SPAN_NEIGHBOUR})
        sense = [text for text in lines if text.startswith(f"vsense_{line} ")]
        assert sense == [f"vsense_{line} {line}_{array_rows.SPAN_NEIGHBOUR} neighbour_{line} 0"]


def test_the_full_row_has_63_neighbours_of_its_own():
    sites = [text for text in array_rows.full_row() if text.startswith("xfull_neighbour")]
    assert len(sites) == 63
    assert all("held_site" in text for text in sites)


@pytest.mark.parametrize("name", sorted(array_rows.ROWS))
def test_the_committed_rows_are_what_the_script_writes(name):
    assert (BENCHES / name).read_text() == array_rows.text(array_rows.ROWS[name])
