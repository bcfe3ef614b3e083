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
    """Nets given as lists of (time, value), read the way deck.Result reads them."""

    def __init__(self, nets, errors=None, end=100 * T):
        self.nets = {name: (np.array([t for t, _ in changes], dtype=float),
                            np.array([v for _, v in changes], dtype=int))
                     for name, changes in nets.items()}
        self.errors = errors
        self.end = end
        self.scenario = types.SimpleNamespace(reference=deck.Reference())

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

    def phase_errors(self, start=0.0):
        t, error = self.errors
        keep = t >= start
        return t[keep], error[keep]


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
