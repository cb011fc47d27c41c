# ============================================================================
# adc.py  CDAC and comparator of the hold phase
# ============================================================================
"""Equations of the top-plate-sampled CDAC and the StrongARM comparator.

Capacitances are in units of the nominal unit Cu. While sample is high the
top plate tracks vout with bits 5 and 3 on vref and the rest on vss. After
it opens, charge conservation puts the top plate at

    vtop = vout + (S - P) * vref / (total + ctop)

for the kept and trial bits S, where P is the drawn weight of bits 5 and 3.
The SAR keeps a trial bit while vtop stays at or below the comparator's
threshold vref + offset, which is S <= level(vout)."""

from dataclasses import dataclass

import numpy as np

PEDESTAL = 40
BITS = 10
PEDESTAL_BITS = (5, 3)
FULL_SCALE = 1 << BITS
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


# ----------------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Cdac:
    """Bit weights (LSB first), the whole array with its terminating unit,
    the top-plate parasitic and the reference."""

    weights: np.ndarray
    total: float = float(FULL_SCALE)
    ctop: float = 0.0
    vref: float = 1.0

    def __post_init__(self):
        try:
            weights = np.array(self.weights, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("CDAC weights must be numbers") from None
        if weights.shape != (BITS,):
            raise ValueError(f"CDAC needs {BITS} bit weights, got shape {weights.shape}")
        if not np.all(np.isfinite(weights)) or not np.all(weights > 0):
            raise ValueError("every CDAC weight must be finite and positive")
        for name in ("total", "ctop", "vref"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError(f"CDAC {name} must be finite")
        if not self.vref > 0:
            raise ValueError("vref must be positive")
        if not self.total > 0 or not self.total + self.ctop > 0:
            raise ValueError("the top plate capacitance must be positive")
        weights.setflags(write=False)
        object.__setattr__(self, "weights", weights)
        object.__setattr__(self, "total", float(self.total))
        object.__setattr__(self, "ctop", float(self.ctop))
        object.__setattr__(self, "vref", float(self.vref))

    @classmethod
    def nominal(cls, ctop=0.0, vref=1.0):
        return cls(weights=2.0 ** np.arange(BITS), ctop=ctop, vref=vref)

    @classmethod
    def from_errors(cls, errors_pct, ctop, vref=1.0):
        """Array from each bit's weight error in percent (LSB first), as the
        CDAC mismatch bench prints them."""
        errors = np.array(errors_pct, dtype=float)
        if errors.shape != (BITS,):
            raise ValueError(f"CDAC needs {BITS} weight errors, got shape {errors.shape}")
        return cls(weights=2.0 ** np.arange(BITS) * (1.0 + errors / 100.0), ctop=ctop, vref=vref)

    @property
    def pedestal(self):
        return float(sum(self.weights[bit] for bit in PEDESTAL_BITS))

    def lsb(self):
        return self.vref / (self.total + self.ctop)


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------
def _finite(name, value):
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite")
    return array


def level(vout, cdac, comparator_offset=0.0):
    """Continuous raw-code level that the SAR truncates, in units of Cu.

    comparator_offset is the comparator's threshold on the top plate less
    vref (inp - inn where the decision changes, volts). A positive offset
    reads as a larger code."""
    vout = _finite("vout", vout)
    offset = _finite("comparator_offset", comparator_offset)
    value = cdac.pedestal + (cdac.vref + offset - vout) / cdac.lsb()
    return value if value.ndim else float(value)


def sar_convert(vout, cdac, comparator_offset=0.0, noise_rms=0.0, rng=None):
    """Raw codes of the SAR, MSB first, with a fresh input-referred
    comparator noise draw (volts rms) at every trial."""
    threshold = np.atleast_1d(level(vout, cdac, comparator_offset))
    noise_rms = float(_finite("noise_rms", noise_rms))
    if noise_rms < 0:
        raise ValueError("noise_rms must not be negative")
    if noise_rms > 0 and not isinstance(rng, np.random.Generator):
        raise ValueError("comparator noise needs a numpy Generator")
    noise_units = noise_rms / cdac.lsb()

    kept = np.zeros(threshold.shape)
    code = np.zeros(threshold.shape, dtype=np.int64)
    for bit in range(BITS - 1, -1, -1):
        trial = kept + cdac.weights[bit]
        decision = threshold
        if noise_units > 0:
            decision = threshold + noise_units * rng.standard_normal(threshold.shape)
        keep = trial <= decision
        kept = np.where(keep, trial, kept)
        code |= keep.astype(np.int64) << bit
    return code if np.ndim(vout) else code.reshape(())


def transitions(cdac):
    """Level at which each code 0 to 1023 begins, without noise."""
    codes = np.arange(FULL_SCALE)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return bits @ cdac.weights


def dnl(cdac):
    """DNL of codes 1 to 1022 in LSB of the mean switched unit."""
    widths = np.diff(transitions(cdac))[1:]
    unit = cdac.weights.sum() / (FULL_SCALE - 1)
    return widths / unit - 1.0


# ----------------------------------------------------------------------------
# Effective bits
# ----------------------------------------------------------------------------
def sampled_noise(capacitance, temperature):
    """kT/C of the top plate (volts rms) for CAPACITANCE in farads at
    TEMPERATURE in degrees Celsius."""
    capacitance = float(_finite("capacitance", capacitance))
    kelvin = float(_finite("temperature", temperature)) + ZERO_CELSIUS
    if not capacitance > 0 or not kelvin > 0:
        raise ValueError("capacitance and absolute temperature must be positive")
    return float(np.sqrt(BOLTZMANN * kelvin / capacitance))


def sine_residual(codes, phase):
    """Codes less their least-squares sine of known phase and offset."""
    basis = np.column_stack((np.sin(phase), np.cos(phase), np.ones_like(phase)))
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    return codes - basis @ fit


def enob(cdac, noise_rms, rng, capacitance=None, temperature=27.0, comparator_offset=0.0,
         samples=16384, cycles=1021, span=0.9):
    """Effective bits of the CDAC and comparator alone.

    A coherent sine over SPAN of the code range, centred on mid-scale, is
    converted with comparator noise at every trial and, when CAPACITANCE
    (the whole top plate, farads) is given, the kT/C sampled at TEMPERATURE.
    The rms error after a three-parameter sine fit is taken against the
    full-scale range, ENOB = 10 - log2(rms * sqrt(12))."""
    if not isinstance(rng, np.random.Generator):
        raise ValueError("enob needs a numpy Generator")
    if not 0 < span < 1:
        raise ValueError("span must lie between 0 and 1")
    if samples < 64 or np.gcd(int(samples), int(cycles)) != 1:
        raise ValueError("samples and cycles must be coprime, at least 64 samples")

    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples
    target = FULL_SCALE / 2 + span * FULL_SCALE / 2 * np.sin(phase)
    vout = cdac.vref - (target - cdac.pedestal) * cdac.lsb()
    if capacitance is not None:
        vout = vout + sampled_noise(capacitance, temperature) * rng.standard_normal(samples)

    codes = sar_convert(vout, cdac, comparator_offset, noise_rms, rng).astype(float)
    if codes.min() == 0 or codes.max() == FULL_SCALE - 1:
        raise ValueError("the test sine clipped, lower the span")
    error = sine_residual(codes, phase)
    rms = float(np.sqrt(np.mean(error ** 2)))
    return BITS - float(np.log2(rms * np.sqrt(12.0)))
