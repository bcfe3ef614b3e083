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

# early stop: means over the last 20 periods against the 20 before, every 10 periods
# OUT's duty holds still while VST slews across the saturated steering pair, so VST must hold
# still too, and at two checks in a row, as the duty still creeps by 0.2 % after one.
CHECK_PERIODS = 20
CHECK_EVERY = 10
SETTLED_CHANGE = 0.001
SETTLED_VST = 2e-3
CALM_CHECKS = 2
END_MARK = "duty run ends at"


def enable_source(name, time):
    """Return a source that rises to VDD at TIME, or is high throughout when TIME is 0."""
    if time <= 0:
        return f"V{name} {name}_s 0 {{vdd}}"
    return f"V{name} {name}_s 0 pwl(0 0 {time:.4e} 0 {time + EDGE:.4e} {{vdd}})"


def deck(header, netlist, frequency, duty, start, stop, data_name, cken_time=0.0, first_check=None):
    """Return a deck of the corrector alone: bias, clock source, kit buffers and the 300 fF tree.

    FREQUENCY in Hz, DUTY the source's share of the period high at IN, START one of STARTS,
    STOP and CKEN_TIME in seconds (0 holds CKEN high from the start). With FIRST_CHECK (s), the
    run may end before STOP once the means of OUT and VST hold still, and its log names the end."""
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
{run_commands(step, stop, period, first_check)}
wrdata {data_name} {" ".join(VECTORS)}
.endc
"""
    return spice.deck(f"Duty-cycle corrector at {frequency / 1e6:.0f} MHz, {100 * duty:.0f} % in, from {start}",
                      header, netlist, body)


def run_commands(step, stop, period, first_check):
    """Return the transient commands: one plain run to STOP, or with FIRST_CHECK a run that
    pauses every few periods from FIRST_CHECK on and ends once the means of OUT and VST hold
    still."""
    plain = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"
    if first_check is None:
        return plain
    window = CHECK_PERIODS * period
    if not 2 * window < first_check < stop:
        raise ValueError(f"the first check at {first_check:.4e} s must lie after two windows of "
                         f"{window:.4e} s and before the stop at {stop:.4e} s")
    checks = int(np.ceil((stop - first_check) / (CHECK_EVERY * period))) + 2

    # The run pauses at each check; breakpoints are cleared first, or the old one stops it again.
    return f"""stop when time > {first_check:.6e}
{plain}
let tolerance = {SETTLED_CHANGE} * v(vdd)[0]
let checks = 0
let calm = 0
while checks < {checks}
  let now = time[length(time) - 1]
  if now > {stop - period:.6e}
    break
  end
  let middle = now - {window:.6e}
  let begin = now - {2 * window:.6e}
  meas tran early avg v(out) from=$&begin to=$&middle
  meas tran late avg v(out) from=$&middle to=$&now
  meas tran early_vst avg v(xdcc.vst) from=$&begin to=$&middle
  meas tran late_vst avg v(xdcc.vst) from=$&middle to=$&now
  if abs(late - early) < tolerance and abs(late_vst - early_vst) < {SETTLED_VST}
    let calm = calm + 1
  else
    let calm = 0
  end
  if calm >= {CALM_CHECKS}
    break
  end
  delete all
  let next = now + {CHECK_EVERY * period:.6e}
  stop when time > $&next
  resume
  let checks = checks + 1
end
let now = time[length(time) - 1]
echo {END_MARK} $&now"""


def run_end(log):
    """Return the end time that an early-stopping run wrote in its LOG."""
    ends = [line for line in log.splitlines() if line.startswith(END_MARK)]
    if len(ends) != 1:
        raise ValueError(f"the log names {len(ends)} run ends; exactly one is needed")
    try:
        return float(ends[0][len(END_MARK):])
    except ValueError:
        raise ValueError(f"the run end {ends[0][len(END_MARK):].strip()!r} is not a number") from None


def read_run(data_path, stop):
    """Read a corrector run's vectors, refusing one that stopped short or lacks a vector."""
    waves = measure.read_wrdata(data_path)
    missing = [name for name in VECTORS if name not in waves]
    if missing:
        raise ValueError(f"{data_path}: no vector {missing[0]}")
    # An early-stopping run's end comes from its log to six digits, which can round it up by
    # half a unit in the sixth digit, so only a shortfall beyond that is refused.
    if waves["time"][-1] < stop * (1 - 1e-5):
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
