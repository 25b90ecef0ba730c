# ============================================================================
# test_pulse_fit.py  large-signal pulse fit and the front-end decks
# ============================================================================
import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, spicelib, tx  # noqa: E402
from model.lane import LaneModel, small_signal_pulses  # noqa: E402
from model.params import check_parameters  # noqa: E402
from model.pulse import against_small_signal, check_pulse, fit_pulse, padded_pulse  # noqa: E402

UI = 1 / 12e9
VDD = 0.7
FIRST_LAG = 5
LAGS = 12
OFFSET_MV = -0.8
CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Synthetic link
# ----------------------------------------------------------------------------

PEAK_UI = 8 + 10 / 32


def pulse_mv(t_s, peak_ui=PEAK_UI, main=90.0):
    """A smooth pulse with a pre-cursor, a large h1, a negative h2 and a tail, zero outside its span."""
    u = np.asarray(t_s, float) / UI - peak_ui
    shape = (main * np.exp(-0.5 * (u / 0.35) ** 2)
             + 22.0 * np.exp(-0.5 * ((u - 1.0) / 0.4) ** 2)
             - 9.0 * np.exp(-0.5 * ((u - 2.0) / 0.45) ** 2)
             + 3.0 * np.exp(-(u - 2.5) / 1.2 - np.logaddexp(0.0, -(u - 2.5) / 0.15)))
    window = (u > FIRST_LAG - peak_ui + 0.5) & (u < FIRST_LAG + LAGS - peak_ui - 0.5)
    return np.where(window, shape, 0.0)


def waveform(bits, offset_mv=OFFSET_MV, shift_bits=0, step_s=0.5e-12, extra_ui=1.0):
    """Summer output of the synthetic link for these bits, on a time grid of step_s."""
    symbols = 2.0 * np.asarray(bits, float) - 1.0
    stop = (FIRST_LAG + len(bits) + extra_ui) * UI
    time = np.arange(0.0, stop, step_s)
    wave = np.full(time.size, offset_mv)
    for index, symbol in enumerate(symbols):
        wave += symbol * pulse_mv(time - (index + shift_bits) * UI)
    return time, wave


def prbs_bits(count=LAGS - 1 + 127):
    return np.array(tx.prbs7(count), dtype=np.int8)


@pytest.fixture(scope="module")
def known():
    bits = prbs_bits()
    time, wave = waveform(bits)
    return bits, time, wave, fit_pulse(time, wave, bits, UI, FIRST_LAG, LAGS)


# ----------------------------------------------------------------------------
# Fit against known answers
# ----------------------------------------------------------------------------

def test_fit_recovers_the_pulse_and_offset(known):
    _, _, _, fit = known
    truth = pulse_mv(fit.t_s)
    assert fit.t_s.size == LAGS * 32
    assert fit.t_s[0] == pytest.approx(FIRST_LAG * UI)
    assert np.max(np.abs(fit.p_mv - truth)) < 0.05
    assert fit.offset_mv == pytest.approx(OFFSET_MV, abs=0.01)
    assert fit.residual_rms_mv < 0.02
    assert fit.rows == 127
    assert fit.condition < 2


def test_fit_keeps_the_cursors_apart(known):
    _, _, _, fit = known
    at = lambda ui: float(np.interp((PEAK_UI + ui) * UI, fit.t_s, fit.p_mv))
    for ui in (-1, 0, 1, 2, 3):
        assert at(ui) == pytest.approx(float(pulse_mv((PEAK_UI + ui) * UI)), abs=0.05)
    assert at(0) > 85 and at(1) > 15 and at(2) < -5


def test_residual_shows_a_nonlinear_link():
    bits = prbs_bits()
    time, wave = waveform(bits)
    squeezed = 100.0 * np.tanh(wave / 100.0)
    fit = fit_pulse(time, squeezed, bits, UI, FIRST_LAG, LAGS)
    assert fit.residual_rms_mv > 0.5
    assert fit.residual_worst_mv > fit.residual_rms_mv


def test_swapped_sign_is_caught(known):
    bits, time, wave, fit = known
    swapped = fit_pulse(time, -wave, bits, UI, FIRST_LAG, LAGS)
    assert np.max(np.abs(swapped.p_mv + fit.p_mv)) < 1e-6
    with pytest.raises(ValueError, match="swapped"):
        check_pulse(swapped.t_s, swapped.p_mv)
    t, p = padded_pulse(fit.t_s, fit.p_mv, UI)
    with pytest.raises(ValueError):
        against_small_signal(*padded_pulse(swapped.t_s, -np.abs(swapped.p_mv), UI), t, p, UI)


def test_one_ui_shift_is_caught(known):
    bits, _, _, fit = known
    time, late = waveform(bits, shift_bits=1)
    shifted = fit_pulse(time, late, bits, UI, FIRST_LAG, LAGS)
    peak = lambda f: f.t_s[np.argmax(f.p_mv)]
    assert peak(shifted) - peak(fit) == pytest.approx(UI, abs=1e-15)
    t, p = padded_pulse(fit.t_s, fit.p_mv, UI)
    ts, ps = padded_pulse(shifted.t_s, shifted.p_mv, UI)
    with pytest.raises(ValueError, match="peaks"):
        against_small_signal(ts, ps, t, p, UI)
    assert against_small_signal(t, p, t, p, UI) == (1.0, 0.0)


@pytest.mark.parametrize("scale", [0.4, 1.6])
def test_gain_beyond_range_is_caught(known, scale):
    _, _, _, fit = known
    t, p = padded_pulse(fit.t_s, fit.p_mv, UI)
    with pytest.raises(ValueError, match="times"):
        against_small_signal(t, scale * p, t, p, UI)


def test_garbled_input_raises(known):
    bits, time, wave, _ = known
    bad = wave.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        fit_pulse(time, bad, bits, UI, FIRST_LAG, LAGS)
    with pytest.raises(ValueError, match="decrease"):
        fit_pulse(time[::-1], wave, bits, UI, FIRST_LAG, LAGS)
    with pytest.raises(ValueError):
        fit_pulse(time, wave[:-1], bits, UI, FIRST_LAG, LAGS)
    garbled = bits.copy()
    garbled[3] = 2
    with pytest.raises(ValueError, match="0 and 1"):
        fit_pulse(time, wave, garbled, UI, FIRST_LAG, LAGS)


def test_too_short_input_raises(known):
    bits, time, wave, _ = known
    with pytest.raises(ValueError, match="ends"):
        fit_pulse(time[time < time[-1] - 2 * UI], wave[time < time[-1] - 2 * UI], bits, UI, FIRST_LAG, LAGS)
    few = bits[:LAGS + 20]
    t, w = waveform(few)
    with pytest.raises(ValueError, match="send more bits"):
        fit_pulse(t, w, few, UI, FIRST_LAG, LAGS)


def test_bits_without_variety_raise():
    steady = np.array(([0, 1] * 100)[:LAGS - 1 + 127], dtype=np.int8)
    time, wave = waveform(steady)
    with pytest.raises(ValueError, match="condition"):
        fit_pulse(time, wave, steady, UI, FIRST_LAG, LAGS)


def test_repeated_time_points_are_dropped(known):
    bits, time, wave, fit = known
    time2 = np.insert(time, 500, time[500])
    wave2 = np.insert(wave, 500, wave[500])
    again = fit_pulse(time2, wave2, bits, UI, FIRST_LAG, LAGS)
    assert np.allclose(again.p_mv, fit.p_mv)


def test_padded_pulse_lands_on_the_grid(known):
    _, _, _, fit = known
    t, p = padded_pulse(fit.t_s, fit.p_mv, UI)
    assert t.size == 128 * 32
    assert np.all(p[:FIRST_LAG * 32] == 0) and np.all(p[(FIRST_LAG + LAGS) * 32:] == 0)
    assert np.array_equal(p[FIRST_LAG * 32:(FIRST_LAG + LAGS) * 32], fit.p_mv)
    with pytest.raises(ValueError, match="grid"):
        padded_pulse(fit.t_s + 0.3 * UI / 32, fit.p_mv, UI)
    with pytest.raises(ValueError, match="grid"):
        padded_pulse(fit.t_s[::2], fit.p_mv[::2], UI)


# ----------------------------------------------------------------------------
# Deck builders
# ----------------------------------------------------------------------------

def instance(deck, name):
    return next(line.split() for line in deck.splitlines() if line.split() and line.split()[0] == name)


def sources(deck):
    return {line.split()[0].lower(): line for line in deck.splitlines()
            if line[:1].lower() == "v" and len(line.split()) >= 4}


@pytest.mark.parametrize("builder", [lambda: blocks.frontend_deck(VDD), lambda: blocks.tap_deck(VDD),
                                     lambda: blocks.pulse_deck(VDD, 15, prbs_bits(), 1e-9)])
def test_both_summers_hang_on_the_ctle(builder):
    deck = builder()
    for path in ("e", "o"):
        summer = instance(deck, f"xsum_{path}")
        assert summer[1:3] == ["cp", "cn"]
        assert summer[-6:-4] == [f"sp_{path}", f"sn_{path}"]
        for slicer in ("xsad", "xsaa"):
            assert instance(deck, f"{slicer}_{path}")[1:4] == [f"sp_{path}", f"sn_{path}", "clk"]
        for net in (f"sp_{path}", f"sn_{path}"):
            assert f"cw_{net} {net} 0 {{1f * wire_scale}}" in deck
    assert instance(deck, "xctle")[1:5] == ["tp", "tn", "cp", "cn"]
    assert "vclk clk 0 0" in deck
    # nothing holds the summer inputs but the CTLE
    assert not any(re.match(r"v\w* (cp|cn|inp|inn) ", line) for line in deck.splitlines())


def test_tap_deck_takes_the_ctle_common_mode():
    deck = blocks.tap_deck(VDD)
    found = sources(deck)
    assert found["vsrcp"].split()[1:4] == ["srcp", "0", "dc"]
    assert float(found["vsrcp"].split()[4]) == tx.VCM == float(found["vsrcn"].split()[4])
    assert "rsrcp srcp padp 50" in deck and "rsrcn srcn padn 50" in deck
    assert instance(deck, "xterm")[1:5] == ["padp", "padn", "tp", "tn"]
    assert "print ctle_cm" in deck
    # no supply ramp, so the operating points need no settling
    assert "pwl" not in found["vdd"].lower()
    # the even summer's taps move, the odd summer's stay at code 0
    altered = set(re.findall(r"alter (v\w+)", deck))
    assert any(name.startswith("vt1e_") for name in altered)
    assert not any(name.startswith(("vt1o_", "vt2o_")) for name in altered)


def test_settle_deck_takes_the_common_mode_it_is_given():
    deck = blocks.settle_deck(0.665, 0.475)
    found = sources(deck)
    assert found["vinp"].split()[1:] == ["inp", "0", "0.475"]
    assert found["vinn"].split()[1:] == ["inn", "0", "0.475"]
    assert instance(deck, "xsum")[1:3] == ["inp", "inn"]


def test_pulse_deck_is_clockless_from_its_operating_point():
    bits = prbs_bits()
    deck = blocks.pulse_deck(VDD, 9, bits, 12e-9)
    found = sources(deck)
    assert "pwl" not in found["vdd"].lower()
    assert "uic" not in deck.lower()
    assert "xch txp txn padp padn channel" in deck
    assert str(blocks.CHANNEL) in deck
    assert f"tran 2e-12 {12e-9!r} 0 2e-12" in deck
    # code 9 on the CTLE bank
    levels = [found[f"vc_{i}"].split()[3] for i in range(4)]
    assert levels == ["{vdd}", "0", "0", "{vdd}"]
    assert tx.transmitter_lines([int(b) for b in bits], UI, "txp", "txn") in deck + "\n"


def test_pulse_plan_covers_the_flight_and_a_prbs7_period():
    first_lag, bit_count, stop = blocks.pulse_plan()
    from channel import description
    assert first_lag * UI < description.flight_time() < (first_lag + blocks.PULSE_EARLY_UI + 1) * UI
    assert bit_count - blocks.PULSE_LAGS + 1 == 127
    assert stop == pytest.approx((first_lag + bit_count) * UI)


# ----------------------------------------------------------------------------
# Bench functions on synthetic ngspice results
# ----------------------------------------------------------------------------

class FakeRun:
    def __init__(self, write):
        self.write = write
        self.calls = []

    def __call__(self, deck_text, folder, name="bench", timeout_count=None):
        folder = spicelib.prepare_folder(folder)
        self.calls.append((name, deck_text))
        return self.write(deck_text, folder) or ""


def pulse_writer(scale=1.0, noise_mv=0.0):
    """pulse_wave.txt as the pulse deck would write it, for the synthetic pulse moved to the plan's lags."""
    first_lag, bit_count, stop = blocks.pulse_plan()
    bits = prbs_bits(bit_count)
    move = (first_lag - FIRST_LAG) * UI

    def write(deck, folder):
        time = np.arange(0.0, stop + 1e-12, 1e-12)
        wave = np.full(time.size, OFFSET_MV)
        for index, bit in enumerate(bits):
            wave += (2.0 * bit - 1.0) * pulse_mv(time - move - index * UI)
        wave = scale * wave + np.random.default_rng(3).normal(0.0, noise_mv, time.size)
        np.savetxt(folder / "pulse_wave.txt", np.column_stack([time, wave * 1e-3]),
                   header="time v(sp_e,sn_e)", comments="")
        return "Total analysis time (seconds) = 12.5\n"

    return write, move


def test_pulse_response_known_answer(tmp_path, monkeypatch):
    write, move = pulse_writer()
    monkeypatch.setattr(spicelib, "run", FakeRun(write))
    result = blocks.pulse_response(tmp_path, "* h\n", "* c\n", VDD, 15)
    assert result["ctle_code"] == 15
    assert result["analysis_s"] == 12.5
    assert np.max(np.abs(result["p_mv"] - pulse_mv(result["t_s"] - move))) < 0.1
    assert result["offset_mv"] == pytest.approx(OFFSET_MV, abs=0.02)
    assert result["residual_rms_mv"] < 0.05


def test_garbled_pulse_fails_the_bench(tmp_path, monkeypatch):
    write, _ = pulse_writer(noise_mv=20.0)
    monkeypatch.setattr(spicelib, "run", FakeRun(write))
    with pytest.raises(spicelib.SimulationError, match="residual"):
        blocks.pulse_response(tmp_path, "* h\n", "* c\n", VDD, 15)


def test_pulse_deck_without_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(lambda deck, folder: None))
    with pytest.raises((spicelib.SimulationError, OSError)):
        blocks.pulse_response(tmp_path, "* h\n", "* c\n", VDD, 15)


def test_tap_weights_need_the_common_mode(tmp_path, monkeypatch):
    log = "tap1_one = 1e-3\ntap1_zero = 0.187\ntap2_one = 0.05\ntap2_zero = 0.1244\n"
    monkeypatch.setattr(spicelib, "run", FakeRun(lambda deck, folder: log))
    with pytest.raises(spicelib.SimulationError, match="ctle_cm"):
        blocks.tap_weights(tmp_path, "* h\n", "* c\n", VDD)
    monkeypatch.setattr(spicelib, "run", FakeRun(lambda deck, folder: log + "ctle_cm = 0.4941\n"))
    result = blocks.tap_weights(tmp_path, "* h\n", "* c\n", VDD)
    assert result["ctle_cm"] == pytest.approx(0.4941)
    assert result["tap1_lsb_mv"] == pytest.approx(3.0, abs=1e-9)
    assert result["tap2_lsb_mv"] == pytest.approx(1.2, abs=1e-9)


# ----------------------------------------------------------------------------
# The model reads the pulse
# ----------------------------------------------------------------------------

def figures_with_pulse(code=15, scale=0.9):
    figures = json.loads((CASES / "blocks_tt.json").read_text())
    params = check_parameters(figures["params"])
    t, p = small_signal_pulses(figures, params)[code]
    window = slice(30 * 32, 66 * 32)
    figures["pulse"] = {"ctle_code": code, "t_s": [float(v) for v in t[window]],
                        "p_mv": [float(v) for v in scale * p[window]]}
    return figures, t, p


@pytest.fixture(scope="module")
def transient_lane():
    figures, t, p = figures_with_pulse()
    return LaneModel.from_figures(figures), t, p


def test_model_takes_the_transient_pulse_at_its_code(transient_lane):
    model, t, p = transient_lane
    assert model.ctle_code == 15
    assert model.pulse_source == "large-signal transient"
    t_model, p_model = model.pulses[15]
    assert np.allclose(t_model, t)
    assert np.max(p_model) == pytest.approx(0.9 * np.max(p), rel=1e-6)
    assert np.all(np.asarray(p_model)[:30 * 32] == 0)
    # the other codes keep their small-signal pulses
    assert model.sweep[0].code == 15 or any(row.code == 15 for row in model.sweep)
    assert np.max(model.pulses[3][1]) != pytest.approx(0.9 * np.max(model.pulses[3][1]))


def test_pulse_of_another_code_is_refused():
    figures, _, _ = figures_with_pulse()
    figures["pulse"]["ctle_code"] = 3
    with pytest.raises(ValueError, match="sweep chooses 15"):
        LaneModel.from_figures(figures)


@pytest.mark.parametrize("garble", ["nan", "missing", "offgrid", "negative"])
def test_garbled_pulse_in_the_figures_fails(garble):
    figures, _, _ = figures_with_pulse()
    entry = figures["pulse"]
    if garble == "nan":
        entry["p_mv"][40] = float("nan")
    elif garble == "missing":
        del entry["t_s"]
    elif garble == "offgrid":
        entry["t_s"] = [v + 1e-13 for v in entry["t_s"]]
    else:
        entry["p_mv"] = [-v for v in entry["p_mv"]]
    with pytest.raises((KeyError, ValueError)):
        LaneModel.from_figures(figures)
