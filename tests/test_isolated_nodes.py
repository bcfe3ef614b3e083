"""The extracted cell's capacitor-only nodes"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("isolated_nodes", ROOT / "layout" / "isolated_nodes.py")
isolated_nodes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(isolated_nodes)

NETLIST = """* test
.subckt cell A B
+ VSS
X0 A B R1 rppd l=15u w=2u
C0 body VSS 4.5f
C1 body A 0.1f
C2 A B 0.2f
.ends
"""


def test_a_body_node_joins_its_strongest_neighbour():
    text, merged = isolated_nodes.merge(NETLIST)
    assert merged == ["body"]
    assert "body" not in text
    # the 4.5 fF to VSS becomes a short and goes; the 0.1 fF to A now reaches VSS
    assert "C0 " not in text
    assert "C1 VSS A 0.1f" in text
    assert "C2 A B 0.2f" in text


def test_the_strongest_neighbour_wins_in_either_order():
    swapped = NETLIST.replace("C0 body VSS 4.5f", "C0 body VSS 0.05f")
    text, _ = isolated_nodes.merge(swapped)
    assert "C0 A VSS 0.05f" in text and "C1 " not in text


def test_held_and_port_nodes_stay():
    text, merged = isolated_nodes.merge(NETLIST.replace("C0 body VSS 4.5f\nC1 body A 0.1f\n", ""))
    assert merged == []
    assert "C2 A B 0.2f" in text


def test_nodes_that_couple_only_to_each_other_fail():
    netlist = NETLIST + "C3 x y 1f\n"
    with pytest.raises(ValueError, match="only to each other"):
        isolated_nodes.merge(netlist)


def test_an_unreadable_capacitance_fails():
    with pytest.raises(ValueError, match="unreadable capacitance"):
        isolated_nodes.merge(NETLIST.replace("4.5f", "4.5ff"))
