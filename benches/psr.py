"""Supply rejection of the oscillator with the ACSC on and bypassed"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

# find the project's package when run as a script from the project's root
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import codes, measure, spice  # noqa: E402

ROOT = spice.ROOT

BANDS = spice.BANDS
FINE_BITS = spice.FINE_BITS
IP_BITS = spice.IP_BITS

TARGET = 480e6
# Ring levels that bracket 480 MHz at every corner and in the mismatch samples.
LEVELS = tuple(np.round(np.arange(0.56, 0.8601, 0.025), 4))

TONE = 1e6
TONE_PEAK = 12e-3
SUPPLY_RESISTANCE = 0.2
CODE_RESISTANCE = 100

# CI measures one tone period with the ACSC on and half of one bypassed; make psr-window
# compares both once with REFERENCE_PERIODS.
SETTLE = 0.05e-6
MEASURED = 1.0e-6
OFF_SETTLE = 0.05e-6
OFF_MEASURED = 0.45e-6
REFERENCE_SETTLE = 0.2e-6
REFERENCE_PERIODS = 3
MAX_STEP = 40e-12

# The fit refuses a window shorter than this.
LEAST_PERIODS = 0.4


def supply_bias(netlist):
    """Return the bias lines: the IP's own bias block, which the netlist must hold."""
    if not re.search(r"^\s*\.subckt\s+bias\s", pathlib.Path(netlist).read_text(), re.I | re.M):
        raise ValueError(f"{netlist} holds no bias block, and no ideal source may stand in for it")
    return """* bias block, its DCC output loaded by a diode as in the corrector
Vbiasen biasen_s 0 {vdd}
Xbbiasen biasen biasen_s vdd 0 sg13g2_buf_1
Xbias vdd 0 biasen ib_acsc ib_pp ib_dcc bias
XMdcc ib_dcc ib_dcc vdd vdd sg13_lv_pmos w=4u l=1u ng=2"""


def write_deck(header, netlist, enable, code, settle=SETTLE, measured=MEASURED):
    """Return the deck of one run at CODE (a codes.Code), ACSC on (ENABLE true) or bypassed."""
    stop = settle + measured
    bands, fines, ips = codes.dco_ports()
    held = spice.held_codes(code.band, code.fine, CODE_RESISTANCE, BANDS, FINE_BITS, IP_BITS)
    enable_level = "{vdd}" if enable else "0"

    body = f"""

* supply with the tone
Vdd vdd_s 0 dc {{vdd}} sin({{vdd}} {TONE_PEAK} {TONE} 0 0 0)
Rdd vdd_s vdd {SUPPLY_RESISTANCE}

* codes
{held}

* P-path idle: UPB high, DN low
Vupb upb_s 0 {{vdd}}
Rupb upb_s upb {CODE_RESISTANCE}
Vdn dn_s 0 0
Rdn dn_s dn {CODE_RESISTANCE}

{supply_bias(netlist)}

* ACSC enable and reset from the logic through kit buffers
Ven en_s 0 {enable_level}
Xben en en_s vdd 0 sg13g2_buf_1
Vrst rst_s 0 0
Xbrst rst rst_s vdd 0 sg13g2_buf_1

* oscillator, ACSC and level shifter
Xdco vdd 0 vddi vrddi p0 p1 p2 p3 n0 n1 n2 n3 {bands} {fines} {ips} upb dn vctrl ib_pp dco
Xacsc vdd 0 vddi vrddi vctrl ib_acsc en rst acsc
Xlvl vdd 0 vddi p0 n0 ck lvlshift

* next-stage loads: the divider's clock input (its clock inverter and gate) and the duty
* corrector's input, as kit cells; the divider's own switching does not touch VDDI
Xdivin1 divin1 ck vdd 0 sg13g2_inv_1
Xdivin2 divin2 ck vdd vdd 0 sg13g2_and2_2
Xdccin dccin ck vdd 0 sg13g2_inv_1

* Start from the operating point: VDDI at its predicted level and the ring in a split state;
* the operating point settles the ACSC's filter nodes, VCTRL and VRDDI.
.ic v(p0)=0 v(n0)=0.6 v(p1)=0.6 v(n1)=0 v(p2)=0 v(n2)=0.6 v(p3)=0.6 v(n3)=0 v(vddi)={code.vddi:.4f}

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ck) v(vddi) v(vrddi) v(vctrl) v(vdd) i(vdd)
tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
wrdata psr.data v(ck) v(vddi) v(vrddi) v(vctrl) v(vdd) i(vdd)
.endc
"""
    title = "Supply rejection, ACSC " + ("on" if enable else "bypassed")
    return spice.deck(title, header, netlist, body)


def tone_fit(times, values, f_tone, harmonic=False, least=LEAST_PERIODS):
    """Return the peak amplitude of the F_TONE component and the mean level, by a least-squares
    fit of sine, cosine, offset and drift (and the second harmonic's sine and cosine if HARMONIC)
    over samples that span at least LEAST tone periods."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 8:
        raise ValueError(f"{times.size} times against {values.size} values; 8 or more of each are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))) or np.any(np.diff(times) <= 0):
        raise ValueError("the times do not increase or a value is not finite")
    if not math.isfinite(f_tone) or f_tone <= 0:
        raise ValueError(f"tone frequency {f_tone!r} is not above zero")
    span = times[-1] - times[0]
    if span * f_tone < least:
        raise ValueError(f"the samples span {span:.3e} s, less than {least:g} tone periods")

    # weight each sample by its share of the span
    weight = np.gradient(times) / span
    centred = times - 0.5 * (times[0] + times[-1])
    angle = 2 * np.pi * f_tone * centred
    columns = [np.sin(angle), np.cos(angle), np.ones_like(times), centred / span]
    if harmonic:
        columns += [np.sin(2 * angle), np.cos(2 * angle)]
    basis = np.column_stack(columns)
    root = np.sqrt(weight)
    fit, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    return float(math.hypot(fit[0], fit[1])), float(fit[2])


def deviation(data_path, vdd, settle=SETTLE, harmonic=True):
    """Return the 1 MHz frequency deviation, the mean frequency and VDDI's tone after SETTLE,
    fitted with the second harmonic if HARMONIC."""
    waves = measure.read_wrdata(data_path)
    t = waves["time"]
    rises = measure.crossings(t, waves["v(ck)"], 0.5 * vdd, "rise")
    rises = rises[rises >= settle]
    if rises.size < 100:
        raise ValueError(f"{data_path}: {rises.size} ring edges after the settling time")
    mid, freq = measure.instantaneous_frequency(rises)
    kept = t >= settle

    # the mean frequency comes from the fit, as a part period does not average the tone out
    amplitude, mean = tone_fit(mid, freq, TONE, harmonic)
    return {
        "dev_hz": amplitude,
        "f_hz": mean,
        "vddi_tone_v": tone_fit(t[kept], waves["v(vddi)"][kept], TONE, harmonic)[0],
        "vdd_tone_v": tone_fit(t[kept], waves["v(vdd)"][kept], TONE, harmonic)[0],
        "current_a": -float(np.trapezoid(waves["i(vdd)"][kept], t[kept]) / (t[kept][-1] - t[kept][0])),
    }


def rejection_db(on, off):
    """Return the rejection in dB of the deviation with the ACSC on against it bypassed."""
    if on["dev_hz"] <= 0 or off["dev_hz"] <= 0:
        raise ValueError("a deviation of zero cannot be compared")
    return 20 * np.log10(off["dev_hz"] / on["dev_hz"])


def find_code(header, netlist, folder):
    """Return the code that gives TARGET at the corner, from the short characterisation."""
    characterisation = codes.characterise(header, netlist, folder, levels=LEVELS, supply=False, pump=False,
                                          single=True)
    return characterisation.code_for(TARGET)


def run_pair(header, netlist, folder, code, windows, suffix=""):
    """Run the ACSC on and bypassed side by side, each over its (settle, measured) in WINDOWS,
    and return their deviations.

    The ACSC's response carries a second harmonic near a fifth of the tone, which a fit over one
    period folds into its drift and from there into the tone, so that run is fitted with the
    harmonic. Bypassed, the response is close to a pure tone, and over half a period a harmonic
    cannot be told from the drift, so that run is fitted without."""
    vdd = codes.supply_level(header)
    jobs = [(write_deck(header, netlist, enable, code, *window), folder / f"psr_{name}{suffix}", "psr")
            for enable, name, window in zip((True, False), ("on", "off"), windows)]
    print("psr: runs of " + " and ".join(f"{sum(window) * 1e6:g} us" for window in windows), file=sys.stderr)
    spice.run_all(jobs)
    on, off = (deviation(folder / f"psr_{name}{suffix}" / "psr.data", vdd, settle, harmonic)
               for name, (settle, _), harmonic in zip(("on", "off"), windows, (True, False)))
    for name, result in (("on", on), ("off", off)):
        print(f"psr: ACSC {name}: deviation {result['dev_hz'] / 1e3:.2f} kHz, f {result['f_hz'] / 1e6:.3f} MHz, "
              f"VDDI tone {result['vddi_tone_v'] * 1e3:.3f} mV, VDD tone {result['vdd_tone_v'] * 1e3:.3f} mV",
              file=sys.stderr)
    return on, off


def main():
    header, netlist, folder = spice.signoff_paths()
    supply_bias(netlist)
    vdd = codes.supply_level(header)
    code = find_code(header, netlist, folder)
    print(f"psr: band {code.band}, fine {code.fine} predicted {code.frequency / 1e6:.2f} MHz at VDDI "
          f"{code.vddi:.4f} V; {TONE_PEAK * 1e3:g} mV at {TONE / 1e6:g} MHz on VDD = {vdd} V", file=sys.stderr)
    on, off = run_pair(header, netlist, folder, code, ((SETTLE, MEASURED), (OFF_SETTLE, OFF_MEASURED)))

    print(f"band = {code.band}")
    print(f"fine = {code.fine}")
    print(f"dev_on_khz = {on['dev_hz'] / 1e3:.4g}")
    print(f"dev_off_khz = {off['dev_hz'] / 1e3:.4g}")
    print(f"rejection_db = {rejection_db(on, off):.4g}")
    print(f"f_mhz = {on['f_hz'] / 1e6:.4g}")
    print(f"code_error_pct = {(off['f_hz'] / code.frequency - 1) * 100:.3g}")
    print(f"bench_power_mw = {on['current_a'] * vdd * 1e3:.4g}")


def netlist_kind(netlist):
    """Return how the run's cells were netlisted: the oscillator cell extracted or every block
    schematic, from the dco block's title line in NETLIST."""
    text = pathlib.Path(netlist).read_text()
    if not re.search(r"^\.subckt\s+dco\s", text, re.I | re.M):
        raise ValueError(f"{netlist} holds no dco block")
    if re.search(r"^\*\s*dco, extracted\b", text, re.M):
        return "oscillator cell extracted, other blocks schematic"
    return "schematic"


def window_check(run_folder, report):
    """Compare the CI window of a finished tt run in RUN_FOLDER with a run of REFERENCE_PERIODS
    tone periods from the same code, and write REPORT."""
    found = sorted(pathlib.Path(run_folder).resolve().glob("**/psr/tt/header.spice"))
    if not found:
        raise ValueError(f"{run_folder} holds no psr run at tt")
    folder = found[0].parent
    header, netlist = folder / "header.spice", folder / "cells.spice"
    vdd = codes.supply_level(header)
    code = codes.read_characterisation(vdd, folder, LEVELS, supply=False, pump=False, single=True).code_for(TARGET)
    short_on = deviation(folder / "psr_on" / "psr.data", vdd)
    short_off = deviation(folder / "psr_off" / "psr.data", vdd, OFF_SETTLE, False)
    short = rejection_db(short_on, short_off)
    measured = REFERENCE_PERIODS / TONE
    reference = (REFERENCE_SETTLE, measured)
    on, off = run_pair(header, netlist, folder, code, (reference, reference), "_long")
    long = rejection_db(on, off)
    cpu = spice.cpu_minutes()
    run = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    verdict = "within" if abs(short - long) <= 1 else "outside"
    lines = [
        f"Generated by make psr-window (benches/psr.py --window-check) from the psr run at tt in {run}; do not edit.",
        f"Supply rejection at tt, band {code.band}, fine {code.fine}, {netlist_kind(netlist)}:",
        f"  CI windows, ACSC on {SETTLE * 1e6:g} us settle and {MEASURED * 1e6:g} us measured, bypassed "
        f"{OFF_SETTLE * 1e6:g} us settle and {OFF_MEASURED * 1e6:g} us measured: {short:.2f} dB",
        f"  reference, {REFERENCE_SETTLE * 1e6:g} us settle and {measured * 1e6:g} us measured, both: {long:.2f} dB",
        f"  difference {short - long:+.2f} dB, {verdict} 1 dB",
        f"  deviation with the ACSC on {short_on['dev_hz'] / 1e3:.3f} kHz, bypassed {short_off['dev_hz'] / 1e3:.3f} kHz (CI)",
        f"  deviation with the ACSC on {on['dev_hz'] / 1e3:.3f} kHz, bypassed {off['dev_hz'] / 1e3:.3f} kHz (reference)",
        f"  CPU time of the reference decks: {cpu:.1f} min",
    ]
    pathlib.Path(report).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(report).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if verdict != "within":
        raise ValueError(f"the CI window reads {short - long:+.2f} dB from the reference: lengthen it")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--window-check", nargs=2, metavar=("RUN_FOLDER", "REPORT"))
    arguments = parser.parse_args()
    if arguments.window_check:
        spice.bench_main("psr", lambda: window_check(*arguments.window_check))
    else:
        spice.bench_main("psr", main)
