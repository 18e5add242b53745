"""Channel and package supply bench models."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import stripline  # noqa: E402


@pytest.mark.parametrize("name", sorted(stripline.CHANNELS))
def test_model_loss_at_8ghz(name):
    length, _ = stripline.deck_figures(name)
    assert stripline.loss_db(length) == pytest.approx(stripline.CHANNELS[name], abs=0.2)


@pytest.mark.parametrize("name", sorted(stripline.CHANNELS))
def test_ladder_pulse_follows_model(name, tmp_path):
    length, _ = stripline.deck_figures(name)
    sim_time, sim_voltage = stripline.simulate_pulse(name, tmp_path)
    model_time, model_voltage = stripline.pulse_response(length)
    inside = model_time <= sim_time[-1]
    ladder = np.interp(model_time[inside], sim_time, sim_voltage)
    peak = model_voltage.max()

    assert np.abs(ladder - model_voltage[inside]).max() <= 0.05 * peak
    shift = stripline.peak_time(model_time[inside], ladder) - stripline.peak_time(model_time, model_voltage)
    assert abs(shift) <= 2e-12


@pytest.mark.parametrize("name", sorted(stripline.CHANNELS))
def test_committed_deck_is_current(name):
    length, sections = stripline.deck_figures(name)
    values = stripline.ladder_values()
    assert sections == stripline.choose_sections(length, values)

    # Element values are compared as numbers so that a last-digit change in a fit does not fail the check
    fresh = stripline.deck_text(name, length, sections, values).splitlines()
    committed = stripline.read_deck(name).splitlines()
    assert len(fresh) == len(committed)
    for new, old in zip(fresh, committed):
        if old.startswith(("*", ".")) or not old:
            assert new == old
            continue
        new_element, new_value = new.rsplit(" ", 1)
        old_element, old_value = old.rsplit(" ", 1)
        assert new_element == old_element
        assert float(new_value) == pytest.approx(float(old_value), rel=1e-4)


@pytest.mark.parametrize("loss", [0.0, -3.0, 90.0, float("nan"), "7", None])
def test_unreachable_or_garbled_loss_is_refused(loss):
    with pytest.raises(ValueError):
        stripline.length_for_loss(loss)


def test_missing_deck_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(stripline, "CHANNEL", tmp_path)
    with pytest.raises(FileNotFoundError):
        stripline.read_deck("channel_7db")
    with pytest.raises(FileNotFoundError):
        stripline.simulate_pulse("channel_7db", tmp_path / "run")


@pytest.mark.parametrize("cut", ["ends", "header", "section", "first_line"])
def test_garbled_deck_raises(cut, tmp_path, monkeypatch):
    lines = stripline.read_deck("channel_2db").splitlines()
    if cut == "ends":
        lines = [line for line in lines if not line.startswith(".ends")]
    elif cut == "header":
        lines = [line.replace(" vss", "") if line.startswith(".subckt") else line for line in lines]
    elif cut == "section":
        last = max(index for index, line in enumerate(lines) if line.startswith("* section "))
        lines = lines[:last] + lines[last + 1:]
    else:
        lines = lines[1:]
    monkeypatch.setattr(stripline, "CHANNEL", tmp_path)
    (tmp_path / "channel_2db.sp").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        stripline.read_deck("channel_2db")


def test_package_supply_resonance(tmp_path):
    body = "\n".join([
        "* package supply seen from the die",
        f".include {ROOT / 'channel' / 'supply.sp'}",
        "xsupply 0 die 0 pkg_supply",
        "iload 0 die dc 0 ac 1",
        ".ac dec 400 10meg 10g",
        ".control", "run", "write supply.raw v(die)", ".endc", ".end", ""])
    spice.run(body, tmp_path, "supply")
    vectors = spice.read_raw(tmp_path / "supply.raw")
    frequency = vectors["frequency"].real
    impedance = np.abs(vectors["v(die)"])
    resonance = frequency[impedance.argmax()]

    assert resonance == pytest.approx(1 / (2 * np.pi * np.sqrt(40e-12 * 3e-9)), rel=0.03)
    assert impedance[0] == pytest.approx(0.010, rel=0.05)
