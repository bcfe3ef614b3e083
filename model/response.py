"""Loop response measurements"""

import math

import numpy as np

from doorail.measure import _increasing, _positive, _series


# step response

def step_response(errors, step, baseline):
    """Return DIV's response to a REF phase step, in parts of the step, one value a REF cycle.

    ERRORS are t_div - t_ref of the cycles from the first REF edge that carries the step;
    STEP is how far REF's edges moved (positive: later); BASELINE is the error before it."""
    errors = _series("phase errors", errors, 2)
    try:
        step = float(step)
        baseline = float(baseline)
    except (TypeError, ValueError):
        raise ValueError("the step and the baseline must be numbers") from None
    if not (math.isfinite(step) and math.isfinite(baseline)) or step == 0:
        raise ValueError(f"a step of {step} s cannot be measured")

    # DIV moved by the step plus the change in error
    return 1.0 + (errors - baseline) / step


def closed_loop(response, f_ref, points=4000):
    """Return frequencies up to f_ref/2 and the closed-loop gain from a sampled step response."""
    response = _series("step response", response, 8)
    f_ref = _positive("reference frequency", f_ref)
    impulse = np.diff(response, prepend=0.0)
    f = np.linspace(f_ref / (2 * points), f_ref / 2, points)
    kernel = np.exp(-2j * np.pi * np.outer(f / f_ref, np.arange(impulse.size)))
    return f, kernel @ impulse


def bandwidth_peaking(response, f_ref, settled=8, tolerance=0.2):
    """Return the -3 dB bandwidth in Hz and the peaking in dB of a sampled step response.

    The response must start at zero and end at the step, within TOLERANCE (the end over its last
    SETTLED samples): a wrong amplitude or sign is refused rather than read as a gain."""
    response = _series("step response", response, settled + 8)
    final = float(np.mean(response[-settled:]))
    if abs(response[0]) > tolerance or abs(final - 1.0) > tolerance:
        raise ValueError(f"the response runs from {response[0]:.3f} to {final:.3f} of the step, "
                         "not from 0 to 1: wrong amplitude or sign, or not settled")

    f, gain = closed_loop(response, f_ref)
    level = 20 * np.log10(np.maximum(np.abs(gain), 1e-30))

    # find the first fall through -3 dB and interpolate in dB
    below = np.flatnonzero(level < -10 * math.log10(2))
    if below.size == 0:
        raise ValueError("the gain stays above -3 dB up to half the reference frequency")
    k = int(below[0])
    if k == 0:
        raise ValueError("the gain is below -3 dB at the lowest frequency")
    target = -10 * math.log10(2)
    fraction = (target - level[k - 1]) / (level[k] - level[k - 1])
    bandwidth = f[k - 1] + fraction * (f[k] - f[k - 1])
    return float(bandwidth), float(max(0.0, level.max()))


def average_steps(responses):
    """Return the mean of several step responses, cut to the shortest."""
    if len(responses) == 0:
        raise ValueError("no step responses to average")
    arrays = [_series("step response", r, 2) for r in responses]
    length = min(a.size for a in arrays)
    return np.mean([a[:length] for a in arrays], axis=0)


# settling

def settling_time(times, errors, start, bound, after=20):
    """Return the time from START to the first REF edge from which |error| stays within BOUND.

    At least AFTER cycles must follow inside the bound, so a run that ends early is refused."""
    times = _series("REF edge times", times, 2)
    errors = _series("phase errors", errors, 2)
    if times.size != errors.size:
        raise ValueError(f"{times.size} REF edges but {errors.size} phase errors")
    if np.any(np.diff(times) <= 0):
        raise ValueError("REF edge times are not strictly increasing")
    bound = _positive("bound", bound)
    kept = times >= start
    times, errors = times[kept], errors[kept]
    if times.size == 0:
        raise ValueError("no REF edge after the start")
    outside = np.flatnonzero(np.abs(errors) > bound)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if times.size - first < after:
        raise ValueError(f"only {times.size - first} cycles inside {bound * 1e12:.0f} ps at the end "
                         f"of the run; {after} are needed to say it stays there")
    return float(times[first] - start)


def settling_bound(times, errors, start, bound, end, after=20):
    """Return the settling time as settling_time reads it and True, or, where the error is not
    inside BOUND for AFTER cycles at the end, END - START and False.

    END - START is the run's length from START: it stands as the figure of a run that never
    showed its settling, so that such a run fails and is never dropped."""
    times = _series("REF edge times", times, 2)
    errors = _series("phase errors", errors, 2)
    if times.size != errors.size:
        raise ValueError(f"{times.size} REF edges but {errors.size} phase errors")
    if np.any(np.diff(times) <= 0):
        raise ValueError("REF edge times are not strictly increasing")
    bound = _positive("bound", bound)
    try:
        start, end = float(start), float(end)
    except (TypeError, ValueError):
        raise ValueError("the start and the end must be numbers") from None
    if not (math.isfinite(start) and math.isfinite(end)) or end < times[-1] or start >= end:
        raise ValueError(f"a run from {start} to {end} s does not hold its REF edges")
    kept = times >= start
    if not np.any(kept):
        raise ValueError("no REF edge after the start")
    outside = np.flatnonzero(np.abs(errors[kept]) > bound)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if np.count_nonzero(kept) - first < after:
        return end - start, False
    return float(times[kept][first] - start), True


# fine code after a step

def locked_code(times, codes, window):
    """Return the median of CODES over the last WINDOW seconds, and how far the median of that
    window's second half lies from its first half's, which shows a code still on the move."""
    times = _increasing("code sample times", times, 2)
    codes = _series("fine codes", codes, 2)
    if times.size != codes.size:
        raise ValueError(f"{times.size} sample times but {codes.size} fine codes")
    window = _positive("window", window)
    if times[-1] - times[0] < window:
        raise ValueError(f"the codes span {(times[-1] - times[0]) * 1e6:.3f} us, less than the "
                         f"{window * 1e6:.3f} us window")
    last = codes[times >= times[-1] - window]
    if last.size < 4:
        raise ValueError(f"only {last.size} fine codes in the last {window * 1e6:.3f} us")
    half = last.size // 2
    drift = abs(float(np.median(last[half:])) - float(np.median(last[:half])))
    return float(np.median(last)), drift


def code_overshoot(codes, locked, direction):
    """Return how far CODES run past LOCKED, in codes: the highest code less LOCKED where the step
    drives the code up (DIRECTION +1), LOCKED less the lowest where it drives it down (-1)."""
    codes = _series("fine codes", codes, 1)
    try:
        locked = float(locked)
    except (TypeError, ValueError):
        raise ValueError("the locked code must be a number") from None
    if not math.isfinite(locked):
        raise ValueError(f"a locked code of {locked} cannot be measured")
    if direction == 1:
        return float(codes.max() - locked)
    if direction == -1:
        return float(locked - codes.min())
    raise ValueError(f"direction {direction!r} is neither +1 (up) nor -1 (down)")


def overshoot(edges, target, start):
    """Return the largest frequency above TARGET after START, in % of TARGET, from ring edges."""
    edges = _series("ring edges", edges, 3)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("ring edges are not strictly increasing")
    target = _positive("target frequency", target)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError("fewer than three ring edges after the start")
    frequency = 1.0 / np.diff(edges)
    return float(100.0 * (frequency.max() - target) / target)


def worst(values):
    """Return the largest of several figures; a missing figure fails."""
    values = _series("figures", values, 1)
    return float(values.max())
