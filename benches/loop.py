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
# correct the right way, and the settling run on the fitted model from the transistors' own first
# error.
TRANSISTOR_CYCLES = 10
SETTLE_CYCLES = 40
LAST_CYCLES = 20
END_CYCLES = 5
CLOCK_CYCLES = 20
FULL_CYCLES = 33
LOCK_LIMIT = 200e-12
PHASE_STEP = 1e-9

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
             + [f"IPB{k}" for k in range(5, -1, -1)])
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

    def reference(self, step=0.0):
        """Return REF: fast through the start-up, then 32 MHz, moved by STEP from the first edge
        after the release."""
        if self.release_edge is None:
            return deck.Reference(period=FAST_PERIOD, first=FIRST_REF)
        slow_from = FIRST_REF + (self.release_edge - SLOW_BEFORE_RELEASE) * FAST_PERIOD
        release = slow_from + SLOW_BEFORE_RELEASE * T_REF
        steps = [(release + 0.75 * T_REF, -step)] if step else []
        return deck.Reference(period=FAST_PERIOD, first=FIRST_REF, periods=[(slow_from - 1e-12, T_REF)],
                              steps=steps)

    def release_time(self):
        return self.reference().rising_edges(self.handover() + T_REF)[self.release_edge]

    def handover(self):
        """Return when the logic takes the IP's pins over: a quarter period after the release."""
        edges = self.reference().rising_edges(FIRST_REF + (self.release_edge + 1) * FAST_PERIOD
                                              + (SLOW_BEFORE_RELEASE + 1) * T_REF)
        return edges[self.release_edge] + T_REF / 4

    def stop(self):
        return self.release_time() + (TRANSISTOR_CYCLES + 0.6) * T_REF

    def preset(self):
        """Return the level, 0 or 1, that each held pin takes once the logic has started."""
        levels = {f"BANDB{k}": int(k >= self.band) for k in range(15)}
        levels.update({f"FINEB{k}": 1 - (self.fine >> k & 1) for k in range(FINE_BITS)})
        levels.update({f"IPB{k}": 1 - (self.ip >> k & 1) for k in range(6)})
        levels.update({f"DIVP{k}": (self.n - 8) >> k & 1 for k in range(3)})
        levels.update({"ACSC_RST": 0, "ACSC_EN": 1, "DCC_EN": 1, "CLK_EN": 1, "BIAS_EN": 1})
        return levels


def accumulator(fine):
    """Return the entry's accumulator for a fine code, half an LSB up so it dithers about it."""
    return fine * FRACTION + FRACTION // 2


def startup(n, band, fine, ip):
    """Return the Start of N with the entry preloaded at BAND and FINE."""
    writes = (cosim.preload(n, band, accumulator(fine)) + cosim.start_times(*START_TIMES)
              + cosim.request(n) + cosim.control(enable=True, acsc=True, dcc=True))
    edges = deck.Reference(period=FAST_PERIOD, first=FIRST_REF).rising_edges(
        FIRST_REF + (FIRST_WRITE + len(writes) + 1) * FAST_PERIOD)
    return Start(n, band, fine, ip, cosim.schedule(writes, edges[FIRST_WRITE], FAST_PERIOD))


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


def write_deck(start, integrator, header, netlist, library, vdd):
    """Return the whole transistor loop's deck from START, the corrector preset at INTEGRATOR."""
    stop = start.stop()
    reference = start.reference(PHASE_STEP)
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
.ic v(xtop.ring_p0)=0 v(xtop.ring_n0)={vdd / 2:.3f} v(xtop.ring_p1)={vdd / 2:.3f} v(xtop.ring_n1)=0
+ v(xtop.ring_p2)=0 v(xtop.ring_n2)={vdd / 2:.3f} v(xtop.ring_p3)={vdd / 2:.3f} v(xtop.ring_n3)=0
+ v(xtop.xdcc.vst)={integrator:.4f}

.options method=trap klu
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


def analyse(path, start, vdd):
    """Return the figures of one transistor run."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    level = vdd / 2
    end = t[-1]

    # check the release against the logic's own start-up run
    release = releases(t, wave["v(rstb)"], level)
    release_edge = start.release_time()
    if release.size != 1 or not release_edge < release[0] < release_edge + T_REF / 2:
        raise ValueError(f"{path}: the divider was released at {release} s, not just after REF edge "
                         f"{start.release_edge} ({release_edge:.4e} s)")

    # pair each REF edge after the release with its DIV edge
    ref = measure.crossings(t, wave["v(xtop.ref_i)"], level, "rise")
    ref = ref[(ref > release[0]) & (ref < end - T_REF / 2)]
    div = measure.crossings(t, wave["v(xtop.div)"], level, "rise")
    if ref.size < TRANSISTOR_CYCLES:
        raise ValueError(f"{path}: only {ref.size} reference cycles after the release")
    error = measure.cycle_errors(ref, div, ref.size)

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
        "mean_end_ps": float(np.mean(error[-END_CYCLES:])) * 1e12,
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
        "period_max_ps": float(np.max(np.diff(clock[clock > release[0]]))) * 1e12,
        "spur_dbc": measure.spur_dbc(last_clock, f_clock, F_REF),
    }


def settling(errors):
    """Return the figures of a settling run's phase errors."""
    errors = np.asarray(errors)
    if errors.size < LAST_CYCLES + 5:
        raise ValueError(f"the settling run holds {errors.size} cycles; {LAST_CYCLES + 5} are needed")
    outside = np.flatnonzero(np.abs(errors) > LOCK_LIMIT)
    return {
        "lock_error_ps": float(np.max(np.abs(errors[-LAST_CYCLES:]))) * 1e12,
        "settle_cycles": int(outside[-1]) + 1 if outside.size else 0,
    }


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


def model_presets(card_path, found):
    """Return the model's own fine code for N x 32 MHz in the band the transistors use.

    Each run starts in lock at its own oscillator's code, as an entry from the table does. The
    transistors' code would start the model off by the fit's frequency error (0.2 to 0.3 %), which
    the model's agreement row judges, not the lock row."""
    parameters = card.read_card(card_path)
    return {n: card.fine_for(parameters, found[n].band, n * F_REF) for n in NS}


def settling_runs(card_path, found, ip, results, folder, built):
    """Run the model at each N from its own preset code and the transistors' first error;
    return its phase errors by N."""
    fine = model_presets(card_path, found)
    for n in NS:
        print(f"model_n{n}_fine = {fine[n]:.5g}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.DECKS_AT_ONCE) as pool:
        futures = {n: pool.submit(runs.transistor_conditions, card_path, n, found[n].band, fine[n], ip[n],
                                  folder / f"n{n}", built, phase_step=PHASE_STEP, cycles=SETTLE_CYCLES,
                                  start_times=START_TIMES, initial_error=results[n]["errors"][0])
                   for n in NS}
        return {n: future.result()[1] for n, future in futures.items()}


def print_runs(results):
    """Print each transistor run's figures."""
    for n, figures in results.items():
        for name, value in figures.items():
            if name != "errors":
                print(f"n{n}_{name} = {value:.4g}")
        print(f"loop: N = {n}: phase errors (ps) {np.round(figures['errors'] * 1e12).astype(int).tolist()}",
              file=sys.stderr)
    sys.stdout.flush()


def report(results, models):
    """Print the settling runs' figures and then the rows' figures."""
    settled = {n: settling(errors) for n, errors in models.items()}
    for n, figures in settled.items():
        for name, value in figures.items():
            print(f"model_n{n}_{name} = {value:.4g}")

    # The settling run's lock stands only where the transistors keep the count and correct the
    # right way; otherwise their own largest error is taken.
    held = all(r["count_min"] == r["count_max"] == n and r["fine_sign"] == 1 for n, r in results.items())
    lock = max(f["lock_error_ps"] for f in settled.values())
    if not held:
        lock = max(lock, max(float(np.max(np.abs(r["errors"]))) * 1e12 for r in results.values()))
    print(f"transistors_hold = {int(held)}")
    print(f"lock_error_ps = {lock:.4g}")

    print(f"power_mw = {results[15]['power_mw']:.4g}")
    print(f"duty_pct = {measure.worst([r['duty_pct'] for r in results.values()], 50.0):.4g}")
    print(f"min_high_ps = {min(r['high_min_ps'] for r in results.values()):.4g}")
    print(f"min_low_ps = {min(r['low_min_ps'] for r in results.values()):.4g}")
    print(f"fine_move_n8 = {results[8]['fine_move_codes']:.4g}")
    print(f"fine_move_n15 = {results[15]['fine_move_codes']:.4g}")
    print(f"fine_sign = {min(r['fine_sign'] for r in results.values())}")
    transistor = results[15]["errors"]
    print(f"model_error_pct = "
          f"{measure.response_difference(models[15], transistor, transistor[0], TRANSISTOR_CYCLES):.4g}")
    print(f"spur_dbc = {results[15]['spur_dbc']:.4g}")
    # the stretch row names no N, so the worse mean of the two runs stands
    print(f"static_phase_ps = {max(abs(r['mean_end_ps']) for r in results.values()):.4g}")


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
    results = transistor_runs(starts, integrator, header, netlist, built[1], vdd, folder, fit_jobs)
    _, card_path = fit.fitted_card(header, netlist, folder, vdd, temp, corner, fit.collected(folder / "fit", start))
    print_runs(results)

    # settle on the model from the transistors' first error
    models = settling_runs(card_path, found, ip, results, folder / "model", built)
    report(results, models)


if __name__ == "__main__":
    spice.bench_main("loop", main)
