# ============================================================================
# test_lane_measures.py  lane bench measures on synthetic waveforms
# ============================================================================
import numpy as np
import pytest

from benches import blocks, lane, spicelib
from benches.measure import crossings


def test_edges_known_crossings():
    time = np.linspace(0, 1e-9, 10001)
    wave = np.sin(2 * np.pi * 2e9 * time)
    rises = crossings(time, wave, 0.5, rising=True)
    falls = crossings(time, wave, 0.5, rising=False)
    period = 0.5e-9
    assert rises == pytest.approx([period / 12, period * 13 / 12], abs=2e-13)
    assert falls == pytest.approx([period * 5 / 12, period * 17 / 12], abs=2e-13)


def test_edges_level_shifts_crossing():
    time = np.linspace(0, 100e-12, 1001)
    ramp = time / 100e-12
    assert crossings(time, ramp, 0.25) == pytest.approx([25e-12], abs=1e-15)
    assert len(crossings(time, ramp, 0.25, rising=False)) == 0


def test_choose_sel_farthest_edge():
    # decision just after I: IB is farthest
    assert blocks.choose_sel(0.0) == 2
    # decision 46 ps after I: QB (125 ps) is farthest
    assert blocks.choose_sel(46.0) == 3
    # decision at IB: I is farthest, in both directions of the wrap
    assert blocks.choose_sel(83.3) == 0
    assert blocks.choose_sel(83.3 - 166.67) == 0
    # decision at QB: Q is farthest
    assert blocks.choose_sel(125.0) == 1


def test_compare_bits_finds_shift_and_counts_errors():
    rng = np.random.default_rng(7)
    sent = rng.integers(0, 2, 400).astype(np.int8)
    received = np.concatenate([np.zeros(37, np.int8), sent])
    received[37 + 100] ^= 1
    received[37 + 250] ^= 1
    errors, bits, shift = lane.compare_bits(sent, received, settling=64)
    assert shift == 37
    assert errors == 2
    assert bits == 400 - 64


def test_compare_bits_ignores_errors_in_settling():
    rng = np.random.default_rng(8)
    sent = rng.integers(0, 2, 400).astype(np.int8)
    received = sent.copy()
    received[10] ^= 1
    errors, bits, shift = lane.compare_bits(sent, received, settling=64)
    assert (errors, shift) == (0, 0)


def test_compare_bits_short_stream_fails():
    sent = np.ones(400, np.int8)
    with pytest.raises(ValueError):
        lane.compare_bits(sent, np.ones(100, np.int8), settling=64)


def test_aux_offset_wraps_into_half_a_period_either_side():
    period_ps = 1e12 * blocks.PERIOD
    phases = {"ck_minus_ci_ps": {0: 80.0, 1: 90.0, 2: 1.0, 3: period_ps - 5.0}, "clkbuf_delay_ps": 25.0}
    assert lane.aux_offset_ps(phases, 0) == pytest.approx(80.0)
    assert lane.aux_offset_ps(phases, 1) == pytest.approx(90.0 - period_ps)
    assert lane.aux_offset_ps(phases, 2) == pytest.approx(1.0)
    assert lane.aux_offset_ps(phases, 3) == pytest.approx(-5.0)
    with pytest.raises(KeyError):
        lane.aux_offset_ps(phases, 4)


# ----------------------------------------------------------------------------
# Received streams
# ----------------------------------------------------------------------------

VDD = 0.7
WORD_PERIOD = 4 * blocks.PERIOD


def square(time, rises, high_time):
    """0 to VDD levels, high from each rise for high_time, with 10 ps edges."""
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        points_t += [rise - 5e-12, rise + 5e-12, rise + high_time - 5e-12, rise + high_time + 5e-12]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points_t, points_v)


def word_waves(words_e, words_o, errs_e, errs_o):
    """ck1g5 and word outputs, each word presented half a ck1g5 cycle before the rise that reads it."""
    count = len(words_e)
    rises = 0.5e-9 + WORD_PERIOD * np.arange(count)
    time = np.arange(0.0, rises[-1] + WORD_PERIOD, 1e-12)
    waves = {"time": time, "v(ck1g5)": square(time, rises, WORD_PERIOD / 2)}
    changes = rises - WORD_PERIOD / 2
    slot = np.clip(np.searchsorted(changes, time, side="right") - 1, 0, count - 1)
    for name, words in (("worde", words_e), ("wordo", words_o), ("erre", errs_e), ("erro", errs_o)):
        for bit in range(4):
            levels = np.array([VDD if word[bit] else 0.0 for word in words])
            waves[f"v({name}_{bit})"] = levels[slot]
    return waves, rises


def test_received_streams_bit_order():
    words_e = [[1, 0, 0, 0], [0, 0, 1, 1]]
    words_o = [[0, 1, 1, 0], [1, 0, 0, 0]]
    errs_e = [[0, 0, 1, 0], [0, 0, 0, 0]]
    errs_o = [[0, 0, 0, 0], [0, 0, 0, 1]]
    waves, rises = word_waves(words_e, words_o, errs_e, errs_o)
    data, errors, when = lane.received_streams(waves, VDD)
    # e0 o0 e1 o1 e2 o2 e3 o3, bit 0 the oldest
    assert data.tolist() == [1, 0, 0, 1, 0, 1, 0, 0,
                             0, 1, 0, 0, 1, 0, 1, 0]
    assert errors.tolist() == [0, 0, 0, 0, 1, 0, 0, 0,
                               0, 0, 0, 0, 0, 0, 0, 1]
    assert when == pytest.approx(np.repeat(rises, 8), abs=1e-13)


def test_received_streams_missing_word_bit_fails():
    waves, _ = word_waves([[1, 0, 1, 0]], [[0, 1, 0, 1]], [[0] * 4], [[0] * 4])
    del waves["v(wordo_2)"]
    with pytest.raises(spicelib.SimulationError):
        lane.received_streams(waves, VDD)


def test_received_streams_without_ck1g5_fails():
    waves, _ = word_waves([[1, 0, 1, 0]], [[0, 1, 0, 1]], [[0] * 4], [[0] * 4])
    waves["v(ck1g5)"] = np.zeros_like(waves["time"])
    with pytest.raises(spicelib.SimulationError):
        lane.received_streams(waves, VDD)


def test_received_streams_garbled_word_bit_fails():
    waves, _ = word_waves([[1, 0, 1, 0]], [[0, 1, 0, 1]], [[0] * 4], [[0] * 4])
    waves["v(erre_1)"] = waves["v(erre_1)"][:-3]
    with pytest.raises(ValueError):
        lane.received_streams(waves, VDD)


# ----------------------------------------------------------------------------
# Latch delay
# ----------------------------------------------------------------------------

def latch_waves(delays_even, delays_odd):
    """Data clocks and latch outputs, each latch toggling once every two periods after the given delays."""
    period = blocks.PERIOD
    time = np.arange(0.0, 4e-9, 0.5e-12)
    rises = 0.2e-9 + period * np.arange(int(3.8e-9 / period))
    waves = {"time": time,
             "v(xlane.ci)": square(time, rises, period / 2),
             "v(xlane.cib)": square(time, rises + period / 2, period / 2)}
    for name, clock_rises, delays in (("v(xlane.qe,xlane.qeb)", rises, delays_even),
                                      ("v(xlane.qo,xlane.qob)", rises + period / 2, delays_odd)):
        points_t, points_v, level = [0.0], [-0.3], -0.3
        for index, rise in enumerate(clock_rises[::2]):
            crossing = rise + delays[index % len(delays)]
            points_t += [crossing - 4e-12, crossing + 4e-12]
            points_v += [level, -level]
            level = -level
        waves[name] = np.interp(time, points_t, points_v)
    return waves


@pytest.mark.parametrize("even, odd, worst", [
    ([20e-12, 35e-12], [25e-12], 35.0),
    ([35e-12, 20e-12], [25e-12], 35.0),
    ([25e-12], [20e-12, 35e-12], 35.0),
    ([25e-12], [35e-12, 20e-12], 35.0),
    ([18e-12, 22e-12], [21e-12], 22.0),
])
def test_latch_delay_picks_the_slowest_edge(even, odd, worst):
    assert lane.latch_delay_ps(latch_waves(even, odd), VDD, 0.5e-9) == pytest.approx(worst, abs=0.05)


def test_latch_delay_counts_only_after_t_first():
    waves = latch_waves([20e-12], [20e-12])
    # a slow early toggle of the even latch, before t_first
    late = (waves["time"] > 0.2e-9) & (waves["time"] < 0.2e-9 + 60e-12)
    waves["v(xlane.qe,xlane.qeb)"][late] = -0.3
    assert lane.latch_delay_ps(waves, VDD, 0.5e-9) == pytest.approx(20.0, abs=0.05)


def test_latch_that_never_toggles_fails():
    waves = latch_waves([20e-12], [20e-12])
    waves["v(xlane.qo,xlane.qob)"] = np.full_like(waves["time"], 0.3)
    with pytest.raises(spicelib.SimulationError):
        lane.latch_delay_ps(waves, VDD, 0.5e-9)


def test_latch_delay_missing_clock_fails():
    waves = latch_waves([20e-12], [20e-12])
    del waves["v(xlane.cib)"]
    with pytest.raises(spicelib.SimulationError):
        lane.latch_delay_ps(waves, VDD, 0.5e-9)


# ----------------------------------------------------------------------------
# Bias settling
# ----------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    tau = 0.4e-9
    time = np.linspace(0, 20 * tau, 40001)
    wave = 0.45 * (1 - np.exp(-time / tau))
    assert lane.settling_time(time, wave) == pytest.approx(tau * np.log(100), rel=2e-3)
    assert lane.settling_time(time, wave, fraction=0.1) == pytest.approx(tau * np.log(10), rel=2e-3)


def test_settling_time_counts_a_late_overshoot():
    time = np.linspace(0, 10e-9, 10001)
    wave = np.where(time < 1e-9, time / 1e-9, 1.0)
    wave[(time > 3e-9) & (time < 3.5e-9)] = 1.05
    assert lane.settling_time(time, wave) == pytest.approx(3.5e-9, abs=2e-12)


@pytest.mark.parametrize("garble", ["nan", "short", "zero", "unsettled"])
def test_settling_time_garbled_input_fails(garble):
    time = np.linspace(0, 10e-9, 1001)
    wave = 1 - np.exp(-time / 1e-9)
    if garble == "nan":
        wave[5] = np.nan
    elif garble == "short":
        wave = wave[:-1]
    elif garble == "zero":
        wave = np.zeros_like(time)
    else:
        wave = np.where(time < 9.999e-9, 1.0, 1.2)
    with pytest.raises(ValueError):
        lane.settling_time(time, wave)


def test_settling_bound_of_a_settled_wave_is_its_settling_time():
    tau = 0.4e-9
    time = np.linspace(0, 20 * tau, 40001)
    wave = 0.45 * (1 - np.exp(-time / tau))
    assert lane.settling_bound(time, wave) == lane.settling_time(time, wave)


def test_settling_bound_of_a_wave_still_moving_is_the_stop():
    # a drift of 1.5% over the last nanosecond ends within 1% of its mean
    time = np.linspace(0, 10e-9, 10001)
    wave = 1.0 + 0.015 * np.clip((time - 9e-9) / 1e-9, 0.0, None)
    assert lane.settling_time(time, wave) < 9.5e-9
    assert lane.settling_bound(time, wave) == time[-1]
    # a 28.6 ns pole seen for 25 ns, where settling_time finds no band at the end
    time = np.linspace(0, 25e-9, 25001)
    wave = 0.5 * (1 - np.exp(-time / 28.6e-9))
    assert lane.settling_bound(time, wave) == time[-1]


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_settling_bound_garbled_input_fails(garble):
    time = np.linspace(0, 10e-9, 1001)
    wave = 1 - np.exp(-time / 1e-9)
    if garble == "nan":
        wave[5] = np.nan
    else:
        wave = wave[:-1]
    with pytest.raises(ValueError):
        lane.settling_bound(time, wave)


# ----------------------------------------------------------------------------
# Error-bit pairing
# ----------------------------------------------------------------------------

UI = blocks.UI
FIRST_BIT = 1.0e-9
AUX_OFFSET = 3e-12
SHIFT = 10
LEVELS = {"e": 95.0, "o": 55.0}
ONES_MV = (40.0, 75.0, 120.0)


def pairing_case(count=120, seed_name="pairing", offset=AUX_OFFSET):
    """Sent bits, summers held at a known value around each bit's instant, and matching error bits."""
    rng = np.random.default_rng(sum(map(ord, seed_name)))
    sent = rng.integers(0, 2, count).astype(np.int8)
    values = np.where(sent == 1, np.array(ONES_MV)[np.arange(count) % 3], -100.0)
    instants = FIRST_BIT + UI * np.arange(count)
    time = np.arange(0.0, instants[-1] + 2 * UI, 0.5e-12)
    waves = {"time": time}
    for path, slot, clock, summer in lane.AUX_PATHS:
        own = np.arange(count) % 2 == slot
        points_t = np.ravel(np.column_stack([instants[own] - 0.4 * UI, instants[own] + 0.4 * UI]))
        points_v = np.repeat(values[own], 2) * 1e-3
        waves[summer] = np.interp(time, points_t, points_v)
        waves[clock] = square(time, instants[own] + offset, UI)
    errors = np.zeros(SHIFT + count, np.int8)
    for k in range(count):
        level = LEVELS["e" if (k + SHIFT) % 2 == 0 else "o"]
        errors[k + SHIFT] = int(values[k] > level)
    return waves, sent, errors, values


def pair(waves, errors, sent, shift=SHIFT, offset=AUX_OFFSET, levels=LEVELS):
    return lane.pair_error_bits(waves, VDD, errors, sent, shift, FIRST_BIT, offset, levels, settling=24)


def test_pairing_of_a_clean_stream():
    waves, sent, errors, _ = pairing_case()
    assert tuple(pair(waves, errors, sent)) == (0, 0, True)


@pytest.mark.parametrize("offset", [-30e-12, 30e-12])
def test_pairing_follows_the_auxiliary_offset(offset):
    waves, sent, errors, _ = pairing_case(offset=offset)
    assert tuple(pair(waves, errors, sent, offset=offset)) == (0, 0, True)
    with pytest.raises(spicelib.SimulationError):
        pair(waves, errors, sent, offset=-offset)


def test_pairing_counts_one_slip_and_one_disagreement():
    waves, sent, errors, _ = pairing_case()
    zero = SHIFT + int(np.nonzero(sent[30:] == 0)[0][0]) + 30
    errors[zero] = 1
    assert tuple(pair(waves, errors, sent)) == (1, 1, True)


def test_pairing_guard_band():
    waves, sent, errors, values = pairing_case()
    even_one = [k for k in range(40, 120) if sent[k] == 1 and (k + SHIFT) % 2 == 0]
    near, clear = even_one[0], even_one[1]
    for k, above in ((near, 5.0), (clear, 15.0)):
        hold = np.abs(waves["time"] - (FIRST_BIT + k * UI)) < 0.4 * UI
        waves["v(xlane.xeven.sump,xlane.xeven.sumn)"][hold] = (LEVELS["e"] + above) * 1e-3
        errors[k + SHIFT] = 0
    assert tuple(pair(waves, errors, sent)) == (0, 1, True)


def test_pairing_ignores_the_settling_bits():
    waves, sent, errors, _ = pairing_case()
    errors[SHIFT:SHIFT + 24] ^= 1
    assert tuple(pair(waves, errors, sent)) == (0, 0, True)


def test_pairing_level_off_by_a_factor_of_two():
    waves, sent, errors, values = pairing_case()
    doubled = {path: 2 * level for path, level in LEVELS.items()}
    expected = 0
    for k in range(24, len(sent)):
        level = doubled["e" if (k + SHIFT) % 2 == 0 else "o"]
        if abs(values[k] - level) > 10 and (values[k] > level) != bool(errors[k + SHIFT]):
            expected += 1
    assert expected > 10
    assert pair(waves, errors, sent, levels=doubled).err_disagreements == expected


def test_pairing_levels_swapped_between_paths():
    waves, sent, errors, _ = pairing_case()
    swapped = {"e": LEVELS["o"], "o": LEVELS["e"]}
    assert pair(waves, errors, sent, levels=swapped).err_disagreements > 10


def test_pairing_summers_swapped_between_paths():
    waves, sent, errors, _ = pairing_case()
    even, odd = "v(xlane.xeven.sump,xlane.xeven.sumn)", "v(xlane.xodd.sump,xlane.xodd.sumn)"
    waves[even], waves[odd] = waves[odd], waves[even]
    assert pair(waves, errors, sent).err_disagreements > 10


def test_pairing_of_a_stream_slipped_by_one_path_bit():
    waves, sent, errors, _ = pairing_case()
    check = pair(waves, np.roll(errors, 2), sent)
    assert check.err_slips > 5 and check.err_disagreements > 10


def test_pairing_without_error_ones_has_one_value():
    waves, sent, _, _ = pairing_case()
    errors = np.zeros(SHIFT + len(sent), np.int8)
    high = {"e": 500.0, "o": 500.0}
    assert tuple(pair(waves, errors, sent, levels=high)) == (0, 0, False)


@pytest.mark.parametrize("garble", ["odd shift", "offset a UI late", "flat clock", "missing clock",
                                    "missing summer", "error value 2", "short waveform"])
def test_pairing_garbled_input_fails(garble):
    waves, sent, errors, _ = pairing_case()
    shift, offset = SHIFT, AUX_OFFSET
    if garble == "odd shift":
        shift += 1
    elif garble == "offset a UI late":
        offset += UI
    elif garble == "flat clock":
        waves["v(xlane.ckb)"] = np.zeros_like(waves["time"])
    elif garble == "missing clock":
        del waves["v(xlane.ck)"]
    elif garble == "missing summer":
        del waves["v(xlane.xodd.sump,xlane.xodd.sumn)"]
    elif garble == "error value 2":
        errors[60] = 2
    else:
        waves["v(xlane.ck)"] = waves["v(xlane.ck)"][:-10]
    with pytest.raises((ValueError, spicelib.SimulationError)):
        pair(waves, errors, sent, shift=shift, offset=offset)


# ----------------------------------------------------------------------------
# Auxiliary level at the summer output
# ----------------------------------------------------------------------------
# The model's levels (code times step plus slicer offset) are 60 and 75 mV,
# and the die's summers add +35 and -20 mV, which puts the thresholds at the
# 95 and 55 mV of the pairing case.
LEVEL_RECORD = {"codes": {"dac_ae": 20, "dac_ao": 24},
                "parameters": {"aux_dac_step_mv_e": 2.5, "aux_dac_step_mv_o": 3.0,
                               "aux_offset_mv_e": 10.0, "aux_offset_mv_o": 3.0}}
SUMMER_OFFSETS = {"e": 35.0, "o": -20.0}


def test_aux_levels_add_the_summer_offset():
    assert lane.aux_levels_mv(LEVEL_RECORD, SUMMER_OFFSETS) == pytest.approx(LEVELS)


def test_aux_levels_take_the_dac_table():
    # a table compressed beyond code 16, read at its own codes and between them
    table = [[-127, -300.0], [-3, -11.5], [0, 0.0], [5, 16.1], [16, 58.0], [32, 96.0], [127, 250.0]]
    record = dict(LEVEL_RECORD, codes={"dac_ae": 5, "dac_ao": -3})
    levels = lane.aux_levels_mv(record, SUMMER_OFFSETS, table)
    assert levels["e"] == pytest.approx(16.1 + 10.0 + 35.0)
    assert levels["o"] == pytest.approx(-11.5 + 3.0 - 20.0)
    record = dict(LEVEL_RECORD, codes={"dac_ae": 24, "dac_ao": 20})
    levels = lane.aux_levels_mv(record, SUMMER_OFFSETS, table)
    assert levels["e"] == pytest.approx(77.0 + 10.0 + 35.0)
    assert levels["o"] == pytest.approx(67.5 + 3.0 - 20.0)
    with pytest.raises(ValueError):
        lane.aux_levels_mv(record, SUMMER_OFFSETS, [[0, 0.0], [16, 58.0]])


def test_pairing_needs_the_summer_offset_with_its_sign():
    waves, sent, errors, _ = pairing_case()
    right = lane.aux_levels_mv(LEVEL_RECORD, SUMMER_OFFSETS)
    assert tuple(pair(waves, errors, sent, levels=right)) == (0, 0, True)
    left_out = lane.aux_levels_mv(LEVEL_RECORD, {"e": 0.0, "o": 0.0})
    assert pair(waves, errors, sent, levels=left_out).err_disagreements > 3
    reversed_sign = lane.aux_levels_mv(LEVEL_RECORD, {path: -value for path, value in SUMMER_OFFSETS.items()})
    assert pair(waves, errors, sent, levels=reversed_sign).err_disagreements > 10


@pytest.mark.parametrize("garble", ["missing path", "nan offset", "missing code"])
def test_aux_levels_garbled_input_fails(garble):
    record = {"codes": dict(LEVEL_RECORD["codes"]), "parameters": dict(LEVEL_RECORD["parameters"])}
    summer = dict(SUMMER_OFFSETS)
    if garble == "missing path":
        del summer["o"]
    elif garble == "nan offset":
        summer["e"] = float("nan")
    else:
        del record["codes"]["dac_ao"]
    with pytest.raises((KeyError, ValueError)):
        lane.aux_levels_mv(record, summer)


# ----------------------------------------------------------------------------
# Slicer figures of the die and the DAC table
# ----------------------------------------------------------------------------

def die_entry(name, data_mv, aux_mv, summer_mv):
    return {"name": name, "summer_offset_mv": summer_mv, "summer_gain": 0.8,
            "data": {"offset_mv": data_mv, "threshold_mv": data_mv + summer_mv},
            "aux": {"offset_mv": aux_mv, "threshold_mv": aux_mv + summer_mv}}


def test_die_figures_map_seeds_to_paths():
    entries = [die_entry("juniper", 12.8, 47.4, -12.77), die_entry("ibis", -12.4, 22.2, 3.69)]
    tables = {"data": [[-127, -400.0], [127, 400.0]], "aux": [[-127, -380.0], [127, 380.0]]}
    die = lane.die_figures(entries, [48e-12, 50e-12, 52e-12], tables, {"data": 3.5, "aux": 3.6})
    assert die["offsets"] == {"data_e": -12.4, "aux_e": 22.2, "data_o": 12.8, "aux_o": 47.4}
    assert die["summer_offsets"] == {"e": 3.69, "o": -12.77}
    assert die["clk_to_q_ps"] == pytest.approx(50.0)
    assert die["steps"] == {"data": 3.5, "aux": 3.6}
    assert die["tables"] == tables


@pytest.mark.parametrize("garble", ["missing seed", "no delays", "nan summer"])
def test_die_figures_garbled_input_fails(garble):
    entries = [die_entry("ibis", -12.4, 22.2, 3.69), die_entry("juniper", 12.8, 47.4, -12.77)]
    delays = [50e-12]
    if garble == "missing seed":
        entries = entries[:1]
    elif garble == "no delays":
        delays = []
    else:
        entries[1]["summer_offset_mv"] = float("nan")
    with pytest.raises(ValueError):
        lane.die_figures(entries, delays, {}, {"data": 3.5, "aux": 3.6})


def test_die_slicers_build_the_tables_from_every_deck(tmp_path, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    from benches import offset

    # each kind at its own step, 0.5 mV off at code 0
    slope = {"data": 3.0, "aux": 2.5}
    searched = []

    def run_table(folder, header_text, cells_text, vdd, common, path):
        assert common == 0.49
        searched.append(path["name"])
        return {kind: {s["code"]: (slope[kind] * s["code"] + 0.5, 0.6) for s in path["schedule"]}
                for kind in ("data", "aux")}

    def run_slicers(folder, header_text, cells_text, vdd, common, paths, name):
        assert name == "die" and [p["name"] for p in paths] == list(lane.DIE_SEEDS)
        return [die_entry("ibis", -12.4, 22.2, 3.69), die_entry("juniper", 12.8, 47.4, -12.77)], [50e-12]

    monkeypatch.setattr(offset, "common_mode", lambda folder, vdd: (0.49, 0.52, {}))
    monkeypatch.setattr(offset, "run_table", run_table)
    monkeypatch.setattr(offset, "run_slicers", run_slicers)
    with ThreadPoolExecutor(max_workers=2) as pool:
        die = lane.die_slicers(tmp_path, "", "", 0.7, pool=pool)
    assert sorted(searched) == sorted(p["name"] for p in offset.table_paths())
    for kind in ("data", "aux"):
        assert [code for code, _ in die["tables"][kind]] == list(offset.table_codes())
        assert dict(die["tables"][kind]) == pytest.approx({c: slope[kind] * c for c in offset.table_codes()})
    assert die["steps"] == pytest.approx(slope)
    assert die["zeros"] == pytest.approx({"data": 0.5, "aux": 0.5})
    assert die["bracket_mv"] == pytest.approx(0.6)
    assert die["offsets"]["aux_o"] == pytest.approx(47.4)
    record = lane.figures_record({"slicer": {}, "phases": {"ck_minus_ci_ps": {}, "clkbuf_delay_ps": 1.0},
                                  "pulse": {}, "response": {}, "params": {}, "input_cm": 0.5,
                                  "ctle_cm": 0.49, "vdd": 0.7, "die": die})
    assert record["dac_tables_mv"]["aux"][0] == [-127, pytest.approx(-317.5)]


# ----------------------------------------------------------------------------
# Source times of the lane deck
# ----------------------------------------------------------------------------

def pulse_edges(line):
    """Start times of the rising and falling edges of a pulse source over one period."""
    fields = line.split("pulse(")[1].rstrip(")").split()
    delay, rise, fall, width, period = (float(v) for v in fields[2:7])
    return delay % period, (delay + rise + width) % period, period


@pytest.mark.parametrize("delay", [0.0, 13.7e-12, 1 / 3 * 1e-10, 0.1234567891234e-9])
def test_bench_clock_edges_coincide(delay):
    lines = [line for line in blocks.bench_clocks(delay) if line.startswith("vck")]
    edges = {line.split()[0]: pulse_edges(line) for line in lines}
    rise_p, fall_p, period = edges["vckip"]
    rise_n, fall_n, _ = edges["vckin"]
    rise_q, fall_q, _ = edges["vckqp"]
    rise_qb, fall_qb, _ = edges["vckqn"]
    assert period == blocks.PERIOD
    # complementary edges start at the same instant to well under a femtosecond
    for a, b in ((fall_p, rise_n), (rise_p, fall_n % period), (fall_q, rise_qb), (rise_q, fall_qb % period)):
        gap = (a - b + period / 2) % period - period / 2
        assert abs(gap) < 1e-20
    assert (rise_q - rise_p) % period == pytest.approx(period / 4, abs=1e-20)


def test_lane_deck_times_at_full_precision():
    codes = {"ctle_code": 15, "pi_code": 35, "sel_e": 3, "sel_o": 3}
    codes.update(dict.fromkeys(("tap1e", "tap2e", "tap1o", "tap2o", "dacde", "dacae", "dacdo", "dacao"), 1))
    stop = 27.123456789012345e-9
    deck, _ = lane.lane_deck(0.7, codes, [], 1 / 3 * 1e-10, stop, reset_at=300e-12 + 1e-13 / 3)
    assert f"{stop!r}" in deck
    assert f"{300e-12 + 1e-13 / 3 + 20e-12!r}" in deck
    assert "e-09 0 2e-12" in deck or f"{stop!r} 0 {lane.MAX_STEP!r}" in deck
    assert lane.VCM_REF in deck


# ----------------------------------------------------------------------------
# Level distance from the DAC rail
# ----------------------------------------------------------------------------

def margin_record(level_e, level_o, step_e=3.0, step_o=3.0):
    return {"codes": {"dac_ae": level_e, "dac_ao": level_o},
            "parameters": {"aux_dac_step_mv_e": step_e, "aux_dac_step_mv_o": step_o}}


def test_level_rail_margin_takes_the_worse_path():
    # 4 sigma of 16.97 mV at 3 mV a step is 23 codes of trim
    assert lane.level_rail_margin(margin_record(60, -50)) == 127 - 60 - 23
    assert lane.level_rail_margin(margin_record(-50, 60)) == 127 - 60 - 23


def test_level_rail_margin_follows_the_step():
    # half the step doubles the trim codes
    assert lane.level_rail_margin(margin_record(60, 60, 1.5, 3.0)) == 127 - 60 - 46
    assert lane.level_rail_margin(margin_record(60, 60, 3.0, 1.5)) == 127 - 60 - 46


def test_level_rail_margin_rejects_bad_input():
    with pytest.raises(ValueError):
        lane.level_rail_margin(margin_record(60, 60, 0.0, 3.0))
    with pytest.raises(KeyError):
        lane.level_rail_margin({"codes": {"dac_ae": 1}, "parameters": {}})


# ----------------------------------------------------------------------------
# Mismatch parameters of the lane deck
# ----------------------------------------------------------------------------

def test_mismatch_line_names_every_device():
    text = " ".join(lane.mismatch_line({"dvt_data_p_e": 0.012, "dvt_aux_n_o": -0.007}))
    assert "dvt_data_p_e=0.012" in text and "dvt_aux_n_o=-0.007" in text
    assert "dvt_sum_p_e=0 " in text and text.count("=") == 12


def test_mismatch_line_empty_without_mismatch():
    assert lane.mismatch_line(None) == [] and lane.mismatch_line({}) == []


def test_mismatch_line_rejects_bad_input():
    with pytest.raises(KeyError):
        lane.mismatch_line({"dvt_tail_p_e": 0.01})
    with pytest.raises(ValueError):
        lane.mismatch_line({"dvt_sum_p_e": 12.0})
