"""Edge, frequency, duty, phase error, tone and spur measurements."""

import math
import pathlib
import re
import warnings

import numpy as np

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
EDGES = ("rise", "fall")


# input checks

def _series(name, values, minimum=2):
    """Return VALUES as a finite 1-D float array of at least MINIMUM points."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a series of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points; at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _increasing(name, values, minimum=2):
    """Return VALUES as a finite, strictly increasing 1-D float array."""
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        index = int(np.argmax(np.diff(array) <= 0))
        raise ValueError(f"{name} is not strictly increasing at index {index + 1}")
    return array


def _positive(name, value):
    """Return VALUE as a finite float above zero."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and above zero, not {value!r}")
    return number


def _waveform(t, v):
    """Return a time axis and its waveform as checked float arrays of one length."""
    t = _increasing("time", t)
    v = _series("waveform", v)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but the waveform has {v.size}")
    return t, v


# ngspice wrdata files

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict name -> array."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # find the header of vector names
    with open(path, errors="replace") as lines:
        header = next(((number, line) for number, line in enumerate(lines, 1) if line.strip()), None)
    if header is None:
        raise ValueError(f"{path}: empty file")
    header_line, names = header[0], header[1].split()
    if any(re.fullmatch(NUMBER, name) for name in names) or names[0] != "time":
        raise ValueError(f"{path}: no header of vector names starting with 'time' "
                         "(the deck needs `set wr_vecnames`)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: column {repeated[0]} appears twice "
                         "(the deck needs `set wr_singlescale`)")

    # read the rows, or find the first garbled one
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, skiprows=header_line, comments=None, ndmin=2, dtype=float)
    except ValueError:
        table = None
    if table is None or (table.size and table.shape[1] != len(names)):
        _garbled(path, header_line, len(names))
    if table.shape[0] < 2:
        raise ValueError(f"{path}: {table.shape[0]} rows of data; at least 2 are needed")
    if not np.all(np.isfinite(table)):
        row, column = np.argwhere(~np.isfinite(table))[0]
        raise ValueError(f"{path}: row {row + 1} of data holds {table[row, column]} in {names[column]}")

    # check that time increases
    # ngspice repeats a time stamp at a breakpoint; the later row of such a pair is kept.
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        row = int(np.argmax(step < 0))
        raise ValueError(f"{path}: row {row + 2} of data, time {table[row + 1, 0]:.9e} "
                         f"goes back from {table[row, 0]:.9e}")
    table = table[np.append(step > 0, True)]
    if table.shape[0] < 2:
        raise ValueError(f"{path}: fewer than 2 distinct times")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _garbled(path, header_line, count):
    """Raise a ValueError naming the first row of PATH that is not COUNT numbers."""
    with open(path, errors="replace") as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if number <= header_line or not fields:
                continue
            if len(fields) != count:
                raise ValueError(f"{path}, line {number}: {len(fields)} fields, the header names {count}")
            bad = [field for field in fields if not re.fullmatch(NUMBER, field)]
            if bad:
                raise ValueError(f"{path}, line {number}: {bad[0]!r} is not a number")
    raise ValueError(f"{path}: a row could not be read as numbers")


# edges

def crossings(t, v, level, edge="rise"):
    """Return the times where V crosses LEVEL on EDGE, interpolated linearly between samples."""
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _waveform(t, v)
    try:
        level = float(level)
    except (TypeError, ValueError):
        raise ValueError(f"level {level!r} is not a number") from None
    if not math.isfinite(level):
        raise ValueError(f"level {level} is not finite")

    # find the samples where the high state changes
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])

    # interpolate between the two samples of each change
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def periods(edges):
    """Return the intervals between successive edges."""
    return np.diff(_increasing("edges", edges))


def frequency(edges):
    """Return the mean frequency of an edge train in Hz."""
    edges = _increasing("edges", edges)
    return (edges.size - 1) / (edges[-1] - edges[0])


def instantaneous_frequency(edges):
    """Return the midpoint times and the frequency of each period of an edge train."""
    edges = _increasing("edges", edges)
    return 0.5 * (edges[:-1] + edges[1:]), 1.0 / np.diff(edges)


def duty(t, v, level):
    """Return the percent of time V is above LEVEL over whole periods, rise to rise."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 3:
        raise ValueError(f"{max(rises.size - 1, 0)} whole periods; at least 2 are needed")

    # pair each rise but the last with the next fall; crossings() alternates rise and fall
    high = falls[np.searchsorted(falls, rises[:-1], side="right")] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def phase_error(ref_edges, div_edges):
    """Return t_div - t_ref for each REF edge with a DIV edge within half a REF period."""
    ref = _increasing("REF edges", ref_edges)
    div = _increasing("DIV edges", div_edges)
    half = 0.5 * (ref[-1] - ref[0]) / (ref.size - 1)

    # find the nearest DIV edge of each REF edge
    after = np.clip(np.searchsorted(div, ref), 1, div.size - 1)
    before = after - 1
    nearest = np.where(np.abs(div[after] - ref) < np.abs(div[before] - ref), after, before)
    error = div[nearest] - ref

    paired = np.abs(error) <= half
    if not np.any(paired):
        raise ValueError("no DIV edge lies within half a REF period of a REF edge")
    return error[paired]


# tones and spurs

def tone_amplitude(times, values, f_tone):
    """Return the peak amplitude of the F_TONE component by a least-squares sine fit."""
    times, values = _waveform(times, values)
    f_tone = _positive("tone frequency", f_tone)
    if times.size < 8:
        raise ValueError(f"{times.size} samples; at least 8 are needed for a tone fit")
    span = times[-1] - times[0]
    if span * f_tone < 1:
        raise ValueError(f"the samples span {span:.3e} s, less than one tone period")

    # weight each sample by its share of the span, as ngspice steps are not uniform
    weight = np.empty_like(times)
    weight[1:-1] = 0.5 * (times[2:] - times[:-2])
    weight[0] = 0.5 * (times[1] - times[0])
    weight[-1] = 0.5 * (times[-1] - times[-2])
    root = np.sqrt(weight / span)

    # fit sine, cosine, offset and drift
    centred = times - 0.5 * (times[0] + times[-1])
    angle = 2 * np.pi * f_tone * centred
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(times), centred / span])
    fit, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return float(math.hypot(fit[0], fit[1]))


def spur_dbc(edges, f_carrier, f_offset):
    """Return the level in dBc of the phase-modulation sideband at F_OFFSET from the carrier."""
    edges = _increasing("edges", edges, minimum=8)
    f_carrier = _positive("carrier frequency", f_carrier)
    f_offset = _positive("offset frequency", f_offset)
    if f_offset >= 0.5 * f_carrier:
        raise ValueError("the offset must be below half the carrier frequency")
    span = edges[-1] - edges[0]
    if span * f_offset < 3:
        raise ValueError(f"the edges span {span:.3e} s, less than 3 offset periods")

    # take the time-interval error against an ideal clock
    ideal = edges[0] + np.arange(edges.size) / f_carrier
    error = edges - ideal

    # fit the offset tone; the fit removes mean and linear drift
    beta = 2 * np.pi * f_carrier * tone_amplitude(edges, error, f_offset)
    if beta == 0:
        return -math.inf
    return 20 * math.log10(beta / 2)


def tone_transfer(ref_edges, div_edges, f_ref, tones, harmonics=6):
    """Return {tone: complex gain} of DIV's edge times against REF's at each of TONES (Hz), and
    the rms of what the fit leaves of DIV's edges, in seconds.

    Each REF edge is paired with its nearest DIV edge, and both deviations from REF's mean grid
    are fitted with an offset, a drift and a sine and cosine at every multiple of the lowest
    tone up to HARMONICS of it. Every tone must be one of those multiples. The extra multiples
    take up the harmonics that a detector with unequal UP and DN gains adds to DIV, which the
    drift would otherwise take in part and pass on to the tones. The edges must span whole
    periods of the lowest tone, because only there are the multiples orthogonal to each other.
    A gain below 1 at a tone means DIV follows REF's modulation there less than fully; a phase
    below zero means DIV lags it. A residual that is not small against the tones means that DIV
    moved for another reason, such as a restart that has not settled."""
    ref = _increasing("REF edges", ref_edges, minimum=8)
    div = _increasing("DIV edges", div_edges, minimum=8)
    f_ref = _positive("reference frequency", f_ref)
    tones = _series("tones", tones, minimum=1)
    if np.any(tones <= 0) or np.unique(tones).size != tones.size:
        raise ValueError(f"tones {tones.tolist()} must be distinct and above zero")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise ValueError(f"harmonics must be a whole number above zero, not {harmonics!r}")
    lowest = tones.min()
    multiples = tones / lowest
    if np.any(np.abs(multiples - np.round(multiples)) > 1e-9) or multiples.max() > harmonics + 1e-9:
        raise ValueError(f"tones {tones.tolist()} are not multiples of {lowest:.4g} Hz up to {harmonics} of it")
    fitted = lowest * np.arange(1, harmonics + 1)
    if fitted[-1] >= 0.5 * f_ref:
        raise ValueError(f"{harmonics} multiples of {lowest:.4g} Hz reach half the reference")
    period = 1 / f_ref
    cycles = ref.size
    whole = cycles * period * lowest
    if whole < 1 - 1e-6 or abs(whole - round(whole)) > 1e-3:
        raise ValueError(f"{cycles} REF edges span {whole:.3f} periods of {lowest:.4g} Hz, not whole periods")

    # pair each REF edge with its DIV edge
    after = np.clip(np.searchsorted(div, ref), 1, div.size - 1)
    nearest = np.where(np.abs(div[after] - ref) < np.abs(div[after - 1] - ref), after, after - 1)
    paired = div[nearest]
    far = np.flatnonzero(np.abs(paired - ref) > 0.5 * period)
    if far.size:
        raise ValueError(f"REF edge {far[0]} at {ref[far[0]]:.6e} s has no DIV edge within half a period")

    # fit both deviations from the grid
    k = np.arange(cycles)
    grid = ref[0] + k * period
    grid += np.mean(ref - grid)
    centred = (k - 0.5 * (cycles - 1)) / cycles
    columns = [np.ones(cycles), centred]
    for frequency in fitted:
        angle = 2 * np.pi * frequency * (grid - grid[0])
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    if 2 + 2 * harmonics > cycles:
        raise ValueError(f"{cycles} REF edges are too few for {harmonics} multiples of the lowest tone")
    fit_ref, *_ = np.linalg.lstsq(basis, ref - grid, rcond=None)
    fit_div, *_ = np.linalg.lstsq(basis, paired - grid, rcond=None)

    # a tone's phasor is cos - j sin, so a delay reads as a negative phase
    gains = {}
    for tone, multiple in zip(tones, np.round(multiples).astype(int)):
        c, s = 2 * multiple, 2 * multiple + 1
        source = complex(fit_ref[c], -fit_ref[s])
        if abs(source) <= max(1e-3 * np.ptp(ref - grid), 1e-15):
            raise ValueError(f"REF carries no tone at {tone:.4g} Hz")
        gains[float(tone)] = complex(fit_div[c], -fit_div[s]) / source
    residual = float(np.sqrt(np.mean((paired - grid - basis @ fit_div) ** 2)))
    return gains, residual


def first_order_bandwidth(gain, tone):
    """Return the bandwidth of the first-order loop 1 / (1 + j f / f_bw) whose gain at TONE has
    the magnitude of GAIN."""
    tone = _positive("tone", tone)
    try:
        magnitude = abs(complex(gain))
    except (TypeError, ValueError):
        raise ValueError(f"gain {gain!r} is not a number") from None
    if not math.isfinite(magnitude) or not 0 < magnitude < 1:
        raise ValueError(f"a gain of {magnitude} has no first-order bandwidth")
    return tone * magnitude / math.sqrt(1 - magnitude ** 2)


# worst of several runs

def worst(values, target):
    """Return the value farthest from TARGET, with its sign."""
    values = _series("values", values, minimum=1)
    try:
        target = float(target)
    except (TypeError, ValueError):
        raise ValueError(f"target {target!r} is not a number") from None
    if not math.isfinite(target):
        raise ValueError(f"target {target} is not finite")
    return float(values[np.argmax(np.abs(values - target))])


# closed-loop figures

def cycle_errors(ref_edges, div_edges, cycles):
    """Return t_div - t_ref at each of the first CYCLES REF edges.

    Every one of those REF edges must have a DIV edge within half a REF period, so a slipped
    or missing DIV edge fails instead of shortening the train."""
    ref = _increasing("REF edges", ref_edges)
    div = _increasing("DIV edges", div_edges, minimum=1)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a whole number above zero, not {cycles!r}")
    if ref.size < cycles:
        raise ValueError(f"{ref.size} REF edges; {cycles} are needed")
    half = 0.5 * np.median(np.diff(ref))
    ref = ref[:cycles]

    # pair each REF edge with its nearest DIV edge
    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    nearest = np.where(np.abs(div[after] - ref) < np.abs(div[before] - ref), after, before)
    error = div[nearest] - ref
    far = np.flatnonzero(np.abs(error) > half)
    if far.size:
        raise ValueError(f"REF edge {far[0]} at {ref[far[0]]:.6e} s has no DIV edge within half a period")
    return error


def pulse_widths(t, v, level):
    """Return the widths of every whole high pulse and every whole low pulse of V about LEVEL."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")

    # a high pulse runs from a rise to the next fall, a low pulse from a fall to the next rise
    high = [falls[k] - r for r, k in zip(rises, np.searchsorted(falls, rises)) if k < falls.size]
    low = [rises[k] - f for f, k in zip(falls, np.searchsorted(rises, falls)) if k < rises.size]
    if not high or not low:
        raise ValueError(f"{len(high)} whole high and {len(low)} whole low pulses; at least one of each is needed")
    return np.array(high), np.array(low)


def duty_of_last(t, v, level, cycles):
    """Return the percent of time V is above LEVEL over its last CYCLES whole periods."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a whole number above zero, not {cycles!r}")
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < cycles + 1:
        raise ValueError(f"{max(rises.size - 1, 0)} whole periods; {cycles} are needed")
    rises = rises[-cycles - 1:]
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def code_samples(t, bits, level, times, active_low=True):
    """Return the binary code that the waveforms BITS (MSB first) hold at each of TIMES.

    A bit between half and one and a half times LEVEL at a sample time is taken as changing
    there, and fails."""
    t = _increasing("time", t)
    times = _series("sample times", times, minimum=1)
    if len(bits) < 1:
        raise ValueError("no bit waveforms")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time lies outside the waveforms")
    level = _positive("level", level)
    codes = np.zeros(times.size, dtype=np.int64)
    for position, wave in enumerate(bits):
        wave = _series(f"bit waveform {position}", wave)
        if wave.size != t.size:
            raise ValueError(f"bit waveform {position} has {wave.size} points, time has {t.size}")
        value = np.interp(times, t, wave)
        unsure = np.flatnonzero(np.abs(value - level) < 0.5 * level)
        if unsure.size:
            raise ValueError(f"bit {position} (MSB first) reads {value[unsure[0]]:.3g} V "
                             f"at {times[unsure[0]]:.6e} s, neither high nor low")
        high = value > level
        codes = 2 * codes + (~high if active_low else high).astype(np.int64)
    return codes


def integral_response(codes, errors, latency=2):
    """Return the fine code's move while the phase error keeps its first sign, and that move's
    sign against the error's: +1 the right way, -1 the wrong way, 0 no move.

    CODES[k] is the fine code after REF edge k and ERRORS[k] the phase error (t_div - t_ref) at
    that edge. A late DIV edge (positive error) must raise the code. The stretch ends LATENCY
    cycles after the error first changes sign, the time that the detector's sample takes to
    reach the accumulator."""
    codes = _series("codes", codes, minimum=2)
    errors = _series("phase errors", errors, minimum=2)
    if codes.size != errors.size:
        raise ValueError(f"{codes.size} codes against {errors.size} phase errors")
    if errors[0] == 0:
        raise ValueError("the first phase error is zero, so it has no sign")
    changed = np.flatnonzero(np.sign(errors) != np.sign(errors[0]))
    end = min(int(changed[0]) + latency if changed.size else codes.size - 1, codes.size - 1)
    move = float(codes[end] - codes[0])
    return move, int(np.sign(move) * np.sign(errors[0]))


def response_difference(model, transistor, step, cycles):
    """Return the largest difference of two phase-step responses over their first CYCLES
    entries, in percent of STEP."""
    model = _series("model response", model, minimum=1)
    transistor = _series("transistor response", transistor, minimum=1)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ValueError(f"cycles must be a whole number above zero, not {cycles!r}")
    if model.size < cycles or transistor.size < cycles:
        raise ValueError(f"the responses hold {model.size} and {transistor.size} cycles; {cycles} are needed")
    try:
        step = float(step)
    except (TypeError, ValueError):
        raise ValueError(f"step {step!r} is not a number") from None
    if not math.isfinite(step) or step == 0:
        raise ValueError(f"step must be finite and not zero, not {step!r}")
    return float(100.0 * np.max(np.abs(model[:cycles] - transistor[:cycles])) / abs(step))


def edges_between(edges, bounds):
    """Return how many of EDGES fall in each interval from one of BOUNDS to the next."""
    edges = _increasing("edges", edges, minimum=1)
    bounds = _increasing("interval bounds", bounds)
    return np.diff(np.searchsorted(edges, bounds))
