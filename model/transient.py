"""Lock transient of a model run"""

import pathlib

import numpy as np

from model import deck

COLUMNS = ("time_s", "phase_error_ps", "vddi_v", "fine", "band")


def lock_transient(result):
    """Return one row a REF edge of a run: the edge's time, t_div - t_ref there (None while no DIV
    edge lies within half a period, as in a divider hold), VDDI at the edge, and the fine code and
    band that the logic holds through the cycle that the edge starts."""
    ref, errors = result.phase_errors(unpaired=np.nan)

    # sample the codes half a cycle after the edge, after the logic has moved them
    middles = ref + 0.5 * deck.T_REF
    time, vddi = result.waves["time"], result.waves["v(VDDI)"]
    supply = np.interp(ref, time, vddi)
    fine, band = result.fine(middles), result.band(middles)

    rows = []
    for k, at in enumerate(ref):
        error = None if np.isnan(errors[k]) else float(errors[k]) * 1e12
        rows.append((float(at), error, float(supply[k]), int(fine[k]), int(band[k])))
    return rows


def write_lock_transient(result, path):
    """Write a run's lock transient to PATH as CSV."""
    lines = [",".join(COLUMNS)]
    for at, error, supply, fine, band in lock_transient(result):
        shown = "" if error is None else f"{error:.3f}"
        lines.append(f"{at:.9e},{shown},{supply:.5f},{fine},{band}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path
