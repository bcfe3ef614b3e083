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
    assert addresses[-1] == registers["CONTROL"]
    times = [t for t, _, _ in start.writes]
    assert np.diff(times) == pytest.approx(np.full(len(times) - 1, loop.FAST_PERIOD))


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


def known_run(path, start, errors, duty, current, codes):
    """Write a wrdata file of a run whose DIV edges carry ERRORS after the release, whose CLK_OUT
    runs N cycles of DUTY between DIV edges, which draws CURRENT and whose fine code takes CODES
    after each REF edge from the release on."""
    stop = start.stop()
    t = np.arange(0, stop, 10e-12)
    ref = start.reference(loop.PHASE_STEP).rising_edges(stop)
    r = start.release_edge
    after = ref[r + 1:r + 1 + len(errors)]
    div = after + np.asarray(errors)
    # CLK_OUT runs N even cycles from each DIV edge to the next, as the divider counts them
    anchors = np.r_[div[0] - T_REF, div, div[-1] + T_REF * np.arange(1, 3)]
    lengths = np.repeat(np.diff(anchors) / start.n, start.n)
    rises = np.repeat(anchors[:-1], start.n) + 0.2e-9 + np.tile(np.arange(start.n), anchors.size - 1) * lengths
    kept = (rises > start.release_time()) & (rises < stop - lengths)
    clock, falls = rises[kept], (rises + duty / 100 * lengths)[kept]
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
    assert figures["mean_end_ps"] == pytest.approx(np.mean(errors[-5:]) * 1e12, abs=0.5)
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

def run_figures(n, end, mean, high, low, sign, duty, errors, count=None):
    count = n if count is None else count
    return {"errors": np.asarray(errors), "end_error_ps": end, "mean_end_ps": mean, "count_min": count,
            "count_max": n, "high_min_ps": high, "low_min_ps": low, "fine_sign": sign,
            "fine_move_codes": 3.0 * sign, "duty_pct": duty, "power_mw": 6.0, "spur_dbc": -41.0}


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def model_run(first, tail):
    errors = first * np.exp(-np.arange(loop.SETTLE_CYCLES) / 1.5)
    errors[-loop.LAST_CYCLES:] += tail * (-1) ** np.arange(loop.LAST_CYCLES)
    return errors


@pytest.mark.parametrize("swap", [False, True])
def test_report_takes_the_worse_run(capsys, swap):
    response = 1e-9 * np.exp(-np.arange(loop.TRANSISTOR_CYCLES) / 4)
    first = run_figures(8, 150.0, -12.0, 900.0, 1100.0, 1, 47.0, response)
    second = run_figures(15, 60.0, 30.0, 1000.0, 700.0, 1, 51.0, response)
    results = {8: first, 15: second}
    models = {8: model_run(1e-9, 40e-12), 15: model_run(1e-9, 25e-12)}
    if swap:
        first["duty_pct"], second["duty_pct"] = second["duty_pct"], first["duty_pct"]
        first["mean_end_ps"], second["mean_end_ps"] = second["mean_end_ps"], first["mean_end_ps"]
        first["high_min_ps"], second["high_min_ps"] = second["high_min_ps"], first["high_min_ps"]
        first["low_min_ps"], second["low_min_ps"] = second["low_min_ps"], first["low_min_ps"]
        models = {8: models[15], 15: models[8]}
    models[15][:loop.TRANSISTOR_CYCLES] = response
    models[15][5] += 0.15e-9
    loop.report(results, models)
    rows = printed(capsys)
    print(rows)
    assert rows["transistors_hold"] == "1"
    assert float(rows["lock_error_ps"]) == pytest.approx(40, abs=0.5)
    assert float(rows["static_phase_ps"]) == 30
    assert float(rows["min_high_ps"]) == 900
    assert float(rows["min_low_ps"]) == 700
    assert float(rows["duty_pct"]) == 47
    assert rows["fine_sign"] == "1"
    assert float(rows["model_error_pct"]) == pytest.approx(15, rel=1e-3)


@pytest.mark.parametrize("fault", ["count", "sign"])
def test_report_refuses_the_model_lock_without_the_transistors(capsys, fault):
    response = 1e-9 * np.exp(-np.arange(loop.TRANSISTOR_CYCLES) / 4)
    results = {8: run_figures(8, 150.0, -12.0, 900.0, 1100.0, 1, 47.0, response),
               15: run_figures(15, 60.0, 30.0, 1000.0, 700.0, 1, 51.0, response)}
    if fault == "count":
        results[15]["count_min"] = 14
    else:
        results[8]["fine_sign"] = -1
    models = {n: model_run(1e-9, 20e-12) for n in (8, 15)}
    loop.report(results, models)
    rows = printed(capsys)
    assert rows["transistors_hold"] == "0"
    assert float(rows["lock_error_ps"]) == pytest.approx(1000, abs=0.5)
