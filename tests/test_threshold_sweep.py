import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import threshold_sweep  # noqa: E402


def write_run(folder, name, on=None, off=None, fallback=False, extra=""):
    run = folder / "spec" / "threshold" / name
    run.mkdir(parents=True)
    lines = ["Note: Starting dynamic gmin stepping"]
    if fallback:
        lines += ["Note: Transient op started", "Note: Transient op finished successfully"]
    if on is not None:
        lines.append(f"theta_on = {on}")
    if off is not None:
        lines.append(f"theta_off = {off}")
    (run / "run.log").write_text("\n".join(lines) + "\n" + extra)


def test_mean_and_sigma_per_corner_and_setting(tmp_path):
    ons = [0.10, 0.12, 0.14]
    offs = [0.30, 0.20, 0.25]
    write_run(tmp_path, "tt_vthr_0.2", on=0.5, off=0.5)
    for sample, (on, off) in enumerate(zip(ons, offs), start=1):
        write_run(tmp_path, f"tt_vthr_0.2_sample_{sample}", on=on, off=off)
    write_run(tmp_path, "ss_hot_vthr_0.5_sample_1", on=0.3, off=0.2)
    write_run(tmp_path, "ss_hot_vthr_0.5_sample_2", on=0.1, off=0.4)
    points = threshold_sweep.collect(tmp_path / "spec" / "threshold")
    summary = threshold_sweep.summarise(points[("tt", 0.2)])
    assert summary["on_mean"] == pytest.approx(0.12)
    assert summary["on_sigma"] == pytest.approx(0.02)
    assert summary["off_mean"] == pytest.approx(0.25)
    assert summary["off_sigma"] == pytest.approx(statistics.stdev(offs))
    hot = threshold_sweep.summarise(points[("ss_hot", 0.5)])
    assert (hot["on_mean"], hot["off_mean"]) == (pytest.approx(0.2), pytest.approx(0.3))
    text, misses = threshold_sweep.report(points, "make threshold-sweep")
    assert misses == []
    assert text.index("| tt | 0.20 |") < text.index("| ss_hot | 0.50 |")


def test_fallback_and_missing_thresholds_are_counted_not_averaged(tmp_path):
    write_run(tmp_path, "tt_vthr_0.2_sample_1", on=0.1, off=0.1)
    write_run(tmp_path, "tt_vthr_0.2_sample_2", on=0.2, off=0.2)
    write_run(tmp_path, "tt_vthr_0.2_sample_3", on=0.9, off=0.9, fallback=True)
    write_run(tmp_path, "tt_vthr_0.2_sample_4", off=0.3)
    points = threshold_sweep.collect(tmp_path / "spec" / "threshold")
    summary = threshold_sweep.summarise(points[("tt", 0.2)])
    assert summary["fallback"] == 1
    assert summary["on_count"] == 2 and summary["off_count"] == 3
    assert summary["on_mean"] == pytest.approx(0.15)
    text, misses = threshold_sweep.report(points, "make threshold-sweep")
    assert misses == ["tt at 0.20 V"]
    assert "| 4 | 1 | 1 | 0 |" in text


def test_garbled_or_missing_runs_fail(tmp_path):
    with pytest.raises(threshold_sweep.SweepError):
        threshold_sweep.collect(tmp_path / "spec" / "threshold")
    write_run(tmp_path, "tt_vthr_0.2", on=0.1, off=0.1)
    with pytest.raises(threshold_sweep.SweepError, match="no mismatch samples"):
        threshold_sweep.collect(tmp_path / "spec" / "threshold")
    write_run(tmp_path, "tt_vthr_0.2_sample_1", extra="theta_on = 1.2.3\n")
    with pytest.raises(threshold_sweep.SweepError, match="not a number"):
        threshold_sweep.collect(tmp_path / "spec" / "threshold")


def test_foreign_folder_and_missing_log_fail(tmp_path):
    (tmp_path / "spec" / "threshold" / "nokit_sample_1").mkdir(parents=True)
    with pytest.raises(threshold_sweep.SweepError, match="not a run folder"):
        threshold_sweep.collect(tmp_path / "spec" / "threshold")
    other = tmp_path / "other"
    (other / "spec" / "threshold" / "tt_vthr_0.1_sample_1").mkdir(parents=True)
    with pytest.raises(threshold_sweep.SweepError, match="no run.log"):
        threshold_sweep.collect(other / "spec" / "threshold")


def test_command_line_writes_the_record_and_fails_on_a_miss(tmp_path):
    write_run(tmp_path, "tt_vthr_0.1_sample_1", on=0.05, off=0.06)
    write_run(tmp_path, "tt_vthr_0.1_sample_2", on=0.07, fallback=True)
    out = tmp_path / "record.md"
    asked = ["--corners", "tt", "--vthr", "0.1", "--samples", "2"]
    assert threshold_sweep.main([str(tmp_path), "--made-by", "make threshold-sweep", "--out", str(out), *asked]) == 1
    assert "make threshold-sweep" in out.read_text()
    with pytest.raises(SystemExit):
        threshold_sweep.main([str(tmp_path / "none"), "--made-by", "x", "--out", str(out), *asked])


def test_a_point_short_of_samples_or_absent_is_a_miss(tmp_path):
    write_run(tmp_path, "tt_vthr_0.1_sample_1", on=0.05, off=0.06)
    write_run(tmp_path, "tt_vthr_0.1_sample_2", on=0.05, off=0.06)
    out = tmp_path / "record.md"
    whole = ["--corners", "tt", "--vthr", "0.1", "--samples", "2"]
    assert threshold_sweep.main([str(tmp_path), "--made-by", "m", "--out", str(out), *whole]) == 0
    short = ["--corners", "tt,ss_hot", "--vthr", "0.1", "--samples", "3"]
    assert threshold_sweep.main([str(tmp_path), "--made-by", "m", "--out", str(out), *short]) == 1
    text = out.read_text()
    assert "tt at 0.10 V has 2 of 3 samples" in text and "ss_hot at 0.10 V has 0 of 3 samples" in text
    with pytest.raises(SystemExit):
        threshold_sweep.main([str(tmp_path), "--made-by", "m", "--out", str(out), "--corners", "tt",
                              "--vthr", "low", "--samples", "2"])
