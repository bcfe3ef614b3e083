"""Closed loop on transistors"""

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import cosim, duty_preset, measure, spice  # noqa: E402
from model import card, deck, fit, runs  # noqa: E402

F_REF = 32e6
T_REF = 1 / F_REF
FINE_BITS = spice.FINE_BITS
FRACTION = 2 ** cosim.FRACTION_BITS
NS = (8, 15)

# A whole transistor deck costs 2 to 3 CPU-s per simulated ns, so settling and 20 locked cycles
# (about 1.2 us a deck) would take 45 to 70 minutes a corner. The two runs stand in instead: ten
# cycles on transistors from the preset codes after a 1 ns step, which must keep the count and
# correct the right way, and the settling runs on the fitted model, from the transistors' own
# first error and from the worst restart of each sign.
TRANSISTOR_CYCLES = 10
SETTLE_CYCLES = 40
LAST_CYCLES = 20
END_CYCLES = 5
CLOCK_CYCLES = 20
FULL_CYCLES = 33
LOCK_LIMIT = 200e-12
PHASE_STEP = 1e-9

# The entry is preset half an LSB into its code, so in the product's hop gear of 1/16 LSB a
# cycle the fine code could not move within the ten transistor cycles and integral_sign could
# not show its direction. The whole-IP decks and the model run compared with them therefore
# write a hop gear of 1/4 LSB a cycle, which moves the code in two or three steps; the settling
# runs that give the lock figure keep the logic's reset gears. Gears are (acquisition, hop,
# lock) in powers of two of 1/256 LSB.
DECK_GEARS = (13, 6, 4)

# settling runs: from the transistors' first error, and late and early by one output period
# plus the step
STARTS = ("transistors", "late", "early")

# The run in lock, at tt alone, starts from the code that this run's fit settles to at N = 15 in
# the lock gear, carried onto the transistors' code through the frequency at which they run at
# the characterisation's code in the fit's own pulse deck, and its figures are read over its last LAST_CYCLES cycles, after the restart's
# transient. It costs about a fifth of this bench's CPU time over the three corners, so at tt the
# fit's decks run first on LOCK_DECKS_AT_ONCE cores and the run in lock then takes the third core
# beside the transistor decks. The model's code is still on its way after 40 cycles (in the hop
# gear of 1/16 LSB a cycle it climbs only after some 30 cycles, and overshoots by tens of codes for
# a few cycles), so the settled code comes from a longer model run after the 1 ns step: the mean
# fine code over its last LAST_CYCLES cycles, whose halves may differ by at most SETTLED_DRIFT
# codes. A start further from that code than the BB walk of the run's cycles in the lock gear
# fails the bench.
LOCK_N = 15
LOCK_CORNER = "tt"
PRESET_CYCLES = 100
SETTLED_DRIFT = 1
LOCK_GEARS = (13, 4, 4)
LOCK_CYCLES = SETTLE_CYCLES
LOCK_DECKS_AT_ONCE = spice.DECKS_AT_ONCE + 1

# Logic start-up: the reset is released on REF edge 1 and the writes go on consecutive edges from
# edge 3. REF runs at FAST_PERIOD until two edges before the release, so the logic's count-based
# start-up costs little transistor time; the IP's pins hold the preset meanwhile.
FIRST_REF = 5e-9
RESET_RELEASE = 1e-9
FIRST_WRITE = 3
FAST_PERIOD = 5e-9
SLOW_BEFORE_RELEASE = 2
START_TIMES = (1, 0)

MAX_STEP = 40e-12
CODE_EDGE = 50e-12
GATE_DELAY = 1e-12
TREE = "300f"

# the fine code reaches the accumulator this many cycles after the phase error that set it
BB_LATENCY = 2

CODE_NETS = ([f"BANDB{k}" for k in range(14, -1, -1)] + [f"FINEB{k}" for k in range(FINE_BITS - 1, -1, -1)]
             + [f"REPB{k}" for k in range(FINE_BITS - 1, FINE_BITS - 5, -1)] + [f"IPB{k}" for k in range(5, -1, -1)])
CONTROL_NETS = ["RSTB", "DIVP2", "DIVP1", "DIVP0", "ACSC_RST", "ACSC_EN", "DCC_EN", "CLK_EN", "BIAS_EN"]
OUTPUT_NETS = CODE_NETS + CONTROL_NETS
# RSTB alone comes from the logic throughout, so the release is the logic's own
HELD_NETS = [name for name in OUTPUT_NETS if name != "RSTB"]


@dataclasses.dataclass
class Start:
    """The logic's start-up of one deck: the preset, the register writes and the release edge."""

    n: int
    band: int
    fine: int
    ip: int
    writes: list
    release_edge: int = None
    cycles: int = TRANSISTOR_CYCLES
    tones: tuple = ()

    def reference(self, step=0.0):
        """Return REF: fast through the start-up, then 32 MHz, moved by STEP from the first edge
        after the release and modulated from the release edge by each (peak, frequency) of TONES."""
        if self.release_edge is None:
            return deck.Reference(period=FAST_PERIOD, first=FIRST_REF)
        slow_from = FIRST_REF + (self.release_edge - SLOW_BEFORE_RELEASE) * FAST_PERIOD
        release = slow_from + SLOW_BEFORE_RELEASE * T_REF
        steps = [(release + 0.75 * T_REF, -step)] if step else []
        modulation = tuple((peak, frequency, release) for peak, frequency in self.tones)
        return deck.Reference(period=FAST_PERIOD, first=FIRST_REF, periods=[(slow_from - 1e-12, T_REF)],
                              steps=steps, modulation=modulation)

    def release_time(self):
        return self.reference().rising_edges(self.handover() + T_REF)[self.release_edge]

    def handover(self):
        """Return when the logic takes the IP's pins over: a quarter period after the release."""
        edges = self.reference().rising_edges(FIRST_REF + (self.release_edge + 1) * FAST_PERIOD
                                              + (SLOW_BEFORE_RELEASE + 1) * T_REF)
        return edges[self.release_edge] + T_REF / 4

    def stop(self):
        return self.release_time() + (self.cycles + 0.6) * T_REF

    def preset(self):
        """Return the level, 0 or 1, that each held pin takes once the logic has started."""
        levels = {f"BANDB{k}": int(k >= self.band) for k in range(15)}
        levels.update({f"FINEB{k}": 1 - (self.fine >> k & 1) for k in range(FINE_BITS)})
        levels.update({f"REPB{k}": 1 - (self.fine >> k & 1) for k in range(FINE_BITS - 4, FINE_BITS)})
        levels.update({f"IPB{k}": 1 - (self.ip >> k & 1) for k in range(6)})
        levels.update({f"DIVP{k}": (self.n - 8) >> k & 1 for k in range(3)})
        levels.update({"ACSC_RST": 0, "ACSC_EN": 1, "DCC_EN": 1, "CLK_EN": 1, "BIAS_EN": 1})
        return levels


def accumulator(fine, fraction=FRACTION // 2):
    """Return the entry's accumulator for a fine code, by default half an LSB up so it dithers
    about it."""
    return fine * FRACTION + fraction


def startup(n, band, fine, ip, gears=DECK_GEARS, fraction=FRACTION // 2, cycles=TRANSISTOR_CYCLES, climb=None,
            tones=()):
    """Return the Start of N with the entry preloaded at BAND, FINE and FRACTION, GEARS written,
    N's climb threshold set to CLIMB when given, CYCLES to run after the release and REF
    modulated by TONES."""
    writes = (cosim.preload(n, band, accumulator(fine, fraction)) + cosim.gears(*gears)
              + (cosim.climb(n, climb) if climb else [])
              + cosim.start_times(*START_TIMES) + cosim.request(n) + cosim.control(enable=True, acsc=True, dcc=True))
    edges = deck.Reference(period=FAST_PERIOD, first=FIRST_REF).rising_edges(
        FIRST_REF + (FIRST_WRITE + len(writes) + 1) * FAST_PERIOD)
    return Start(n, band, fine, ip, cosim.schedule(writes, edges[FIRST_WRITE], FAST_PERIOD), cycles=cycles,
                 tones=tuple(tones))


def logic_block(library, vdd, start, ref_net, bb_net, div_net, handover):
    """Return the logic, its register writes and the bridges to and from the analog nets.

    Until HANDOVER each pin but RSTB holds its preset level through one XSPICE gate, so the
    operating point and the first cycles see the codes and enables that the logic then drives."""
    nets = {bit: f"d_{bit.lower()}" for bit in cosim.IN_PORTS + cosim.OUTPUTS}
    preset = start.preset()
    gates = []
    for name in HELD_NETS:
        inputs, model = (f"[{nets[name]} d_held]", "preset_or") if preset[name] else (f"[{nets[name]} d_free]", "preset_and")
        gates.append(f"ahold_{name.lower()} {inputs} {nets[name]}_pin {model}")
    pins = " ".join(f"{nets[name]}_pin" if name in HELD_NETS else nets[name] for name in OUTPUT_NETS)
    analog = " ".join(name.lower() for name in OUTPUT_NETS)
    return f"""
* reset and handover
vrstn rstn_src 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {vdd})
vfree free_src 0 pwl(0 0 {handover:.6e} 0 {handover + 50e-12:.6e} {vdd})
vheld held_src 0 pwl(0 {vdd} {handover:.6e} {vdd} {handover + 50e-12:.6e} 0)

* logic
alogic_in [{ref_net} rstn_src {bb_net} {div_net} free_src held_src] [d_ref d_rst_n d_bb d_div d_free d_held] to_logic
.model to_logic adc_bridge(in_low={0.5 * vdd:.4f} in_high={0.5 * vdd:.4f} rise_delay=1p fall_delay=1p)
{cosim.instance(library, nets)}
{cosim.register_sources(start.writes, FAST_PERIOD, vdd, nets)}
* preset pins
{chr(10).join(gates)}
.model preset_or d_or(rise_delay={GATE_DELAY:.3g} fall_delay={GATE_DELAY:.3g} input_load=0)
.model preset_and d_and(rise_delay={GATE_DELAY:.3g} fall_delay={GATE_DELAY:.3g} input_load=0)

* logic outputs into the IP
alogic_out [{pins}] [{analog}] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={0.5 * vdd:.4f} t_rise={CODE_EDGE:.3g} t_fall={CODE_EDGE:.3g})
"""


def release_deck(start, library, vdd):
    """Return a deck of the logic alone on the fast REF, its outputs never held."""
    stop = FIRST_REF + 60 * FAST_PERIOD
    reference = start.reference()
    saved = " ".join(f"v({name.lower()})" for name in OUTPUT_NETS)
    return f"""* doorail logic start-up, N = {start.n}

* reference through 50 ohm
vref ref_src 0 pwl({reference.pwl(stop + T_REF, vdd)})
rref ref_src ref 50
cref ref 0 10f
vlow low 0 0
{logic_block(library, vdd, start, "ref", "low", "low", 10e-12)}
.options method=trap
.control
set num_threads=1
tran 50p {stop:.6e} 0 50p
set wr_singlescale
set wr_vecnames
wrdata release.txt v(ref) {saved}
.endc
.end
"""


def releases(t, rstb, level):
    """Return RSTB's rising edges once the logic has taken its reset.

    Outputs of the logic are unknown until the first REF edge clocks the reset in, so RSTB can
    read high for a few ns from time 0. Edges before the first write do not count, and RSTB must
    be low by then."""
    taken = FIRST_REF + FIRST_WRITE * FAST_PERIOD
    if np.interp(taken, t, rstb) > level:
        raise ValueError(f"RSTB is still high at {taken:.3e} s, after the logic's reset")
    rises = measure.crossings(t, rstb, level, "rise")
    return rises[rises > taken]


def find_release(start, library, vdd, folder):
    """Run the logic alone, set START's release edge and check that every held pin has taken
    its preset level by the handover."""
    spice.run(release_deck(start, library, vdd), folder, "release")
    wave = measure.read_wrdata(pathlib.Path(folder) / "release.txt")
    t = wave["time"]
    release = releases(t, wave["v(rstb)"], 0.5 * vdd)
    if release.size != 1:
        raise ValueError(f"N = {start.n}: the logic released the divider {release.size} times in its start-up")
    edges = start.reference().rising_edges(release[0] + FAST_PERIOD)
    start.release_edge = int(np.flatnonzero(edges < release[0])[-1])
    if start.release_edge < FIRST_WRITE + len(start.writes) + SLOW_BEFORE_RELEASE:
        raise ValueError(f"N = {start.n}: the release after REF edge {start.release_edge} comes before "
                         "the start-up writes have been taken")

    # every held pin must read its preset between the release and the next edge
    probe = edges[start.release_edge] + FAST_PERIOD / 2
    wrong = [name for name, level in start.preset().items()
             if (np.interp(probe, t, wave[f"v({name.lower()})"]) > 0.5 * vdd) != bool(level)]
    if wrong:
        raise ValueError(f"N = {start.n}: at the release the logic drives {', '.join(wrong)} "
                         "away from the preset")
    return start


def write_deck(start, integrator, header, netlist, library, vdd, step=PHASE_STEP, vddi=None, options=""):
    """Return the whole transistor loop's deck from START, REF moved by STEP after the release,
    the corrector preset at INTEGRATOR and VDDI, when given, at that level, with OPTIONS added
    to the simulator's."""
    stop = start.stop()
    reference = start.reference(step)
    supply = f" v(xtop.vddi)={vddi:.4f}" if vddi is not None else ""
    codes = " ".join(name.lower() for name in CODE_NETS)
    controls = " ".join(name.lower() for name in CONTROL_NETS)
    fine = " ".join(f"v(fineb{k})" for k in range(FINE_BITS - 1, -1, -1))
    saved = f"v(xtop.ref_i) v(xtop.div) v(clk_out) i(vdd) v(xtop.vddi) v(rstb) v(clk_en) {fine}"
    body = f"""
.include {spice.ROOT}/circuits/divider.sp
.include {spice.ROOT}/circuits/doorail.sp

* supply
vdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1
vss vss 0 0

* reference through 50 ohm
vref ref_src 0 pwl({reference.pwl(stop + T_REF, vdd)})
rref ref_src ref 50

* the IP and its clock tree
xtop vdd vss ref clk_out refclk divclk bb {codes}
+ {controls} doorail
Xtree clk_out vss cparasitic c={TREE}
{logic_block(library, vdd, start, "refclk", "bb", "divclk", start.handover())}
* Start the ring from a split state and the corrector's integrator at its settled level.
* The run in lock starts VDDI at the settled model's level too.
.ic v(xtop.ring_p0)=0 v(xtop.ring_n0)={vdd / 2:.3f} v(xtop.ring_p1)={vdd / 2:.3f} v(xtop.ring_n1)=0
+ v(xtop.ring_p2)=0 v(xtop.ring_n2)={vdd / 2:.3f} v(xtop.ring_p3)={vdd / 2:.3f} v(xtop.ring_n3)=0
+ v(xtop.xdcc.vst)={integrator:.4f}{supply}

.options method=trap klu{' ' + options if options else ''}
.control
set num_threads=1
save {saved}
tran 20p {stop:.6e} 0 {MAX_STEP:.3g}
rusage all
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop.txt {saved}
.endc
"""
    return spice.deck(f"doorail closed loop, N = {start.n}", header, netlist, body)


def settled_integrators(header, netlist, folder):
    """Return the corrector's settled integrator voltage at each N's output frequency."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.DECKS_AT_ONCE) as pool:
        futures = {n: pool.submit(duty_preset.settled_vst, header, netlist, pathlib.Path(folder) / f"n{n}", n * F_REF)
                   for n in NS}
        return {n: future.result() for n, future in futures.items()}


def deck_cost(log):
    """Return (time points, CPU seconds) that ngspice reports for the transient."""
    points = re.search(r"^Transient timepoints\s*=\s*(\d+)", log, re.M)
    seconds = re.search(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)", log, re.M)
    if not points or not seconds:
        raise ValueError("the ngspice log holds no transient time points or analysis time")
    return int(points.group(1)), float(seconds.group(1))


def released_cycles(path, wave, start, level):
    """Check the release against the logic's own start-up run and return it, the REF edges of
    START's cycles after it, their phase errors and the DIV edges."""
    t = wave["time"]
    release = releases(t, wave["v(rstb)"], level)
    release_edge = start.release_time()
    if release.size != 1 or not release_edge < release[0] < release_edge + T_REF / 2:
        raise ValueError(f"{path}: the divider was released at {release} s, not just after REF edge "
                         f"{start.release_edge} ({release_edge:.4e} s)")

    # pair each REF edge after the release with its DIV edge
    ref = measure.crossings(t, wave["v(xtop.ref_i)"], level, "rise")
    ref = ref[(ref > release[0]) & (ref < t[-1] - T_REF / 2)]
    div = measure.crossings(t, wave["v(xtop.div)"], level, "rise")
    if ref.size < start.cycles:
        raise ValueError(f"{path}: only {ref.size} reference cycles after the release, not {start.cycles}")
    ref = ref[:start.cycles]
    return release[0], ref, measure.cycle_errors(ref, div, ref.size), div


def analyse(path, start, vdd):
    """Return the figures of one transistor run."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    level = vdd / 2
    release, ref, error, div = released_cycles(path, wave, start, level)
    release_edge = start.release_time()

    # count CLK_OUT's rising edges between successive DIV edges
    clock = measure.crossings(t, wave["v(clk_out)"], level, "rise")
    paired = div[(div > ref[0] - T_REF / 2) & (div < ref[-1] + T_REF / 2)]
    counts = measure.edges_between(clock, paired)

    # read the fine code half a period after each REF edge, once the logic has moved it
    fine_bits = [wave[f"v(fineb{k})"] for k in range(FINE_BITS - 1, -1, -1)]
    codes = measure.code_samples(t, fine_bits, level, ref + T_REF / 2)
    preset = measure.code_samples(t, fine_bits, level, [release_edge + T_REF / 2])[0]
    move, sign = measure.integral_response(np.r_[preset, codes], np.r_[error[0], error], BB_LATENCY)

    # whole IP over the last cycles, and CLK_OUT into the tree
    window = t >= ref[-END_CYCLES] - T_REF / 2
    current = -np.trapezoid(wave["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
    high, low = measure.pulse_widths(t, wave["v(clk_out)"], level)
    last_clock = clock[clock >= ref[-END_CYCLES] - T_REF / 2]
    f_clock = measure.frequency(last_clock)
    return {
        "errors": error,
        "initial_ps": error[0] * 1e12,
        "end_error_ps": float(np.max(np.abs(error[-END_CYCLES:]))) * 1e12,
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "fine_preset": int(preset),
        "fine_move_codes": move,
        "fine_sign": sign,
        "fine_end_codes": int(codes[-1] - preset),
        "power_mw": current * vdd * 1e3,
        "f_mhz": f_clock / 1e6,
        "duty_pct": measure.duty_of_last(t, wave["v(clk_out)"], level, CLOCK_CYCLES),
        "high_min_ps": float(high.min()) * 1e12,
        "low_min_ps": float(low.min()) * 1e12,
        "period_max_ps": float(np.max(np.diff(clock[clock > release]))) * 1e12,
    }


def settling(errors):
    """Return the figures of a settling run's phase errors."""
    errors = np.asarray(errors)
    if errors.size < LAST_CYCLES + 5:
        raise ValueError(f"the settling run holds {errors.size} cycles; {LAST_CYCLES + 5} are needed")
    outside = np.flatnonzero(np.abs(errors) > LOCK_LIMIT)
    return {
        "first_error_ps": float(errors[0]) * 1e12,
        "lock_error_ps": float(np.max(np.abs(errors[-LAST_CYCLES:]))) * 1e12,
        "settle_cycles": int(outside[-1]) + 1 if outside.size else 0,
    }


def analyse_lock(path, start, vdd):
    """Return the figures of the run in lock over its last LAST_CYCLES cycles, and the reasons
    they do not come from lock.

    The static phase is the mean phase error there and the spur the 32 MHz sideband of CLK_OUT's
    rising edges over the same cycles. The restart's transient must have ended before them, so
    every error from the first of them on must lie within LOCK_LIMIT and every cycle must hold
    N output edges."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    level = vdd / 2
    _, ref, error, div = released_cycles(path, wave, start, level)
    first = start.cycles - LAST_CYCLES
    if first < 1:
        raise ValueError(f"a run of {start.cycles} cycles leaves none before its last {LAST_CYCLES}")
    judged = error[first:]
    opens, closes = ref[first] - T_REF / 2, ref[-1] + T_REF / 2

    # count CLK_OUT's edges in every cycle, and take those of the judged cycles
    clock = measure.crossings(t, wave["v(clk_out)"], level, "rise")
    paired = div[(div > ref[0] - T_REF / 2) & (div < closes)]
    counts = measure.edges_between(clock, paired)
    edges = clock[(clock >= opens) & (clock < closes)]
    f_clock = measure.frequency(edges)

    # whole IP over the judged cycles
    window = (t >= opens) & (t <= closes)
    current = -np.trapezoid(wave["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
    outside = np.flatnonzero(np.abs(error) > LOCK_LIMIT)
    settle = int(outside[-1]) + 1 if outside.size else 0

    # the fine code at the release and at the end, read half a period after the REF edge
    fine_bits = [wave[f"v(fineb{k})"] for k in range(FINE_BITS - 1, -1, -1)]
    fine_start, fine_end = measure.code_samples(t, fine_bits, level, [start.release_time() + T_REF / 2,
                                                                       ref[-1] + T_REF / 2])
    figures = {
        "initial_ps": float(error[0]) * 1e12,
        "settle_cycles": settle,
        "static_phase_ps": abs(float(np.mean(judged))) * 1e12,
        "mean_error_ps": float(np.mean(judged)) * 1e12,
        "largest_error_ps": float(np.max(np.abs(judged))) * 1e12,
        "spur_dbc": measure.spur_dbc(edges, f_clock, F_REF),
        "f_mhz": f_clock / 1e6,
        "count_min": int(counts.min()),
        "count_max": int(counts.max()),
        "power_mw": current * vdd * 1e3,
        "fine_start": int(fine_start),
        "fine_end": int(fine_end),
    }
    failures = []
    if settle > first:
        failures.append(f"the phase error was {error[settle - 1] * 1e12:.0f} ps at cycle {settle - 1}, "
                        f"inside the judged cycles {first} to {start.cycles - 1}")
    if not figures["count_min"] == figures["count_max"] == start.n:
        failures.append(f"a cycle held {figures['count_min']} to {figures['count_max']} output edges, "
                        f"not {start.n}")
    return figures, failures


def transistor_runs(starts, integrator, header, netlist, library, vdd, folder, side_jobs=()):
    """Run the whole IP at each N and return the figures of each run by N.

    SIDE_JOBS, the fit's own decks, queue behind the two whole-IP decks, so the core that the
    shorter deck frees runs them while the longer one finishes."""
    jobs = []
    for n in NS:
        print(f"loop: N = {n}: release after REF edge {starts[n].release_edge}, then "
              f"{TRANSISTOR_CYCLES} cycles to {starts[n].stop() * 1e9:.0f} ns", file=sys.stderr)
        jobs.append((write_deck(starts[n], integrator[n], header, netlist, library, vdd), folder / f"n{n}", "loop"))
    logs = spice.run_all(jobs + list(side_jobs))[:len(jobs)]

    # print each deck's cost and what settling and 20 locked cycles would cost
    for n, log in zip(NS, logs):
        points, seconds = deck_cost(log)
        rate = seconds / (starts[n].stop() * 1e9)
        full = starts[n].release_time() + (FULL_CYCLES + 0.6) * T_REF
        print(f"n{n}_time_points = {points}")
        print(f"n{n}_deck_cpu_min = {seconds / 60:.4g}")
        print(f"n{n}_cpu_s_per_ns = {rate:.4g}")
        print(f"n{n}_full_deck_cpu_min = {rate * full * 1e9 / 60:.4g}")
    return {n: analyse(folder / f"n{n}" / "loop.txt", starts[n], vdd) for n in NS}


def model_presets(card_path, found, folder, built):
    """Return the model's fine code for N x 32 MHz in the band the transistors use, moved by how
    far the model's loop locks from its static code.

    Each run starts in lock at its own oscillator's code, as an entry from the table does. The
    transistors' code would start the model off by the fit's frequency error (0.2 to 0.3 %), which
    the model's agreement row judges, not the lock row. The model's loop locks a few codes from the
    card's static code, because the P-path's UP and DN currents differ, so a hop to each N on the
    model first reads the code that its loop holds."""
    parameters = card.read_card(card_path)
    made = {n: runs.settle_scenario(card_path, parameters, n) for n in NS}
    results = deck.run_all([(made[n][0], pathlib.Path(folder) / "held", f"n{n}") for n in NS], built)
    presets, unlocked = {}, set()
    for n, result in zip(NS, results):
        static = card.fine_for(parameters, found[n].band, n * F_REF)
        try:
            band, held = runs.stored_entry(result, made[n][1])
        except ValueError as error:
            # no held code: the settling runs start from the static code and give no lock figure
            print(f"loop: N = {n}: {error}; the settling runs start from the static code and the lock "
                  f"figure is not printed", file=sys.stderr)
            presets[n] = static
            unlocked.add(n)
            continue
        offset = held - 0.5 - card.fine_for(parameters, band, n * F_REF)
        presets[n] = static + offset
        print(f"loop: N = {n}: the model's loop holds band {band}, fine {held - 0.5:g}, "
              f"{offset:+.1f} codes from its static code", file=sys.stderr)
    return presets, unlocked


def settling_runs(card_path, found, ip, fine, results, folder, built):
    """Run the model at each N from its own preset code FINE: from the transistors' first error
    and from the worst restart of each sign in the logic's reset gears, and at N = 15 from the
    transistors' first error in DECK_GEARS for the comparison. Return the runs by (N, start) and
    the comparison run."""
    jobs = {}
    for n in NS:
        late = runs.step_error(n, PHASE_STEP)
        errors = {"transistors": results[n]["errors"][0], "late": late, "early": -late}
        for start in STARTS:
            jobs[n, start] = dict(initial_error=errors[start], folder=folder / f"n{n}_{start}")
    jobs[LOCK_N, "comparison"] = dict(initial_error=results[LOCK_N]["errors"][0], gears=DECK_GEARS,
                                      folder=folder / f"n{LOCK_N}_comparison")
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.DECKS_AT_ONCE) as pool:
        futures = {key: pool.submit(runs.transistor_conditions, card_path, key[0], found[key[0]].band,
                                    fine[key[0]], ip[key[0]], built=built, phase_step=PHASE_STEP,
                                    start_times=START_TIMES, **{"cycles": SETTLE_CYCLES, **options})
                   for key, options in jobs.items()}
        done = {key: future.result() for key, future in futures.items()}
    comparison = done.pop((LOCK_N, "comparison"))
    return done, comparison


def print_runs(results):
    """Print each transistor run's figures."""
    for n, figures in results.items():
        for name, value in figures.items():
            if name != "errors":
                print(f"n{n}_{name} = {value:.4g}")
        print(f"loop: N = {n}: phase errors (ps) {np.round(figures['errors'] * 1e12).astype(int).tolist()}",
              file=sys.stderr)
    sys.stdout.flush()


def run_name(n, start):
    """Return the prefix of a settling run's figures; the run from the transistors' first error
    keeps the plain name."""
    return f"model_n{n}" if start == "transistors" else f"model_n{n}_{start}"


def report(results, models, comparison, unlocked=()):
    """Print the settling runs' figures and then the rows' figures. MODELS holds the settling
    runs' phase errors by (N, start), COMPARISON the N = 15 run in the transistors' gears. Where
    the model's loop held no code at an N (UNLOCKED), the lock figure is left out, so its row
    fails."""
    settled = {key: settling(errors) for key, errors in models.items()}
    for (n, start), figures in settled.items():
        for name, value in figures.items():
            print(f"{run_name(n, start)}_{name} = {value:.4g}")

    # The settling runs' lock stands only where the transistors keep the count and correct the
    # right way; otherwise their own largest error is taken.
    held = all(r["count_min"] == r["count_max"] == n and r["fine_sign"] == 1 for n, r in results.items())
    lock = max(f["lock_error_ps"] for f in settled.values())
    if not held:
        lock = max(lock, max(float(np.max(np.abs(r["errors"]))) * 1e12 for r in results.values()))
    print(f"transistors_hold = {int(held)}")
    if unlocked:
        print(f"loop: no lock figure: the model's loop held no code at N = {sorted(unlocked)}", file=sys.stderr)
    else:
        print(f"lock_error_ps = {lock:.4g}")

    print(f"power_mw = {results[15]['power_mw']:.4g}")
    print(f"duty_pct = {measure.worst([r['duty_pct'] for r in results.values()], 50.0):.4g}")
    print(f"min_high_ps = {min(r['high_min_ps'] for r in results.values()):.4g}")
    print(f"min_low_ps = {min(r['low_min_ps'] for r in results.values()):.4g}")
    print(f"fine_move_n8 = {results[8]['fine_move_codes']:.4g}")
    print(f"fine_move_n15 = {results[15]['fine_move_codes']:.4g}")
    print(f"fine_sign = {min(r['fine_sign'] for r in results.values())}")
    transistor = results[15]["errors"]
    print(f"model_comparison_first_error_ps = {comparison[0] * 1e12:.4g}")
    print(f"model_error_pct = "
          f"{measure.response_difference(comparison, transistor, transistor[0], TRANSISTOR_CYCLES):.4g}")


def lock_preset(found, model_static, run):
    """Return the band, fine code, fraction and VDDI that start the transistors in lock, and the
    fit's settled code on the transistors' own code.

    The model's code for a frequency lies the fit's frequency error (tens of codes) from the
    transistors' code, and in lock both loops hold their code some codes from their code for
    N x 32 MHz, because the P-path's UP and DN charges differ. So the settled code is the
    transistors' code FOUND moved by as much as the model's settled code lies from MODEL_STATIC,
    the model's code for the frequency at which the transistors run at FOUND, half an LSB up as
    every entry here. The model's settled code is the mean fine code over RUN's last LAST_CYCLES
    cycles; the logic shows no fraction, so that mean gives it."""
    if run["band"] != found.band:
        raise ValueError(f"the model's settling run ended in band {run['band']}, not {found.band}")
    last = np.asarray(run["fine"][-LAST_CYCLES:], dtype=float)
    if last.size < LAST_CYCLES:
        raise ValueError(f"the model's settling run holds {last.size} cycles, not {LAST_CYCLES}")
    halves = np.mean(last[LAST_CYCLES // 2:]) - np.mean(last[:LAST_CYCLES // 2])
    if abs(halves) > SETTLED_DRIFT:
        raise ValueError(f"the model's fine code moved by {halves:+.1f} codes between the halves of its last "
                         f"{LAST_CYCLES} cycles: it has not settled")
    settled = float(np.mean(last))
    target = found.fine + 0.5 + settled - model_static
    code = int(round(target * FRACTION))
    if not 0 <= code < (1 << FINE_BITS) * FRACTION:
        raise ValueError(f"the settled code {code / FRACTION:.2f} lies outside the fine span")
    return {"band": found.band, "fine": code // FRACTION, "fraction": code % FRACTION,
            "vddi": run["vddi"], "model_settled": settled, "model_static": model_static,
            "settled_code": target}


def start_distance(start, settled, cycles=LOCK_CYCLES, gear=LOCK_GEARS[2]):
    """Return how far the code START lies above the settled code SETTLED, both in fine codes
    with their fraction. A distance beyond the BB walk of CYCLES cycles in GEAR (a power of two
    in 1/256 LSB a cycle) fails, as such a start leaves the P-path holding a frequency error."""
    try:
        start, settled = float(start), float(settled)
    except (TypeError, ValueError):
        start = settled = float("nan")
    if not (np.isfinite(start) and np.isfinite(settled)):
        raise ValueError(f"a start of {start} and a settled code of {settled} give no distance")
    distance = start - settled
    walk = cycles * 2 ** gear / FRACTION
    if abs(distance) > walk:
        raise ValueError(f"the run in lock starts {distance:+.2f} codes from the fit's settled code "
                         f"{settled:.2f}, beyond the BB walk of {walk:g} codes in its {cycles} cycles")
    return distance


def quiet_frequency(edges, windows):
    """Return the frequency of rising EDGES inside the quiet WINDOWS (start, stop), fitted as one
    period with an offset of its own in each window, so the phase may jump between windows."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("the edge times are not a finite series")
    rows, times = [], []
    for k, (low, high) in enumerate(windows):
        inside = np.flatnonzero((edges > low) & (edges < high))
        if inside.size < 2:
            raise ValueError(f"quiet window {k} ({low:.3e} to {high:.3e} s) holds {inside.size} edges")
        for index in inside:
            rows.append([float(index)] + [1.0 if j == k else 0.0 for j in range(len(windows))])
            times.append(edges[index])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)
    if not solution[0] > 0:
        raise ValueError(f"the edges give a period of {solution[0]:.4g} s")
    return 1 / float(solution[0])


def found_frequency(folder, vdd, n=LOCK_N):
    """Return the frequency at which the ring runs at N's code (8 or 15) in the fit's own P-path
    pulse deck in FOLDER, over its quiet windows: before the first pulse, and from QUIET of the
    spacing after each pulse to the next."""
    if n not in NS:
        raise ValueError(f"the fit's pulse decks run at N = {NS}, not {n}")
    name, pulses = ("pulses_high", fit.PULSES_HIGH) if n == 15 else ("pulses_low", fit.PULSES_LOW)
    data = measure.read_wrdata(pathlib.Path(folder) / name / f"{name}.txt")
    spacing = fit.PULSE_SPACING[n]
    starts = [fit.FIRST_PULSE + k * spacing for k in range(len(pulses))]
    windows = [(fit.SETTLE, starts[0])] + [(at + fit.QUIET * spacing, at + spacing) for at in starts]
    return quiet_frequency(measure.crossings(data["time"], data["v(ck)"], 0.5 * vdd), windows)


def main():
    header, netlist, folder, vdd, temp = fit.corner()
    corner = os.environ.get("SIGNOFF_CORNER", "corner")

    # take the codes of N = 8 and 15 from the cell's characterisation, which the fit starts from
    start = fit.characterise_cell(header, netlist, folder / "fit", vdd, temp)
    found = start["code"]
    ip = runs.ip_defaults()
    for n in NS:
        print(f"n{n}_band = {found[n].band}")
        print(f"n{n}_fine = {found[n].fine}")
        print(f"n{n}_ip = {ip[n]}")

    # preset the corrector's integrator where it settles at each output frequency
    integrator = settled_integrators(header, netlist, folder / "duty")
    for n in NS:
        print(f"n{n}_integrator_v = {integrator[n]:.4g}")

    # run the logic alone to find its release, then the transistor decks with the fit's decks
    # behind them, and fit the card once all have run
    built = deck.build(folder / "build")
    starts = {n: find_release(startup(n, found[n].band, found[n].fine, ip[n]), built[1], vdd, folder / f"release{n}")
              for n in NS}
    fit_jobs = fit.characterisation_jobs(header, netlist, folder / "fit", start)

    # run in lock: at its corner fit first, then start it beside the transistor decks
    lock = card_path = None
    if corner == LOCK_CORNER:
        spice.run_all(fit_jobs, LOCK_DECKS_AT_ONCE)
        fit_jobs = []
        _, card_path = fit.fitted_card(header, netlist, folder, vdd, temp, corner, fit.collected(folder / "fit", start))
        fine, unlocked = model_presets(card_path, found, folder / "model", built)
        frequency = found_frequency(folder / "fit", vdd)
        beside = concurrent.futures.ThreadPoolExecutor(max_workers=1)
        lock = beside.submit(run_in_lock, card_path, found[LOCK_N], frequency, fine[LOCK_N], ip[LOCK_N],
                             integrator[LOCK_N], header, netlist, built, vdd, folder)
        beside.shutdown(wait=False)

    results = transistor_runs(starts, integrator, header, netlist, built[1], vdd, folder, fit_jobs)
    if card_path is None:
        _, card_path = fit.fitted_card(header, netlist, folder, vdd, temp, corner, fit.collected(folder / "fit", start))
        fine, unlocked = model_presets(card_path, found, folder / "model", built)
    print_runs(results)

    # settle on the model from the transistors' first error and from the worst restarts
    for n in NS:
        print(f"model_n{n}_fine = {fine[n]:.5g}")
    models, comparison = settling_runs(card_path, found, ip, fine, results, folder / "model", built)
    report(results, {key: run["errors"] for key, run in models.items()}, comparison["errors"], unlocked)
    if lock is None:
        return

    # report the whole IP in lock, for the reference spur and the static phase
    preset, outcome = lock.result()
    for name, value in (preset or {}).items():
        print(f"lock_start_{name} = {value:.6g}")
    if outcome is not None:
        report_lock(*outcome)


def run_in_lock(card_path, found, frequency, model_fine, ip, integrator, header, netlist, built, vdd, folder):
    """Settle the model of CARD_PATH at LOCK_N from its held code MODEL_FINE, start the whole IP
    in FOUND's band from the code that the model settles to and return that start and the run
    in lock's figures, or no figures where the model did not settle. FREQUENCY is what the
    transistors run at FOUND's code in the fit's own transient, and the model's code for that
    frequency carries the model's settled code onto the transistors' code. No binding row rests
    on this run, so a model that has not settled is reported and leaves the stretch rows without
    figures; a start beyond the run's BB walk from the settled code fails."""
    settled = runs.transistor_conditions(card_path, LOCK_N, found.band, model_fine, ip, built=built,
                                         phase_step=PHASE_STEP, start_times=START_TIMES, cycles=PRESET_CYCLES,
                                         folder=folder / "model" / f"n{LOCK_N}_preset")
    static = card.fine_for(card.read_card(card_path), found.band, frequency)
    try:
        preset = lock_preset(found, static, settled)
    except ValueError as error:
        print(f"loop: no codes for the run in lock: {error}", file=sys.stderr)
        return None, None
    preset["found_mhz"] = frequency / 1e6
    written = preset["fine"] + preset["fraction"] / FRACTION
    start_distance(written, preset["settled_code"])
    print(f"loop: N = {LOCK_N} in lock: fine {found.fine} runs at {frequency / 1e6:.3f} MHz and the model settles "
          f"{preset['model_settled'] - static:+.1f} codes from its code for that, so the transistors start at fine "
          f"{written:.2f}", file=sys.stderr)

    locked = startup(LOCK_N, preset["band"], preset["fine"], ip, LOCK_GEARS, preset["fraction"], LOCK_CYCLES)
    figures, failures, cost = lock_run(locked, integrator, preset["vddi"], header, netlist, built[1], vdd,
                                       folder / "lock")

    # the start as the logic drove it at the release, against the settled code
    figures["start_distance_codes"] = start_distance(figures["fine_start"] + preset["fraction"] / FRACTION,
                                                     preset["settled_code"])
    return preset, (figures, failures, cost)


def lock_run(start, integrator, vddi, header, netlist, library, vdd, folder):
    """Run the whole IP in lock from START, the corrector's integrator and VDDI preset; return
    its figures, the reasons they do not come from lock, and the deck's cost."""
    start = find_release(start, library, vdd, folder / "release")
    print(f"loop: N = {start.n} in lock: release after REF edge {start.release_edge}, then {start.cycles} cycles "
          f"to {start.stop() * 1e9:.0f} ns", file=sys.stderr)
    text = write_deck(start, integrator, header, netlist, library, vdd, step=0.0, vddi=vddi)

    # The deck runs beside others, so its cost is ngspice's own elapsed time on its one thread
    points, seconds = deck_cost(spice.run(text, folder / "run", "loop"))
    figures, failures = analyse_lock(folder / "run" / "loop.txt", start, vdd)
    return figures, failures, {"time_points": points, "deck_elapsed_min": seconds / 60}


def report_lock(figures, failures, cost):
    """Print the run in lock's figures and cost, and the stretch rows' figures unless FAILURES
    says that the judged cycles were not in lock."""
    for name, value in {**figures, **cost}.items():
        print(f"lock_{name} = {value:.4g}")
    for reason in failures:
        print(f"loop: the run in lock gives no stretch figures: {reason}", file=sys.stderr)
    if not failures:
        print(f"static_phase_ps = {figures['static_phase_ps']:.4g}")
        print(f"spur_dbc = {figures['spur_dbc']:.4g}")


if __name__ == "__main__":
    spice.bench_main("loop", main)
