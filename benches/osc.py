"""Oscillator tuning ranges"""

import math
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import codes, measure, spice  # noqa: E402

ROOT = spice.ROOT
KIT_CELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

BANDS = spice.BANDS
FINE_BITS = spice.FINE_BITS
FINE_MAX = 2**FINE_BITS - 1
FINE_MID = 2 ** (FINE_BITS - 1)
IP_BITS = spice.IP_BITS
BAND_STEP_CODES = spice.BAND_STEP_CODES
THRESHOLD = 1 / 32
# A tracking step must land this far inside the opposite threshold, in fine spans.
CLEARANCE = 0.1

# Measure the carries in the lowest, a middle and the highest band: the MSB carry and the
# carry from the length-scaled bits to the unit copies (bit 3 to bit 4). Each carry is run
# as code, code - 1, code, and the drift left from the step before is taken out by
# interpolating the two windows of the code to the time of the middle one.
CARRY_BANDS = (0, 7, 15)
UNIT_CARRY = 16
CARRIES = (UNIT_CARRY, FINE_MID)

# The lower bands run in one deck and the upper bands in another, side by side. Only the
# upper deck holds the whole divider, which checks the 2/3 cells at the ring's top rate and
# doubles a deck's cost; the lower deck loads the level shifter with the divider's input gates.
DIVIDER_COST = 2.1

START = 10e-9
EDGE = 50e-12
CODE_RESISTANCE = 100
MAX_STEP = 25e-12
SAMPLE = 5e-12

# Settle each setting until the previous one's error is below TOLERANCE of f, with VDDI's time
# constant from the characterisation and an estimated VDDI capacitance. The first window of a
# carry settles to BRACKET_TOLERANCE; the two after it, one code away, to CARRY_TOLERANCE of the
# charge kick that the switching bits leave (KICK of f). A settling run at ss in band 0 showed
# VDDI's time constant about twice the estimate of 36 pF, hence the larger capacitance.
VDDI_CAPACITANCE = 50e-12
TOLERANCE = 1e-3
BRACKET_TOLERANCE = 1e-4
CARRY_TOLERANCE = 2e-5
KICK = 1e-3
MIN_SETTLE = 3e-9
# The MSB carry's bracket comes from fine 16, so the replica's upper bits move. With the ACSC in
# reset that kicks VCTRL, which recovers in about 80 ns, and in the lowest band at ss VIC takes
# enough of the DCR's current that 1 mV of VCTRL moves f by about 0.4 %. That bracket waits
# at least MSB_SETTLE.
MSB_SETTLE = 450e-9
# Each window holds PERIODS periods of the predicted frequency, at least MIN_WINDOW. The
# ring's eight phases are measured, so two periods resolve a step of 0.002 % of f.
PERIODS = 2.4
MIN_WINDOW = 8e-9
# The characterisation reaches from the slowest band at ss to the fastest at ff.
LEVELS = (0.385, 0.41, 0.435) + codes.LEVELS
# The first setting starts from its predicted VDDI, within about 2 % of f.
FIRST_ERROR = 0.02
DIVIDE = 15
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def settings_of(band):
    """Return the (fine code, role) measured in BAND, in the order they are run: an end or mid
    code, the first window of a carry (bracket) or a window one code from the one before."""
    plan = [(0, "end")]
    if band in CARRY_BANDS:
        for code in CARRIES:
            plan += [(code, "bracket"), (code - 1, "carry"), (code, "carry")]
        plan.append((FINE_MAX, "end"))
        return plan
    return plan + [(FINE_MID, "end"), (FINE_MAX, "end")]


def fines_of(band):
    """Return the distinct fine codes measured in BAND."""
    return sorted({fine for fine, _ in settings_of(band)})


def estimate(characterisation, band, fine):
    """Return the predicted frequency and VDDI time constant of a code, extrapolating the
    characterisation where its VDDI lies outside the measured levels."""
    point = characterisation.operating_point(band, fine)
    if point is not None:
        return point[0], VDDI_CAPACITANCE / characterisation.vddi_conductance(band, fine)
    levels = characterisation.ring_vddi
    frequency = characterisation.ring_frequency
    load = characterisation.load_current
    low = characterisation.dcr_current(band, fine, levels[0]) < load[0]
    end = slice(0, 2) if low else slice(-2, None)
    v, f, i = levels[end], frequency[end], load[end]
    slope = (i[1] - i[0]) / (v[1] - v[0])
    # solve the DCR current against the load extended along its end segment
    vddi = float(levels[0] if low else levels[-1])
    for _ in range(20):
        excess = characterisation.dcr_current(band, fine, vddi) - (i[0] + slope * (vddi - v[0]))
        vddi += excess / (slope + characterisation.dcr_conductance(band, fine, vddi))
        vddi = min(max(vddi, 0.25), characterisation.vdd - 0.05)
    characterisation.require_running(vddi, f"band {band}, fine {fine}")
    predicted = f[0] + (f[1] - f[0]) / (v[1] - v[0]) * (vddi - v[0])
    return max(predicted, 20e6), VDDI_CAPACITANCE / (slope + characterisation.dcr_conductance(band, fine, vddi))


def schedule(bands, predict):
    """Return the settings of one deck as (band, fine, change time, window start, window end).

    PREDICT(band, fine) gives the predicted frequency and VDDI time constant of a code."""
    settings = []
    time = START
    previous = None
    for band in bands:
        for fine, role in settings_of(band):
            frequency, tau = predict(band, fine)
            tolerance = {"end": TOLERANCE, "bracket": BRACKET_TOLERANCE, "carry": CARRY_TOLERANCE}[role]
            if previous is None:
                error = FIRST_ERROR
            else:
                error = abs(frequency - previous) / frequency
            if role == "carry":
                error = max(error, KICK)
            taus = math.log(max(error, tolerance) / tolerance) + 1
            settle = max(MIN_SETTLE, taus * tau)
            if band == 0 and fine == FINE_MID and role == "bracket":
                settle = max(settle, MSB_SETTLE)
            window = max(MIN_WINDOW, PERIODS / frequency)
            settings.append((band, fine, time, time + settle, time + settle + window))
            time += settle + window
            previous = frequency
    return settings


def split(predict):
    """Return the lower and upper bands, cut where the decks' costs are most even."""
    lengths = []
    for band in range(BANDS):
        settings = schedule([band], predict)
        lengths.append(settings[-1][4] - settings[0][2])
    cost = [max(sum(lengths[:cut]), DIVIDER_COST * sum(lengths[cut:])) for cut in range(1, BANDS)]
    cut = 1 + int(np.argmin(cost))
    return [list(range(cut)), list(range(cut, BANDS))]


def code_pwl(settings, level_of):
    """Return PWL points of one code net: LEVEL_OF(band, fine) is 0 or 1 for each setting."""
    points = []
    previous = None
    for band, fine, change, _, _ in settings:
        level = level_of(band, fine)
        if previous is None:
            points.append((0.0, level))
        elif level != previous:
            points += [(change, previous), (change + EDGE, level)]
        previous = level
    return " ".join(f"{t:.6e} {{vdd*{level}}}" for t, level in points)


def replica_copies(settings):
    """Return SETTINGS with each fine code replaced by the code whose upper bits the replica
    holds there. The logic keeps its copy while the code moves within a limit cycle, so a window
    one code from the one before keeps the copy of that window; any other window takes its own."""
    held = []
    for index, (band, fine, change, start, end) in enumerate(settings):
        copy = fine
        if index and settings[index - 1][0] == band and abs(fine - settings[index - 1][1]) == 1:
            copy = held[-1][1]
        held.append((band, copy, change, start, end))
    return held


def write_deck(settings, header, netlist, data_name, vddi_start, divider=True):
    """Return the deck that steps the codes through SETTINGS, with the whole divider or its
    input gates."""
    stop = settings[-1][4] + 1e-9
    bands, fines, ips = codes.dco_ports(copy=True)

    # hold the code nets through a series resistance
    sources = []
    for k in range(BANDS - 1):
        pwl = code_pwl(settings, lambda band, fine, k=k: 0 if k < band else 1)
        sources.append(f"Vbandb{k} bandb{k}_s 0 PWL({pwl})\nRbandb{k} bandb{k}_s bandb{k} {CODE_RESISTANCE}")
    for k in range(FINE_BITS):
        pwl = code_pwl(settings, lambda band, fine, k=k: 0 if (fine >> k) & 1 else 1)
        sources.append(f"Vfineb{k} fineb{k}_s 0 PWL({pwl})\nRfineb{k} fineb{k}_s fineb{k} {CODE_RESISTANCE}")
    held = replica_copies(settings)
    for k in range(FINE_BITS - codes.REPLICA_BITS, FINE_BITS):
        pwl = code_pwl(held, lambda band, fine, k=k: 0 if (fine >> k) & 1 else 1)
        sources.append(f"Vrepb{k} repb{k}_s 0 PWL({pwl})\nRrepb{k} repb{k}_s repb{k} {CODE_RESISTANCE}")
    for k in range(IP_BITS):
        sources.append(f"Vipb{k} ipb{k}_s 0 {{vdd}}\nRipb{k} ipb{k}_s ipb{k} {CODE_RESISTANCE}")
    code_sources = "\n".join(sources)
    divider_lines = f"""* divider (N = 15) and the detector's input
Vrstb rstb_s 0 {{vdd}}
Rrstb rstb_s rstb {CODE_RESISTANCE}
Xdiv vdd 0 ck vdd vdd vdd rstb div divider
Xpfdin pfdin div vdd 0 sg13g2_inv_1"""
    input_lines = """* the divider's clock input gates
Xdivin1 divin1 ck vdd 0 sg13g2_inv_1
Xdivin2 divin2 ck vdd vdd 0 sg13g2_and2_2"""
    saved = " ".join(f"v({node})" for node in codes.RING_NODES) + " v(vddi) v(vdd) v(vctrl) v(vrddi)" + (" v(div)" if divider else "")

    body = f"""
.include {ROOT}/circuits/divider.sp
.option method=trap

* supply
Vdd vdd 0 {{vdd}}

* codes
{code_sources}

* P-path idle: UPB high, DN low
Vupb upb_s 0 {{vdd}}
Rupb upb_s upb {CODE_RESISTANCE}
Vdn dn_s 0 0
Rdn dn_s dn {CODE_RESISTANCE}

* Bias and the ACSC, held in reset and bypassed: VCTRL sits at the quiescent level that R_H
* gives it in operation. Bypassed alone, a move of VRDDI between the lowest bands reaches
* VCTRL through C_H and shifts f by a few % for microseconds.
Vbiasen biasen_s 0 {{vdd}}
Xbbiasen biasen biasen_s vdd 0 sg13g2_buf_1
Xbias vdd 0 biasen ib_acsc ib_pp ib_dcc bias
XMdcc ib_dcc ib_dcc vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ the corrector's bias diode
Ven en_s 0 0
Xben en en_s vdd 0 sg13g2_buf_1
Vrst rst_s 0 {{vdd}}
Xbrst rst rst_s vdd 0 sg13g2_buf_1
Xacsc vdd 0 vddi vrddi vctrl ib_acsc en rst acsc

* oscillator and level shifter
Xdco vdd 0 vddi vrddi p0 p1 p2 p3 n0 n1 n2 n3 {bands} {fines} {ips} upb dn vctrl ib_pp dco
Xlvl vdd 0 vddi p0 n0 ck lvlshift

{divider_lines if divider else input_lines}

* the duty corrector's input
Xdccin dccin ck vdd 0 sg13g2_inv_1

* Start the ring from a split state with VDDI at the first setting's predicted level.
.ic v(p0)=0 v(n0)=0.6 v(p1)=0.6 v(n1)=0 v(p2)=0 v(n2)=0.6 v(p3)=0.6 v(n3)=0 v(vddi)={vddi_start:.4f}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save {saved}
tran {SAMPLE:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
linearize {saved}
wrdata {data_name} {saved}
.endc
"""
    return spice.deck("Oscillator tuning ranges", header, netlist, body)


def measure_settings(settings, data_path):
    """Return the windows of one deck as (band, fine, frequency, mean VDDI, window middle), in
    order, and the divider's miscounts (None without the divider)."""
    waves = measure.read_wrdata(data_path)
    t = waves["time"]
    vddi = waves["v(vddi)"]
    level = 0.5 * float(np.mean(waves["v(vdd)"]))
    rises = measure.crossings(t, waves["v(p0)"] - waves["v(n0)"], 0.0, "rise")
    windows = []
    for band, fine, _, start, end in settings:
        edges = rises[(rises >= start) & (rises <= end)]
        if edges.size < 2:
            raise ValueError(f"band {band} fine {fine}: {edges.size} ring edges in the window")
        try:
            frequency = codes.ring_frequency(t, waves, start, end)
        except ValueError as error:
            raise ValueError(f"band {band} fine {fine}: {error}") from None
        inside = (t >= edges[0]) & (t <= edges[-1])
        mean_vddi = float(np.trapezoid(vddi[inside], t[inside]) / (edges[-1] - edges[0]))
        windows.append((band, fine, frequency, mean_vddi, 0.5 * (start + end)))
        print(f"  band {band:2d} fine {fine:4d}: {frequency / 1e6:9.3f} MHz, VDDI {mean_vddi:.4f} V",
              file=sys.stderr)
    miscounts = None
    if "v(div)" in waves:
        miscounts = divider_miscounts(rises, measure.crossings(t, waves["v(div)"], level, "rise"))
    return windows, miscounts


def collect(windows):
    """Return {(band, fine): (frequency, VDDI)} from the last window of each code, and
    {(band, code): step in % of f} of each carry, drift taken out."""
    results = {(band, fine): (frequency, vddi) for band, fine, frequency, vddi, _ in windows}
    carries = {}
    for index in range(len(windows) - 2):
        first, below, last = windows[index:index + 3]
        band, code = first[0], first[1]
        if (band, code) in carries or code not in CARRIES or band not in CARRY_BANDS:
            continue
        if below[:2] != (band, code - 1) or last[:2] != (band, code):
            continue
        at_below = first[2] + (last[2] - first[2]) * (below[4] - first[4]) / (last[4] - first[4])
        carries[(band, code)] = (at_below - below[2]) / at_below * 100
    missing = [(b, c) for b in CARRY_BANDS for c in CARRIES if (b, c) not in carries and (b, 0) in results]
    if missing:
        raise ValueError(f"no bracketed windows for the carries {missing}")
    return results, carries


def write_tuning(results, path):
    """Write every measured code's frequency, one row a (band, fine) in code order, as the
    tuning curves of the datasheet."""
    if not results:
        raise ValueError("no measured code to write")
    lines = ["band,fine,frequency_hz"]
    lines += [f"{band},{fine},{results[(band, fine)][0]:.9e}" for band, fine in sorted(results)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def divider_miscounts(ring_rises, div_rises, ratio=DIVIDE):
    """Return how many periods of the divider's output do not hold exactly RATIO ring periods."""
    if div_rises.size < 3:
        raise ValueError(f"{div_rises.size} divider edges: the divider does not run")
    counts = np.histogram(ring_rises, bins=div_rises)[0]
    return int(np.count_nonzero(counts != ratio))


def fine_at(points, frequency):
    """Return the fine code, as a fraction of the span, where a band's quadratic through its
    measured (fine, frequency) POINTS reaches FREQUENCY."""
    fines = np.array([fine for fine, _ in points], dtype=float) / FINE_MAX
    freqs = np.array([f for _, f in points], dtype=float)
    if np.any(np.diff(freqs) <= 0):
        raise ValueError("a band's frequency does not rise with its fine code")
    curve = np.polyfit(fines, freqs, min(2, len(points) - 1))
    roots = np.roots(curve - np.array([0] * (len(curve) - 1) + [frequency]))
    real = [r.real for r in roots if abs(r.imag) < 1e-12]
    # the root on the band's own branch is the one nearest the linear estimate
    linear = np.interp(frequency, freqs, fines, left=None, right=None) if freqs[0] <= frequency <= freqs[-1] \
        else fines[0] + (frequency - freqs[0]) * (fines[-1] - fines[0]) / (freqs[-1] - freqs[0])
    if not real:
        raise ValueError("a band's curve does not reach the landing frequency")
    return min(real, key=lambda r: abs(r - linear))


def landing_margins(bands_points, threshold=THRESHOLD, clearance=CLEARANCE):
    """Return, for each adjacent pair and both directions, how far a tracking step lands
    inside the opposite threshold beyond CLEARANCE, in fine spans. For straight bands this is
    the overlap less 2 * THRESHOLD + CLEARANCE.

    BANDS_POINTS[b] is the list of (fine, frequency) measured in band b, a carry's local step
    left out, so a quadratic through them gives the band's curve. A step up fires at
    the code THRESHOLD of the span below the top rail and lands where the next band gives
    the same frequency; a step down fires THRESHOLD above the bottom rail."""
    fire_high = FINE_MAX * (1 - threshold)
    fire_low = FINE_MAX * threshold
    margins = []
    for band in range(len(bands_points) - 1):
        lower, upper = bands_points[band], bands_points[band + 1]
        up_frequency = np.polyval(np.polyfit(
            [f for f, _ in lower], [x for _, x in lower], min(2, len(lower) - 1)), fire_high)
        down_frequency = np.polyval(np.polyfit(
            [f for f, _ in upper], [x for _, x in upper], min(2, len(upper) - 1)), fire_low)
        landing_up = fine_at(upper, up_frequency)
        landing_down = fine_at(lower, down_frequency)
        margins.append(("up", band, landing_up - threshold - clearance))
        margins.append(("down", band + 1, (1 - threshold) - landing_down - clearance))
    return margins


def figures(results, vdd, characterisation=None, carries=None):
    """Return the bench's figures from all settings; CARRIES, if not given, are the plain steps
    between each carry code and the code below it."""
    out = {}
    low = {b: results[(b, 0)][0] for b in range(BANDS)}
    mid = {b: results[(b, FINE_MID)][0] for b in range(BANDS)}
    high = {b: results[(b, FINE_MAX)][0] for b in range(BANDS)}
    span = {b: high[b] - low[b] for b in range(BANDS)}
    for b in range(BANDS):
        if not low[b] < mid[b] < high[b]:
            raise ValueError(f"band {b}: the fine code does not raise the frequency")

    out["fmin_mhz"] = low[0] / 1e6
    out["fmax_mhz"] = high[BANDS - 1] / 1e6

    # overlap of adjacent bands, in % of the narrower fine span
    overlaps = [(high[b] - low[b + 1]) / min(span[b], span[b + 1]) * 100 for b in range(BANDS - 1)]
    out["overlap_pct"] = min(overlaps)
    print(f"  overlaps, %: {' '.join(f'{x:.1f}' for x in overlaps)}", file=sys.stderr)

    # worst LSB: the mean step of every band and the measured steps at the carries
    lsb = [span[b] / FINE_MAX / mid[b] * 100 for b in range(BANDS)]
    if carries is None:
        carries = {(b, code): (results[(b, code)][0] - results[(b, code - 1)][0]) / results[(b, code)][0] * 100
                   for b in CARRY_BANDS for code in CARRIES}
    for (b, code), step in sorted(carries.items()):
        print(f"  band {b:2d}: step from fine {code - 1} to {code}: {step:+.4f} % of f", file=sys.stderr)
    print(f"  mean LSB per band, %: {' '.join(f'{x:.4f}' for x in lsb)}", file=sys.stderr)
    worst = max(lsb + [abs(x) for x in carries.values()])
    out["carry_min_pct"] = min(carries.values())

    # every code step of every band from the characterised DCR paths and ring curves
    if characterisation is not None:
        predicted = characterised_lsb(characterisation)
        out["lsb_all_codes_pct"] = predicted
        worst = max(worst, predicted)
    out["lsb_pct"] = worst

    out["vddi_max_v"] = max(vddi for _, vddi in results.values())
    out["vddi_margin_v"] = vdd - out["vddi_max_v"]

    bands_points = [[(fine, results[(b, fine)][0]) for fine in (0, FINE_MID, FINE_MAX)] for b in range(BANDS)]
    margins = landing_margins(bands_points)
    least = min(margins, key=lambda m: m[2])
    print(f"  least landing margin: step {least[0]} from band {least[1]}, {least[2]:.3f} of the span",
          file=sys.stderr)
    out["landing_margin"] = least[2]
    for b in range(BANDS):
        out[f"span_b{b:02d}_pct"] = span[b] / mid[b] * 100
    return out


def prediction_error(results, characterisation):
    """Return the largest error, in % of f, of the characterisation's prediction against the
    measured settings whose operating point lies inside its VDDI levels."""
    errors = []
    for (band, fine), (frequency, _) in results.items():
        point = characterisation.operating_point(band, fine)
        if point is not None:
            errors.append((point[0] / frequency - 1) * 100)
    if not errors:
        raise ValueError("no setting lies inside the characterised VDDI levels")
    print(f"  prediction error over {len(errors)} settings: {min(errors):+.3f} to {max(errors):+.3f} % of f",
          file=sys.stderr)
    return max(errors, key=abs)


def characterised_lsb(characterisation):
    """Return the largest step, in % of f, between adjacent fine codes of any band whose
    operating point lies inside the characterised VDDI levels."""
    worst = 0.0
    fines = np.arange(FINE_MAX + 1)
    bits = ((fines[:, None] >> np.arange(FINE_BITS)) & 1).astype(float)
    for band in range(BANDS):
        ends = [characterisation.operating_point(band, 0), characterisation.operating_point(band, FINE_MAX)]
        if None in ends:
            continue
        # the step of the DCR current at each code, times df/dI at the band's operating point
        mid = FINE_MID
        _, vddi = characterisation.operating_point(band, mid)
        per_amp = characterisation.gain(band, mid)
        paths = np.array([np.interp(vddi, characterisation.dcr_vddi, row) for row in characterisation.fine])
        current = bits @ paths
        steps = np.abs(np.diff(current)) * per_amp
        local = np.linspace(ends[0][0], ends[1][0], FINE_MAX + 1)[1:]
        worst = max(worst, float(np.max(steps / local) * 100))
    return worst


# transistor count

def subcircuits(text):
    """Return {name: [instance lines]} of the .subckt blocks in a SPICE text, lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    blocks = {}
    # a subcircuit may be defined inside another
    open_blocks = []
    for line in joined.splitlines():
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            open_blocks.append(words[1].lower())
            blocks.setdefault(open_blocks[-1], [])
        elif keyword == ".ends":
            if not open_blocks:
                raise ValueError(".ends without .subckt")
            open_blocks.pop()
        elif open_blocks and keyword[0] == "x":
            blocks[open_blocks[-1]].append(line.split("$")[0])
    if open_blocks:
        raise ValueError(f"subcircuit {open_blocks[-1]} has no .ends")
    return blocks


def transistor_count(name, blocks):
    """Return the MOS instances of subcircuit NAME, each kit cell or subcircuit expanded."""
    if name not in blocks:
        raise ValueError(f"no subcircuit {name} to count")
    count = 0
    for line in blocks[name]:
        words = [w for w in line.split() if "=" not in w]
        model = words[-1].lower()
        if model in MOS_MODELS:
            count += 1
        elif model in blocks:
            count += transistor_count(model, blocks)
    return count


def cell_transistors(netlist, cell="dco"):
    """Return the transistor count of CELL in NETLIST, kit cells expanded from the kit."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / spice.KIT / KIT_CELLS
    if not kit.is_file():
        raise ValueError(f"{kit} is missing: kit cells cannot be counted")
    blocks = subcircuits(kit.read_text())
    blocks.update(subcircuits(pathlib.Path(netlist).read_text()))
    return transistor_count(cell, blocks)


def main():
    header, netlist, folder = spice.signoff_paths()
    vdd = codes.supply_level(header)
    print(f"osc: dco holds {cell_transistors(netlist)} transistors", file=sys.stderr)
    print("osc: characterising the DCR and ring", file=sys.stderr)
    characterisation = codes.characterise(header, netlist, folder, levels=LEVELS)

    def predict(band, fine):
        return estimate(characterisation, band, fine)

    jobs, plans = [], []
    for index, bands in enumerate(split(predict)):
        settings = schedule(bands, predict)
        run_folder = folder / f"osc_{index}"
        first = characterisation.operating_point(settings[0][0], settings[0][1])
        vddi_start = first[1] if first else characterisation.ring_vddi[0]
        deck = write_deck(settings, header, netlist, "osc.data", vddi_start, divider=index == 1)
        jobs.append((deck, run_folder, "osc"))
        plans.append((settings, run_folder / "osc.data"))
        print(f"osc: deck {index}: bands {bands[0]}-{bands[-1]}, {settings[-1][4] * 1e9:.0f} ns", file=sys.stderr)
    spice.run_all(jobs)

    windows, miscounts = [], None
    for settings, data_path in plans:
        print(f"osc: measuring {data_path}", file=sys.stderr)
        measured, counted = measure_settings(settings, data_path)
        windows += measured
        miscounts = counted if counted is not None else miscounts
    if miscounts is None:
        raise ValueError("no deck ran the divider")
    for band, fine, _, vddi, _ in windows:
        characterisation.require_running(vddi, f"the measured band {band}, fine {fine}")
    results, carries = collect(windows)
    write_tuning(results, folder / "tuning.csv")
    print(f"divider_miscounts = {miscounts}")
    print(f"prediction_error_pct = {prediction_error(results, characterisation):.4g}")
    print(f"transistors = {cell_transistors(netlist)}")
    for name, value in figures(results, vdd, characterisation, carries).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    spice.bench_main("osc", main)
