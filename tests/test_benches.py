"""The benches' decks: each names the blocks it loads and keeps its time plan"""

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_duty_deck_drives_the_corrector_from_a_source_into_the_tree():
    duty = bench("duty")
    deck = duty.duty_preset.deck("h.spice", "c.spice", 480e6, 0.42, "park", 0.4e-6, "d.data", duty.CKEN_TIME)
    assert "Xdcc vdd_dcc 0 in en cken ib_dcc out dcc" in deck
    assert "Xtree out 0 cparasitic c=300f" in deck
    assert "Rclk clk_s clk_r 200" in deck and "Xdrv in clk_r vdd 0 sg13g2_inv_2" in deck
    assert " dco\n" not in deck and " lvlshift\n" not in deck

    # the source is high for the share the inverter turns into the low time at IN
    source = next(line for line in deck.splitlines() if line.startswith("Vclk"))
    edge, width, period = (float(x) for x in source.split("(")[1].rstrip(")").split()[4:])
    assert (width + edge) / period == pytest.approx(0.58)
    assert period == pytest.approx(1 / 480e6)


def test_duty_runs_cover_both_frequencies_duties_and_starts():
    duty = bench("duty")
    assert {(f, d) for f, d, _, _ in duty.RUNS} == {(256, 42), (256, 58), (480, 42), (480, 58)}
    assert {start for _, _, start, _ in duty.RUNS} == set(duty.duty_preset.STARTS)
    park = [stop for _, _, start, stop in duty.RUNS if start == "park"]
    assert duty.CKEN_TIME < park[0] * 1e-6
    with pytest.raises(ValueError, match="start must be"):
        duty.duty_preset.deck("h.spice", "c.spice", 480e6, 0.42, "middle", 0.4e-6, "d.data")


def test_loop_reference_steps_after_the_release_edge():
    loop = bench("loop")
    start = loop.startup(15, 5, 1334, 26)
    start.release_edge = 23
    edges = start.reference(loop.PHASE_STEP).rising_edges(start.stop())
    steps = np.diff(edges)
    r = start.release_edge
    print("REF intervals about the release (ns):", steps[r - 2:r + 2] * 1e9)
    assert edges[r] == pytest.approx(start.release_time())
    assert steps[r - 1] == pytest.approx(loop.T_REF)
    assert steps[r] == pytest.approx(loop.T_REF - loop.PHASE_STEP)
    assert steps[r + 1] == pytest.approx(loop.T_REF)
    assert np.sum(edges > start.release_time()) >= loop.TRANSISTOR_CYCLES


def test_loop_refuses_a_corner_it_cannot_read(monkeypatch, tmp_path):
    loop = bench("loop")
    assert not hasattr(loop, "PRESETS")
    header = tmp_path / "h.spice"
    header.write_text("* header\n.lib nokit.lib tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    with pytest.raises(ValueError, match="no .param vdd"):
        loop.main()
    assert not any(tmp_path.rglob("*.sp"))


def test_psr_decks_differ_only_in_the_enable(tmp_path):
    psr = bench("psr")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias VDD VSS EN IB_ACSC IB_PP IB_DCC\n.ends\n")
    code = psr.codes.Code(9, 231, 480e6, 0.67)
    on = psr.write_deck("h.spice", cells, True, code)
    off = psr.write_deck("h.spice", cells, False, code)
    assert "v(vddi)=0.6700" in on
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


def test_psr_rejection_is_off_over_on_in_db_and_refuses_zero():
    psr = bench("psr")
    assert psr.rejection_db({"dev_hz": 10e3}, {"dev_hz": 100e3}) == pytest.approx(20)
    assert psr.rejection_db({"dev_hz": 100e3}, {"dev_hz": 10e3}) == pytest.approx(-20)
    with pytest.raises(ValueError):
        psr.rejection_db({"dev_hz": 0.0}, {"dev_hz": 10e3})


def test_psr_window_check_refuses_a_folder_without_a_tt_run(tmp_path):
    psr = bench("psr")
    with pytest.raises(ValueError, match="no psr run at tt"):
        psr.window_check(tmp_path, tmp_path / "report.txt")


def test_psr_window_report_names_the_netlist_kind(tmp_path):
    psr = bench("psr")
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench psr\n* dco, extracted by the project\n* dco\n.subckt dco VDD VSS\n.ends\n")
    assert psr.netlist_kind(cells) == "oscillator cell extracted, other blocks schematic"
    cells.write_text("* The cells of bench psr\n* dco\n.subckt dco VDD VSS\n.ends\n* acsc\n")
    assert psr.netlist_kind(cells) == "schematic"
    cells.write_text("* The cells of bench psr\n* acsc\n.subckt acsc VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="no dco block"):
        psr.netlist_kind(cells)


def test_psr_deviation_reads_a_known_frequency_modulation(tmp_path):
    psr = bench("psr")
    dt = 40e-12
    t = np.arange(0, 1.4e-6, dt)
    for deviation_hz in (20e3, 80e3):
        f = 480e6 + deviation_hz * np.sin(2 * np.pi * psr.TONE * t)
        phase = np.cumsum(f) * dt
        ck = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
        columns = [t, ck, t * 0 + 0.67, t * 0 + 1.1, t * 0 + 0.47, 1.2 + 0.012 * np.sin(2 * np.pi * psr.TONE * t),
                   t * 0 - 5e-3]
        path = tmp_path / "psr.data"
        np.savetxt(path, np.column_stack(columns), header="time v(ck) v(vddi) v(vrddi) v(vctrl) v(vdd) i(vdd)",
                   comments="")
        result = psr.deviation(path, 1.2)
        assert result["dev_hz"] == pytest.approx(deviation_hz, rel=0.02)
        assert result["f_hz"] == pytest.approx(480e6, rel=1e-4)
        assert result["vdd_tone_v"] == pytest.approx(0.012, rel=1e-3)
        assert result["current_a"] == pytest.approx(5e-3)


def test_psr_tone_fit_reads_a_known_tone_over_half_a_period():
    psr = bench("psr")
    t = np.linspace(0.05e-6, 0.5e-6, 2001)
    for amplitude in (0.5e6, 9e6):
        for phase in (0.0, 1.3):
            values = 480e6 + 2e11 * t + amplitude * np.sin(2 * np.pi * psr.TONE * t + phase)
            found, mean = psr.tone_fit(t, values, psr.TONE)
            assert found == pytest.approx(amplitude, rel=1e-6)
            assert mean == pytest.approx(480e6 + 2e11 * 0.275e-6, rel=1e-9)


def test_psr_tone_fit_takes_the_second_harmonic_out_of_one_period():
    psr = bench("psr")
    t = np.linspace(0.05e-6, 1.05e-6, 4001)
    values = 0.5e6 * np.sin(2 * np.pi * psr.TONE * t) + 0.1e6 * np.sin(4 * np.pi * psr.TONE * t + 0.7)
    assert psr.tone_fit(t, values, psr.TONE, harmonic=True)[0] == pytest.approx(0.5e6, rel=1e-6)
    assert abs(psr.tone_fit(t, values, psr.TONE)[0] / 0.5e6 - 1) > 0.02


def test_psr_tone_fit_refuses_short_and_garbled_input():
    psr = bench("psr")
    t = np.linspace(0, 0.5e-6, 200)
    values = np.sin(2 * np.pi * psr.TONE * t)
    with pytest.raises(ValueError, match="less than 0.4 tone periods"):
        psr.tone_fit(t[:60], values[:60], psr.TONE)
    with pytest.raises(ValueError, match="not finite"):
        psr.tone_fit(t, np.where(t > 0.2e-6, np.nan, values), psr.TONE)
    with pytest.raises(ValueError, match="do not increase"):
        psr.tone_fit(t[::-1], values, psr.TONE)
    with pytest.raises(ValueError, match="values"):
        psr.tone_fit(t, values[:-1], psr.TONE)
    with pytest.raises(ValueError, match="above zero"):
        psr.tone_fit(t, values, 0.0)


def test_psr_windows_hold_one_period_on_and_half_of_one_bypassed():
    psr = bench("psr")
    assert psr.MEASURED * psr.TONE == pytest.approx(1)
    assert psr.LEAST_PERIODS < psr.OFF_MEASURED * psr.TONE < 1
    assert psr.REFERENCE_PERIODS >= 3


def test_psr_deviation_over_half_a_period_reads_the_tone_and_the_mean(tmp_path):
    psr = bench("psr")
    dt = 40e-12
    t = np.arange(0, psr.OFF_SETTLE + psr.OFF_MEASURED, dt)
    for deviation_hz in (3e6, 9e6):
        f = 480e6 + deviation_hz * np.sin(2 * np.pi * psr.TONE * t)
        ck = 0.6 + 0.6 * np.sin(2 * np.pi * np.cumsum(f) * dt)
        columns = [t, ck, t * 0 + 0.67, t * 0 + 1.1, t * 0 + 0.47, 1.2 + 0.012 * np.sin(2 * np.pi * psr.TONE * t),
                   t * 0 - 5e-3]
        path = tmp_path / "psr.data"
        np.savetxt(path, np.column_stack(columns), header="time v(ck) v(vddi) v(vrddi) v(vctrl) v(vdd) i(vdd)",
                   comments="")
        result = psr.deviation(path, 1.2, psr.OFF_SETTLE, harmonic=False)
        assert result["dev_hz"] == pytest.approx(deviation_hz, rel=0.02)
        assert result["f_hz"] == pytest.approx(480e6, rel=1e-4)
        assert result["vdd_tone_v"] == pytest.approx(0.012, rel=1e-3)
    with pytest.raises(ValueError, match="tone periods"):
        psr.deviation(path, 1.2, psr.OFF_SETTLE + 0.2e-6, harmonic=False)


def test_psr_characterises_every_path_on_one_copy():
    psr = bench("psr")
    deck = psr.codes.single_dc_deck("h.spice", "c.spice", 1.2, supply=False)
    assert deck.count(" dco\n") == 1
    assert deck.count("\ndc Vi ") == len(psr.codes.dc_paths())
    assert "wrdata dcr_fine11.data i(va)" in deck and "replica" not in deck.split(".control")[1]

    # each path's sources are set on before its sweep and back off after it
    control = deck.split(".control")[1].splitlines()
    at = control.index("wrdata dcr_row3.data i(va)")
    assert control[at - 2:at + 2] == ["alter Vb3 dc=0", "dc Vi 0.3 1.1800 0.02", "wrdata dcr_row3.data i(va)",
                                      "alter Vb3 dc=1.2000"]
    full = psr.codes.single_dc_deck("h.spice", "c.spice", 1.2).split(".control")[1]
    assert full.count("\ndc Vr ") == 2 * len(psr.codes.dc_paths())
    assert "alter Vb0 dc=1.2100" in full


def test_one_copy_paths_read_in_path_order_and_refuse_a_missing_or_odd_file(tmp_path):
    psr = bench("psr")
    sweep = np.arange(0.3, 1.2, 0.02)
    paths = psr.codes.dc_paths()
    for index, (name, _, _) in enumerate(paths):
        np.savetxt(tmp_path / f"dcr_{name}.data", np.column_stack([sweep, -(index + 1) * sweep]),
                   header="v-sweep i(va)", comments="")
    read, table = psr.codes.read_single_paths(tmp_path, "dcr", -1.0)
    assert np.allclose(read, sweep)
    assert table.shape == (len(paths), sweep.size)
    assert np.allclose(table[0], sweep) and np.allclose(table[-1], len(paths) * sweep)

    with pytest.raises(ValueError, match="not a pass"):
        psr.codes.read_single_paths(tmp_path, "ring", 1.0)
    np.savetxt(tmp_path / "dcr_fine3.data", np.column_stack([sweep + 0.01, sweep]), header="v-sweep i(va)",
               comments="")
    with pytest.raises(ValueError, match="sweep differs"):
        psr.codes.read_single_paths(tmp_path, "dcr", 1.0)
    (tmp_path / "dcr_fine3.data").unlink()
    with pytest.raises(ValueError, match="no such file"):
        psr.codes.read_single_paths(tmp_path, "dcr", 1.0)


def test_pgain_phase_shift_of_a_known_advance():
    pgain = bench("pgain")
    period = 2e-9
    edges = np.arange(0, 80e-9, period)
    # after the pulse every edge comes 0.1 of a period early
    moved = np.where(edges > pgain.PULSE_AT + pgain.PULSE / 2, edges - 0.1 * period, edges)
    assert pgain.phase_shift(moved) == pytest.approx(0.1, rel=1e-6)
    late = np.where(edges > pgain.PULSE_AT + pgain.PULSE / 2, edges + 0.05 * period, edges)
    assert pgain.phase_shift(late) == pytest.approx(-0.05, rel=1e-6)
    with pytest.raises(ValueError, match="edges"):
        pgain.phase_shift(edges[:5])
