"""Ring model card: its parameters, the model's static equations and the card file"""

import math
import pathlib
import re

F_REF = 32e6
BANDS = 16
FINE_BITS = 12
IP_BITS = 6
FINE_FULL = 2 ** FINE_BITS - 1
MODEL_NAME = "ring_fit"

# pins of the replica's held copy of the upper fine bits
REPLICA_PINS = [f"REPB{k}" for k in range(FINE_BITS - 1, FINE_BITS - 5, -1)]

ROWS = [f"g_row{r}" for r in range(1, BANDS)]
FINE = [f"g_fine{k}" for k in range(FINE_BITS)]
WEIGHTS = [f"ip_w{k}" for k in range(IP_BITS)]
UP = [f"up_c{i}{j}" for i in (1, 2, 3) for j in (0, 1, 2)]
DOWN = [f"dn_c{i}{j}" for i in (1, 2, 3) for j in (0, 1, 2)]

# every parameter a card must give, in the order it is written
NAMES = (["vdd0", "temp0", "vsd0", "g_base"] + ROWS + FINE
         + ["dcr_k1", "dcr_k2", "dcr_vdd", "dcr_tc",
            "v0", "v_low", "v_high", "i_ring0", "i_ring1", "i_ring2", "i_ring3",
            "f0", "kvdd", "kvdd2", "kvdd3", "ring_tc", "c_vddi"]
         + WEIGHTS + UP + DOWN
         + ["kick_x1", "kick_x2", "up_kick1", "up_kick2", "up_kick_tau", "dn_kick1", "dn_kick2", "dn_kick_tau"]
         + ["res_gain", "replica_bits", "tau_rst", "tau_res"])


# card file

def card_text(parameters, first_line, notes=()):
    """Return a card: FIRST_LINE, comment lines, then the .model statement."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"the card lacks {', '.join(missing)}")
    lines = [f"* {first_line}"] + [f"* {note}" for note in notes]
    lines.append(f".model {MODEL_NAME} ring(")
    for name in NAMES:
        value = float(parameters[name])
        if not math.isfinite(value):
            raise ValueError(f"{name} is {value}")
        lines.append(f"+ {name}={value:.8g}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def read_card(path):
    """Return the parameters of a ring card; a card that lacks one or holds junk fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such card")
    text = path.read_text()
    if not re.search(rf"^\.model\s+{MODEL_NAME}\s+ring\(", text, re.M):
        raise ValueError(f"{path}: no .model {MODEL_NAME} ring( statement")
    parameters = {}
    for line in text.splitlines():
        if not line.startswith("+") or line.strip() == "+ )":
            continue
        found = re.fullmatch(r"\+\s*(\w+)=(\S+)", line.strip())
        if not found:
            raise ValueError(f"{path}: unreadable line {line!r}")
        try:
            parameters[found.group(1)] = float(found.group(2))
        except ValueError:
            raise ValueError(f"{path}: {found.group(1)} = {found.group(2)!r} is not a number") from None
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ValueError(f"{path}: the card lacks {', '.join(missing)}")
    return parameters


# static equations of model/ring.va

def conductance(p, band, fine):
    """Return the DCR conductance at vsd0 for a band and an integer fine code."""
    if not 0 <= band < BANDS or not 0 <= fine <= FINE_FULL:
        raise ValueError(f"band {band}, fine {fine} is not a code")
    g = p["g_base"] + sum(p[ROWS[r]] for r in range(band))
    return g + sum(p[FINE[k]] for k in range(FINE_BITS) if (int(fine) >> k) & 1)


def copied_conductance(p, band, fine):
    """Return the conductance of the DCR paths that the replica copies: the rows and the upper
    replica_bits fine bits."""
    rows = sum(p[ROWS[r]] for r in range(band))
    first = FINE_BITS - int(p["replica_bits"])
    return rows + sum(p[FINE[k]] for k in range(first, FINE_BITS) if (int(fine) >> k) & 1)


def conductance_between(p, band, fine):
    """Return the DCR conductance at a fractional fine code, between its two neighbours."""
    low = int(math.floor(fine))
    high = min(low + 1, FINE_FULL)
    fraction = fine - low
    return (1 - fraction) * conductance(p, band, low) + fraction * conductance(p, band, high)


def dcr_current(p, g, vdd, vddi, temp):
    """Return the DCR's current for a conductance G."""
    vsd = vdd - vddi
    shape = 1 + p["dcr_k1"] * (vsd - p["vsd0"]) + p["dcr_k2"] * (vsd - p["vsd0"]) ** 2
    return (g * vsd * shape * (1 + p["dcr_vdd"] * (vdd - p["vdd0"]))
            * (1 + p["dcr_tc"] * (temp - p["temp0"])))


def _cubic(p, names, vddi):
    """Return a cubic about v0 fitted between v_low and v_high, continued on its end slopes."""
    held = min(max(vddi, p["v_low"]), p["v_high"])
    dv = held - p["v0"]
    c0, c1, c2, c3 = (p[name] for name in names)
    return c0 + c1 * dv + c2 * dv ** 2 + c3 * dv ** 3 + (c1 + 2 * c2 * dv + 3 * c3 * dv ** 2) * (vddi - held)


def ring_current(p, vddi, temp):
    """Return the ring's load current on VDDI."""
    return (_cubic(p, ("i_ring0", "i_ring1", "i_ring2", "i_ring3"), vddi)
            * (1 + p["ring_tc"] * (temp - p["temp0"])))


def ring_frequency(p, vddi, temp):
    """Return the ring's frequency at VDDI."""
    return (_cubic(p, ("f0", "kvdd", "kvdd2", "kvdd3"), vddi)
            * (1 + p["ring_tc"] * (temp - p["temp0"])))


def operating_point(p, g, vdd=None, temp=None):
    """Return VDDI and frequency where the DCR feeds the ring's current."""
    vdd = p["vdd0"] if vdd is None else vdd
    temp = p["temp0"] if temp is None else temp
    low, high = 0.0, vdd
    for _ in range(80):
        v = 0.5 * (low + high)
        if dcr_current(p, g, vdd, v, temp) > ring_current(p, v, temp):
            low = v
        else:
            high = v
    return v, ring_frequency(p, v, temp)


def gain_per_amp(p, g, vdd=None, temp=None):
    """Return K_vdd R_eff in Hz/A at a DCR conductance."""
    vdd = p["vdd0"] if vdd is None else vdd
    temp = p["temp0"] if temp is None else temp
    v, _ = operating_point(p, g, vdd, temp)
    h = 1e-4
    k_vdd = (ring_frequency(p, v + h, temp) - ring_frequency(p, v - h, temp)) / (2 * h)
    load = (ring_current(p, v + h, temp) - ring_current(p, v - h, temp)) / (2 * h)
    feed = (dcr_current(p, g, vdd, v + h, temp) - dcr_current(p, g, vdd, v - h, temp)) / (2 * h)
    return k_vdd / (load - feed)


def weighted(p, ip):
    """Return the DAC's weighted code of a P-path code."""
    return sum(p[WEIGHTS[k]] for k in range(IP_BITS) if (ip >> k) & 1)


def pump(p, side, ip, vddi):
    """Return the UP ('up') or DN ('dn') current of a P-path code at VDDI."""
    dv = vddi - p["v0"]
    x = weighted(p, ip)
    return sum(p[f"{side}_c{i}{j}"] * x ** i * dv ** j for i in (1, 2, 3) for j in (0, 1, 2))


def kick(p, side, ip):
    """Return the switch-on boost a of a P-path code, and its time constant."""
    x = weighted(p, ip)
    a1, a2 = p[f"{side}_kick1"], p[f"{side}_kick2"]
    a = a1 + (a2 - a1) * (x - p["kick_x1"]) / (p["kick_x2"] - p["kick_x1"])
    return max(a, 0.0), p[f"{side}_kick_tau"]


def pulse_charge(p, side, ip, vddi, width):
    """Return the charge of one P-path pulse of WIDTH from a recovered boost."""
    a, tau = kick(p, side, ip)
    return pump(p, side, ip, vddi) * (width + a * tau * (1 - math.exp(-width / tau)))


def pump_current(p, ip, vddi):
    """Return the mean of the UP and DN currents of a P-path code at VDDI."""
    return 0.5 * (pump(p, "up", ip, vddi) + pump(p, "dn", ip, vddi))


def loop_gain(p, n, band, fine, ip, vdd=None, temp=None):
    """Return g = K_vdd R_eff I_p / (N f_ref) at a code, with I_p the mean of UP and DN at the
    start of a pulse, boost included: the small-signal gain of short pulses."""
    g = conductance_between(p, band, fine)
    v, _ = operating_point(p, g, vdd, temp)
    current = 0.5 * sum(pump(p, side, ip, v) * (1 + kick(p, side, ip)[0]) for side in ("up", "dn"))
    return gain_per_amp(p, g, vdd, temp) * current / (n * F_REF)


def fine_range(p, band, vdd=None, temp=None):
    """Return the frequencies at fine code 0 and full scale of a band."""
    return (operating_point(p, conductance(p, band, 0), vdd, temp)[1],
            operating_point(p, conductance(p, band, FINE_FULL), vdd, temp)[1])


def codes_for(p, target, vdd=None, temp=None):
    """Return the band and fractional fine code that put the ring at TARGET Hz, the band chosen
    with its fine code nearest mid span."""
    best = None
    for band in range(BANDS):
        low, high = fine_range(p, band, vdd, temp)
        if low <= target <= high:
            centre = abs((target - low) / (high - low) - 0.5)
            if best is None or centre < best[0]:
                best = (centre, band)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e6:.3f} MHz")
    return best[1], fine_for(p, best[1], target, vdd, temp)


def fine_for(p, band, target, vdd=None, temp=None):
    """Return the fractional fine code of BAND that puts the ring at TARGET Hz."""
    low, high = fine_range(p, band, vdd, temp)
    if not low <= target <= high:
        raise ValueError(f"band {band} spans {low / 1e6:.3f} to {high / 1e6:.3f} MHz, "
                         f"not {target / 1e6:.3f} MHz")

    # bisect the fine code
    low, high = 0.0, float(FINE_FULL)
    for _ in range(50):
        fine = 0.5 * (low + high)
        if operating_point(p, conductance_between(p, band, fine), vdd, temp)[1] < target:
            low = fine
        else:
            high = fine
    return 0.5 * (low + high)


def ip_for(p, n, band, fine, g_target=0.3, vdd=None, temp=None):
    """Return the P-path code nearest a loop gain G_TARGET."""
    gains = [loop_gain(p, n, band, fine, ip, vdd, temp) for ip in range(1, 2 ** IP_BITS)]
    return 1 + min(range(len(gains)), key=lambda k: abs(gains[k] - g_target))
