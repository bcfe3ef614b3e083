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

# A rail run may end from here on once it has settled, as none settles sooner at any corner.
FIRST_CHECK = 0.2e-6

# duty measured over the last whole periods of each run
WINDOW_CYCLES = 24

# settling band in % of duty, over a running mean of whole periods
SETTLE_BAND = 0.5
SETTLE_CYCLES = 20

# OUT must stay below this share of VDD while CKEN is low
HELD_LEVEL = 0.1


def toggles(t, v, level, start, stop):
    """Return whether V has at least two rising edges between START and STOP."""
    rises = measure.crossings(t, v, level, "rise")
    return np.count_nonzero((rises >= start) & (rises <= stop)) >= 2


def settling(t, v, level, start, stop, period, label):
    """Return the settling time of V from START, or None when V has too few periods or is still
    outside the band within SETTLE_CYCLES periods of STOP."""
    rises = measure.crossings(t, v, level, "rise")
    periods = np.count_nonzero((rises >= start) & (rises <= stop)) - 1
    if periods < SETTLE_CYCLES:
        print(f"  {label}: {max(periods, 0)} whole periods after {start * 1e6:.3f} us, too few for a settling time",
              file=sys.stderr)
        return None
    settle = duty_measure.settling_time(t, v, level, SETTLE_CYCLES, SETTLE_BAND, start, stop)
    if start + settle > stop - SETTLE_CYCLES * period:
        print(f"  {label}: not settled, the duty settles only {settle * 1e6:.3f} us after {start * 1e6:.3f} us, "
              f"within {SETTLE_CYCLES} periods of {stop * 1e6:.3f} us", file=sys.stderr)
        return None
    return settle


def check_pulses(t, v, level, period, label):
    """Refuse a clock with a stretched, split, missing or extra period."""
    odd, missing = duty_measure.pulse_slips(t, v, level, period)
    if odd or missing:
        raise ValueError(f"{label}: {odd} periods outside half to one and a half input periods, "
                         f"{missing} pulses missing against the input")


def run_stop(start, limit, folder, log):
    """Return where a run ended: LIMIT for the park run, else the end its log names, which must
    lie between FIRST_CHECK and LIMIT."""
    if start == "park":
        return limit
    end = duty_preset.run_end(log)
    if not FIRST_CHECK * (1 - 1e-6) <= end <= limit * (1 + 1e-6):
        raise ValueError(f"{folder}: the run ended at {end:.4e} s, outside {FIRST_CHECK:.4e} to {limit:.4e} s")
    return end


def measure_run(frequency, duty_in, start, stop, data_path):
    """Return the figures of one run: duty at OUT in %, settling in s, shortest high and low
    pulse at OUT in s, power in W. Settling is None for a run that has not settled, and the
    pulses are None when OUT is held at a rail, as the duty then tells the failure."""
    waves = duty_preset.read_run(data_path, stop)
    t = waves["time"]

    # The log prints the end to six digits, so the window closes on the last sample before it.
    stop = min(stop, t[-1])
    vdd = float(np.mean(waves["v(vdd)"]))
    level = vdd / 2
    period = 1 / (frequency * 1e6)
    label = f"{frequency} MHz, {duty_in} % from {start}"
    out = waves["v(out)"]
    ck = waves["v(xdcc.ck)"]

    # duty in and out over the last whole periods; a clock held at a rail reads 0 or 100 %
    window = stop - WINDOW_CYCLES * period
    duty_out = duty_measure.high_share(t, out, level, window, stop)
    measured_in = duty_measure.high_share(t, waves["v(in)"], level, window, stop)
    running = toggles(t, out, level, window, stop)
    if not running:
        print(f"  {label}: OUT is held {'high' if duty_out > 50 else 'low'} over the last {WINDOW_CYCLES} periods",
              file=sys.stderr)

    # From park the loop settles on CK before CKEN opens the gate, and OUT stays low till then.
    if start == "park":
        settle = settling(t, ck, level, duty_preset.EN_TIME, CKEN_TIME, period, f"{label}, CK")
        before = t < CKEN_TIME
        if toggles(t, ck, level, duty_preset.EN_TIME, CKEN_TIME):
            check_pulses(t[before], ck[before], level, period, f"{label}, CK")
        if np.max(out[before]) > HELD_LEVEL * vdd:
            peak = int(np.argmax(out[before]))
            raise ValueError(f"{label}: OUT reached {out[before][peak]:.3f} V at {t[before][peak] * 1e9:.2f} ns "
                             f"while CKEN was low")
        first = measure.crossings(t, out, level, "rise")
        if toggles(t, out, level, CKEN_TIME, stop) and first.size > SETTLE_CYCLES:
            opened = duty_measure.running_duty(t, out, level, SETTLE_CYCLES, first[0], stop)[1][0]
            print(f"  OUT first rises {(first[0] - CKEN_TIME) * 1e9:.2f} ns after CKEN, "
                  f"{opened:.3f} % over its first {SETTLE_CYCLES} periods", file=sys.stderr)
    else:
        settle = settling(t, out, level, 0.0, stop, period, f"{label}, OUT")

    # every period whole, none dropped
    high = low = None
    if running:
        check_pulses(t, out, level, period, f"{label}, OUT")
        high, low = (widths.min() for widths in duty_measure.high_low_times(t, out, level))

    # power of the corrector's own supply
    last = t >= window
    current = -np.trapezoid(waves["i(vdcc)"][last], t[last]) / (t[last][-1] - t[last][0])
    power = current * vdd

    settled_text = "not settled" if settle is None else f"settled {settle * 1e6:.3f} us"
    pulses_text = "no pulses" if high is None else f"shortest high {high * 1e12:.0f} ps, low {low * 1e12:.0f} ps"
    print(f"  {label}: IN {measured_in:.2f} %, OUT {duty_out:.3f} %, {settled_text}, {pulses_text}, "
          f"VST {waves['v(xdcc.vst)'][-1]:.3f} V, {power * 1e3:.3f} mW, run {stop * 1e6:.3f} us", file=sys.stderr)
    return duty_out, settle, high, low, power


def main():
    header, netlist, folder = spice.signoff_paths()

    # write and run the decks, two side by side
    jobs = []
    for frequency, duty_in, start, stop in RUNS:
        cken = CKEN_TIME if start == "park" else 0.0
        first_check = None if start == "park" else FIRST_CHECK
        deck = duty_preset.deck(header, netlist, frequency * 1e6, duty_in / 100, start, stop * 1e-6,
                                "duty.data", cken, first_check)
        jobs.append((deck, folder / f"duty_{frequency}_{duty_in}", "duty"))
    print(f"running {len(jobs)} decks", file=sys.stderr)
    logs = spice.run_all(jobs)

    # measure each run
    results = {}
    for (frequency, duty_in, start, limit), log in zip(RUNS, logs):
        print(f"measuring {frequency} MHz, {duty_in} % from {start}", file=sys.stderr)
        run_folder = folder / f"duty_{frequency}_{duty_in}"
        stop = run_stop(start, limit * 1e-6, run_folder, log)
        figures = measure_run(frequency, duty_in, start, stop, run_folder / "duty.data")

        # A run that ended early as settled must settle here too, or the deck's stop was wrong.
        if figures[1] is None and stop < limit * 1e-6 * (1 - 1e-6):
            raise ValueError(f"{run_folder}: the run ended at {stop:.4e} s as settled, but its duty has not settled")
        results[frequency, duty_in, start] = figures

    # report each run, then the worst of all
    for (frequency, duty_in, _), figures in results.items():
        print(f"duty{frequency}_{duty_in}_pct = {figures[0]:.4f}")
    print(f"duty_pct = {measure.worst([figures[0] for figures in results.values()], 50.0):.4f}")

    # A start with a run that has not settled has no settling time, so its figure is left out.
    for start in duty_preset.STARTS:
        settles = [figures[1] for (_, _, begin), figures in results.items() if begin == start]
        if None in settles:
            print(f"settle_{start}_us left out: a run from {start} has not settled", file=sys.stderr)
        else:
            print(f"settle_{start}_us = {max(settles) * 1e6:.4f}")

    # pulses only when every run's OUT toggles
    if any(figures[2] is None for figures in results.values()):
        print("min_high_ps and min_low_ps left out: OUT is held at a rail in a run", file=sys.stderr)
    else:
        print(f"min_high_ps = {min(figures[2] for figures in results.values()) * 1e12:.1f}")
        print(f"min_low_ps = {min(figures[3] for figures in results.values()) * 1e12:.1f}")
    print(f"power_mw = {max(figures[4] for figures in results.values()) * 1e3:.4f}")


if __name__ == "__main__":
    spice.bench_main("duty", main)
