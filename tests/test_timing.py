"""Tests of the slicer's aperture sweep deck and figures, and of the model's first-bit timing."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import aperture  # noqa: E402

T8 = 125e-12
VDD = 0.7


# aperture sweep deck

def test_sweep_deck_is_the_block_deck_netlist_and_its_sweep():
    text = aperture.DECK.read_text()
    deck = aperture.sweep_deck()
    assert deck.startswith(text.partition(".control")[0])
    control = deck.partition(".control")[2]
    assert control.lstrip().startswith(aperture.SWEEP_MARK)
    assert control.count("tran ") == 1 and aperture.RAW in control
    assert "offset_found" not in control and "resolve_time" not in control


@pytest.mark.parametrize("text", ["* no control\nr1 a 0 1\n", "* no sweep\nr1 a 0 1\n.control\ntran 1p 1n\n.endc\n"])
def test_sweep_deck_refuses_a_deck_without_its_sweep(text):
    with pytest.raises(ValueError):
        aperture.sweep_deck(text)


def sweep_wave(lead=-4.0e-12, step=1e-12, cycles=26):
    """The deck's vectors for slicers that take their input `lead` ahead of their edges."""
    times = np.arange(0.0, (cycles + 1) * T8, 0.1e-12)
    wave = {"time": times}
    signal = 0.2 * np.sin(2 * np.pi * (times - 42.9e-12) / (T8 + step))
    wave["v(inp)"], wave["v(inn)"] = 0.5 + signal / 2, 0.5 - signal / 2
    for clock, output, delay in (("v(ck_e)", "v(outp)", 113.9e-12), ("v(ck_o)", "v(oddp)", 176.4e-12)):
        phase = np.mod(times - delay + 3e-12, T8)
        wave[clock] = VDD * np.clip(np.minimum(phase, 0.5 * T8 - phase) / 6e-12, 0, 1)
        edges = delay + np.arange(cycles + 1) * T8
        decisions = np.interp(edges - lead, times, signal) > 0
        held = np.searchsorted(edges + 40e-12, times) - 1
        wave[output] = np.where(held >= 0, VDD * decisions[np.clip(held, 0, None)], 0.0)
    return wave


@pytest.mark.parametrize("lead", [-4.0e-12, -8.0e-12, 2.0e-12])
def test_sweep_figures_known_aperture(lead):
    figures = aperture.figures(sweep_wave(lead), VDD)
    assert figures["aperture_ps"] == pytest.approx(1e12 * lead, abs=0.5)
    assert figures["aperture_even_ps"] == pytest.approx(1e12 * lead, abs=0.5)
    assert figures["aperture_odd_ps"] == pytest.approx(1e12 * lead, abs=0.5)


@pytest.mark.parametrize("name", ["v(ck_o)", "v(outp)", "v(inn)"])
def test_sweep_figures_refuse_a_missing_vector(name):
    wave = sweep_wave()
    del wave[name]
    with pytest.raises(ValueError):
        aperture.figures(wave, VDD)


def test_sweep_read_refuses_a_run_without_its_raw(tmp_path):
    with pytest.raises(aperture.spice.SimulationError):
        aperture.read(tmp_path, "tt")
