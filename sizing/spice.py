"""ngspice runner for the sizing sweeps"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

# Sizing corners: process, temperature, passives
CORNERS = {
    "tt": ("mos_tt", 27, "res_typ", "cap_typ"),
    "ss": ("mos_ss", -20, "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", 85, "res_bcs", "cap_bcs"),
}


def header(corner):
    """Model and temperature lines of a sizing deck."""
    mos, temp, res, cap = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {temp}",
        "",
    ])


def run(deck, folder, name):
    """Run one batch deck in its own folder and return that folder."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
        capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed on {folder / name}.sp; see {name}.log")
    return folder


def read_columns(path, names):
    """Read a wrdata file into named columns (every second column is the sweep)."""
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(path)
    table = numpy.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)}")
    columns = {"sweep": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns
