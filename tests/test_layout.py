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


# ARRAY STRAPS
STRAPS_DECK = Path(__file__).resolve().parent.parent / "benches/array_straps.spice"
SHEETS = {7: "sheet_tm2", 5: "sheet_m5"}


def deck_params(text):
    """Every .param assignment of a deck, name to its text."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                name, _, value = word.partition("=")
                found[name.strip()] = value.strip()
    return found


def strap_mismatches(text):
    """Where the deck's pitch, widths or sheet choices differ from the drawn straps."""
    params = deck_params(text)
    wrong = []
    if params.get("pitch") is None or float(params["pitch"]) != pytest.approx(core.PITCH):
        wrong.append("pitch")
    for name, (level, _, width) in core.STRAPS.items():
        value = params.get(f"width_{name}")
        if value is None or float(value) != pytest.approx(width):
            wrong.append(f"width_{name}")
        if params.get(f"r_{name}") != f"{{{SHEETS[level]}*pitch/width_{name}}}":
            wrong.append(f"r_{name}")
    extra = {key[6:] for key in params if key.startswith("width_")} - set(core.STRAPS)
    return wrong + sorted(f"width_{name}" for name in extra)


def test_the_row_benches_take_the_drawn_widths():
    assert strap_mismatches(STRAPS_DECK.read_text()) == []


def test_a_width_that_differs_from_the_layout_is_found():
    text = STRAPS_DECK.read_text().replace("width_vss=3.0", "width_vss=0.6")
    assert strap_mismatches(text) == ["width_vss"]


def test_a_line_on_the_wrong_metal_or_missing_is_found():
    text = STRAPS_DECK.read_text().replace("r_vadc1={sheet_tm2*", "r_vadc1={sheet_m5*")
    assert strap_mismatches(text) == ["r_vadc1"]
    text = STRAPS_DECK.read_text().replace("width_vb_refr=0.3", "")
    assert "width_vb_refr" in strap_mismatches(text)


def test_straps_cross_the_pitch_apart_from_each_other():
    rules = {7: (2.0, 2.0), 5: (0.2, 0.21)}
    bottom, top = core.PITCH_ORIGIN[1], core.PITCH_ORIGIN[1] + core.PITCH
    for level, (least_width, least_space) in rules.items():
        spans = sorted((y - width / 2, y + width / 2) for lvl, y, width in core.STRAPS.values() if lvl == level)
        for low, high in spans:
            assert high - low >= least_width and bottom <= low and high <= top
        for (_, high), (low, _) in zip(spans, spans[1:]):
            assert low - high >= least_space
