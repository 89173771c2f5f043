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
def test_the_burst_row_copies_every_pin_once_at_each_other_place():
    lines = array_rows.burst_row()
    others = [position for position in range(1, 66) if position not in (33, 34, 35)]
    for line in array_rows.LINES:
        for kind in "ftrg":
            copies = [text.split() for text in lines if text.startswith(f"{kind}copy_{line}_")]
            assert sorted(int(row[0].rsplit("_", 1)[1]) for row in copies) == others
        parts = {text.split()[0]: text.split()[1:] for text in lines if text.endswith(f"_{line}_1")
                 or f"copy_{line}_1 " in text}
        assert parts[f"fcopy_{line}_1"] == [f"{line}_1", "0", f"vtwin_on_{line}", "1"]
        draw = "{1/rail_gain}" if line in ("vdd", "vss") else "1"
        assert parts[f"gcopy_{line}_1"] == [f"{line}_1", "0", f"delayed_{line}_1", "0", draw]
        assert parts[f"rcopy_{line}_1"] == [f"delayed_{line}_1", "0", "1k"]


def test_the_burst_row_delays_each_copy_by_its_turn():
    lines = array_rows.burst_row()
    delays = {}
    for text in lines:
        if text.startswith("tcopy_vss_"):
            name, source, _, delayed, _, impedance, delay = text.split()
            assert delayed == "delayed_" + name[len("tcopy_"):] and impedance == "z0=1k"
            delays[int(name.rsplit("_", 1)[1])] = (source, int(delay.split("=")[1].strip("{}").split("*")[0]))
    assert delays[1] == ("drive_on_vss", 1) and delays[2] == ("drive_off_vss", 1)
    assert delays[37] == ("drive_on_vss", 17) and delays[38] == ("drive_off_vss", 18)
    assert delays[65] == ("drive_on_vss", 31) and delays[64] == ("drive_off_vss", 31)
    for group in ("on", "off"):
        assert sorted(turn for source, turn in delays.values() if source == f"drive_{group}_vss") == list(range(1, 32))


def test_the_burst_row_senses_the_served_pixel_against_its_hidden_twin():
    lines = array_rows.burst_row()
    elements = {text.split()[0]: text.split()[1:] for text in lines if text[0] in "vfhrce" and "copy" not in text}
    assert lines[0] == ".param rail_gain=0.01"
    for group, position in (("on", 35), ("off", 34)):
        for line in array_rows.LINES:
            tap, name = f"{line}_{position}", f"{group}_{line}"
            gain, negative = ("{rail_gain}", "{-rail_gain}") if line in ("vdd", "vss") else ("1", "-1")
            assert elements[f"vsense_{name}"] == [tap, f"burst_{name}", "0"]
            assert elements[f"vtwin_{name}"] == [tap, f"twin_{name}", "0"]
            assert elements[f"ftwin_{name}"] == [tap, "0", f"vtwin_{name}", "-1"]
            assert elements[f"hsense_{name}"] == [f"echo_{name}", f"served_{name}", f"vsense_{name}", gain]
            assert elements[f"htwin_{name}"] == [f"served_{name}", "0", f"vtwin_{name}", negative]
            assert elements[f"rfirst_{name}"] == [f"echo_{name}", f"first_{name}", "1k"]
            assert elements[f"cfirst_{name}"] == [f"first_{name}", "0", "150p"]
            assert elements[f"rsecond_{name}"] == [f"first_{name}", f"second_{name}", "1k"]
            assert elements[f"csecond_{name}"] == [f"second_{name}", "0", "150p"]
            assert elements[f"edrive_{name}"] == [f"drive_{name}", "0", f"second_{name}", "0", "1"]
    sources = {text.split()[1] for text in lines if text.startswith("tcopy_")}
    copied = {text.split()[3] for text in lines if text.startswith("fcopy_")}
    assert sources == {f"drive_{group}_{line}" for group in ("on", "off") for line in array_rows.LINES}
    assert copied == {f"vtwin_{group}_{line}" for group in ("on", "off") for line in array_rows.LINES}
    assert not any(f"_{array_rows.BURST_QUIET} " in text for text in lines if not text.startswith("r"))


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


def test_the_script_stops_on_a_missing_folder(tmp_path, capsys):
    with pytest.raises(SystemExit):
        array_rows.main(["--out", str(tmp_path / "missing")])
    assert "no folder" in capsys.readouterr().err
    assert not (tmp_path / "missing").exists()
