"""Model runs read back from recorded results of known answer"""

import types

import numpy as np
import pytest

from model import card, deck, fit, response, runs

T_REF = 1 / 32e6


class Recorded:
    """A stand-in for deck.Result with recorded nets and phase errors made up by a test."""

    def __init__(self, ref, errors, nets=None, enable=0.5e-6, end=None):
        self.ref, self.errors = np.asarray(ref), np.asarray(errors)
        self.nets = nets or {}
        self.enable = enable
        self.end = end if end is not None else float(self.ref[-1]) + T_REF

    def phase_errors(self, start=0.0):
        kept = self.ref >= start
        return self.ref[kept], self.errors[kept]

    def edges(self, net):
        times, values = self.nets.get(net, (np.array([0.0]), np.array([0])))
        previous = np.r_[-1, values[:-1]]
        return times[(values == 1) & (previous != 1) & (np.arange(values.size) > 0)]

    def lock_time(self):
        rises = self.edges("LOCK")
        return float(rises[0]) if rises.size else None

    def enable_time(self):
        return self.enable


def net(*changes):
    """Return a recorded net from (time, value) changes, starting low at time zero."""
    times = [0.0] + [t for t, _ in changes]
    values = [0] + [v for _, v in changes]
    return np.array(times), np.array(values)


def test_ip_defaults_read_all_eight_from_the_logic():
    defaults = runs.ip_defaults()
    assert sorted(defaults) == list(range(8, 16))
    assert all(1 <= code <= 63 for code in defaults.values())


def test_loop_gain_grows_with_the_code():
    p = fit.plan_parameters()
    band, fine = card.codes_for(p, 15 * 32e6)
    gains = [card.loop_gain(p, 15, band, fine, ip) for ip in (8, 16, 32)]
    assert gains[1] == pytest.approx(2 * gains[0], rel=1e-6)
    assert gains[2] == pytest.approx(2 * gains[1], rel=1e-6)


def test_bandwidth_figures_of_a_first_order_loop():
    # settled with 20 ps of dither, then REF steps of +1 ns and -1 ns, DIV following with g = 0.3
    g, step = 0.3, 1e-9
    ref = 1e-6 + np.arange(200) * T_REF
    steps = [(ref[60] - 0.5 * T_REF, step), (ref[110] - 0.5 * T_REF, -step)]
    div_shift, target, errors = 0.0, 0.0, []
    for k, t in enumerate(ref):
        for at, amount in steps:
            if abs(t - at - 0.5 * T_REF) < 1e-15:
                target += amount
        errors.append(div_shift - target + (10e-12 if k % 2 else -10e-12))
        div_shift += g * (target - div_shift)
    rstb = net((0.9e-6, 1))
    result = Recorded(ref, errors, {"RSTB": rstb})
    figures = runs.bandwidth_figures(result, steps)
    expected, _ = response.bandwidth_peaking(1 - (1 - g) ** np.arange(40), 32e6)
    assert figures["bw_hz"] == pytest.approx(expected, rel=0.05)
    assert figures["dither_s"] == pytest.approx(20e-12, rel=1e-6)
    assert figures["g_measured"] == pytest.approx(g, abs=0.03)


def test_bandwidth_figures_refuse_a_step_near_the_end():
    ref = 1e-6 + np.arange(50) * T_REF
    result = Recorded(ref, np.zeros(50), {"RSTB": net((0.9e-6, 1))})
    with pytest.raises(ValueError):
        runs.bandwidth_figures(result, [(ref[40], 1e-9)])


def test_coldstart_from_enable_to_lock():
    ref = np.arange(600) * T_REF
    result = Recorded(ref, np.full(600, 30e-12), {"LOCK": net((16e-6, 1)), "CAL_FAIL": net()})
    figures = runs.coldstart_figures(result)
    assert figures["coldstart_s"] == pytest.approx(15.5e-6)
    assert figures["error_at_lock_s"] == pytest.approx(30e-12)


def test_coldstart_without_lock_or_with_cal_fail_fails():
    ref = np.arange(600) * T_REF
    with pytest.raises(ValueError, match="LOCK did not rise"):
        runs.coldstart_figures(Recorded(ref, np.zeros(600), {"LOCK": net(), "CAL_FAIL": net()}))
    failed = {"LOCK": net((16e-6, 1)), "CAL_FAIL": net((12e-6, 1))}
    with pytest.raises(ValueError, match="CAL_FAIL"):
        runs.coldstart_figures(Recorded(ref, np.zeros(600), failed))


def test_holds_are_the_middles_of_the_divider_holds():
    result = Recorded([0.0, T_REF], [0.0, 0.0], {"RSTB": net((1e-6, 1), (3e-6, 0), (3.4e-6, 1), (5e-6, 0), (5.6e-6, 1))})
    assert runs.holds(result) == pytest.approx([3.2e-6, 5.3e-6])
    unfinished = Recorded([0.0, T_REF], [0.0, 0.0], {"RSTB": net((1e-6, 1), (3e-6, 0))})
    with pytest.raises(ValueError):
        runs.holds(unfinished)


def pulses(edges, width=1e-9):
    """Return a recorded net that rises at each of EDGES and falls WIDTH later."""
    times = [0.0] + [t for edge in edges for t in (edge, edge + width)]
    values = [0] + [v for _ in edges for v in (1, 0)]
    return np.array(times), np.array(values)


def held_run(after_release, frequency):
    """Return a run that hops at 2 us with the divider held from 2.05 to 2.3 us; DIV trails REF by
    10 ps before the hold and by AFTER_RELEASE after it, and the ring runs at FREQUENCY."""
    ref = 0.1e-6 + np.arange(200) * T_REF
    before = ref[ref < 2.05e-6]
    after = ref[ref > 2.3e-6]
    div = np.r_[before + 10e-12, after + after_release]
    result = object.__new__(deck.Result)
    result.nets = {"REF": pulses(ref), "DIV": pulses(div), "RSTB": net((0.05e-6, 1), (2.05e-6, 0), (2.3e-6, 1))}
    t = np.linspace(0, ref[-1] + T_REF, 20001)
    result.waves = {"time": t, "v(PH)": frequency * t}
    result.end = float(t[-1])
    return result, float(after[0])


def test_phase_errors_count_unpaired_edges_only_when_asked():
    result, _ = held_run(50e-12, 480e6)
    t_paired, paired = result.phase_errors()
    t_all, every = result.phase_errors(unpaired=T_REF)
    assert t_all.size == t_paired.size + np.sum((t_all > 2.05e-6) & (t_all < 2.3e-6))
    assert np.all(np.abs(paired) <= 50e-12 + 1e-15)
    held = (t_all > 2.05e-6) & (t_all < 2.3e-6)
    assert held.sum() >= 7 and np.all(every[held] == T_REF)
    assert every[~held] == pytest.approx(paired)


def test_relock_time_runs_through_the_hold():
    result, first_after = held_run(50e-12, 1.01 * 480e6)
    figures = runs.relock_figures(result, [2.0e-6], [480e6])
    assert figures[0]["relock_s"] == pytest.approx(first_after - 2.0e-6)
    assert figures[0]["overshoot_pct"] == pytest.approx(1.0, abs=0.01)
    late, _ = held_run(300e-12, 480e6)
    with pytest.raises(ValueError):
        runs.relock_figures(late, [2.0e-6], [480e6])


def test_the_release_ignores_rstb_before_the_logic_clocks_its_reset():
    edges = np.array([10e-9, 41.25e-9, 72.5e-9])
    nets = {"RSTB": (np.array([0.0, 1e-12, 10.1e-9, 60e-9]), np.array([2, 1, 0, 1]))}
    result = types.SimpleNamespace(edges=lambda net: deck.rising(nets[net]))
    assert runs.logic_releases(result, edges) == pytest.approx([60e-9])
    nets["RSTB"] = (np.array([0.0, 1e-12, 10.1e-9]), np.array([2, 1, 0]))
    assert runs.logic_releases(result, edges).size == 0
