"""Behavioural loop fitted at the corner"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import spice  # noqa: E402
from model import card, deck, fit, response, runs  # noqa: E402

F_REF = deck.F_REF


def bandwidth(card_path, parameters, folder, built):
    """Run the phase steps at N = 8 and 15 and return their figures by N."""
    jobs, steps = [], {}
    for n in (8, 15):
        scenario, steps[n] = runs.bandwidth_scenario(card_path, n, parameters)
        jobs.append((scenario, folder / "bandwidth", f"n{n}"))
    results = deck.run_all(jobs, built)
    figures = {}
    for n, result in zip((8, 15), results):
        figures[n] = runs.bandwidth_figures(result, steps[n])
        if runs.STEP < 3 * figures[n]["dither_s"]:
            raise ValueError(f"N = {n}: the {runs.STEP * 1e12:.0f} ps step is less than three times "
                             f"the dither of {figures[n]['dither_s'] * 1e12:.0f} ps")
        print(f"model: N = {n}: phase steps of {runs.STEP * 1e12:.0f} ps, dither "
              f"{figures[n]['dither_s'] * 1e12:.1f} ps peak to peak", file=sys.stderr)
    return figures


def relock(card_path, parameters, folder, built):
    """Hop 8 -> 15 -> 8 from the stored codes with the restart phase swept over one output period;
    return the worst relock time and overshoot of each direction."""
    targets = [15 * F_REF, 8 * F_REF]

    # a first run finds the holds, inside which REF then moves
    scenario, hops = runs.relock_scenario(card_path, parameters, 8, 15)
    first = deck.run(scenario, folder / "relock", "shift0", built)
    holds = runs.holds(first)
    if len(holds) != 2:
        raise ValueError(f"the relock run held the divider {len(holds)} times after its start, not twice")
    figures = [runs.relock_figures(first, hops, targets)]

    jobs = []
    for k in range(1, runs.SWEEP):
        shifts = [(holds[0], k / runs.SWEEP / targets[0]), (holds[1], k / runs.SWEEP / targets[1])]
        scenario, hops_k = runs.relock_scenario(card_path, parameters, 8, 15, shifts)
        jobs.append((scenario, folder / "relock", f"shift{k}"))
    for result in deck.run_all(jobs, built):
        figures.append(runs.relock_figures(result, hops, targets))

    for k, run in enumerate(figures):
        print(f"model: restart shifted by {k}/{runs.SWEEP} of an output period: relock "
              f"{run[0]['relock_s'] * 1e6:.3f} us up, {run[1]['relock_s'] * 1e6:.3f} us down",
              file=sys.stderr)
    up = [run[0] for run in figures]
    down = [run[1] for run in figures]
    return {
        "relock_up_us": response.worst([f["relock_s"] for f in up]) * 1e6,
        "relock_down_us": response.worst([f["relock_s"] for f in down]) * 1e6,
        "overshoot_up_pct": response.worst([f["overshoot_pct"] for f in up]),
        "overshoot_down_pct": response.worst([f["overshoot_pct"] for f in down]),
    }


def coldstart(card_path, parameters, folder, built):
    """Start cold at N = 8 and 15 and return the worse time to LOCK."""
    jobs = [(runs.coldstart_scenario(card_path, n, parameters), folder / "coldstart", f"n{n}")
            for n in (8, 15)]
    figures, failures = {}, []
    for n, result in zip((8, 15), deck.run_all(jobs, built)):
        try:
            figures[n] = runs.coldstart_figures(result)
        except ValueError as error:
            failures.append(f"cold start at N = {n}: {error}")
            print(f"model: {failures[-1]}", file=sys.stderr)
            continue
        print(f"model: cold start at N = {n}: LOCK {figures[n]['coldstart_s'] * 1e6:.2f} us after "
              f"the enable", file=sys.stderr)

    # report both N before failing, so a run that never locks names every failing start
    if failures:
        raise ValueError("; ".join(failures))
    return figures


def model_figures(card_path, folder, built):
    """Run the model bench's scenarios on a card and print their figures."""
    parameters = card.read_card(card_path)
    folder = pathlib.Path(folder)

    gains = runs.gains(parameters)
    for n, g in gains.items():
        print(f"g_n{n} = {g:.4g}")

    steps = bandwidth(card_path, parameters, folder, built)
    print(f"bw_step_ps = {runs.STEP * 1e12:.4g}")
    for n in (8, 15):
        print(f"dither_n{n}_ps = {steps[n]['dither_s'] * 1e12:.4g}")
        print(f"g_step_n{n} = {steps[n]['g_measured']:.4g}")
        print(f"bw_n{n}_mhz = {steps[n]['bw_hz'] / 1e6:.4g}")
        print(f"peak_n{n}_db = {steps[n]['peak_db']:.4g}")

    for name, value in relock(card_path, parameters, folder, built).items():
        print(f"{name} = {value:.4g}")

    cold = coldstart(card_path, parameters, folder, built)
    for n in (8, 15):
        print(f"coldstart_n{n}_us = {cold[n]['coldstart_s'] * 1e6:.4g}")
    print(f"coldstart_us = {response.worst([cold[n]['coldstart_s'] for n in (8, 15)]) * 1e6:.4g}")


def main():
    header, netlist, folder, vdd, temp = fit.corner()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    # characterise the blocks and fit the ring's card
    _, card_path = fit.fitted_card(header, netlist, folder, vdd, temp, corner)

    built = deck.build(folder / "build")
    model_figures(card_path, folder, built)


if __name__ == "__main__":
    spice.bench_main("model", main)
