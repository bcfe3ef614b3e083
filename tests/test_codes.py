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


def test_read_ring_gives_each_level_its_frequency_and_current(tmp_path):
    levels = (0.5, 0.6, 0.7)
    schedule = codes.ring_schedule(levels)
    t = np.arange(0, schedule[-1][2] + 1e-9, 5e-12)
    frequency = np.full(t.size, 100e6)
    current = np.zeros(t.size)
    for index, (level, start, end) in enumerate(schedule):
        inside = t >= start - codes.SETTLE / 2
        frequency[inside] = (200 + 100 * index) * 1e6
        current[inside] = -(1 + index) * 1e-3
    phase = np.cumsum(frequency) * 5e-12
    names, table = ring_table(t, phase, {"v(vctrl)": t * 0 + 0.45, "v(vrddi)": t * 0 + 1.1, "i(vi)": current})
    path = tmp_path / "ring.data"
    np.savetxt(path, table, header=" ".join(names), comments="")
    ring = codes.read_ring(path, schedule)
    assert ring["frequency"] == pytest.approx([200e6, 300e6, 400e6], rel=1e-4)
    assert ring["current"] == pytest.approx([1e-3, 2e-3, 3e-3], rel=1e-6)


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

