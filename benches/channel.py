#!/usr/bin/env python3
# ============================================================================
# channel.py  Whole-channel conversion bench of Munas
# ============================================================================
"""Trim on the front end, capture the offset with the tone off, then convert
the tone untrimmed and trimmed in one transient of the whole macro."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import frontend  # noqa: E402
import munas_sim as sim  # noqa: E402

SAR_PERIOD = 40e-9
COSIM = sim.ROOT / "build" / "rtl" / "munas_ctrl_cosim.vvp"
TSTEP = "0.5n"
XTRTOL = 7
UNTRIMMED_CODE = 16
PEDESTAL = 40
UNTRIMMED_OFFSET = 4 * PEDESTAL
MSB_STEP = 512 - PEDESTAL

PROBES = {
    "vin": "v(vin)",
    "vref": "v(vref)",
    "x": "v(xm.xa.xint.x)",
    "vout": "v(xm.xa.vout)",
    "top": "v(xm.xa.top)",
    "phi2": "v(xm.xa.phi2)",
    "d9": "v(xm.d9)",
    "done": "v(done)",
}
CODE_PROBES = {f"code{bit}": f"v(code{bit})" for bit in range(12)}


def pin(name, node, volts):
    """A static pin: a DC level through 1 kOhm."""
    return f"v{name} {node}_s 0 {volts}\nr{name} {node}_s {node} 1k\n"


def levels(prefix, value, width, vdd):
    return {f"{prefix}{bit}": (vdd if (value >> bit) & 1 else 0.0) for bit in range(width)}


def macro_deck(env, fsig, vpk, nsteps, trim, offset, offset_mode, second=None, tstop=12e-6,
               xtrtol=XTRTOL, bypass=frontend.BYPASS, reltol=frontend.RELTOL,
               chgtol=None, top=None):
    """The whole macro on the tank. SECOND, when given, holds the trim and
    offset code set after the first conversion."""
    vdd = env["vdd"]
    if not COSIM.exists():
        # without it the logic never starts and the run ends with no done pulse
        raise sim.SimulationError(f"no control-logic model {COSIM.name}; run make logic")
    nsel = {1: 0, 2: 1, 4: 2, 8: 3}[nsteps]
    pins = {"offset_mode": vdd if offset_mode else 0.0, "start": vdd,
            "nsel0": vdd if nsel & 1 else 0.0, "nsel1": vdd if nsel & 2 else 0.0}
    pins.update(levels("trim", trim, 5, vdd))
    pins.update(levels("oc", offset, 12, vdd))
    if offset_mode:
        clk_off = f"pulse(0 {vdd} 0 100p 100p {0.5 / fsig - 100e-12:.6g} {1 / fsig:.6g})"
    else:
        clk_off = "0"
    ports = ("vdd 0 vin vref ibias clk_sar clk_off offset_mode start rst_n nsel0 nsel1 "
             + " ".join(f"trim{bit}" for bit in range(5)) + " "
             + " ".join(f"oc{bit}" for bit in range(12)) + " "
             + " ".join(f"code{bit}" for bit in range(12)) + " done no_tone")
    lines = [f"* munas channel, fsig {fsig:g} Hz, vpk {vpk:g} V, N = {nsteps}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {sim.ROOT}/spice/munas_analog.spice",
             f".include {top or sim.ROOT / 'spice' / 'munas.spice'}",
             f".include {sim.ROOT}/benches/tank.inc",
             frontend.options(bypass, reltol, chgtol),
             "",
             "* logic bridges and the control logic",
             f".model munas_logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
             "rise_delay=50p fall_delay=50p)",
             f".model munas_logic d_cosim simulation=\"ivlng\" "
             f"sim_args=[\"{COSIM}\"] delay=200p",
             f".model munas_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 "
             "t_rise=200p t_fall=200p)",
             "",
             "* supplies, tank and clocks",
             f"vdd vdd 0 {vdd}",
             f"vref_s vref_s 0 {env['vref']}",
             "rref vref_s vref 10",
             f"ibias vdd ibias {env['ibias']}",
             f"xtank vin 0 munas_tank fsig={fsig} vpk={vpk} cload={frontend.CLOAD} "
             f"gload={frontend.gload(fsig):.4g}",
             f"vclk clk_sar_s 0 pulse(0 {vdd} 10n 100p 100p {SAR_PERIOD / 2 - 100e-12:.6g} "
             f"{SAR_PERIOD:.6g})",
             "xbclk clk_sar_s 0 0 vdd vdd clk_sar sky130_fd_sc_hd__buf_2",
             f"vclkoff clk_off_s 0 {clk_off}",
             "xbclkoff clk_off_s 0 0 vdd vdd clk_off sky130_fd_sc_hd__buf_2",
             f"vrst rst_n_s 0 pwl(0 0 20n 0 20.2n {vdd})",
             "xbrst rst_n_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2"]
    for node, volts in pins.items():
        lines.append(pin(node, node, volts).rstrip())
    probes = " ".join(list(PROBES.values()) + list(CODE_PROBES.values()))
    lines += ["", f"xm {ports} munas", "",
              ".control",
              "set num_threads=1",
              *([f"set xtrtol={xtrtol}"] if xtrtol else []),
              "save " + probes,
              f"stop when v(done) > {vdd / 2}",
              f"tran {TSTEP} {tstop:.6g}"]
    # each conversion runs until its done pulse has ended
    if second is not None:
        trim2, offset2 = second
        for node, volts in {**levels("trim", trim2, 5, vdd), **levels("oc", offset2, 12, vdd)}.items():
            lines.append(f"alter v{node} dc={volts}")
        lines += ["delete all", f"stop when v(done) < {vdd / 2}", "resume",
                  "delete all", f"stop when v(done) > {vdd / 2}", "resume"]
    lines += ["delete all", f"stop when v(done) < {vdd / 2}", "resume"]
    lines += ["wrdata channel.txt " + probes,
              "rusage totcputime",
              ".endc", ".end", ""]
    return "\n".join(lines)


def load(folder, vdd):
    names = list(PROBES) + list(CODE_PROBES)
    time, waves = sim.read_wrdata(Path(folder) / "channel.txt", names)
    dones = sim.crossings(time, waves["done"], vdd / 2, +1)
    return time, waves, dones


def code_at(time, waves, instant, vdd):
    values = [np.interp(instant, time, waves[f"code{bit}"]) for bit in range(12)]
    return sim.bits_to_int(values, vdd / 2)


def msb_trial(time, waves, done):
    """Instant of the MSB trial of the conversion that ends at DONE."""
    d9 = waves["d9"]
    rises = sim.crossings(time, d9, 0.5 * (d9.max() + d9.min()), +1)
    rises = rises[(rises < done) & (rises > done - 14 * SAR_PERIOD)]
    if rises.size == 0:
        raise sim.SimulationError("no MSB trial before done")
    return rises[0]


def fractional_raw(time, waves, done, raw):
    """Raw code with its fraction, from the top plate before the MSB trial,
    just after it, and at the end of the conversion."""
    msb = msb_trial(time, waves, done)
    top_before = np.interp(msb - 2e-9, time, waves["top"])
    top_after = np.interp(msb + 15e-9, time, waves["top"])
    lsb = (top_after - top_before) / MSB_STEP
    if not lsb > 0:
        raise sim.SimulationError("top plate did not rise at the MSB trial")
    top_final = np.interp(done - 5e-9, time, waves["top"])
    vref = np.interp(done - 5e-9, time, waves["vref"])
    return raw + (vref - top_final) / lsb, lsb


def conversion_window(time, waves, done, vdd, previous=None):
    """phi2 pulses of the conversion that ends at DONE and began after the
    PREVIOUS one ended."""
    start = done - (14 + 64 + 2) * SAR_PERIOD
    if previous is not None:
        start = max(start, previous)
    rises = sim.crossings(time, waves["phi2"], vdd / 2, +1)
    falls = sim.crossings(time, waves["phi2"], vdd / 2, -1)
    rises = rises[(rises > start) & (rises < done)]
    falls = falls[(falls > start) & (falls < done)]
    if rises.size == 0 or falls.size == 0:
        raise sim.SimulationError("no transfer into the integrator before done")
    return rises, falls


def stored_offset(exact):
    """Offset code in quarter LSBs that a tester's mean of many noisy,
    truncated offset conversions converges to: the exact offset less half
    an LSB."""
    return int(min(4095, max(0, round(4 * (exact - 0.5)))))


def run(env, folder):
    fsig, vpk, nsteps = env["fsig"], env["vpk"], int(env["nsteps"])
    vdd = env["vdd"]
    folder = Path(folder)
    figures = {}

    # trim on the front end alone
    results, trim, cpu_trim = frontend.search(env, fsig, vpk, folder)
    figures["trim_code"] = trim
    figures["trim_codes_run"] = len(results)
    figures["trim_edge_ns"] = max(abs(results[trim]["peak"]), abs(results[trim]["trough"])) * 1e9
    figures["cpu_trim_s"] = cpu_trim

    # offset capture, tone off
    offset_folder = folder / "offset"
    _, cpu_offset = sim.run_deck(macro_deck(env, fsig, 0.0, nsteps, trim, 0, True, tstop=6e-6),
                                 offset_folder, "offset")
    time, waves, dones = load(offset_folder, vdd)
    if dones.size == 0:
        raise sim.SimulationError("offset conversion never finished")
    raw_offset = code_at(time, waves, dones[0] + 5e-9, vdd) / 4.0
    exact_offset, lsb = fractional_raw(time, waves, dones[0], raw_offset)
    offset_code = stored_offset(exact_offset)
    figures["offset_raw"] = raw_offset
    figures["offset_exact"] = exact_offset
    figures["offset_code"] = offset_code
    figures["lsb_mv"] = lsb * 1e3
    figures["cpu_offset_s"] = cpu_offset

    # untrimmed, then trimmed conversion with the tone on
    tone_folder = folder / "tone"
    _, cpu_tone = sim.run_deck(macro_deck(env, fsig, vpk, nsteps, UNTRIMMED_CODE, UNTRIMMED_OFFSET,
                                          False, second=(trim, offset_code), tstop=12e-6),
                               tone_folder, "tone")
    time, waves, dones = load(tone_folder, vdd)
    if dones.size < 2:
        raise sim.SimulationError(f"{dones.size} conversions finished, two expected")
    untrimmed = code_at(time, waves, dones[0] + 5e-9, vdd) / 4.0
    trimmed = code_at(time, waves, dones[1] + 5e-9, vdd) / 4.0

    rises, falls = conversion_window(time, waves, dones[1], vdd, previous=dones[0])
    period = 1.0 / fsig
    amplitude = sim.tone_amplitude(time, waves["vin"], rises[0] - 2 * period, falls[-1], fsig)
    x_offset = sim.window_mean(time, waves["x"] - waves["vref"], rises[0] - 2 * period, rises[0])
    ideal = 1024.0 * amplitude / env["vref"]

    figures["vin_amplitude_mv"] = amplitude * 1e3
    figures["vin_vs_vpk_pct"] = 100.0 * abs(amplitude - vpk) / vpk
    figures["x_offset_mv"] = x_offset * 1e3
    figures["x_offset_abs_mv"] = abs(x_offset) * 1e3
    figures["phi2_pulses"] = rises.size
    figures["phi2_count_error"] = abs(rises.size - nsteps)
    figures["ideal_code"] = ideal
    figures["code_trimmed"] = trimmed
    figures["code_untrimmed"] = untrimmed
    figures["error_pct"] = 100.0 * abs(trimmed - ideal) / ideal
    figures["untrimmed_error_pct"] = 100.0 * abs(untrimmed - ideal) / ideal
    figures["cpu_tone_s"] = cpu_tone
    return figures


def held_output(time, waves, done):
    """Integrator output just before the MSB trial of the conversion that
    ends at DONE, when the CDAC has sampled it."""
    return float(np.interp(msb_trial(time, waves, done) - 2e-9, time, waves["vout"]))


def main():
    env = sim.bench_environment()
    if env["fsig"] is None or env["vpk"] is None or env["nsteps"] is None:
        raise sim.SimulationError("the channel bench needs SIGNOFF_FSIG, SIGNOFF_VPK and SIGNOFF_NSTEPS")
    if len(sys.argv) != 1:
        raise sim.SimulationError("usage: channel.py")
    figures = run(env, env["dir"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, ValueError, OSError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        sys.exit(1)
