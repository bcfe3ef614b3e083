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
