"""Lock transient of a model run, from a recorded run of known answer"""

import numpy as np
import pytest

from model import card, deck, transient

T_REF = deck.T_REF
FIRST = 100e-9
EDGES = 12
# DIV's error at each REF edge, None where the divider is held
ERRORS = [None, None, 300e-12, -150e-12, 80e-12, -40e-12, 20e-12, None, None, 500e-12, 250e-12, -10e-12]
# the code moves on REF edge 4 and the band on edge 8
FINE = [1000] * 4 + [1003] * 4 + [40] * 4
BAND = [6] * 8 + [7] * 4


def code_changes(edges, code, bit):
    """Return a net's changes for bit BIT of an active-low code that is CODE[k] from edge k on."""
    return [(at + 20e-12, 0 if (value >> bit) & 1 else 1) for at, value in zip(edges, code)]


def band_changes(edges, bands, row):
    """Return BANDB ROW's changes for a thermometer band of BANDS[k] from edge k on."""
    return [(at + 20e-12, 0 if row < value else 1) for at, value in zip(edges, bands)]


def write_run(folder, name="run"):
    """Write a recorded run's VCD and saved vectors with every net that a model run records."""
    ref = FIRST + np.arange(EDGES) * T_REF
    nets = {net: [(0.0, 0)] for net in deck.RECORDED}
    for at in ref:
        nets["REF"] += [(at, 1), (at + 0.5 * T_REF, 0)]
    for at, error in zip(ref, ERRORS):
        if error is not None:
            nets["DIV"] += [(at + error, 1), (at + error + 0.4 * T_REF, 0)]
    for bit in range(card.FINE_BITS):
        nets[f"FINEB{bit}"] = [(0.0, 1)] + code_changes(ref, FINE, bit)
    for row in range(card.BANDS - 1):
        nets[f"BANDB{row}"] = [(0.0, 1)] + band_changes(ref, BAND, row)

    # write the VCD in femtoseconds, changes in time order
    symbols = {net: f"s{k}" for k, net in enumerate(nets)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {symbols[net]} {net.lower()} $end" for net in nets]
    lines += ["$enddefinitions $end"]
    changes = sorted((round(t * 1e15), value, net) for net, points in nets.items() for t, value in points)
    now = None
    for time, value, net in changes:
        if time != now:
            lines.append(f"#{time}")
            now = time
        lines.append(f"{value}{symbols[net]}")
    (folder / f"{name}.vcd").write_text("\n".join(lines) + "\n")

    # VDDI rises 10 mV a microsecond from 0.6 V
    time = np.linspace(0.0, FIRST + (EDGES - 0.75) * T_REF, 400)
    rows = [f"{t:.12e} {0.6 + 1e4 * t:.12e} {t * 32e6:.12e}" for t in time]
    (folder / f"{name}.txt").write_text("time v(VDDI) v(PH)\n" + "\n".join(rows) + "\n")
    return deck.Result(folder, name, None, 0.0)


def test_rows_hold_each_edge_its_error_vddi_and_codes(tmp_path):
    rows = transient.lock_transient(write_run(tmp_path))
    # the last edge lies within half a period of the run's end and has no cycle to pair
    assert len(rows) == EDGES - 1
    for k, (at, error, vddi, fine, band) in enumerate(rows):
        assert at == pytest.approx(FIRST + k * T_REF, abs=1e-15)
        if ERRORS[k] is None:
            assert error is None
        else:
            assert error == pytest.approx(ERRORS[k] * 1e12, abs=1e-3)
        assert vddi == pytest.approx(0.6 + 1e4 * at, abs=1e-6)
        assert (fine, band) == (FINE[k], BAND[k])


def test_written_file_reads_back_with_gaps_in_the_hold(tmp_path):
    path = transient.write_lock_transient(write_run(tmp_path), tmp_path / "lock_transient.csv")
    lines = path.read_text().splitlines()
    assert lines[0] == "time_s,phase_error_ps,vddi_v,fine,band"
    assert lines[1].split(",")[1] == ""
    assert lines[4].split(",")[1:] == ["-150.000", f"{0.6 + 1e4 * (FIRST + 3 * T_REF):.5f}", "1000", "6"]
    assert lines[9].split(",")[3:] == ["40", "7"]


def test_run_without_div_fails(tmp_path):
    result = write_run(tmp_path)
    result.nets["DIV"] = (np.array([0.0]), np.array([0]))
    with pytest.raises(ValueError, match="fewer than two"):
        transient.lock_transient(result)
