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
    input: float = 0.0          # OTA input, each summing node
    load: float = 0.0           # next stage on the filter output
    cmfb_open: float = 0.0      # CMFB while its OTA integrates (Cc alone)
    cmfb_joined: float = 0.0    # CMFB while its OTA holds (Cc and Cs)


@dataclass(frozen=True)
class Ota:
    """One OTA in the filter: gain, settling and the noise that each sample captures."""
    gain: float = np.inf
    gm: float = np.inf                  # effective, from the integrator step
    slew_current: float = np.inf        # per side
    noise_v2: float = 0.0               # differential summing-node variance per sample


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
                 settle_time=None):
        self.c = capacitors
        self.ota1 = ota1
        self.ota2 = ota2
        self.clock = clock
        self.temperature = temperature
        self.seed = seed
        self.settle_time = settle_time if settle_time is not None else 0.5 / clock - NON_OVERLAP
        self.phases = self._phases()

    @classmethod
    def ideal(cls, capacitors, clock):
        bare = Capacitors(capacitors.c1, capacitors.c2, capacitors.c3, capacitors.c4,
                          capacitors.ca, capacitors.cb)
        return cls(bare, Ota(), Ota(), clock)

    def with_noise(self, seed):
        return LdiBiquad(self.c, self.ota1, self.ota2, self.clock, self.temperature, seed,
                         self.settle_time)

    def without_noise(self):
        quiet1 = replace(self.ota1, noise_v2=0.0)
        quiet2 = replace(self.ota2, noise_v2=0.0)
        return LdiBiquad(self.c, quiet1, quiet2, self.clock, self.temperature, None,
                         self.settle_time)

    # FEEDBACK FACTORS AND LOADS
    def _phases(self):
        c = self.c
        loads = {
            "integrate1": (c.ca / (c.ca + c.c1 + c.c2 + c.input),
                           series(c.ca, c.c1 + c.c2 + c.input) + c.cmfb_open),
            "hold1": (c.ca / (c.ca + c.input),
                      series(c.ca, c.input) + c.c3 + c.cmfb_joined),
            "integrate2": ((c.cb + c.c4) / (c.cb + c.c4 + c.c3 + c.input),
                           series(c.cb + c.c4, c.c3 + c.input) + c.c2 + c.load + c.cmfb_open),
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

    # ONE RECORD
    def run(self, source):
        """Filter output at the end of each phase 1, for the input at the end of each phase 1.

        source has shape (records, clocks) or (clocks,), in volts differential.
        """
        source = np.asarray(source, dtype=float)
        single = source.ndim == 1
        source = np.atleast_2d(source)
        records, clocks = source.shape
        c = self.c
        a1, a2 = self.ota1.gain, self.ota2.gain
        generator = np.random.default_rng(self.seed) if self.seed is not None else None

        def ktc(capacitor):
            if generator is None:
                return 0.0
            return generator.normal(0.0, np.sqrt(2 * BOLTZMANN * self.temperature * capacitor),
                                    records)

        def ota_noise(ota):
            if generator is None or ota.noise_v2 <= 0:
                return 0.0
            return generator.normal(0.0, np.sqrt(ota.noise_v2), records)

        total1 = c.ca + c.input + c.c1 + c.c2
        total2 = c.cb + c.input + c.c3 + c.c4
        hold1 = c.ca + (c.ca + c.input) / a1
        hold2 = c.cb + (c.cb + c.input) / a2
        time = self.settle_time

        zero = np.zeros(records)
        charge1, v1 = zero.copy(), zero.copy()
        charge2, output = zero.copy(), zero.copy()
        output_sampled = zero.copy()
        top1 = ktc(c.c1) + ktc(c.c2)
        record = np.empty((records, clocks))

        for clock in range(clocks):
            vin = source[:, clock]

            # PHASE 1: integrator 1 takes C1 and C2, integrator 2 holds
            joined = charge1 + top1 - c.c2 * output_sampled
            target = -(joined + c.c1 * vin) / (c.ca + total1 / a1)
            v1 = settle(v1, target, self.phases["integrate1"], time)
            summing = (joined + c.c1 * vin + c.ca * v1) / total1 + ota_noise(self.ota1)
            charge1 = joined - c.c1 * (summing - vin) - c.c2 * summing + ktc(c.c1) + ktc(c.c2)

            output = settle(output, -charge2 / hold2, self.phases["hold2"], time)
            record[:, clock] = output
            top2 = ktc(c.c3) + ktc(c.c4)

            # PHASE 2: integrator 2 takes C3 and C4, integrator 1 holds
            v1 = settle(v1, -charge1 / hold1, self.phases["hold1"], time)
            # .noise gives OTA 1 only in its integrating network, so its noise while it holds
            # is drawn with the same variance and reaches v1 through CA alone.
            v1_held = v1 + ota_noise(self.ota1) * (c.ca + c.input) / c.ca

            joined = charge2 + top2
            target = -(joined + c.c3 * v1_held) / (c.cb + c.c4 + total2 / a2)
            output = settle(output, target, self.phases["integrate2"], time)
            summing = (joined + c.c3 * v1_held + (c.cb + c.c4) * output) / total2 \
                + ota_noise(self.ota2)
            charge2 = joined - c.c3 * (summing - v1_held) - c.c4 * (summing - output) \
                + ktc(c.c3) + ktc(c.c4)
            output_sampled = output
            top1 = ktc(c.c1) + ktc(c.c2)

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
