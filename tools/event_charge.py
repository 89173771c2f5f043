#!/usr/bin/env python3
"""Event charge of the pixel, split by branch: benches/event_charge.sp on the flat extracted core, with
the supply terminal of every device moved onto a sense source of its own branch."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

DECK = ROOT / "benches/event_charge.sp"
CELL = "pixel"
SUPPLY = "vdd"
SUPPLIES = {"vdd", "vss", "vadc1", "vadc2"}
PROBE = "v.xchannel.xpixel.vbranch_{}"
TOTALS = ["event_charge_pc", "vdd_charge_pc", "adc1_charge_pc", "refractory_us", "idle_ua", "peak_ua"]

# BRANCHES
# The flat extraction names a leaf's own nets after its instance, and keeps the nets between leaves.
LEAF_PREFIXES = {"xphoto_": "photoreceptor", "xpreamp_": "preamp", "xdiff_": "differencing",
                 "xcmp_on_": "comparator_on", "xcmp_off_": "comparator_off"}
CORE_NETS = {"pd": "photoreceptor", "vph": "photoreceptor", "vo1": "preamp", "vo": "preamp",
             "vdiff": "differencing", "on": "comparator_on", "off": "comparator_off"}

# The handshake is split by stage, each named after the node that it drives, so that a crowbar current
# shows in the stage where it flows.
HANDSHAKE_PREFIX = "xhandshake_"
HANDSHAKE_STAGES = {"ackb": "handshake_ackb", "refr": "handshake_refr", "hold": "handshake_rst",
                    "rst": "handshake_rst", "hold2": "handshake_rst_n", "rst_n": "handshake_rst_n"}
ORDER = ["photoreceptor", "preamp", "differencing", "comparator_on", "comparator_off", "handshake_ackb",
         "handshake_refr", "handshake_rst", "handshake_rst_n"]
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}


def logical_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def branch_of(net):
    if net.startswith(HANDSHAKE_PREFIX):
        net = net[len(HANDSHAKE_PREFIX):]
        if net in HANDSHAKE_STAGES:
            return HANDSHAKE_STAGES[net]
        raise BenchError(f"no handshake stage drives {HANDSHAKE_PREFIX}{net}")
    if net == "rst":
        return HANDSHAKE_STAGES["rst"]
    if net in CORE_NETS:
        return CORE_NETS[net]
    for prefix, branch in LEAF_PREFIXES.items():
        if net.startswith(prefix):
            return branch
    raise BenchError(f"no branch for the net {net}")


def supply_terminals(words):
    """Indices of the terminals of a device line that can carry supply current, and its model, or None
    for a line that is no device of the kit's."""
    lowered = [word.lower() for word in words]
    if len(lowered) > 5 and lowered[5] in MOS_MODELS:
        return (1, 3, 4), lowered[5]
    if len(lowered) > 3 and lowered[3] == "cap_cmim":
        return (1, 2), lowered[3]
    return None


def device_branch(words):
    """The branch of a device line that touches the supply, or None."""
    found = supply_terminals(words)
    if found is None:
        raise BenchError(f"{CELL} holds a device that is no MOS or MIM of the kit: {' '.join(words)}")
    terminals, model = found
    nets = [words[index].lower() for index in terminals]
    if SUPPLY not in nets:
        return None
    # A MOS is classed by its drain or source, a MIM by its other plate.
    named = [words[index].lower() for index in terminals[:2] if words[index].lower() not in SUPPLIES]
    if not named:
        return None
    return branch_of(named[0])


def split_supply(text):
    """The netlist with the pixel's supply split by branch. Returns (text, branches)."""
    out, branches, inside, found = [], [], False, False
    for line in logical_lines(text):
        words = line.split()
        lowered = [word.lower() for word in words]
        if lowered[:2] == [".subckt", CELL]:
            if SUPPLY not in lowered[2:]:
                raise BenchError(f"the {CELL} subcircuit has no {SUPPLY} port")
            inside = found = True
        elif inside and lowered[:1] == [".ends"]:
            if not branches:
                raise BenchError(f"no device of {CELL} touches {SUPPLY}")
            out.extend(f"vbranch_{branch} {SUPPLY} {SUPPLY}_{branch} 0" for branch in branches)
            inside = False
        elif inside and lowered and lowered[0].startswith("x"):
            if supply_terminals(words) is None:
                raise BenchError(f"{CELL} is not flat, or holds a device that is no MOS or MIM: {line.strip()}")
            branch = device_branch(words)
            if branch is not None:
                if branch not in branches:
                    branches.append(branch)
                # A gate on the supply stays there, because it carries no supply current.
                terminals, _ = supply_terminals(words)
                words = [f"{SUPPLY}_{branch}" if index in terminals and word.lower() == SUPPLY else word
                         for index, word in enumerate(words)]
                line = " ".join(words)
        elif inside and lowered and lowered[0][0] not in "c*.":
            raise BenchError(f"{CELL} holds an element that the split does not know: {line.strip()}")
        out.append(line)
    if not found:
        raise BenchError(f"the netlist has no {CELL} subcircuit")
    if inside:
        raise BenchError(f"the {CELL} subcircuit has no .ends")
    return "\n".join(out) + "\n", sorted(branches, key=ORDER.index)


def branch_lines(branches):
    """Measures for each branch, in the deck's window, before its .endc."""
    lines = ["* BRANCHES", "let branch_sum = 0"]
    for branch in branches:
        probe = PROBE.format(branch)
        lines += [
            f"meas tran branch_integral integ i({probe}) from=$&window_start to=$&window_end",
            f"meas tran branch_idle avg i({probe}) from=$&window_end to=$&idle_end",
            f"let charge_{branch}_pc = (branch_integral - branch_idle * window) * 1e12",
            f"let branch_sum = branch_sum + charge_{branch}_pc",
            f'echo "charge_{branch}_pc = $&charge_{branch}_pc"',
        ]
    lines += ["let charge_wiring_pc = vdd_charge_pc - branch_sum", 'echo "charge_wiring_pc = $&charge_wiring_pc"']
    return lines


def make_deck(header, split_path, branches):
    """benches/event_charge.sp on the split netlist, with each branch's sense source saved and measured."""
    provided = model_bench.subckt_names(Path(split_path).read_text())
    body = model_bench.inline(DECK, provided, {}, set())
    stripped = [line.strip().lower() for line in body]
    if stripped.count(".control") != 1 or stripped.count(".endc") != 1:
        raise BenchError(f"{DECK.name} must hold one .control block")
    control, end = stripped.index(".control"), stripped.index(".endc")
    saves = [f".save i({PROBE.format(branch)})" for branch in branches]
    body = body[:control] + saves + body[control:end] + branch_lines(branches) + body[end:]
    return "\n".join([body[0], f".include {header}", f".include {split_path}", *body[1:]]) + "\n"


def check_figures(figures, wanted):
    absent = [name for name in wanted if name not in figures]
    if absent:
        raise BenchError(f"no value for {', '.join(absent)}")


def main():
    try:
        folder, header, netlist, _, _ = model_bench.environment()
        model_bench.copy_spiceinit(folder)
        text, branches = split_supply(netlist.read_text())
        split_path = folder / "netlist_split.spice"
        split_path.write_text(text)
        deck = make_deck(header, split_path, branches)
        _, log = model_bench.run_one("event_charge", deck, folder)
        figures = model_bench.read_figures(log)
        wanted = TOTALS + [f"charge_{branch}_pc" for branch in branches] + ["charge_wiring_pc"]
        check_figures(figures, wanted)
    except BenchError as error:
        sys.exit(f"event_charge: {error}")
    for name in wanted:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
