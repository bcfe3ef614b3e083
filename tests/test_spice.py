"""Bench run helpers"""

import subprocess
import sys

import pytest

from doorail import spice


def test_cpu_minutes_count_finished_children():
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    after = spice.cpu_minutes()
    assert after > before >= 0


def test_bench_main_prints_cpu_minutes_last(capsys):
    spice.bench_main("test", lambda: print("x = 1"))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "x = 1" and lines[-1].startswith("cpu_min = ")


def test_bench_main_fails_on_a_bad_run(capsys):
    def broken():
        raise spice.SimulationError("ngspice failed")
    with pytest.raises(SystemExit) as stop:
        spice.bench_main("test", broken)
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err
    assert captured.out.splitlines()[-1].startswith("cpu_min = ")
