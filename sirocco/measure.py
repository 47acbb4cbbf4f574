"""Figures taken from ngspice waveforms of the converter benches."""

import math

import numpy as np

LSB_V = 0.8 / 256


class MeasureError(Exception):
    """A figure could not be taken from the data given."""


# WAVEFORM FILES

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path}: no header line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def column(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise MeasureError(f"no vector {name}") from None


# POWER

def _integral(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


def delivered_power(time, supplies, start, stop):
    """Average power that the sources deliver over [start, stop], in W.

    supplies is a list of (volts, amps) arrays of ngspice voltage sources. ngspice gives a
    source that delivers power a negative current, so each source adds -avg(v i): a source
    that delivers counts positive and one that sinks counts negative.
    """
    if not supplies:
        raise MeasureError("no supply given")
    total = 0.0
    for volts, amps in supplies:
        if len(volts) != len(time) or len(amps) != len(time):
            raise MeasureError("a supply's vectors differ in length from time")
        total -= _integral(time, volts * amps, start, stop)
    return total / (stop - start)


# EDGES AND LEVELS

def rising_edges(time, signal, threshold):
    """Times at which signal crosses threshold upwards, interpolated."""
    above = signal >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def first_rise(time, signal, threshold, after=None):
    edges = rising_edges(time, signal, threshold)
    if after is not None:
        edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError("the signal never rises")
    return float(edges[0])


def bit_at(time, signal, when, threshold):
    """Logic level of signal at a time; a level within 10% of the threshold is an error."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run")
    value = float(np.interp(when, time, signal))
    if abs(value - threshold) < 0.1 * threshold:
        raise MeasureError(f"level {value:.3f} V at {when:g} s is neither 0 nor 1")
    return int(value > threshold)


def word_at(time, bits, when, threshold):
    """Unsigned word from bit signals listed most significant first."""
    word = 0
    for signal in bits:
        word = 2 * word + bit_at(time, signal, when, threshold)
    return word


def cycles_between(time, clock, start, stop, threshold):
    """Rising clock edges after start and at or before stop."""
    edges = rising_edges(time, clock, threshold)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


# TRANSFER FUNCTION

def ideal_code(volts, vrefn=0.7, lsb=LSB_V):
    return min(max(math.floor((volts - vrefn) / lsb + 1e-9), 0), 255)


def worst_code_error(codes, ideal):
    if len(codes) != len(ideal) or not codes:
        raise MeasureError("codes and ideal codes differ in number")
    return max(abs(code - target) for code, target in zip(codes, ideal))


def window_start(segment):
    return min(max(16 * segment - 3, 1), 233)


def overlap_margin(segments, counts):
    """Worst min(t, 23 - t) over windows that are not clamped at a string end."""
    margins = [min(count, 23 - count)
               for segment, count in zip(segments, counts)
               if 16 * segment - 3 == window_start(segment)]
    if not margins:
        raise MeasureError("no conversion used an unclamped window")
    return min(margins)


# OFFSET BRACKET

def bracket_offset(deltas_mv, readings):
    """Bound on one comparator's offset from its decisions at known input steps.

    The comparator reads 1 above its threshold. The threshold lies above the highest step
    read as 0 and at or below the lowest step read as 1, and the bound is the larger
    magnitude of those two steps. A threshold beyond the outermost step has no bound, which
    is an error rather than the outer step, because the offset then exceeds every step.
    """
    if len(deltas_mv) != len(readings) or len(deltas_mv) < 2:
        raise MeasureError("bracket steps and readings differ in number")
    if any(reading not in (0, 1) for reading in readings):
        raise MeasureError("a reading is not 0 or 1")
    pairs = sorted(zip(deltas_mv, readings))
    zeros = [delta for delta, reading in pairs if reading == 0]
    ones = [delta for delta, reading in pairs if reading == 1]
    if not ones:
        raise MeasureError(f"threshold above the top step ({pairs[-1][0]:g} mV)")
    if not zeros:
        raise MeasureError(f"threshold at or below the bottom step ({pairs[0][0]:g} mV)")
    return max(abs(max(zeros)), abs(min(ones)))
