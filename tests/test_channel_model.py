# ============================================================================
# test_channel_model.py  Channel model equations and block fits
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import frontend  # noqa: E402
import model_blocks  # noqa: E402
import munas_sim as sim  # noqa: E402
from model import adc  # noqa: E402
from model import channel as model  # noqa: E402

FSIG = 20e6


def unity_channel(**front_changes):
    """A channel whose end-to-end gain is exactly 1: g = 0.5, N = 8, G = 1/8."""
    values = dict(fsig=FSIG, sample_gain=0.5, edge_peak=0.0, edge_trough=0.0, trim_code=10,
                  line_lsb=0.5e-9, x_offset=0.0, s=0.0)
    values.update(front_changes)
    return model.Channel(front=model.FrontEnd(**values),
                         integrator=model.Integrator(gain=1.0 / 8.0, nsteps=8),
                         back=model.BackEnd(cdac=adc.Cdac.nominal()))


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------
def test_unity_channel_reads_the_ideal_code_above_the_pedestal():
    channel = unity_channel()
    assert model.channel_gain(channel) == pytest.approx(1.0)
    assert model.raw_level(0.3, channel) == pytest.approx(40.0 + 307.2, abs=1e-9)
    assert int(model.convert(0.3, channel)[0]) == 347


def test_edge_error_of_an_eighth_period_keeps_cos_45_degrees():
    eighth = 1.0 / (8.0 * FSIG)
    channel = unity_channel(edge_peak=eighth, edge_trough=-eighth)
    assert model.raw_level(0.3, channel) - 40.0 == pytest.approx(307.2 * math.sqrt(0.5), rel=1e-9)


def test_delay_code_moves_both_edges_by_the_line_step():
    channel = unity_channel(edge_peak=0.2e-9, edge_trough=-0.1e-9)
    moved = channel.with_code(13)
    assert moved.front.edges() == pytest.approx((1.7e-9, 1.4e-9))
    assert channel.front.edges(8) == pytest.approx((-0.8e-9, -1.1e-9))


def test_integrator_offset_reads_as_a_larger_code():
    channel = unity_channel()
    shifted = model.Channel(front=channel.front,
                            integrator=model.Integrator(gain=1.0 / 8.0, nsteps=8, offset_x=2e-3),
                            back=channel.back)
    assert model.raw_level(0.0, shifted) - 40.0 == pytest.approx(1024.0 * 2e-3, rel=1e-9)


def test_comparator_offset_and_ctop_enter_the_level():
    channel = unity_channel()
    back = model.BackEnd(cdac=adc.Cdac.nominal(ctop=10.24), offset=-1e-3)
    changed = model.Channel(front=channel.front, integrator=channel.integrator, back=back)
    expected = (307.2 - 1.024) * 1.01
    assert model.raw_level(0.3, changed) - 40.0 == pytest.approx(expected, rel=1e-9)


def test_output_code_is_quarter_lsb_and_clips_at_zero():
    word, lsb = model.output_code([100, 10], 163)
    assert list(word) == [237, 0]
    assert list(lsb) == [59.25, 0.0]


def test_sampler_noise_is_two_kt_over_c_averaged_over_n():
    channel = unity_channel()
    kelvin = 300.0
    channel = model.Channel(front=channel.front, integrator=channel.integrator,
                            back=channel.back, temperature=kelvin - 273.15)
    expected = math.sqrt(2.0 * 1.380649e-23 * kelvin / 0.5e-12) / math.sqrt(8.0)
    assert model.sample_noise(channel) == pytest.approx(expected, rel=1e-9)


def test_noise_spreads_codes_about_the_noiseless_one():
    channel = model.Channel(front=unity_channel().front,
                            integrator=model.Integrator(gain=1.0 / 8.0, nsteps=8, hold_noise=1e-3),
                            back=model.BackEnd(cdac=adc.Cdac.nominal(), noise=0.25e-3))
    codes = model.convert(0.3, channel, rng=np.random.default_rng(3), count=400)
    assert np.mean(codes) == pytest.approx(346.7, abs=0.3)
    assert 0.8 < np.std(codes) < 1.6


# ----------------------------------------------------------------------------
# Block fits
# ----------------------------------------------------------------------------
def test_back_end_fit_recovers_ctop_and_offset():
    levels = np.array(model_blocks.CDAC_LEVELS)
    span, offset = 1024.0 + 20.0, 3e-3
    codes = np.floor(40.0 + (1.0 + offset - levels) * span)
    ctop, fitted = model_blocks.fit_back_end(codes, levels, 1.0, 1024.0)
    assert ctop == pytest.approx(20.0, abs=2.5)
    assert fitted == pytest.approx(offset, abs=0.5e-3)


def test_back_end_fit_rejects_a_rising_or_short_transfer():
    levels = np.array(model_blocks.CDAC_LEVELS)
    with pytest.raises(sim.SimulationError):
        model_blocks.fit_back_end(40.0 + levels * 1024.0, levels, 1.0, 1024.0)
    with pytest.raises(sim.SimulationError):
        model_blocks.fit_back_end([100.0, 50.0], [0.9, 0.95], 1.0, 1024.0)
    with pytest.raises(sim.SimulationError):
        model_blocks.fit_back_end([np.nan] * 5, levels, 1.0, 1024.0)


def test_drawn_high_pass_counts_units():
    lines = [".subckt munas_integrator vdd vss vin vref vout"]
    lines += [f"XChp[{unit}] x vin sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66" for unit in range(16)]
    lines += ["XCsp ap bp sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66", ".ends"]
    k, s = model_blocks.drawn_high_pass("\n".join(lines))
    assert k == pytest.approx(16.0 / 17.0)
    assert s == pytest.approx(1.0 / 17.0)
    with pytest.raises(sim.SimulationError):
        model_blocks.drawn_high_pass("\n".join(lines[:1] + lines[-2:]))


def test_derived_header_changes_temperature_supply_and_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param MC_MM_SWITCH=1\n.temp -40\n.param vdd=1.62\n")
    env = {"header": str(header), "temp": -40.0, "vdd": 1.62}
    derived = model_blocks.derived_header(env, tmp_path, "trim", temperature=27, vdd=1.8,
                                          mismatch_off=True)
    text = Path(derived["header"]).read_text()
    assert ".temp 27" in text and ".param vdd=1.8" in text and "MC_MM_SWITCH=0" in text
    assert derived["temp"] == 27.0 and derived["vdd"] == 1.8
    header.write_text("* corner without a temperature\n")
    with pytest.raises(sim.SimulationError):
        model_blocks.derived_header(env, tmp_path, "bad", temperature=27)


# ----------------------------------------------------------------------------
# Held difference on the front-end waveforms
# ----------------------------------------------------------------------------
def pulses(time, intervals):
    wave = np.zeros_like(time)
    for start, stop in intervals:
        wave[(time >= start) & (time < stop)] = 1.8
    return wave


def test_held_difference_reads_x_at_the_sample_instants():
    period = 1.0 / FSIG
    time = np.arange(0.0, 5.0 * period, 0.05e-9)
    vin = 0.9 + 0.3 * np.sin(2 * np.pi * FSIG * time)
    x = 1.0 + 0.8 * (vin - 0.9)
    peaks = [(cycle + 0.25) * period for cycle in range(5)]
    troughs = [(cycle + 0.75) * period for cycle in range(5)]
    waves = {"vin": vin, "x": x,
             "sxp": pulses(time, [(peak - 5e-9, peak + 0.3e-9) for peak in peaks]),
             "sxn": pulses(time, [(trough - 5e-9, trough + 0.3e-9) for trough in troughs]),
             "sbp": 1.8 - pulses(time, [(peak, peak + 20e-9) for peak in peaks]),
             "sbn": 1.8 - pulses(time, [(trough, trough + 20e-9) for trough in troughs])}
    difference, amplitude = frontend.held_difference(time, waves, FSIG, 1.8)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert difference == pytest.approx(2 * 0.8 * 0.3, rel=2e-3)
    waves["sbp"] = np.full_like(time, 1.8)
    assert frontend.held_difference(time, waves, FSIG, 1.8) is None


def test_expected_raw_folds_noise_into_the_truncation():
    quiet = unity_channel()
    assert model.expected_raw(0.3, quiet) == pytest.approx(347.0, abs=1e-3)
    noisy = model.Channel(front=quiet.front,
                          integrator=model.Integrator(gain=1.0 / 8.0, nsteps=8, hold_noise=2e-3),
                          back=quiet.back)
    assert model.conversion_noise(noisy) == pytest.approx(2.0 * 1.024, rel=0.01)
    assert model.expected_raw(0.3, noisy) == pytest.approx(347.2 - 0.5, abs=0.01)
    draws = model.convert(0.3, noisy, rng=np.random.default_rng(5), count=4000)
    assert np.mean(draws) == pytest.approx(model.expected_raw(0.3, noisy), abs=0.1)


def test_step_transfers_pair_each_transfer_with_its_sample_cycle():
    period = 1.0 / FSIG
    time = np.arange(0.0, 12.0 * period, 0.05e-9)
    vin = 0.9 + 0.3 * np.sin(2 * np.pi * FSIG * time)
    x = 1.0 + 0.8 * (vin - 0.9)
    cycles = range(0, 12, 2)
    peaks = [(cycle + 0.25) * period for cycle in cycles]
    troughs = [(cycle + 0.75) * period for cycle in cycles]
    transfers = [(cycle + 1.0) * period + 1e-9 for cycle in cycles]
    vout = np.full_like(time, 1.0)
    for transfer in transfers:
        vout = vout - 0.03 * (time > transfer + 5e-9)
    waves = {"vin": vin, "x": x, "vout": vout,
             "phi2": pulses(time, [(transfer, transfer + period - 2e-9) for transfer in transfers]),
             "sxp": pulses(time, [(peak - 5e-9, peak + 0.3e-9) for peak in peaks]),
             "sxn": pulses(time, [(trough - 5e-9, trough + 0.3e-9) for trough in troughs]),
             "sbp": 1.8 - pulses(time, [(peak, peak + 20e-9) for peak in peaks]),
             "sbn": 1.8 - pulses(time, [(trough, trough + 20e-9) for trough in troughs])}
    differences, falls = frontend.step_transfers(time, waves, FSIG, 1.8)
    assert len(falls) >= 3
    assert np.allclose(falls, 0.03, atol=1e-6)
    assert np.allclose(differences, 2 * 0.8 * 0.3, rtol=2e-3)
    waves["phi2"] = np.zeros_like(time)
    with pytest.raises(sim.SimulationError):
        frontend.step_transfers(time, waves, FSIG, 1.8)


def test_phased_integrator_splits_gain_and_offset():
    front = model.FrontEnd(fsig=FSIG, sample_gain=0.95, edge_peak=0.0, edge_trough=0.0,
                           trim_code=10, line_lsb=0.5e-9, x_offset=0.01, s=0.05)
    run = {"differences": np.full(4, 0.5), "falls": np.full(4, 0.07 * 0.5 + 0.001),
           "offset_fall": 0.001, "offset_start": -0.002}
    block = model_blocks.phased_integrator(front, run, 8)
    assert block.gain == pytest.approx(0.07)
    assert block.offset_x == pytest.approx((8 * 0.001 + 0.002) / (8 * 0.07) - 0.05 * 0.01)
    channel = model.Channel(front=front, integrator=block, back=model.BackEnd(cdac=adc.Cdac.nominal()))
    silent = model.integrator_output(model.held_difference(0.0, channel), channel)
    assert silent == pytest.approx(1.0 - 0.002 - 8 * 0.001)
    run["falls"] = np.full(4, 0.0005)
    with pytest.raises(sim.SimulationError):
        model_blocks.phased_integrator(front, run, 8)
