"""Oscillator tuning ranges"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import measure, spice  # noqa: E402

ROOT = spice.ROOT

BANDS = spice.BANDS
FINE_BITS = spice.FINE_BITS
FINE_MAX = 2**FINE_BITS - 1
FINE_MID = 2 ** (FINE_BITS - 1)
IP_BITS = spice.IP_BITS

# Measure the MSB carry in the first band of some fine tiers, where the LSB is largest.
CARRY_BANDS = (0, 2, 8, 14)

# Split the bands over two decks of similar length, run side by side.
DECK_BANDS = (range(0, 7), range(7, 16))

START = 40e-9
SETTLE = 15e-9
SETTLE_LONG = 80e-9
# Wait out the charge kick of the MSB carry (slowest at ss in band 0) before its window.
SETTLE_CARRY = 100e-9
WINDOW = 30e-9
# The lowest bands run with VDDI near threshold at ss (band 0 from 45 MHz, VDDI 0.37 V), where
# VDDI settles in about 13 ns; 70 ns holds three whole periods at 45 MHz, so three ring edges.
SETTLE_LOW = 40e-9
WINDOW_LOW = 70e-9
LOW_BANDS = 4
EDGE = 50e-12
CODE_RESISTANCE = 100
# 30 ps keeps 69 steps a cycle at 480 MHz and 29 at the fastest band at ff.
MAX_STEP = 30e-12

# Resample on a uniform grid: the raw output repeats a time point at each PWL corner.
SAMPLE = 5e-12


def settle_time(band, fine):
    """Return the settle time before a setting: longer before and after the MSB carry."""
    if band in CARRY_BANDS and fine == FINE_MID - 1:
        return SETTLE_LONG
    if band in CARRY_BANDS and fine == FINE_MID:
        return SETTLE_CARRY
    return SETTLE_LOW if band < LOW_BANDS else SETTLE


def schedule(bands):
    """Return the settings of one deck as (band, fine, window start, window end)."""
    settings = []
    time = START
    for band in bands:
        fines = [0, FINE_MID - 1, FINE_MID, FINE_MAX] if band in CARRY_BANDS else [0, FINE_MID, FINE_MAX]
        for fine in fines:
            settle = settle_time(band, fine)
            window = WINDOW_LOW if band < LOW_BANDS else WINDOW
            settings.append((band, fine, time + settle, time + settle + window))
            time += settle + window
    return settings


def code_pwl(settings, level_of):
    """Return PWL points of one code net: LEVEL_OF(band, fine) is 0 or 1 for each setting."""
    points = []
    previous = None
    for band, fine, start, end in settings:
        level = level_of(band, fine)
        change = start - settle_time(band, fine)
        if previous is None:
            points.append((0.0, level))
        elif level != previous:
            points += [(change, previous), (change + EDGE, level)]
        previous = level
    return " ".join(f"{t:.6e} {{vdd*{level}}}" for t, level in points)


def write_deck(settings, header, netlist, data_name):
    """Return the deck that steps the codes through SETTINGS."""
    stop = settings[-1][3] + 1e-9
    band_nets = " ".join(f"bandb{k}" for k in range(BANDS - 2, -1, -1))
    fine_nets = " ".join(f"fineb{k}" for k in range(FINE_BITS - 1, -1, -1))
    ip_nets = " ".join(f"ipb{k}" for k in range(IP_BITS - 1, -1, -1))

    # hold the code nets through a series resistance
    sources = []
    for k in range(BANDS - 1):
        pwl = code_pwl(settings, lambda band, fine, k=k: 0 if k < band else 1)
        sources.append(f"Vbandb{k} bandb{k}_s 0 PWL({pwl})\nRbandb{k} bandb{k}_s bandb{k} {CODE_RESISTANCE}")
    for k in range(FINE_BITS):
        pwl = code_pwl(settings, lambda band, fine, k=k: 0 if (fine >> k) & 1 else 1)
        sources.append(f"Vfineb{k} fineb{k}_s 0 PWL({pwl})\nRfineb{k} fineb{k}_s fineb{k} {CODE_RESISTANCE}")
    for k in range(IP_BITS):
        sources.append(f"Vipb{k} ipb{k}_s 0 {{vdd}}\nRipb{k} ipb{k}_s ipb{k} {CODE_RESISTANCE}")
    codes = "\n".join(sources)

    body = f"""
.include {ROOT}/circuits/divider.sp
.option method=trap

* supply
Vdd vdd 0 {{vdd}}

* codes
{codes}

* P-path idle: UPB high, DN low
Vupb upb_s 0 {{vdd}}
Rupb upb_s upb {CODE_RESISTANCE}
Vdn dn_s 0 0
Rdn dn_s dn {CODE_RESISTANCE}

* Bias and the ACSC, bypassed: VCTRL sits at the ACSC's own quiescent level at the corner,
* which it also holds in steady state when enabled, and does not react to the code steps.
Vbiasen biasen_s 0 {{vdd}}
Xbbiasen biasen biasen_s vdd 0 sg13g2_buf_1
Xbias vdd 0 biasen ib_acsc ib_pp ib_dcc bias
XMdcc ib_dcc ib_dcc vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ the corrector's bias diode
Ven en_s 0 0
Xben en en_s vdd 0 sg13g2_buf_1
Vrst rst_s 0 0
Xbrst rst rst_s vdd 0 sg13g2_buf_1
Xacsc vdd 0 vddi vrddi vctrl ib_acsc en rst acsc

* oscillator, level shifter and divider (N = 15)
Xdco vdd 0 vddi vrddi p0 p1 p2 p3 n0 n1 n2 n3 {band_nets} {fine_nets} {ip_nets} upb dn vctrl ib_pp dco
Xlvl vdd 0 vddi p0 n0 ck lvlshift
Vrstb rstb_s 0 {{vdd}}
Rrstb rstb_s rstb {CODE_RESISTANCE}
Xdiv vdd 0 ck vdd vdd vdd rstb div divider

* next-stage loads: the duty corrector's and the detector's inputs
Xdccin dccin ck vdd 0 sg13g2_inv_1
Xpfdin pfdin div vdd 0 sg13g2_inv_1

* start the ring from a split state
.ic v(p0)=0 v(n0)=0.6 v(p1)=0.6 v(n1)=0 v(p2)=0 v(n2)=0.6 v(p3)=0.6 v(n3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {SAMPLE:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
linearize v(ck) v(vddi) v(vdd) v(div)
wrdata {data_name} v(ck) v(vddi) v(vdd) v(div)
.endc
"""
    return spice.deck("Oscillator tuning ranges", header, netlist, body)


def measure_settings(settings, data_path):
    """Return {(band, fine): (frequency, mean VDDI)} from one deck's waveforms."""
    waves = measure.read_wrdata(data_path)
    t = waves["time"]
    ck = waves["v(ck)"]
    vddi = waves["v(vddi)"]
    level = 0.5 * float(np.mean(waves["v(vdd)"]))
    rises = measure.crossings(t, ck, level, "rise")
    div_rises = measure.crossings(t, waves["v(div)"], level, "rise")
    results = {}
    for band, fine, start, end in settings:
        edges = rises[(rises >= start) & (rises <= end)]
        if edges.size < 3:
            raise ValueError(f"band {band} fine {fine}: {edges.size} ring edges in the window")
        frequency = measure.frequency(edges)
        inside = (t >= start) & (t <= end)
        mean_vddi = float(np.trapezoid(vddi[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
        divided = div_rises[(div_rises >= start) & (div_rises <= end)]
        if divided.size >= 2:
            ratio = frequency / measure.frequency(divided)
            if abs(ratio - 15) > 0.05:
                print(f"  band {band} fine {fine}: divider ratio {ratio:.3f}, not 15", file=sys.stderr)
        results[(band, fine)] = (frequency, mean_vddi)
        print(f"  band {band:2d} fine {fine:4d}: {frequency / 1e6:9.3f} MHz, VDDI {mean_vddi:.4f} V",
              file=sys.stderr)
    return results


def figures(results):
    """Return the bench's figures from all settings."""
    out = {}
    low = {b: results[(b, 0)][0] for b in range(BANDS)}
    mid = {b: results[(b, FINE_MID)][0] for b in range(BANDS)}
    high = {b: results[(b, FINE_MAX)][0] for b in range(BANDS)}
    span = {b: high[b] - low[b] for b in range(BANDS)}
    for b in range(BANDS):
        if span[b] <= 0:
            raise ValueError(f"band {b}: the fine code does not raise the frequency")

    out["fmin_mhz"] = low[0] / 1e6
    out["fmax_mhz"] = high[BANDS - 1] / 1e6

    # overlap of adjacent bands, in % of the narrower fine span
    overlaps = [(high[b] - low[b + 1]) / min(span[b], span[b + 1]) * 100 for b in range(BANDS - 1)]
    out["overlap_pct"] = min(overlaps)

    # worst LSB: the mean step and the measured step at the MSB carry
    lsb = [span[b] / FINE_MAX / mid[b] * 100 for b in range(BANDS)]
    carry = [abs(mid[b] - results[(b, FINE_MID - 1)][0]) / mid[b] * 100 for b in CARRY_BANDS]
    out["lsb_pct"] = max(lsb + carry)
    print(f"  mean LSB per band, %: {' '.join(f'{x:.4f}' for x in lsb)}", file=sys.stderr)
    print(f"  MSB carry step in bands {CARRY_BANDS}, %: {' '.join(f'{x:.4f}' for x in carry)}", file=sys.stderr)
    print(f"  overlaps, %: {' '.join(f'{x:.1f}' for x in overlaps)}", file=sys.stderr)

    out["vddi_max_v"] = max(vddi for _, vddi in results.values())
    for b in range(BANDS):
        out[f"span_b{b:02d}_pct"] = span[b] / mid[b] * 100
    return out


def main():
    header, netlist, folder = spice.signoff_paths()
    jobs = []
    plans = []
    for index, bands in enumerate(DECK_BANDS):
        settings = schedule(bands)
        run_folder = folder / f"osc_{index}"
        jobs.append((write_deck(settings, header, netlist, "osc.data"), run_folder, "osc"))
        plans.append((settings, run_folder / "osc.data"))
    print(f"running {len(jobs)} decks of bands {DECK_BANDS[0][0]}-{DECK_BANDS[-1][-1]}", file=sys.stderr)
    spice.run_all(jobs)

    results = {}
    for settings, data_path in plans:
        print(f"measuring {data_path}", file=sys.stderr)
        results.update(measure_settings(settings, data_path))
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    spice.bench_main("osc", main)
