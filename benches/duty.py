"""Duty cycle after correction into the clock tree"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import duty_measure, duty_preset, measure, spice  # noqa: E402

# (MHz, % at IN, start of the integrator, stop in us): each rail starts on the side that pushes
# the duty further from 50 %, so it gives the longest settling and the narrowest pulses.
RUNS = (
    (256, 42, "park", 0.45),
    (256, 58, "low", 0.45),
    (480, 42, "high", 0.4),
    (480, 58, "low", 0.4),
)

# The park run holds CKEN low while the corrector settles on its own clock CK.
CKEN_TIME = 0.32e-6

# duty measured over the last whole periods of each run
WINDOW_CYCLES = 24

# settling band in % of duty, over a running mean of whole periods
SETTLE_BAND = 0.5
SETTLE_CYCLES = 20

# OUT must stay below this share of VDD while CKEN is low
HELD_LEVEL = 0.1


def settled(t, v, level, start, stop, period, label):
    """Return the settling time of V from START, refusing a run that is still outside the band
    within SETTLE_CYCLES periods of STOP."""
    settle = duty_measure.settling_time(t, v, level, SETTLE_CYCLES, SETTLE_BAND, start, stop)
    if start + settle > stop - SETTLE_CYCLES * period:
        raise ValueError(f"{label}: the duty settles only {settle * 1e6:.3f} us after {start * 1e6:.3f} us, "
                         f"within {SETTLE_CYCLES} periods of {stop * 1e6:.3f} us")
    return settle


def check_pulses(t, v, level, period, label):
    """Refuse a clock with a stretched, split, missing or extra period."""
    odd, missing = duty_measure.pulse_slips(t, v, level, period)
    if odd or missing:
        raise ValueError(f"{label}: {odd} periods outside half to one and a half input periods, "
                         f"{missing} pulses missing against the input")


def measure_run(frequency, duty_in, start, stop, data_path):
    """Return the figures of one run: duty at OUT in %, settling in s, shortest high and low
    pulse at OUT in s, power in W."""
    waves = duty_preset.read_run(data_path, stop)
    t = waves["time"]
    vdd = float(np.mean(waves["v(vdd)"]))
    level = vdd / 2
    period = 1 / (frequency * 1e6)
    label = f"{frequency} MHz, {duty_in} % from {start}"
    out = waves["v(out)"]
    ck = waves["v(xdcc.ck)"]

    # duty in and out over the last whole periods
    duty_out = duty_measure.running_duty(t, out, level, WINDOW_CYCLES)[1][-1]
    measured_in = duty_measure.running_duty(t, waves["v(in)"], level, WINDOW_CYCLES)[1][-1]

    # From park the loop settles on CK before CKEN opens the gate, and OUT stays low till then.
    if start == "park":
        settle = settled(t, ck, level, duty_preset.EN_TIME, CKEN_TIME, period, f"{label}, CK")
        check_pulses(t[t < CKEN_TIME], ck[t < CKEN_TIME], level, period, f"{label}, CK")
        held = t < CKEN_TIME
        if np.max(out[held]) > HELD_LEVEL * vdd:
            peak = int(np.argmax(out[held]))
            raise ValueError(f"{label}: OUT reached {out[held][peak]:.3f} V at {t[held][peak] * 1e9:.2f} ns "
                             f"while CKEN was low")
        first = measure.crossings(t, out, level, "rise")
        if first.size == 0:
            raise ValueError(f"{label}: OUT never rose after CKEN")
        opened = duty_measure.running_duty(t, out, level, SETTLE_CYCLES, first[0], stop)[1][0]
        print(f"  OUT first rises {(first[0] - CKEN_TIME) * 1e9:.2f} ns after CKEN, "
              f"{opened:.3f} % over its first {SETTLE_CYCLES} periods", file=sys.stderr)
    else:
        settle = settled(t, out, level, 0.0, stop, period, f"{label}, OUT")

    # every period whole, none dropped
    check_pulses(t, out, level, period, f"{label}, OUT")
    high, low = duty_measure.high_low_times(t, out, level)

    # power of the corrector's own supply
    last = t >= stop - WINDOW_CYCLES * period
    current = -np.trapezoid(waves["i(vdcc)"][last], t[last]) / (t[last][-1] - t[last][0])
    power = current * vdd

    print(f"  {label}: IN {measured_in:.2f} %, OUT {duty_out:.3f} %, settled {settle * 1e6:.3f} us, "
          f"shortest high {high.min() * 1e12:.0f} ps, low {low.min() * 1e12:.0f} ps, "
          f"VST {waves['v(xdcc.vst)'][-1]:.3f} V, {power * 1e3:.3f} mW", file=sys.stderr)
    return duty_out, settle, high.min(), low.min(), power


def main():
    header, netlist, folder = spice.signoff_paths()

    # write and run the decks one at a time
    jobs = []
    for frequency, duty_in, start, stop in RUNS:
        cken = CKEN_TIME if start == "park" else 0.0
        deck = duty_preset.deck(header, netlist, frequency * 1e6, duty_in / 100, start, stop * 1e-6,
                                "duty.data", cken)
        jobs.append((deck, folder / f"duty_{frequency}_{duty_in}", "duty"))
    print(f"running {len(jobs)} decks", file=sys.stderr)
    spice.run_all(jobs, workers=1)

    # measure each run
    results = {}
    for frequency, duty_in, start, stop in RUNS:
        print(f"measuring {frequency} MHz, {duty_in} % from {start}", file=sys.stderr)
        path = folder / f"duty_{frequency}_{duty_in}" / "duty.data"
        results[frequency, duty_in, start] = measure_run(frequency, duty_in, start, stop * 1e-6, path)

    # report each run, then the worst of all
    for (frequency, duty_in, _), figures in results.items():
        print(f"duty{frequency}_{duty_in}_pct = {figures[0]:.4f}")
    print(f"duty_pct = {measure.worst([figures[0] for figures in results.values()], 50.0):.4f}")
    for start in duty_preset.STARTS:
        settles = [figures[1] for (_, _, begin), figures in results.items() if begin == start]
        print(f"settle_{start}_us = {max(settles) * 1e6:.4f}")
    print(f"min_high_ps = {min(figures[2] for figures in results.values()) * 1e12:.1f}")
    print(f"min_low_ps = {min(figures[3] for figures in results.values()) * 1e12:.1f}")
    print(f"power_mw = {max(figures[4] for figures in results.values()) * 1e3:.4f}")


if __name__ == "__main__":
    spice.bench_main("duty", main)
