import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12
EPS_SI = 11.9 * EPS0

# "Simple Accurate Expressions for Planar Spiral Inductances", section II
WHEELER = {"square": (2.34, 2.75), "hexagonal": (2.33, 3.82), "octagonal": (2.25, 3.55)}
CURRENT_SHEET = {"square": (1.27, 2.07, 0.18, 0.13), "hexagonal": (1.09, 2.23, 0.00, 0.17),
                 "octagonal": (1.07, 2.29, 0.00, 0.19), "circle": (1.00, 2.46, 0.00, 0.20)}

# Substrate under the coil. The kit gives no bulk resistivity, so Yue's two fitted
# constants are set from an assumed 10 ohm cm with the return 20 um deep.
SUBSTRATE_OHM_M = 0.1
SUBSTRATE_DEPTH = 20e-6


class CoilError(ValueError):
    pass


@dataclass(frozen=True)
class Metal:
    name: str
    thickness: float       # m
    height: float          # bottom of the layer above the substrate, m
    sheet: float           # ohm per square
    area_cap: float        # to substrate, F/m2
    edge_cap: float        # fringe to substrate, F/m
    underpass_cap: float   # to the layer below, F/m2


@dataclass(frozen=True)
class Geometry:
    turns: float
    width: float
    spacing: float
    outer: float
    metal: Metal
    shape: str = "octagonal"


def tech_file():
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


def _first(text, pattern, name):
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        raise CoilError(f"technology file has no {name}")
    return [float(value) for value in found.groups()]


def read_metal(layer=5, path=None):
    """Top metal from the kit's Magic technology, nominal extraction values."""
    path = Path(path) if path else tech_file()
    if not path.is_file():
        raise CoilError(f"{path}: no such technology file")
    text = path.read_text()
    height, thickness = _first(text, rf"^\s*render\s+MET{layer}\s+\S+\s+([\d.]+)\s+([\d.]+)", f"render MET{layer}")
    sheet, = _first(text, rf"^\s*resist\s+\(allm{layer}\)/metal{layer}\s+([\d.]+)", f"resist allm{layer}")
    area, = _first(text, rf"^\s*defaultareacap\s+allm{layer}\s+metal{layer}\s+([\d.]+)", f"areacap allm{layer}")
    edge, = _first(text, rf"^\s*defaultperimeter\s+allm{layer}\s+metal{layer}\s+([\d.]+)", f"perimeter allm{layer}")
    below = layer - 1
    over, = _first(text, rf"^\s*defaultoverlap\s+allm{layer}\s+metal{layer}\s+allm{below}\s+metal{below}\s+([\d.]+)",
                   f"overlap allm{layer} on allm{below}")
    return Metal(f"met{layer}", thickness * 1e-6, height * 1e-6, sheet * 1e-3,
                 area * 1e-6, edge * 1e-12, over * 1e-6)


# GEOMETRY

def inner_diameter(coil):
    inner = coil.outer - 2 * coil.turns * coil.width - 2 * (coil.turns - 1) * coil.spacing
    if inner <= 0:
        raise CoilError(f"{coil.turns} turns of {coil.width * 1e6:g} um do not fit in {coil.outer * 1e6:g} um")
    return inner


def average_diameter(coil):
    return (coil.outer + inner_diameter(coil)) / 2


def fill_ratio(coil):
    inner = inner_diameter(coil)
    return (coil.outer - inner) / (coil.outer + inner)


def length(coil):
    """Winding length, the average turn's perimeter times the turns."""
    sides = {"square": 4, "hexagonal": 6, "octagonal": 8, "circle": None}[coil.shape]
    if sides is None:
        return math.pi * average_diameter(coil) * coil.turns
    return sides * math.tan(math.pi / sides) * average_diameter(coil) * coil.turns


# INDUCTANCE

def wheeler(coil):
    k1, k2 = WHEELER[coil.shape]
    return k1 * MU0 * coil.turns ** 2 * average_diameter(coil) / (1 + k2 * fill_ratio(coil))


def current_sheet(coil):
    c1, c2, c3, c4 = CURRENT_SHEET[coil.shape]
    rho = fill_ratio(coil)
    return MU0 * coil.turns ** 2 * average_diameter(coil) * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho ** 2)


# SERIES BRANCH AND SHUNTS
# "Physical Modeling of Spiral Inductors on Silicon", section II

def skin_depth(coil, frequency):
    rho = coil.metal.sheet * coil.metal.thickness
    return math.sqrt(rho / (math.pi * MU0 * frequency))


def series_resistance(coil, frequency):
    rho = coil.metal.sheet * coil.metal.thickness
    delta = skin_depth(coil, frequency)
    return rho * length(coil) / (coil.width * delta * (1 - math.exp(-coil.metal.thickness / delta)))


def winding_capacitance(coil):
    """Underpass overlap, one crossing of width squared a turn."""
    return math.floor(coil.turns) * coil.width ** 2 * coil.metal.underpass_cap


def oxide_capacitance(coil):
    """Per side. Yue's area term, plus the kit's fringe on the winding's outer and inner edges,
    which the neighbouring turns do not shield."""
    area = length(coil) * coil.width * coil.metal.area_cap / 2
    turn = length(coil) / coil.turns
    exposed = turn * (coil.outer + inner_diameter(coil)) / average_diameter(coil)
    return area + exposed * coil.metal.edge_cap / 2


def substrate(coil):
    """Per side, (Rsi, Csi) from Yue's Gsub and Csub per unit area."""
    gsub = 1 / (SUBSTRATE_OHM_M * SUBSTRATE_DEPTH)
    csub = EPS_SI / SUBSTRATE_DEPTH
    area = length(coil) * coil.width
    return 2 / (area * gsub), area * csub / 2


def shunt(coil, frequency):
    """Per side, Cox in series with Rsi parallel Csi, as Rp parallel Cp."""
    cox = oxide_capacitance(coil)
    rsi, csi = substrate(coil)
    w = 2 * math.pi * frequency
    rp = 1 / (w ** 2 * cox ** 2 * rsi) + rsi * (cox + csi) ** 2 / cox ** 2
    cp = cox * (1 + w ** 2 * (cox + csi) * csi * rsi ** 2) / (1 + w ** 2 * (cox + csi) ** 2 * rsi ** 2)
    return rp, cp


def self_resonance(coil, frequency):
    """One side grounded, the other loaded by the winding and its own shunt."""
    _, cp = shunt(coil, frequency)
    return 1 / (2 * math.pi * math.sqrt(current_sheet(coil) * (winding_capacitance(coil) + cp)))


@dataclass(frozen=True)
class PiModel:
    inductance: float
    wheeler: float
    resistance: float
    quality: float
    cox: float
    rsi: float
    csi: float
    rp: float
    cp: float
    cw: float
    self_resonance: float
    length: float
    inner: float


def pi_model(coil, frequency):
    inductance = current_sheet(coil)
    resistance = series_resistance(coil, frequency)
    rsi, csi = substrate(coil)
    rp, cp = shunt(coil, frequency)
    return PiModel(inductance, wheeler(coil), resistance, 2 * math.pi * frequency * inductance / resistance,
                   oxide_capacitance(coil), rsi, csi, rp, cp, winding_capacitance(coil),
                   self_resonance(coil, frequency), length(coil), inner_diameter(coil))


def meets(coil, inductance, tolerance=0.05):
    """The two published estimates agree with each other and with the aim."""
    found = current_sheet(coil)
    other = wheeler(coil)
    return abs(found / inductance - 1) <= tolerance and abs(other / found - 1) <= tolerance


# COILS OF THE DESIGN

def design_coils(metal=None):
    """Name to (geometry, aimed inductance, working frequency)."""
    metal = metal or read_metal(5)
    return {
        "wide": (Geometry(10, 4e-6, 1.6e-6, 210e-6, metal), 20e-9, 3.2e9),
        "tank_half": (Geometry(5, 15e-6, 2e-6, 305e-6, metal), 6.76e-9, 1.6e9),
        "vco": (Geometry(2.5, 20e-6, 2e-6, 205e-6, metal), 1.2e-9, 3.2e9),
        "buffer": (Geometry(9, 4e-6, 1.6e-6, 185e-6, metal), 13.9e-9, 3.2e9),
    }


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
DEFAULTS = {"l": 1e-9, "f": 3.2e9, "q": 10.0, "csub": 30e-15, "rsub": 300.0, "cw": 0.0}


def _number(text):
    found = re.fullmatch(r"([-+\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise CoilError(f"cannot read {text!r} as a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def instance_values(text, name):
    """l, f, q, csub, rsub and cw of one coil instance, defaults filled in."""
    found = re.search(rf"^{re.escape(name)}\s+\S+\s+\S+\s+coil\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise CoilError(f"no coil instance {name}")
    values = dict(DEFAULTS)
    for item in found.group(1).split():
        key, _, value = item.partition("=")
        if key.lower() not in values or not value:
            raise CoilError(f"{name}: unexpected {item!r}")
        values[key.lower()] = _number(value)
    return values


def netlist_misses(text, name, coil, frequency, tolerance=0.03):
    """Differences between a coil instance and the pi model of its geometry."""
    values = instance_values(text, name)
    model = pi_model(coil, frequency)
    rser = 2 * math.pi * values["f"] * values["l"] / values["q"]
    pairs = {"l": (values["l"], model.inductance), "csub": (values["csub"], model.cox),
             "rsub": (values["rsub"], model.rsi), "cw": (values["cw"], model.cw),
             "rser": (rser, series_resistance(coil, values["f"]))}
    return [f"{name} {key} {used:.4g} against {found:.4g}" for key, (used, found) in pairs.items()
            if abs(used / found - 1) > tolerance]
