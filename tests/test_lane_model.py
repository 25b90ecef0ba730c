# ============================================================================
# test_lane_model.py  known-answer tests of the lane object
# ============================================================================
import json
import math
from pathlib import Path

import numpy as np
import pytest

from channel.description import UI_S
from model.codes import encode_dac, encode_tap
from model.lane import ISOLATION_DB, PORTS, LaneModel

UI = UI_S
PERIOD_PS = 2 * UI * 1e12
CODE_PS = PERIOD_PS / 64
CASES = Path(__file__).parent / "cases"

BASE = {
    "tap1_lsb_mv_e": 4.0, "tap1_lsb_mv_o": 4.0, "tap2_lsb_mv_e": 4.0, "tap2_lsb_mv_o": 4.0,
    "data_dac_step_mv_e": 3.0, "data_dac_step_mv_o": 3.0,
    "aux_dac_step_mv_e": 3.0, "aux_dac_step_mv_o": 3.0,
    "data_offset_mv_e": 0.0, "data_offset_mv_o": 0.0,
    "aux_offset_mv_e": 0.0, "aux_offset_mv_o": 0.0,
    "noise_sigma_mv": 0.0,
}
LINEAR_PHASES = [code * CODE_PS for code in range(64)]


def cursor_pulse(h, pre=2, samples_per_ui=32, peak_ui=12, span_ui=48):
    """Piecewise-linear pulse through the cursors h[-pre..], zero one UI either side."""
    t = np.arange(span_ui * samples_per_ui) * UI / samples_per_ui
    knots = (peak_ui - pre - 1 + np.arange(len(h) + 2)) * UI
    values = np.concatenate(([0.0], h, [0.0]))
    return t, np.interp(t, knots, values, left=0, right=0), peak_ui * UI


def lane(h=(0, 0, 100.0), params=None, phases=LINEAR_PHASES, aux_delay_ps=30.0, **options):
    t, p, peak = cursor_pulse(np.asarray(h, float))
    return LaneModel({0: (t, p)}, dict(BASE, **(params or {})), phases, aux_delay_ps,
                     ctle_code=0, sample_time_s=peak, **options)


def ports(**values):
    result = dict.fromkeys(PORTS, 0)
    result.update(sel_e=3, sel_o=3)
    for name, value in values.items():
        if name.startswith("tap"):
            value = encode_tap(value)
        elif name.startswith("dac"):
            value = encode_dac(value)
        result[name] = value
    return result


def run(model, setting, cycles):
    """Serial data and error bits of cycles step calls."""
    data = np.zeros(8 * cycles, np.uint8)
    errors = np.zeros(8 * cycles, np.uint8)
    for cycle in range(cycles):
        words = model.step(setting)
        for i in range(4):
            for path, (word, err) in enumerate((("word_e", "err_e"), ("word_o", "err_o"))):
                data[8 * cycle + 2 * i + path] = (words[word] >> i) & 1
                errors[8 * cycle + 2 * i + path] = (words[err] >> i) & 1
    return data, errors


def density(bits, path):
    return bits[path::2].mean()


# ----------------------------------------------------------------------------
# Data and error words
# ----------------------------------------------------------------------------

def test_main_cursor_only_gives_the_sent_bits():
    model = lane()
    data, errors = run(model, ports(), 200)
    sent = model.sent_bits(1600)
    assert np.array_equal(data, sent)
    assert np.array_equal(errors, sent)
    assert 0.4 < sent.mean() < 0.6


def test_error_slicer_level_against_the_main_cursor():
    # a level above h0 leaves every error bit 0, one below it follows the data
    model = lane()
    _, errors = run(model, ports(dac_ae=34, dac_ao=34), 50)
    assert not errors[16:].any()
    model = lane()
    data, errors = run(model, ports(dac_ae=32, dac_ao=-32), 50)
    assert np.array_equal(errors[16:], data[16:])


def test_tap1_cancels_a_dominant_first_post_cursor():
    h = (0, 0, 100.0, 120.0)
    model = lane(h)
    data, errors = run(model, ports(tap1_e=30, tap1_o=30), 500)
    assert np.array_equal(data, model.sent_bits(4000))
    # the auxiliary slicers get the same feedback
    assert np.array_equal(errors[8:], data[8:])

    model = lane(h)
    data, _ = run(model, ports(), 500)
    assert np.count_nonzero(data != model.sent_bits(4000)) > 400


def test_tap_with_reversed_polarity_adds_instead():
    h = (0, 0, 100.0, 120.0)
    model = lane(h, params={"tap1_lsb_mv_e": -4.0, "tap1_lsb_mv_o": -4.0})
    data, _ = run(model, ports(tap1_e=30, tap1_o=30), 200)
    assert np.count_nonzero(data != model.sent_bits(1600)) > 200
    model = lane(h, params={"tap1_lsb_mv_e": -4.0, "tap1_lsb_mv_o": -4.0})
    data, _ = run(model, ports(tap1_e=-30, tap1_o=-30), 200)
    assert np.array_equal(data, model.sent_bits(1600))


@pytest.mark.parametrize("lsb_e, lsb_o", [(2.0, 4.0), (4.0, 2.0)])
def test_taps_per_path(lsb_e, lsb_o):
    # h1 = h2 = 60 mV against h0 = 50 mV, and each path has its own LSB
    h = (0, 0, 50.0, 60.0, 60.0)
    lsb = {"tap1_lsb_mv_e": lsb_e, "tap1_lsb_mv_o": lsb_o, "tap2_lsb_mv_e": lsb_e, "tap2_lsb_mv_o": lsb_o}
    right = {"tap1_e": int(60 / lsb_e), "tap1_o": int(60 / lsb_o),
             "tap2_e": int(60 / lsb_e), "tap2_o": int(60 / lsb_o)}
    model = lane(h, params=lsb)
    data, _ = run(model, ports(**right), 300)
    assert np.array_equal(data, model.sent_bits(2400))
    # a code taken from the other path is off by a factor of 2
    for tap in ("tap1", "tap2"):
        for path, other in (("e", "o"), ("o", "e")):
            model = lane(h, params=lsb)
            data, _ = run(model, ports(**dict(right, **{f"{tap}_{path}": right[f"{tap}_{other}"]})), 300)
            wrong = data != model.sent_bits(2400)
            if lsb[f"{tap}_lsb_mv_{path}"] > lsb[f"{tap}_lsb_mv_{other}"]:
                assert wrong.sum() > 100, (tap, path)
            else:
                assert not wrong.any(), (tap, path)


def test_tap2_takes_the_same_paths_previous_bit():
    h = (0, 0, 100.0, 0.0, 120.0)
    model = lane(h)
    data, _ = run(model, ports(tap2_e=30, tap2_o=30), 300)
    assert np.array_equal(data, model.sent_bits(2400))
    model = lane(h)
    data, _ = run(model, ports(tap1_e=30, tap1_o=30), 300)
    assert np.count_nonzero(data != model.sent_bits(2400)) > 200


def test_codes_take_effect_one_call_later():
    model = lane()
    run(model, ports(), 4)
    data, _ = run(model, ports(dac_de=40, dac_do=40), 3)
    sent = model.sent_bits(8, start=32)
    assert np.array_equal(data[:8], sent)
    assert not data[8:].any()


def test_history_and_noise_carry_over_between_calls():
    first = lane(params={"noise_sigma_mv": 40.0}, seed=3)
    second = lane(params={"noise_sigma_mv": 40.0}, seed=3)
    other = lane(params={"noise_sigma_mv": 40.0}, seed=4)
    a, _ = run(first, ports(), 300)
    b, _ = run(second, ports(), 300)
    c, _ = run(other, ports(), 300)
    assert np.array_equal(a, b)
    assert not np.array_equal(a, c)
    # sigma 40 mV against 100 mV: Q = 2.5, about 0.6% errors
    errors = np.count_nonzero(a != first.sent_bits(2400))
    assert 3 <= errors <= 40


# ----------------------------------------------------------------------------
# Slicer offsets, trim and cal_en
# ----------------------------------------------------------------------------

def trim_crossing(model, name, path):
    """Code whose ones density lies nearest one half, with cal_en set."""
    best = None
    for code in range(-12, 13):
        data, errors = run(model, ports(cal_en=1, **{name: code}), 33)
        bits = data[8:] if name.startswith("dac_d") else errors[8:]
        distance = abs(density(bits, path) - 0.5)
        if best is None or distance < best[0]:
            best = (distance, code)
    return best[1]


@pytest.mark.parametrize("slicer, name, path", [("data_e", "dac_de", 0), ("data_o", "dac_do", 1),
                                                ("aux_e", "dac_ae", 0), ("aux_o", "dac_ao", 1)])
def test_offset_moves_the_trim_crossing_by_offset_over_step(slicer, name, path):
    # steps of 3 mV on the even slicers and 2 mV on the odd ones
    params = {"noise_sigma_mv": 2.0, "data_dac_step_mv_o": 2.0, "aux_dac_step_mv_o": 2.0}
    model = lane(params=params)
    assert trim_crossing(model, name, path) == 0
    model = lane(params=params)
    model.set_offsets(**{slicer: 12.0})
    assert trim_crossing(model, name, path) == (-4, -6)[path]
    model = lane(params=params)
    model.set_offsets(**{slicer: -20.0})
    assert trim_crossing(model, name, path) == (7, 10)[path]


def test_dac_table_moves_the_trim_crossing():
    # +12 mV on data_e: with steps of 3 mV the crossing is code -4. A table
    # of 2.4 mV a code on the negative side puts code -5 at 12 - 12 mV, and
    # the crossing moves there, while the auxiliary slicers keep the step.
    params = {"noise_sigma_mv": 2.0}
    table = [(code, 2.4 * code) for code in (-127, -20, -5, -4, -3, 0)] + [(127, 3.0 * 127)]
    model = lane(params=params)
    model.set_offsets(data_e=12.0)
    model.set_dac_table("data", table)
    assert model.data_level_mv(-5, "e") == pytest.approx(0.0)
    assert model.data_level_mv(-4, "e") == pytest.approx(2.4)
    assert model.data_level_mv(-10, "e") == pytest.approx(-12.0)
    assert model.data_level_mv(40, "e") == pytest.approx(12.0 + 120.0)
    assert model.level_mv(-3, "e") == pytest.approx(-9.0 + model.aux_offset[0])
    assert trim_crossing(model, "dac_de", 0) == -5
    model.set_dac_table("data", None)
    assert trim_crossing(model, "dac_de", 0) == -4


def test_dac_table_must_reach_both_rails():
    model = lane()
    with pytest.raises(ValueError, match="rails"):
        model.set_dac_table("aux", [(-20, -60.0), (0, 0.0), (70, 210.0)])
    with pytest.raises(ValueError):
        model.set_dac_table("aux", [(-127, -381.0), (127, float("nan"))])
    with pytest.raises(ValueError):
        model.set_dac_table("scan", [(-127, -381.0), (127, 381.0)])
    assert model.dac_tables == {"data": None, "aux": None}
    # the names of the single-bit table reach the same tables
    model.set_dac_bits("aux", [(-127, -381.0), (127, 381.0)])
    assert model.dac_bits is model.dac_tables
    assert model.level_mv(10, "e") == pytest.approx(30.0 + model.aux_offset[0])


def test_figures_give_each_kind_its_table():
    figures = json.loads((CASES / "blocks_tt.json").read_text())
    figures.pop("dac_bits_mv", None)
    data = [[-127, -500.0], [0, 0.0], [127, 500.0]]
    aux = [[-127, -254.0], [0, 0.0], [64, 100.0], [127, 254.0]]
    figures["dac_tables_mv"] = {"data": data, "aux": aux}
    model = LaneModel.from_figures(figures)
    model.set_offsets(data_e=0.0, data_o=0.0, aux_e=0.0, aux_o=0.0)
    assert model.data_level_mv(10, "o") == pytest.approx(500.0 * 10 / 127)
    assert model.level_mv(32, "e") == pytest.approx(50.0)
    assert model.level_mv(-127, "o") == pytest.approx(-254.0)


def test_offset_on_one_slicer_leaves_the_others():
    for loaded, other in (("data_e", "data_o"), ("data_o", "data_e")):
        model = lane(params={"noise_sigma_mv": 2.0})
        model.set_offsets(**{loaded: 12.0})
        crossings = {name: trim_crossing(model, f"dac_d{name[-1]}", "eo".index(name[-1]))
                     for name in (loaded, other)}
        assert crossings == {loaded: -4, other: 0}


def test_cal_en_isolates_the_input():
    noisy = {"noise_sigma_mv": 2.0}
    model = lane(params=noisy)
    data, _ = run(model, ports(), 100)
    assert np.array_equal(data, model.sent_bits(800))
    model = lane(params=noisy)
    data, _ = run(model, ports(cal_en=1), 400)
    agreement = np.mean(data[8:] == model.sent_bits(3200)[8:])
    assert 0.45 < agreement < 0.55

    # -20 dB leaves 10 mV: a threshold at 6 mV still follows the bits, one at 15 mV never
    model = lane(isolation_db=-20.0)
    data, _ = run(model, ports(cal_en=1, dac_de=2, dac_do=2), 50)
    assert np.array_equal(data[8:], model.sent_bits(400)[8:])
    model = lane(isolation_db=-20.0)
    data, _ = run(model, ports(cal_en=1, dac_de=5, dac_do=5), 50)
    assert not data[8:].any()


def test_default_isolation_is_the_frontend_figure():
    assert ISOLATION_DB < -60
    assert lane().isolation == pytest.approx(10 ** (ISOLATION_DB / 20))


def test_level_mv_per_path():
    model = lane(params={"aux_dac_step_mv_e": 3.0, "aux_dac_step_mv_o": 2.5,
                         "aux_offset_mv_e": 1.0, "aux_offset_mv_o": -4.0})
    assert model.level_mv(10, "e") == pytest.approx(31.0)
    assert model.level_mv(10, "o") == pytest.approx(21.0)
    assert model.level_mv(-127, "o") == pytest.approx(-321.5)
    model.set_offsets(aux_o=6.0)
    assert model.level_mv(10, "o") == pytest.approx(31.0)
    assert model.level_mv(10, "e") == pytest.approx(31.0)


# ----------------------------------------------------------------------------
# Auxiliary phase, sel and the error stream
# ----------------------------------------------------------------------------

def interface_sel(t):
    if t >= 56 or t < 8:
        return 2
    if t < 24:
        return 3
    if t < 40:
        return 0
    return 1


def interface_shift(pi_code, pi_align, aux_phase_offset):
    r = (pi_code - pi_align + 32) % 64 - 32
    a = r + (aux_phase_offset + pi_align) % 64
    return 1 if a >= 56 else (-1 if a < -8 else 0)


def test_aux_phase_offset_known_answers():
    assert lane(phases=[20.0] + LINEAR_PHASES[1:], aux_delay_ps=30.0).aux_phase_offset == 19
    assert lane(phases=[150.0] + LINEAR_PHASES[1:], aux_delay_ps=40.0).aux_phase_offset == 9
    assert lane(phases=[0.0] + LINEAR_PHASES[1:], aux_delay_ps=1.3).aux_phase_offset == 0


@pytest.mark.parametrize("skew_codes, delay_ps", [(0, 30.0), (5, 40.0), (20, 55.0), (60, 25.0)])
def test_landing_matches_the_logic_shift_rule(skew_codes, delay_ps):
    # phase table linear from a skew; aligned code is where ck meets ci again
    phases = [((code + skew_codes) % 64 + 0.3) * CODE_PS for code in range(64)]
    model = lane(phases=phases, aux_delay_ps=delay_ps)
    pi_align = (-skew_codes) % 64
    for pi_code in range(64):
        t = (pi_code + model.aux_phase_offset) % 64
        landing = model.landing(pi_code, interface_sel(t))
        assert landing == interface_shift(pi_code, pi_align, model.aux_phase_offset), pi_code


@pytest.mark.parametrize("pi_code, neighbour", [(16, 1), (48, -1)])
def test_aux_samples_half_a_ui_late_or_early(pi_code, neighbour):
    # the triangle pulse half a UI off its peak weighs bit k and its neighbour by 50 mV
    # each, so a 9 mV level gives b[k] and b[k + neighbour]
    model = lane()
    run(model, ports(pi_code=pi_code, dac_ae=3, dac_ao=3), 100)
    aux = model.aux_decisions()
    sent = model.sent_bits(802)
    k = np.arange(8, 792)
    assert np.array_equal(aux[k], sent[k] & sent[k + neighbour])


def test_right_sel_pairs_errors_and_wrong_sel_slips_them():
    # aux decision 100 ps after the data edge: sel 0 (one period) keeps it in its slot
    model = lane(aux_delay_ps=100.0)
    assert interface_sel((0 + model.aux_phase_offset) % 64) == 0
    data, errors = run(model, ports(sel_e=0, sel_o=0), 100)
    assert np.array_equal(errors[16:], data[16:])

    # sel 2 (half a period) captures it before the decision, one path bit later
    model = lane(aux_delay_ps=100.0)
    data, errors = run(model, ports(sel_e=2, sel_o=0), 100)
    assert np.array_equal(errors[16::2], data[14:-2:2])
    assert np.mean(errors[16::2] == data[16::2]) < 0.75
    assert np.array_equal(errors[17::2], data[17::2])


def test_sel_change_leaves_an_empty_slot_holding_the_last_error_bit():
    model = lane(aux_delay_ps=100.0)
    _, first = run(model, ports(sel_e=0, sel_o=0), 10)
    _, later = run(model, ports(sel_e=2, sel_o=0), 10)
    errors = np.concatenate((first, later))
    data = model.decided_bits()
    # codes from call 10 act on bits 88 on: slot 88 gets no decision, bit 88 lands in slot 90
    assert np.array_equal(errors[:88], data[:88])
    assert errors[88] == errors[86] == data[86]
    assert np.array_equal(errors[90::2], data[88:-2:2])
    assert np.array_equal(errors[1::2], data[1::2])


def test_early_aux_phase_lands_a_path_bit_early():
    # aux sampling 0.35 UI before the data edge, deciding 5 ps later: c = -1
    early_ps = 0.35 * UI * 1e12
    phases = [(code * CODE_PS + PERIOD_PS - early_ps) % PERIOD_PS for code in range(64)]
    model = lane(phases=phases, aux_delay_ps=5.0)
    sel = interface_sel(model.aux_phase_offset)
    assert sel == 1 and model.landing(0, sel) == -1
    data, errors = run(model, ports(sel_e=sel, sel_o=sel), 100)
    # the triangle pulse there weighs bit k by 65 mV and bit k-1 by 35 mV, so the decisions agree
    assert np.array_equal(errors[16:-2], data[18:])


# ----------------------------------------------------------------------------
# Patterns and sent bits
# ----------------------------------------------------------------------------

def follows(bits, long_lag, short_lag):
    bits = np.asarray(bits, int)
    return np.array_equal(bits[long_lag:], bits[:-long_lag] ^ bits[long_lag - short_lag:-short_lag])


def test_patterns_and_switching():
    model = lane()
    assert follows(model.sent_bits(500), 7, 6)
    data, _ = run(model, ports(), 20)
    first = model.set_pattern("prbs31")
    assert 160 <= first <= 176
    more, _ = run(model, ports(), 200)
    assert np.array_equal(np.concatenate((data, more)), model.sent_bits(1760))
    assert follows(model.sent_bits(1000, start=first), 31, 28)
    assert not follows(model.sent_bits(1000, start=first), 7, 6)

    model = lane(pattern="prbs31")
    assert follows(model.sent_bits(2000), 31, 28)


def test_long_run_crosses_chunks():
    model = lane(params={"noise_sigma_mv": 5.0})
    data, _ = run(model, ports(), 20_000)
    assert np.array_equal(data, model.sent_bits(160_000))
    assert np.array_equal(model.decided_bits(), data)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change, error", [
    ({"pi_code": 64}, ValueError), ({"ctle_code": 16}, ValueError), ({"tap1_e": 64}, ValueError),
    ({"dac_ao": 256}, ValueError), ({"sel_o": 4}, ValueError), ({"cal_en": 2}, ValueError),
    ({"tap2_o": -1}, ValueError), ({"pi_code": 1.0}, TypeError), ({"cal_en": True}, TypeError),
    ({"dac_de": "3"}, TypeError), ({"tap1e": 0}, KeyError), ({"ctle_code": 1}, ValueError),
])
def test_garbled_ports_fail(change, error):
    model = lane()
    model.step(ports())
    with pytest.raises(error):
        model.step(dict(ports(), **change))


def test_missing_port_fails():
    model = lane()
    setting = ports()
    del setting["sel_e"]
    with pytest.raises(KeyError, match="sel_e"):
        model.step(setting)
    with pytest.raises(TypeError):
        model.step(list(ports().items()))


def test_garbled_calls_fail():
    model = lane()
    with pytest.raises(ValueError):
        model.set_pattern("prbs15")
    with pytest.raises(ValueError):
        model.level_mv(128, "e")
    with pytest.raises(ValueError):
        model.level_mv(1, "x")
    with pytest.raises(TypeError):
        model.set_offsets(data_e="5")
    with pytest.raises(ValueError):
        model.set_offsets(aux_o=math.nan)
    with pytest.raises(ValueError):
        lane(phases=LINEAR_PHASES[:63])
    with pytest.raises(KeyError):
        lane(params={"tap9_lsb_mv_e": 1.0})


def figures_case():
    return json.loads((CASES / "blocks_tt.json").read_text())


@pytest.mark.parametrize("path", [("response",), ("params",), ("slicer", "clk_to_q_ps"),
                                  ("phases", "ck_minus_ci_ps", "17"), ("response", "3", "im"),
                                  ("params", "tap1_lsb_mv_e")])
def test_garbled_figures_fail(path):
    figures = figures_case()
    node = figures
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises((KeyError, ValueError)):
        LaneModel.from_figures(figures)


def test_figures_with_bad_values_fail():
    figures = figures_case()
    figures["phases"]["ck_minus_ci_ps"]["5"] = "late"
    with pytest.raises(TypeError):
        LaneModel.from_figures(figures)
    figures = figures_case()
    figures["slicer"]["clk_to_q_ps"]["0"] = -3.0
    with pytest.raises(ValueError):
        LaneModel.from_figures(figures)
    with pytest.raises(FileNotFoundError):
        LaneModel.from_figures(CASES / "nonexistent.json")


# ----------------------------------------------------------------------------
# Lane from the tt blocks figures
# ----------------------------------------------------------------------------

# codes of h1 (11.5 mV), h2 (-2.8 mV) and h0 (82.9 mV) of these figures over
# the tap step (2.87 mV) and the auxiliary DAC table, with no slicer offset
TT_TRAINED = {"tap1_e": 7, "tap1_o": 8, "tap2_e": -5, "tap2_o": -5,
              "dac_de": 0, "dac_do": 0, "dac_ae": 30, "dac_ao": 30}


@pytest.fixture(scope="module")
def tt_lane():
    return LaneModel.from_figures(CASES / "blocks_tt.json")


def test_tt_choices(tt_lane):
    assert tt_lane.ctle_code == 15
    assert tt_lane.sample_time_s == pytest.approx(3.015625e-9, abs=1e-14)
    # (78.2 ps at code 0 + 58.4 ps clock to output) / 2.604 ps = 52.5
    assert tt_lane.aux_phase_offset == 52
    assert tt_lane.data_phase_code() == 33
    assert tt_lane.figures_source.startswith("make logic-figures")


def test_tt_trained_codes_give_clean_words(tt_lane):
    model = LaneModel.from_figures(CASES / "blocks_tt.json", seed=2)
    pi_code = model.data_phase_code()
    sel = interface_sel((pi_code + model.aux_phase_offset) % 64)
    setting = ports(ctle_code=model.ctle_code, pi_code=pi_code, sel_e=sel, sel_o=sel, **TT_TRAINED)
    data, errors = run(model, setting, 1000)
    assert np.array_equal(data, model.sent_bits(8000))
    # level at about h0: error bits split on bits decided 1, stay 0 on zeros
    ones = data[8:] == 1
    assert 0.2 < errors[8:][ones].mean() < 0.8
    assert not errors[8:][~ones].any()

    # level 18 codes lower (34.6 mV, inside the eye): every error bit equals its data bit
    lowered = dict(TT_TRAINED, dac_ae=12, dac_ao=12)
    data, errors = run(model, ports(ctle_code=model.ctle_code, pi_code=pi_code, sel_e=sel, sel_o=sel,
                                    **lowered), 200)
    assert np.array_equal(errors[8:], data[8:])


def test_tt_without_taps_or_ctle(tt_lane):
    model = LaneModel.from_figures(CASES / "blocks_tt.json", seed=2)
    pi_code = model.data_phase_code()
    base = dict(ctle_code=15, pi_code=pi_code, sel_e=3, sel_o=3)
    data, _ = run(model, ports(**base, **dict(TT_TRAINED, tap1_e=0, tap1_o=0, tap2_e=0, tap2_o=0)), 500)
    assert np.array_equal(data, model.sent_bits(4000))
    # CTLE code 0 (h0 43 mV, h1 33 mV, h2 13 mV) with the code-15 taps closes the eye
    data, _ = run(model, ports(**dict(base, ctle_code=0), **TT_TRAINED), 500)
    assert np.count_nonzero(data[8:] != model.sent_bits(8000)[4008:]) > 100
