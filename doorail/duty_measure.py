"""Pulse, duty and settling measurements of the corrector"""

import numpy as np

from doorail import measure


def _edges(t, v, level):
    """Return the rising and falling crossings of V through LEVEL."""
    return measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall")


def high_low_times(t, v, level):
    """Return the widths of every whole high pulse and every whole low pulse of V."""
    rises, falls = _edges(t, v, level)

    # pair each edge with the next edge of the other kind
    after_rise = np.searchsorted(falls, rises, side="right")
    keep = after_rise < falls.size
    high = falls[after_rise[keep]] - rises[keep]
    after_fall = np.searchsorted(rises, falls, side="right")
    keep = after_fall < rises.size
    low = rises[after_fall[keep]] - falls[keep]
    if high.size == 0 or low.size == 0:
        raise ValueError(f"{high.size} whole high and {low.size} whole low pulses: at least one of each is needed")
    return high, low


def running_duty(t, v, level, cycles, start=None, stop=None):
    """Return the end times and the duty in % of every run of CYCLES whole periods whose rising
    edges lie between START and STOP (the whole waveform when they are None)."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a whole number above zero, not {cycles!r}")
    rises, falls = _edges(t, v, level)
    start = -np.inf if start is None else start
    stop = np.inf if stop is None else stop
    if not start < stop:
        raise ValueError(f"start {start} is not before stop {stop}")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < cycles + 1:
        raise ValueError(f"{max(rises.size - 1, 0)} whole periods; {cycles} are needed")

    # pair each rise but the last with the next fall
    after = np.searchsorted(falls, rises[:-1], side="right")
    if after[-1] >= falls.size or np.any(falls[after] >= rises[1:]):
        raise ValueError("a whole period has no falling edge")
    high = falls[after] - rises[:-1]
    window = np.ones(cycles)
    duty = 100 * np.convolve(high, window, "valid") / np.convolve(np.diff(rises), window, "valid")
    return rises[cycles:], duty


def settling_time(t, v, level, cycles, band, start, stop):
    """Return the time from START after which the running duty of CYCLES periods stays within
    BAND (in % of duty) of its last value before STOP."""
    if not band > 0:
        raise ValueError(f"band must be above zero, not {band!r}")
    ends, duty = running_duty(t, v, level, cycles, start, stop)
    final = duty[-1]

    # the last run outside the band sets the time; 0 when none is
    outside = np.flatnonzero(np.abs(duty - final) > band)
    if outside.size == 0:
        return 0.0
    return float(ends[outside[-1]] - start)


def high_share(t, v, level, start, stop):
    """Return the percent of the time from START to STOP that V lies above LEVEL, taking V as
    linear between samples. A clock held at a rail reads 0 or 100."""
    # the crossing search refuses a garbled waveform or level
    measure.crossings(t, v, level, "rise")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if not start < stop:
        raise ValueError(f"start {start} is not before stop {stop}")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"{start:.6e} to {stop:.6e} s is not inside the waveform's {t[0]:.6e} to {t[-1]:.6e} s")

    # samples of the window, with its two ends interpolated
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    above = np.interp(times, t, v) - level

    # each segment counts whole, not at all, or up to its crossing
    width = np.diff(times)
    first, second = above[:-1], above[1:]
    high = np.where((first >= 0) & (second >= 0), width, 0.0)
    falling = (first >= 0) & (second < 0)
    rising = (first < 0) & (second >= 0)
    high[falling] = width[falling] * first[falling] / (first[falling] - second[falling])
    high[rising] = width[rising] * second[rising] / (second[rising] - first[rising])
    return float(100 * high.sum() / (stop - start))


def pulse_slips(t, v, level, period):
    """Return how many periods of V, rise to rise, lie outside half to one and a half clock
    PERIODs, and how many pulses V lacks against the clock across its span (negative when it
    carries extra ones)."""
    if not period > 0:
        raise ValueError(f"period must be above zero, not {period!r}")
    rises = measure.crossings(t, v, level, "rise")
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising edges: at least 2 are needed")
    ratio = np.diff(rises) / period
    odd = int(np.count_nonzero((ratio < 0.5) | (ratio > 1.5)))
    missing = int(round((rises[-1] - rises[0]) / period)) - (rises.size - 1)
    return odd, missing
