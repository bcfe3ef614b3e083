"""Write, run and measure the behavioural loop model."""

import argparse
import math
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from doorail import cosim, measure, spice  # noqa: E402

HERE = ROOT / "model"

F_REF = 32e6
FINE_BITS = 10
FRACTION_BITS = 6

# ring figures of the architecture plan at tt, until block benches fit them
PLAN = {
    "vdd": 1.2,
    "f_low": 190e6,         # band 0, fine code 0
    "f_high": 690e6,        # band 15, fine code full scale
    "fine_span": 1.2,       # fine span in band steps
    "v0": 0.7,              # tuning curve centre
    "v_threshold": 0.3,     # VDDI where the ring stops on the linear curve
    "kvdd": 1.06e9,         # Hz/V: 190-690 MHz over VDDI 0.48-0.95 V
    "r_ring": 230.0,        # ring current about 3.3 mA at 0.75 V (4 mW at 480 MHz)
    "c_vddi": 35e-12,       # tau = R_eff C about 3 ns at N = 15
    "i_unit": 50e-6,        # 6-bit ip: about 1.6 mA at N = 15
    "g_target": 0.3,
}


def plan_parameters(plan=PLAN):
    """Return the ring model's parameters derived from the plan's figures."""
    vdd, v0, kvdd, r_ring = plan["vdd"], plan["v0"], plan["kvdd"], plan["r_ring"]
    f0 = kvdd * (v0 - plan["v_threshold"])
    step = (plan["f_high"] / plan["f_low"]) ** (1.0 / (15 + plan["fine_span"]))

    # invert the tuning curve and the VDDI divider: G (VDD - V) = V / r_ring
    def conductance(f):
        v = v0 + (f - f0) / kvdd
        return v / r_ring / (vdd - v)

    bottoms = [conductance(plan["f_low"] * step ** b) for b in range(16)]
    tops = [conductance(plan["f_low"] * step ** (b + plan["fine_span"])) for b in range(16)]
    parameters = {"g_base": bottoms[0]}
    for b in range(1, 16):
        parameters[f"g_row{b}"] = bottoms[b] - bottoms[b - 1]
    for b in range(16):
        parameters[f"g_fine{b}"] = (tops[b] - bottoms[b]) / (2 ** FINE_BITS - 1)
    parameters.update(i_ring0=v0 / r_ring, r_ring=r_ring, c_vddi=plan["c_vddi"], v0=v0, f0=f0,
                      kvdd=kvdd, kvdd2=0.0, kvdd3=0.0, i_unit=plan["i_unit"])
    return parameters


def conductance_of(parameters, band, fine):
    """Return the DCR conductance at a band and fine code."""
    g = parameters["g_base"] + sum(parameters[f"g_row{b}"] for b in range(1, band + 1))
    return g + parameters[f"g_fine{band}"] * fine


def operating_point(parameters, conductance, vdd):
    """Return VDDI and frequency for a DCR conductance, from the model's own equations."""
    low, high = 0.0, vdd
    for _ in range(100):
        v = 0.5 * (low + high)
        load = parameters["i_ring0"] + (v - parameters["v0"]) / parameters["r_ring"]
        if conductance * (vdd - v) > load:
            low = v
        else:
            high = v
    dv = v - parameters["v0"]
    f = parameters["f0"] + parameters["kvdd"] * dv + parameters["kvdd2"] * dv ** 2 + parameters["kvdd3"] * dv ** 3
    return v, f


def loop_gain(parameters, conductance, vdd, ip, n):
    """Return g = K_vdd R_eff I_p / (N f_ref) at a DCR conductance."""
    v, _ = operating_point(parameters, conductance, vdd)
    dv = v - parameters["v0"]
    slope = parameters["kvdd"] + 2 * parameters["kvdd2"] * dv + 3 * parameters["kvdd3"] * dv ** 2
    r_eff = 1.0 / (conductance + 1.0 / parameters["r_ring"])
    return slope * r_eff * ip * parameters["i_unit"] / (n * F_REF)


def codes_for(parameters, n, vdd, g_target):
    """Return band, accumulator and ip that put the ring at N f_ref with loop gain g_target."""
    target = n * F_REF
    best = None
    for band in range(16):
        low = operating_point(parameters, conductance_of(parameters, band, 0), vdd)[1]
        high = operating_point(parameters, conductance_of(parameters, band, 2 ** FINE_BITS - 1), vdd)[1]
        if not low <= target <= high:
            continue
        centre = abs((target - low) / (high - low) - 0.5)
        if best is None or centre < best[0]:
            best = (centre, band)
    if best is None:
        raise ValueError(f"no band reaches {target / 1e6:.1f} MHz")
    band = best[1]

    # bisect the fine code in 1/64 LSB
    low, high = 0.0, 2.0 ** FINE_BITS - 1
    for _ in range(60):
        fine = 0.5 * (low + high)
        if operating_point(parameters, conductance_of(parameters, band, fine), vdd)[1] < target:
            low = fine
        else:
            high = fine
    accumulator = int(round(fine * 2 ** FRACTION_BITS))
    conductance = conductance_of(parameters, band, accumulator / 2 ** FRACTION_BITS)
    unit_gain = loop_gain(parameters, conductance, vdd, 1, n)
    ip = max(1, min(63, int(round(g_target / unit_gain))))
    return band, accumulator, ip


def model_card(parameters, name="ring_fit"):
    """Return a .model card for the ring."""
    lines = [f".model {name} ring("]
    for key, value in parameters.items():
        lines.append(f"+ {key}={value:.6g}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"



def write_plan_card(path=HERE / "ring_plan_tt.sp"):
    """Write the ring's .model card from the plan's figures."""
    text = "* Ring model from the plan at tt\n"
    text += "* written by model/loop_model.py --plan from the architecture plan's tt figures\n"
    text += model_card(plan_parameters())
    pathlib.Path(path).write_text(text)
    print("wrote", path, file=sys.stderr)


def read_card(path):
    """Return the parameters of a ring .model card."""
    text = pathlib.Path(path).read_text()
    return {key: float(value) for key, value in re.findall(r"^\+\s*(\w+)=(\S+)", text, re.M)}


def build(folder):
    """Compile the ring with OpenVAF and the logic with vlnggen into FOLDER."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    osdi = folder / "ring.osdi"
    print("compiling", HERE / "ring.va", file=sys.stderr)
    result = subprocess.run(["openvaf", str(HERE / "ring.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise RuntimeError(f"openvaf failed: {result.stdout}{result.stderr}")
    library = cosim.build(folder)
    return osdi, library


def deck_text(values, card, osdi, library, name):
    """Return the loop deck with its run parameters, ring card and build paths set."""
    text = (HERE / "loop_model.sp").read_text()
    for key, value in values.items():
        text, count = re.subn(rf"(^\.param\b[^\n]*?\b{key}=)\S+", rf"\g<1>{value}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"the deck has no single .param {key}")
    text = text.replace(".include ring_plan_tt.sp", f".include {pathlib.Path(card).resolve()}")
    for block in ("divider_logic.sp", "pfd_logic.sp"):
        text = text.replace(f".include {block}", f".include {HERE / block}")
    text = text.replace("build/model/ring.osdi", str(osdi))
    text = text.replace("build/model/doorail_cosim.so", str(library))
    return text.replace("wrdata loop_model.txt", f"wrdata {name}.txt")


def edges(data):
    """Return release time and the REF and DIV rising edges at the PFD inputs."""
    level = 0.5 * np.max(data["v(REF_P)"])
    release = measure.crossings(data["time"], data["v(RSTB_P)"], level)
    if release.size == 0:
        raise ValueError("the divider was never released")
    ref = measure.crossings(data["time"], data["v(REF_P)"], level)
    div = measure.crossings(data["time"], data["v(DIV_P)"], level)
    return release[0], ref[ref > release[0]], div


def simulate(values, card, osdi, library, folder, name):
    """Run one deck and return its data and wall time."""
    print(f"running {name} in {folder}", file=sys.stderr)
    start = time.monotonic()
    spice.run(deck_text(values, card, osdi, library, name), folder, name)
    wall = time.monotonic() - start
    return measure.read_wrdata(pathlib.Path(folder) / f"{name}.txt"), wall


def lock_run(n, error, cycles, card, osdi, library, folder, vdd=PLAN["vdd"], max_step=10e-12,
             g_target=PLAN["g_target"], ip=None):
    """Preload N's entry, start with ERROR seconds of DIV lag and return the loop's figures."""
    parameters = read_card(card)
    band, accumulator, ip_for_g = codes_for(parameters, n, vdd, g_target)
    ip = ip_for_g if ip is None else ip
    fine = accumulator >> FRACTION_BITS
    conductance = conductance_of(parameters, band, fine)
    vddi, f_ring = operating_point(parameters, conductance, vdd)
    values = {"vdd": vdd, "n_index": n - 8, "band": band, "fine": fine, "ip": ip,
              "phase0": 0.0, "vddi0": f"{vddi:.6f}", "max_step": f"{max_step:.3g}"}
    print(f"N = {n}: band {band}, fine {fine}, ip {ip}, VDDI {vddi:.4f} V, "
          f"{f_ring / 1e6:.3f} MHz", file=sys.stderr)

    # find the error of the restart, then move REF's edges after release to make it ERROR
    values["stop"] = "0.75u"
    data, wall = simulate(values, card, osdi, library, folder, f"n{n}_restart")
    release, ref, div = edges(data)
    natural = measure.phase_error(ref[:2], div)[0]
    released_on = measure.crossings(data["time"], data["v(REF_P)"], 0.5 * vdd)
    released_on = released_on[released_on < release][-1]
    values["ref_shift"] = f"{natural - error:.6g}"
    values["shift_time"] = f"{released_on + 0.75 / F_REF:.6g}"
    print(f"N = {n}: restart error {natural * 1e12:.1f} ps, REF delayed by "
          f"{(natural - error) * 1e12:.1f} ps after release ({wall:.1f} s)", file=sys.stderr)

    # run the loop
    values["stop"] = f"{release + (cycles + 1) / F_REF:.4g}"
    data, wall = simulate(values, card, osdi, library, folder, f"n{n}")
    release, ref, div = edges(data)
    ref = ref[:cycles]
    errors = measure.phase_error(ref, div)
    if errors.size != ref.size:
        raise ValueError(f"only {errors.size} of {ref.size} REF edges have a DIV edge within half a period")
    return figures(n, data, release, ref, errors, fine, ip, wall, parameters, band, vdd)


def figures(n, data, release, ref, errors, fine, ip, wall, parameters, band, vdd):
    """Reduce one lock run to its figures."""
    t = data["time"]
    last = np.abs(errors[-20:]).max()

    # count REF cycles until the error stays inside a bound
    def settling(bound):
        outside = np.nonzero(np.abs(errors) > bound)[0]
        cycles = 0 if outside.size == 0 else int(outside[-1]) + 1
        return cycles, (ref[cycles] - release) * 1e9 if cycles < ref.size else float("nan")

    settle_60, settle_60_ns = settling(60e-12)
    settle_200, settle_200_ns = settling(200e-12)

    # measured loop gain per cycle while the error is well above the dither
    big = np.abs(errors[:-1]) > 100e-12
    ratios = errors[1:][big] / errors[:-1][big]
    g_measured = 1.0 - float(np.median(ratios)) if ratios.size else float("nan")
    g_model = loop_gain(parameters, conductance_of(parameters, band, fine), vdd, ip, n)

    # check the integral sign: BB = 1 counts the accumulator up
    bb = np.interp(ref + 0.5 / F_REF, t, data["v(BB_P)"]) > 0.5 * vdd
    fine_code = np.round(np.interp(ref, t, data["v(FINE)"])).astype(int)
    predicted = (fine * 64 + 32 + np.cumsum(np.where(bb, 1, -1))) // 64
    return {
        f"n{n}_first_error_ps": errors[0] * 1e12,
        f"n{n}_last20_max_abs_error_ps": last * 1e12,
        f"n{n}_last20_mean_error_ps": errors[-20:].mean() * 1e12,
        f"n{n}_settle_cycles_200ps": settle_200,
        f"n{n}_settle_ns_200ps": settle_200_ns,
        f"n{n}_settle_cycles_60ps": settle_60,
        f"n{n}_settle_ns_60ps": settle_60_ns,
        f"n{n}_g_measured": g_measured,
        f"n{n}_g_model": g_model,
        f"n{n}_f_bw_mhz": -math.log(1.0 - g_measured) * F_REF / (2 * math.pi) / 1e6,
        f"n{n}_first_bb": int(bb[0]),
        f"n{n}_fine_preload": fine,
        f"n{n}_fine_min": int(fine_code.min()),
        f"n{n}_fine_max": int(fine_code.max()),
        f"n{n}_fine_end": int(fine_code[-1]),
        f"n{n}_fine_end_from_bb": int(predicted[-3]),
        f"n{n}_ip": ip,
        f"n{n}_wall_s": wall,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plan", action="store_true", help="write model/ring_plan_tt.sp and stop")
    parser.add_argument("--card", default=str(HERE / "ring_plan_tt.sp"), help="ring .model card")
    parser.add_argument("--n", type=int, nargs="+", default=[15, 8])
    parser.add_argument("--error", type=float, default=1e-9, help="DIV lag at the first pairing, s")
    parser.add_argument("--cycles", type=int, default=80)
    parser.add_argument("--vdd", type=float, default=PLAN["vdd"])
    parser.add_argument("--ip", type=int, help="P-path code instead of the one for g = 0.3")
    parser.add_argument("--max-step", type=float, default=10e-12)
    parser.add_argument("--build", default=str(ROOT / "build" / "model"))
    parser.add_argument("--folder", default="/tmp/work_model/loop")
    arguments = parser.parse_args()
    if arguments.plan:
        write_plan_card()
        return 0

    osdi, library = build(arguments.build)
    failed = False
    for n in arguments.n:
        if not 8 <= n <= 15:
            parser.error(f"N = {n} is outside 8 to 15")
        try:
            result = lock_run(n, arguments.error, arguments.cycles, arguments.card, osdi, library,
                              arguments.folder, arguments.vdd, arguments.max_step,
                              ip=arguments.ip)
        except (spice.SimulationError, ValueError) as problem:
            print(f"N = {n}: {problem}", file=sys.stderr)
            failed = True
            continue
        for key, value in result.items():
            print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
            if isinstance(value, float) and not math.isfinite(value):
                print(f"N = {n}: {key} could not be measured", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
