import argparse
import datetime
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
RUNS = "build/signoff/sarild/spec/{bench}"
LIMITS = ROOT / "signoff" / "sarild.limits.toml"
BAND_CODES = 16
MIN_SPREAD_POINTS = 8
TARGET_GHZ = 3.192                # twice the locked output
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*) = (.*)")
CPU_LINES = ("cpu_s", "cpu_seconds")


class PlotError(Exception):
    pass


# LOGS
class Log:
    """The figures of one bench log, and where and when it was written."""

    def __init__(self, path, made_by=None):
        self.path = Path(path)
        if not self.path.is_file():
            raise PlotError(f"{self.path}: no such log (run the bench first)")
        self.figures = {}
        last = None
        for number, line in enumerate(self.path.read_text(errors="replace").splitlines(), 1):
            match = FIGURE.fullmatch(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{self.path}:{number}: unparsable figure line {line.strip()!r}") from None
            if name in self.figures and self.figures[name] != value and not \
                    (np.isnan(value) and np.isnan(self.figures[name])):
                raise PlotError(f"{self.path}:{number}: {name} printed twice with different values")
            self.figures[name] = value
            last = name
        if last not in CPU_LINES:
            raise PlotError(f"{self.path}: the log is cut (its last figure is {last}, not the bench's cpu line)")
        written = datetime.datetime.fromtimestamp(self.path.stat().st_mtime, datetime.timezone.utc)
        kind = made_by or ("signoff sim, by hand" if ".sim." in str(self.path) else "signoff run")
        try:
            shown = self.path.resolve().relative_to(ROOT)
        except ValueError:
            shown = self.path
        self.source = f"{shown}, written {written:%Y-%m-%d %H:%M} UTC ({kind})"

    def __getitem__(self, name):
        if name not in self.figures:
            raise PlotError(f"{self.path}: no figure {name}")
        return self.finite(name)

    def finite(self, name):
        value = self.figures[name]
        if not np.isfinite(value):
            raise PlotError(f"{self.path}: {name} is {value}, not a number to plot")
        return value

    def matching(self, pattern):
        """(groups, value) of every figure whose name matches PATTERN in full."""
        found = []
        for name in self.figures:
            match = re.fullmatch(pattern, name)
            if match:
                found.append((match.groups(), self.finite(name)))
        return found


def log_path(runs, bench, corner):
    return ROOT / runs.format(bench=bench) / corner / "command.log"


def spec_corners(path=LIMITS):
    with open(path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


# VCO TUNING
def tuning_curves(log):
    """{code: (vctrl, GHz) arrays sorted by vctrl} from the tune_cCC_pP_v and _ghz figures."""
    points = {}
    for (code, index, unit), value in log.matching(r"tune_c(\d+)_p(\d+)_(v|ghz)"):
        points.setdefault(int(code), {}).setdefault(int(index), {})[unit] = value
    curves = {}
    for code in range(BAND_CODES):
        if code not in points:
            raise PlotError(f"{log.path}: no tuning point of code {code}")
        pairs = []
        for index, point in sorted(points[code].items()):
            if set(point) != {"v", "ghz"}:
                raise PlotError(f"{log.path}: tune_c{code:02d}_p{index} has no {'v' if 'v' not in point else 'ghz'}")
            pairs.append((point["v"], point["ghz"]))
        if len(pairs) < 3:
            raise PlotError(f"{log.path}: code {code} has {len(pairs)} tuning points, fewer than 3")
        pairs.sort()
        curves[code] = tuple(np.array(column) for column in zip(*pairs))
    extra = sorted(set(points) - set(range(BAND_CODES)))
    if extra:
        raise PlotError(f"{log.path}: tuning points of codes {extra}, outside 0 to {BAND_CODES - 1}")
    log["cal_code"]
    return curves


def draw_vco(logs, path):
    corners = list(logs)
    curves = {corner: tuning_curves(log) for corner, log in logs.items()}
    figure, axes = plt.subplots(1, len(corners), figsize=(4.2 * len(corners) + 1.5, 5), sharey=True,
                                squeeze=False)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, BAND_CODES))
    for axis, corner in zip(axes[0], corners):
        calibrated = int(logs[corner]["cal_code"])
        for code, (vctrl, ghz) in curves[corner].items():
            axis.plot(vctrl, ghz, marker="o", markersize=3, linewidth=2 if code == calibrated else 1,
                      color=colours[code])
            axis.annotate(f"{code}", (vctrl[-1], ghz[-1]), xytext=(3, -2), textcoords="offset points",
                          fontsize=6, color=colours[code])
        axis.axhline(TARGET_GHZ, color="grey", linestyle="--", linewidth=0.8)
        axis.set_title(f"{corner}, calibrated code {calibrated}", fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("VCO frequency (GHz)")
    counts = sorted({len(vctrl) for corner in corners for vctrl, _ in curves[corner].values()})
    figure.suptitle(f"VCO tuning of every band code (labelled at the right end)\n{counts[0]} measured points "
                    f"a code, up to {counts[-1]} on the calibrated code; dashed: {TARGET_GHZ} GHz", fontsize=9)
    footer(figure, [f"vco at {corner}: {log.source}" for corner, log in logs.items()])
    save(figure, path)


# PHASE NOISE
def offset_hz(label):
    number, unit = re.fullmatch(r"(\d+)(hz|khz|mhz)", label).groups()
    return int(number) * {"hz": 1.0, "khz": 1e3, "mhz": 1e6}[unit]


def phase_noise(log):
    """Offsets (Hz) and {source: dBc/Hz array} of each source with a jitter figure, and the total."""
    sources = sorted(groups[0] for groups, _ in log.matching(r"jitter_(\w+)_ps"))
    if not sources:
        raise PlotError(f"{log.path}: no jitter_SOURCE_ps figure")
    levels = {}
    for (source, label), value in log.matching(r"pn_(\w+?)_(\d+(?:hz|khz|mhz))_dbc"):
        levels.setdefault(source, {})[offset_hz(label)] = value
    offsets = sorted(levels.get("total", {}))
    if len(offsets) < 2:
        raise PlotError(f"{log.path}: fewer than two pn_total_OFFSET_dbc figures")
    curves = {}
    for source in [*sources, "total"]:
        if sorted(levels.get(source, {})) != offsets:
            raise PlotError(f"{log.path}: pn_{source}_*_dbc does not cover the offsets of the total")
        curves[source] = np.array([levels[source][offset] for offset in offsets])
    for name in ("jitter_ps", "pn_carrier_ghz", "pn_total_integrated_ps"):
        log[name]
    return np.array(offsets), curves


def draw_phase_noise(log, corner, path):
    offsets, curves = phase_noise(log)
    figure, axis = plt.subplots(figsize=(9, 5))
    for source, levels in curves.items():
        if source == "total":
            continue
        axis.semilogx(offsets, levels, marker="o", markersize=3, linewidth=1,
                      label=f"{source} ({log[f'jitter_{source}_ps']:.3f} ps)")
    axis.semilogx(offsets, curves["total"], color="black", linewidth=2.2,
                  label=f"total ({log['jitter_ps']:.3f} ps)")

    # Sources far under the total are cut off, and their jitter stays in the legend.
    axis.set_ylim(curves["total"].min() - 50, curves["total"].max() + 5)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, title="source (jitter,\n10 kHz to 50 MHz)", title_fontsize=7,
                loc="upper left", bbox_to_anchor=(1.01, 1))
    axis.set_title(f"Output phase noise by source at {log['pn_carrier_ghz']:.3f} GHz, {corner}, loop model\n"
                   f"each point the mean over its band; jitter {log['jitter_ps']:.3f} ps rms, "
                   f"the printed total integrates to {log['pn_total_integrated_ps']:.3f} ps", fontsize=9)
    footer(figure, [f"model at {corner}: {log.source}"])
    save(figure, path)


# SPREAD PROFILE
def spread_profile(log):
    """Times (us), the model's and the programmed offset (ppm) at each printed point."""
    columns = {}
    for (kind, index), value in log.matching(r"spread_(t|model|programmed)_(\d+)_(?:us|ppm)"):
        columns.setdefault(kind, {})[int(index)] = value
    count = len(columns.get("t", {}))
    if count < MIN_SPREAD_POINTS:
        raise PlotError(f"{log.path}: {count} spread_t_NN_us figures, fewer than {MIN_SPREAD_POINTS}")
    for kind, unit in (("t", "us"), ("model", "ppm"), ("programmed", "ppm")):
        if sorted(columns.get(kind, {})) != list(range(count)):
            raise PlotError(f"{log.path}: spread_{kind}_NN_{unit} does not run from 00 to {count - 1:02d}")
    time, model, programmed = (np.array([columns[kind][index] for index in range(count)])
                               for kind in ("t", "model", "programmed"))
    if np.any(np.diff(time) <= 0):
        raise PlotError(f"{log.path}: spread times do not increase")
    for name in ("spread_depth_pct", "spread_rate_khz", "spread_programmed_rate_khz", "spread_shape_error_ppm"):
        log[name]
    return time, model, programmed


def draw_spread(log, corner, path):
    time, model, programmed = spread_profile(log)
    figure, (axis, difference) = plt.subplots(2, 1, figsize=(7.5, 6), sharex=True,
                                              gridspec_kw={"height_ratios": (3, 1)})
    axis.plot(time, programmed, color="grey", linestyle="--", marker="s", markersize=3,
              label=f"programmed, {log['spread_programmed_rate_khz']:.3f} kHz")
    axis.plot(time, model, color="tab:blue", marker="o", markersize=3,
              label=f"loop model, {log['spread_rate_khz']:.3f} kHz")
    axis.set_ylabel("output offset (ppm of 1.6 GHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"Spread profile over one period, {corner}: depth {log['spread_depth_pct']:.4f} %, "
                   f"largest shape error {log['spread_shape_error_ppm']:.1f} ppm", fontsize=10)
    difference.plot(time, model - programmed, color="tab:red", marker="o", markersize=3)
    difference.set_ylabel("model less\nprogrammed (ppm)")
    difference.set_xlabel("time from the top of the triangle (us)")
    difference.grid(alpha=0.3)
    footer(figure, [f"model at {corner}: {log.source}"])
    save(figure, path)


# OUTPUT
def footer(figure, lines):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="dimgrey", va="bottom")
    figure.tight_layout(rect=(0, 0.03 + 0.022 * len(lines), 1, 1))


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the vco and model bench logs.")
    parser.add_argument("--runs", default=RUNS,
                        help="run folder of a bench, {bench} standing for its name (default: %(default)s)")
    parser.add_argument("--corners", help="comma list of corners for the VCO plot (default: every spec corner)")
    parser.add_argument("--at", default="tt", help="corner of the phase noise and spread plots")
    parser.add_argument("--out", default=str(ROOT / "plots"), help="folder for the PNGs")
    parser.add_argument("--made-by", help="how the runs were made, for the footers of logs copied out of "
                                          "their run folders (default: read from the folder's name)")
    options = parser.parse_args(arguments)
    corners = options.corners.split(",") if options.corners else spec_corners()
    out = Path(options.out)

    # Every log is read before anything is drawn, so a bad one leaves no plot half made.
    vco = {corner: Log(log_path(options.runs, "vco", corner), options.made_by) for corner in corners}
    model = Log(log_path(options.runs, "model", options.at), options.made_by)
    for log in vco.values():
        tuning_curves(log)
    phase_noise(model)
    spread_profile(model)

    draw_vco(vco, out / "vco_tuning.png")
    draw_phase_noise(model, options.at, out / f"phase_noise_{options.at}.png")
    draw_spread(model, options.at, out / f"spread_profile_{options.at}.png")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots: {error}")
