"""Running ngspice on the IHP SG13G2 models outside signoff."""

import os
import re
import subprocess
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "temp": 27, "passives": "typ"},
    "ss_cold": {"process": "ss", "vdd": 3.0, "temp": 0, "passives": "wcs"},
    "ss_hot": {"process": "ss", "vdd": 3.0, "temp": 70, "passives": "wcs"},
    "ff_hot": {"process": "ff", "vdd": 3.6, "temp": 70, "passives": "bcs"},
}


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = Path(root, "ihp-sg13g2")
    if not kit.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under {root}")
    return kit


def model_lines(corner):
    if corner not in CORNERS:
        raise KitError(f"unknown corner {corner!r}: one of {', '.join(CORNERS)}")
    folder = kit_root() / "libs.tech/ngspice/models"
    spec = CORNERS[corner]
    passives = spec["passives"]
    return [
        f".lib {folder}/cornerMOShv.lib mos_{spec['process']}",
        f".lib {folder}/cornerMOSlv.lib mos_{spec['process']}",
        f".lib {folder}/cornerRES.lib res_{passives}",
        f".lib {folder}/cornerCAP.lib cap_{passives}",
        f".temp {spec['temp']}",
    ]


def write_spiceinit(folder):
    osdi = sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise KitError("the kit has no compiled OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(text, folder, name="run", timeout=600):
    """Run a deck in its own folder; raise on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if re.search(r"^\s*(Error|error:)|Timestep too small|aborted", line)]
    if done.returncode != 0 or bad:
        raise KitError(f"ngspice failed in {deck}: {bad[:3] or done.returncode}")
    return log
