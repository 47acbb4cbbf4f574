import math

import numpy as np
import pytest

from sirocco import linearity
from sirocco.linearity import LinearityError

STEPS_PER_LSB = 64


def quantise(volts, transitions):
    """Codes of a quantiser whose code c starts at transitions[c - 1], in LSB."""
    return np.searchsorted(np.asarray(transitions, dtype=float), volts, side="right")


def ideal_transitions(bits=8):
    return np.arange(1, 2 ** bits, dtype=float)


def ramp(margin=4, bits=8):
    """Ramp in LSB with STEPS_PER_LSB samples a code, half a step off every transition."""
    steps = (2 ** bits + 2 * margin) * STEPS_PER_LSB
    return -margin + (np.arange(steps) + 0.5) / STEPS_PER_LSB


def sine(samples, cycles, amplitude, middle):
    return middle + amplitude * np.sin(2 * math.pi * cycles * np.arange(samples) / samples)


# RAMP

def test_ideal_ramp_has_no_error():
    result = linearity.code_density(quantise(ramp(), ideal_transitions()), "ramp")
    assert np.nanmax(np.abs(result["dnl"])) == pytest.approx(0, abs=1e-12)
    assert np.nanmax(np.abs(result["inl"])) == pytest.approx(0, abs=1e-12)
    assert result["missing_codes"] == []
    assert np.isnan(result["dnl"][0]) and np.isnan(result["dnl"][255])
    assert not np.isnan(result["dnl"][1:255]).any()


def test_double_width_code_and_its_missing_neighbour():
    transitions = ideal_transitions()
    transitions[100] = 102.0            # code 100 spans 100 to 102, code 101 nothing
    result = linearity.code_density(quantise(ramp(), transitions), "ramp")
    assert result["dnl"][100] == pytest.approx(1.0)
    assert result["dnl"][101] == pytest.approx(-1.0)
    assert result["missing_codes"] == [101]
    assert result["inl"][101] == pytest.approx(1.0)
    assert result["inl"][102] == pytest.approx(0.0, abs=1e-12)


def test_half_width_code_reads_minus_half():
    transitions = ideal_transitions()
    transitions[100] = 100.5
    result = linearity.code_density(quantise(ramp(), transitions), "ramp")
    assert result["dnl"][100] == pytest.approx(-0.5)
    assert result["dnl"][101] == pytest.approx(0.5)
    assert result["inl"][101] == pytest.approx(-0.5)
    assert result["missing_codes"] == []


def test_inl_is_endpoint_based():
    # every code 1/64 LSB too wide, a gain error that the endpoint line takes out
    transitions = 1 + np.arange(255) * (1 + 1 / STEPS_PER_LSB)
    result = linearity.code_density(quantise(ramp(margin=8), transitions), "ramp")
    assert np.nanmax(np.abs(result["dnl"])) == pytest.approx(0, abs=1e-12)
    assert np.nanmax(np.abs(result["inl"])) == pytest.approx(0, abs=1e-12)


def test_late_transition_gives_known_inl():
    transitions = ideal_transitions()
    transitions[127] = 128.5            # code 128 starts half an LSB late
    result = linearity.code_density(quantise(ramp(), transitions), "ramp")
    assert result["inl"][128] == pytest.approx(0.5)
    assert result["inl"][127] == pytest.approx(0.0, abs=1e-12)
    assert result["inl"][129] == pytest.approx(0.0, abs=1e-12)


# WORST VALUE

@pytest.mark.parametrize("values, expected", [
    ([np.nan, 0.3, -0.6, np.nan], -0.6),
    ([np.nan, -0.6, 0.3, np.nan], -0.6),
    ([np.nan, -0.3, 0.6, np.nan], 0.6),
    ([np.nan, 0.6, -0.3, np.nan], 0.6),
    ([0.1, 0.2, 0.05], 0.2),
])
def test_worst_is_largest_magnitude_with_its_sign(values, expected):
    assert linearity.worst(values) == pytest.approx(expected)


def reshape(transitions, code, error):
    """Code `code` made `error` LSB wider, the next three codes a third of that narrower."""
    shifted = np.array(transitions)
    for step in range(3):
        shifted[code + step] += error * (1 - step / 3)
    return shifted


@pytest.mark.parametrize("large_code, small_code, sign", [
    (50, 200, -1), (200, 50, -1), (50, 200, 1), (200, 50, 1)])
def test_worst_dnl_in_both_orders(large_code, small_code, sign):
    transitions = reshape(ideal_transitions(), large_code, sign * 0.75)
    transitions = reshape(transitions, small_code, -sign * 0.375)
    result = linearity.code_density(quantise(ramp(), transitions), "ramp")
    assert result["dnl"][large_code] == pytest.approx(sign * 0.75)
    assert result["dnl"][large_code + 1] == pytest.approx(-sign * 0.25)
    assert linearity.worst(result["dnl"]) == pytest.approx(sign * 0.75)


def test_worst_without_values_fails():
    with pytest.raises(LinearityError):
        linearity.worst([np.nan, np.nan])


# SINE

def sine_codes(transitions, samples=2 ** 16, cycles=4099):
    return quantise(sine(samples, cycles, 131.0, 128.0), transitions)


def test_ideal_sine_density_is_flat():
    result = linearity.code_density(sine_codes(ideal_transitions()), "sine")
    assert np.nanmax(np.abs(result["dnl"])) < 0.05
    assert np.nanmax(np.abs(result["inl"])) < 0.05
    assert result["missing_codes"] == []


def test_half_width_code_in_a_sine():
    transitions = ideal_transitions()
    transitions[20] = 20.5              # code 20, where the arcsine density is steep
    result = linearity.code_density(sine_codes(transitions), "sine")
    assert result["dnl"][20] == pytest.approx(-0.5, abs=0.05)
    assert result["dnl"][21] == pytest.approx(0.5, abs=0.05)


def test_sine_read_as_a_ramp_is_not_flat():
    result = linearity.code_density(sine_codes(ideal_transitions()), "ramp")
    assert np.nanmax(np.abs(result["dnl"])) > 1


# SNDR

@pytest.mark.parametrize("bits", [6, 8, 10, 12])
def test_ideal_quantiser_sndr(bits):
    samples, cycles = 4096, 127
    full = 2 ** (bits - 1)
    codes = np.floor(sine(samples, cycles, full * (1 - 1e-9), full)).astype(int)
    sndr = linearity.sndr_db(codes, cycles, bits)
    assert sndr == pytest.approx(6.02 * bits + 1.76, abs=0.5)


def test_sndr_follows_the_signal_level():
    samples, cycles, bits = 4096, 127, 10
    full = 2 ** (bits - 1)
    small = np.floor(sine(samples, cycles, full / 2, full)).astype(int)
    assert linearity.sndr_db(small, cycles, bits) == pytest.approx(6.02 * bits + 1.76 - 6.02, abs=0.5)


def test_sndr_counts_distortion():
    # a third harmonic 40 dB below the signal, far above the 12-bit quantisation noise
    samples, cycles, bits = 4096, 127, 12
    full = 2 ** (bits - 1)
    volts = sine(samples, cycles, 0.9 * full, full) + sine(samples, 3 * cycles, 0.009 * full, 0)
    codes = np.floor(volts).astype(int)
    assert linearity.sndr_db(codes, cycles, bits) == pytest.approx(40.0, abs=0.3)


def test_sndr_needs_the_signal_bin():
    codes = np.floor(sine(4096, 127, 127.9, 128)).astype(int)
    assert linearity.sndr_db(codes, 127) > 45
    assert linearity.sndr_db(codes, 131) < 0


# BAD RECORDS

@pytest.mark.parametrize("codes", [
    None,
    [],
    np.zeros((64, 64), dtype=int),
    np.full(8192, 1.5),
    ["12"] * 8192,
    np.concatenate((np.arange(256), [256], np.arange(256).repeat(16))),
    np.concatenate((np.arange(256), [-1], np.arange(256).repeat(16))),
    np.arange(256),
    np.arange(255).repeat(32),
    np.arange(1, 256).repeat(32),
])
def test_bad_record_fails_code_density(codes):
    with pytest.raises(LinearityError):
        linearity.code_density(codes, "ramp")


def test_unknown_shape_fails():
    with pytest.raises(LinearityError):
        linearity.code_density(np.arange(256).repeat(32), "triangle")


@pytest.mark.parametrize("codes, cycles", [
    (None, 127),
    (np.arange(128), 7),
    (np.full(4096, 3.0), 127),
    (np.arange(4096) % 256, 0),
    (np.arange(4096) % 256, 2048),
    (np.arange(4096) % 256, 12.5),
    (np.full(4096, 300), 127),
    (np.full(4096, 7), 127),
])
def test_bad_record_fails_sndr(codes, cycles):
    with pytest.raises(LinearityError):
        linearity.sndr_db(codes, cycles)
