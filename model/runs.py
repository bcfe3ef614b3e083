"""Loop model runs: bandwidth, relock, phase steps, stale entries, cold start and the transistor
loop's conditions"""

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
# Each N is held 96 cycles (3 us), so that LOCK is watched for at least 2.5 us after a release
# that follows its hop by up to 0.5 us.
LOCK_CYCLES = 60
HOP_CYCLES = 96
SWEEP = 4

# phase step in lock: settle from the right entry, then move REF by one output period plus STEP
# of either sign STEP_AFTER_LOCK after LOCK, and follow it for STEP_RUN
# The settle run starts N from the card's static code, which can lie 60 codes (0.1 %) from the
# code the loop holds, and at ss N = 15 that relock took 7.9 us to LOCK, so the run holds N for
# 14 us to read the held code over the last LOCKED_WINDOW.
SETTLE_TIME = 14e-6
STEP_AFTER_LOCK = 1.5e-6
STEP_RUN = 2.5e-6
LOCKED_WINDOW = 1e-6

# transistor loop's conditions: REF moves until the model's first error is within STEP_TOLERANCE
STEP_TOLERANCE = 10e-12
STEP_TRIES = 5

# stale entries: near the top or bottom of N's band at 32 MHz, the true code OFFSET away
# The other N is held 32 cycles, about 1 us past its release: its phase has settled by then, and
# LOCK, not yet high, leaves the stale entry where it was written.
STALE_FINE = {"top": 3900.0, "bottom": 200.0}
STALE_SIDES = {"above": 1, "below": -1}
STALE_OFFSETS = (0.005, 0.02, 0.03)
STALE_LOCK_CYCLES = 32
STALE_CYCLES = 96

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

def bandwidth_scenario(card_path, n, parameters, step=STEP, ip=None, entry=None):
    """Return the scenario of one bandwidth run and the times of its REF steps; IP is the P-path
    code, the logic's default when None, and ENTRY the (band, fine) it starts from, the model's
    static code when None."""
    if entry is None:
        band, fine, vddi = deck.settle_codes(parameters, n)
    else:
        band, fine = entry
        vddi, _ = card.operating_point(parameters, card.conductance_between(parameters, band, fine))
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

def relock_scenario(card_path, parameters, first, second, shifts=(), entries=None):
    """Return a run that locks at FIRST, hops to SECOND and back, and its two hop times.

    SHIFTS holds (time, s) REF moves placed inside the hops' holds, which sweep the restart phase.
    ENTRIES gives the stored (band, fine) of both N, the model's static codes when None."""
    codes = model_codes(parameters) if entries is None else entries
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


def lock_after_hops(result, hops):
    """Return, for each hop, the time from the divider's release to LOCK's rise and True, or, where
    LOCK does not rise before the next hop or the run's end, that interval and False: then the
    time is a lower bound."""
    if "LOCK" not in result.nets or "RSTB" not in result.nets:
        raise ValueError("the run did not record LOCK and RSTB")
    releases = result.edges("RSTB")
    locks = result.edges("LOCK")
    figures = []
    for k, at in enumerate(hops):
        end = hops[k + 1] if k + 1 < len(hops) else result.end
        release = releases[(releases > at) & (releases < end)]
        if release.size != 1:
            raise ValueError(f"the hop at {at:.4e} s has {release.size} releases, not one")
        rises = locks[(locks > release[0]) & (locks < end)]
        if rises.size:
            figures.append((float(rises[0] - release[0]), True))
        else:
            figures.append((float(end - release[0]), False))
    return figures


# phase step in lock

def settle_scenario(card_path, parameters, n):
    """Return a run that starts at the other N of 8 and 15 from the model's codes, hops to N after
    LOCK_CYCLES and holds it SETTLE_TIME, and the time of the hop. The code it ends on is the one
    the loop holds after a hop, which the relock runs take as their stored entries."""
    other = 15 if n == 8 else 8
    codes = model_codes(parameters)
    preload = {other: codes[other], n: codes[n]}
    probe = deck.Scenario(card=str(card_path), stop=1e-6, n=other, preload=preload, start_times=SHORT_START)
    edges = deck.Reference().rising_edges(40e-6)
    hop = float(edges[deck.enable_edge(probe) + 20] + LOCK_CYCLES * T_REF)
    _, _, vddi = deck.settle_codes(parameters, other)
    scenario = deck.Scenario(card=str(card_path), stop=hop + SETTLE_TIME, n=other, preload=preload,
                             start_times=SHORT_START, vddi0=vddi, requests=[(hop, n)])
    return scenario, hop


def stored_entry(result, hop):
    """Return the band and the fine code, half an LSB up, that a settle run held over its last
    LOCKED_WINDOW with LOCK high since before it; the band must not change there."""
    lock = result.edges("LOCK")
    lock = lock[lock > hop]
    if lock.size == 0 or lock[0] > result.end - LOCKED_WINDOW:
        raise ValueError(f"LOCK did not rise at least {LOCKED_WINDOW * 1e6:g} us before the run's end")
    if result.level("LOCK", result.end - 1e-12) != 1:
        raise ValueError("LOCK fell before the run's end")
    ref = result.edges("REF")
    samples = ref[ref > result.end - LOCKED_WINDOW] + 0.5 * T_REF
    samples = samples[samples < result.end]
    if samples.size < 8:
        raise ValueError("too few cycles after LOCK to read the stored code")
    bands = set(int(band) for band in result.band(samples))
    if len(bands) != 1:
        raise ValueError(f"the band changed after LOCK: {sorted(bands)}")
    return bands.pop(), float(np.median(result.fine(samples))) + 0.5


def lock_step_scenario(card_path, parameters, n, lock, amount):
    """Return the settle run of N continued until STEP_RUN after a REF phase step: from the first
    REF edge STEP_AFTER_LOCK after LOCK (at LOCK) on, REF's edges come AMOUNT earlier, so DIV lags
    by AMOUNT. Return the scenario and the time of that edge."""
    scenario, _ = settle_scenario(card_path, parameters, n)
    edges = scenario.reference.rising_edges(lock + STEP_AFTER_LOCK + 2 * T_REF)
    at = float(edges[edges > lock + STEP_AFTER_LOCK][0])
    scenario.reference = deck.Reference(steps=[(at - 0.25 * T_REF, -amount)])
    scenario.stop = at + STEP_RUN
    return scenario, at


def lock_step_figures(result, at, direction):
    """Return how far the fine code runs past its locked value after a phase step at AT, the time
    from AT until the phase error stays inside LOCK_BOUND, and the reasons the run fails.

    The locked value is the median code over LOCKED_WINDOW before the step. DIRECTION +1 is a step
    that drives the code up (DIV late). A run whose band changes after the step, whose phase does
    not settle, or whose LOCK falls gets a whole fine span plus one as its overshoot."""
    if direction not in (1, -1):
        raise ValueError(f"the step's direction must be +1 or -1, not {direction}")
    ref = result.edges("REF")
    before = ref[(ref > at - LOCKED_WINDOW) & (ref < at)] + 0.5 * T_REF
    after = ref[ref >= at] + 0.5 * T_REF
    after = after[after < result.end]
    if before.size < 8 or after.size < 8:
        raise ValueError("too few cycles around the step")
    if np.any(result.level("LOCK", np.r_[at - LOCKED_WINDOW, before]) != 1):
        raise ValueError("LOCK was not high over the window before the step")
    locked = float(np.median(result.fine(before)))
    amount = response.code_overshoot(result.fine(after), locked, direction)
    t_ref, errors = result.phase_errors(start=at - 1e-12, unpaired=T_REF)
    settle, settled = response.settling_bound(t_ref, errors, at, LOCK_BOUND, result.end)

    failures = []
    bands = set(int(band) for band in result.band(np.r_[before, after]))
    if len(bands) != 1:
        failures.append(f"the band moved: {sorted(bands)}")
    if not settled:
        failures.append(f"the phase error never stayed inside {LOCK_BOUND * 1e12:.0f} ps")
    falls = result.nets["LOCK"][0][(result.nets["LOCK"][1] == 0) & (result.nets["LOCK"][0] > at)]
    if falls.size:
        failures.append(f"LOCK fell {(falls[0] - at) * 1e6:.3f} us after the step")
    if failures:
        amount = float(card.FINE_FULL + 1)
    return {"overshoot_lsb": amount, "locked": locked, "settle_s": settle, "failures": failures}


# phase step at the release, for the transistor loop's conditions

def step_error(n, step=STEP):
    """Return the first phase error of the step runs at N: one output period plus STEP."""
    return 1 / (n * F_REF) + step


def first_error(result):
    """Return the divider's release, the first REF edge after it, and t_div - t_ref there."""
    ref = result.edges("REF")
    releases = logic_releases(result, ref)
    if releases.size == 0:
        raise ValueError("the logic never released the divider")
    later = ref[ref > releases[0]]
    if later.size == 0:
        raise ValueError("no REF edge follows the release")
    t_ref, errors = result.phase_errors(start=later[0] - 1e-12)
    if t_ref.size == 0 or abs(t_ref[0] - later[0]) > 1e-12:
        raise ValueError("the first REF edge after the release has no DIV edge to pair")
    return float(releases[0]), float(later[0]), float(errors[0])


def next_move(tried, target):
    """Return the REF move that should give the first error TARGET, from (move, error) pairs
    already run: a secant through the last two, or a slope of -1 from a single one, since a
    later REF edge lessens t_div - t_ref by as much before the P-path acts."""
    if not tried:
        raise ValueError("no run to take the move from")
    move, error = tried[-1]
    slope = -1.0
    if len(tried) > 1:
        previous, previous_error = tried[-2]
        if move != previous and error != previous_error:
            slope = (error - previous_error) / (move - previous)
    if slope >= 0:
        raise ValueError(f"the first error grows with a later REF edge (slope {slope:.3f})")
    return move + (target - error) / slope


# relock from a stale entry

def stale_reference(parameters, n, other, fine, offset):
    """Return the reference at which N's true code lies OFFSET (a signed fraction of frequency)
    from an entry at FINE, with that entry, its frequency, and the right code of OTHER at that
    reference. Card supply and temperature.

    The entry's band is the one N uses at 32 MHz or a neighbour, whichever puts FINE nearest
    N x 32 MHz, so the reference stays near 32 MHz."""
    for value in (n, other):
        if value not in range(8, 16):
            raise ValueError(f"N = {value} is outside 8 to 15")
    if n == other:
        raise ValueError("the hop needs two different N")
    try:
        offset, fine = float(offset), float(fine)
    except (TypeError, ValueError):
        raise ValueError("the fine code and the offset must be numbers") from None
    if not (np.isfinite(offset) and 0 < abs(offset) < 0.1):
        raise ValueError(f"an entry {offset!r} off is not a stale entry")
    if not 0 <= fine <= card.FINE_FULL:
        raise ValueError(f"fine code {fine} is outside 0 to {card.FINE_FULL}")
    home, _, _ = deck.settle_codes(parameters, n)
    entries = {band: card.operating_point(parameters, card.conductance_between(parameters, band, fine))[1]
               for band in range(max(home - 1, 0), min(home + 2, card.BANDS))}
    band = min(entries, key=lambda b: abs(entries[b] - n * F_REF))
    entry = entries[band]
    f_ref = entry * (1 + offset) / n
    other_band, other_fine = card.codes_for(parameters, other * f_ref)
    return {"f_ref": f_ref, "entry": (band, fine), "entry_hz": entry,
            "other": (other_band, other_fine)}


def stale_scenario(card_path, parameters, n, other, fine, offset):
    """Return a run that locks at OTHER from its right entry, then hops to N's stale entry (see
    stale_reference), with the hop's time and N's true frequency."""
    chosen = stale_reference(parameters, n, other, fine, offset)
    reference = deck.Reference(period=1 / chosen["f_ref"])
    preload = {other: chosen["other"], n: chosen["entry"]}
    vddi, _ = card.operating_point(parameters, card.conductance_between(parameters, *chosen["other"]))
    scenario = deck.Scenario(card=str(card_path), stop=1e-6, n=other, preload=preload,
                             start_times=SHORT_START, vddi0=vddi, reference=reference)
    edges = reference.rising_edges(40e-6)
    hop = float(edges[deck.enable_edge(scenario) + 20 + STALE_LOCK_CYCLES])
    scenario.requests = [(hop, n)]
    scenario.stop = hop + STALE_CYCLES * reference.period
    return scenario, hop, n * chosen["f_ref"]


def stale_figures(result, hop):
    """Return the time from the hop request until the phase error stays inside LOCK_BOUND, and
    whether it did; as for relock_figures, a REF edge with no DIV edge near it counts as a whole
    period of error. A run that never settles gets its length after the hop."""
    t_ref, errors = result.phase_errors(unpaired=T_REF)
    releases = result.edges("RSTB")
    if np.count_nonzero(releases > hop) != 1:
        raise ValueError(f"the hop at {hop:.4e} s has {np.count_nonzero(releases > hop)} releases, not one")
    return response.settling_bound(t_ref, errors, hop, LOCK_BOUND, result.end)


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
                          start_times=SHORT_START, vdd=None, temp=None, initial_error=None, gears=None):
    """Run the model as the transistor loop runs: N's entry preloaded at BAND and FINE with IP,
    released in the hop gear, REF's edges moved earlier by PHASE_STEP from the first REF edge
    after the release. With INITIAL_ERROR (t_div - t_ref at that edge, as the transistors
    measured it) REF moves instead until the model measures that first error within
    STEP_TOLERANCE, so both runs start from the same error. GEARS, as (acquisition, hop, lock),
    is written at the start; without it the logic keeps its reset gears.

    Return a dict of the REF edge times and phase errors of CYCLES cycles ("t_ref", "errors"),
    the fine code half a period after each of those edges ("fine"), and the band and the mean
    VDDI over the last of them ("band", "vddi")."""
    parameters = card.read_card(card_path)
    vddi, _ = card.operating_point(parameters, card.conductance_between(parameters, band, fine), vdd, temp)
    base = dict(card=str(card_path), n=n, preload={n: (band, fine)}, ip={n: ip},
                start_times=start_times, vddi0=vddi, vdd=vdd, temp=temp, gears=gears)

    # find the release, which the logic's timing fixes, and the restart's own error
    edges = deck.Reference().rising_edges(40e-6)
    enable = deck.enable_edge(deck.Scenario(stop=1e-6, **base))
    probe = deck.Scenario(stop=edges[enable + 40], max_step=10e-12, **base)
    release, after, natural = first_error(deck.run(probe, folder, f"n{n}_release", built))

    # Run with REF moved from that edge on. The P-path acts within the first cycle, so a move
    # of REF alone leaves the model's first error short of the transistors' by about a tenth;
    # further runs correct the move.
    tried = [(0.0, natural)]
    move = -phase_step if initial_error is None else next_move(tried, initial_error)
    for attempt in range(1, STEP_TRIES + 1):
        scenario = deck.Scenario(stop=after + (cycles + 1) * T_REF, max_step=10e-12,
                                 reference=deck.Reference(steps=[(after - 0.25 * T_REF, move)]), **base)
        name = f"n{n}_step" if attempt == 1 else f"n{n}_step{attempt}"
        result = deck.run(scenario, folder, name, built)
        moved, edge, first = first_error(result)
        if abs(moved - release) > 0.5 * T_REF:
            raise ValueError("the release moved between the two runs")
        tried.append((move, first))
        if initial_error is None or abs(first - initial_error) <= STEP_TOLERANCE:
            break
        move = next_move(tried, initial_error)
    else:
        raise ValueError(f"N = {n}: after {STEP_TRIES} runs the first error is {first * 1e12:.0f} ps, "
                         f"not {initial_error * 1e12:.0f} ps")

    # Take the cycles from the first REF edge after the release as recorded: the logic sees it
    # about a picosecond before its time in REF's source, so a bound from that time can drop it.
    t_ref, errors = result.phase_errors(start=edge - 1e-12)
    if t_ref.size < cycles or abs(t_ref[0] - edge) > 1e-12:
        raise ValueError(f"only {t_ref.size} of {cycles} cycles paired from the first REF edge after the release")
    t_ref, errors = t_ref[:cycles], errors[:cycles]
    middles = t_ref + 0.5 * T_REF
    t, supply = result.waves["time"], result.waves["v(VDDI)"]
    last = (t >= t_ref[-1]) & (t <= t_ref[-1] + T_REF)
    if np.count_nonzero(last) < 2:
        raise ValueError("the run holds no VDDI samples over its last cycle")
    print(f"model: N = {n}: restart error {natural * 1e12:.0f} ps without the step, "
          f"first error {errors[0] * 1e12:.0f} ps with REF moved {move * 1e12:.0f} ps "
          f"({len(tried) - 1} runs)", file=sys.stderr)
    return {"t_ref": t_ref, "errors": errors, "fine": result.fine(middles),
            "band": int(result.band(middles[-1:])[0]),
            "vddi": float(np.trapezoid(supply[last], t[last]) / (t[last][-1] - t[last][0]))}
