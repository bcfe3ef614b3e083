"""Oscillator bench: schedule, figures, landing margin, divider count and transistor count"""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("bench_osc", ROOT / "benches" / "osc.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


osc = bench()
SPAN = 0.1          # fine span as a share of the band's base frequency
STEP = osc.BAND_STEP_CODES / osc.FINE_MAX


def linear_band(band, fine, base=300e6):
    """A band whose frequency is linear in the fine code, bands a step of STEP spans apart."""
    return base * (1 + SPAN * (band * STEP + fine / osc.FINE_MAX))


def linear_results(shift=None):
    results = {}
    for band in range(osc.BANDS):
        for fine in osc.fines_of(band):
            frequency = linear_band(band, fine)
            if shift and band in shift:
                frequency += shift[band] * 300e6 * SPAN
            results[(band, fine)] = (frequency, 0.5 + 0.01 * band)
    return results


def test_landing_margin_of_linear_bands_is_the_overlap_less_both_thresholds_and_the_clearance():
    points = [[(f, linear_band(b, f)) for f in osc.fines_of(b)] for b in range(osc.BANDS)]
    margins = osc.landing_margins(points)
    expected = (1 - STEP) - (2 * osc.THRESHOLD + 0.1)
    assert len(margins) == 2 * (osc.BANDS - 1)
    for _, _, margin in margins:
        assert margin == pytest.approx(expected, abs=1e-6)


def test_landing_margin_finds_the_narrow_pair_in_either_order():
    # band 5 sits 0.05 span higher: its step up from band 4 lands lower, its step down to 4
    # lands higher in band 4, so both margins around it shrink
    for shifted in (5, 10):
        points = [[(f, linear_band(b, f) + (0.05 * 300e6 * SPAN if b == shifted else 0)) for f in osc.fines_of(b)]
                  for b in range(osc.BANDS)]
        least = min(osc.landing_margins(points), key=lambda m: m[2])
        assert least[2] == pytest.approx(1 - 2 * osc.THRESHOLD - 0.1 - STEP - 0.05, abs=1e-4)
        assert least[1] in (shifted - 1, shifted)


def test_fine_at_refuses_a_falling_band():
    with pytest.raises(ValueError, match="does not rise"):
        osc.fine_at([(0, 3e8), (2048, 2.9e8), (4095, 2.8e8)], 2.9e8)


def test_figures_of_linear_bands():
    results = linear_results()
    out = osc.figures(results, 1.2)
    assert out["fmin_mhz"] == pytest.approx(300)
    assert out["fmax_mhz"] == pytest.approx(linear_band(15, osc.FINE_MAX) / 1e6)
    assert out["overlap_pct"] == pytest.approx((1 - STEP) * 100, rel=1e-6)
    # the largest step relative to f is the lowest band's at its lowest measured carry
    lsb_low = SPAN * 300e6 / osc.FINE_MAX / linear_band(0, osc.UNIT_CARRY) * 100
    assert out["lsb_pct"] == pytest.approx(lsb_low, rel=1e-6)
    assert out["vddi_max_v"] == pytest.approx(0.65)
    assert out["vddi_margin_v"] == pytest.approx(0.55)
    assert out["span_b00_pct"] == pytest.approx(SPAN * 300e6 / linear_band(0, osc.FINE_MID) * 100)


def test_figures_take_the_worst_carry_in_either_band_order():
    for band in (0, 15):
        results = linear_results()
        frequency, vddi = results[(band, osc.FINE_MID)]
        results[(band, osc.FINE_MID)] = (frequency * 1.002, vddi)
        out = osc.figures(results, 1.2)
        assert out["lsb_pct"] == pytest.approx(100 * (1 - results[(band, osc.FINE_MID - 1)][0]
                                                      / results[(band, osc.FINE_MID)][0]), rel=1e-3)
    results = linear_results()
    frequency, vddi = results[(7, osc.UNIT_CARRY)]
    results[(7, osc.UNIT_CARRY)] = (frequency * 0.999, vddi)
    out = osc.figures(results, 1.2)
    assert out["carry_min_pct"] < -0.09
    assert out["lsb_pct"] > 0.09


def test_figures_refuse_a_band_that_does_not_rise():
    results = linear_results()
    frequency, vddi = results[(3, osc.FINE_MAX)]
    results[(3, osc.FINE_MAX)] = (frequency * 0.8, vddi)
    with pytest.raises(ValueError, match="band 3"):
        osc.figures(results, 1.2)


def test_divider_miscounts():
    ring = np.arange(0, 100) * 1e-9
    good = np.arange(0.5, 100, 15) * 1e-9
    assert osc.divider_miscounts(ring, good) == 0
    bad = np.array([0.5, 15.5, 29.5, 44.5]) * 1e-9
    assert osc.divider_miscounts(ring, bad) == 1
    with pytest.raises(ValueError, match="does not run"):
        osc.divider_miscounts(ring, np.array([0.5e-9]))


def test_transistor_count_expands_nested_and_kit_cells():
    text = """* cells
.subckt top A B VDD VSS
.subckt top_stage I O VDD VSS
XN O I VSS VSS sg13_lv_nmos w=1u l=0.13u m=8
XP O I VDD VDD sg13_lv_pmos w=1u
+ l=0.13u
.ends top_stage
X1 A M VDD VSS top_stage
X2 M B VDD VSS top_stage $ comment sg13_lv_nmos
XG B A VDD VSS sg13g2_inv_1
XC A VSS cparasitic c=1f
XR A B VSS rppd w=1u l=2u
.ends top
"""
    blocks = osc.subcircuits(text)
    blocks["sg13g2_inv_1"] = ["XN0 Y A VSS VSS sg13_lv_nmos w=1u", "XP0 Y A VDD VDD sg13_lv_pmos w=1u"]
    assert osc.transistor_count("top", blocks) == 6
    with pytest.raises(ValueError, match="no subcircuit"):
        osc.transistor_count("nokit_cell", blocks)
    with pytest.raises(ValueError, match="no .ends"):
        osc.subcircuits(".subckt open A\nX1 A B sg13_lv_nmos\n")


def test_transistor_count_of_the_cell_is_well_below_half_the_first_cell():
    count = osc.cell_transistors(ROOT / "circuits" / "dco.sp")
    assert 80 <= count <= 200


def test_schedule_settles_longer_before_carries_and_keeps_order():
    def predict(band, fine):
        return 300e6 * (1 + 0.1 * band + 0.1 * fine / 4095), 3e-9

    settings = osc.schedule([0, 1, 15], predict)
    fines = [fine for band, fine, *_ in settings if band == 0]
    assert fines == [fine for fine, _ in osc.settings_of(0)]
    times = [t for *_, change, start, end in settings for t in (change, start, end)]
    assert np.all(np.diff(times) >= -1e-18)
    for _, _, change, start, end in settings:
        assert start - change >= osc.MIN_SETTLE * (1 - 1e-9)
        assert end - start >= osc.MIN_WINDOW * (1 - 1e-9)
    # the first window of the MSB carry comes from fine 16, far away: it waits longer than the
    # windows one code away after it
    waits = [start - change for band, fine, change, start, _ in settings if band == 0]
    roles = [role for _, role in osc.settings_of(0)]
    first = roles.index("bracket", 3)
    assert waits[first] > waits[first + 1] and waits[first] > waits[first + 2]
    # the lowest band's MSB bracket also waits out the kick of VCTRL, the others do not
    assert waits[first] >= osc.MSB_SETTLE * (1 - 1e-9)
    waits_top = [start - change for band, fine, change, start, _ in settings if band == 15]
    assert waits_top[first] < osc.MSB_SETTLE / 10


def test_split_covers_every_band_once_in_two_decks():
    def predict(band, fine):
        return 100e6 * (1 + band), 3e-9

    groups = osc.split(predict)
    assert len(groups) == 2
    assert sorted(groups[0] + groups[1]) == list(range(osc.BANDS))
    assert groups[0][-1] + 1 == groups[1][0]


def test_collect_takes_the_drift_out_of_a_carry():
    windows = []
    time = 0.0
    for band in range(osc.BANDS):
        for fine, role in osc.settings_of(band):
            time += 10e-9
            # a drift of 1e-4 of f a window, and a carry step of 2 LSB at the MSB of band 0
            frequency = linear_band(band, fine) * (1 + 1e-4 * time / 10e-9)
            if band == 0 and fine >= osc.FINE_MID:
                frequency += 300e6 * SPAN / osc.FINE_MAX
            windows.append((band, fine, frequency, 0.5, time))
    results, carries = osc.collect(windows)
    assert set(carries) == {(b, c) for b in osc.CARRY_BANDS for c in osc.CARRIES}
    lsb = 300e6 * SPAN / osc.FINE_MAX
    assert carries[(0, osc.FINE_MID)] == pytest.approx(2 * lsb / linear_band(0, osc.FINE_MID) * 100, rel=0.02)
    assert carries[(15, osc.UNIT_CARRY)] == pytest.approx(lsb / linear_band(15, osc.UNIT_CARRY) * 100, rel=0.02)
    assert results[(0, osc.FINE_MID)][0] > results[(0, osc.FINE_MID - 1)][0]


def test_collect_refuses_a_carry_without_its_bracket():
    windows = [(0, fine, linear_band(0, fine), 0.5, index * 1e-8) for index, fine in enumerate((0, 16, 15, 2048, 4095))]
    with pytest.raises(ValueError, match="bracketed"):
        osc.collect(windows)


def test_replica_copy_holds_across_a_carry_and_follows_a_jump():
    fines = [0, 16, 15, 16, 2048, 2047, 2048, 4095]
    settings = [(0, fine, k * 1e-8, k * 1e-8, k * 1e-8 + 5e-9) for k, fine in enumerate(fines)]
    settings.append((1, 4094, 9e-8, 9e-8, 9.5e-8))
    held = [fine for _, fine, *_ in osc.replica_copies(settings)]
    assert held == [0, 16, 16, 16, 2048, 2048, 2048, 4095, 4094]
    assert [s[2:] for s in osc.replica_copies(settings)] == [s[2:] for s in settings]

    # the copy holds the code before, not the one after, whichever way the carry goes
    down = [(0, 2047, 0.0, 0.0, 1e-9), (0, 2048, 1e-9, 1e-9, 2e-9), (0, 2047, 2e-9, 2e-9, 3e-9)]
    assert [fine for _, fine, *_ in osc.replica_copies(down)] == [2047, 2047, 2047]


def test_estimate_refuses_a_code_extrapolated_near_a_level_left_out():
    from test_codes import exact_point, synthetic

    # band 0 at fine 0 solves below the lowest level, so its VDDI is extrapolated
    vddi = exact_point(0, 0)[1]
    cell = synthetic()
    assert vddi < cell.ring_vddi[0]
    cell.stopped = vddi - osc.codes.STOP_MARGIN - 0.01
    frequency, _ = osc.estimate(cell, 0, 0)
    assert frequency == pytest.approx(exact_point(0, 0)[0], rel=1e-3)
    cell.stopped = vddi - osc.codes.STOP_MARGIN + 0.01
    with pytest.raises(ValueError, match="band 0, fine 0 sits at VDDI"):
        osc.estimate(cell, 0, 0)
