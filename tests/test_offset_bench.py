# ============================================================================
# test_offset_bench.py  known answers for the offset bench measurements
# ============================================================================
import io
import math
import sys

import numpy as np
import pytest

from benches import offset, spicelib
from benches.measure import crossings
from benches.offset import MeasureError

VDD = 0.7


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def test_seed_draw_repeats():
    first = offset.draw("alder")
    assert first == offset.draw("alder")
    assert list(first) == list(offset.DEVICES)
    assert first != offset.draw("basalt")


def test_seed_names_distinct_and_even():
    assert len(set(offset.SEED_NAMES)) == len(offset.SEED_NAMES) >= 8
    pairs = offset.lanes()
    assert pairs[0] == ("alder", "basalt")
    assert [name for pair in pairs for name in pair] == list(offset.SEED_NAMES)


def test_seed_sigma_over_many_draws():
    values = np.array([v for i in range(600) for v in offset.draw(f"seed{i}").values()])
    assert values.std() == pytest.approx(12e-3, rel=0.05)
    assert abs(values.mean()) < 1e-3


def test_seed_and_lane_input_checks():
    with pytest.raises(ValueError):
        offset.seed_number("")
    with pytest.raises(ValueError):
        offset.seed_number(7)
    with pytest.raises(ValueError):
        offset.lanes(["alder", "basalt", "cinder"])


# ----------------------------------------------------------------------------
# Threshold from readings
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [-12.3, 7.1])
def test_zero_crossing_known_threshold(threshold):
    levels = np.array([-16.0, 16.0, -48.0, 48.0])
    readings = -4.5 * (levels - threshold)
    assert offset.zero_crossing(levels, readings) == pytest.approx(threshold, abs=1e-9)


def test_zero_crossing_extends_when_no_sign_change():
    levels = np.array([-16.0, 16.0, -48.0, 48.0])
    readings = 3.0 * (levels - 60.0)
    assert offset.zero_crossing(levels, readings) == pytest.approx(60.0)


def test_zero_crossing_takes_the_bracketing_pair():
    # bent beyond the bracket, straight inside it
    levels = np.array([-48.0, -16.0, 16.0, 48.0])
    readings = np.array([-200.0, -10.0, 30.0, 90.0])
    assert offset.zero_crossing(levels, readings) == pytest.approx(-16.0 + 32.0 * 10 / 40)


def test_zero_crossing_does_not_scale_with_the_reading():
    levels = np.array([-16.0, 16.0])
    single = offset.zero_crossing(levels, [-8.0, 24.0])
    assert offset.zero_crossing(levels, [-16.0, 48.0]) == pytest.approx(single)
    assert offset.zero_crossing(2 * levels, [-8.0, 24.0]) == pytest.approx(2 * single)


@pytest.mark.parametrize("levels, readings", [
    ([1.0], [2.0]),
    ([1.0, 2.0], [1.0]),
    ([1.0, math.nan], [1.0, -1.0]),
    ([1.0, 1.0], [1.0, -1.0]),
    ([1.0, 2.0], [5.0, 5.0]),
])
def test_zero_crossing_rejects_garbled_input(levels, readings):
    with pytest.raises(MeasureError):
        offset.zero_crossing(levels, readings)


# ----------------------------------------------------------------------------
# Small measurements
# ----------------------------------------------------------------------------

def test_line_fit_known_line():
    inputs = np.array([-30.0, 30.0, -90.0, 90.0])
    gain, intercept = offset.line_fit(inputs, 0.52 * inputs - 3.1)
    assert gain == pytest.approx(0.52)
    assert intercept == pytest.approx(-3.1)
    with pytest.raises(MeasureError):
        offset.line_fit([1.0, 1.0], [2.0, 3.0])
    with pytest.raises(MeasureError):
        offset.line_fit([1.0, 2.0], [2.0, math.inf])


def test_worst_keeps_sign_in_both_orders():
    assert offset.worst([3.0, -7.5, 5.0]) == -7.5
    assert offset.worst([-2.0, 9.0]) == 9.0
    assert offset.worst([9.0, -2.0]) == 9.0
    with pytest.raises(MeasureError):
        offset.worst([])
    with pytest.raises(MeasureError):
        offset.worst([1.0, math.nan])


def test_dac_step():
    assert offset.dac_step(48.3, -47.7, 16) == pytest.approx(3.0)
    assert offset.dac_step(96.0, -96.0, 16) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        offset.dac_step(-48.0, 48.0, 16)
    with pytest.raises(MeasureError):
        offset.dac_step(48.0, -48.0, 0)


def test_sign_magnitude_nets():
    assert offset.sign_magnitude_nets(5) == "0 0 0 0 0 vdd 0 vdd"
    assert offset.sign_magnitude_nets(-1) == "vdd 0 0 0 0 0 0 vdd"
    assert offset.sign_magnitude_nets(127) == "0" + " vdd" * 7
    with pytest.raises(ValueError):
        offset.sign_magnitude_nets(128)


def test_rising_edges_and_clock_to_output():
    time = np.arange(0, 1e-9, 0.5e-12)
    clock = np.where((time % offset.PERIOD) < offset.PERIOD / 2, VDD, 0.0)
    output = np.where(((time - 45e-12) % offset.PERIOD) < offset.PERIOD / 2, VDD, 0.0)
    output[time < 45e-12] = 0.0
    edges = crossings(time, clock, VDD / 2)
    assert np.allclose(np.diff(edges), offset.PERIOD, atol=1e-12)
    delays = offset.clock_to_output(time, clock, output, VDD / 2)
    assert len(delays) == 5
    assert np.allclose(delays, 45e-12, atol=1e-12)
    with pytest.raises(MeasureError):
        crossings(time, clock[:-1], VDD / 2)


def evaluation(time, edge, difference_per_ps, fall_per_ps=0.02):
    """Outputs that fall together from vdd after an edge and part by a fixed rate."""
    after = np.clip((time - edge) * 1e12, 0, None)
    common = np.maximum(VDD - fall_per_ps * after, 0.0)
    difference = difference_per_ps * after
    return common + difference / 2, common - difference / 2


def test_read_slicer_at_the_common_mode_level():
    time = np.arange(0, 100e-12, 0.25e-12)
    outp, outn = evaluation(time, 20e-12, 1e-3)
    level = 0.75 * VDD
    # the common mode reaches the level 8.75 ps after the edge
    assert offset.read_slicer(time, outp, outn, 20e-12, level, 60e-12) == pytest.approx(8.75e-3, rel=1e-3)
    assert offset.read_slicer(time, outn, outp, 20e-12, level, 60e-12) == pytest.approx(-8.75e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        offset.read_slicer(time, outp, outn, 20e-12, 0.1 * VDD, 10e-12)
    with pytest.raises(MeasureError):
        offset.read_slicer(time, outp, outn, 20e-12, level, 0.1e-12)
    with pytest.raises(MeasureError):
        offset.read_slicer(time, outp[:-1], outn, 20e-12, level, 60e-12)


# ----------------------------------------------------------------------------
# A whole deck's waveforms
# ----------------------------------------------------------------------------

def synthetic_deck(folder, thresholds_mv, gain, summer_offset_mv, levels_v):
    """slicers.txt of one path whose slicers part at known summer outputs."""
    cycles = len(levels_v)
    stop = offset.FIRST_EDGE + (cycles - 1) * offset.PERIOD + offset.PERIOD / 2
    time = np.arange(0, stop + 1e-12, 0.25e-12)
    edges = offset.FIRST_EDGE + np.arange(cycles) * offset.PERIOD
    phase = (time - offset.FIRST_EDGE + offset.PERIOD) % offset.PERIOD
    clock = np.where(phase < offset.PERIOD / 2, VDD, 0.0)
    clock[time < offset.FIRST_EDGE] = 0.0
    cycle = np.clip(np.floor((time - offset.FIRST_EDGE + offset.PERIOD / 2) / offset.PERIOD), 0, cycles - 1)
    summer_mv = gain * 1e3 * np.asarray(levels_v)[cycle.astype(int)] + summer_offset_mv
    columns = [clock, summer_mv * 1e-3]
    for threshold in thresholds_mv:
        outp, outn, qd = np.full_like(time, VDD), np.full_like(time, VDD), np.zeros_like(time)
        for index, edge in enumerate(edges):
            window = (time >= edge) & (time < edge + offset.PERIOD / 2)
            y = gain * 1e3 * levels_v[index] + summer_offset_mv
            p, n = evaluation(time[window], edge, -2e-3 * (y - threshold))
            outp[window], outn[window] = p, n
            if y > threshold:
                qd[(time >= edge + 40e-12) & (time < edge + offset.PERIOD)] = VDD
        columns += [outp, outn, qd]
    data = np.column_stack([time] + columns)
    np.savetxt(folder / "slicers.txt", data, header="time vectors", comments="")
    return stop


def test_read_deck_refers_thresholds_to_the_summer(tmp_path):
    levels_mv = offset.RAW_LEVELS_MV
    gain, summer_offset = 0.5, 2.5
    levels_v = [level * 1e-3 / gain for level in levels_mv]
    stop = synthetic_deck(tmp_path, (-14.2, 21.0), gain, summer_offset, levels_v)
    paths = [{"name": "known", "levels_v": levels_v}]
    results, delays = offset.read_deck(tmp_path, ["v(clk0)"] + offset.path_vectors(0), paths, VDD, stop)
    entry = results[0]
    assert entry["summer_gain"] == pytest.approx(gain, rel=1e-6)
    assert entry["summer_offset_mv"] == pytest.approx(summer_offset, abs=1e-6)
    assert entry["data"]["threshold_mv"] == pytest.approx(-14.2, abs=0.05)
    assert entry["data"]["offset_mv"] == pytest.approx(-16.7, abs=0.05)
    assert entry["aux"]["offset_mv"] == pytest.approx(18.5, abs=0.05)
    assert delays and np.allclose(delays, 40e-12, atol=1e-12)


def test_read_deck_rejects_a_short_or_missing_file(tmp_path):
    levels_v = [0.096, -0.096, -0.096, 0.032, 0.032]
    stop = synthetic_deck(tmp_path, (0.0, 0.0), 0.5, 0.0, levels_v)
    vectors = ["v(clk0)"] + offset.path_vectors(0)
    paths = [{"name": "known", "levels_v": levels_v}]
    with pytest.raises((spicelib.SimulationError, MeasureError, OSError)):
        offset.read_deck(tmp_path, vectors, paths, VDD, stop + 1e-9)
    with pytest.raises((spicelib.SimulationError, MeasureError, OSError)):
        offset.read_deck(tmp_path, vectors[:-1], paths, VDD, stop)
    (tmp_path / "slicers.txt").unlink()
    with pytest.raises((spicelib.SimulationError, MeasureError, OSError)):
        offset.read_deck(tmp_path, vectors, paths, VDD, stop)


def test_read_cycles():
    assert offset.read_cycles([0.1, -0.1, -0.1, 0.2, 0.2]) == [2, 4]
    assert offset.read_cycles(offset.RAW_LEVELS_MV) == [2, 4, 6, 8]
    with pytest.raises(MeasureError):
        offset.read_cycles([0.1, -0.1, 0.1, -0.1])
    with pytest.raises(MeasureError):
        offset.read_cycles([0.1, 0.1])


def test_decision_threshold():
    levels = np.arange(-14.0, 15.0, 1.0)
    decisions = (levels > 3.4).astype(int)
    assert offset.decision_threshold(levels, decisions) == pytest.approx(3.5)
    decisions = (levels > -6.6).astype(int)
    assert offset.decision_threshold(levels, decisions) == pytest.approx(-6.5)
    # one chattering decision moves the crossing by one step at most
    chatter = (levels > 3.4).astype(int)
    chatter[18] = 0
    assert abs(offset.decision_threshold(levels, chatter) - 3.5) <= 1.0
    for bad in (np.zeros_like(levels), np.ones_like(levels)):
        with pytest.raises(MeasureError):
            offset.decision_threshold(levels, bad.astype(int))
    with pytest.raises(MeasureError):
        offset.decision_threshold(levels[::-1], decisions)
    with pytest.raises(MeasureError):
        offset.decision_threshold(levels, np.full(levels.size, 2))


def segment_mv(path, kind, gain):
    first, stop = path["staircase"][kind]
    return gain * 1e3 * np.asarray(path["levels_v"])[first:stop]


def test_residual_staircases_around_zero_and_the_level():
    raw = [{"name": "alder", "summer_gain": 0.5, "aux": {"offset_mv": 4.0}}]
    path = offset.residual_paths(raw, {"alder": {"data": 3, "aux": 60}}, {"data": 1.4, "aux": 1.5})[0]
    assert path["level_mv"] == pytest.approx(94.0)
    assert path["fit"] == path["staircase"]["data"]
    data, aux = segment_mv(path, "data", 0.5), segment_mv(path, "aux", 0.5)
    assert data[0] == pytest.approx(-14.0) and data[-1] == pytest.approx(14.0)
    assert aux[0] == pytest.approx(52.0) and aux[-1] == pytest.approx(136.0)
    assert np.allclose(np.diff(data), 1.0) and np.allclose(np.diff(aux), 3.0)
    # 30 cycles for the auxiliary staircase, each segment held a cycle ahead
    levels_mv = 0.5e3 * np.asarray(path["levels_v"])
    assert len(levels_mv) == 61
    assert levels_mv[0] == pytest.approx(-14.0) and levels_mv[30] == pytest.approx(52.0)
    assert levels_mv[-1] == pytest.approx(136.0)


def test_residual_staircase_follows_a_compressed_summer():
    raw = [{"name": "alder", "summer_gain": 0.55, "aux": {"offset_mv": -10.0}}]
    # a nominal summer of gain 0.5 whose output above 50 mV grows at half the rate
    inputs_v = np.arange(20.0, 501.0, 4.0) * 1e-3
    outputs = 0.5e3 * inputs_v
    outputs = np.where(outputs > 50.0, 50.0 + (outputs - 50.0) / 2, outputs)
    path = offset.residual_paths(raw, {"alder": {"data": 0, "aux": 50}}, {"data": 1.0, "aux": 2.0},
                                 (inputs_v, outputs), 0.5)[0]
    first, stop = path["staircase"]["aux"]
    aux_inputs = np.asarray(path["levels_v"])[first:stop]
    # 48 mV above the offset on this summer is 43.6 mV at 1.1 times the nominal gain
    nominal = 0.5e3 * aux_inputs
    nominal = np.where(nominal > 50.0, 50.0 + (nominal - 50.0) / 2, nominal)
    assert 1.1 * nominal == pytest.approx(np.arange(48.0, 132.5, 3.0), abs=1e-6)
    assert np.allclose(segment_mv(path, "data", 0.55), np.arange(-14.0, 14.5, 1.0))


def test_summer_inputs():
    assert offset.summer_inputs([-10.0, 25.0], 0.5) == pytest.approx([-0.02, 0.05])
    transfer = ([0.02, 0.04, 0.06, 0.08], [10.0, 20.0, 25.0, 25.0])
    # below the transfer the straight line of gain, above it the slope of its last rising segment
    assert offset.summer_inputs([4.0, 15.0, 22.5, 30.0], 0.5, transfer) == pytest.approx([0.008, 0.03, 0.05, 0.08])
    levels = offset.summer_inputs(np.arange(0.0, 40.0, 3.0), 0.5, transfer)
    assert np.all(np.diff(levels) > 0)
    with pytest.raises(MeasureError):
        offset.summer_inputs([1.0], 0.0)
    with pytest.raises(MeasureError):
        offset.summer_inputs([1.0], 0.5, ([0.01, 0.02], [3.0]))
    with pytest.raises(MeasureError):
        offset.summer_inputs([1.0], 0.5, ([0.01, 0.02], [3.0, math.nan]))
    with pytest.raises(MeasureError):
        offset.summer_inputs([1.0], 0.5, ([0.01, 0.02], [3.0, 2.0]))


def test_aux_residuals_against_the_trained_levels():
    residual = [{"name": "alder", "aux": {"offset_mv": 96.5}}, {"name": "basalt", "aux": {"offset_mv": 70.0}}]
    paths = [{"name": "alder", "level_mv": 94.0}, {"name": "basalt", "level_mv": 75.5}]
    errors = offset.aux_residuals(residual, paths)
    assert errors == {"alder": pytest.approx(2.5), "basalt": pytest.approx(-5.5)}
    assert offset.worst(errors.values()) == pytest.approx(-5.5)
    assert offset.worst(offset.aux_residuals(residual[::-1], paths[::-1]).values()) == pytest.approx(-5.5)
    with pytest.raises(MeasureError):
        offset.aux_residuals(residual, paths[:1])


def test_step_path_rises_with_both_slicers_coded():
    path = offset.step_paths(0.5)[0]
    summer_mv = 0.5e3 * np.asarray(path["levels_v"])
    assert path["codes"] == {"data": offset.DATA_STEP_CODE, "aux": offset.AUX_STEP_CODE}
    assert set(path["dvt"].values()) == {0.0}
    assert np.all(np.diff(summer_mv[1:-1]) > 0)
    assert path["staircase"] == {"data": (1, len(summer_mv) - 1), "aux": (1, len(summer_mv) - 1)}


def test_aux_code_paths_around_the_step_threshold():
    paths = offset.aux_code_paths(0.5, 57.4)
    assert [p["codes"] for p in paths] == [{"data": offset.DATA_STEP_CODE, "aux": offset.AUX_STEP_CODE},
                                           {"data": offset.DATA_STEP_CODE, "aux": offset.AUX_SECOND_CODE}]
    for path in paths:
        assert set(path["dvt"].values()) == {0.0} and list(path["staircase"]) == ["data"]
        levels = segment_mv(path, "data", 0.5)
        assert levels[0] == pytest.approx(42.0) and levels[-1] == pytest.approx(72.0)
        assert np.allclose(np.diff(levels), 1.0)


def test_aux_to_data():
    # section 4.5 of the notes: 57.4 mV at auxiliary code 20, 53.9 mV at 40
    assert offset.aux_to_data(57.4, 53.9, 20, 40) == pytest.approx(-0.175)
    assert offset.aux_to_data(53.9, 57.4, 40, 20) == pytest.approx(-0.175)
    assert offset.aux_to_data(71.0, 78.0, 20, 30) == pytest.approx(0.7)
    with pytest.raises(MeasureError):
        offset.aux_to_data(57.4, 53.9, 20, 20)
    with pytest.raises(MeasureError):
        offset.aux_to_data(57.4, math.nan, 20, 40)


def test_staircase_cycles():
    assert list(offset.staircase_cycles((1, 4), 5)) == [1, 2, 3]
    for bad in ((0, 4), (2, 2), (1, 5), (1.0, 3)):
        with pytest.raises(ValueError):
            offset.staircase_cycles(bad, 5)


def test_read_deck_staircase_decisions(tmp_path):
    levels_mv = np.concatenate(([-14.0], np.arange(-14.0, 14.5, 1.0), [14.0]))
    gain, summer_offset = 0.5, 2.0
    levels_v = [level * 1e-3 / gain for level in levels_mv]
    stop = synthetic_deck(tmp_path, (-3.3, 9.6), gain, summer_offset, levels_v)
    whole = (1, len(levels_v) - 1)
    paths = [{"name": "known", "levels_v": levels_v, "staircase": {"data": whole, "aux": whole}, "fit": whole}]
    results, _ = offset.read_deck(tmp_path, ["v(clk0)"] + offset.path_vectors(0), paths, VDD, stop)
    entry = results[0]
    assert entry["summer_offset_mv"] == pytest.approx(summer_offset, abs=1e-6)
    assert entry["data"]["threshold_mv"] == pytest.approx(-3.3, abs=0.5)
    assert entry["data"]["offset_mv"] == pytest.approx(-5.3, abs=0.5)
    assert entry["aux"]["offset_mv"] == pytest.approx(7.6, abs=0.5)


def test_read_deck_two_segments(tmp_path):
    # data around zero, then the auxiliary slicer around its level
    gain, summer_offset = 0.5, -1.5
    raw = [{"name": "known", "summer_gain": gain, "aux": {"offset_mv": 2.0}}]
    path = offset.residual_paths(raw, {"known": {"data": 0, "aux": 40}}, {"data": 1.0, "aux": 2.0})[0]
    stop = synthetic_deck(tmp_path, (4.2 + summer_offset, 86.6 + summer_offset), gain, summer_offset,
                          path["levels_v"])
    results, _ = offset.read_deck(tmp_path, ["v(clk0)"] + offset.path_vectors(0), [path], VDD, stop)
    entry = results[0]
    # the offset comes from the data segment alone
    assert entry["summer_offset_mv"] == pytest.approx(summer_offset, abs=1e-6)
    assert entry["data"]["offset_mv"] == pytest.approx(4.2, abs=0.5)
    assert entry["aux"]["offset_mv"] == pytest.approx(86.6, abs=1.5)
    errors = offset.aux_residuals(results, [path])
    assert errors["known"] == pytest.approx(86.6 - 82.0, abs=1.5)
    # a level beyond the auxiliary staircase is refused, with the seed named
    stop = synthetic_deck(tmp_path, (4.2, 130.0), gain, summer_offset, path["levels_v"])
    with pytest.raises(MeasureError, match="known, aux slicer"):
        offset.read_deck(tmp_path, ["v(clk0)"] + offset.path_vectors(0), [path], VDD, stop)


def test_report_keeps_its_stream(capsys):
    stream = io.StringIO()
    saved = sys.stdout
    sys.stdout = sys.stderr
    try:
        offset.report("residual_offset_mv", 6.53369, "limit 8 mV", stream=stream)
    finally:
        sys.stdout = saved
    assert stream.getvalue() == "residual_offset_mv = 6.53369   (limit 8 mV)\n"
    assert "residual_offset_mv" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# DAC table from the single-bit paths
# ----------------------------------------------------------------------------

def bit_entries(shifts):
    entries = []
    for data_code, aux_code in offset.BIT_PATHS:
        entries.append({"name": f"bits_{data_code}_{aux_code}",
                        "data": {"threshold_mv": shifts[data_code]},
                        "aux": {"threshold_mv": shifts[aux_code]}})
    return entries


def test_bit_table_in_the_models_order():
    shifts = {1: 0.1, 2: 0.2, 4: 7.0, 8: 26.0, -1: -0.3, -2: -0.4, -4: -7.3, -8: -27.5}
    assert offset.dac_bits_table(bit_entries(shifts)) == [0.1, 0.2, 7.0, 26.0, -0.3, -0.4, -7.3, -27.5]


def test_bit_table_rejects_a_swapped_or_missing_path():
    shifts = {1: 0.1, 2: 0.2, 4: 7.0, 8: 26.0, -1: -0.3, -2: -0.4, -4: -7.3, -8: -27.5}
    entries = bit_entries(shifts)
    with pytest.raises(offset.MeasureError):
        offset.dac_bits_table(entries[::-1])
    with pytest.raises(offset.MeasureError):
        offset.dac_bits_table(entries[:3])
    entries[0]["aux"]["threshold_mv"] = float("nan")
    with pytest.raises(offset.MeasureError):
        offset.dac_bits_table(entries)


def test_bit_paths_rise_over_their_codes_side():
    paths = offset.bit_paths(0.5)
    assert [tuple(p["codes"].values()) for p in paths] == list(offset.BIT_PATHS)
    for path in paths:
        levels = np.asarray(path["levels_v"]) * 0.5e3
        assert np.all(np.diff(levels[1:-1]) > 0)
        sign = 1 if path["codes"]["data"] > 0 else -1
        # the staircase reaches 48 mV on the code's own side and 12 mV on the other
        assert max(sign * levels) == pytest.approx(48.0)
        assert min(sign * levels) == pytest.approx(-12.0)
