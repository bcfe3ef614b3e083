"""Corrector-only decks and the settled starve gate for presets"""

import pathlib

import numpy as np

from doorail import measure, spice

# source: trapezoid edges through the level shifter's last inverter
EDGE = 60e-12
SOURCE_RESISTANCE = 200
ENABLE_RESISTANCE = 200
STEPS_PER_CYCLE = 50

# park released, and the integrator's starting points
EN_TIME = 20e-9
STARTS = ("park", "low", "high")

# preset run: from park at 50 % input, VST averaged over the last stretch
PRESET_STOP = 0.35e-6
PRESET_WINDOW = 50e-9
PRESET_DRIFT = 5e-3

VECTORS = ("v(out)", "v(in)", "v(xdcc.ck)", "v(xdcc.vst)", "v(vdd)", "i(vdcc)")


def enable_source(name, time):
    """Return a source that rises to VDD at TIME, or is high throughout when TIME is 0."""
    if time <= 0:
        return f"V{name} {name}_s 0 {{vdd}}"
    return f"V{name} {name}_s 0 pwl(0 0 {time:.4e} 0 {time + EDGE:.4e} {{vdd}})"


def deck(header, netlist, frequency, duty, start, stop, data_name, cken_time=0.0):
    """Return a deck of the corrector alone: bias, clock source, kit buffers and the 300 fF tree.

    FREQUENCY in Hz, DUTY the source's share of the period high at IN, START one of STARTS,
    STOP and CKEN_TIME in seconds (0 holds CKEN high from the start)."""
    if start not in STARTS:
        raise ValueError(f"start must be one of {', '.join(STARTS)}, not {start!r}")
    if not 0.1 < duty < 0.9:
        raise ValueError(f"input duty {duty} is outside 0.1 to 0.9")
    period = 1 / frequency
    step = period / STEPS_PER_CYCLE

    # The inverter turns the source over, so the source is high for the other share.
    width = (1 - duty) * period - EDGE
    en_time = EN_TIME if start == "park" else 0.0
    initial = {"park": "", "low": ".ic v(xdcc.vst)=0", "high": ".ic v(xdcc.vst)={vdd}"}[start]
    body = f"""
* supplies; the corrector has its own for its power
Vdd vdd 0 {{vdd}}
Vdcc vdd_dcc 0 {{vdd}}

* bias; the other two sinks draw from VDD
Xbias vdd 0 vdd vdd vdd ib_dcc bias

* clock at {frequency / 1e6:.0f} MHz, {100 * duty:.0f} % at IN, through the level shifter's output inverter
Vclk clk_s 0 pulse(0 {{vdd}} 0 {EDGE:.4e} {EDGE:.4e} {width:.6e} {period:.6e})
Rclk clk_s clk_r {SOURCE_RESISTANCE}
Xdrv in clk_r vdd 0 sg13g2_inv_2
Xwire in 0 cparasitic c=15f $ wire and the divider's clock pins

* enables through kit buffers
{enable_source("en", en_time)}
Ren en_s en_r {ENABLE_RESISTANCE}
Xenbuf en en_r vdd 0 sg13g2_buf_1
{enable_source("cken", cken_time)}
Rcken cken_s cken_r {ENABLE_RESISTANCE}
Xckbuf cken cken_r vdd 0 sg13g2_buf_1

* corrector into the clock tree
Xdcc vdd_dcc 0 in en cken ib_dcc out dcc
Xtree out 0 cparasitic c=300f
{initial}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {data_name} {" ".join(VECTORS)}
.endc
"""
    return spice.deck(f"Duty-cycle corrector at {frequency / 1e6:.0f} MHz, {100 * duty:.0f} % in, from {start}",
                      header, netlist, body)


def read_run(data_path, stop):
    """Read a corrector run's vectors, refusing one that stopped short or lacks a vector."""
    waves = measure.read_wrdata(data_path)
    missing = [name for name in VECTORS if name not in waves]
    if missing:
        raise ValueError(f"{data_path}: no vector {missing[0]}")
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise ValueError(f"{data_path}: the run stopped at {waves['time'][-1]:.4e} s of {stop:.4e} s")
    return waves


def settled_vst(header, netlist, folder, frequency, duty=0.5):
    """Return the corrector's settled starve gate VST in volts at FREQUENCY (Hz) and DUTY at IN,
    from a short run out of park at the corner of HEADER."""
    folder = pathlib.Path(folder)
    spice.run(deck(header, netlist, frequency, duty, "park", PRESET_STOP, "preset.data"), folder, "preset")
    waves = read_run(folder / "preset.data", PRESET_STOP)
    t = waves["time"]
    vst = waves["v(xdcc.vst)"]

    # compare the last stretch with the one before it
    last = t >= PRESET_STOP - PRESET_WINDOW
    before = (t >= PRESET_STOP - 2 * PRESET_WINDOW) & ~last
    value = float(np.mean(vst[last]))
    drift = abs(value - float(np.mean(vst[before])))
    if drift > PRESET_DRIFT:
        raise ValueError(f"VST still moved by {drift * 1e3:.1f} mV in the last {PRESET_WINDOW * 1e9:.0f} ns "
                         f"of the preset run")
    return value
