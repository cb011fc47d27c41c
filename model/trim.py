# ============================================================================
# trim.py  Production trim of delay and offset codes
# ============================================================================
"""The tester's trim, run against any converter given as a callable, so the
channel model and the unit tests drive the same code."""

import math
import numbers
from dataclasses import dataclass, field

import numpy as np

# ----------------------------------------------------------------------------
# Macro limits
# ----------------------------------------------------------------------------
DELAY_CODES  = range(32)
RAW_FULL     = 1023
OFFSET_FULL  = 4095
QUARTERS     = 4

SAR_CLOCK    = 25e6
TANK_Q       = 10.0

# Controller states in SAR clocks for one conversion with start held high:
# idle 1, reset 8, arm 1, int_done synchroniser 2.5 on average, sample 4,
# convert 10, finish 1.
SAR_CLOCKS_PER_CONVERSION = 27.5

# int_done comes on the (N + 3)th step edge after arm (synchroniser 2,
# enable 1, N transfers), and the first edge lags arm by half a step on
# average.
STEP_CLOCKS_BEFORE_TRANSFER = 2.5


class TrimError(ValueError):
    """A converter result or a trim setting that the procedure cannot use."""


@dataclass(frozen=True)
class DelayTrim:
    code: int
    means: dict
    run: tuple
    resolution: float


@dataclass(frozen=True)
class OffsetCapture:
    offset_code: int
    mean: float
    samples: tuple
    starts: tuple = field(default=())


@dataclass(frozen=True)
class Trim:
    delay: DelayTrim
    offset: OffsetCapture


# ----------------------------------------------------------------------------
# Checks on inputs
# ----------------------------------------------------------------------------
def _raw(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{where}: converter returned {value!r}, not a number")
    number = float(value)
    if not math.isfinite(number):
        raise TrimError(f"{where}: converter returned {number}")
    if number < 0 or number > RAW_FULL:
        raise TrimError(f"{where}: raw code {number} outside 0..{RAW_FULL}")
    return number


def _whole(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        return None
    number = float(value)
    if not math.isfinite(number) or number != int(number):
        return None
    return int(number)


def _count(value, name, least):
    number = _whole(value)
    if number is None or number < least:
        raise TrimError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return number


def _delay_codes(codes):
    codes = list(codes)
    if not codes:
        raise TrimError("no delay codes to step")
    whole = [_whole(code) for code in codes]
    for code, number in zip(codes, whole):
        if number is None or number not in DELAY_CODES:
            raise TrimError(f"delay code {code!r} outside 0..31")
    codes = whole
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise TrimError("delay codes must rise strictly")
    return codes


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def conversion_time(nsteps, fsig, fsar=SAR_CLOCK):
    """Mean time of one conversion of munas_ctrl with start held high."""
    _count(nsteps, "nsteps", 1)
    if not fsig > 0 or not fsar > 0:
        raise TrimError("tone and SAR clock frequencies must be positive")
    step = 2.0 / fsig
    return SAR_CLOCKS_PER_CONVERSION / fsar + (nsteps + STEP_CLOCKS_BEFORE_TRANSFER) * step


def ringing_amplitude(vpk, fsig, t, q=TANK_Q):
    """Peak of the tank's ring t seconds after its drive stops."""
    if not fsig > 0 or not q > 0:
        raise TrimError("tone frequency and Q must be positive")
    if not t >= 0:
        raise TrimError(f"time {t} before the tone stopped")
    return vpk * math.exp(-math.pi * fsig * t / q)


# ----------------------------------------------------------------------------
# Tie rule
# ----------------------------------------------------------------------------
def middle_of_largest_run(means, resolution=1.0):
    """Delay code in the middle of the codes that share the largest output.

    A code shares the largest output when its mean is at least the largest
    mean less `resolution` (in raw LSB). Such codes that are adjacent in the
    stepped list form runs, and only runs holding a code at the largest mean
    count. The longest of those is kept, and between two of equal length the
    one at the lower codes, because the high end of the line can pass half a
    tone period, where the peak pulse ends on the fall of the square wave.
    An even run keeps the lower of its two middle codes. The line's delay is
    concave in the code, so the delay midpoint of a run lies at or below its
    code midpoint.
    """
    if isinstance(means, dict):
        codes = _delay_codes(sorted(means))
        values = [means[code] for code in codes]
    else:
        values = list(means)
        codes = list(range(len(values)))
        if not codes:
            raise TrimError("no delay codes to step")
    values = np.array([_raw(value, f"mean at code {code}") for code, value in zip(codes, values)])
    if not (math.isfinite(resolution) and resolution >= 0):
        raise TrimError(f"resolution {resolution} must be a finite value of at least 0")

    # runs near the peak
    peak = values.max()
    shares = values >= peak - resolution
    runs, current = [], []
    for index, member in enumerate(shares):
        if member:
            current.append(index)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    runs = [run for run in runs if values[run].max() == peak]

    # longest run, lowest first
    longest = max(len(run) for run in runs)
    run = next(run for run in runs if len(run) == longest)
    middle = run[(len(run) - 1) // 2]
    return codes[middle], tuple(codes[index] for index in run)


# ----------------------------------------------------------------------------
# Delay trim
# ----------------------------------------------------------------------------
def delay_trim(convert, codes=DELAY_CODES, discard=1, averages=4, resolution=1.0):
    """Steps the delay code and keeps the middle of the largest run.

    convert(code) is one conversion at that delay code, called in the
    tester's order, and the first `discard` results after each change of
    code are thrown away.
    """
    codes = _delay_codes(codes)
    discard = _count(discard, "discard", 0)
    averages = _count(averages, "averages", 1)

    means = {}
    for code in codes:
        results = [_raw(convert(code), f"delay code {code}") for _ in range(discard + averages)]
        means[code] = float(np.mean(results[discard:]))

    code, run = middle_of_largest_run(means, resolution)
    return DelayTrim(code=code, means=means, run=run, resolution=resolution)


# ----------------------------------------------------------------------------
# Offset capture
# ----------------------------------------------------------------------------
def offset_from_mean(mean):
    """Stored offset code in quarter LSB, rounded half up and clipped."""
    quarters = math.floor(QUARTERS * mean + 0.5)
    return int(min(max(quarters, 0), OFFSET_FULL))


def capture_offset(convert_offset, conversion_time, wait=2e-6, discard=1, averages=16):
    """Mean of the offset conversions after the wait and the discard.

    convert_offset(t) is one raw conversion in offset mode started t seconds
    after the tone stopped. Conversions follow each other every
    conversion_time. The mean is stored in quarter LSB with no half-LSB
    correction, because the signal conversions truncate like the offset
    conversions do and the two biases cancel.
    """
    if not (math.isfinite(wait) and wait >= 0):
        raise TrimError(f"wait {wait} must be a finite time of at least 0")
    if not (math.isfinite(conversion_time) and conversion_time > 0):
        raise TrimError(f"conversion time {conversion_time} must be positive")
    discard = _count(discard, "discard", 0)
    averages = _count(averages, "averages", 1)

    starts = [wait + index * conversion_time for index in range(discard + averages)]
    results = [_raw(convert_offset(start), f"offset conversion at {start:.3g} s") for start in starts]
    kept = tuple(results[discard:])
    mean = float(np.mean(kept))
    return OffsetCapture(offset_code=offset_from_mean(mean), mean=mean,
                         samples=kept, starts=tuple(starts[discard:]))


# ----------------------------------------------------------------------------
# Output code
# ----------------------------------------------------------------------------
def trimmed_code(raw, offset_code):
    """Output word of munas_ctrl outside offset mode, and its value in LSB."""
    whole_raw, whole_offset = _whole(raw), _whole(offset_code)
    if whole_raw is None or not 0 <= whole_raw <= RAW_FULL:
        raise TrimError(f"raw code {raw!r} is not a whole number in 0..{RAW_FULL}")
    if whole_offset is None or not 0 <= whole_offset <= OFFSET_FULL:
        raise TrimError(f"offset code {offset_code!r} is not a whole number in 0..{OFFSET_FULL}")
    word = max(QUARTERS * whole_raw - whole_offset, 0)
    return word, word / QUARTERS


# ----------------------------------------------------------------------------
# Whole procedure
# ----------------------------------------------------------------------------
def trim_channel(convert, convert_offset, conversion_time, codes=DELAY_CODES, wait=2e-6,
                 resolution=1.0):
    """Delay trim and offset capture with the tester's counts at N = 8."""
    delay = delay_trim(convert, codes=codes, discard=1, averages=4, resolution=resolution)
    offset = capture_offset(convert_offset, conversion_time, wait=wait, discard=1, averages=16)
    return Trim(delay=delay, offset=offset)
