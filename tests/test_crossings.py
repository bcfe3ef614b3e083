"""Crossings table: figures, verdicts and status of one run"""

import pytest

from doorail import crossings


def test_figures_take_echoed_lines_and_the_last_value():
    log = ("fmax_mhz = 746.78\n"
           "i_acsc              =  1.701176e-05 from=  1.300000e-06 to=  1.400000e-06\n"
           "ratio_n8 = 8\n"
           "fmax_mhz = 560.3\n"
           "cpu_min = 0.201\n")
    found = crossings.figures(log)
    assert found == {"fmax_mhz": 560.3, "ratio_n8": 8.0, "cpu_min": 0.201}
    assert list(found) == ["fmax_mhz", "ratio_n8", "cpu_min"]


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        crossings.figures("fmax_mhz = 7x6\n")


def test_a_verdict_drops_its_run_folder():
    assert crossings.short("not measured: 1 of 1 runs gave no value; see build/x/run.log") == \
        "not measured: 1 of 1 runs gave no value"
    assert crossings.short("met: 80.7 MHz (at most 256)") == "met: 80.7 MHz (at most 256)"


def test_verdicts_of_the_crossing():
    log = ("osc ss_cold: fmin_mhz=80.7, fmax_mhz=560\n"
           "row band_low, met: 80.7 MHz (at most 256) at ss_cold\n"
           "row band_high, missed: 470 MHz (at least 480) at ss_cold\n"
           "row band_overlap, not measured: 1 of 1 runs gave no value: at ss_cold, ngspice failed\n")
    rows = crossings.verdicts(log, "ss_cold")
    assert rows["band_low"] == "met: 80.7 MHz (at most 256)"
    assert rows["band_high"] == "missed: 470 MHz (at least 480)"
    assert rows["band_overlap"].startswith("not measured")


def test_status_names_every_failure():
    passed = {"exit": 0}
    failed = {"exit": 1}
    printed = {"fmax_mhz": 560.0}
    assert crossings.status(passed, {"a": "met: 1", "b": "met: 2"}, printed) == "met"
    assert crossings.status(failed, {"a": "met: 1", "b": "missed: 2"}, printed) == "misses b"
    assert crossings.status(failed, {"b": "missed: 2", "a": "met: 1"}, printed) == "misses b"
    assert crossings.status(failed, {"a": "missed: 1", "b": "not measured: x"}, printed) == \
        "misses a; not measured: b"
    assert crossings.status(failed, {"a": "not measured: x", "b": "not measured: y"}, {}) == \
        "bench failed, no row measured"
    assert crossings.status(failed, {"a": "met: 1"}, printed) == "bench failed (exit 1)"
    assert crossings.status(passed, {}, printed) == "ran, no rows"
    assert crossings.status(passed, {}, {}) == "no figures"
    assert crossings.status(None, {}, {}) == "not run"
