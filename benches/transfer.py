"""Jitter transfer on transistors"""

import concurrent.futures
import importlib.util
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from doorail import measure, spice  # noqa: E402
from model import card, deck, fit, runs  # noqa: E402


def load_loop():
    specification = importlib.util.spec_from_file_location("bench_loop", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


loop = load_loop()

F_REF = loop.F_REF
T_REF = loop.T_REF
NS = loop.NS

# REF carries both tones from the release. The gains are read over the WINDOW_CYCLES after
# SETTLE_CYCLES, one period of the lower tone. The tones' own start decays with the loop's time
# constant, about 7 cycles at the slowest corner: windows from cycle 28 and from cycle 40 of the
# runs at ss, ss_bcs and ff_hot_high read within 1.5 % of each other at both tones.
# The tones are well above the tens of ps of a limit cycle, and with the code held there is none.
TONES = ((100e-12, 1e6), (100e-12, 3e6))
SETTLE_CYCLES = 28
WINDOW_CYCLES = 32

# A restart error of nanoseconds moves VDDI and the ACSC far enough that the gains still drift by
# a few percent 26 cycles later. So short runs to the first cycles find the restart error and
# move REF from the first edge after the release until it lies within RESTART_TOLERANCE.
RESTART_CYCLES = 2
RESTART_TOLERANCE = 20e-12
RESTART_TRIES = 4

# At ff and 125 degC the lowest band reaches 256 MHz only below the 0.46 V where the other
# benches' ring levels start, so the ring is held from 0.36 V here.
LEVELS = tuple(np.round(np.arange(0.36, 0.8601, 0.025), 4))

# The integral path steps 1/256 LSB a cycle from half an LSB, so the code cannot change within
# the run and the P-path alone closes the loop, and the gear never climbs.
# A held code leaves a static phase error of up to about 150 ps, which keeps BB one-sided, so the
# run must end before the climb threshold's 63 cycles lets the gear climb.
GEARS = (13, 0, 0)
CLIMB = 63
if SETTLE_CYCLES + WINDOW_CYCLES >= CLIMB:
    raise ValueError("the transfer run outlasts the climb threshold, so the code would move in it")

# At ss_cold the N = 15 deck's operating point with VDDI at its locked level converges only with
# 1 TOhm from every node to ground, 1 pA a node at 1.2 V against the bias's microamps.
OPTIONS = "rshunt=1e12"


def preset(card_path, found, model_fine, ip, n, built, vdd, folder):
    """Return the band, fine code, fraction and VDDI that start N's transistors in lock, from the
    model of CARD_PATH at its held code MODEL_FINE, as the loop bench's run in lock does.

    The model starts with no phase error, because after a step of 1 ns its code at ss is still
    on its way after the run's cycles."""
    settled = runs.transistor_conditions(card_path, n, found.band, model_fine, ip, built=built,
                                         initial_error=0.0, start_times=loop.START_TIMES,
                                         cycles=loop.PRESET_CYCLES, folder=folder / "model" / f"n{n}_preset")
    frequency = loop.found_frequency(folder / "fit", vdd, n)
    static = card.fine_for(card.read_card(card_path), found.band, frequency)
    start = loop.lock_preset(found, static, settled)

    # hold the code nearest the settled one, half an LSB into it
    settled_code = start["fine"] + start["fraction"] / loop.FRACTION - 0.5
    start.update(fine=int(round(settled_code)), fraction=loop.FRACTION // 2)
    print(f"transfer: N = {n}: fine {found.fine} runs at {frequency / 1e6:.3f} MHz and the loop settles at "
          f"{settled_code:.2f}, so the transistors hold band {start['band']}, fine {start['fine']}", file=sys.stderr)
    return start


def restart_error(start, step, integrator, vddi, header, netlist, library, vdd, folder):
    """Return t_div - t_ref at the first REF edge after the release, REF moved earlier by STEP
    from that edge on, from a run of START's first cycles."""
    spice.run(loop.write_deck(start, integrator, header, netlist, library, vdd, step=step, vddi=vddi, options=OPTIONS),
              folder, "loop")
    path = pathlib.Path(folder) / "loop.txt"
    _, _, errors, _ = loop.released_cycles(path, measure.read_wrdata(path), start, vdd / 2)
    return float(errors[0])


def restart_step(start, integrator, vddi, header, netlist, library, vdd, folder):
    """Return the move of REF that leaves START's restart error within RESTART_TOLERANCE, found
    by secant steps from the error of an unmoved REF."""
    tried = []
    step = 0.0
    for attempt in range(RESTART_TRIES):
        error = restart_error(start, step, integrator, vddi, header, netlist, library, vdd, folder / f"restart{attempt}")
        print(f"transfer: N = {start.n}: REF moved {step * 1e12:.0f} ps, restart error {error * 1e12:.0f} ps",
              file=sys.stderr)
        tried.append((step, error))
        if abs(error) <= RESTART_TOLERANCE:
            return step
        if len(tried) == 1:
            step = -error
        else:
            (s0, e0), (s1, e1) = tried[-2:]
            step = s1 - e1 * (s1 - s0) / (e1 - e0) if e1 != e0 else s1 - e1
    raise ValueError(f"N = {start.n}: the restart error is {error * 1e12:.0f} ps after {RESTART_TRIES} runs")


def analyse(path, start, vdd):
    """Return the figures of one run: the gain and phase at each tone over the window, and what
    shows that the code held and every cycle kept its count."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    level = vdd / 2
    _, ref, errors, div = loop.released_cycles(path, wave, start, level)
    window = slice(SETTLE_CYCLES, SETTLE_CYCLES + WINDOW_CYCLES)
    gains, residual = measure.tone_transfer(ref[window], div, F_REF, [frequency for _, frequency in TONES])

    # the window's cycles must each hold N output edges and the fine code must not move
    clock = measure.crossings(t, wave["v(clk_out)"], level, "rise")
    paired = div[(div > ref[window][0] - T_REF / 2) & (div < ref[window][-1] + T_REF / 2)]
    counts = measure.edges_between(clock, paired)
    fine_bits = [wave[f"v(fineb{k})"] for k in range(loop.FINE_BITS - 1, -1, -1)]
    codes = measure.code_samples(t, fine_bits, level, ref + T_REF / 2)
    figures = {"initial_ps": errors[0] * 1e12,
               "residual_ps": residual * 1e12,
               "static_ps": float(np.mean(errors[window])) * 1e12,
               "count_min": int(counts.min()), "count_max": int(counts.max()),
               "fine_moved": int(codes.max() - codes.min())}
    for (_, frequency), gain in zip(TONES, gains.values()):
        label = f"{frequency / 1e6:g}mhz"
        figures[f"h{label}"] = abs(gain)
        figures[f"h{label}_deg"] = float(np.degrees(np.angle(gain)))
        if abs(gain) < 1:
            figures[f"bw{label}_mhz"] = measure.first_order_bandwidth(gain, frequency) / 1e6
    failures = []
    if not figures["count_min"] == figures["count_max"] == start.n:
        failures.append(f"a cycle held {figures['count_min']} to {figures['count_max']} output edges, not {start.n}")
    if figures["fine_moved"]:
        failures.append(f"the fine code moved by {figures['fine_moved']} codes")
    return figures, failures


def main():
    header, netlist, folder, vdd, temp = fit.corner()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    # characterise the cell and fit the model at the corner, as the loop bench does
    start = fit.characterise_cell(header, netlist, folder / "fit", vdd, temp, LEVELS)
    found = start["code"]
    ip = runs.ip_defaults()
    integrator = loop.settled_integrators(header, netlist, folder / "duty")
    built = deck.build(folder / "build")
    spice.run_all(fit.characterisation_jobs(header, netlist, folder / "fit", start))
    _, card_path = fit.fitted_card(header, netlist, folder, vdd, temp, corner, fit.collected(folder / "fit", start))

    # start each N in lock at the code that the model settles to, carried onto the transistors
    model_fine, unlocked = loop.model_presets(card_path, found, folder / "model", built)
    if unlocked:
        raise ValueError(f"the model's loop held no code at N = {sorted(unlocked)}, so no start in lock")
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.DECKS_AT_ONCE) as pool:
        futures = {n: pool.submit(preset, card_path, found[n], model_fine[n], ip[n], n, built, vdd, folder)
                   for n in NS}
        presets = {n: future.result() for n, future in futures.items()}

    # find each N's release and the REF move that nulls its restart error
    starts, steps = {}, {}
    for n in NS:
        p = presets[n]
        short = loop.find_release(loop.startup(n, p["band"], p["fine"], ip[n], GEARS, p["fraction"], RESTART_CYCLES,
                                               climb=CLIMB, tones=TONES), built[1], vdd, folder / f"release{n}")
        starts[n] = loop.startup(n, p["band"], p["fine"], ip[n], GEARS, p["fraction"], SETTLE_CYCLES + WINDOW_CYCLES,
                                 climb=CLIMB, tones=TONES)
        starts[n].release_edge = short.release_edge
        steps[n] = short
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.DECKS_AT_ONCE) as pool:
        futures = {n: pool.submit(restart_step, steps[n], integrator[n], presets[n]["vddi"], header, netlist, built[1],
                                  vdd, folder / f"n{n}") for n in NS}
        steps = {n: future.result() for n, future in futures.items()}

    # run the whole IP at each N with REF modulated and the code held
    jobs = []
    for n in NS:
        print(f"transfer: N = {n}: ip {ip[n]}, release after REF edge {starts[n].release_edge}, REF moved "
              f"{steps[n] * 1e12:.0f} ps, {starts[n].cycles} cycles to {starts[n].stop() * 1e9:.0f} ns", file=sys.stderr)
        text = loop.write_deck(starts[n], integrator[n], header, netlist, built[1], vdd, step=steps[n],
                               vddi=presets[n]["vddi"], options=OPTIONS)
        jobs.append((text, folder / f"n{n}", "loop"))
    logs = spice.run_all(jobs)

    failed = []
    for n, log in zip(NS, logs):
        points, seconds = loop.deck_cost(log)
        print(f"n{n}_deck_cpu_min = {seconds / 60:.4g}")
        figures, failures = analyse(folder / f"n{n}" / "loop.txt", starts[n], vdd)
        for name, value in figures.items():
            print(f"n{n}_{name} = {value:.4g}")
        failed += [f"N = {n}: {reason}" for reason in failures]
    sys.stdout.flush()
    if failed:
        raise ValueError("the runs do not show the P-path loop alone: " + "; ".join(failed))


if __name__ == "__main__":
    spice.bench_main("transfer", main)
