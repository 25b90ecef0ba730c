# ============================================================================
# test_blocks_measures.py  block measurements on synthetic ngspice results
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, spicelib  # noqa: E402

VDD = 0.7
INPUT_CM = 0.45
HEADER = "* header\n"
CELLS = "* cells\n"
FULL_TAP = 31


class FakeRun:
    """Stands in for spicelib.run: records each call and writes what the deck would."""

    def __init__(self, write):
        self.write = write
        self.calls = []

    def __call__(self, deck_text, folder, name="bench", timeout_count=None):
        folder = spicelib.prepare_folder(folder)
        self.calls.append((name, deck_text))
        return self.write(deck_text, folder, name) or ""


def write_columns(path, names, columns):
    header = " ".join(names)
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=header, comments="")


# ----------------------------------------------------------------------------
# Summer tap weights
# ----------------------------------------------------------------------------
BASE_V = 0.004


def tap_log(weights_mv, drop=(), garble=()):
    """ngspice print lines for the tap deck, with weights in mV a step."""
    values = {"base": BASE_V, "ctle_cm": 0.494}
    for tap, weight in zip((1, 2), weights_mv):
        swing = FULL_TAP * weight * 1e-3
        values[f"tap{tap}_one"] = BASE_V - swing
        values[f"tap{tap}_zero"] = BASE_V + swing
    lines = ["", "Circuit: * summer tap weights", "Doing analysis at TEMP = 27.000000", ""]
    for name, value in values.items():
        if name in drop:
            continue
        text = "******" if name in garble else f"{value:.6e}"
        lines += [f"{name} = {text}", ""]
    lines.append("Total analysis time (seconds) = 0.2")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("weights_mv", [(3.0, 1.2), (1.2, 3.0), (3.0, -1.2), (-2.5, 0.8)])
def test_tap_weights_known_answer(tmp_path, monkeypatch, weights_mv):
    fake = FakeRun(lambda deck, folder, name: tap_log(weights_mv))
    monkeypatch.setattr(spicelib, "run", fake)
    result = blocks.tap_weights(tmp_path, HEADER, CELLS, VDD)

    assert result["tap1_lsb_mv"] == pytest.approx(weights_mv[0], abs=1e-4)
    assert result["tap2_lsb_mv"] == pytest.approx(weights_mv[1], abs=1e-4)
    assert [name for name, _ in fake.calls] == ["taps"]
    deck = fake.calls[0][1]
    for name in ("tap1_one", "tap1_zero", "tap2_one", "tap2_zero"):
        assert f"print {name}" in deck
    assert (tmp_path / "header.spice").read_text() == HEADER
    assert (tmp_path / "cells.spice").read_text() == CELLS


@pytest.mark.parametrize("drop, garble", [
    (("tap1_one",), ()), (("tap1_zero",), ()), (("tap2_one",), ()), (("tap2_zero",), ()),
    ((), ("tap2_zero",)),
])
def test_tap_weights_missing_value_fails(tmp_path, monkeypatch, drop, garble):
    monkeypatch.setattr(spicelib, "run", FakeRun(lambda deck, folder, name: tap_log((3.0, 1.2), drop, garble)))
    with pytest.raises(spicelib.SimulationError):
        blocks.tap_weights(tmp_path, HEADER, CELLS, VDD)


# ----------------------------------------------------------------------------
# Front-end response and noise
# ----------------------------------------------------------------------------

def frontend_writer(gains, noise_mv=2.3, noise_text=None):
    """Writes each code's .ac file with a flat gain, and a log with one noise print."""
    def write(deck_text, folder, name):
        freq = np.logspace(7, np.log10(4e10), 91)
        for code, gain in enumerate(gains):
            write_columns(folder / f"frontend_ac_{code}.txt",
                          ["frequency", "re_out", "im_out", "re_pad", "im_pad"],
                          [freq, gain * np.ones_like(freq), np.zeros_like(freq),
                           np.ones_like(freq), np.zeros_like(freq)])
        if noise_text is None:
            return ""
        return f"noise_mv = {noise_text}\n"
    return write


def test_frontend_deck_runs_noise_at_the_highest_code_only():
    deck = blocks.frontend_deck(VDD)
    control = deck[deck.index(".control"):].splitlines()
    assert sum(line.startswith("ac ") for line in control) == 16
    noise = [index for index, line in enumerate(control) if line.startswith("noise ")]
    assert len(noise) == 1
    # the last CTLE setting before the noise run is code 15
    settings = [line for line in control[:noise[0]] if line.startswith("alter vc_")][-4:]
    assert settings == [f"alter vc_{bit} dc = {VDD}" for bit in range(4)]


def test_frontend_response_known_answer(tmp_path, monkeypatch):
    gains = [0.5 + 0.1 * code for code in range(16)]
    monkeypatch.setattr(spicelib, "run", FakeRun(frontend_writer(gains, noise_text="2.345000e+00")))
    response, values = blocks.frontend_response(tmp_path, HEADER, CELLS, VDD)
    assert values["noise_mv"] == pytest.approx(2.345)
    for code in (0, 7, 15):
        assert abs(response[code][1][0]) == pytest.approx(gains[code])


@pytest.mark.parametrize("noise_text", [None, "******", "-1.0"])
def test_frontend_without_noise_fails(tmp_path, monkeypatch, noise_text):
    gains = [0.5 + 0.1 * code for code in range(16)]
    monkeypatch.setattr(spicelib, "run", FakeRun(frontend_writer(gains, noise_text=noise_text)))
    with pytest.raises(spicelib.SimulationError):
        blocks.frontend_response(tmp_path, HEADER, CELLS, VDD)


def test_frontend_codes_that_do_not_move_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(frontend_writer([0.8] * 16, noise_text="2.3")))
    with pytest.raises(spicelib.SimulationError):
        blocks.frontend_response(tmp_path, HEADER, CELLS, VDD)


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def test_model_parameters_take_each_step():
    taps = {"tap1_lsb_mv": 2.9, "tap2_lsb_mv": 1.4}
    params = blocks.model_parameters(taps, {"data": 3.5, "aux": 3.7}, 2.3)
    for path in ("e", "o"):
        assert params[f"data_dac_step_mv_{path}"] == 3.5
        assert params[f"aux_dac_step_mv_{path}"] == 3.7
        assert params[f"tap1_lsb_mv_{path}"] == 2.9 and params[f"tap2_lsb_mv_{path}"] == 1.4
        assert params[f"data_offset_mv_{path}"] == 0.0 and params[f"aux_offset_mv_{path}"] == 0.0
    assert params["noise_sigma_mv"] == 2.3


@pytest.mark.parametrize("steps", [{"data": 0.0, "aux": 3.7}, {"data": 3.5, "aux": float("nan")},
                                   {"data": 3.5}])
def test_model_parameters_refuse_a_bad_step(steps):
    with pytest.raises((ValueError, KeyError)):
        blocks.model_parameters({"tap1_lsb_mv": 2.9, "tap2_lsb_mv": 1.4}, steps, 2.3)


# ----------------------------------------------------------------------------
# Tap-1 settling
# ----------------------------------------------------------------------------
SET_FALL = 307.5e-12


def settle_writer(before_v, after_v, dead_ps, tau_ps, set_node=True):
    """settle.txt with the latch set at 307.5 ps and the output settling exponentially after it."""

    def write(deck, folder, name):
        time = np.arange(0.0, 600e-12 + 0.25e-12, 0.5e-12)
        # the deck's set pulse: VDD, down over 300 to 315 ps, back up over 360 to 375 ps
        set_volts = np.interp(time, [0, 300e-12, 315e-12, 360e-12, 375e-12, 600e-12], [VDD, VDD, 0, 0, VDD, VDD])
        if not set_node:
            set_volts = np.full_like(time, VDD)
        start = SET_FALL + dead_ps * 1e-12
        elapsed = np.maximum(time - start, 0.0)
        out = after_v + (before_v - after_v) * np.exp(-elapsed / (tau_ps * 1e-12))
        write_columns(folder / "settle.txt", ["time", "v(sp)", "v(sp_out,sn_out)"], [time, set_volts, out])

    return write


# before V, after V, dead time ps, time constant ps, tap-1 weight mV a step
SETTLING = [
    ( 0.050, -0.136,  4.0, 10.0,  3.0),
    (-0.136,  0.050,  4.0, 10.0, -3.0),
    (-0.040,  0.084,  6.0, 15.0, -2.0),
    ( 0.084, -0.040,  6.0, 15.0,  2.0),
]


@pytest.mark.parametrize("before, after, dead, tau, weight", SETTLING)
def test_tap1_settle_known_answer(tmp_path, monkeypatch, before, after, dead, tau, weight):
    fake = FakeRun(settle_writer(before, after, dead, tau))
    monkeypatch.setattr(spicelib, "run", fake)
    settle_ps, weight_mv = blocks.tap1_settle(tmp_path, HEADER, CELLS, VDD, INPUT_CM)

    assert [name for name, _ in fake.calls] == ["settle"]
    # 90% of an exponential is reached after ln 10 time constants
    assert settle_ps == pytest.approx(dead + tau * np.log(10), abs=0.1)
    assert weight_mv == pytest.approx(weight, abs=1e-3)


def test_tap_that_never_moves_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(settle_writer(0.02, 0.02, 4.0, 10.0)))
    with pytest.raises(spicelib.SimulationError, match="under 1 mV"):
        blocks.tap1_settle(tmp_path, HEADER, CELLS, VDD, INPUT_CM)


def test_latch_that_never_sets_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(settle_writer(0.05, -0.136, 4.0, 10.0, set_node=False)))
    with pytest.raises(spicelib.SimulationError, match="never set"):
        blocks.tap1_settle(tmp_path, HEADER, CELLS, VDD, INPUT_CM)


def test_settle_without_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(lambda deck, folder, name: None))
    with pytest.raises((spicelib.SimulationError, OSError)):
        blocks.tap1_settle(tmp_path, HEADER, CELLS, VDD, INPUT_CM)
