# ============================================================================
# test_model.py  known-answer tests of the link model
# ============================================================================
import importlib
import json
import sys

import numpy as np
import pytest

from model.adapt import adapt, ctle_sweep, first_settled
from model.codes import decode_dac, decode_tap, encode_dac, encode_tap, trim_code
from model.link import Q_BER, Link, PathEye, isi, worse
from model.params import check_parameters
from model.prbs import period, prbs
from model.pulse import (FrontEnd, PadPulse, Transfer, frequency_grid, pick_sampling_time,
                         sample_cursors, summer_pulse, summer_pulse_for, summer_pulse_from_pad_pulse)
from model.training import read_training, train_link, training_record, write_training

UI = 1 / 12e9

BASE = {
    "tap1_lsb_mv_e": 3.0, "tap1_lsb_mv_o": 3.0, "tap2_lsb_mv_e": 3.0, "tap2_lsb_mv_o": 3.0,
    "data_dac_step_mv_e": 3.0, "data_dac_step_mv_o": 3.0,
    "aux_dac_step_mv_e": 3.0, "aux_dac_step_mv_o": 3.0,
    "data_offset_mv_e": 0.0, "data_offset_mv_o": 0.0,
    "aux_offset_mv_e": 0.0, "aux_offset_mv_o": 0.0,
    "noise_sigma_mv": 0.0,
}
ZERO = dict.fromkeys(("tap1_e", "tap1_o", "tap2_e", "tap2_o", "dac_de", "dac_do", "dac_ae", "dac_ao"), 0)


def made_up_pulse(h, pre=2, samples_per_ui=32, peak_ui=10, span_ui=40):
    """Piecewise-linear pulse through the cursors h[-pre..], zero one UI either side."""
    t = np.arange(span_ui * samples_per_ui) * UI / samples_per_ui
    first = peak_ui - pre - 1
    knots = (first + np.arange(len(h) + 2)) * UI
    values = np.concatenate(([0.0], h, [0.0]))
    return t, np.interp(t, knots, values, left=0, right=0), peak_ui * UI


def triangle_plateau_pulse(samples_per_ui=40):
    """100 mV triangle of half-width 1 UI and a 20 mV plateau 1.45 to 2.55 UI later.

    The worst one at offset d from the peak is 80 - 200 |d| mV, so the eye
    without taps is 160 mV high and 0.8 UI wide.
    """
    t = np.arange(30 * samples_per_ui) * UI / samples_per_ui
    tau = t - 10 * UI
    p = 100 * np.maximum(0, 1 - np.abs(tau) / UI) + 20 * ((tau >= 1.45 * UI) & (tau <= 2.55 * UI))
    return t, p, 10 * UI


def causal_channel(f):
    """Made-up channel: skin and two dielectric poles, 14 dB at 6 GHz, 1 ns of delay."""
    jf = 1j * np.asarray(f, float)
    skin = np.exp(-0.977 * np.sqrt(jf / 6e9))
    dielectric = 1 / (1 + jf / 4.88e9) ** 2
    return 0.5 * skin * dielectric * np.exp(-2j * np.pi * np.asarray(f) * 1e-9)


def made_up_frontend(zeros_hz=(8e9, 4e9, 2.5e9), pole_hz=8e9, gain=0.5):
    f = np.geomspace(1e6, 60e9, 200)
    s = 2j * np.pi * f
    rows = []
    for zero in zeros_hz:
        z, p1, p2 = 2 * np.pi * zero, 2 * np.pi * pole_hz, 2 * np.pi * 25e9
        rows.append(gain * (z / p1) * (1 + s / z) / ((1 + s / p1) * (1 + s / p2)))
    rows = np.array(rows)
    return FrontEnd(f, rows.real, rows.imag)


# ----------------------------------------------------------------------------
# Codes, parameters, PRBS
# ----------------------------------------------------------------------------

def test_register_codes():
    assert encode_tap(13) == 13
    assert encode_tap(-5) == 0b100101
    assert decode_tap(0b100101) == -5
    assert encode_dac(-127) == 255
    assert decode_dac(0b10000011) == -3
    assert trim_code(7.0, 3.0) == -2
    for bad in (32, -32, 1.5):
        with pytest.raises(ValueError):
            encode_tap(bad)
    with pytest.raises(ValueError):
        decode_tap(64)


def test_parameters_missing_or_garbled():
    assert check_parameters(BASE)["launch_mvppd"] == 1000.0
    missing = dict(BASE)
    del missing["tap2_lsb_mv_o"]
    with pytest.raises(KeyError, match="tap2_lsb_mv_o"):
        check_parameters(missing)
    with pytest.raises(KeyError, match="tap3"):
        check_parameters(dict(BASE, tap3_lsb_mv_e=1.0))
    for name, value in (("noise_sigma_mv", float("nan")), ("tap1_lsb_mv_e", "3"),
                        ("aux_dac_step_mv_o", 0.0), ("noise_sigma_mv", -1.0)):
        with pytest.raises(ValueError, match=name):
            check_parameters(dict(BASE, **{name: value}))


def test_prbs7_holds_every_pattern_once_a_period():
    bits = prbs(7, 2 * period(7) + 6)
    assert np.array_equal(bits[:127], bits[127:254])
    words = {tuple(bits[k:k + 7]) for k in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words
    assert bits[:127].sum() == 64


def test_isi_indexing():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    symbols = 2.0 * bits - 1
    # h[-2..2] with only h1 set: each sample carries the previous bit
    h = np.array([0, 0, 0, 1.0, 0])
    assert np.array_equal(isi(bits, h, 2)[1:], symbols[:-1])
    # only h[-1] set: each sample carries the next bit
    h = np.array([0, 1.0, 0, 0, 0])
    assert np.array_equal(isi(bits, h, 2)[:-1], symbols[1:])


# ----------------------------------------------------------------------------
# Pulse
# ----------------------------------------------------------------------------

def flat(gain=1.0, delay_s=0.0):
    f = np.geomspace(1e6, 100e9, 400)
    return f, gain * np.exp(-2j * np.pi * f * delay_s)


def test_summer_pulse_through_single_pole():
    # lossless matched line of 1 ns, flat receiver, 2 GHz transmitter pole:
    # the pad sees half of +-1000 mV through one RC
    grid, _, _ = frequency_grid(UI)
    channel = 0.5 * np.exp(-2j * np.pi * grid * 1e-9)
    t, p = summer_pulse(grid, channel, *flat(), ui_s=UI, tx_pole_hz=2e9)
    tau = 1 / (2 * np.pi * 2e9)
    rel = t - 1e-9
    rise = 500 * (1 - np.exp(-np.clip(rel, 0, UI) / tau))
    expected = np.where(rel < UI, rise, rise * np.exp(-(rel - UI) / tau))
    expected[rel < 0] = 0
    assert p.max() == pytest.approx(500 * (1 - np.exp(-UI / tau)), rel=0.01)
    assert np.max(np.abs(p - expected)) < 5.0
    assert t[np.argmax(p)] == pytest.approx(1e-9 + UI, abs=UI / 16)


def test_pad_pulse_route_matches_transfer_route():
    grid, _, _ = frequency_grid(UI)
    channel = causal_channel(grid)
    t, pad = summer_pulse(grid, channel, *flat(), ui_s=UI, launch_mvppd=1.0)
    rx = flat(0.8, 15e-12)
    _, direct = summer_pulse(grid, channel, *rx, ui_s=UI)
    t2, via_pad = summer_pulse_from_pad_pulse(t, pad, *rx, ui_s=UI)
    assert np.max(np.abs(via_pad[:t.size] - direct)) < 0.01 * direct.max()


def test_inverted_front_end_is_refused():
    grid, _, _ = frequency_grid(UI)
    t, p = summer_pulse(grid, causal_channel(grid), *flat(-0.8), ui_s=UI)
    with pytest.raises(ValueError, match="polarity"):
        pick_sampling_time(t, p, UI)


def test_cursors_of_made_up_pulse():
    h = [0, 5, 100, 40, 15, 5, -3]
    t, p, peak = made_up_pulse(h)
    assert pick_sampling_time(t, p, UI, "peak") == pytest.approx(peak)
    cursors = sample_cursors(t, p, peak, UI, pre=2, post=4)
    assert cursors.h == pytest.approx(h)
    best = pick_sampling_time(t, p, UI, "height")
    assert abs(best - peak) <= 0.5 * UI


def test_front_end_and_channel_data_garbled():
    f = np.geomspace(1e6, 60e9, 50)
    with pytest.raises(ValueError):
        FrontEnd(f, np.ones((2, 50)), np.ones((2, 49)))
    with pytest.raises(ValueError):
        FrontEnd(f[::-1], np.ones(50), np.zeros(50))
    bad = np.ones(50)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        FrontEnd(f, bad, np.zeros(50))
    grid, _, _ = frequency_grid(UI)
    narrow = np.geomspace(1e6, 10e9, 50)
    with pytest.raises(ValueError, match="below"):
        summer_pulse(grid, causal_channel(grid), narrow, np.ones(50), ui_s=UI)
    sparse = np.linspace(0, 100e9, 20)
    with pytest.raises(ValueError, match="unwrap"):
        summer_pulse(sparse, causal_channel(sparse), *flat(), ui_s=UI)
    with pytest.raises(ValueError, match="uniform"):
        summer_pulse_from_pad_pulse(np.geomspace(1e-12, 1e-9, 64), np.ones(64), *flat(), ui_s=UI)


# ----------------------------------------------------------------------------
# Link
# ----------------------------------------------------------------------------

def test_dfe_eye_known_answer():
    # h0 = 100, h1 = 40: with w1 = 40 mV the eye is 2 (100 - 5 - 10 - 5)
    t, p, peak = made_up_pulse([0, 5, 100, 40, 10, -5])
    params = dict(BASE, tap1_lsb_mv_e=4.0, tap1_lsb_mv_o=4.0, tap2_lsb_mv_e=2.0, tap2_lsb_mv_o=2.0)
    with_tap1 = Link(t, p, peak, params, dict(ZERO, tap1_e=10, tap1_o=10)).eye()
    assert with_tap1[0].height_mv == pytest.approx(160)
    assert with_tap1[1].height_mv == pytest.approx(160)
    both_taps = Link(t, p, peak, params, dict(ZERO, tap1_e=10, tap1_o=10, tap2_e=5, tap2_o=5)).eye()
    assert both_taps[0].height_mv == pytest.approx(180)
    no_taps = Link(t, p, peak, params, ZERO).eye()
    assert no_taps[0].height_mv == pytest.approx(80)


def test_each_path_uses_its_own_taps():
    t, p, peak = made_up_pulse([0, 5, 100, 40, 10, -5])
    params = dict(BASE, tap1_lsb_mv_e=4.0, tap1_lsb_mv_o=4.0)
    even, odd = Link(t, p, peak, params, dict(ZERO, tap1_e=10)).eye()
    assert even.height_mv == pytest.approx(160)
    assert odd.height_mv == pytest.approx(80)
    params.update(tap2_lsb_mv_e=2.0, tap2_lsb_mv_o=2.0)
    even, odd = Link(t, p, peak, params, dict(ZERO, tap1_e=10, tap1_o=10, tap2_o=5)).eye()
    assert even.height_mv == pytest.approx(160)
    assert odd.height_mv == pytest.approx(180)
    a = PathEye(160.0, 0.5, 120.0, 0.3)
    b = PathEye(80.0, 0.7, 90.0, 0.4)
    assert worse((a, b)) == (80.0, 0.5, 90.0, 0.3)
    assert worse((b, a)) == (80.0, 0.5, 90.0, 0.3)


def test_eye_width_known_answer():
    t, p, peak = triangle_plateau_pulse()
    even, odd = Link(t, p, peak, BASE, ZERO).eye(noise_sigma_mv=0.0, jitter_rms_s=0.0)
    for eye in (even, odd):
        assert eye.height_mv == pytest.approx(160)
        assert eye.width_ui == pytest.approx(0.8, abs=1e-6)
        assert eye.margin_mv == pytest.approx(160)


def test_margin_with_noise_and_jitter():
    t, p, peak = triangle_plateau_pulse()
    link = Link(t, p, peak, BASE, ZERO)
    # noise alone: every sample moves by Q sigma
    eye = link.eye(noise_sigma_mv=2.0, jitter_rms_s=0.0)[0]
    assert eye.margin_mv == pytest.approx(160 - 2 * Q_BER * 2.0, abs=1e-6)
    assert eye.margin_ui == pytest.approx(2 * (80 - Q_BER * 2.0) / 200, abs=1e-4)
    # 1 ps jitter on a 200 mV/UI edge: 2.4 mV sigma, and the edge moves in by Q sigma_j
    eye = link.eye(noise_sigma_mv=0.0, jitter_rms_s=1e-12)[0]
    assert eye.margin_mv == pytest.approx(160 - 2 * Q_BER * 200 * 1e-12 / UI, abs=1e-3)
    assert eye.margin_ui == pytest.approx(0.8 - 2 * Q_BER * 1e-12 / UI, abs=1e-4)
    assert Q_BER == pytest.approx(7.034, abs=1e-3)


def test_offsets_shift_decisions_not_the_eye():
    t, p, peak = made_up_pulse([0, 5, 100, 40, 10, -5])
    params = dict(BASE, tap1_lsb_mv_e=4.0, tap1_lsb_mv_o=4.0, data_offset_mv_e=30.0)
    codes = dict(ZERO, tap1_e=10, tap1_o=10)
    assert Link(t, p, peak, params, codes).errors() == (0, 508)
    # 30 mV of offset against an 80 mV half eye passes; 90 mV does not
    params["data_offset_mv_e"] = 90.0
    errors, bits = Link(t, p, peak, params, codes).errors()
    assert errors > 0
    # the trim code cancels it
    trimmed = dict(codes, dac_de=trim_code(90.0, 3.0))
    assert Link(t, p, peak, params, trimmed).errors() == (0, 508)


def test_link_thresholds_take_each_kinds_table():
    t, p, peak = made_up_pulse([0, 5, 100, 40, 10, -5])
    params = dict(BASE, tap1_lsb_mv_e=4.0, tap1_lsb_mv_o=4.0, data_offset_mv_e=90.0, aux_offset_mv_o=5.0)
    codes = dict(ZERO, tap1_e=10, tap1_o=10, dac_de=-30, dac_ae=20, dac_ao=-10)
    # code -30 at 3 mV a code cancels the offset, and a table that
    # compresses it to -60 mV leaves 30 mV, within the 80 mV half eye
    data = [(-127, -160.0), (-30, -60.0), (0, 0.0), (127, 160.0)]
    aux = [(-127, -381.0), (-10, -40.0), (0, 0.0), (20, 50.0), (127, 381.0)]
    link = Link(t, p, peak, params, codes, tables={"data": data, "aux": aux})
    assert link.data_threshold == pytest.approx([30.0, 0.0])
    assert link.aux_threshold == pytest.approx([50.0, -35.0])
    assert link.errors() == (0, 508)
    # the auxiliary table leaves the data slicers at code times step
    link = Link(t, p, peak, params, codes, tables={"aux": aux})
    assert link.data_threshold == pytest.approx([0.0, 0.0])
    assert link.aux_threshold == pytest.approx([50.0, -35.0])
    with pytest.raises(KeyError):
        Link(t, p, peak, params, codes, tables={"scan": aux})
    with pytest.raises(ValueError):
        Link(t, p, peak, params, codes, tables={"data": [(-127, -160.0), (0, float("nan"))]})
    with pytest.raises(ValueError):
        Link(t, p, peak, params, codes, tables={"data": [(-20, -60.0), (20, 60.0)]})


def test_codes_beyond_range_are_refused():
    t, p, peak = made_up_pulse([0, 5, 100, 40, 10, -5])
    with pytest.raises(ValueError):
        Link(t, p, peak, BASE, dict(ZERO, tap1_e=32))
    with pytest.raises(KeyError):
        Link(t, p, peak, BASE, {"tap1_e": 3})


# ----------------------------------------------------------------------------
# Adaptation
# ----------------------------------------------------------------------------

def test_settling_rule():
    steady = np.zeros((400, 6), int)
    assert first_settled(steady, 256, 0, 400) is None
    dither = np.tile([[0], [1]], (200, 6))
    assert first_settled(dither, 256, 0, 400) == 255
    wide = np.tile([[0], [1], [2], [3], [2], [1]], (70, 6))[:400]
    assert first_settled(wide, 256, 0, 400) is None
    # one code frozen holds the others back
    dither[:, 4] = 7
    assert first_settled(dither, 256, 0, 400) is None


def test_ss_lms_converges_on_made_up_pulse():
    # h1 = 40 and h0 = 100 mV with 3 mV steps: tap 1 near 13, level near 33
    t, p, peak = made_up_pulse([0, 5, 100, 40, 15, 5, -3])
    params = dict(BASE, noise_sigma_mv=1.0, aux_offset_mv_o=9.0)
    result = adapt(t, p, peak, params, seed=1)
    assert result.status == "converged"
    assert result.word_clocks <= 2000
    codes = result.codes
    for path in "eo":
        assert abs(codes[f"tap1_{path}"] - 40 / 3) <= 1.5
        assert abs(codes[f"tap2_{path}"] - 15 / 3) <= 1.5
    assert abs(codes["dac_ae"] * 3 - 100) <= 6
    # the odd auxiliary offset is trimmed out by the level
    assert abs(codes["dac_ao"] * 3 + 9 - 100) <= 6
    assert codes["dac_ao"] < codes["dac_ae"]


def test_swapped_tap2_ends_at_a_rail():
    t, p, peak = made_up_pulse([0, 5, 100, 40, 15, 5, -3])
    params = dict(BASE, noise_sigma_mv=1.0, tap2_lsb_mv_e=-3.0, tap2_lsb_mv_o=-3.0)
    result = adapt(t, p, peak, params, seed=1)
    assert result.status == "rail"
    assert result.word_clocks is None
    assert max(abs(result.codes["tap2_e"]), abs(result.codes["tap2_o"])) == 31


def test_time_out_is_a_failure():
    t, p, peak = made_up_pulse([0, 5, 100, 40, 15, 5, -3])
    result = adapt(t, p, peak, dict(BASE, noise_sigma_mv=1.0), max_word_clocks=100)
    assert result.status == "timeout"
    assert result.word_clocks is None


# ----------------------------------------------------------------------------
# Training record
# ----------------------------------------------------------------------------

def test_ctle_sweep_skips_codes_beyond_the_tap_range():
    small = made_up_pulse([0, 5, 100, 40, 15, 5, -3])
    large = made_up_pulse([0, 10, 200, 120, 30, 5, -3])
    rows = ctle_sweep({0: small[:2], 1: large[:2]}, BASE)
    assert [row.code for row in rows] == [0, 1]
    assert rows[0].reachable and not rows[1].reachable
    assert rows[1].height_mv > rows[0].height_mv


def test_training_record_round_trip(tmp_path):
    grid, _, _ = frequency_grid(UI)
    params = dict(BASE, noise_sigma_mv=1.0, data_offset_mv_e=4.0, aux_offset_mv_e=6.0)
    training = train_link(Transfer(grid, causal_channel(grid)), made_up_frontend(), params)
    record = training_record(training, params, corner="tt")
    path = write_training(tmp_path / "training.json", record)
    loaded = read_training(path)

    assert loaded["status"] == "converged"
    assert 0 < loaded["adapt_word_clocks"] <= 50000
    assert loaded["ctle_code"] == 0
    registers, codes = loaded["registers"], loaded["codes"]
    assert registers["tap1_e"] == encode_tap(codes["tap1_e"])
    assert registers["dac_ae"] == encode_dac(codes["dac_ae"])
    assert codes["dac_de"] == -1
    h0 = loaded["cursors_mv"]["e"][2]
    assert abs(codes["dac_ae"] * 3 + 6 - h0) <= 6
    eye = loaded["eye"]
    assert eye["height_mv"] == min(eye["height_mv_e"], eye["height_mv_o"])
    assert 0 < eye["margin_1e12_mv"] < eye["height_mv"]
    assert 0 < eye["margin_1e12_ui"] < eye["width_ui"] <= 1
    assert loaded["prbs7_errors"] == 0


def test_failed_or_garbled_record_is_refused(tmp_path):
    path = tmp_path / "training.json"
    path.write_text(json.dumps({"source": "model", "status": "rail", "adapt_word_clocks": None,
                                "registers": None, "codes": None, "sample_time_s": None,
                                "eye": None, "assumptions": {}}))
    with pytest.raises(ValueError, match="rail"):
        read_training(path)
    path.write_text(json.dumps({"source": "model", "status": "converged"}))
    with pytest.raises(ValueError, match="lacks"):
        read_training(path)
    path.write_text("[1, 2")
    with pytest.raises(ValueError):
        read_training(path)


def test_large_signal_pulse_replaces_its_code_after_the_sweep():
    grid, _, _ = frequency_grid(UI)
    channel = Transfer(grid, causal_channel(grid))
    frontend = made_up_frontend()
    params = dict(BASE, noise_sigma_mv=1.0)
    plain = train_link(channel, frontend, params)
    t, p = summer_pulse_for(channel, *frontend.transfer(plain.ctle_code), check_parameters(params))
    # the same pulse at 80%: the level must follow it
    squeezed = 0.8 * p
    replaced = train_link(channel, frontend, params, large_signal=(plain.ctle_code, t, squeezed))
    assert [row.code for row in replaced.sweep] == [row.code for row in plain.sweep]
    assert replaced.ctle_code == plain.ctle_code
    assert np.max(replaced.link.p) == pytest.approx(0.8 * np.max(plain.link.p), rel=1e-9)
    level = replaced.adaptation.codes["dac_ae"] * 3
    assert level == pytest.approx(0.8 * plain.adaptation.codes["dac_ae"] * 3, abs=7)
    with pytest.raises(ValueError, match="no response"):
        train_link(channel, frontend, params, large_signal=(99, t, squeezed))


def test_pad_pulse_channel_trains_like_transfer():
    grid, _, _ = frequency_grid(UI)
    t, pad = summer_pulse(grid, causal_channel(grid), *flat(), ui_s=UI, launch_mvppd=1.0)
    frontend = made_up_frontend(zeros_hz=(8e9,))
    params = dict(BASE, noise_sigma_mv=1.0)
    by_pulse = train_link(PadPulse(t, pad), frontend, params)
    by_transfer = train_link(Transfer(grid, causal_channel(grid)), frontend, params)
    assert by_pulse.adaptation.status == by_transfer.adaptation.status == "converged"
    for name in ("tap1_e", "tap2_e", "dac_ae"):
        assert abs(by_pulse.adaptation.codes[name] - by_transfer.adaptation.codes[name]) <= 1


# ----------------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------------

def test_missing_numba_fails_clearly(monkeypatch):
    monkeypatch.setitem(sys.modules, "numba", None)
    monkeypatch.delitem(sys.modules, "model._numba", raising=False)
    with pytest.raises(ImportError, match="numba"):
        importlib.import_module("model._numba")
