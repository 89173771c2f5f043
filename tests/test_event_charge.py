import shutil
import subprocess
from pathlib import Path

import pytest

import event_charge
from model_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"
CORE = (CASES / "event_charge_core.spice").read_text()


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


# SPLIT
def test_each_supply_terminal_moves_to_its_branch():
    text, branches = event_charge.split_supply(CORE)
    assert branches == ["photoreceptor", "comparator_on", "handshake_refr", "handshake_rst", "handshake_rst_n"]
    assert device(text, "X0")[1:5] == ["xhandshake_rst_n", "rst", "vdd_handshake_rst_n", "vdd_handshake_rst_n"]
    assert device(text, "X1")[1:5] == ["vdd_handshake_refr", "vb_refr", "xhandshake_refr", "vdd_handshake_refr"]
    assert device(text, "X3")[1:5] == ["vdd_comparator_on", "xcmp_on_x", "on", "vdd_comparator_on"]


def test_a_device_on_the_supply_by_its_well_alone_follows_its_drain():
    text, _ = event_charge.split_supply(CORE)
    assert device(text, "X2")[1:5] == ["pd", "vg_pr", "vph", "vdd_photoreceptor"]
    assert device(text, "X8")[1:5] == ["rst", "xhandshake_refr", "xhandshake_hold", "vdd_handshake_rst"]


def test_a_starved_pull_up_counts_with_the_stage_that_it_feeds():
    text, _ = event_charge.split_supply(CORE)
    assert device(text, "X6")[1:5] == ["xhandshake_hold", "vb_refr", "vdd_handshake_rst", "vdd_handshake_rst"]
    assert device(text, "X6")[-1] == "pre_layout=0"
    assert device(text, "X9")[1:5] == ["xhandshake_hold2", "vb_refr", "vdd_handshake_rst_n", "vdd_handshake_rst_n"]


def test_gates_wiring_and_other_devices_stay():
    text, _ = event_charge.split_supply(CORE)
    assert device(text, "X7")[1:5] == ["xpreamp_shift2", "vdd", "xpreamp_mid", "vss"]
    assert device(text, "X4")[1:5] == ["vss", "vb_cmp", "on", "vss"]
    assert device(text, "Cw0") == ["Cw0", "rst", "vdd", "1e-16"]


def test_one_sense_source_for_each_branch_inside_the_core():
    text, branches = event_charge.split_supply(CORE)
    lines = text.splitlines()
    ends = lines.index(".ends pixel")
    for branch in branches:
        source = f"vbranch_{branch} vdd vdd_{branch} 0"
        assert lines.index(source) < ends
    assert sum(line.startswith("vbranch_") for line in lines) == len(branches)


@pytest.mark.parametrize("change, message", [
    (("xhandshake_rst_n rst vdd", "xhandshake_spare rst vdd"), "no handshake stage"),
    (("xcmp_on_x on vdd", "xcmp_on_x mystery vdd"), "no branch"),
    (("X4 vss vb_cmp on vss sg13_hv_nmos", "xcmp_on pd vph vdd vss x y comparator"), "not flat"),
    (("Cw0 rst vdd 1e-16", "R0 rst vdd 1k"), "does not know"),
    ((".subckt pixel", ".subckt core"), "no pixel subcircuit"),
    ((".ends pixel", "* no end"), "no .ends"),
])
def test_a_netlist_that_the_split_cannot_read_fails(change, message):
    with pytest.raises(BenchError, match=message):
        event_charge.split_supply(CORE.replace(*change))


# CHARGE OF A BRANCH
def test_branch_measures_give_a_known_charge(tmp_path):
    # 1 uA idle with 2 uA more for 10 us in the window: 20 pC over the idle level. A second branch
    # draws less than its idle level, so a swapped sign or a missing idle term shows.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "\n".join([
        "branch charge",
        "vsupply vdd 0 1",
        "xchannel vdd channel",
        ".subckt channel vdd",
        "xpixel vdd pixel",
        ".ends channel",
        ".subckt pixel vdd",
        "vbranch_first vdd first 0",
        "ifirst first 0 pwl(0 1u 10u 1u 10.01u 3u 20u 3u 20.01u 1u 100u 1u)",
        "vbranch_second vdd second 0",
        "isecond second 0 pwl(0 2u 30u 2u 30.01u 1.5u 40u 1.5u 40.01u 2u 100u 2u)",
        ".ends pixel",
        ".control",
        "tran 10n 100u",
        "let window_start = 5u",
        "let window_end = 55u",
        "let idle_end = 95u",
        "let window = window_end - window_start",
        "let vdd_charge_pc = 16",
        *event_charge.branch_lines(["first", "second"]),
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = event_charge.model_bench.read_figures(done.stdout)
    assert figures["charge_first_pc"] == pytest.approx(20.0, rel=0.01)
    assert figures["charge_second_pc"] == pytest.approx(-5.0, rel=0.01)
    assert figures["charge_wiring_pc"] == pytest.approx(1.0, abs=0.2)


# DECK
def test_deck_measures_every_branch_inside_its_control_block(tmp_path):
    split = tmp_path / "split.spice"
    text, branches = event_charge.split_supply(CORE)
    split.write_text(text)
    deck = event_charge.make_deck(tmp_path / "header.spice", split, branches).splitlines()
    control, end = deck.index(".control"), deck.index(".endc")
    for branch in branches:
        assert deck.index(f".save i(v.xchannel.xpixel.vbranch_{branch})") < control
        assert control < deck.index(f'echo "charge_{branch}_pc = $&charge_{branch}_pc"') < end
    assert f".include {split}" in deck
    assert not any("cells/pixel.spice" in line and line.startswith(".include") for line in deck)


def test_missing_figures_fail():
    with pytest.raises(BenchError, match="charge_handshake_rst_pc"):
        event_charge.check_figures({"event_charge_pc": 0.3}, ["event_charge_pc", "charge_handshake_rst_pc"])
