"""P-path current DAC: current per unit of ip into VDDI, UP against DN"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from doorail import codes, spice  # noqa: E402

# VDDI over which the loop runs: from below the lowest band's VDDI at 256 MHz at every corner
# to VDD less the P-path's UP headroom (the vddi_headroom row's 0.25 V).
LOW_VDDI = 0.45
HEADROOM = 0.25


def unit_currents(sweep, currents, ips, window):
    """Return the current per unit of ip at each VDDI of SWEEP inside WINDOW (low, high), the
    least-squares slope through zero of CURRENTS (codes, points) against the codes IPS, and the
    largest departure of any code from that line, in units."""
    sweep = np.asarray(sweep, dtype=float)
    currents = np.asarray(currents, dtype=float)
    ips = np.asarray(ips, dtype=float)
    if currents.ndim != 2 or currents.shape != (ips.size, sweep.size):
        raise ValueError(f"{currents.shape} currents do not fit {ips.size} codes at {sweep.size} VDDI points")
    if ips.size < 2 or np.any(ips <= 0) or np.any(np.diff(ips) <= 0):
        raise ValueError("the codes must rise from 1 or more, two or more of them")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(currents))):
        raise ValueError("a VDDI point or a current is not finite")
    kept = (sweep >= window[0] - 1e-9) & (sweep <= window[1] + 1e-9)
    if np.count_nonzero(kept) < 2:
        raise ValueError(f"fewer than two VDDI points lie in {window[0]:.3f} to {window[1]:.3f} V")
    table = currents[:, kept]
    unit = ips @ table / (ips @ ips)
    if np.any(unit <= 0):
        raise ValueError("the current does not rise with ip")
    departure = np.max(np.abs(table / unit - ips[:, None]))
    return sweep[kept], unit, float(departure)


def main():
    header, netlist, folder = spice.signoff_paths()
    vdd = codes.supply_level(header)
    spice.run(codes.pump_deck(header, netlist, vdd), folder / "pump", "pump")
    sweep, up, down = codes.read_pump(folder / "pump" / "pump.data")
    window = (LOW_VDDI, vdd - HEADROOM)
    figures = {}
    for name, table in (("up", up), ("dn", down)):
        points, unit, departure = unit_currents(sweep, table, codes.PUMP_CODES, window)
        figures[name] = unit
        print(f"pump: {name.upper()} {unit.min() * 1e6:.2f} to {unit.max() * 1e6:.2f} uA a unit over VDDI "
              f"{points[0]:.2f} to {points[-1]:.2f} V", file=sys.stderr)
        print(f"{name}_unit_min_ua = {unit.min() * 1e6:.4g}")
        print(f"{name}_unit_max_ua = {unit.max() * 1e6:.4g}")
        print(f"{name}_departure_units = {departure:.4g}")
    both = np.concatenate([figures["up"], figures["dn"]])
    print(f"unit_min_ua = {both.min() * 1e6:.4g}")
    print(f"unit_max_ua = {both.max() * 1e6:.4g}")
    # UP against DN at the same VDDI, in % of their mean
    mismatch = 200 * np.abs(figures["up"] - figures["dn"]) / (figures["up"] + figures["dn"])
    print(f"up_dn_mismatch_pct = {mismatch.max():.4g}")


if __name__ == "__main__":
    spice.bench_main("pump", main)
