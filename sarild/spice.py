"""Running ngspice decks from command benches and make targets."""

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
COMBINED = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESS_LIB = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set, or typical when run by hand."""
    return {
        "name": os.environ.get("SIGNOFF_CORNER", "tt"),
        "process": os.environ.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "1.8")),
        "temp": float(os.environ.get("SIGNOFF_TEMP", "27")),
    }


def workdir(name):
    """The run folder: signoff's own, or build/NAME outside signoff."""
    base = os.environ.get("SIGNOFF_DIR")
    path = Path(base) if base else ROOT / "build" / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def header_lines():
    """Model and cell includes for a deck.

    Under signoff these are its header and netlist. By hand the kit's combined
    library is loaded at the process corner and the project's blocks are read
    from spice/.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        return [f".include {header}", f".include {netlist}"]
    if header or netlist:
        raise SimulationError("only one of SIGNOFF_HEADER and SIGNOFF_NETLIST is set")
    spot = corner()
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".lib {pdk}/{COMBINED} {PROCESS_LIB[spot['process']]}",
             f".temp {spot['temp']}", f".param vdd={spot['vdd']}"]
    lines += [f".include {path}" for path in sorted((ROOT / "spice").glob("*.spice"))
              if path.name != "sarild.spice"]
    return lines


def run(deck, name, folder, timeout=None):
    """Write DECK (without its title line) to FOLDER/NAME.sp, run it, return the log.

    A deck whose run prints an error, or exits non-zero, raises SimulationError.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    text = "\n".join([f"{name}", *header_lines(), f".include {ROOT}/models/coil.spice",
                      deck.strip(), ".end", ""])
    path.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
           or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: exit {done.returncode}; " + "; ".join(bad[:3]))
    return log


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file holding COUNT vectors on one scale.

    wrdata writes a scale and value pair for each vector. Returns (scale, values)
    with values shaped (count, points). A missing, empty or garbled file raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: garbled ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: expected {2 * count} finite columns, got {data.shape}")
    return data[:, 0], data[:, 1::2].T
