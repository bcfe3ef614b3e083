"""Behavioural loop fitted at the corner"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import budget, spice  # noqa: E402
from model import card, deck, fit, response, runs, transient  # noqa: E402

F_REF = deck.F_REF


def bandwidth(card_path, parameters, folder, built, entries):
    """Run the phase steps at N = 8 and 15 from the codes the loop holds, ENTRIES, and return
    their figures by N."""
    jobs, steps = [], {}
    for n in (8, 15):
        scenario, steps[n] = runs.bandwidth_scenario(card_path, n, parameters, entry=entries[n])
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


def relock(card_path, parameters, folder, built, entries):
    """Hop 8 -> 15 -> 8 from the codes that the loop stores, ENTRIES, with the restart phase swept
    over one output period; return the worst relock time, overshoot and time to LOCK."""
    targets = [15 * F_REF, 8 * F_REF]

    # a first run finds the holds, inside which REF then moves
    scenario, hops = runs.relock_scenario(card_path, parameters, 8, 15, entries=entries)
    first = deck.run(scenario, folder / "relock", "shift0", built)
    transient.write_lock_transient(first, folder / "lock_transient.csv")
    holds = runs.holds(first)
    if len(holds) != 2:
        raise ValueError(f"the relock run held the divider {len(holds)} times after its start, not twice")
    figures = [runs.relock_figures(first, hops, targets)]

    jobs = []
    for k in range(1, runs.SWEEP):
        shifts = [(holds[0], k / runs.SWEEP / targets[0]), (holds[1], k / runs.SWEEP / targets[1])]
        scenario, hops_k = runs.relock_scenario(card_path, parameters, 8, 15, shifts, entries)
        jobs.append((scenario, folder / "relock", f"shift{k}"))
    results = deck.run_all(jobs, built)
    for result in results:
        figures.append(runs.relock_figures(result, hops, targets))

    for k, run in enumerate(figures):
        print(f"model: restart shifted by {k}/{runs.SWEEP} of an output period: relock "
              f"{run[0]['relock_s'] * 1e6:.3f} us up, {run[1]['relock_s'] * 1e6:.3f} us down",
              file=sys.stderr)
    up = [run[0] for run in figures]
    down = [run[1] for run in figures]

    # LOCK after each release, a lower bound where it did not rise before the next hop
    locks = []
    for k, result in enumerate([first] + results):
        for name, (seconds, rose) in zip(("8 to 15", "15 to 8"), runs.lock_after_hops(result, hops)):
            locks.append(seconds)
            if rose:
                print(f"model: restart shifted by {k}/{runs.SWEEP}, hop {name}: LOCK "
                      f"{seconds * 1e6:.3f} us after the release", file=sys.stderr)
            else:
                print(f"model: restart shifted by {k}/{runs.SWEEP}, hop {name}: LOCK did not rise "
                      f"within {seconds * 1e6:.3f} us of the release, printed as a lower bound",
                      file=sys.stderr)
    return {
        "relock_up_us": response.worst([f["relock_s"] for f in up]) * 1e6,
        "relock_down_us": response.worst([f["relock_s"] for f in down]) * 1e6,
        "overshoot_up_pct": response.worst([f["overshoot_pct"] for f in up]),
        "overshoot_down_pct": response.worst([f["overshoot_pct"] for f in down]),
        "lock_after_hop_us": response.worst(locks) * 1e6,
    }


def settle(card_path, parameters, folder, built):
    """Hop to N = 8 and 15 from the other and hold it; return each run's LOCK time and the entry
    the loop holds there. Where the loop does not lock, the LOCK time is None and the entry is
    the card's static code, so the runs that need no lock still run."""
    runs_made = {n: runs.settle_scenario(card_path, parameters, n) for n in (8, 15)}
    jobs = [(runs_made[n][0], folder / "settle", f"n{n}") for n in (8, 15)]
    results = dict(zip((8, 15), deck.run_all(jobs, built)))
    locks, entries = {}, {}
    for n in (8, 15):
        hop = runs_made[n][1]
        try:
            entries[n] = runs.stored_entry(results[n], hop)
        except ValueError as problem:
            locks[n] = None
            entries[n] = deck.settle_codes(parameters, n)[:2]
            print(f"model: N = {n}: {problem}; the runs from a held code start from the static code "
                  f"and the phase steps at N = {n} fail", file=sys.stderr)
            continue
        rises = results[n].edges("LOCK")
        locks[n] = float(rises[rises > hop][0])
        print(f"model: N = {n}: LOCK {(locks[n] - hop) * 1e6:.2f} us after the hop, the loop holds band "
              f"{entries[n][0]}, fine {entries[n][1] - 0.5:g}", file=sys.stderr)
    return locks, entries


def step(card_path, parameters, folder, built, settled):
    """Move REF by one output period plus 1 ns of each sign once N = 8 and 15 have locked; print
    each run's overshoot and settling and return them by name."""
    figures = {}
    for n in (8, 15):
        if settled[n] is None:
            for sign in (1, -1):
                figures[f"step_overshoot_{step_name(n, sign)}_lsb"] = float(card.FINE_FULL + 1)
                figures[f"step_settle_{step_name(n, sign)}_us"] = (runs.STEP_AFTER_LOCK + runs.STEP_RUN) * 1e6
    cases = [(n, sign) for n in (8, 15) for sign in (1, -1) if settled[n] is not None]
    jobs, times = [], []
    for n, sign in cases:
        scenario, at = runs.lock_step_scenario(card_path, parameters, n, settled[n], sign * runs.step_error(n))
        jobs.append((scenario, folder / "step", step_name(n, sign)))
        times.append(at)
    for (n, sign), at, result in zip(cases, times, deck.run_all(jobs, built)):
        run = runs.lock_step_figures(result, at, sign)
        name = step_name(n, sign)
        figures[f"step_overshoot_{name}_lsb"] = run["overshoot_lsb"]
        figures[f"step_settle_{name}_us"] = run["settle_s"] * 1e6
        print(f"model: phase step of {sign * runs.step_error(n) * 1e12:.0f} ps at N = {n} in lock: fine "
              f"code locked at {run['locked']:g}, overshoot {run['overshoot_lsb']:g} codes, phase inside "
              f"{runs.LOCK_BOUND * 1e12:.0f} ps {run['settle_s'] * 1e6:.3f} us after the step", file=sys.stderr)
        for failure in run["failures"]:
            print(f"model: phase step at N = {n}: {failure}; overshoot printed as {run['overshoot_lsb']:g} "
                  f"codes", file=sys.stderr)
    return figures


def step_name(n, sign):
    """Return a phase step run's name: the first error's sign as the way it drives the fine code."""
    return f"n{n}_{'up' if sign > 0 else 'down'}"


def stale(card_path, parameters, folder, built):
    """Hop onto entries near either end of N's band with the true code above or below, at
    N = 8 and 15; return each run's relock time by name. The row's offset starts from both band
    ends both ways; the larger offsets, printed only, walk inward from each end."""
    inward = (("bottom", "above"), ("top", "below"))
    cases = [(offset, n, position, side) for offset in runs.STALE_OFFSETS for n in (15, 8)
             for position in runs.STALE_FINE for side in runs.STALE_SIDES
             if offset == runs.STALE_OFFSETS[0] or (position, side) in inward]
    jobs, hops, names = [], [], []
    for offset, n, position, side in cases:
        other = 8 if n == 15 else 15
        scenario, hop, _ = runs.stale_scenario(card_path, parameters, n, other, runs.STALE_FINE[position],
                                               runs.STALE_SIDES[side] * offset)
        run = f"n{n}_{position}_{side}"
        names.append(f"{stale_name(offset)}_{run}_us")
        jobs.append((scenario, folder / "stale", f"{offset * 1000:.0f}_{run}"))
        hops.append(hop)
    figures = {}
    for name, hop, result in zip(names, hops, deck.run_all(jobs, built)):
        seconds, settled = runs.stale_figures(result, hop)
        figures[name] = seconds * 1e6
        if settled:
            print(f"model: {name[:-3]}: phase inside {runs.LOCK_BOUND * 1e12:.0f} ps {seconds * 1e6:.3f} us "
                  f"after the hop", file=sys.stderr)
        else:
            print(f"model: {name[:-3]}: the phase error did not stay inside {runs.LOCK_BOUND * 1e12:.0f} ps "
                  f"before the run's end; its {seconds * 1e6:.3f} us after the hop stand as the figure",
                  file=sys.stderr)
    return figures


def stale_name(offset):
    """Return the figure name of the stale entries OFFSET off: the row's for the first offset."""
    return "relock_stale" if offset == runs.STALE_OFFSETS[0] else f"relock_stale_{offset * 100:.0f}pct"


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


def timed(name, function, *arguments):
    """Run one group of scenarios and report its CPU seconds on stderr."""
    before = spice.cpu_minutes()
    figures = function(*arguments)
    print(f"model: {name} took {(spice.cpu_minutes() - before) * 60:.0f} CPU-s", file=sys.stderr)
    return figures


def model_figures(card_path, folder, built):
    """Run the model bench's scenarios on a card and print their figures."""
    parameters = card.read_card(card_path)
    folder = pathlib.Path(folder)
    arguments = (card_path, parameters, folder, built)

    gains = runs.gains(parameters)
    for n, g in gains.items():
        print(f"g_n{n} = {g:.4g}")

    # settle after a hop to each N: the codes the loop holds start the bandwidth and relock runs
    settled, entries = timed("the settle runs", settle, *arguments)

    steps = timed("the bandwidth runs", bandwidth, *arguments, entries)
    print(f"bw_step_ps = {runs.STEP * 1e12:.4g}")
    for n in (8, 15):
        print(f"dither_n{n}_ps = {steps[n]['dither_s'] * 1e12:.4g}")
        print(f"g_step_n{n} = {steps[n]['g_measured']:.4g}")
        print(f"bw_n{n}_mhz = {steps[n]['bw_hz'] / 1e6:.4g}")
        print(f"peak_n{n}_db = {steps[n]['peak_db']:.4g}")

    # hop between the codes the loop holds
    for name, value in timed("the relock runs", relock, *arguments, entries).items():
        print(f"{name} = {value:.4g}")

    # phase steps in lock
    phase_steps = timed("the phase step runs", step, *arguments, settled)
    for name, value in phase_steps.items():
        print(f"{name} = {value:.4g}")
    overshoots = [value for name, value in phase_steps.items() if name.endswith("_lsb")]
    settling = [value for name, value in phase_steps.items() if name.endswith("_us")]
    print(f"step_overshoot_lsb = {response.worst(overshoots):.4g}")
    print(f"step_settle_us = {response.worst(settling):.4g}")

    # relock from stale entries
    entries = timed("the stale entry runs", stale, *arguments)
    for name, value in entries.items():
        print(f"{name} = {value:.4g}")
    for offset in runs.STALE_OFFSETS:
        values = [value for name, value in entries.items() if name.startswith(f"{stale_name(offset)}_n")]
        print(f"{stale_name(offset)}_us = {response.worst(values):.4g}")

    cold = timed("the cold starts", coldstart, *arguments)
    for n in (8, 15):
        print(f"coldstart_n{n}_us = {cold[n]['coldstart_s'] * 1e6:.4g}")
    print(f"coldstart_us = {response.worst([cold[n]['coldstart_s'] for n in (8, 15)]) * 1e6:.4g}")
    return steps


def random_jitter(header, netlist, folder, vdd, temp, measured, card_path, step):
    """Estimate the random jitter at N = 15 on this corner's own runs: the code the characterisation
    found, the g and dither of this bench's phase steps; print rj_ps and write phase_noise.csv."""
    before = spice.cpu_minutes()
    found = measured["code"][budget.N]
    code = (found.band, float(found.fine))
    loop = budget.Loop(step["g_measured"], step["dither_s"], budget.lock_gear(),
                       budget.fine_step(card.read_card(card_path), code),
                       f"g and the dither from this bench's phase steps at N = {budget.N}")
    result = budget.run_budget(header, netlist, folder / "budget", vdd, temp, code, measured["ip"][budget.N], loop)
    for line in budget.summary_lines(result) + budget.table_lines(result):
        print(f"model: {line}", file=sys.stderr)
    budget.write_csv(folder / "phase_noise.csv", result)
    print(f"model: the budget took {(spice.cpu_minutes() - before) * 60:.0f} CPU-s", file=sys.stderr)
    print(f"rj_ps = {result.total_jitter * 1e12:.4g}")


def main():
    header, netlist, folder, vdd, temp = fit.corner()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    # characterise the blocks and fit the ring's card
    measured, card_path = fit.fitted_card(header, netlist, folder, vdd, temp, corner)

    built = deck.build(folder / "build")
    steps = model_figures(card_path, folder, built)
    if corner == "tt":
        random_jitter(header, netlist, folder, vdd, temp, measured, card_path, steps[budget.N])


if __name__ == "__main__":
    spice.bench_main("model", main)
