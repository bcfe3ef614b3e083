"""The logic bench's measurements on recorded nets of known answer"""

import importlib.util
import math
import pathlib
import types

import numpy as np
import pytest

from model import deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
T = deck.T_REF


def bench():
    spec = importlib.util.spec_from_file_location("bench_logic", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Recorded:
    """Nets given as lists of (time, value), read the way deck.Result reads them; a phase error
    of NaN stands for a REF edge with no DIV edge near it."""

    def __init__(self, nets, errors=None, end=100 * T, waves=None, vdd=None):
        self.nets = {name: (np.array([t for t, _ in changes], dtype=float),
                            np.array([v for _, v in changes], dtype=int))
                     for name, changes in nets.items()}
        self.errors = errors
        self.end = end
        self.waves = waves or {}
        self.scenario = types.SimpleNamespace(reference=deck.Reference(), vdd=vdd)

    def level(self, net, times):
        return deck.level_at(self.nets[net], times)

    def edges(self, net):
        return deck.rising(self.nets[net])

    def lock_time(self):
        times = self.edges("LOCK")
        return float(times[0]) if times.size else None

    def band(self, times):
        return sum(1 - self.level(f"BANDB{k}", times) for k in range(15))

    def fine(self, times):
        return sum((1 - self.level(f"FINEB{k}", times)) << k for k in range(12))

    def phase_errors(self, start=0.0, unpaired=None):
        t, error = self.errors
        keep = t >= start
        t, error = t[keep], error[keep]
        if unpaired is not None:
            return t, np.where(np.isnan(error), unpaired, error)
        return t[~np.isnan(error)], error[~np.isnan(error)]


def codes(band_changes, fine=2048):
    """Return BANDB and FINEB nets for bands that change at the given (time, band) pairs."""
    nets = {}
    for k in range(15):
        nets[f"BANDB{k}"] = [(t, 0 if k < band else 1) for t, band in band_changes]
    for k in range(12):
        nets[f"FINEB{k}"] = [(0.0, 0 if (fine >> k) & 1 else 1)]
    return nets


def test_band_changes_are_found_with_both_bands():
    logic = bench()
    result = Recorded(codes([(0.0, 0), (10 * T, 5), (30 * T, 4)]))
    found = logic.band_changes(result)
    assert [(round(t / T), a, b) for t, a, b in found] == [(10, 0, 5), (30, 5, 4)]
    assert logic.band_changes(result, 20 * T)[0][1:] == (5, 4)


def test_a_band_change_without_the_acsc_reset_is_missed():
    logic = bench()
    nets = codes([(0.0, 0), (10 * T, 5), (40 * T, 6)])
    nets["ACSC_RST"] = [(0.0, 0), (9 * T, 1), (21 * T, 0)]
    missed, total = logic.check_acsc(Recorded(nets))
    assert total == 2
    assert [round(t / T) for t, _, _ in missed] == [40]


def test_an_acsc_reset_that_ends_early_is_missed():
    logic = bench()
    nets = codes([(0.0, 0), (10 * T, 5)])
    nets["ACSC_RST"] = [(0.0, 0), (9 * T, 1), (14 * T, 0)]
    missed, _ = logic.check_acsc(Recorded(nets))
    assert len(missed) == 1


def test_rises_and_falls_keep_their_edges():
    logic = bench()
    result = Recorded({"LOCK": [(0.0, 0), (5 * T, 1), (9 * T, 0), (12 * T, 1)]})
    assert [round(t / T) for t in logic.rises(result, "LOCK")] == [5, 12]
    assert [round(t / T) for t in logic.falls(result, "LOCK")] == [9]
    assert logic.falls(result, "LOCK", 10 * T).size == 0


def test_an_unknown_net_is_found_only_after_the_start():
    logic = bench()
    result = Recorded({"RSTB": [(0.0, -1), (2 * T, 0)], "LOCK": [(0.0, 0), (8 * T, -1), (9 * T, 0)]})
    assert logic.unknowns(result, 3 * T) == ["LOCK"]
    assert logic.unknowns(result, 10 * T) == []
    assert sorted(logic.unknowns(result, 0.0)) == ["LOCK", "RSTB"]


@pytest.mark.parametrize("errors", [[50e-12, -300e-12, 20e-12], [-300e-12, 50e-12, 20e-12]])
def test_the_worst_phase_error_is_the_largest_magnitude(errors):
    logic = bench()
    times = np.array([1, 2, 3]) * T
    result = Recorded({}, errors=(times, np.array(errors)))
    assert logic.worst_error(result, 0.0, 4 * T) == pytest.approx(300e-12)
    assert logic.worst_error(result, 2.5 * T, 4 * T) == pytest.approx(20e-12)


def test_no_paired_edge_reads_as_an_infinite_error():
    logic = bench()
    result = Recorded({}, errors=(np.array([1.0 * T]), np.array([10e-12])))
    assert math.isinf(logic.worst_error(result, 2 * T, 4 * T))


def test_the_entry_a_hop_loaded_is_read_before_the_release():
    logic = bench()
    nets = codes([(0.0, 2), (12 * T, 7)], fine=1234)
    nets["RSTB"] = [(0.0, 1), (10 * T, 0), (25 * T, 1)]
    assert logic.loaded_entry(Recorded(nets), 9 * T) == (7, 1234)
    with pytest.raises(ValueError):
        logic.loaded_entry(Recorded(nets), 26 * T)


@pytest.mark.parametrize("sign", [1, -1])
def test_a_wrapped_phase_error_counts_as_one_slip(sign):
    logic = bench()
    times = np.arange(1, 9) * T
    errors = sign * np.array([2, 6, 10, 14, -14, -10, -6, -2]) * 1e-9
    result = Recorded({}, errors=(times, errors))
    assert logic.cycle_slips(result, 0.0, 10 * T) == 1
    assert logic.cycle_slips(result, 0.0, 4.5 * T) == 0


def test_a_large_smooth_phase_error_is_no_slip():
    logic = bench()
    times = np.arange(1, 9) * T
    errors = np.array([0, 3, 6, 9, 12, 9, 6, 3]) * 1e-9
    assert logic.cycle_slips(Recorded({}, errors=(times, errors)), 0.0, 10 * T) == 0


def test_slips_need_paired_edges():
    logic = bench()
    result = Recorded({}, errors=(np.array([1.0 * T]), np.array([1e-9])))
    with pytest.raises(ValueError):
        logic.cycle_slips(result, 0.0, 4 * T)


def table_run(name, hops, errors, end):
    """Return a finished run of NAME that hops at HOPS with phase errors ERRORS at REF edges."""
    times = np.arange(1, len(errors) + 1) * T
    result = Recorded({}, errors=(times, np.array(errors)), end=end)
    return types.SimpleNamespace(name=name, error=None, result=result,
                                 scenario=types.SimpleNamespace(requests=hops))


@pytest.mark.parametrize("order", [1, -1])
def test_table_hops_read_the_worst_error_after_each_relock(order):
    logic = bench()
    settle = int(round(logic.RELOCK_TIME / T))
    errors = [5e-9] * settle + [40e-12, -90e-12] + [5e-9] * settle + [30e-12, 60e-12]
    end = (len(errors) + 0.5) * T
    hop_table = table_run("hop_table", [(0.5 * T, 15), ((settle + 2.5) * T, 8)], errors, end)
    quiet = table_run("neighbours", [(0.5 * T, 9)], [1e-9] * settle + [10e-12] * 4, end)
    other = table_run("cold_n8", [], [2e-9] * 4, end)
    jobs = [hop_table, quiet, other][::order]
    assert logic.table_hop_error(jobs) == pytest.approx(90e-12)


def test_table_hops_fail_without_their_runs():
    logic = bench()
    broken = table_run("hop_table", [(0.5 * T, 15)], [1e-12], 10 * T)
    broken.error = "ngspice stopped"
    with pytest.raises(RuntimeError, match="hop_table"):
        logic.table_hop_error([broken])
    with pytest.raises(ValueError, match="no run hopped"):
        logic.table_hop_error([table_run("cold_n8", [], [1e-12], 10 * T)])


def test_a_ramp_starts_a_fixed_time_after_lock():
    logic = bench()
    assert logic.in_lock(Recorded({"LOCK": [(0.0, 0), (40 * T, 1), (50 * T, 0)]})) == pytest.approx(
        40 * T + logic.IN_LOCK)
    assert math.isinf(logic.in_lock(Recorded({"LOCK": [(0.0, 0)]})))


def since_lock_deck(folder, waves, lock_rise, lock_fall):
    """Run the sources after LOCK on a LOCK pulse and return the saved vectors."""
    logic = bench()
    lines = logic.since_lock_sources(waves, 0.6)
    text = "\n".join([
        "* sources after LOCK",
        f"Vlock LOCK_A 0 pwl(0 0 {lock_rise:.6e} 0 {lock_rise + 1e-9:.6e} 1.2 "
        f"{lock_fall:.6e} 1.2 {lock_fall + 1e-9:.6e} 0)",
        *lines,
        "Rvdd VDD 0 1k",
        "Rtemp TEMP 0 1k",
        ".tran 1n 8u 0 10n uic",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata since_lock.txt v(VDD) v(TEMP)",
        ".endc",
        ".end", ""])
    from doorail import measure, spice
    spice.run(text, folder, "since_lock")
    return measure.read_wrdata(folder / "since_lock.txt")


def test_waveforms_after_lock_start_hold_and_end_where_they_should(tmp_path):
    waves = {"VDD": [(0.5e-6, 1.26), (2.5e-6, 1.14)], "TEMP": [(0.5e-6, -40.0), (2.5e-6, 125.0)]}
    saved = since_lock_deck(tmp_path, waves, lock_rise=2e-6, lock_fall=3e-6)
    t = saved["time"]

    def at(net, time):
        return float(np.interp(time, t, saved[net]))

    # before LOCK and up to the first point, the first values
    assert at("v(VDD)", 1.5e-6) == pytest.approx(1.26, abs=1e-4)
    assert at("v(VDD)", 2.4e-6) == pytest.approx(1.26, abs=1e-4)

    # halfway through the ramp, 1.5 us after LOCK, even though LOCK fell at 3 us
    assert at("v(VDD)", 3.5e-6) == pytest.approx(1.20, abs=1e-3)
    assert at("v(TEMP)", 3.5e-6) == pytest.approx(42.5, abs=0.5)

    # held at the last values after the end
    assert at("v(VDD)", 7e-6) == pytest.approx(1.14, abs=1e-4)
    assert at("v(TEMP)", 7e-6) == pytest.approx(125.0, abs=0.05)


def test_a_waveform_after_lock_must_start_at_or_after_lock():
    logic = bench()
    with pytest.raises(ValueError):
        logic.since_lock_sources({"VDD": [(-1e-6, 1.2), (1e-6, 1.1)]}, 0.6)
    with pytest.raises(ValueError):
        logic.since_lock_sources({"VDD": []}, 0.6)


def test_the_model_deck_gets_its_supply_from_lock(tmp_path):
    logic = bench()
    scenario = deck.Scenario(card=str(logic.CARD), stop=10e-6, n=8)
    built = (tmp_path / "ring.osdi", tmp_path / "logic.so")
    text = logic.after_lock_deck(scenario, {"VDD": [(1e-6, 1.2), (2e-6, 1.1)]}, built, "run")
    rows = text.splitlines()
    assert not [row for row in rows if row.split()[:3] == ["Vdd", "VDD", "0"]]
    assert len([row for row in rows if row.startswith("BVDD VDD 0 V = pwl(v(SINCE_LOCK)")]) == 1
    assert len([row for row in rows if row.split()[:3] == ["Vtemp", "TEMP", "0"]]) == 1
    with pytest.raises(ValueError, match="sources for NOPE"):
        logic.after_lock_deck(scenario, {"NOPE": [(1e-6, 1.2)]}, built, "run")
    moving = deck.Scenario(card=str(logic.CARD), stop=10e-6, n=8, vdd=[(0, 1.2), (1e-6, 1.1)])
    with pytest.raises(ValueError, match="constant VDD"):
        logic.after_lock_deck(moving, {"TEMP": [(1e-6, 27.0)]}, built, "run")


def queued(name, stop, step):
    return types.SimpleNamespace(name=name, scenario=types.SimpleNamespace(stop=stop, max_step=step))


def test_runs_go_first_named_then_longest(monkeypatch):
    logic = bench()
    order = []
    monkeypatch.setattr(logic, "execute", lambda job, built, folder: order.append(job.name))
    jobs = [queued("short", 10e-6, logic.STEP), queued("long", 60e-6, logic.LONG_STEP),
            queued("finer", 50e-6, logic.STEP), queued("finder", 5e-6, logic.LONG_STEP)]
    after = []
    done = logic.execute_all(jobs, None, None, first=("finder",), then=lambda job: after.append(job.name),
                             workers=1)
    assert order == ["finder", "finer", "long", "short"]
    assert after == order
    assert done == jobs


def test_a_failed_run_helper_stops_the_bench(monkeypatch):
    logic = bench()

    def broken(job, built, folder):
        raise RuntimeError(f"{job.name} broke")

    monkeypatch.setattr(logic, "execute", broken)
    with pytest.raises(RuntimeError, match="broke"):
        logic.execute_all([queued("one", 1e-6, logic.STEP), queued("two", 2e-6, logic.STEP)], None, None)


def ref_net(cycles):
    return [(0.0, 0)] + [edge for k in range(1, cycles + 1) for edge in ((k * T, 1), ((k + 0.5) * T, 0))]


def phase_run(frequencies):
    """Return a run whose ring runs at FREQUENCIES[j] over [jT, (j+1)T], with REF rising at every kT."""
    times = np.arange(len(frequencies) + 1) * T
    phase = np.r_[0.0, np.cumsum(np.array(frequencies) * T)]
    return Recorded({"REF": ref_net(len(frequencies))}, waves={"time": times, "v(PH)": phase},
                    end=len(frequencies) * T)


@pytest.mark.parametrize("fast, slow", [(4, 7), (7, 4)])
def test_single_cycle_frequency_errors_sit_on_their_cycles(fast, slow):
    logic = bench()
    target = 8 / T
    frequencies = [target] * 10
    frequencies[fast] = 1.05 * target
    frequencies[slow] = 0.93 * target
    starts, errors = logic.cycle_frequency_errors(phase_run(frequencies), T, 10 * T, target)
    assert [round(t / T) for t in starts] == list(range(1, 10))
    assert errors[fast - 1] == pytest.approx(0.05, abs=1e-9)
    assert errors[slow - 1] == pytest.approx(-0.07, abs=1e-9)
    assert logic.largest(errors) == pytest.approx(-0.07, abs=1e-9)
    assert logic.largest(-errors) == pytest.approx(0.07, abs=1e-9)


def test_single_cycle_errors_need_a_readable_phase():
    logic = bench()
    target = 8 / T
    good = phase_run([target] * 6)
    with pytest.raises(ValueError, match="no ring phase"):
        logic.cycle_frequency_errors(Recorded({"REF": ref_net(6)}), T, 6 * T, target)
    back = phase_run([target] * 6)
    back.waves["v(PH)"][3] -= 10.0
    with pytest.raises(ValueError, match="goes back"):
        logic.cycle_frequency_errors(back, T, 6 * T, target)
    broken = phase_run([target] * 6)
    broken.waves["v(PH)"][2] = np.nan
    with pytest.raises(ValueError, match="garbled"):
        logic.cycle_frequency_errors(broken, T, 6 * T, target)
    with pytest.raises(ValueError, match="fewer than two"):
        logic.cycle_frequency_errors(good, 3.5 * T, 4.5 * T, target)
    short = phase_run([target] * 6)
    short.waves = {"time": short.waves["time"][:4], "v(PH)": short.waves["v(PH)"][:4]}
    with pytest.raises(ValueError, match="outside"):
        logic.cycle_frequency_errors(short, T, 6 * T, target)


def test_the_largest_needs_values():
    logic = bench()
    assert logic.largest([0.2, -0.3, 0.1]) == pytest.approx(-0.3)
    assert logic.largest([-0.2, 0.3, -0.1]) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        logic.largest([])


def error_run(errors):
    times = np.arange(1, len(errors) + 1) * T
    return Recorded({}, errors=(times, np.array(errors, dtype=float)))


def test_the_phase_error_is_back_inside_after_its_last_excursion():
    logic = bench()
    run = error_run([5e-9, 300e-12, 100e-12, -250e-12, 50e-12, 20e-12, 10e-12])
    assert logic.back_inside(run, 0.5 * T, 200e-12) == pytest.approx(4.5 * T)
    assert logic.back_inside(run, 4.5 * T, 200e-12) == 0.0
    assert math.isinf(logic.back_inside(error_run([10e-12, 20e-12, 300e-12]), 0.0, 200e-12))


def test_an_edge_without_div_counts_as_outside():
    logic = bench()
    run = error_run([10e-12, 20e-12, np.nan, 10e-12, 5e-12])
    assert logic.back_inside(run, 0.5 * T, 200e-12) == pytest.approx(3.5 * T)


@pytest.mark.parametrize("sign", [1, -1])
def test_unwrapped_errors_read_past_half_a_period(sign):
    logic = bench()
    wrapped = sign * np.array([10e-9, 14e-9, 17.25e-9 - T, 21.25e-9 - T, 12e-9])
    _, unwrapped = logic.unwrapped_errors(error_run(wrapped), 0.0)
    assert unwrapped == pytest.approx(sign * np.array([10e-9, 14e-9, 17.25e-9, 21.25e-9, 12e-9]))
    assert logic.largest(unwrapped) == pytest.approx(sign * 21.25e-9)


def lock_run(errors, lock):
    times = np.arange(1, len(errors) + 1) * T
    return Recorded({"LOCK": lock}, errors=(times, np.array(errors, dtype=float)))


@pytest.mark.parametrize("order", [1, -1])
def test_lock_is_timed_from_each_quarter_period_crossing(order):
    logic = bench()
    quarter = 0.25 * T
    inside, beyond = [10e-12] * 3, [quarter + 1e-9] * 4
    if order == 1:
        # LOCK falls 1.5 periods into the first stretch and rises in the quiet between them
        errors = inside + beyond + inside + beyond + inside
        lock = [(0.0, 1), (5.5 * T, 0), (9.5 * T, 1)]
        expected = [(4, 7, 1.5, 0), (11, 14, math.inf, 2)]
    else:
        errors = inside + [-e for e in beyond] + inside + beyond + inside
        lock = [(0.0, 1), (12.5 * T, 0)]
        expected = [(4, 7, 8.5, 2), (11, 14, 1.5, 0)]
    found = logic.quarter_period_losses(lock_run(errors, lock), 0.5 * T, 1.5 * T)
    assert [(round(a / T), round(b / T)) for a, b, _, _ in found] == [e[:2] for e in expected]
    for (_, _, delay, held), (_, _, want, count) in zip(found, expected):
        assert delay / T == pytest.approx(want)
        assert held == count


def test_lock_already_low_at_the_crossing_counts_at_once():
    logic = bench()
    errors = [10e-12, 10e-9, 12e-9, np.nan, 10e-12]
    found = logic.quarter_period_losses(lock_run(errors, [(0.0, 1), (1.5 * T, 0)]), 0.5 * T, 2 * T)
    assert len(found) == 1
    assert round(found[0][0] / T) == 2 and round(found[0][1] / T) == 4
    assert found[0][2] == 0.0


def test_no_crossing_finds_nothing_and_no_errors_fail():
    logic = bench()
    assert logic.quarter_period_losses(lock_run([10e-12] * 5, [(0.0, 1)]), 0.0, T) == []
    with pytest.raises(ValueError):
        logic.quarter_period_losses(lock_run([], [(0.0, 1)]), 0.0, T)
    with pytest.raises(ValueError):
        logic.back_inside(error_run([10e-12]), 0.0, 200e-12)


def test_lock_after_each_release():
    logic = bench()
    hops = [(10 * T, 15), (40 * T, 8)]
    nets = {"RSTB": [(0.0, 1), (10.5 * T, 0), (12 * T, 1), (40.5 * T, 0), (42 * T, 1)],
            "LOCK": [(0.0, 1), (10.5 * T, 0), (17 * T, 1), (40.5 * T, 0), (75 * T, 1)]}
    delays = logic.release_to_lock(Recorded(nets, end=70 * T), hops)
    assert delays[0] == pytest.approx(5 * T)
    assert delays[1] is None
    assert logic.release_to_lock(Recorded(nets, end=80 * T), hops)[1] == pytest.approx(33 * T)
    assert logic.delays_text([5e-6, None, math.nan]) == "5.00, none, no release"
    nets["RSTB"] = [(0.0, 1), (10.5 * T, 0), (12 * T, 1)]
    delays = logic.release_to_lock(Recorded(nets, end=80 * T), hops)
    assert delays[0] == pytest.approx(5 * T) and math.isnan(delays[1])


def read_nets(value, unknown=None):
    return {f"RDATA{k}": [(0.0, -1 if k == unknown else (value >> k) & 1)] for k in range(16)}


def test_read_data_is_taken_bit_by_bit():
    logic = bench()
    assert logic.read_data(Recorded(read_nets(0x8123)), 5 * T) == 0x8123
    assert logic.read_data(Recorded(read_nets(0x0001)), 5 * T) == 1
    with pytest.raises(ValueError, match="unknown"):
        logic.read_data(Recorded(read_nets(0x8123, unknown=4)), 5 * T)
    with pytest.raises(KeyError):
        logic.read_data(Recorded({}), 5 * T)


def test_a_stored_entry_is_decoded_from_its_two_registers():
    logic = bench()
    assert logic.stored_entry(5 << 12 | 743, 1 << 15 | 11 << 8 | 0x80) == (True, 5, 743.5, 11)
    assert logic.stored_entry(15 << 12 | 4095, 0x00FF)[:3] == (False, 15, 4095 + 255 / 256)
    with pytest.raises(ValueError):
        logic.stored_entry(1 << 16, 0)
    with pytest.raises(ValueError):
        logic.stored_entry(0, -1)


def test_an_entry_error_reads_the_card_at_its_supply():
    logic = bench()
    made = logic.Bench(logic.CARD)
    band, fine = made.codes(15, f_ref=1.005 * deck.F_REF)
    assert made.entry_error(15, band, fine, deck.F_REF) == pytest.approx(0.005, abs=1e-5)
    band, fine = made.codes(8)
    assert made.entry_error(8, band, fine, deck.F_REF) == pytest.approx(0.0, abs=1e-6)

    # a higher supply runs the same code fast, a lower one slow
    assert made.entry_error(8, band, fine, deck.F_REF, vdd=made.vdd + 0.02) > 0.01
    assert made.entry_error(8, band, fine, deck.F_REF, vdd=made.vdd - 0.02) < -0.01
    with pytest.raises(ValueError):
        made.entry_error(8, band, 5000, deck.F_REF)
    with pytest.raises(ValueError):
        made.entry_error(8, 16, 100, deck.F_REF)


def test_a_tracking_ramp_takes_the_code_past_its_threshold():
    logic = bench()
    made = logic.Bench(logic.CARD)
    for n, band, side in ((8, 0, 1), (15, 5, -1)):
        run = made.tracking_run("track", n, band, side, [])
        (_, low), (_, high) = run.after_lock["VDD"]
        start = run.scenario.preload[n][1]
        target = made.frequency(band, start)
        moved = logic.card.fine_for(made.p, band, target, high) - start
        assert moved == pytest.approx(60 * side, abs=1)
        assert low == made.vdd and logic.SUPPLY[0] <= high <= logic.SUPPLY[1]


def test_supply_is_read_from_a_constant_or_a_waveform():
    logic = bench()
    assert logic.supply_at(Recorded({}).scenario, 1e-6, 1.2) == 1.2
    assert logic.supply_at(Recorded({}, vdd=1.25).scenario, 1e-6, 1.2) == 1.25
    ramp = Recorded({}, vdd=[(2e-6, 1.22), (0.0, 1.2), (1e-6, 1.2)]).scenario
    assert logic.supply_at(ramp, 1.5e-6, 1.0) == pytest.approx(1.21)
    assert logic.supply_at(ramp, 9e-6, 1.0) == pytest.approx(1.22)
    with pytest.raises(ValueError):
        logic.check_supply([(0.0, 1.2), (1e-6, 1.27)])
    assert logic.check_supply([(0.0, 1.14), (1e-6, 1.26)])


def test_a_register_access_lands_on_the_next_ref_edge():
    logic = bench()
    scenario = types.SimpleNamespace(reference=deck.Reference())
    first = deck.Reference().first
    assert logic.access_edge(scenario, 3 * T) == pytest.approx(first + 3 * T)
    assert logic.access_edge(scenario, first + 3 * T - 1e-12) == pytest.approx(first + 3 * T)
    assert logic.access_edge(scenario, first + 3 * T + 1e-12) == pytest.approx(first + 4 * T)


def test_refused_writes_each_break_one_rule_and_a_good_write_follows():
    logic = bench()
    made = logic.Bench(logic.CARD)
    accesses = made.refusals(10e-6)
    assert [round((b[0] - a[0]) / T) for a, b in zip(accesses, accesses[1:])] == [4] * (len(accesses) - 1)

    # after the two N writes every refused write has a good write before the next one
    writes = [kind for *_, kind in accesses if kind != "read"]
    assert writes[:3] == ["refused", "refused", "accepted"] and writes[-1] == "accepted"
    assert all(writes[k - 1] == "accepted" for k in range(3, len(writes)) if writes[k] == "refused")

    # each refused value breaks exactly one rule
    registers = logic.cosim.REGISTERS
    refused = {label: (address, data) for _, label, address, data, kind in accesses if kind == "refused"}
    address, gears = refused["GEARS with hop above acquisition"]
    acquisition, hop, lock, run = gears & 15, gears >> 4 & 15, gears >> 8 & 15, gears >> 12
    assert address == registers["GEARS"] and hop > acquisition
    assert lock <= acquisition <= 13 and lock <= hop and 9 <= run <= 15
    assert refused["ACSC_RESET 0"] == (registers["ACSC_RESET"], 0)
    address, ip = refused["IP with bit 6 set"]
    assert address == registers["IP"] and ip & 0xF880 == 0 and ip & 0x40
    assert refused["STATUS"][0] == registers["STATUS"]
    assert (refused["N = 5"][1], refused["N = 16"][1]) == (5, 16)


def test_the_analysis_time_is_read_once_from_the_log():
    logic = bench()
    assert logic.analysis_seconds("x\nTotal analysis time (seconds) = 9.05521\nNote: done\n") == pytest.approx(9.05521)
    with pytest.raises(ValueError, match="0 times"):
        logic.analysis_seconds("Note: done\n")
    with pytest.raises(ValueError, match="2 times"):
        logic.analysis_seconds("Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n")
    with pytest.raises(ValueError, match="unreadable"):
        logic.analysis_seconds("Total analysis time (seconds) = 1.2.3\n")
    text = logic.with_cost("* deck\n.control\nrun\n.endc\n.end\n")
    assert text.splitlines()[3:5] == ["rusage time", ".endc"]
    with pytest.raises(ValueError):
        logic.with_cost("* deck\n.end\n")


def test_every_listed_miss_is_a_case_of_the_bench():
    logic = bench()
    made = logic.Bench(logic.CARD)
    names = {name for job in made.runs() for name, _ in job.cases}
    names |= {"hop_after_tracking_step", "relock_after_supply_and_temperature", "acsc_reset_every_band_change"}
    assert logic.LISTED_MISSES and set(logic.LISTED_MISSES) <= names
    assert all(reason.strip() for reason in logic.LISTED_MISSES.values())


def fine_nets(changes):
    """Return FINEB nets for fine codes that change at the given (time, fine) pairs."""
    return {f"FINEB{k}": [(t, 0 if (fine >> k) & 1 else 1) for t, fine in changes] for k in range(12)}


def test_an_edge_is_counted_from_the_first_at_or_after_a_time():
    logic = bench()
    scenario = types.SimpleNamespace(reference=deck.Reference())
    first = deck.Reference().first
    assert logic.edge_after(scenario, first + 3 * T) == pytest.approx(first + 3 * T)
    assert logic.edge_after(scenario, first + 3 * T + 1e-12, 2) == pytest.approx(first + 6 * T)


def test_entries_are_read_two_edges_apart_and_decoded():
    logic = bench()
    scenario = types.SimpleNamespace(reference=deck.Reference())
    first = deck.Reference().first
    accesses, taken = logic.entry_reads(scenario, first + 10 * T, (9, 15))
    registers = logic.cosim.REGISTERS
    assert [(logic.access_edge(scenario, at), address, data) for at, address, data in accesses] == [
        (pytest.approx(first + 10 * T), registers["READ_INDEX"], 1),
        (pytest.approx(first + 11 * T), registers["ENTRY_CODE"], None),
        (pytest.approx(first + 12 * T), registers["READ_INDEX"], 7),
        (pytest.approx(first + 13 * T), registers["ENTRY_CODE"], None)]
    assert taken == {9: pytest.approx(first + 11 * T), 15: pytest.approx(first + 13 * T)}

    # each read is taken half a period after its edge, band in bits 15:12
    nets = {f"RDATA{k}": [(0.0, 0), (first + 11.2 * T, (0x1ABC >> k) & 1), (first + 13.2 * T, (0x4123 >> k) & 1)]
            for k in range(16)}
    assert logic.read_entries(Recorded(nets), taken) == {9: (1, 0xABC), 15: (4, 0x123)}
    with pytest.raises(ValueError, match="unknown"):
        logic.read_entries(Recorded({**nets, "RDATA3": [(0.0, -1)]}), taken)


def test_an_entry_move_counts_bands_at_the_nominal_step():
    logic = bench()
    assert logic.code_move((1, 680), (1, 695)) == 15
    assert logic.code_move((1, 695), (1, 680)) == -15
    assert logic.code_move((5, 100), (4, 3310)) == 10
    assert logic.code_move((4, 3310), (5, 100)) == -10


@pytest.mark.parametrize("delay, ok", [(256, True), (255, True), (250, False), (259, False)])
def test_the_clock_enable_follows_the_largest_settle_time(delay, ok):
    logic = bench()
    nets = {"DCC_EN": [(0.0, 0), (10 * T, 1)], "CLK_EN": [(0.0, 0), ((10 + delay) * T, 1)]}
    passed, text = logic.Bench.check_largest_settle(None, Recorded(nets, end=400 * T))
    assert passed == ok and f"{delay:.1f} cycles" in text


def test_a_clock_enable_that_never_rises_fails():
    logic = bench()
    nets = {"DCC_EN": [(0.0, 0), (10 * T, 1)], "CLK_EN": [(0.0, 0)]}
    assert not logic.Bench.check_largest_settle(None, Recorded(nets, end=400 * T))[0]


def rail_run(bands, failed=None):
    nets = codes(bands)
    nets["CAL_FAIL"] = [(0.0, 0)] + ([(failed, 1)] if failed else [])
    result = Recorded(nets, end=200 * T)
    result.enable_time = lambda: 0.0
    return result


def test_each_stay_must_rail_once_without_calibration_failure():
    logic = bench()
    hops = [(50 * T, 8), (70 * T, 15), (120 * T, 8), (140 * T, 15)]
    loads = [(0.0, 0), (5 * T, 5), (30 * T, 4), (52 * T, 1), (72 * T, 5), (100 * T, 4), (122 * T, 1), (142 * T, 5)]
    ok, text = logic.Bench.check_rail_hops(None, rail_run(loads + [(170 * T, 4)]), hops, 5)
    assert ok and text.count("5->4") == 3

    # a stay without its rail, a second step in one stay, or CAL_FAIL fails
    assert not logic.Bench.check_rail_hops(None, rail_run(loads), hops, 5)[0]
    assert not logic.Bench.check_rail_hops(None, rail_run(loads + [(170 * T, 4), (180 * T, 3)]), hops, 5)[0]
    assert not logic.Bench.check_rail_hops(None, rail_run(loads + [(170 * T, 4)], 171 * T), hops, 5)[0]


def replica_run(repb_change):
    """A tracking step at 20 T from band 5 to 4 landing on 3328, the ACSC reset from 18 T to 37 T,
    and the fine code leaving its span on the reset's last edge."""
    nets = {**codes([(0.0, 5), (20 * T, 4)]), **fine_nets([(0.0, 130), (20 * T, 3328), (37 * T, 3327)])}
    nets["LOCK"] = [(0.0, 0), (5 * T, 1)]
    nets["ACSC_RST"] = [(0.0, 0), (18 * T, 1), (37 * T, 0)]
    for k, pin in enumerate(logic_pins()):
        nets[pin] = [(0.0, 0)] + ([(repb_change, 1)] if repb_change and k == 3 else [])
    return Recorded(nets, end=60 * T)


def logic_pins():
    return bench().card.REPLICA_PINS


@pytest.mark.parametrize("change, ok", [(None, True), (21 * T, True), (37 * T, True), (38 * T, False)])
def test_the_replica_copy_may_not_change_after_the_reset_falls(change, ok):
    logic = bench()
    passed, text = logic.Bench.check_replica_step(None, replica_run(change), 10 * T)
    assert passed == ok
    assert "landing fine 3328 (+0 from a multiple of 256)" in text and "span 13 -> 12" in text


def test_a_replica_case_whose_code_stays_in_its_span_judges_nothing():
    logic = bench()
    result = replica_run(None)
    result.nets.update({net: (np.array([t for t, _ in v]), np.array([x for _, x in v]))
                        for net, v in fine_nets([(0.0, 130), (20 * T, 3328)]).items()})
    assert not logic.Bench.check_replica_step(None, result, 10 * T)[0]
