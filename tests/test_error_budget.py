import math
import shutil
from pathlib import Path

import pytest

import error_budget

CASES = Path(__file__).resolve().parent / "cases"
SWING = 64 * error_budget.BOLTZMANN_OVER_Q * 300.15  # mean total gain of the case, times UT at 27 C


def make_runs(folder):
    """A signoff sim folder with three samples of each bench, and a noise folder beside it."""
    mismatch = folder / "mismatch"
    for line in (CASES / "budget_samples.txt").read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        bench, sample, seed, *figures = line.split()
        run = mismatch / "spec" / bench / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        run.joinpath("run.sp").write_text(f"* run at tt, 3.3 V, 27 C\n.option seed={seed} reltol=1e-4\n.temp 27\n"
                                          ".param vthr=0.330\n")
        cell = "comparator" if bench == "budget_comparators" else "pixel"
        run.joinpath("cells.spice").write_text(f"* The cells of bench {bench}\n* {cell}, extracted by Magic\n")
        measures = "x_on                =  2.087951e-01\n"
        run.joinpath("run.log").write_text(measures + "".join(f"{item.replace('=', ' = ')}\n" for item in figures))
    shutil.copy(CASES / "budget_values.csv", mismatch / "spec" / "values.csv")
    noise = folder / "noise"
    run = noise / "spec" / "noise" / "tt_temp_70.0"
    run.mkdir(parents=True)
    run.joinpath("run.sp").write_text("* run at tt, 3.3 V, 70 C\n.option seed=1\n.temp 70\n")
    run.joinpath("cells.spice").write_text("* The cells of bench noise\n* preamp, extracted by Magic\n")
    shutil.copy(CASES / "budget_noise_values.csv", noise / "spec" / "values.csv")
    return mismatch, noise


def samples_of(mismatch):
    return {bench: error_budget.read_samples(mismatch, bench, "tt", 3) for bench in error_budget.FIGURES}


@pytest.fixture
def runs(tmp_path):
    return make_runs(tmp_path)


def source(rows, name):
    return next(row for row in rows if row["source"].startswith(name))


# STATISTICS
def test_sigma_is_the_sample_sigma():
    mean, sigma = error_budget.mean_sigma([8, 10, 12])
    assert mean == pytest.approx(10)
    assert sigma == pytest.approx(2)


def test_one_sample_has_no_sigma():
    with pytest.raises(error_budget.BudgetError):
        error_budget.mean_sigma([1.0])


def test_root_sum_of_squares():
    assert error_budget.root_sum_square([3, 4, 12]) == pytest.approx(13)


# BUDGET
def test_gain_spreads_are_scaled_by_theta(runs):
    rows, totals = error_budget.budget(samples_of(runs[0]))
    assert source(rows, "front-end")["random"] == pytest.approx((0.01, 0.01))  # 5% of 0.20
    assert source(rows, "C1/C2")["random"] == pytest.approx((0.004, 0.004))  # 2% of 0.20
    assert totals["swing"] == pytest.approx(SWING)


def test_offsets_are_divided_by_the_swing(runs):
    rows, _ = error_budget.budget(samples_of(runs[0]))
    comparators = source(rows, "comparator")
    assert comparators["random"] == pytest.approx((2e-3 / SWING, 4e-3 / SWING))
    assert comparators["systematic"] == pytest.approx((3e-3 / SWING, 0.0))


def test_a_level_above_vref_widens_on_and_narrows_off(runs):
    rows, _ = error_budget.budget(samples_of(runs[0]))
    injection = source(rows, "reset charge")
    assert injection["random"] == pytest.approx((2e-3 / SWING, 2e-3 / SWING))
    assert injection["systematic"] == pytest.approx((10e-3 / SWING, -10e-3 / SWING))
    offset = source(rows, "differencing amplifier")
    assert offset["random"] == pytest.approx((0, 0), abs=1e-12)
    assert offset["systematic"] == pytest.approx((0.5e-3 / SWING, -0.5e-3 / SWING))


def test_random_parts_add_as_a_root_sum_of_squares(runs):
    _, totals = error_budget.budget(samples_of(runs[0]))
    on = math.sqrt(0.01 ** 2 + 0.004 ** 2 + (2e-3 / SWING) ** 2 + (2e-3 / SWING) ** 2)
    off = math.sqrt(0.01 ** 2 + 0.004 ** 2 + (4e-3 / SWING) ** 2 + (2e-3 / SWING) ** 2)
    assert totals["rss"] == pytest.approx((on, off))


def test_measured_thresholds_agree_with_signoff(runs):
    values = error_budget.read_values(runs[0] / "spec" / "values.csv")
    measured = error_budget.measured_thresholds(samples_of(runs[0])["threshold"], values, "case")
    assert measured["on"] == pytest.approx((0.21, 0.01))
    assert measured["off"] == pytest.approx((0.20, 0.01))


def test_a_sigma_that_disagrees_with_signoff_fails(runs):
    path = runs[0] / "spec" / "values.csv"
    path.write_text(path.read_text().replace('"tt, sigma of 3 samples",0.01,,schematic\nthreshold_sigma_off',
                                             '"tt, sigma of 3 samples",0.02,,schematic\nthreshold_sigma_off'))
    values = error_budget.read_values(path)
    with pytest.raises(error_budget.BudgetError, match="threshold_sigma_on"):
        error_budget.measured_thresholds(samples_of(runs[0])["threshold"], values, "case")


def test_each_seed_is_predicted_from_its_own_gain_and_level(runs):
    found = error_budget.seed_by_seed(samples_of(runs[0]), 0.330)
    levels = [8.5e-3, 10.5e-3, 12.5e-3]
    swings = [gain * SWING / 64 for gain in (60, 64, 68)]
    on = [(0.330 + level) / swing for level, swing in zip(levels, swings)]
    off = [(0.330 - level) / swing for level, swing in zip(levels, swings)]
    assert found["on"]["predicted"] == pytest.approx(sum(on) / 3)
    assert found["off"]["predicted"] == pytest.approx(sum(off) / 3)
    assert found["on"]["measured"] == pytest.approx(0.21)
    # the predicted ON threshold falls from seed to seed while the measured one rises
    assert found["on"]["correlation"] < -0.9
    residual = [measured - predicted for measured, predicted in zip((0.20, 0.21, 0.22), on)]
    assert found["on"]["residual"] == pytest.approx(error_budget.mean_sigma(residual)[1])


def test_seeds_are_not_compared_across_netlists(runs):
    for run in (runs[0] / "spec" / "budget_reset").iterdir():
        run.joinpath("cells.spice").write_text("* The cells of bench budget_reset\n* pixel\n")
    samples = samples_of(runs[0])
    rows, totals = error_budget.budget(samples)
    text = "\n".join(error_budget.seed_lines(samples, rows, totals, 0.330))
    assert "ran different netlists" in text and "| predicted mean" not in text


# BAD INPUT
def test_a_missing_values_file_fails(runs, tmp_path):
    (runs[0] / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="no values file"):
        error_budget.main(["--mismatch", str(runs[0]), "--noise", str(runs[1]), "--samples", "3",
                           "--out", str(tmp_path / "budget.md")])
    assert not (tmp_path / "budget.md").exists()


def test_a_garbled_value_fails(runs):
    path = runs[1] / "spec" / "values.csv"
    path.write_text(path.read_text().replace("0.0134,,", "0.01x4,,", 1))
    with pytest.raises(error_budget.BudgetError, match="not a number"):
        error_budget.read_values(path)


def test_a_wrong_header_fails(runs):
    path = runs[1] / "spec" / "values.csv"
    path.write_text(path.read_text().replace("row,where,value", "row,value,where"))
    with pytest.raises(error_budget.BudgetError, match="header"):
        error_budget.read_values(path)


def test_a_missing_sample_fails(runs):
    shutil.rmtree(runs[0] / "spec" / "budget_reset" / "tt_sample_2")
    with pytest.raises(error_budget.BudgetError, match="sample 2 of 3"):
        error_budget.read_samples(runs[0], "budget_reset", "tt", 3)


def test_a_sample_without_its_figure_fails(runs):
    log = runs[0] / "spec" / "gain" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text().replace("differencing_gain = 8.16\n", "Error: measure failed\n"))
    with pytest.raises(error_budget.BudgetError, match="no differencing_gain"):
        error_budget.read_samples(runs[0], "gain", "tt", 3)


def test_a_voided_sample_fails(runs):
    log = runs[0] / "spec" / "budget_comparators" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("offset_on_mv = 1", "offset_on_mv = 1000"))
    with pytest.raises(error_budget.BudgetError, match="void"):
        error_budget.read_samples(runs[0], "budget_comparators", "tt", 3)


def test_a_garbled_figure_fails(runs):
    log = runs[0] / "spec" / "threshold" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("theta_on = 0.21", "theta_on = 0.2l"))
    with pytest.raises(error_budget.BudgetError, match="not a number"):
        error_budget.read_samples(runs[0], "threshold", "tt", 3)


# REPORT
def test_the_report_names_its_command_and_runs(runs, tmp_path):
    out = tmp_path / "budget.md"
    error_budget.main(["--mismatch", str(runs[0]), "--noise", str(runs[1]), "--samples", "3", "--out", str(out)])
    lines = out.read_text().splitlines()
    assert lines[0] == "# Threshold error budget"
    assert "Generated by `make error-budget`" in lines[2]
    assert "| budget_comparators | extracted comparator | 3, seeds 1 to 3 |" in lines
    assert "| threshold | extracted pixel | 3, seeds 1 to 3 |" in lines
    assert "| noise | extracted preamp | none, at 70 C |" in lines
    noise = next(line for line in lines if line.startswith("| rms noise"))
    assert "0.0134" in noise


def test_a_bench_in_two_folders_fails(runs, tmp_path):
    shutil.copytree(runs[0], tmp_path / "again")
    with pytest.raises(SystemExit, match="2 of the folders"):
        error_budget.main(["--mismatch", str(runs[0]), "--mismatch", str(tmp_path / "again"), "--noise", str(runs[1]),
                           "--samples", "3", "--out", str(tmp_path / "budget.md")])


def test_benches_may_come_from_two_folders(runs, tmp_path):
    moved = tmp_path / "threshold_only" / "spec"
    moved.mkdir(parents=True)
    shutil.move(str(runs[0] / "spec" / "threshold"), str(moved / "threshold"))
    shutil.copy(runs[0] / "spec" / "values.csv", moved / "values.csv")
    out = tmp_path / "budget.md"
    error_budget.main(["--mismatch", str(runs[0]), "--mismatch", str(tmp_path / "threshold_only"),
                       "--noise", str(runs[1]), "--samples", "3", "--out", str(out)])
    assert "| threshold | extracted pixel | 3, seeds 1 to 3 |" in out.read_text()
