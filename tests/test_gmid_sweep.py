import numpy as np
import pytest

import gmid_sweep
import kit


def ekv_gm_id(ic, slope, thermal):
    return 2.0 / (slope * thermal * (1.0 + np.sqrt(1.0 + 4.0 * ic)))


def sweep_text(rows):
    return "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows)


def synthetic_rows(ids, gm, gds):
    """One wrdata row: each saved vector is written as a (sweep, value) pair."""
    rows = []
    for vgs in (0.5, 0.6):
        row = []
        for _ in gmid_sweep.LENGTHS_UM:
            for value in (ids, gm, gds, 1e-15, 0.6):
                row += [vgs, value]
        rows.append(row)
    return rows


# INVERSION COEFFICIENT
def test_inversion_coefficient_recovers_known_levels():
    thermal = gmid_sweep.BOLTZMANN_OVER_Q * 300.15
    levels = np.array([1e-4, 0.1, 1.0, 3.0, 10.0])
    gm_id = ekv_gm_id(levels, 1.3, thermal)
    found = gmid_sweep.inversion_coefficient(gm_id, 27.0)
    assert np.allclose(found, levels, rtol=0.02, atol=1e-3)


def test_inversion_coefficient_rises_with_falling_gm_id():
    found = gmid_sweep.inversion_coefficient(np.array([20.0, 10.0, 5.0]), 27.0)
    assert found[0] < found[1] < found[2]


# TABLE ROWS
def test_parse_divides_by_width_and_current():
    table = gmid_sweep.parse(sweep_text(synthetic_rows(2e-6, 20e-6, 1e-7)), "tt")
    first = table[0]
    assert first[2] == pytest.approx(2e-6 / gmid_sweep.WIDTH_UM)
    assert first[3] == pytest.approx(10.0)
    assert first[4] == pytest.approx(200.0)


def test_parse_rejects_missing_columns():
    rows = [row[:-2] for row in synthetic_rows(2e-6, 20e-6, 1e-7)]
    with pytest.raises(ValueError):
        gmid_sweep.parse(sweep_text(rows), "tt")


def test_parse_rejects_garbled_text():
    with pytest.raises(ValueError):
        gmid_sweep.parse("0.5 abc 0.6\n", "tt")


# KIT LOOK-UP
def test_unknown_corner_fails():
    with pytest.raises(kit.KitError):
        kit.model_lines("nokit_corner")


def test_missing_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.kit_root()


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.kit_root()
