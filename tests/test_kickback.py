# ============================================================================
# test_kickback.py  kickback bench measures on known waveforms
# ============================================================================
import re

import numpy as np
import pytest

from benches import kickback
from benches.measure import MeasureError

VDD = 0.7
PERIOD = kickback.PERIOD
STEP = 0.25e-12


def clock_wave(time, first_edge=50e-12):
    """Clock with 10 ps edges, rising through vdd/2 at first_edge + k PERIOD."""
    phase = (time - first_edge + 5e-12) % PERIOD
    rise = np.clip(phase / 10e-12, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / 10e-12, 0, 1)
    return VDD * (rise - fall) * (time >= first_edge - 5e-12)


def strongarm_outputs(time, edges, ones, fall_time=20e-12):
    """outp and outn: at vdd while reset, the winner falling linearly to 0 over fall_time."""
    outp = np.full_like(time, VDD)
    outn = np.full_like(time, VDD)
    for edge, one in zip(edges, ones):
        active = (time >= edge) & (time < edge + PERIOD / 2)
        level = VDD * np.clip(1 - (time - edge) / fall_time, 0, 1)
        (outp if one else outn)[active] = level[active]
    return outp, outn


def bump(time, at, height, width=4e-12):
    """Triangle of a height centred at a time."""
    return height * np.clip(1 - np.abs(time - at) / width, 0, None)


# ----------------------------------------------------------------------------
# Edges and windows
# ----------------------------------------------------------------------------

def test_rising_edges_at_the_half_supply_crossing():
    time = np.arange(0, 4 * PERIOD, STEP)
    edges = kickback.rising_edges(time, clock_wave(time), VDD)
    assert edges == pytest.approx(50e-12 + PERIOD * np.arange(edges.size), abs=1e-15)
    assert edges.size == 4


def test_rising_edges_refuse_a_bad_supply_or_garbled_wave():
    time = np.arange(0, 2 * PERIOD, STEP)
    with pytest.raises(MeasureError):
        kickback.rising_edges(time, clock_wave(time), 0.0)
    wave = clock_wave(time)
    wave[10] = np.nan
    with pytest.raises(MeasureError):
        kickback.rising_edges(time, wave, VDD)
    with pytest.raises(MeasureError):
        kickback.rising_edges(time, clock_wave(time)[:-1], VDD)


def test_integration_ends_when_the_faster_output_drops_a_tenth_of_the_supply():
    time = np.arange(0, 3 * PERIOD, STEP)
    edges = np.array([50e-12, 50e-12 + PERIOD])
    # the winner falls to 0 in 20 ps, so it is 0.1 vdd down 2 ps after the edge
    for ones in ([True, False], [False, True]):
        outp, outn = strongarm_outputs(time, edges, ones)
        ends = kickback.integration_ends(time, edges, outp, outn, VDD)
        assert ends == pytest.approx(edges + 2e-12, abs=1e-15)


def test_integration_ends_fail_when_the_strongarm_never_decides():
    time = np.arange(0, 2 * PERIOD, STEP)
    flat = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        kickback.integration_ends(time, [50e-12], flat, flat, VDD)
    garbled = flat.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        kickback.integration_ends(time, [50e-12], garbled, flat, VDD)
    with pytest.raises(MeasureError):
        kickback.integration_ends(time, [50e-12], flat[:-1], flat, VDD)


def test_code_windows_skip_the_first_edge_and_count_the_rest():
    edges = 10e-12 + PERIOD * np.arange(7)
    starts = [0.0, 3 * PERIOD]
    read = kickback.code_windows([5, 6], starts, 3, edges[:6])
    assert read[5] == pytest.approx(edges[1:3])
    assert read[6] == pytest.approx(edges[4:6])


def test_code_windows_fail_on_a_missing_edge():
    edges = 10e-12 + PERIOD * np.array([0, 1, 2, 3, 5])
    with pytest.raises(MeasureError):
        kickback.code_windows([5, 6], [0.0, 3 * PERIOD], 3, edges)
    with pytest.raises(MeasureError):
        kickback.code_windows([5], [0.0, 3 * PERIOD], 3, edges)


# ----------------------------------------------------------------------------
# Kick
# ----------------------------------------------------------------------------

def test_kick_at_the_edge_is_the_difference_there():
    time = np.arange(0, 400e-12, STEP)
    reference = 0.01 * np.sin(time / 30e-12)
    kicked = reference + bump(time, 100e-12, -3e-3)
    values = kickback.kick_at_edges(time, kicked, reference, [100e-12, 102e-12, 300e-12])
    assert values == pytest.approx([3e-3, 1.5e-3, 0.0], abs=1e-9)
    # the order of the copies does not change the size
    swapped = kickback.kick_at_edges(time, reference, kicked, [100e-12, 102e-12, 300e-12])
    assert swapped == pytest.approx(values, abs=1e-12)


def test_kick_over_the_window_takes_its_largest_difference():
    time = np.arange(0, 400e-12, STEP)
    reference = np.full_like(time, 0.2)
    kicked = reference + bump(time, 106e-12, 2e-3) + bump(time, 130e-12, 8e-3)
    edges, ends = np.array([100e-12]), np.array([110e-12])
    at_edge = kickback.kick_at_edges(time, kicked, reference, edges)
    over = kickback.kick_at_edges(time, kicked, reference, edges, ends)
    assert at_edge == pytest.approx([0.0], abs=1e-12)
    # the 8 mV bump lies after the window and must not count
    assert over == pytest.approx([2e-3], rel=1e-6)


def test_kick_refuses_missing_or_garbled_input():
    time = np.arange(0, 400e-12, STEP)
    wave = np.zeros_like(time)
    with pytest.raises(MeasureError):
        kickback.kick_at_edges(time, wave, wave, [])
    with pytest.raises(MeasureError):
        kickback.kick_at_edges(time, wave, wave, [500e-12])
    with pytest.raises(MeasureError):
        kickback.kick_at_edges(time, wave, wave[:-3], [100e-12])
    with pytest.raises(MeasureError):
        kickback.kick_at_edges(time, wave, wave, [100e-12], [90e-12])
    garbled = wave.copy()
    garbled[5] = np.inf
    with pytest.raises(MeasureError):
        kickback.kick_at_edges(time, garbled, wave, [100e-12])


def test_worst_kick_picks_the_larger_in_either_order():
    assert kickback.worst_kick({3: 1e-3, 40: 4e-3}) == (4e-3, 40)
    assert kickback.worst_kick({40: 4e-3, 3: 1e-3}) == (4e-3, 40)
    assert kickback.worst_kick({3: 4e-3, 40: 1e-3}) == (4e-3, 3)
    assert kickback.worst_kick({9: 2e-3, 8: 2e-3}) == (2e-3, 8)


def test_worst_kick_refuses_empty_or_bad_values():
    with pytest.raises(MeasureError):
        kickback.worst_kick({})
    with pytest.raises(MeasureError):
        kickback.worst_kick({1: float("nan")})
    with pytest.raises(MeasureError):
        kickback.worst_kick({1: -1e-3})


def test_decision_split_by_the_auxiliary_decision():
    one, zero = kickback.decision_split([1e-3, 3e-3, 2e-3, 0.5e-3], [True, False, True, False])
    assert (one, zero) == (2e-3, 3e-3)
    one, zero = kickback.decision_split([3e-3, 1e-3, 0.5e-3, 2e-3], [True, False, False, True])
    assert (one, zero) == (3e-3, 1e-3)
    with pytest.raises(MeasureError):
        kickback.decision_split([1e-3, 2e-3], [True])
    with pytest.raises(MeasureError):
        kickback.decision_split([1e-3, 2e-3], [True, True])
    with pytest.raises(MeasureError):
        kickback.decision_split([1e-3], [1])


def test_decisions_of_the_latest_auxiliary_edges():
    time = np.arange(0, 4 * PERIOD, STEP)
    aux_edges = np.array([20e-12, 20e-12 + PERIOD, 20e-12 + 2 * PERIOD])
    outp, outn = strongarm_outputs(time, aux_edges, [True, False, True])
    data_edges = aux_edges + 60e-12
    latest = kickback.latest_before(data_edges, aux_edges)
    assert kickback.decisions_at(time, latest, outp, outn).tolist() == [True, False, True]
    assert kickback.decisions_at(time, latest, outn, outp).tolist() == [False, True, False]
    with pytest.raises(MeasureError):
        kickback.decisions_at(time, [time[-1] - 10e-12], outp, outn)
    with pytest.raises(MeasureError):
        kickback.decisions_at(time, [], outp, outn)


def test_data_decisions_must_follow_the_input_sign():
    time = np.arange(0, 4 * PERIOD, STEP)
    edges = np.array([20e-12, 20e-12 + PERIOD, 20e-12 + 2 * PERIOD])
    level = np.where((time // PERIOD) % 2 == 0, 0.15, -0.01)
    outp, outn = strongarm_outputs(time, edges, [True, False, True])
    kickback.check_data_decisions(time, edges, outp, outn, level)
    with pytest.raises(MeasureError):
        kickback.check_data_decisions(time, edges, outp, outn, -level)
    outp, outn = strongarm_outputs(time, edges, [True, True, True])
    with pytest.raises(MeasureError):
        kickback.check_data_decisions(time, edges, outp, outn, level)


def test_same_decisions_follow_the_reference_path():
    time = np.arange(0, 4 * PERIOD, STEP)
    edges = np.array([20e-12, 20e-12 + PERIOD, 20e-12 + 2 * PERIOD])
    outp, outn = strongarm_outputs(time, edges, [True, False, True])
    kickback.check_same_decisions(time, edges, outp, outn, outp, outn, "p10")
    flipped_p, flipped_n = strongarm_outputs(time, edges, [True, True, True])
    with pytest.raises(MeasureError, match="p10"):
        kickback.check_same_decisions(time, edges, flipped_p, flipped_n, outp, outn, "p10")
    with pytest.raises(MeasureError):
        kickback.check_same_decisions(time, edges, outp, outn, outp, outn[:-2], "p10")


# ----------------------------------------------------------------------------
# Selection over auxiliary and interpolator codes
# ----------------------------------------------------------------------------

def test_worst_case_picks_the_larger_in_either_order():
    low_first = {0: {3: 1e-3, 40: 2e-3}, 55: {3: 4e-3, 40: 0.5e-3}}
    high_first = {55: {40: 0.5e-3, 3: 4e-3}, 0: {40: 2e-3, 3: 1e-3}}
    assert kickback.worst_case(low_first) == (4e-3, 55, 3)
    assert kickback.worst_case(high_first) == (4e-3, 55, 3)
    swapped = {0: {3: 4e-3, 40: 2e-3}, 55: {3: 1e-3, 40: 0.5e-3}}
    assert kickback.worst_case(swapped) == (4e-3, 0, 3)
    assert kickback.worst_case({-127: {9: 1e-3}, 127: {9: 3e-3}}) == (3e-3, 127, 9)
    assert kickback.worst_case({127: {9: 3e-3}, -127: {9: 1e-3}}) == (3e-3, 127, 9)


def test_worst_case_takes_ties_at_the_lower_codes():
    assert kickback.worst_case({10: {5: 2e-3}, 0: {7: 2e-3}}) == (2e-3, 0, 7)
    assert kickback.worst_case({0: {9: 2e-3, 8: 2e-3}}) == (2e-3, 0, 8)
    assert kickback.worst_case({127: {1: 2e-3}, -127: {2: 2e-3}}) == (2e-3, -127, 2)


def test_worst_case_refuses_missing_or_bad_kicks():
    with pytest.raises(MeasureError):
        kickback.worst_case({})
    with pytest.raises(MeasureError):
        kickback.worst_case({0: {1: 1e-3}, 10: {}})
    with pytest.raises(MeasureError):
        kickback.worst_case({0: {1: float("nan")}})
    with pytest.raises(MeasureError):
        kickback.worst_case({0: {1: 1e-3}, 10: {2: -1e-3}})


def test_collect_takes_the_worst_edge_of_each_window():
    rows = [(0, 4, 1e-9, 1.01e-9, 0.5e-3, 1e-3, True), (0, 4, 2e-9, 2.01e-9, 0.7e-3, 3e-3, False),
            (55, 4, 1e-9, 1.01e-9, 0.9e-3, 2e-3, False), (55, 4, 2e-9, 2.01e-9, 0.2e-3, 0.4e-3, False)]
    for ordered in (rows, rows[::-1]):
        kicks, edge_kicks, decided = kickback.collect(ordered, (0, 55))
        assert kicks == {0: {4: 3e-3}, 55: {4: 2e-3}}
        assert edge_kicks == {0: {4: 0.7e-3}, 55: {4: 0.9e-3}}
        assert sorted(decided[0][4]) == [False, True] and decided[55][4] == [False, False]
    assert kickback.worst_case(kicks) == (3e-3, 0, 4)
    with pytest.raises(MeasureError):
        kickback.collect(rows, (0,))


def test_one_way_windows_name_the_codes_with_a_single_decision():
    decided = {7: [True, False], 3: [False, False], 5: [True, True], 1: [False, True]}
    assert kickback.one_way_windows(decided) == [3, 5]
    assert kickback.one_way_windows({0: [False, True]}) == []
    with pytest.raises(MeasureError):
        kickback.one_way_windows({})
    with pytest.raises(MeasureError):
        kickback.one_way_windows({0: [True]})
    with pytest.raises(MeasureError):
        kickback.one_way_windows({0: [1, 0]})


def test_clearance_refuses_a_step_near_either_edge():
    edges = np.array([100e-12, 100e-12 + PERIOD])
    aux_edges = edges - 60e-12
    steps = edges + PERIOD / 4
    kickback.check_clearance(edges, aux_edges, steps)
    with pytest.raises(MeasureError, match="data"):
        kickback.check_clearance(edges, aux_edges, np.append(steps, edges[1] - 20e-12))
    with pytest.raises(MeasureError, match="auxiliary"):
        kickback.check_clearance(edges, aux_edges, np.append(steps, aux_edges[0] + 20e-12))
    with pytest.raises(MeasureError):
        kickback.check_clearance(edges, aux_edges[:1], steps)
    with pytest.raises(MeasureError):
        kickback.check_clearance(edges, aux_edges, [])


def test_acting_auxiliary_edge_is_the_latest_before_the_integration_ends():
    # ck crosses ci between the two edges: the second data edge is acted on
    # by the auxiliary edge 3 ps after it, not by the one a period before
    aux_edges = np.array([99e-12, 100e-12 + PERIOD + 3e-12, 100e-12 + 2 * PERIOD + 3e-12])
    edges = np.array([100e-12, 100e-12 + PERIOD])
    ends = edges + 7e-12
    assert kickback.latest_before(ends, aux_edges) == pytest.approx(aux_edges[:2])
    assert kickback.latest_before(edges, aux_edges) == pytest.approx(aux_edges[[0, 0]])
    with pytest.raises(MeasureError):
        kickback.latest_before([90e-12], aux_edges)


def test_acting_edges_stay_consecutive_where_ck_wanders_past_the_integration_end():
    edges = np.array([100e-12, 100e-12 + PERIOD])
    ends = edges + 6e-12
    # ck 3 ps after the first data edge and 7 ps after the second
    aux_edges = np.array([100e-12 - PERIOD + 5e-12, 103e-12, 107e-12 + PERIOD, 105e-12 + 2 * PERIOD])
    assert kickback.latest_before(ends, aux_edges) == pytest.approx(aux_edges[[1, 1]])
    assert kickback.acting_edges(ends, aux_edges) == pytest.approx(aux_edges[1:3])
    assert kickback.acting_edges(ends - 4e-12, aux_edges) == pytest.approx(aux_edges[0:2])
    with pytest.raises(MeasureError):
        kickback.acting_edges(ends, aux_edges[:2])
    with pytest.raises(MeasureError):
        kickback.acting_edges([], aux_edges)


# ----------------------------------------------------------------------------
# Schedule and deck
# ----------------------------------------------------------------------------

def pwl_points(line):
    values = [float(v) for v in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def circular_gap(a, b):
    gap = (a - b) % PERIOD
    return min(gap, PERIOD - gap)


def test_step_lies_at_the_ui_boundary_farther_from_ck():
    assert kickback.step_offset(10e-12) == pytest.approx(0.75 * PERIOD)
    assert kickback.step_offset(120e-12) == pytest.approx(0.25 * PERIOD)
    assert kickback.step_offset(120e-12 + PERIOD) == pytest.approx(0.25 * PERIOD)
    for phase in np.linspace(0, PERIOD, 97):
        offset = kickback.step_offset(phase)
        assert offset in (pytest.approx(0.25 * PERIOD), pytest.approx(0.75 * PERIOD))
        assert circular_gap(offset, phase) >= PERIOD / 4 - 1e-18


def test_code_phase_steps_a_64th_of_a_period_and_wraps():
    assert kickback.code_phase(0, 78e-12) == pytest.approx(78e-12)
    assert kickback.code_phase(1, 78e-12) == pytest.approx(78e-12 + PERIOD / 64)
    assert kickback.code_phase(40, 78e-12) == pytest.approx(78e-12 + 40 * PERIOD / 64 - PERIOD)


def test_plan_places_one_step_a_period_clear_of_both_edges():
    codes = list(range(64))
    phase, first_edge = 78e-12, 60e-12
    starts, steps, stop = kickback.plan(codes, phase, first_edge)
    edges = first_edge + PERIOD * np.arange(kickback.SETTLE_EDGES + 2 * len(codes))
    assert stop == pytest.approx(edges[-1] + 0.75 * PERIOD)
    assert len(steps) == edges.size - 1
    for index, step in enumerate(steps):
        assert edges[index] < step < edges[index + 1]
        pi = codes[max(index + 1 - kickback.SETTLE_EDGES, 0) // 2]
        assert circular_gap(step, edges[index]) >= PERIOD / 4 - 1e-15
        assert circular_gap(step, first_edge + kickback.code_phase(pi, phase)) >= PERIOD / 4 - 1e-15
    read = kickback.code_windows(codes, starts, 2, edges, skip=0)
    for position, code in enumerate(codes):
        first = kickback.SETTLE_EDGES + 2 * position
        assert read[code] == pytest.approx(edges[first:first + 2])


def test_plan_refuses_an_empty_schedule():
    with pytest.raises(MeasureError):
        kickback.plan([], 78e-12, 60e-12)
    with pytest.raises(MeasureError):
        kickback.plan([0], 78e-12, 60e-12, settle_edges=0)


def test_levels_alternate_at_the_data_edges_and_code_bits_follow_the_starts():
    codes = [0, 1, 2, 63, 5]
    phase, first_edge = 100e-12, 60e-12
    starts, steps, _ = kickback.plan(codes, phase, first_edge, settle_edges=3)
    plus, minus = kickback.level_lines(steps, 0.5, 0.4, -0.04)
    times, values = pwl_points(plus)
    _, opposite = pwl_points(minus)
    assert values + opposite == pytest.approx(np.full_like(values, 1.0))
    edges = first_edge + PERIOD * np.arange(3 + 2 * len(codes))
    levels = (np.interp(edges, times, values) - 0.5) * 2
    assert levels == pytest.approx(np.where(np.arange(edges.size) % 2 == 0, 0.4, -0.04))
    for bit, line in enumerate(kickback.code_lines(codes, starts, VDD)):
        bit_times, bit_values = pwl_points(line)
        for code, start in zip(codes, starts):
            assert np.interp(start + PERIOD / 4, bit_times, bit_values) == pytest.approx(VDD * ((code >> bit) & 1))


def test_code_and_level_breakpoints_coincide_at_full_precision():
    codes = [0, 63, 1, 62, 5, 40]
    starts, steps, _ = kickback.plan(codes, 91.8e-12, 63e-12, settle_edges=3)
    plus, _ = kickback.level_lines(steps, 0.47, 0.39, -0.04)
    level_times = set(pwl_points(plus)[0].tolist())
    for line in kickback.code_lines(codes, starts, VDD) + [plus]:
        times, _ = pwl_points(line)
        text = re.search(r"pwl\(([^)]*)\)", line).group(1).split()[0::2]
        assert [repr(float(t)) for t in times] == text
        assert set(times[1:].tolist()) <= level_times


def test_deck_drives_the_summer_inputs_and_clocks_every_slicer_from_a_copy():
    starts, steps, stop = kickback.plan([0, 1], 78e-12, 60e-12)
    text = kickback.deck(VDD, 0.49, (0.41, -0.04), [0, 1], starts, steps, stop, aux_codes=(0, -127))
    for tag in ("r", "p0", "n127"):
        assert re.search(rf"^rcp{tag} levp cp{tag} ", text, re.M)
        assert re.search(rf"^rcn{tag} levn cn{tag} ", text, re.M)
        assert re.search(rf"^xsum{tag} cp{tag} cn{tag} .* sump{tag} sumn{tag} vbn{tag} vdd 0 summer$", text, re.M)
        assert re.search(rf"^xbias{tag} iref{tag} vbn{tag} vdd 0 bias$", text, re.M)
        assert re.search(rf"^xsad{tag} sump{tag} sumn{tag} cid ", text, re.M)
    assert re.search(r"^xsaar sumpr sumnr 0 ", text, re.M)
    assert re.search(r"^xsaap0 sumpp0 sumnp0 cka .* 0 0 0 0 0 0 0 0 vbnp0 vdd 0 strongarm$", text, re.M)
    assert re.search(r"^xsaan127 sumpn127 sumnn127 cka opan127 onan127 (vdd ){8}vbnn127 vdd 0 strongarm$", text, re.M)
    assert re.search(r"^ecid cid 0 ci 0 1$", text, re.M) and re.search(r"^ecka cka 0 ck 0 1$", text, re.M)
    assert not re.search(r"^[eb]l[pn]", text, re.M)
    for clock in ("ci", "cib", "ck", "ckb"):
        assert re.search(rf"^c{clock} +{clock} +0 {{3.05f \+", text, re.M)
    assert "v(sumpn127,sumnn127) v(opan127) v(onan127) v(opdn127) v(ondn127)" in text
    with pytest.raises(MeasureError):
        kickback.deck(VDD, 0.49, (0.41, -0.04), [0, 1], starts, steps, stop, aux_codes=(0, 0))


# ----------------------------------------------------------------------------
# Analysis of a known deck output
# ----------------------------------------------------------------------------

def synthetic_run(aux_codes, heights, thresholds, phase=100e-12, first_edge=60e-12):
    """kick.txt columns for two codes with a bump of a known height after every data edge."""
    codes = [5, 6]
    starts, steps, stop = kickback.plan(codes, phase, first_edge, settle_edges=2)
    time = np.arange(0, stop + 10e-12, STEP)
    edges = first_edge + PERIOD * np.arange(int(stop / PERIOD) + 1)
    aux_edges = first_edge + kickback.code_phase(5, phase) + PERIOD * np.arange(-1, int(stop / PERIOD) + 1)
    level = np.where(np.searchsorted(steps, time) % 2 == 0, 0.15, -0.02)
    columns = [time, clock_wave(time, first_edge), clock_wave(time, aux_edges[1]), level]
    data_outputs = strongarm_outputs(time, edges, np.interp(edges, time, level) > 0)
    columns += list(data_outputs)
    for height, threshold in zip(heights, thresholds):
        kicked = level.copy()
        for edge in edges:
            kicked += bump(time, edge + 1e-12, height)
        aux_outputs = strongarm_outputs(time, aux_edges, np.interp(aux_edges, time, level) > threshold)
        columns += [kicked, *aux_outputs, *data_outputs]
    return np.column_stack(columns), codes, starts, steps


def test_analysis_reads_each_path_and_its_decisions():
    aux_codes, heights, thresholds = (0, 55, 127), (2e-3, -5e-3, 3e-3), (0.0, 0.1, 0.4)
    data, codes, starts, steps = synthetic_run(aux_codes, heights, thresholds)
    rows = kickback.analyse(data, VDD, codes, starts, steps, aux_codes)
    assert len(rows) == len(aux_codes) * len(codes) * 2
    kicks, edge_kicks, decided = kickback.collect(rows, aux_codes)
    for aux, height in zip(aux_codes, heights):
        for code in codes:
            # the bump's peak falls between time samples, 0.125 ps off at most
            assert kicks[aux][code] == pytest.approx(abs(height), rel=0.04)
            assert edge_kicks[aux][code] == pytest.approx(0.75 * abs(height), rel=0.04)
    value, aux, pi = kickback.worst_case(kicks)
    assert (value, aux) == (pytest.approx(5e-3, rel=0.04), 55)
    assert kickback.one_way_windows(decided[0]) == []
    assert kickback.one_way_windows(decided[55]) == []
    assert kickback.one_way_windows(decided[127]) == [5, 6]
    assert not any(decided[127][5] + decided[127][6])
    high, low = kickback.reached_levels(data, VDD, codes, starts)
    assert (high, low) == (pytest.approx(0.15), pytest.approx(-0.02))


def test_analysis_refuses_a_short_or_garbled_output():
    aux_codes = (0, 127)
    data, codes, starts, steps = synthetic_run(aux_codes, (1e-3, 2e-3), (0.0, 0.4))
    with pytest.raises(MeasureError):
        kickback.analyse(data[:, :-1], VDD, codes, starts, steps, aux_codes)
    garbled = data.copy()
    garbled[100, 8] = np.nan
    with pytest.raises(MeasureError):
        kickback.analyse(garbled, VDD, codes, starts, steps, aux_codes)
    short = data[data[:, 0] < starts[1] + PERIOD]
    with pytest.raises(MeasureError):
        kickback.analyse(short, VDD, codes, starts, steps, aux_codes)
