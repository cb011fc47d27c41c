# ============================================================================
# test_trim.py  Tester's delay and offset trim on test converters
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import trim  # noqa: E402

VREF     = 1.0
PEDESTAL = 40
NOISE    = 0.26
D0       = 5e-9
DELAY    = 0.55e-9


def delay_of(code):
    return D0 + DELAY * code


def hill(vpk, fsig, need):
    """Ideal raw code against delay code for a sampling edge that needs `need`."""
    def ideal(code):
        return PEDESTAL + 1024 * vpk / VREF * math.cos(2 * math.pi * fsig * (delay_of(code) - need))
    return ideal


def truncating(ideal, seed, noise=NOISE):
    rng = np.random.default_rng(seed)

    def convert(*args):
        return float(np.floor(ideal(*args) + rng.normal(0.0, noise)))
    return convert


def plateau(length, start, top=50.0, size=32):
    """Means rising by one LSB a code into a flat top and falling after it."""
    means = np.empty(size)
    for code in range(size):
        if code < start:
            means[code] = top - (start - code)
        elif code < start + length:
            means[code] = top
        else:
            means[code] = top - (code - start - length + 1)
    return means


# ----------------------------------------------------------------------------
# tie rule
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length, start, middle", [
    (1, 12, 12), (3, 10, 11), (4, 10, 11), (5, 10, 12), (6, 7, 9),
])
def test_middle_of_a_plateau(length, start, middle):
    code, run = trim.middle_of_largest_run(plateau(length, start), resolution=0.0)
    assert code == middle
    assert run == tuple(range(start, start + length))


@pytest.mark.parametrize("length, start, middle", [(3, 10, 11), (4, 10, 11), (4, 18, 19)])
def test_mirrored_plateau_keeps_the_lower_middle(length, start, middle):
    means = plateau(length, start)[::-1]
    first = 31 - (start + length - 1)
    code, run = trim.middle_of_largest_run(means, resolution=0.0)
    assert run == tuple(range(first, first + length))
    assert code == first + (length - 1) // 2


def test_plateau_stepped_up_to_the_last_code():
    means = np.full(32, 30.0)
    means[:26] = np.arange(26) * 0.5 + 10.0
    means[26:] = 60.0
    assert trim.middle_of_largest_run(means, 1.0) == (28, (26, 27, 28, 29, 30, 31))


def test_plateau_stepped_down_from_the_first_code():
    means = np.concatenate([np.full(5, 60.0), 55.0 - np.arange(27) * 0.5])
    assert trim.middle_of_largest_run(means, 1.0) == (2, (0, 1, 2, 3, 4))


def test_resolution_takes_in_the_near_codes():
    means = np.array([40, 44, 47, 48.5, 49.25, 50.0, 49.5, 49.0, 48.75, 46, 42], dtype=float)
    assert trim.middle_of_largest_run(means, 0.0) == (5, (5,))
    assert trim.middle_of_largest_run(means, 1.0) == (5, (4, 5, 6, 7))
    assert trim.middle_of_largest_run(means, 1.5) == (5, (3, 4, 5, 6, 7, 8))


def test_longer_run_of_two_at_the_maximum_wins():
    means = np.full(32, 40.0)
    means[3:5] = 50.0
    means[20:25] = 50.0
    assert trim.middle_of_largest_run(means, 0.5) == (22, (20, 21, 22, 23, 24))
    assert trim.middle_of_largest_run(means[::-1], 0.5) == (9, (7, 8, 9, 10, 11))


def test_equal_runs_at_the_maximum_keep_the_lower_codes():
    means = np.full(32, 40.0)
    means[3:6] = 50.0
    means[20:23] = 50.0
    assert trim.middle_of_largest_run(means, 0.5) == (4, (3, 4, 5))
    assert trim.middle_of_largest_run(means[::-1], 0.5) == (10, (9, 10, 11))


def test_long_run_below_the_peak_is_not_kept():
    means = np.full(32, 40.0)
    means[0:10] = 49.5
    means[20] = 50.0
    assert trim.middle_of_largest_run(means, 1.0) == (20, (20,))


def test_dictionary_of_stepped_codes():
    means = {0: 40.0, 4: 48.0, 8: 50.0, 12: 50.0, 16: 49.75, 20: 45.0}
    assert trim.middle_of_largest_run(means, 0.5) == (12, (8, 12, 16))


# ----------------------------------------------------------------------------
# delay trim
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vpk, fsig, need", [(0.1, 20e6, 8.3e-9), (0.3, 17.5e6, 11.0e-9),
                                             (0.5, 15e6, 15.1e-9)])
def test_noiseless_hill_gives_the_nearest_code(vpk, fsig, need):
    result = trim.delay_trim(hill(vpk, fsig, need))
    nearest = round((need - D0) / DELAY)
    assert abs(result.code - nearest) <= 1
    assert abs(delay_of(result.code) - need) <= 0.4e-9
    assert result.code in result.run


def test_noiseless_hill_known_answer():
    # 100 mV, 20 MHz, need at code 6.2: codes 4 to 8 lie within 1 LSB of the peak
    convert = truncating(hill(0.1, 20e6, delay_of(6.2)), seed=0, noise=0.0)
    result = trim.delay_trim(convert)
    assert result.run == (4, 5, 6, 7, 8)
    assert result.code == 6
    assert result.means[6] == 142.0


@pytest.mark.parametrize("vpk, fsig", [(0.1, 20e6), (0.3, 17.5e6)])
def test_noisy_converters_stay_near_the_peak(vpk, fsig):
    errors = []
    for seed in range(20):
        need = 7e-9 + 0.43e-9 * seed
        result = trim.delay_trim(truncating(hill(vpk, fsig, need), seed=100 + seed))
        errors.append(delay_of(result.code) - need)
    errors = np.abs(errors)
    assert errors.max() < 0.7e-9
    assert errors.mean() < 0.3e-9


def test_tester_order_and_counts():
    calls = []

    def convert(code):
        calls.append(code)
        return 100.0
    result = trim.delay_trim(convert, codes=range(3))
    assert calls == [0] * 5 + [1] * 5 + [2] * 5
    assert result.means == {0: 100.0, 1: 100.0, 2: 100.0}


def stale_first_result(ideal):
    """First result after a change holds the previous code's value and a kick."""
    state = {"code": None, "last": PEDESTAL}

    def convert(code):
        value = ideal(code)
        if code != state["code"]:
            first = state["last"] + 2.0 * code
            state["code"], state["last"] = code, value
            return float(np.floor(first))
        state["last"] = value
        return float(np.floor(value))
    return convert


def test_discard_keeps_a_stale_first_result_out():
    ideal = hill(0.1, 20e6, delay_of(6.2))
    clean = trim.delay_trim(truncating(ideal, seed=0, noise=0.0))
    assert trim.delay_trim(stale_first_result(ideal)).code == clean.code == 6
    assert trim.delay_trim(stale_first_result(ideal), discard=0).code != clean.code


# ----------------------------------------------------------------------------
# timing and ring-down
# ----------------------------------------------------------------------------
def test_conversion_time_known_answers():
    assert trim.conversion_time(8, 15e6) == pytest.approx(27.5 / 25e6 + 10.5 * 2 / 15e6, rel=1e-12)
    assert trim.conversion_time(8, 15e6) == pytest.approx(2.5e-6, rel=1e-12)
    assert trim.conversion_time(1, 20e6) == pytest.approx(1.45e-6, rel=1e-12)


def test_ringing_amplitude_known_answers():
    assert trim.ringing_amplitude(0.5, 15e6, 0.0) == 0.5
    assert trim.ringing_amplitude(0.5, 15e6, 10 / (math.pi * 15e6)) == pytest.approx(0.5 / math.e)
    assert trim.ringing_amplitude(0.5, 15e6, 0.5e-6) == pytest.approx(0.0474, abs=1e-4)
    assert trim.ringing_amplitude(0.5, 15e6, 0.5e-6, q=20) == pytest.approx(0.1539, abs=1e-4)


OFFSET = PEDESTAL + 1.3


def ringing_tank(gain, noise, seed, vpk=0.5, fsig=15e6):
    """Offset conversion that sees the ring at its start times a gain."""
    rng = np.random.default_rng(seed)

    def convert(t):
        ring = gain * 1024 * trim.ringing_amplitude(vpk, fsig, t) / VREF
        value = OFFSET + ring + (rng.normal(0.0, noise) if noise else 0.0)
        return float(np.floor(value)) if noise else value
    return convert


@pytest.mark.parametrize("gain", [1.0, -1.0, 0.6])
def test_wait_and_discard_match_the_silent_tank(gain):
    period = trim.conversion_time(8, 15e6)
    silent = trim.capture_offset(ringing_tank(0.0, NOISE, seed=7), period)
    ringing = trim.capture_offset(ringing_tank(gain, NOISE, seed=7), period)
    assert abs(4 * (ringing.mean - silent.mean)) <= 0.1
    assert abs(ringing.offset_code - silent.offset_code) <= 0.1
    assert len(ringing.samples) == 16
    assert ringing.starts[0] == pytest.approx(2e-6 + period)


@pytest.mark.parametrize("gain", [1.0, -0.5])
def test_offset_on_a_ringing_tank_without_the_wait(gain):
    period = trim.conversion_time(8, 15e6)
    silent = trim.capture_offset(ringing_tank(0.0, 0.0, seed=0), period)
    early = trim.capture_offset(ringing_tank(gain, 0.0, seed=0), period, wait=0.5e-6, discard=0)
    expected = gain * 4 * 1024 * 0.0474 / 16
    assert silent.offset_code == 165
    assert early.offset_code - silent.offset_code == pytest.approx(expected, abs=0.6)
    assert abs(early.offset_code - silent.offset_code) >= 0.8 * abs(expected)


# ----------------------------------------------------------------------------
# output code
# ----------------------------------------------------------------------------
def test_trimmed_code_known_answers():
    assert trim.trimmed_code(100, 165) == (235, 58.75)
    assert trim.trimmed_code(1023, 0) == (4092, 1023.0)
    assert trim.trimmed_code(41, 165) == (0, 0.0)
    assert trim.trimmed_code(42, 165) == (3, 0.75)


def test_offset_stored_in_quarters():
    assert trim.offset_from_mean(41.3) == 165
    assert trim.offset_from_mean(41.375) == 166
    assert trim.offset_from_mean(41.5) == 166
    assert trim.offset_from_mean(1023.9) == 4095


def linear_channel(nsteps, vpk):
    """Pedestal, integrator offset and gain, with the offset scaling as 8 / N."""
    offset = {1: 12.0, 8: 1.5}[nsteps]
    return float(np.floor(PEDESTAL + offset + 1024 * vpk / VREF * 1.0))


def test_offset_captured_at_n8_fails_at_n1():
    period = trim.conversion_time(8, 20e6)
    at_n8 = trim.capture_offset(lambda t: linear_channel(8, 0.0), period)
    at_n1 = trim.capture_offset(lambda t: linear_channel(1, 0.0), trim.conversion_time(1, 20e6))
    assert (at_n8.offset_code, at_n1.offset_code) == (164, 208)

    raw = linear_channel(1, 0.1)
    right = trim.trimmed_code(raw, at_n1.offset_code)[1]
    wrong = trim.trimmed_code(raw, at_n8.offset_code)[1]
    assert right == 102.0
    assert abs(right - 102.4) <= 0.5
    assert wrong == 113.0
    assert (wrong - 102.4) / 102.4 > 0.03


def truncation_errors(store):
    """Output error in LSB of a noisy truncating channel for a storage rule."""
    errors = []
    for seed in range(20):
        rng = np.random.default_rng(500 + seed)
        pedestal = PEDESTAL + rng.uniform(0.0, 1.0)
        offset = store(pedestal, rng)
        for level in rng.uniform(100.0, 520.0, 50):
            raw = np.floor(pedestal + level + rng.normal(0.0, NOISE))
            errors.append(trim.trimmed_code(raw, offset)[1] - level)
    return np.array(errors)


def stored_by_tester(pedestal, rng):
    return trim.capture_offset(lambda t: np.floor(pedestal + rng.normal(0.0, NOISE)),
                               1e-6).offset_code


def test_truncation_bias_cancels():
    assert abs(truncation_errors(stored_by_tester).mean()) < 0.25


def test_tester_mean_meets_the_residue_less_half():
    # The channel bench stores its residue figure less half an LSB in place
    # of the tester's 16 conversions, so the two must agree.
    gaps = []
    for seed in range(40):
        rng = np.random.default_rng(900 + seed)
        pedestal = PEDESTAL + rng.uniform(0.0, 1.0)
        gaps.append(stored_by_tester(pedestal, rng) - trim.offset_from_mean(pedestal - 0.5))
    assert abs(np.mean(gaps)) < 0.5
    assert np.max(np.abs(gaps)) <= 2
    residue = truncation_errors(lambda p, rng: trim.offset_from_mean(p - 0.5)).mean()
    assert abs(residue) < 0.25


def test_truncation_rule_has_the_right_sign():
    less_half = truncation_errors(lambda p, rng: stored_by_tester(p, rng) - 2).mean()
    residue = truncation_errors(lambda p, rng: trim.offset_from_mean(p)).mean()
    assert less_half == pytest.approx(0.5, abs=0.15)
    assert residue == pytest.approx(-0.5, abs=0.15)


# ----------------------------------------------------------------------------
# whole procedure
# ----------------------------------------------------------------------------
def test_trim_channel():
    calls = []

    def convert_offset(t):
        calls.append(t)
        return ringing_tank(1.0, 0.0, seed=0)(t)
    result = trim.trim_channel(truncating(hill(0.1, 20e6, delay_of(6.2)), seed=0, noise=0.0),
                               convert_offset, trim.conversion_time(8, 20e6))
    assert result.delay.code == 6
    assert result.offset.offset_code == 165
    assert len(calls) == 17
    assert calls[0] == 2e-6


# ----------------------------------------------------------------------------
# garbled inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("value", [float("nan"), float("inf"), None, "12", -1.0, 1024.0])
def test_garbled_conversion_fails(value):
    with pytest.raises(trim.TrimError):
        trim.delay_trim(lambda code: value)
    with pytest.raises(trim.TrimError):
        trim.capture_offset(lambda t: value, 2.5e-6)


@pytest.mark.parametrize("codes", [[], [32], [-1], [0, 1, 40], [3, 2], [1.5], [True]])
def test_bad_delay_codes_fail(codes):
    with pytest.raises(trim.TrimError):
        trim.delay_trim(lambda code: 100.0, codes=codes)


@pytest.mark.parametrize("settings", [dict(wait=-1e-9), dict(wait=float("nan")),
                                      dict(averages=0), dict(discard=-1), dict(averages=2.5)])
def test_bad_offset_settings_fail(settings):
    with pytest.raises(trim.TrimError):
        trim.capture_offset(lambda t: 41.0, 2.5e-6, **settings)


def test_bad_conversion_time_fails():
    with pytest.raises(trim.TrimError):
        trim.capture_offset(lambda t: 41.0, 0.0)
    with pytest.raises(trim.TrimError):
        trim.conversion_time(8, 0.0)


def test_bad_tie_rule_inputs_fail():
    with pytest.raises(trim.TrimError):
        trim.middle_of_largest_run([], 1.0)
    with pytest.raises(trim.TrimError):
        trim.middle_of_largest_run([40.0, float("nan"), 41.0], 1.0)
    with pytest.raises(trim.TrimError):
        trim.middle_of_largest_run([40.0, 41.0], -1.0)
    with pytest.raises(trim.TrimError):
        trim.middle_of_largest_run({0: 40.0, 33: 41.0}, 1.0)


@pytest.mark.parametrize("raw, offset", [(1.5, 0), (1024, 0), (-1, 0), (10, 4096), (10, -1),
                                         (float("nan"), 0), (10, None)])
def test_bad_output_inputs_fail(raw, offset):
    with pytest.raises(trim.TrimError):
        trim.trimmed_code(raw, offset)


def test_ring_before_the_stop_fails():
    with pytest.raises(trim.TrimError):
        trim.ringing_amplitude(0.5, 15e6, -1e-9)
