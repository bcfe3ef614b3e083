"""Corrector measurements on signals of known answer"""

import importlib.util
import pathlib

import numpy as np
import pytest

from doorail import duty_measure

ROOT = pathlib.Path(__file__).resolve().parents[1]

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


# share of time high

def test_high_share_of_a_40_percent_clock_over_whole_periods():
    t, v = clock([0.4 * PERIOD] * 20)
    start = 1e-9 + 2 * PERIOD
    assert duty_measure.high_share(t, v, LEVEL, start, start + 10 * PERIOD) == pytest.approx(40, abs=0.01)

    # the window's phase does not matter over whole periods
    start += 0.3 * PERIOD
    assert duty_measure.high_share(t, v, LEVEL, start, start + 10 * PERIOD) == pytest.approx(40, abs=0.01)


def test_high_share_of_part_of_a_period():
    t, v = clock([0.4 * PERIOD] * 4)
    rise = 1e-9 + PERIOD
    assert duty_measure.high_share(t, v, LEVEL, rise, rise + 0.5 * PERIOD) == pytest.approx(80, abs=0.01)
    assert duty_measure.high_share(t, v, LEVEL, rise + 0.4 * PERIOD, rise + PERIOD) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_high_share_keeps_to_its_window_in_either_order(first, second):
    t, v = clock([first * PERIOD] * 10 + [second * PERIOD] * 10)
    early = duty_measure.high_share(t, v, LEVEL, 1e-9, 1e-9 + 10 * PERIOD)
    late = duty_measure.high_share(t, v, LEVEL, 1e-9 + 10 * PERIOD, 1e-9 + 19 * PERIOD)
    assert early == pytest.approx(100 * first, abs=0.01)
    assert late == pytest.approx(100 * second, abs=0.01)


def test_high_share_of_a_clock_held_at_either_rail():
    t = np.arange(0, 10e-9, STEP)
    assert duty_measure.high_share(t, np.zeros_like(t), LEVEL, 1e-9, 9e-9) == 0
    assert duty_measure.high_share(t, np.full_like(t, VDD), LEVEL, 1e-9, 9e-9) == 100


def test_high_share_refuses_a_garbled_waveform_or_window():
    t, v = clock([0.5 * PERIOD] * 5)
    garbled = v.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        duty_measure.high_share(t, garbled, LEVEL, 2e-9, 4e-9)
    backwards = t.copy()
    backwards[50] = backwards[49]
    with pytest.raises(ValueError, match="increasing"):
        duty_measure.high_share(backwards, v, LEVEL, 2e-9, 4e-9)
    with pytest.raises(ValueError):
        duty_measure.high_share(t, v[:-10], LEVEL, 2e-9, 4e-9)
    with pytest.raises(ValueError):
        duty_measure.high_share([], [], LEVEL, 2e-9, 4e-9)
    with pytest.raises(ValueError, match="inside"):
        duty_measure.high_share(t, v, LEVEL, 2e-9, t[-1] + 1e-9)
    with pytest.raises(ValueError, match="before"):
        duty_measure.high_share(t, v, LEVEL, 4e-9, 2e-9)


# whole runs through the bench

def duty_bench():
    spec = importlib.util.spec_from_file_location("bench_duty", ROOT / "benches" / "duty.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_run(path, out, ck=None, stop=0.3e-6, drop=(), hold=None):
    """Write a 480 MHz run of STOP seconds whose OUT and CK follow the lists of high widths
    OUT and CK (CK as OUT when None); HOLD (time, level) holds OUT from that time on, and DROP
    names vectors to leave out."""
    count = int(stop / PERIOD) + 1
    t, v_out = clock(out[:count], start=0.0)
    if hold:
        v_out[t >= hold[0]] = hold[1]
    v_ck = clock((out if ck is None else ck)[:count], start=0.0)[1]
    v_in = clock([0.42 * PERIOD] * count, start=0.0)[1]
    keep = t <= stop
    columns = {"v(out)": v_out, "v(in)": v_in, "v(xdcc.ck)": v_ck, "v(xdcc.vst)": np.full_like(t, 0.6),
               "v(vdd)": np.full_like(t, VDD), "i(vdcc)": np.full_like(t, -0.4e-3)}
    names = [name for name in columns if name not in drop]
    rows = np.column_stack([t[keep], *(columns[name][keep] for name in names)])
    np.savetxt(path, rows, header=" ".join(["time", *names]), comments="", fmt="%.12e")
    return path


@pytest.fixture(scope="module")
def duty():
    return duty_bench()


def test_a_run_at_45_percent_reads_its_duty_settling_and_pulses(tmp_path, duty):
    path = write_run(tmp_path / "run.data", [0.45 * PERIOD] * 200)
    figures = duty.measure_run(480, 58, "low", 0.3e-6, path)
    assert figures[0] == pytest.approx(45, abs=0.02)
    assert figures[1] == 0.0
    assert figures[2] == pytest.approx(0.45 * PERIOD, abs=1e-12)
    assert figures[3] == pytest.approx(0.55 * PERIOD, abs=1e-12)
    assert figures[4] == pytest.approx(0.48e-3, rel=1e-3)


@pytest.mark.parametrize("rail, reading", [(0.0, 0.0), (VDD, 100.0)])
def test_a_run_held_at_a_rail_reads_0_or_100_percent(tmp_path, duty, rail, reading):
    # ten pulses, then OUT stays at the rail from the middle of a low phase on
    path = write_run(tmp_path / "run.data", [0.5 * PERIOD] * 200, hold=(10.75 * PERIOD, rail))
    figures = duty.measure_run(480, 42, "high", 0.3e-6, path)
    assert figures[0] == reading
    assert figures[1] is None and figures[2] is None and figures[3] is None


def test_a_run_still_moving_reads_its_last_duty_without_a_settling_time(tmp_path, duty):
    widths = list(np.linspace(0.30, 0.45, 200) * PERIOD)
    path = write_run(tmp_path / "run.data", widths)
    figures = duty.measure_run(480, 42, "high", 0.3e-6, path)
    last = np.mean(widths[int(0.3e-6 / PERIOD) - 24:int(0.3e-6 / PERIOD)]) / PERIOD * 100
    assert figures[0] == pytest.approx(last, abs=0.1)
    assert figures[1] is None
    assert figures[2] == pytest.approx(0.30 * PERIOD, abs=0.01 * PERIOD)


def test_a_run_with_a_dropped_pulse_is_refused(tmp_path, duty):
    widths = [0.5 * PERIOD] * 200
    widths[100] = 0.0
    path = write_run(tmp_path / "run.data", widths)
    with pytest.raises(ValueError, match="pulses missing"):
        duty.measure_run(480, 58, "low", 0.3e-6, path)


def test_a_short_garbled_or_incomplete_run_is_refused(tmp_path, duty):
    path = write_run(tmp_path / "short.data", [0.5 * PERIOD] * 200, stop=0.2e-6)
    with pytest.raises(ValueError, match="stopped"):
        duty.measure_run(480, 58, "low", 0.3e-6, path)
    path = write_run(tmp_path / "missing.data", [0.5 * PERIOD] * 200, drop=("v(out)",))
    with pytest.raises(ValueError, match="no vector"):
        duty.measure_run(480, 58, "low", 0.3e-6, path)
    path = write_run(tmp_path / "garbled.data", [0.5 * PERIOD] * 200)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        duty.measure_run(480, 58, "low", 0.3e-6, path)
    with pytest.raises(ValueError, match="no such file"):
        duty.measure_run(480, 58, "low", 0.3e-6, tmp_path / "none.data")


def test_a_run_ending_a_little_before_its_logged_end_is_measured(tmp_path, duty):
    path = write_run(tmp_path / "run.data", [0.45 * PERIOD] * 200)
    figures = duty.measure_run(480, 58, "low", 0.3e-6 * (1 + 1e-7), path)
    assert figures[0] == pytest.approx(45, abs=0.02)


# the bench's figures

def fake_bench(duty, tmp_path, monkeypatch, park_widths=None, rail_end=None, rail_widths=None):
    """Stand the bench's ngspice runs in with synthetic ones: every clock at 50 %, the park
    run's CK as PARK_WIDTHS (share of the period), the rail runs' OUT as RAIL_WIDTHS and ended
    at RAIL_END (s) when given."""
    def run_all(jobs):
        logs = []
        for (frequency, _, start, limit), (_, folder, _) in zip(duty.RUNS, jobs):
            folder.mkdir(parents=True)
            period = 1e-6 / frequency
            stop = limit * 1e-6 if start == "park" or rail_end is None else rail_end
            count = int(stop / period) + 2
            shares = np.full(count, 0.5)
            out = shares.copy()
            if start == "park":
                ck = shares if park_widths is None else park_widths(count)
                out[:int(duty.CKEN_TIME / period) + 1] = 0
            else:
                ck = out = shares if rail_widths is None else rail_widths(count)
            t, v_out = clock(list(out * period), period=period, start=0.0)
            v_ck = clock(list(ck * period), period=period, start=0.0)[1]
            v_in = clock([0.42 * period] * count, period=period, start=0.0)[1]
            keep = t <= stop
            columns = [v_out, v_in, v_ck, np.full_like(t, 0.6), np.full_like(t, VDD), np.full_like(t, -0.4e-3)]
            np.savetxt(folder / "duty.data", np.column_stack([t[keep], *(c[keep] for c in columns)]),
                       header=" ".join(["time", *duty.duty_preset.VECTORS]), comments="", fmt="%.12e")
            logs.append("" if start == "park" else f"{duty.duty_preset.END_MARK} {t[keep][-1]:.6e}\n")
        return logs

    monkeypatch.setattr(duty.spice, "signoff_paths", lambda: ("h.spice", "c.spice", tmp_path))
    monkeypatch.setattr(duty.spice, "run_all", run_all)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_bench_prints_every_figure_of_settled_runs(tmp_path, monkeypatch, capsys, duty):
    fake_bench(duty, tmp_path, monkeypatch)
    duty.main()
    figures = printed(capsys)
    assert float(figures["duty_pct"]) == pytest.approx(50, abs=0.01)
    assert {name for name in figures if name.startswith("settle")} == {"settle_park_us", "settle_low_us",
                                                                      "settle_high_us"}
    assert float(figures["min_high_ps"]) == pytest.approx(0.5e6 / 480, abs=1)


def test_bench_leaves_out_the_settling_of_a_park_run_still_moving(tmp_path, monkeypatch, capsys, duty):
    # CK drifts from 50 to 30 % while CKEN is low, as with the OTA's inputs swapped
    fake_bench(duty, tmp_path, monkeypatch, park_widths=lambda count: np.linspace(0.5, 0.3, count))
    duty.main()
    figures = printed(capsys)
    assert "settle_park_us" not in figures and "settle_low_us" in figures
    assert float(figures["duty_pct"]) == pytest.approx(50, abs=0.01)


def test_bench_refuses_a_rail_run_that_ended_early_unsettled(tmp_path, monkeypatch, duty):
    fake_bench(duty, tmp_path, monkeypatch, rail_end=0.3e-6,
               rail_widths=lambda count: np.linspace(0.3, 0.45, count))
    with pytest.raises(ValueError, match="ended at .* as settled"):
        duty.main()
