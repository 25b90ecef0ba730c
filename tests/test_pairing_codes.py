# ============================================================================
# test_pairing_codes.py  auxiliary pairing deck and count at every code
# ============================================================================
import json
import re
from pathlib import Path

import numpy as np
import pytest

from benches import blocks, spicelib

ROOT = Path(__file__).resolve().parent.parent
PERIOD_PS = blocks.PERIOD * 1e12
STEP_PS = PERIOD_PS / 64
VDD = 0.7
DELAY_PS = 56.6


def linear_phases(first_ps=78.2):
    return {code: (first_ps + STEP_PS * code) % PERIOD_PS for code in range(64)}


# ----------------------------------------------------------------------------
# Logic rules
# ----------------------------------------------------------------------------

def test_sel_table_is_the_rtl_case():
    text = (ROOT / "rtl" / "cinra_sel.sv").read_text()
    table = {}
    for octants, sel in re.findall(r"^\s*((?:3'd\d,?\s*)+):\s*sel\s*=\s*2'd(\d);", text, re.M):
        for octant in re.findall(r"3'd(\d)", octants):
            table[int(octant)] = int(sel)
    default = re.search(r"default:\s*sel\s*=\s*2'd(\d);", text)
    assert default and len(table) == 6
    expected = [table.get(octant, int(default.group(1))) for octant in range(8)]
    assert list(blocks.SEL_OF_OCTANT) == expected


def test_shift_bounds_are_the_rtl_ones():
    text = (ROOT / "rtl" / "cinra_pairing.sv").read_text()
    assert re.search(r"late\s*<=\s*arrival\s*>=\s*8'sd56;", text)
    assert re.search(r"early\s*<=\s*arrival\s*<\s*-8'sd8;", text)
    # arrival is the code after pi_align, signed, plus pi_align + aux_phase_offset
    assert blocks.logic_shift(40, 40, 15) == 0
    assert blocks.logic_shift(40, 40, 16) == 1
    assert blocks.logic_shift(63, 0, 0) == 0
    assert blocks.logic_shift(0, 10, 56) == 0
    assert blocks.logic_shift(0, 10, 55) == -1
    # either side of the wrap half a turn from pi_align
    assert blocks.logic_shift(41, 10, 15) == 1
    assert blocks.logic_shift(42, 10, 15) == 0
    assert blocks.logic_shift(42, 10, 13) == -1


def test_offset_and_align_as_the_model_trains_them():
    from model.lane import LaneModel

    figures = json.loads((ROOT / "tests" / "cases" / "blocks_tt.json").read_text())
    model = LaneModel.from_figures(figures)
    phases = {int(code): value for code, value in figures["phases"]["ck_minus_ci_ps"].items()}
    delay = figures["slicer"]["clk_to_q_ps"]["0"]
    plan = blocks.pairing_plan(phases, delay)
    assert plan["aux_phase_offset"] == model.aux_phase_offset
    assert plan["pi_align"] == model.data_phase_code()


def test_logic_sel_is_the_farthest_edge_on_a_linear_table():
    # code 0's decision on a whole code: the octants fall between codes
    first = 52 * STEP_PS - DELAY_PS + 0.5
    plan = blocks.pairing_plan(linear_phases(first), DELAY_PS)
    assert all(entry["sel"] == entry["farthest"] for entry in plan["codes"])
    assert {entry["sel"] for entry in plan["codes"]} == {0, 1, 2, 3}
    # else the logic's rounding moves each boundary by under half a code
    plan = blocks.pairing_plan(linear_phases(), DELAY_PS)
    differ = [entry["decision_ps"] for entry in plan["codes"] if entry["sel"] != entry["farthest"]]
    assert len(differ) == 4
    assert all(abs((d + PERIOD_PS / 16) % (PERIOD_PS / 8) - PERIOD_PS / 16) < STEP_PS / 2 for d in differ)


# ----------------------------------------------------------------------------
# Plan, schedule and stimulus
# ----------------------------------------------------------------------------

def test_plan_orders_codes_by_auxiliary_sample():
    plan = blocks.pairing_plan(linear_phases(), DELAY_PS)
    codes = plan["codes"]
    phases = [entry["phase_ps"] for entry in codes]
    assert sorted(entry["code"] for entry in codes) == list(range(64))
    assert np.diff(phases) == pytest.approx(np.full(63, STEP_PS))
    assert -PERIOD_PS / 2 - STEP_PS < phases[0] < -PERIOD_PS / 2 + STEP_PS
    assert codes[32]["code"] == plan["pi_align"]
    assert abs(codes[32]["phase_ps"]) <= STEP_PS / 2
    assert all(entry["decision_ps"] == pytest.approx(entry["phase_ps"] + DELAY_PS) for entry in codes)
    # early for the first codes, never late at this delay
    shifts = [entry["shift"] for entry in codes]
    assert shifts[0] == -1 and shifts[-1] == 0 and 1 not in shifts


def test_plan_late_codes_at_a_long_delay():
    plan = blocks.pairing_plan(linear_phases(), 82.0)
    shifts = [entry["shift"] for entry in plan["codes"]]
    assert shifts[-1] == 1 and shifts[0] == 0 and -1 not in shifts


@pytest.mark.parametrize("delay", [0.0, -5.0, float("nan")])
def test_plan_refuses_a_bad_delay(delay):
    with pytest.raises(ValueError):
        blocks.pairing_plan(linear_phases(), delay)


def test_plan_refuses_a_garbled_table():
    phases = linear_phases()
    phases[17] = float("nan")
    with pytest.raises(ValueError):
        blocks.pairing_plan(phases, DELAY_PS)
    del phases[17]
    with pytest.raises(KeyError):
        blocks.pairing_plan(phases, DELAY_PS)


def test_schedule_compares_every_code_and_skips_the_word_in_flight():
    plan = blocks.pairing_plan(linear_phases(), DELAY_PS)
    entries, compared = blocks.pairing_schedule(plan)
    assert len(entries) == len(compared) and len(entries) % 4 == 0
    codes = plan["codes"]
    sel = [codes[i]["sel"] for i in entries]
    assert {entries[i] for i in range(len(entries)) if compared[i]} == set(range(64))
    for start in range(4, len(entries), 4):
        if sel[start] != sel[start - 1]:
            assert start % 4 == 0
            assert not any(compared[start - 4:start])
            assert compared[start]
    assert len(set(sel[0:4])) == 1


def test_stimulus_times_and_patterns():
    plan = blocks.pairing_plan(linear_phases(), DELAY_PS)
    stimulus = blocks.pairing_stimulus(plan)
    rises = stimulus["rises"]
    codes = plan["codes"]
    for k in (10, 40, 77):
        entry = codes[stimulus["entry"][k]]
        assert stimulus["aux_e_times"][k] == pytest.approx(rises[k] + (entry["phase_ps"] + DELAY_PS) * 1e-12,
                                                            abs=1e-18)
        assert stimulus["aux_o_times"][k] - stimulus["aux_e_times"][k] == pytest.approx(blocks.PERIOD / 2)
        assert stimulus["data_e_times"][k] == pytest.approx(rises[k] + DELAY_PS * 1e-12, abs=1e-18)
    # alternating auxiliary bits, so a slip by one flips every one
    for path in blocks.PATHS:
        assert np.all(np.diff(stimulus[f"aux_{path}"]) != 0)
    assert np.all(np.diff(stimulus["aux_e_times"]) > blocks.PERIOD - 2 * STEP_PS * 1e-12)
    changes = np.nonzero(np.diff(stimulus["sel"]))[0] + 1
    assert stimulus["sel_times"] == pytest.approx(rises[changes] + blocks.PAIRING_SEL_DELAY, abs=1e-18)


def pwl_points(deck, name):
    match = re.search(rf"^{name} \S+ 0 pwl\(\n((?:\+ .*\n)+)", deck, re.M)
    values = [float(v) for line in match.group(1).splitlines() for v in line[2:].split() if v != ")"]
    return np.array(values[0::2]), np.array(values[1::2])


def test_deck_writes_every_time_at_full_precision():
    plan = blocks.pairing_plan(linear_phases(), DELAY_PS)
    stimulus = blocks.pairing_stimulus(plan)
    deck = blocks.pairing_deck(VDD, stimulus)
    # complementary clocks: ci falls as cib rises
    pulses = {name: [float(v) for v in re.search(rf"^v{name} {name} 0 pulse\(([^)]*)\)", deck, re.M).group(1).split()]
              for name in ("ci", "cib", "cq", "cqb")}
    ci, cib = pulses["ci"], pulses["cib"]
    assert ci[2] + ci[3] + ci[5] == cib[2]
    assert ci[2] + blocks.PAIRING_EDGE / 2 == pytest.approx(stimulus["rises"][0], abs=1e-21)
    assert pulses["cq"][2] - ci[2] == pytest.approx(blocks.PERIOD / 4, abs=1e-21)
    # the auxiliary edges cross at their planned times
    times, levels = pwl_points(deck, "va_e")
    middles = (times[1::2] + times[2::2]) / 2
    planned = stimulus["aux_e_times"][1:][np.diff(stimulus["aux_e"]) != 0]
    assert middles == pytest.approx(planned, abs=1e-21)
    assert set(levels) == {0.0, VDD}


# ----------------------------------------------------------------------------
# Pairing count
# ----------------------------------------------------------------------------

def streams(count=96, lag=2, seed=3):
    """Sent and received streams of one path, early, on time and late as the codes rise.

    The four bits before each change of shift are not compared, and the
    slot that no bit reaches at each change holds a one.
    """
    rng = np.random.default_rng(seed)
    data = rng.integers(0, 2, count)
    aux = np.arange(count) % 2
    shift = np.zeros(count, int)
    shift[:24] = -1
    shift[60:] = 1
    compared = np.zeros(count, bool)
    compared[8:88] = True
    compared[20:24] = False
    compared[56:60] = False
    received_data = data[lag:].copy()
    received_aux = np.ones(count - lag, int)
    for k in range(count):
        slot = k - lag + shift[k]
        if 0 <= slot < received_aux.size:
            received_aux[slot] = aux[k]
    return data, aux, shift, compared, received_data, received_aux


def test_pairing_known_answer():
    data, aux, shift, compared, rdata, raux = streams()
    assert blocks.pairing_errors(data, aux, shift, compared, rdata, raux, 6) == (0, 72, 2)


@pytest.mark.parametrize("lag", [0, 5])
def test_pairing_finds_the_lag_either_side(lag):
    data, aux, shift, compared, rdata, raux = streams(lag=lag)
    assert blocks.pairing_errors(data, aux, shift, compared, rdata, raux, 6) == (0, 72, lag)


@pytest.mark.parametrize("slip", [1, -1])
def test_pairing_counts_a_slip_by_one_bit(slip):
    data, aux, shift, compared, rdata, raux = streams()
    slipped = np.roll(raux, slip)
    assert blocks.pairing_errors(data, aux, shift, compared, rdata, slipped, 6)[0] == 72
    # a slip of the late bits alone, slots 59 to 86
    partial = raux.copy()
    partial[59:87] = slipped[59:87]
    assert blocks.pairing_errors(data, aux, shift, compared, rdata, partial, 6)[0] == 28


def test_pairing_counts_a_wrong_shift_and_a_data_error():
    data, aux, shift, compared, rdata, raux = streams()
    wrong = shift.copy()
    wrong[40:44] = 1
    assert blocks.pairing_errors(data, aux, wrong, compared, rdata, raux, 6)[0] == 4
    rdata[50] ^= 1
    rdata[21 - 2] ^= 1
    assert blocks.pairing_errors(data, aux, shift, compared, rdata, raux, 6)[0] == 1


def test_pairing_refuses_missing_or_garbled_streams():
    data, aux, shift, compared, rdata, raux = streams()
    with pytest.raises(ValueError):
        blocks.pairing_errors(data, aux, shift, compared, rdata[:40], raux[:40], 6)
    with pytest.raises(ValueError):
        blocks.pairing_errors(data, aux, shift, compared, rdata, raux[:-1], 6)
    with pytest.raises(ValueError):
        blocks.pairing_errors(data, aux[:-1], shift, compared, rdata, raux, 6)
    with pytest.raises(ValueError):
        blocks.pairing_errors(data, aux, shift, np.zeros_like(compared), rdata, raux, 6)
    garbled = raux.copy()
    garbled[20] = 2
    with pytest.raises(ValueError):
        blocks.pairing_errors(data, aux, shift, compared, rdata, garbled, 6)
    with pytest.raises(ValueError):
        blocks.pairing_errors(data, aux, shift * 2, compared, rdata, raux, 6)
    noise = np.random.default_rng(9).integers(0, 2, rdata.size)
    with pytest.raises(ValueError, match="no lag"):
        blocks.pairing_errors(data, aux, shift, compared, noise, raux, 6)


# ----------------------------------------------------------------------------
# Whole deck on synthetic waves
# ----------------------------------------------------------------------------

def ideal_waves(stimulus, slip=0, stop=None):
    """ck1g5 and outputs of a deserialiser that pairs as the logic expects, on a 1 ps grid.

    ck1g5 rises 30 ps after rise 4 + 4m of I and falls after rise 6 + 4m,
    and the word of bits 4m to 4m + 3 appears 30 ps after that fall.
    """
    rises = stimulus["rises"]
    stop = stimulus["stop"] if stop is None else stop
    time = np.arange(0.0, stop + 0.5e-12, 1e-12)
    count = rises.size
    ck = np.zeros_like(time)
    for m in range((count - 4) // 4 + 2):
        up = blocks.PAIRING_FIRST_RISE + (4 + 4 * m) * blocks.PERIOD + 30e-12
        ck[(time >= up) & (time < up + 2 * blocks.PERIOD)] = VDD
    waves = {}
    for path in blocks.PATHS:
        err = np.zeros(count, int)
        for k in range(count):
            slot = k + stimulus["shift"][k] + slip
            if 0 <= slot < count:
                err[slot] = stimulus[f"aux_{path}"][k]
        for kind, bits in (("word", stimulus[f"data_{path}"]), ("err", err)):
            for j in range(4):
                wave = np.zeros_like(time)
                for m in range(count // 4):
                    fall = blocks.PAIRING_FIRST_RISE + (6 + 4 * m) * blocks.PERIOD + 30e-12
                    wave[time >= fall + 30e-12] = VDD * bits[4 * m + j]
                waves[f"{kind}_{path}{j}"] = wave
    return time, ck, waves


def fake_run(stimulus, slip=0, stop=None, drop=None):
    def run(deck, folder, name="bench"):
        time, ck, waves = ideal_waves(stimulus, slip, stop)
        names = [n for n in blocks.PAIRING_OUTPUTS if n != drop]
        columns = [time, ck] + [waves[n] for n in names]
        header = "time v(ck1g5) " + " ".join(f"v({n})" for n in names)
        np.savetxt(Path(folder) / "pairing_wave.txt", np.array(columns).T, header=header, comments="")
        return "Total analysis time (seconds) = 61.5\n"
    return run


@pytest.fixture
def pairing_inputs():
    phases = linear_phases()
    return phases, blocks.pairing_stimulus(blocks.pairing_plan(phases, DELAY_PS))


def test_aux_pairing_known_answer(tmp_path, monkeypatch, pairing_inputs):
    phases, stimulus = pairing_inputs
    monkeypatch.setattr(spicelib, "run", fake_run(stimulus))
    result = blocks.aux_pairing(tmp_path, "* h\n", "* c\n", VDD, phases, DELAY_PS)
    compared = int(np.count_nonzero(stimulus["compared"]))
    assert result["errors"] == 0
    assert result["bits"] == 2 * compared
    assert result["codes"] == 64
    assert result["cpu_s"] == 61.5
    assert result["sel_differences"] == 4
    assert (result["early_codes"], result["late_codes"]) == (2, 0)


@pytest.mark.parametrize("slip", [1, -1])
def test_aux_pairing_counts_a_slipped_deserialiser(tmp_path, monkeypatch, pairing_inputs, slip):
    phases, stimulus = pairing_inputs
    monkeypatch.setattr(spicelib, "run", fake_run(stimulus, slip=slip))
    result = blocks.aux_pairing(tmp_path, "* h\n", "* c\n", VDD, phases, DELAY_PS)
    # on a change of shift one bit of a path may read the slot that no bit reaches
    assert result["bits"] - 2 <= result["errors"] <= result["bits"]
    assert result["bits"] > 100


@pytest.mark.parametrize("fault", [{"drop": "err_o2"}, {"stop": 5e-9}])
def test_aux_pairing_missing_output_fails(tmp_path, monkeypatch, pairing_inputs, fault):
    phases, stimulus = pairing_inputs
    monkeypatch.setattr(spicelib, "run", fake_run(stimulus, **fault))
    with pytest.raises(spicelib.SimulationError):
        blocks.aux_pairing(tmp_path, "* h\n", "* c\n", VDD, phases, DELAY_PS)
