"""Closed-loop measurement cases of known answer."""

import numpy as np
import pytest

from doorail import measure

T_REF = 1 / 32e6


def wave(rises, falls, stop, edge=50e-12, step=5e-12, high=1.2):
    """Sample a wave that crosses high / 2 at the given rise and fall times."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / edge + 0.5, 0, 1)
    for fall in falls:
        v -= np.clip((t - fall) / edge + 0.5, 0, 1)
    return t, high * v


def clock(period, duty, count, start=1e-9):
    rises = start + period * np.arange(count)
    return rises, rises + duty / 100 * period


def code_waves(t, changes, width, swing=1.2, edge=50e-12, active_low=True):
    """Return bit waveforms, MSB first, of a code that takes each (time, code) of CHANGES."""
    bits = []
    for position in range(width - 1, -1, -1):
        v = np.zeros_like(t)
        previous = 0
        for time, code in changes:
            level = (code >> position) & 1
            v += (level - previous) * np.clip((t - time) / edge + 0.5, 0, 1)
            previous = level
        bits.append(swing * (1 - v) if active_low else swing * v)
    return bits


# phase error a cycle

@pytest.mark.parametrize("offsets", [[1e-9, 700e-12, 300e-12, -50e-12, 20e-12],
                                     [-400e-12, -100e-12, 60e-12, 10e-12, -5e-12]])
def test_cycle_errors_known(offsets):
    ref = 5e-9 + T_REF * np.arange(8)
    div = ref[:5] + np.array(offsets)
    print("offsets", offsets)
    assert measure.cycle_errors(ref, div, 5) == pytest.approx(offsets, abs=1e-15)


def test_cycle_errors_takes_the_nearest_edge():
    ref = 5e-9 + T_REF * np.arange(6)
    # a DIV edge 0.7 periods after one REF edge leads the next one by 0.3 periods
    div = ref[:5] + 0.7 * T_REF
    assert measure.cycle_errors(ref[1:], div, 4) == pytest.approx(np.full(4, -0.3 * T_REF), rel=1e-9)


def test_cycle_errors_missing_edge_fails():
    ref = 5e-9 + T_REF * np.arange(10)
    div = np.delete(ref + 100e-12, 4)
    assert measure.cycle_errors(ref, div, 4) == pytest.approx(np.full(4, 100e-12), abs=1e-15)
    with pytest.raises(ValueError, match="REF edge 4"):
        measure.cycle_errors(ref, div, 6)


@pytest.mark.parametrize("ref, div, cycles", [
    (5e-9 + T_REF * np.arange(4), 5e-9 + T_REF * np.arange(4), 5),
    (5e-9 + T_REF * np.arange(4), 5e-9 + T_REF * np.arange(4), 0),
    (5e-9 + T_REF * np.arange(4), 5e-9 + T_REF * np.arange(4), 2.0),
    ([5e-9], [5e-9], 1),
    (5e-9 + T_REF * np.arange(4), [], 2),
    (5e-9 + T_REF * np.arange(4)[::-1], 5e-9 + T_REF * np.arange(4), 2),
    (5e-9 + T_REF * np.arange(4), [np.nan, 1e-6], 2),
])
def test_cycle_errors_bad_input(ref, div, cycles):
    with pytest.raises(ValueError):
        measure.cycle_errors(ref, div, cycles)


# pulse widths

def test_pulse_widths_clock():
    rises, falls = clock(1 / 480e6, 40, 12)
    t, v = wave(rises, falls, 30e-9)
    high, low = measure.pulse_widths(t, v, 0.6)
    assert high == pytest.approx(np.full(12, 0.4 / 480e6), abs=0.2e-12)
    assert low == pytest.approx(np.full(11, 0.6 / 480e6), abs=0.2e-12)


@pytest.mark.parametrize("short_high", [True, False])
def test_pulse_widths_finds_a_runt(short_high):
    rises, falls = clock(1 / 480e6, 50, 12)
    # shorten one high pulse or one low pulse to 300 ps
    if short_high:
        falls[6] = rises[6] + 300e-12
    else:
        rises[7] = falls[6] + 300e-12
    t, v = wave(rises, falls, 30e-9)
    high, low = measure.pulse_widths(t, v, 0.6)
    print("shortest high", high.min(), "shortest low", low.min())
    assert (high.min() if short_high else low.min()) == pytest.approx(300e-12, abs=0.2e-12)
    assert (low.min() if short_high else high.min()) == pytest.approx(0.5 / 480e6, abs=1e-12)


def test_pulse_widths_no_whole_pulse_fails():
    t, v = wave([2e-9], [], 10e-9)
    with pytest.raises(ValueError):
        measure.pulse_widths(t, v, 0.6)
    t, v = wave([], [], 10e-9)
    with pytest.raises(ValueError):
        measure.pulse_widths(t, v, 0.6)


# duty over the last cycles

def test_duty_of_last_ignores_the_start():
    period = 1 / 480e6
    first_rises, first_falls = clock(period, 70, 20)
    last_rises, last_falls = clock(period, 44, 22, start=first_rises[-1] + period)
    t, v = wave(np.append(first_rises, last_rises), np.append(first_falls, last_falls), 95e-9)
    assert measure.duty_of_last(t, v, 0.6, 20) == pytest.approx(44.0, abs=0.02)
    assert measure.duty(t, v, 0.6) > 55


@pytest.mark.parametrize("duty", [42.0, 58.0])
def test_duty_of_last_known(duty):
    rises, falls = clock(1 / 256e6, duty, 30)
    t, v = wave(rises, falls, 125e-9)
    assert measure.duty_of_last(t, v, 0.6, 20) == pytest.approx(duty, abs=0.02)


def test_duty_of_last_too_few_periods():
    rises, falls = clock(1 / 256e6, 50, 10)
    t, v = wave(rises, falls, 45e-9)
    with pytest.raises(ValueError):
        measure.duty_of_last(t, v, 0.6, 20)
    with pytest.raises(ValueError):
        measure.duty_of_last(t, v, 0.6, 0)


# codes read from bit waveforms

def test_code_samples_active_low():
    t = np.arange(0, 100e-9, 10e-12)
    changes = [(0.0, 2048), (20e-9, 2049), (40e-9, 2047), (60e-9, 1030)]
    bits = code_waves(t, changes, 12)
    times = np.array([10e-9, 30e-9, 50e-9, 80e-9])
    assert list(measure.code_samples(t, bits, 0.6, times)) == [2048, 2049, 2047, 1030]


def test_code_samples_active_high_and_bit_order():
    t = np.arange(0, 40e-9, 10e-12)
    bits = code_waves(t, [(0.0, 0b100), (20e-9, 0b001)], 3, active_low=False)
    assert list(measure.code_samples(t, bits, 0.6, [10e-9, 30e-9], active_low=False)) == [4, 1]
    assert list(measure.code_samples(t, bits, 0.6, [10e-9, 30e-9], active_low=True)) == [3, 6]


def test_code_samples_bad_input():
    t = np.arange(0, 40e-9, 10e-12)
    bits = code_waves(t, [(0.0, 5), (20e-9, 6)], 3)
    with pytest.raises(ValueError, match="neither high nor low"):
        measure.code_samples(t, bits, 0.6, [20e-9])
    with pytest.raises(ValueError):
        measure.code_samples(t, bits, 0.6, [50e-9])
    with pytest.raises(ValueError):
        measure.code_samples(t, [], 0.6, [10e-9])
    with pytest.raises(ValueError):
        measure.code_samples(t, [bits[0][:-1]], 0.6, [10e-9])


# integral path response

def test_integral_response_right_way():
    errors = np.array([1e-9, 800e-12, 500e-12, 200e-12, -30e-12, 40e-12, -20e-12, 10e-12, -5e-12])
    codes = np.array([2000, 2000, 2000, 2001, 2001, 2002, 2002, 2001, 2001])
    # the error turns at index 4, so the stretch ends at index 6
    assert measure.integral_response(codes, errors) == (2.0, 1)
    assert measure.integral_response(-codes, errors) == (-2.0, -1)


def test_integral_response_negative_error():
    errors = -np.array([1e-9, 700e-12, 300e-12, 100e-12, 50e-12])
    codes = np.array([900, 899, 899, 897, 897])
    assert measure.integral_response(codes, errors) == (-3.0, 1)


def test_integral_response_no_move():
    errors = np.array([1e-9, 500e-12, -100e-12, 100e-12])
    assert measure.integral_response(np.full(4, 7), errors) == (0.0, 0)


@pytest.mark.parametrize("codes, errors", [
    ([1, 2, 3], [1e-9, 1e-9]),
    ([1, 2], [0.0, 1e-9]),
    ([1], [1e-9]),
    ([1, np.nan], [1e-9, 1e-9]),
])
def test_integral_response_bad_input(codes, errors):
    with pytest.raises(ValueError):
        measure.integral_response(codes, errors)


# model against transistors

def test_response_difference_known():
    step = 1e-9
    transistor = step * np.exp(-np.arange(45) / 3.0)
    model = transistor.copy()
    model[7] += 0.12 * step
    model[42] += 0.5 * step
    assert measure.response_difference(model, transistor, step, 40) == pytest.approx(12.0)
    assert measure.response_difference(transistor, model, step, 40) == pytest.approx(12.0)
    assert measure.response_difference(transistor, model, -step, 40) == pytest.approx(12.0)
    assert measure.response_difference(model, transistor, step, 45) == pytest.approx(50.0)
    assert measure.response_difference(model, transistor, 2 * step, 40) == pytest.approx(6.0)


@pytest.mark.parametrize("model, transistor, step, cycles", [
    (np.zeros(30), np.zeros(40), 1e-9, 40),
    (np.zeros(40), np.zeros(40), 0.0, 40),
    (np.zeros(40), np.zeros(40), "1n", 40),
    (np.zeros(40), np.zeros(40), 1e-9, 0),
    (np.append(np.zeros(39), np.nan), np.zeros(40), 1e-9, 40),
])
def test_response_difference_bad_input(model, transistor, step, cycles):
    with pytest.raises(ValueError):
        measure.response_difference(model, transistor, step, cycles)


# output edges a reference cycle

def test_edges_between_counts_n_a_cycle():
    div = 5e-9 + T_REF * np.arange(6)
    clock = div[0] + 0.3e-9 + T_REF / 15 * np.arange(5 * 15)
    assert list(measure.edges_between(clock, div)) == [15] * 5


def test_edges_between_sees_a_swallowed_pulse():
    div = 5e-9 + T_REF * np.arange(6)
    clock = np.delete(div[0] + 0.3e-9 + T_REF / 8 * np.arange(5 * 8), 19)
    assert list(measure.edges_between(clock, div)) == [8, 8, 7, 8, 8]


@pytest.mark.parametrize("edges, bounds", [
    ([], [0.0, 1.0]),
    ([0.5], [0.0]),
    ([0.5, 0.4], [0.0, 1.0]),
    ([0.5], [1.0, 0.0]),
    ([np.nan], [0.0, 1.0]),
])
def test_edges_between_bad_input(edges, bounds):
    with pytest.raises(ValueError):
        measure.edges_between(edges, bounds)
