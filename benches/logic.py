"""Logic bench: reset test in Icarus, then cases that close the loop around the model."""

import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from doorail import cosim, spice  # noqa: E402
from model import card, deck  # noqa: E402

RESET_BENCH = ROOT / "benches" / "logic_reset_tb.sv"
CARD = ROOT / "model" / "ring_tt.sp"
T_REF = deck.T_REF

# limits the cases hold the loop to
LOCK_ERROR = 200e-12        # phase error in lock
RELOCK_TIME = 2e-6          # after a hop
TABLE_HOP_RUNS = ("hop_table", "neighbours")
COLD_START_TIME = 30e-6     # enable to LOCK
IN_LOCK = 1e-6              # from LOCK to the start of a ramp or wobble
TRACKING_SETTLE = 2e-6      # band step to the phase error back inside LOCK_ERROR
LOSS_TIME = 2e-6            # phase error past a quarter period to LOCK low
ENTRY_ERROR = 0.005         # a loaded or stored entry against N f_ref
QUIET_TIME = 10e-6          # held in lock at the range's ends
SUPPLY = (1.14, 1.26)       # VDD at every instant

# supply ramp of the tracking cases, 20 mV in 10 us
RAMP_RATE = 2e3

# Cases that the present design misses, with the reason. They run and print as misses, and the
# failure count leaves them out; each also stands in signoff/pending.
LISTED_MISSES = {
    "close_hops_supply_move": "the 20 mV rise comes before LOCK in its stay, so no entry follows it, and "
                              "a relock from an entry 3.3 % off does not settle within a 4 us stay "
                              "without the frequency counter planned with the drawn cell",
    "relock_after_supply_and_temperature": "on the card fitted on the extracted cell the N = 8 code "
                                           "moves about 1570 codes in band 1 under the 20 mV and "
                                           "50 degC move, and the entry that the mover scales from it "
                                           "leaves N = 15 far from its code after the hop",
    "limit_cycle_replica_boundary_n15": "on the tt card fitted with the P-path's ratio-leg bias and "
                                        "ip(15) = 30 the code climbs in lock as it crosses fine 2048 "
                                        "and swings from 2024 to 2072 for about 0.5 us, past the "
                                        "case's 20-code span; the replica copy holds",
    "replica_copy_after_acsc_reset": "on the tt card fitted with the P-path's ratio-leg bias the "
                                     "fine code's 256-code span no longer changes on the edge on "
                                     "which the ACSC reset falls, so the tracking step does not set "
                                     "up the case it judges",
}

# nets the checks read beyond those the deck always records
RECORDED = ("DIVP2", "DIVP1", "DIVP0", "DCC_EN", "BIAS_EN")
READ_DATA = tuple(f"RDATA{k}" for k in range(16))

# register defaults the checks rely on
SETTLE_CYCLES = 64
ACSC_CYCLES = 12
THRESHOLD_CODES = 128
NEAR_CODES = 8
REPLICA_SPAN = 256

# the replica boundary case locks this many codes above a multiple of 256 and a supply rise
# over BOUNDARY_RAMP takes the code as far below it
BOUNDARY_APPROACH = 6
BOUNDARY_RAMP = 8e-6

# a hop inside a hop: N = 9 locks, then N = 8 locks, VDD and the temperature rise by HOP_DRIFT over
# DRIFT_TIME, and N = 10 and N = 9 are asked for one or two REF cycles apart. The rise moves the
# codes of N = 8 and 9 alike (5.6 and 5.5 codes on the card), so the mover's law leaves N = 9 on
# its code, and slowly enough for the lock gear to follow. At the LOCK of N = 9 every other entry
# must move by less than SECOND_MOVE of its move at the hop, or by at most SECOND_CODES.
HOP_DRIFT = (0.001, 1.04)
DRIFT_TIME = 4e-6
SECOND_MOVE = 0.5
SECOND_CODES = 2

# the largest settle time that START_TIMES accepts
LARGEST_SETTLE = 255

# a BAND_STEP write in lock, a sixteenth of the nominal step long
WRITTEN_STEP = 3400

# the replica case locks REPLICA_ABOVE codes above the lower threshold and a ramp takes its code
# down by REPLICA_SWING over REPLICA_RAMP, slower than the lock gear. With BAND_STEP at
# REPLICA_STEP the tracking step lands on a multiple of 256 (within LANDING_CODES), and the code
# leaves that 256-code span on the last edge of an ACSC reset of REPLICA_RESET cycles, both
# written before the ramp (the edge was found on the tt card with a reset of 40 cycles).
REPLICA_ABOVE = 6.0
REPLICA_SWING = 10.0
REPLICA_RAMP = 6e-6
REPLICA_RESET = 19
REPLICA_STEP = 3201
LANDING_CODES = 2

# UP and DN overlap for the model detector's reset delay and its flops' reset, with the bridges'
# edges; 210 ps puts the held codes of the model bench's settling runs within 2.1 codes of
# their static codes moved by lock_offset at N = 8 and 15 and every corner
PFD_OVERLAP = 210e-12

# Time steps. A run judged on phase error takes 80 ps: the hop case reads the same phase error,
# within 2 ps in mean and spread, at 80 ps as at 40 ps. A run judged only on LOCK, flags, band
# steps and cycle slips takes 160 ps.
STEP = 80e-12
LONG_STEP = 160e-12


def run(command, folder):
    """Run COMMAND in FOLDER, echo its output to stderr and return it; raise if it fails."""
    print("running " + " ".join(command[:2]) + " ...", file=sys.stderr)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def reset_test(folder):
    """Compile and run the reset test in FOLDER and return the count of unknown output bits."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no logic sources in rtl/")
    image = folder / "logic_reset.vvp"
    run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image), str(RESET_BENCH)]
        + [str(path) for path in sources], folder)
    log = run(["vvp", "-n", str(image)], folder)
    counts = re.findall(r"^unknown output bits: (\d+)$", log, re.MULTILINE)
    if len(counts) != 1:
        raise RuntimeError("the reset test printed no count of unknown output bits")
    return int(counts[0])


# runs and cases

@dataclasses.dataclass
class Run:
    """One model run and the cases judged on it."""

    name: str
    scenario: deck.Scenario
    cases: list
    after_lock: dict = None     # VDD or TEMP -> [(s after LOCK first rose, value)]
    result: object = None
    error: str = None
    cpu_s: float = None


def since_lock_sources(waves, threshold):
    """Return source lines that play each of WAVES in time since LOCK first rose.

    A capacitor charged at 1 V/us from LOCK's first rise keeps that time. It latches on its own
    voltage, so a later drop of LOCK does not stop the waveforms."""
    lines = ["Csince_lock SINCE_LOCK 0 1p",
             "Rsince_lock SINCE_LOCK 0 1e15",
             f"Bsince_lock 0 SINCE_LOCK I = (v(LOCK_A) > {threshold:.3f} || v(SINCE_LOCK) > 1e-3) ? 1e-6 : 0"]
    for node, points in waves.items():
        points = sorted((1e6 * float(t), float(v)) for t, v in points)
        if not points or points[0][0] < 0:
            raise ValueError(f"the {node} waveform after LOCK is empty or starts before LOCK")

        # hold the ends flat, which pwl() would otherwise extrapolate
        points = [(-1.0, points[0][1])] + points + [(points[-1][0] + 1e3, points[-1][1])]
        table = ", ".join(f"{t:.6g}, {v:.6g}" for t, v in points)
        lines.append(f"B{node} {node} 0 V = pwl(v(SINCE_LOCK), {table})")
    return lines


def after_lock_deck(scenario, waves, built, name):
    """Return the deck of SCENARIO with VDD or TEMP replaced by waveforms that start from LOCK."""
    osdi, library = built
    rows = deck.deck_text(scenario, osdi, library, name).splitlines()
    if not isinstance(scenario.vdd, (int, float, type(None))):
        raise ValueError("a run that moves VDD after LOCK starts from a constant VDD")
    vdd0 = card.read_card(scenario.card)["vdd0"] if scenario.vdd is None else scenario.vdd
    for node in waves:
        found = [k for k, row in enumerate(rows) if row[:1] in "Vv" and row.split()[1:3] == [node, "0"]]
        if len(found) != 1:
            raise ValueError(f"the model deck has {len(found)} sources for {node}, not one")
        del rows[found[0]]
    at = rows.index("* supply and temperature") + 1
    rows[at:at] = since_lock_sources(waves, 0.5 * vdd0)
    return "\n".join(rows) + "\n"


def with_cost(text):
    """Return a deck that prints its analysis time in CPU seconds before its control block ends."""
    rows = text.splitlines()
    ends = [k for k, row in enumerate(rows) if row.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise ValueError(f"the deck has {len(ends)} .endc lines, not one")
    rows.insert(ends[0], "rusage time")
    return "\n".join(rows) + "\n"


def analysis_seconds(log):
    """Return the CPU seconds of the analysis that an ngspice log reports."""
    found = re.findall(r"^Total analysis time \(seconds\) = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the ngspice log reports the analysis time {len(found)} times, not once")
    try:
        seconds = float(found[0])
    except ValueError:
        raise ValueError(f"unreadable analysis time {found[0]!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise ValueError(f"unreadable analysis time {found[0]!r}")
    return seconds


def execute(job, built, folder):
    """Run one Run in its own folder and keep its result and CPU time, or the reason it failed."""
    osdi, library = built
    try:
        if job.after_lock:
            text = after_lock_deck(job.scenario, job.after_lock, built, job.name)
            moved = f", {', '.join(job.after_lock)} from LOCK"
        else:
            text = deck.deck_text(job.scenario, osdi, library, job.name)
            moved = ""
        print(f"model: running {job.name} ({job.scenario.stop * 1e6:.2f} us at most{moved}) in {folder / job.name}",
              file=sys.stderr)
        start = clock.monotonic()
        log = spice.run(with_cost(text), folder / job.name, job.name)
        job.cpu_s = analysis_seconds(log)
        job.result = deck.Result(folder / job.name, job.name, job.scenario, clock.monotonic() - start)
    except (spice.SimulationError, ValueError, OSError) as problem:
        job.error = str(problem)
    return job


def expected_cost(job):
    """Return a run's simulated time, weighted up for the shorter time step."""
    return job.scenario.stop * (1.0 if job.scenario.max_step >= LONG_STEP else 1.35)


def execute_all(jobs, built, folder, first=(), then=None, workers=spice.DECKS_AT_ONCE):
    """Run the jobs two at a time, those named in FIRST and then the longest first, so no long
    run is left alone at the end. THEN(job) runs in the thread that ran the job and may run
    more decks there."""
    import heapq
    import threading

    waiting = [(job.name not in first, -expected_cost(job), k, job) for k, job in enumerate(jobs)]
    heapq.heapify(waiting)
    problems = []
    taking = threading.Lock()

    def worker():
        while True:
            with taking:
                if not waiting:
                    return
                job = heapq.heappop(waiting)[-1]
            try:
                execute(job, built, folder)
                if then is not None:
                    then(job)
            except Exception as problem:
                problems.append(problem)

    threads = [threading.Thread(target=worker) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if problems:
        raise problems[0]
    return jobs


# measurements on a run

def changes(result, nets, start=0.0):
    """Return the times after START at which any of NETS changes."""
    times = np.unique(np.concatenate([result.nets[net][0] for net in nets]))
    return times[times > start]


def band_changes(result, start=0.0):
    """Return (time, band before, band after) for every change of the band after START."""
    nets = [f"BANDB{k}" for k in range(card.BANDS - 1)]
    found = []
    for t in changes(result, nets, start):
        before, after = result.band(t - 1e-12), result.band(t + 1e-12)
        if before != after:
            found.append((float(t), int(before), int(after)))
    return found


def unknowns(result, start=0.0):
    """Return the recorded nets that are unknown at START or at some time after it."""
    bad = []
    for net, (times, values) in result.nets.items():
        index = max(np.searchsorted(times, start, side="right") - 1, 0)
        if np.any(values[index:] < 0):
            bad.append(net)
    return bad


def rises(result, net, start=0.0, stop=math.inf):
    times = result.edges(net)
    return times[(times > start) & (times <= stop)]


def falls(result, net, start=0.0, stop=math.inf):
    times, values = result.nets[net]
    previous = np.r_[values[:1], values[:-1]]
    fallen = times[(values == 0) & (previous == 1)]
    return fallen[(fallen > start) & (fallen <= stop)]


def worst_error(result, start, stop):
    """Return the largest phase error magnitude between START and STOP (inf if none paired)."""
    t, error = result.phase_errors(start)
    inside = t <= stop
    if not np.any(inside):
        return math.inf
    return float(np.max(np.abs(error[inside])))


def cycle_slips(result, start, stop):
    """Return how many times the phase error wraps between START and STOP: a jump of over half a
    REF period between neighbouring paired edges means DIV gained or lost a cycle."""
    t, error = result.phase_errors(start)
    error = error[t <= stop]
    if error.size < 2:
        raise ValueError("fewer than two paired edges to look for cycle slips")
    return int(np.count_nonzero(np.abs(np.diff(error)) > 0.5 * result.scenario.reference.period))


def frequency_error(result, start, stop, target):
    """Return the ring's mean frequency between START and STOP as a fraction off TARGET."""
    return deck.frequency_of(result, start, stop) / target - 1


def loaded_entry(result, hop):
    """Return the band and fine code that a hop at HOP loaded, read just before its release."""
    release = rises(result, "RSTB", hop)
    if release.size == 0:
        raise ValueError(f"the divider was not released after the hop at {hop * 1e6:.2f} us")
    at = release[0] - 0.25 * T_REF
    return int(result.band(at)), int(result.fine(at))


def in_lock(result):
    """Return when a ramp or wobble started, IN_LOCK after LOCK first rose, or never."""
    lock = result.lock_time()
    return math.inf if lock is None else lock + IN_LOCK


def cycle_frequency_errors(result, start, stop, target):
    """Return the start of each whole REF cycle between START and STOP and the ring's frequency
    over that cycle, from the saved phase, as a fraction off TARGET."""
    if "v(PH)" not in result.waves or "time" not in result.waves:
        raise ValueError("the run saved no ring phase")
    t, ph = result.waves["time"], result.waves["v(PH)"]
    if t.size < 2 or not np.all(np.isfinite(ph)) or np.any(np.diff(t) < 0):
        raise ValueError("the saved ring phase is garbled")
    if np.any(np.diff(ph) < 0):
        raise ValueError("the ring's phase goes back")
    ref = result.edges("REF")
    ref = ref[(ref >= start) & (ref <= stop)]
    if ref.size < 2:
        raise ValueError("fewer than two REF edges in the window")
    if ref[0] < t[0] or ref[-1] > t[-1]:
        raise ValueError("the window lies outside the saved phase")
    phase = np.interp(ref, t, ph)
    return ref[:-1], np.diff(phase) / np.diff(ref) / target - 1


def largest(values):
    """Return the value of the largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick from")
    return float(values[np.argmax(np.abs(values))])


def back_inside(result, start, limit):
    """Return how long after START the phase error came back inside LIMIT for good: 0 if it
    never left, inf if it is outside at the last edge. A REF edge with no DIV edge within half
    a period counts as outside."""
    t, error = result.phase_errors(start, unpaired=math.inf)
    if t.size < 2:
        raise ValueError("fewer than two REF edges to judge the phase error on")
    outside = np.flatnonzero(np.abs(error) > limit)
    if outside.size == 0:
        return 0.0
    if outside[-1] == t.size - 1:
        return math.inf
    return float(t[outside[-1] + 1] - start)


def unwrapped_errors(result, start):
    """Return the paired phase errors after START with every cycle slip added back, so a phase
    error beyond half a REF period reads at its size."""
    t, error = result.phase_errors(start)
    period = result.scenario.reference.period
    turns = np.r_[0.0, np.cumsum(np.round(np.diff(error) / period))]
    return t, error - period * turns


def lock_low_after(result, time):
    """Return the first time at or after TIME at which LOCK is low, or inf."""
    if result.level("LOCK", time) == 0:
        return float(time)
    fallen = falls(result, "LOCK", time)
    return float(fallen[0]) if fallen.size else math.inf


def quarter_period_losses(result, start, allowance):
    """Return (first edge, last edge, delay to LOCK low, edges with LOCK high later than
    ALLOWANCE) for every stretch after START in which the phase error is beyond a quarter of the
    reference period; a REF edge with no DIV edge within half a period counts as beyond."""
    period = result.scenario.reference.period
    t, error = result.phase_errors(start, unpaired=math.inf)
    if t.size < 2:
        raise ValueError("fewer than two REF edges to judge the phase error on")
    beyond = np.abs(error) > 0.25 * period
    found, k = [], 0
    while k < t.size:
        if not beyond[k]:
            k += 1
            continue
        last = k
        while last + 1 < t.size and beyond[last + 1]:
            last += 1
        times = t[k:last + 1]
        held = (result.level("LOCK", times) == 1) & (times - times[0] > allowance)
        found.append((float(times[0]), float(times[-1]), lock_low_after(result, times[0]) - times[0],
                      int(np.count_nonzero(held))))
        k = last + 1
    return found


def release_to_lock(result, hops):
    """Return, for each (time, N) hop, the time from the divider's release to LOCK's rise: None
    where LOCK did not rise before the next hop, nan where the divider was not released."""
    delays = []
    ends = [t for t, _ in hops[1:]] + [result.end]
    for (at, _), end in zip(hops, ends):
        release = rises(result, "RSTB", at, end)
        if release.size == 0:
            delays.append(math.nan)
            continue
        lock = rises(result, "LOCK", release[0], end)
        delays.append(float(lock[0] - release[0]) if lock.size else None)
    return delays


def delays_text(delays):
    return ", ".join("none" if d is None else "no release" if math.isnan(d) else f"{d * 1e6:.2f}" for d in delays)


def read_data(result, time):
    """Return the register read data at TIME; an unknown bit fails."""
    bits = [int(result.level(net, time)) for net in READ_DATA]
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"RDATA is unknown at {time * 1e6:.3f} us")
    return sum(bit << k for k, bit in enumerate(bits))


def stored_entry(code, flags):
    """Return (valid, band, accumulator in fine codes, ip) from ENTRY_CODE and ENTRY_FLAGS."""
    for word in (code, flags):
        if not 0 <= word <= 0xFFFF:
            raise ValueError(f"{word} is not a 16-bit register value")
    fraction = flags & (2 ** cosim.FRACTION_BITS - 1)
    accumulator = (code & card.FINE_FULL) + fraction / 2 ** cosim.FRACTION_BITS
    return bool(flags >> 15), code >> 12, accumulator, (flags >> 8) & 0x3F


def access_edge(scenario, time):
    """Return the REF edge on which the deck places a register access asked for at TIME."""
    edges = scenario.reference.rising_edges(time + 2 * scenario.reference.period)
    return float(edges[np.searchsorted(edges, time)])


def supply_at(scenario, time, default):
    """Return VDD at TIME from a scenario's constant or waveform."""
    if scenario.vdd is None:
        return default
    if isinstance(scenario.vdd, (int, float)):
        return float(scenario.vdd)
    points = sorted(scenario.vdd)
    return float(np.interp(time, [t for t, _ in points], [v for _, v in points]))


def edge_after(scenario, time, count=0):
    """Return the REF rising edge COUNT edges after the first at or after TIME, within a picosecond."""
    period = scenario.reference.period
    edges = scenario.reference.rising_edges(time + (count + 2) * period)
    return float(edges[np.searchsorted(edges, time - 1e-12) + count])


def entry_reads(scenario, start, indices):
    """Return register accesses that read the entries of N in INDICES from the first REF edge at or
    after START, two edges an entry, and the edge on which each ENTRY_CODE read is taken."""
    period = scenario.reference.period
    accesses, taken = [], {}
    for k, n in enumerate(indices):
        select, code = edge_after(scenario, start, 2 * k), edge_after(scenario, start, 2 * k + 1)
        accesses += [(select - 0.25 * period, *cosim.read_index(n)[0]),
                     (code - 0.25 * period, cosim.REGISTERS["ENTRY_CODE"], None)]
        taken[n] = code
    return accesses, taken


def read_entries(result, taken):
    """Return N -> (band, fine) from the ENTRY_CODE reads taken on the given edges."""
    entries = {}
    for n, at in taken.items():
        code = read_data(result, at + 0.5 * result.scenario.reference.period)
        entries[n] = (code >> 12, code & card.FINE_FULL)
    return entries


def code_move(before, after):
    """Return how far an entry moved, in fine codes at the nominal band step."""
    return (after[0] - before[0]) * spice.BAND_STEP_CODES + after[1] - before[1]


def check_supply(points):
    """Raise unless every point of a VDD waveform lies in the supply range."""
    outside = [v for _, v in points if not SUPPLY[0] <= v <= SUPPLY[1]]
    if outside:
        raise ValueError(f"VDD {outside[0]:.3f} V lies outside {SUPPLY[0]} to {SUPPLY[1]} V")
    return points


def outcome(ok, text):
    return bool(ok), text


# checks shared by the cases

def check_acsc(result, start=0.0):
    """Every band change after START comes with ACSC_RST high over the next eight REF cycles."""
    period = result.scenario.reference.period
    missed = [(t, a, b) for t, a, b in band_changes(result, start)
              if not (result.level("ACSC_RST", t + 0.5 * period) == 1
                      and result.level("ACSC_RST", t + 8 * period) == 1)]
    return missed, len(band_changes(result, start))


def check_cold_start(result, n, target):
    enable = result.enable_time()
    lock = result.lock_time()
    if lock is None:
        return outcome(False, "LOCK never rose")
    clock_on = rises(result, "CLK_EN")
    notes = [f"LOCK {1e6 * (lock - enable):.2f} us after the enable"]
    ok = lock - enable <= COLD_START_TIME
    if clock_on.size != 1 or falls(result, "CLK_EN").size:
        ok = False
        notes.append("CLK_EN did not rise exactly once and stay high")
    else:
        corrector_on = rises(result, "DCC_EN")
        settled = corrector_on[0] + SETTLE_CYCLES * result.scenario.reference.period if corrector_on.size else math.inf
        if not settled <= clock_on[0] <= lock:
            ok = False
            notes.append(f"CLK_EN rose at {1e6 * (clock_on[0] - enable):.2f} us, "
                         f"{SETTLE_CYCLES} cycles after DCC_EN is {1e6 * (settled - enable):.2f} us")
    if rises(result, "CAL_FAIL").size:
        ok = False
        notes.append("CAL_FAIL rose")
    stop = result.end
    error = worst_error(result, stop - 20 * T_REF, stop)
    offset = frequency_error(result, lock, stop, target)
    notes.append(f"last 20 cycles {error * 1e12:.0f} ps, frequency {offset * 100:+.3f} %")
    ok = ok and error <= LOCK_ERROR and abs(offset) < 1e-3
    return outcome(ok, ", ".join(notes))


def check_hops(result, hops, settle=RELOCK_TIME, lock_held=None):
    """Each (time, N) hop relocks: the phase error stays inside the limit from SETTLE after it to
    the next hop, LOCK falls at it, CLK_EN stays high and no calibration fails. The time from each
    release to LOCK is printed."""
    ok, notes, worst = True, [], 0.0
    ends = [t for t, _ in hops[1:]] + [result.end]
    for (at, n), end in zip(hops, ends):
        error = worst_error(result, at + settle, end)
        worst = max(worst, error)
        if error > LOCK_ERROR:
            ok = False
            notes.append(f"hop to {n} at {at * 1e6:.2f} us: {error * 1e12:.0f} ps after {settle * 1e6:.1f} us")
        if result.level("LOCK", at + 4 * T_REF) != 0:
            ok = False
            notes.append(f"LOCK held through the hop to {n}")
        divp = sum(int(result.level(f"DIVP{k}", end - T_REF)) << k for k in range(3))
        if divp != n - 8:
            ok = False
            notes.append(f"DIVP reads {divp + 8} after the hop to {n}")
    if falls(result, "CLK_EN", hops[0][0]).size:
        ok = False
        notes.append("CLK_EN fell")
    if rises(result, "CAL_FAIL").size:
        ok = False
        notes.append("CAL_FAIL rose")
    notes.append(f"worst {worst * 1e12:.0f} ps from {settle * 1e6:.1f} us after each hop")
    notes.append(f"LOCK {delays_text(release_to_lock(result, hops))} us after each release")
    return outcome(ok, "; ".join(notes))


def check_parked(result, n):
    """A reference outside every band: CAL_FAIL, no LOCK, and nothing moves after it."""
    failed = rises(result, "CAL_FAIL")
    if failed.size != 1:
        return outcome(False, f"CAL_FAIL rose {failed.size} times")
    at = failed[0]
    moved = changes(result, [f"BANDB{k}" for k in range(15)] + [f"FINEB{k}" for k in range(12)]
                    + ["RSTB", "ACSC_RST", "LOCK"], at + 2 * T_REF)
    ok = rises(result, "LOCK").size == 0 and moved.size == 0 and result.end - at > 2e-6
    return outcome(ok, f"CAL_FAIL {1e6 * (at - result.enable_time()):.2f} us after the enable, "
                       f"band {result.band(at)}, fine {result.fine(at)}, {moved.size} changes after it")


# the cases

class Bench:
    """Builds the runs from the card and judges them."""

    def __init__(self, card_path):
        self.card = str(card_path)
        self.p = card.read_card(card_path)
        self.vdd = self.p["vdd0"]
        self.temp = self.p["temp0"]

        # P-path codes for g = 0.3 on this card, written as a user would after characterisation
        self.ip = {n: card.ip_for(self.p, n, *self.codes(n)) for n in range(8, 16)}

    def codes(self, n, vdd=None, temp=None, f_ref=deck.F_REF):
        """Return N's band and fine code at a supply, temperature and reference."""
        return card.codes_for(self.p, n * f_ref, vdd, temp)

    def frequency(self, band, fine, vdd=None, temp=None):
        return card.operating_point(self.p, card.conductance_between(self.p, band, fine), vdd, temp)[1]

    def vddi(self, band, fine, vdd=None, temp=None):
        return card.operating_point(self.p, card.conductance_between(self.p, band, fine), vdd, temp)[0]

    def scenario(self, stop, n, preload=(), step=STEP, f_ref=deck.F_REF, **extra):
        """Return a scenario that starts at N, from the table where N is preloaded."""
        entries = {m: self.codes(m, extra.get("vdd0"), extra.get("temp0"), f_ref) for m in preload}
        vdd0, temp0 = extra.pop("vdd0", None), extra.pop("temp0", None)
        if n in entries:
            vddi0 = self.vddi(*entries[n], vdd0, temp0)
            extra.setdefault("start_times", (1, SETTLE_CYCLES))
        else:
            vddi0 = self.p["v0"]
        extra.setdefault("reference", deck.Reference(period=1 / f_ref))
        extra.setdefault("ip", self.ip)
        extra.setdefault("record", RECORDED)
        return deck.Scenario(card=self.card, stop=stop, n=n, preload=entries, max_step=step,
                             vddi0=vddi0, **extra)

    def runs(self):
        """Return every run with its cases, except the second pass of the hop after a step."""
        runs = []

        # cold start with the search at both ends of the range
        for n in (15, 8):
            scenario = self.scenario(27e-6, n, stop_after_lock=1.5e-6)
            runs.append(Run(f"cold_n{n}", scenario, [
                (f"cold_start_n{n}", lambda r, n=n: check_cold_start(r, n, n * deck.F_REF))]))

        # hop 8 -> 15 -> 8 from the table: N = 8 from its preload, both hops after LOCK
        scenario = self.scenario(25e-6, 8, preload=(8, 15),
                                 requests=[(10e-6, 15), (19e-6, 8)])
        runs.append(Run("hop_table", scenario, [
            ("hop_8_15_8_table", lambda r: self.check_hop_table(r, [(10e-6, 15), (19e-6, 8)]))]))

        # every neighbouring hop, then N written outside 8..15
        order = list(range(9, 16)) + list(range(14, 7, -1))
        hops = [(4e-6 + 2.5e-6 * k, n) for k, n in enumerate(order)]
        last = hops[-1][0] + 2.5e-6
        accesses = self.refusals(last)
        writes = [(at, address, data) for at, _, address, data, _ in accesses]
        scenario = self.scenario(last + 3e-6, 8, preload=range(8, 16),
                                 requests=hops, writes=writes, record=RECORDED + READ_DATA)
        runs.append(Run("neighbours", scenario, [
            ("neighbouring_hops", lambda r: check_hops(r, hops)),
            ("n_outside_range", lambda r: self.check_refused(r, last, accesses))]))

        # loss of lock: REF stops for six periods, then recovery
        scenario = self.scenario(26e-6, 12, preload=(12,),
                                 reference=deck.Reference(steps=[(11e-6, 6 * T_REF)]))
        runs.append(Run("loss", scenario, [("loss_of_lock_and_recovery", lambda r: self.check_loss(r, 11e-6))]))

        # references below the lowest band and above the highest
        below = 0.97 * self.frequency(0, 0) / 8
        above = 1.03 * self.frequency(15, card.FINE_FULL) / 15
        for name, n, f_ref in (("below", 8, below), ("above", 15, above)):
            scenario = self.scenario(480 / f_ref, n, f_ref=f_ref, step=LONG_STEP, start_times=(1, SETTLE_CYCLES))
            runs.append(Run(name, scenario, [(f"reference_{name}_every_band", lambda r, n=n: check_parked(r, n))]))

        # the ideal fine position on a code boundary
        band, fine = self.codes(12)
        boundary = math.floor(fine) + 0.5
        f_ref = self.frequency(band, boundary) / 12
        scenario = self.scenario(16e-6, 12, f_ref=f_ref, preload=(12,))
        scenario.preload[12] = (band, boundary - 40)
        runs.append(Run("boundary", scenario, [
            ("fine_on_code_boundary", lambda r, b=band, x=boundary: self.check_boundary(r, b, x))]))

        # targets in the upper and lower part of a band at both ends of the range
        for n in (8, 15):
            band, _ = self.codes(n)
            for part, fine in (("upper", 3500.0), ("lower", 600.0)):
                f_ref = self.frequency(band, fine) / n
                scenario = self.scenario(30e-6, n, f_ref=f_ref, stop_after_lock=1e-6)
                runs.append(Run(f"{part}_n{n}", scenario, [
                    (f"band_{part}_part_n{n}",
                     lambda r, n=n, f=f_ref: check_cold_start(r, n, n * f))]))

        # a wrong stored code: about 1 % fast
        band, fine = self.codes(15)
        scenario = self.scenario(22e-6, 15, preload=(15,))
        scenario.preload[15] = (band, fine + 0.01 * self.frequency(band, fine) / self.code_slope(band, fine))
        runs.append(Run("wrong_code", scenario, [("wrong_stored_code", self.check_wrong_code)]))

        # N = 8 from its preload up to LOCK, for the relock after a supply and temperature move
        runs.append(Run("drift_lock", self.scenario(20e-6, 8, preload=(8, 15), stop_after_lock=0.0), []))

        # supply and temperature ramps with LOCK held, as fast as the acquisition gear can follow,
        # from IN_LOCK after LOCK rises
        for n in (8, 15):
            ramp = dict(VDD=[(IN_LOCK, 1.26), (IN_LOCK + 60e-6, 1.14)],
                        TEMP=[(IN_LOCK, -40.0), (IN_LOCK + 60e-6, 125.0)])
            scenario = self.scenario(95e-6, n, preload=(n,), step=LONG_STEP, vdd0=1.26, temp0=-40.0,
                                     vdd=1.26, temp=-40.0, stop_after_lock=IN_LOCK + 62e-6)
            runs.append(Run(f"ramp_n{n}", scenario, [
                (f"supply_temperature_ramp_n{n}", lambda r: self.check_held(r, in_lock(r)))], ramp))

        # +-5 mV at 10 kHz about a band boundary: one band step for the one crossing
        band, _ = self.codes(15)
        swing = self.codes_per_volt(15, band) * 0.005
        f_ref = self.frequency(band, THRESHOLD_CODES + 0.5 * swing) / 15
        wobble = [(IN_LOCK, self.vdd)] + [
            (IN_LOCK + t, self.vdd + 0.005 * math.sin(2 * math.pi * 1e4 * t)) for t in np.arange(0.5e-6, 50.01e-6, 0.5e-6)]
        scenario = self.scenario(85e-6, 15, f_ref=f_ref, preload=(15,), step=LONG_STEP, vdd=self.vdd,
                                 stop_after_lock=IN_LOCK + 50e-6)
        scenario.preload[15] = (band, THRESHOLD_CODES + 0.5 * swing)
        runs.append(Run("wobble", scenario, [
            ("supply_wobble_band_boundary", lambda r: self.check_wobble(r, in_lock(r)))], dict(VDD=wobble)))

        # tracking steps on a supply ramp: N = 8 up out of band 0, N = 15 down out of band 5,
        # then N = 15 again with the band step written a sixteenth of a band long
        for n, band, side in ((8, 0, 1), (15, 5, -1)):
            runs.append(self.tracking_run(f"track_n{n}", n, band, side, [
                (f"tracking_step_n{n}", lambda r, n=n: self.check_tracking(r, n, in_lock(r)))]))
        long_step = int(round(spice.BAND_STEP_CODES * 17 / 16))
        runs.append(self.tracking_run("track_long_step", 15, 5, -1, [
            ("tracking_step_sixteenth_off", lambda r: self.check_tracking(r, 15, in_lock(r), strict=False))],
            writes=[(2e-6, address, data) for address, data in cosim.band_step(long_step)]))

        # a 50 mV supply step in lock at N = 15
        jump = check_supply([(IN_LOCK, self.vdd), (IN_LOCK + 5e-9, self.vdd + 0.05)])
        scenario = self.scenario(40e-6, 15, preload=(15,), vdd=self.vdd, stop_after_lock=IN_LOCK + 16e-6)
        runs.append(Run("supply_step", scenario, [
            ("loss_of_lock_on_supply_step", lambda r: self.check_supply_step(r, in_lock(r)))], dict(VDD=jump)))

        # locked in the lowest and the highest band, off the replica boundaries, with ip(N) for
        # g = 0.3 at that code and reference
        for name, n, band, fine in (("lowest_band", 8, 0, 1299.6), ("highest_band", 15, 15, 2700.4)):
            f_ref = self.frequency(band, fine) / n
            ip = dict(self.ip)
            ip[n] = card.ip_for(self.p, n, band, fine, 0.3 * f_ref / deck.F_REF)
            scenario = self.scenario(45e-6, n, f_ref=f_ref, preload=(n,), step=LONG_STEP, ip=ip,
                                     stop_after_lock=QUIET_TIME)
            scenario.preload[n] = (band, fine)
            runs.append(Run(name, scenario, [
                (f"limit_cycle_band{band}_n{n}", lambda r, b=band: self.check_quiet_lock(r, b))]))

        # a lock point BOUNDARY_APPROACH codes above a multiple of 256, entered from 40 codes above
        # it, then a slow supply rise that takes the code as far below it: the replica's held
        # copy must not follow the code across the boundary
        band, _ = self.codes(15)
        boundary = REPLICA_SPAN * 8
        static = boundary + BOUNDARY_APPROACH - self.lock_offset(15, band, boundary)
        f_ref = self.frequency(band, static) / 15
        rise = 2 * BOUNDARY_APPROACH / abs(self.code_shift(band, static))
        ramp = check_supply([(IN_LOCK, self.vdd), (IN_LOCK + BOUNDARY_RAMP, self.vdd + rise)])
        scenario = self.scenario(50e-6, 15, f_ref=f_ref, preload=(15,), step=LONG_STEP, vdd=self.vdd,
                                 stop_after_lock=IN_LOCK + BOUNDARY_RAMP + 2e-6)
        scenario.preload[15] = (band, boundary + 40)
        runs.append(Run("replica_boundary", scenario, [
            ("limit_cycle_replica_boundary_n15",
             lambda r, b=band, x=boundary: self.check_replica_boundary(r, b, x))], dict(VDD=ramp)))

        # hops between 8 and 15 every 4 us with VDD 20 mV up during the second stay at 8,
        # then both entries read back
        swaps = [(6e-6 + 4e-6 * k, n) for k, n in enumerate([15, 8] * 4)]
        moved = swaps[1][0] + 2.5e-6
        supply = check_supply([(0.0, self.vdd), (moved - 1e-6, self.vdd), (moved, self.vdd + 0.02)])
        reads, writes = [], []
        read_at = swaps[-1][0] + 2.5e-6
        for n in (8, 15):
            reads.append((n, read_at + 4 * T_REF, read_at + 8 * T_REF))
            writes += [(read_at, *cosim.read_index(n)[0]),
                       (read_at + 4 * T_REF, cosim.REGISTERS["ENTRY_CODE"], None),
                       (read_at + 8 * T_REF, cosim.REGISTERS["ENTRY_FLAGS"], None)]
            read_at += 12 * T_REF
        scenario = self.scenario(read_at, 8, preload=(8, 15), step=LONG_STEP, requests=swaps, writes=writes,
                                 vdd=supply, record=RECORDED + READ_DATA)
        runs.append(Run("close_hops", scenario, [
            ("close_hops_supply_move",
             lambda r, h=swaps, m=moved, x=reads: self.check_close_hops(r, h, m, x))]))

        # reset in the middle of a hop, then a start from a fresh preload
        release = 8e-6 + 8 * T_REF
        restart = [(release + (4 + 2 * k) * T_REF, a, d) for k, (a, d) in enumerate(
            cosim.preload(15, *self.entry(15)) + cosim.start_times(1, SETTLE_CYCLES) + cosim.request(15)
            + cosim.control())]
        scenario = self.scenario(22e-6, 8, preload=(8, 15), step=LONG_STEP, requests=[(8e-6, 15)],
                                 writes=restart, resets=[(8e-6 + 4 * T_REF, release)])
        runs.append(Run("reset_hop", scenario, [
            ("reset_mid_hop", lambda r: self.check_reset(r, 8e-6 + 4 * T_REF, release, restart[-1][0]))]))

        # a second hop request one and two REF cycles after the first
        runs += [self.hop_inside_hop_run(apart) for apart in (1, 2)]

        # three relocks at N = 15 from an entry below the band's lower threshold, each railing
        # once, with a hop to N = 8 between them; the settle field at its largest
        runs.append(self.rail_hops_run())

        # a BAND_STEP write in lock, then a hop to a stored N
        band_step_at, hop_at = 3.5e-6, 4e-6
        writes = [(band_step_at, address, data) for address, data in cosim.band_step(WRITTEN_STEP)]
        scenario = self.scenario(hop_at + 1.1e-6, 15, preload=(8, 15), step=LONG_STEP, writes=writes,
                                 requests=[(hop_at, 8)])
        runs.append(Run("band_step_write", scenario, [
            ("band_step_write_in_lock", lambda r: self.check_band_step_write(r, band_step_at, hop_at, 8))]))

        # a tracking step that lands next to a multiple of 256 codes
        inside = REPLICA_ABOVE - self.lock_offset(15, 5, THRESHOLD_CODES)
        rate = REPLICA_SWING / abs(self.code_shift(5, THRESHOLD_CODES)) / REPLICA_RAMP
        writes = cosim.band_step(REPLICA_STEP) + cosim.acsc_reset(REPLICA_RESET)
        made = self.tracking_run("replica_step", 15, 5, -1, [
            ("replica_copy_after_acsc_reset", lambda r: self.check_replica_step(r, in_lock(r)))],
            writes=[(at, *access) for at, access in zip((2e-6, 4.2e-6), writes)],
            inside=inside, beyond=REPLICA_SWING - inside, rate=rate, after=0.5e-6)
        made.scenario.preload[15] = (5, THRESHOLD_CODES + REPLICA_ABOVE)
        runs.append(made)
        return runs

    def hop_inside_hop_run(self, apart):
        """N = 9 locks from its preload and writes its entry, N = 8 locks, VDD and the temperature
        rise by HOP_DRIFT, then N = 10 and N = 9 are asked for APART REF cycles apart. The table is read before the
        hop, after the mover's pass and after N = 9 has locked."""
        first_hop, drift_at, stored = 4.8e-6, 8.5e-6, (8, 9, 10, 15)
        hop_at = drift_at + DRIFT_TIME + 0.5e-6
        supply = check_supply([(0.0, self.vdd), (drift_at, self.vdd), (drift_at + DRIFT_TIME, self.vdd + HOP_DRIFT[0])])
        warming = [(0.0, self.temp), (drift_at, self.temp), (drift_at + DRIFT_TIME, self.temp + HOP_DRIFT[1])]
        scenario = self.scenario(hop_at + 3.7e-6, 9, preload=stored, step=LONG_STEP, vdd=supply, temp=warming,
                                 record=RECORDED + READ_DATA)
        hop = edge_after(scenario, hop_at)
        period = scenario.reference.period
        scenario.requests = [(first_hop, 8), (hop - 0.25 * period, 10), (hop + (apart - 0.25) * period, 9)]
        reads = {}
        for label, start in (("before", hop - 10 * period), ("hop", hop + 16 * period), ("lock", hop + 3.4e-6)):
            accesses, reads[label] = entry_reads(scenario, start, stored)
            scenario.writes += accesses
        return Run(f"hop_in_hop_{apart}", scenario, [
            (f"hop_inside_hop_{apart}_cycle{'s' if apart > 1 else ''}",
             lambda r: self.check_hop_inside_hop(r, drift_at, hop, 9, reads))])

    def rail_hops_run(self):
        """N = 15 starts from an entry 60 codes above band 5's bottom, where the code lies in band 4,
        and hops to N = 8 and back twice before any LOCK, with START_TIMES' settle field at its
        largest."""
        band, _ = self.codes(15)
        hops = [(3.2e-6, 8), (4.0e-6, 15), (6.4e-6, 8), (7.2e-6, 15)]
        scenario = self.scenario(9.8e-6, 15, preload=(8, 15), step=LONG_STEP, requests=hops,
                                 start_times=(1, LARGEST_SETTLE))
        scenario.preload[15] = (band + 1, THRESHOLD_CODES - 60.0)
        return Run("rail_hops", scenario, [
            ("close_hops_each_railing_once", lambda r: self.check_rail_hops(r, hops, band + 1)),
            ("largest_settle_time", self.check_largest_settle)])

    # helpers on the card

    def entry(self, n):
        band, fine = self.codes(n)
        return band, int(round(fine * 256))

    def code_slope(self, band, fine):
        """Return df/dcode in Hz at a code."""
        return self.frequency(band, fine + 1) - self.frequency(band, fine)

    def codes_per_volt(self, n, band):
        """Return how many fine codes the loop moves for a volt of VDD at N's code."""
        _, fine = self.codes(n)
        _, moved = card.codes_for(self.p, n * deck.F_REF, self.vdd + 0.001)
        return abs(moved - fine) / 0.001

    def code_shift(self, band, fine):
        """Return the fine codes a volt more VDD asks of the loop within BAND (negative)."""
        target = self.frequency(band, fine)
        return (card.fine_for(self.p, band, target, self.vdd + 0.001) - fine) / 0.001

    def entry_error(self, n, band, fine, f_ref, vdd=None, temp=None):
        """Return how far an entry's code runs the ring off N f_ref, as a fraction."""
        return self.frequency(band, fine, vdd, temp) / (n * f_ref) - 1

    def tracking_run(self, name, n, band, side, cases, writes=(), inside=40.0, beyond=20.0, rate=RAMP_RATE,
                     after=8e-6):
        """Return a run locked INSIDE codes inside BAND's upper (SIDE 1) or lower (SIDE -1)
        threshold, in which VDD ramps at RATE from IN_LOCK after LOCK until the code lies BEYOND
        codes beyond it, and which stops AFTER the ramp."""
        start = card.FINE_FULL - THRESHOLD_CODES - inside if side > 0 else THRESHOLD_CODES + inside
        f_ref = self.frequency(band, start) / n
        swing = side * (inside + beyond) / self.code_shift(band, start)
        ramp = abs(swing) / rate
        waves = dict(VDD=check_supply([(IN_LOCK, self.vdd), (IN_LOCK + ramp, self.vdd + swing)]))
        scenario = self.scenario(26e-6 + ramp, n, f_ref=f_ref, preload=(n,), vdd=self.vdd, writes=list(writes),
                                 stop_after_lock=IN_LOCK + ramp + after)
        scenario.preload[n] = (band, start)
        return Run(name, scenario, cases, waves)

    def refusals(self, start):
        """Return register accesses from START, four REF cycles apart, as (time, label, address,
        data, expected) with expected 'refused', 'accepted' or 'read' (data None)."""
        registers = cosim.REGISTERS
        good = ("N = 8", registers["N"], 8, "accepted")
        steps = [
            ("N = 5", registers["N"], 5, "refused"),
            ("N = 16", registers["N"], 16, "refused"),
            good,
            ("GEARS", registers["GEARS"], None, "read"),
            ("GEARS with hop above acquisition", *cosim.gears(4, 8, 4, 48)[0], "refused"),
            ("GEARS", registers["GEARS"], None, "read"),
            good,
            ("ACSC_RESET", registers["ACSC_RESET"], None, "read"),
            ("ACSC_RESET 0", *cosim.acsc_reset(0)[0], "refused"),
            ("ACSC_RESET", registers["ACSC_RESET"], None, "read"),
            good,
            ("READ_INDEX 7", *cosim.read_index(15)[0], "accepted"),
            ("IP", registers["IP"], None, "read"),
            ("IP with bit 6 set", registers["IP"], 7 << 8 | 1 << 6 | (self.ip[15] + 1) % 64, "refused"),
            ("IP", registers["IP"], None, "read"),
            good,
            ("STATUS", registers["STATUS"], 0xFFFF, "refused"),
            good,
        ]
        return [(start + 4 * k * T_REF, *step) for k, step in enumerate(steps)]

    # case checks

    def check_hop_table(self, result, hops):
        ok, text = check_hops(result, hops)
        # the entry N = 8 loads at the second hop is the code the loop held at the first
        first, second = hops[0][0], hops[1][0]
        held = result.fine(first - T_REF), result.band(first - T_REF)
        loaded = loaded_entry(result, second)[::-1]
        locked = result.level("LOCK", first - T_REF) == 1 and result.level("LOCK", second - T_REF) == 1
        same = loaded[1] == held[1] and abs(loaded[0] - held[0]) <= 8
        searched = result.ip(second + 8 * T_REF) == 0
        text += (f"; N = 8 held band {held[1]} fine {held[0]}, loaded band {loaded[1]} fine {loaded[0]}"
                 f"; LOCK before both hops {'yes' if locked else 'no'}")
        return outcome(ok and same and locked and not searched, text)

    def check_refused(self, result, at, accesses):
        """Every refused write raises REFUSED and leaves its register as it read before, every
        good write clears REFUSED, and no hop starts."""
        ok, notes, before = True, [], {}
        period = result.scenario.reference.period
        for time, label, address, data, expected in accesses:
            sample = access_edge(result.scenario, time) + 2 * period
            if expected == "read":
                value = read_data(result, sample)
                if address in before and before[address] != value:
                    ok = False
                    notes.append(f"{label} reads {value:#06x} after it, {before[address]:#06x} before")
                before[address] = value
                continue
            flag = int(result.level("REFUSED", sample))
            if flag != (expected == "refused"):
                ok = False
            notes.append(f"{label} {'refused' if flag == 1 else 'taken'}")
        hopped = falls(result, "RSTB", at - T_REF).size
        ok = ok and hopped == 0
        notes.append(f"divider held {hopped} times")
        return outcome(ok, "; ".join(notes))

    def check_tracking(self, result, n, start, strict=True):
        """One band step with LOCK held, the phase error inside LOCK_ERROR from TRACKING_SETTLE
        after it to the end; STRICT also fails a cycle slip."""
        lock = result.lock_time()
        if lock is None or lock > start:
            return outcome(False, f"LOCK not high when the ramp starts ({lock})")
        steps = band_changes(result, start)
        if not steps:
            return outcome(False, "no band step during the ramp")
        at, before, after = steps[0]
        period = result.scenario.reference.period
        if result.end < at + TRACKING_SETTLE + 20 * period:
            return outcome(False, f"the run ends {(result.end - at) * 1e6:.2f} us after the band step, "
                                  "too early to judge")
        jump = largest(cycle_frequency_errors(result, at - 2 * period, at + 6 * period, n / period)[1])
        back = back_inside(result, at, LOCK_ERROR)
        worst = worst_error(result, at, result.end)
        dropped = falls(result, "LOCK", lock).size
        slips = cycle_slips(result, start, result.end)
        ok = len(steps) == 1 and back <= TRACKING_SETTLE and dropped == 0 and (slips == 0 or not strict)
        moved = f"fine {result.fine(at - period)} -> {result.fine(at + 2 * period)}"
        return outcome(ok, f"band {before}->{after}, {moved}, {(at - start) * 1e6:.2f} us into the ramp, "
                           f"{len(steps)} band steps, "
                           f"worst single cycle {jump * 100:+.2f} % of N f_ref, phase error up to {worst * 1e12:.0f} ps "
                           f"after the step and inside {LOCK_ERROR * 1e12:.0f} ps from {back * 1e6:.2f} us after it, "
                           f"LOCK dropped {dropped} times, {slips} cycle slips")

    def check_supply_step(self, result, start):
        """LOCK low within LOSS_TIME whenever the phase error is past a quarter period, high
        again at the end with the last 20 cycles inside LOCK_ERROR, and no CAL_FAIL."""
        lock = result.lock_time()
        if lock is None or lock > start or result.end <= start:
            return outcome(False, f"LOCK not high when the step comes ({lock})")
        losses = quarter_period_losses(result, start, LOSS_TIME)
        late = [loss for loss in losses if loss[2] > LOSS_TIME or loss[3]]
        _, error = unwrapped_errors(result, start)
        peak = largest(error)
        fell, rose = falls(result, "LOCK", start), rises(result, "LOCK", start)
        again = rose[rose > fell[-1]] if fell.size else rose
        high = result.level("LOCK", result.end) == 1
        last = worst_error(result, result.end - 20 * T_REF, result.end)
        failed = rises(result, "CAL_FAIL").size
        ok = not late and high and (fell.size == 0 or again.size > 0) and last <= LOCK_ERROR and not failed

        notes = [f"peak phase error {peak * 1e9:+.2f} ns"]
        if losses:
            spans = ", ".join(f"{(first - start) * 1e6:.2f} to {(last - start) * 1e6:.2f}"
                              for first, last, _, _ in losses)
            notes.append(f"past a quarter period from {spans} us after the step, {len(late)} of {len(losses)} "
                         f"stretches without LOCK low within {LOSS_TIME * 1e6:.0f} us")
        else:
            notes.append("never past a quarter period")
        if fell.size:
            notes.append(f"LOCK fell at {', '.join(f'{(t - start) * 1e6:.2f}' for t in fell)} us and rose at "
                         f"{', '.join(f'{(t - start) * 1e6:.2f}' for t in rose) or 'no time'} us after the step")
        else:
            notes.append("LOCK never fell")
        notes.append(f"LOCK {'high' if high else 'low'} at the end, last 20 cycles {last * 1e12:.0f} ps"
                     + (", CAL_FAIL rose" if failed else ""))
        return outcome(ok, "; ".join(notes))

    def check_quiet_lock(self, result, band):
        """QUIET_TIME in lock in BAND with no band step and no drop of LOCK."""
        lock = result.lock_time()
        if lock is None:
            return outcome(False, "LOCK never rose")
        if result.end - lock < QUIET_TIME - 2 * result.scenario.reference.period:
            return outcome(False, f"the run ends {(result.end - lock) * 1e6:.2f} us after LOCK")
        held = int(result.band(lock))
        steps = band_changes(result, lock)
        dropped = falls(result, "LOCK", lock).size
        failed = rises(result, "CAL_FAIL").size
        fine = result.fine(rises(result, "REF", lock))
        _, error = result.phase_errors(lock)
        ok = held == band and not steps and dropped == 0 and not failed
        return outcome(ok, f"LOCK {(lock - result.enable_time()) * 1e6:.2f} us after the enable in band {held}, "
                           f"{len(steps)} band steps and LOCK dropped {dropped} times in the "
                           f"{(result.end - lock) * 1e6:.1f} us after it, fine {fine.min()}..{fine.max()}, "
                           f"phase error {error.min() * 1e12:.0f}..{error.max() * 1e12:.0f} ps"
                           + (", CAL_FAIL rose" if failed else ""))

    def check_replica_boundary(self, result, band, boundary):
        """A quiet lock in BAND whose fine code crosses BOUNDARY, moving no further than the ramp
        and NEAR_CODES, and whose replica copy holds still from LOCK to the end."""
        quiet = self.check_quiet_lock(result, band)
        lock = result.lock_time()
        if lock is None:
            return quiet
        fine = result.fine(rises(result, "REF", lock))
        copied = changes(result, card.REPLICA_PINS, lock)
        if not fine.min() < boundary <= fine.max():
            return outcome(False, f"{quiet[1]}: the code never crossed {boundary}, so the case judges nothing")
        span = int(fine.max()) - int(fine.min())
        ok = quiet[0] and span <= 2 * BOUNDARY_APPROACH + NEAR_CODES and copied.size == 0
        return outcome(ok, f"{quiet[1]}, the replica copy changed {copied.size} times after LOCK")

    def lock_offset(self, n, band, fine):
        """Return how many codes above its static code the loop at N locks near FINE. UP and DN
        both conduct for PFD_OVERLAP every cycle, and the net charge of the two pulses moves
        VDDI until the integral path balances it."""
        conductance = card.conductance_between(self.p, band, fine)
        vddi, f = card.operating_point(self.p, conductance)
        _, above = card.operating_point(self.p, card.conductance_between(self.p, band, fine + 1))
        charge = (card.pulse_charge(self.p, "up", self.ip[n], vddi, PFD_OVERLAP)
                  - card.pulse_charge(self.p, "dn", self.ip[n], vddi, PFD_OVERLAP))
        return -card.gain_per_amp(self.p, conductance) * charge * deck.F_REF / (above - f)

    def check_close_hops(self, result, hops, moved, reads):
        """Every entry loaded after the first hop that follows the supply move, and both entries
        read back at the end, within ENTRY_ERROR of N f_ref at the supply of that moment."""
        period = result.scenario.reference.period
        f_ref = 1 / period
        after = [k for k, (at, _) in enumerate(hops) if at > moved]
        if not after:
            return outcome(False, "no hop after the supply move")
        ok, loaded = True, []
        ends = [t for t, _ in hops[1:]] + [result.end]
        for k, ((at, n), end) in enumerate(zip(hops, ends)):
            judged = k > after[0]
            release = rises(result, "RSTB", at, end)
            if release.size == 0:
                ok = ok and not judged
                loaded.append(f"{n} no release" + ("" if judged else " (not judged)"))
                continue
            band, fine = loaded_entry(result, at)
            vdd = supply_at(result.scenario, release[0] - 0.25 * period, self.vdd)
            error = self.entry_error(n, band, fine, f_ref, vdd)
            if judged and abs(error) > ENTRY_ERROR:
                ok = False
            loaded.append(f"{n} {error * 100:+.2f}" + ("" if judged else " (not judged)"))
        stored = []
        for n, code_at, flags_at in reads:
            code = read_data(result, access_edge(result.scenario, code_at) + 2 * period)
            flags = read_data(result, access_edge(result.scenario, flags_at) + 2 * period)
            valid, band, fine, _ = stored_entry(code, flags)
            if not valid:
                ok = False
                stored.append(f"{n} invalid")
                continue
            error = self.entry_error(n, band, fine, f_ref, supply_at(result.scenario, result.end, self.vdd))
            ok = ok and abs(error) <= ENTRY_ERROR
            stored.append(f"{n} band {band} fine {fine:.1f} {error * 100:+.2f} %")
        failed = rises(result, "CAL_FAIL")
        return outcome(ok, f"entries loaded at each hop (%): {', '.join(loaded)}; read back at the end: "
                           f"{', '.join(stored)}; LOCK {delays_text(release_to_lock(result, hops))} us after each release"
                           + (f"; CAL_FAIL at {failed[0] * 1e6:.2f} us" if failed.size else ""))

    def check_loss(self, result, at):
        lock = result.lock_time()
        lost = falls(result, "LOCK", at)
        back = rises(result, "LOCK", at)
        if lock is None or lock > at or lost.size == 0 or back.size == 0:
            return outcome(False, f"LOCK first {lock}, lost {lost.size} times, regained {back.size} times after the step")
        error = worst_error(result, result.end - 20 * T_REF, result.end)
        failed = rises(result, "CAL_FAIL").size
        ok = lost[0] - at < 4 * 32 * T_REF and error <= LOCK_ERROR and not failed
        return outcome(ok, f"LOCK lost {1e6 * (lost[0] - at):.2f} us after the step, regained after "
                           f"{1e6 * (back[0] - at):.2f} us, last 20 cycles {error * 1e12:.0f} ps")

    def check_boundary(self, result, band, boundary):
        lock = result.lock_time()
        if lock is None:
            return outcome(False, "LOCK never rose")
        ref = result.edges("REF")
        ref = ref[ref > lock]
        fine = np.array([result.fine(t) for t in ref])
        bands = {int(result.band(t)) for t in ref}
        ok = bands == {band} and np.all(np.abs(fine - boundary) <= 8) and falls(result, "LOCK", lock).size == 0
        return outcome(ok, f"LOCK {1e6 * (lock - result.enable_time()):.2f} us after the start, fine "
                           f"{fine.min()}..{fine.max()} about {boundary}")

    def check_wrong_code(self, result):
        lock = result.lock_time()
        if lock is None:
            return outcome(False, "LOCK never rose")
        t, error = result.phase_errors(result.enable_time())
        locked = np.array([result.level("LOCK", x) for x in t]) == 1
        worst_locked = float(np.max(np.abs(error[locked]))) if np.any(locked) else math.inf
        early = float(np.max(np.abs(error[t < lock])))
        ok = worst_locked <= LOCK_ERROR
        return outcome(ok, f"phase error up to {early * 1e12:.0f} ps before LOCK, "
                           f"{worst_locked * 1e12:.0f} ps while LOCK is high, LOCK after {1e6 * (lock - result.enable_time()):.2f} us")

    def check_held(self, result, start):
        lock = result.lock_time()
        if lock is None or lock > start:
            return outcome(False, f"LOCK not high when the ramp starts ({lock})")
        dropped = falls(result, "LOCK", lock)
        steps = band_changes(result, start)
        error = worst_error(result, start, result.end)

        # LOCK held through the ramp must mean the loop held the phase, so no cycle slips either
        slips = cycle_slips(result, start, result.end)
        ok = dropped.size == 0 and slips == 0 and rises(result, "CAL_FAIL").size == 0
        return outcome(ok, f"LOCK dropped {dropped.size} times, {slips} cycle slips, {len(steps)} band steps, "
                           f"worst phase error {error * 1e12:.0f} ps during the ramp")

    def check_wobble(self, result, start):
        lock = result.lock_time()
        if lock is None or lock > start:
            return outcome(False, f"LOCK not high when the wobble starts ({lock})")
        steps = band_changes(result, start)
        dropped = falls(result, "LOCK", lock)
        ok = len(steps) == 1 and dropped.size == 0
        text = ", ".join(f"{b0}->{b1} at {1e6 * (t - start):.1f} us" for t, b0, b1 in steps) or "no band step"
        return outcome(ok, f"{len(steps)} band steps ({text}), LOCK dropped {dropped.size} times")

    def check_reset(self, result, low, high, enable):
        bad = unknowns(result, low)
        after = high + 2 * T_REF
        quiet = {net: result.level(net, after) for net in ("RSTB", "LOCK", "CAL_FAIL", "CLK_EN", "ACSC_RST")}
        reset_state = all(v == 0 for v in quiet.values()) and result.band(after) == 0 and result.fine(after) == 2048
        lock = rises(result, "LOCK", enable)
        ok = not bad and reset_state and lock.size > 0
        return outcome(ok, f"unknown nets {bad or 'none'}, outputs at reset after release "
                           f"{'yes' if reset_state else quiet}, LOCK again "
                           f"{f'{1e6 * (lock[0] - enable):.2f} us after the enable' if lock.size else 'never'}")

    def check_hop_inside_hop(self, result, drift_at, hop, second, reads):
        """The second N loads its entry as the mover left it, LOCK rises within RELOCK_TIME of its
        release, and no entry but the second N's moves at that LOCK by SECOND_MOVE of its move at
        the hop or more (SECOND_CODES at least)."""
        period = result.scenario.reference.period
        locked = result.level("LOCK", drift_at) == 1 and result.level("LOCK", hop - period) == 1
        if not locked:
            return outcome(False, "N = 8 was not locked from the supply move to the hop")
        release = rises(result, "RSTB", hop)
        if release.size != 1:
            return outcome(False, f"the divider was released {release.size} times after the hop")
        delay = release_to_lock(result, [(hop, second)])[0]
        entries = {label: read_entries(result, taken) for label, taken in reads.items()}
        loaded = loaded_entry(result, hop)
        ok = delay is not None and delay <= RELOCK_TIME and rises(result, "CAL_FAIL").size == 0 \
            and loaded == entries["hop"][second]
        moves = []
        for n in entries["before"]:
            at_hop = code_move(entries["before"][n], entries["hop"][n])
            at_lock = code_move(entries["hop"][n], entries["lock"][n])
            if n != second and abs(at_lock) > max(SECOND_CODES, SECOND_MOVE * abs(at_hop)):
                ok = False
            moves.append(f"{n} {at_hop:+d} then {at_lock:+d}")
        moved = entries["hop"][second]
        return outcome(ok, f"released {(release[0] - hop) / period:.0f} cycles after the first request with "
                           f"band {loaded[0]} fine {loaded[1]}, where the mover left N = {second} at band {moved[0]} "
                           f"fine {moved[1]}; LOCK {delays_text([delay])} us after the release; entry moves in codes at the hop "
                           f"and at the LOCK of N = {second}: {', '.join(moves)}")

    def check_rail_hops(self, result, hops, band):
        """Every stay at N = 15 rails once, from BAND to the band below, and CAL_FAIL never rises; the
        entry loads into BAND are left out."""
        starts = [result.enable_time()] + [t for t, n in hops if n == 15]
        ends = [t for t, n in hops if n == 8] + [result.end]
        steps = [band_changes(result, start) for start in starts]
        steps = [[step for step in found if step[0] <= end and step[2] != band] for found, end in zip(steps, ends)]
        failed = rises(result, "CAL_FAIL")
        ok = all(found == [(found[0][0], band, band - 1)] for found in steps if found) \
            and all(steps) and failed.size == 0
        text = "; ".join(f"stay {k + 1} at N = 15: " + (", ".join(f"{b0}->{b1} at {1e6 * t:.2f} us"
                                                             for t, b0, b1 in found) or "no band step")
                         for k, found in enumerate(steps))
        return outcome(ok, text + (f"; CAL_FAIL at {1e6 * failed[0]:.2f} us" if failed.size else "; no CAL_FAIL"))

    def check_largest_settle(self, result):
        """CLK_EN rises once, LARGEST_SETTLE to three cycles more after DCC_EN, and stays high."""
        period = result.scenario.reference.period
        corrector, clock_on = rises(result, "DCC_EN"), rises(result, "CLK_EN")
        if corrector.size != 1 or clock_on.size != 1:
            return outcome(False, f"DCC_EN rose {corrector.size} times and CLK_EN {clock_on.size} times")
        cycles = (clock_on[0] - corrector[0]) / period
        ok = LARGEST_SETTLE <= cycles <= LARGEST_SETTLE + 3 and falls(result, "CLK_EN").size == 0
        return outcome(ok, f"settle field {LARGEST_SETTLE}: CLK_EN rose {cycles:.1f} cycles after DCC_EN")

    def check_band_step_write(self, result, write_at, hop, n):
        """After a BAND_STEP write in lock the entry that a hop to N loads is within NEAR_CODES of
        its stored code."""
        if result.level("LOCK", write_at) != 1 or result.level("LOCK", hop) != 1:
            return outcome(False, "LOCK was not high from the BAND_STEP write to the hop")
        band, fine = self.codes(n)
        stored = (band, int(round(fine * 2 ** cosim.FRACTION_BITS)) >> cosim.FRACTION_BITS)
        loaded = loaded_entry(result, hop)
        moved = code_move(stored, loaded)
        return outcome(abs(moved) <= NEAR_CODES,
                       f"BAND_STEP {WRITTEN_STEP} written in band {result.band(write_at)}; N = {n} stored band "
                       f"{stored[0]} fine {stored[1]}, loaded band {loaded[0]} fine {loaded[1]}, moved {moved:+d} codes")

    def check_replica_step(self, result, start):
        """A tracking step that lands within LANDING_CODES of a multiple of 256, whose fine code
        leaves its 256-code span on the edge on which the ACSC reset falls, and no change of the
        replica copy after that fall."""
        lock = result.lock_time()
        if lock is None or lock > start:
            return outcome(False, f"LOCK not high when the ramp starts ({lock})")
        steps = band_changes(result, start)
        if len(steps) != 1:
            return outcome(False, f"{len(steps)} band steps during the ramp")
        at, before, after = steps[0]
        period = result.scenario.reference.period
        landing = int(result.fine(at + 0.5 * period))
        distance = landing - REPLICA_SPAN * round(landing / REPLICA_SPAN)
        released = falls(result, "ACSC_RST", at)
        if released.size == 0:
            return outcome(False, "the ACSC reset never fell after the band step")
        spans = [int(result.fine(released[0] + side * 0.5 * period)) // REPLICA_SPAN for side in (-1, 1)]
        copied = changes(result, card.REPLICA_PINS, at - 4 * period)
        late = copied[copied > released[0]]
        ok = abs(distance) <= LANDING_CODES and spans[0] != spans[1] and late.size == 0 \
            and falls(result, "LOCK", lock).size == 0
        return outcome(ok, f"band {before}->{after}, landing fine {landing} ({distance:+d} from a multiple of "
                           f"{REPLICA_SPAN}), ACSC reset fell {(released[0] - at) / period:.1f} cycles after the "
                           f"step with the fine code's span {spans[0]} -> {spans[1]} on that edge; REPB changed at "
                           f"{', '.join(f'{(t - at) / period:.1f}' for t in copied) or 'no time'} "
                           f"cycles after the step, {late.size} times after the reset's fall")


def step_scenario(bench, stop, requests=()):
    """Return the run for the hop after a tracking step: N = 15 locked just inside the lower
    threshold, then VDD rises until the code crosses it."""
    band, _ = bench.codes(15)
    slope = bench.codes_per_volt(15, band)
    f_ref = bench.frequency(band, THRESHOLD_CODES + 40) / 15
    rise = [(0, bench.vdd), (11e-6, bench.vdd), (12e-6, bench.vdd + 200 / slope)]
    made = bench.scenario(stop, 15, f_ref=f_ref, preload=(8, 15), step=LONG_STEP, vdd=rise,
                          requests=list(requests))
    made.preload[15] = (band, THRESHOLD_CODES + 40.0)
    return made


def relock_after_drift(bench, first, folder, built):
    """Relock at 15 with its entry stored before supply and temperature moved: VDD falls 20 mV
    and the temperature rises 50 degC over 12 us from IN_LOCK after N = 8 locks, and the hop
    comes 8 us after the move. The first pass gives the time of LOCK."""
    name = "relock_after_supply_and_temperature"
    if first.error:
        return [(name, (False, f"first pass failed: {first.error}"))], []
    lock = first.result.lock_time()
    if lock is None:
        return [(name, (False, "N = 8 did not lock in the first pass"))], []
    moves = dict(VDD=[(IN_LOCK, bench.vdd), (IN_LOCK + 12e-6, bench.vdd - 0.02)],
                 TEMP=[(IN_LOCK, bench.temp), (IN_LOCK + 12e-6, bench.temp + 50)])
    requests = [(lock + IN_LOCK + 20e-6, 15)]
    scenario = bench.scenario(requests[0][0] + 2.5e-6, 8, preload=(8, 15), requests=requests)
    second = execute(Run("drift_relock", scenario, [(name, lambda r: check_hops(r, requests))], moves),
                     built, folder)
    return [], [second]


def hop_after_step(bench, first, folder, built):
    """Hop five REF cycles after the tracking step that a first run found, then back: the entry
    loaded on the way back must be the one from before the step."""
    name = "hop_after_tracking_step"
    if first.error:
        return [(name, (False, f"first pass failed: {first.error}"))], []
    steps = band_changes(first.result, 11e-6)
    if not steps:
        return [(name, (False, "no tracking step in the first pass"))], []
    step_at, before, after = steps[0]
    period = first.scenario.reference.period
    edges = first.scenario.reference.rising_edges(step_at + 10 * period)
    hop_at = edges[np.searchsorted(edges, step_at) + 4]
    back_at = hop_at + 3e-6
    second = execute(Run("step_hop", step_scenario(bench, back_at + 3e-6, [(hop_at, 8), (back_at, 15)]), []),
                     built, folder)
    if second.error:
        return [(name, (False, f"second pass failed: {second.error}"))], [second]
    result = second.result
    steps = band_changes(result, 11e-6)
    if not steps or abs(steps[0][0] - step_at) > period:
        return [(name, (False, "the second pass stepped at another time"))], [second]
    loaded = loaded_entry(result, back_at)
    ok = loaded[0] == before and result.level("LOCK", step_at + period) == 1
    delays = delays_text(release_to_lock(result, [(hop_at, 8), (back_at, 15)]))
    return [(name, (ok, f"band {before}->{after} with LOCK high, hop {(hop_at - step_at) / period:.1f} "
                        f"cycles later, entry loaded back: band {loaded[0]} fine {loaded[1]} "
                        f"(the band before the step is {before}); LOCK {delays} us after each release"))], [second]


def table_hop_error(jobs):
    """Return the worst phase error from RELOCK_TIME after each hop to the next, over the runs
    that hop on entries from the table."""
    worst = []
    for job in jobs:
        if job.name not in TABLE_HOP_RUNS:
            continue
        if job.error or job.result is None:
            raise RuntimeError(f"run {job.name} failed: {job.error}")
        hops = job.scenario.requests
        ends = [t for t, _ in hops[1:]] + [job.result.end]
        worst += [worst_error(job.result, at + RELOCK_TIME, end) for (at, _), end in zip(hops, ends)]
    if not worst:
        raise ValueError("no run hopped on entries from the table")
    return max(worst)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    only = sys.argv[1].split(",") if len(sys.argv) > 1 else None

    # Reset test in Icarus
    print(f"reset_unknowns = {reset_test(folder)}")

    # Build the model and the logic, then run every case two at a time
    built = deck.build(folder / "build")
    bench = Bench(CARD)
    jobs = bench.runs() + [Run("step_find", step_scenario(bench, 16e-6), [])]
    unknown = sorted(set(only or ()) - {job.name for job in jobs})
    if unknown:
        raise ValueError(f"no run is named {', '.join(unknown)}")
    jobs = [job for job in jobs if only is None or job.name in only]
    print(f"logic: {len(jobs)} runs on {CARD.name}", file=sys.stderr)

    # Run the second passes from what their first found, each in the thread that ran its first
    verdicts, extra = [], []

    def second_pass(job):
        follow = {"step_find": hop_after_step, "drift_lock": relock_after_drift}.get(job.name)
        if follow:
            found, made = follow(bench, job, folder, built)
            verdicts.extend(found)
            extra.extend(made)

    jobs = execute_all(jobs, built, folder, first=("step_find", "drift_lock"), then=second_pass) + extra

    # Print what each run simulated and its CPU time
    for job in jobs:
        if job.result is not None:
            print(f"run {job.name}: {job.result.end * 1e6:.2f} us simulated, {job.cpu_s:.1f} CPU s")

    # Judge the cases of each run; a run that failed fails its cases
    for job in jobs:
        for name, check in job.cases:
            if job.error:
                verdicts.append((name, (False, f"run {job.name} failed: {job.error}")))
                continue
            try:
                verdicts.append((name, check(job.result)))
            except (ValueError, IndexError, KeyError) as problem:
                verdicts.append((name, (False, f"check could not be made: {problem}")))

    # ACSC reset after every band change, over every run
    missed, total = [], 0
    for job in jobs:
        if job.result is not None:
            skip = max([stop for _, stop in job.scenario.resets] + [job.scenario.reference.first + T_REF])
            found, count = check_acsc(job.result, skip)
            missed += [(job.name, t) for t, _, _ in found]
            total += count
    verdicts.append(("acsc_reset_every_band_change",
                     (not missed and total > 0, f"{total} band changes, {len(missed)} without ACSC_RST"
                      + (": " + ", ".join(f"{n} {t * 1e6:.2f} us" for n, t in missed[:5]) if missed else ""))))

    # List every case and count the failures, a listed miss apart
    failures, misses = 0, 0
    for name, (ok, text) in verdicts:
        if ok:
            listed = " (listed as a miss, but it passes)" if name in LISTED_MISSES else ""
            print(f"case {name}: pass{listed} ({text})")
        elif name in LISTED_MISSES:
            misses += 1
            print(f"case {name}: MISS, listed: {LISTED_MISSES[name]} ({text})")
        else:
            failures += 1
            print(f"case {name}: FAIL ({text})")
    print(f"cases = {len(verdicts)}")
    print(f"misses = {misses}")
    print(f"failures = {failures}")

    # Print the table hops' worst phase error as a figure of its own
    if set(TABLE_HOP_RUNS) <= {job.name for job in jobs}:
        print(f"table_hop_ps = {table_hop_error(jobs) * 1e12:.1f}")


if __name__ == "__main__":
    spice.bench_main("logic bench", main)
