"""Capacitor order of the extracted cell"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sorted_capacitors", ROOT / "layout" / "sorted_capacitors.py")
sorted_capacitors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sorted_capacitors)

NETLIST = """* test
.subckt cell A B VSS
X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 B A 0.2000004f
C1 VSS A 35.51322f
C2 A B 0
.ends
"""


def test_capacitors_come_sorted_rounded_and_before_the_end():
    text, count = sorted_capacitors.sort(NETLIST)
    assert count == 2
    lines = text.splitlines()
    assert lines[-3:] == ["C0 A B 0.2f", "C1 A VSS 35.5f", ".ends"]
    assert "X0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u" in lines


def test_two_orders_and_last_digits_give_one_netlist():
    other = NETLIST.replace("C0 B A 0.2000004f\nC1 VSS A 35.51322f", "C0 A VSS 35.51329f\nC1 A B 0.1999998f")
    assert sorted_capacitors.sort(other)[0] == sorted_capacitors.sort(NETLIST)[0]


def test_units_are_kept():
    text, _ = sorted_capacitors.sort(NETLIST.replace("35.51322f", "0.03551322p"))
    assert "C1 A VSS 35.5f" in text


def test_a_negative_or_unreadable_capacitor_fails():
    with pytest.raises(ValueError, match="negative"):
        sorted_capacitors.sort(NETLIST.replace("35.51322f", "-35.5f"))
    with pytest.raises(ValueError, match="unreadable"):
        sorted_capacitors.sort(NETLIST.replace("35.51322f", "35.5ff"))
    with pytest.raises(ValueError, match="unreadable capacitor line"):
        sorted_capacitors.sort(NETLIST.replace("C1 VSS A 35.51322f", "C1 VSS A"))


def test_capacitors_without_an_end_fail():
    with pytest.raises(ValueError, match=".ends"):
        sorted_capacitors.sort(NETLIST.replace(".ends\n", ""))
