"""Loop response measurements of known answer"""

import numpy as np
import pytest

from model import response

F_REF = 32e6


# responses of known loops

def first_order(g, cycles=80):
    """Step response of y[n+1] = y[n] + g (1 - y[n]), y[0] = 0."""
    return 1.0 - (1.0 - g) ** np.arange(cycles)


def second_order(radius, angle, cycles=120):
    """Step response of b z^-1 / (1 - a1 z^-1 - a2 z^-2) with unit DC gain."""
    a1, a2 = 2 * radius * np.cos(angle), -radius ** 2
    b = 1 - a1 - a2
    y = np.zeros(cycles)
    for n in range(1, cycles):
        y[n] = a1 * y[n - 1] + (a2 * y[n - 2] if n >= 2 else 0.0) + b
    return y


def test_first_order_reads_its_bandwidth_and_no_peaking():
    # |H| = 1/sqrt(2) where cos(w) = (1 + (1-g)^2 - 2 g^2) / (2 (1-g)): 1.8361 MHz at g = 0.3
    bandwidth, peaking = response.bandwidth_peaking(first_order(0.3), F_REF)
    assert bandwidth == pytest.approx(1.8361e6, rel=2e-3)
    assert peaking == pytest.approx(0.0, abs=0.01)


def test_first_order_bandwidth_follows_the_gain():
    low, _ = response.bandwidth_peaking(first_order(0.15), F_REF)
    high, _ = response.bandwidth_peaking(first_order(0.3), F_REF)
    assert high > 1.9 * low


def test_second_order_reads_its_peaking():
    # poles at 0.8 e^(+-0.3j): 0.405 dB and 2.2196 MHz; at 0.9 e^(+-0.25j): 2.942 dB and 1.9233 MHz
    bandwidth, peaking = response.bandwidth_peaking(second_order(0.8, 0.3), F_REF)
    assert peaking == pytest.approx(0.405, abs=0.02)
    assert bandwidth == pytest.approx(2.2196e6, rel=3e-3)
    bandwidth, peaking = response.bandwidth_peaking(second_order(0.9, 0.25, 200), F_REF)
    assert peaking == pytest.approx(2.942, abs=0.03)
    assert bandwidth == pytest.approx(1.9233e6, rel=3e-3)


def test_step_response_from_phase_errors():
    # REF moves 1 ns later at cycle 0; DIV follows with g = 0.3 from a 40 ps offset
    s = first_order(0.3)
    errors = 40e-12 + (s - 1.0) * 1e-9
    back = response.step_response(errors, 1e-9, 40e-12)
    assert back == pytest.approx(s, abs=1e-9)


def test_a_step_of_twice_the_size_is_refused():
    s = first_order(0.3)
    errors = (s - 1.0) * 1e-9
    with pytest.raises(ValueError, match="wrong amplitude or sign"):
        response.bandwidth_peaking(response.step_response(errors, 2e-9, 0.0), F_REF)
    with pytest.raises(ValueError, match="wrong amplitude or sign"):
        response.bandwidth_peaking(response.step_response(errors, 0.5e-9, 0.0), F_REF)


def test_a_swapped_sign_is_refused():
    s = first_order(0.3)
    errors = (s - 1.0) * 1e-9
    with pytest.raises(ValueError, match="wrong amplitude or sign"):
        response.bandwidth_peaking(response.step_response(errors, -1e-9, 0.0), F_REF)
    with pytest.raises(ValueError, match="wrong amplitude or sign"):
        response.bandwidth_peaking(-s, F_REF)


def test_garbled_responses_fail():
    with pytest.raises(ValueError):
        response.bandwidth_peaking([0.0, 0.3, float("nan")] + [1.0] * 20, F_REF)
    with pytest.raises(ValueError):
        response.bandwidth_peaking([0.0, 1.0, 1.0], F_REF)
    with pytest.raises(ValueError):
        response.bandwidth_peaking("0 0.3 0.5", F_REF)
    with pytest.raises(ValueError):
        response.bandwidth_peaking(first_order(0.3), 0)
    with pytest.raises(ValueError):
        response.step_response([0.0, 1e-9], 0.0, 0.0)


def test_a_response_that_never_falls_is_refused():
    # a step taken whole in one cycle has unit gain up to f_ref/2
    with pytest.raises(ValueError, match="above -3 dB"):
        response.bandwidth_peaking(np.r_[0.0, np.ones(40)], F_REF)


def test_average_steps_cuts_to_the_shortest():
    mean = response.average_steps([[0.0, 1.0, 2.0], [2.0, 3.0]])
    assert list(mean) == [1.0, 2.0]
    with pytest.raises(ValueError):
        response.average_steps([])


def test_settling_time_reads_the_last_excursion():
    t = np.arange(60) / F_REF
    errors = np.full(60, 20e-12)
    errors[:10] = 800e-12
    errors[14] = -250e-12
    assert response.settling_time(t, errors, 0.0, 200e-12) == pytest.approx(t[15])
    errors[14] = 150e-12
    assert response.settling_time(t, errors, 0.0, 200e-12) == pytest.approx(t[10])
    assert response.settling_time(t, errors, t[2], 200e-12) == pytest.approx(t[10] - t[2])


def test_settling_time_needs_cycles_inside_at_the_end():
    t = np.arange(30) / F_REF
    errors = np.full(30, 20e-12)
    errors[25] = 300e-12
    with pytest.raises(ValueError, match="stays there"):
        response.settling_time(t, errors, 0.0, 200e-12)
    with pytest.raises(ValueError):
        response.settling_time(t[:-1], errors, 0.0, 200e-12)
    with pytest.raises(ValueError):
        response.settling_time(t, errors, 0.0, -1)


def test_overshoot_of_a_frequency_step():
    period = 1 / 480e6
    edges = np.cumsum(np.r_[np.full(10, period), np.full(3, period / 1.05), np.full(10, period)])
    assert response.overshoot(edges, 480e6, 0.0) == pytest.approx(5.0, rel=1e-6)
    assert response.overshoot(edges, 480e6, edges[15]) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError):
        response.overshoot(edges[::-1], 480e6, 0.0)


def test_worst_takes_the_larger_in_both_orders():
    assert response.worst([12.5, 17.0]) == 17.0
    assert response.worst([17.0, 12.5]) == 17.0
    with pytest.raises(ValueError):
        response.worst([])
    with pytest.raises(ValueError):
        response.worst([1.0, float("nan")])


def test_settling_bound_reads_as_settling_time_where_it_settles():
    t = np.arange(60) / F_REF
    errors = np.full(60, 20e-12)
    errors[:10] = 800e-12
    errors[14] = -250e-12
    end = t[-1] + 1 / F_REF
    assert response.settling_bound(t, errors, 0.0, 200e-12, end) == (pytest.approx(t[15]), True)
    assert response.settling_bound(t, errors, t[2], 200e-12, end) == (pytest.approx(t[15] - t[2]), True)


def test_settling_bound_gives_the_run_length_where_it_never_settles():
    t = np.arange(60) / F_REF
    errors = np.full(60, 20e-12)
    errors[50] = 300e-12
    end = t[-1] + 1 / F_REF
    assert response.settling_bound(t, errors, t[5], 200e-12, end) == (pytest.approx(end - t[5]), False)
    errors[50] = -300e-12
    assert response.settling_bound(t, errors, t[5], 200e-12, end) == (pytest.approx(end - t[5]), False)


def test_settling_bound_refuses_garbled_input():
    t = np.arange(30) / F_REF
    errors = np.zeros(30)
    with pytest.raises(ValueError):
        response.settling_bound(t[:-1], errors, 0.0, 200e-12, 1e-6)
    with pytest.raises(ValueError):
        response.settling_bound(t[::-1], errors, 0.0, 200e-12, 1e-6)
    with pytest.raises(ValueError):
        response.settling_bound(t, errors, 0.0, 200e-12, t[-2])
    with pytest.raises(ValueError):
        response.settling_bound(t, errors, 0.0, 200e-12, "end")
    with pytest.raises(ValueError):
        response.settling_bound(t, np.r_[errors[:-1], np.nan], 0.0, 200e-12, 1e-6)
    with pytest.raises(ValueError):
        response.settling_bound(t, errors, 2e-6, 200e-12, 3e-6)


def test_locked_code_is_the_median_of_the_last_window():
    # 64 cycles: a climb to 1115, then 1105 with 1106 on every fourth cycle
    t = np.arange(64) / F_REF
    codes = np.r_[1100 + 3 * np.arange(6), np.full(58, 1105)]
    codes[8::4] = 1106
    locked, drift = response.locked_code(t, codes, 1e-6)
    assert locked == 1105 and drift == 0


def test_locked_code_shows_a_code_still_moving():
    t = np.arange(64) / F_REF
    locked, drift = response.locked_code(t, 1000 + np.arange(64) // 2, 1e-6)
    assert drift == pytest.approx(8, abs=1)
    locked, drift = response.locked_code(t, 1000 - np.arange(64) // 2, 1e-6)
    assert drift == pytest.approx(8, abs=1)


def test_locked_code_refuses_garbled_input():
    t = np.arange(64) / F_REF
    with pytest.raises(ValueError):
        response.locked_code(t[:10], np.full(10, 1100), 1e-6)
    with pytest.raises(ValueError):
        response.locked_code(t, np.full(63, 1100), 1e-6)
    with pytest.raises(ValueError):
        response.locked_code(t[::-1], np.full(64, 1100), 1e-6)
    with pytest.raises(ValueError):
        response.locked_code(t, np.r_[np.full(63, 1100), np.nan], 1e-6)
    with pytest.raises(ValueError):
        response.locked_code(t, np.full(64, 1100), 0)


def test_code_overshoot_takes_the_side_of_the_step():
    # a peak 15 codes above and a trough 5 below the locked 1105, in both orders
    for codes in ([1100, 1120, 1100, 1105], [1100, 1105, 1120, 1105], [1120, 1100, 1105]):
        assert response.code_overshoot(codes, 1105, 1) == 15
        assert response.code_overshoot(codes, 1105, -1) == 5
    assert response.code_overshoot([1105, 1106, 1105], 1105.5, 1) == 0.5


def test_code_overshoot_refuses_garbled_input():
    with pytest.raises(ValueError):
        response.code_overshoot([1100, 1105], 1105, 0)
    with pytest.raises(ValueError):
        response.code_overshoot([1100, 1105], 1105, "up")
    with pytest.raises(ValueError):
        response.code_overshoot([], 1105, 1)
    with pytest.raises(ValueError):
        response.code_overshoot([1100, 1105], float("nan"), 1)
    with pytest.raises(ValueError):
        response.code_overshoot("1100 1105", 1105, 1)
