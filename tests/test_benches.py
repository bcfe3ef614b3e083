"""The benches' decks: each names the blocks it loads and keeps its time plan"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_duty_deck_loads_the_divider_input_and_the_tree():
    duty = bench("duty")
    deck = duty.write_deck(480, (9, 231), "h.spice", "c.spice", "d.data", 0.58)
    assert " div23\n" in deck and " divider\n" not in deck
    assert "cparasitic c=300f" in deck and " dcc\n" in deck


def test_osc_decks_cover_every_band_once():
    osc = bench("osc")
    bands = [b for deck in osc.DECK_BANDS for b in deck]
    assert sorted(bands) == list(range(osc.BANDS))
    for deck in osc.DECK_BANDS:
        settings = osc.schedule(deck)
        starts = [s[2] for s in settings]
        assert starts == sorted(starts)
        assert all(end - start >= osc.WINDOW * (1 - 1e-9) for _, _, start, end in settings)


def test_osc_low_bands_wait_and_count_longer():
    osc = bench("osc")
    low = [s for s in osc.schedule(range(0, 1)) if s[1] == 0][0]
    high = [s for s in osc.schedule(range(osc.BANDS - 1, osc.BANDS)) if s[1] == 0][0]
    assert low[3] - low[2] > high[3] - high[2]
    assert osc.settle_time(0, 0) > osc.settle_time(osc.BANDS - 1, 0)


def test_loop_reference_steps_after_the_release_edge():
    loop = bench("loop")
    points = [float(x) for x in loop.reference_pwl(loop.RELEASE_EDGE + 3).replace("{vdd*0}", "").replace(
        "{vdd*1}", "").split()]
    rises = points[1::4][: loop.RELEASE_EDGE + 3]
    steps = [b - a for a, b in zip(rises, rises[1:])]
    assert steps[loop.RELEASE_EDGE - 1] == pytest.approx(loop.T_REF)
    assert steps[loop.RELEASE_EDGE] == pytest.approx(loop.T_REF - loop.PHASE_STEP)
    assert loop.RUN_CYCLES - loop.RELEASE_EDGE >= loop.LAST_CYCLES + 10


def test_loop_refuses_a_corner_without_presets(monkeypatch, tmp_path):
    loop = bench("loop")
    header = tmp_path / "h.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(ValueError, match="no preset codes"):
        loop.main()


def test_psr_decks_differ_only_in_the_enable(tmp_path):
    psr = bench("psr")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias VDD VSS EN IB_ACSC IB_PP IB_DCC\n.ends\n")
    on = psr.write_deck("h.spice", cells, True)
    off = psr.write_deck("h.spice", cells, False)
    changed = [(a, b) for a, b in zip(on.splitlines(), off.splitlines()) if a != b]
    assert len(on.splitlines()) == len(off.splitlines())
    assert [a for a, _ in changed if not a.startswith("*")] == ["Ven en_s 0 {vdd}"]
    assert [b for _, b in changed if not b.startswith("*")] == ["Ven en_s 0 0"]


def test_psr_refuses_a_netlist_without_the_bias_block(tmp_path):
    psr = bench("psr")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt dco VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="no bias block"):
        psr.supply_bias(cells)
