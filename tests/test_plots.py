import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("draw", ROOT / "plots" / "draw.py")
draw = importlib.util.module_from_spec(spec)
spec.loader.exec_module(draw)


def runs(tmp_path, vco="plots_vco_tt.log", model="plots_model_tt.log"):
    """A run folder of each bench at tt holding the named case logs."""
    for bench, case in (("vco", vco), ("model", model)):
        folder = tmp_path / bench / "tt"
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "command.log")
    return str(tmp_path / "{bench}")


def edited(tmp_path, case, drop=(), add=()):
    """CASE without the lines that start with any of DROP, with ADD before its cpu line."""
    lines = [line for line in (CASES / case).read_text().splitlines()
             if not any(line.startswith(prefix) for prefix in drop)]
    path = tmp_path / case
    path.write_text("\n".join([*lines[:-1], *add, lines[-1]]) + "\n")
    return path


# LOGS
def test_vco_log_known_answer():
    # the typed-in log holds 3.5 - 0.04 code + 0.1 (vctrl - 0.9) GHz
    log = draw.Log(CASES / "plots_vco_tt.log")
    curves = draw.tuning_curves(log)
    assert sorted(curves) == list(range(16))
    vctrl, ghz = curves[3]
    assert list(vctrl) == [0.45, 0.9, 1.35]
    assert ghz == pytest.approx(3.5 - 0.12 + 0.1 * (vctrl - 0.9))
    vctrl, ghz = curves[8]
    assert list(vctrl) == [0.45, 0.6, 0.75, 0.9, 0.92, 1.05, 1.2, 1.35]
    assert np.all(np.diff(ghz) > 0)
    assert "plots_vco_tt.log, written" in log.source and log.source.endswith("(signoff run)")
    assert draw.Log(CASES / "plots_vco_tt.log", "signoff sim, by hand").source.endswith("(signoff sim, by hand)")


def test_model_log_known_answer():
    log = draw.Log(CASES / "plots_model_tt.log")
    offsets, curves = draw.phase_noise(log)
    assert list(offsets) == [10e3, 100e3, 1e6, 10e6]
    assert sorted(curves) == ["pump", "total", "vco"]
    assert list(curves["pump"]) == [-100.0, -100.0, -105.0, -130.0]
    assert curves["total"][2] == -98.81
    time, model, programmed = draw.spread_profile(log)
    assert time.size == 8 and time[4] == 15.87
    assert programmed[4] == -5013.0 and model[4] == -5003.0


def test_offset_names():
    assert [draw.offset_hz(label) for label in ("10khz", "2mhz", "50hz")] == [10e3, 2e6, 50.0]


def test_missing_log_fails(tmp_path):
    with pytest.raises(draw.PlotError, match="no such log"):
        draw.Log(tmp_path / "vco" / "tt" / "command.log")


@pytest.mark.parametrize("case", ["plots_vco_cut.log", "plots_model_cut.log"])
def test_cut_log_fails(case):
    with pytest.raises(draw.PlotError, match="cut"):
        draw.Log(CASES / case)


@pytest.mark.parametrize("case, line", [("plots_vco_garbled.log", 39), ("plots_model_garbled.log", 11)])
def test_garbled_log_fails_at_its_line(case, line):
    with pytest.raises(draw.PlotError, match=f"{case}:{line}: unparsable"):
        draw.Log(CASES / case)


def test_figure_printed_twice_with_another_value_fails(tmp_path):
    path = edited(tmp_path, "plots_vco_tt.log", add=["tune_c03_p1_ghz = 3.39000"])
    with pytest.raises(draw.PlotError, match="printed twice"):
        draw.Log(path)


def test_not_a_number_fails_where_it_is_drawn(tmp_path):
    log = draw.Log(edited(tmp_path, "plots_model_tt.log", drop=["spread_rate_khz", "spread_model_03"],
                          add=["spread_rate_khz = nan", "spread_model_03_ppm = inf", "kvco_low = nan"]))
    with pytest.raises(draw.PlotError, match="spread_model_03_ppm is inf"):
        draw.spread_profile(log)
    log.figures["spread_model_03_ppm"] = -3749.8
    with pytest.raises(draw.PlotError, match="spread_rate_khz is nan"):
        draw.spread_profile(log)
    draw.phase_noise(log)


# MISSING FIGURES
@pytest.mark.parametrize("drop, message", [
    (["tune_c09_p2"], "code 9 has 2 tuning points"),
    (["tune_c15_"], "no tuning point of code 15"),
    (["tune_c04_p1_ghz"], "tune_c04_p1 has no ghz"),
    (["cal_code"], "no figure cal_code"),
])
def test_vco_log_short_of_points_fails(tmp_path, drop, message):
    log = draw.Log(edited(tmp_path, "plots_vco_tt.log", drop=drop))
    with pytest.raises(draw.PlotError, match=message):
        draw.tuning_curves(log)


@pytest.mark.parametrize("drop, message", [
    (["pn_pump_1mhz_dbc"], "pn_pump_"),
    (["pn_vco_"], "pn_vco_"),
    (["pn_total_integrated_ps"], "no figure pn_total_integrated_ps"),
    (["jitter_"], "no jitter_SOURCE_ps"),
])
def test_model_log_short_of_phase_noise_fails(tmp_path, drop, message):
    log = draw.Log(edited(tmp_path, "plots_model_tt.log", drop=drop))
    with pytest.raises(draw.PlotError, match=message):
        draw.phase_noise(log)


@pytest.mark.parametrize("drop, message", [
    (["spread_programmed_05_ppm"], "spread_programmed_NN_ppm"),
    (["spread_t_"], "0 spread_t_NN_us"),
    (["spread_shape_error_ppm"], "no figure spread_shape_error_ppm"),
])
def test_model_log_short_of_spread_fails(tmp_path, drop, message):
    log = draw.Log(edited(tmp_path, "plots_model_tt.log", drop=drop))
    with pytest.raises(draw.PlotError, match=message):
        draw.spread_profile(log)


# DRAWING
def test_draws_three_plots(tmp_path):
    out = tmp_path / "out"
    draw.main(["--runs", runs(tmp_path), "--corners", "tt", "--out", str(out)])
    for name in ("vco_tuning.png", "phase_noise_tt.png", "spread_profile_tt.png"):
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_bad_model_log_draws_nothing(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(draw.PlotError):
        draw.main(["--runs", runs(tmp_path, model="plots_model_cut.log"), "--corners", "tt", "--out", str(out)])
    assert not out.exists()


def test_missing_corner_fails(tmp_path):
    with pytest.raises(draw.PlotError, match="ss_hot"):
        draw.main(["--runs", runs(tmp_path), "--corners", "tt,ss_hot", "--out", str(tmp_path / "out")])


def test_spec_corners_are_read_from_the_limits():
    assert draw.spec_corners() == ["tt", "ss_hot", "ff_cold"]
