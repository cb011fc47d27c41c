#!/usr/bin/env python3
# ============================================================================
# saving_check.py  Simulation savings against runs without them
# ============================================================================
"""Runs the trim search once, then the same conversion of the whole macro
and the same front-end transient at the trimmed code with and without one
saving, and prints how far the figures it could move have moved."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import channel  # noqa: E402
import comparator_noise  # noqa: E402
import frontend  # noqa: E402
import munas_sim as sim  # noqa: E402

FINGERS = sim.ROOT / "build" / "extracted" / "munas_integrator.spice"

OUTPUT_PINS = [f"code{bit}" for bit in range(12)] + ["done", "no_tone"]
# controls of the analog blocks: those that set what the integrator and the
# top plate hold, and those of the CDAC's bits and the comparator
INTEGRATOR_CONTROLS = ["int_en", "en_clr", "rst_int", "sample", "n2", "n4", "n8"]
CDAC_CONTROLS = [f"d{bit}" for bit in range(10)] + ["cmp_clk"]
CONTROLS = INTEGRATOR_CONTROLS + CDAC_CONTROLS

# saving: (deck settings without it, with it, runs it can move)
SAVINGS = {
    "xtrtol":  ({"xtrtol": None}, {"xtrtol": channel.XTRTOL}, ("conversion",)),
    "bypass":  ({"bypass": False}, {"bypass": True}, ("conversion", "front_end")),
    "fingers": ({"fingers": True}, {"fingers": False}, ("conversion", "front_end")),
    "pins":    ({"pins": "buffer"}, {"pins": "resistor"}, ("front_end",)),
    "pin_sources": ({"pins": "buffer"}, {"pins": "source"}, ("front_end", "integrating")),
    "reltol":  ({"reltol": None}, {"reltol": 1e-3}, ("conversion", "front_end")),
    "session": ({"session": False}, {"session": True}, ("front_end",)),
    "integrating_reltol": ({"reltol": None}, {"reltol": 1e-3}, ("integrating",)),
    "chgtol": ({"chgtol": None}, {"chgtol": frontend.CHGTOL},
               ("conversion", "front_end", "integrating")),
    "output_buffers": ({"buffered": OUTPUT_PINS + CONTROLS}, {"buffered": CONTROLS},
                       ("conversion",)),
    "control_buffers": ({"buffered": CONTROLS}, {"buffered": []}, ("conversion",)),
    "cdac_buffers": ({"buffered": CONTROLS}, {"buffered": INTEGRATOR_CONTROLS}, ("conversion",)),
    "tstep_0p2": ({"tstep": "0.1n"}, {"tstep": "0.2n"}, ("front_end", "integrating")),
    "tstep_0p5": ({"tstep": "0.1n"}, {"tstep": "0.5n"}, ("front_end", "integrating")),
}
DECK_SETTINGS = {"conversion": ("xtrtol", "bypass", "reltol", "chgtol"),
                 "front_end": ("bypass", "pins", "reltol", "chgtol", "tstep")}


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
def replace_subcircuit(text, name, replacement):
    """TEXT with the subcircuit NAME replaced by the one in REPLACEMENT."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    ends = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".ends", name.lower()]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise sim.SimulationError(f"no single subcircuit {name}")
    ports, body = comparator_noise.subcircuit(replacement, name)
    new = [f".subckt {name} " + " ".join(ports), *body, f".ends {name}"]
    return "\n".join(lines[:starts[0]] + new + lines[ends[0] + 1:]) + "\n"


def with_fingers(env, folder):
    """ENV with the integrator as Magic extracted it, finger by finger."""
    if not FINGERS.exists():
        raise sim.SimulationError(f"no {FINGERS.relative_to(sim.ROOT)}; run make layout")
    text = replace_subcircuit(Path(env["netlist"]).read_text(), "munas_integrator",
                              FINGERS.read_text())
    path = Path(folder) / "cells_fingers.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return dict(env, netlist=str(path.resolve()))


LOGIC_OUTPUTS = re.compile(r"^(aout \[[^\]]*\]\s*\n)\+ \[([^\]]*)\] munas_logic_out$", re.MULTILINE)
KIT_BUFFER = re.compile(r"^xb\S* (\S+) vss vss vdd vdd (\S+)\s+sky130_fd_sc_hd__buf_2\n", re.MULTILINE)


def logic_outputs(text):
    """The match of the bridge's output list in the macro's top level TEXT,
    and the net that each output reaches, through its kit buffer if any."""
    found = LOGIC_OUTPUTS.search(text)
    if found is None or text.count(".ends munas") != 1:
        raise sim.SimulationError("the macro's logic outputs are not where the check expects them")
    through = dict(KIT_BUFFER.findall(text))
    return found, [through.get(word, word) for word in found.group(2).split() if word != "+"]


def with_buffers(folder, buffered):
    """A copy of the macro's top level in which exactly the logic outputs
    in BUFFERED pass kit buffers and the bridge drives every other one
    directly; returns its path."""
    text = (sim.ROOT / "spice" / "munas.spice").read_text()
    found, nets = logic_outputs(text)
    if sorted(nets) != sorted(OUTPUT_PINS + CONTROLS) or not set(buffered) <= set(nets):
        raise sim.SimulationError("the macro's logic outputs are not the ones the check knows")
    words = [f"r{index}" if net in buffered else net for index, net in enumerate(nets)]
    cells = "".join(f"xb{index} r{index} vss vss vdd vdd {net} sky130_fd_sc_hd__buf_2\n"
                    for index, net in enumerate(nets) if net in buffered)
    rows = [" ".join(words[row:row + 12]) for row in range(0, len(words), 12)]
    outputs = "+ [" + "\n+ ".join(rows) + "] munas_logic_out"
    text = text[:found.end(1)] + outputs + text[found.end():]
    text = KIT_BUFFER.sub("", text).replace(".ends munas", cells + ".ends munas")
    path = Path(folder) / "munas_buffers.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path.resolve()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def conversion(env, trim, folder, settings):
    """vout held for the CDAC, the vin amplitude over the integrated periods
    and the code of one trimmed conversion."""
    fsig, vpk, nsteps = env["fsig"], env["vpk"], int(env["nsteps"])
    vdd = env["vdd"]
    deck_settings = {key: settings[key] for key in DECK_SETTINGS["conversion"] if key in settings}
    if "buffered" in settings:
        deck_settings["top"] = with_buffers(folder, settings["buffered"])
    _, cpu = sim.run_deck(channel.macro_deck(env, fsig, vpk, nsteps, trim, 0, False, tstop=6e-6,
                                             **deck_settings), folder, "conversion")
    time, waves, dones = channel.load(folder, vdd)
    if dones.size == 0:
        raise sim.SimulationError(f"the conversion in {folder} never finished")
    rises, falls = channel.conversion_window(time, waves, dones[0], vdd)
    return {"vout": channel.held_output(time, waves, dones[0]),
            "amplitude": sim.tone_amplitude(time, waves["vin"], rises[0] - 2 / fsig, falls[-1], fsig),
            "code": channel.code_at(time, waves, dones[0] + 5e-9, vdd) / 4.0}, cpu


def front_end(env, trim, folder, settings):
    """Edge errors, held X difference, line delay and X offset of one
    front-end transient at the trimmed code."""
    fsig, vpk = env["fsig"], env["vpk"]
    deck_settings = {key: settings[key] for key in DECK_SETTINGS["front_end"] if key in settings}
    if settings.get("session"):
        text = frontend.deck(env, fsig, vpk, [], "check", **deck_settings)
        with sim.Session(text, folder, "frontend_check") as session:
            session.command(*frontend.code_run(trim, "check", env["vdd"],
                                               settings.get("tstep", frontend.TSTEP),
                                               frontend.MEASURED_STOP / fsig))
        cpu = session.cpu
    else:
        text = frontend.deck(env, fsig, vpk, [trim], "check", **deck_settings)
        _, cpu = sim.run_deck(text, folder, "frontend_check")
    time, waves = sim.read_wrdata(Path(folder) / f"frontend_check_{trim}.txt", frontend.NAMES)
    errors = frontend.edge_errors(time, waves, fsig, env["vdd"])
    held = frontend.held_difference(time, waves, fsig, env["vdd"])
    if errors is None or held is None:
        raise sim.SimulationError(f"no sampling edge at code {trim} in {folder}")
    end = time[-1] - 0.5 / fsig
    return {"edge_peak": errors[0], "edge_trough": errors[1], "held": held[0],
            "line": frontend.line_delay(time, waves, fsig, env["vdd"]),
            "x_offset": sim.window_mean(time, waves["x"] - waves["vref"], end - 2 / fsig, end)}, cpu


def integrating(env, trim, folder, settings):
    """Gain from the held X difference to the fall of vout a step, the mean
    fall a step in offset mode and vout - vref before the first transfer in
    offset mode, from the integrating runs at the trimmed code."""
    run, cpu = frontend.integrating_run(env, env["fsig"], env["vpk"], folder, trim,
                                        reltol=settings.get("reltol"),
                                        pins=settings.get("pins", frontend.PIN_DRIVE),
                                        chgtol=settings.get("chgtol", frontend.CHGTOL),
                                        tstep=settings.get("tstep", frontend.INTEGRATING_TSTEP))
    gain = (np.mean(run["falls"]) - run["offset_fall"]) / np.mean(run["differences"])
    return {"gain": float(gain), "offset_fall": run["offset_fall"],
            "offset_start": run["offset_start"]}, cpu


def shifts(kind, without, with_it):
    if kind == "integrating":
        return {"gain_shift_pct": 100.0 * abs(with_it["gain"] - without["gain"]) / without["gain"],
                "offset_fall_shift_uv": abs(with_it["offset_fall"] - without["offset_fall"]) * 1e6,
                "offset_start_shift_uv": abs(with_it["offset_start"] - without["offset_start"]) * 1e6}
    if kind == "conversion":
        return {"vout_shift_mv": abs(with_it["vout"] - without["vout"]) * 1e3,
                "vin_amplitude_shift_pct": 100.0 * abs(with_it["amplitude"] - without["amplitude"])
                / without["amplitude"],
                "code_shift_lsb": abs(with_it["code"] - without["code"])}
    return {"edge_shift_ns": max(abs(with_it[key] - without[key])
                                 for key in ("edge_peak", "edge_trough")) * 1e9,
            "held_shift_mv": abs(with_it["held"] - without["held"]) * 1e3,
            "held_shift_pct": 100.0 * abs(with_it["held"] - without["held"]) / abs(without["held"]),
            "line_shift_ns": abs(with_it["line"] - without["line"]) * 1e9,
            "x_offset_shift_mv": abs(with_it["x_offset"] - without["x_offset"]) * 1e3}


def run(env, folder, saving, only=None):
    """Comparison of one SAVING, on the runs that it can move or on ONLY."""
    if saving not in SAVINGS:
        raise sim.SimulationError(f"no saving {saving}; savings: {', '.join(SAVINGS)}")
    folder = Path(folder)
    without, with_it, kinds = SAVINGS[saving]
    if only is not None:
        if only not in kinds:
            raise sim.SimulationError(f"the {saving} saving moves no {only} run")
        kinds = (only,)
    _, trim, _ = frontend.search(env, env["fsig"], env["vpk"], folder / "trim")
    figures = {"trim_code": trim}
    runners = {"conversion": conversion, "front_end": front_end, "integrating": integrating}
    for kind in kinds:
        outcome = {}
        for tag, settings in (("without", without), ("with", with_it)):
            run_folder = folder / f"{kind}_{tag}"
            run_env = with_fingers(env, run_folder) if settings.get("fingers") else env
            outcome[tag], cpu = runners[kind](run_env, trim, run_folder, settings)
            figures[f"cpu_{kind}_{tag}_s"] = cpu
        figures.update({f"{kind}_{name}": value
                        for name, value in shifts(kind, outcome["without"], outcome["with"]).items()})
        if kind == "conversion":
            figures["conversion_code_without"] = outcome["without"]["code"]
            figures["conversion_vout_without_mv"] = outcome["without"]["vout"] * 1e3
    if not all(np.isfinite(value) for value in figures.values()):
        raise sim.SimulationError("a comparison figure is not finite")
    return figures


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        print("usage: saving_check.py " + "|".join(SAVINGS) + " [conversion|front_end]",
              file=sys.stderr)
        sys.exit(2)
    sim.bench_main("saving check",
                   lambda env, folder: run(env, folder, sys.argv[1], *sys.argv[2:]),
                   ("fsig", "vpk", "nsteps"))
