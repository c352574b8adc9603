import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's compiled models, one thread."""
    osdi_dir = Path(PDK_ROOT) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "set noinit"]
    lines += [f"osdi {osdi_dir / name}" for name in OSDI]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck_text, folder, name="run", timeout=3600):
    """Run one ngspice batch job in folder; a non-zero exit or an error line fails."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{deck}: ngspice timed out after {timeout} s") from exc
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed ({result.returncode}): {' | '.join(bad[:3])}; see {log}")
    return text


def read_wrdata(path, columns):
    """Read an ngspice wrdata file (pairs of x and y columns) into x and a dict of y arrays."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable waveform ({exc})") from exc
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: expected {2 * len(columns)} columns, found {data.shape[1]}")
    x = data[:, 0]
    return x, {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}
