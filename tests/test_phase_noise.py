"""Phase noise measurements: kicks, sources, integration, loop shaping and noise runs"""

import math
import struct

import numpy as np
import pytest

from doorail import phase_noise

PERIOD = 2.08e-9
F0 = 1 / PERIOD


# impulse sensitivity from kicks

def kicked_edges(isf, kicks, charge, cycles=400, drift=0.0):
    """Return a ring's rising edges with each kick shifting every later edge by isf(phase) q."""
    edges = np.arange(cycles) * PERIOD + drift * np.arange(cycles) ** 2
    for at in kicks:
        before = int(np.searchsorted(edges, at)) - 1
        phase = (at - edges[before]) / (edges[before + 1] - edges[before])
        edges[before + 1:] += isf(phase) * charge
    return edges


def sine_isf(phase):
    return 300.0 * np.sin(2 * np.pi * phase) - 80.0


def test_kick_shifts_read_a_sine_isf():
    print("kicks on a ring with a sine ISF of known offset")
    kicks = [20 * PERIOD + k * 5 * PERIOD + ((k * 0.618034) % 1) * PERIOD for k in range(30)]
    edges = kicked_edges(sine_isf, kicks, 10e-15)
    phases, shifts = phase_noise.kick_shifts(edges, kicks)
    grid = np.arange(16) / 16
    found = phase_noise.periodic_resample(phases, shifts / 10e-15, grid)
    assert np.allclose(found, sine_isf(grid), atol=0.03 * 300)
    assert np.mean(found) == pytest.approx(-80.0, abs=5)


def test_kick_shifts_ignore_a_slow_drift_of_the_period():
    kicks = [20 * PERIOD + k * 5 * PERIOD + ((k * 0.618034) % 1) * PERIOD for k in range(30)]
    edges = kicked_edges(sine_isf, kicks, 10e-15, drift=2e-17)
    phases, shifts = phase_noise.kick_shifts(edges, kicks)
    expected = sine_isf(phases) * 10e-15
    assert np.max(np.abs(shifts - expected)) < 0.01 * 300 * 10e-15


def test_kick_shifts_keep_the_sign_and_size():
    kicks = [20 * PERIOD + 0.25 * PERIOD]
    edges = kicked_edges(lambda phase: 500.0, kicks, 4e-15, cycles=40)
    _, shifts = phase_noise.kick_shifts(edges, kicks)
    assert shifts[0] == pytest.approx(2e-12, rel=1e-6)
    edges = kicked_edges(lambda phase: -500.0, kicks, 4e-15, cycles=40)
    _, shifts = phase_noise.kick_shifts(edges, kicks)
    assert shifts[0] == pytest.approx(-2e-12, rel=1e-6)


def test_kick_shifts_refuse_a_kick_without_edges_after_it():
    edges = np.arange(20) * PERIOD
    with pytest.raises(ValueError, match="too few edges"):
        phase_noise.kick_shifts(edges, [18.5 * PERIOD])


def test_periodic_resample_wraps_and_refuses_two_values_at_one_phase():
    assert phase_noise.periodic_resample([0.1, 0.5, 0.9], [1.0, 2.0, 3.0], [0.0])[0] == pytest.approx(2.0)
    with pytest.raises(ValueError, match="one phase"):
        phase_noise.periodic_resample([0.1, 0.1, 0.5], [1.0, 2.0, 3.0], [0.0])


# sources through the impulse sensitivity

def test_white_noise_takes_the_rms_and_flicker_the_mean():
    print("a sine gamma: white through its rms, flicker through its mean")
    phases = np.arange(32) / 32
    gamma = 2.0 + np.sin(2 * np.pi * phases)
    flicker = np.outer(gamma, [1.0, 0.5])
    density = phase_noise.frequency_noise(gamma, flicker)
    assert density[0] == pytest.approx(4.5 + 4.0)
    assert density[1] == pytest.approx(4.5 + 1.0)


def test_a_gamma_of_zero_mean_drops_flicker():
    phases = np.arange(32) / 32
    gamma = np.sin(2 * np.pi * phases)
    density = phase_noise.frequency_noise(np.zeros(32), np.outer(gamma, [1.0]))
    assert density[0] == pytest.approx(0.0, abs=1e-20)


def test_free_running_phase_noise_of_white_frequency_noise():
    # S_y = h0 gives L(f) = f0^2 h0 / (2 f^2)
    frequency = np.array([1e4, 1e6])
    dbc = phase_noise.phase_noise_dbc(phase_noise.time_noise(frequency, 1e-20), F0)
    assert dbc == pytest.approx(10 * np.log10(F0 ** 2 * 1e-20 / (2 * frequency ** 2)), abs=1e-9)


def test_edge_noise_of_a_white_current():
    print("a white noise current sampled by a 20 ps window at 480 MHz")
    grid = np.logspace(3, 10, 8)
    density = phase_noise.edge_noise(np.array([1e4, 1e6]), grid, np.full(8, 4e-24), 1e-4, 20e-12, 480e6)
    variance = 4e-24 * 20e-12 / (2 * 1e-8)
    assert density == pytest.approx(2 * variance / 480e6, rel=0.03)


def test_edge_noise_of_a_slow_current_moves_every_edge_alike():
    grid = np.logspace(3, 10, 8)
    slow = np.where(grid < 1e7, 1e-20 * 1e3 / grid, 1e-40)
    density = phase_noise.edge_noise(np.array([1e4]), grid, slow, 1e-4, 20e-12, 32e6)
    assert density[0] == pytest.approx(1e-20 * 0.1 * (20e-12 / 1e-4) ** 2, rel=0.01)
    with pytest.raises(ValueError):
        phase_noise.edge_noise(np.array([1e4]), grid, slow, 0.0, 20e-12, 32e6)


# integration to rms jitter

def test_rms_jitter_of_white_phase_noise():
    print("white phase noise of -120 dBc/Hz from 10 kHz to 16 MHz")
    frequency = np.logspace(3, 8, 21)
    jitter = phase_noise.rms_jitter(frequency, np.full(21, -120.0), 480e6, 10e3, 16e6)
    expected = math.sqrt(2 * 1e-12 * (16e6 - 10e3)) / (2 * math.pi * 480e6)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_rms_jitter_of_a_free_running_slope():
    # L = a / f^2: the integral 2 a (1/f1 - 1/f2)
    frequency = np.logspace(3, 8, 11)
    dbc = 10 * np.log10(1e-2 / frequency ** 2)
    jitter = phase_noise.rms_jitter(frequency, dbc, 480e6, 10e3, 16e6)
    expected = math.sqrt(2 * 1e-2 * (1 / 10e3 - 1 / 16e6)) / (2 * math.pi * 480e6)
    assert jitter == pytest.approx(expected, rel=1e-9)


def test_rms_jitter_refuses_a_band_outside_the_points_and_junk():
    frequency = np.logspace(4, 7, 4)
    with pytest.raises(ValueError, match="outside"):
        phase_noise.rms_jitter(frequency, np.full(4, -100.0), 480e6, 10e3, 16e6)
    with pytest.raises(ValueError, match="not finite"):
        phase_noise.rms_jitter(np.logspace(3, 8, 4), [-100, np.nan, -100, -100], 480e6, 10e3, 16e6)


# loop shaping

def test_the_p_path_alone_is_a_first_order_low_pass():
    print("the P-path alone: H = g / (z - 1 + g)")
    g, f_ref = 0.1, 32e6
    corner = -math.log(1 - g) * f_ref / (2 * math.pi)
    transfer = phase_noise.loop_transfer(np.array([1e3, corner / 10, corner]), g, 0.0, 0.0, f_ref)
    assert abs(transfer[0]) == pytest.approx(1.0, abs=1e-4)
    assert abs(transfer[1]) ** 2 == pytest.approx(1 / (1 + 0.01), rel=0.01)
    assert abs(transfer[2]) ** 2 == pytest.approx(0.5, rel=0.03)

    # 1 - H rises at 20 dB a decade, 2 pi f / (g f_ref), well below the corner
    low = abs(1 - phase_noise.loop_transfer(np.array([corner / 100]), g, 0.0, 0.0, f_ref))[0]
    assert low == pytest.approx(2 * math.pi * corner / 100 / (g * f_ref), rel=0.01)


def test_loop_shaping_catches_a_doubled_gain_and_a_swapped_sign():
    f_ref = 32e6
    corner = -math.log(1 - 0.1) * f_ref / (2 * math.pi)
    doubled = abs(phase_noise.loop_transfer(np.array([corner]), 0.2, 0.0, 0.0, f_ref))[0] ** 2
    assert doubled > 0.7
    with pytest.raises(ValueError, match="stable"):
        phase_noise.loop_transfer(np.array([corner]), -0.1, 0.0, 0.0, f_ref)


def test_the_integral_path_raises_the_low_frequency_suppression():
    f_ref = 32e6
    alone = abs(1 - phase_noise.loop_transfer(np.array([10e3]), 0.3, 0.0, 0.0, f_ref))[0]
    both = abs(1 - phase_noise.loop_transfer(np.array([10e3]), 0.3, phase_noise.bb_gain(20e-12),
                                             1 / 16 * 3e-5, f_ref))[0]
    assert both < alone


def test_bb_gain_of_a_sine_limit_cycle():
    assert phase_noise.bb_gain(20e-12) == pytest.approx(4 / (math.pi * 20e-12))
    with pytest.raises(ValueError):
        phase_noise.bb_gain(0.0)


# ngspice noise runs

def raw_file(path, names, table, plot="Noise Spectral Density Curves", count=None, cut=0):
    """Write a binary raw file of one real plot."""
    lines = ["Title: * test", "Date: today", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(table)}",
             "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    body = b"".join(struct.pack("<d", value) for row in table for value in row)
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xm1.nmos", "onoise_n.xm1.nmos_flicker",
         "onoise_n.xm1.nmos_flicker", "onoise_n.xm1.nmos_idid", "onoise_r.xr.r1",
         "onoise_r.xr.r1_body 1/f noise", "onoise_r.xr.r1_body thermal noise", "onoise_spectrum"]


def noise_table():
    rows = []
    for f in (1e3, 1e6):
        flicker = 3e-12 * math.sqrt(1e3 / f)
        white = 2e-14
        device = math.hypot(flicker, white)
        resistor = 1e-14
        rows.append([f, 1.0, device, 0.0, flicker, white, resistor, 0.0, resistor,
                     math.hypot(device, resistor)])
    return rows


def test_read_noise_splits_each_device_into_white_and_flicker(tmp_path):
    print("a noise run's raw file with a device, its twice-listed flicker part and a resistor")
    frequency, devices = phase_noise.read_noise(raw_file(tmp_path / "n.raw", NAMES, noise_table()))
    assert list(frequency) == [1e3, 1e6]
    white, flicker = devices["n.xm1.nmos"]
    assert flicker[0] == pytest.approx(9e-24, rel=1e-9)
    assert white[0] == pytest.approx(4e-28, rel=1e-6)
    assert devices["r.xr.r1"][1][0] == 0.0
    assert devices["r.xr.r1"][0][1] == pytest.approx(1e-28, rel=1e-9)


def test_read_noise_fails_on_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        phase_noise.read_noise(tmp_path / "absent.raw")
    with pytest.raises(ValueError, match="bytes of data"):
        phase_noise.read_noise(raw_file(tmp_path / "cut.raw", NAMES, noise_table(), cut=8))
    with pytest.raises(ValueError, match="listed"):
        phase_noise.read_noise(raw_file(tmp_path / "count.raw", NAMES, noise_table(), count=11))
    with pytest.raises(ValueError, match="not a noise run"):
        phase_noise.read_noise(raw_file(tmp_path / "op.raw", NAMES, noise_table(), plot="Operating Point"))
    table = noise_table()
    table[1][9] *= 2
    with pytest.raises(ValueError, match="add to"):
        phase_noise.read_noise(raw_file(tmp_path / "sum.raw", NAMES, table))
    (tmp_path / "text.raw").write_text("Title: * test\nNo. Variables: 2\n")
    with pytest.raises(ValueError, match="Binary"):
        phase_noise.read_noise(tmp_path / "text.raw")
