"""Loop model runs: bandwidth, relock, cold start and the transistor loop's conditions"""

import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from doorail import cosim  # noqa: E402
from model import card, deck, response  # noqa: E402

F_REF = deck.F_REF
T_REF = deck.T_REF
LOCK_BOUND = 200e-12

# bandwidth: settle in the lock gear, then REF steps up and down by STEP, each held STEP_CYCLES
SETTLE_CYCLES = 60
STEP = 1e-9
STEP_CYCLES = 40
STEPS = 4
DITHER_CYCLES = 20
SHORT_START = (1, 0)

# relock: lock at the first N, hop, relock, hop back
LOCK_CYCLES = 60
HOP_CYCLES = 80
SWEEP = 4

# cold start: stop a little after LOCK, or give up after the longest start
COLD_LIMIT = 40e-6
AFTER_LOCK = 0.3e-6


def model_codes(parameters, vdd=None, temp=None):
    """Return {N: (band, fine)} that put the model ring at N x 32 MHz."""
    codes = {}
    for n in range(8, 16):
        band, fine, _ = deck.settle_codes(parameters, n, vdd, temp)
        codes[n] = (band, fine)
    return codes


def ip_defaults():
    """Return the logic's reset values of ip(N), from doorail/cosim.py or else from the RTL's
    IP_DEFAULT parameter."""
    if hasattr(cosim, "IP_DEFAULTS"):
        return dict(cosim.IP_DEFAULTS)
    text = (ROOT / "rtl" / "doorail_logic.sv").read_text()
    found = re.search(r"IP_DEFAULT\s*=\s*\{([^}]*)\}", text)
    if not found:
        raise ValueError("rtl/doorail_logic.sv has no IP_DEFAULT parameter")
    values = [int(v) for v in re.findall(r"6'd(\d+)", found.group(1))]
    if len(values) != 8:
        raise ValueError(f"IP_DEFAULT holds {len(values)} codes, not 8")
    return {15 - k: value for k, value in enumerate(values)}


def gains(parameters, ip=None):
    """Return g at every N from the model's equations, at its codes and ip(N)."""
    ip = ip_defaults() if ip is None else ip
    return {n: card.loop_gain(parameters, n, band, fine, ip[n])
            for n, (band, fine) in model_codes(parameters).items()}


# bandwidth and peaking

def bandwidth_scenario(card_path, n, parameters, step=STEP, ip=None):
    """Return the scenario of one bandwidth run and the times of its REF steps; IP is the P-path
    code, the logic's default when None."""
    band, fine, vddi = deck.settle_codes(parameters, n)
    codes = {} if ip is None else {n: ip}
    probe = deck.Scenario(card=str(card_path), stop=1e-6, n=n, preload={n: (band, fine)}, ip=codes,
                          start_times=SHORT_START)
    release_guess = deck.Reference().rising_edges(10e-6)[deck.enable_edge(probe) + 20]
    first = release_guess + SETTLE_CYCLES * T_REF
    times = [first + k * STEP_CYCLES * T_REF + 0.5 * T_REF for k in range(STEPS)]
    steps = [(t, step if k % 2 == 0 else -step) for k, t in enumerate(times)]
    scenario = deck.Scenario(card=str(card_path), stop=times[-1] + (STEP_CYCLES + 1) * T_REF, n=n,
                             preload={n: (band, fine)}, ip=codes, start_times=SHORT_START, vddi0=vddi,
                             reference=deck.Reference(steps=steps), max_step=10e-12)
    return scenario, steps


def bandwidth_figures(result, steps):
    """Return bandwidth, peaking, dither and the measured g of a bandwidth run."""
    t_ref, errors = result.phase_errors()
    responses = []
    dither = None
    for k, (at, amount) in enumerate(steps):
        index = int(np.searchsorted(t_ref, at))
        if index < DITHER_CYCLES or index + STEP_CYCLES > t_ref.size:
            raise ValueError(f"step {k} at {at:.4e} s has too few paired cycles around it")
        before = errors[index - DITHER_CYCLES:index]
        if dither is None:
            dither = float(before.max() - before.min())
            if result.edges("RSTB").size != 1 or result.edges("RSTB")[0] > t_ref[index - DITHER_CYCLES]:
                raise ValueError("the divider was not running through the cycles before the first step")
        after = errors[index:index + STEP_CYCLES]
        responses.append(response.step_response(after, amount, float(np.mean(before))))
    mean = response.average_steps(responses)
    bandwidth, peaking = response.bandwidth_peaking(mean, F_REF)
    return {"bw_hz": bandwidth, "peak_db": peaking, "dither_s": dither,
            "g_measured": float(mean[1]), "response": mean}


# relock

def relock_scenario(card_path, parameters, first, second, shifts=()):
    """Return a run that locks at FIRST, hops to SECOND and back, and its two hop times.

    SHIFTS holds (time, s) REF moves placed inside the hops' holds, which sweep the restart phase."""
    codes = model_codes(parameters)
    preload = {first: codes[first], second: codes[second]}
    probe = deck.Scenario(card=str(card_path), stop=1e-6, n=first, preload=preload,
                          start_times=SHORT_START)
    edges = deck.Reference().rising_edges(40e-6)
    start = edges[deck.enable_edge(probe) + 20]
    hop_up = start + LOCK_CYCLES * T_REF
    hop_down = hop_up + HOP_CYCLES * T_REF
    steps = list(shifts)
    _, _, vddi = deck.settle_codes(parameters, first)
    scenario = deck.Scenario(card=str(card_path), stop=hop_down + HOP_CYCLES * T_REF, n=first,
                             preload=preload, start_times=SHORT_START, vddi0=vddi,
                             requests=[(hop_up, second), (hop_down, first)],
                             reference=deck.Reference(steps=steps))
    return scenario, (hop_up, hop_down)


def holds(result):
    """Return the middle of each divider hold after the first release."""
    falls = result.nets["RSTB"]
    times, values = falls
    lows = times[(values == 0) & (np.arange(values.size) > 0)]
    highs = result.edges("RSTB")
    middles = []
    for low in lows:
        later = highs[highs > low]
        if later.size == 0:
            raise ValueError("a hold never ended")
        middles.append(0.5 * (low + later[0]))
    return middles


def relock_figures(result, hops, targets):
    """Return the relock time from each hop request and the largest frequency above the new
    target after the divider's release, in % of the target.

    A REF edge with no DIV edge near it, as while the divider is held, counts as a whole period
    of error, so the hold is part of the relock time."""
    t_ref, errors = result.phase_errors(unpaired=T_REF)
    releases = result.edges("RSTB")
    figures = []
    for k, (at, target) in enumerate(zip(hops, targets)):
        end = hops[k + 1] if k + 1 < len(hops) else result.end
        inside = (t_ref >= at) & (t_ref < end)
        settle = response.settling_time(t_ref[inside], errors[inside], at, LOCK_BOUND)
        release = releases[(releases > at) & (releases < end)]
        if release.size != 1:
            raise ValueError(f"the hop at {at:.4e} s has {release.size} releases, not one")
        edges = deck.ring_edges(result, release[0])
        edges = edges[edges < end]
        figures.append({"relock_s": settle,
                        "overshoot_pct": response.overshoot(edges, target, release[0])})
    return figures


# cold start

def coldstart_scenario(card_path, n, parameters):
    """Return a cold start at N: no entry, so the logic searches; the ACSC residual is carried."""
    return deck.Scenario(card=str(card_path), stop=COLD_LIMIT, n=n, vddi0=parameters["v0"],
                         stop_after_lock=AFTER_LOCK, save=("v(VDDI)",))


def coldstart_figures(result):
    """Return the time from the enable to LOCK, with the phase error at LOCK."""
    failed = result.edges("CAL_FAIL")
    if failed.size:
        raise ValueError(f"CAL_FAIL rose {(failed[0] - result.enable_time()) * 1e6:.2f} us after the enable")
    locked = result.lock_time()
    if locked is None:
        raise ValueError(f"LOCK did not rise within {result.end * 1e6:.1f} us")
    t_ref, errors = result.phase_errors(start=locked)
    return {"coldstart_s": locked - result.enable_time(),
            "error_at_lock_s": float(np.max(np.abs(errors))) if errors.size else float("nan")}


# the transistor loop's conditions

def logic_releases(result, edges):
    """Return RSTB's rises after the first REF edge. Before that edge the logic has not yet
    clocked its reset in, and d_cosim shows RSTB high for that time."""
    rises = result.edges("RSTB")
    return rises[rises > edges[0]]


def transistor_conditions(card_path, n, band, fine, ip, folder, built, phase_step=1e-9, cycles=40,
                          start_times=SHORT_START, vdd=None, temp=None, initial_error=None):
    """Run the model as the transistor loop runs: N's entry preloaded at BAND and FINE with IP,
    released in the hop gear, REF's edges moved earlier by PHASE_STEP from the first REF edge
    after the release. With INITIAL_ERROR (t_div - t_ref at that edge, as the transistors
    measured it) REF moves instead by what gives the model that first error, so both runs start
    from the same error. Return the REF edge times and the phase errors of CYCLES cycles."""
    parameters = card.read_card(card_path)
    vddi, _ = card.operating_point(parameters, card.conductance_between(parameters, band, fine), vdd, temp)
    base = dict(card=str(card_path), n=n, preload={n: (band, fine)}, ip={n: ip},
                start_times=start_times, vddi0=vddi, vdd=vdd, temp=temp)

    # find the release, which the logic's timing fixes, and the restart's own error
    edges = deck.Reference().rising_edges(40e-6)
    enable = deck.enable_edge(deck.Scenario(stop=1e-6, **base))
    probe = deck.Scenario(stop=edges[enable + 40], max_step=10e-12, **base)
    first = deck.run(probe, folder, f"n{n}_release", built)
    release = logic_releases(first, edges)
    if release.size == 0:
        raise ValueError("the logic never released the divider")
    after = edges[edges > release[0]][0]
    t_ref, errors = first.phase_errors(start=after - 1e-12)
    if t_ref.size == 0 or abs(t_ref[0] - after) > 1e-12:
        raise ValueError("the first REF edge after the release has no DIV edge to pair")
    natural = float(errors[0])
    move = -phase_step if initial_error is None else natural - initial_error

    # run with REF moved from that edge on
    scenario = deck.Scenario(stop=after + (cycles + 1) * T_REF, max_step=10e-12,
                             reference=deck.Reference(steps=[(after - 0.25 * T_REF, move)]), **base)
    result = deck.run(scenario, folder, f"n{n}_step", built)
    moved = logic_releases(result, edges)
    if moved.size == 0 or abs(moved[0] - release[0]) > 0.5 * T_REF:
        raise ValueError("the release moved between the two runs")
    t_ref, errors = result.phase_errors(start=after + move - 1e-12)
    if t_ref.size < cycles:
        raise ValueError(f"only {t_ref.size} of {cycles} cycles paired after the release")
    print(f"model: N = {n}: restart error {natural * 1e12:.0f} ps without the step, "
          f"first error {errors[0] * 1e12:.0f} ps with REF moved {move * 1e12:.0f} ps", file=sys.stderr)
    return t_ref[:cycles], errors[:cycles]
