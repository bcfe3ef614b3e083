"""Measurement cases of known answer."""

import math
import pathlib

import numpy as np
import pytest

from doorail import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GOOD = CASES / "wrdata_good.txt"


# signal makers

def square(frequency, duty_percent, cycles, edge=60e-12, step=5e-12, start=0.3):
    """Sample a 0..1.2 V trapezoid wave whose 0.6 V crossings give DUTY_PERCENT."""
    period = 1 / frequency
    high = duty_percent / 100 * period
    t = np.arange(0, cycles * period, step)
    into = ((t / period + start) % 1) * period

    # centre the rising ramp on 0 and the falling ramp on HIGH within each period
    into = np.where(into >= period - edge / 2, into - period, into)
    level = np.clip(np.minimum(0.5 + into / edge, 0.5 - (into - high) / edge), 0, 1)
    return t, 1.2 * level


def clock_edges(frequency, count, start=1e-9):
    """Return COUNT ideal edge times."""
    return start + np.arange(count) / frequency


def modulated_edges(f_carrier, beta, f_offset, count):
    """Return the edges of a clock whose phase is 2π·f_carrier·t + beta·sin(2π·f_offset·t)."""
    k = np.arange(count)
    t = k / f_carrier
    for _ in range(20):
        t = (k - beta / (2 * np.pi) * np.sin(2 * np.pi * f_offset * t)) / f_carrier
    return t + 3e-9


def frequency_modulated_edges(f_center, deviation, f_tone, count):
    """Return the edges of a clock whose frequency is f_center + deviation·sin(2π·f_tone·t)."""
    k = np.arange(count, dtype=float)
    t = k / f_center
    for _ in range(30):
        cycles = f_center * t - deviation / (2 * np.pi * f_tone) * (np.cos(2 * np.pi * f_tone * t) - 1)
        rate = f_center + deviation * np.sin(2 * np.pi * f_tone * t)
        t = t - (cycles - k) / rate
    return t


def write(folder, name, text):
    """Write a wrdata case into FOLDER."""
    path = folder / name
    path.write_text(text)
    return path


# read_wrdata

def test_read_wrdata_good():
    data = measure.read_wrdata(GOOD)
    assert list(data) == ["time", "v(in)", "v(out)"]
    assert data["time"] == pytest.approx([0, 10e-12, 20e-12, 30e-12, 40e-12, 60e-12], abs=1e-20)
    assert data["v(in)"][2] == pytest.approx(0.6)
    assert data["v(out)"][3] == pytest.approx(0.6)
    assert data["v(out)"][-1] == pytest.approx(0.02)


def test_read_wrdata_garbled_case():
    with pytest.raises(ValueError, match="line 6"):
        measure.read_wrdata(CASES / "wrdata_garbled.txt")


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path)


@pytest.mark.parametrize("old, new", [
    ("6.00000000e-01  1.05", "nan  1.05"),
    ("6.00000000e-01  1.05", "inf  1.05"),
    ("6.00000000e-01  1.05", "-inf  1.05"),
    ("6.00000000e-01  1.05", "six  1.05"),
    ("6.00000000e-01  1.05", "6.00000000e-01,  1.05"),
    (" 2.00000000e-11  6.00000000e-01  1.05000000e+00 \n", " 2.00000000e-11  6.00000000e-01\n"),
    (" 2.00000000e-11  6.00000000e-01  1.05000000e+00 \n", " 2.00000000e-11  6.0e-01  1.05e+00  1.0\n"),
    (" 1.00000000e-11  3.00000000e-01  1.19000000e+00 \n", " 1.00000000e-11  3.00000000e-01  1.19000000e+00 1.0\n"),
    ("3.00000000e-11", "1.50000000e-11"),
    (" time            v(in)           v(out)          \n", ""),
    ("v(out)", "time"),
    ("time", "v(t)"),
    ("e+00 \n", "e+00 # note\n"),
])
def test_read_wrdata_garbled(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = write(tmp_path, "garbled.txt", text.replace(old, new, 1))
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_repeated_time(tmp_path):
    # ngspice writes a breakpoint's time twice; the later row stands
    text = GOOD.read_text().replace(" 3.00000000e-11  9.00000000e-01", " 2.00000000e-11  9.00000000e-01", 1)
    data = measure.read_wrdata(write(tmp_path, "repeat.txt", text))
    assert list(data["time"]) == [0.0, 1e-11, 2e-11, 4e-11, 6e-11]
    assert data["v(in)"][2] == 0.9
    assert data["v(out)"][2] == 0.6


def test_read_wrdata_short(tmp_path):
    lines = GOOD.read_text().splitlines(keepends=True)
    with pytest.raises(ValueError, match="empty"):
        measure.read_wrdata(write(tmp_path, "empty.txt", ""))
    with pytest.raises(ValueError, match="empty"):
        measure.read_wrdata(write(tmp_path, "blank.txt", "\n  \n"))
    with pytest.raises(ValueError, match="rows"):
        measure.read_wrdata(write(tmp_path, "header.txt", lines[0]))
    with pytest.raises(ValueError, match="rows"):
        measure.read_wrdata(write(tmp_path, "one.txt", "".join(lines[:2])))
    assert len(measure.read_wrdata(write(tmp_path, "two.txt", "".join(lines[:3])))["time"]) == 2


# crossings

def test_crossings_sine():
    frequency = 100e6
    period = 1 / frequency
    # sample 100 points a period with seeded jitter, as an adaptive step would
    t = (np.arange(1000) + np.random.default_rng(7).uniform(-0.3, 0.3, 1000)) * period / 100 + period / 200
    v = 0.6 + 0.5 * np.sin(2 * np.pi * frequency * t)
    rises = measure.crossings(t, v, 0.85, "rise")
    falls = measure.crossings(t, v, 0.85, "fall")
    # sin = 0.5 at 1/12 of a period rising, 5/12 falling
    expected_rises = (np.arange(10) + 1 / 12) * period
    expected_falls = (np.arange(10) + 5 / 12) * period
    expected_rises = expected_rises[(expected_rises > t[0]) & (expected_rises < t[-1])]
    expected_falls = expected_falls[(expected_falls > t[0]) & (expected_falls < t[-1])]
    assert rises.size == expected_rises.size == 10
    assert falls.size == expected_falls.size == 10
    assert np.max(np.abs(rises - expected_rises)) < 1e-3 * period
    assert np.max(np.abs(falls - expected_falls)) < 1e-3 * period


def test_crossings_exact_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.2, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.625])
    assert measure.crossings(t, v, 2.0, "rise").size == 0


def test_crossings_touching_level_alternates():
    t = np.arange(7.0)
    v = np.array([0.0, 0.6, 0.6, 0.0, 0.6, 1.2, 0.0])
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises == pytest.approx([1.0, 4.0])
    assert falls == pytest.approx([2.0, 5.5])


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], 0.5, "rising"),
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
    ([0, np.inf, 2], [0, 1, 0], 0.5, "fall"),
    ([0, 1, 2], [0, 1, 0], np.nan, "rise"),
    ([0, 1, 2], [0, 1, 0], "half", "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 1], [0, 1, 0], 0.5, "rise"),
    (["a", "b"], [0, 1], 0.5, "rise"),
    ([[0, 1], [2, 3]], [[0, 1], [0, 1]], 0.5, "rise"),
])
def test_crossings_bad_input(t, v, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(t, v, level, edge)


# periods and frequency

@pytest.mark.parametrize("target", [256e6, 480e6])
def test_frequency(target):
    edges = clock_edges(target, 1001)
    assert measure.frequency(edges) == pytest.approx(target, rel=1e-9)
    assert measure.periods(edges) == pytest.approx(np.full(1000, 1 / target), rel=1e-6)


def test_frequency_is_mean_over_train():
    edges = np.array([0.0, 1e-9, 3e-9, 4e-9, 8e-9])
    assert measure.frequency(edges) == pytest.approx(0.5e9)
    assert measure.periods(edges) == pytest.approx([1e-9, 2e-9, 1e-9, 4e-9])


@pytest.mark.parametrize("edges", [[], [1e-9], [1e-9, 1e-9], [2e-9, 1e-9], [0, 1e-9, 0.5e-9],
                                   [0, np.nan], [0, np.inf], None, "edges"])
def test_frequency_bad_input(edges):
    with pytest.raises(ValueError):
        measure.frequency(edges)
    with pytest.raises(ValueError):
        measure.periods(edges)
    with pytest.raises(ValueError):
        measure.instantaneous_frequency(edges)


# duty

@pytest.mark.parametrize("target", [40.0, 60.0, 50.0])
def test_duty_square(target):
    t, v = square(480e6, target, 20)
    assert measure.duty(t, v, 0.6) == pytest.approx(target, abs=0.05)


def test_duty_starts_high_and_ends_mid_period():
    t, v = square(256e6, 40.0, 7.5, start=0.2)
    assert v[0] > 0.6
    assert measure.duty(t, v, 0.6) == pytest.approx(40.0, abs=0.05)


def test_duty_whole_periods_only():
    t = np.arange(0, 10.0, 0.5)
    # high 1 of every 4 units, then a long high tail that is no whole period
    v = np.array([0, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1], dtype=float)
    assert measure.duty(t, v, 0.5) == pytest.approx(25.0)


@pytest.mark.parametrize("cycles", [0.5, 1.5])
def test_duty_too_few_periods(cycles):
    t, v = square(480e6, 40.0, cycles, start=0.9)
    with pytest.raises(ValueError):
        measure.duty(t, v, 0.6)


def test_duty_bad_input():
    t, v = square(480e6, 40.0, 10)
    with pytest.raises(ValueError):
        measure.duty(t, v[:-1], 0.6)
    with pytest.raises(ValueError):
        measure.duty(t, np.where(np.arange(t.size) == 30, np.nan, v), 0.6)
    with pytest.raises(ValueError):
        measure.duty(t, np.zeros_like(t), 0.6)


# phase error

@pytest.mark.parametrize("offset", [150e-12, -80e-12])
def test_phase_error_sign(offset):
    ref = clock_edges(32e6, 40)
    div = ref + offset
    error = measure.phase_error(ref, div)
    assert error.size == 40
    assert error == pytest.approx(np.full(40, offset), abs=1e-15)


def test_phase_error_pairs_only_near_edges():
    ref = clock_edges(32e6, 20)
    # DIV starts late, misses one edge and carries a varying error
    div = ref[5:] + np.linspace(-200e-12, 300e-12, 15)
    div = np.delete(div, 4)
    error = measure.phase_error(ref, div)
    expected = np.delete(np.linspace(-200e-12, 300e-12, 15), 4)
    assert error == pytest.approx(expected, abs=1e-15)


def test_phase_error_nearest_edge():
    period = 1 / 32e6
    ref = clock_edges(32e6, 10)
    # a DIV lag of 0.7 periods is nearest to the next REF edge: DIV leads it by 0.3
    error = measure.phase_error(ref, ref + 0.7 * period)
    assert error == pytest.approx(np.full(9, -0.3 * period), rel=1e-9)


@pytest.mark.parametrize("ref, div", [
    (clock_edges(32e6, 10), clock_edges(32e6, 10, start=1e-3)),
    (clock_edges(32e6, 1), clock_edges(32e6, 10)),
    (clock_edges(32e6, 10), clock_edges(32e6, 1)),
    ([], clock_edges(32e6, 10)),
    (clock_edges(32e6, 10)[::-1], clock_edges(32e6, 10)),
    (clock_edges(32e6, 10), np.append(clock_edges(32e6, 9), np.nan)),
])
def test_phase_error_bad_input(ref, div):
    with pytest.raises(ValueError):
        measure.phase_error(ref, div)


# tone amplitude and instantaneous frequency

def test_tone_amplitude_on_offset_and_drift():
    rng = np.random.default_rng(11)
    times = np.sort(rng.uniform(0, 3.3e-6, 800))
    values = 0.6 + 0.05e6 * times + 0.37 * np.sin(2 * np.pi * 1e6 * times + 0.4)
    assert measure.tone_amplitude(times, values, 1e6) == pytest.approx(0.37, rel=1e-3)


def test_tone_amplitude_dense_steps():
    # ngspice crowds its steps round edges; the fit weights samples by their interval
    times = np.concatenate([np.linspace(0, 1e-6, 50, endpoint=False), np.linspace(1e-6, 1.2e-6, 2000, endpoint=False),
                            np.linspace(1.2e-6, 4e-6, 140)])
    values = 0.1 + 0.02 * np.cos(2 * np.pi * 1e6 * times) + 0.3 * np.sin(2 * np.pi * 7e6 * times)
    assert measure.tone_amplitude(times, values, 1e6) == pytest.approx(0.02, rel=0.02)


def test_tone_amplitude_other_frequency():
    times = np.linspace(0, 4e-6, 400)
    values = 0.37 * np.sin(2 * np.pi * 1e6 * times)
    assert measure.tone_amplitude(times, values, 2e6) < 0.01


@pytest.mark.parametrize("times, values, tone", [
    (np.linspace(0, 4e-6, 7), np.zeros(7), 1e6),
    (np.linspace(0, 0.9e-6, 100), np.zeros(100), 1e6),
    (np.linspace(0, 4e-6, 100), np.zeros(99), 1e6),
    (np.linspace(0, 4e-6, 100), np.zeros(100), 0.0),
    (np.linspace(0, 4e-6, 100), np.zeros(100), -1e6),
    (np.linspace(0, 4e-6, 100), np.zeros(100), np.nan),
    (np.linspace(0, 4e-6, 100), np.full(100, np.nan), 1e6),
    (np.linspace(4e-6, 0, 100), np.zeros(100), 1e6),
])
def test_tone_amplitude_bad_input(times, values, tone):
    with pytest.raises(ValueError):
        measure.tone_amplitude(times, values, tone)



# tone transfer of a loop

F_REF = 32e6


def toned_edges(cycles, tones, start=1e-6):
    """Return REF edges at 32 MHz from START, moved by each (peak, frequency, phase) tone."""
    grid = start + np.arange(cycles) / F_REF
    return grid + sum(peak * np.sin(2 * np.pi * f * (grid - start) + phase) for peak, f, phase in tones)


def loop_follows(ref, gain, offset=20e-12, first=0.0):
    """Return DIV edges of a loop that takes GAIN of each cycle's error away in the next."""
    grid = ref[0] + np.arange(ref.size) / F_REF
    reference = ref - grid
    div = np.empty_like(reference)
    div[0] = first
    for k in range(1, ref.size):
        div[k] = div[k - 1] - gain * (div[k - 1] - reference[k - 1])
    return grid + div + offset


def first_order_loop(gain, tone):
    """Return the gain at TONE of that loop: g z^-1 / (1 - (1 - g) z^-1)."""
    z = np.exp(2j * np.pi * tone / F_REF)
    return gain / z / (1 - (1 - gain) / z)


def test_tone_transfer_of_a_delay_is_one_with_a_lagging_phase():
    ref = toned_edges(64, [(100e-12, 1e6, 0.0), (100e-12, 3e6, 0.3)])
    delay = 5e-9
    div = ref + 30e-12 + 100e-12 * (np.sin(2 * np.pi * 1e6 * (ref - 1e-6 - delay))
                                    - np.sin(2 * np.pi * 1e6 * (ref - 1e-6)))
    gains, residual = measure.tone_transfer(ref, div, F_REF, [1e6, 3e6])
    assert abs(gains[1e6]) == pytest.approx(1.0, abs=0.01)
    assert np.angle(gains[1e6]) == pytest.approx(-2 * np.pi * 1e6 * delay, abs=0.01)
    assert gains[3e6] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("gain", [0.17, 0.45])
def test_tone_transfer_of_a_first_order_loop(gain):
    ref = toned_edges(32 * 12, [(100e-12, 1e6, 0.0), (100e-12, 3e6, 1.1)])
    div = loop_follows(ref, gain)
    window = slice(32 * 10, 32 * 12)
    gains, residual = measure.tone_transfer(ref[window], div[window], F_REF, [1e6, 3e6])
    for tone in (1e6, 3e6):
        assert gains[tone] == pytest.approx(first_order_loop(gain, tone), abs=1e-4)
    assert residual < 0.01e-12


def test_tone_transfer_residual_reads_what_no_tone_explains():
    ref = toned_edges(32, [(100e-12, 1e6, 0.0)])
    # above the fitted multiples and even about the window's middle, so the fit's drift takes none of it
    middle = 1e-6 + 15.5 / F_REF
    other = 10e-12 * np.cos(2 * np.pi * 8e6 * (1e-6 + np.arange(32) / F_REF - middle))
    gains, residual = measure.tone_transfer(ref, ref + other, F_REF, [1e6])
    assert gains[1e6] == pytest.approx(1.0, abs=1e-6)
    assert residual == pytest.approx(10e-12 / math.sqrt(2), rel=0.01)


def test_tone_transfer_takes_up_a_detector_harmonic():
    ref = toned_edges(32 * 12, [(100e-12, 1e6, 0.0), (100e-12, 3e6, 1.1)])
    window = slice(32 * 10, 32 * 11)
    div = loop_follows(ref, 0.25)
    harmonic = div + 15e-12 * np.sin(2 * np.pi * 2e6 * (ref - 1e-6) + 0.7)
    clean, _ = measure.tone_transfer(ref[window], div[window], F_REF, [1e6, 3e6])
    gains, residual = measure.tone_transfer(ref[window], harmonic[window], F_REF, [1e6, 3e6])
    assert gains[1e6] == pytest.approx(clean[1e6], abs=1e-4)
    assert residual < 0.01e-12


def test_tone_transfer_half_the_tone_and_its_inverse():
    ref = toned_edges(32, [(100e-12, 1e6, 0.0)])
    div = ref - 0.5 * 100e-12 * np.sin(2 * np.pi * 1e6 * (ref - 1e-6))
    assert abs(measure.tone_transfer(ref, div, F_REF, [1e6])[0][1e6]) == pytest.approx(0.5, rel=1e-3)
    assert abs(measure.tone_transfer(div, ref, F_REF, [1e6])[0][1e6]) == pytest.approx(2.0, rel=1e-3)


def test_tone_transfer_ignores_a_slow_drift_and_a_standing_error():
    ref = toned_edges(64, [(100e-12, 1e6, 0.0)])
    div = loop_follows(ref, 0.3, offset=-80e-12) + np.linspace(0, 15e-12, ref.size)
    plain = loop_follows(ref, 0.3)
    window = slice(32, 64)
    drifted = measure.tone_transfer(ref[window], div[window], F_REF, [1e6])[0][1e6]
    clean = measure.tone_transfer(ref[window], plain[window], F_REF, [1e6])[0][1e6]
    assert drifted == pytest.approx(clean, abs=2e-3)


def test_first_order_bandwidth_reads_its_corner():
    for corner in (0.75e6, 2.3e6):
        gain = 1 / (1 + 1j * 1e6 / corner)
        assert measure.first_order_bandwidth(gain, 1e6) == pytest.approx(corner, rel=1e-9)
    assert measure.first_order_bandwidth(0.600, 1e6) == pytest.approx(0.75e6, rel=1e-9)


@pytest.mark.parametrize("gain, tone", [(1.0, 1e6), (1.2, 1e6), (0.0, 1e6), (np.nan, 1e6), ("x", 1e6),
                                        (0.5, 0.0), (0.5, -1e6)])
def test_first_order_bandwidth_bad_input(gain, tone):
    with pytest.raises(ValueError):
        measure.first_order_bandwidth(gain, tone)


def tone_case(name):
    ref = toned_edges(32, [(100e-12, 1e6, 0.0)])
    div = ref + 10e-12
    tones = [1e6]
    if name == "nan":
        ref = ref.copy()
        ref[5] = np.nan
    elif name == "backwards":
        ref, div = ref[::-1], div[::-1]
    elif name == "short":
        ref, div = ref[:20], div[:20]
    elif name == "part period":
        ref, div = toned_edges(40, [(100e-12, 1e6, 0.0)]), toned_edges(40, [(100e-12, 1e6, 0.0)])
    elif name == "missing div":
        div = np.delete(div, 10)
    elif name == "no tone":
        ref = toned_edges(32, [])
        div = ref + 10e-12
    elif name == "tone too high":
        tones = [20e6]
    elif name == "repeated tone":
        tones = [1e6, 1e6]
    elif name == "no tones":
        tones = []
    elif name == "not a multiple":
        tones = [1e6, 2.5e6]
    elif name == "past the harmonics":
        tones = [1e6, 7e6]
    return ref, div, tones


@pytest.mark.parametrize("name", ["nan", "backwards", "short", "part period", "missing div", "no tone",
                                  "tone too high", "repeated tone", "no tones", "not a multiple",
                                  "past the harmonics"])
def test_tone_transfer_bad_input(name):
    ref, div, tones = tone_case(name)
    with pytest.raises(ValueError):
        measure.tone_transfer(ref, div, F_REF, tones)


def test_instantaneous_frequency_step():
    edges = np.concatenate([np.arange(5) / 256e6, 4 / 256e6 + np.arange(1, 6) / 480e6])
    mid, freq = measure.instantaneous_frequency(edges)
    assert mid.size == freq.size == 9
    assert freq[:4] == pytest.approx(np.full(4, 256e6))
    assert freq[4:] == pytest.approx(np.full(5, 480e6))
    assert mid[0] == pytest.approx(0.5 / 256e6)
    assert mid[4] == pytest.approx(4 / 256e6 + 0.5 / 480e6)


def test_supply_tone_frequency_deviation():
    edges = frequency_modulated_edges(480e6, 2e6, 1e6, 1921)
    mid, freq = measure.instantaneous_frequency(edges)
    assert measure.frequency(edges) == pytest.approx(480e6, rel=1e-3)
    assert measure.tone_amplitude(mid, freq, 1e6) == pytest.approx(2e6, rel=1e-3)


# spur

def test_spur_known_modulation():
    edges = modulated_edges(480e6, 0.01, 1e6, 4800)
    assert measure.spur_dbc(edges, 480e6, 1e6) == pytest.approx(-46.02, abs=0.2)


def test_spur_off_grid_offset_and_carrier():
    edges = modulated_edges(256e6 * (1 + 2e-4), 0.02, 3.7e6, 2600)
    assert measure.spur_dbc(edges, 256e6, 3.7e6) == pytest.approx(20 * math.log10(0.01), abs=0.2)


def test_spur_clean_clock():
    assert measure.spur_dbc(clock_edges(480e6, 4800, start=2.1e-9), 480e6, 1e6) < -80
    assert measure.spur_dbc(clock_edges(480e6, 4800), 480e6 * (1 + 1e-4), 1e6) < -80


@pytest.mark.parametrize("edges, carrier, offset", [
    (clock_edges(480e6, 7), 480e6, 100e6),
    (clock_edges(480e6, 1000), 480e6, 1e6),
    (clock_edges(480e6, 4800), 480e6, 300e6),
    (clock_edges(480e6, 4800), 0.0, 1e6),
    (clock_edges(480e6, 4800), 480e6, -1e6),
    (clock_edges(480e6, 4800)[::-1], 480e6, 1e6),
    (np.append(clock_edges(480e6, 4800), np.inf), 480e6, 1e6),
])
def test_spur_bad_input(edges, carrier, offset):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, carrier, offset)


# worst

@pytest.mark.parametrize("values, expected", [
    ([48.1, 52.6], 52.6),
    ([52.6, 48.1], 52.6),
    ([47.0, 52.6], 47.0),
    ([52.6, 47.0], 47.0),
    ([50.2, 49.5, 51.0, 48.7], 48.7),
    ([50.0], 50.0),
])
def test_worst_duty(values, expected):
    assert measure.worst(values, 50.0) == expected


def test_worst_keeps_sign():
    assert measure.worst([-120e-12, 60e-12], 0.0) == -120e-12
    assert measure.worst([60e-12, -120e-12], 0.0) == -120e-12


@pytest.mark.parametrize("values, target", [([], 50.0), ([50.0, np.nan], 50.0), ([50.0], np.nan), (None, 50.0)])
def test_worst_bad_input(values, target):
    with pytest.raises(ValueError):
        measure.worst(values, target)
