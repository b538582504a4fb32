import numpy as np
import pytest

from benches import loop_behavioural as loop
from sarild import model, spice

LOADED = {"r1": 19.86e3, "c1": 101.0e-12, "c2": 2.25e-12, "r3": 9.83e3, "c3": 1.387e-12}
BARE = {"r1": 19.94e3, "c1": 101.0e-12, "c2": 2.25e-12, "r3": 9.89e3, "c3": 0.519e-12}
PARAMS = {"vco": {"f0": 3.1897e9, "v0": 0.8384, "kvco": 118.3e6, "load": 0.868e-12},
          "mmd": {"delay": 345.6e-12},
          "pump": {"up": 100.3e-6, "down": 100.4e-6, "offset": 12.5e-6, "gain": 105.2e-6,
                   "effective_offset": 9.15e-6, "lock_offset": 0.8585e-9, "linearity": 0.0024},
          "pfd": {"reset_delay": 246e-12},
          "filter": LOADED,
          "bare_filter": BARE,
          "lock_point": 1.25e-9}


# RELEASE AND PLACEMENT

def test_release_is_the_rise_after_the_setup_and_the_word_latency():
    assert loop.release_edge(1e-9) == pytest.approx(81.05e-9)
    assert loop.release_edge(1.6e-9) == pytest.approx(81.65e-9)


def test_first_divider_edge_lands_on_a_vco_edge():
    delay, wait, planned = loop.placement(PARAMS, 2.5e-6)
    period = loop.OUTPUT_PERIOD
    release = loop.release_edge(delay)
    assert loop.REF_DELAY <= delay < loop.REF_DELAY + period
    edge = release + wait + period / 2
    cycles = (edge - period / 2) / period
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    arrival = edge + PARAMS["mmd"]["delay"] + loop.BRIDGE_EDGE / 2 + loop.COSIM_DELAY
    assert arrival - release == pytest.approx(planned)


def test_later_lock_point_moves_the_reference_early():
    late = dict(PARAMS, lock_point=PARAMS["lock_point"] + 100e-12)
    _, wait, planned = loop.placement(PARAMS, 2.5e-6)
    _, later_wait, later_planned = loop.placement(late, 2.5e-6)
    assert later_planned - planned == pytest.approx(100e-12)
    assert later_wait - wait == pytest.approx(100e-12)


def test_preset_gives_the_target_frequency():
    preset = loop.preset_voltage(PARAMS)
    vco = PARAMS["vco"]
    output = (vco["f0"] + vco["kvco"] * (preset - vco["v0"])) / 2
    assert output == pytest.approx(1 / loop.OUTPUT_PERIOD, rel=1e-9)
    # the measured VCO runs slow of the target here, so the preset lies above v0
    assert preset > vco["v0"]


# FITS INTO THE MODEL

def pump(lock_offset, gain=105e-6, down=100e-6, reset=250e-12):
    offset = (gain * (lock_offset + reset) - down * reset) / 10e-9
    return {"up": 100e-6, "down": down, "offset": 12.5e-6, "gain": gain, "effective_offset": offset,
            "lock_offset": lock_offset, "linearity": 0.0, "reset_delay": reset}


FILTER_FIT = {"loaded": LOADED, "bare": BARE, "vco_load": 0.868e-12}


def test_lock_point_follows_the_pump_run():
    vco = {"v0": 0.84, "kvco": 118e6}
    probe = {"held_hz": 3.19e9, "delay": 340e-12}
    assert loop.assemble(vco, pump(0.86e-9), probe, FILTER_FIT)["lock_point"] == pytest.approx(0.86e-9, rel=1e-9)
    assert loop.assemble(vco, pump(1.9e-9, down=110e-6), probe, FILTER_FIT)["lock_point"] \
        == pytest.approx(1.9e-9, rel=1e-9)


def test_fit_carries_the_measured_values():
    fit = loop.loop_fit(PARAMS)
    assert isinstance(fit, model.LoopFit)
    assert (fit.kvco, fit.icp_up, fit.icp_dn, fit.i_offset) == (118.3e6, 105.2e-6, 100.4e-6, 9.15e-6)
    assert fit.ratio == pytest.approx(2 * loop.N_FRAC)
    assert fit.delay == 345.6e-12 and fit.reset_delay == 246e-12


def test_model_takes_the_loaded_filter():
    params = loop.assemble({"v0": 0.84, "kvco": 118e6}, pump(2.4e-9), {"held_hz": 3.19e9, "delay": 340e-12},
                           FILTER_FIT)
    fit = loop.loop_fit(params)
    assert (fit.r1, fit.c1, fit.c2, fit.r3, fit.c3) == tuple(LOADED[key] for key in ("r1", "c1", "c2", "r3", "c3"))
    assert params["vco"]["load"] == 0.868e-12


def test_settling_deck_carries_the_vco_load(tmp_path):
    deck = loop.loop_deck(tmp_path / "ctrl.vvp", PARAMS, 1e-9, 2e-9, 1e-6, True, 12.5e-12)
    assert "load=8.68000e-13" in deck
    stand_in = loop.loop_deck(tmp_path / "ctrl.vvp", PARAMS, 1e-9, 2e-9, 1e-6, False, 12.5e-12)
    assert "c3=5.19000e-13" in stand_in and "c3=1.387" not in stand_in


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


# TRACES

def raw_file(path, points=40, cut=0):
    """A small binary raw file as ngspice writes it, cut short by CUT bytes."""
    time = np.linspace(0, 1e-9, points)
    table = np.column_stack([time, np.sin(time * 1e10)])
    header = ("Title: test\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: 2\nNo. Points: {points}\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(div_clk)\tvoltage\nBinary:\n")
    blob = header.encode() + table.astype("<f8").tobytes()
    path.write_bytes(blob[:len(blob) - cut])
    return path


def test_whole_raw_file_is_read(tmp_path):
    time, vectors = spice.read_raw(raw_file(tmp_path / "loop.raw"), ["v(div_clk)"])
    assert time.size == 40 and vectors["v(div_clk)"][0] == 0.0


def test_truncated_raw_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="truncated"):
        spice.read_raw(raw_file(tmp_path / "loop.raw", cut=96), ["v(div_clk)"])
    # a cut inside a value is refused by numpy before the length check
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_raw(raw_file(tmp_path / "loop.raw", cut=100), ["v(div_clk)"])


def test_garbled_raw_header_fails(tmp_path):
    path = raw_file(tmp_path / "loop.raw")
    path.write_bytes(path.read_bytes().replace(b"No. Points: 40", b"No. Points: 4O"))
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path, ["v(div_clk)"])


# OPERATING POINT

def test_failed_fallback_is_run_again_with_stepping(monkeypatch):
    decks = []

    def run(deck, name, folder, timeout=None, tolerate=()):
        decks.append(deck)
        if loop.DIRECT_OP in deck:
            raise spice.SimulationError("x.sp: exit 1; Error: Transient op failed, timestep too small")
        return "log"

    monkeypatch.setattr(spice, "run", run)
    assert loop.run_chip(f"{loop.DIRECT_OP}\nv1 a 0 1", "chip", ".") == "log"
    assert len(decks) == 2 and loop.STEPPED_OP in decks[1] and "gminsteps" not in decks[1]


def test_other_failures_are_not_run_again(monkeypatch):
    decks = []

    def run(deck, name, folder, timeout=None, tolerate=()):
        decks.append(deck)
        raise spice.SimulationError("x.sp: exit 1; Error: unknown subckt")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        loop.run_chip(f"{loop.DIRECT_OP}\nv1 a 0 1", "chip", ".")
    assert len(decks) == 1


# MISCOUNTED DIVIDER CYCLES
def miscount_changes(vco_edges, reference_edges):
    def square(edges):
        times = np.sort(np.concatenate([edges, edges + 0.3e-9]))
        values = np.array(["1", "0"] * len(edges))
        return times, values
    vco = square(np.asarray(vco_edges))
    ref_times = np.asarray(reference_edges)
    return {"vco_d": vco, "ref_d": (ref_times, np.array(["1", "0"] * (len(ref_times) // 2)))}


def test_vco_edge_on_a_reference_edge_is_a_lost_edge():
    vco = 1e-9 + 0.625e-9 * np.arange(40)
    changes = miscount_changes(vco, [vco[20] - 1e-12, 20e-9])
    error = loop.miscount(changes, np.array([1e-9, 11e-9, 21e-9]), 1, 626e-12)
    assert isinstance(error, loop.LostEdge)
    assert "13.500 ns" in str(error)


def test_edges_apart_are_a_plain_miscount():
    vco = 1e-9 + 0.625e-9 * np.arange(40)
    changes = miscount_changes(vco, [vco[20] - 5e-12, 20e-9])
    error = loop.miscount(changes, np.array([1e-9, 11e-9, 21e-9]), 1, 626e-12)
    assert type(error) is spice.SimulationError


def test_coincidence_outside_the_cycle_is_a_plain_miscount():
    vco = 1e-9 + 0.625e-9 * np.arange(40)
    changes = miscount_changes(vco, [vco[5], 20e-9])
    error = loop.miscount(changes, np.array([1e-9, 11e-9, 21e-9]), 1, 626e-12)
    assert type(error) is spice.SimulationError


# SLOW PART OF THE VCO'S STEP

def test_fit_carries_the_vco_lag():
    lagged = dict(PARAMS, vco=dict(PARAMS["vco"], lag=[(0.05, 38e-9)]))
    assert loop.loop_fit(lagged).vco_lag == ((0.05, 38e-9),)
    assert loop.loop_fit(PARAMS).vco_lag == ()


def test_lag_slows_the_model_and_the_sampled_loop_alike():
    # The sampled loop takes the pump's charge as an impulse, so only the
    # lag's effect is compared between the two.
    plain = loop.loop_fit(PARAMS)
    lagged = loop.loop_fit(dict(PARAMS, vco=dict(PARAMS["vco"], lag=[(0.2, 40e-9)])))
    moved, sampled = {}, {}
    for name, fit in (("plain", plain), ("lagged", lagged)):
        errors = model.step_response(fit, model.lock_point(fit) + 0.5e-9, 10)
        moved[name] = errors[0] - errors[-1]
        steps = model.sampled_step(fit, 0.5e-9, 10)
        sampled[name] = steps[0] - steps[-1]
    assert 0.75 < moved["lagged"] / moved["plain"] < 0.97
    assert moved["lagged"] / moved["plain"] == pytest.approx(sampled["lagged"] / sampled["plain"], abs=0.03)


def test_a_lag_of_no_share_changes_nothing():
    plain = loop.loop_fit(PARAMS)
    none = loop.loop_fit(dict(PARAMS, vco=dict(PARAMS["vco"], lag=[(0.0, 40e-9)])))
    point = model.lock_point(plain) + 0.5e-9
    assert model.step_response(none, point, 10) == pytest.approx(model.step_response(plain, point, 10), abs=1e-16)
    assert model.phase_margin(none) == pytest.approx(model.phase_margin(plain), abs=1e-9)


@pytest.mark.parametrize("lag", [[(1.0, 40e-9)], [(0.5, 0.0)], [(0.6, 1e-9), (0.5, 2e-9)]])
def test_impossible_lag_is_refused(lag):
    with pytest.raises(ValueError):
        loop.loop_fit(dict(PARAMS, vco=dict(PARAMS["vco"], lag=lag)))


def test_behavioural_vco_follows_the_lagged_control():
    vco = dict(PARAMS["vco"], lag=[(0.05, 38e-9)])
    lines = loop.vco_lines(vco, 0.83)
    assert "rvco_lag0 vco_sense vco_lag0 3.800000e+04" in lines
    assert "bvco_tune vco_tune 0 v=0.950000*v(vctrl) + 0.050000*v(vco_lag0)" in lines
    assert "xvco vco_tune vco_d" in lines and "cvco_load vctrl 0 8.68000e-13" in lines
    assert loop.vco_lines(PARAMS["vco"], 0.83).startswith("xvco vctrl vco_d")


def test_model_is_released_when_hold_falls():
    changes = {"hold_d": (np.array([0.0, 0.558e-9, 76.129e-9]), np.array(["0", "1", "0"]))}
    assert loop.released(changes, 81.12e-9) == pytest.approx(76.129e-9 + loop.BRIDGE_EDGE / 2)
    with pytest.raises(spice.SimulationError, match="does not fall"):
        loop.released(changes, 50e-9)
