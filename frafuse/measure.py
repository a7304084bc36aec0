# ==============================================================================
# measure.py: waveform measurements of the model and transistor benches
# ==============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_waveform(path, names):
    """Columns of an ngspice wrdata file, or of the model's dump, by name.

    wrdata writes each vector beside its own copy of the time scale (2n
    columns for n vectors), or one time column first under wr_singlescale
    (n + 1 columns), with a line of vector names on top under wr_vecnames.
    """
    try:
        with open(path) as stream:
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error.strerror}") from None
    if rows and rows[0][0].lower() == "time":
        rows = rows[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    width = len(rows[0])
    if width not in (2 * len(names), len(names) + 1):
        raise MeasureError(f"{path}: {width} columns for {len(names)} vectors")
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise MeasureError(f"{path}: sample {number} has {len(row)} columns, expected {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a sample is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a sample is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    paired = width == 2 * len(names) and len(names) > 1
    waveform = {"time": time}
    for index, name in enumerate(names):
        waveform[name] = table[:, 2 * index + 1] if paired else table[:, index + 1]
    return waveform


# ------------------------------------------------------------------------------
# Edges and levels
# ------------------------------------------------------------------------------

def crossing(time, signal, level, rising=True, after=None):
    """First time after 'after' that signal crosses level in the given direction,
    interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if not rising:
        signal = -signal
    start = 1 if after is None else max(1, int(np.searchsorted(time, after)))
    for index in range(start, len(time)):
        if signal[index - 1] < 0 <= signal[index]:
            share = -signal[index - 1] / (signal[index] - signal[index - 1])
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            if after is None or moment > after:
                return moment
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g}" + ("" if after is None else f" after {after:g} s"))


def crossings(time, signal, level, rising=True):
    """Every crossing of level in the given direction, interpolated."""
    found = []
    after = None
    while True:
        try:
            after = crossing(time, signal, level, rising, after)
        except MeasureError:
            return found
        found.append(after)


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the waveform")
    return float(np.interp(moment, time, signal))


def rise_time(time, signal, low, high):
    """10% to 90% time of the first rising edge from low to high."""
    span = high - low
    if span <= 0:
        raise MeasureError("a rising edge needs high above low")
    start = crossing(time, signal, low + 0.1 * span)
    return crossing(time, signal, low + 0.9 * span, after=start) - start


def fall_time(time, signal, low, high, after=None):
    """90% to 10% time of the first falling edge from high to low after 'after'."""
    span = high - low
    if span <= 0:
        raise MeasureError("a falling edge needs high above low")
    start = crossing(time, signal, low + 0.9 * span, rising=False, after=after)
    return crossing(time, signal, low + 0.1 * span, rising=False, after=start) - start


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settling_time(time, signal, start, end, final, band):
    """Time from start until signal last leaves final +- band before end.

    The exit is interpolated between samples, so the figure does not step with
    the simulator's time points. A signal still outside the band at end has not
    settled, which is an error rather than a figure.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if band <= 0:
        raise MeasureError("the band must be positive")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the waveform")
    inside = (time > start) & (time < end)
    moments = np.concatenate(([start], time[inside], [end]))
    levels = np.interp(moments, time, signal)
    excess = np.abs(levels - final) - band
    if excess[-1] > 0:
        raise MeasureError(f"not within {band:g} of {final:g} by {end:g} s")
    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    share = excess[last] / (excess[last] - excess[last + 1])
    return moments[last] + share * (moments[last + 1] - moments[last]) - start


def start_time_constant(time, current, start, end, fraction):
    """First-order time constant that reaches final within fraction at the same time.

    The final value is the current at end. A rise 1 - exp(-t/tau) is within
    fraction of final after tau ln(1/fraction), so tau is that time over
    ln(1/fraction).
    """
    if not 0 < fraction < 1:
        raise MeasureError("the fraction must lie between 0 and 1")
    final = value_at(time, current, end)
    if final == 0:
        raise MeasureError("the final current is zero")
    within = settling_time(time, np.asarray(current) / final, start, end, 1.0, fraction)
    return within / math.log(1 / fraction), final


def error_pct(figure, reference):
    """Distance of figure from reference, in percent of reference."""
    if not reference > 0:
        raise MeasureError(f"reference {reference:g} is not positive")
    return 100 * abs(figure - reference) / reference
