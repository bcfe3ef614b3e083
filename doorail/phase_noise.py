"""Phase noise and jitter: noise runs, impulse sensitivity, loop shaping and integration"""

import math
import pathlib
import re

import numpy as np

BOLTZMANN = 1.380649e-23

# component names that ngspice gives the flicker part of a device's noise
FLICKER = re.compile(r"flicker|1/f|1overf", re.I)


# ngspice noise runs

def read_raw(path):
    """Read an ngspice binary raw file of one real plot into (plot name, dict name -> array).

    Vector names may hold spaces (the kit's resistors name their noise parts so), so the header
    is read by its tab-separated fields."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no 'Binary:' section, not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split("\t")
            if len(parts) < 4 or not parts[1].strip().isdigit():
                raise ValueError(f"{path}: unreadable variable line {line!r}")
            if int(parts[1]) != len(names):
                raise ValueError(f"{path}: variable {parts[1]} out of order")
            names.append(parts[2])
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if fields.get("Flags", "").lower() != "real":
        raise ValueError(f"{path}: flags {fields.get('Flags')!r}, only real plots are read")
    if len(names) != count or count < 2:
        raise ValueError(f"{path}: {len(names)} variables listed, the header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: the data hold a value that is not finite")
    vectors = {}
    for column, name in enumerate(names):
        if name in vectors:
            # repeated parts (PSP lists its flicker part twice) add as powers
            vectors[name] = np.hypot(vectors[name], table[:, column])
        else:
            vectors[name] = table[:, column].copy()
    return fields.get("Plotname", ""), vectors


def read_noise(path, tolerance=1e-3):
    """Read a noise run's spectral density curves (output referred, V/rtHz).

    Return (frequencies, {device: (white, flicker)}) with white and flicker the device's output
    power densities in V^2/Hz at each frequency. A device's flicker parts are those that ngspice
    names so; the rest of its noise is white. The devices' powers must add up to the output's."""
    plot, vectors = read_raw(path)
    if "noise spectral density" not in plot.lower():
        raise ValueError(f"{path}: plot {plot!r} is not a noise run's spectral densities")
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise ValueError(f"{path}: no {name} vector")
    frequency = vectors["frequency"]
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: the frequencies are not positive and increasing")

    # each device's total comes first, followed by its parts
    devices, current = {}, None
    for name, values in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if current is not None and name.startswith(current + "_"):
            if FLICKER.search(name[len(current) + 1:]):
                devices[current][1] += values ** 2
            continue
        current = name
        devices[name] = [values ** 2, np.zeros_like(values)]
    if not devices:
        raise ValueError(f"{path}: no device contributions (the run needs a points-per-summary count)")

    # check the devices against the output's total
    total = sum(power for power, _ in devices.values())
    expected = vectors["onoise_spectrum"] ** 2
    if np.any(np.abs(total - expected) > tolerance * expected + 1e-60):
        worst = int(np.argmax(np.abs(total - expected) / (expected + 1e-60)))
        raise ValueError(f"{path}: the devices add to {math.sqrt(total[worst]):.4e} V/rtHz at "
                         f"{frequency[worst]:.4g} Hz, the output reads {math.sqrt(expected[worst]):.4e}")
    result = {}
    for name, (power, flicker) in devices.items():
        flicker = np.minimum(flicker, power)
        result[name[len("onoise_"):]] = (power - flicker, flicker)
    return frequency, result


# impulse sensitivity from charge kicks

def kick_shifts(edges, kicks, settle=2, window=2):
    """Return the phase in [0, 1) of each kick within the ring's cycle and the time shift it left
    on the ring's edges (s, later is positive).

    EDGES are one node's crossings of one direction, KICKS the kick times. The shift is read from
    WINDOW edges before a kick and WINDOW edges from SETTLE edges after it, fitted with one period
    and two offsets, so a slow drift of the period does not read as a shift. The edge nearest a
    kick is left out of both windows."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * window + settle + 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("the edges are too few or not increasing")
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.isfinite(kicks)):
        raise ValueError("no kicks")
    phases, shifts = [], []
    for kick in kicks:
        after = int(np.searchsorted(edges, kick))
        before = np.arange(after - window - 1, after - 1)
        later = np.arange(after + settle, after + settle + window)
        if before[0] < 0 or later[-1] >= edges.size:
            raise ValueError(f"the kick at {kick:.4e} s has too few edges around it")
        period = edges[after] - edges[after - 1]
        phases.append(((kick - edges[after - 1]) / period) % 1.0)
        indices = np.r_[before, later].astype(float)
        design = np.zeros((2 * window, 3))
        design[:, 0] = indices
        design[:window, 1] = 1
        design[window:, 2] = 1
        solution, *_ = np.linalg.lstsq(design, edges[np.r_[before, later]], rcond=None)
        shifts.append(solution[2] - solution[1])
    return np.array(phases), np.array(shifts)


def periodic_resample(phases, values, grid):
    """Interpolate VALUES given at PHASES (cycles, any order) onto GRID, periodic over one cycle."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 3:
        raise ValueError("at least three phases, each with a value, are needed")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    if np.any(np.diff(phases) <= 0):
        raise ValueError("two values stand at one phase")
    wrapped = np.r_[phases[-1] - 1, phases, phases[0] + 1]
    extended = np.r_[values[-1], values, values[0]]
    return np.interp(np.asarray(grid, dtype=float) % 1.0, wrapped, extended)


# cyclostationary sources through the impulse sensitivity

def frequency_noise(gamma_white, gamma_flicker):
    """Return the fractional frequency noise S_y(f) (1/Hz, one-sided) of one noise source.

    GAMMA_WHITE (P phases) and GAMMA_FLICKER (P phases by F frequencies) are the effective
    sensitivity, the ISF in s/C times the source's current density in A/rtHz, at P equally
    spaced phases of a cycle. White noise reaches the phase through the whole cycle's rms of
    gamma, flicker through its mean, which is the only part that does not move it to the
    harmonics."""
    white = np.asarray(gamma_white, dtype=float)
    flicker = np.asarray(gamma_flicker, dtype=float)
    if white.ndim != 1 or flicker.ndim != 2 or flicker.shape[0] != white.size or white.size < 2:
        raise ValueError("gamma must be given at the same phases, white by phase and flicker "
                         "by phase and frequency")
    if not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise ValueError("gamma holds a value that is not finite")
    return np.mean(white ** 2) + np.mean(flicker, axis=0) ** 2


def time_noise(frequency, fractional):
    """Return the excess time S_x(f) in s^2/Hz of a free-running oscillator from S_y(f)."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(fractional, dtype=float) / (2 * np.pi * frequency) ** 2


def edge_noise(frequency, grid, current_density, current, window, rate):
    """Return the time noise S_x(f) (s^2/Hz, one-sided) that one switching node adds to its edges.

    A charge q injected while the node moves, over WINDOW seconds before its crossing, shifts the
    crossing by q / CURRENT, the current that charges it. So each edge samples the noise current
    CURRENT_DENSITY (A^2/Hz on GRID, a power law between its points and flat beyond) through a
    window of WINDOW / CURRENT, at RATE edges a second: noise above RATE / 2 folds into the band
    as a white sequence, and slow noise moves the edges as it is."""
    current = abs(float(current))
    if not (current > 0 and window > 0 and rate > 0):
        raise ValueError("current, window and edge rate must be above zero")
    grid = np.asarray(grid, dtype=float)
    density = np.asarray(current_density, dtype=float)
    if grid.ndim != 1 or grid.shape != density.shape or grid.size < 2 or np.any(np.diff(grid) <= 0):
        raise ValueError("the current density needs two or more increasing frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("the current density must be finite and not negative")
    frequency = np.asarray(frequency, dtype=float)

    # fold every image within ten times the window's bandwidth onto the band
    images = np.arange(-math.ceil(10 / (window * rate)), math.ceil(10 / (window * rate)) + 1)
    shifted = np.abs(frequency[:, None] + images[None, :] * rate)
    log_density = np.interp(np.log(np.maximum(shifted, grid[0])), np.log(grid), np.log(density + 1e-300))
    weight = (window / current) ** 2 * np.sinc(shifted * window) ** 2
    return np.sum(weight * np.exp(log_density), axis=1)


def phase_noise_dbc(time_density, carrier):
    """Return single-sideband phase noise in dBc/Hz at CARRIER from S_x(f) in s^2/Hz."""
    power = (2 * np.pi * carrier) ** 2 * np.asarray(time_density, dtype=float) / 2
    if np.any(power <= 0):
        raise ValueError("a phase noise density is not above zero")
    return 10 * np.log10(power)


def rms_jitter(frequency, dbc, carrier, low, high):
    """Return the rms jitter (s) of single-sideband phase noise DBC (dBc/Hz) at CARRIER,
    integrated from LOW to HIGH with the density a power law between its points."""
    frequency = np.asarray(frequency, dtype=float)
    dbc = np.asarray(dbc, dtype=float)
    if frequency.ndim != 1 or frequency.shape != dbc.shape or frequency.size < 2:
        raise ValueError("phase noise needs two or more frequencies, each with a density")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequencies are not positive and increasing")
    if not np.all(np.isfinite(dbc)):
        raise ValueError("a phase noise density is not finite")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"{low:g} to {high:g} Hz lies outside {frequency[0]:g} to {frequency[-1]:g} Hz")

    # the band's ends join the points, each on its segment's power law
    inside = (frequency > low) & (frequency < high)
    points = np.r_[low, frequency[inside], high]
    density = np.exp(np.interp(np.log(points), np.log(frequency), dbc * math.log(10) / 10))

    # integrate each power-law segment exactly
    total = 0.0
    for f1, f2, s1, s2 in zip(points[:-1], points[1:], density[:-1], density[1:]):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * carrier)


# loop shaping

def bb_gain(dither):
    """Return the bang-bang detector's gain (1/s) for a small error riding on its limit cycle,
    taken as a sine of DITHER seconds peak to peak: its mean output is (2/pi) asin(e/A)."""
    if not dither > 0:
        raise ValueError("the dither must be above zero")
    return 2 / (np.pi * dither / 2)


def loop_transfer(frequency, g, bb, integral, f_ref):
    """Return H, the closed loop from a time error at the detector to the output's time error.

    Each reference cycle the P-path moves the output by g times the error, and the integral path
    moves the oscillator's fractional frequency by INTEGRAL (fine steps a cycle times one step's
    share of f) for each unit of the detector's output, which is BB (1/s) times the error. The
    oscillator's own noise reaches the output through 1 - H."""
    if not 0 < g < 2:
        raise ValueError(f"g = {g} is outside the stable range 0 to 2")
    if bb < 0 or integral < 0:
        raise ValueError("the integral path's gain must not be negative")
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    correction = g + bb * integral / f_ref / (z - 1)
    return correction / (z - 1 + correction)
