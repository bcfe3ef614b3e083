"""Drawn oscillator at the top of its range"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import codes, measure, spice  # noqa: E402

ROOT = spice.ROOT
TOP_BAND = spice.BANDS - 1
FINE_MAX = 2**spice.FINE_BITS - 1
CODE_RESISTANCE = 100

# VDDI starts near its settled level in the top band and settles in a few of the DCR's time
# constants (about 3 ns); the frequency is read over the last WINDOW.
VDDI_START = 0.8
STOP = 60e-9
WINDOW = 20e-9
MAX_STEP = 25e-12


def write_deck(header, netlist):
    bands, fines, ips = codes.dco_ports()
    saved = " ".join(f"v({node})" for node in codes.RING_NODES) + " v(vddi)"
    body = f"""
.include {ROOT}/circuits/bias.sp
.include {ROOT}/circuits/acsc.sp
.include {ROOT}/circuits/lvlshift.sp
.option method=trap

* supply
Vdd vdd 0 {{vdd}}

* top band, fastest fine code, P-path idle
{spice.held_codes(TOP_BAND, FINE_MAX, CODE_RESISTANCE)}
Vupb upb_s 0 {{vdd}}
Rupb upb_s upb {CODE_RESISTANCE}
Vdn dn_s 0 0
Rdn dn_s dn {CODE_RESISTANCE}

* Bias and the ACSC in reset, which holds VCTRL at its quiescent level
Vbiasen biasen_s 0 {{vdd}}
Xbbiasen biasen biasen_s vdd 0 sg13g2_buf_1
Xbias vdd 0 biasen ib_acsc ib_pp ib_dcc bias
XMdcc ib_dcc ib_dcc vdd vdd sg13_lv_pmos w=4u l=1u ng=2 $ the corrector's bias diode
Ven en_s 0 0
Xben en en_s vdd 0 sg13g2_buf_1
Vrst rst_s 0 {{vdd}}
Xbrst rst rst_s vdd 0 sg13g2_buf_1
Xacsc vdd 0 vddi vrddi vctrl ib_acsc en rst acsc

* oscillator with the level shifter and the divider's input gates as its load
Xdco vdd 0 vddi vrddi p0 p1 p2 p3 n0 n1 n2 n3 {bands} {fines} {ips} upb dn vctrl ib_pp dco
Xlvl vdd 0 vddi p0 n0 ck lvlshift
Xdivin1 divin1 ck vdd 0 sg13g2_inv_1
Xdivin2 divin2 ck vdd vdd 0 sg13g2_and2_2
Xdccin dccin ck vdd 0 sg13g2_inv_1

* start from a split state
.ic v(p0)=0 v(n0)=0.6 v(p1)=0.6 v(n1)=0 v(p2)=0 v(n2)=0.6 v(p3)=0.6 v(n3)=0 v(vddi)={VDDI_START}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
save {saved}
tran 5e-12 {STOP:.3e} 0 {MAX_STEP:.3e}
linearize {saved}
wrdata ring.data {saved}
.endc
"""
    return spice.deck("Drawn oscillator at the top of its range", header, netlist, body)


def top_frequency(data_path):
    """Return the mean frequency of the ring over the last WINDOW, and VDDI there."""
    waves = measure.read_wrdata(data_path)
    t = waves["time"]
    rises = measure.crossings(t, waves["v(p0)"] - waves["v(n0)"], 0.0, "rise")
    rises = rises[rises >= t[-1] - WINDOW]
    if rises.size < 5:
        raise ValueError(f"the ring made {rises.size} rising edges in the last {WINDOW * 1e9:.0f} ns")
    vddi = float(np.mean(waves["v(vddi)"][t >= t[-1] - WINDOW]))
    return measure.frequency(rises), vddi


def main():
    header, netlist, folder = spice.signoff_paths()
    print("ring: top band, fastest fine code", file=sys.stderr)
    spice.run(write_deck(header, netlist), folder, "ring")
    frequency, vddi = top_frequency(folder / "ring.data")
    print(f"vddi_v = {vddi:.4f}")
    print(f"fmax_mhz = {frequency / 1e6:.6g}")


if __name__ == "__main__":
    spice.bench_main("ring", main)
