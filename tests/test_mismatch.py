# ============================================================================
# test_mismatch.py  Measures of the mismatch bench
# ============================================================================
import math
from pathlib import Path

import numpy as np
import pytest

import mismatch as bench
import munas_sim as sim

CASE = Path(__file__).resolve().parent / "cases" / "integrator_capacitors.spice"
VDD = 1.62


@pytest.fixture
def netlist():
    return CASE.read_text()


# ----------------------------------------------------------------------------
# drawn capacitor ratio
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("nsteps, ratio", [(1, 0.8), (2, 0.4), (4, 0.2), (8, 0.1)])
def test_ratio_follows_n(netlist, nsteps, ratio):
    assert bench.capacitor_ratio(netlist, nsteps, 0.0) == pytest.approx(ratio, rel=1e-12)


def test_ratio_takes_the_edge_term(netlist):
    expected = 11 * 11 / (8 * (11 * 11 + 6 * 6))
    assert bench.capacitor_ratio(netlist, 8, 1.0) == pytest.approx(expected, rel=1e-12)


def test_unequal_sampling_capacitors_fail(netlist):
    changed = netlist.replace("XCsn an bn sky130_fd_pr__cap_mim_m3_1 W=10",
                              "XCsn an bn sky130_fd_pr__cap_mim_m3_1 W=12")
    with pytest.raises(sim.SimulationError):
        bench.capacitor_ratio(changed, 8, 0.0)


def test_missing_sampling_capacitor_fails(netlist):
    changed = "\n".join(line for line in netlist.splitlines() if not line.startswith("XCsn"))
    with pytest.raises(sim.SimulationError):
        bench.capacitor_ratio(changed, 8, 0.0)


def test_unknown_size_fails(netlist):
    with pytest.raises(sim.SimulationError):
        bench.capacitor_ratio(netlist.replace(".param ci_frac = 5", ""), 8, 0.0)


def test_missing_cell_fails(netlist):
    with pytest.raises(ValueError):
        bench.capacitor_ratio(netlist.replace("munas_integrator", "munas_other"), 8, 0.0)


# ----------------------------------------------------------------------------
# integrator gain and offset
# ----------------------------------------------------------------------------
def integrator_waves(gain, step_offset, start_offset, levels=(0.0, 0.2, -0.2, 0.1, -0.1, 0.0)):
    """Ideal waveforms of the integrator run: X at vref plus half the step's
    difference at the peak sample and minus half at the trough, and vout
    moving by -gain * difference + step_offset at each transfer."""
    period = 50e-9
    time = np.arange(0.0, 50e-9 + 2 * period * len(levels) + period, 0.05e-9)
    vref = np.full(time.size, 1.0)
    x = np.full(time.size, 1.0)
    sbp = np.full(time.size, VDD)
    sbn = np.full(time.size, VDD)
    phi2 = np.zeros(time.size)
    vout = np.full(time.size, 1.0 + start_offset)
    for step, level in enumerate(levels):
        begin = 50e-9 + 2 * step * period
        peak, trough, transfer = begin + 12.5e-9, begin + 37.5e-9, begin + period
        x[(time >= begin) & (time < begin + 25e-9)] += level / 2
        x[(time >= begin + 25e-9) & (time < transfer)] -= level / 2
        sbp[(time >= peak) & (time < transfer)] = 0.0
        sbn[(time >= trough) & (time < begin + 2 * period)] = 0.0
        phi2[(time >= transfer) & (time < begin + 2 * period - 1e-9)] = VDD
        vout[time >= transfer + 5e-9] += -gain * level + step_offset
    return time, {"vout": vout, "x": x, "vref": vref, "sbp": sbp, "sbn": sbn, "phi2": phi2}


def test_integrator_known_answer():
    time, waves = integrator_waves(0.066, 0.2e-3, 3e-3)
    figures = bench.integrator_figures(time, waves, VDD, 8, 0.064)
    assert figures["integrator_gain"] == pytest.approx(0.066, rel=1e-6)
    assert figures["integrator_gain_error_pct"] == pytest.approx(3.125, abs=1e-3)
    # 3 mV after reset and 8 steps of 0.2 mV, over a conversion gain of 8 * 0.066
    assert figures["integrator_offset_mv"] == pytest.approx(-4.6 / (8 * 0.066), rel=1e-6)
    assert figures["integrator_fit_residual_uv"] < 0.01


def test_integrator_offset_keeps_its_sign():
    time, waves = integrator_waves(0.066, -0.2e-3, -3e-3)
    figures = bench.integrator_figures(time, waves, VDD, 8, 0.064)
    assert figures["integrator_offset_mv"] == pytest.approx(4.6 / (8 * 0.066), rel=1e-6)


def test_integrator_gain_against_half_the_ratio():
    time, waves = integrator_waves(0.064, 0.0, 0.0)
    assert bench.integrator_figures(time, waves, VDD, 8, 0.032)[
        "integrator_gain_error_pct"] == pytest.approx(100.0, abs=1e-6)
    assert bench.integrator_figures(time, waves, VDD, 1, 0.064)[
        "integrator_offset_mv"] == pytest.approx(0.0, abs=1e-9)


def test_integrator_rising_output_fails():
    time, waves = integrator_waves(-0.064, 0.0, 0.0)
    with pytest.raises(sim.SimulationError):
        bench.integrator_figures(time, waves, VDD, 8, 0.064)


def test_integrator_missing_transfer_fails():
    time, waves = integrator_waves(0.064, 0.0, 0.0)
    waves["phi2"][time > 400e-9] = 0.0
    with pytest.raises(sim.SimulationError):
        bench.integrator_figures(time, waves, VDD, 8, 0.064)


def test_integrator_without_phases_fails():
    time, waves = integrator_waves(0.064, 0.0, 0.0)
    waves["sbp"][:] = VDD
    with pytest.raises(sim.SimulationError):
        bench.integrator_figures(time, waves, VDD, 8, 0.064)


def test_integrator_with_one_level_fails():
    time, waves = integrator_waves(0.064, 0.0, 0.0, levels=(0.0,) * 6)
    with pytest.raises(sim.SimulationError):
        bench.integrator_figures(time, waves, VDD, 8, 0.064)


def test_integrator_garbled_output_fails():
    time, waves = integrator_waves(0.064, 0.0, 0.0)
    waves["vout"][time > 300e-9] = math.nan
    with pytest.raises(sim.SimulationError):
        bench.integrator_figures(time, waves, VDD, 8, 0.064)


def test_integrator_schedule_is_in_order():
    high, low, vin, stop = bench.integrator_schedule(20e6, bench.STEP_LEVELS)
    for intervals in list(high.values()) + list(low.values()):
        edges = [time for interval in intervals for time in interval]
        assert edges == sorted(edges) and len(set(edges)) == len(edges)
        assert edges[-1] < stop
    points = bench.vin_points(vin, 0.1)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times[1:], times[2:]))
    assert max(level for _, level in points) == pytest.approx(bench.VIN_DC + 0.1)
    assert min(level for _, level in points) == pytest.approx(bench.VIN_DC - 0.1)


# ----------------------------------------------------------------------------
# comparator offset
# ----------------------------------------------------------------------------
def trial_log(threshold, span=0.2, trials=17, split=1.6):
    """Trial lines as the deck prints them, from the deck's bisection on an
    ideal comparator that reads 1 above THRESHOLD."""
    lines, low, high = [], -span, span
    level = low
    for trial in range(trials):
        decision = level > threshold
        lines.append(f"trial {level:.6g} {VDD if decision else 1e-8:g} {split:g}")
        if trial == 0:
            level = high
            continue
        if trial > 1:
            if decision:
                high = level
            else:
                low = level
        level = float(f"{(low + high) / 2:.6g}")
    return "\n".join(["vtrial#branch 0", *lines, "Total CPU time (seconds) = 1.2"])


@pytest.mark.parametrize("threshold", [4.75e-3, -4.75e-3, 0.3e-3, -61e-3])
def test_comparator_offset_known_answer(threshold):
    offset = bench.comparator_offset(trial_log(threshold), VDD)
    assert offset == pytest.approx(threshold, abs=10e-6)


def test_comparator_offset_outside_the_span_fails():
    with pytest.raises(sim.SimulationError):
        bench.comparator_offset(trial_log(0.25), VDD)
    with pytest.raises(sim.SimulationError):
        bench.comparator_offset(trial_log(-0.25), VDD)


def test_comparator_coarse_bracket_fails():
    with pytest.raises(sim.SimulationError):
        bench.comparator_offset(trial_log(1e-3, trials=8), VDD)


def test_comparator_without_regeneration_fails():
    with pytest.raises(sim.SimulationError):
        bench.comparator_offset(trial_log(1e-3, split=0.4), VDD)


def test_comparator_failed_measure_fails():
    log = trial_log(1e-3).replace("trial 0.1 1.62", "trial 0.1 -1", 1)
    with pytest.raises(sim.SimulationError):
        bench.comparator_offset(log, VDD)


def test_comparator_trials_that_disagree_fail():
    lines = trial_log(1e-3).splitlines()
    lines.insert(4, "trial 0.15 1e-08 1.6")
    with pytest.raises(sim.SimulationError):
        bench.comparator_offset("\n".join(lines), VDD)


def test_comparator_garbled_trial_fails():
    log = trial_log(1e-3).replace("trial 0.1 1.62", "trial 0.1 one", 1)
    with pytest.raises(sim.SimulationError):
        bench.comparator_offset(log, VDD)


def test_comparator_missing_trials_fail():
    with pytest.raises(sim.SimulationError):
        bench.comparator_offset("Total CPU time (seconds) = 1.2", VDD)


# ----------------------------------------------------------------------------
# edge error after trim
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("peak, trough, worse", [(0.3e-9, -0.1e-9, 0.3e-9),
                                                  (0.1e-9, -0.3e-9, 0.3e-9),
                                                  (-0.4e-9, 0.2e-9, 0.4e-9),
                                                  (0.2e-9, 0.5e-9, 0.5e-9)])
def test_edge_error_takes_the_worse_edge(peak, trough, worse):
    assert bench.edge_error({"peak": peak, "trough": trough}) == pytest.approx(worse)


def test_edge_error_without_an_edge_fails():
    with pytest.raises(sim.SimulationError):
        bench.edge_error({"peak": None, "trough": None})


# ----------------------------------------------------------------------------
# a part that fails
# ----------------------------------------------------------------------------
ENV = {"fsig": 20e6, "vpk": 0.1, "nsteps": 8.0, "vdd": VDD, "dir": "."}


def fail(*args, **kwargs):
    raise sim.SimulationError("no sampling edge at code 0")


def test_failed_trim_leaves_the_other_figures(monkeypatch, tmp_path):
    monkeypatch.setattr(bench.frontend, "search", fail)
    monkeypatch.setattr(bench, "integrator", lambda *args: ({"integrator_gain_error_pct": 2.9}, 10.0))
    monkeypatch.setattr(bench, "comparator", lambda *args: ({"comparator_offset_mv": 4.7}, 4.0))
    figures, failures = bench.run(ENV, tmp_path)
    assert failures == ["trim: no sampling edge at code 0",
                        "model: a block run failed, so the model has nothing to combine"]
    assert "trim_code" not in figures and "edge_error_ns" not in figures
    assert figures["integrator_gain_error_pct"] == 2.9
    assert figures["comparator_offset_mv"] == 4.7
    assert figures["cpu_s"] == 14.0


def test_bench_exits_non_zero_on_a_failed_part(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench.sim, "bench_environment", lambda: dict(ENV, dir=tmp_path))
    monkeypatch.setattr(bench.frontend, "search",
                        lambda *args: ({3: {"peak": 0.1e-9, "trough": -0.2e-9}}, 3, 50.0))
    monkeypatch.setattr(bench, "integrator", fail)
    monkeypatch.setattr(bench, "comparator", lambda *args: ({"comparator_offset_mv": 4.7}, 4.0))
    with pytest.raises(sim.SimulationError, match="integrator"):
        bench.main()
    printed = capsys.readouterr().out
    assert "edge_error_ns = 0.2\n" in printed
    assert "comparator_offset_mv = 4.7\n" in printed
