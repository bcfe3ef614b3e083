"""Corrector measurements on signals of known answer"""

import numpy as np
import pytest

from doorail import duty_measure

VDD = 1.2
LEVEL = 0.6
PERIOD = 1 / 480e6
EDGE = 40e-12
STEP = 5e-12


# signal makers

def clock(highs, period=PERIOD, start=1e-9):
    """Sample a trapezoid clock whose Kth period, from START, is high for HIGHS[K] seconds;
    a width of 0 leaves that period low. Crossings of LEVEL fall exactly on the edges."""
    times, levels = [0.0], [0.0]
    for k, high in enumerate(highs):
        if high <= 0:
            continue
        rise = start + k * period
        fall = rise + high
        times += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    end = start + len(highs) * period
    times.append(end)
    levels.append(0.0)
    t = np.arange(0, end, STEP)
    return t, np.interp(t, times, levels)


def rises(count, period=PERIOD, start=1e-9):
    return start + np.arange(count) * period


# pulse widths

def test_high_and_low_times_of_a_40_percent_clock():
    t, v = clock([0.4 * PERIOD] * 10)
    high, low = duty_measure.high_low_times(t, v, LEVEL)
    assert high.size == 10 and low.size == 9
    assert high == pytest.approx(0.4 * PERIOD, abs=0.2e-12)
    assert low == pytest.approx(0.6 * PERIOD, abs=0.2e-12)


def test_shortest_pulses_are_found_in_either_place():
    widths = [0.5 * PERIOD] * 10
    widths[3] = 150e-12
    t, v = clock(widths)
    high, low = duty_measure.high_low_times(t, v, LEVEL)
    assert high.min() == pytest.approx(150e-12, abs=0.2e-12)
    assert low.min() == pytest.approx(0.5 * PERIOD, abs=0.2e-12)

    # a long high pulse makes the short low one
    widths[3] = PERIOD - 120e-12
    t, v = clock(widths)
    high, low = duty_measure.high_low_times(t, v, LEVEL)
    assert low.min() == pytest.approx(120e-12, abs=0.2e-12)
    assert high.min() == pytest.approx(0.5 * PERIOD, abs=0.2e-12)


def test_high_low_times_refuse_a_flat_or_garbled_signal():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(ValueError, match="whole"):
        duty_measure.high_low_times(t, np.zeros_like(t), LEVEL)
    _, v = clock([0.5 * PERIOD] * 5)
    with pytest.raises(ValueError):
        duty_measure.high_low_times(t, v, LEVEL)
    t, v = clock([0.5 * PERIOD] * 5)
    v[100] = np.nan
    with pytest.raises(ValueError):
        duty_measure.high_low_times(t, v, LEVEL)


# running duty

def test_running_duty_follows_a_step_from_42_to_50_percent():
    t, v = clock([0.42 * PERIOD] * 30 + [0.5 * PERIOD] * 30)
    ends, duty = duty_measure.running_duty(t, v, LEVEL, 10)
    assert ends.size == duty.size == 59 - 10 + 1
    assert ends[0] == pytest.approx(1e-9 + 10 * PERIOD, abs=0.2e-12)
    assert duty[0] == pytest.approx(42, abs=0.01)
    assert duty[-1] == pytest.approx(50, abs=0.01)
    assert duty[25] == pytest.approx(42 + 8 * 5 / 10, abs=0.01)


def test_running_duty_keeps_to_its_window():
    t, v = clock([0.42 * PERIOD] * 30 + [0.58 * PERIOD] * 30)
    _, early = duty_measure.running_duty(t, v, LEVEL, 5, stop=1e-9 + 20 * PERIOD)
    _, late = duty_measure.running_duty(t, v, LEVEL, 5, start=1e-9 + 35 * PERIOD)
    assert early == pytest.approx(42, abs=0.01)
    assert late == pytest.approx(58, abs=0.01)


def test_running_duty_refuses_too_few_periods_or_a_bad_count():
    t, v = clock([0.5 * PERIOD] * 8)
    with pytest.raises(ValueError, match="whole periods"):
        duty_measure.running_duty(t, v, LEVEL, 8)
    for cycles in (0, 2.5, True):
        with pytest.raises(ValueError, match="cycles"):
            duty_measure.running_duty(t, v, LEVEL, cycles)
    with pytest.raises(ValueError, match="start"):
        duty_measure.running_duty(t, v, LEVEL, 2, start=5e-9, stop=4e-9)


# settling

@pytest.mark.parametrize("first", [0.42, 0.58])
def test_settling_time_from_either_side(first):
    # runs of 20 holding k periods off by 8 % lie 0.4 k % away, so the last outside the 0.5 %
    # band holds two of them: periods 28 to 47, ending at the rise that starts period 48
    t, v = clock([first * PERIOD] * 30 + [0.5 * PERIOD] * 40)
    settle = duty_measure.settling_time(t, v, LEVEL, 20, 0.5, 0.0, t[-1])
    assert settle == pytest.approx(1e-9 + 48 * PERIOD, abs=0.2e-12)

    # measured from a later start, the same edge sets it
    later = duty_measure.settling_time(t, v, LEVEL, 20, 0.5, 5e-9, t[-1])
    assert later == pytest.approx(1e-9 + 48 * PERIOD - 5e-9, abs=0.2e-12)


def test_settling_time_is_zero_when_settled_and_refuses_a_bad_band():
    t, v = clock([0.5 * PERIOD] * 40)
    assert duty_measure.settling_time(t, v, LEVEL, 20, 0.5, 0.0, t[-1]) == 0.0
    with pytest.raises(ValueError, match="band"):
        duty_measure.settling_time(t, v, LEVEL, 20, 0.0, 0.0, t[-1])
    with pytest.raises(ValueError, match="whole periods"):
        duty_measure.settling_time(t, v, LEVEL, 20, 0.5, 0.0, 10e-9)


# dropped and extra pulses

def test_pulse_slips_of_a_clean_clock_are_none():
    t, v = clock([0.5 * PERIOD] * 20)
    assert duty_measure.pulse_slips(t, v, LEVEL, PERIOD) == (0, 0)


def test_pulse_slips_count_a_dropped_pulse():
    widths = [0.5 * PERIOD] * 20
    widths[7] = 0
    t, v = clock(widths)
    assert duty_measure.pulse_slips(t, v, LEVEL, PERIOD) == (1, 1)

    # two dropped in a row stretch one period to three
    widths[8] = 0
    t, v = clock(widths)
    assert duty_measure.pulse_slips(t, v, LEVEL, PERIOD) == (1, 2)


def test_pulse_slips_count_an_extra_pulse():
    t, v = clock([0.5 * PERIOD] * 20)
    split = (t > 1e-9 + 5.2 * PERIOD) & (t < 1e-9 + 5.3 * PERIOD)
    v[split] = 0.0

    # the rise at 5.3 periods leaves one period of 0.3 and one of 0.7
    assert duty_measure.pulse_slips(t, v, LEVEL, PERIOD) == (1, -1)


def test_pulse_slips_refuse_a_flat_signal_or_a_bad_period():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(ValueError, match="rising edges"):
        duty_measure.pulse_slips(t, np.zeros_like(t), LEVEL, PERIOD)
    t, v = clock([0.5 * PERIOD] * 5)
    with pytest.raises(ValueError, match="period"):
        duty_measure.pulse_slips(t, v, LEVEL, 0.0)
