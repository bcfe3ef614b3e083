"""Oscillator codes at the corner"""

import dataclasses
import pathlib
import re
import sys

import numpy as np
from scipy import interpolate, optimize

from doorail import measure, spice

ROOT = spice.ROOT
BANDS = spice.BANDS
ROWS = BANDS - 1
FINE_BITS = spice.FINE_BITS
FINE_MAX = 2**FINE_BITS - 1
FINE_MID = 2 ** (FINE_BITS - 1)
IP_BITS = spice.IP_BITS
# upper fine bits that the replica DCR copies, through its own REPB ports
REPLICA_BITS = 4
REF_HZ = 32e6

# DC sweeps of the DCR and its replica
DC_LOW = 0.3
DC_STEP = 0.02
SUPPLY_STEP = 0.01
REPLICA_LOW = 0.8

# VDDI levels of the ring transient: they cover 256 to 480 MHz at every corner with the drawn
# cell, whose top band at ss sits near 0.84 V.
LEVELS = tuple(np.round(np.arange(0.46, 0.8601, 0.025), 4))
FIRST_SETTLE = 6e-9
SETTLE = 2e-9
# Hold each level for at least this many ring periods at the lowest frequency that any corner
# gives there (GUESS_VDDI, GUESS_HZ), at least MIN_WINDOW. The ring's eight phases are
# measured, so two periods resolve a step of 0.002 % of f.
PERIODS = 3
MIN_WINDOW = 8e-9
GUESS_VDDI = (0.30, 0.34, 0.37, 0.40, 0.43, 0.46, 0.50, 0.55, 0.65)
GUESS_HZ = (3e6, 9e6, 24e6, 46e6, 74e6, 100e6, 140e6, 200e6, 340e6)
# A level whose window holds too few edges is held again in a second deck: for RETRY_PERIODS
# periods of the rate its first window showed, or for PERIODS periods of STOPPED_HZ when it
# showed less than one period. A level that still gives no frequency there is left out, as
# the ring runs below STOPPED_HZ or not at all. The slowest code at any corner or crossing runs
# above 60 MHz, so such a level lies well below every code.
RETRY_PERIODS = 4
STOPPED_HZ = 20e6
# Every code solved from a characterisation that left levels out must sit this far above the
# highest of them, so that it lies at least one level step inside the levels that run.
STOP_MARGIN = 0.05
RETRY_FOLDER = "codes_ring_again"
RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
RAMP = 0.3e-9
MAX_STEP = 20e-12
SAMPLE = 5e-12

CODE_RESISTANCE = 100


def supply_level(header):
    """Return the corner's supply from the header's .param vdd line."""
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", pathlib.Path(header).read_text(), re.I | re.M)
    if not found:
        raise ValueError(f"{header}: no .param vdd line")
    return float(found.group(1))


def require_cells(netlist, names):
    """Raise a ValueError unless NETLIST defines every subcircuit in NAMES."""
    text = pathlib.Path(netlist).read_text()
    missing = [name for name in names if not re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M)]
    if missing:
        raise ValueError(f"{netlist} holds no {', '.join(missing)}: the characterisation needs them")


def code_levels(band, fine):
    """Return the levels, 0 or 1, of BANDB14..0, FINEB11..0 for BAND and FINE (active low)."""
    if not 0 <= band < BANDS or not 0 <= fine <= FINE_MAX:
        raise ValueError(f"band {band}, fine {fine} is not a code of this oscillator")
    bandb = [0 if k < band else 1 for k in range(ROWS - 1, -1, -1)]
    fineb = [0 if (fine >> k) & 1 else 1 for k in range(FINE_BITS - 1, -1, -1)]
    return bandb, fineb


def with_replica(fines):
    """Return the fine code's nets, MSB first, followed by the replica's copy of the upper
    REPLICA_BITS. A deck that holds its code holds the copy at the live code, so the copy's
    ports share the upper fine nets."""
    nets = fines.split()
    return " ".join(nets + nets[:REPLICA_BITS])


def dco_ports(suffix="", copy=False):
    """Return the dco's code port nets in order, each with SUFFIX. The fine nets carry the
    replica's copy after them: the upper fine nets again, or with COPY its own nets repbK."""
    bands = " ".join(f"bandb{k}{suffix}" for k in range(ROWS - 1, -1, -1))
    fines = " ".join(f"fineb{k}{suffix}" for k in range(FINE_BITS - 1, -1, -1))
    if copy:
        fines += " " + " ".join(f"repb{k}{suffix}" for k in range(FINE_BITS - 1, FINE_BITS - REPLICA_BITS - 1, -1))
    else:
        fines = with_replica(fines)
    ips = " ".join(f"ipb{k}{suffix}" for k in range(IP_BITS - 1, -1, -1))
    return bands, fines, ips


# DC deck
# One dco copy a path: copy 0 has every row and bit off (base), copies 1..15 one row each,
# copies 16..27 one fine bit each. Each copy's VDD and VRDDI reach it through its own ammeter.
# Pass 1 sweeps VDDI with VRDDI at VDD, pass 2 sweeps VRDDI with VDDI at VDD, both again with
# VDD raised by SUPPLY_STEP.

def dc_paths():
    """Return (name, band rows on, fine bits on) of every copy in the DC deck."""
    paths = [("base", (), ())]
    paths += [(f"row{k}", (k,), ()) for k in range(ROWS)]
    paths += [(f"fine{k}", (), (k,)) for k in range(FINE_BITS)]
    return paths


def dc_deck(header, netlist, vdd, supply=True):
    """Return the DC deck of the DCR paths, and of the replica and with VDD raised if SUPPLY."""
    lines = []
    for index, (name, rows, bits) in enumerate(dc_paths()):
        bandb = " ".join("0" if k in rows else f"vdd{index}" for k in range(ROWS - 1, -1, -1))
        fineb = " ".join("0" if k in bits else f"vdd{index}" for k in range(FINE_BITS - 1, -1, -1))
        ipb = " ".join(f"vdd{index}" for _ in range(IP_BITS))
        ring = " ".join(f"r{index}_{k}" for k in range(8))
        lines.append(f"Va{index} vdd vdd{index} 0\nVr{index} vr vrddi{index} 0\n"
                     f"Xp{index} vdd{index} 0 vddi vrddi{index} {ring} {bandb} {with_replica(fineb)} {ipb} "
                     f"vdd{index} 0 0 vdd{index} dco")
    count = len(dc_paths())
    currents = " ".join(f"i(va{k})" for k in range(count))
    replica = " ".join(f"i(vr{k})" for k in range(count))
    top = vdd - DC_STEP
    raised = vdd + SUPPLY_STEP
    body = f"""
Vdd vdd 0 {vdd}
Vi vddi 0 {vdd}
Vr vr 0 {vdd}
{chr(10).join(lines)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
dc Vi {DC_LOW} {top:.4f} {DC_STEP}
wrdata dcr.data {currents}
{"" if supply else "quit"}
dc Vr {REPLICA_LOW} {top:.4f} {DC_STEP}
wrdata replica.data {replica}
alter Vdd dc={raised:.4f}
alter Vr dc={raised:.4f}
dc Vi {DC_LOW} {top:.4f} {DC_STEP}
wrdata dcr_raised.data {currents}
alter Vi dc={raised:.4f}
dc Vr {REPLICA_LOW} {top:.4f} {DC_STEP}
wrdata replica_raised.data {replica}
.endc
"""
    return spice.deck("DCR and replica paths against VDDI", header, netlist, body)


# one-copy DC deck
# Under mismatch each dco copy draws its own devices, and the base row of one copy differs from
# another's by more than the whole fine span, so a path read as one copy less another can be
# wrong by that much. This deck sweeps every path on a single copy instead, setting its code
# lines between sweeps, and writes one file a path and pass (STEM_NAME.data).

DC_PASSES = ("dcr", "replica", "dcr_raised", "replica_raised")


def single_dc_deck(header, netlist, vdd, supply=True):
    """Return the DC deck of every path on one dco copy, and of the replica and with VDD raised
    if SUPPLY."""
    lines = [f"Vb{k} bandb{k} 0 {vdd}" for k in range(ROWS)]
    lines += [f"Vf{k} fineb{k} 0 {vdd}" for k in range(FINE_BITS)]
    bandb = " ".join(f"bandb{k}" for k in range(ROWS - 1, -1, -1))
    fineb = " ".join(f"fineb{k}" for k in range(FINE_BITS - 1, -1, -1))
    ipb = " ".join("vdda" for _ in range(IP_BITS))
    ring = " ".join(f"r{k}" for k in range(8))
    raised = vdd + SUPPLY_STEP
    top = vdd - DC_STEP

    def sweeps(stem, level, sweep, ammeter):
        out = [f"alter V{kind}{k} dc={level:.4f}" for kind, count in (("b", ROWS), ("f", FINE_BITS))
               for k in range(count)]
        for name, rows, bits in dc_paths():
            switched = [f"Vb{k}" for k in rows] + [f"Vf{k}" for k in bits]
            out += [f"alter {source} dc=0" for source in switched]
            out.append(f"{sweep}\nwrdata {stem}_{name}.data {ammeter}")
            out += [f"alter {source} dc={level:.4f}" for source in switched]
        return out

    control = sweeps("dcr", vdd, f"dc Vi {DC_LOW} {top:.4f} {DC_STEP}", "i(va)")
    if supply:
        control += sweeps("replica", vdd, f"dc Vr {REPLICA_LOW} {top:.4f} {DC_STEP}", "i(vra)")
        control += [f"alter Vdd dc={raised:.4f}", f"alter Vr dc={raised:.4f}"]
        control += sweeps("dcr_raised", raised, f"dc Vi {DC_LOW} {top:.4f} {DC_STEP}", "i(va)")
        control.append(f"alter Vi dc={raised:.4f}")
        control += sweeps("replica_raised", raised, f"dc Vr {REPLICA_LOW} {top:.4f} {DC_STEP}", "i(vra)")
    body = f"""
Vdd vdd 0 {vdd}
Vi vddi 0 {vdd}
Vr vr 0 {vdd}
Va vdd vdda 0
Vra vr vrddia 0
{chr(10).join(lines)}
Xp vdda 0 vddi vrddia {ring} {bandb} {with_replica(fineb)} {ipb} vdda 0 0 vdda dco

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
{chr(10).join(control)}
.endc
"""
    return spice.deck("DCR and replica paths against VDDI, one copy", header, netlist, body)


def read_single_paths(folder, stem, sign):
    """Return the sweep and the (paths, points) currents of one pass of the one-copy deck, from
    an ammeter whose current is SIGN times the copy's."""
    if stem not in DC_PASSES:
        raise ValueError(f"{stem} is not a pass of the DC deck")
    sweep, table = None, []
    for name, _, _ in dc_paths():
        path = pathlib.Path(folder) / f"{stem}_{name}.data"
        values, columns, names = read_sweep(path)
        if len(names) != 1:
            raise ValueError(f"{path}: {len(names)} columns, not the one ammeter current")
        if sweep is None:
            sweep = values
        elif values.shape != sweep.shape or np.any(np.abs(values - sweep) > 1e-9):
            raise ValueError(f"{path}: its sweep differs from the other paths'")
        table.append(columns[0])
    return sweep, sign * np.array(table)


def read_sweep(path):
    """Read a DC wrdata file: return the sweep and a (columns, points) array, with names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0][0] != "v-sweep":
        raise ValueError(f"{path}: no header of vector names starting with 'v-sweep'")
    names = lines[0][1:]
    try:
        table = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row of data is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 4 or table.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: {table.shape} values do not fit {len(names) + 1} columns of 4 rows or more")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: the sweep does not increase or a value is not finite")
    return table[:, 0], table[:, 1:].T, names


def read_paths(path, sign):
    """Return the sweep and the (paths, points) currents into the copies, from ammeters whose
    current is SIGN times the copy's."""
    sweep, table, names = read_sweep(path)
    count = len(dc_paths())
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} columns, not the {count} ammeter currents")
    return sweep, sign * table


# P-path deck
# One idle copy and one copy a P-path setting (UP or DN at one ip), each with its own bias
# block and its VDDI through an ammeter, so a setting's current is its copy's VDDI current
# less the idle copy's. The mirrors' ratio moves with the DAC's current, so the bits do not
# add: codes between the measured ones are interpolated over ip.

PUMP_CODES = (1, 2, 4, 8, 12, 16, 24, 32, 48, 63)
PUMP_HIGH = 0.25


def pump_settings():
    """Return (name, ip, up, dn) of every copy in the P-path deck, idle first."""
    settings = [("idle", 0, False, False)]
    settings += [(f"up{ip}", ip, True, False) for ip in PUMP_CODES]
    settings += [(f"dn{ip}", ip, False, True) for ip in PUMP_CODES]
    return settings


def pump_deck(header, netlist, vdd):
    """Return the DC deck of the P-path's UP and DN currents against VDDI."""
    bandb = " ".join("vdd" for _ in range(ROWS))
    fineb = " ".join("vdd" for _ in range(FINE_BITS))
    lines = []
    for index, (name, ip, up, dn) in enumerate(pump_settings()):
        ipb = " ".join("0" if (ip >> k) & 1 else "vdd" for k in range(IP_BITS - 1, -1, -1))
        ring = " ".join(f"r{index}_{k}" for k in range(8))
        upb = "0" if up else "vdd"
        down = "vdd" if dn else "0"
        lines.append(f"* {name}\nVp{index} vddi vddi{index} 0\n"
                     f"Xb{index} vdd 0 vdd acsc{index} pp{index} dcc{index} bias\n"
                     f"Xa{index} acsc{index} acsc{index} vdd vdd sg13_lv_pmos w=8u l=1u ng=4\n"
                     f"Xd{index} dcc{index} dcc{index} vdd vdd sg13_lv_pmos w=4u l=1u ng=2\n"
                     f"Xp{index} vdd 0 vddi{index} vdd {ring} {bandb} {with_replica(fineb)} {ipb} {upb} {down} 0 pp{index} dco")
    currents = " ".join(f"i(vp{k})" for k in range(len(pump_settings())))
    body = f"""
Vdd vdd 0 {vdd}
Vi vddi 0 {vdd / 2:.4f}
{chr(10).join(lines)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
dc Vi {DC_LOW} {vdd - PUMP_HIGH:.4f} {DC_STEP}
wrdata pump.data {currents}
.endc
"""
    return spice.deck("P-path currents against VDDI", header, netlist, body)


def read_pump(path):
    """Return the VDDI sweep and the UP and DN currents into VDDI, (PUMP_CODES, points) each."""
    sweep, table, names = read_sweep(path)
    settings = pump_settings()
    if len(names) != len(settings):
        raise ValueError(f"{path}: {len(names)} columns, not the {len(settings)} ammeter currents")
    # each ammeter carries what its copy draws from VDDI
    drawn = dict(zip((name for name, *_ in settings), table))
    up = np.array([drawn["idle"] - drawn[f"up{ip}"] for ip in PUMP_CODES])
    down = np.array([drawn[f"dn{ip}"] - drawn["idle"] for ip in PUMP_CODES])
    return sweep, up, down


# ring deck

def low_guess(vddi):
    """Return a frequency that the ring exceeds at VDDI at every corner."""
    if vddi < GUESS_VDDI[0]:
        raise ValueError(f"VDDI {vddi:.3f} V is below the range where the ring is known to run")
    if vddi > GUESS_VDDI[-1]:
        return GUESS_HZ[-1] * vddi / GUESS_VDDI[-1]
    return float(np.interp(vddi, GUESS_VDDI, GUESS_HZ))


def window_of(level):
    """Return how long a VDDI level is held: PERIODS periods at the low guess of the frequency."""
    return max(MIN_WINDOW, PERIODS / low_guess(level))


def ring_frequency(t, waves, start, end, minimum=2):
    """Return the ring's mean frequency between START and END from the zero crossings, both
    ways, of its four differential outputs (v(pk) - v(nk) in WAVES)."""
    estimates = []
    for k in range(4):
        difference = waves[f"v(p{k})"] - waves[f"v(n{k})"]
        for edge in measure.EDGES:
            edges = measure.crossings(t, difference, 0.0, edge)
            edges = edges[(edges >= start) & (edges <= end)]
            if edges.size < minimum:
                raise ValueError(f"{edges.size} {edge} edges of output {k} between {start * 1e9:.2f} and "
                                 f"{end * 1e9:.2f} ns")
            estimates.append(measure.frequency(edges))
    return float(np.mean(estimates))


def ring_schedule(levels=LEVELS, windows=None):
    """Return (level, window start, window end) for each held VDDI level, each held for its
    entry in WINDOWS or else for window_of(level)."""
    if windows is None:
        windows = [window_of(level) for level in levels]
    if len(windows) != len(levels):
        raise ValueError(f"{len(windows)} windows for {len(levels)} levels")
    schedule = []
    time = FIRST_SETTLE
    for level, window in zip(levels, windows):
        start = time
        end = start + window
        schedule.append((float(level), start, end))
        time = end + SETTLE
    return schedule


def ring_deck(header, netlist, levels=LEVELS, windows=None):
    """Return the deck that holds VDDI at each level, the ring running with its real loads."""
    schedule = ring_schedule(levels, windows)
    points = [(0.0, schedule[0][0])]
    for (level, _, end), (next_level, _, _) in zip(schedule, schedule[1:]):
        points += [(end, level), (end + RAMP, next_level)]
    stop = schedule[-1][2]
    pwl = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    bands, fines, ips = dco_ports()
    codes = spice.held_codes(0, 0, CODE_RESISTANCE, BANDS, FINE_BITS, IP_BITS)
    body = f"""
.include {ROOT}/circuits/divider.sp

* supply and held ring supply
Vdd vdd 0 {{vdd}}
Vi vddi 0 PWL({pwl})

* lowest code: base row alone
{codes}

* P-path idle
Vupb upb_s 0 {{vdd}}
Rupb upb_s upb {CODE_RESISTANCE}
Vdn dn_s 0 0
Rdn dn_s dn {CODE_RESISTANCE}

* Bias and the ACSC, held in reset and bypassed: VCTRL sits at the quiescent level that R_H
* gives it in operation and follows neither the steps nor VRDDI.
Vbiasen biasen_s 0 {{vdd}}
Xbbiasen biasen biasen_s vdd 0 sg13g2_buf_1
Xbias vdd 0 biasen ib_acsc ib_pp ib_dcc bias
XMdcc ib_dcc ib_dcc vdd vdd sg13_lv_pmos w=4u l=1u ng=2
Ven en_s 0 0
Xben en en_s vdd 0 sg13g2_buf_1
Vrst rst_s 0 {{vdd}}
Xbrst rst rst_s vdd 0 sg13g2_buf_1
Xacsc vdd 0 vddi vrddi vctrl ib_acsc en rst acsc

* oscillator and level shifter
Xdco vdd 0 vddi vrddi p0 p1 p2 p3 n0 n1 n2 n3 {bands} {fines} {ips} upb dn vctrl ib_pp dco
Xlvl vdd 0 vddi p0 n0 ck lvlshift

* next stages: the divider's clock input and the duty corrector's input
Xdivin1 divin1 ck vdd 0 sg13g2_inv_1
Xdivin2 divin2 ck vdd vdd 0 sg13g2_and2_2
Xdccin dccin ck vdd 0 sg13g2_inv_1

.ic v(p0)=0 v(n0)=0.6 v(p1)=0.6 v(n1)=0 v(p2)=0 v(n2)=0.6 v(p3)=0.6 v(n3)=0
.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3) v(vctrl) v(vrddi) i(vi)
tran {SAMPLE:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
linearize v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3) v(vctrl) v(vrddi) i(vi)
wrdata ring.data v(p0) v(p1) v(p2) v(p3) v(n0) v(n1) v(n2) v(n3) v(vctrl) v(vrddi) i(vi)
.endc
"""
    return spice.deck("Ring against held VDDI", header, netlist, body)


def read_levels(path, schedule):
    """Return what each held level of a ring deck gave, as a dict: vddi, window, rises (of
    output 0 in the window) and rate (from those rises, None below two), with frequency,
    current, vctrl and vrddi, or else error, which says why the level gave no frequency, and
    crossings, the zero crossings of every output in the window."""
    waves = measure.read_wrdata(path)
    t = waves["time"]
    rises = measure.crossings(t, waves["v(p0)"] - waves["v(n0)"], 0.0, "rise")
    every = None
    levels = []
    for level, start, end in schedule:
        edges = rises[(rises >= start) & (rises <= end)]
        entry = {"vddi": level, "window": end - start, "rises": int(edges.size), "rate": None}
        if edges.size >= 2:
            entry["rate"] = float((edges.size - 1) / (edges[-1] - edges[0]))
        levels.append(entry)
        try:
            if edges.size < 2:
                raise ValueError(f"{edges.size} ring edges in the window")
            entry["frequency"] = ring_frequency(t, waves, start, end)
        except ValueError as error:
            entry["error"] = str(error)
            if every is None:
                every = [measure.crossings(t, waves[f"v(p{k})"] - waves[f"v(n{k})"], 0.0, edge)
                         for k in range(4) for edge in measure.EDGES]
            entry["crossings"] = int(sum(np.count_nonzero((times >= start) & (times <= end)) for times in every))
            continue

        # average the current over whole periods
        inside = (t >= edges[0]) & (t <= edges[-1])
        span = t[inside][-1] - t[inside][0]
        # the source delivers the ring's current, so its own current is negative
        entry["current"] = -float(np.trapezoid(waves["i(vi)"][inside], t[inside]) / span)
        entry["vctrl"] = float(np.mean(waves["v(vctrl)"][inside]))
        entry["vrddi"] = float(np.mean(waves["v(vrddi)"][inside]))
    return levels


def retry_levels(first):
    """Return the levels and windows to hold again, from the entries of read_levels that gave
    no frequency."""
    levels, windows = [], []
    for entry in first:
        if "error" not in entry:
            continue
        if entry["rate"] is not None and entry["rate"] >= STOPPED_HZ:
            window = RETRY_PERIODS / entry["rate"]
        else:
            window = PERIODS / STOPPED_HZ
        levels.append(entry["vddi"])
        windows.append(max(MIN_WINDOW, window))
    return levels, windows


def ring_curves(first, again=()):
    """Return the ring's curves (vddi, frequency, current, vctrl, vrddi) over the levels that
    gave a frequency in the first deck (FIRST) or the second (AGAIN), and the levels left out
    as (level, reason).

    A level left out must give no frequency in the second deck, show no rate at or above
    STOPPED_HZ in either and lie below every level kept; anything else raises a ValueError."""
    retried = {entry["vddi"]: entry for entry in again}
    missing = [entry["vddi"] for entry in first if "error" in entry and entry["vddi"] not in retried]
    if missing:
        raise ValueError(f"VDDI {missing[0]:.3f} V gave no frequency and was not held again")
    kept, dropped = [], []
    for entry in first:
        level = entry["vddi"]
        if "error" not in entry:
            kept.append(entry)
            continue
        second = retried[level]
        if "error" not in second:
            kept.append(second)
            continue
        rates = [e["rate"] for e in (entry, second) if e["rate"] is not None]
        if rates and max(rates) >= STOPPED_HZ:
            raise ValueError(f"VDDI {level:.3f} V: the ring runs at about {max(rates) / 1e6:.1f} MHz, but held "
                             f"again it gave {second['error']}")
        if second["crossings"] == 0:
            reason = f"no output crosses zero in {second['window'] * 1e9:.1f} ns, so the ring is stopped"
        elif second["rate"] is not None:
            reason = (f"the ring runs at about {second['rate'] / 1e6:.1f} MHz, below {STOPPED_HZ / 1e6:g} MHz, "
                      f"and gave {second['error']}")
        else:
            reason = (f"{second['rises']} ring edges in {second['window'] * 1e9:.1f} ns, so the ring runs below "
                      f"{STOPPED_HZ / 1e6:g} MHz or not at all")
        dropped.append((level, reason))
    if dropped and kept and max(level for level, _ in dropped) > min(entry["vddi"] for entry in kept):
        high = max(level for level, _ in dropped)
        low = min(entry["vddi"] for entry in kept)
        raise ValueError(f"the ring stops at VDDI {high:.3f} V but runs at {low:.3f} V")
    if len(kept) < 2:
        raise ValueError(f"the ring gives a frequency at {len(kept)} held levels; at least 2 are needed")
    kept.sort(key=lambda entry: entry["vddi"])
    names = ("vddi", "frequency", "current", "vctrl", "vrddi")
    return {name: np.array([entry[name] for entry in kept]) for name in names}, dropped


@dataclasses.dataclass
class Code:
    """A band and fine code with the frequency and VDDI it is predicted to give."""
    band: int
    fine: int
    frequency: float
    vddi: float


@dataclasses.dataclass
class Characterisation:
    """Measured DCR paths and ring curves at one corner, and the codes solved from them.

    dcr_vddi, base, rows, fine: the DCR's current into VDDI against VDDI, in A, for the base
    row, each band row (ROWS x points) and each fine bit (FINE_BITS x points), with VDD at vdd;
    the same with VDD raised by SUPPLY_STEP in base_raised, rows_raised, fine_raised.
    replica_vrddi, replica_base, replica_rows, replica_fine: the replica's current into VRDDI
    against VRDDI (VDDI held at VDD), and replica_*_raised with VDD raised.
    ring_vddi, ring_frequency, ring_current: the ring's frequency and the current that the
    cell draws from VDDI (ring, level shifter input, VIC at the ACSC's VCTRL, minus the
    base row) against held VDDI; load_current adds the base row back, so it is what the DCR's
    rows and fine bits plus the base must deliver. vctrl and vrddi are the ACSC nodes there.
    pump_vddi, up_current, down_current: the P-path's current into VDDI (UP) and out of it
    (DN) for each ip in PUMP_CODES against VDDI.
    The raised, replica and P-path curves are None where characterise() was asked to skip them.
    stopped: the highest held level left out because the ring gave no frequency there, or None.
    """
    vdd: float
    dcr_vddi: np.ndarray
    base: np.ndarray
    rows: np.ndarray
    fine: np.ndarray
    ring_vddi: np.ndarray
    ring_frequency: np.ndarray
    ring_current: np.ndarray
    load_current: np.ndarray
    vctrl: np.ndarray
    vrddi: np.ndarray
    base_raised: np.ndarray = None
    rows_raised: np.ndarray = None
    fine_raised: np.ndarray = None
    replica_vrddi: np.ndarray = None
    replica_base: np.ndarray = None
    replica_rows: np.ndarray = None
    replica_fine: np.ndarray = None
    replica_base_raised: np.ndarray = None
    replica_rows_raised: np.ndarray = None
    replica_fine_raised: np.ndarray = None
    pump_vddi: np.ndarray = None
    up_current: np.ndarray = None
    down_current: np.ndarray = None
    stopped: float = None

    def __post_init__(self):
        self._dcr = interpolate.CubicSpline(self.dcr_vddi, self._stack(self.base, self.rows, self.fine), axis=1)
        self._frequency = interpolate.PchipInterpolator(self.ring_vddi, self.ring_frequency)
        self._load = interpolate.PchipInterpolator(self.ring_vddi, self.load_current)
        self._dcr_raised = self._up = self._down = None
        if self.base_raised is not None:
            self._dcr_raised = interpolate.CubicSpline(
                self.dcr_vddi, self._stack(self.base_raised, self.rows_raised, self.fine_raised), axis=1)
        if self.pump_vddi is not None:
            self._up = interpolate.CubicSpline(self.pump_vddi, self.up_current, axis=1)
            self._down = interpolate.CubicSpline(self.pump_vddi, self.down_current, axis=1)

    @staticmethod
    def _stack(base, rows, fine):
        return np.vstack([np.asarray(base)[None, :], np.asarray(rows), np.asarray(fine)])

    @staticmethod
    def _weights(band, fine):
        """Return the 0/1 weight of the base, each row and each fine bit for a code."""
        code_levels(band, fine)
        rows = [1.0 if k < band else 0.0 for k in range(ROWS)]
        bits = [float((fine >> k) & 1) for k in range(FINE_BITS)]
        return np.array([1.0] + rows + bits)

    def dcr_current(self, band, fine, vddi, raised=False):
        """Return the DCR's current into VDDI at a code and VDDI."""
        if raised and self._dcr_raised is None:
            raise ValueError("the DCR was not characterised with VDD raised")
        table = self._dcr_raised if raised else self._dcr
        return float(self._weights(band, fine) @ table(vddi))

    def dcr_conductance(self, band, fine, vddi):
        """Return the DCR's small-signal conductance to VDDI, in S (minus dI/dVDDI)."""
        return -float(self._weights(band, fine) @ self._dcr(vddi, 1))

    def supply_conductance(self, band, fine, vddi):
        """Return dI/dVDD of the DCR at fixed VDDI, in S."""
        return (self.dcr_current(band, fine, vddi, True) - self.dcr_current(band, fine, vddi)) / SUPPLY_STEP

    def pump_current(self, ip, vddi, up=True):
        """Return the P-path's UP (or DN) current at code IP and VDDI."""
        if not 0 <= ip < 2**IP_BITS:
            raise ValueError(f"ip {ip} is not a {IP_BITS}-bit code")
        if self._up is None:
            raise ValueError("the P-path was not characterised")
        if not self.pump_vddi[0] <= vddi <= self.pump_vddi[-1]:
            raise ValueError(f"VDDI {vddi:.3f} V lies outside the P-path's measured range")
        measured = (self._up if up else self._down)(vddi)
        codes = np.array((0,) + PUMP_CODES, dtype=float)
        return float(interpolate.PchipInterpolator(codes, np.concatenate(([0.0], measured)))(ip))

    def frequency_at(self, vddi):
        """Return the ring's frequency at a held VDDI."""
        self._inside(vddi)
        return float(self._frequency(vddi))

    def _inside(self, vddi):
        if not self.ring_vddi[0] <= vddi <= self.ring_vddi[-1]:
            raise ValueError(f"VDDI {vddi:.3f} V lies outside the measured {self.ring_vddi[0]:.3f} to "
                             f"{self.ring_vddi[-1]:.3f} V")

    def operating_point(self, band, fine):
        """Return (frequency, VDDI) where the DCR's current meets the cell's load, or None
        when that VDDI lies outside the measured levels."""
        low, high = self.ring_vddi[0], self.ring_vddi[-1]

        def excess(v):
            return self.dcr_current(band, fine, v) - float(self._load(v))

        if excess(low) < 0 or excess(high) > 0:
            return None
        vddi = optimize.brentq(excess, low, high, xtol=1e-7)
        return float(self._frequency(vddi)), float(vddi)

    def gain(self, band, fine):
        """Return K_vdd * R_eff in Hz/A at a code: the frequency moved by charge into VDDI."""
        _, vddi = self._solved(band, fine)
        return float(self._frequency(vddi, 1)) / self.vddi_conductance(band, fine)

    def vddi_conductance(self, band, fine):
        """Return the small-signal conductance at VDDI (cell load and DCR) at a code's operating point."""
        _, vddi = self._solved(band, fine)
        return float(self._load(vddi, 1)) + self.dcr_conductance(band, fine, vddi)

    def _solved(self, band, fine):
        point = self.operating_point(band, fine)
        if point is None:
            raise ValueError(f"band {band}, fine {fine} runs outside the measured VDDI levels")
        self.require_running(point[1], f"band {band}, fine {fine}")
        return point

    def require_running(self, vddi, what):
        """Raise a ValueError when VDDI lies less than STOP_MARGIN above a level left out."""
        if self.stopped is not None and vddi < self.stopped + STOP_MARGIN:
            raise ValueError(f"{what} sits at VDDI {vddi:.3f} V, less than {STOP_MARGIN:g} V above "
                             f"{self.stopped:.3f} V, where the ring gave no frequency")

    def code_for(self, frequency):
        """Return the Code that gives FREQUENCY, in the band that puts the fine code nearest mid."""
        found = []
        for band in range(BANDS):
            low = self.operating_point(band, 0)
            high = self.operating_point(band, FINE_MAX)
            if low is None or high is None or not low[0] <= frequency <= high[0]:
                continue
            fine = self._fine_for(band, frequency)
            point = self._solved(band, fine)
            found.append(Code(band, fine, point[0], point[1]))
        if not found:
            raise ValueError(f"no band reaches {frequency / 1e6:.2f} MHz within the measured VDDI levels")
        return min(found, key=lambda code: abs(code.fine - FINE_MID))

    def _fine_for(self, band, frequency):
        """Return the fine code of BAND whose frequency is nearest FREQUENCY."""
        low, high = 0, FINE_MAX
        while high - low > 1:
            middle = (low + high) // 2
            if self._solved(band, middle)[0] < frequency:
                low = middle
            else:
                high = middle
        return min((low, high), key=lambda fine: abs(self._solved(band, fine)[0] - frequency))

    @classmethod
    def from_curves(cls, curves):
        """Return the Characterisation that curves() wrote."""
        values = {}
        for field in dataclasses.fields(cls):
            if field.name not in curves:
                raise ValueError(f"the curves lack {field.name}")
            value = curves[field.name]
            if field.name in ("vdd", "stopped"):
                values[field.name] = None if value is None else float(value)
            elif value is not None:
                values[field.name] = np.asarray(value, dtype=float)
        return cls(**values)

    def curves(self):
        """Return every measured curve as plain lists, for a fit or a report."""
        out = {}
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            out[field.name] = value.tolist() if isinstance(value, np.ndarray) else value
        return out


def characterise(header, netlist, folder, levels=LEVELS, workers=2, supply=True, pump=True, single=False):
    """Run the DC and ring decks at the corner of HEADER and return the Characterisation.

    SUPPLY false skips the replica and the raised-VDD sweeps, PUMP false the P-path deck.
    SINGLE true reads every DCR path on one copy (single_dc_deck), as a mismatch sample needs."""
    require_cells(netlist, ("dco", "bias", "acsc", "lvlshift"))
    vdd = supply_level(header)
    folder = pathlib.Path(folder)
    dc = single_dc_deck(header, netlist, vdd, supply) if single else dc_deck(header, netlist, vdd, supply)
    jobs = [(ring_deck(header, netlist, levels), folder / "codes_ring", "ring"),
            (dc, folder / "codes_dc", "dcr")]
    if pump:
        jobs.append((pump_deck(header, netlist, vdd), folder / "codes_pump", "pump"))
    spice.run_all(jobs, workers)

    # hold again the levels whose windows held too few edges
    first = read_levels(folder / "codes_ring" / "ring.data", ring_schedule(levels))
    again, windows = retry_levels(first)
    if again:
        for entry in first:
            if "error" in entry:
                print(f"ring: VDDI {entry['vddi']:.3f} V, window of {entry['window'] * 1e9:.1f} ns: "
                      f"{entry['error']}", file=sys.stderr)
        print(f"ring: holding {len(again)} levels again, for "
              f"{', '.join(f'{window * 1e9:.1f}' for window in windows)} ns", file=sys.stderr)
        spice.run(ring_deck(header, netlist, again, windows), folder / RETRY_FOLDER, "ring")
    return read_characterisation(vdd, folder, levels, supply, pump, single, first)


def read_characterisation(vdd, folder, levels=LEVELS, supply=True, pump=True, single=False, first=None):
    """Return the Characterisation from the decks that characterise() ran in FOLDER; FIRST is
    what read_levels gave for its first ring deck, read again when None."""
    folder = pathlib.Path(folder)
    if first is None:
        first = read_levels(folder / "codes_ring" / "ring.data", ring_schedule(levels))
    again, windows = retry_levels(first)
    held = read_levels(folder / RETRY_FOLDER / "ring.data", ring_schedule(again, windows)) if again else []
    ring, dropped = ring_curves(first, held)
    for level, reason in dropped:
        print(f"ring: VDDI {level:.3f} V left out: {reason}", file=sys.stderr)
    stopped = max(level for level, _ in dropped) if dropped else None

    def read(stem, sign):
        if single:
            return read_single_paths(dc, stem, sign)
        return read_paths(dc / f"{stem}.data", sign)

    def split(table):
        base = table[0]
        return base, table[1:1 + ROWS] - base, table[1 + ROWS:] - base

    # VDD's ammeters carry each copy's DCR current; the replica's current leaves through Vr
    dc = folder / "codes_dc"
    dcr_vddi, dcr = read("dcr", 1.0)
    base, rows, fine = split(dcr)
    base_at_levels = interpolate.CubicSpline(dcr_vddi, base)(ring["vddi"])
    extra = {}
    if supply:
        _, dcr_raised = read("dcr_raised", 1.0)
        replica_vrddi, replica = read("replica", -1.0)
        _, replica_raised = read("replica_raised", -1.0)
        extra.update(zip(("base_raised", "rows_raised", "fine_raised"), split(dcr_raised)))
        extra.update(zip(("replica_base", "replica_rows", "replica_fine"), split(replica)))
        extra.update(zip(("replica_base_raised", "replica_rows_raised", "replica_fine_raised"),
                         split(replica_raised)))
        extra["replica_vrddi"] = replica_vrddi
    if pump:
        extra.update(zip(("pump_vddi", "up_current", "down_current"),
                         read_pump(folder / "codes_pump" / "pump.data")))
    return Characterisation(
        vdd=vdd, dcr_vddi=dcr_vddi, base=base, rows=rows, fine=fine,
        ring_vddi=ring["vddi"], ring_frequency=ring["frequency"], ring_current=ring["current"],
        load_current=ring["current"] + base_at_levels, vctrl=ring["vctrl"], vrddi=ring["vrddi"], stopped=stopped,
        **extra)
