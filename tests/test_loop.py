"""The closed-loop bench: start-up, deck and figures of a run of known answer"""

import importlib.util
import pathlib
import re

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("bench_loop", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


loop = load_bench()
T_REF = loop.T_REF


def started(n=15, band=5, fine=1334, ip=26, release_edge=23):
    start = loop.startup(n, band, fine, ip)
    start.release_edge = release_edge
    return start


# start-up and reference

def test_reference_is_fast_until_two_edges_before_the_release():
    start = started()
    edges = start.reference(loop.PHASE_STEP).rising_edges(start.stop())
    steps = np.diff(edges)
    r = start.release_edge
    print("intervals around the release (ns):", steps[r - 3:r + 2] * 1e9)
    assert steps[:r - 2] == pytest.approx(np.full(r - 2, loop.FAST_PERIOD))
    assert steps[r - 2:r] == pytest.approx([T_REF, T_REF])
    assert steps[r] == pytest.approx(T_REF - loop.PHASE_STEP)
    assert steps[r + 1:] == pytest.approx(np.full(steps.size - r - 1, T_REF))
    assert edges[r] == pytest.approx(start.release_time())


def test_run_covers_the_cycles_after_the_release():
    for n in (8, 15):
        start = started(n)
        edges = start.reference(loop.PHASE_STEP).rising_edges(start.stop())
        after = edges[edges > start.release_time()]
        paired = after[after < start.stop() - T_REF / 2]
        assert paired.size == loop.TRANSISTOR_CYCLES
    assert loop.SETTLE_CYCLES >= loop.LAST_CYCLES + 10


def test_handover_lies_between_release_and_next_edge():
    start = started()
    assert start.release_time() < start.handover() < start.release_time() + T_REF - loop.PHASE_STEP


@pytest.mark.parametrize("n, band, fine, ip", [(15, 5, 1334, 26), (8, 1, 1642, 9)])
def test_preset_levels_are_active_low(n, band, fine, ip):
    levels = started(n, band, fine, ip).preset()
    assert sum(1 - levels[f"BANDB{k}"] for k in range(15)) == band
    assert all(levels[f"BANDB{k}"] == 0 for k in range(band))
    assert sum((1 - levels[f"FINEB{k}"]) << k for k in range(loop.FINE_BITS)) == fine
    assert sum((1 - levels[f"IPB{k}"]) << k for k in range(6)) == ip
    assert sum(levels[f"DIVP{k}"] << k for k in range(3)) == n - 8
    assert "RSTB" not in levels
    assert sorted(levels) == sorted(loop.HELD_NETS)


def test_startup_writes_preload_before_enable():
    start = loop.startup(15, 5, 1334, 26)
    addresses = [address for _, address, _ in start.writes]
    registers = loop.cosim.REGISTERS
    assert addresses.index(registers["PRELOAD_COMMIT"]) < addresses.index(registers["CONTROL"])
    assert addresses.index(registers["GEARS"]) < addresses.index(registers["CONTROL"])
    assert addresses[-1] == registers["CONTROL"]
    times = [t for t, _, _ in start.writes]
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, loop.FAST_PERIOD))


def written(start, register):
    registers = loop.cosim.REGISTERS
    return [data for _, address, data in start.writes if address == registers[register]]


def test_decks_write_a_hop_gear_of_a_quarter_lsb():
    # hop gear 6 is 64/256 of an LSB a cycle; acquisition 13, lock 4 and the 60-cycle loss run as at reset
    assert written(loop.startup(8, 1, 1642, 9), "GEARS") == [13 | 6 << 4 | 4 << 8 | 15 << 12]
    assert 2 ** loop.DECK_GEARS[1] == loop.FRACTION // 4


def test_run_in_lock_starts_in_the_lock_gear_at_its_fraction():
    start = loop.startup(15, 5, 677, 12, loop.LOCK_GEARS, 179, loop.LOCK_CYCLES)
    assert written(start, "GEARS") == [13 | 4 << 4 | 4 << 8 | 15 << 12]
    code, commit = written(start, "PRELOAD_CODE"), written(start, "PRELOAD_COMMIT")
    assert code == [5 << 12 | 677] and commit == [179 << 8 | 7]
    start.release_edge = 24
    assert start.stop() == pytest.approx(start.release_time() + 40.6 * T_REF)


# decks

def test_logic_block_holds_every_pin_but_the_release():
    start = started(band=5, fine=1334)
    text = loop.logic_block("lib.so", 1.2, start, "refclk", "bb", "divclk", start.handover())
    gates = re.findall(r"^ahold_(\w+) \[d_(\w+) d_(held|free)\] d_(\w+)_pin (preset_or|preset_and)$", text, re.M)
    assert len(gates) == len(loop.HELD_NETS)
    preset = start.preset()
    for name, source, hold, pin, model in gates:
        assert name == source == pin
        assert (hold, model) == (("held", "preset_or") if preset[name.upper()] else ("free", "preset_and"))
    assert "d_rstb_pin" not in text and " d_rstb " in text


def test_deck_matches_the_top_level_ports(tmp_path):
    start = started()
    deck = loop.write_deck(start, 0.55, "h.spice", "c.spice", "lib.so", 1.2)
    top = (ROOT / "circuits" / "doorail.sp").read_text()
    ports = re.search(r"^\.subckt doorail (.*?)\n(?!\+)", top, re.M | re.S).group(1).replace("\n+", " ").split()
    instance = re.search(r"^xtop (.*?) doorail$", deck, re.M | re.S).group(1).replace("\n+", " ").split()
    assert len(instance) == len(ports)
    assert [p.lower() for p in ports[7:]] == instance[7:]
    assert "cparasitic c=300f" in deck
    assert "v(xtop.xdcc.vst)=0.5500" in deck
    assert "set num_threads=1" in deck


def test_deck_reference_holds_every_edge_to_the_stop():
    start = started(n=8)
    deck = loop.write_deck(start, 0.55, "h.spice", "c.spice", "lib.so", 1.2)
    points = re.search(r"^vref ref_src 0 pwl\((.*?)\)$", deck, re.M).group(1).split()
    times, levels = np.array(points[0::2], dtype=float), np.array(points[1::2], dtype=float)
    # each rising edge has one point at the bridge's corner just past mid-swing
    rising = times[np.isclose(levels, loop.deck.MID_CORNER * 1.2)]
    wanted = start.reference(loop.PHASE_STEP).rising_edges(start.stop())
    assert rising[:wanted.size] == pytest.approx(wanted, abs=1e-13)
    assert np.sum(rising > start.release_time()) >= loop.TRANSISTOR_CYCLES


def test_release_ignores_the_logic_before_its_reset():
    t = np.arange(0, 200e-9, 10e-12)
    # high from time 0 until the first REF edge clocks the reset in, then released at 172.6 ns
    rstb = edge_wave(t, [0.1e-9, 172.6e-9], [7.6e-9])
    assert loop.releases(t, rstb, 0.6) == pytest.approx([172.6e-9], abs=1e-12)
    late = edge_wave(t, [0.1e-9, 172.6e-9], [60e-9])
    with pytest.raises(ValueError, match="still high"):
        loop.releases(t, late, 0.6)
    twice = edge_wave(t, [0.1e-9, 100e-9, 172.6e-9], [7.6e-9, 110e-9])
    assert loop.releases(t, twice, 0.6).size == 2


def test_deck_cost():
    log = "Transient timepoints = 81234\nAccepted timepoints = 81000\nTransient analysis time = 1234.5\n"
    assert loop.deck_cost(log) == (81234, 1234.5)
    with pytest.raises(ValueError):
        loop.deck_cost("Transient analysis time = 1234.5\n")


# figures of a run of known answer

def edge_wave(t, rises, falls, high=1.2, edge=60e-12):
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / edge + 0.5, 0, 1)
    for fall in falls:
        v -= np.clip((t - fall) / edge + 0.5, 0, 1)
    return high * v


def known_run(path, start, errors, duty, current, codes, step=loop.PHASE_STEP, tone=0.0, sample=10e-12):
    """Write a wrdata file of a run whose DIV edges carry ERRORS after the release, whose CLK_OUT
    runs N cycles of DUTY between DIV edges, moved by a 32 MHz sine of TONE seconds peak, which
    draws CURRENT and whose fine code takes CODES after each REF edge from the release on."""
    stop = start.stop()
    t = np.arange(0, stop, sample)
    ref = start.reference(step).rising_edges(stop)
    r = start.release_edge
    after = ref[r + 1:r + 1 + len(errors)]
    div = after + np.asarray(errors)
    # CLK_OUT runs N even cycles from each DIV edge to the next, as the divider counts them
    anchors = np.r_[div[0] - T_REF, div, div[-1] + T_REF * np.arange(1, 3)]
    lengths = np.repeat(np.diff(anchors) / start.n, start.n)
    rises = np.repeat(anchors[:-1], start.n) + 0.2e-9 + np.tile(np.arange(start.n), anchors.size - 1) * lengths
    kept = (rises > start.release_time()) & (rises < stop - lengths)
    moved = tone * np.sin(2 * np.pi * loop.F_REF * rises)
    clock, falls = (rises + moved)[kept], (rises + moved + duty / 100 * lengths)[kept]
    fine = np.zeros_like(t, dtype=int) + codes[0]
    for k, code in enumerate(codes[1:]):
        fine[t > ref[r + 1 + k] + 1e-9] = code
    waves = {
        "v(xtop.ref_i)": edge_wave(t, ref, ref + 2e-9),
        "v(xtop.div)": edge_wave(t, div, div + 2e-9),
        "v(clk_out)": edge_wave(t, clock, falls),
        "i(vdd)": np.full_like(t, -current),
        "v(xtop.vddi)": np.full_like(t, 0.7),
        "v(rstb)": edge_wave(t, [start.release_time() + 0.3e-9], []),
        "v(clk_en)": np.full_like(t, 1.2),
    }
    for k in range(loop.FINE_BITS - 1, -1, -1):
        waves[f"v(fineb{k})"] = 1.2 * (1 - (fine >> k & 1))
    names = list(waves)
    table = np.column_stack([t] + [waves[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="", fmt="%.12e")
    return path


def settling(cycles, first=1.1e-9, tail=30e-12):
    errors = first * np.exp(-np.arange(cycles) / 2.5)
    return np.where(np.arange(cycles) % 2, errors + tail, errors - tail)


def test_analyse_known_run(tmp_path):
    start = started(n=8, band=1, fine=1642, ip=9)
    errors = settling(loop.TRANSISTOR_CYCLES)
    codes = [1642, 1642, 1642, 1643, 1644, 1645, 1645, 1645] + [1646] * (len(errors) - 7)
    path = known_run(tmp_path / "loop.txt", start, errors, 48.5, 3.5e-3, codes)
    figures = loop.analyse(path, start, 1.2)
    print({k: v for k, v in figures.items() if k != "errors"})
    assert figures["errors"] == pytest.approx(errors, abs=0.5e-12)
    assert figures["initial_ps"] == pytest.approx(1070, abs=0.5)
    assert figures["end_error_ps"] == pytest.approx(np.max(np.abs(errors[-5:])) * 1e12, abs=0.5)
    assert "spur_dbc" not in figures and "mean_end_ps" not in figures
    assert figures["count_min"] == figures["count_max"] == 8
    assert figures["power_mw"] == pytest.approx(3.5e-3 * 1.2 * 1e3, rel=1e-6)
    assert figures["duty_pct"] == pytest.approx(48.5, abs=0.05)
    shortest = (T_REF + np.min(np.diff(errors))) / 8
    assert figures["high_min_ps"] == pytest.approx(0.485 * shortest * 1e12, abs=1)
    assert figures["low_min_ps"] == pytest.approx(0.515 * shortest * 1e12, abs=1)
    assert figures["f_mhz"] == pytest.approx(256, rel=2e-3)
    assert figures["fine_preset"] == 1642
    assert figures["fine_sign"] == 1 and figures["fine_move_codes"] > 0
    assert figures["fine_end_codes"] == 4


def test_settling_figures():
    errors = settling(40)
    figures = loop.settling(errors)
    assert figures["first_error_ps"] == pytest.approx(errors[0] * 1e12)
    assert figures["lock_error_ps"] == pytest.approx(np.max(np.abs(errors[-20:])) * 1e12)
    assert figures["settle_cycles"] == int(np.flatnonzero(np.abs(errors) > 200e-12)[-1]) + 1
    with pytest.raises(ValueError):
        loop.settling(errors[:20])


def test_analyse_sees_a_code_moving_the_wrong_way(tmp_path):
    start = started(n=8, band=1, fine=1642, ip=9)
    errors = settling(loop.TRANSISTOR_CYCLES)
    codes = [1642, 1642, 1642, 1641, 1640, 1639] + [1639] * (len(errors) - 5)
    figures = loop.analyse(known_run(tmp_path / "loop.txt", start, errors, 50, 3e-3, codes), start, 1.2)
    assert figures["fine_sign"] == -1 and figures["fine_end_codes"] == -3


def test_analyse_refuses_a_slipped_cycle(tmp_path):
    start = started(n=8, band=1, fine=1642, ip=9)
    errors = settling(loop.TRANSISTOR_CYCLES)
    errors[6] = 0.6 * T_REF
    path = known_run(tmp_path / "loop.txt", start, errors, 50, 3e-3, [1642] * (len(errors) + 1))
    with pytest.raises(ValueError, match="no DIV edge"):
        loop.analyse(path, start, 1.2)


def test_analyse_refuses_a_late_release(tmp_path):
    start = started(n=8, band=1, fine=1642, ip=9)
    errors = settling(loop.TRANSISTOR_CYCLES)
    path = known_run(tmp_path / "loop.txt", start, errors, 50, 3e-3, [1642] * (len(errors) + 1))
    start.release_edge += 1
    with pytest.raises(ValueError, match="released"):
        loop.analyse(path, start, 1.2)


# rows from both runs

def run_figures(n, end, high, low, sign, duty, errors, count=None):
    count = n if count is None else count
    return {"errors": np.asarray(errors), "end_error_ps": end, "count_min": count, "count_max": n,
            "high_min_ps": high, "low_min_ps": low, "fine_sign": sign, "fine_move_codes": 3.0 * sign,
            "duty_pct": duty, "power_mw": 6.0}


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def model_run(first, tail):
    errors = first * np.exp(-np.arange(loop.SETTLE_CYCLES) / 1.5)
    errors[-loop.LAST_CYCLES:] += tail * (-1) ** np.arange(loop.LAST_CYCLES)
    return errors


def settling_set(tails):
    """Return the six settling runs, with the tail of each in ps, by (N, start)."""
    return {(n, start): model_run(1e-9, tails[n, start] * 1e-12) for n in loop.NS for start in loop.STARTS}


TAILS = {(8, "transistors"): 40, (8, "late"): 130, (8, "early"): 70,
         (15, "transistors"): 25, (15, "late"): 55, (15, "early"): 90}


def transistor_pair():
    response = 1e-9 * np.exp(-np.arange(loop.TRANSISTOR_CYCLES) / 4)
    return {8: run_figures(8, 150.0, 900.0, 1100.0, 1, 47.0, response),
            15: run_figures(15, 60.0, 1000.0, 700.0, 1, 51.0, response)}, response


@pytest.mark.parametrize("swap", [False, True])
def test_report_takes_the_worse_run(capsys, swap):
    results, response = transistor_pair()
    first, second = results[8], results[15]
    tails = dict(TAILS)
    if swap:
        first["duty_pct"], second["duty_pct"] = second["duty_pct"], first["duty_pct"]
        first["high_min_ps"], second["high_min_ps"] = second["high_min_ps"], first["high_min_ps"]
        first["low_min_ps"], second["low_min_ps"] = second["low_min_ps"], first["low_min_ps"]
        tails = {(n, start): TAILS[23 - n, start] for n, start in TAILS}
    comparison = model_run(1e-9, 10e-12)
    comparison[:loop.TRANSISTOR_CYCLES] = response
    comparison[5] += 0.15e-9
    loop.report(results, settling_set(tails), comparison)
    rows = printed(capsys)
    print(rows)
    assert rows["transistors_hold"] == "1"
    assert float(rows["lock_error_ps"]) == pytest.approx(130, abs=0.5)
    assert float(rows["min_high_ps"]) == 900
    assert float(rows["min_low_ps"]) == 700
    assert float(rows["duty_pct"]) == 47
    assert rows["fine_sign"] == "1"
    assert float(rows["model_error_pct"]) == pytest.approx(15, rel=1e-3)
    assert float(rows["model_comparison_first_error_ps"]) == pytest.approx(1000)
    assert "spur_dbc" not in rows and "static_phase_ps" not in rows


def test_report_prints_every_settling_run_under_its_own_name(capsys):
    results, response = transistor_pair()
    loop.report(results, settling_set(TAILS), model_run(1e-9, 0.0))
    rows = printed(capsys)
    names = {(8, "transistors"): "model_n8", (8, "late"): "model_n8_late", (8, "early"): "model_n8_early",
             (15, "transistors"): "model_n15", (15, "late"): "model_n15_late", (15, "early"): "model_n15_early"}
    for key, name in names.items():
        assert float(rows[f"{name}_lock_error_ps"]) == pytest.approx(TAILS[key], abs=0.5)
        assert float(rows[f"{name}_first_error_ps"]) == pytest.approx(1000, abs=0.5)
        assert f"{name}_settle_cycles" in rows


@pytest.mark.parametrize("worst", sorted(TAILS))
def test_report_lock_follows_whichever_run_is_worst(capsys, worst):
    results, _ = transistor_pair()
    tails = {key: 20 for key in TAILS}
    tails[worst] = 170
    loop.report(results, settling_set(tails), model_run(1e-9, 0.0))
    assert float(printed(capsys)["lock_error_ps"]) == pytest.approx(170, abs=0.5)


@pytest.mark.parametrize("fault", ["count", "sign"])
def test_report_refuses_the_model_lock_without_the_transistors(capsys, fault):
    results, _ = transistor_pair()
    if fault == "count":
        results[15]["count_min"] = 14
    else:
        results[8]["fine_sign"] = -1
    loop.report(results, settling_set({key: 20 for key in TAILS}), model_run(1e-9, 0.0))
    rows = printed(capsys)
    assert rows["transistors_hold"] == "0"
    assert float(rows["lock_error_ps"]) == pytest.approx(1000, abs=0.5)


def test_report_leaves_out_the_lock_figure_where_the_model_held_no_code(capsys):
    results, _ = transistor_pair()
    loop.report(results, settling_set({key: 20 for key in TAILS}), model_run(1e-9, 0.0), unlocked={15})
    rows = printed(capsys)
    assert "lock_error_ps" not in rows
    assert float(rows["duty_pct"]) == 47 and rows["fine_sign"] == "1"
    assert "model_error_pct" in rows


# settling runs and the hand-over to the run in lock

class Found:
    def __init__(self, band, fine):
        self.band, self.fine = band, fine


def test_settling_runs_start_late_and_early_by_one_output_period_and_the_step(monkeypatch, tmp_path):
    calls = {}

    def conditions(card_path, n, band, fine, ip, folder, built, **options):
        calls[pathlib.Path(folder).name] = dict(options, n=n, band=band, fine=fine, ip=ip)
        return {"errors": np.full(40, 1e-12 * n), "fine": np.full(40, 700), "band": band, "vddi": 0.6}

    monkeypatch.setattr(loop.runs, "transistor_conditions", conditions)
    found = {8: Found(1, 1128), 15: Found(5, 676)}
    results = {8: {"errors": np.array([893e-12, 1e-12])}, 15: {"errors": np.array([-2288e-12, 1e-12])}}
    models, comparison = loop.settling_runs("card.sp", found, {8: 3, 15: 12}, {8: 1101.6, 15: 743.08},
                                            results, tmp_path, None)
    print(sorted(calls))
    # 1 / 256 MHz + 1 ns and 1 / 480 MHz + 1 ns
    assert calls["n8_late"]["initial_error"] == pytest.approx(4.90625e-9, abs=1e-15)
    assert calls["n8_early"]["initial_error"] == pytest.approx(-4.90625e-9, abs=1e-15)
    assert calls["n15_late"]["initial_error"] == pytest.approx(3.083333e-9, abs=1e-15)
    assert calls["n15_early"]["initial_error"] == pytest.approx(-3.083333e-9, abs=1e-15)
    assert calls["n8_transistors"]["initial_error"] == 893e-12
    assert calls["n15_transistors"]["initial_error"] == -2288e-12
    assert calls["n15_comparison"]["initial_error"] == -2288e-12
    assert calls["n15_comparison"]["gears"] == loop.DECK_GEARS
    assert all("gears" not in options for name, options in calls.items() if name != "n15_comparison")
    assert all(options["cycles"] == 40 for options in calls.values())
    # the run in lock's preset run is its own, at tt alone
    assert "n15_preset" not in calls and len(calls) == 7
    assert calls["n15_late"]["fine"] == 743.08 and calls["n15_late"]["band"] == 5
    assert sorted(models) == sorted((n, start) for n in (8, 15) for start in loop.STARTS)
    assert comparison["errors"][0] == pytest.approx(15e-12)


def settled_run(codes, band=5, vddi=0.6689):
    return {"fine": np.asarray(codes), "band": band, "vddi": vddi}


def test_lock_preset_moves_the_transistors_code_as_the_model_settled():
    # the model settles 1.5 codes above its own code for 480 MHz over its last twenty cycles
    run = settled_run([776, 760, 700] + [745, 744] * 10)
    preset = loop.lock_preset(Found(5, 676), 743.0, run)
    print(preset)
    assert preset["model_settled"] == pytest.approx(744.5)
    assert preset["model_static"] == 743.0
    # 676 + 0.5 + 1.5 = 678.0
    assert (preset["band"], preset["fine"], preset["fraction"]) == (5, 678, 0)
    assert preset["settled_code"] == pytest.approx(678.0)
    assert preset["vddi"] == 0.6689
    lower = loop.lock_preset(Found(5, 676), 744.25, run)
    # 676 + 0.5 + 0.25 = 676.75
    assert (lower["fine"], lower["fraction"]) == (676, 192)
    assert lower["settled_code"] == pytest.approx(676.75)


def test_lock_preset_keeps_the_models_lock_offset():
    # The model's code for 480 MHz is 2901.4 and its loop holds 2923 in lock, 21.6 codes up,
    # while the transistors' code for 480 MHz is 2841: they start 21.6 codes up too, half an
    # LSB into the code, at 2841 + 0.5 + 21.6 = 2863.1.
    preset = loop.lock_preset(Found(4, 2841), 2901.4, settled_run([2923] * 20, band=4))
    assert preset["settled_code"] == pytest.approx(2863.1)
    assert (preset["fine"], preset["fraction"]) == (2863, 26)


def test_lock_preset_refuses_a_band_change_or_a_code_off_the_span():
    with pytest.raises(ValueError, match="band 4"):
        loop.lock_preset(Found(5, 676), 743.0, settled_run([744] * 20, band=4))
    with pytest.raises(ValueError, match="fine span"):
        loop.lock_preset(Found(5, 4090), 10.0, settled_run([20] * 20))


@pytest.mark.parametrize("codes", [[744] * 12 + [752, 760, 776] + [746] * 5, [744] * 10 + [746] * 10, [744] * 19])
def test_lock_preset_refuses_a_code_that_has_not_settled(codes):
    with pytest.raises(ValueError, match="settl|cycles"):
        loop.lock_preset(Found(5, 676), 743.0, settled_run(codes))


def test_lock_preset_takes_a_wide_dither_that_holds_its_place():
    # four codes wide, as at ss, and the halves one code apart in either order
    dither = [3728, 3731, 3729, 3732, 3730] * 2
    for codes in (dither + [c + 1 for c in dither], [c + 1 for c in dither] + dither):
        preset = loop.lock_preset(Found(11, 3616), 3698.8, settled_run(codes, band=11))
        print(preset)
        # 3616 + 0.5 + (3730.5 - 3698.8) = 3648.2
        assert preset["model_settled"] == pytest.approx(3730.5)
        assert (preset["fine"], preset["fraction"]) == (3648, 51)
    with pytest.raises(ValueError, match="not settled"):
        loop.lock_preset(Found(11, 3616), 3698.8, settled_run(dither + [c + 2 for c in dither], band=11))


# the run in lock

def lock_errors(settled, transient=1.5e-9, dither=5e-12):
    cycles = np.arange(loop.LOCK_CYCLES)
    return settled + transient * 0.6 ** cycles + dither * (-1) ** cycles


def lock_start():
    start = loop.startup(15, 5, 677, 12, loop.LOCK_GEARS, 179, loop.LOCK_CYCLES)
    start.release_edge = 24
    return start


def lock_known(tmp_path, errors, tone=0.0, codes=None):
    start = lock_start()
    codes = [677] * (len(errors) + 1) if codes is None else codes
    path = known_run(tmp_path / "loop.txt", start, errors, 50, 4e-3, codes, step=0.0, tone=tone, sample=20e-12)
    return path, start


@pytest.mark.parametrize("settled", [35e-12, -35e-12])
def test_analyse_lock_reads_static_phase_and_spur_over_the_last_cycles(tmp_path, settled):
    errors = lock_errors(settled)
    path, start = lock_known(tmp_path, errors, tone=2e-12)
    figures, failures = loop.analyse_lock(path, start, 1.2)
    print(figures, failures)
    assert failures == []
    assert figures["mean_error_ps"] == pytest.approx(np.mean(errors[-20:]) * 1e12, abs=0.3)
    assert figures["static_phase_ps"] == pytest.approx(35, abs=0.3)
    assert figures["largest_error_ps"] == pytest.approx(40, abs=0.3)
    # a 2 ps peak phase tone at 480 MHz: beta = 2 pi 480 MHz 2 ps, beta / 2 = -50.4 dBc
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(np.pi * 480e6 * 2e-12), abs=0.3)
    assert figures["f_mhz"] == pytest.approx(480, rel=1e-4)
    assert figures["count_min"] == figures["count_max"] == 15
    assert figures["initial_ps"] == pytest.approx(errors[0] * 1e12, abs=0.5)
    assert figures["power_mw"] == pytest.approx(4.8, rel=1e-6)


@pytest.mark.parametrize("first, last", [(677, 679), (679, 676)])
def test_analyse_lock_reads_the_fine_code_at_the_release_and_at_the_end(tmp_path, first, last):
    errors = lock_errors(10e-12)
    codes = [first] * 21 + [last] * 20
    path, start = lock_known(tmp_path, errors, codes=codes)
    figures, failures = loop.analyse_lock(path, start, 1.2)
    assert (figures["fine_start"], figures["fine_end"]) == (first, last)


def test_analyse_lock_spur_grows_with_the_tone(tmp_path):
    path, start = lock_known(tmp_path, lock_errors(0.0, dither=0.0), tone=20e-12)
    figures, _ = loop.analyse_lock(path, start, 1.2)
    assert figures["spur_dbc"] == pytest.approx(20 * np.log10(np.pi * 480e6 * 20e-12), abs=0.3)


def test_analyse_lock_fails_a_transient_inside_the_judged_cycles(tmp_path):
    errors = lock_errors(20e-12)
    errors[25] = 260e-12
    path, start = lock_known(tmp_path, errors)
    figures, failures = loop.analyse_lock(path, start, 1.2)
    assert figures["settle_cycles"] == 26
    assert len(failures) == 1 and "cycle 25" in failures[0]


def test_analyse_lock_refuses_a_slipped_cycle_or_a_missing_run(tmp_path):
    errors = lock_errors(20e-12)
    errors[30] = 0.6 * T_REF
    path, start = lock_known(tmp_path, errors)
    with pytest.raises(ValueError, match="no DIV edge"):
        loop.analyse_lock(path, start, 1.2)
    with pytest.raises(ValueError, match="no such file"):
        loop.analyse_lock(tmp_path / "none.txt", start, 1.2)


def test_report_lock_prints_the_stretch_figures_of_a_run_in_lock(capsys):
    figures = {"settle_cycles": 3, "static_phase_ps": 1.07, "mean_error_ps": -1.07, "spur_dbc": -51.3}
    loop.report_lock(figures, [], {"deck_cpu_min": 6.8})
    rows = printed(capsys)
    print(rows)
    assert float(rows["static_phase_ps"]) == 1.07 and float(rows["spur_dbc"]) == -51.3
    assert float(rows["lock_mean_error_ps"]) == -1.07 and float(rows["lock_deck_cpu_min"]) == 6.8


def test_report_lock_withholds_the_stretch_figures_out_of_lock(capsys):
    figures = {"settle_cycles": 26, "static_phase_ps": 1.07, "spur_dbc": -51.3}
    loop.report_lock(figures, ["the phase error was 260 ps at cycle 25"], {"deck_cpu_min": 6.8})
    captured = capsys.readouterr()
    rows = dict(line.split(" = ") for line in captured.out.splitlines())
    assert "static_phase_ps" not in rows and "spur_dbc" not in rows
    assert float(rows["lock_static_phase_ps"]) == 1.07
    assert "cycle 25" in captured.err


# the model's start from a first error

class FakeRun:
    """A model run whose first error after the release follows 0.89 of a REF move, a little more
    for larger ones, as the P-path acts within the first cycle."""

    natural = 50e-12
    release = 1.0e-6
    after = release + T_REF

    def __init__(self, scenario):
        steps = scenario.reference.steps
        self.move = steps[0][1] if steps else 0.0
        self.first = self.natural - (0.89 + 0.01 * abs(self.move) / 1e-9) * self.move
        self.stop = scenario.stop
        self.waves = {"time": np.linspace(0, self.stop, 20001), "v(VDDI)": np.full(20001, 0.65)}

    # the logic sees each REF edge a little before its time in the source
    def phase_errors(self, start=0.0):
        t_ref = self.after + self.move - 1.3e-12 + T_REF * np.arange(60)
        t_ref = t_ref[(t_ref >= start) & (t_ref < self.stop - T_REF / 2)]
        return t_ref, self.first * 0.7 ** np.arange(t_ref.size)

    def fine(self, times):
        return np.full(len(times), 744)

    def band(self, times):
        return np.full(len(times), 5)


def fake_model(monkeypatch):
    made = []

    def run(scenario, folder, name, built):
        made.append((name, FakeRun(scenario)))
        return made[-1][1]

    monkeypatch.setattr(loop.runs.deck, "run", run)
    monkeypatch.setattr(loop.runs, "first_error", lambda result: (result.release, result.phase_errors()[0][0],
                                                                  result.first))
    return made


@pytest.mark.parametrize("target", [2288e-12, -4.90625e-9, 3.0833e-9])
def test_model_start_reaches_the_asked_first_error(monkeypatch, tmp_path, target):
    made = fake_model(monkeypatch)
    run = loop.runs.transistor_conditions("model/ring_tt.sp", 15, 5, 743.08, 12, tmp_path, None, cycles=40,
                                          start_times=(1, 0), initial_error=target)
    print([(name, r.move, r.first) for name, r in made])
    assert abs(run["errors"][0] - target) <= loop.runs.STEP_TOLERANCE
    # the first try moves REF by the target alone and falls short
    assert made[1][1].move == pytest.approx(FakeRun.natural - target)
    assert abs(made[1][1].first - target) > 0.04 * abs(target)
    assert 3 <= len(made) <= 1 + loop.runs.STEP_TRIES
    assert run["errors"].size == 40 and run["fine"].size == 40
    assert run["errors"][1] == pytest.approx(0.7 * run["errors"][0])
    assert run["band"] == 5 and run["vddi"] == pytest.approx(0.65)


def test_model_start_from_a_step_moves_ref_once(monkeypatch, tmp_path):
    made = fake_model(monkeypatch)
    run = loop.runs.transistor_conditions("model/ring_tt.sp", 8, 1, 1101.6, 3, tmp_path, None, cycles=40,
                                          start_times=(1, 0))
    assert [name for name, _ in made] == ["n8_release", "n8_step"]
    assert made[1][1].move == pytest.approx(-1e-9)
    assert run["errors"][0] == pytest.approx(made[1][1].first)


def test_model_start_that_never_reaches_its_error_fails(monkeypatch, tmp_path):
    made = fake_model(monkeypatch)
    original = FakeRun.__init__

    # every run lands 20 ps to one side or the other of its line
    def jittered(self, scenario):
        original(self, scenario)
        self.first += 20e-12 * (-1) ** len(made)

    monkeypatch.setattr(FakeRun, "__init__", jittered)
    with pytest.raises(ValueError, match=f"after {loop.runs.STEP_TRIES} runs"):
        loop.runs.transistor_conditions("model/ring_tt.sp", 15, 5, 743.08, 12, tmp_path, None, cycles=40,
                                        start_times=(1, 0), initial_error=2288e-12)
    assert len(made) == 1 + loop.runs.STEP_TRIES


# the run in lock's start

@pytest.mark.parametrize("start, settled, distance", [(2862.1, 2861.0, 1.1), (2861.0, 2862.1, -1.1),
                                                      (678.0, 678.0, 0.0)])
def test_start_distance_known(start, settled, distance):
    assert loop.start_distance(start, settled) == pytest.approx(distance, abs=1e-9)


@pytest.mark.parametrize("start, settled", [(2864.6, 2862.0), (2862.0, 2864.6), (2841.0, 2922.4)])
def test_start_distance_fails_beyond_the_walk_of_the_run(start, settled):
    # 40 cycles at 1/16 LSB a cycle walk 2.5 codes
    with pytest.raises(ValueError, match="beyond the BB walk of 2.5 codes"):
        loop.start_distance(start, settled)
    assert loop.start_distance(start, settled, cycles=2000) == pytest.approx(start - settled)


@pytest.mark.parametrize("start, settled", [(float("nan"), 678.0), (678.0, float("inf")), (678.0, None),
                                            ("2862..1", 2862.0)])
def test_start_distance_refuses_a_garbled_code(start, settled):
    with pytest.raises(ValueError, match="no distance"):
        loop.start_distance(start, settled)


def quiet_clock(period, windows, jumps, order=1):
    """Return rising edges of PERIOD inside WINDOWS, each window's phase moved by its JUMP, in
    time order or reversed."""
    edges = []
    for (low, high), jump in zip(windows, jumps):
        start = np.ceil((low - jump) / period) * period + jump
        edges.extend(np.arange(start, high, period))
    return np.asarray(edges)[::order], windows[::order]


@pytest.mark.parametrize("period", [1 / 479.66e6, 1 / 480.4e6])
@pytest.mark.parametrize("order", [1, -1])
def test_quiet_frequency_known_across_phase_jumps(period, order):
    windows = [(15e-9, 30e-9), (48e-9, 60e-9), (78e-9, 90e-9)]
    edges, windows = quiet_clock(period, windows, [0.0, 310e-12, -95e-12], order)
    # the pulses between windows move the phase, which a fit over the whole span would take for a
    # frequency error of 0.1 % or more
    assert loop.quiet_frequency(np.sort(edges), windows) == pytest.approx(1 / period, rel=1e-7)


def test_quiet_frequency_refuses_an_empty_window_or_garbled_edges():
    windows = [(15e-9, 30e-9), (48e-9, 60e-9)]
    edges, _ = quiet_clock(1 / 480e6, windows, [0.0, 0.0])
    with pytest.raises(ValueError, match="window 1"):
        loop.quiet_frequency(edges[edges < 40e-9], windows)
    with pytest.raises(ValueError, match="finite"):
        loop.quiet_frequency(np.r_[edges, np.nan], windows)


def fake_lock(monkeypatch, codes, fine_start):
    calls = {"fine_for": []}

    def conditions(card_path, n, band, fine, ip, **options):
        calls["conditions"] = (card_path, n, band, fine, ip, options["cycles"], options["phase_step"])
        calls["gears"] = options.get("gears")
        return settled_run(codes)

    def lock_run(start, integrator, vddi, *rest):
        calls["lock"] = (start.n, start.band, start.fine, start.cycles, integrator, vddi)
        return {"fine_start": fine_start, "static_phase_ps": 3.0}, [], {"time_points": 1}

    monkeypatch.setattr(loop.runs, "transistor_conditions", conditions)
    monkeypatch.setattr(loop.card, "read_card", lambda path: {"path": path})
    monkeypatch.setattr(loop.card, "fine_for", lambda parameters, band, target: calls["fine_for"].append(target)
                        or 743.0)
    monkeypatch.setattr(loop, "lock_run", lock_run)
    return calls


def run_lock(tmp_path):
    return loop.run_in_lock("card.sp", Found(5, 676), 479.6e6, 744.0, 28, 0.61, "h", "n", ("osdi", "lib"), 1.2,
                            tmp_path)


def test_run_in_lock_starts_from_the_settled_code_of_the_fit(monkeypatch, tmp_path):
    calls = fake_lock(monkeypatch, [776, 760, 700] + [745, 744] * 10, 678)
    preset, (figures, failures, cost) = run_lock(tmp_path)
    print(calls, preset, figures)
    # the preset run starts from the model's held code and follows the 1 ns step in the reset gears
    assert calls["conditions"] == ("card.sp", 15, 5, 744.0, 28, loop.PRESET_CYCLES, 1e-9)
    assert calls["gears"] is None
    # 676 + 0.5 + (744.5 - 743.0) = 678.0, in the lock gears over the run in lock's cycles
    assert calls["lock"] == (15, 5, 678, loop.LOCK_CYCLES, 0.61, 0.6689)
    assert preset["settled_code"] == pytest.approx(678.0) and preset["model_static"] == 743.0
    # the model's code is taken for the frequency the transistors run at their own code
    assert calls["fine_for"] == [479.6e6] and preset["found_mhz"] == pytest.approx(479.6)
    assert figures["start_distance_codes"] == pytest.approx(0.0)
    assert failures == [] and figures["static_phase_ps"] == 3.0


@pytest.mark.parametrize("fine_start", [675, 681])
def test_run_in_lock_fails_where_the_deck_started_off_the_settled_code(monkeypatch, tmp_path, fine_start):
    fake_lock(monkeypatch, [745, 744] * 10, fine_start)
    with pytest.raises(ValueError, match="beyond the BB walk"):
        run_lock(tmp_path)


def test_run_in_lock_gives_nothing_where_the_model_has_not_settled(monkeypatch, tmp_path):
    fake_lock(monkeypatch, [744] * 10 + [760] * 10, 678)
    monkeypatch.setattr(loop, "lock_run", lambda *a: pytest.fail("no run in lock without codes"))
    assert run_lock(tmp_path) == (None, None)
