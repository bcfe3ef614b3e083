"""Closed loop on transistors"""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import cosim, measure, spice  # noqa: E402

ROOT = spice.ROOT
F_REF = 32e6
T_REF = 1 / F_REF
FINE_BITS = spice.FINE_BITS
# 19 cycles to the release, then settling (10 cycles at N = 8, tt), the last 20 and three to spare
RUN_CYCLES = 52
LAST_CYCLES = 20
LOCK_LIMIT = 200e-12

# Preset codes at tt: the band and fine code giving N x 32 MHz in the whole IP with the ACSC
# settled (open-loop runs of the top level at tt, schematic: 256.00 MHz at band 3, fine 480;
# 474.9 and 494.4 MHz at band 9, fine 137 and 500), and the P-path code for g = 0.3 from the
# gain measured in the osc bench at tt.
PRESETS = {
    "tt": {
        8: {"band": 3, "fine": 480, "ip": 9},
        15: {"band": 9, "fine": 231, "ip": 26},
    },
}

# REF's edges move this much once the divider is released, so the loop starts 1 ns off.
PHASE_STEP = 1e-9
# The entry is written on REF edge 5, the first at which the logic is out of reset and holds the
# requested N; the sequencer then holds the ACSC in reset for 12 cycles (an Icarus run of the
# logic releases the divider after edge 19).
RELEASE_EDGE = 19


def bits(value, width):
    """Return VALUE as digital constant nodes, MSB first."""
    return ["d_hi" if (value >> k) & 1 else "d_lo" for k in range(width - 1, -1, -1)]


def reference_pwl(cycles, rise=100e-12):
    """Return a PWL of the 32 MHz reference with a phase step after the release edge."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        start = 5e-9 + k * T_REF - (PHASE_STEP if k > RELEASE_EDGE else 0.0)
        half = T_REF / 2
        points += [(start, 0.0), (start + rise, 1.0), (start + half, 1.0), (start + half + rise, 0.0)]
    return " ".join(f"{t:.6e} {{vdd*{level:g}}}" for t, level in points)


def write_deck(n, header, netlist, library, corner="tt"):
    """Return the deck of the whole transistor loop at N."""
    preset = PRESETS[corner][n]
    stop = 5e-9 + RUN_CYCLES * T_REF
    band = " ".join(f"bandb{k}" for k in range(14, -1, -1))
    fine = " ".join(f"fineb{k}" for k in range(FINE_BITS - 1, -1, -1))
    ip = " ".join(f"ipb{k}" for k in range(5, -1, -1))
    digital_in = (bits(preset["ip"], 6) + bits(preset["fine"], FINE_BITS) + bits(preset["band"], 4)
                  + ["d_we"] + bits(n, 4) + ["d_div", "d_bb", "d_rstn", "d_ref"])
    codes_out = ([f"d_ipb{k}" for k in range(5, -1, -1)] + [f"d_fineb{k}" for k in range(FINE_BITS - 1, -1, -1)]
                 + [f"d_bandb{k}" for k in range(14, -1, -1)])
    status_out = ["d_calfail", "d_lock", "d_biasen", "d_dccen", "d_acscen", "d_acscrst",
                  "d_divp2", "d_divp1", "d_divp0", "d_rstb"]
    analog_out = [name[2:] for name in status_out + codes_out]
    body = f"""
.include {ROOT}/circuits/divider.sp
.include {ROOT}/circuits/doorail.sp

* supply
vdd vdd_src 0 {{vdd}}
rvdd vdd_src vdd 0.1
vss vss 0 0

* reference through 50 ohm
vref ref_src 0 pwl({reference_pwl(RUN_CYCLES + 2)})
rref ref_src ref 50

* the IP
xtop vdd vss ref clk_out refclk divclk bb {band} {fine} {ip}
+ rstb divp2 divp1 divp0 acscrst acscen dccen biasen doorail

* clock tree
ctree clk_out vss 300f

* Start the ring from a split state and the duty integrator near its settled value; the
* operating point settles VDDI and the compensation's filters.
.ic v(xtop.ring_p0)=0 v(xtop.ring_n0)=0.6 v(xtop.ring_p1)=0.6 v(xtop.ring_n1)=0 v(xtop.ring_p2)=0 v(xtop.ring_n2)=0.6
+ v(xtop.ring_p3)=0.6 v(xtop.ring_n3)=0 v(xtop.xdcc.vst)=0.8

* logic
vrstn rstn_src 0 pwl(0 0 20n 0 20.1n {{vdd}})
vwe we_src 0 pwl(0 0 150n 0 150.1n {{vdd}} 172n {{vdd}} 172.1n 0)
vhi hi_src 0 {{vdd}}
aconst [hi_src vss] [d_hi d_lo] to_logic
alogic_in [refclk rstn_src bb divclk we_src] [d_ref d_rstn d_bb d_div d_we] to_logic
acosim [{" ".join(digital_in)}] [{" ".join(status_out + codes_out)}] logic
alogic_out [{" ".join(status_out + codes_out)}] [{" ".join(analog_out)}] to_analog
.model to_logic adc_bridge(in_low={{vdd*0.4}} in_high={{vdd*0.6}} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)
.model logic d_cosim(simulation="{library}" delay=100p)

.options method=trap klu
.control
set num_threads=1
save v(xtop.ref_i) v(xtop.div) v(clk_out) i(vdd) v(xtop.vddi) v(rstb)
tran 20p {stop:.6e} 0 40p
rusage time
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata loop.txt v(xtop.ref_i) v(xtop.div) v(clk_out) i(vdd) v(xtop.vddi) v(rstb)
.endc
"""
    return spice.deck(f"doorail closed loop, N = {n}", header, netlist, body)


def analyse(path, vdd):
    """Return the figures of one run."""
    wave = measure.read_wrdata(path)
    t = wave["time"]
    level = vdd / 2
    ref = measure.crossings(t, wave["v(xtop.ref_i)"], level, "rise")
    div = measure.crossings(t, wave["v(xtop.div)"], level, "rise")

    # check that the divider was released on the edge the phase step follows
    release = measure.crossings(t, wave["v(rstb)"], level, "rise")
    edge = 5e-9 + RELEASE_EDGE * T_REF
    if len(release) != 1 or not edge < release[0] < edge + T_REF / 2:
        raise ValueError(f"{path}: the divider was released at {release} s, not just after REF edge {RELEASE_EDGE}")
    ref = ref[ref > release[0]]
    error = measure.phase_error(ref, div)
    if len(error) < LAST_CYCLES + 5:
        raise ValueError(f"only {len(error)} reference cycles paired in {path}")
    last = error[-LAST_CYCLES:]
    start = ref[-LAST_CYCLES] - T_REF / 2
    window = t >= start
    current = -np.trapezoid(wave["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0])
    clock = measure.crossings(t[window], wave["v(clk_out)"][window], level, "rise")
    outside = np.nonzero(np.abs(error) > LOCK_LIMIT)[0]
    settled = int(outside[-1]) + 1 if len(outside) else 0
    return {
        "initial_ps": error[0] * 1e12,
        "settle_cycles": settled,
        "lock_error_ps": np.max(np.abs(last)) * 1e12,
        "static_phase_ps": np.mean(last) * 1e12,
        "power_mw": current * vdd * 1e3,
        "f_mhz": measure.frequency(clock) / 1e6,
        "spur_dbc": measure.spur_dbc(clock, measure.frequency(clock), F_REF),
    }


def main():
    header, netlist, folder = spice.signoff_paths()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in PRESETS:
        raise ValueError(f"no preset codes at corner {corner!r}: they are measured at "
                         f"{', '.join(PRESETS)} only, and the band search that finds them is not built")
    vdd = float(os.environ["SIGNOFF_VDD"])
    library = cosim.build(folder / "cosim")
    jobs = []
    for n in (8, 15):
        print(f"loop: N = {n}, {RUN_CYCLES} reference cycles", file=sys.stderr)
        jobs.append((write_deck(n, header, netlist, library, corner), folder / f"n{n}", "loop"))
    spice.run_all(jobs, workers=2)

    results = {n: analyse(folder / f"n{n}" / "loop.txt", vdd) for n in (8, 15)}
    for n, figures in results.items():
        for name, value in figures.items():
            print(f"n{n}_{name} = {value:.4g}")
    print(f"lock_error_ps = {max(r['lock_error_ps'] for r in results.values()):.4g}")
    print(f"power_mw = {results[15]['power_mw']:.4g}")
    # the stretch row has no frequency of its own: the worse mean of the two runs stands
    print(f"static_phase_ps = {max(abs(r['static_phase_ps']) for r in results.values()):.4g}")
    print(f"spur_dbc = {results[15]['spur_dbc']:.4g}")


if __name__ == "__main__":
    spice.bench_main("loop", main)
