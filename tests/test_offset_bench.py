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
    # ten decisions 1, each a rise of the synthetic latch, less the two of the
    # first evaluation, which the operating point decides
    assert len(delays) == 8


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
    assert data == pytest.approx([-14, -11, -8, -7, -6, -5, -4, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6, 7, 8, 11, 14])
    assert aux - 94.0 == pytest.approx([-42, -36, -30, -24, -18, -12, -9, -6, -3, 0,
                                        3, 6, 9, 12, 18, 24, 30, 36, 42])
    # each segment held a cycle ahead, the last level a cycle after
    levels_mv = 0.5e3 * np.asarray(path["levels_v"])
    assert len(levels_mv) == 21 + 19 + 3
    assert levels_mv[0] == pytest.approx(-14.0) and levels_mv[22] == pytest.approx(52.0)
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
    # 90 mV above the offset on this summer is 81.8 mV at 1.1 times the nominal gain
    nominal = 0.5e3 * aux_inputs
    nominal = np.where(nominal > 50.0, 50.0 + (nominal - 50.0) / 2, nominal)
    assert 1.1 * nominal == pytest.approx(90.0 + np.asarray(offset.LEVEL_TARGETS_MV), abs=1e-6)
    assert segment_mv(path, "data", 0.55) == pytest.approx(offset.RESIDUAL_TARGETS_MV)


def test_trim_paths_read_both_slicers_about_zero():
    raw = [{"name": "heron", "summer_gain": 0.5}, {"name": "alder", "summer_gain": 0.6}]
    codes = {"heron": {"data": 7, "aux": 15}, "alder": {"data": 1, "aux": -1}}
    paths = offset.trim_paths(raw, codes)
    assert [p["name"] for p in paths] == ["heron", "alder"]
    assert paths[0]["codes"] == {"data": 7, "aux": 15} and paths[1]["codes"] == {"data": 1, "aux": -1}
    assert paths[0]["dvt"] == offset.draw("heron")
    for path, gain in zip(paths, (0.5, 0.6)):
        whole = (1, len(offset.RESIDUAL_TARGETS_MV) + 1)
        assert path["staircase"] == {"data": whole, "aux": whole} and path["fit"] == whole
        assert segment_mv(path, "aux", gain) == pytest.approx(offset.RESIDUAL_TARGETS_MV)
        assert len(path["levels_v"]) == len(offset.RESIDUAL_TARGETS_MV) + 2


def test_trim_state_residual_from_a_known_deck(tmp_path):
    # data slicer 1.2 mV and auxiliary slicer -5.6 mV above a summer offset of 3 mV
    gain, summer_offset = 0.5, 3.0
    path = offset.trim_paths([{"name": "known", "summer_gain": gain}], {"known": {"data": 2, "aux": 15}})[0]
    stop = synthetic_deck(tmp_path, (1.2 + summer_offset, -5.6 + summer_offset), gain, summer_offset,
                          path["levels_v"])
    results, _ = offset.read_deck(tmp_path, ["v(clk0)"] + offset.path_vectors(0), [path], VDD, stop)
    entry = results[0]
    assert entry["summer_offset_mv"] == pytest.approx(summer_offset, abs=1e-6)
    assert entry["data"]["offset_mv"] == pytest.approx(1.5, abs=1e-6)
    assert entry["aux"]["offset_mv"] == pytest.approx(-5.5, abs=1e-6)
    # beyond the staircase the slicer is named
    stop = synthetic_deck(tmp_path, (1.2, 15.0 + summer_offset), gain, summer_offset, path["levels_v"])
    with pytest.raises(MeasureError, match="known, aux slicer"):
        offset.read_deck(tmp_path, ["v(clk0)"] + offset.path_vectors(0), [path], VDD, stop)


def residual_entry(name, data_mv, aux_mv, data_threshold=0.0):
    return {"name": name, "data": {"offset_mv": data_mv, "threshold_mv": data_threshold},
            "aux": {"offset_mv": aux_mv}}


def test_worst_residual_over_data_and_auxiliary_slicers():
    # the retrim deck's auxiliary slicers sit at their levels and never count
    retrim = [residual_entry("alder", 1.5, 90.0), residual_entry("basalt", -2.5, -60.0)]
    trim = [residual_entry("alder", 7.0, -6.5), residual_entry("basalt", 0.5, 3.5)]
    assert offset.worst_residual(retrim, trim) == (-6.5, "alder", "aux")
    assert offset.worst_residual(retrim[::-1], trim[::-1]) == (-6.5, "alder", "aux")
    # a data slicer worse than every auxiliary one, in both orders
    retrim[1]["data"]["offset_mv"] = 8.5
    assert offset.worst_residual(retrim, trim) == (8.5, "basalt", "data")
    assert offset.worst_residual(retrim[::-1], trim[::-1]) == (8.5, "basalt", "data")
    with pytest.raises(MeasureError):
        offset.worst_residual(retrim, trim[:1])
    with pytest.raises(MeasureError):
        offset.worst_residual([], [])
    trim[0]["aux"]["offset_mv"] = math.nan
    with pytest.raises(MeasureError):
        offset.worst_residual(retrim, trim)


def test_trim_codes_by_seed():
    pairs = [("alder", "basalt"), ("garnet", "heron")]
    trained = [{"trim_codes": {"dac_de": 1, "dac_do": -3, "dac_ae": -1, "dac_ao": 0}},
               {"trim_codes": {"dac_de": 5, "dac_do": 8, "dac_ae": 0, "dac_ao": 15}}]
    codes = offset.trim_codes(pairs, trained)
    assert codes == {"alder": {"data": 1, "aux": -1}, "basalt": {"data": -3, "aux": 0},
                     "garnet": {"data": 5, "aux": 0}, "heron": {"data": 8, "aux": 15}}


@pytest.mark.parametrize("trim", [
    None,
    {"dac_de": 1, "dac_do": -3, "dac_ae": -1},
    {"dac_de": 1, "dac_do": -3, "dac_ae": -1, "dac_ao": 200},
    {"dac_de": 1, "dac_do": -3, "dac_ae": -1, "dac_ao": 2.5},
    {"dac_de": 1, "dac_do": -3, "dac_ae": -1, "dac_ao": "0"},
])
def test_trim_codes_reject_a_missing_or_garbled_result(trim):
    with pytest.raises(MeasureError):
        offset.trim_codes([("alder", "basalt")], [{"status": "ready", "trim_codes": trim}])
    with pytest.raises(MeasureError):
        offset.trim_codes([("alder", "basalt")], [{"status": "ready"}])


def test_aux_to_data_from_the_seeds():
    retrim = [residual_entry("alder", 0.0, 0.0, data_threshold=-3.0),
              residual_entry("basalt", 0.0, 0.0, data_threshold=12.0),
              residual_entry("cinder", 0.0, 0.0, data_threshold=5.0)]
    trim = [residual_entry("alder", 0.0, 0.0, data_threshold=-1.0),
            residual_entry("basalt", 0.0, 0.0, data_threshold=13.0),
            residual_entry("cinder", 0.0, 0.0, data_threshold=0.0)]
    codes = {"alder": {"data": 1, "aux": 24}, "basalt": {"data": -3, "aux": 25}, "cinder": {"data": 7, "aux": 25}}
    trimmed = {"alder": {"data": 1, "aux": 4}, "basalt": {"data": -3, "aux": 5}, "cinder": {"data": 6, "aux": 0}}
    # cinder's data code moved between the states, so it is left out
    shift, count = offset.seed_aux_to_data(retrim, trim, codes, trimmed)
    assert count == 2
    assert shift == pytest.approx((-2.0 / 20 - 1.0 / 20) / 2)
    trimmed["alder"]["data"] = 2
    trimmed["basalt"]["data"] = 0
    assert offset.seed_aux_to_data(retrim, trim, codes, trimmed) == (None, 0)
    with pytest.raises(MeasureError):
        offset.seed_aux_to_data(retrim, trim[:2], codes, trimmed)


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


def test_transfer_path_steps_fine_where_the_levels_lie():
    path = offset.transfer_path(0.5)
    summer_mv = 0.5e3 * np.asarray(path["levels_v"])
    assert path["codes"] == {"data": 0, "aux": 0} and path["staircase"] == {}
    assert set(path["dvt"].values()) == {0.0}
    assert path["fit"] == (1, len(summer_mv) - 1)
    assert len(summer_mv) == offset.TRANSFER_LEVELS + 2
    low, high, _ = offset.TRANSFER_MV
    assert summer_mv[1] == pytest.approx(low) and summer_mv[-2] == pytest.approx(high)
    assert np.all(np.diff(summer_mv[1:-1]) > 0)
    # 2 mV steps over 46 to 100 mV, where the trained levels lie
    fine = summer_mv[(summer_mv >= 46.0) & (summer_mv <= 100.0)]
    assert fine[0] == pytest.approx(46.0) and fine[-1] == pytest.approx(100.0)
    assert np.allclose(np.diff(fine), 2.0)
    with pytest.raises(ValueError):
        offset.transfer_path(0.5, 30)


def test_transfer_deck_reads_the_summer_alone(tmp_path):
    path = offset.transfer_path(0.5)
    stop = synthetic_deck(tmp_path, (500.0, 500.0), 0.5, 1.0, path["levels_v"])
    results, _ = offset.read_deck(tmp_path, ["v(clk0)"] + offset.path_vectors(0), [path], VDD, stop)
    entry = results[0]
    assert "data" not in entry and "aux" not in entry
    assert entry["summer_mv"] == pytest.approx(list(0.5e3 * np.asarray(path["levels_v"][1:-1]) + 1.0))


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
# DAC table
# ----------------------------------------------------------------------------

def test_table_codes_dense_near_zero_and_on_a_grid_over_the_levels():
    codes = offset.table_codes()
    assert list(codes) == sorted(set(codes))
    assert set(range(-4, 5)) <= set(codes)
    assert set(range(-72, 73, 8)) <= set(codes)
    assert codes[0] == -127 and codes[-1] == 127
    assert {-96, 96} <= set(codes)
    assert not {-5, -12, -70, 6, 71, 80, 112} & set(codes)
    assert offset.table_codes((-4, 4), ((127, 64),)) == (-127, -64, -4, -3, -2, -1, 0, 1, 2, 3, 4, 64, 127)
    # the offset bench: the dense span, the level grid and the rails
    assert offset.table_codes(grid=offset.OFFSET_GRID) == (
        -127, *range(-72, -4, 8), *range(-4, 5), *range(8, 73, 8), 127)
    for dense, grid in (((10, -10), ((127, 8),)), ((-20, 70), ((64, 8),)), ((-20, 70), ((127, 0),)),
                        ((-20, 200), ((127, 8),))):
        with pytest.raises(ValueError):
            offset.table_codes(dense, grid)


def test_search_trials_reach_the_resolution():
    for half in (5.0, 23.0, 72.0, 484.5):
        trials = offset.search_trials(half)
        last = (1 - offset.SEARCH_RATIO) * offset.SEARCH_RATIO ** (trials - 2) * half
        assert last <= offset.SEARCH_RESOLUTION_MV < last / offset.SEARCH_RATIO or trials == 2
    assert offset.search_trials(1.0) == 2
    assert offset.search_trials(23.0) == 6
    with pytest.raises(ValueError):
        offset.search_trials(0.0)


def test_schedule_tracks_from_the_first_code():
    segments = offset.search_schedule([8, 9, 17])
    first, second, third = segments
    assert first["first"] == 1 and first["centre_mv"] == pytest.approx(8 * offset.SEARCH_STEP_MV)
    assert first["half_mv"] == pytest.approx(8 * offset.SEARCH_STEP_MV + offset.SEARCH_START_MV)
    # one cycle for the DAC to settle before each later code
    assert second["first"] == first["first"] + first["trials"] + 1
    assert third["first"] == second["first"] + second["trials"] + 1
    assert second["centre_mv"] is None
    assert third["half_mv"] > second["half_mv"] == pytest.approx(offset.SEARCH_TRACK_MV + 2 * offset.SEARCH_STEP_MV)
    assert offset.schedule_cycles(segments) == third["first"] + third["trials"] + 1


def test_runs_cover_every_code_once_and_walk_away_from_zero():
    codes = offset.table_codes()
    runs = offset.table_runs(codes, offset.TABLE_PATHS)
    assert sorted(code for run in runs for code in run) == list(codes)
    for run in runs:
        steps = np.diff(run)
        assert np.all(steps > 0) or np.all(steps < 0)
        assert abs(run[0]) <= abs(run[-1]) or run[0] < 0 < run[-1]
    cycles = [offset.schedule_cycles(offset.search_schedule(run)) for run in runs]
    assert max(cycles) < 1.2 * min(cycles)
    with pytest.raises(ValueError):
        offset.table_runs(codes[:3], 4)


def test_table_paths_search_every_code_once():
    paths = offset.table_paths()
    searched = [segment["code"] for path in paths for segment in path["schedule"]]
    assert sorted(searched) == list(offset.table_codes())
    for path in paths:
        assert path["cycles"] == offset.schedule_cycles(path["schedule"])
        assert set(path["dvt"].values()) == {0.0} and len(path["dvt"]) == 6


def test_table_deck_times_at_full_precision():
    path = offset.table_paths()[0]
    deck, vectors, stop = offset.table_deck(VDD, 0.4941221, path)
    second = path["schedule"][1]
    step_start = offset.edge_time(path["schedule"][0]["first"]) + offset.SEARCH_WINDOW[0]
    change = offset.edge_time(second["first"] - 2) + offset.CODE_CHANGE
    assert f" {step_start:.17g} 0 " in deck
    assert f" {change:.17g} " in deck
    assert vectors == VECTORS
    assert stop == pytest.approx(offset.FIRST_EDGE + (path["cycles"] - 0.5) * offset.PERIOD)
    # each slicer's level in series with the summer output, half on each side, both at one code
    for tag in "da":
        assert f"bsp{tag} ip{tag} sump0 v = " in deck and f"bsn{tag} in{tag} sumn0 v = -(" in deck
        assert f"xsa{tag} ip{tag} in{tag} clk0 sp{tag} sn{tag} code_7" in deck
        assert f"v(q{tag}) - v(qb{tag})" in deck
    assert "dvtp" not in deck


def test_code_sources_change_between_searches():
    segments = offset.search_schedule([-1, 0, 1])
    nets, lines = offset.code_sources(segments, VDD)
    assert nets.split() == [f"code_{bit}" for bit in range(7, -1, -1)]
    levels = {line.split()[0]: [float(v) for v in line.split("pwl(")[1].rstrip(")").split()[1::2]]
              for line in lines}
    # -1, 0, +1 in sign and magnitude: the sign bit falls, bit 0 falls and rises
    assert levels["vcode_7"] == [VDD, VDD, 0.0, 0.0, 0.0]
    assert levels["vcode_0"] == [VDD, VDD, 0.0, 0.0, VDD]
    assert levels["vcode_3"] == [0.0] * 5
    times = [float(v) for v in lines[0].split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[1] == pytest.approx(offset.edge_time(segments[1]["first"] - 2) + offset.CODE_CHANGE)
    assert times[2] - times[1] == pytest.approx(offset.CODE_EDGE)


def sar_levels(threshold, segments, inverted=False):
    """Trial levels and decisions of one slicer's behavioural search, cycle by cycle."""
    level = segments[0]["centre_mv"]
    levels, decisions = {}, {}
    for segment in segments:
        for trial in range(segment["trials"]):
            cycle = segment["first"] + trial
            levels[cycle] = level
            decisions[cycle] = (level > threshold(segment["code"])) != inverted
            if trial < segment["trials"] - 1:
                size = (1 - offset.SEARCH_RATIO) * offset.SEARCH_RATIO ** trial * segment["half_mv"]
                level += -size if decisions[cycle] else size
    return levels, decisions


def synthetic_table_deck(folder, path, thresholds, inverted=False):
    """table.txt of one table path whose slicers part at known levels."""
    cycles = path["cycles"]
    stop = offset.FIRST_EDGE + (cycles - 1) * offset.PERIOD + offset.PERIOD / 2
    time = np.arange(0, stop + 1e-12, 1e-12)
    edges = offset.FIRST_EDGE + np.arange(cycles) * offset.PERIOD
    phase = (time - offset.FIRST_EDGE + offset.PERIOD) % offset.PERIOD
    clock = np.where(phase < offset.PERIOD / 2, VDD, 0.0)
    clock[time < offset.FIRST_EDGE] = 0.0
    columns = [clock]
    for kind in ("data", "aux"):
        levels, decisions = sar_levels(thresholds[kind], path["schedule"], inverted)
        level, latch = np.zeros_like(time), np.zeros_like(time)
        current = path["schedule"][0]["centre_mv"]
        for cycle, edge in enumerate(edges):
            # levels move after each decision, and the latch follows 40 ps after the edge
            current = levels.get(cycle, current)
            level[time >= edge - offset.PERIOD + 110e-12] = current
            if cycle in decisions:
                latch[time >= edge + 40e-12] = VDD if decisions[cycle] else 0.0
        columns += [level * 1e-3, latch]
    np.savetxt(folder / "table.txt", np.column_stack([time] + columns), header="time vectors", comments="")
    return stop


VECTORS = ["v(clk0)", "v(ipd,ind)", "v(qdd)", "v(ipa,ina)", "v(qda)"]


def test_table_deck_known_thresholds(tmp_path):
    path = offset.table_paths()[2]
    # two slicers 2.8 mV apart, compressed far out
    thresholds = {"data": lambda code: 3.1 * code - 0.004 * code * abs(code) + 0.7,
                  "aux": lambda code: 3.1 * code - 0.004 * code * abs(code) - 2.1}
    stop = synthetic_table_deck(tmp_path, path, thresholds)
    found = offset.read_table_deck(tmp_path, VECTORS, path, VDD, stop)
    for kind in ("data", "aux"):
        assert sorted(found[kind]) == sorted(s["code"] for s in path["schedule"])
        for code, (threshold, bracket) in found[kind].items():
            assert threshold == pytest.approx(thresholds[kind](code), abs=offset.SEARCH_RESOLUTION_MV / 2)
            assert 0 < bracket <= offset.SEARCH_RESOLUTION_MV


def test_table_deck_wide_first_search(tmp_path):
    path = offset.table_paths()[0]
    assert path["schedule"][0]["code"] < 0 and path["schedule"][-1]["code"] == -127
    thresholds = {kind: (lambda code: 300.0 * math.tanh(code / 90.0) - 1.3) for kind in ("data", "aux")}
    stop = synthetic_table_deck(tmp_path, path, thresholds)
    found = offset.read_table_deck(tmp_path, VECTORS, path, VDD, stop)
    for code, (threshold, _) in found["aux"].items():
        assert threshold == pytest.approx(thresholds["aux"](code), abs=offset.SEARCH_RESOLUTION_MV / 2)


def test_table_deck_with_swapped_decisions_fails(tmp_path):
    path = offset.table_paths()[2]
    thresholds = {"data": lambda code: 3.1 * code, "aux": lambda code: 3.0 * code}
    stop = synthetic_table_deck(tmp_path, path, thresholds, inverted=True)
    with pytest.raises(MeasureError, match="table_2"):
        offset.read_table_deck(tmp_path, VECTORS, path, VDD, stop)


def test_table_deck_short_or_missing_fails(tmp_path):
    path = offset.table_paths()[2]
    thresholds = {"data": lambda code: 3.1 * code, "aux": lambda code: 3.0 * code}
    with pytest.raises(spicelib.SimulationError):
        offset.read_table_deck(tmp_path, VECTORS, path, VDD, 1e-9)
    stop = synthetic_table_deck(tmp_path, path, thresholds)
    with pytest.raises(spicelib.SimulationError):
        offset.read_table_deck(tmp_path, VECTORS, path, VDD, stop + 1e-9)
    with pytest.raises(spicelib.SimulationError):
        offset.read_table_deck(tmp_path, VECTORS[:-1], path, VDD, stop)


def test_search_threshold_known_answers():
    levels = [0.0, -10.0, -4.5, -7.5, -5.8, -6.7]
    decisions = [1, 0, 1, 0, 1, 0]
    assert offset.search_threshold(levels, decisions) == pytest.approx((-6.25, 0.9))
    # the last trials hold one decision, so an earlier one bounds the other side
    assert offset.search_threshold([0.0, 10.0, 5.5, 8.0, 9.5, 9.9], [0, 1, 0, 0, 0, 0]) == \
        pytest.approx((9.95, 0.1))
    with pytest.raises(MeasureError, match="outside"):
        offset.search_threshold([0.0, 10.0, 15.0, 17.0], [0, 0, 0, 0])
    with pytest.raises(MeasureError, match="contradict"):
        offset.search_threshold([0.0, -10.0, -4.5, -7.5], [0, 1, 0, 1])
    for levels, decisions in (([1.0], [1]), ([0.0, math.nan], [0, 1]), ([0.0, 1.0], [0, 2]),
                              ([0.0, 1.0, 2.0], [0, 1])):
        with pytest.raises(MeasureError):
            offset.search_threshold(levels, decisions)


def table_found(data, aux):
    """Two table decks that share the codes of data and aux between them."""
    codes = sorted(set(data) | set(aux))
    half = len(codes) // 2
    decks = []
    for part in (codes[:half], codes[half:]):
        decks.append({"data": {c: (data[c], 0.5) for c in part if c in data},
                      "aux": {c: (aux[c], 0.5 + abs(c) / 100) for c in part if c in aux}})
    return decks


def test_dac_tables_shift_from_each_kinds_code_zero():
    codes = (-127, -1, 0, 1, 8, 127)
    data = {c: 3.0 * c + 0.8 for c in codes}
    aux = {c: 2.5 * c - 0.4 for c in codes}
    tables, zeros = offset.dac_tables(table_found(data, aux), codes)
    assert zeros == pytest.approx({"data": 0.8, "aux": -0.4})
    assert [c for c, _ in tables["data"]] == list(codes) == [c for c, _ in tables["aux"]]
    assert dict(tables["data"]) == pytest.approx({c: 3.0 * c for c in codes})
    assert dict(tables["aux"]) == pytest.approx({c: 2.5 * c for c in codes})
    assert offset.table_steps({"data": [[16, 48.0], [-16, -52.0]], "aux": [[24, 84.0], [-24, -93.6]]}) == \
        pytest.approx({"data": 3.125, "aux": 3.7})
    with pytest.raises(MeasureError):
        offset.table_steps({"data": [[16, 48.0]], "aux": [[24, 84.0], [-24, -93.6]]})


def test_dac_tables_missing_doubled_or_garbled_fail():
    codes = (-127, 0, 127)
    good = {c: 3.0 * c for c in codes}
    with pytest.raises(MeasureError, match=r"aux table decks miss codes \[-127\]"):
        offset.dac_tables(table_found(good, {0: 0.0, 127: 381.0}), codes)
    with pytest.raises(MeasureError, match="others"):
        offset.dac_tables(table_found(good, {**good, 5: 15.0}), codes)
    doubled = table_found(good, good)
    doubled[0]["aux"][0] = (0.3, 0.5)
    with pytest.raises(MeasureError, match="twice"):
        offset.dac_tables(doubled, codes)
    with pytest.raises(MeasureError, match="finite"):
        offset.dac_tables(table_found(good, {**good, 127: math.nan}), codes)
    with pytest.raises(MeasureError, match="code 0"):
        offset.dac_tables(table_found(good, good), (-127, 127))


def test_worst_bracket_in_both_orders():
    found = table_found({0: 0.0, 8: 24.0}, {0: 0.0, 90: 270.0})
    assert offset.worst_bracket(found) == pytest.approx(1.4)
    assert offset.worst_bracket(found[::-1]) == pytest.approx(1.4)
    with pytest.raises(MeasureError):
        offset.worst_bracket([{"data": {}, "aux": {}}])


def test_table_line_names_both_kinds():
    tables = {"data": [[-1, -3.2], [0, 0.0], [1, 3.3]], "aux": [[-1, -3.0], [0, 0.0], [1, 2.9], [8, 26.0]]}
    assert offset.table_line(tables, (-1, 8)) == "data -1 -3.20; aux -1 -3.00, +8 +26.00"


# ----------------------------------------------------------------------------
# Front-end operating point and deck times
# ----------------------------------------------------------------------------

def test_frontend_nodesets_from_a_printed_point():
    log = "\n".join(["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                     "cp = 4.941395e-01", "n.xbias.n1#di = 1.999822e-08", "code_0 = 0.000000e+00",
                     "xctle.tail = 1.25e-01", "vdd#branch = -1.0e-04", "sp_e = 5.073385e-01"])
    assert offset.frontend_nodesets(log) == [".nodeset v(cp)=0.4941395", ".nodeset v(xctle.tail)=0.125",
                                             ".nodeset v(sp_e)=0.5073385"]
    with pytest.raises(spicelib.SimulationError):
        offset.frontend_nodesets("Doing analysis at TEMP = 25.000000\nno points here")


def test_frontend_deck_solves_from_the_nodesets():
    deck = offset.frontend_deck(VDD, [".nodeset v(cp)=0.49"])
    lines = deck.splitlines()
    assert ".nodeset v(cp)=0.49" in lines
    assert lines.index(".nodeset v(cp)=0.49") < lines.index(".control")
    # every code's ac runs on its own point, with no point solved ahead of them
    control = lines[lines.index(".control"):]
    assert "op" not in control and sum(line.startswith("ac ") for line in control) == 16
    assert "print all" in offset.frontend_op_deck(VDD).splitlines()


def test_deck_seconds(tmp_path):
    (tmp_path / "raw.log").write_text("Total analysis time (seconds) = 31.25 \nother = 2\n")
    assert offset.deck_seconds(tmp_path, "raw") == pytest.approx(31.25)
    (tmp_path / "dac.log").write_text("no timing\n")
    assert offset.deck_seconds(tmp_path, "dac") is None
    assert offset.deck_seconds(tmp_path, "missing") is None
