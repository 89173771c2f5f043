import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import core


def leaf():
    cell = gdstk.Cell("leaf")
    core.rect(cell, core.METAL[1], 0, 0, 4, 2)
    core.pin(cell, 2, "a", 0.0, 0.4, 0.4, 0.8)
    core.pin(cell, 2, "b", 3.6, 1.4, 4.0, 1.8)
    return cell


# PINS
def test_ports_read_pin_labels_only():
    found = core.ports(leaf())
    assert set(found) == {"a", "b"}
    assert found["a"] == pytest.approx((0.2, 0.6, 2))


def test_placed_pins_follow_the_offset():
    top = gdstk.Cell("top")
    placed = core.Placed(top, leaf(), 10.0, 5.0)
    assert placed["b"] == pytest.approx((13.8, 6.6))


def test_flipped_pins_turn_top_to_bottom_within_the_same_box():
    top = gdstk.Cell("top")
    placed = core.Placed(top, leaf(), 10.0, 5.0, flip=True)
    assert placed["a"] == pytest.approx((10.2, 6.4))
    assert placed["b"] == pytest.approx((13.8, 5.4))
    (x0, y0), (x1, y1) = top.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((10.0, 5.0, 14.0, 7.0))


def test_a_missing_pin_fails():
    top = gdstk.Cell("top")
    with pytest.raises(KeyError):
        core.Placed(top, leaf(), 0, 0)["c"]


# GRID AND WIRES
def test_snap_rounds_to_five_nanometres():
    assert core.snap(1.2374) == pytest.approx(1.235)
    assert core.snap(-0.0026) == pytest.approx(-0.005)


def test_a_wire_drawn_backwards_covers_the_same_box():
    forward, backward = gdstk.Cell("f"), gdstk.Cell("b")
    core.wire(forward, 1, [(0, 0), (2, 0)])
    core.wire(backward, 1, [(2, 0), (0, 0)])
    (x0, y0), (x1, y1) = backward.bounding_box()
    assert (x0, y0, x1, y1) == pytest.approx((-0.08, -0.08, 2.08, 0.08))
    assert forward.bounding_box()[1] == pytest.approx((2.08, 0.08))


def test_a_diagonal_wire_fails():
    with pytest.raises(core.LayoutError):
        core.wire(gdstk.Cell("d"), 1, [(0, 0), (1, 1)])


# KIT
def test_devices_need_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    devices = core.Devices(tmp_path / "pcells")
    devices.want("nmosHV", w="1u", l="1u", ng="1")
    with pytest.raises(core.LayoutError, match="ihp-sg13g2"):
        devices.make()
