# ============================================================================
# frontend.py  Timing-path trim search on the tank
# ============================================================================
"""Transients of the squarer, delay line, phase generator and integrator on
the tank, one per delay code, and the sampling-edge errors they give."""

from pathlib import Path

import numpy as np

import munas_sim as sim

PERIODS_SETTLE = 2
PERIODS_MEASURE = 2
MEASURED_STOP = PERIODS_SETTLE + PERIODS_MEASURE + 0.5
TSTEP = "0.1n"

# X settles with a time constant near 0.45 us
X_SETTLE = 2e-6
X_TSTEP = "0.5n"

# Loaded input of vin with the samplers and balance samplers running, read
# from the settled vin of the edge and channel benches (15 and 20 MHz). The
# conductance is mostly the samplers' own, so it grows with the tone.
CLOAD = "0.55p"


def gload(fsig):
    return 24.5e-6 + 2.1e-12 * (fsig - 15e6)


# Simulator settings of the front-end and macro decks, each compared with
# runs without it (CPU budget). Device bypass and DC pins through 1 kOhm in
# place of kit buffers sent the operating point another way at ss_cold, and
# a relative tolerance of 1e-3 moved the edges enough to flip a near tie of
# the trim there, so a trim search whose code sets a reading keeps the
# header's 1e-4, and so do the integrating runs, whose gain it moved 0.24%.
# The edge bench's search, whose rows are the edges themselves, takes 1e-3;
# its settled-X run, over which 1e-3 moved X by up to 13 mV, does not.
RELTOL = None
BYPASS = False
# How the decks drive a pin that only holds a level: "buffer" (a kit
# buffer, as the tester's pin drivers give), "resistor" (1 kOhm) or
# "source" (a DC source on the pin). A source took 30 to 34% off a
# front-end transient and moved its edges by 0.04 ns at most, but that
# flipped the near tie of the trim at ss_cold and 20 MHz, where one code
# moves the reading by about 1%, and the buffers it drops come before the
# timing path in the deck, so every mismatch sample drew other devices
# (CPU budget). Only the edge bench, whose rows are the edges themselves,
# takes the source; pins with edges always keep their kit buffers.
PIN_DRIVE = "buffer"
EDGE_PIN_DRIVE = "source"
LOOSE_RELTOL = 1e-3
# the sign-off header's relative tolerance, which the settled-X run sets again
# in a session whose search took LOOSE_RELTOL
SETTLED_RELTOL = 1e-4
# Charge tolerance of the time-step control of the front-end decks (trim
# searches and integrating runs), twice ngspice's 1e-14 C. It loosens the
# allowed local error only where a charge is below it (the logic's and the
# switches' small nodes), and leaves the Newton tolerance and the MIM
# capacitors of X, Cs, Ci and the CDAC as they were. On the whole macro it
# moved vout by 0.23 mV at ss_cold, so the macro keeps ngspice's own; the
# edge bench's relative tolerance of 1e-3 already gives what it would
# (CPU budget).
CHGTOL = 2e-14


def options(bypass=BYPASS, reltol=RELTOL, chgtol=None):
    """The deck's .option line; RELTOL or CHGTOL None keeps the sign-off
    header's or ngspice's own."""
    return (".option klu" + (" bypass=1" if bypass else "")
            + (f" reltol={reltol:g}" if reltol is not None else "")
            + (f" chgtol={chgtol:g}" if chgtol is not None else ""))


def static_source(name, node, volts, drive="buffer"):
    """A pin level through a kit buffer, as the tester's pin drivers give,
    or, by DRIVE, a DC level through 1 kOhm or a DC source on the pin."""
    if drive == "resistor":
        return f"v{name} {node}_s 0 {volts}\nr{name} {node}_s {node} 1k\n"
    if drive == "source":
        return f"v{name} {node} 0 {volts}\n"
    if drive != "buffer":
        raise sim.SimulationError(f"no pin drive {drive}")
    return (f"v{name} {node}_s 0 {volts}\n"
            f"xb{name} {node}_s 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2\n")


def deck(env, fsig, vpk, codes, tag, tstop=None, tstep=TSTEP, release=None, offset_run=False,
         bypass=BYPASS, pins=PIN_DRIVE, reltol=RELTOL, chgtol=CHGTOL):
    """One deck that runs a transient for every delay code in CODES. With
    RELEASE (s) the integrator leaves reset then and integrates every step
    into eight units of Ci, and vout and phi2 are written too. OFFSET_RUN
    adds a transient in offset mode with the tank silent and clk_off at
    FSIG, whose file ends in _offset. Pins that only hold a level are
    driven as PINS says; pins with edges always pass kit buffers."""
    period = 1.0 / fsig
    if tstop is None:
        tstop = MEASURED_STOP * period
    vdd = env["vdd"]

    def level(name, node, volts):
        return static_source(name, node, volts, pins)

    lines = [f"* munas front end, {tag}",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {sim.ROOT}/benches/tank.inc",
             options(bypass, reltol, chgtol),
             "",
             "* supplies and pins",
             f"vdd vdd 0 {vdd}",
             f"vref_s vref_s 0 {env['vref']}",
             "rref vref_s vref 10",
             f"ibias vdd ibias {env['ibias']}",
             f"xtank vin 0 munas_tank fsig={fsig} vpk={vpk} cload={CLOAD} gload={gload(fsig):.4g}",
             f"vrst rst_s 0 pwl(0 0 5n 0 5.2n {vdd})",
             "xbrst rst_s 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2",
             level("off", "offset_mode", 0),
             (static_source("clkoff", "clk_off", "pulse(0 0 0 100p 100p 1n 2n)") if offset_run
              else level("clkoff", "clk_off", 0)),
             level("en", "int_en", 0 if release is None else vdd),
             level("n2", "n2", 0 if release is None else vdd),
             level("n4", "n4", 0 if release is None else vdd),
             level("n8", "n8", 0 if release is None else vdd)]
    if release is None:
        lines += [level("clr", "en_clr", vdd), level("rstint", "rst_int", vdd)]
    else:
        step = f"pwl(0 {vdd} {release:.6g} {vdd} {release + 200e-12:.6g} 0)"
        lines += [static_source("clr", "en_clr", step), static_source("rstint", "rst_int", step)]
    for bit in range(5):
        lines.append(level(f"trim{bit}", f"trim{bit}", 0))
    lines += ["",
              "* timing path and the integrator it drives",
              "xbias vdd 0 ibias iota idl munas_bias",
              "xsq vdd 0 vin clk_off offset_mode sq munas_squarer",
              "xdl vdd 0 sq trim0 trim1 trim2 trim3 trim4 idl dl munas_delayline",
              "xpg vdd 0 sq dl rst_n int_en en_clr sxp sbp sxn sbn phi2 phi2d srn step_clk sxp2 sxn2 munas_phasegen",
              "xint vdd 0 vin vref vout sxp sbp sxn sbn phi2 phi2d srn sxp2 sxn2 rst_int n2 n4 n8 iota munas_integrator",
              "",
              ".control",
              "set num_threads=1",
              "save v(vin) v(sq) v(dl) v(sbp) v(sbn) v(sxp) v(sxn) v(xint.x) v(vref)"
              + ("" if release is None else " v(vout) v(phi2)")]
    for code in codes:
        lines += code_run(code, tag, vdd, tstep, tstop, written=release is not None)
    if offset_run:
        # Only control lines change, so a mismatch sample keeps its devices.
        width = 0.5 * period - 100e-12
        lines += [f"alter voff dc={vdd}",
                  f"alter @vclkoff[pulse] = [ 0 {vdd} 0 100p 100p {width:.6g} {period:.6g} ]",
                  f"alter @i.xtank.idrive[sin] = [ 0 0 {fsig:.6g} 0 0 0 ]",
                  "alter @i.xtank.iex[pwl] = [ 0 0 1p 0 ]",
                  f"tran {tstep} {tstop:.6g}",
                  f"wrdata frontend_{tag}_offset.txt v(vin) v(sq) v(dl) v(sbp) v(sbn) "
                  "v(sxp) v(sxn) v(xint.x) v(vref) v(vout) v(phi2)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def code_run(code, tag, vdd, tstep, tstop, written=False):
    """Control lines of one transient at CODE, writing frontend_TAG_CODE.txt
    (with vout and phi2 where WRITTEN)."""
    lines = [f"alter vtrim{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(5)]
    return lines + [f"tran {tstep} {tstop:.6g}",
                    f"wrdata frontend_{tag}_{code}.txt v(vin) v(sq) v(dl) v(sbp) v(sbn) "
                    "v(sxp) v(sxn) v(xint.x) v(vref)" + (" v(vout) v(phi2)" if written else ""),
                    "destroy all"]


def edge_errors(time, waves, fsig, vdd):
    """Peak and trough sampling-edge errors (s) over the measured periods.

    The sampling instant is the fall of the vref-side switch drive (sbp,
    sbn) that ends a sampling pulse; the X-side drive (sxp, sxn) tells
    those falls from the ends of transfers. Each error is taken against the
    extreme of the half cycle that its pulse opens, so it keeps its sign
    however far the line is off. That half cycle starts at the zero
    crossing nearest to the pulse's start: at ff_cold the squarer leads the
    tone, and a pulse can start just before its own crossing."""
    start = PERIODS_SETTLE / fsig
    level = float(np.median(waves["vin"]))
    rises = sim.crossings(time, waves["vin"], level, +1)
    falls = sim.crossings(time, waves["vin"], level, -1)

    def errors(bottom, top, opening, closing):
        result = []
        for begin, sample in pulse_samples(time, waves, bottom, top, vdd, start):
            near = opening[np.abs(opening - begin) < 0.25 / fsig]
            if near.size == 0:
                continue
            after = closing[closing > near[0]]
            if after.size == 0:
                continue
            result.append(sample - 0.5 * (near[0] + after[0]))
        return np.array(result)

    peak_errors = errors("sbp", "sxp", rises, falls)
    trough_errors = errors("sbn", "sxn", falls, rises)
    if peak_errors.size == 0 or trough_errors.size == 0:
        return None
    return float(np.mean(peak_errors)), float(np.mean(trough_errors))


def pulse_samples(time, waves, bottom, top, vdd, start):
    """(start of the X-side pulse, sample instant) of every sampling pulse
    after START: the sample is the last fall of the vref-side drive BOTTOM
    within 2 ns before the X-side drive TOP ends the pulse."""
    bottom_falls = sim.crossings(time, waves[bottom], vdd / 2, -1)
    pulse_starts = sim.crossings(time, waves[top], vdd / 2, +1)
    pulse_ends = sim.crossings(time, waves[top], vdd / 2, -1)
    found = []
    for begin in pulse_starts[pulse_starts > start]:
        ends = pulse_ends[pulse_ends > begin]
        if ends.size == 0:
            continue
        samples = bottom_falls[(bottom_falls > ends[0] - 2e-9) & (bottom_falls <= ends[0])]
        if samples.size:
            found.append((begin, samples[-1]))
    return found


def sample_instants(time, waves, fsig, vdd):
    """Peak and trough sample instants over the measured periods."""
    start = PERIODS_SETTLE / fsig
    return tuple(np.array([sample for _, sample in pulse_samples(time, waves, bottom, top, vdd, start)])
                 for bottom, top in (("sbp", "sxp"), ("sbn", "sxn")))


def held_difference(time, waves, fsig, vdd):
    """Mean X at the peak samples less mean X at the trough samples (V), and
    the vin amplitude over the same periods, or None without samples."""
    peaks, troughs = sample_instants(time, waves, fsig, vdd)
    if peaks.size == 0 or troughs.size == 0:
        return None
    difference = float(np.mean(np.interp(peaks, time, waves["x"]))
                       - np.mean(np.interp(troughs, time, waves["x"])))
    start = PERIODS_SETTLE / fsig
    periods = int(np.floor((time[-1] - start) * fsig + 1e-9))
    amplitude = sim.tone_amplitude(time, waves["vin"], start, start + periods / fsig, fsig)
    return difference, amplitude


def line_delay(time, waves, fsig, vdd):
    """Delay from sq to dl on the rising edge, over the measured periods."""
    start = PERIODS_SETTLE / fsig
    sq_rises = sim.crossings(time, waves["sq"], vdd / 2, +1)
    dl_rises = sim.crossings(time, waves["dl"], vdd / 2, +1)
    delays = []
    for rise in sq_rises[sq_rises > start]:
        later = dl_rises[dl_rises > rise]
        if later.size:
            delays.append(later[0] - rise)
    if not delays:
        raise sim.SimulationError("no dl edge after sq")
    return float(np.mean(delays))


def squarer_delay(time, waves, fsig, vdd):
    """Delay from the rising zero crossing of vin to the nearest sq rise,
    negative where sq switches first."""
    start = PERIODS_SETTLE / fsig
    level = float(np.median(waves["vin"]))
    zero = sim.crossings(time, waves["vin"], level, +1)
    sq_rises = sim.crossings(time, waves["sq"], vdd / 2, +1)
    delays = sim.nearest_error(sq_rises, zero[zero > start], 0.25 / fsig)
    if delays.size == 0:
        raise sim.SimulationError("no sq edge near the zero crossings")
    return float(np.mean(delays))


NAMES = ["vin", "sq", "dl", "sbp", "sbn", "sxp", "sxn", "x", "vref"]


def sweep(env, fsig, vpk, folder, codes, tag, session):
    """Line delay, squarer delay, X offset and, where the line is short
    enough to make sampling pulses, the edge errors for every code, from
    transients run in SESSION on the front-end circuit."""
    folder = Path(folder)
    for code in codes:
        session.command(*code_run(code, tag, env["vdd"], TSTEP, MEASURED_STOP / fsig))
    results = {}
    for code in codes:
        time, waves = sim.read_wrdata(folder / f"frontend_{tag}_{code}.txt", NAMES)
        errors = edge_errors(time, waves, fsig, env["vdd"])
        line = line_delay(time, waves, fsig, env["vdd"])
        usable = errors is not None and line < 0.5 / fsig
        end = time[-1] - 0.5 / fsig
        held = held_difference(time, waves, fsig, env["vdd"]) if usable else None
        results[code] = {"peak": errors[0] if usable else None,
                         "held": held,
                         "trough": errors[1] if usable else None,
                         "line": line,
                         "squarer": squarer_delay(time, waves, fsig, env["vdd"]),
                         "x_offset": sim.window_mean(time, waves["x"] - waves["vref"],
                                                     end - 2 / fsig, end)}
    return results


def settled_x_offset(env, fsig, folder, code, session):
    """Mean of v(X) - vref over the last two periods of a transient of
    X_SETTLE at CODE, with the samplers dumping, run in SESSION. The trim
    runs end while X still carries the start of the tone and the first
    kicks of the samplers, which decay with Rhp * Chp. The run takes the
    sign-off header's relative tolerance whatever the search took: at 1e-3
    the settled X moved by up to 13 mV (failure notes)."""
    session.command(f"option reltol={SETTLED_RELTOL:g}",
                    *code_run(code, "settled", env["vdd"], X_TSTEP, X_SETTLE))
    time, waves = sim.read_wrdata(Path(folder) / f"frontend_settled_{code}.txt", NAMES)
    end = time[-1]
    if end < 0.99 * X_SETTLE:
        raise sim.SimulationError(f"settling run ended at {end:.3g} s")
    return sim.window_mean(time, waves["x"] - waves["vref"], end - 2 / fsig, end)


INTEGRATING_STEPS = 4
# Largest step of the integrating runs. A step of 0.5 ns passed the saving
# check on gain and offset, but moved a mismatch sample's reading in the
# model by 0.12%, so they keep TSTEP (CPU budget).
INTEGRATING_TSTEP = TSTEP


def step_transfers(time, waves, fsig, vdd):
    """Held X difference of the sample cycle before each transfer into the
    OTA and the fall of vout over that transfer (V), from the first full
    step after reset release. vout is read 3 ns before each transfer and
    before the next one."""
    peaks, troughs = sample_instants(time, waves, fsig, vdd)
    transfers = sim.crossings(time, waves["phi2"], vdd / 2, +1)
    differences, falls = [], []
    for index in range(transfers.size - 1):
        start, stop = transfers[index], transfers[index + 1]
        peak = peaks[(peaks < start) & (peaks > start - 2.0 / fsig)]
        trough = troughs[(troughs < start) & (troughs > start - 2.0 / fsig)]
        if peak.size == 0 or trough.size == 0:
            continue
        differences.append(np.interp(peak[-1], time, waves["x"]) - np.interp(trough[-1], time, waves["x"]))
        falls.append(np.interp(start - 3e-9, time, waves["vout"]) - np.interp(stop - 3e-9, time, waves["vout"]))
    if len(falls) < 3:
        raise sim.SimulationError(f"{len(falls)} whole integrating steps, at least 3 needed")
    return np.array(differences), np.array(falls)


def integrating_run(env, fsig, vpk, folder, code, steps=INTEGRATING_STEPS, reltol=RELTOL,
                    chgtol=CHGTOL, tstep=INTEGRATING_TSTEP, pins=PIN_DRIVE):
    """Timing path and integrator at CODE with the integrator released after
    the settling periods, integrating STEPS steps through the phase
    generator's own phases, once on the tone and once in offset mode with
    the tank silent. Returns the per-step X differences and vout falls on
    the tone, the mean fall a step and vout - vref before the first
    transfer in offset mode, and the CPU seconds."""
    folder = Path(folder)
    release = PERIODS_SETTLE / fsig
    tstop = release + (2 * steps + 1.5) / fsig
    text = deck(env, fsig, vpk, [code], "integrating", tstop=tstop, tstep=tstep, release=release,
                offset_run=True, reltol=reltol, chgtol=chgtol, pins=pins)
    _, cpu = sim.run_deck(text, folder, "frontend_integrating")
    names = NAMES + ["vout", "phi2"]
    time, waves = sim.read_wrdata(folder / f"frontend_integrating_{code}.txt", names)
    differences, falls = step_transfers(time, waves, fsig, env["vdd"])
    time, waves = sim.read_wrdata(folder / "frontend_integrating_offset.txt", names)
    _, offset_falls = step_transfers(time, waves, fsig, env["vdd"])
    first = sim.crossings(time, waves["phi2"], env["vdd"] / 2, +1)[0]
    start = float(np.interp(first - 3e-9, time, waves["vout"] - waves["vref"]))
    return {"differences": differences, "falls": falls, "offset_fall": float(np.mean(offset_falls)),
            "offset_start": start}, cpu


def squarer_delays(env, fsig, amplitudes, folder):
    """Squarer delay at each amplitude, from one transient of one squarer
    and tank per amplitude, each squarer loaded as the timing path loads it."""
    folder = Path(folder)
    vdd = env["vdd"]
    period = 1.0 / fsig
    tstop = MEASURED_STOP * period
    lines = [f"* munas squarer over amplitude, {fsig:g} Hz",
             f".include {env['header']}",
             f".include {env['netlist']}",
             f".include {sim.ROOT}/benches/tank.inc",
             options(),
             f"vdd vdd 0 {vdd}",
             static_source("off", "offset_mode", 0),
             static_source("clkoff", "clk_off", 0)]
    names = []
    for index, amplitude in enumerate(amplitudes):
        lines += [f"xtank{index} vin{index} 0 munas_tank fsig={fsig} vpk={amplitude} "
                  f"cload={CLOAD} gload={gload(fsig):.4g}",
                  f"xsq{index} vdd 0 vin{index} clk_off offset_mode sq{index} munas_squarer",
                  f"xla{index} sq{index} 0 0 vdd vdd la{index} sky130_fd_sc_hd__inv_2",
                  f"xlb{index} sq{index} 0 0 vdd vdd lb{index} sky130_fd_sc_hd__inv_2"]
        names += [f"v(vin{index})", f"v(sq{index})"]
    lines += [".control", "set num_threads=1", "save " + " ".join(names),
              f"tran {TSTEP} {tstop:.6g}", "wrdata squarer_delays.txt " + " ".join(names),
              ".endc", ".end", ""]
    _, cpu = sim.run_deck("\n".join(lines), folder, "squarer_delays")
    columns = [f"{kind}{index}" for index in range(len(amplitudes)) for kind in ("vin", "sq")]
    time, waves = sim.read_wrdata(folder / "squarer_delays.txt", columns)
    delays = {}
    for index, amplitude in enumerate(amplitudes):
        pair = {"vin": waves[f"vin{index}"], "sq": waves[f"sq{index}"]}
        delays[amplitude] = squarer_delay(time, pair, fsig, vdd)
    return delays, cpu


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------
FIRST_PAIR = (0, 31)
EXTRA_RUNS = 4


def mean_error(result):
    if result["peak"] is None:
        return None
    return 0.5 * (result["peak"] + result["trough"])


def estimated_code(results, low, high):
    """Code at which the line delay meets the need, from the edge error at
    LOW and the line's slope between LOW and HIGH. The edge at HIGH is not
    used, because a long line at high frequency makes no sampling pulse."""
    error = mean_error(results[low])
    if error is None:
        raise sim.SimulationError(f"no sampling edge at code {low}")
    slope = (results[high]["line"] - results[low]["line"]) / (high - low)
    if not slope > 0:
        raise sim.SimulationError("the line delay does not grow with the code")
    return low - error / slope


def bracket(estimate):
    """The two codes on either side of an estimated code."""
    low = int(min(30, max(0, np.floor(estimate))))
    return low, low + 1


def zero_code(results, low, high):
    """Nearest code to the zero of the mean edge error between LOW and HIGH."""
    e_low, e_high = mean_error(results[low]), mean_error(results[high])
    if e_low is None or e_high is None:
        raise sim.SimulationError(f"no sampling edge at code {low} or {high}")
    if not e_high > e_low:
        raise sim.SimulationError("the sampling edge does not move later with the delay code")
    return int(min(31, max(0, round(low + (0.0 - e_low) * (high - low) / (e_high - e_low)))))


def next_code(results, code, lsb):
    """The neighbour to run when CODE misses by more than half an LSB, or
    None when it does not miss or has no neighbour that way."""
    error = mean_error(results[code])
    if error is None or abs(error) <= 0.5 * lsb:
        return None
    neighbour = code - 1 if error > 0 else code + 1
    if not 0 <= neighbour <= 31 or neighbour in results:
        return None
    return neighbour


def search(env, fsig, vpk, folder, extra_codes=(), settle=False, reltol=RELTOL, chgtol=CHGTOL,
           pins=PIN_DRIVE):
    """Trim search on two pairs of codes and a check: the first pair, at the
    ends of the line, gives an estimate, a pair on either side of it gives
    the code, and a neighbour is run while the chosen code misses by more
    than half an LSB. EXTRA_CODES are run with the first pair. Every
    transient runs in one ngspice session on one expansion of the circuit.
    With SETTLE the chosen code's result also holds settled_x_offset, from a
    transient of X_SETTLE in the same session. RELTOL sets the search's
    relative tolerance where no reading depends on the code chosen, CHGTOL
    its charge tolerance and PINS the drive of its static pins."""
    results = {}
    folder = Path(folder)
    text = deck(env, fsig, vpk, [], "search", reltol=reltol, chgtol=chgtol, pins=pins)
    with sim.Session(text, folder, "frontend_search") as session:

        def run(codes, tag):
            codes = [code for code in codes if code not in results]
            if codes:
                more = sweep(env, fsig, vpk, folder, codes, tag, session)
                results.update(more)

        run(sorted(set(FIRST_PAIR) | set(extra_codes)), "first")
        low, high = bracket(estimated_code(results, *FIRST_PAIR))
        run([low, high], "second")
        lsb = abs(results[high]["line"] - results[low]["line"])
        run([zero_code(results, low, high)], "check")
        for attempt in range(EXTRA_RUNS):
            neighbour = next_code(results, best_code(results), lsb)
            if neighbour is None:
                break
            run([neighbour], f"neighbour{attempt}")
        code = best_code(results)
        if settle:
            results[code]["settled_x_offset"] = settled_x_offset(env, fsig, folder, code, session)
    return results, code, session.cpu


def best_code(results):
    """The code a tester keeps: the largest output, which is where the
    squared peak and trough errors sum to the least. Codes whose line makes
    no sampling pulse are left out."""
    usable = [code for code in results if results[code]["peak"] is not None]
    if not usable:
        raise sim.SimulationError("no code gave a sampling edge")
    return min(usable, key=lambda code: results[code]["peak"] ** 2 + results[code]["trough"] ** 2)
