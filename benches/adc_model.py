#!/usr/bin/env python3
# ============================================================================
# adc_model.py  ADC effective bits from CDAC and comparator runs
# ============================================================================
"""Effective bits of the hold-phase converter for one mismatch sample.

The bit weights and the top-plate parasitic come from cdac_mismatch.sp run
under this sample's header, the comparator noise from the comparator noise
bench at the corner, and the top plate's capacitance from an AC run of the
CDAC and comparator, which sets the kT/C. The comparator noise is a .noise
estimate of the input pair, because ngspice has no periodic noise analysis
and its devices are silent in a transient. The converter itself is the
model's (model/adc.py)."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import comparator_noise  # noqa: E402
import munas_sim as sim  # noqa: E402
from model import adc  # noqa: E402

KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")
BIT_FIGURES = tuple(f"bit{bit}_error_pct" for bit in range(adc.BITS))
CDAC_FIGURES = (*BIT_FIGURES, "dnl_max_lsb", "inl_max_lsb", "ctop_units")
MODEL_SEED = 20261
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
PROBE_HZ = 100e3

# A weight error this large means a wrongly drawn bit, which the model still
# takes as it is. Beyond it the deck's read is taken as broken.
ERROR_LIMIT_PCT = 90.0


# ----------------------------------------------------------------------------
# Deck assembly
# ----------------------------------------------------------------------------
def with_cells(template, env, extra=()):
    """Deck text with the sample's header and netlist after the title line."""
    lines = template.splitlines()
    if not lines:
        raise sim.SimulationError("empty deck template")
    return "\n".join([lines[0], f".include {env['header']}", f".include {env['netlist']}",
                      *extra, *lines[1:]]) + "\n"


def corner_header(text):
    """The sample's header with the kit's mismatch switched off."""
    found = MISMATCH_SWITCH.findall(text)
    if len(found) != 1:
        raise sim.SimulationError(f"the header sets MC_MM_SWITCH {len(found)} times, not once")
    return MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=0", text)


def kit_cell_lines(env, folder):
    """An include of the kit cells that the benches use and the netlist lacks."""
    netlist = Path(env["netlist"]).read_text().lower()
    missing = [name for name in KIT_CELLS if f".subckt {name} " not in netlist]
    if not missing:
        return []
    library = (Path(os.environ["PDK_ROOT"])
               / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "kit_cells.spice").write_text(
        comparator_noise.kit_cells(library.read_text(), missing))
    return [".include kit_cells.spice"]


CAPACITANCE_DECK = f"""* munas_cdac top-plate capacitance for kT/C
*=============================================================================
* top_capacitance.sp  Whole top-plate capacitance, bits low
*=============================================================================

* supplies and reference
Vdd    vdd       0  {{vdd}}
Vss    vss       0  0
Vref   vref_src  0  {{vref}}
Rref   vref      vref_src  10

* CDAC input, OTA output impedance
Vlevel vout_src  0  {{vref}}
Rout   vout      vout_src  2k

* sample, clock and bits low through kit buffers
Vlow   low_src   0  0
xbs    low_src   vss vss vdd vdd sample  sky130_fd_sc_hd__buf_2
xbc    low_src   vss vss vdd vdd clk     sky130_fd_sc_hd__buf_2
xbd    low_src   vss vss vdd vdd dlow    sky130_fd_sc_hd__buf_2

* CDAC, comparator and its logic load
xdac   vdd vss vref vout top sample dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow  munas_cdac
xcmp   vdd vss top vref clk cmp  munas_comparator
xload  cmp vss vss vdd vdd cmp_load  sky130_fd_sc_hd__inv_2

* probe current into the open top plate
Iprobe 0 top dc 0 ac 1

.control
set num_threads=1
option sparse
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let reactance = imag(v(top))
let cpf = -1e12/(2*pi*{PROBE_HZ:g}*real(reactance))
echo "top_capacitance_pf = $&cpf"
rusage totcputime
.endc

.end
"""


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------
def cdac_array(figures, vref):
    """CDAC of the model from the mismatch deck's printed figures."""
    missing = [name for name in CDAC_FIGURES if name not in figures]
    if missing:
        raise sim.SimulationError("cdac_mismatch printed no " + ", ".join(missing))
    errors = np.array([figures[name] for name in BIT_FIGURES])
    if not np.all(np.isfinite(errors)) or np.max(np.abs(errors)) > ERROR_LIMIT_PCT:
        raise sim.SimulationError("a CDAC weight error is not finite or beyond "
                                  f"{ERROR_LIMIT_PCT:g}%")
    ctop = figures["ctop_units"]
    if not np.isfinite(ctop) or ctop < 0:
        raise sim.SimulationError(f"top-plate parasitic of {ctop} units")
    return adc.Cdac.from_errors(errors, ctop=ctop, vref=vref)


def positive(figures, name):
    if name not in figures:
        raise sim.SimulationError(f"no figure {name}")
    value = figures[name]
    if not np.isfinite(value) or not value > 0:
        raise sim.SimulationError(f"{name} = {value}, not a positive number")
    return value


def converter_figures(cdac, noise_mv, capacitance_pf, temperature, seed):
    """Effective bits and the parts that set them."""
    rng = np.random.default_rng(seed)
    capacitance = capacitance_pf * 1e-12
    lsb = cdac.lsb()
    sampled = adc.sampled_noise(capacitance, temperature)
    figures = {
        "enob_bits": adc.enob(cdac, noise_mv * 1e-3, rng, capacitance=capacitance,
                              temperature=temperature),
        "enob_static_bits": adc.enob(cdac, 0.0, np.random.default_rng(seed)),
        "lsb_mv": lsb * 1e3,
        "noise_lsb_rms": noise_mv * 1e-3 / lsb,
        "ktc_mv_rms": sampled * 1e3,
        "dnl_max_lsb": float(np.max(np.abs(adc.dnl(cdac)))),
    }
    if not all(np.isfinite(value) for value in figures.values()):
        raise sim.SimulationError("the converter figures are not finite")
    return figures


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def cdac_run(env, folder):
    extra = kit_cell_lines(env, folder)
    template = (sim.ROOT / "benches" / "cdac_mismatch.sp").read_text()
    output, cpu = sim.run_deck(with_cells(template, env, extra), folder, "cdac_mismatch")
    figures = sim.parse_figures(output)
    return cdac_array(figures, env["vref"]), figures, cpu


def capacitance_run(env, folder):
    extra = kit_cell_lines(env, folder)
    output, cpu = sim.run_deck(with_cells(CAPACITANCE_DECK, env, extra), folder,
                               "top_capacitance")
    return positive(sim.parse_figures(output), "top_capacitance_pf"), cpu


def comparator_run(env, folder):
    # The noise bench's +-0.1 mV decisions cannot hold against a drawn
    # offset, so it runs at the corner alone, as its own row does.
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner_header.spice"
    header.write_text(corner_header(Path(env["header"]).read_text()))
    figures = comparator_noise.run({**env, "dir": str(folder), "header": str(header)})
    return positive(figures, "noise_mv_rms"), figures["cpu_s"]


def run(env):
    folder = Path(env["dir"])
    cdac, cdac_figures, cpu_cdac = cdac_run(env, folder / "cdac")
    capacitance_pf, cpu_capacitance = capacitance_run(env, folder / "capacitance")
    noise_mv, cpu_comparator = comparator_run(env, folder / "comparator")
    seed = MODEL_SEED + int(os.environ.get("SIGNOFF_SEED") or 0)

    figures = converter_figures(cdac, noise_mv, capacitance_pf, env["temp"], seed)
    figures.update({
        "noise_mv_rms": noise_mv,
        "ctop_units": cdac.ctop,
        "top_capacitance_pf": capacitance_pf,
        "cdac_dnl_max_lsb": cdac_figures["dnl_max_lsb"],
        "cdac_inl_max_lsb": cdac_figures["inl_max_lsb"],
        "msb_error_pct": cdac_figures["bit9_error_pct"],
        "cpu_s": cpu_cdac + cpu_capacitance + cpu_comparator,
    })
    return figures


def main():
    figures = run(sim.bench_environment())
    print("noise_mv_rms is a .noise estimate of the comparator's input pair")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, comparator_noise.PairError, ValueError, OSError) as error:
        print(f"adc_model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
