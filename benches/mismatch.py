#!/usr/bin/env python3
# ============================================================================
# mismatch.py  Block figures of one mismatch sample
# ============================================================================
"""Delay-line trim and edge error, integrator gain and offset, and
comparator offset, for the mismatch sample that signoff's header draws.

The header loads the kit's mismatch sections and sets ngspice's seed, and
the kit draws each device's mismatch (AGAUSS in its instance parameters)
while ngspice expands the netlist in order, so every run of one deck text
with one header sees the same devices. The trim search's runs differ only in
their control lines and share one draw, while the integrator and comparator
decks are other circuits and draw their own devices."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import comparator_noise  # noqa: E402
import frontend  # noqa: E402
import munas_sim as sim  # noqa: E402

# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
# Input levels of the integrator steps, in units of the row's vpk. Both signs
# and two sizes keep vout near vref and let the fit see three levels.
STEP_LEVELS = (0.0, 1.0, -1.0, 0.5, -0.5, 0.0)
RESET = 40e-9
EDGE = 100e-12
GAP = 0.5e-9
VIN_DC = 0.9
INTEGRATOR_TSTEP = "0.1n"
WINDOW = (4e-9, 1e-9)
INTEGRATOR_NAMES = ["vout", "x", "vref", "sbp", "sbn", "phi2"]
CI_NAME = re.compile(r"^xci(\d+)f?(\[\d+\])?$", re.IGNORECASE)
MIM = "sky130_fd_pr__cap_mim_m3_1"
PARAMETER = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+)")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def pulse_train(intervals, vdd):
    """PWL points of a drive that is high over each (on, off) interval and
    low elsewhere. An interval starting at 0 starts high."""
    points = [(0.0, vdd if intervals and intervals[0][0] <= 0 else 0.0)]
    for on, off in intervals:
        if on > 0:
            points += [(on, 0.0), (on + EDGE, vdd)]
        points += [(off, vdd), (off + EDGE, 0.0)]
    return points


def integrator_schedule(fsig, levels):
    """Drive intervals of every phase, and the changes of vin in units of
    the amplitude, for a reset and one step of two tone periods for each
    level: peak and trough samples at a quarter and three quarters of the
    first period, transfer in the second."""
    period = 1.0 / fsig
    start = RESET + 10e-9
    high = {"rst": [(0.0, RESET)], "phi2d": [(0.0, start - GAP)], "srn": [(0.0, start - GAP)],
            "phi2": [], "sxp": [], "sxn": []}
    low = {"sbp": [], "sbn": []}
    vin = []
    for step, level in enumerate(levels):
        begin = start + 2 * step * period
        peak = begin + 0.25 * period
        trough = begin + 0.75 * period
        transfer = begin + period
        end = begin + 2 * period
        high["sxp"].append((begin + 1e-9, peak + 0.3e-9))
        high["sxn"].append((peak + 2e-9, trough + 0.3e-9))
        high["phi2"].append((transfer + GAP, end - GAP))
        high["srn"].append((transfer + GAP, end - GAP))
        low["sbp"].append((peak, transfer))
        low["sbn"].append((trough, end))
        vin += [(begin, level), (peak + 0.5e-9, -level), (trough + 0.5e-9, 0.0)]
    stop = start + 2 * len(levels) * period + period
    return high, low, vin, stop


def vin_points(changes, amplitude):
    """PWL points of vin about its DC level, each change a 1 ns ramp."""
    points = [(0.0, VIN_DC)]
    level = VIN_DC
    for time, units in changes:
        target = VIN_DC + units * amplitude
        points += [(time, level), (time + 1e-9, target)]
        level = target
    return points


def integrator_deck(env, fsig, vpk, nsteps, levels=STEP_LEVELS):
    vdd = env["vdd"]
    high, low, vin, stop = integrator_schedule(fsig, levels)
    drives = {name: pulse_train(intervals, vdd) for name, intervals in high.items()}
    for name, intervals in low.items():
        drives[name] = [(time, vdd - value) for time, value in pulse_train(intervals, vdd)]
    lines = [f"* munas integrator under mismatch, N = {nsteps}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             ".option klu",
             "",
             "* supplies, bias and input",
             f"vdd vdd 0 {vdd}",
             f"vref_s vref_s 0 {env['vref']}",
             "rref vref_s vref 10",
             f"ibias vdd ibias {env['ibias']}",
             f"vin_s vin_s 0 {pwl(vin_points(vin, vpk))}",
             "rin vin_s vin 1.1k",
             "",
             "* the corner's MIM edge term, read for the drawn Cs/Ci",
             "vdw cap_dw 0 {sw_cap_mim_dw*1e6}",
             "",
             "* phases and N select through kit buffers"]
    for name, points in drives.items():
        lines.append(f"v{name} {name}_s 0 {pwl(points)}")
        lines.append(f"xb{name} {name}_s 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    selects = {"n2": nsteps > 1, "n4": nsteps > 2, "n8": nsteps > 4, "lo": False}
    for name, on in selects.items():
        lines.append(f"v{name} {name}_s 0 {vdd if on else 0}")
        lines.append(f"xb{name} {name}_s 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += ["",
              "* integrator, its bias and the CDAC load, open while integrating",
              "xbias vdd 0 ibias iota vdd munas_bias",
              "xint vdd 0 vin vref vout sxp sbp sxn sbn phi2 phi2d srn lo lo rst n2 n4 n8 iota "
              "munas_integrator",
              "xcdac vdd 0 vref vout top lo lo lo lo lo lo lo lo lo lo lo munas_cdac",
              "",
              ".control",
              "set num_threads=1",
              "save v(vout) v(xint.x) v(vref) v(sbp) v(sbn) v(phi2) v(cap_dw)",
              f"tran {INTEGRATOR_TSTEP} {stop:.6g}",
              "wrdata integrator.txt v(vout) v(xint.x) v(vref) v(sbp) v(sbn) v(phi2)",
              "let dw = v(cap_dw)[0]",
              "echo \"cap_dw_um = $&dw\"",
              "rusage totcputime",
              ".endc", ".end", ""]
    return "\n".join(lines)


def parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words)
            if value}


def number(text, names):
    """A numeric parameter value, or one named by a .param of the cell."""
    try:
        return float(text)
    except ValueError:
        if text.lower() in names:
            return names[text.lower()]
        raise sim.SimulationError(f"capacitor size {text} is neither a number nor a parameter")


SCHEMATIC = sim.ROOT / "build" / "xschem" / "munas_integrator.spice"


def capacitor_ratio(netlist, nsteps, dw):
    """Cs / Ci at N = NSTEPS from the integrator's drawn MIM sizes, each
    capacitor taken as (w + dw)(l + dw) times its copies, as the kit models
    it. Csp and Csn must match, and Ci holds every XCi<k> group with k <= N."""
    _, body = comparator_noise.subcircuit(netlist, "munas_integrator")
    names = {}
    for line in body:
        if line.lower().startswith(".param"):
            for key, value in PARAMETER.findall(line):
                names[key.lower()] = float(value)
    sampling, integrating = {}, 0.0
    for line in body:
        words = line.split()
        if len(words) < 4 or words[3].lower() != MIM:
            continue
        values = parameters(words[4:])
        if "w" not in values or "l" not in values:
            raise sim.SimulationError(f"{words[0]} has no W or L")
        size = ((number(values["w"], names) + dw) * (number(values["l"], names) + dw)
                * float(values.get("m", 1)) * float(values.get("mult", 1)))
        name = words[0].lower()
        if name in ("xcsp", "xcsn"):
            sampling[name] = size
        match = CI_NAME.match(name)
        if match and int(match.group(1)) <= nsteps:
            integrating += size
    if set(sampling) != {"xcsp", "xcsn"}:
        raise sim.SimulationError("the integrator has no XCsp and XCsn")
    if abs(sampling["xcsp"] - sampling["xcsn"]) > 1e-9 * sampling["xcsp"]:
        raise sim.SimulationError("XCsp and XCsn are drawn differently")
    if not integrating > 0:
        raise sim.SimulationError("the integrator has no XCi capacitors")
    return sampling["xcsp"] / integrating


def integrator_figures(time, waves, vdd, nsteps, ratio):
    """Gain and offset of the integrator from its steps.

    Each step's input is the peak-to-trough difference of X, read where the
    bottom plates open (sbp and sbn falling), and its output is the change of
    vout between the instants just before two transfers (the last one after
    the run's final transfer). The line dvout = -gain * dx + step_offset is
    fitted to the steps. The gain error is gain against RATIO, the drawn
    Cs/Ci. The offset is that of an N-step conversion at zero input, vout
    after reset release less vref plus N step offsets, referred to the input
    as a peak-to-trough difference at X, and is positive where it reads as
    a larger amplitude."""
    peaks = sim.crossings(time, waves["sbp"], vdd / 2, -1)
    troughs = sim.crossings(time, waves["sbn"], vdd / 2, -1)
    transfers = sim.crossings(time, waves["phi2"], vdd / 2, +1)
    steps = transfers.size
    if steps < 3:
        raise sim.SimulationError(f"{steps} transfers, at least 3 needed for the fit")
    if peaks.size != steps or troughs.size != steps:
        raise sim.SimulationError(f"{peaks.size} peak and {troughs.size} trough samples "
                                  f"for {steps} transfers")
    if not np.all((peaks < troughs) & (troughs < transfers)):
        raise sim.SimulationError("samples and transfers out of order")

    ends = list(transfers) + [time[-1]]
    held = np.array([sim.window_mean(time, waves["vout"], end - WINDOW[0], end - WINDOW[1])
                     for end in ends])
    vref = sim.window_mean(time, waves["vref"], ends[0] - WINDOW[0], ends[0] - WINDOW[1])
    inputs = np.interp(peaks, time, waves["x"]) - np.interp(troughs, time, waves["x"])
    outputs = np.diff(held)
    if np.ptp(inputs) < 0.01:
        raise sim.SimulationError("the integrator steps span less than 10 mV of input")

    slope, step_offset = np.polyfit(inputs, outputs, 1)
    gain = -slope
    if not gain > 0:
        raise sim.SimulationError("vout does not fall with the input")
    output_offset = held[0] - vref + nsteps * step_offset
    figures = {"integrator_gain": gain,
               "integrator_ratio": ratio,
               "integrator_gain_error_pct": 100.0 * (gain / ratio - 1.0),
               "integrator_offset_mv": -output_offset / (nsteps * gain) * 1e3,
               "integrator_fit_residual_uv": float(np.max(np.abs(
                   outputs - (slope * inputs + step_offset)))) * 1e6}
    if not all(np.isfinite(value) for value in figures.values()):
        raise sim.SimulationError("the integrator figures are not finite")
    return figures


def integrator(env, fsig, vpk, nsteps, folder):
    output, cpu = sim.run_deck(integrator_deck(env, fsig, vpk, nsteps), folder, "integrator")
    printed = sim.parse_figures(output)
    if "cap_dw_um" not in printed:
        raise sim.SimulationError("the integrator deck printed no MIM edge term")
    # The drawn ratio comes from the schematic: an extracted integrator has
    # its capacitors renamed and carries their wiring as well.
    ratio = capacitor_ratio(SCHEMATIC.read_text(), nsteps, printed["cap_dw_um"])
    time, waves = sim.read_wrdata(Path(folder) / "integrator.txt", INTEGRATOR_NAMES)
    return integrator_figures(time, waves, env["vdd"], nsteps, ratio), cpu


# ----------------------------------------------------------------------------
# Comparator
# ----------------------------------------------------------------------------
TRIAL_LINE = re.compile(r"^trial\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RESOLUTION = 0.05e-3
REGENERATED = 0.8


def comparator_offset(log, vdd):
    """Input-referred offset (V) from the deck's trial lines: the middle of
    the narrowest bracket between a trial that read 0 and one that read 1.
    Both ends of the span must have read their own side, every trial must
    have regenerated and given a clean level, and the trials must agree on
    one threshold."""
    trials = []
    for line in log.splitlines():
        match = TRIAL_LINE.match(line.strip())
        if match:
            try:
                trials.append(tuple(float(group) for group in match.groups()))
            except ValueError:
                raise sim.SimulationError(f"garbled trial line: {line.strip()}") from None
    if len(trials) < 3:
        raise sim.SimulationError(f"{len(trials)} comparator trials, at least 3 needed")
    decisions = []
    for level, output, split in trials:
        if not np.isfinite(level) or not split >= REGENERATED * vdd:
            raise sim.SimulationError(f"no regeneration at {level * 1e3:.4g} mV")
        if not (abs(output) <= 0.1 * vdd or abs(output - vdd) <= 0.1 * vdd):
            raise sim.SimulationError(f"comparator output {output:.3g} V at {level * 1e3:.4g} mV")
        decisions.append((level, output > vdd / 2))
    if decisions[0][1] or not decisions[1][1]:
        raise sim.SimulationError("the offset lies outside the searched span")
    zeros = [level for level, high in decisions if not high]
    ones = [level for level, high in decisions if high]
    below, above = max(zeros), min(ones)
    if not below < above:
        raise sim.SimulationError("the comparator trials do not agree on one threshold")
    if above - below > RESOLUTION:
        raise sim.SimulationError(f"bracket of {(above - below) * 1e3:.3g} mV, "
                                  f"wider than {RESOLUTION * 1e3:g} mV")
    return 0.5 * (below + above)


def comparator(env, folder):
    template = (sim.ROOT / "benches" / "mismatch_comparator.sp").read_text().splitlines()
    deck = [template[0], f".include {env['header']}", f".include {env['netlist']}",
            *template[1:]]
    output, cpu = sim.run_deck("\n".join(deck) + "\n", folder, "comparator")
    return {"comparator_offset_mv": comparator_offset(output, env["vdd"]) * 1e3}, cpu


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def edge_error(result):
    """Worse of the peak and trough edge errors of a trim result (s)."""
    if result["peak"] is None or result["trough"] is None:
        raise sim.SimulationError("the trimmed code made no sampling edge")
    return max(abs(result["peak"]), abs(result["trough"]))


# ----------------------------------------------------------------------------
# Blocks combined in the channel model
# ----------------------------------------------------------------------------
MODEL_SEED = 1729
READING_LIMIT_PCT = 3.0


def combined(env, fsig, vpk, nsteps, folder, searched, figures):
    """The sample's error after the tester's trim on the channel model. The
    front end and integrator are this sample's, the CDAC, comparator and
    noise are the corner's nominal runs, and the comparator's offset moves
    by this sample's offset less the nominal one."""
    import model_blocks as blocks
    from model import channel as model

    needed = ("comparator_offset_mv",)
    if "results" not in searched or any(name not in figures for name in needed):
        raise sim.SimulationError("a block run failed, so the model has nothing to combine")
    front, more, _ = blocks.front_end(env, fsig, vpk, folder, searched["results"], searched["code"])
    nominal = blocks.derived_header(env, folder, "nominal", mismatch_off=True)

    # The integrator's gain and offset come from this sample's timing path
    # integrating through its own phases, on the tone and in offset mode in
    # one deck, so both see the same devices.
    run, cpu = frontend.integrating_run(env, fsig, vpk, folder / "integrating", searched["code"])
    noise_cmp, seconds = blocks.comparator_noise_rms(nominal, folder / "comparator_noise")
    cpu += seconds
    noise_out, seconds = blocks.hold_noise(nominal, nsteps, folder / "integrator_noise")
    cpu += seconds
    back, back_figures, seconds = blocks.back_end(nominal, folder / "back_end", noise=noise_cmp)
    cpu += seconds
    reference, seconds = comparator(nominal, folder / "comparator_nominal")
    cpu += seconds
    shift = (figures["comparator_offset_mv"] - reference["comparator_offset_mv"]) * 1e-3
    channel = model.Channel(
        front=front,
        integrator=blocks.phased_integrator(front, run, nsteps, noise_out),
        back=model.BackEnd(cdac=back.cdac, offset=back.offset + shift, noise=noise_cmp),
        vref=env["vref"], temperature=env["temp"])

    # tester's trim, noise drawn and noise off
    rng = np.random.default_rng(MODEL_SEED)
    trimmed, delay, offset = blocks.tester_trim(channel, vpk, rng)
    reading = blocks.trimmed_reading(trimmed, offset.offset_code, vpk)
    error = float(model.error_pct(reading, vpk, channel.vref))
    quiet, _, quiet_offset = blocks.tester_trim(channel, vpk, None)
    quiet_reading = blocks.trimmed_reading(quiet, quiet_offset.offset_code, vpk, noisy=False)
    peak, trough = trimmed.front.edges()
    return {"sample_gain": more["sample_gain"],
            "integrator_gain_phased": channel.integrator.gain,
            "integrator_offset_phased_mv": channel.integrator.offset_x * 1e3,
            "ctop_units": back_figures["ctop_units"],
            "back_end_offset_mv": (back.offset + shift) * 1e3,
            "tester_code": delay.code,
            "tester_offset_code": offset.offset_code,
            "model_gain_error_pct": 100.0 * (model.channel_gain(channel) - 1.0),
            "tester_edge_error_ns": max(abs(peak), abs(trough)) * 1e9,
            "model_error_pct": error,
            "model_error_noiseless_pct": float(model.error_pct(quiet_reading, vpk, channel.vref)),
            "within": 1.0 if abs(error) <= READING_LIMIT_PCT else 0.0}, cpu


def run(env, folder):
    """Figures of the three blocks, and the reason for each part that gave
    none. A part that fails leaves the others to run, so that one sample
    still shows every figure that it can."""
    fsig, vpk, nsteps = env["fsig"], env["vpk"], int(env["nsteps"])
    folder = Path(folder)
    figures, failures, cpu = {}, [], 0.0

    searched = {}

    def trim():
        results, code, seconds = frontend.search(env, fsig, vpk, folder / "trim")
        searched.update(results=results, code=code)
        best = results[code]
        return {"trim_code": code,
                "trim_codes_run": len(results),
                "edge_peak_ns": best["peak"] * 1e9,
                "edge_trough_ns": best["trough"] * 1e9,
                "edge_error_ns": edge_error(best) * 1e9}, seconds

    parts = (("trim", trim),
             ("integrator", lambda: integrator(env, fsig, vpk, nsteps, folder / "integrator")),
             ("comparator", lambda: comparator(env, folder / "comparator")),
             ("model", lambda: combined(env, fsig, vpk, nsteps, folder / "model", searched, figures)))
    for name, part in parts:
        try:
            more, seconds = part()
        except (sim.SimulationError, ValueError, OSError) as error:
            failures.append(f"{name}: {error}")
            continue
        figures.update(more)
        figures[f"cpu_{name}_s"] = seconds
        cpu += seconds
    figures["cpu_s"] = cpu
    return figures, failures


def main():
    env = sim.bench_environment()
    if env["fsig"] is None or env["vpk"] is None or env["nsteps"] is None:
        raise sim.SimulationError("the mismatch bench needs SIGNOFF_FSIG, SIGNOFF_VPK and SIGNOFF_NSTEPS")
    figures, failures = run(env, env["dir"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failures:
        raise sim.SimulationError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
