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


# LOCK after a hop

def test_lock_after_each_release_in_hop_order():
    rstb = net((0.05e-6, 1), (2.1e-6, 0), (2.4e-6, 1), (5.1e-6, 0), (5.3e-6, 1))
    ref = np.arange(300) * T_REF
    for first, second in ((3.9e-6, 6.5e-6), (4.4e-6, 6.0e-6)):
        lock = net((first, 1), (5.05e-6, 0), (second, 1))
        result = Recorded(ref, np.zeros(300), {"RSTB": rstb, "LOCK": lock}, end=8e-6)
        figures = runs.lock_after_hops(result, [2.0e-6, 5.0e-6])
        assert figures == [(pytest.approx(first - 2.4e-6), True), (pytest.approx(second - 5.3e-6), True)]


def test_lock_that_does_not_rise_gives_a_lower_bound():
    rstb = net((0.05e-6, 1), (2.1e-6, 0), (2.4e-6, 1), (5.1e-6, 0), (5.3e-6, 1))
    ref = np.arange(300) * T_REF

    # LOCK rises after the second hop's request but before its release: neither hop counts it
    late = Recorded(ref, np.zeros(300), {"RSTB": rstb, "LOCK": net((5.2e-6, 1))}, end=8e-6)
    assert runs.lock_after_hops(late, [2.0e-6, 5.0e-6]) == [(pytest.approx(2.6e-6), False),
                                                             (pytest.approx(2.7e-6), False)]

    # LOCK high from before the first hop and never cleared
    stuck = Recorded(ref, np.zeros(300), {"RSTB": rstb, "LOCK": net((1.5e-6, 1))}, end=8e-6)
    assert [rose for _, rose in runs.lock_after_hops(stuck, [2.0e-6, 5.0e-6])] == [False, False]


def test_lock_after_hops_refuses_a_garbled_run():
    ref = np.arange(300) * T_REF
    rstb = net((0.05e-6, 1), (2.1e-6, 0), (2.4e-6, 1))
    with pytest.raises(ValueError, match="LOCK"):
        runs.lock_after_hops(Recorded(ref, np.zeros(300), {"RSTB": rstb}), [2.0e-6])
    twice = net((0.05e-6, 1), (2.1e-6, 0), (2.4e-6, 1), (2.6e-6, 0), (2.8e-6, 1))
    with pytest.raises(ValueError, match="2 releases"):
        runs.lock_after_hops(Recorded(ref, np.zeros(300), {"RSTB": twice, "LOCK": net()}), [2.0e-6])
    with pytest.raises(ValueError, match="0 releases"):
        runs.lock_after_hops(Recorded(ref, np.zeros(300), {"RSTB": net((0.05e-6, 1)), "LOCK": net()}), [2.0e-6])


# phase step at the right code

def test_step_error_is_one_output_period_plus_the_step():
    assert runs.step_error(8) == pytest.approx(1 / 256e6 + 1e-9)
    assert runs.step_error(15) == pytest.approx(1 / 480e6 + 1e-9)


def test_next_move_finds_the_move_of_a_known_line():
    # error = natural - move with the P-path taking back 11 % of a late edge's error
    def error(move, natural=-2.7e-9):
        open_loop = natural - move
        return open_loop * (0.89 if open_loop > 0 else 1.0)

    target = 4.9e-9
    tried = [(0.0, error(0.0))]
    first = runs.next_move(tried, target)
    assert first == pytest.approx(-2.7e-9 - target)
    tried.append((first, error(first)))
    for _ in range(3):
        tried.append((runs.next_move(tried, target), 0.0))
        tried[-1] = (tried[-1][0], error(tried[-1][0]))
    assert tried[-1][1] == pytest.approx(target, abs=1e-12)
    assert runs.next_move([(0.0, error(0.0))], -target) == pytest.approx(-2.7e-9 + target)


def test_next_move_refuses_a_wrong_slope_or_no_run():
    with pytest.raises(ValueError):
        runs.next_move([], 1e-9)
    with pytest.raises(ValueError, match="grows"):
        runs.next_move([(0.0, 0.0), (1e-9, 1e-9)], 2e-9)


def code_nets(prefix, bits, times, codes):
    """Return active-low nets of BITS bits holding CODES from TIMES on, CODES[0] from time zero."""
    nets = {}
    for k in range(bits):
        values = [1 - ((int(code) >> k) & 1) for code in codes]
        nets[f"{prefix}{k}"] = (np.r_[0.0, times], np.array([values[0]] + values))
    return nets


def lock_step_run(step, codes, bands=None, tail_error=5e-12, ratio=0.6, lock_fall=None):
    """Return a run locked from 0.5 us, whose phase error dithers by 5 ps until a step at 3 us
    puts it at STEP and then falls by RATIO a cycle, ending at TAIL_ERROR over the last 10
    cycles. The fine code sits at 1105 with 1106 every fourth cycle before the step and takes
    CODES, one a cycle, from the step on; the band is BANDS (1 throughout if None)."""
    ref = 0.1e-6 + np.arange(int(5.4e-6 / T_REF)) * T_REF
    at = float(ref[ref > 3.0e-6][0])
    before, after = ref[ref < at], ref[ref >= at]
    dither = np.where(np.arange(ref.size) % 2, 5e-12, -5e-12)
    errors = dither.copy()
    errors[ref >= at] = step * ratio ** np.arange(after.size) + dither[ref >= at]
    errors[-10:] = tail_error
    held = np.full(before.size, 1105)
    held[::4] = 1106
    codes = np.r_[codes, np.full(max(after.size - len(codes), 0), codes[-1])][:after.size]
    all_codes = np.r_[held, codes]
    bands = np.ones(ref.size, dtype=int) if bands is None else np.r_[np.ones(before.size, dtype=int), bands][:ref.size]
    result = object.__new__(deck.Result)
    lock = [(0.5e-6, 1)] + ([] if lock_fall is None else [(lock_fall, 0)])
    result.nets = {"REF": pulses(ref), "DIV": pulses(ref + errors), "RSTB": net((0.3e-6, 1)),
                   "LOCK": net(*lock)}
    change = ref + 1e-9
    result.nets.update(code_nets("FINEB", card.FINE_BITS, change, all_codes))
    rows = [[0 if k < band else 1 for band in bands] for k in range(card.BANDS - 1)]
    for k in range(card.BANDS - 1):
        result.nets[f"BANDB{k}"] = (np.r_[0.0, change], np.array([rows[k][0]] + rows[k]))
    result.end = at + runs.STEP_RUN
    return result, at, after


def climb(top=1115, settle=1105, cycles=80):
    """Return codes that climb from 1105 by 3 a cycle to TOP, then sit at SETTLE with one more on
    every fourth cycle."""
    up = list(range(1105, top + 1, 3))
    if up[-1] != top:
        up.append(top)
    rest = np.full(cycles - len(up), settle)
    rest[::4] = settle + 1
    return np.r_[up, rest]


def test_lock_step_figures_of_a_late_edge():
    result, at, after = lock_step_run(4.9e-9, climb())
    figures = runs.lock_step_figures(result, at, 1)
    assert figures["locked"] == 1105
    assert figures["overshoot_lsb"] == 10
    assert figures["failures"] == []
    # 4.9 ns x 0.6^k passes inside 200 ps at k = 7
    assert figures["settle_s"] == pytest.approx(after[7] - at)


def test_lock_step_figures_of_an_early_edge():
    # the same codes, read from below: the locked 1105 less the lowest code
    result, at, _ = lock_step_run(-4.9e-9, climb())
    assert runs.lock_step_figures(result, at, -1)["overshoot_lsb"] == 0
    result, at, _ = lock_step_run(-4.9e-9, 2 * 1105 - climb())
    figures = runs.lock_step_figures(result, at, -1)
    assert figures["locked"] == 1105 and figures["overshoot_lsb"] == 10


def test_lock_step_figures_fail_a_band_change_a_lost_lock_or_an_unsettled_phase():
    bands = np.ones(200, dtype=int)
    bands[20:24] = 2
    result, at, _ = lock_step_run(4.9e-9, climb(), bands)
    figures = runs.lock_step_figures(result, at, 1)
    assert figures["overshoot_lsb"] == card.FINE_FULL + 1
    assert any("band" in failure for failure in figures["failures"])

    result, at, _ = lock_step_run(4.9e-9, climb(), lock_fall=3.5e-6)
    figures = runs.lock_step_figures(result, at, 1)
    assert figures["overshoot_lsb"] == card.FINE_FULL + 1
    assert any("LOCK fell" in failure for failure in figures["failures"])

    result, at, _ = lock_step_run(4.9e-9, climb(), tail_error=-300e-12)
    figures = runs.lock_step_figures(result, at, 1)
    assert figures["overshoot_lsb"] == card.FINE_FULL + 1
    assert figures["settle_s"] == pytest.approx(runs.STEP_RUN)


def test_lock_step_figures_refuse_a_garbled_run_or_direction():
    result, at, _ = lock_step_run(4.9e-9, climb())
    with pytest.raises(ValueError, match="direction"):
        runs.lock_step_figures(result, at, 0)
    with pytest.raises(ValueError, match="LOCK was not high"):
        runs.lock_step_figures(result, 1.2e-6, 1)
    del result.nets["FINEB3"]
    with pytest.raises(KeyError):
        runs.lock_step_figures(result, at, 1)


def test_stored_entry_reads_the_code_held_after_lock():
    result, _, _ = lock_step_run(4.9e-9, climb())
    result.end = 2.9e-6
    band, fine = runs.stored_entry(result, 0.2e-6)
    assert band == 1 and fine == 1105.5
    with pytest.raises(ValueError, match="LOCK did not rise"):
        runs.stored_entry(result, 0.6e-6)
    bands = np.r_[np.ones(60, dtype=int), np.full(140, 2)]
    result, _, _ = lock_step_run(4.9e-9, climb(), bands)
    with pytest.raises(ValueError, match="band changed"):
        runs.stored_entry(result, 0.2e-6)
    result, _, _ = lock_step_run(4.9e-9, climb(), lock_fall=5.0e-6)
    with pytest.raises(ValueError, match="LOCK fell"):
        runs.stored_entry(result, 0.2e-6)


def test_settle_and_lock_step_scenarios_hop_then_move_ref_after_lock():
    p = card.read_card(fit.TT_CARD)
    settle, hop = runs.settle_scenario(fit.TT_CARD, p, 8)
    assert settle.n == 15 and settle.requests == [(hop, 8)]
    assert settle.stop == pytest.approx(hop + runs.SETTLE_TIME)
    assert settle.preload[8] == runs.model_codes(p)[8]
    plain = deck.Reference().rising_edges(20e-6)
    scenario, at = runs.lock_step_scenario(fit.TT_CARD, p, 8, hop + 2e-6, runs.step_error(8))
    assert at == pytest.approx(plain[plain > hop + 2e-6 + runs.STEP_AFTER_LOCK][0])
    edges = scenario.reference.rising_edges(at + 1e-6)
    index = int(np.searchsorted(plain, at))
    assert edges[index - 1] == pytest.approx(plain[index - 1])
    assert edges[index] == pytest.approx(plain[index] - (1 / (8 * 32e6) + 1e-9))
    assert scenario.stop == pytest.approx(at + runs.STEP_RUN) and scenario.requests == [(hop, 8)]


# stale entries

def test_stale_reference_puts_the_true_frequency_the_offset_away():
    p = card.read_card(fit.TT_CARD)
    for n, other in ((15, 8), (8, 15)):
        for fine in (3900.0, 200.0):
            for offset in (0.005, -0.005, 0.03):
                chosen = runs.stale_reference(p, n, other, fine, offset)
                band, entry_fine = chosen["entry"]
                entry = card.operating_point(p, card.conductance_between(p, band, entry_fine))[1]
                assert entry_fine == fine and chosen["entry_hz"] == pytest.approx(entry, rel=1e-12)
                assert n * chosen["f_ref"] == pytest.approx(entry * (1 + offset), rel=1e-12)
                other_hz = card.operating_point(p, card.conductance_between(p, *chosen["other"]))[1]
                assert other_hz == pytest.approx(other * chosen["f_ref"], rel=1e-6)


def test_stale_reference_keeps_the_band_and_reference_near_32_mhz():
    p = card.read_card(fit.TT_CARD)
    for n, other in ((15, 8), (8, 15)):
        home, _, _ = deck.settle_codes(p, n)
        for fine in (3900.0, 200.0):
            chosen = runs.stale_reference(p, n, other, fine, 0.005)
            assert abs(chosen["entry"][0] - home) <= 1
            assert abs(chosen["f_ref"] / 32e6 - 1) < 0.1
    # tt: 480 MHz lies near the top of band 4, the neighbour below N = 15's band 5
    assert runs.stale_reference(p, 15, 8, 3900.0, 0.005)["entry"][0] == 4


def test_stale_reference_true_code_lies_on_the_offset_side():
    # bottom of N = 15's band at tt: the true code about 160 codes above or below 200
    p = card.read_card(fit.TT_CARD)
    for offset, side in ((0.005, 1), (-0.005, -1)):
        chosen = runs.stale_reference(p, 15, 8, 200.0, offset)
        band, _ = chosen["entry"]
        true = card.fine_for(p, band, 15 * chosen["f_ref"])
        assert side * (true - 200.0) == pytest.approx(160, abs=40)


def test_stale_reference_refuses_garbled_input():
    p = card.read_card(fit.TT_CARD)
    for n, other, fine, offset in ((7, 15, 200.0, 0.005), (15, 15, 200.0, 0.005), (15, 8, -1, 0.005),
                                   (15, 8, 5000, 0.005), (15, 8, 200.0, 0.0), (15, 8, 200.0, float("nan")),
                                   (15, 8, 200.0, 0.5), (15, 8, "top", 0.005)):
        with pytest.raises(ValueError):
            runs.stale_reference(p, n, other, fine, offset)


def test_stale_relock_runs_through_the_hold_or_gives_the_run_length():
    result, first_after = held_run(50e-12, 480e6)
    assert runs.stale_figures(result, 2.0e-6) == (pytest.approx(first_after - 2.0e-6), True)
    result, first_after = held_run(-50e-12, 480e6)
    assert runs.stale_figures(result, 2.0e-6) == (pytest.approx(first_after - 2.0e-6), True)
    late, _ = held_run(300e-12, 480e6)
    assert runs.stale_figures(late, 2.0e-6) == (pytest.approx(late.end - 2.0e-6), False)
    with pytest.raises(ValueError, match="releases"):
        runs.stale_figures(late, 2.5e-6)


def test_stale_scenario_locks_at_the_other_n_then_hops():
    p = card.read_card(fit.TT_CARD)
    scenario, hop, target = runs.stale_scenario(fit.TT_CARD, p, 15, 8, 200.0, -0.005)
    chosen = runs.stale_reference(p, 15, 8, 200.0, -0.005)
    assert scenario.n == 8 and scenario.requests == [(hop, 15)]
    assert scenario.preload == {8: chosen["other"], 15: chosen["entry"]}
    assert scenario.reference.period == pytest.approx(1 / chosen["f_ref"])
    assert target == pytest.approx(15 * chosen["f_ref"])
    edges = scenario.reference.rising_edges(scenario.stop)
    assert np.min(np.abs(edges - hop)) < 1e-15
    assert scenario.stop - hop == pytest.approx(runs.STALE_CYCLES / chosen["f_ref"])




def test_bandwidth_scenario_starts_from_a_given_entry():
    p = card.read_card(fit.TT_CARD)
    static, _ = runs.bandwidth_scenario(fit.TT_CARD, 15, p)
    assert static.preload[15] == deck.settle_codes(p, 15)[:2]
    scenario, steps = runs.bandwidth_scenario(fit.TT_CARD, 15, p, entry=(5, 746.5))
    assert scenario.preload[15] == (5, 746.5)
    vddi, _ = card.operating_point(p, card.conductance_between(p, 5, 746.5))
    assert scenario.vddi0 == pytest.approx(vddi)
    assert [amount for _, amount in steps] == [runs.STEP, -runs.STEP] * (runs.STEPS // 2)
