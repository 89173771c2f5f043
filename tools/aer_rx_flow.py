#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow/aer_rx"
DESIGN = "aer_rx"
PLATFORM = "ihp-sg13g2"
NUM_CORES = 2

# Each corner is timed alone, with its Liberty and its own scale on the extracted RC.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.10),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.90),
}

# Safety nets only: both are an error when reached.
FLOW_TIMEOUT_S = 3600
STA_TIMEOUT_S = 600

FINISH_COUNTS = ["max slew violation count", "max fanout violation count", "max cap violation count",
                 "setup violation count", "hold violation count"]
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CHECK_SETUP = re.compile(r"^Warning: There (?:is|are) (\d+) ")


class ReportError(RuntimeError):
    pass


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


# ROUTING DRC
def drc_violations(path):
    text = read_report(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError(f"{path} holds text but no 'violation type:' entry")
    return count


# FINAL REPORT
def finish_violations(path):
    text = read_report(path)
    counts = {}
    for name in FINISH_COUNTS:
        values = re.findall(rf"^{name} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1 or not re.fullmatch(r"\d+", values[0]):
            raise ReportError(f"{path}: expected one line '{name} N', found {values}")
        counts[name] = int(values[0])
    return counts


# ANTENNAS AFTER DETAILED ROUTING
def antenna_violations(path):
    text = read_report(path)
    total = 0
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        values = re.findall(rf"\[INFO {code}\] Found (\d+) {kind} violations", text)
        if not values:
            raise ReportError(f"{path} has no antenna check ({code})")
        total += int(values[-1])
    return total


# STATIC TIMING
def sections(text):
    found = {}
    name = None
    for line in text.splitlines():
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker:
            name = marker.group(1)
            if name in found:
                raise ReportError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    for name in ("check_setup", "setup", "hold", "end"):
        if name not in found:
            raise ReportError(f"timing log has no section '{name}'")
    return found


def worst_slack(lines, label):
    slacks = []
    for line in lines:
        match = SLACK.match(line)
        if match:
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"{label} slack {value} is marked {match.group(2)}")
            slacks.append(value)
        elif "slack" in line and "(" in line:
            raise ReportError(f"unread {label} slack line: {line.strip()}")
    if not slacks:
        raise ReportError(f"no {label} path was reported")
    return min(slacks)


def check_setup_issues(lines):
    total = 0
    for line in lines:
        match = CHECK_SETUP.match(line)
        if match:
            total += int(match.group(1))
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"unread check_setup line: {line.strip()}")
    return total


def timing_figures(text):
    found = sections(text)
    return (worst_slack(found["setup"], "setup"), worst_slack(found["hold"], "hold"),
            check_setup_issues(found["check_setup"]))


# FLOW
def run_flow(out):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / folder, ignore_errors=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={out}", f"NUM_CORES={NUM_CORES}"]
    with open(out / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise ReportError(f"the flow did not finish in {FLOW_TIMEOUT_S} s") from error
    if done.returncode != 0:
        raise ReportError(f"the flow failed ({done.returncode}), see {out / 'flow.log'}")


def run_timing(out, results, corner):
    library, rc_factor = CORNERS[corner]
    environment = dict(os.environ,
                       AER_RX_ODB=str(results / "6_final.odb"),
                       AER_RX_LIB=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "lib" / library),
                       AER_RX_RC_FACTOR=str(rc_factor),
                       AER_RX_RCX_RULES=str(Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM / "rcx_patterns.rules"),
                       AER_RX_SPEF=str(out / f"sta_{corner}.spef"),
                       AER_RX_SDC=str(FLOW / "constraint.sdc"))
    for name in ("AER_RX_ODB", "AER_RX_LIB", "AER_RX_RCX_RULES", "AER_RX_SDC"):
        if not Path(environment[name]).is_file():
            raise ReportError(f"missing {environment[name]}")
    log = out / f"sta_{corner}.log"
    try:
        done = subprocess.run(["openroad", "-threads", str(NUM_CORES), "-no_init", "-no_splash", "-exit",
                               str(FLOW / "sta.tcl")], env=environment, capture_output=True, text=True,
                              timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise ReportError(f"timing at {corner} did not finish in {STA_TIMEOUT_S} s") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReportError(f"timing at {corner} failed ({done.returncode}), see {log}")
    return timing_figures(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="aer_rx through the stock OpenROAD flow on ihp-sg13g2")
    parser.add_argument("--out", type=Path,
                        help="run folder (default: $SIGNOFF_DIR, else build/aer_rx/flow)")
    args = parser.parse_args(argv)

    if args.out:
        out = args.out
    elif os.environ.get("SIGNOFF_DIR"):
        out = Path(os.environ["SIGNOFF_DIR"])
    else:
        out = ROOT / "build/aer_rx/flow"
    out = out.resolve()
    if not os.environ.get("FLOW_HOME"):
        sys.exit("aer_rx_flow: FLOW_HOME is not set")
    for tool in ("make", "openroad"):
        if shutil.which(tool) is None:
            sys.exit(f"aer_rx_flow: {tool} is not on PATH")
    out.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    try:
        run_flow(out)
        results = out / "results" / PLATFORM / DESIGN / "base"
        reports = out / "reports" / PLATFORM / DESIGN / "base"
        logs = out / "logs" / PLATFORM / DESIGN / "base"
        finish = finish_violations(reports / "6_finish.rpt")
        violations = drc_violations(reports / "5_route_drc.rpt") + sum(finish.values())
        violations += antenna_violations(logs / "5_2_route.log")
        figures = {}
        unconstrained = []
        for corner in CORNERS:
            setup, hold, issues = run_timing(out, results, corner)
            unconstrained.append(issues)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        violations += max(unconstrained)
    except ReportError as error:
        sys.exit(f"aer_rx_flow: {error}")

    print(f"flow and timing took {time.monotonic() - started:.0f} s on {NUM_CORES} cores")
    print(f"violations = {violations}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
