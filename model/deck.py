"""Loop model decks and their results"""

import concurrent.futures
import dataclasses
import math
import pathlib
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from doorail import cosim, measure, spice  # noqa: E402
from model import card  # noqa: E402

HERE = ROOT / "model"
F_REF = card.F_REF
T_REF = 1 / F_REF
REF_RISE = 100e-12
MID_CORNER = 0.52
CODE_EDGE = 30e-12
# the logic leaves reset on REF edge 2 and takes its start-up writes from this edge on
FIRST_WRITE = 6
# Writes go on every other REF edge, so the write enable falls between them.
WRITE_SPACING = 2

# digital nets the VCD always records
RECORDED = (["REF", "DIV", "UP", "DN", "BB", "RSTB", "LOCK", "CAL_FAIL", "ACSC_RST", "CLK_EN",
             "REFUSED", "BIAS_EN", "ACSC_EN", "DCC_EN"]
            + [f"BANDB{k}" for k in range(card.BANDS - 2, -1, -1)]
            + [f"FINEB{k}" for k in range(card.FINE_BITS - 1, -1, -1)]
            + card.REPLICA_PINS
            + [f"IPB{k}" for k in range(card.IP_BITS - 1, -1, -1)])
RING_CODES = ([f"BANDB{k}" for k in range(card.BANDS - 2, -1, -1)]
              + [f"FINEB{k}" for k in range(card.FINE_BITS - 1, -1, -1)]
              + card.REPLICA_PINS
              + [f"IPB{k}" for k in range(card.IP_BITS - 1, -1, -1)])


# scenario

@dataclasses.dataclass
class Reference:
    """REF's edges: a period that can change, phase steps and sinusoidal phase modulations."""

    period: float = T_REF
    first: float = 10e-9
    steps: list = dataclasses.field(default_factory=list)      # (time, s): later edges move by s
    periods: list = dataclasses.field(default_factory=list)    # (time, period) from that time on
    modulation: tuple = ()                                      # tones of (peak s, frequency Hz, start s)

    def rising_edges(self, stop):
        """Return the 50 % crossings of REF's rising edges up to STOP."""
        changes = sorted(self.periods)
        edges, t, period = [], self.first, self.period
        while t < stop:
            edges.append(t)
            while changes and changes[0][0] <= t:
                period = changes.pop(0)[1]
            t += period
        edges = np.array(edges)
        shifted = edges.copy()
        for at, amount in self.steps:
            shifted[edges >= at] += amount
        for peak, frequency, start in self.modulation:
            on = edges >= start
            shifted[on] += peak * np.sin(2 * np.pi * frequency * (edges[on] - start))
        if np.any(np.diff(shifted) < 4 * REF_RISE):
            raise ValueError("REF's edges crowd together: a step or modulation is too large")
        return shifted

    def pwl(self, stop, vdd):
        """Return the PWL points of REF with REF_RISE edges and half-period highs.

        A corner just past mid-swing puts a time point on each rising crossing, so the bridge
        sees REF's edge at its time and not one time step later."""
        edges = self.rising_edges(stop + self.period)
        points = [(0.0, 0.0)]
        for k, t in enumerate(edges[:-1]):
            half = 0.5 * (edges[k + 1] - t)
            points += [(t - REF_RISE / 2, 0.0), (t, MID_CORNER * vdd), (t + REF_RISE / 2, vdd),
                       (t + half - REF_RISE / 2, vdd), (t + half + REF_RISE / 2, 0.0)]
        points = [p for p in points if p[0] >= 0.0]
        return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


@dataclasses.dataclass
class Scenario:
    """One model run: the card, the logic's start and register writes, REF, VDD and TEMP."""

    card: str
    stop: float
    n: int = 15
    preload: dict = dataclasses.field(default_factory=dict)    # N -> (band, fine as a float)
    ip: dict = dataclasses.field(default_factory=dict)         # N -> P-path code
    requests: list = dataclasses.field(default_factory=list)   # (time, N)
    writes: list = dataclasses.field(default_factory=list)     # (time, address, data)
    start_times: tuple = None                                   # (bias, settle) REF cycles
    acsc_reset: int = None                                      # REF cycles
    gears: tuple = None                                         # (acquisition, hop, lock)
    reference: Reference = dataclasses.field(default_factory=Reference)
    vdd: object = None              # volts, or [(time, volts)]
    temp: object = None             # degC, or [(time, degC)]
    vddi0: float = None
    max_step: float = 20e-12
    save: tuple = ("v(VDDI)", "v(PH)")
    stop_after_lock: float = None   # stop this long after LOCK rises
    record: tuple = ()              # more digital nets for the VCD, e.g. RDATA15
    resets: list = dataclasses.field(default_factory=list)     # (start, stop): RST_N low between


def _level(value, default):
    """Return a PWL text for a constant or a list of (time, value)."""
    if value is None:
        value = default
    if isinstance(value, (int, float)):
        return f"dc {float(value):.6g}"
    points = sorted((float(t), float(v)) for t, v in value)
    if not points:
        raise ValueError("an empty waveform")
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def _first(value, default):
    """Return the value of a constant or a waveform at time zero."""
    if value is None:
        return default
    if isinstance(value, (int, float)):
        return float(value)
    return float(sorted(value)[0][1])


def register_writes(scenario):
    """Return the logic's register writes as (REF edge index, address, data) in order."""
    writes = []
    for n, code in sorted(scenario.ip.items()):
        writes += cosim.ip(n, code)
    for n, (band, fine) in sorted(scenario.preload.items()):
        writes += cosim.preload(n, band, int(round(fine * 2 ** cosim.FRACTION_BITS)))
    if scenario.start_times is not None:
        writes += cosim.start_times(*scenario.start_times)
    if scenario.acsc_reset is not None:
        writes += cosim.acsc_reset(scenario.acsc_reset)
    if scenario.gears is not None:
        writes += cosim.gears(*scenario.gears)
    writes += cosim.request(scenario.n)
    writes += cosim.control(enable=True, acsc=True, dcc=True)
    return writes


def enable_edge(scenario):
    """Return the index of the REF edge that takes the enable, the last start-up write."""
    return FIRST_WRITE + WRITE_SPACING * (len(register_writes(scenario)) - 1)


def recorded(scenario):
    """Return the digital nets a run writes to its VCD."""
    extra = [net.upper() for net in scenario.record if net.upper() not in RECORDED]
    return RECORDED + extra


def reset_pwl(scenario, edges, vdd):
    """Return RST_N's PWL points: released half a period after REF edge 1, low in each reset."""
    edge = 50e-12
    points = [(0.0, 0.0), (edges[1] + 0.5 * scenario.reference.period, 0.0)]
    points.append((points[-1][0] + edge, vdd))
    for start, stop in sorted(scenario.resets):
        if start <= points[-1][0] or stop <= start:
            raise ValueError(f"the reset from {start:.4e} to {stop:.4e} s overlaps another or the start")
        points += [(start, vdd), (start + edge, 0.0), (stop, 0.0), (stop + edge, vdd)]
    return " ".join(f"{t:.9e} {v:.4g}" for t, v in points)


def deck_text(scenario, osdi, library, name="model"):
    """Return the deck of a scenario."""
    vdd0 = _first(scenario.vdd, card.read_card(scenario.card)["vdd0"])
    ref = scenario.reference
    edges = ref.rising_edges(scenario.stop + ref.period)

    # start-up writes one a REF edge, then the scheduled ones
    writes = register_writes(scenario)
    timed = [(edges[FIRST_WRITE + WRITE_SPACING * k], address, data)
             for k, (address, data) in enumerate(writes)]
    for at, address, data in scenario.writes:
        timed.append((edges[np.searchsorted(edges, at)], address, data))
    for at, n in scenario.requests:
        for address, data in cosim.request(n):
            timed.append((edges[np.searchsorted(edges, at)], address, data))
    timed.sort(key=lambda w: w[0])
    if len({t for t, _, _ in timed}) != len(timed):
        raise ValueError("two register writes fall on one REF edge")

    vddi0 = scenario.vddi0
    if vddi0 is None:
        vddi0 = card.read_card(scenario.card)["v0"]
    codes = " ".join(f"{net}_A" for net in RING_CODES)
    digital_codes = " ".join(RING_CODES)
    save = " ".join(scenario.save)
    stop_lock = ""
    if scenario.stop_after_lock is not None:
        stop_lock = f"""stop when v(LOCK_A) > {0.5 * vdd0:.3f}
run
let locked_at = time[length(time)-1]
delete all
let end_at = locked_at + {scenario.stop_after_lock:.4e}
stop when time > $&end_at
resume"""
    else:
        stop_lock = "run"

    return f"""* Loop model: {name}

* card, divider and phase detector
.include {pathlib.Path(scenario.card).resolve()}
.include {HERE / "divider_logic.sp"}
.include {HERE / "pfd_logic.sp"}

* supply and temperature
Vdd VDD 0 {_level(scenario.vdd, vdd0)}
Vtemp TEMP 0 {_level(scenario.temp, card.read_card(scenario.card)["temp0"])}

* reference through 50 ohm
Vref REF_S 0 pwl({ref.pwl(scenario.stop, vdd0)})
Rref REF_S REF_A 50
Cref REF_A 0 10f

* ring on VDDI with DCR and P-path
Nring VDD 0 VDDI OUT PH TEMP ACSC_RST_A {codes} UPB_A DN_A {card.MODEL_NAME}

* square the ring, the reference and the reset into logic
Vrst RST_N_S 0 pwl({reset_pwl(scenario, edges, vdd0)})
ato_logic [OUT REF_A RST_N_S] [CLK REF RST_N] to_logic
.model to_logic adc_bridge(in_low={0.5 * vdd0:.4f} in_high={0.5 * vdd0:.4f} rise_delay=1p fall_delay=1p)

* divider and phase detector
xdivider CLK DIVP2 DIVP1 DIVP0 RSTB DIV divider_logic
xpfd REF DIV RSTB UP UPB DN DNB BB pfd_logic

* logic and its register writes
{cosim.instance(str(library))}
{cosim.register_sources(timed, ref.period, vdd0)}

* drive the ring's pins
ato_ring [{digital_codes} UPB DN ACSC_RST LOCK] [{codes} UPB_A DN_A ACSC_RST_A LOCK_A] to_ring
.model to_ring dac_bridge(out_low=0 out_high={vdd0:.4f} out_undef={0.5 * vdd0:.4f} t_rise={CODE_EDGE:.3g} t_fall={CODE_EDGE:.3g} input_load=0)

* start the phase integrator from initial conditions
.ic v(VDDI)={vddi0:.6f} v(PH)=0
.options method=trap reltol=1e-4
.tran {min(scenario.max_step, 10e-12):.3g} {scenario.stop:.6e} 0 {scenario.max_step:.3g} uic

.control
pre_osdi {osdi}
set num_threads=1
{stop_lock}
eprvcd {" ".join(recorded(scenario))} > {name}.vcd
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata {name}.txt {save}
.endc

.end
"""


# build

def build(folder):
    """Compile the ring with OpenVAF and the logic with vlnggen into FOLDER."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "ring.osdi"
    osdi.unlink(missing_ok=True)
    print("model: compiling", HERE / "ring.va", file=sys.stderr)
    result = subprocess.run(["openvaf", str(HERE / "ring.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise RuntimeError(f"openvaf failed: {result.stdout}{result.stderr}")
    return osdi, cosim.build(folder)


# results

def read_vcd(path):
    """Read an ngspice eprvcd file into a dict net -> (times, values); values 0, 1 or -1 (X)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    scale, names, changes, now = None, {}, {}, None
    in_header = True
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if in_header:
            if line.startswith("$timescale"):
                words = line.split()
                units = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
                digits = "".join(c for c in words[1] if c.isdigit())
                unit = words[1][len(digits):] if len(words[1]) > len(digits) else words[2]
                if not digits or unit not in units:
                    raise ValueError(f"{path}, line {number}: unreadable time scale {line!r}")
                scale = int(digits) * units[unit]
            elif line.startswith("$var"):
                words = line.split()
                if len(words) < 6 or words[-1] != "$end":
                    raise ValueError(f"{path}, line {number}: unreadable variable {line!r}")
                names[words[3]] = words[4].upper()
                changes[words[4].upper()] = []
            elif line.startswith("$enddefinitions"):
                in_header = False
                now = 0.0
            continue
        if line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            try:
                now = int(line[1:]) * scale
            except (TypeError, ValueError):
                raise ValueError(f"{path}, line {number}: unreadable time {line!r}") from None
            continue
        if now is None or len(line) < 2 or line[0] not in "01xXzZ" or line[1:] not in names:
            raise ValueError(f"{path}, line {number}: unreadable change {line!r}")
        changes[names[line[1:]]].append((now, {"0": 0, "1": 1}.get(line[0], -1)))
    if scale is None or not names or in_header:
        raise ValueError(f"{path}: not a complete VCD file")
    return {net: (np.array([t for t, _ in c]), np.array([v for _, v in c], dtype=int))
            for net, c in changes.items()}


def level_at(signal, times):
    """Return a recorded net's value at TIMES (the last change at or before each)."""
    changes, values = signal
    if changes.size == 0:
        raise ValueError("the net never changed, not even at time zero")
    index = np.searchsorted(changes, np.asarray(times, dtype=float), side="right") - 1
    if np.any(index < 0):
        raise ValueError("a time lies before the net's first value")
    return values[index]


def rising(signal):
    """Return the times at which a recorded net rises to 1."""
    changes, values = signal
    previous = np.r_[-1, values[:-1]]
    return changes[(values == 1) & (previous != 1) & (np.arange(values.size) > 0)]


class Result:
    """The recorded nets and saved vectors of one run."""

    def __init__(self, folder, name, scenario, wall_s):
        folder = pathlib.Path(folder)
        self.scenario = scenario
        self.wall_s = wall_s
        self.nets = read_vcd(folder / f"{name}.vcd")
        missing = [net for net in (recorded(scenario) if scenario else RECORDED) if net not in self.nets]
        if missing:
            raise ValueError(f"{folder / name}.vcd lacks {', '.join(missing)}")
        self.waves = measure.read_wrdata(folder / f"{name}.txt")
        self.end = float(self.waves["time"][-1])

    def edges(self, net):
        """Return the rising edges of a recorded net."""
        return rising(self.nets[net])

    def phase_errors(self, start=0.0, unpaired=None):
        """Return REF edge times after START and t_div - t_ref at the PFD, for each REF edge
        with a DIV edge within half a period; with UNPAIRED, the other REF edges too, with that
        value as their error."""
        ref = self.edges("REF")
        div = self.edges("DIV")
        ref = ref[(ref >= start) & (ref <= self.end - 0.5 * T_REF)]
        if ref.size < 2 or div.size < 2:
            raise ValueError("fewer than two REF or DIV edges to pair")
        after = np.clip(np.searchsorted(div, ref), 1, div.size - 1)
        before = after - 1
        nearest = np.where(np.abs(div[after] - ref) < np.abs(div[before] - ref), after, before)
        error = div[nearest] - ref
        paired = np.abs(error) <= 0.5 * T_REF
        if unpaired is not None:
            return ref, np.where(paired, error, unpaired)
        return ref[paired], error[paired]

    def lock_time(self):
        """Return when LOCK first rose, or None."""
        times = self.edges("LOCK")
        return float(times[0]) if times.size else None

    def level(self, net, times):
        """Return a recorded net at TIMES."""
        return level_at(self.nets[net], times)

    def band(self, times):
        """Return the band (rows conducting) at TIMES."""
        return sum(1 - level_at(self.nets[f"BANDB{k}"], times) for k in range(card.BANDS - 1))

    def fine(self, times):
        """Return the fine code at TIMES."""
        return sum((1 - level_at(self.nets[f"FINEB{k}"], times)) << k for k in range(card.FINE_BITS))

    def ip(self, times):
        """Return the P-path code at TIMES."""
        return sum((1 - level_at(self.nets[f"IPB{k}"], times)) << k for k in range(card.IP_BITS))

    def enable_time(self):
        """Return the REF edge that took the enable write."""
        edges = self.scenario.reference.rising_edges(self.end)
        return float(edges[enable_edge(self.scenario)])


def run(scenario, folder, name, built):
    """Run a scenario in FOLDER and return its Result; BUILT is build()'s (osdi, library)."""
    osdi, library = built
    folder = pathlib.Path(folder)
    print(f"model: running {name} ({scenario.stop * 1e6:.2f} us) in {folder}", file=sys.stderr)
    start = clock.monotonic()
    spice.run(deck_text(scenario, osdi, library, name), folder, name)
    return Result(folder, name, scenario, clock.monotonic() - start)


def run_all(jobs, built, workers=spice.DECKS_AT_ONCE):
    """Run (scenario, folder, name) jobs side by side and return their Results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, scenario, folder, name, built) for scenario, folder, name in jobs]
        return [future.result() for future in futures]


def settle_codes(parameters, n, vdd=None, temp=None):
    """Return the band, fractional fine code and VDDI that put the model ring at N f_ref."""
    band, fine = card.codes_for(parameters, n * F_REF, vdd, temp)
    vddi, _ = card.operating_point(parameters, card.conductance_between(parameters, band, fine), vdd, temp)
    return band, fine, vddi


def cycles(count):
    """Return COUNT reference periods in seconds."""
    return count * T_REF


def frequency_of(result, start, stop):
    """Return the ring's mean frequency between START and STOP from the saved phase."""
    t, ph = result.waves["time"], result.waves["v(PH)"]
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError("the window lies outside the run")
    return float((np.interp(stop, t, ph) - np.interp(start, t, ph)) / (stop - start))


def ring_edges(result, start=0.0):
    """Return the ring's rising edges (whole cycles of PH) after START."""
    t, ph = result.waves["time"], result.waves["v(PH)"]
    if np.any(np.diff(ph) < 0):
        raise ValueError("the ring's phase goes back")
    rising = np.r_[True, np.diff(ph) > 0]
    t, ph = t[rising], ph[rising]
    first = math.ceil(np.interp(start, t, ph))
    whole = np.arange(first, math.floor(ph[-1]) + 1)
    return np.interp(whole, ph, t)
