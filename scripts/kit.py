"""Run small ngspice decks on the kit's device models at the project's corners."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

CORNERS = {
    "tt": ("tt", 1.80, 25),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot": ("ff", 1.98, 125),
    "sf_cold": ("sf", 1.62, -40),
    "fs_hot": ("fs", 1.62, 125),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def models(process):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {process}"


def device(name, kind, drain, gate, source, body, width, length):
    """One kit transistor with junction areas for a single finger and 0.29 um of diffusion."""
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def run(body, corner, folder=None):
    """Run a deck body at a named corner and return {name: value} from its 'name = value' lines."""
    process, vdd, temp = CORNERS[corner]
    folder = Path(folder or tempfile.mkdtemp(prefix="levwake_kit_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    deck = folder / f"{corner}.sp"
    deck.write_text(f"* sweep at {corner}\n{models(process)}\n.temp {temp}\n.param vdd={vdd}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|error:)|Timestep too small|aborted", text):
        raise RuntimeError(f"ngspice failed at {corner} in {folder}:\n{text[-2000:]}")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})", text):
        found[name.lower()] = float(value)
    return found
