"""The -3 dB corner of a lowpass response."""

import numpy as np


class ResponseError(ValueError):
    """A response that has no -3 dB crossing to report."""


def corner_3db(frequency, gain, reference=None):
    """First frequency where the magnitude falls 3.0103 dB below the reference.

    gain is a linear magnitude (complex values are taken by magnitude). The reference defaults
    to the lowest-frequency point. The crossing is interpolated in log frequency and dB.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise ResponseError("frequency and gain must be one-dimensional and of equal length")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ResponseError("frequency must be positive and increasing")
    if np.any(magnitude <= 0):
        raise ResponseError("gain must be non-zero")
    if reference is None:
        reference = magnitude[0]
    level = 20 * np.log10(magnitude / reference)
    target = -10 * np.log10(2)

    below = np.nonzero(level <= target)[0]
    if below.size == 0:
        raise ResponseError("the response never falls 3 dB below its reference")
    index = below[0]
    if index == 0:
        raise ResponseError("the response starts below its -3 dB level")
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    fraction = (target - level[index - 1]) / (level[index] - level[index - 1])
    return float(10 ** (low + fraction * (high - low)))
