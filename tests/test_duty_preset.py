"""Corrector decks and the settled integrator preset"""

import numpy as np
import pytest

from doorail import duty_preset


# synthetic runs

def write_run(path, vst, stop=duty_preset.PRESET_STOP, names=duty_preset.VECTORS):
    """Write a wrdata file whose VST follows the function VST of time."""
    t = np.linspace(0, stop, 2001)
    columns = {name: np.full_like(t, 0.6) for name in names}
    if "v(xdcc.vst)" in columns:
        columns["v(xdcc.vst)"] = vst(t)
    header = " ".join(["time", *columns])
    rows = np.column_stack([t, *columns.values()])
    np.savetxt(path, rows, header=header, comments="", fmt="%.12e")


def fake_run(vst, **options):
    """Return a stand-in for spice.run that writes a synthetic preset run."""
    def run(deck, folder, name="run"):
        assert "from park" in deck
        write_run(folder / "preset.data", vst, **options)
        return ""
    return run


# settled preset

def test_settled_vst_is_the_mean_of_the_last_stretch(tmp_path, monkeypatch):
    # settles to 0.72 V with a 20 ns time constant and a 5 mV ripple
    monkeypatch.setattr(duty_preset.spice, "run", fake_run(
        lambda t: 0.72 - 0.2 * np.exp(-t / 20e-9) + 0.005 * np.sin(2 * np.pi * 480e6 * t)))
    assert duty_preset.settled_vst("h", "c", tmp_path, 480e6) == pytest.approx(0.72, abs=1e-3)


def test_settled_vst_refuses_a_drifting_run(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_preset.spice, "run", fake_run(lambda t: 0.4 + 0.5e6 * t))
    with pytest.raises(ValueError, match="still moved"):
        duty_preset.settled_vst("h", "c", tmp_path, 480e6)


def test_settled_vst_refuses_a_short_run_or_a_missing_vector(tmp_path, monkeypatch):
    monkeypatch.setattr(duty_preset.spice, "run", fake_run(lambda t: 0.7 + 0 * t,
                                                           stop=0.5 * duty_preset.PRESET_STOP))
    with pytest.raises(ValueError, match="stopped"):
        duty_preset.settled_vst("h", "c", tmp_path, 480e6)
    names = [name for name in duty_preset.VECTORS if name != "v(xdcc.vst)"]
    monkeypatch.setattr(duty_preset.spice, "run", fake_run(lambda t: 0.7 + 0 * t, names=names))
    with pytest.raises(ValueError, match="no vector"):
        duty_preset.settled_vst("h", "c", tmp_path, 480e6)


def test_read_run_takes_an_end_rounded_up_in_the_log_and_refuses_a_short_one(tmp_path):
    # a run that ended at 317.1916 ns, which its log prints as 3.17192E-07
    write_run(tmp_path / "run.data", lambda t: 0.7 + 0 * t, stop=3.171916e-7)
    waves = duty_preset.read_run(tmp_path / "run.data", 3.17192e-7)
    assert waves["time"][-1] == pytest.approx(3.171916e-7, rel=1e-9)
    with pytest.raises(ValueError, match="stopped"):
        duty_preset.read_run(tmp_path / "run.data", 3.1722e-7)


# decks

def test_deck_starts_the_integrator_where_asked():
    park = duty_preset.deck("h", "c", 256e6, 0.42, "park", 0.4e-6, "d.data", 0.3e-6)
    low = duty_preset.deck("h", "c", 256e6, 0.42, "low", 0.4e-6, "d.data")
    high = duty_preset.deck("h", "c", 256e6, 0.42, "high", 0.4e-6, "d.data")
    assert ".ic" not in park and "pwl(0 0 2.0000e-08 0" in park and "pwl(0 0 3.0000e-07 0" in park
    assert ".ic v(xdcc.vst)=0\n" in low and "Ven en_s 0 {vdd}" in low and "Vcken cken_s 0 {vdd}" in low
    assert ".ic v(xdcc.vst)={vdd}" in high


def test_deck_refuses_an_input_duty_out_of_range():
    for duty in (0.05, 0.95, 42):
        with pytest.raises(ValueError, match="input duty"):
            duty_preset.deck("h", "c", 256e6, duty, "park", 0.4e-6, "d.data")


# early stop

def test_plain_deck_runs_to_its_stop():
    deck = duty_preset.deck("h", "c", 480e6, 0.42, "high", 0.4e-6, "d.data")
    assert "tran 4.1667e-11 4.0000e-07 0 4.1667e-11" in deck
    assert "resume" not in deck and duty_preset.END_MARK not in deck


def test_early_stop_deck_checks_from_its_first_check():
    deck = duty_preset.deck("h", "c", 480e6, 0.42, "high", 0.4e-6, "d.data", first_check=0.2e-6)
    assert "stop when time > 2.000000e-07\ntran 4.1667e-11 4.0000e-07 0 4.1667e-11" in deck
    assert "delete all" in deck and "resume" in deck
    assert deck.index(duty_preset.END_MARK) < deck.index("wrdata")

    # two windows of 20 periods must fit before the first check, and the check before the stop
    for first in (0.05e-6, 0.4e-6, 0.5e-6):
        with pytest.raises(ValueError, match="first check"):
            duty_preset.deck("h", "c", 256e6, 0.42, "high", 0.4e-6, "d.data", first_check=first)


def test_run_end_reads_the_one_end_of_the_log():
    log = "Doing analysis\nlate = 6.1e-01\nduty run ends at 2.95835E-07\nNo. of Data Rows : 9\n"
    assert duty_preset.run_end(log) == pytest.approx(2.95835e-7, rel=1e-9)
    with pytest.raises(ValueError, match="0 run ends"):
        duty_preset.run_end("Doing analysis\n")
    with pytest.raises(ValueError, match="2 run ends"):
        duty_preset.run_end("duty run ends at 1e-07\nduty run ends at 2e-07\n")
    with pytest.raises(ValueError, match="not a number"):
        duty_preset.run_end("duty run ends at 2.9e-0x7\n")
