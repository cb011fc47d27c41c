# ============================================================================
# channel.py  Munas channel model, errors and noise
# ============================================================================
"""Conversion of a tone amplitude into a raw and an output code, written as
the channel's equations. Every parameter is a figure of a block run at one
corner, gathered in a Channel.

A step samples X at the peak and at the trough and moves vout by

    dvout = -G * (dX + x_int)                      dX = g * Vpk * (cos(w ep) + cos(w et)) + s * d

where g is the sample gain k (1 + s/2) with the samplers' tracking and
proportional injection in it, ep and et the peak and trough edge errors,
d the offset of X from vref, G the per-step gain Cs/Ci with the OTA's finite
gain and settling, and x_int the integrator offset referred to X. N steps
into N units of Ci give vout = vref - N G (dX + x_int), the mean of N steps.
The CDAC and comparator then truncate the level of model.adc, and the output
is the raw code in quarter LSBs less the stored offset code, clipped at 0."""

from dataclasses import dataclass, replace

import numpy as np
from scipy.stats import norm

from model import adc

BOLTZMANN = 1.380649e-23
OUTPUT_MAX = 4095


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class FrontEnd:
    """Sampling path at one tone frequency. The edge errors are those of
    TRIM_CODE, and LINE_LSB moves both by one delay code."""
    fsig: float
    sample_gain: float
    edge_peak: float
    edge_trough: float
    trim_code: int
    line_lsb: float
    x_offset: float = 0.0
    s: float = 0.055
    cs: float = 0.5e-12

    def edges(self, code=None):
        """Peak and trough edge errors (s) at a delay code."""
        shift = 0.0 if code is None else (code - self.trim_code) * self.line_lsb
        return self.edge_peak + shift, self.edge_trough + shift


@dataclass(frozen=True)
class Integrator:
    """Per-step gain and X-referred offset at N steps, and the .noise
    estimate of the held output that one CDAC sample sees."""
    gain: float
    nsteps: int
    offset_x: float = 0.0
    hold_noise: float = 0.0


@dataclass(frozen=True)
class BackEnd:
    """CDAC and comparator. OFFSET holds the comparator and the top-plate
    switch's injection, input referred, positive reading as a larger code."""
    cdac: adc.Cdac
    offset: float = 0.0
    noise: float = 0.0


@dataclass(frozen=True)
class Channel:
    front: FrontEnd
    integrator: Integrator
    back: BackEnd
    vref: float = 1.0
    temperature: float = 27.0

    @property
    def nsteps(self):
        return self.integrator.nsteps

    def with_code(self, code):
        """The same channel with its edges moved to another delay code."""
        peak, trough = self.front.edges(code)
        front = replace(self.front, edge_peak=peak, edge_trough=trough, trim_code=code)
        return replace(self, front=front)


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------
def ideal_code(vpk, vref=1.0):
    return 1024.0 * vpk / vref


def edge_factor(fsig, edge):
    """Share of the peak that a sample EDGE seconds off it holds."""
    return np.cos(2.0 * np.pi * fsig * edge)


def held_difference(vpk, channel, code=None):
    """Peak-to-trough difference of X that the samplers hold (V)."""
    front = channel.front
    peak, trough = front.edges(code)
    return (front.sample_gain * vpk * (edge_factor(front.fsig, peak) + edge_factor(front.fsig, trough))
            + front.s * front.x_offset)


def integrator_output(difference, channel):
    """vout after N steps whose mean held difference is DIFFERENCE."""
    integrator = channel.integrator
    return channel.vref - integrator.nsteps * integrator.gain * (difference + integrator.offset_x)


def raw_level(vpk, channel, code=None):
    """Noiseless level of the raw code before the SAR truncates it."""
    vout = integrator_output(held_difference(vpk, channel, code), channel)
    return adc.level(vout, channel.back.cdac, channel.back.offset)


def sample_noise(channel):
    """rms noise of the held difference from the samplers' kT/C: two
    samples a step, averaged over N steps."""
    kelvin = channel.temperature + 273.15
    per_sample = np.sqrt(BOLTZMANN * kelvin / channel.front.cs)
    return np.sqrt(2.0 / channel.nsteps) * per_sample


def output_noise(channel):
    """rms noise of the held vout that the CDAC samples, sampler and OTA
    terms together (the comparator's own noise is drawn at every trial)."""
    integrator = channel.integrator
    sampled = integrator.nsteps * integrator.gain * sample_noise(channel)
    return float(np.hypot(sampled, integrator.hold_noise))


def convert(vpk, channel, code=None, rng=None, count=1):
    """COUNT raw codes of conversions of a tone of VPK at delay CODE. With
    RNG every noise term is drawn, without it the conversion is noiseless."""
    vout = np.full(count, integrator_output(held_difference(vpk, channel, code), channel))
    noise = 0.0
    if rng is not None:
        vout = vout + rng.normal(0.0, output_noise(channel), count)
        noise = channel.back.noise
    return adc.sar_convert(vout, channel.back.cdac, channel.back.offset,
                           noise_rms=noise, rng=rng if noise > 0 else None)


def conversion_noise(channel):
    """rms noise of the raw level in LSB, the held vout and the
    comparator's input taken as one Gaussian term."""
    return float(np.hypot(output_noise(channel), channel.back.noise) / channel.back.cdac.lsb())


def expected_raw(vpk, channel, code=None):
    """Mean raw code of noisy truncating conversions: the level spread by
    the conversion noise, each code weighted by its share of the Gaussian."""
    level = raw_level(vpk, channel, code)
    sigma = conversion_noise(channel)
    if sigma == 0.0:
        return float(np.floor(level))
    codes = np.arange(np.floor(level - 8.0 * sigma) - 1, np.ceil(level + 8.0 * sigma) + 2)
    shares = norm.cdf((codes + 1.0 - level) / sigma) - norm.cdf((codes - level) / sigma)
    return float(np.sum(codes * shares) / np.sum(shares))


def output_code(raw, offset_code):
    """Output word in quarter LSBs as the logic forms it, and in LSB."""
    word = np.clip(4 * np.asarray(raw, dtype=np.int64) - int(offset_code), 0, OUTPUT_MAX)
    return word, word / 4.0


def error_pct(code, vpk, vref=1.0):
    ideal = ideal_code(vpk, vref)
    return 100.0 * (np.asarray(code, dtype=float) - ideal) / ideal


def channel_gain(channel):
    """End-to-end gain against the ideal code, at zero edge error."""
    front, integrator, cdac = channel.front, channel.integrator, channel.back.cdac
    return (2.0 * front.sample_gain * integrator.nsteps * integrator.gain
            * (cdac.total + cdac.ctop) / 1024.0)
