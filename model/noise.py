"""Input-referred noise of the filter from the half-cycle charge recursion of its phasing."""

from pathlib import Path

import numpy as np

from model.ldi import BOLTZMANN, PARTS, POINTS, TERMS, Network, SampleNoise
from rakebaseband.rawfile import read_raw

BAND_LOW = 1e3
BAND_POINTS = 4000


# RECURSION
NODES = {"y2": 2, "v1": 3, "output": 4}


def responses(island, clock, frequency, node="output"):
    # island: the filter's Capacitors (c1 to cb, input and top are read)
    """Output at the end of each phase 1 for a unit of each source, by frequency.

    The unknowns are the charge that each summing-node island keeps while its OTA holds (Q1 from
    phase 1, Q2 into phase 1), OTA 2's output at the end of phase 2 (y2, which C2 samples), v1 at
    the end of phase 2 (which C3 samples) and the output at the end of phase 1 (yh):

        Q1 (1 - 1/z) + C2 y2 / z        = C1 vin - (C1 + C2 + Ct) e1 + q1
        v1 + Q1 / CA                    = h1
        (CB + C4) y2 + C3 v1 + Q2       = S2 e2 - r2
        Q2 (z - 1) - C3 v1 - C4 y2      = r2 - (C3 + C4 + Ct) e2 + s2
        yh + Q2 / CB                    = h2

    with S2 = CB + C4 + C3 + Cp + Ct. e1 and e2 are the summing-node samples at the ends of the
    integrating phases, h1 and h2 the output samples at the ends of the holding phases, q1 the
    top-plate charge into island 1 and r2, s2 that into island 2 before and after phase 2.
    `node` picks y2 or v1 in place of the output.
    """
    c = island
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / clock)
    count = z.size
    matrix = np.zeros((count, 5, 5), dtype=complex)
    matrix[:, 0, 0] = 1 - 1 / z
    matrix[:, 0, 2] = c.c2 / z
    matrix[:, 1, 3] = 1
    matrix[:, 1, 0] = 1 / c.ca
    matrix[:, 2, 2] = c.cb + c.c4
    matrix[:, 2, 3] = c.c3
    matrix[:, 2, 1] = 1
    matrix[:, 3, 1] = z - 1
    matrix[:, 3, 3] = -c.c3
    matrix[:, 3, 2] = -c.c4
    matrix[:, 4, 4] = 1
    matrix[:, 4, 1] = 1 / c.cb

    summing2 = c.cb + c.c4 + c.c3 + c.input + c.top
    sources = {
        "signal": [c.c1, 0, 0, 0, 0],
        "integrate1": [-(c.c1 + c.c2 + c.top), 0, 0, 0, 0],
        "hold1": [0, 1, 0, 0, 0],
        "integrate2": [0, 0, summing2, -(c.c3 + c.c4 + c.top), 0],
        "hold2": [0, 0, 0, 0, 1],
        "charge1": [1, 0, 0, 0, 0],
        "reset2": [0, 0, -1, 1, 0],
        "split2": [0, 0, 0, 1, 0],
    }
    names = list(sources)
    vectors = np.array([sources[name] for name in names], dtype=complex).T
    solved = np.linalg.solve(matrix, np.broadcast_to(vectors, (count, 5, len(names))))
    return {name: solved[:, NODES[node], index] for index, name in enumerate(names)}


def band_grid(clock):
    return np.geomspace(BAND_LOW, clock / 20, BAND_POINTS)


def integrate(frequency, values):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(frequency)))


def spectra(island, noise, clock, temperature, frequency, node="output"):
    """One-sided density of each term at a node (V^2/Hz), before any referral."""
    response = responses(island, clock, frequency, node)
    half = np.exp(1j * np.pi * frequency / clock)
    white = 2 / clock

    def folded(point, network):
        return network.folded * white * np.abs(response[point]) ** 2

    def band(gates, *pairs):
        # One OTA's two samples carry the same in-band noise, half a period apart.
        total = 0.0
        for first, second, first_point, second_point in pairs:
            output = (response[first_point] * first.low(frequency, gates)
                      + response[second_point] * second.low(frequency, gates) * half)
            total = total + np.abs(output) ** 2
        return total

    ota1 = (noise.integrate1, noise.hold1, "integrate1", "hold1")
    ota2 = (noise.hold2, noise.integrate2, "hold2", "integrate2")
    kt = 2 * BOLTZMANN * temperature
    return {
        "ota1_integrating": folded("integrate1", noise.integrate1),
        "ota1_holding": folded("hold1", noise.hold1),
        "ota1_band": band(False, ota1),
        "ota2_integrating": folded("integrate2", noise.integrate2),
        "ota2_holding": folded("hold2", noise.hold2),
        "ota2_band": band(False, ota2),
        "gates": band(True, ota1, ota2),
        "ktc": kt * white * (2 * (island.c1 + island.c2) * np.abs(response["charge1"]) ** 2
                             + (island.c3 + island.c4) * (np.abs(response["reset2"]) ** 2
                                                          + np.abs(response["split2"]) ** 2)),
    }


def estimate(island, noise, clock, temperature):
    """Input-referred variance of each term over the band, from the recursion."""
    frequency = band_grid(clock)
    refer = 1 / np.abs(responses(island, clock, frequency)["signal"]) ** 2
    return {term: integrate(frequency, density * refer)
            for term, density in spectra(island, noise, clock, temperature, frequency).items()}


# THE MODEL'S FIGURES
def model_terms(model, clocks=80000, settle_clocks=300, seed=5, amplitude=1e-3):
    """Input-referred variance of each term over the band, from the model's charge equations.

    Each independent part of a term drives its own record with periodic samples, and one more
    record gives the model's own gain, so the last `clocks` are the periodic steady state and
    the band sums need no window. The clock count puts bins exactly on both band edges, which
    count half, as in the estimate's integral.
    """
    generator = np.random.default_rng(seed)
    records = len(PARTS) + 1
    injection = {point: np.zeros((records, settle_clocks + clocks)) for point in POINTS}
    for index, part in enumerate(PARTS):
        draw = model.draw(clocks, generator, parts=(part,))
        for point in POINTS:
            injection[point][index] = np.concatenate([draw[point][-settle_clocks:], draw[point]])

    step = model.clock / clocks
    frequency = np.arange(clocks // 2 + 1) * step
    weight = np.clip((np.minimum(frequency + step / 2, model.clock / 20)
                      - np.maximum(frequency - step / 2, BAND_LOW)) / step, 0, 1)
    inside = weight > 0
    powers = inside[1:].astype(float)
    powers *= amplitude ** 2 / powers.sum()
    phases = generator.uniform(0, 2 * np.pi, powers.size)
    tone = np.fft.irfft(np.concatenate([[0], clocks / 2 * np.sqrt(2 * powers) * np.exp(1j * phases)]),
                        clocks)
    source = np.zeros((records, settle_clocks + clocks))
    source[-1] = np.concatenate([tone[-settle_clocks:], tone])

    output = np.fft.rfft(model.run(source, injection)[:, settle_clocks:], axis=1)
    gain = output[-1, inside] / np.fft.rfft(tone)[inside]
    referred = 2 * np.abs(output[:-1, inside]) ** 2 / clocks ** 2 / np.abs(gain) ** 2
    parts = dict(zip(PARTS, referred @ weight[inside]))
    return {term: sum(parts[part] for part in members) for term, members in TERMS.items()}


# SPECTRA FROM THE NETWORKS
NETWORKS = {"integrate1": "1i", "hold1": "1h", "integrate2": "2i", "hold2": "2h"}


def read_networks(folder, figures):
    """Each network's spectrum up to fs/2 and its folded total, as benches/noise.sp leaves them."""
    networks = {}
    for name, suffix in NETWORKS.items():
        plot = read_raw(Path(folder) / f"noise_{suffix}.raw")
        frequency = np.real(plot["frequency"])
        density = np.real(plot["onoise_spectrum"])
        gates = np.real(plot["gates"])
        if frequency.size < 2 or not np.all(np.isfinite(density)) or np.any(density <= 0):
            raise ValueError(f"noise_{suffix}.raw holds no usable spectrum")
        networks[name] = Network((figures[f"folded_{suffix}_uv"] * 1e-6) ** 2, frequency,
                                 density, gates)
    return SampleNoise(**networks)
