"""Codes at the corner: readers and the solve, on curves of known answer"""

import numpy as np
import pytest

from doorail import codes

VDD = 1.2
UNIT = 1e-6          # A/V of one fine LSB against VDD - VDDI
BASE = 2000 * UNIT
ROW = codes.spice.BAND_STEP_CODES * UNIT
LOAD = 40e-3         # A/V above THRESHOLD
THRESHOLD = 0.4
K_VDD = 2e9          # Hz/V above THRESHOLD


def synthetic(pump_scale=40e-6):
    """Return a Characterisation whose DCR paths are linear resistors and whose ring is linear."""
    dc = np.arange(0.3, 1.19, 0.02)
    drop = VDD - dc
    base = BASE * drop
    rows = np.array([ROW * drop for _ in range(codes.ROWS)])
    fine = np.array([(1 << k) * UNIT * drop for k in range(codes.FINE_BITS)])
    replica = np.arange(0.8, 1.19, 0.02)
    levels = np.arange(0.46, 0.8001, 0.025)
    pump = np.arange(0.3, 0.95, 0.02)
    ips = np.array(codes.PUMP_CODES, dtype=float)[:, None]
    return codes.Characterisation(
        vdd=VDD, dcr_vddi=dc, base=base, rows=rows, fine=fine,
        base_raised=base * 1.01, rows_raised=rows * 1.01, fine_raised=fine * 1.01,
        replica_vrddi=replica, replica_base=replica * 0, replica_rows=np.zeros((codes.ROWS, replica.size)),
        replica_fine=np.zeros((codes.FINE_BITS, replica.size)), replica_base_raised=replica * 0,
        replica_rows_raised=np.zeros((codes.ROWS, replica.size)),
        replica_fine_raised=np.zeros((codes.FINE_BITS, replica.size)),
        ring_vddi=levels, ring_frequency=K_VDD * (levels - THRESHOLD), ring_current=LOAD * (levels - THRESHOLD),
        load_current=LOAD * (levels - THRESHOLD), vctrl=levels * 0 + 0.45, vrddi=levels * 0 + 1.1,
        pump_vddi=pump, up_current=ips * pump_scale + pump * 0, down_current=ips * pump_scale * 1.02 + pump * 0)


def exact_point(band, fine):
    """Solve the linear synthetic cell by hand: G (VDD - V) = LOAD (V - THRESHOLD)."""
    conductance = BASE + band * ROW + fine * UNIT
    vddi = (conductance * VDD + LOAD * THRESHOLD) / (conductance + LOAD)
    return K_VDD * (vddi - THRESHOLD), vddi


def test_operating_point_matches_the_hand_solution():
    cell = synthetic()
    for band, fine in ((1, 0), (3, 1000), (5, 4095)):
        point = cell.operating_point(band, fine)
        expected = exact_point(band, fine)
        assert point[0] == pytest.approx(expected[0], rel=1e-6)
        assert point[1] == pytest.approx(expected[1], abs=1e-6)


def test_operating_point_outside_the_levels_is_none():
    cell = synthetic()
    assert cell.operating_point(15, 4095) is None


def test_code_for_puts_the_fine_code_nearest_mid():
    cell = synthetic()
    target = 300e6
    code = cell.code_for(target)
    # every band that reaches the target, by hand
    candidates = []
    for band in range(codes.BANDS):
        fines = [f for f in range(0, 4096) if abs(exact_point(band, f)[0] - target) < 0.2e6]
        if fines and exact_point(band, 0)[0] <= target <= exact_point(band, 4095)[0]:
            best = min(fines, key=lambda f: abs(exact_point(band, f)[0] - target))
            candidates.append((band, best))
    band, fine = min(candidates, key=lambda c: abs(c[1] - codes.FINE_MID))
    assert (code.band, code.fine) == (band, fine)
    assert code.frequency == pytest.approx(target, rel=2e-4)
    assert code.vddi == pytest.approx(exact_point(band, fine)[1], abs=1e-5)


def test_code_for_refuses_an_unreachable_frequency():
    with pytest.raises(ValueError, match="no band reaches"):
        synthetic().code_for(5e9)


def test_gain_is_k_vdd_over_the_node_conductance():
    cell = synthetic()
    band, fine = 2, 2048
    conductance = BASE + band * ROW + fine * UNIT
    assert cell.gain(band, fine) == pytest.approx(K_VDD / (LOAD + conductance), rel=1e-3)
    assert cell.supply_conductance(band, fine, 0.6) == pytest.approx(0.01 * conductance * 0.6 / 0.01, rel=1e-3)


def test_pump_current_interpolates_over_ip_and_refuses_bad_codes():
    cell = synthetic()
    assert cell.pump_current(32, 0.6) == pytest.approx(32 * 40e-6, rel=1e-6)
    assert cell.pump_current(20, 0.6) == pytest.approx(20 * 40e-6, rel=1e-6)
    assert cell.pump_current(20, 0.6, up=False) == pytest.approx(20 * 40e-6 * 1.02, rel=1e-6)
    with pytest.raises(ValueError):
        cell.pump_current(64, 0.6)
    with pytest.raises(ValueError):
        cell.pump_current(10, 1.1)


def test_code_levels_are_thermometer_and_binary_active_low():
    bandb, fineb = codes.code_levels(3, 5)
    assert bandb == [1] * 12 + [0, 0, 0]
    assert fineb == [1] * 9 + [0, 1, 0]
    with pytest.raises(ValueError):
        codes.code_levels(16, 0)
    with pytest.raises(ValueError):
        codes.code_levels(0, 4096)


def test_read_sweep_and_paths(tmp_path):
    count = len(codes.dc_paths())
    path = tmp_path / "dcr.data"
    sweep = np.arange(0.3, 0.4, 0.02)
    rows = [" ".join(["v-sweep"] + [f"i(va{k})" for k in range(count)])]
    for v in sweep:
        rows.append(" ".join([f"{v:.4f}"] + [f"{(k + 1) * v:.6e}" for k in range(count)]))
    path.write_text("\n".join(rows) + "\n")
    read, table = codes.read_paths(path, -1.0)
    assert read == pytest.approx(sweep)
    assert table.shape == (count, sweep.size)
    assert table[2] == pytest.approx(-3 * sweep)


def test_read_sweep_refuses_garbled_and_missing_input(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        codes.read_sweep(tmp_path / "none.data")
    bad = tmp_path / "bad.data"
    bad.write_text("v-sweep i(va0)\n0.3 1e-3\n0.32 garbage\n0.34 1e-3\n0.36 1e-3\n")
    with pytest.raises(ValueError, match="not numbers"):
        codes.read_sweep(bad)
    headless = tmp_path / "headless.data"
    headless.write_text("0.3 1e-3\n0.32 1e-3\n0.34 1e-3\n0.36 1e-3\n")
    with pytest.raises(ValueError, match="v-sweep"):
        codes.read_sweep(headless)
    few = tmp_path / "few.data"
    few.write_text("v-sweep i(va0)\n0.3 1e-3\n")
    with pytest.raises(ValueError):
        codes.read_sweep(few)
    short = tmp_path / "short.data"
    short.write_text("v-sweep i(va0) i(va1)\n" + "".join(f"{v} 1 2\n" for v in (0.3, 0.32, 0.34, 0.36)))
    with pytest.raises(ValueError, match="columns"):
        codes.read_paths(short, 1.0)


def test_read_pump_subtracts_the_idle_copy(tmp_path):
    settings = codes.pump_settings()
    sweep = np.arange(0.3, 0.4, 0.02)
    drawn = {"idle": 1e-3}
    for name, ip, up, down in settings[1:]:
        drawn[name] = 1e-3 - ip * 40e-6 if up else 1e-3 + ip * 41e-6
    lines = [" ".join(["v-sweep"] + [f"i(vp{k})" for k in range(len(settings))])]
    for v in sweep:
        lines.append(" ".join([f"{v:.3f}"] + [f"{drawn[name]:.9e}" for name, *_ in settings]))
    path = tmp_path / "pump.data"
    path.write_text("\n".join(lines) + "\n")
    _, up, down = codes.read_pump(path)
    index = codes.PUMP_CODES.index(16)
    assert up[index] == pytest.approx(16 * 40e-6, rel=1e-6)
    assert down[index] == pytest.approx(16 * 41e-6, rel=1e-6)


def ring_table(t, phase, extra):
    """Return wrdata columns of a four-stage differential ring running at PHASE cycles."""
    columns = {}
    for k in range(4):
        columns[f"v(p{k})"] = 0.3 + 0.3 * np.sin(2 * np.pi * (phase - k / 8))
        columns[f"v(n{k})"] = 0.3 - 0.3 * np.sin(2 * np.pi * (phase - k / 8))
    columns.update(extra)
    names = ["time"] + list(columns)
    return names, np.column_stack([t] + list(columns.values()))


def write_ring(path, schedule, rates, latched=()):
    """Write a ring deck's wrdata with the ring at RATES[i] from half a settle before window i,
    drawing (1 + i) mA, and stopped in each window whose index is in LATCHED."""
    t = np.arange(0, schedule[-1][2] + 1e-9, 5e-12)
    frequency = np.full(t.size, 100e6)
    current = np.zeros(t.size)
    for index, (level, start, end) in enumerate(schedule):
        inside = t >= start - codes.SETTLE / 2
        frequency[inside] = 0.0 if index in latched else rates[index]
        current[inside] = -(1 + index) * 1e-3
    phase = np.cumsum(frequency) * 5e-12
    # a stopped ring rests between two crossings
    for index in latched:
        level, start, end = schedule[index]
        inside = t >= start - codes.SETTLE / 2
        phase[inside] = np.floor(phase[inside][0]) + 0.3 + (phase[inside] - phase[inside][0])
    names, table = ring_table(t, phase, {"v(vctrl)": t * 0 + 0.45, "v(vrddi)": t * 0 + 1.1, "i(vi)": current})
    np.savetxt(path, table, header=" ".join(names), comments="")


def test_read_levels_gives_each_level_its_frequency_and_current(tmp_path):
    levels = (0.5, 0.6, 0.7)
    schedule = codes.ring_schedule(levels)
    write_ring(tmp_path / "ring.data", schedule, (200e6, 300e6, 400e6))
    read = codes.read_levels(tmp_path / "ring.data", schedule)
    assert [entry["frequency"] for entry in read] == pytest.approx([200e6, 300e6, 400e6], rel=1e-4)
    assert [entry["current"] for entry in read] == pytest.approx([1e-3, 2e-3, 3e-3], rel=1e-6)
    assert not any("error" in entry for entry in read)
    ring, dropped = codes.ring_curves(read)
    assert ring["vddi"] == pytest.approx(levels)
    assert ring["frequency"] == pytest.approx([200e6, 300e6, 400e6], rel=1e-4)
    assert dropped == []
    assert codes.retry_levels(read) == ([], [])


def test_a_slow_level_reads_its_rate_and_is_held_again_for_it(tmp_path):
    # 80 MHz in a 20 ns window: two rises of output 0 but one fall
    levels = (0.5, 0.6, 0.7)
    schedule = codes.ring_schedule(levels, (20e-9, 10e-9, 10e-9))
    write_ring(tmp_path / "ring.data", schedule, (80e6, 300e6, 400e6))
    read = codes.read_levels(tmp_path / "ring.data", schedule)
    slow = read[0]
    assert "frequency" not in slow and "fall edges of output 0" in slow["error"]
    assert slow["rises"] == 2
    assert slow["rate"] == pytest.approx(80e6, rel=1e-4)
    assert slow["crossings"] == 13
    assert [entry["frequency"] for entry in read[1:]] == pytest.approx([300e6, 400e6], rel=1e-4)
    assert codes.retry_levels(read) == ([0.5], pytest.approx([codes.RETRY_PERIODS / 80e6], rel=1e-4))

    # at 30 MHz the window holds one rise and no rate, so the level is held at the stopped rate
    write_ring(tmp_path / "ring.data", schedule, (30e6, 300e6, 400e6))
    read = codes.read_levels(tmp_path / "ring.data", schedule)
    assert (read[0]["rises"], read[0]["rate"]) == (1, None)
    assert codes.retry_levels(read) == ([0.5], pytest.approx([codes.PERIODS / codes.STOPPED_HZ]))


def entry(vddi, frequency=None, rate=None, rises=0, crossings=0, window=10e-9):
    """Return a read_levels entry that gave FREQUENCY, or else no frequency."""
    out = {"vddi": vddi, "window": window, "rises": rises, "rate": rate}
    if frequency is None:
        out.update(error=f"{rises} ring edges in the window", crossings=crossings)
    else:
        out.update(frequency=frequency, current=frequency * 1e-11, vctrl=0.45, vrddi=1.1)
    return out


def test_retry_windows_follow_the_rate_or_the_stopped_rate():
    first = [entry(0.40), entry(0.45, rate=5e6, rises=2), entry(0.50, rate=80e6, rises=2),
             entry(0.55, rate=1e9, rises=9), entry(0.60, 300e6)]
    again, windows = codes.retry_levels(first)
    assert again == [0.40, 0.45, 0.50, 0.55]
    stopped = codes.PERIODS / codes.STOPPED_HZ
    assert windows == pytest.approx([stopped, stopped, codes.RETRY_PERIODS / 80e6, codes.MIN_WINDOW])


def test_ring_curves_keep_a_level_that_ran_when_held_again_and_leave_out_a_stopped_one():
    first = [entry(0.60, 300e6), entry(0.40), entry(0.50, rises=1, crossings=5), entry(0.55, rate=80e6, rises=2)]
    again = [entry(0.40, window=150e-9), entry(0.50, 60e6), entry(0.55, 90e6)]
    ring, dropped = codes.ring_curves(first, again)
    assert ring["vddi"] == pytest.approx([0.50, 0.55, 0.60])
    assert ring["frequency"] == pytest.approx([60e6, 90e6, 300e6])
    assert [level for level, _ in dropped] == [0.40]
    assert "stopped" in dropped[0][1]

    # the same level running slowly, with crossings but no frequency, is left out with its rate
    slow = [entry(0.40, rate=8e6, rises=2, crossings=20, window=150e-9), entry(0.50, 60e6), entry(0.55, 90e6)]
    _, dropped = codes.ring_curves(first, slow)
    assert "8.0 MHz" in dropped[0][1]
    nothing = [entry(0.40, rises=1, crossings=3, window=150e-9), entry(0.50, 60e6), entry(0.55, 90e6)]
    _, dropped = codes.ring_curves(first, nothing)
    assert "below 20 MHz or not at all" in dropped[0][1]


def test_ring_curves_refuse_to_leave_out_a_level_that_runs_or_lies_above_one_that_does():
    first = [entry(0.40), entry(0.50, rate=80e6, rises=2), entry(0.60, 300e6), entry(0.70, 400e6)]
    # it ran at 80 MHz and held again it still gives no frequency
    with pytest.raises(ValueError, match="runs at about 80.0 MHz"):
        codes.ring_curves(first, [entry(0.40, 50e6), entry(0.50, rises=1, crossings=2)])
    # stopped above a level that runs
    first[1] = entry(0.50)
    with pytest.raises(ValueError, match="stops at VDDI 0.500 V but runs at 0.400 V"):
        codes.ring_curves(first, [entry(0.40, 50e6), entry(0.50)])
    # a level that gave nothing and was not held again
    with pytest.raises(ValueError, match="not held again"):
        codes.ring_curves(first, [entry(0.40, 50e6)])
    # too few levels left
    with pytest.raises(ValueError, match="at least 2"):
        codes.ring_curves([entry(0.40), entry(0.50)], [entry(0.40), entry(0.50)])
    with pytest.raises(ValueError, match="at least 2"):
        codes.ring_curves([entry(0.40), entry(0.50, 60e6)], [entry(0.40)])


def test_a_code_near_a_level_left_out_is_refused():
    band, fine = 1, 0
    vddi = exact_point(band, fine)[1]
    clear = synthetic()
    clear.stopped = vddi - codes.STOP_MARGIN - 0.01
    assert clear.gain(band, fine) > 0
    close = synthetic()
    close.stopped = vddi - codes.STOP_MARGIN + 0.01
    with pytest.raises(ValueError, match="where the ring gave no frequency"):
        close.gain(band, fine)
    with pytest.raises(ValueError, match="where the ring gave no frequency"):
        close.require_running(vddi, "a code")
    close.require_running(close.stopped + codes.STOP_MARGIN + 1e-3, "a code")
    # a characterisation that left nothing out refuses nothing
    synthetic().require_running(0.3, "a code")


def test_curves_carry_the_level_left_out():
    cell = synthetic()
    cell.stopped = 0.435
    assert codes.Characterisation.from_curves(cell.curves()).stopped == pytest.approx(0.435)
    assert codes.Characterisation.from_curves(synthetic().curves()).stopped is None


def test_the_second_ring_deck_holds_the_given_windows_and_the_first_is_unchanged():
    levels = (0.46, 0.56, 0.66)
    default = codes.ring_deck("h.spice", "c.spice", levels)
    assert default == codes.ring_deck("h.spice", "c.spice", levels, [codes.window_of(v) for v in levels])
    again = codes.ring_deck("h.spice", "c.spice", (0.46, 0.56), (150e-9, 40e-9))
    stop = codes.FIRST_SETTLE + 150e-9 + codes.SETTLE + 40e-9
    assert f"tran {codes.SAMPLE:.3e} {stop:.6e} " in again
    with pytest.raises(ValueError, match="2 windows for 3 levels"):
        codes.ring_schedule(levels, (1e-8, 1e-8))


def test_characterisation_refuses_a_missing_or_garbled_second_deck(tmp_path, capsys):
    # the first deck's 0.40 V window is too short for a 50 MHz ring, so a second deck is read
    levels = (0.40, 0.50, 0.60)
    first = codes.ring_schedule(levels)
    (tmp_path / "codes_ring").mkdir()
    write_ring(tmp_path / "codes_ring" / "ring.data", first, (3e6, 300e6, 400e6))
    read = codes.read_levels(tmp_path / "codes_ring" / "ring.data", first)
    again, windows = codes.retry_levels(read)
    assert again == [0.40]
    with pytest.raises(ValueError, match="no such file"):
        codes.ring_curves(read, codes.read_levels(tmp_path / codes.RETRY_FOLDER / "ring.data",
                                                  codes.ring_schedule(again, windows)))
    (tmp_path / codes.RETRY_FOLDER).mkdir()
    garbled = tmp_path / codes.RETRY_FOLDER / "ring.data"
    garbled.write_text("time v(p0) v(n0)\n0 0.1 0.2\n1e-9 garbage 0.2\n")
    with pytest.raises(ValueError):
        codes.read_levels(garbled, codes.ring_schedule(again, windows))

    # held again, the ring at 0.40 V stays stopped and the level is left out with its reason
    write_ring(garbled, codes.ring_schedule(again, windows), (0.0,), latched=(0,))
    second = codes.read_levels(garbled, codes.ring_schedule(again, windows))
    assert second[0]["crossings"] == 0
    ring, dropped = codes.ring_curves(read, second)
    assert ring["vddi"] == pytest.approx([0.50, 0.60])
    assert dropped[0][0] == 0.40 and "stopped" in dropped[0][1]


def test_ring_frequency_of_eight_phases_and_too_short_a_window():
    t = np.arange(0, 20e-9, 2e-12)
    names, table = ring_table(t, 250e6 * t, {})
    waves = dict(zip(names, table.T))
    assert codes.ring_frequency(t, waves, 1e-9, 19e-9) == pytest.approx(250e6, rel=1e-5)
    # a quarter of a period holds no two edges of every output
    with pytest.raises(ValueError, match="edges of output"):
        codes.ring_frequency(t, waves, 1e-9, 2e-9)
    # a swapped output pair still reads the ring's frequency, not twice it
    waves["v(p2)"], waves["v(n2)"] = waves["v(n2)"], waves["v(p2)"]
    assert codes.ring_frequency(t, waves, 1e-9, 19e-9) == pytest.approx(250e6, rel=1e-5)


def test_low_guess_refuses_a_level_below_the_known_range():
    assert codes.low_guess(0.46) == pytest.approx(100e6)
    with pytest.raises(ValueError, match="below"):
        codes.low_guess(0.2)


def test_ring_schedule_holds_low_levels_longer():
    schedule = codes.ring_schedule((0.46, 0.6, 0.78))
    windows = [end - start for _, start, end in schedule]
    assert windows[0] > windows[2]
    starts = [start for _, start, _ in schedule]
    assert starts == sorted(starts)
    for (_, _, end), (_, start, _) in zip(schedule, schedule[1:]):
        assert start - end == pytest.approx(codes.SETTLE)


def test_supply_level_reads_the_header_and_refuses_a_bad_one(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=1.14\n")
    assert codes.supply_level(header) == pytest.approx(1.14)
    header.write_text("* ss\n.temp 125\n")
    with pytest.raises(ValueError, match="vdd"):
        codes.supply_level(header)


def test_characterise_refuses_a_netlist_without_its_blocks(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dco VDD VSS\n.ends\n")
    header = tmp_path / "h.spice"
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(ValueError, match="bias"):
        codes.characterise(header, cells, tmp_path)

