"""Structural Verilog of kit cells as a SPICE subcircuit that starts from a gate-level run's flop states."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KIT = "sky130A/libs.ref/sky130_fd_sc_hd"
SUPPLY_PINS = {"vpwr": "supply", "vpb": "supply", "vgnd": "ground", "vnb": "ground"}
CONSTANTS = {"'0": "ground", "'1": "supply"}

# STORAGE NODES OF THE KIT FLOPS
# Each flop type has its clock pin, the clock level at which its master latch
# holds, and the nodes of each latch that equal Q and not Q while that latch
# holds. The other latch follows its input meanwhile.
RISE = ("clk", 1)
FALL = ("clk_n", 0)
DFRTP = ((["a_761_289#"], ["a_543_47#"]), (["a_1108_47#"], ["a_1283_21#"]))
FLOPS = {
    "sky130_fd_sc_hd__dfrtp_1": (RISE, *DFRTP),
    "sky130_fd_sc_hd__dfrtp_2": (RISE, *DFRTP),
    "sky130_fd_sc_hd__dfrtp_4": (RISE, *DFRTP),
    "sky130_fd_sc_hd__dfstp_1": (RISE, (["a_652_21#"], ["a_476_47#"]), (["a_1032_413#"], ["a_1182_261#"])),
    "sky130_fd_sc_hd__dfstp_2": (RISE, (["a_652_21#"], ["a_476_47#"]), (["a_1028_413#"], ["a_1178_261#"])),
    "sky130_fd_sc_hd__dfstp_4": (RISE, (["a_652_21#"], ["a_476_47#"]), (["a_1028_413#"], ["a_1178_261#"])),
    "sky130_fd_sc_hd__dfrtn_1": (FALL, *DFRTP),
}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    path: tuple  # instance names from the top down
    cell: str
    pins: dict   # pin name -> list of bits, or [] when left open

    @property
    def name(self):
        return "/".join(self.path)


@dataclass
class Netlist:
    module: str
    ports: list                      # port bits in order
    directions: dict                 # port bit -> input, output or inout
    instances: list
    aliases: list = field(default_factory=list)     # (bit, bit) pairs from assign
    port_bits: dict = field(default_factory=dict)   # port name -> its bits


def library(name):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk) / KIT / name


# VERILOG
TOKEN = re.compile(r"""
    (?P<escaped>\\\S+)
  | (?P<number>(\d+)?'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{}.,;:=#])
""", re.VERBOSE)


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    found = []
    position = 0
    for match in TOKEN.finditer(text):
        skipped = text[position:match.start()]
        if skipped.strip():
            raise NetlistError(f"unreadable Verilog near {skipped.strip()[:40]!r}")
        position = match.end()
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            kind, value = "name", value[1:]
        found.append((kind, value))
    if text[position:].strip():
        raise NetlistError(f"unreadable Verilog near {text[position:].strip()[:40]!r}")
    return found


def constant_bits(literal):
    """Bits of a Verilog number, most significant first."""
    match = re.fullmatch(r"(\d+)?'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)", literal)
    if not match:
        value, width = int(literal), 32
        return [f"'{(value >> bit) & 1}" for bit in range(width - 1, -1, -1)]
    width = int(match.group(1)) if match.group(1) else 32
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"undefined constant {literal}")
    value = int(digits, base)
    return [f"'{(value >> bit) & 1}" for bit in range(width - 1, -1, -1)]


class Parser:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0
        self.ranges = {}

    def peek(self, offset=0):
        spot = self.index + offset
        return self.items[spot] if spot < len(self.items) else (None, None)

    def take(self, expected=None):
        if self.index >= len(self.items):
            raise NetlistError("Verilog ends early")
        kind, value = self.items[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, read {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, read {value!r}")
        return value

    def number(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            raise NetlistError(f"expected an index, read {value!r}")
        return int(value)

    def span(self):
        """An optional [msb:lsb], as the list of indices from msb to lsb."""
        if self.peek()[1] != "[":
            return None
        self.take("[")
        first = self.number()
        last = first
        if self.peek()[1] == ":":
            self.take(":")
            last = self.number()
        self.take("]")
        step = -1 if first >= last else 1
        return list(range(first, last + step, step))

    def bits_of(self, name, indices):
        declared = self.ranges.get(name)
        if name not in self.ranges:
            raise NetlistError(f"undeclared net {name}")
        if indices is None:
            return [name] if declared is None else [f"{name}[{index}]" for index in declared]
        if declared is None or any(index not in declared for index in indices):
            raise NetlistError(f"{name}[{indices[0]}:{indices[-1]}] outside its declaration")
        return [f"{name}[{index}]" for index in indices]

    def expression(self):
        """Bits of a net, part-select, constant or concatenation, most significant first."""
        kind, value = self.peek()
        if value == "{":
            self.take("{")
            bits = []
            while True:
                bits += self.expression()
                if self.peek()[1] == "}":
                    self.take("}")
                    return bits
                self.take(",")
        if kind == "number":
            self.take()
            return constant_bits(value)
        name = self.name()
        return self.bits_of(name, self.span())

    def declaration(self, netlist, kind):
        indices = self.span()
        while True:
            name = self.name()
            if name in self.ranges and self.ranges[name] != indices:
                raise NetlistError(f"{name} declared twice with different ranges")
            self.ranges[name] = indices
            if kind != "wire":
                for bit in self.bits_of(name, None):
                    netlist.directions[bit] = kind
            if self.take()[1] == ";":
                return

    def instance(self, netlist, cell):
        if self.peek()[1] == "#":
            raise NetlistError(f"parameters on cell {cell} are not read")
        name = self.name()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.name()
            self.take("(")
            bits = [] if self.peek()[1] == ")" else self.expression()
            self.take(")")
            if pin in pins:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            pins[pin] = bits
            if self.peek()[1] == ",":
                self.take(",")
            elif self.peek()[1] != ")":
                raise NetlistError(f"{name}: pins must be connected by name")
        self.take(")")
        self.take(";")
        netlist.instances.append(Instance((name,), cell, pins))

    def module(self):
        self.take("module")
        netlist = Netlist(self.name(), [], {}, [])
        port_names = []
        if self.peek()[1] == "(":
            self.take("(")
            while self.peek()[1] != ")":
                port_names.append(self.name())
                if self.peek()[1] == ",":
                    self.take(",")
            self.take(")")
        self.take(";")
        while True:
            kind, value = self.take()
            if value == "endmodule":
                break
            if value in ("input", "output", "inout", "wire"):
                self.declaration(netlist, value)
            elif value == "assign":
                left = self.expression()
                self.take("=")
                right = self.expression()
                self.take(";")
                if len(left) != len(right):
                    right = right[-len(left):] if len(right) > len(left) else None
                    if right is None:
                        raise NetlistError("assign of unequal widths")
                netlist.aliases += list(zip(left, right))
            elif kind == "name":
                self.instance(netlist, value)
            else:
                raise NetlistError(f"unexpected {value!r} in module {netlist.module}")
        for port in port_names:
            if port not in self.ranges:
                raise NetlistError(f"port {port} is not declared")
            netlist.port_bits[port] = self.bits_of(port, None)
            netlist.ports += netlist.port_bits[port]
        undirected = [bit for bit in netlist.ports if bit not in netlist.directions]
        if undirected:
            raise NetlistError(f"ports without a direction: {', '.join(undirected[:5])}")
        return netlist


def flatten(modules, top):
    """TOP with every instance of another module of MODULES replaced by that module's contents.

    A net inside an instance is named by its instance path and its own name.
    """
    flat = Netlist(top.module, list(top.ports), dict(top.directions), [], list(top.aliases),
                   dict(top.port_bits))

    def expand(module, path, outside):
        def rename(bit):
            if bit in CONSTANTS or not path:
                return bit
            return outside.get(bit, "/".join(path) + "/" + bit)

        if path:
            flat.aliases += [(rename(a), rename(b)) for a, b in module.aliases]
        for instance in module.instances:
            pins = {pin: [rename(bit) for bit in bits] for pin, bits in instance.pins.items()}
            inner = modules.get(instance.cell)
            if inner is None:
                flat.instances.append(Instance(path + instance.path, instance.cell, pins))
                continue
            if len(path) > 16:
                raise NetlistError(f"module {instance.cell} instantiates itself")
            mapping = {}
            for pin, bits in pins.items():
                if pin not in inner.port_bits:
                    raise NetlistError(f"{instance.name}: module {instance.cell} has no port {pin}")
                own = inner.port_bits[pin]
                if bits and len(bits) != len(own):
                    raise NetlistError(f"{instance.name}: port {pin} takes {len(own)} bits, given {len(bits)}")
                mapping.update(zip(own, bits))
            # The port's own names inside the instance stay as aliases, since a
            # SPEF file may name the net by either.
            inside = "/".join(path + instance.path)
            flat.aliases += [(f"{inside}/{own}", outer) for own, outer in mapping.items()]
            expand(inner, path + instance.path, mapping)

    expand(top, (), {})
    return flat


def read_verilog(path, top=None):
    """The module TOP (or the only module) of a structural Verilog file, with its submodules flattened."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    parser = Parser(path.read_text())
    modules = {}
    while parser.index < len(parser.items):
        parser.ranges = {}
        module = parser.module()
        if module.module in modules:
            raise NetlistError(f"{path}: module {module.module} defined twice")
        modules[module.module] = module
    if not modules:
        raise NetlistError(f"{path}: no module")
    if top is None:
        used = {instance.cell for module in modules.values() for instance in module.instances}
        tops = [name for name in modules if name not in used]
        if len(tops) != 1:
            raise NetlistError(f"{path}: {len(tops)} top modules and no top named")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")
    return flatten(modules, modules[top])


# KIT CELLS
def kit_netlists(folder=None):
    """Text of every cell netlist of the kit, the extra fill and decap cells included."""
    folder = Path(folder or library("spice"))
    paths = sorted(folder.glob("*.spice"))
    if not paths:
        raise NetlistError(f"{folder}: no cell netlists")
    return "\n".join(path.read_text() for path in paths)


def kit_subcircuits(text):
    """Each .subckt of TEXT as (port names, lines), by lower-case name."""
    found = {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words[:1] and words[0].lower() == ".subckt":
            end = index
            while end < len(lines) and not lines[end].lower().startswith(".ends"):
                end += 1
            found.setdefault(words[1].lower(), ([word.lower() for word in words[2:]], lines[index:end + 1]))
            index = end
        index += 1
    if not found:
        raise NetlistError("no subcircuits in the kit netlists")
    return found


def kit_ports(text=None):
    """Port order of every kit cell."""
    return {name: ports for name, (ports, _) in kit_subcircuits(text or kit_netlists()).items()}


def kit_cells_text(names, text=None, prefix=""):
    """The named kit cells as one netlist, each renamed with PREFIX."""
    cells = kit_subcircuits(text or kit_netlists())
    missing = sorted({name.lower() for name in names} - set(cells))
    if missing:
        raise NetlistError(f"kit cells not found: {', '.join(missing)}")
    out = []
    for name in sorted({name.lower() for name in names}):
        ports, lines = cells[name]
        out.append(f".subckt {prefix}{name} {' '.join(ports)}")
        out += lines[1:-1]
        out.append(f".ends {prefix}{name}")
    return "\n".join(out) + "\n"


def cell_pins(path=None):
    """Input and output pins of every kit cell, from its Verilog model."""
    path = Path(path or library("verilog/sky130_fd_sc_hd.v"))
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    pins = {}
    for match in re.finditer(r"^module\s+(\S+)\s*\((.*?)^endmodule", path.read_text(), re.M | re.S):
        name = match.group(1).lower()
        if name in pins:
            continue
        found = {"input": [], "output": []}
        for kind, names in re.findall(r"^\s*(input|output)\s+([^;]*);", match.group(2), re.M):
            found[kind] += [word.strip().lower() for word in names.split(",") if word.strip()]
        pins[name] = found
    if not pins:
        raise NetlistError(f"{path}: no modules")
    return pins


def sequential_cells(path=None):
    """Kit cells whose Verilog model holds a flop or latch primitive."""
    path = Path(path or library("verilog/sky130_fd_sc_hd.v"))
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    found = set()
    for match in re.finditer(r"^module\s+(\S+)\s*\((.*?)^endmodule", path.read_text(), re.M | re.S):
        if re.search(r"udp_(dff|dlatch)", match.group(2)):
            found.add(match.group(1).lower())
    if not found:
        raise NetlistError(f"{path}: no sequential cells")
    return found


# NETS
class Nets:
    """Connected bits, each class named once as a SPICE node."""

    def __init__(self, netlist, supply="vpwr", ground="vgnd"):
        self.parent = {}
        for left, right in netlist.aliases:
            self.join(left, right)
        self.supply, self.ground = supply, ground
        self.netlist = netlist
        self.names = {}          # class root -> node
        self.port_names = {}     # port bit -> node
        self.extra = []          # zero-volt sources between ports that are one net
        used = {"0", supply, ground}
        classes = {}
        bits = list(netlist.ports) + [bit for instance in netlist.instances
                                      for pin in instance.pins.values() for bit in pin]
        for bit in bits + [bit for pair in netlist.aliases for bit in pair]:
            classes.setdefault(self.find(bit), []).append(bit)
        for root, members in classes.items():
            constant = [CONSTANTS[bit] for bit in members if bit in CONSTANTS]
            if len(set(constant)) > 1:
                raise NetlistError("a net is tied to both 0 and 1")
            ports = list(dict.fromkeys(bit for bit in members if bit in netlist.directions))
            if constant:
                node = supply if constant[0] == "supply" else ground
                shared = []
            else:
                node = self.unique(ports[0] if ports else min(members, key=lambda bit: (len(bit), bit)), used)
                shared, ports = ports[:1], ports[1:]
            for port in shared:
                self.port_names[port] = node
            for port in ports:
                own = self.unique(port, used)
                self.extra.append((own, node))
                self.port_names[port] = own
            self.names[root] = node
        self.open_count = 0

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        root = bit
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[bit] != root:
            self.parent[bit], bit = root, self.parent[bit]
        return root

    def join(self, left, right):
        a, b = self.find(left), self.find(right)
        if a != b:
            # A constant stays the root of its class.
            if a in CONSTANTS:
                a, b = b, a
            self.parent[a] = b

    @staticmethod
    def unique(bit, used):
        base = re.sub(r"[^a-z0-9_]", "_", bit.lower().replace("[", "_").replace("]", "")) or "n"
        if base[0].isdigit():
            base = "n" + base
        name, count = base, 1
        while name in used:
            count += 1
            name = f"{base}_{count}"
        used.add(name)
        return name

    def node(self, bit):
        if bit in self.port_names:
            return self.port_names[bit]
        return self.names[self.find(bit)]

    def open(self):
        self.open_count += 1
        return f"open_{self.open_count}"


def instance_name(name):
    return "x" + re.sub(r"[^a-z0-9_]", "_", name.lower())


def to_spice(netlist, ports_of, name=None, capacitance=None, supply="vpwr", ground="vgnd"):
    """The netlist as one subcircuit on the kit cells, with SUPPLY and GROUND last among its ports.

    CAPACITANCE maps a net's bit name to farads, placed to ground as the
    routed wire load. Returns (text, nets).
    """
    nets = Nets(netlist, supply, ground)
    rails = {"supply": supply, "ground": ground}
    ports = [nets.node(bit) for bit in netlist.ports]
    lines = [f".subckt {name or netlist.module} {' '.join(ports)} {supply} {ground}"]
    seen = set()
    for instance in netlist.instances:
        cell = instance.cell.lower()
        if cell not in ports_of:
            raise NetlistError(f"{instance.name}: cell {instance.cell} is not in the kit netlists")
        label = instance_name(instance.name)
        if label in seen:
            raise NetlistError(f"two instances named {label}")
        seen.add(label)
        pins = {pin.lower(): bits for pin, bits in instance.pins.items()}
        unknown = set(pins) - set(ports_of[cell])
        if unknown:
            raise NetlistError(f"{instance.name}: {instance.cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in ports_of[cell]:
            bits = pins.get(pin)
            if pin in SUPPLY_PINS and not bits:
                nodes.append(rails[SUPPLY_PINS[pin]])
            elif not bits:
                nodes.append(nets.open())
            elif len(bits) != 1:
                raise NetlistError(f"{instance.name}: pin {pin} takes {len(bits)} bits")
            else:
                nodes.append(nets.node(bits[0]))
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    for index, (port, node) in enumerate(nets.extra):
        lines.append(f"vtie{index} {port} {node} 0")
    for index, (bit, farads) in enumerate(sorted((capacitance or {}).items())):
        if bit in CONSTANTS:
            continue
        try:
            node = nets.node(bit)
        except KeyError as error:
            raise NetlistError(f"wire load on {bit}, which is no net of the netlist") from error
        if farads > 0 and node not in (supply, ground):
            lines.append(f"cwire{index} {node} {ground} {farads:.6e}")
    lines.append(f".ends {name or netlist.module}")
    return "\n".join(lines) + "\n", nets


# WIRE LOAD
def read_spef(path):
    """Total capacitance of each net of a SPEF file, in farads, by its Verilog bit name."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    text = path.read_text()
    unit = re.search(r"^\*C_UNIT\s+([\d.eE+-]+)\s+(FF|PF|NF|UF|F)\s*$", text, re.M | re.I)
    if not unit:
        raise NetlistError(f"{path}: no *C_UNIT line")
    scale = float(unit.group(1)) * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9, "uf": 1e-6, "f": 1.0}[unit.group(2).lower()]
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(PORTS|D_NET|POWER_NETS|GROUND_NETS)", text, re.M | re.S)
    if section:
        for line in section.group(1).splitlines():
            words = line.split()
            if len(words) == 2 and words[0].startswith("*"):
                names[words[0]] = words[1]
            elif words:
                raise NetlistError(f"{path}: unreadable name map line {line.strip()!r}")
    loads = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        net = names.get(match.group(1), match.group(1))
        if match.group(1).startswith("*") and match.group(1) not in names:
            raise NetlistError(f"{path}: {match.group(1)} is not in the name map")
        try:
            value = float(match.group(2)) * scale
        except ValueError as error:
            raise NetlistError(f"{path}: unreadable capacitance {match.group(2)!r}") from error
        loads[re.sub(r"\\(.)", r"\1", net)] = value
    if not loads:
        raise NetlistError(f"{path}: no *D_NET")
    return loads


# FLOP STATE
def flops(netlist, sequential):
    """Flop instances of NETLIST; a sequential cell with no known storage nodes fails."""
    found = []
    for instance in netlist.instances:
        cell = instance.cell.lower()
        if cell in FLOPS:
            found.append(instance)
        elif cell in sequential:
            raise NetlistError(f"{instance.name}: no storage nodes known for {instance.cell}")
    return found


def check_flop_nodes(text=None):
    """Every storage node of FLOPS must exist in the kit's netlist of its cell."""
    cells = kit_subcircuits(text or kit_netlists())
    for cell, ((clock, _), master, slave) in FLOPS.items():
        if cell not in cells:
            raise NetlistError(f"{cell}: not in the kit netlists")
        ports, lines = cells[cell]
        body = " ".join(lines[1:]) + " "
        if clock not in ports:
            raise NetlistError(f"{cell}: no clock pin {clock}")
        for node in master[0] + master[1] + slave[0] + slave[1]:
            if f" {node} " not in body:
                raise NetlistError(f"{cell}: no node {node}")


def clock_pin(cell):
    return FLOPS[cell.lower()][0][0]


def state_holds(instances, states, clocks, vdd, prefix, release=20e-12):
    """Lines that hold each flop of INSTANCES in its state until RELEASE.

    STATES and CLOCKS map each flop's name to its Q and to the level of its
    clock pin. PREFIX is the hierarchical name of the subcircuit instance.
    The latch that holds is tied to the state through a switch for the
    operating point, and the slave too where it follows the master, because
    ngspice's operating point with .ic on hundreds of latch nodes takes many
    minutes.
    """
    missing = [instance.name for instance in instances
               if instance.name not in states or instance.name not in clocks]
    if missing:
        raise NetlistError(f"no state or clock level for {len(missing)} flops, first {missing[0]}")
    lines = [f"vstate_high state_high 0 {vdd:g}",
             f"vstate_hold state_hold 0 pwl(0 1 {release:.3e} 1 {release * 1.05:.3e} 0)",
             ".model state_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)"]
    count = 0
    for instance in instances:
        state, clock = states[instance.name], clocks[instance.name]
        if state not in (0, 1) or clock not in (0, 1):
            raise NetlistError(f"{instance.name}: state {state!r} and clock {clock!r} must be 0 or 1")
        (_, master_holds), master, slave = FLOPS[instance.cell.lower()]
        held = [master, slave] if clock == master_holds else [slave]
        label = instance_name(instance.name)
        for same, opposite in held:
            for node, level in [(node, state) for node in same] + [(node, 1 - state) for node in opposite]:
                count += 1
                rail = "state_high" if level else "0"
                lines.append(f"sstate{count} {prefix}.{label}.{node} {rail} state_hold 0 state_switch")
    return lines


# COMPARISON
def words(levels, vdd):
    """Unsigned words from logic levels (rows of bits, most significant first); a level near mid-rail fails."""
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    if not np.all(np.isfinite(levels)):
        raise NetlistError("a logic level is not finite")
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if undecided.any():
        row, column = np.argwhere(undecided)[0]
        raise NetlistError(f"bit {column} of sample {row} sits at {levels[row, column]:.3f} V, "
                           f"between the logic levels")
    bits = (levels > vdd / 2).astype(int)
    return [int("".join(map(str, row)), 2) for row in bits]


def compare_words(expected, measured, label):
    """Fail unless MEASURED equals EXPECTED sample by sample and the words move."""
    expected, measured = list(expected), list(measured)
    if len(expected) != len(measured) or not expected:
        raise NetlistError(f"{label}: {len(measured)} words measured against {len(expected)} expected")
    wrong = [index for index, (a, b) in enumerate(zip(expected, measured)) if a != b]
    if wrong:
        raise NetlistError(f"{label}: words {measured} on transistors, {expected} in the gate-level run "
                           f"(first difference at sample {wrong[0]})")
    if len(set(expected)) < 2:
        raise NetlistError(f"{label}: every word is {expected[0]}, so the run shows no moving state")


def state_mismatches(expected, measured):
    """Names of the flops whose MEASURED state differs from EXPECTED; a flop missing from either fails."""
    if set(expected) != set(measured):
        missing = sorted(set(expected) ^ set(measured))
        raise NetlistError(f"{len(missing)} flops are in only one of the runs, first {missing[0]}")
    return sorted(name for name in expected if expected[name] != measured[name])


# GATE-LEVEL RUN
def read_gate_run(text, flop_names=()):
    """Lock time, dump time, flop states and divider words from the power testbench's printout.

    Times are in seconds. The states are read at the dump and at the final
    time, and the clock pins at the dump; every flop named in FLOP_NAMES must
    have a 0 or 1 in each.
    """
    run = {"words": [], "dump_states": {}, "final_states": {}, "clocks": {}}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "word" and len(words) == 3:
                if not re.fullmatch(r"\d+", words[2]):
                    raise NetlistError(f"divider word {words[2]} is not a number")
                run["words"].append((float(words[1]) * 1e-9, int(words[2])))
            elif words[0] in ("lock", "dump", "final") and len(words) == 2:
                run[words[0]] = float(words[1]) * 1e-9
            elif words[0] in ("state", "end_state", "clock") and len(words) == 3:
                key = {"state": "dump_states", "end_state": "final_states", "clock": "clocks"}[words[0]]
                if words[2] not in ("0", "1"):
                    raise NetlistError(f"flop {words[1]} reads {words[2]}")
                run[key][words[1]] = int(words[2])
        except ValueError as error:
            raise NetlistError(f"unreadable gate-level line {line!r}") from error
    for key in ("lock", "dump", "final"):
        if key not in run:
            raise NetlistError(f"the gate-level run printed no {key} time")
    if not run["words"]:
        raise NetlistError("the gate-level run printed no divider words")
    for key in ("dump_states", "final_states", "clocks"):
        missing = [name for name in flop_names if name not in run[key]]
        if missing:
            raise NetlistError(f"the gate-level run gave no state for {len(missing)} flops, first {missing[0]}")
    return run


def words_at(run, offsets, tolerance=0.05e-9):
    """The gate-level words at each time after the dump in OFFSETS (seconds).

    A non-positive offset takes the word in force at the dump; every other
    offset must meet a printed word within TOLERANCE.
    """
    found = []
    for offset in offsets:
        if offset <= 0:
            before = [word for time, word in run["words"] if time <= run["dump"]]
            if not before:
                raise NetlistError("no divider word before the dump")
            found.append(before[-1])
            continue
        near = [word for time, word in run["words"] if abs(time - run["dump"] - offset) <= tolerance]
        if len(near) != 1:
            raise NetlistError(f"{len(near)} divider words printed {offset * 1e9:.2f} ns after the dump")
        found.append(near[0])
    return found
