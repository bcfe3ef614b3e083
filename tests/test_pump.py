"""P-path bench: current per unit of ip from a known DAC"""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def bench():
    spec = importlib.util.spec_from_file_location("bench_pump", ROOT / "benches" / "pump.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


pump = bench()
IPS = np.array([1, 2, 4, 8, 16, 32, 63])
SWEEP = np.round(np.arange(0.3, 0.96, 0.05), 3)


def dac(unit_of_vddi):
    """Return a linear DAC's currents, (codes, points), with a unit current that follows VDDI."""
    return IPS[:, None] * unit_of_vddi(SWEEP)[None, :]


def test_known_unit_and_no_departure():
    points, unit, departure = pump.unit_currents(SWEEP, dac(lambda v: np.full_like(v, 40e-6)), IPS, (0.45, 0.95))
    assert points[0] == pytest.approx(0.45) and points[-1] == pytest.approx(0.95)
    assert unit == pytest.approx(np.full(points.size, 40e-6), rel=1e-9)
    assert departure == pytest.approx(0.0, abs=1e-9)


def test_a_doubled_mirror_reads_double():
    _, unit, _ = pump.unit_currents(SWEEP, dac(lambda v: np.full_like(v, 80e-6)), IPS, (0.45, 0.95))
    assert unit.min() == pytest.approx(80e-6, rel=1e-9)


def test_unit_follows_vddi_inside_the_window_only():
    # the unit falls from 40 uA at 0.45 V to 30 uA at 0.95 V and is 1 mA outside the window
    def unit_of(v):
        inside = 40e-6 - (v - 0.45) * 20e-6
        return np.where((v < 0.449) | (v > 0.951), 1e-3, inside)

    points, unit, _ = pump.unit_currents(SWEEP, dac(unit_of), IPS, (0.45, 0.95))
    assert unit.max() == pytest.approx(40e-6, rel=1e-9)
    assert unit.min() == pytest.approx(30e-6, rel=1e-9)
    assert unit[0] > unit[-1]


def test_departure_counts_units_of_the_worst_code():
    currents = dac(lambda v: np.full_like(v, 40e-6))
    currents[-1] *= 0.9   # the top code 10 % short
    _, unit, departure = pump.unit_currents(SWEEP, currents, IPS, (0.45, 0.95))
    # the line through zero takes 0.9256 of the unit, so code 32 stands 2.57 units above it
    scale = (IPS @ IPS - 0.1 * 63 * 63) / (IPS @ IPS)
    assert unit[0] == pytest.approx(40e-6 * scale, rel=1e-9)
    assert departure == pytest.approx(32 / scale - 32, rel=1e-6)


@pytest.mark.parametrize("case", ["shape", "nan", "window", "falling", "codes"])
def test_bad_input_fails(case):
    currents = dac(lambda v: np.full_like(v, 40e-6))
    sweep, ips, window = SWEEP, IPS, (0.45, 0.95)
    if case == "shape":
        currents = currents[:, :-1]
    elif case == "nan":
        currents[2, 5] = np.nan
    elif case == "window":
        window = (1.5, 2.0)
    elif case == "falling":
        currents = -currents
    elif case == "codes":
        ips = IPS[::-1]
    with pytest.raises(ValueError):
        pump.unit_currents(sweep, currents, ips, window)
