"""Duty cycle after correction into the clock tree"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import measure, spice  # noqa: E402

ROOT = spice.ROOT

BANDS = spice.BANDS
FINE_BITS = spice.FINE_BITS
IP_BITS = spice.IP_BITS

# Ring codes (band, fine) giving about 256 and 480 MHz at each corner in the whole IP with the
# ACSC settled, from open-loop runs of the top level (schematic). At tt: band 3, fine 480
# 256.00 MHz; band 9, fine 137 474.9 MHz and fine 500 494.4 MHz. At ss: band 8, fine 300
# 262.3 MHz; band 14, fine 330 478.7 MHz and fine 512 488.1 MHz. At ff: band 0, fine 0
# 267.6 MHz, the slowest code, so 256 MHz itself is out of reach there; band 4, fine 800
# 478.4 MHz.
CODES = {
    "tt": {256: (3, 480), 480: (9, 231)},
    "ss": {256: (8, 110), 480: (14, 356)},
    "ff": {256: (0, 0), 480: (4, 830)},
}
TARGETS = (256, 480)

# run length: preset, settle, then whole cycles measured over the last stretch
STOP = 0.7e-6
WINDOW = 0.25e-6
STEPS_PER_CYCLE = 60
CODE_RESISTANCE = 100

# Preset starve gate of the corrector by process, near the settled values of scratch runs of
# the corrector alone (256 and 480 MHz, 42 % and 58 % input through 50 ohm, schematic).
VST_PRESET = {"tt": 0.58, "ss": 0.67, "ff": 0.50}

# settling band in % of duty; the measured stretch must lie wholly inside it
SETTLE_BAND = 0.5

# largest frequency error of a code, in %, before its figure is refused as not at its target;
# at ff the slowest code runs 4.5 % above 256 MHz, which is out of reach there
FREQUENCY_TOLERANCE = 6


def write_deck(target, code, header, netlist, data_name, preset):
    """Return the deck of one frequency: ring, level shifter, divider input and corrector into 300 fF."""
    band, fine = code
    step = 1 / (target * 1e6) / STEPS_PER_CYCLE
    band_nets = " ".join(f"bandb{k}" for k in range(BANDS - 2, -1, -1))
    fine_nets = " ".join(f"fineb{k}" for k in range(FINE_BITS - 1, -1, -1))
    ip_nets = " ".join(f"ipb{k}" for k in range(IP_BITS - 1, -1, -1))
    body = f"""
.option method=trap

* supplies; the corrector has its own for its power
Vdd vdd 0 {{vdd}}
Vdcc vdd_dcc 0 {{vdd}}

* ring code: band {band}, fine {fine}
{spice.held_codes(band, fine, CODE_RESISTANCE, BANDS, FINE_BITS, IP_BITS)}

* P-path idle: UPB high, DN low
Vupb upb_s 0 {{vdd}}
Rupb upb_s upb {CODE_RESISTANCE}
Vdn dn_s 0 0
Rdn dn_s dn {CODE_RESISTANCE}

* Bias and the ACSC, bypassed: VCTRL sits at the ACSC's own quiescent level at the corner.
Xbias vdd 0 vdd ib_acsc ib_pp ib_dcc bias
Vacscen acscen_s 0 0
Xbacscen acscen acscen_s vdd 0 sg13g2_buf_1
Xacsc vdd 0 vddi vrddi vctrl ib_acsc acscen acscen acsc

* oscillator and level shifter
Xdco vdd 0 vddi vrddi p0 p1 p2 p3 n0 n1 n2 n3 {band_nets} {fine_nets} {ip_nets} upb dn vctrl ib_pp dco
Xlvl vdd 0 vddi p0 n0 ck lvlshift

* The divider's clock input, running: its clock inverter and clock gate (enabled), the gate
* driving the first divide-by-2/3 cell, whose output is loaded by a kit inverter in place of the
* second cell's clock input. The cells after the first load only the first cell, not CK.
Xckb ckb ck vdd 0 sg13g2_inv_1
Xgate clk0 ck vdd vdd 0 sg13g2_and2_2
Xcell0 vdd 0 clk0 vdd vdd mod0 out0 div23
Xcell1in cell1in out0 vdd 0 sg13g2_inv_1

* corrector enabled through a kit buffer, into the 300 fF clock tree
Ven en_s 0 {{vdd}}
Ren en_s en_l {CODE_RESISTANCE}
Xenbuf en en_l vdd 0 sg13g2_buf_1
Xdcc vdd_dcc 0 ck en ib_dcc out dcc
Xtree out 0 cparasitic c=300f

* start the ring from a split state and the corrector from its preset operating point
.ic v(p0)=0 v(n0)=0.6 v(p1)=0.6 v(n1)=0 v(p2)=0 v(n2)=0.6 v(p3)=0.6 v(n3)=0
.ic v(xdcc.vst)={preset} v(xdcc.vavg)={{vdd/2}} v(xdcc.vref)={{vdd/2}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {step:.4e} {STOP:.4e} 0 {step:.4e}
meas tran idcc avg i(Vdcc) from={STOP - WINDOW:.4e} to={STOP:.4e}
print idcc
wrdata {data_name} v(out) v(ck) v(vdd) v(xdcc.vst)
.endc
"""
    return spice.deck(f"Duty cycle at {target} MHz", header, netlist, body)


def settling_time(t, out, level, final):
    """Return the time after which the 20-cycle duty stays within SETTLE_BAND of FINAL."""
    rises = measure.crossings(t, out, level, "rise")
    falls = measure.crossings(t, out, level, "fall")
    after = np.searchsorted(falls, rises[:-1], side="right")
    keep = after < falls.size
    high = falls[after[keep]] - rises[:-1][keep]
    period = np.diff(rises)[keep]
    running = np.convolve(high, np.ones(20), "valid") / np.convolve(period, np.ones(20), "valid")
    outside = np.flatnonzero(np.abs(100 * running - final) > SETTLE_BAND)
    if outside.size == 0:
        return 0.0
    return float(rises[:-1][keep][19:][outside[-1]])


def measure_run(target, data_path, log):
    """Return the corrected duty of one run, reporting its frequency, settling and power."""
    waves = measure.read_wrdata(data_path)
    t = waves["time"]
    vdd = float(np.mean(waves["v(vdd)"]))
    if t[-1] < STOP * 0.999:
        raise ValueError(f"{data_path}: the run stopped at {t[-1]:.3e} s")
    last = t >= STOP - WINDOW
    out = waves["v(out)"]
    duty = measure.duty(t[last], out[last], vdd / 2)
    duty_in = measure.duty(t[last], waves["v(ck)"][last], vdd / 2)
    frequency = measure.frequency(measure.crossings(t[last], out[last], vdd / 2, "rise"))
    settle = settling_time(t, out, vdd / 2, duty)
    if abs(frequency / (target * 1e6) - 1) * 100 > FREQUENCY_TOLERANCE:
        raise ValueError(f"the {target} MHz code runs at {frequency / 1e6:.2f} MHz: the codes need a new scan")
    if settle > STOP - WINDOW:
        raise ValueError(f"{target} MHz: the duty moved by more than {SETTLE_BAND} % after "
                         f"{(STOP - WINDOW) * 1e6:.2f} us, inside the measured stretch")

    # read the corrector's supply current; a failed meas must not leave an old value
    lines = [line for line in log.splitlines() if line.strip().lower().startswith("idcc")]
    if not lines:
        raise ValueError(f"{data_path}: the corrector's supply current was not measured")
    power = -float(lines[-1].split("=")[1].split()[0]) * vdd
    print(f"  {target} MHz code: {frequency / 1e6:.2f} MHz, duty in {duty_in:.3f} %, out {duty:.3f} %, "
          f"settled within {SETTLE_BAND} % by {settle * 1e6:.2f} us, VST {waves['v(xdcc.vst)'][-1]:.4f} V, "
          f"corrector {power * 1e3:.3f} mW", file=sys.stderr)
    return duty


def main():
    header, netlist, folder = spice.signoff_paths()
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in CODES:
        raise KeyError(f"SIGNOFF_PROCESS is {process!r}; the codes are known for {', '.join(CODES)}")
    jobs = []
    for target in TARGETS:
        run_folder = folder / f"duty_{target}"
        deck = write_deck(target, CODES[process][target], header, netlist, "duty.data", VST_PRESET[process])
        jobs.append((deck, run_folder, "duty"))
    print(f"running {len(jobs)} decks, {STOP * 1e6:.2f} us each", file=sys.stderr)
    logs = spice.run_all(jobs)

    duties = {}
    for target, log in zip(TARGETS, logs):
        print(f"measuring the {target} MHz run", file=sys.stderr)
        duties[target] = measure_run(target, folder / f"duty_{target}" / "duty.data", log)
    print(f"duty256_pct = {duties[256]:.4f}")
    print(f"duty480_pct = {duties[480]:.4f}")
    print(f"duty_pct = {measure.worst(list(duties.values()), 50.0):.4f}")


if __name__ == "__main__":
    spice.bench_main("duty", main)
