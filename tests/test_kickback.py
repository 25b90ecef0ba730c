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


def test_last_decisions_read_the_latest_auxiliary_edge():
    time = np.arange(0, 4 * PERIOD, STEP)
    aux_edges = np.array([20e-12, 20e-12 + PERIOD, 20e-12 + 2 * PERIOD])
    outp, outn = strongarm_outputs(time, aux_edges, [True, False, True])
    data_edges = aux_edges + 60e-12
    decided = kickback.last_decisions(data_edges, aux_edges, outp, outn, time)
    assert decided.tolist() == [True, False, True]
    with pytest.raises(MeasureError):
        kickback.last_decisions([10e-12], aux_edges, outp, outn, time)
    with pytest.raises(MeasureError):
        kickback.decisions_at(time, [time[-1] - 10e-12], outp, outn)
    with pytest.raises(MeasureError):
        kickback.decisions_at(time, [], outp, outn)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def pwl_points(line):
    values = [float(v) for v in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_code_sources_step_each_bit_at_the_window_starts():
    codes = [0, 1, 2, 63, 5]
    starts, _ = kickback.schedule(codes)
    lines = kickback.code_lines(codes, starts, VDD)
    for bit, line in enumerate(lines):
        times, values = pwl_points(line)
        for code, start in zip(codes, starts):
            level = np.interp(start + 1e-12, times, values)
            assert level == pytest.approx(VDD * ((code >> bit) & 1))


def test_source_times_are_written_at_full_precision():
    codes = list(range(4))
    starts, stop = kickback.schedule(codes)
    for line in kickback.code_lines(codes, starts, VDD) + kickback.level_lines(stop):
        times, _ = pwl_points(line)
        text = re.search(r"pwl\(([^)]*)\)", line).group(1).split()[0::2]
        assert [repr(float(t)) for t in times] == text


def test_code_edges_coincide_with_level_edges():
    codes = [0, 63, 1, 62, 5, 40]
    starts, stop = kickback.schedule(codes)
    level_times = set(pwl_points(kickback.level_lines(stop)[0])[0].tolist())
    for line in kickback.code_lines(codes, starts, VDD):
        times = pwl_points(line)[0][1:]
        assert times.size and set(times.tolist()) <= level_times


def test_levels_alternate_and_change_half_a_period_after_the_bench_clock():
    _, stop = kickback.schedule([0, 1])
    plus, minus = kickback.level_lines(stop)
    times, values = pwl_points(plus)
    _, opposite = pwl_points(minus)
    assert opposite == pytest.approx(-values)
    sample = kickback.CLOCK_DELAY + np.arange(4) * PERIOD
    levels = 2 * np.interp(sample, times, values) * 1e3
    assert levels == pytest.approx([150.0, -10.0, 150.0, -10.0])


def test_deck_holds_the_reference_auxiliary_clock_low():
    starts, stop = kickback.schedule([0, 1])
    text = kickback.deck(VDD, 0.5, [0, 1], starts, stop)
    assert re.search(r"^xsaak inpk innk ck ", text, re.M)
    assert re.search(r"^xsaar inpr innr 0 ", text, re.M)
    assert re.search(r"^xsadk inpk innk ci ", text, re.M)
    assert re.search(r"^xsadr inpr innr ci ", text, re.M)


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
