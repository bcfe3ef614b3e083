"""Random jitter budget at 480 MHz"""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from doorail import measure, phase_noise, spice  # noqa: E402
from model import card, fit, runs  # noqa: E402

N = 15
F_REF = card.F_REF
F_OUT = N * F_REF
BAND = (10e3, 16e6)

# offsets of the printed and plotted phase noise
OFFSETS = np.logspace(3, 8, 51)

# .noise sweep: flicker is a power law between its points, white is read at WHITE_AT
NOISE_SWEEP = "dec 2 1e3 1e10"
WHITE_AT = 1e6

# the ring's transient: trap at 200 steps a cycle, charge kicks after the settling
STEPS = 200
SETTLE_TIME = 20e-9
PHASES = 16
RING_KICKS = 30
VDDI_KICKS = 4
KICK_CYCLES = 5
RING_CHARGE = 10e-15
VDDI_CHARGE = 30e-15
GOLDEN = (math.sqrt(5) - 1) / 2

# A kick of twice the charge must shift the ring by twice the single kick's shift at its phase,
# within this share of the largest single-kick shift.
LINEARITY = 0.15

# Held nets reach their frozen voltage through this noiseless resistance, so their noise voltage
# is this resistance times the noise current into the net.
HOLD = 0.01

RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")

# sources in the order of the table, plot and phase_noise.csv
SOURCES = ("ring", "acsc", "dcr_ppath", "bias", "level_shifter", "divider_pfd_refbuf", "corrector_driver")
TITLES = {
    "ring": "ring",
    "acsc": "ACSC",
    "dcr_ppath": "DCR and P-path",
    "bias": "bias",
    "level_shifter": "level shifter",
    "divider_pfd_refbuf": "divider, PFD and REF buffer",
    "corrector_driver": "corrector and driver",
}

# the source an instance at the deck's top level belongs to
TOP_GROUPS = {"xbias": "bias", "xbbiasen": "bias", "xmdcc": "bias",
              "xacsc": "acsc", "xben": "acsc", "xbrst": "acsc",
              "xlvl": "level_shifter", "xdivin1": "level_shifter", "xdivin2": "level_shifter",
              "xdccin": "level_shifter"}


# netlists

def subckt_lines(text, name):
    """Return the instance lines of subcircuit NAME in a netlist, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", joined, re.I | re.M | re.S)
    if not found:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    return [line.split() for line in found.group(0).splitlines()[1:-1] if line[:1].lower() == "x"]


def dco_groups(text):
    """Return {instance: source} for the instances of the oscillator cell, from their nets."""
    lines = subckt_lines(text, "dco")
    replica = {"VRDDI", "VCTRL"}
    for fields in lines:
        if fields[-1].startswith("rppd") or any(field.lower() == "rppd" for field in fields):
            nets = {net.upper() for net in fields[1:4]}
            if "VRDDI" in nets:
                replica |= nets - {"VSS"}
    groups = {}
    for fields in lines:
        nets = [field.upper() for field in fields[1:] if "=" not in field]
        model = nets[-1].lower() if nets else ""
        name = fields[0].lower()
        if model == "dco_stage" or any(re.fullmatch(r"[PN][0-3]", net) for net in nets[:-1]):
            groups[name] = "ring"
        elif set(nets[:-1]) & replica:
            groups[name] = "acsc"
        else:
            groups[name] = "dcr_ppath"
    return groups


def source_of(device, groups):
    """Return the source a noise contribution's device belongs to: by the deck's instance, and
    inside the oscillator cell by the instance's nets (ring, replica and sinks, DCR and P-path).
    The bench's code resistances stand for the logic's drivers of the DCR and P-path gates."""
    path = device.lower().split(".")
    top = path[1] if path[0] in ("n", "m", "r", "c") and len(path) > 2 else path[0]
    if top == "xdco":
        instance = path[2]
        if instance not in groups:
            raise ValueError(f"no instance {instance} in the oscillator cell for {device}")
        return groups[instance]
    if top in TOP_GROUPS:
        return TOP_GROUPS[top]
    if re.fullmatch(r"r(bandb|fineb|repb|ipb)\d+|rupb|rdn", top):
        return "dcr_ppath"
    if top in ("rrst", "ren"):
        return "acsc"
    raise ValueError(f"noise from {device}, which belongs to no source of the budget")


def open_subckt(text, name, nets, renamed=None, instances=()):
    """Return a copy of subcircuit NAME as RENAMED with its internal NETS added to its ports,
    so a deck can hold them; INSTANCES maps an inner instance to (its opened model, extra nets)."""
    renamed = renamed or f"{name}_open"
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends[^\n]*", joined, re.I | re.M | re.S)
    if not found:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    lines = found.group(0).splitlines()
    lines[0] = re.sub(rf"^\.subckt\s+{name}\b", f".subckt {renamed}", lines[0], flags=re.I) + " " + " ".join(nets)
    changes = dict(instances)
    for index, line in enumerate(lines[1:], 1):
        fields = line.split()
        if fields and fields[0] in changes:
            model, extra = changes.pop(fields[0])
            lines[index] = " ".join(fields[:-1] + list(extra) + [model])
    if changes:
        raise ValueError(f"{name} holds no instance {', '.join(changes)}")
    return "\n".join(lines)


# ngspice

def noise_commands(point, outputs):
    """Return control lines that run .noise on each output net at one frozen point and write each
    run's spectral densities, then the operating point, to raw files named after the point."""
    lines = []
    for net in outputs:
        lines += [f"noise v({net}) vsense {NOISE_SWEEP} 1", "setplot noise1", "remzerovec",
                  f"write {point}_{net}.raw", "destroy all"]
    lines += ["op", f"write {point}_op.raw", "destroy all"]
    return lines


def alter_commands(values):
    """Return control lines that set the DC sources of VALUES {source: volts}."""
    return [f"alter {source} dc = {value:.6f}" for source, value in values.items()]


def noise_deck(title, header, netlist, body, points):
    """Return a deck that freezes BODY at each point (name, {source: volts}, outputs)."""
    control = []
    for name, values, outputs in points:
        control += alter_commands(values) + noise_commands(name, outputs)
    text = f"""
{body}
Vsense vsense 0 dc 0 ac 1
.control
set num_threads=1
{chr(10).join(control)}
.endc
"""
    return spice.deck(title, header, netlist, text)


def read_point(folder, point, outputs, holds):
    """Return a frozen point's noise currents {output: (frequency, {device: (white, flicker)})}
    in A^2/Hz, and its hold currents {net: A} flowing into the nets."""
    noise = {}
    for net in outputs:
        frequency, devices = phase_noise.read_noise(pathlib.Path(folder) / f"{point}_{net}.raw")
        noise[net] = (frequency, {name: (white / HOLD ** 2, flicker / HOLD ** 2)
                                  for name, (white, flicker) in devices.items()})
    _, op = phase_noise.read_raw(pathlib.Path(folder) / f"{point}_op.raw")
    currents = {}
    for net in holds:
        key = f"i(vh{net})"
        if key not in op:
            raise ValueError(f"{point}: the operating point has no current of the hold on {net}")
        currents[net] = -float(op[key][0])
    return noise, currents


def holds_text(values):
    """Return hold sources and noiseless resistors for {net: volts}."""
    return "\n".join(f"Vh{net} h{net} 0 dc {value:.6f}\nRh{net} h{net} {net} {HOLD} noisy=0"
                     for net, value in values.items())


# the ring

def ring_surroundings(vdd, netlist_text):
    """Return the oscillator cell's surroundings with the level shifter opened at its edge path."""
    text = fit.surroundings(vdd)
    line = "Xlvl vdd 0 vddi p0 n0 ck lvlshift"
    if line not in text:
        raise ValueError("the model fit's surroundings no longer hold the level shifter as expected")
    opened = open_subckt(netlist_text, "lvlshift", ["XA", "YA", "ZA"])
    return text.replace(line, "Xlvl vdd 0 vddi p0 n0 ck ls_xa ls_ya ls_za lvlshift_open") + "\n" + opened


LEVEL_SHIFTER_PATH = (("ls_xa", "fall"), ("ls_ya", "rise"), ("ls_za", "fall"), ("ck", "rise"))


@dataclasses.dataclass
class Kick:
    node: str
    charge: float
    time: float
    single: bool = True


def kick_schedule(start, period):
    """Return the ring's kicks: RING_KICKS on p0 at phases spread by the golden ratio, one on p0
    of twice the charge and VDDI_KICKS on VDDI, KICK_CYCLES periods apart."""
    kicks = []
    for index in range(RING_KICKS + 1 + VDDI_KICKS):
        at = start + index * KICK_CYCLES * period + ((index * GOLDEN) % 1.0) * period
        if index < RING_KICKS:
            kicks.append(Kick("p0", RING_CHARGE, at))
        elif index == RING_KICKS:
            kicks.append(Kick("p0", 2 * RING_CHARGE, at, single=False))
        else:
            kicks.append(Kick("vddi", VDDI_CHARGE, at))
    return kicks


def kick_source(node, kicks, width):
    """Return a current source of triangular kicks of WIDTH either side into NODE."""
    points = [(0.0, 0.0)]
    for kick in kicks:
        if kick.node == node:
            points += [(kick.time - width, 0.0), (kick.time, kick.charge / width), (kick.time + width, 0.0)]
    wave = " ".join(f"{t:.6e} {i:.6e}" for t, i in points)
    return f"Ik{node} 0 {node} pwl({wave})"


def code_levels(code, ip):
    """Return the idle code levels of the oscillator cell."""
    band, fine = code
    return fit.idle(fit.code_bits(band, int(round(fine)), ip))


def ring_transient(header, netlist, vdd, temp, code, ip):
    """Return the ring's kick transient deck, its kicks and its stop time."""
    period = 1 / F_OUT
    step = period / STEPS
    kicks = kick_schedule(SETTLE_TIME + 3 * period, period)
    stop = kicks[-1].time + (KICK_CYCLES + 1) * period
    saved = " ".join(f"v({net})" for net in RING_NODES + ("vddi",) + tuple(net for net, _ in LEVEL_SHIFTER_PATH))
    body = f"""
.temp {temp:.6g}
Vdd vdd 0 {vdd:.6g}
{fit.code_sources([(0.0, code_levels(code, ip))], vdd, ("upb", "dn", "rst"))}
{ring_surroundings(vdd, pathlib.Path(netlist).read_text())}

* charge kicks
{kick_source("p0", kicks, step)}
{kick_source("vddi", kicks, step)}

* Start the ring from a split state.
{fit.RING_START}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saved}
tran {step:.4e} {stop:.6e} 0 {step:.4e}
wrdata ring.txt {saved}
.endc
"""
    return spice.deck("Ring impulse sensitivity: charge kicks at 480 MHz", header, netlist, body), kicks, stop


@dataclasses.dataclass
class RingRun:
    period: float
    isf_phases: np.ndarray
    isf: np.ndarray            # s/C on p0 at the kicks' phases
    vddi_phases: np.ndarray
    vddi_isf: np.ndarray       # s/C on VDDI
    linearity: float           # double kick's departure in shares of the largest single shift
    delays: dict               # node -> rising crossing after p0's, in cycles
    frozen: list               # [{net: volts}] at PHASES phases of one cycle
    shifter: list              # [(net, {net: volts}, slew)] at the level shifter's crossings


def read_ring(path, kicks, vdd):
    """Measure the ring's transient: impulse sensitivity, linearity, node delays, frozen points."""
    waves = measure.read_wrdata(path)
    t = waves["time"]
    late = t > SETTLE_TIME
    swing = waves["v(p0)"][late]
    level = 0.5 * (swing.min() + swing.max())
    edges = measure.crossings(t, waves["v(p0)"], level, "rise")
    first_kick = kicks[0].time
    quiet = edges[(edges > SETTLE_TIME) & (edges < first_kick)]
    if quiet.size < 3:
        raise ValueError("the ring gave fewer than three edges before the first kick")
    period = float(np.mean(np.diff(quiet)))
    if abs(period * F_OUT - 1) > 0.05:
        raise ValueError(f"the ring runs at {1e-6 / period:.1f} MHz, not near {F_OUT / 1e6:.0f} MHz")

    # impulse sensitivity from each kick's shift
    phases, shifts = phase_noise.kick_shifts(edges, [kick.time for kick in kicks])
    charges = np.array([kick.charge for kick in kicks])
    sensitivity = shifts / charges
    ring = np.array([kick.node == "p0" and kick.single for kick in kicks])
    double = np.array([kick.node == "p0" and not kick.single for kick in kicks])
    vddi = np.array([kick.node == "vddi" for kick in kicks])
    expected = phase_noise.periodic_resample(phases[ring], shifts[ring], phases[double])[0]
    linearity = abs(shifts[double][0] - 2 * expected) / (2 * np.max(np.abs(shifts[ring])))

    # each node's delay behind p0
    delays = {}
    for node in RING_NODES:
        values = waves[f"v({node})"][late]
        rises = measure.crossings(t, waves[f"v({node})"], 0.5 * (values.min() + values.max()), "rise")
        rises = rises[(rises > quiet[0]) & (rises < quiet[-1])]
        if rises.size == 0:
            raise ValueError(f"{node} does not rise between the quiet edges")
        index = np.searchsorted(quiet, rises) - 1
        delays[node] = float(np.mean((rises - quiet[index]) / period) % 1.0)

    # frozen points over the last whole cycle before the kicks, and at the level shifter's
    # crossings after p0's rise; every held net takes its value at the point's time
    held = RING_NODES + ("vddi",) + tuple(net for net, _ in LEVEL_SHIFTER_PATH)
    start = quiet[-1] - period if quiet[-1] + period > first_kick else quiet[-1]
    frozen = [{net: float(np.interp(start + k * period / PHASES, t, waves[f"v({net})"])) for net in held}
              for k in range(PHASES)]
    shifter, after = [], start
    for net, direction in LEVEL_SHIFTER_PATH:
        crossing, slew = next_crossing(t, waves[f"v({net})"], 0.5 * vdd, direction, after)
        shifter.append((net, {name: float(np.interp(crossing, t, waves[f"v({name})"])) for name in held}, slew))
        after = crossing
    return RingRun(period, phases[ring], sensitivity[ring], phases[vddi], sensitivity[vddi], float(linearity),
                   delays, frozen, shifter)


def next_crossing(t, v, level, direction, after):
    """Return the first crossing of LEVEL in DIRECTION after AFTER, and the slew there (V/s)."""
    found = measure.crossings(t, v, level, direction)
    found = found[found > after]
    if found.size == 0:
        raise ValueError(f"no {direction} crossing after {after:.4e} s")
    at = float(found[0])
    index = int(np.searchsorted(t, at))
    slew = abs((v[index] - v[index - 1]) / (t[index] - t[index - 1]))
    return at, slew


def ring_noise_deck(header, netlist, vdd, temp, code, ip, run, part):
    """Return one of the two ring noise decks: every other phase of the cycle, and in part 0 the
    P-path's pulse beside its idle state, in part 1 the level shifter's crossings."""
    outputs = RING_NODES + ("vddi",)
    points = [(f"phase{k}", {f"vh{net}": value for net, value in values.items()}, outputs)
              for k, values in enumerate(run.frozen) if k % 2 == part]
    if part == 0:
        values = {f"vh{net}": value for net, value in run.frozen[0].items()}
        points.append(("pump", dict(values, vupb=0.0, vdn=vdd), ("vddi",)))
        points.append(("idle", dict(values, vupb=vdd, vdn=0.0), ("vddi",)))
    else:
        for net, values, _ in run.shifter:
            points.append((f"shift_{net}", {f"vh{name}": value for name, value in values.items()}, (net,)))
    body = f"""
.temp {temp:.6g}
Vdd vdd 0 {vdd:.6g}
{fit.code_sources([(0.0, code_levels(code, ip))], vdd, ("upb", "dn", "rst"))}
{ring_surroundings(vdd, pathlib.Path(netlist).read_text())}
{holds_text(run.frozen[0])}
"""
    return noise_deck(f"Ring noise at frozen points, part {part}", header, netlist, body, points)


# edge blocks

EDGE = 60e-12
SOURCE_RESISTANCE = 50


@dataclasses.dataclass
class EdgeBlock:
    source: str
    title: str
    body: str                  # circuit with stimulus sources named in SOURCES
    stimuli: dict              # source -> the net its value is read from
    inputs: tuple              # nets held at their values but not counted
    paths: tuple               # ((net, direction), ...) per edge path, in the edge's order
    after: float               # each path's last net crosses first after this time
    stop: float
    step: float
    rate: float


def divider_block(netlist_text, vdd):
    """Return the divider from the level shifter's edge at 480 MHz to DIV's rise, N = 15.

    The first cell's dynamic node B2 is held but not counted: with nothing holding it at DC, a
    frozen point gives it no charging current."""
    period = 1 / F_OUT
    release = 3e-9
    # The divider is a level above the cells, so its deck includes it from circuits/.
    divider_text = (ROOT / "circuits" / "divider.sp").read_text()
    opened = "\n".join([open_subckt(netlist_text, "div23", ["B2"]),
                        open_subckt(divider_text, "divider", ["CLK0", "MOD0", "B2_0"],
                                    instances={"X0": ("div23_open", ["B2_0"])})])
    body = f"""
Vdd vdd 0 {vdd:.6g}

* level shifter's output edges at 480 MHz through its output inverter
Vck ck_s 0 pulse({vdd:.6g} 0 0.5n {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
Rck ck_s ck_r {SOURCE_RESISTANCE}
Xdrv ck ck_r vdd 0 sg13g2_inv_2
Xwck ck 0 cparasitic c=10f

* N = 15 and the release through the logic's kit buffers
Vrstb rstb_s 0 pwl(0 0 {release:.4e} 0 {release + 80e-12:.4e} {vdd:.6g})
Xbrstb rstb rstb_s vdd 0 sg13g2_buf_1
Vp p_s 0 dc {vdd:.6g}
Xbp p p_s vdd 0 sg13g2_buf_1
Xdiv vdd 0 ck p p p rstb div clk0 mod0 b2_0 divider_open
{opened}

* detector's delay and stretch inputs, the logic's DIVCLK buffer and the wire
Xdl1 div_late div vdd 0 sg13g2_dlygate4sd3_1
Xor div_clock div div_late vdd 0 sg13g2_or2_1
Xdivclk divclk div vdd 0 sg13g2_buf_1
Xwdiv div 0 cparasitic c=5f
"""
    return EdgeBlock("divider_pfd_refbuf", "divider", body, {"vck": "ck_s", "vrstb": "rstb_s"}, ("ck", "b2_0"),
                     ((("clk0", "rise"), ("mod0", "rise"), ("div", "rise")),),
                     release, release + (N + 3) * period, period / 100, F_REF)


def pfd_block(netlist_text, vdd):
    """Return the reference buffer and detector from REF and DIV to UPB's fall and DN's rise, with
    REF and DIV together as in lock."""
    nets = ["REF_CLOCK", "UP_QB", "UPB_STAGE0", "UPB_STAGE1", "DIV_CLOCK", "DN_Q", "DN_N"]
    body = f"""
Vdd vdd 0 {vdd:.6g}

* reference through its source impedance and the reference buffer
Vref ref_s 0 pulse(0 {vdd:.6g} 2n {EDGE:.3e} {EDGE:.3e} 15n 31.25n)
Rref ref_s ref_in {SOURCE_RESISTANCE}
Xrefbuf ref_i ref_in vdd 0 sg13g2_buf_2
Xwref ref_i 0 cparasitic c=5f

* divider output through its output stage's resistance
Vdiv div_s 0 pulse(0 {vdd:.6g} 2n {EDGE:.3e} {EDGE:.3e} 1n 31.25n)
Rdiv div_s div 200
Vrstb rstb_s 0 dc {vdd:.6g}
Xbrstb rstb rstb_s vdd 0 sg13g2_buf_1
Xpfd vdd 0 ref_i div rstb up upb dn dnb bb {" ".join(net.lower() for net in nets)} pfd_open
{open_subckt(netlist_text, "pfd", nets)}

* P-path switch gates, wires and the logic's BB flip-flop
XLOADUP vdd up vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16
XLOADUPB vdd upb vdd vdd sg13_lv_pmos w=80u l=0.13u ng=20
XLOADDN 0 dn 0 0 sg13_lv_nmos w=40u l=0.13u ng=10
XLOADDNB 0 dnb 0 0 sg13_lv_nmos w=40u l=0.13u ng=16
XWIREUP up 0 cparasitic c=10f
XWIREUPB upb 0 cparasitic c=10f
XWIREDN dn 0 cparasitic c=10f
XWIREDNB dnb 0 cparasitic c=10f
XBBLOAD bb_q bb_qn ref_i bb rstb vdd 0 sg13g2_dfrbp_1
"""
    paths = ((("ref_i", "rise"), ("ref_clock", "rise"), ("up_qb", "fall"), ("upb_stage0", "fall"),
              ("upb_stage1", "rise"), ("upb", "fall")),
             (("div_clock", "rise"), ("dn_q", "rise"), ("dn_n", "fall"), ("dn", "rise")))
    return EdgeBlock("divider_pfd_refbuf", "reference buffer and detector", body,
                     {"vref": "ref_s", "vdiv": "div_s"}, ("ref_in", "div"), paths, 2e-9, 7e-9, 10e-12, F_REF)


def dcc_block(netlist_text, vdd):
    """Return the corrector, its clock gate and driver from IN's rise to OUT's rise into 300 fF,
    at 480 MHz and 50 % with the integrator parked at the steering centre."""
    period = 1 / F_OUT
    nets = ["SA", "RA", "RAB", "SB", "RB", "CK", "CKB", "G", "D2"]
    body = f"""
Vdd vdd 0 {vdd:.6g}
Xbias vdd 0 vdd vdd vdd ib_dcc bias

* clock at 480 MHz, 50 %, through the level shifter's output inverter
Vclk clk_s 0 pulse(0 {vdd:.6g} 0 {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
Rclk clk_s clk_r {SOURCE_RESISTANCE}
Xdrv in clk_r vdd 0 sg13g2_inv_2
Xwire in 0 cparasitic c=15f

* parked corrector with its clock enabled, through kit buffers
Ven en_s 0 dc 0
Xenbuf en en_s vdd 0 sg13g2_buf_1
Vcken cken_s 0 dc {vdd:.6g}
Xckbuf cken cken_s vdd 0 sg13g2_buf_1
Xdcc vdd 0 in en cken ib_dcc out {" ".join(net.lower() for net in nets)} dcc_open
{open_subckt(netlist_text, "dcc", nets)}
Xtree out 0 cparasitic c=300f
"""
    path = (("sa", "fall"), ("ra", "rise"), ("rab", "fall"), ("sb", "rise"), ("rb", "fall"), ("ck", "rise"),
            ("ckb", "fall"), ("g", "rise"), ("d2", "fall"), ("out", "rise"))
    return EdgeBlock("corrector_driver", "corrector and driver", body, {"vclk": "clk_s"}, ("in",), (path,),
                     12 * period, 16 * period, period / 100, F_OUT)


def edge_transient(block, header, netlist, temp):
    """Return the transient deck of an edge block."""
    nets = [net for path in block.paths for net, _ in path] + list(block.inputs) + list(block.stimuli.values())
    saved = " ".join(f"v({net})" for net in dict.fromkeys(nets))
    body = f"""
.temp {temp:.6g}
{block.body}
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {saved}
tran {block.step:.4e} {block.stop:.6e} 0 {block.step:.4e}
wrdata edges.txt {saved}
.endc
"""
    return spice.deck(f"Edge noise, {block.title}: transient", header, netlist, body)


@dataclasses.dataclass
class Crossing:
    net: str
    time: float
    slew: float
    values: dict       # held net or stimulus source -> volts at the crossing


def read_edges(block, path, vdd):
    """Return the crossings of each edge path's nets, found back from its last net's crossing."""
    waves = measure.read_wrdata(path)
    t = waves["time"]
    held = list(dict.fromkeys([net for p in block.paths for net, _ in p] + list(block.inputs)))
    crossings = []
    for edge_path in block.paths:
        last_net, last_direction = edge_path[-1]
        at, slew = next_crossing(t, waves[f"v({last_net})"], 0.5 * vdd, last_direction, block.after)
        found = [(last_net, at, slew)]
        for net, direction in reversed(edge_path[:-1]):
            times = measure.crossings(t, waves[f"v({net})"], 0.5 * vdd, direction)
            times = times[times < found[-1][1]]
            if times.size == 0 or found[-1][1] - times[-1] > 1e-9:
                raise ValueError(f"{block.title}: {net} has no {direction} edge within 1 ns before {found[-1][0]}'s")
            index = int(np.searchsorted(t, times[-1]))
            wave = waves[f"v({net})"]
            found.append((net, float(times[-1]), abs((wave[index] - wave[index - 1]) / (t[index] - t[index - 1]))))
        for net, at, slew in reversed(found):
            values = {f"vh{name}": float(np.interp(at, t, waves[f"v({name})"])) for name in held}
            values.update({source: float(np.interp(at, t, waves[f"v({node})"]))
                           for source, node in block.stimuli.items()})
            crossings.append(Crossing(net, at, slew, values))
    return crossings


def edge_noise_deck(block, header, netlist, temp, crossings):
    """Return the noise deck of an edge block frozen at each path net's crossing."""
    held = {name[2:]: value for name, value in crossings[0].values.items() if name.startswith("vh")}
    body = f"""
.temp {temp:.6g}
{block.body}
{holds_text(held)}
"""
    points = [(f"edge_{crossing.net}", crossing.values, (crossing.net,)) for crossing in crossings]
    return noise_deck(f"Edge noise, {block.title}: frozen crossings", header, netlist, body, points)


def edge_source(block, folder, crossings, vdd, frequency):
    """Return the block's time noise S_x(f) by source in s^2/Hz on FREQUENCY, the sum over its
    path nets."""
    result = {}
    held = [name[2:] for name in crossings[0].values if name.startswith("vh")]
    for crossing in crossings:
        noise, currents = read_point(folder, f"edge_{crossing.net}", (crossing.net,), held)
        grid, devices = noise[crossing.net]
        window = 0.5 * vdd / crossing.slew
        by_source = {}
        for device, (white, flicker) in devices.items():
            source = "bias" if device.lower().split(".")[1:2] == ["xbias"] else block.source
            by_source[source] = by_source.get(source, 0) + white + flicker
        for source, density in by_source.items():
            result[source] = result.get(source, 0) + phase_noise.edge_noise(
                frequency, grid, density, currents[crossing.net], window, block.rate)
    return result


def pulse_width(path, vdd, after):
    """Return DN's first high pulse after AFTER in the detector's transient: the P-path's pulse."""
    waves = measure.read_wrdata(path)
    t, dn = waves["time"], waves["v(dn)"]
    rise, _ = next_crossing(t, dn, 0.5 * vdd, "rise", after)
    fall, _ = next_crossing(t, dn, 0.5 * vdd, "fall", rise)
    return fall - rise


# the ring's sources through its impulse sensitivity

def interpolate_power(frequency, grid, power):
    """Return a power density given on GRID at FREQUENCY, a power law between the grid's points."""
    return np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.asarray(power) + 1e-300)))


def ring_sources(run, folders, groups, duty, frequency):
    """Return the free-running ring's fractional frequency noise S_y(f) by source on FREQUENCY.

    Each device's noise current at each held node is weighed by that node's impulse sensitivity:
    a device on a ring node by the node's, less VDDI's for the current it draws from VDDI; a
    device that reaches VDDI alone by VDDI's. The P-path's noise flows only in its pulses, DUTY of
    each reference cycle."""
    grid = np.arange(PHASES) / PHASES
    sensitivity = {node: phase_noise.periodic_resample(run.isf_phases + run.delays[node], run.isf, grid)
                   for node in RING_NODES}
    supply = phase_noise.periodic_resample(run.vddi_phases, run.vddi_isf, grid)
    outputs = RING_NODES + ("vddi",)
    held = outputs + tuple(net for net, _ in LEVEL_SHIFTER_PATH)

    # noise currents by device, node and phase
    table, noise_grid = {}, None
    for k in range(PHASES):
        noise, _ = read_point(folders[k % 2], f"phase{k}", outputs, held)
        for node, (grid_f, devices) in noise.items():
            noise_grid = grid_f
            for device, (white, flicker) in devices.items():
                entry = table.setdefault(device, {})
                entry.setdefault(node, [None] * PHASES)[k] = (white, flicker)
    white_index = int(np.argmin(np.abs(np.log(noise_grid / WHITE_AT))))

    def by_phase(entry, node):
        """Return a device's white (P) and flicker (P x F) current densities at NODE, zero where
        it does not reach the node."""
        white = np.zeros(PHASES)
        flicker = np.zeros((PHASES, noise_grid.size))
        for k, value in enumerate(entry.get(node, [None] * PHASES)):
            if value is not None:
                white[k] = value[0][white_index]
                flicker[k] = value[1]
        return white, flicker

    result = {}
    for device, entry in table.items():
        source = source_of(device, groups)
        white_v, flicker_v = by_phase(entry, "vddi")
        strength = {node: by_phase(entry, node)[0].mean() for node in RING_NODES}
        node = max(strength, key=strength.get)
        if strength[node] > 0.1 * white_v.mean():
            white_x, flicker_x = by_phase(entry, node)
            gamma_white = sensitivity[node] * np.sqrt(white_x) - supply * np.sqrt(white_v)
            gamma_flicker = (sensitivity[node][:, None] * np.sqrt(flicker_x)
                             - supply[:, None] * np.sqrt(flicker_v))
        else:
            # a source on VDDI alone: its whole spectrum, shaped by the ACSC, as slow noise
            gamma_white = np.zeros(PHASES)
            gamma_flicker = supply[:, None] * np.sqrt(flicker_v + white_v[:, None])
        density = phase_noise.frequency_noise(gamma_white, gamma_flicker)
        result[source] = result.get(source, 0) + density

    # the P-path's noise in its pulses, beyond its idle noise
    pump, _ = read_point(folders[0], "pump", ("vddi",), held)
    idle, _ = read_point(folders[0], "idle", ("vddi",), held)
    mean_supply = float(np.mean(supply))
    for device, (white, flicker) in pump["vddi"][1].items():
        source = source_of(device, groups)
        if source not in ("dcr_ppath", "bias"):
            continue
        white_idle, flicker_idle = idle["vddi"][1].get(device, (np.zeros_like(white), np.zeros_like(flicker)))
        extra_white = max(white[white_index] - white_idle[white_index], 0.0)
        extra_flicker = np.maximum(flicker - flicker_idle, 0.0)
        result[source] = result.get(source, 0) + mean_supply ** 2 * (duty * extra_white + duty ** 2 * extra_flicker)

    return {source: interpolate_power(frequency, noise_grid, density) for source, density in result.items()}


def level_shifter_noise(run, folder, vdd, frequency):
    """Return the level shifter's time noise S_x(f) in s^2/Hz on its every output edge."""
    held = RING_NODES + ("vddi",) + tuple(net for net, _ in LEVEL_SHIFTER_PATH)
    total = np.zeros_like(frequency)
    for net, _, slew in run.shifter:
        noise, currents = read_point(folder, f"shift_{net}", (net,), held)
        grid, devices = noise[net]
        current_density = sum(white + flicker for white, flicker in devices.values())
        total = total + phase_noise.edge_noise(frequency, grid, current_density, currents[net], 0.5 * vdd / slew,
                                               F_OUT)
    return total


# the loop and the result

@dataclasses.dataclass
class Loop:
    g: float             # P-path's gain a reference cycle
    dither: float        # the model's limit cycle at N = 15, s peak to peak
    gear: float          # integral path's lock gear, fine LSB a cycle
    lsb: float           # one fine LSB's share of f at N = 15's code
    origin: str          # where the four came from

    @property
    def bb(self):
        return phase_noise.bb_gain(self.dither)

    def transfer(self, frequency):
        return phase_noise.loop_transfer(frequency, self.g, self.bb, self.gear * self.lsb, F_REF)


def lock_gear():
    """Return the logic's lock gear at reset in fine LSB a cycle, from rtl/register_block.sv."""
    text = (ROOT / "rtl" / "register_block.sv").read_text()
    found = re.search(r"lock_gear\s*<=\s*4'd(\d+)\s*;", text)
    if not found:
        raise ValueError("rtl/register_block.sv sets no lock gear at reset")
    return 2 ** int(found.group(1)) / 256


def fine_step(parameters, code):
    """Return one fine LSB's share of f at CODE on a ring card."""
    band, fine = code
    low = card.operating_point(parameters, card.conductance_between(parameters, band, fine))[1]
    high = card.operating_point(parameters, card.conductance_between(parameters, band, fine + 1))[1]
    return (high - low) / low


@dataclasses.dataclass
class Result:
    frequency: np.ndarray
    dbc: dict                 # source -> dBc/Hz at the output
    jitter: dict              # source -> rms s over BAND
    total_jitter: float
    loop: Loop
    ring: RingRun
    pulse: float
    code: tuple


def shape(loop, frequency, free, shifter, edges):
    """Return the output's time noise by source: the oscillator's sources through 1 - H, the
    detector's inputs through H, the corrector as it is. The level shifter's noise is taken as it
    is too, which leaves out the loop's hold on its slow part, which the divider also sees."""
    transfer = loop.transfer(frequency)
    out = {source: np.abs(1 - transfer) ** 2 * phase_noise.time_noise(frequency, density)
           for source, density in free.items()}
    out["level_shifter"] = shifter
    for source, density in edges.items():
        out[source] = out.get(source, 0) + density * (np.abs(transfer) ** 2 if source == "divider_pfd_refbuf" else 1)
    return out


def combine(out, frequency, loop, ring, pulse, code):
    """Return the Result of the output's time noise by source."""
    total = sum(out.values())
    dbc = {source: phase_noise.phase_noise_dbc(np.maximum(np.broadcast_to(out.get(source, 0.0), frequency.shape),
                                                          1e-60), F_OUT)
           for source in SOURCES}
    dbc["total"] = phase_noise.phase_noise_dbc(total, F_OUT)
    jitter = {source: phase_noise.rms_jitter(frequency, dbc[source], F_OUT, *BAND) for source in SOURCES}
    return Result(frequency, dbc, jitter, phase_noise.rms_jitter(frequency, dbc["total"], F_OUT, *BAND),
                  loop, ring, pulse, code)


def edge_blocks(netlist_text, vdd):
    """Return the edge blocks and their run folders' names."""
    return ([divider_block(netlist_text, vdd), pfd_block(netlist_text, vdd), dcc_block(netlist_text, vdd)],
            ["divider", "pfd", "dcc"])


def simulate(header, netlist, folder, vdd, temp, code, ip):
    """Run the ring's kicks, the edge blocks' transients and every frozen noise point."""
    folder = pathlib.Path(folder)
    blocks, names = edge_blocks(pathlib.Path(netlist).read_text(), vdd)

    # transients: the ring's kicks beside the edge blocks
    ring_text, kicks, _ = ring_transient(header, netlist, vdd, temp, code, ip)
    print(f"budget: ring transient with {len(kicks)} kicks, edge block transients", file=sys.stderr)
    jobs = [(ring_text, folder / "ring", "ring")]
    jobs += [(edge_transient(block, header, netlist, temp), folder / name, f"{name}_tran")
             for block, name in zip(blocks, names)]
    spice.run_all(jobs)
    ring = read_ring(folder / "ring" / "ring.txt", kicks, vdd)
    print(f"budget: ring at {1e-6 / ring.period:.2f} MHz, double kick off by {ring.linearity:.3f} of the "
          f"largest shift", file=sys.stderr)
    if ring.linearity > LINEARITY:
        raise ValueError(f"a kick of twice the charge departs from twice the shift by {ring.linearity:.3f} of "
                         f"the largest shift, above {LINEARITY}: the kicks are not small")
    crossings = [read_edges(block, folder / name / "edges.txt", vdd) for block, name in zip(blocks, names)]

    # frozen noise points
    jobs = [(ring_noise_deck(header, netlist, vdd, temp, code, ip, ring, part), folder / f"ring_noise{part}",
             f"ring_noise{part}") for part in (0, 1)]
    jobs += [(edge_noise_deck(block, header, netlist, temp, found), folder / name, f"{name}_noise")
             for block, found, name in zip(blocks, crossings, names)]
    print(f"budget: .noise at {PHASES} phases of the ring and at {sum(map(len, crossings))} edge crossings",
          file=sys.stderr)
    spice.run_all(jobs)
    return kicks


def analyse(netlist, folder, vdd, code, loop, kicks):
    """Read the runs that simulate() made and return the Result."""
    folder = pathlib.Path(folder)
    netlist_text = pathlib.Path(netlist).read_text()
    groups = dco_groups(netlist_text)
    blocks, names = edge_blocks(netlist_text, vdd)
    ring = read_ring(folder / "ring" / "ring.txt", kicks, vdd)
    crossings = [read_edges(block, folder / name / "edges.txt", vdd) for block, name in zip(blocks, names)]
    pulse = pulse_width(folder / "pfd" / "edges.txt", vdd, blocks[1].after)

    frequency = OFFSETS
    free = ring_sources(ring, [folder / "ring_noise0", folder / "ring_noise1"], groups, pulse * F_REF, frequency)
    shifter = level_shifter_noise(ring, folder / "ring_noise1", vdd, frequency)
    edges, direct = {}, {}
    for block, found, name in zip(blocks, crossings, names):
        for source, density in edge_source(block, folder / name, found, vdd, frequency).items():
            # the bias reaches the corrector's edges as they are, not through the loop
            target = direct if source == "bias" else edges
            target[source] = target.get(source, 0) + density
    out = shape(loop, frequency, free, shifter, edges)
    for source, density in direct.items():
        out[source] = out.get(source, 0) + density
    return combine(out, frequency, loop, ring, pulse, code)


def run_budget(header, netlist, folder, vdd, temp, code, ip, loop):
    """Simulate the sources at N = 15's code and return the Result."""
    kicks = simulate(header, netlist, folder, vdd, temp, code, ip)
    return analyse(netlist, folder, vdd, code, loop, kicks)


# reports

def table_lines(result):
    """Return the printed table: each source's rms jitter and its share of the total power."""
    lines = [f"{'source':<30}{'rms jitter':>12}{'share':>8}"]
    for source in SOURCES:
        share = (result.jitter[source] / result.total_jitter) ** 2 * 100
        lines.append(f"{TITLES[source]:<30}{result.jitter[source] * 1e12:>9.3f} ps{share:>7.1f}%")
    lines.append(f"{'total (root sum of squares)':<30}{result.total_jitter * 1e12:>9.3f} ps")
    return lines


def summary_lines(result):
    """Return the estimate's statement, the loop's gains and the deterministic jitter beside it."""
    loop = result.loop
    band, fine = result.code
    return [
        f"Random jitter at {F_OUT / 1e6:.0f} MHz (N = {N}), {BAND[0] / 1e3:.0f} kHz to {BAND[1] / 1e6:.0f} MHz: "
        f"{result.total_jitter * 1e12:.2f} ps rms. This is an estimate: ngspice has no periodic noise "
        "analysis, so device noise from .noise at frozen operating points is carried to the output "
        "through the ring's impulse sensitivity from charge kicks and the loop's linear model.",
        "The reference is taken as noiseless.",
        f"P-path gain g = {loop.g:.4g} a reference cycle; BB describing-function gain "
        f"{loop.bb * 1e-12:.4g} per ps for a {loop.dither * 1e12:.3g} ps peak-to-peak limit cycle, with the "
        f"integral path's lock gear of {loop.gear:g} LSB a cycle and one LSB {loop.lsb * 100:.4g} % of f "
        f"({loop.origin}).",
        f"Deterministic jitter beside it, not inside it: the BB limit cycle of {loop.dither * 1e12:.3g} ps "
        f"peak to peak ({loop.dither / (2 * math.sqrt(2)) * 1e12:.3g} ps rms as a sine).",
        f"Ring at band {band}, fine {fine:.0f}: {1e-6 / result.ring.period:.2f} MHz free-running; "
        f"{RING_KICKS} kicks of {RING_CHARGE * 1e15:g} fC on p0 and {VDDI_KICKS} of {VDDI_CHARGE * 1e15:g} fC "
        f"on VDDI, a double kick within {result.ring.linearity * 100:.1f} % of linear; "
        f"P-path pulse {result.pulse * 1e12:.0f} ps a reference cycle.",
    ]


def write_csv(path, result):
    """Write the output's single-sideband phase noise by source in dBc/Hz."""
    columns = list(SOURCES) + ["total"]
    lines = ["offset_hz," + ",".join(columns)]
    for k, offset in enumerate(result.frequency):
        lines.append(f"{offset:.6g}," + ",".join(f"{result.dbc[name][k]:.3f}" for name in columns))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def plot(path, result, label):
    """Draw the output's phase noise by source."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 4.2), dpi=100)
    for source in SOURCES:
        axes.semilogx(result.frequency, result.dbc[source], label=TITLES[source], linewidth=1.2)
    axes.semilogx(result.frequency, result.dbc["total"], color="black", linewidth=2,
                  label=f"total, {result.total_jitter * 1e12:.2f} ps rms")
    for edge in BAND:
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    top = math.ceil(float(np.max(result.dbc["total"])) / 10) * 10 + 10
    axes.set_ylim(top - 100, top)
    axes.set_xlim(result.frequency[0], result.frequency[-1])
    axes.set_xlabel("offset from 480 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Phase noise by source, estimate ({label})", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def commit():
    """Return the commit the run was made on, marked when the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return head + (" with uncommitted changes" if dirty else "")


def record(path, result, label, made_on):
    """Write the recorded result of a make budget run."""
    lines = [f"Generated by make budget (doorail/budget.py) on commit {made_on}: {label}.", ""]
    lines += summary_lines(result) + [""] + table_lines(result)
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# make budget

HEADER = """* {corner}
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.option method=trap
.temp {temp}
.param vdd={vdd}
.include "{cells}"
"""

CELLS = ("bias", "lvlshift", "acsc", "div23", "pfd", "dcc")


def typical_files(folder, pdk_root, dco):
    """Write the tt header and the cells (the drawn oscillator's extraction and the other blocks'
    schematics) that signoff would give a bench, and return their paths."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = pathlib.Path(pdk_root) / spice.KIT
    models = kit / "libs.tech" / "ngspice" / "models"
    header = folder / "header.spice"
    header.write_text(HEADER.format(corner="tt", models=models, temp=27, vdd=1.2,
                                    cells=kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    dco = pathlib.Path(dco)
    if not dco.is_file():
        raise ValueError(f"{dco} is missing: make layout-view extracts the oscillator cell")
    parts = ["* The cells of the budget: dco extracted, the rest schematic", dco.read_text()]
    parts += [(ROOT / "circuits" / f"{name}.sp").read_text() for name in CELLS]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return header, netlist


def card_loop(card_path, folder):
    """Return the Loop at N = 15 from a ring card: g and the dither from the model's phase steps
    at N = 15 on that card, the lock gear from the logic, the LSB from the card."""
    from model import deck

    parameters = card.read_card(card_path)
    built = deck.build(pathlib.Path(folder) / "model_build")
    scenario, steps = runs.bandwidth_scenario(card_path, N, parameters)
    figures = runs.bandwidth_figures(deck.run(scenario, pathlib.Path(folder) / "bandwidth", "n15", built), steps)
    band, fine, _ = deck.settle_codes(parameters, N)
    return Loop(figures["g_measured"], figures["dither_s"], lock_gear(), fine_step(parameters, (band, fine)),
                f"g and the dither from the model's phase steps at N = {N} on {card_path}"), (band, fine)


def print_result(result):
    """Print the estimate's statement and table."""
    for line in summary_lines(result) + table_lines(result):
        print(line)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--card", default=str(ROOT / "model" / "ring_tt.sp"))
    parser.add_argument("--dco", default=str(ROOT / "build" / "layout" / "dco.spice"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "budget"))
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("--plot", default=None)
    parser.add_argument("--csv", default=None)
    parser.add_argument("--record", default=None)
    arguments = parser.parse_args()

    # name the commit before the plot and record change the tree
    made_on = commit()
    pdk_root = arguments.pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = pathlib.Path(arguments.folder)
    start = spice.cpu_minutes()
    header, netlist = typical_files(folder, pdk_root, arguments.dco)
    print(f"budget: the loop at N = {N} from {arguments.card}", file=sys.stderr)
    loop, code = card_loop(arguments.card, folder)
    print(f"budget: g = {loop.g:.4g}, dither {loop.dither * 1e12:.3g} ps peak to peak, band {code[0]}, "
          f"fine {code[1]:.1f}", file=sys.stderr)
    ip = runs.ip_defaults()[N]
    result = run_budget(header, netlist, folder, 1.2, 27.0, code, ip, loop)
    label = f"tt, extracted oscillator cell, loop from the card {pathlib.Path(arguments.card).name}"
    print_result(result)
    if arguments.csv:
        write_csv(arguments.csv, result)
    if arguments.plot:
        plot(arguments.plot, result, label)
    if arguments.record:
        record(arguments.record, result, label, made_on)
    print(f"budget: {spice.cpu_minutes() - start:.2f} CPU-minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        sys.exit(1)
