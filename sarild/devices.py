"""The kit's transistor subcircuits written once for each size the standard cells use.

Each kit transistor holds its own binned models, whose parameters depend on
its size, so ngspice copies and evaluates every bin for every transistor. A
size used by many transistors gets the subcircuit's parameters as global
parameters and its bins as global models instead, with the same expressions.
"""

import re
from pathlib import Path

from sarild.gates import NetlistError

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_]*"


# READING THE MODEL FILES
def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.sub(r"\s\$.*$", "", stripped)
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def unquote(word):
    return word.strip("'\"")


def library_section(path, section):
    """Lines of one .lib section of the file PATH."""
    lines = logical_lines(Path(path).read_text(errors="replace"))
    kept, inside = [], False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
            continue
        if key == ".endl":
            if inside:
                return kept
            continue
        if inside:
            kept.append(line)
    raise NetlistError(f"{path}: no .lib section {section}")


def resolve(lines, folder, found, wanted, seen):
    """Walk LINES and the files they include, keeping the first .subckt of each name in WANTED."""
    index = 0
    while index < len(lines):
        line = lines[index]
        words = line.split()
        key = words[0].lower()
        if key == ".include" and len(words) >= 2:
            path = (Path(folder) / unquote(words[1])).resolve()
            if not path.is_file():
                raise NetlistError(f"included file {path} not found")
            if path not in seen:
                seen.add(path)
                resolve(logical_lines(path.read_text(errors="replace")), path.parent, found, wanted, seen)
        elif key == ".lib" and len(words) >= 3:
            path = (Path(folder) / unquote(words[1])).resolve()
            if not path.is_file():
                raise NetlistError(f"library {path} not found")
            resolve(library_section(path, words[2]), path.parent, found, wanted, seen)
        elif key == ".subckt" and len(words) >= 2:
            name = words[1].lower()
            end = index + 1
            while end < len(lines) and lines[end].split()[0].lower() != ".ends":
                end += 1
            if name in wanted and name not in found:
                found[name] = lines[index:end + 1]
            index = end
        elif key == ".param":
            found.setdefault(".param", []).append(line)
        index += 1
    return found


def subcircuits(header_lines, names):
    """Bodies of the named subcircuits, as logical lines, from the files that HEADER_LINES load.

    The global .param lines met on the way are returned under the key ".param".
    """
    wanted = {name.lower() for name in names}
    found = resolve(list(header_lines), Path.cwd(), {}, wanted, set())
    missing = wanted - set(found)
    if missing:
        raise NetlistError(f"no model subcircuit for {', '.join(sorted(missing))}")
    return found


def mismatch_off(found):
    """Fail unless the header sets MC_MM_SWITCH to 0, as the global parameters draw once per size."""
    values = [line for line in found.get(".param", []) if re.search(r"\bmc_mm_switch\s*=", line, re.I)]
    if not values:
        raise NetlistError("the model header does not set MC_MM_SWITCH")
    last = re.search(r"\bmc_mm_switch\s*=\s*(\S+)", values[-1], re.I).group(1)
    try:
        off = float(last) == 0
    except ValueError:
        off = False
    if not off:
        raise NetlistError(f"MC_MM_SWITCH is {last}: mismatch sampling needs the kit's own subcircuits")


# ONE SIZE AS GLOBAL PARAMETERS AND MODELS
def assignments(text):
    """name = value pairs of a parameter list; a value may be a braced expression."""
    pairs = []
    pattern = re.compile(rf"({IDENTIFIER})\s*=\s*(\{{[^{{}}]*\}}|'[^']*'|[^\s{{}}]+)")
    position = 0
    for match in pattern.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unreadable parameters near {text[position:match.start()].strip()[:40]!r}")
        pairs.append((match.group(1).lower(), match.group(2)))
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unreadable parameters near {text[position:].strip()[:40]!r}")
    return pairs


def renamed(value, local, prefix):
    """VALUE with each local parameter name inside braces given PREFIX."""
    def inside(match):
        body = match.group(1)
        for name in sorted(local, key=len, reverse=True):
            body = re.sub(rf"(?<![A-Za-z0-9_.]){re.escape(name)}(?![A-Za-z0-9_(])",
                          prefix + name, body, flags=re.I)
        return "{" + body + "}"
    if value.startswith("'") and value.endswith("'"):
        value = "{" + value[1:-1] + "}"
    return re.sub(r"\{([^{}]*)\}", inside, value)


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"unreadable size {text!r}")
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"unknown suffix in {text!r}")
    return float(match.group(1)) * scale[suffix]


def model_range(card):
    values = {}
    for key in ("lmin", "lmax", "wmin", "wmax"):
        found = re.search(rf"\b{key}\s*=\s*([-+0-9.eE]+)", card, re.I)
        if not found:
            return None
        values[key] = float(found.group(1))
    return values


def size_lines(body, sizes, prefix, scale=1e-6):
    """Global parameters and models for one transistor size.

    BODY is the kit subcircuit as logical lines, SIZES the instance's own
    parameters (name -> value, in the instance's units) and SCALE the kit's
    .option scale. Returns (lines, device) where device is the M-line tail:
    the model name and the instance parameters.
    """
    header = body[0].split()
    if header[0].lower() != ".subckt" or body[-1].split()[0].lower() != ".ends":
        raise NetlistError("not a subcircuit")
    nodes = [word for word in header[2:] if "=" not in word]
    params = assignments(" ".join(word for word in header[2:] if word not in nodes))
    device, cards = None, []
    for line in body[1:-1]:
        key = line.split()[0].lower()
        if key == ".param":
            params += assignments(line[len(".param"):])
        elif key == ".model":
            cards.append(line)
        elif key[0] == "m":
            if device is not None:
                raise NetlistError(f"{header[1]}: more than one transistor")
            device = line
        else:
            raise NetlistError(f"{header[1]}: unexpected line {line[:40]!r}")
    if device is None or len(nodes) != 4:
        raise NetlistError(f"{header[1]}: no four-terminal transistor")

    # PARAMETERS
    local = [name for name, _ in params]
    unknown = set(sizes) - set(local)
    if unknown:
        raise NetlistError(f"{header[1]} takes no parameter {', '.join(sorted(unknown))}")
    lines = []
    for name, value in params:
        value = repr(float(sizes[name])) if name in sizes else renamed(value, local, prefix)
        lines.append(f".param {prefix}{name}={value}")

    # BINS
    words = device.split()
    base = words[5].lower()
    length = float(sizes.get("l", 1)) * scale
    width = float(sizes.get("w", 1)) * scale / float(sizes.get("nf", 1))
    kept = 0
    for card in cards:
        name = card.split()[1].lower()
        if not (name == base or name.startswith(base + ".")):
            continue
        limits = model_range(card)
        if limits and not (limits["lmin"] * (1 - 1e-9) <= length <= limits["lmax"] * (1 + 1e-9)
                           and limits["wmin"] * (1 - 1e-9) <= width <= limits["wmax"] * (1 + 1e-9)):
            continue
        kept += 1
        suffix = name[len(base):]
        rest = card.split(None, 3)
        lines.append(f".model {prefix}model{suffix} {rest[2]} {renamed(rest[3], local, prefix) if len(rest) > 3 else ''}")
    if not kept:
        raise NetlistError(f"{header[1]}: no model bin holds l={length:.3g} w={width:.3g}")

    # INSTANCE
    # Each instance parameter is a global one too, so that a transistor line
    # holds plain names.
    tail = []
    for name, value in assignments(" ".join(words[6:])):
        lines.append(f".param {prefix}m_{name}={renamed(value, local, prefix)}")
        tail.append(f"{name}={{{prefix}m_{name}}}")
    return lines, f"{prefix}model {' '.join(tail)}"


# THE CELLS WITH PLAIN TRANSISTORS
def flatten_cells(cells_text, bodies, prefix="kit"):
    """Kit cell netlists with each transistor subcircuit replaced by an M line of its size.

    BODIES maps each transistor subcircuit name to its logical lines. Other
    instances (resistors, diodes) are kept as they are. Returns (text, sizes
    used).
    """
    sizes = {}
    models = []
    out = []
    for raw in logical_lines(cells_text):
        words = raw.split()
        name = next((word for word in words[1:] if word.lower() in bodies), None)
        if not words[0].lower().startswith("x") or name is None:
            out.append(raw)
            continue
        position = [word.lower() for word in words].index(name.lower())
        nodes = words[1:position]
        given = {}
        for pair in words[position + 1:]:
            key, _, value = pair.partition("=")
            given[key.lower()] = number(value) if value else None
        if len(nodes) != 4 or None in given.values():
            raise NetlistError(f"unreadable transistor line {raw[:60]!r}")
        key = (name.lower(), tuple(sorted(given.items())))
        if key not in sizes:
            label = f"{prefix}{len(sizes)}_"
            lines, device = size_lines(bodies[name.lower()], given, label)
            sizes[key] = device
            models += lines
        out.append(f"m{words[0]} {' '.join(nodes)} {sizes[key]}")
    return "\n".join(models + out) + "\n", len(sizes)
