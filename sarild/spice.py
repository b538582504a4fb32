"""Running ngspice decks from command benches and make targets."""

import os
import re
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


def kit_cells(names=("sky130_fd_sc_hd__buf_2",), folder=None):
    """A run-time copy of the named kit standard cells, for decks that use a few of them."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise SimulationError(f"{library}: no such file")
    wanted = {name.lower() for name in names}
    kept, inside = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1].lower() in wanted:
            inside = True
            wanted.discard(words[1].lower())
        if inside:
            kept.append(line)
            if words[:1] == [".ends"]:
                inside = False
    if wanted:
        raise SimulationError(f"kit cells not found: {', '.join(sorted(wanted))}")
    path = Path(folder or workdir("kit")) / "kit_cells.spice"
    path.write_text("\n".join(kept) + "\n")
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


def schematic_lines(cells):
    """Includes for the named blocks that signoff's netlist leaves out.

    A configuration that lists only the drawn blocks gives its benches those
    alone, so the blocks around them come from their schematics. By hand every
    schematic is loaded already.
    """
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return []
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"netlist {path} not found")
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.M | re.I)}
    lines = []
    for cell in cells:
        if cell.lower() in defined:
            continue
        schematic = ROOT / "spice" / f"{cell}.spice"
        if not schematic.is_file():
            raise SimulationError(f"no schematic for {cell}")
        lines.append(f".include {schematic}")
    return lines


def run(deck, name, folder, timeout=None, tolerate=()):
    """Write DECK (without its title line) to FOLDER/NAME.sp, run it, return the log.

    A deck whose run prints an error, or exits non-zero, raises SimulationError.
    Error lines that match a pattern in TOLERATE are left to the caller.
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
           if (line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()
               or "timestep too small" in line.lower())
           and not any(re.search(pattern, line) for pattern in tolerate)]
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


def read_raw(path, names):
    """Vectors NAMES of a binary ngspice raw file of one real analysis.

    Returns (scale, {name: values}). A missing, truncated or garbled file, or a
    missing vector, raises.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SimulationError(f"{path}: not a binary raw file")
    header = blob[:marker].decode("latin-1").splitlines()
    fields = {}
    variables = []
    reading = False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                variables.append(parts[1].lower())
                continue
            reading = False
        if line.startswith("Variables:"):
            reading = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"{path}: garbled header") from error
    if "complex" in fields.get("flags", "") or len(variables) != count:
        raise SimulationError(f"{path}: expected {count} real variables, read {len(variables)}")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size < count * points or points < 2:
        raise SimulationError(f"{path}: truncated ({data.size} values for {points} points)")
    table = data[:count * points].reshape(points, count)
    vectors = {}
    for name in names:
        key = name.lower()
        if key not in variables:
            raise SimulationError(f"{path}: no vector {name} (has {', '.join(variables)})")
        vectors[name] = table[:, variables.index(key)]
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: non-finite values")
    return table[:, 0], vectors
