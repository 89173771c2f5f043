import pytest

import datasheet_table
from conftest import ROOT

CASE = ROOT / "tests/cases/datasheet_values.csv"


@pytest.fixture
def entries(monkeypatch):
    monkeypatch.setattr(datasheet_table, "ENTRIES", [
        ("Gain", "gain_2n", "V/V", "extracted core"),
        ("Sigma", "threshold_sigma_on", "", "extracted core"),
        ("Peaking", "photoreceptor_peaking", "dB", "extracted leaves"),
    ])


def row_of(text, parameter):
    return [cell.strip() for cell in next(line for line in text.splitlines() if line.startswith(f"| {parameter} |")).split("|")[1:-1]]


def test_min_typ_max_of_a_row(entries):
    text = datasheet_table.table(datasheet_table.read_values(CASE), None, "run A")
    assert row_of(text, "Gain") == ["Gain", "62.4", "64.2", "65.4", "V/V", "extracted core, run A"]
    assert row_of(text, "Sigma")[1:4] == ["0.0068", "0.0068", "0.0068"]


def test_typical_points_that_differ_give_a_range(entries):
    text = datasheet_table.table(datasheet_table.read_values(CASE), None, "run A")
    assert row_of(text, "Peaking")[1:4] == ["0", "0 to 0.21", "0.38"]


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_do_not_depend_on_order(tmp_path, order):
    lines = ["row,where,value", "gain_2n,ss_cold,50.5", "gain_2n,tt,60", "gain_2n,ff_hot,70.25"]
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0]] + lines[1:][::order]) + "\n")
    low, typical, high = datasheet_table.spread(datasheet_table.read_values(path)["gain_2n"])
    assert (low, typical, high) == (50.5, [60.0], 70.25)


def test_missing_row_fails(entries, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ngain_2n,tt,64\n")
    with pytest.raises(datasheet_table.TableError, match="threshold_sigma_on"):
        datasheet_table.table(datasheet_table.read_values(path), None, "run A")


@pytest.mark.parametrize("body", ["row,where,value\ngain_2n,tt,sixty\n", "row,where,value\ngain_2n,tt,nan\n",
                                  "name,corner,value\ngain_2n,tt,64\n"])
def test_garbled_values_fail(tmp_path, body):
    path = tmp_path / "values.csv"
    path.write_text(body)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="no such"):
        datasheet_table.read_values(tmp_path / "values.csv")


def test_splice_replaces_only_the_table():
    begin, end = datasheet_table.MARKERS["electrical"]
    body = datasheet_table.splice(f"# Head\n\n{begin}\nold\n{end}\n\nTail\n", "electrical", "| new |")
    assert "old" not in body and "| new |" in body and body.startswith("# Head") and body.endswith("Tail\n")


def test_splice_without_markers_fails():
    with pytest.raises(datasheet_table.TableError, match="markers"):
        datasheet_table.splice("# Head\n", "loops", "| new |")


def write_log(run, bench, where, text, name="run.log"):
    folder = run / "spec" / bench / where
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_bench_figure_read_from_each_log(tmp_path):
    write_log(tmp_path, "fanout", "tt", "pixels 1: error1_mv 0.2\nvadc1_ua_per_pixel = 0.34\n")
    write_log(tmp_path, "fanout", "ff_hot", "vadc1_ua_per_pixel = 0.32\n")
    points = datasheet_table.read_figures(tmp_path, "fanout", "vadc1_ua_per_pixel")
    assert sorted(points) == [("ff_hot", 0.32), ("tt", 0.34)]


@pytest.mark.parametrize("text", ["vadc1_ua_per_pixel = lots\n", "no figure here\n",
                                  "vadc1_ua_per_pixel = 0.3\nvadc1_ua_per_pixel = 0.4\n"])
def test_garbled_or_missing_figure_fails(tmp_path, text):
    write_log(tmp_path, "fanout", "tt", text)
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_figures(tmp_path, "fanout", "vadc1_ua_per_pixel")


def test_command_bench_figure_read_from_its_command_log(tmp_path):
    write_log(tmp_path, "event_charge", "tt", "refractory_us = 4.87\n", name="command.log")
    write_log(tmp_path, "event_charge", "ss_hot", "refractory_us = 4.67\n", name="command.log")
    points = datasheet_table.read_figures(tmp_path, "event_charge", "refractory_us")
    assert sorted(points) == [("ss_hot", 4.67), ("tt", 4.87)]


def test_bench_without_logs_fails(tmp_path):
    with pytest.raises(datasheet_table.TableError, match="no run logs"):
        datasheet_table.read_figures(tmp_path, "fanout", "vadc1_ua_per_pixel")


@pytest.mark.parametrize("order", [1, -1])
def test_loop_table_takes_each_corners_worst(monkeypatch, order):
    monkeypatch.setattr(datasheet_table, "CORNERS", ["tt", "ss_cold"])
    monkeypatch.setattr(datasheet_table, "LOOPS", [("Loop", "margin", "peaking")])
    margins = [("tt iph=20p", 89.0), ("tt iph=20n", 60.5), ("ss_cold iph=20n", 58.7), ("ss_cold iph=20p", 88.0)]
    peakings = [("tt iph=20p", -0.001), ("tt iph=20n", 0.21), ("ss_cold iph=20n", 0.38), ("ss_cold iph=20p", 0.0)]
    values = {"margin": margins[::order], "peaking": peakings[::order]}
    text = datasheet_table.loop_table(values, "run A")
    assert "| Loop | 60 deg, 0.21 dB | 59 deg, 0.38 dB |" in text


def test_loop_table_needs_every_corner(monkeypatch):
    monkeypatch.setattr(datasheet_table, "CORNERS", ["tt", "ff_hot"])
    monkeypatch.setattr(datasheet_table, "LOOPS", [("Loop", "margin", "peaking")])
    values = {"margin": [("tt", 60.0)], "peaking": [("tt", 0.1)]}
    with pytest.raises(datasheet_table.TableError, match="ff_hot"):
        datasheet_table.loop_table(values, "run A")


def test_command_leaves_the_document_alone_on_bad_input(tmp_path):
    document = tmp_path / "datasheet.md"
    begin, end = datasheet_table.MARKERS["electrical"]
    original = f"{begin}\nold\n{end}\n"
    document.write_text(original)
    with pytest.raises(SystemExit):
        datasheet_table.main([str(tmp_path / "missing"), "--name", "run A", "--document", str(document)])
    assert document.read_text() == original
