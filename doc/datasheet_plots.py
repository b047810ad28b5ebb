#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py : typical curves of the Dapwatt datasheet
# ============================================================================

import argparse
import csv
import io
import math
import pathlib
import subprocess
import sys

import numpy as np
from PIL import Image

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dapwatt import grid, measure, model, model_fit, startup  # noqa: E402
from dapwatt.measure import MeasureError  # noqa: E402

CORNERS               = ("tt", "slow", "fast")
TYPICAL               = "tt"

EXTRACTED             = "extracted, every cell drawn"
TRANSISTORS           = "leaves extracted, comparator schematic"
MODEL                 = "model"

DESIGN_MAPPING        = 0.70
PERIOD                = 1e-6

SIGNAL_BAND_HZ        = 2000.0

FIGURE_SIZE           = (6.4, 4.2)
DPI                   = 100
MAX_BYTES             = 100 * 1024
COLOURS               = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
MARKERS               = {"window mean":    ("o", True),
                         "corrected mean": ("s", False),
                         "model mean":     ("^", False)}


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

class Run:
    """One signoff output folder, such as build/signoff/dapwatt."""

    def __init__(self, folder, label=None):
        self.folder = pathlib.Path(folder).resolve()
        if not (self.folder / "spec").is_dir():
            raise PlotError(f"{self.folder}: no spec folder, not a signoff output folder")
        self.label = label or commit_label(self.folder)
        self.rows = read_values(self.folder / "spec" / "values.csv")

    def bench(self, bench, corner):
        path = self.folder / "spec" / bench / corner
        if not path.is_dir():
            raise PlotError(f"{path}: missing, bench {bench} did not run at {corner}")
        return path

    def value(self, row, where):
        hits = [float(entry["value"]) for entry in self.rows
                if entry["row"] == row and entry["where"] == where]
        if len(hits) != 1:
            raise PlotError(f"values.csv holds row {row} at '{where}' {len(hits)} times, not once")
        return hits[0]


def commit_label(folder):
    """Short commit of the checkout that holds the folder, marked if it was dirty."""
    result = subprocess.run(["git", "-C", str(folder), "describe", "--always", "--dirty",
                             "--abbrev=7"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError(f"{folder}: not in a git checkout, so the run has no name (give --run-name)")
    return result.stdout.strip()


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not rows or any(name not in rows[0] for name in ("row", "where", "value")):
        raise PlotError(f"{path}: no rows with columns row, where and value")
    for entry in rows:
        try:
            float(entry["value"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: row {entry['row']} has no number") from None
    return rows


def figures(path, names):
    """Figures printed as 'name = number' in one file, every name required."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    try:
        return measure.parse_figures(text, names)
    except MeasureError as error:
        raise PlotError(f"{path}: {error}") from None


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_parameters(run, corner):
    """Every parameter that the model bench printed at one corner.

    A missing model bench output or parameter raises, so that no model curve
    is drawn from anything but the run's own parameters.
    """
    log = run.folder / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        raise PlotError(f"model bench output missing: {log} does not exist, "
                        f"so the model bench has not run at {corner} in this folder")
    names = list(model_fit.printed(model.Parameters.nominal()))
    try:
        return model_fit.from_printed(figures(log, names))
    except (MeasureError, ValueError) as error:
        raise PlotError(f"{log}: {error}") from None


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def save(figure, path, note):
    figure.text(0.01, 0.005, f"doc/datasheet_plots.py, {note}", fontsize=6.5,
                color="0.35", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a 256-colour palette keeps each file near a third of its full-colour size
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)
    size = path.stat().st_size
    print(f"{path.name}: {size / 1024:.0f} kB")
    if size > MAX_BYTES:
        raise PlotError(f"{path.name}: {size / 1024:.0f} kB, above {MAX_BYTES // 1024} kB")


def source_note(run, source, corner=None):
    where = f", {corner}" if corner else ""
    return f"signoff run of commit {run.label}{where}, {source}"


# ----------------------------------------------------------------------------
# Multiplier transfer and deviation
# ----------------------------------------------------------------------------

def plot_multiplier(run, output):
    path = run.bench("mult_dc", TYPICAL) / "mult_dc_grid.dat"
    sweep = grid.snap_grid(grid.load_sweep(path, grid.SWEEP_COLUMNS, 81))
    gain, worst = measure.fit_gain(sweep["xin"], sweep["yin"], sweep["idiff"])

    # the run must have judged the same grid
    judged = run.value("linearity", TYPICAL)
    if not math.isclose(worst, judged, rel_tol=1e-4):
        raise PlotError(f"{path}: deviation {worst:.6g}% FS, but the run judged {judged:.6g}% FS")

    zero = grid.point_current(sweep, 0.0, 0.0)
    deviation = ((sweep["idiff"] - zero - gain * sweep["xin"] * sweep["yin"])
                 / grid.full_scale(gain) * 100.0)

    figure, (transfer, error) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    colours = plt.cm.viridis(np.linspace(0.0, 0.9, len(grid.GRID_VALUES)))
    for y, colour in zip(grid.GRID_VALUES, colours):
        row = np.flatnonzero(sweep["yin"] == y)
        order = row[np.argsort(sweep["xin"][row])]
        label = f"{y:+.3f}"
        transfer.plot(sweep["xin"][order], sweep["idiff"][order] * 1e6, "o-",
                      color=colour, markersize=3, linewidth=1, label=label)
        error.plot(sweep["xin"][order], deviation[order], "o-",
                   color=colour, markersize=3, linewidth=1, label=label)

    transfer.set_xlabel("x (V)")
    transfer.set_ylabel("idiff (uA)")
    transfer.set_title(f"Output current, k = {gain * 1e6:.2f} uA/V$^2$", fontsize=9)
    transfer.legend(title="y (V)", fontsize=6, title_fontsize=6.5, ncol=1, loc="upper left")
    error.set_xlabel("x (V)")
    error.set_ylabel("deviation from best-fit k*x*y (% FS)")
    error.set_title(f"Deviation, largest {worst:.2f}% FS", fontsize=9)
    for axes in (transfer, error):
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=7)
    figure.suptitle(f"Multiplier over the 9 by 9 grid at {TYPICAL} (bench mult_dc)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output / "multiplier_grid.png", source_note(run, EXTRACTED, TYPICAL))


# ----------------------------------------------------------------------------
# Bitstream means against the product
# ----------------------------------------------------------------------------

def plot_bitstream(run, output):
    """Window means of the modulator bench beside the ideal mapping and the
    model means that the same bench printed for its agreement row."""
    names = [f"{name}_{phase}_v" for phase in "ab" for name in ("x", "y")]
    names += [f"{name}_{phase}" for phase in "ab"
              for name in ("mean", "corrected_mean", "model_mean")]
    windows = {corner: figures(run.bench("modulator", corner) / "command.log", names)
               for corner in CORNERS}

    figure, (means, errors) = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    product = np.linspace(-1.0, 1.0, 3)
    means.plot(product, DESIGN_MAPPING * product, "k-", linewidth=1, label="ideal 0.70*x*y/0.25")
    errors.axhline(0.0, color="k", linewidth=1)

    for index, corner in enumerate(CORNERS):
        window = windows[corner]
        points = [window[f"x_{phase}_v"] * window[f"y_{phase}_v"] / measure.FULL_SCALE_V2
                  for phase in "ab"]
        plain = [window[f"mean_{phase}"] for phase in "ab"]
        corrected = [window[f"corrected_mean_{phase}"] for phase in "ab"]
        shift = (index - 1) * 0.02
        colour = COLOURS[corner]
        means.plot(points, plain, "o", color=colour, markersize=5, label=corner)
        modelled = [window[f"model_mean_{phase}"] for phase in "ab"]
        series = [(MARKERS["window mean"], plain), (MARKERS["corrected mean"], corrected),
                  (MARKERS["model mean"], modelled)]
        for (marker, filled), values in series:
            error = [(value - DESIGN_MAPPING * point) / DESIGN_MAPPING * 100.0
                     for value, point in zip(values, points)]
            errors.plot(np.array(points) + shift, error, marker, color=colour, markersize=5,
                        markerfacecolor=colour if filled else "none")

    means.set_xlabel("x*y / 0.25 V$^2$")
    means.set_ylabel("mean of d = 2*bit - 1")
    means.set_title("Means over 200 clocks after 20", fontsize=9)
    means.legend(fontsize=6.5, loc="upper left")
    errors.set_xlabel("x*y / 0.25 V$^2$")
    errors.set_ylabel("mean less ideal (% FS)")
    errors.set_title("Error against the ideal mapping", fontsize=9)
    errors.set_xlim(-0.8, 0.8)
    for name, (marker, filled) in MARKERS.items():
        errors.plot([], [], marker, color="0.3", markerfacecolor="0.3" if filled else "none",
                    label=name)
    errors.legend(fontsize=6.5, loc="center")
    for axes in (means, errors):
        axes.grid(True, linewidth=0.4)
        axes.tick_params(labelsize=7)
    figure.suptitle("Bitstream means against the product (bench modulator)", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output / "bitstream_means.png", source_note(run, f"{TRANSISTORS}; {MODEL}"))


# ----------------------------------------------------------------------------
# Model output spectrum
# ----------------------------------------------------------------------------

def plot_spectrum(run, output):
    """Spectrum of d from the model, re-run with the parameters of the model bench
    on the record and window of its SNDR figure."""
    parameters = model_parameters(run, TYPICAL)
    x, y = model.sine_inputs()
    d = 2.0 * model.simulate(parameters, x, y)[-model.SNDR_CLOCKS:] - 1.0
    sndr = model.sndr_db((d + 1.0) / 2.0)

    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(model.SNDR_CLOCKS) / model.SNDR_CLOCKS)
    amplitude = np.abs(np.fft.rfft(d * window)) * 2.0 / window.sum()
    frequency = np.fft.rfftfreq(model.SNDR_CLOCKS, PERIOD)
    level = 20 * np.log10(np.maximum(amplitude[1:], 1e-12))

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(frequency[1:], level, linewidth=0.5, color="tab:blue")
    axes.axvspan(frequency[1], SIGNAL_BAND_HZ, color="0.9", zorder=0, label="2 kHz band")
    axes.set_xlim(frequency[1], frequency[-1])
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("amplitude of d (dB, a sine of amplitude 1 at 0 dB)")
    axes.set_title(f"Model output at {TYPICAL}: x a {frequency[model.SIGNAL_BIN]:.1f} Hz sine"
                   f" at {model.SINE_X_V} V, y = {model.HELD_Y_V} V, 2$^{{17}}$ clocks, Hann,"
                   f" SNDR {sndr:.1f} dB", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.tick_params(labelsize=7)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output / "model_spectrum.png",
         source_note(run, f"{MODEL}, parameters of the model bench, noise an estimate from .noise",
                     TYPICAL))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def plot_startup(run, output):
    folder = run.bench("startup", TYPICAL)
    record = startup.load(folder / "startup.dat")
    unit = figures(folder / "run.log", ["unit_current_ua"])["unit_current_ua"]
    settle = run.value("startup", TYPICAL)

    time = record["time"]
    avdd = record["avdd"]
    ramp = np.flatnonzero(avdd >= 0.9 * avdd[-1])
    if ramp.size == 0 or not avdd[-1] > 0:
        raise PlotError(f"{folder}: avdd never reaches 90% of its final value")
    t90 = time[ramp[0]]
    dvdd = record["dvdd"][-1]
    edges = np.arange(startup.FIRST_EDGE, time[-1] - PERIOD, PERIOD)
    bits = measure.sample_bits(time, record["bit"], edges, PERIOD / 2, dvdd / 2)
    running = np.convolve(2.0 * bits - 1.0, np.ones(startup.BIT_WINDOW) / startup.BIT_WINDOW,
                          mode="valid")
    window_end = edges[startup.BIT_WINDOW - 1:] + PERIOD

    # one point a clock, 50 ns before the edge, as the settling test reads them
    points = np.arange(startup.SAMPLE_PHASE, time[-1], PERIOD)
    sample = {name: np.interp(points, time, record[name])
              for name in ("avdd", "dvdd", "vgcm", "v1cm", "v2cm", "v1d", "v2d", "iunit")}
    microseconds = points * 1e6

    figure, axes = plt.subplots(2, 2, figsize=(6.4, 4.8), sharex=True)
    levels, outputs, current, stream = axes.flat
    for name, label in (("avdd", "avdd"), ("dvdd", "dvdd"), ("vgcm", "int1 input CM"),
                        ("v1cm", "int1 output CM"), ("v2cm", "int2 output CM")):
        levels.plot(microseconds, sample[name], linewidth=0.9, label=label)
    levels.set_ylabel("V")
    levels.legend(fontsize=6, loc="lower right")
    outputs.plot(microseconds, sample["v1d"], linewidth=0.8, label="v1 differential")
    outputs.plot(microseconds, sample["v2d"], linewidth=0.8, label="v2 differential")
    outputs.set_ylabel("V")
    outputs.legend(fontsize=6, loc="lower right")
    current.plot(microseconds, sample["iunit"] * 1e6, linewidth=0.9, color="tab:purple")
    current.axhline(unit, color="0.4", linewidth=0.7, linestyle="--",
                    label=f"operating point {unit:.2f} uA")
    current.set_ylabel("unit bias current (uA)")
    current.legend(fontsize=6, loc="lower right")
    stream.plot(window_end * 1e6, running, linewidth=0.9, color="tab:orange")
    stream.axhline(startup.DESIGN_MEAN, color="0.4", linewidth=0.7, linestyle="--",
                   label="design mean 0.35")
    stream.set_ylabel("mean of d, 20 clocks")
    stream.legend(fontsize=6, loc="lower right")

    for panel in axes.flat:
        panel.axvline(t90 * 1e6, color="0.5", linewidth=0.6, linestyle=":")
        panel.axvline((t90 + settle * 1e-6) * 1e6, color="k", linewidth=0.7, linestyle="-.")
        panel.grid(True, linewidth=0.3)
        panel.tick_params(labelsize=7)
    for panel in axes[1]:
        panel.set_xlabel("time (us)")
    figure.suptitle(f"Start-up at {TYPICAL}, +0.5 FS: supplies at 90% (dotted) "
                    f"to settled (dash-dot), {settle:.1f} us", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, output / "startup.png", source_note(run, TRANSISTORS, TYPICAL))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

PLOTS = [plot_multiplier, plot_startup, plot_bitstream, plot_spectrum]


def main():
    parser = argparse.ArgumentParser(description="Typical curves of the Dapwatt datasheet.")
    parser.add_argument("run", help="signoff output folder, such as build/signoff/dapwatt")
    parser.add_argument("--run-name", help="name of the run, by default its checkout's commit")
    parser.add_argument("--output", default=str(ROOT / "doc" / "datasheet"),
                        help="folder of the PNG files")
    arguments = parser.parse_args()

    try:
        run = Run(arguments.run, arguments.run_name)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    output = pathlib.Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)

    # Any failure, also an unexpected one, is counted and the next plot is
    # still made, so that one missing bench output does not hide the rest.
    failed = []
    for plot in PLOTS:
        try:
            plot(run, output)
        except Exception as error:  # noqa: BLE001
            failed.append(plot.__name__)
            print(f"datasheet_plots: {plot.__name__}: {type(error).__name__}: {error}",
                  file=sys.stderr)
    if failed:
        print(f"datasheet_plots: {len(failed)} of {len(PLOTS)} plots not made or incomplete: "
              + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
