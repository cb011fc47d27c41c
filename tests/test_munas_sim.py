# ============================================================================
# test_munas_sim.py  Waveform measures against signals with known answers
# ============================================================================
import numpy as np
import pytest

import frontend
import munas_sim as sim


def tone(fsig=20e6, amplitude=0.1, level=0.9, phase=0.0, periods=6, points=4001):
    time = np.linspace(0.0, periods / fsig, points)
    return time, level + amplitude * np.sin(2 * np.pi * fsig * time + phase)


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------
def test_crossings_find_rising_and_falling_edges():
    time, value = tone(fsig=1e6, periods=2)
    rises = sim.crossings(time, value, 0.9, +1)
    falls = sim.crossings(time, value, 0.9, -1)
    assert rises == pytest.approx([1e-6], abs=1e-9)
    assert falls == pytest.approx([0.5e-6, 1.5e-6], abs=1e-9)


def test_crossings_reject_a_bad_direction():
    time, value = tone()
    with pytest.raises(ValueError):
        sim.crossings(time, value, 0.9, 0)


# ----------------------------------------------------------------------------
# amplitude and mean
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("amplitude", [0.1, 0.3, 0.55])
def test_tone_amplitude_is_the_peak(amplitude):
    time, value = tone(amplitude=amplitude, phase=0.7)
    assert sim.tone_amplitude(time, value, 1e-7, 2.5e-7, 20e6) == pytest.approx(amplitude, rel=1e-3)


def test_tone_amplitude_is_not_twice_the_peak():
    time, value = tone(amplitude=0.2)
    measured = sim.tone_amplitude(time, value, 0.0, 3e-7, 20e6)
    assert abs(measured - 0.4) > 0.1 and abs(measured - 0.1) > 0.05


def test_tone_amplitude_needs_a_whole_period():
    time, value = tone()
    with pytest.raises(ValueError):
        sim.tone_amplitude(time, value, 0.0, 0.4 / 20e6, 20e6)


def test_window_mean_of_an_offset_tone():
    time, value = tone(amplitude=0.3, level=1.0035)
    assert sim.window_mean(time, value, 0.0, 2 / 20e6) == pytest.approx(1.0035, abs=1e-5)


def test_window_mean_rejects_a_window_outside_the_data():
    time, value = tone()
    with pytest.raises(ValueError):
        sim.window_mean(time, value, -1e-9, 1e-7)
    with pytest.raises(ValueError):
        sim.window_mean(time, value, 2e-7, 1e-7)


# ----------------------------------------------------------------------------
# edges against the tone
# ----------------------------------------------------------------------------
def test_tone_extremes_of_a_sine():
    time, value = tone(fsig=1e6, periods=3)
    peaks, troughs = sim.tone_extremes(time, value, 0.9)
    assert peaks == pytest.approx([1.25e-6, 2.25e-6], abs=2e-9)
    assert troughs[:2] == pytest.approx([0.75e-6, 1.75e-6], abs=2e-9)


def phase_drives(time, period, peak_shift, trough_shift, vdd=1.8, start=1e-9):
    """Sampling drives as the phase generator makes them: pulses that start
    START after a zero crossing (before it where START is negative), the
    vref-side drive falling 0.2 ns before the X-side one, every other cycle,
    and a transfer pulse on sbp in between."""
    phase = (time - start) % (2 * period) + start
    sxp = (phase > start) & (phase < 0.25 * period + peak_shift + 0.2e-9)
    sbp = (phase > start) & (phase < 0.25 * period + peak_shift)
    sbp |= (phase > 0.8 * period) & (phase < 1.7 * period)
    sxn = (phase > 0.5 * period + start) & (phase < 0.75 * period + trough_shift + 0.2e-9)
    sbn = (phase > 0.5 * period + start) & (phase < 0.75 * period + trough_shift)
    return {name: np.where(wave, vdd, 0.0) for name, wave in
            (("sxp", sxp), ("sbp", sbp), ("sxn", sxn), ("sbn", sbn))}


@pytest.mark.parametrize("shift", [-0.4e-9, 0.7e-9, 6e-9])
def test_edge_errors_keep_their_sign(shift):
    fsig = 20e6
    time, vin = tone(fsig=fsig, periods=8, points=80001)
    waves = {"vin": vin, **phase_drives(time, 1 / fsig, shift, shift)}
    peak, trough = frontend.edge_errors(time, waves, fsig, 1.8)
    assert peak == pytest.approx(shift, abs=0.05e-9)
    assert trough == pytest.approx(shift, abs=0.05e-9)


def test_edge_errors_tell_peak_from_trough():
    fsig = 20e6
    time, vin = tone(fsig=fsig, periods=8, points=80001)
    waves = {"vin": vin, **phase_drives(time, 1 / fsig, 0.5e-9, -0.3e-9)}
    peak, trough = frontend.edge_errors(time, waves, fsig, 1.8)
    assert peak == pytest.approx(0.5e-9, abs=0.05e-9)
    assert trough == pytest.approx(-0.3e-9, abs=0.05e-9)


@pytest.mark.parametrize("start", [-0.2e-9, 0.1e-9])
def test_edge_errors_where_the_squarer_leads(start):
    """At ff_cold the squarer leads the tone, so a pulse can start just
    before its own zero crossing; its edge still counts from that crossing."""
    fsig = 15e6
    time, vin = tone(fsig=fsig, periods=8, points=80001)
    waves = {"vin": vin, **phase_drives(time, 1 / fsig, -0.6e-9, 0.4e-9, start=start)}
    peak, trough = frontend.edge_errors(time, waves, fsig, 1.8)
    assert peak == pytest.approx(-0.6e-9, abs=0.05e-9)
    assert trough == pytest.approx(0.4e-9, abs=0.05e-9)


def test_edge_errors_without_sampling_pulses():
    fsig = 20e6
    time, vin = tone(fsig=fsig, periods=8, points=8001)
    flat = np.zeros_like(time)
    assert frontend.edge_errors(time, {"vin": vin, "sxp": flat, "sbp": flat,
                                       "sxn": flat, "sbn": flat}, fsig, 1.8) is None


def test_best_code_takes_the_smallest_combined_error():
    results = {0: {"peak": -2e-9, "trough": -2e-9},
               1: {"peak": 0.2e-9, "trough": -0.1e-9},
               2: {"peak": 0.1e-9, "trough": 0.5e-9}}
    assert frontend.best_code(results) == 1
    reversed_results = dict(reversed(list(results.items())))
    assert frontend.best_code(reversed_results) == 1


# ----------------------------------------------------------------------------
# codes and pulses
# ----------------------------------------------------------------------------
def test_bits_to_int_is_least_significant_first():
    assert sim.bits_to_int([1.8, 0, 0, 0], 0.9) == 1
    assert sim.bits_to_int([0, 0, 0, 1.8], 0.9) == 8



# ----------------------------------------------------------------------------
# garbled input
# ----------------------------------------------------------------------------
def test_parse_figures_reads_only_name_value_lines():
    text = "noise_mv_rms = 0.25\nphase margin = 60\nerror_pct = 1e-1\nsomething else\n"
    assert sim.parse_figures(text) == {"noise_mv_rms": 0.25, "error_pct": 0.1}


def test_read_wrdata_rejects_a_wrong_column_count(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(sim.SimulationError):
        sim.read_wrdata(path, ["a", "b", "c"])


def test_read_wrdata_rejects_garbled_text(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1\nnot a number\n")
    with pytest.raises(ValueError):
        sim.read_wrdata(path, ["a"])


def test_bench_environment_fails_without_signoff_settings(monkeypatch):
    for key in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD", "VREF", "IBIAS", "TEMP"):
        monkeypatch.delenv("SIGNOFF_" + key, raising=False)
    with pytest.raises(sim.SimulationError):
        sim.bench_environment()


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_of_an_exponential(sign):
    time = np.linspace(0, 100e-9, 100001)
    value = 1.0 + sign * 0.5 * np.exp(-time / 5e-9)
    # 0.5 exp(-t / tau) falls under 0.5 mV at t = tau ln(1000)
    settled = sim.settle_time(time, value, 0.5e-3, 1.0)
    assert settled == pytest.approx(5e-9 * np.log(1000), rel=1e-3)


def test_settle_time_sees_a_late_excursion():
    time = np.linspace(0, 100e-9, 10001)
    value = np.ones_like(time)
    value[(time > 60e-9) & (time < 61e-9)] = 1.01
    assert sim.settle_time(time, value, 1e-3, 1.0) == pytest.approx(61e-9, abs=0.02e-9)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 100e-9, 1001)
    value = 1.0 + 0.1 * np.cos(2 * np.pi * 1e8 * time)
    with pytest.raises(sim.SimulationError):
        sim.settle_time(time, value, 1e-3, 1.0)


@pytest.mark.parametrize("delay", [-0.6e-9, 1.5e-9])
def test_squarer_delay_keeps_its_sign(delay):
    fsig = 20e6
    time, vin = tone(fsig=fsig, periods=8, points=80001)
    sq = np.where(np.sin(2 * np.pi * fsig * (time - delay)) > 0, 1.8, 0.0)
    assert frontend.squarer_delay(time, {"vin": vin, "sq": sq}, fsig, 1.8) == \
        pytest.approx(delay, abs=0.05e-9)


def result(error, line=10e-9):
    return {"peak": error, "trough": error, "line": line}


def test_estimated_code_from_the_first_pair():
    # 2 ns early at code 0 with a 0.5 ns step: the need lies at code 4
    results = {0: result(-2e-9, 5e-9), 31: {"peak": None, "trough": None, "line": 20.5e-9}}
    assert frontend.estimated_code(results, 0, 31) == pytest.approx(4.0)
    late = {0: result(+1e-9, 5e-9), 31: result(None, 20.5e-9)}
    assert frontend.estimated_code(late, 0, 31) == pytest.approx(-2.0)


def test_estimated_code_needs_a_line_that_grows():
    results = {0: result(-2e-9, 5e-9), 31: result(None, 5e-9)}
    with pytest.raises(sim.SimulationError):
        frontend.estimated_code(results, 0, 31)


def test_bracket_stays_inside_the_line():
    assert frontend.bracket(4.3) == (4, 5)
    assert frontend.bracket(-2.0) == (0, 1)
    assert frontend.bracket(40.0) == (30, 31)


def test_zero_code_between_the_pair():
    results = {7: result(-0.1e-9), 8: result(0.4e-9)}
    assert frontend.zero_code(results, 7, 8) == 7
    results = {7: result(-0.4e-9), 8: result(0.1e-9)}
    assert frontend.zero_code(results, 7, 8) == 8


def test_zero_code_refuses_a_line_that_does_not_move():
    results = {7: result(0.2e-9), 8: result(0.2e-9)}
    with pytest.raises(sim.SimulationError):
        frontend.zero_code(results, 7, 8)


def test_next_code_runs_a_neighbour_only_on_a_miss():
    lsb = 0.5e-9
    assert frontend.next_code({9: result(0.2e-9)}, 9, lsb) is None
    assert frontend.next_code({9: result(0.4e-9)}, 9, lsb) == 8
    assert frontend.next_code({9: result(-0.4e-9)}, 9, lsb) == 10
    assert frontend.next_code({9: result(-0.4e-9), 10: result(0.1e-9)}, 9, lsb) is None
    assert frontend.next_code({31: result(-0.4e-9)}, 31, lsb) is None


def test_best_code_leaves_out_codes_without_a_pulse():
    results = {0: result(-2e-9), 5: result(0.3e-9), 31: result(None)}
    assert frontend.best_code(results) == 5
    with pytest.raises(sim.SimulationError):
        frontend.best_code({31: result(None)})


def test_stored_offset_is_the_exact_offset_less_half_an_lsb():
    import channel
    assert channel.stored_offset(41.3) == 163
    assert channel.stored_offset(41.9) == 166
    assert channel.stored_offset(0.2) == 0


def test_macro_deck_refuses_a_missing_logic_model(monkeypatch, tmp_path):
    """Without the control logic's co-simulation model the macro never
    finishes a conversion; the deck is refused before any run."""
    import channel
    monkeypatch.setattr(channel, "COSIM", tmp_path / "missing.vvp")
    env = {"vdd": 1.8, "vref": 1.0, "ibias": 1e-5, "header": "h", "netlist": "n"}
    with pytest.raises(channel.sim.SimulationError, match="make logic"):
        channel.macro_deck(env, 20e6, 0.1, 8, 16, 160, False)


# ----------------------------------------------------------------------------
# pin drives and the macro's buffers
# ----------------------------------------------------------------------------
def test_static_source_drives():
    assert frontend.static_source("a", "n", 0, "source") == "va n 0 0\n"
    assert "ra n_s n 1k" in frontend.static_source("a", "n", 0, "resistor")
    assert "sky130_fd_sc_hd__buf_2" in frontend.static_source("a", "n", 0)
    with pytest.raises(sim.SimulationError):
        frontend.static_source("a", "n", 0, "floating")


def test_edge_deck_drives_its_static_pins_by_sources():
    env = {"vdd": 1.8, "vref": 1.0, "ibias": 1e-5, "header": "h", "netlist": "n"}
    text = frontend.deck(env, 20e6, 0.1, [16], "t", pins=frontend.EDGE_PIN_DRIVE)
    assert "vtrim0 trim0 0 0" in text
    assert text.count("sky130_fd_sc_hd__buf_2") == 1
    assert "xbrst rst_s 0 0 vdd vdd rst_n" in text
    assert frontend.deck(env, 20e6, 0.1, [16], "t").count("sky130_fd_sc_hd__buf_2") == 14


def test_macro_buffers_rebuilt_as_in_the_top_level(tmp_path):
    """The check's copy with every control buffered is the top level as
    committed, net for net and buffer for buffer."""
    import saving_check
    committed = (sim.ROOT / "spice" / "munas.spice").read_text()
    rebuilt = saving_check.with_buffers(tmp_path, saving_check.CONTROLS).read_text()
    for text in (committed, rebuilt):
        assert saving_check.logic_outputs(text)[1] == saving_check.logic_outputs(committed)[1]
    assert sorted(net for _, net in saving_check.KIT_BUFFER.findall(rebuilt)) == \
        sorted(saving_check.CONTROLS)
    bare = saving_check.with_buffers(tmp_path / "bare", []).read_text()
    assert "sky130_fd_sc_hd__buf_2" not in bare
    assert saving_check.logic_outputs(bare)[1] == saving_check.logic_outputs(committed)[1]
