"""Charge-domain model of the LDI biquad, half-cycle by half-cycle."""

from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23

# The phases leave the OTAs 1.5 ns of non-overlap and one 200 ps edge of each half period.
NON_OVERLAP = 1.7e-9


@dataclass(frozen=True)
class Capacitors:
    """Per half of the differential circuit, in farads."""
    c1: float
    c2: float
    c3: float
    c4: float
    ca: float
    cb: float
    input: float = 0.0          # OTA input and wiring, each summing node
    top: float = 0.0            # wiring of the sampling branches' top plates
    load: float = 0.0           # next stage on the filter output
    cmfb_open: float = 0.0      # CMFB while its OTA integrates (Cc alone)
    cmfb_joined: float = 0.0    # CMFB while its OTA holds (Cc and Cs)


@dataclass(frozen=True)
class Ota:
    """One OTA in the filter: gain and settling."""
    gain: float = np.inf
    gm: float = np.inf                  # effective, from the integrator step
    slew_current: float = np.inf        # per side


@dataclass(frozen=True)
class Network:
    """Differential noise of the node that one OTA leaves sampled at the end of a half period."""
    folded: float               # variance above fs/2, V^2
    frequency: np.ndarray       # up to fs/2
    density: np.ndarray         # V/sqrt(Hz), every source
    gates: np.ndarray           # V/sqrt(Hz), the floating gates' pseudo-resistors alone

    def low(self, frequency, gates=False):
        """Density on another grid, log-log, and zero outside the measured span."""
        source = self.gates if gates else np.sqrt(np.maximum(self.density ** 2 - self.gates ** 2, 0))
        frequency = np.asarray(frequency, dtype=float)
        inside = (frequency >= self.frequency[0]) & (frequency <= self.frequency[-1])
        result = np.zeros(frequency.shape)
        result[inside] = np.exp(np.interp(np.log(frequency[inside]), np.log(self.frequency),
                                          np.log(np.maximum(source, 1e-30))))
        return result


@dataclass(frozen=True)
class SampleNoise:
    """Each OTA on its summing node while it integrates and on its output while it holds."""
    integrate1: Network
    hold1: Network
    integrate2: Network
    hold2: Network


# Where the samples enter the charge equations: the summing node or output at the end of each
# half period, and the kT/C charge of each pair of top plates when they leave vcmi (reset) or
# the summing node (split).
POINTS = ("integrate1", "hold1", "integrate2", "hold2", "reset1", "split1", "reset2", "split2")
TERMS = {
    "ota1_integrating": ("ota1_integrating",),
    "ota1_holding": ("ota1_holding",),
    "ota1_band": ("ota1_band",),
    "ota2_integrating": ("ota2_integrating",),
    "ota2_holding": ("ota2_holding",),
    "ota2_band": ("ota2_band",),
    "gates": ("ota1_gates", "ota2_gates"),
    "ktc": ("ktc_reset1", "ktc_split1", "ktc_reset2", "ktc_split2"),
}
PARTS = tuple(part for parts in TERMS.values() for part in parts)


# SAMPLE SEQUENCES
def multisine(powers, phases, length):
    """Sum of cosines at bins 1, 2, ... of a record of `length`, each of the given power."""
    spectrum = np.zeros(length // 2 + 1, dtype=complex)
    spectrum[1:powers.size + 1] = length / 2 * np.sqrt(2 * powers) * np.exp(1j * phases)
    return np.fft.irfft(spectrum, length)


def white(variance, clocks, generator):
    """A sequence of one sample a clock, flat from the first bin to fs/2, of the given variance."""
    bins = clocks // 2 - 1
    return multisine(np.full(bins, variance / bins), generator.uniform(0, 2 * np.pi, bins), clocks)


def coherent(first, second, clock, clocks, generator, gates=False):
    """One OTA's in-band noise at two points half a period apart, both from the same source.

    The record runs at two samples a clock, so bin k lies at k clock/clocks, and bins up to fs/2
    carry the densities that .noise gives below fs/2. The first point is sampled on even half
    periods and the second on odd ones.
    """
    length = 2 * clocks
    frequency = np.arange(1, length // 2 + 1) * clock / clocks
    step = clock / clocks
    below = frequency < clock / 2
    phases = generator.uniform(0, 2 * np.pi, frequency.size)
    records = []
    for network in (first, second):
        power = np.where(below, network.low(frequency, gates) ** 2 * step, 0.0)
        records.append(multisine(power, phases, length))
    return records[0][0::2], records[1][1::2]


@dataclass(frozen=True)
class Phase:
    """Settling of one OTA in one half period."""
    tau: float
    slew: float                 # differential, V/s


def series(first, second):
    return first * second / (first + second)


def settle(start, target, phase, time):
    """Output after `time` of a slew-limited start and a single-pole tail towards target."""
    error = target - start
    size = np.abs(error)
    if phase.tau <= 0:
        return np.broadcast_to(target, np.shape(error)).astype(float)
    linear = phase.slew * phase.tau
    slewing = np.maximum(size - linear, 0.0) / phase.slew
    remaining = np.where(slewing >= time,
                         size - phase.slew * time,
                         np.minimum(size, linear)
                         * np.exp(-np.maximum(time - slewing, 0.0) / phase.tau))
    return target - np.sign(error) * remaining


class LdiBiquad:
    """Both integrators of the filter with finite gain, settling, kT/C and OTA noise.

    Voltages and charges are differential, on the capacitors of one half, so that each equation
    reads as for one side of the circuit. Integrator 1 integrates in phase 1 and integrator 2 in
    phase 2.
    """

    def __init__(self, capacitors, ota1, ota2, clock, temperature=300.0, seed=None,
                 settle_time=None, noise=None):
        self.c = capacitors
        self.ota1 = ota1
        self.ota2 = ota2
        self.clock = clock
        self.temperature = temperature
        self.seed = seed
        self.noise = noise
        self.settle_time = settle_time if settle_time is not None else 0.5 / clock - NON_OVERLAP
        self.phases = self._phases()

    @classmethod
    def ideal(cls, capacitors, clock):
        bare = Capacitors(capacitors.c1, capacitors.c2, capacitors.c3, capacitors.c4,
                          capacitors.ca, capacitors.cb)
        return cls(bare, Ota(), Ota(), clock)

    def with_noise(self, seed):
        return LdiBiquad(self.c, self.ota1, self.ota2, self.clock, self.temperature, seed,
                         self.settle_time, self.noise)

    def without_noise(self):
        return LdiBiquad(self.c, self.ota1, self.ota2, self.clock, self.temperature, None,
                         self.settle_time, self.noise)

    # FEEDBACK FACTORS AND LOADS
    def _phases(self):
        c = self.c
        loads = {
            "integrate1": (c.ca / (c.ca + c.c1 + c.c2 + c.input + c.top),
                           series(c.ca, c.c1 + c.c2 + c.input + c.top) + c.cmfb_open),
            "hold1": (c.ca / (c.ca + c.input),
                      series(c.ca, c.input) + c.c3 + c.cmfb_joined),
            "integrate2": ((c.cb + c.c4) / (c.cb + c.c4 + c.c3 + c.input + c.top),
                           series(c.cb + c.c4, c.c3 + c.input + c.top) + c.c2 + c.load
                           + c.cmfb_open),
            "hold2": (c.cb / (c.cb + c.input),
                      series(c.cb, c.input) + c.load + c.cmfb_joined),
        }
        phases = {}
        for name, (feedback, load) in loads.items():
            ota = self.ota1 if name.endswith("1") else self.ota2
            tau = load / (feedback * ota.gm) if np.isfinite(ota.gm) else 0.0
            slew = 2 * ota.slew_current / load if load > 0 else np.inf
            phases[name] = Phase(tau, slew)
        return phases

    # NOISE SAMPLES
    def draw(self, clocks, generator, parts=None):
        """Sample sequences at every injection point for the named parts of TERMS, one record."""
        c = self.c
        parts = PARTS if parts is None else parts
        samples = {point: np.zeros(clocks) for point in POINTS}
        noise = self.noise
        kt = 2 * BOLTZMANN * self.temperature
        for part in parts:
            if part.startswith("ktc_"):
                point = part[4:]
                capacitance = c.c1 + c.c2 if point.endswith("1") else c.c3 + c.c4
                samples[point] += white(kt * capacitance, clocks, generator)
            elif noise is None:
                continue
            elif part.endswith(("_integrating", "_holding")):
                point = ("integrate" if part.endswith("_integrating") else "hold") + part[3]
                samples[point] += white(getattr(noise, point).folded, clocks, generator)
            else:
                gates = part.endswith("_gates")
                if part.startswith("ota1"):
                    integrating, holding = coherent(noise.integrate1, noise.hold1, self.clock,
                                                    clocks, generator, gates)
                    samples["integrate1"] += integrating
                    samples["hold1"] += holding
                else:
                    holding, integrating = coherent(noise.hold2, noise.integrate2, self.clock,
                                                    clocks, generator, gates)
                    samples["hold2"] += holding
                    samples["integrate2"] += integrating
        return samples

    # ONE RECORD
    def run(self, source, injection=None):
        """Filter output at the end of each phase 1, for the input at the end of each phase 1.

        source has shape (records, clocks) or (clocks,), in volts differential. injection maps
        each of POINTS to samples of the same shape. Without it, a model with a seed draws every
        term for each record, and one without a seed is quiet.
        """
        source = np.asarray(source, dtype=float)
        single = source.ndim == 1
        source = np.atleast_2d(source)
        records, clocks = source.shape
        if injection is None and self.seed is not None:
            generator = np.random.default_rng(self.seed)
            draws = [self.draw(clocks, generator) for _ in range(records)]
            injection = {point: np.array([draw[point] for draw in draws]) for point in POINTS}
        samples = {point: np.zeros((records, clocks)) for point in POINTS}
        for point, values in (injection or {}).items():
            samples[point] = np.broadcast_to(values, (records, clocks))

        c = self.c
        a1, a2 = self.ota1.gain, self.ota2.gain
        total1 = c.ca + c.input + c.c1 + c.c2 + c.top
        total2 = c.cb + c.input + c.c3 + c.c4 + c.top
        hold1 = c.ca + (c.ca + c.input) / a1
        hold2 = c.cb + (c.cb + c.input) / a2
        time = self.settle_time

        zero = np.zeros(records)
        charge1, v1 = zero.copy(), zero.copy()
        charge2, output = zero.copy(), zero.copy()
        output_sampled = zero.copy()
        top1 = zero.copy()
        record = np.empty((records, clocks))

        for clock in range(clocks):
            vin = source[:, clock]

            # PHASE 1: integrator 1 takes C1 and C2, integrator 2 holds
            # The summing-node sample moves v1 by the charge that the island keeps, and the top
            # plates take their share of it when they open.
            joined = charge1 + top1 - c.c2 * output_sampled
            target = -(joined + c.c1 * vin) / (c.ca + total1 / a1)
            v1 = settle(v1, target, self.phases["integrate1"], time)
            noise = samples["integrate1"][:, clock]
            summing = (joined + c.c1 * vin + c.ca * v1) / total1 + noise
            v1 = v1 + noise * total1 / c.ca
            charge1 = joined - c.c1 * (summing - vin) - (c.c2 + c.top) * summing \
                + samples["split1"][:, clock]

            output = settle(output, -charge2 / hold2, self.phases["hold2"], time)
            record[:, clock] = output + samples["hold2"][:, clock]
            top2 = samples["reset2"][:, clock]

            # PHASE 2: integrator 2 takes C3 and C4, integrator 1 holds
            # C2 samples the output on the edge that ends this phase, so it takes OTA 2's
            # summing-node sample as the output carries it.
            v1 = settle(v1, -charge1 / hold1, self.phases["hold1"], time)
            v1_held = v1 + samples["hold1"][:, clock]

            joined = charge2 + top2
            target = -(joined + c.c3 * v1_held) / (c.cb + c.c4 + total2 / a2)
            output = settle(output, target, self.phases["integrate2"], time)
            noise = samples["integrate2"][:, clock]
            summing = (joined + c.c3 * v1_held + (c.cb + c.c4) * output) / total2 + noise
            output = output + noise * total2 / (c.cb + c.c4)
            charge2 = joined - c.c3 * (summing - v1_held) - c.c4 * (summing - output) \
                - c.top * summing + samples["split2"][:, clock]
            output_sampled = output
            top1 = samples["reset1"][:, clock]

        return record[0] if single else record


# IDEAL RESPONSE
def ideal_response(capacitors, frequency, clock):
    """z-domain response of the capacitor ratios with infinite gain and full settling."""
    c = capacitors
    delay = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / clock)
    return c.c1 * c.c3 / (c.ca * (1 - delay) * (c.cb + c.c4 - c.cb * delay)
                          + c.c2 * c.c3 * delay)


def ideal_corner(capacitors, clock, points=200001):
    """-3 dB corner and peak of the ideal response against its DC gain, by a dense sweep."""
    frequency = np.linspace(0.0, clock / 4, points)
    level = 20 * np.log10(np.abs(ideal_response(capacitors, frequency, clock)
                                 / ideal_response(capacitors, 0.0, clock)))
    below = np.nonzero(level <= -10 * np.log10(2))[0]
    if below.size == 0:
        raise ValueError("the ideal response never falls 3 dB")
    index = below[0]
    fraction = (-10 * np.log10(2) - level[index - 1]) / (level[index] - level[index - 1])
    corner = frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1])
    return float(corner), float(level[:index].max())
