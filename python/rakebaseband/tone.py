"""Gain, harmonic distortion and DC of a sampled tone, taken coherently."""

from dataclasses import dataclass

import numpy as np


class ToneError(ValueError):
    """Samples that cannot give a coherent tone measurement."""


@dataclass
class ToneResult:
    gain_db: float
    thd_dbc: float
    fundamental: float           # output amplitude, in the samples' unit
    reference: float             # input amplitude
    harmonics_dbc: dict          # harmonic number to level against the fundamental
    dc: float                    # mean of the output over its whole periods


def sample_at(time, values, instants):
    """Linear interpolation of a waveform at the given instants, which must lie inside it."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ToneError("time and values must be one-dimensional and of equal length")
    if np.any(np.diff(time) < 0):
        raise ToneError("time does not increase")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ToneError(
            f"instants from {instants.min():g} s to {instants.max():g} s lie outside "
            f"the waveform's {time[0]:g} s to {time[-1]:g} s")
    return np.interp(instants, time, values)


def amplitude(samples, cycles, harmonic=1):
    """Peak amplitude of one harmonic of a tone that fills exactly `cycles` periods."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    bin_index = harmonic * cycles
    if bin_index >= count / 2:
        raise ToneError(
            f"harmonic {harmonic} of {cycles} cycles lies at or above half of {count} samples")
    phase = 2 * np.pi * bin_index * np.arange(count) / count
    component = np.dot(samples, np.exp(-1j * phase))
    return 2 * abs(component) / count


def tone_gain_thd(reference, output, cycles, harmonics=range(2, 10)):
    """Gain of the fundamental from reference to output, and THD of the output.

    Both records hold the same instants and exactly `cycles` periods of the tone, so every
    harmonic falls on a bin and no window is needed.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if reference.shape != output.shape or reference.ndim != 1:
        raise ToneError("reference and output must be records of equal length")
    if cycles < 1 or int(cycles) != cycles:
        raise ToneError(f"cycles must be a whole number, not {cycles!r}")
    if reference.size < 4 * cycles:
        raise ToneError(f"{reference.size} samples are too few for {cycles} cycles")

    reference_amplitude = amplitude(reference, cycles)
    fundamental = amplitude(output, cycles)
    if reference_amplitude <= 0 or fundamental <= 0:
        raise ToneError("no tone in the record")

    levels = {}
    power = 0.0
    for harmonic in harmonics:
        level = amplitude(output, cycles, harmonic)
        levels[harmonic] = 20 * np.log10(max(level, 1e-30) / fundamental)
        power += level ** 2
    thd = 10 * np.log10(max(power, 1e-60) / fundamental ** 2)
    gain = 20 * np.log10(fundamental / reference_amplitude)
    return ToneResult(float(gain), float(thd), float(fundamental),
                      float(reference_amplitude), levels, float(np.mean(output)))
