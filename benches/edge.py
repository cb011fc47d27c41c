#!/usr/bin/env python3
# ============================================================================
# edge.py  Sampling-edge bench: trim search on the tank
# ============================================================================
"""Trims the timing path at the row's frequency and prints the sampling-edge
error after trim, the line's span against the delay needed, and the squarer
delay over amplitude."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import frontend  # noqa: E402
import munas_sim as sim  # noqa: E402

SPREAD_AMPLITUDES = (0.1, 0.3, 0.5)
LINE_CODES = (0, 15, 16, 31)


def run(env, folder):
    fsig, vpk = env["fsig"], env["vpk"]
    folder = Path(folder)
    figures = {}

    results, trim, cpu = frontend.search(env, fsig, vpk, folder, extra_codes=LINE_CODES, settle=True,
                                         reltol=frontend.LOOSE_RELTOL, chgtol=None,
                                         pins=frontend.EDGE_PIN_DRIVE)
    best = results[trim]
    figures["trim_code"] = trim
    figures["edge_peak_ns"] = best["peak"] * 1e9
    figures["edge_trough_ns"] = best["trough"] * 1e9
    figures["error_ns"] = max(abs(best["peak"]), abs(best["trough"])) * 1e9
    figures["x_offset_start_mv"] = best["x_offset"] * 1e3

    # X offset once the high-pass node has settled, at the trimmed code
    x_offset = best["settled_x_offset"]
    figures["x_offset_mv"] = x_offset * 1e3
    figures["x_offset_abs_mv"] = abs(x_offset) * 1e3

    # the line's span beside the delay that lands the peak edge on the peak
    need = best["line"] - best["peak"]
    figures["need_ns"] = need * 1e9
    for code in LINE_CODES:
        figures[f"line_code{code}_ns"] = results[code]["line"] * 1e9
    lsb = (results[31]["line"] - results[0]["line"]) / 31
    figures["line_lsb_ns"] = lsb * 1e9
    figures["line_bend_ns"] = max(abs(results[code]["line"] - results[0]["line"] - code * lsb)
                                  for code in LINE_CODES) * 1e9
    figures["codes_run"] = len(results)
    figures["span_margin_ns"] = min(need - results[0]["line"], results[31]["line"] - need) * 1e9

    # squarer delay against amplitude
    delays, more_cpu = frontend.squarer_delays(env, fsig, SPREAD_AMPLITUDES, folder)
    cpu += more_cpu
    for amplitude in SPREAD_AMPLITUDES:
        figures[f"squarer_{int(round(amplitude * 1000))}mv_ns"] = delays[amplitude] * 1e9
    figures["squarer_spread_ns"] = (max(delays.values()) - min(delays.values())) * 1e9
    figures["cpu_s"] = cpu
    return figures


if __name__ == "__main__":
    sim.bench_main("edge", run, ("fsig", "vpk"))
