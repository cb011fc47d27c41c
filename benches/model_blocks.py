# ============================================================================
# model_blocks.py  Block runs that parameterise the channel model
# ============================================================================
"""Each function runs one block at the corner of ENV and returns the model's
parameters for it, the figures it printed and its CPU seconds."""

import re
from pathlib import Path

import numpy as np

import comparator_noise
import frontend
import munas_sim as sim
from model import adc
from model import channel as model
from model import trim

CDAC_LEVELS = (0.45, 0.6, 0.75, 0.9, 1.0)
CHP_NAME = re.compile(r"^xchp(\[\d+\])?\s", re.IGNORECASE)
CS_NAME = re.compile(r"^xcsp\s", re.IGNORECASE)


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------
def derived_header(env, folder, name, temperature=None, vdd=None, mismatch_off=False):
    """A copy of the corner's header with its temperature, supply or
    mismatch switch changed, and the bench settings that go with it."""
    text = Path(env["header"]).read_text()
    if temperature is not None:
        text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature:g}", text)
        if count != 1:
            raise sim.SimulationError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise sim.SimulationError("the header has no single vdd parameter")
    if mismatch_off:
        text, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=0",
                              text)
        if count != 1:
            raise sim.SimulationError("the header has no single MC_MM_SWITCH parameter")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{name}.spice"
    path.write_text(text)
    derived = dict(env, header=str(path.resolve()))
    if temperature is not None:
        derived["temp"] = float(temperature)
    if vdd is not None:
        derived["vdd"] = float(vdd)
    return derived


def deck_with_header(env, template_name, extra=()):
    """A plain deck under ENV's header and cells, without the CPU line that
    only signoff's own runs define."""
    template = [line for line in (sim.ROOT / "benches" / template_name).read_text().splitlines()
                if line.strip() != "deck_cpu"]
    return "\n".join([template[0], f".include {env['header']}", f".include {env['netlist']}",
                      *extra, *template[1:]]) + "\n"


# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------
def drawn_high_pass(netlist_text):
    """k and s of the high-pass node from the drawn Chp and Cs units, with
    no wiring at X: k = Chp / (Chp + Cs), s = Cs / (Chp + Cs)."""
    _, body = comparator_noise.subcircuit(netlist_text, "munas_integrator")
    chp = sum(1 for line in body if CHP_NAME.match(line))
    cs = sum(1 for line in body if CS_NAME.match(line))
    if chp == 0 or cs != 1:
        raise sim.SimulationError(f"the integrator shows {chp} Chp units and {cs} Csp")
    return chp / (chp + 1.0), 1.0 / (chp + 1.0)


def line_slope(results, code):
    """Delay-line step (s per code) near CODE from the codes run."""
    codes = sorted(results)
    near = [other for other in codes if abs(other - code) <= 4]
    if len(near) < 2:
        near = codes
    if len(near) < 2:
        raise sim.SimulationError("one delay code run, no line slope")
    slope = np.polyfit(near, [results[other]["line"] for other in near], 1)[0]
    if not slope > 0:
        raise sim.SimulationError("the line delay does not grow with the code")
    return float(slope)


def front_end(env, fsig, vpk, folder, results=None, code=None, cpu=0.0):
    """FrontEnd from the trim search, run here unless RESULTS and CODE are
    given. The sample gain is the held difference of X per volt of vin
    amplitude with the edge errors divided out, and the X offset of the same
    run, taken out before, is carried so that the model gives back the
    difference that the run held."""
    if results is None:
        results, code, cpu = frontend.search(env, fsig, vpk, folder)
    best = results[code]
    if best.get("held") is None:
        raise sim.SimulationError(f"no held difference at the trimmed code {code}")
    difference, amplitude = best["held"]
    k, s = drawn_high_pass(sim.ROOT.joinpath("build", "xschem", "munas_integrator.spice").read_text())
    factor = (model.edge_factor(fsig, best["peak"]) + model.edge_factor(fsig, best["trough"]))
    sample_gain = (difference - s * best["x_offset"]) / (amplitude * factor)
    if not 0.5 < sample_gain < 1.2:
        raise sim.SimulationError(f"sample gain {sample_gain:.4g} out of range")
    front = model.FrontEnd(fsig=fsig, sample_gain=sample_gain, edge_peak=best["peak"],
                           edge_trough=best["trough"], trim_code=code,
                           line_lsb=line_slope(results, code), x_offset=best["x_offset"], s=s)
    figures = {"delayline_code": code,
               "sample_gain": sample_gain,
               "k_drawn": k,
               "s_drawn": s,
               "tracking_factor": sample_gain / (k * (1.0 + 0.5 * s)),
               "edge_peak_ns": best["peak"] * 1e9,
               "edge_trough_ns": best["trough"] * 1e9,
               "line_lsb_ns": front.line_lsb * 1e9,
               "x_offset_trim_mv": best["x_offset"] * 1e3}
    return front, figures, cpu


# ----------------------------------------------------------------------------
# Integrator
# ----------------------------------------------------------------------------
def phased_integrator(front, run, nsteps, hold_noise=0.0):
    """Integrator from the integrating runs through the phase generator's
    own phases. A step on the tone falls by G * dX + f0 and one in offset
    mode by f0, and vout leaves reset at vref + v0, so an N-step offset
    conversion ends at vref + v0 - N f0. The X-referred offset is set so
    that the model's offset conversion, whose held difference is s * d,
    ends there too."""
    differences, falls = run["differences"], run["falls"]
    fall = run["offset_fall"]
    gain = float((np.mean(falls) - fall) / np.mean(differences))
    if not gain > 0:
        raise sim.SimulationError("vout does not fall with the held difference")
    offset = (nsteps * fall - run["offset_start"]) / (nsteps * gain) - front.s * front.x_offset
    return model.Integrator(gain=gain, nsteps=nsteps, offset_x=float(offset), hold_noise=hold_noise)


def integrator(env, fsig, vpk, nsteps, folder, front, hold_noise=0.0):
    """Integrator from the timing path integrating at the trimmed code, on
    the tone and in offset mode. Driven phases read the gain 1 to 4% low,
    so no driven steps are run here."""
    run, cpu = frontend.integrating_run(env, fsig, vpk, Path(folder) / "integrating",
                                        front.trim_code)
    block = phased_integrator(front, run, nsteps, hold_noise)
    figures = {"integrator_gain": block.gain,
               "integrator_offset_mv": block.offset_x * 1e3}
    return block, figures, cpu


def hold_noise(env, nsteps, folder):
    """Integrator hold noise at the CDAC top plate (.noise estimate), V rms."""
    if nsteps not in (1, 8):
        raise sim.SimulationError(f"the hold noise is estimated at N = 1 and 8, not {nsteps}")
    output, cpu = sim.run_deck(deck_with_header(env, "integrator_noise.sp"), folder,
                               "integrator_noise")
    figures = sim.parse_figures(output)
    name = f"hold_noise_n{nsteps}_mv_rms"
    if name not in figures:
        raise sim.SimulationError(f"integrator_noise printed no {name}")
    return figures[name] * 1e-3, cpu


# ----------------------------------------------------------------------------
# Back end
# ----------------------------------------------------------------------------
def fit_back_end(codes, levels, vref, cdac_total):
    """Ctop (units) and the input-referred offset (V) from truncated codes at
    DC levels. The mean truncation of half an LSB is added back."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.size != levels.size or codes.size < 3 or not np.all(np.isfinite(codes)):
        raise sim.SimulationError("the back end needs at least three finite codes")
    slope, intercept = np.polyfit(levels, codes + 0.5, 1)
    span = -slope * vref
    if not span > 0.9 * cdac_total:
        raise sim.SimulationError(f"back-end slope {slope:.4g} per volt is not a 10-bit CDAC's")
    at_vref = intercept + slope * vref
    offset = (at_vref - adc.PEDESTAL) * vref / span
    return span - cdac_total, offset


def back_end(env, folder, noise=0.0):
    """BackEnd from the CDAC transfer deck (five DC levels through the CDAC
    and comparator), and the comparator noise estimate given."""
    output, cpu = sim.run_deck(deck_with_header(env, "cdac_transfer.sp"), folder, "cdac_transfer")
    figures = sim.parse_figures(output)
    names = ["code_0p45", "code_0p6", "code_0p75", "code_0p9", "code_1p0"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise sim.SimulationError("cdac_transfer printed no " + ", ".join(missing))
    nominal = adc.Cdac.nominal(vref=env["vref"])
    ctop, offset = fit_back_end([figures[name] for name in names], CDAC_LEVELS, env["vref"],
                                nominal.total)
    cdac = adc.Cdac.nominal(ctop=ctop, vref=env["vref"])
    return (model.BackEnd(cdac=cdac, offset=offset, noise=noise),
            {"ctop_units": ctop, "back_end_offset_mv": offset * 1e3}, cpu)


def comparator_noise_rms(env, folder):
    """Comparator input noise (.noise estimate of its input pair), V rms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = comparator_noise.run(dict(env, dir=str(folder)))
    return figures["noise_mv_rms"] * 1e-3, figures["cpu_s"]


# ----------------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------------
def channel(env, fsig, vpk, nsteps, folder, trim_results=None, trim_code=None):
    """Channel model of the corner of ENV, every block run in FOLDER."""
    folder = Path(folder)
    figures, cpu = {}, {}
    front, more, cpu["trim"] = front_end(env, fsig, vpk, folder / "trim", trim_results, trim_code)
    figures.update(more)
    noise_out, cpu["integrator_noise"] = hold_noise(env, nsteps, folder / "integrator_noise")
    block, more, cpu["integrator"] = integrator(env, fsig, vpk, nsteps, folder / "integrator",
                                                front, hold_noise=noise_out)
    figures.update(more)
    figures["hold_noise_mv_rms"] = noise_out * 1e3
    noise_cmp, cpu["comparator_noise"] = comparator_noise_rms(env, folder / "comparator_noise")
    back, more, cpu["back_end"] = back_end(env, folder / "back_end", noise=noise_cmp)
    figures.update(more)
    figures["comparator_noise_mv_rms"] = noise_cmp * 1e3
    built = model.Channel(front=front, integrator=block, back=back, vref=env["vref"],
                          temperature=env["temp"])
    figures["gain_error_pct"] = 100.0 * (model.channel_gain(built) - 1.0)
    return built, figures, cpu


# ----------------------------------------------------------------------------
# Tester's procedure on the model
# ----------------------------------------------------------------------------
def tester_trim(channel, vpk, rng):
    """Delay and offset codes that the tester's procedure stores, run on the
    model with every noise term drawn."""
    delay = trim.delay_trim(lambda code: float(model.convert(vpk, channel, code, rng)[0]))
    trimmed = channel.with_code(delay.code)

    # offset mode, tank ringing down from the trim tone
    def convert_offset(elapsed):
        amplitude = trim.ringing_amplitude(vpk, channel.front.fsig, elapsed)
        return float(model.convert(amplitude, trimmed, rng=rng)[0])

    offset = trim.capture_offset(convert_offset,
                                 conversion_time=trim.conversion_time(channel.nsteps, channel.front.fsig))
    return trimmed, delay, offset


def trimmed_reading(channel, offset_code, vpk, noisy=True):
    """Mean output (LSB) after trim, over the conversion noise when NOISY
    and of the noiseless conversion otherwise."""
    raw = model.expected_raw(vpk, channel) if noisy else float(np.floor(model.raw_level(vpk, channel)))
    return max(raw - offset_code / 4.0, 0.0)
