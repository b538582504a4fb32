import pytest

from benches import loop_behavioural as loop
from sarild import spice

FIT = {"vco": {"f0": 3.19189e9, "v0": 0.9525, "kvco": 114.9e6},
       "mmd": {"delay": 301.4e-12},
       "pump": {"static_offset": 865e-12}}


# RELEASE AND PLACEMENT

def test_release_is_the_rise_after_the_fourth_fall_past_reset():
    assert loop.release_edge(1e-9) == pytest.approx(51.05e-9)
    assert loop.release_edge(1.6e-9) == pytest.approx(51.65e-9)


def test_first_divider_edge_lands_on_a_vco_edge():
    delay, wait, planned = loop.placement(FIT, 3.5e-6)
    period = loop.OUTPUT_PERIOD
    release = loop.release_edge(delay)
    assert loop.REF_DELAY <= delay < loop.REF_DELAY + period
    edge = release + wait + period / 2
    assert ((edge - period / 2) / period) % 1 == pytest.approx(0, abs=1e-6)
    arrival = edge + FIT["mmd"]["delay"] + loop.BRIDGE_EDGE / 2 + loop.COSIM_DELAY
    assert arrival - release == pytest.approx(planned)


def test_later_lock_point_moves_the_reference_early():
    late = dict(FIT, pump={"static_offset": 965e-12})
    _, wait, planned = loop.placement(FIT, 3.5e-6)
    _, later_wait, later_planned = loop.placement(late, 3.5e-6)
    assert later_planned - planned == pytest.approx(100e-12)
    assert later_wait - wait == pytest.approx(100e-12)


def test_preset_gives_the_target_frequency():
    preset = loop.preset_voltage(FIT)
    vco = FIT["vco"]
    output = (vco["f0"] + vco["kvco"] * (preset - vco["v0"])) / 2
    assert output == pytest.approx(1 / loop.OUTPUT_PERIOD, rel=1e-9)


# TIME REVERSALS

def reversal(start, end):
    return f"Error: time reversal ({start}->{end}) in Icarus Shim VPI!"


def test_reversal_sizes_are_read():
    log = "\n".join(["Note: run", reversal("1.2e-05", "1.199999e-05"),
                     reversal("2e-06", "1.999995e-06")])
    assert loop.cosim_reversals(log) == pytest.approx([10e-12, 5e-12])


def test_no_reversals_gives_an_empty_list():
    assert loop.cosim_reversals("Note: run\nNo. of Data Rows : 10") == []


def test_reversal_over_20_ps_fails():
    with pytest.raises(spice.SimulationError):
        loop.cosim_reversals(reversal("3e-06", "2.999975e-06"))


def test_garbled_reversal_fails():
    with pytest.raises(spice.SimulationError):
        loop.cosim_reversals("Error: time reversal (3e-06->) in Icarus Shim VPI!")
