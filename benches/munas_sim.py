# ============================================================================
# munas_sim.py  ngspice runs and waveform measures for Munas benches
# ============================================================================
"""Helpers shared by the command benches: deck running, figure parsing and
the waveform measures that turn a transient into the channel's figures."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Environment of a command bench
# ----------------------------------------------------------------------------
def bench_environment():
    """Corner and row settings that signoff passes to a command bench."""
    keys = ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VREF", "IBIAS", "TEMP")
    missing = [key for key in keys if not os.environ.get("SIGNOFF_" + key)]
    if missing:
        raise SimulationError("missing settings: " + ", ".join("SIGNOFF_" + k for k in missing))
    env = {key.lower(): os.environ["SIGNOFF_" + key] for key in keys}
    for key in ("vdd", "vref", "ibias", "temp"):
        env[key] = float(env[key])
    for key, default in (("FSIG", None), ("VPK", None), ("NSTEPS", None)):
        value = os.environ.get("SIGNOFF_" + key, default)
        env[key.lower()] = None if value in (None, "") else float(value)
    return env


def bench_main(label, run, needed=()):
    """Run a command bench on the settings that signoff passes, print its
    figures, and exit non-zero with the reason when it cannot finish."""
    try:
        env = bench_environment()
        missing = [key for key in needed if env[key] is None]
        if missing:
            raise SimulationError(f"the {label} bench needs "
                                  + " and ".join("SIGNOFF_" + key.upper() for key in missing))
        for name, value in run(env, env["dir"]).items():
            print(f"{name} = {value:.6g}")
    except (SimulationError, ValueError, OSError) as error:
        print(f"{label} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------
def run_deck(deck_text, folder, name):
    """Write DECK_TEXT to FOLDER/NAME.sp, run ngspice in batch mode and
    return its output and the CPU seconds the run took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / (name + ".sp")
    deck.write_text(deck_text)
    log = folder / (name + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    check_output(result.stdout, deck)
    return result.stdout, cpu


def check_output(text, deck):
    """Fail on a failed measure or an error that ngspice printed."""
    for line in text.splitlines():
        if re.search(r"\b(error|failed)\b", line, re.IGNORECASE) and "measure" in line.lower():
            raise SimulationError(f"measure failed in {deck}: {line.strip()}")
        if line.lower().startswith("error") or "fatal" in line.lower():
            raise SimulationError(f"ngspice reported an error in {deck}: {line.strip()}")


class Session:
    """One ngspice process in pipe mode on one circuit. The netlist is
    expanded once, so a search runs many transients for the price of one
    expansion, and every run sees the same mismatch draw. Use it as a
    context manager; cpu holds the process's CPU seconds once it is closed."""

    def __init__(self, deck_text, folder, name):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = self.folder / (name + ".sp")
        self.deck.write_text(deck_text)
        self.log = (self.folder / (name + ".log")).open("w")
        self.count = 0
        self.cpu = None
        self.before = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.command("set noaskquit")
        except SimulationError:
            self.__exit__(SimulationError, None, None)
            raise

    def command(self, *lines):
        """Send LINES and return what ngspice printed for them."""
        self.count += 1
        marker = f"munas_session_mark_{self.count}"
        self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise SimulationError(f"ngspice stopped on {self.deck}, see {self.log.name}")
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        self.log.write(text)
        self.log.flush()
        check_output(text, self.deck)
        return text

    def close(self):
        if self.cpu is not None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        code = self.process.wait()
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu = ((after.ru_utime - self.before.ru_utime)
                    + (after.ru_stime - self.before.ru_stime))
        if code != 0:
            raise SimulationError(f"ngspice failed on {self.deck} (exit {code})")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()
            self.log.close()
            self.cpu = 0.0
        return False


def parse_figures(text):
    """Every 'name = number' line of a run, the last one winning."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_wrdata(path, names):
    """Read an ngspice wrdata file written for NAMES (scale, value pairs)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------
def crossings(time, value, level, direction):
    """Interpolated times where VALUE crosses LEVEL, rising (+1) or falling (-1)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if direction > 0:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    elif direction < 0:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    else:
        raise ValueError("direction must be +1 or -1")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def window_mean(time, value, start, stop):
    """Time average of VALUE over [START, STOP], by the trapezoid rule."""
    if not stop > start:
        raise ValueError("empty window")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1]:
        raise ValueError("window outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def tone_amplitude(time, value, start, stop, fsig):
    """Peak amplitude of a tone at FSIG over whole periods in [START, STOP],
    from its projection on sine and cosine (robust to the sampled steps)."""
    period = 1.0 / fsig
    periods = int(np.floor((stop - start) / period + 1e-9))
    if periods < 1:
        raise ValueError("window shorter than one period")
    stop = start + periods * period
    grid = np.linspace(start, stop, 200 * periods + 1)
    samples = np.interp(grid, np.asarray(time, float), np.asarray(value, float))
    phase = 2.0 * np.pi * fsig * grid
    weights = np.full(grid.size, 1.0)
    weights[0] = weights[-1] = 0.5
    norm = np.sum(weights)
    samples = samples - np.sum(weights * samples) / norm
    in_phase = 2.0 * np.sum(weights * samples * np.sin(phase)) / norm
    quadrature = 2.0 * np.sum(weights * samples * np.cos(phase)) / norm
    return float(np.hypot(in_phase, quadrature))


def tone_extremes(time, value, level):
    """Peak and trough instants of a tone about LEVEL, each the midpoint of
    the two crossings around it."""
    rises = crossings(time, value, level, +1)
    falls = crossings(time, value, level, -1)
    peaks, troughs = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            peaks.append(0.5 * (rise + later[0]))
    for fall in falls:
        later = rises[rises > fall]
        if later.size:
            troughs.append(0.5 * (fall + later[0]))
    return np.array(peaks), np.array(troughs)


def nearest_error(edges, targets, span):
    """Signed offsets of each target's nearest edge within SPAN, per target."""
    errors = []
    for target in targets:
        near = edges[np.abs(edges - target) <= span]
        if near.size:
            errors.append(float(near[np.argmin(np.abs(near - target))] - target))
    return np.array(errors)


def bits_to_int(levels, threshold):
    """Unsigned integer from bit levels, least significant first."""
    value = 0
    for index, level in enumerate(levels):
        if level > threshold:
            value |= 1 << index
    return value



def settle_time(time, value, band, final=None):
    """Time just after the last excursion of VALUE beyond BAND from FINAL
    (by default the mean of its last tenth)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if final is None:
        final = float(np.mean(value[time >= time[-1] - 0.1 * (time[-1] - time[0])]))
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last + 1 >= time.size:
        raise SimulationError("still outside the band at the end of the run")
    return float(time[last + 1])

