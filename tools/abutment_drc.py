#!/usr/bin/env python3
"""Run the kit's KLayout DRC deck on an array of abutted cores and record the violations."""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

# The same two passes as the sign-off DRC of a drawn block: the back end flat, the front end deep.
PASSES = {
    "back": ["-rd", "run_mode=flat", "-rd", "no_feol=true"],
    "front": ["-rd", "run_mode=deep", "-rd", "no_beol=true", "-rd", "no_offgrid=true", "-rd", "no_angle=true",
              "-rd", "no_pin=true", "-rd", "no_forbidden=true"],
}


class ReportError(ValueError):
    pass


def violations(text):
    """Rule name to count, from a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"unreadable report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("not a KLayout report database")
    found = Counter()
    for item in items.findall("item"):
        category = item.find("category")
        if category is None or not (category.text or "").strip():
            raise ReportError("an item names no rule")
        found[category.text.strip().strip("'")] += 1
    return found


def run_pass(gds, top, name, folder):
    kit = os.environ.get("PDK_ROOT")
    deck = Path(kit or "", "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc")
    if not deck.is_file():
        raise ReportError(f"no DRC deck at {deck}")
    report = Path(folder).resolve() / f"{name}.lyrdb"
    report.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"top_cell={top}", "-rd", f"topcell={top}", "-rd", "thr=1", "-rd", "threads=1",
               "-rd", "log=/dev/null", "-rd", "no_recommended=false", *PASSES[name]]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not report.is_file():
        raise ReportError(f"the {name} pass failed: {done.stderr.strip()[-400:]}")
    return violations(report.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the abutted array, from layout/core.py --array")
    parser.add_argument("--top", default="pixel_array")
    parser.add_argument("--out", help="markdown record")
    parser.add_argument("--made-by", default="make abutment")
    args = parser.parse_args(argv)
    folder = Path(args.gds).parent
    try:
        found = {name: run_pass(Path(args.gds).resolve(), args.top, name, folder) for name in PASSES}
    except ReportError as error:
        sys.exit(f"abutment_drc.py: {error}")
    total = sum(sum(counts.values()) for counts in found.values())
    lines = ["# DRC of abutted cores", "", f"Made by `{args.made_by}`: the kit's KLayout deck on {args.gds}.", "",
             "| pass | violations | rules |", "|---|---|---|"]
    for name, counts in found.items():
        rules = ", ".join(f"{rule} ({count})" for rule, count in sorted(counts.items())) or "none"
        lines.append(f"| {name} | {sum(counts.values())} | {rules} |")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.out:
        Path(args.out).write_text(text)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
