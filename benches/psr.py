"""Supply rejection of the oscillator with the ACSC on and bypassed"""

import pathlib
import re
import sys

import numpy as np

# find the project's package when run as a script from the project's root
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import measure, spice  # noqa: E402

ROOT = spice.ROOT

BANDS = spice.BANDS
FINE_BITS = spice.FINE_BITS
IP_BITS = spice.IP_BITS

# Fixed code: the band and fine code giving 480 MHz at tt in the whole IP with the ACSC
# settled (open-loop runs of the top level at tt, schematic), held at every corner.
BAND = 9
FINE = 231

TONE = 1e6
TONE_PEAK = 12e-3
SUPPLY_RESISTANCE = 0.2
CODE_RESISTANCE = 100

# Just over one tone period is measured: the plan's three periods cost 26 CPU minutes a run, and the
# 13 runs of the corners and the mismatch samples would not fit CI's time.
SETTLE = 0.2e-6
MEASURED = 1.1e-6
MAX_STEP = 40e-12


def supply_bias(netlist):
    """Return the bias lines: the IP's own bias block, which the netlist must hold."""
    if not re.search(r"^\s*\.subckt\s+bias\s", netlist.read_text(), re.I | re.M):
        raise ValueError(f"{netlist} holds no bias block, and no ideal source may stand in for it")
    return """* bias block, its DCC output loaded by a diode as in the corrector
Vbiasen biasen_s 0 {vdd}
Xbbiasen biasen biasen_s vdd 0 sg13g2_buf_1
Xbias vdd 0 biasen ib_acsc ib_pp ib_dcc bias
XMdcc ib_dcc ib_dcc vdd vdd sg13_lv_pmos w=4u l=1u ng=2""", "bias block"


def write_deck(header, netlist, enable, band=BAND, fine=FINE, settle=SETTLE, measured=MEASURED):
    """Return the deck of one run, ACSC on (ENABLE true) or bypassed."""
    stop = settle + measured
    band_nets = " ".join(f"bandb{k}" for k in range(BANDS - 2, -1, -1))
    fine_nets = " ".join(f"fineb{k}" for k in range(FINE_BITS - 1, -1, -1))
    ip_nets = " ".join(f"ipb{k}" for k in range(IP_BITS - 1, -1, -1))

    codes = spice.held_codes(band, fine, CODE_RESISTANCE, BANDS, FINE_BITS, IP_BITS)
    bias, _ = supply_bias(netlist)
    enable_level = "{vdd}" if enable else "0"

    body = f"""

* supply with the tone
Vdd vdd_s 0 dc {{vdd}} sin({{vdd}} {TONE_PEAK} {TONE} 0 0 0)
Rdd vdd_s vdd {SUPPLY_RESISTANCE}

* codes
{codes}

* P-path idle: UPB high, DN low
Vupb upb_s 0 {{vdd}}
Rupb upb_s upb {CODE_RESISTANCE}
Vdn dn_s 0 0
Rdn dn_s dn {CODE_RESISTANCE}

{bias}

* ACSC enable and reset from the logic through kit buffers
Ven en_s 0 {enable_level}
Xben en en_s vdd 0 sg13g2_buf_1
Vrst rst_s 0 0
Xbrst rst rst_s vdd 0 sg13g2_buf_1

* oscillator, ACSC and level shifter
Xdco vdd 0 vddi vrddi p0 p1 p2 p3 n0 n1 n2 n3 {band_nets} {fine_nets} {ip_nets} upb dn vctrl ib_pp dco
Xacsc vdd 0 vddi vrddi vctrl ib_acsc en rst acsc
Xlvl vdd 0 vddi p0 n0 ck lvlshift

* next-stage loads: the divider's clock input (its clock inverter and gate) and the duty
* corrector's input, as kit cells; the divider's own switching does not touch VDDI
Xdivin1 divin1 ck vdd 0 sg13g2_inv_1
Xdivin2 divin2 ck vdd vdd 0 sg13g2_and2_2
Xdccin dccin ck vdd 0 sg13g2_inv_1

* Start the ring from a split state; the operating point settles the ACSC's filter nodes,
* VCTRL and VRDDI, and VDDI settles within a few ring time constants.
.ic v(p0)=0 v(n0)=0.6 v(p1)=0.6 v(n1)=0 v(p2)=0 v(n2)=0.6 v(p3)=0.6 v(n3)=0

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


def supply_level(header):
    """Return the corner's supply from the header's .param vdd line."""
    found = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header.read_text(), re.I | re.M)
    if not found:
        raise ValueError(f"{header}: no .param vdd line")
    return float(found.group(1))


def deviation(data_path, vdd, settle=SETTLE):
    """Return the 1 MHz frequency deviation, the mean frequency and VDDI's tone after SETTLE."""
    waves = measure.read_wrdata(data_path)
    t = waves["time"]
    rises = measure.crossings(t, waves["v(ck)"], 0.5 * vdd, "rise")
    rises = rises[rises >= settle]
    if rises.size < 100:
        raise ValueError(f"{data_path}: {rises.size} ring edges after the settling time")
    mid, freq = measure.instantaneous_frequency(rises)
    kept = t >= settle
    return {
        "dev_hz": measure.tone_amplitude(mid, freq, TONE),
        "f_hz": measure.frequency(rises),
        "vddi_tone_v": measure.tone_amplitude(t[kept], waves["v(vddi)"][kept], TONE),
        "vdd_tone_v": measure.tone_amplitude(t[kept], waves["v(vdd)"][kept], TONE),
        "current_a": -float(np.trapezoid(waves["i(vdd)"][kept], t[kept]) / (t[kept][-1] - t[kept][0])),
    }


def main():
    header, netlist, folder = spice.signoff_paths()
    vdd = supply_level(header)
    _, bias_name = supply_bias(netlist)
    print(f"psr: band {BAND}, fine {FINE}, {TONE_PEAK * 1e3:g} mV at {TONE / 1e6:g} MHz on VDD = {vdd} V, "
          f"bias from {bias_name}", file=sys.stderr)

    # run the ACSC on and bypassed side by side
    jobs = [(write_deck(header, netlist, enable), folder / f"psr_{name}", "psr")
            for enable, name in ((True, "on"), (False, "off"))]
    print(f"psr: two runs of {(SETTLE + MEASURED) * 1e6:g} us", file=sys.stderr)
    spice.run_all(jobs)

    on = deviation(folder / "psr_on" / "psr.data", vdd)
    off = deviation(folder / "psr_off" / "psr.data", vdd)
    for name, run in (("on", on), ("off", off)):
        print(f"psr: ACSC {name}: deviation {run['dev_hz'] / 1e3:.2f} kHz, f {run['f_hz'] / 1e6:.3f} MHz, "
              f"VDDI tone {run['vddi_tone_v'] * 1e3:.3f} mV, VDD tone {run['vdd_tone_v'] * 1e3:.3f} mV",
              file=sys.stderr)
    if on["dev_hz"] <= 0 or off["dev_hz"] <= 0:
        raise ValueError("a deviation of zero cannot be compared")

    print(f"dev_on_khz = {on['dev_hz'] / 1e3:.4g}")
    print(f"dev_off_khz = {off['dev_hz'] / 1e3:.4g}")
    print(f"rejection_db = {20 * np.log10(off['dev_hz'] / on['dev_hz']):.4g}")
    print(f"f_mhz = {on['f_hz'] / 1e6:.4g}")
    print(f"bench_power_mw = {on['current_a'] * vdd * 1e3:.4g}")


if __name__ == "__main__":
    spice.bench_main("psr", main)
