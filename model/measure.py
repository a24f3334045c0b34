"""Frequency sweep, corner and long spectrum of the filter model."""

from dataclasses import dataclass

import numpy as np

from rakebaseband.response import corner_3db

SETTLE_CLOCKS = 300
MEASURED_CLOCKS = 400


def tone_gains(model, frequencies, amplitude, settle_clocks=SETTLE_CLOCKS,
               measured_clocks=MEASURED_CLOCKS):
    """Linear gain at each frequency, one record each, by a least-squares fit of the tone.

    A linear steady state holds only the tone, so the fit needs no coherent window. A
    frequency of 0 is a DC input.
    """
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    clocks = settle_clocks + measured_clocks
    instants = np.arange(clocks) / model.clock
    source = amplitude * np.where(frequencies[:, None] > 0,
                                  np.sin(2 * np.pi * frequencies[:, None] * instants), 1.0)
    output = model.run(source)[:, settle_clocks:]
    window = instants[settle_clocks:]

    gains = np.empty(frequencies.size)
    for index, frequency in enumerate(frequencies):
        if frequency <= 0:
            gains[index] = abs(output[index].mean()) / amplitude
            continue
        phase = 2 * np.pi * frequency * window
        basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
        (sine, cosine, _), *_ = np.linalg.lstsq(basis, output[index], rcond=None)
        gains[index] = np.hypot(sine, cosine) / amplitude
    return gains


def find_corner(model, nominal, amplitude, points=40, refine_points=24):
    """-3 dB corner against the DC gain: a coarse sweep, then a fine one around its crossing."""
    reference = tone_gains(model, [0.0], amplitude)[0]
    coarse = np.geomspace(0.4 * nominal, 2.0 * nominal, points)
    estimate = corner_3db(coarse, tone_gains(model, coarse, amplitude), reference)
    fine = np.linspace(0.97 * estimate, 1.03 * estimate, refine_points)
    fine_gains = tone_gains(model, fine, amplitude)
    if 20 * np.log10(fine_gains[0] / reference) <= -10 * np.log10(2):
        return estimate, reference, coarse
    return corner_3db(fine, fine_gains, reference), reference, fine


@dataclass
class Spectrum:
    snr_db: float
    sfdr_db: float
    noise_uv: float             # output noise in the band, rms
    frequencies: np.ndarray     # bins up to fs/2
    levels_dbc: np.ndarray      # power of each bin against the tone


def long_spectrum(model, frequency, amplitude, band, clocks=16384, settle_clocks=SETTLE_CLOCKS):
    """SNR over 0 to band and SFDR over the whole Nyquist range, from a coherent record."""
    cycles = int(round(clocks * frequency / model.clock))
    cycles += 1 - cycles % 2
    tone = cycles * model.clock / clocks
    instants = np.arange(settle_clocks + clocks) / model.clock
    output = model.run(amplitude * np.sin(2 * np.pi * tone * instants))[settle_clocks:]

    power = np.abs(np.fft.rfft(output)) ** 2 * 2 / clocks ** 2
    power[0] = 0.0
    signal = power[cycles]
    band_bins = int(band * clocks / model.clock)
    noise = power[1:band_bins + 1].sum() - signal
    spurs = np.delete(power, cycles)
    frequencies = np.arange(power.size) * model.clock / clocks
    return Spectrum(float(10 * np.log10(signal / noise)),
                    float(10 * np.log10(signal / spurs.max())),
                    float(1e6 * np.sqrt(noise)),
                    frequencies, 10 * np.log10(np.maximum(power, 1e-30) / signal))
