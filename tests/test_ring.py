"""The drawn ring's top frequency"""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def ring():
    spec = importlib.util.spec_from_file_location("bench_ring", ROOT / "benches" / "ring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_ring(path, frequency, early=None, stop=60e-9):
    """Write P0/N0 of a ring at FREQUENCY (EARLY before 40 ns) with VDDI at 0.8 V."""
    t = np.arange(0, stop, 5e-12)
    phase = np.where(t < 40e-9, 2 * np.pi * (early or frequency) * t,
                     2 * np.pi * ((early or frequency) * 40e-9 + frequency * (t - 40e-9)))
    p0 = 0.4 + 0.4 * np.sin(phase)
    n0 = 0.4 - 0.4 * np.sin(phase)
    lines = [" time v(p0) v(n0) v(vddi)"]
    lines += [f" {a:.9e} {b:.9e} {c:.9e} 8.0e-01" for a, b, c in zip(t, p0, n0)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_last_window_sets_the_frequency(tmp_path):
    bench = ring()
    frequency, vddi = bench.top_frequency(write_ring(tmp_path / "ring.data", 560e6, early=280e6))
    assert frequency == pytest.approx(560e6, rel=2e-3)
    assert vddi == pytest.approx(0.8)


def test_a_stopped_ring_fails(tmp_path):
    bench = ring()
    with pytest.raises(ValueError, match="rising edges"):
        bench.top_frequency(write_ring(tmp_path / "ring.data", 50e6))


def test_a_missing_file_fails(tmp_path):
    bench = ring()
    with pytest.raises((OSError, ValueError)):
        bench.top_frequency(tmp_path / "none.data")
