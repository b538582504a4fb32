import dataclasses
import math

import pytest

from sarild import coil
from sarild.spice import ROOT


@pytest.fixture(scope="module")
def metal():
    return coil.read_metal(5)


@pytest.fixture(scope="module")
def coils(metal):
    return coil.design_coils(metal)


def test_kit_top_metal(metal):
    assert metal.thickness == pytest.approx(1.26e-6)
    assert metal.height == pytest.approx(5.3711e-6)
    assert metal.sheet == pytest.approx(0.029)
    assert metal.area_cap * metal.height / coil.EPS0 == pytest.approx(3.8, abs=0.2)


def test_missing_technology_file_fails(tmp_path):
    with pytest.raises(coil.CoilError):
        coil.read_metal(5, tmp_path / "nokit.tech")


def test_technology_file_without_layer_fails(tmp_path):
    path = tmp_path / "nokit.tech"
    path.write_text(" render MET5 metal6 5.3711 1.26\n")
    with pytest.raises(coil.CoilError):
        coil.read_metal(5, path)


def test_square_estimates_agree(metal):
    square = coil.Geometry(4, 10e-6, 2e-6, 200e-6, metal, "square")
    assert coil.inner_diameter(square) == pytest.approx(108e-6)
    assert coil.length(square) == pytest.approx(4 * 4 * 154e-6)
    assert coil.wheeler(square) == pytest.approx(coil.current_sheet(square), rel=0.03)


@pytest.mark.parametrize("name", ["wide", "tank_half", "vco", "buffer"])
def test_design_coils_reach_their_inductance(coils, name):
    geometry, inductance, _ = coils[name]
    assert coil.meets(geometry, inductance)


def test_double_diameter_misses(coils):
    geometry, inductance, _ = coils["wide"]
    assert not coil.meets(dataclasses.replace(geometry, outer=2 * geometry.outer), inductance)


def test_coil_that_does_not_fit_fails(coils):
    geometry, _, _ = coils["wide"]
    with pytest.raises(coil.CoilError):
        coil.inner_diameter(dataclasses.replace(geometry, width=3 * geometry.width))


def test_widening_coil_stays_inductive(coils):
    geometry, _, frequency = coils["wide"]
    assert coil.pi_model(geometry, frequency).self_resonance > 1.2 * frequency


def test_wide_line_resonates_below_injection(coils):
    geometry, _, frequency = coils["wide"]
    wide = dataclasses.replace(geometry, width=15e-6, turns=7, outer=440e-6)
    model = coil.pi_model(wide, frequency)
    assert model.inductance == pytest.approx(20e-9, rel=0.03)
    assert model.self_resonance < frequency


def test_shunt_reduces_to_oxide_at_low_frequency(coils):
    geometry, _, _ = coils["wide"]
    _, cp = coil.shunt(geometry, 1e3)
    assert cp == pytest.approx(coil.oxide_capacitance(geometry), rel=1e-3)


@pytest.mark.parametrize("name", ["Xwide_d", "Xwide_s"])
def test_netlist_carries_sized_widening_coils(coils, name):
    text = (ROOT / "spice" / "sarild.spice").read_text()
    geometry, _, frequency = coils["wide"]
    assert coil.netlist_misses(text, name, geometry, frequency) == []


def test_netlist_with_old_shunt_fails(coils):
    text = "Xwide_d td vtune coil l=20n f=1.6e9 q=10 csub=60f\n"
    geometry, _, frequency = coils["wide"]
    misses = coil.netlist_misses(text, "Xwide_d", geometry, frequency)
    assert {miss.split()[1] for miss in misses} == {"csub", "rsub", "cw", "rser"}


def test_missing_instance_and_bad_value_fail(coils):
    geometry, _, frequency = coils["wide"]
    with pytest.raises(coil.CoilError):
        coil.netlist_misses("", "Xwide_d", geometry, frequency)
    with pytest.raises(coil.CoilError):
        coil.netlist_misses("Xwide_d td vtune coil csub=lots\n", "Xwide_d", geometry, frequency)


def test_skin_depth_of_met5(coils):
    geometry, _, _ = coils["wide"]
    rho = geometry.metal.sheet * geometry.metal.thickness
    assert coil.skin_depth(geometry, 1.6e9) == pytest.approx(math.sqrt(rho / (math.pi * coil.MU0 * 1.6e9)))
    assert coil.series_resistance(geometry, 3.2e9) > coil.series_resistance(geometry, 1.6e9)
