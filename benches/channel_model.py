#!/usr/bin/env python3
# ============================================================================
# channel_model.py  Channel model against one transistor conversion
# ============================================================================
"""Runs the blocks at the corner, builds the channel model from them, runs
the tester's trim on the model, and compares the model's raw level with one
trimmed conversion of the whole macro on transistors."""

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import channel as macro  # noqa: E402
import model_blocks as blocks  # noqa: E402
import munas_sim as sim  # noqa: E402
from model import channel as model  # noqa: E402

SEED = 1729
CURVE_AMPLITUDES = np.round(np.arange(0.05, 0.551, 0.025), 4)
TRIM_TEMPERATURE = 27.0
TRIM_VDD = 1.8


# ----------------------------------------------------------------------------
# One trim at 27 C
# ----------------------------------------------------------------------------
def single_trim_error(env, fsig, vpk, nsteps, folder, own, rng):
    """Error at this corner of the delay and offset codes that the tester's
    trim stores at 27 C and 1.8 V on the same process, and the code kept."""
    if env["temp"] == TRIM_TEMPERATURE and env["vdd"] == TRIM_VDD:
        reference, cpu = own, {}
    else:
        trim_env = blocks.derived_header(env, folder, "trim", temperature=TRIM_TEMPERATURE,
                                         vdd=TRIM_VDD)
        reference, _, cpu = blocks.channel(trim_env, fsig, vpk, nsteps, folder)
    stored, delay, offset = blocks.tester_trim(reference, vpk, rng)
    moved = own.with_code(delay.code)
    reading = blocks.trimmed_reading(moved, offset.offset_code, vpk)
    error = model.error_pct(reading, vpk, own.vref)
    return float(abs(error)), delay.code, sum(cpu.values())


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
def transistor_conversion(env, fsig, vpk, nsteps, code, folder):
    """Raw level of one conversion of the macro at delay CODE with no
    offset code, with its fraction from the top plate's residue, and the
    vin amplitude over the integrated periods."""
    vdd = env["vdd"]
    _, cpu = sim.run_deck(macro.macro_deck(env, fsig, vpk, nsteps, code, 0, False, tstop=6e-6),
                          folder, "conversion")
    time, waves, dones = macro.load(folder, vdd)
    if dones.size == 0:
        raise sim.SimulationError("the conversion never finished")
    raw = macro.code_at(time, waves, dones[0] + 5e-9, vdd) / 4.0
    level, _ = macro.fractional_raw(time, waves, dones[0], raw)
    rises, falls = macro.conversion_window(time, waves, dones[0], vdd)
    amplitude = sim.tone_amplitude(time, waves["vin"], rises[0] - 2.0 / fsig, falls[-1], fsig)
    return {"raw": raw, "level": level, "amplitude": amplitude, "phi2_pulses": rises.size}, cpu


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def curves(channel, offset_code, env):
    codes = [blocks.trimmed_reading(channel, offset_code, float(vpk)) for vpk in CURVE_AMPLITUDES]
    ideal = [model.ideal_code(float(vpk), channel.vref) for vpk in CURVE_AMPLITUDES]
    return {"corner": env["corner"],
            "source": "model",
            "run": "model bench, blocks run at each corner",
            "amplitude_mv": [float(vpk) * 1e3 for vpk in CURVE_AMPLITUDES],
            "ideal_code": ideal,
            "code": codes,
            "error_pct": [100.0 * (code - target) / target for code, target in zip(codes, ideal)]}


def run(env, folder):
    fsig, vpk, nsteps = env["fsig"], env["vpk"], int(env["nsteps"])
    folder = Path(folder)
    rng = np.random.default_rng(SEED)

    channel, figures, cpu = blocks.channel(env, fsig, vpk, nsteps, folder)

    # tester's trim on the model
    trimmed, delay, offset = blocks.tester_trim(channel, vpk, rng)
    peak, trough = trimmed.front.edges()
    figures["tester_code"] = delay.code
    figures["tester_edge_error_ns"] = max(abs(peak), abs(trough)) * 1e9
    figures["tester_code_shift"] = delay.code - channel.front.trim_code
    figures["tester_offset_code"] = offset.offset_code
    reading = blocks.trimmed_reading(trimmed, offset.offset_code, vpk)
    figures["model_error_pct"] = abs(float(model.error_pct(reading, vpk, channel.vref)))

    # one conversion on transistors at the delay-line bench's code
    measured, cpu["conversion"] = transistor_conversion(env, fsig, vpk, nsteps,
                                                        channel.front.trim_code,
                                                        folder / "conversion")
    level_model = float(model.raw_level(measured["amplitude"], channel))
    ideal = model.ideal_code(measured["amplitude"], channel.vref)
    figures["vin_amplitude_mv"] = measured["amplitude"] * 1e3
    figures["ideal_code"] = ideal
    figures["transistor_level"] = measured["level"]
    figures["transistor_raw"] = measured["raw"]
    figures["model_level"] = level_model
    figures["phi2_pulses"] = measured["phi2_pulses"]
    figures["agreement_signed_pct"] = 100.0 * (level_model - measured["level"]) / ideal
    figures["agreement_pct"] = abs(figures["agreement_signed_pct"])

    # one trim at 27 C and 1.8 V
    error, code, cpu["single_trim"] = single_trim_error(env, fsig, vpk, nsteps, folder / "trim27",
                                                        channel, rng)
    figures["single_trim_code"] = code
    figures["single_trim_error_pct"] = error

    (folder / "model_curves.json").write_text(json.dumps(curves(trimmed, offset.offset_code, env),
                                                           indent=1) + "\n")
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    return figures


if __name__ == "__main__":
    sim.bench_main("model", run, ("fsig", "vpk", "nsteps"))
