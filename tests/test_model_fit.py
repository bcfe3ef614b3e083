"""Model fit of known answer"""

import math

import numpy as np
import pytest

from model import card, fit


def test_cycle_averages_take_out_the_ripple():
    t = np.linspace(0, 20e-9, 20001)
    wave = 0.7 + 0.01 * np.sin(2 * np.pi * 480e6 * t)
    edges = np.arange(1, 9) / 480e6
    mids, means = fit.cycle_averages(t, wave, edges)
    assert means == pytest.approx(0.7, abs=1e-6)
    assert mids[0] == pytest.approx(1.5 / 480e6)


def test_exponential_fit_reads_its_time_constant():
    tau, t0 = 2.8e-9, 75e-9
    edges = t0 + np.arange(0, 16) * 2.08e-9
    starts, ends = edges[:-1], edges[1:]
    means = 0.65 + 0.03 * tau * (np.exp(-(starts - t0) / tau) - np.exp(-(ends - t0) / tau)) / (ends - starts)
    end, amplitude, found = fit.exponential_fit(starts, ends, means, t0)
    assert found == pytest.approx(tau, rel=0.02)
    assert end == pytest.approx(0.65, abs=1e-4)
    assert amplitude == pytest.approx(0.03, rel=0.02)
    with pytest.raises(ValueError):
        fit.exponential_fit(starts, ends, np.full(starts.size, 0.65) + 1e-3 * (starts - t0) / 1e-9, t0)


def test_slow_pole_of_a_high_pass(tmp_path):
    f = np.logspace(2, 8, 121)
    corner = 15e3
    gain = 0.8 * (f / corner) / np.sqrt(1 + (f / corner) ** 2) / np.sqrt(1 + (f / 20e6) ** 2)
    path = tmp_path / "acsc.txt"
    path.write_text(" frequency gain\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(f, gain)))
    assert fit.slow_pole(path) == pytest.approx(corner, rel=0.02)
    low_pass = 1 / np.sqrt(1 + (f / corner) ** 2)
    path.write_text(" frequency gain\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(f, low_pass)))
    with pytest.raises(ValueError):
        fit.slow_pole(path)
    path.write_text(" frequency gain\n1e3 0.1\n1e4 zero\n")
    with pytest.raises(ValueError):
        fit.slow_pole(path)


def test_fit_cubic_recovers_a_cubic():
    x = np.linspace(0.46, 0.8, 15)
    y = 400e6 + 1.2e9 * (x - 0.6) - 3e8 * (x - 0.6) ** 2 + 5e8 * (x - 0.6) ** 3
    coefficients, error = fit.fit_cubic(x, y, 0.6)
    assert coefficients == pytest.approx([400e6, 1.2e9, -3e8, 5e8], rel=1e-6)
    assert error < 1e-9


def test_fit_pump_recovers_weights_and_compression():
    weights = [1.3, 2.2, 4.1, 7.9, 15.6, 32.0]
    vddi = np.linspace(0.45, 0.95, 11)
    currents = {}
    for side, (a, b, s) in (("up", (60e-6, -2e-7, -0.1)), ("dn", (55e-6, -1e-7, 0.05))):
        for ip in fit.PUMP_CODES:
            x = sum(w for k, w in enumerate(weights) if (ip >> k) & 1)
            currents[f"{side}{ip}"] = (a * x + b * x * x) * (1 + s * (vddi - 0.6))
    terms, error = fit.fit_pump(vddi, currents, 0.6)
    assert error < 1e-3
    p = dict(terms, v0=0.6)
    # ip 26 is bits 1, 3 and 4: x = 2.2 + 7.9 + 15.6
    assert card.pump(p, "up", 26, 0.7) == pytest.approx(
        (60e-6 * 25.7 - 2e-7 * 25.7 ** 2) * (1 + -0.1 * 0.1), rel=2e-3)
    assert [p[name] for name in card.WEIGHTS] == pytest.approx(weights, rel=2e-3)


def test_fit_dcr_of_a_linear_resistor():
    class Cell:
        pass
    cell = Cell()
    cell.dcr_vddi = np.linspace(0.2, 1.19, 100)
    vsd = 1.2 - cell.dcr_vddi
    cell.base, cell.rows = 3e-3 * vsd, [1e-3 * vsd] * 15
    cell.fine = [1e-6 * 2 ** k * vsd for k in range(12)]
    terms, error = fit.fit_dcr(cell, 1.2, 0.7, (0.4, 0.9))
    assert terms["g_base"] == pytest.approx(3e-3, rel=1e-6)
    assert terms["g_row7"] == pytest.approx(1e-3, rel=1e-6)
    assert terms["g_fine11"] == pytest.approx(2048e-6, rel=1e-6)
    assert abs(terms["dcr_k1"]) < 1e-9 and error < 1e-9


def test_toward_middle_moves_inwards_from_either_end():
    assert fit.toward_middle(1.14, 0.06, fit.SUPPLY_RANGE) == pytest.approx(1.20)
    assert fit.toward_middle(1.26, 0.06, fit.SUPPLY_RANGE) == pytest.approx(1.20)
    assert fit.toward_middle(-40.0, 60.0, fit.TEMP_RANGE) == pytest.approx(20.0)
    assert fit.toward_middle(125.0, 60.0, fit.TEMP_RANGE) == pytest.approx(65.0)


def test_code_bits_are_active_low():
    levels = fit.code_bits(3, 0b100000000101, 9)
    assert [levels[f"bandb{k}"] for k in range(5)] == [0, 0, 0, 1, 1]
    assert levels["fineb0"] == 0 and levels["fineb1"] == 1 and levels["fineb11"] == 0
    assert levels["ipb0"] == 0 and levels["ipb3"] == 0 and levels["ipb1"] == 1


def test_hop_timing_holds_the_reset_for_its_cycles():
    change, reset, release, stop = fit.hop_timing(12)
    assert release - reset == pytest.approx(12 / 32e6)
    assert stop - release > fit.AFTER_RELEASE


def test_decay_time_constants_read_each_pulse():
    vdd, tau, spacing = 1.2, 1.4e-9, 30e-9
    pulses = (("up", 1e-9), ("dn", 0.5e-9))
    t = np.arange(0, fit.FIRST_PULSE + len(pulses) * spacing, 5e-12)
    ck = 0.6 + 0.6 * np.sin(2 * np.pi * 480e6 * t)
    vddi = np.full(t.size, 0.7)
    for k, (side, width) in enumerate(pulses):
        end = fit.FIRST_PULSE + k * spacing + width
        sign = 1 if side == "up" else -1
        vddi += np.where(t >= end, sign * 0.02 * np.exp(-np.clip(t - end, 0, None) / tau), 0.0)
    data = {"time": t, "v(ck)": ck, "v(vddi)": vddi}
    taus = fit.decay_time_constants(data, vdd, pulses, spacing)
    assert len(taus) == 2
    assert taus == pytest.approx([tau, tau], rel=0.05)
    with pytest.raises(ValueError):
        fit.decay_time_constants(data, vdd, pulses, 8e-9)


class FakeCell:
    """Cell characterisation of known K_vdd R_eff and P-path currents."""

    def gain(self, band, fine):
        return 2e13 if band == 3 else 5e12

    def pump_current(self, ip, vddi, up=True):
        return ip * (60e-6 if up else 40e-6)


def test_pump_gains_take_the_mean_of_up_and_down():
    class Found:
        band, fine, vddi = 3, 1000, 0.6

    figures = fit.pump_gains(FakeCell(), Found(), 8)
    assert set(figures) == {f"pgain_dc_n8_ip{ip}" for ip in fit.PUMP_CODES}
    assert figures["pgain_dc_n8_ip8"] == pytest.approx(2e13 * 8 * 50e-6 / (8 * 32e6))
    assert figures["pgain_dc_n8_ip16"] == pytest.approx(2 * figures["pgain_dc_n8_ip8"])


def test_copied_conductance_takes_rows_and_upper_bits():
    p = fit.plan_parameters()
    fine = (1 << 11) | (1 << 8) | (1 << 7) | 1
    rows = sum(p[name] for name in card.ROWS[:3])
    assert card.copied_conductance(p, 3, fine) == pytest.approx(rows + p["g_fine11"] + p["g_fine8"])
    assert card.copied_conductance(dict(p, replica_bits=1), 3, fine) == pytest.approx(rows + p["g_fine11"])
    assert card.copied_conductance(dict(p, replica_bits=0), 3, fine) == pytest.approx(rows)
    assert card.copied_conductance(p, 0, 0) == 0.0
