#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  Datasheet plots from sign-off run results
# ============================================================================
"""Draws the datasheet's code, error and settling plots from the files of a
sign-off run named on the command line."""

import argparse
import json
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES        = ("model", "schematic", "extracted layout")
CURVE_ARRAYS   = ("amplitude_mv", "ideal_code", "code", "error_pct")
CURVE_TEXT     = ("corner", "source", "run")
ERROR_MATCH    = 0.01
ERROR_LIMIT    = 3.0
SETTLE_BAND    = 1e-3

WIDTH, HEIGHT  = 640, 400
DPI            = 100
MAX_BYTES      = 100_000


class DataError(ValueError):
    """An input file that is missing, unreadable or not in the expected shape."""


# ----------------------------------------------------------------------------
# Model curves
# ----------------------------------------------------------------------------
def _no_constant(name):
    raise DataError(f"{name} is not a number")


def read_curves(path):
    """One corner's curves from a model_curves.json file.

    The file holds one JSON object:

        {"corner": "tt", "source": "model", "run": "text naming the run",
         "amplitude_mv": [...], "ideal_code": [...], "code": [...],
         "error_pct": [...]}

    amplitude_mv is the tone's peak in mV and rises strictly, ideal_code and
    code are in LSB (code after trim), and error_pct is 100 (code -
    ideal_code) / ideal_code. The four lists have one finite number per
    amplitude, at least two of them. source is one of SOURCES. Other keys
    are ignored.
    """
    path = Path(path)
    try:
        data = json.loads(path.read_text(), parse_constant=_no_constant)
    except OSError as error:
        raise DataError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise DataError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    except DataError as error:
        raise DataError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise DataError(f"{path}: top level is not an object")

    curves = {}
    for key in CURVE_TEXT:
        value = data.get(key)
        if not isinstance(value, str) or not value.strip():
            raise DataError(f"{path}: '{key}' missing or empty")
        curves[key] = value.strip()
    if curves["source"] not in SOURCES:
        raise DataError(f"{path}: source '{curves['source']}' is none of {', '.join(SOURCES)}")

    for key in CURVE_ARRAYS:
        value = data.get(key)
        if not isinstance(value, list) or len(value) < 2:
            raise DataError(f"{path}: '{key}' missing or shorter than two points")
        if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
            raise DataError(f"{path}: '{key}' holds a value that is not a number")
        array = np.array(value, dtype=float)
        if not np.all(np.isfinite(array)):
            raise DataError(f"{path}: '{key}' holds a value that is not finite")
        curves[key] = array
    lengths = {len(curves[key]) for key in CURVE_ARRAYS}
    if len(lengths) != 1:
        raise DataError(f"{path}: lists of unequal length")

    if not np.all(curves["amplitude_mv"] > 0) or not np.all(np.diff(curves["amplitude_mv"]) > 0):
        raise DataError(f"{path}: amplitudes must be positive and rise strictly")
    if not np.all(curves["ideal_code"] > 0):
        raise DataError(f"{path}: ideal codes must be positive")

    # A list shifted by one point, or an error of the wrong sign, shows here.
    expected = 100.0 * (curves["code"] - curves["ideal_code"]) / curves["ideal_code"]
    worst = float(np.max(np.abs(expected - curves["error_pct"])))
    if worst > ERROR_MATCH:
        raise DataError(f"{path}: error_pct differs from code against ideal_code by {worst:.3g} %")
    return curves


def read_curve_set(paths):
    """Curves of several corners from one run, in the order given."""
    if not paths:
        raise DataError("no model_curves.json file given")
    curves = [read_curves(path) for path in paths]
    for key in ("source", "run"):
        values = {item[key] for item in curves}
        if len(values) != 1:
            raise DataError(f"files mix more than one {key}: {', '.join(sorted(values))}")
    corners = [item["corner"] for item in curves]
    if len(set(corners)) != len(corners):
        raise DataError(f"a corner is given twice: {', '.join(corners)}")
    return curves


# ----------------------------------------------------------------------------
# Settling waveform
# ----------------------------------------------------------------------------
def read_wrdata(path):
    """Time and v(vout) from an ngspice wrdata file.

    Each row holds (scale, value) pairs, one pair a vector, and the first
    pair is taken as time in s and v(vout) in V. Further pairs (such as
    v(phi2) in the integrator step bench) must share the time column. A
    header line of vector names, written under wr_vecnames, is skipped.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror or error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if rows and not _numeric(rows[0][0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two time points")

    width = len(rows[0])
    if width < 2 or width % 2:
        raise DataError(f"{path}: {width} columns, expected (time, value) pairs")
    for number, row in enumerate(rows, 1):
        if len(row) != width or not all(_numeric(field) for field in row):
            raise DataError(f"{path}: data row {number} is not {width} numbers")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")

    time = data[:, 0]
    if any(not np.array_equal(time, data[:, column]) for column in range(2, width, 2)):
        raise DataError(f"{path}: the vectors do not share one time column")
    if np.any(np.diff(time) < 0) or not time[-1] > time[0]:
        raise DataError(f"{path}: time does not rise")
    return time, data[:, 1]


def _numeric(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def settling_band(vout, band=SETTLE_BAND):
    """Final value of a step and the half width of its settling band, in V."""
    vout = np.asarray(vout, dtype=float)
    final = float(vout[-1])
    step = final - float(vout[0])
    if step == 0 or not math.isfinite(step):
        raise DataError("waveform holds no step")
    return final, band * abs(step)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def _figure():
    return plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI)


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise DataError(f"{path}: {size} bytes, over {MAX_BYTES}")


def _title(text, source, run):
    return textwrap.fill(f"{text} ({source}, {run})", width=80)


def plot_curves(curves, path, key, label, title, run=None, ideal=False, limit=None):
    """One line a corner of KEY against amplitude, with the ideal code or
    the error limit drawn dashed."""
    figure, axes = _figure()
    first = curves[0]
    if ideal:
        axes.plot(first["amplitude_mv"], first["ideal_code"], "k--", linewidth=1, label="ideal")
    for item in curves:
        axes.plot(item["amplitude_mv"], item[key], marker=".", linewidth=1, label=item["corner"])
    if limit is not None:
        for value, name in ((limit, "limit"), (-limit, None)):
            axes.axhline(value, color="grey", linestyle="--", linewidth=1, label=name)
    axes.set_xlabel("tone amplitude (mV peak)")
    axes.set_ylabel(label)
    axes.set_title(_title(title, first["source"], run or first["run"]), fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    _save(figure, path)


def plot_code(curves, path, run=None):
    plot_curves(curves, path, "code", "code after trim (LSB)", "Code against amplitude", run,
                ideal=True)


def plot_error(curves, path, run=None):
    plot_curves(curves, path, "error_pct", "error after trim (% of reading)",
                "Error against amplitude", run, limit=ERROR_LIMIT)


def plot_settling(time, vout, corner, source, run, path):
    final, band = settling_band(vout)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH / DPI, HEIGHT / DPI),
                                          dpi=DPI)
    nanoseconds = 1e9 * time
    upper.plot(nanoseconds, vout, linewidth=1)
    upper.set_ylabel("v(vout) (V)")
    upper.set_title(_title(f"Integrator step at {corner}", source, run), fontsize=10)
    upper.grid(True, linewidth=0.3)

    # Zoom on the last millivolts, with the 0.1% band of the step.
    lower.plot(nanoseconds, 1e3 * (vout - final), linewidth=1)
    for edge, label in ((band, "0.1% of step"), (-band, None)):
        lower.axhline(1e3 * edge, color="grey", linestyle="--", linewidth=1, label=label)
    lower.legend(fontsize=8, loc="lower right")
    lower.set_ylim(-10e3 * band, 10e3 * band)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("from final (mV)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    _save(figure, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off results.")
    commands = parser.add_subparsers(dest="command", required=True)

    curves = commands.add_parser("curves", help="code and error after trim at every corner")
    curves.add_argument("--code-plot", required=True, type=Path)
    curves.add_argument("--error-plot", required=True, type=Path)
    curves.add_argument("--run", help="text naming the run, in place of the files' own")
    curves.add_argument("files", nargs="+", type=Path, help="model_curves.json, one a corner")

    settling = commands.add_parser("settling", help="integrator step waveform")
    settling.add_argument("--corner", required=True)
    settling.add_argument("--source", required=True, choices=SOURCES)
    settling.add_argument("--run", required=True, help="text naming the run")
    settling.add_argument("--plot", required=True, type=Path)
    settling.add_argument("file", type=Path, help="ngspice wrdata file of (time, v(vout))")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "curves":
            curve_set = read_curve_set(arguments.files)
            if arguments.run is not None and not arguments.run.strip():
                raise DataError("run must not be empty")
            plot_code(curve_set, arguments.code_plot, arguments.run)
            plot_error(curve_set, arguments.error_plot, arguments.run)
        else:
            if not arguments.run.strip() or not arguments.corner.strip():
                raise DataError("corner and run must not be empty")
            time, vout = read_wrdata(arguments.file)
            plot_settling(time, vout, arguments.corner, arguments.source, arguments.run,
                          arguments.plot)
    except DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
