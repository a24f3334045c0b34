import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.blocks import BlockError, array_units, compose, instance_values  # noqa: E402
from model.ldi import (POINTS, Capacitors, LdiBiquad, Network, Ota, Phase, SampleNoise,  # noqa: E402
                       ideal_response, settle)
from model.measure import find_corner, long_spectrum, tone_gains  # noqa: E402
from model.noise import estimate, model_terms, responses  # noqa: E402
from model.noise_transient import noisy_parent  # noqa: E402

UNIT = 200e-15
CLOCK = 20e6
COUNTS = dict(c1=5, c2=5, c3=7, c4=7, ca=23, cb=16)


def capacitors(**changes):
    counts = dict(COUNTS, **changes)
    return Capacitors(**{name: units * UNIT for name, units in counts.items()})


def loaded(input=900e-15, top=3e-15):
    return replace(capacitors(), input=input, top=top)


def z_corner(c1, c2, c3, c4, ca, cb, clock=CLOCK):
    """Corner of the LDI pair's transfer function, by bisection on its magnitude."""
    def level(frequency):
        delay = np.exp(-2j * np.pi * frequency / clock)
        return abs(c1 * c3 / (ca * (1 - delay) * (cb + c4 - cb * delay) + c2 * c3 * delay))

    low, high = 1.0, clock / 4
    for _ in range(60):
        middle = (low + high) / 2
        if level(middle) > level(0.0) / np.sqrt(2):
            low = middle
        else:
            high = middle
    return low


# IDEAL PAIR
@pytest.mark.parametrize("changes", [{}, {"c4": 8}, {"ca": 24}, {"ca": 16, "cb": 23}])
def test_ideal_pair_gives_the_z_domain_corner(changes):
    counts = dict(COUNTS, **changes)
    model = LdiBiquad.ideal(capacitors(**changes), CLOCK)
    corner, reference, _ = find_corner(model, CLOCK / 20, 0.4)
    assert reference == pytest.approx(counts["c1"] / counts["c2"], rel=1e-9)
    assert corner == pytest.approx(z_corner(**counts), rel=2e-4)


def test_ideal_corner_moves_with_one_unit_of_damping():
    nominal = find_corner(LdiBiquad.ideal(capacitors(), CLOCK), CLOCK / 20, 0.4)[0]
    heavier = find_corner(LdiBiquad.ideal(capacitors(c4=8), CLOCK), CLOCK / 20, 0.4)[0]
    assert heavier / nominal == pytest.approx(0.882, abs=0.005)


# FINITE GAIN
def ldi_dc_gain(gain, c1, c2, c3, c4, **_):
    # Both summing nodes sit at -V/A, so each integrator keeps a charge error.
    return c1 / (c2 + (c1 + c2) * (c4 * gain + c3 + c4) / (gain ** 2 * c3))


@pytest.mark.parametrize("gain", [30.0, 300.0])
def test_finite_gain_lowers_the_passband_gain_as_the_ldi_equations_give(gain):
    c = Capacitors(**{name: units * UNIT for name, units in COUNTS.items()}, input=900e-15)
    ota = Ota(gain=gain)
    model = LdiBiquad(c, ota, ota, CLOCK)
    measured = tone_gains(model, [0.0], 0.4)[0]
    expected = ldi_dc_gain(gain, **COUNTS)
    assert measured == pytest.approx(expected, rel=1e-6)
    assert 20 * np.log10(measured) < -0.01


def test_lower_gain_loses_more():
    c = capacitors()
    low = tone_gains(LdiBiquad(c, Ota(gain=50.0), Ota(gain=50.0), CLOCK), [CLOCK / 80], 0.4)
    high = tone_gains(LdiBiquad(c, Ota(gain=500.0), Ota(gain=500.0), CLOCK), [CLOCK / 80], 0.4)
    assert low[0] < high[0]


# SLEW
def test_settle_slews_then_decays():
    phase = Phase(tau=1e-9, slew=1e8)
    assert settle(0.0, 1.0, phase, 5e-9) == pytest.approx(0.5)
    assert settle(0.0, -1.0, phase, 5e-9) == pytest.approx(-0.5)
    # 0.05 V is under slew times tau (0.1 V), so the error decays from the start.
    assert settle(0.0, 0.05, phase, 2e-9) == pytest.approx(0.05 * (1 - np.exp(-2)))
    # 0.3 V slews for 2 ns down to 0.1 V of error, then decays for 3 ns.
    assert settle(0.0, 0.3, phase, 5e-9) == pytest.approx(0.3 - 0.1 * np.exp(-3))


def test_known_slew_limit_shows_in_a_step():
    c = Capacitors(**{name: units * UNIT for name, units in COUNTS.items()}, load=1e-12)
    current = 0.5e-6
    slow = Ota(gm=1.0, slew_current=current)
    model = LdiBiquad(c, Ota(), slow, CLOCK)
    output = model.run(np.full(4, 0.8))

    # Integrator 2 slews through its phase 2, with C3 from v1, CB and C4 in feedback and C2 and
    # the load on its output, then through phase 1 with the load alone, and stays short of the
    # 53 mV that the ideal pair reaches.
    integrating = (c.cb + c.c4) * c.c3 / (c.cb + c.c4 + c.c3) + c.c2 + c.load
    expected = 2 * current * model.settle_time * (1 / integrating + 1 / c.load)
    assert output[0] == 0.0
    assert abs(output[1]) == pytest.approx(expected, rel=1e-3)
    ideal = LdiBiquad.ideal(c, CLOCK).run(np.full(4, 0.8))
    assert abs(output[1]) < 0.6 * abs(ideal[1])


# NOISE
def flat_network(rms, density, corner=1e5):
    """A network whose samples fold `rms` and whose in-band density has a flicker corner."""
    frequency = np.geomspace(1e3, CLOCK / 2, 120)
    shape = density * np.sqrt(1 + corner / frequency)
    return Network(rms ** 2, frequency, shape, 0.1 * shape)


def sample_noise():
    return SampleNoise(flat_network(70e-6, 3.5e-9), flat_network(90e-6, 4.2e-9),
                       flat_network(50e-6, 3.5e-9), flat_network(100e-6, 4.3e-9))


def noisy_model(seed):
    ota = Ota(gain=3000.0)
    return LdiBiquad(loaded(), ota, ota, CLOCK, temperature=300.0,
                     seed=seed, noise=sample_noise())


def test_fixed_seed_gives_the_same_noise_record_twice():
    first = noisy_model(7).run(np.zeros(500))
    second = noisy_model(7).run(np.zeros(500))
    other = noisy_model(8).run(np.zeros(500))
    assert np.array_equal(first, second)
    assert np.std(first) > 1e-6
    assert not np.array_equal(first, other)


def test_quiet_model_has_no_noise():
    model = noisy_model(7).without_noise()
    assert np.array_equal(model.run(np.zeros(100)), np.zeros(100))


def test_spectrum_sees_the_noise_and_the_tone():
    spectrum = long_spectrum(noisy_model(3), CLOCK / 80, 0.4, CLOCK / 20, clocks=4096)
    assert 40 < spectrum.snr_db < 100
    assert 10 < spectrum.noise_uv < 1000


class WhiteRecord:
    """Stands in for the model: the source plus white noise of a known rms."""

    def __init__(self, rms, seed=11):
        self.clock = CLOCK
        self.rms = rms
        self.seed = seed

    def run(self, source):
        return source + self.rms * np.random.default_rng(self.seed).standard_normal(source.size)


def test_spectrum_reads_a_white_record_of_known_rms():
    band = CLOCK / 20
    spectrum = long_spectrum(WhiteRecord(100e-6), CLOCK / 80, 0.4, band, clocks=65536)
    expected = 100 * np.sqrt(band / (CLOCK / 2))
    assert spectrum.noise_uv == pytest.approx(expected, rel=0.02)


def test_spectrum_of_twice_the_rms_reads_twice_as_much():
    band = CLOCK / 20
    single = long_spectrum(WhiteRecord(100e-6), CLOCK / 80, 0.4, band, clocks=16384)
    double = long_spectrum(WhiteRecord(200e-6), CLOCK / 80, 0.4, band, clocks=16384)
    assert double.noise_uv == pytest.approx(2 * single.noise_uv, rel=1e-6)


# NOISE RECURSION
def island(**changes):
    return replace(capacitors(), **dict(dict(input=900e-15, top=3e-15), **changes))


def test_recursion_gives_the_filter_one_clock_late():
    frequency = np.geomspace(1e3, CLOCK / 4, 50)
    delay = np.exp(-2j * np.pi * frequency / CLOCK)
    response = responses(island(), CLOCK, frequency)["signal"]
    assert np.allclose(response, ideal_response(capacitors(), frequency, CLOCK) * delay, rtol=1e-9)


def test_slow_summing_node_noise_of_ota_1_refers_by_its_sampling_branches():
    # The summing node does not move between phases, so Cp takes no charge.
    c = island()
    response = responses(c, CLOCK, np.array([1.0]))
    referral = abs(response["integrate1"][0] / response["signal"][0])
    assert referral == pytest.approx((c.c1 + c.c2 + c.top) / c.c1, rel=1e-6)


def test_hold_sample_of_ota_2_reaches_the_output_alone():
    response = responses(island(), CLOCK, np.geomspace(1e3, CLOCK / 2, 20))
    assert np.allclose(response["hold2"], 1.0)
    model = LdiBiquad(loaded(top=0.0), Ota(), Ota(), CLOCK)
    samples = np.random.default_rng(4).normal(0, 1e-4, 200)
    output = model.run(np.zeros(200), {"hold2": samples})
    assert np.allclose(output, samples, rtol=0, atol=1e-15)


def test_model_injects_the_samples_of_the_recursion():
    noise = sample_noise()
    c = loaded()
    terms = estimate(island(), noise, CLOCK, 300.0)
    modelled = model_terms(LdiBiquad(c, Ota(), Ota(), CLOCK, 300.0, noise=noise), clocks=20000)
    for term, variance in terms.items():
        assert 10 * np.log10(modelled[term] / variance) == pytest.approx(0, abs=0.05), term


def test_every_point_takes_samples():
    model = LdiBiquad(loaded(), Ota(), Ota(), CLOCK)
    quiet = model.run(np.zeros(300))
    for point in POINTS:
        samples = np.zeros(300)
        samples[100] = 1e-3 if point.startswith(("integrate", "hold")) else 1e-15
        assert not np.array_equal(model.run(np.zeros(300), {point: samples}), quiet), point


# NOISE TRANSIENT
def test_noise_sources_go_in_series_with_each_ota_input():
    text = (ROOT / "cells" / "biquad.spice").read_text()
    noisy = noisy_parent(text, {"xota1": 1e-4, "xota2": 2e-4})
    lines = noisy.splitlines()
    assert "Xota1 vdd vss xota1_gate sum1p" in noisy
    assert any(line.startswith("Vxota1_noise xota1_gate sum1n dc 0 trrandom(2 ") for line in lines)
    assert any(line.startswith("Vxota2_noise xota2_gate sum2n dc 0 trrandom(2 ") for line in lines)
    assert len(lines) == len(text.splitlines()) + 2


def test_noise_source_for_a_missing_ota_fails():
    with pytest.raises(BlockError):
        noisy_parent(".subckt biquad a b\n.ends\n", {"xota1": 1e-4})


# NETLIST COUNTS
def test_array_units_read_the_typed_out_netlist():
    units, geometry = array_units()
    assert units == {f"cap_{name}": count for name, count in COUNTS.items()}
    assert geometry == ("w=10", "l=10")


def test_array_with_a_multiplier_fails(tmp_path):
    garbled = tmp_path / "arrays.spice"
    garbled.write_text(".subckt cap_c1 a b\nXU1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5\n.ends\n")
    with pytest.raises(BlockError):
        array_units(garbled)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        array_units(tmp_path / "none.spice")


def test_missing_instance_fails():
    with pytest.raises(BlockError):
        instance_values(ROOT / "benches" / "integrator.inc", ["XCSP", "XNONE"])


def test_netlist_without_the_blocks_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b\n.ends\n")
    with pytest.raises(BlockError):
        compose("benches/model_step.sp", tmp_path / "header.spice", netlist)
