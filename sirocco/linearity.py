import math

import numpy as np

BITS = 8
MIN_HITS_PER_CODE = 16
MIN_SPECTRUM_SAMPLES = 256


class LinearityError(Exception):
    """A record that gives no linearity figure."""


# RECORDS

def record(codes, bits=BITS):
    """Codes as a one-dimensional integer array, checked against the code range."""
    if codes is None:
        raise LinearityError("no record")
    try:
        values = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise LinearityError(f"record is not an array of codes: {error}") from None
    if values.ndim != 1 or values.size == 0:
        raise LinearityError("record is empty or not one-dimensional")
    if values.dtype.kind not in "iu":
        raise LinearityError(f"codes must be integers, the record holds {values.dtype}")
    if values.min() < 0 or values.max() > 2 ** bits - 1:
        raise LinearityError(f"a code lies outside 0..{2 ** bits - 1}")
    return values.astype(np.int64)


def histogram(codes, bits=BITS):
    values = record(codes, bits)
    needed = MIN_HITS_PER_CODE * 2 ** bits
    if values.size < needed:
        raise LinearityError(f"{values.size} codes, a histogram needs {needed}")
    counts = np.bincount(values, minlength=2 ** bits)
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the record does not reach both end codes")
    return counts


# CODE DENSITY

def transitions(counts, shape):
    """Transition levels T[c] into codes c = 1..top, in arbitrary units.

    Both end codes take the overflow, so the levels come from the share of samples
    below each transition: that share itself for a ramp, and through the arcsine
    distribution for a sine, whose amplitude and offset drop out once the widths
    are normalised.
    """
    below = np.cumsum(counts)[:-1] / counts.sum()
    if shape == "ramp":
        return below
    if shape == "sine":
        return -np.cos(math.pi * below)
    raise LinearityError(f"unknown record shape {shape!r}")


def code_density(codes, shape="ramp", bits=BITS):
    """DNL, endpoint INL and missing codes of a ramp or sine that runs past both ends.

    dnl[c] is the width of code c in LSB less one, for the inner codes 1..top - 1.
    inl[c] is the error of the transition into code c, for c = 1..top, with the line
    drawn through the first and last transitions. Entries that are not defined hold NaN.
    """
    counts = histogram(codes, bits)
    levels = transitions(counts, shape)
    widths = np.diff(levels)
    mean_width = (levels[-1] - levels[0]) / len(widths)
    if not mean_width > 0:
        raise LinearityError("the record has no spread between its end transitions")

    dnl = np.full(2 ** bits, np.nan)
    dnl[1:-1] = widths / mean_width - 1
    inl = np.full(2 ** bits, np.nan)
    inl[1] = 0.0
    inl[2:] = np.cumsum(dnl[1:-1])
    missing = [int(code) for code in np.nonzero(counts[1:-1] == 0)[0] + 1]
    return {"dnl": dnl, "inl": inl, "missing_codes": missing}


def worst(values):
    """The entry of largest magnitude, with its sign; NaN entries are skipped."""
    values = np.asarray(values, dtype=float)
    defined = values[~np.isnan(values)]
    if defined.size == 0:
        raise LinearityError("no defined value")
    return float(defined[np.argmax(np.abs(defined))])


# SPECTRUM

def sndr_db(codes, cycles, bits=BITS):
    """SNDR of a coherent sine of `cycles` periods in the record, without a window.

    The signal is its one bin, DC is left out, and every other bin up to Nyquist is
    noise and distortion.
    """
    values = record(codes, bits)
    samples = values.size
    if samples < MIN_SPECTRUM_SAMPLES:
        raise LinearityError(f"{samples} codes, a spectrum needs {MIN_SPECTRUM_SAMPLES}")
    if not isinstance(cycles, (int, np.integer)) or not 0 < cycles < samples / 2:
        raise LinearityError(f"{cycles} cycles do not fit a coherent record of {samples}")

    power = np.abs(np.fft.rfft(values.astype(float))) ** 2
    power[1:(samples + 1) // 2] *= 2      # one-sided, Nyquist bin counted once
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise LinearityError("no noise or distortion in the record")
    return 10 * math.log10(signal / rest)
