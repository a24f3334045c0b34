import numpy as np
import pytest

from rakebaseband.tone import ToneError, amplitude, sample_at, tone_gain_thd

CYCLES = 4
COUNT = 320          # 4 periods of 250 kHz sampled at 20 MHz


def record(amplitudes, phases=None):
    index = np.arange(COUNT)
    signal = np.zeros(COUNT)
    for harmonic, level in amplitudes.items():
        phase = 0 if phases is None else phases.get(harmonic, 0)
        signal += level * np.sin(2 * np.pi * harmonic * CYCLES * index / COUNT + phase)
    return signal


def test_known_tone_gain():
    reference = record({1: 0.4})
    output = record({1: 0.4 * 10 ** (-0.25 / 20)}, {1: 1.1})
    result = tone_gain_thd(reference, output, CYCLES)
    assert result.gain_db == pytest.approx(-0.25, abs=1e-9)
    assert result.fundamental == pytest.approx(0.4 * 10 ** (-0.25 / 20), rel=1e-12)


def test_gain_sign_is_not_swapped():
    small, large = record({1: 0.2}), record({1: 0.4})
    assert tone_gain_thd(small, large, CYCLES).gain_db == pytest.approx(6.0206, abs=1e-4)
    assert tone_gain_thd(large, small, CYCLES).gain_db == pytest.approx(-6.0206, abs=1e-4)


def test_known_harmonic_level():
    output = record({1: 0.4, 3: 0.4e-3})
    result = tone_gain_thd(record({1: 0.4}), output, CYCLES)
    assert result.thd_dbc == pytest.approx(-60.0, abs=1e-6)
    assert result.harmonics_dbc[3] == pytest.approx(-60.0, abs=1e-6)
    assert result.harmonics_dbc[2] < -200


def test_harmonics_add_in_power():
    output = record({1: 1.0, 2: 1e-3, 9: 1e-3})
    result = tone_gain_thd(output, output, CYCLES)
    assert result.thd_dbc == pytest.approx(-60 + 10 * np.log10(2), abs=1e-6)
    assert result.gain_db == pytest.approx(0.0, abs=1e-12)


def test_tenth_harmonic_is_not_counted():
    output = record({1: 1.0, 10: 0.1})
    assert tone_gain_thd(output, output, CYCLES).thd_dbc < -200


def test_offset_does_not_count():
    output = record({1: 0.4}) + 0.05
    assert tone_gain_thd(record({1: 0.4}), output, CYCLES).thd_dbc < -200


def test_known_output_dc():
    for offset in (-3e-3, 2e-3):
        output = record({1: 0.4}, {1: 0.7}) + offset
        assert tone_gain_thd(record({1: 0.4}), output, CYCLES).dc == pytest.approx(offset, abs=1e-15)


def test_tone_phase_leaves_no_dc():
    for phase in (0.0, np.pi / 2):
        output = record({1: 0.4, 2: 0.01}, {1: phase, 2: phase})
        assert tone_gain_thd(record({1: 0.4}), output, CYCLES).dc == pytest.approx(0.0, abs=1e-15)


def test_amplitude_of_one_harmonic():
    assert amplitude(record({2: 0.3}), CYCLES, 2) == pytest.approx(0.3, rel=1e-12)
    assert amplitude(record({2: 0.3}), CYCLES, 1) == pytest.approx(0.0, abs=1e-12)


def test_harmonic_beyond_nyquist_is_refused():
    with pytest.raises(ToneError, match="half"):
        tone_gain_thd(record({1: 1}), record({1: 1}), CYCLES, harmonics=range(2, 41))


def test_silent_record_is_refused():
    with pytest.raises(ToneError, match="no tone"):
        tone_gain_thd(record({1: 0.4}), np.zeros(COUNT), CYCLES)


def test_unequal_records_are_refused():
    with pytest.raises(ToneError):
        tone_gain_thd(record({1: 0.4}), record({1: 0.4})[:-1], CYCLES)


def test_sample_at_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 0.0])
    np.testing.assert_allclose(sample_at(time, values, [0.5, 1.5]), [5.0, 5.0])


def test_sample_outside_is_refused():
    with pytest.raises(ToneError, match="outside"):
        sample_at([0.0, 1.0], [0.0, 1.0], [1.5])
