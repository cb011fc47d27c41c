# ============================================================================
# test_adc_model.py  CDAC and comparator equations of the model
# ============================================================================
import math

import numpy as np
import pytest

import adc_model as bench
import munas_sim as sim
from model import adc

NOMINAL = adc.Cdac.nominal()


def generator(seed=1):
    return np.random.default_rng(seed)


def enob_from_rms(rms_lsb):
    return adc.BITS - math.log2(rms_lsb * math.sqrt(12.0))


# ----------------------------------------------------------------------------
# array
# ----------------------------------------------------------------------------
def test_nominal_array():
    assert list(NOMINAL.weights) == [2 ** bit for bit in range(10)]
    assert NOMINAL.total == 1024
    assert NOMINAL.pedestal == adc.PEDESTAL
    assert adc.Cdac.nominal(ctop=24.0, vref=1.2).lsb() == pytest.approx(1.2 / 1048)


def test_errors_scale_each_bit():
    errors = np.zeros(10)
    errors[9] = 1.0
    errors[0] = -50.0
    cdac = adc.Cdac.from_errors(errors, ctop=10.0)
    assert cdac.weights[9] == pytest.approx(517.12)
    assert cdac.weights[0] == pytest.approx(0.5)
    assert cdac.ctop == 10.0


@pytest.mark.parametrize("weights", [
    np.ones(9),
    np.ones(11),
    [1, 2, 4, 8, -16, 32, 64, 128, 256, 512],
    [1, 2, 4, 8, 16, 0, 64, 128, 256, 512],
    [1, 2, 4, 8, 16, 32, float("nan"), 128, 256, 512],
    ["one"] * 10,
])
def test_garbled_weights_fail(weights):
    with pytest.raises(ValueError):
        adc.Cdac(weights=weights)


@pytest.mark.parametrize("changes", [{"vref": 0.0}, {"ctop": float("nan")}, {"total": -1.0},
                                     {"ctop": -2000.0}])
def test_garbled_array_fails(changes):
    settings = {"weights": NOMINAL.weights, **changes}
    with pytest.raises(ValueError):
        adc.Cdac(**settings)


def test_garbled_errors_fail():
    with pytest.raises(ValueError):
        adc.Cdac.from_errors(np.zeros(8), ctop=0.0)


# ----------------------------------------------------------------------------
# level and conversion
# ----------------------------------------------------------------------------
def test_known_level_and_code():
    # 0.3 V below vref is 307.2 codes above the pedestal.
    assert adc.level(0.7, NOMINAL) == pytest.approx(347.2)
    assert int(adc.sar_convert(0.7, NOMINAL)) == 347
    cdac = adc.Cdac.nominal(ctop=24.0)
    assert adc.level(0.9, cdac) == pytest.approx(40 + 0.1 * 1048)
    assert int(adc.sar_convert(0.9, cdac)) == 144


def test_pedestal_is_drawn_bits():
    weights = NOMINAL.weights.copy()
    weights[5] = 33.0
    cdac = adc.Cdac(weights=weights, total=1025.0)
    assert adc.level(1.0, cdac) == pytest.approx(41.0)


def test_ideal_weights_truncate():
    vout = np.linspace(-0.05, 1.1, 5001)
    expected = np.clip(np.floor(adc.level(vout, NOMINAL)), 0, 1023)
    assert np.array_equal(adc.sar_convert(vout, NOMINAL), expected.astype(int))


def test_offset_of_one_lsb_adds_one_code():
    lsb = NOMINAL.lsb()
    vout = 1.0 - 160.5 * lsb
    assert int(adc.sar_convert(vout, NOMINAL)) == 200
    assert int(adc.sar_convert(vout, NOMINAL, comparator_offset=lsb)) == 201
    assert int(adc.sar_convert(vout, NOMINAL, comparator_offset=-lsb)) == 199


def test_heavy_bit_holds_a_wide_code():
    weights = NOMINAL.weights.copy()
    weights[9] = 514.0
    cdac = adc.Cdac(weights=weights, total=1026.0)
    levels = np.array([510.5, 511.5, 512.5, 513.5, 514.5])
    vout = cdac.vref - (levels - cdac.pedestal) * cdac.lsb()
    assert list(adc.sar_convert(vout, cdac)) == [510, 511, 511, 511, 512]
    widths = adc.dnl(cdac)
    assert widths[510] == pytest.approx(2.0, abs=0.01)
    assert np.max(np.abs(np.delete(widths, 510))) < 0.01


@pytest.mark.parametrize("vout", [float("nan"), [0.5, float("inf")]])
def test_garbled_vout_fails(vout):
    with pytest.raises(ValueError):
        adc.sar_convert(vout, NOMINAL)


def test_noise_needs_a_generator():
    with pytest.raises(ValueError):
        adc.sar_convert(0.5, NOMINAL, noise_rms=1e-4)
    with pytest.raises(ValueError):
        adc.sar_convert(0.5, NOMINAL, noise_rms=-1e-4, rng=generator())


def test_noise_spreads_the_code():
    # Mid-code with 0.25 LSB rms leaves the code 2 sigma off in 4.55% of runs.
    lsb = NOMINAL.lsb()
    vout = np.full(20000, 1.0 - 160.5 * lsb)
    codes = adc.sar_convert(vout, NOMINAL, noise_rms=0.25 * lsb, rng=generator())
    assert np.mean(codes != 200) == pytest.approx(0.0455, abs=0.006)
    assert np.mean(codes) == pytest.approx(200.0, abs=0.01)


# ----------------------------------------------------------------------------
# effective bits
# ----------------------------------------------------------------------------
def test_sampled_noise_known_answer():
    assert adc.sampled_noise(1e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)
    with pytest.raises(ValueError):
        adc.sampled_noise(0.0, 27.0)


def test_ideal_converter_has_ten_bits():
    assert adc.enob(NOMINAL, 0.0, generator()) == pytest.approx(10.0, abs=0.02)


@pytest.mark.parametrize("excess", [2.0, 4.0])
def test_heavy_msb_costs_its_step(excess):
    # A step of EXCESS codes at mid-scale leaves 0.2176 * EXCESS LSB rms
    # after the sine fit, on top of quantization.
    weights = NOMINAL.weights.copy()
    weights[9] += excess
    cdac = adc.Cdac(weights=weights, total=1024.0 + excess)
    expected = enob_from_rms(math.sqrt(1 / 12 + (0.2176 * excess) ** 2))
    assert adc.enob(cdac, 0.0, generator()) == pytest.approx(expected, abs=0.03)


def test_doubled_noise_costs_bits():
    lsb = NOMINAL.lsb()
    quiet = adc.enob(NOMINAL, 0.25 * lsb, generator(2))
    loud = adc.enob(NOMINAL, 0.5 * lsb, generator(2))
    assert quiet == pytest.approx(enob_from_rms(math.sqrt(1 / 12 + 0.25 ** 2)), abs=0.05)
    assert loud == pytest.approx(enob_from_rms(math.sqrt(1 / 12 + 0.5 ** 2)), abs=0.08)
    assert quiet - loud == pytest.approx(0.6, abs=0.1)


def test_sampled_noise_enters():
    lsb = NOMINAL.lsb()
    # 1 fF at 27 C gives 2.035 mV rms, about 2.08 LSB.
    with_sampling = adc.enob(NOMINAL, 0.0, generator(3), capacitance=1e-15, temperature=27.0)
    rms = adc.sampled_noise(1e-15, 27.0) / lsb
    assert with_sampling == pytest.approx(enob_from_rms(math.sqrt(1 / 12 + rms ** 2)), abs=0.05)


def test_enob_needs_a_generator():
    with pytest.raises(ValueError):
        adc.enob(NOMINAL, 0.0, None)


# ----------------------------------------------------------------------------
# bench measures
# ----------------------------------------------------------------------------
def cdac_printout(**changes):
    figures = {f"bit{bit}_error_pct": 0.0 for bit in range(10)}
    figures.update({"dnl_max_lsb": 0.1, "inl_max_lsb": 0.05, "ctop_units": 6.4})
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def test_bench_reads_the_cdac():
    cdac = bench.cdac_array(cdac_printout(bit8_error_pct=-42.8, bit0_error_pct=1.0), 1.0)
    assert cdac.weights[8] == pytest.approx(256 * 0.572)
    assert cdac.weights[0] == pytest.approx(1.01)
    assert cdac.weights[9] == 512
    assert cdac.lsb() == pytest.approx(1.0 / 1030.4)


@pytest.mark.parametrize("changes", [{"bit3_error_pct": None}, {"ctop_units": None},
                                     {"bit9_error_pct": float("nan")},
                                     {"bit9_error_pct": 120.0}, {"ctop_units": -1.0}])
def test_bench_refuses_a_broken_cdac_read(changes):
    with pytest.raises(sim.SimulationError):
        bench.cdac_array(cdac_printout(**changes), 1.0)


def test_bench_switches_off_mismatch():
    header = "* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3\n"
    changed = bench.corner_header(header)
    assert ".param MC_MM_SWITCH=0\n" in changed
    assert ".param MC_PR_SWITCH=0\n.option seed=3" in changed
    with pytest.raises(sim.SimulationError):
        bench.corner_header("* tt\n.option seed=3\n")
    with pytest.raises(sim.SimulationError):
        bench.corner_header(header + ".param MC_MM_SWITCH=1\n")


@pytest.mark.parametrize("value", [None, 0.0, -1.0, float("nan")])
def test_bench_refuses_a_missing_figure(value):
    figures = {} if value is None else {"top_capacitance_pf": value}
    with pytest.raises(sim.SimulationError):
        bench.positive(figures, "top_capacitance_pf")


def test_bench_converter_figures():
    cdac = adc.Cdac.nominal()
    noise_mv = 0.25 * cdac.lsb() * 1e3
    figures = bench.converter_figures(cdac, noise_mv, 1.0, 27.0, seed=5)
    assert figures["noise_lsb_rms"] == pytest.approx(0.25)
    assert figures["ktc_mv_rms"] == pytest.approx(0.06437, rel=1e-3)
    assert figures["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    sampled = figures["ktc_mv_rms"] * 1e-3 / cdac.lsb()
    expected = enob_from_rms(math.sqrt(1 / 12 + 0.25 ** 2 + sampled ** 2))
    assert figures["enob_bits"] == pytest.approx(expected, abs=0.05)
    assert figures["enob_static_bits"] == pytest.approx(10.0, abs=0.02)


def test_bench_puts_cells_after_the_title():
    env = {"header": "h.spice", "netlist": "n.spice"}
    deck = bench.with_cells("* title\nR1 a 0 1k\n.end", env, [".include kit.spice"])
    assert deck.splitlines()[:5] == ["* title", ".include h.spice", ".include n.spice",
                                     ".include kit.spice", "R1 a 0 1k"]
    with pytest.raises(sim.SimulationError):
        bench.with_cells("", env)
