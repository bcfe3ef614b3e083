"""Budget: netlist grouping, opened subcircuits, the loop's inputs and the phase noise table"""

import numpy as np
import pytest

from doorail import budget

DCO = """* cell
.subckt dco VDD VSS VDDI VRDDI P0 P1 P2 P3 N0 N1 N2 N3 BANDB0 FINEB0 UPB DN VCTRL IB_PP
X1 VSS N3 P0 VSS sg13_lv_nmos w=60u l=0.26u
X2 VDDI N3 P0 VDDI sg13_lv_pmos w=120u l=0.26u
X3 VDDI BANDB0 VDD VDD sg13_lv_pmos w=0.25u l=2.6u m=200
X4 VSS VCTRL VDDI VSS sg13_lv_nmos w=34u l=0.26u
X5 VRDDI BANDB0 VDD VDD sg13_lv_pmos w=0.25u l=2.6u m=25
X6 shunt VRDDI VSS rppd w=2u l=15u
X7 VSS shunt VSS VSS sg13_lv_nmos w=10u l=4u
X8 VDDI DN ds VSS
+ sg13_lv_nmos w=40u l=0.13u
XS0 N3 P3 P0 N0 VDDI VSS dco_stage
.ends dco
"""


def test_dco_groups_follow_the_nets_of_each_instance():
    print("grouping the oscillator cell's devices by their nets")
    groups = budget.dco_groups(DCO)
    assert groups == {"x1": "ring", "x2": "ring", "x3": "dcr_ppath", "x4": "acsc", "x5": "acsc",
                      "x6": "acsc", "x7": "acsc", "x8": "dcr_ppath", "xs0": "ring"}


def test_source_of_names_each_device_and_refuses_a_stranger():
    groups = budget.dco_groups(DCO)
    assert budget.source_of("n.xdco.x4.nsg13_lv_nmos", groups) == "acsc"
    assert budget.source_of("n.xdco.xs0.xan.nsg13_lv_nmos", groups) == "ring"
    assert budget.source_of("n.xbias.xmp1.nsg13_lv_pmos", groups) == "bias"
    assert budget.source_of("rfineb3", groups) == "dcr_ppath"
    with pytest.raises(ValueError, match="no instance"):
        budget.source_of("n.xdco.x99.nsg13_lv_nmos", groups)
    with pytest.raises(ValueError, match="no source"):
        budget.source_of("n.xstranger.nsg13_lv_nmos", groups)


def test_open_subckt_adds_ports_and_opens_an_inner_instance():
    text = ".subckt div VDD CLK OUT\nX0 VDD CLK mid cell\nX1 VDD mid OUT cell\n.ends div\n"
    opened = budget.open_subckt(text, "div", ["MID", "B2_0"], instances={"X0": ("cell_open", ["B2_0"])})
    lines = opened.splitlines()
    assert lines[0] == ".subckt div_open VDD CLK OUT MID B2_0"
    assert lines[1] == "X0 VDD CLK mid B2_0 cell_open"
    assert lines[2] == "X1 VDD mid OUT cell"
    with pytest.raises(ValueError, match="no instance X7"):
        budget.open_subckt(text, "div", ["MID"], instances={"X7": ("cell_open", [])})
    with pytest.raises(ValueError, match="no subcircuit"):
        budget.open_subckt(text, "pfd", ["MID"])


def test_the_lock_gear_is_the_logics_reset_value():
    assert budget.lock_gear() == pytest.approx(1 / 16)


def test_kicks_cover_the_cycle_and_end_with_the_double_and_vddi_kicks():
    kicks = budget.kick_schedule(10e-9, 1 / budget.F_OUT)
    assert len(kicks) == budget.RING_KICKS + 1 + budget.VDDI_KICKS
    assert np.all(np.diff([kick.time for kick in kicks]) > 0)
    phases = sorted(((k.time - 10e-9) * budget.F_OUT) % 1 for k in kicks[:budget.RING_KICKS])
    assert max(np.diff(phases)) < 2.5 / budget.RING_KICKS
    assert kicks[budget.RING_KICKS].charge == 2 * kicks[0].charge and not kicks[budget.RING_KICKS].single
    assert {kick.node for kick in kicks[budget.RING_KICKS + 1:]} == {"vddi"}


def test_phase_noise_table_has_a_column_a_source_and_the_total(tmp_path):
    frequency = np.array([1e4, 1e6])
    dbc = {source: np.array([-100.0, -120.0]) for source in budget.SOURCES}
    dbc["total"] = np.array([-91.5, -111.5])
    result = budget.Result(frequency, dbc, {}, 0.0, None, None, 0.0, (0, 0))
    budget.write_csv(tmp_path / "phase_noise.csv", result)
    lines = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert lines[0] == "offset_hz," + ",".join(budget.SOURCES) + ",total"
    assert lines[1].split(",")[0] == "10000" and lines[1].split(",")[-1] == "-91.500"
    assert len(lines) == 3
