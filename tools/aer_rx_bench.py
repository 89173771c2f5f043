#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/aer_rx.sv"

# Each testbench and the one figure it must print
BENCHES = [("aer_rx_tb", "failures"), ("aer_rx_reset_tb", "unknown_outputs")]

# A safety net only: the testbenches stop themselves by a count of clock edges.
SIMULATION_TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def read_figure(text, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run_testbench(name, figure, out):
    source = ROOT / "tb" / f"{name}.sv"
    image = out / f"{name}.vvp"
    log = out / f"{name}.log"
    for path in (source, RTL):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(source), str(RTL)],
                              capture_output=True, text=True)
    (out / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name} ({compiled.returncode}):\n{compiled.stderr}")

    try:
        simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out,
                                   timeout=SIMULATION_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name} did not finish in {SIMULATION_TIMEOUT_S} s") from error
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed on {name} ({simulated.returncode}), see {log}")

    failures = [line for line in simulated.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    return read_figure(simulated.stdout, figure), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="aer_rx self-checking bench and reset test in Icarus")
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    out = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if out is None:
        sys.exit("aer_rx_bench: give --out or set SIGNOFF_DIR")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"aer_rx_bench: {tool} is not on PATH")
    out.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for name, figure in BENCHES:
            figures[figure], failures = run_testbench(name, figure, out.resolve())
            for line in failures:
                print(f"{name}: {line}")
    except BenchError as error:
        sys.exit(f"aer_rx_bench: {error}")

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
