from pathlib import Path

import pytest

import curves
import datasheet_plots
import error_budget

CASES = Path(__file__).resolve().parent / "cases"


def model_text():
    return (CASES / "curves_model.md").read_text()


# TABLE PARSER
def test_a_section_gives_its_rows_as_numbers():
    rows = datasheet_plots.read_section(model_text(), *datasheet_plots.LIGHT)
    assert len(rows) == 4
    assert rows[0] == {"iph_a": 2e-11, "bandwidth_hz": 5000.0, "latency_us": 180.0}
    assert rows[2]["bandwidth_hz"] == pytest.approx(5.2e5)


def test_each_section_keeps_its_own_table():
    events = datasheet_plots.read_section(model_text(), *datasheet_plots.EVENTS)
    assert [row["frequency_hz"] for row in events] == [1, 100, 1000, 1e4, 1e5]
    assert events[3]["on_2n"] == 3 and events[3]["off_20p"] == 0


def test_a_missing_section_fails():
    text = model_text().replace("## Events per cycle", "## Events")
    with pytest.raises(datasheet_plots.TableError, match="Events per cycle"):
        datasheet_plots.read_section(text, *datasheet_plots.EVENTS)


def test_a_garbled_cell_fails():
    text = model_text().replace("| 2e-10 | 48000 |", "| 2e-10 | 48OOO |")
    with pytest.raises(datasheet_plots.TableError, match="bandwidth_hz"):
        datasheet_plots.read_section(text, *datasheet_plots.LIGHT)


def test_a_short_row_fails():
    text = model_text().replace("| 1000 | 2 | 2 | 4 | 4 | 4 | 4 |", "| 1000 | 2 | 2 | 4 | 4 | 4 |")
    with pytest.raises(datasheet_plots.TableError, match="cells"):
        datasheet_plots.read_section(text, *datasheet_plots.EVENTS)


def test_other_columns_fail():
    text = model_text().replace("| iph_a | bandwidth_hz | latency_us |", "| iph_a | latency_us | bandwidth_hz |")
    with pytest.raises(datasheet_plots.TableError, match="columns"):
        datasheet_plots.read_section(text, *datasheet_plots.LIGHT)


def test_a_section_without_rows_fails():
    text = "## Noise spectrum\n\n| frequency_hz | density_per_rthz |\n|---|---|\n\n## Threshold samples\n"
    with pytest.raises(datasheet_plots.TableError, match="no table"):
        datasheet_plots.read_section(text, *datasheet_plots.NOISE)


# PLOTS
def test_every_plot_is_written_small(tmp_path):
    datasheet_plots.main(["--curves", str(CASES / "curves_transistors.md"), "--model", str(CASES / "curves_model.md"),
                          "--out", str(tmp_path)])
    names = ["bandwidth_latency.png", "events_per_cycle.png", "noise_spectrum.png", "threshold_histogram.png"]
    for name in names:
        data = (tmp_path / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert len(data) < 60_000


def test_a_missing_model_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        datasheet_plots.main(["--curves", str(CASES / "curves_transistors.md"), "--model", str(tmp_path / "none.md"),
                              "--out", str(tmp_path)])
    assert not list(tmp_path.glob("*.png"))


def test_a_missing_curves_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no such file"):
        datasheet_plots.main(["--curves", str(tmp_path / "none.md"), "--out", str(tmp_path)])
    assert not list(tmp_path.glob("*.png"))


# CURVES
def spectrum_figures():
    log = CASES / "curves_spectrum.log"
    return error_budget.read_figures(log.read_text(), str(log))


def test_spectrum_points_pair_frequency_and_density():
    points = curves.read_spectrum(spectrum_figures(), "case")
    assert points == [(1.0, 2.5e-5), (1000.0, 1.1e-5), (1e6, 3e-6)]


def test_a_spectrum_with_a_gap_fails():
    figures = spectrum_figures()
    del figures["frequency_1"]
    with pytest.raises(curves.CurveError, match="numbered"):
        curves.read_spectrum(figures, "case")


def test_a_spectrum_short_of_one_megahertz_fails():
    figures = spectrum_figures()
    figures["frequency_2"] = 1e5
    with pytest.raises(curves.CurveError, match="not 1 to 1e"):
        curves.read_spectrum(figures, "case")


def test_a_density_without_its_frequency_pair_fails():
    figures = spectrum_figures()
    del figures["density_2"]
    with pytest.raises(curves.CurveError, match="no density_2"):
        curves.read_spectrum(figures, "case")


def test_currents_carry_their_prefix():
    assert curves.amps("200p") == pytest.approx(2e-10)
    assert curves.amps("20n") == pytest.approx(2e-8)
    with pytest.raises(curves.CurveError):
        curves.amps("p")


def test_light_rows_come_dimmest_first(tmp_path):
    for bench, figure, values in (("budget_bandwidth", "bandwidth_hz", ("5.47e+05", "5280")),
                                  ("budget_latency", "latency_us", ("2.5", "150.5"))):
        for current, value in zip(("2n", "20p"), values):
            run = tmp_path / "spec" / bench / f"tt_iph_{current}"
            run.mkdir(parents=True)
            run.joinpath("run.log").write_text(f"{figure} = {value}\n")
    rows, _ = curves.read_light(tmp_path, "tt", ["2n", "20p"])
    assert rows == [(2e-11, 5280.0, 150.5), (2e-9, 5.47e5, 2.5)]

    (tmp_path / "spec" / "budget_latency" / "tt_iph_20p" / "run.log").write_text("latency_us = 10000\n")
    with pytest.raises(curves.CurveError, match="void"):
        curves.read_light(tmp_path, "tt", ["2n", "20p"])
