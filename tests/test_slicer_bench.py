# ============================================================================
# test_slicer_bench.py  slicer bench measurements on known waveforms
# ============================================================================
import numpy as np
import pytest

from benches import slicer

VDD = 0.7
PERIOD = slicer.PERIOD
STEP = 0.5e-12


def clock_wave(time, first_edge=40e-12):
    """Square clock with 10 ps edges, rising through vdd/2 at first_edge + k PERIOD."""
    phase = (time - first_edge + 5e-12) % PERIOD
    rise = np.clip(phase / 10e-12, 0, 1)
    fall = np.clip((phase - PERIOD / 2) / 10e-12, 0, 1)
    return VDD * (rise - fall) * (time >= first_edge - 5e-12)


def strongarm_outputs(time, edges, ones, delay=15e-12):
    """outp and outn: both high while the clock is low, the loser stays high."""
    outp = np.full_like(time, VDD)
    outn = np.full_like(time, VDD)
    for edge, one in zip(edges, ones):
        low = (time >= edge + delay) & (time < edge + PERIOD / 2)
        (outp if one else outn)[low] = 0.0
    return outp, outn


# ----------------------------------------------------------------------------
# Edges and decisions
# ----------------------------------------------------------------------------

def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0])
    assert slicer.crossings(time, wave, 0.25, rising=True) == pytest.approx([0.25, 2.25])
    assert slicer.crossings(time, wave, 0.25, rising=False) == pytest.approx([1.75])


def test_decisions_read_the_pattern_and_its_polarity():
    time = np.arange(0, 6 * PERIOD, STEP)
    edges = 40e-12 + PERIOD * np.arange(6)
    pattern = [True, False, False, True, True, False]
    outp, outn = strongarm_outputs(time, edges, pattern)
    found, decided = slicer.decisions(time, clock_wave(time), outp, outn, VDD)
    assert found[:5] == pytest.approx(edges[:5], abs=0.5e-12)
    assert list(decided) == pattern[:len(decided)]
    # swapped outputs give the opposite decisions
    _, swapped = slicer.decisions(time, clock_wave(time), outn, outp, VDD)
    assert list(swapped) == [not d for d in decided]


def test_unresolved_or_garbled_decision_raises():
    time = np.arange(0, 3 * PERIOD, STEP)
    level = np.full_like(time, VDD * 0.6)
    with pytest.raises(slicer.MeasureError):
        slicer.decisions(time, clock_wave(time), level, level, VDD)
    with pytest.raises(slicer.MeasureError):
        slicer.decisions(time, clock_wave(time), level[:-1], level, VDD)
    bad = level.copy()
    bad[10] = np.nan
    with pytest.raises(slicer.MeasureError):
        slicer.decisions(time, clock_wave(time), bad, level, VDD)
    with pytest.raises(slicer.MeasureError):
        slicer.decisions(time, np.zeros_like(time), level, level, VDD)


def test_slow_decision_goes_to_the_lower_output_outside_strict_mode():
    time = np.arange(0, 3 * PERIOD, STEP)
    outp = np.full_like(time, VDD * 0.55)
    outn = np.full_like(time, VDD * 0.65)
    _, decided = slicer.decisions(time, clock_wave(time), outp, outn, VDD, strict=False)
    assert decided.all()
    _, decided = slicer.decisions(time, clock_wave(time), outn, outp, VDD, strict=False)
    assert not decided.any()


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_time_counts_to_the_edge_after_the_last_wrong_decision():
    edges = 1e-9 + PERIOD * np.arange(12)
    decided = np.array([True] * 12)
    decided[[2, 3, 5]] = False
    # the change at 1.1 ns; the last wrong decision is edge 5, so edge 6 settles
    assert slicer.settle_time(edges, decided, True, 1.1e-9) == pytest.approx(edges[6] - 1.1e-9)
    # the same wrong edges for an expected 0
    assert slicer.settle_time(edges, ~decided, False, 1.1e-9) == pytest.approx(edges[6] - 1.1e-9)


def test_settle_time_ignores_decisions_before_the_change():
    edges = PERIOD * np.arange(10)
    decided = np.array([False] * 4 + [True] * 6)
    start = edges[5] - 1e-12
    assert slicer.settle_time(edges, decided, True, start) == pytest.approx(1e-12)


@pytest.mark.parametrize("text", ["101010101010", "110110110110", "001001001001"])
def test_settle_time_rejects_a_final_repeating_pattern(text):
    edges = PERIOD * np.arange(len(text))
    decided = np.array([c == "1" for c in text])
    for expected in (True, False):
        with pytest.raises(slicer.MeasureError):
            slicer.settle_time(edges, decided, expected, 0.5 * PERIOD)


def test_settle_time_rejects_garbled_input():
    edges = PERIOD * np.arange(8)
    with pytest.raises(slicer.MeasureError):
        slicer.settle_time(edges, np.array([0.0, 1.0] * 4), True, 0.0)
    bad = edges.copy()
    bad[3] = np.nan
    with pytest.raises(slicer.MeasureError):
        slicer.settle_time(bad, np.array([True] * 8), True, 0.0)
    with pytest.raises(slicer.MeasureError):
        slicer.settle_time(edges[::-1], np.array([True] * 8), True, 0.0)


def test_settle_time_raises_when_never_settled_or_empty():
    edges = PERIOD * np.arange(6)
    with pytest.raises(slicer.MeasureError):
        slicer.settle_time(edges, np.array([True] * 5 + [False]), True, 0.0)
    with pytest.raises(slicer.MeasureError):
        slicer.settle_time(edges, np.array([True] * 2 + [False] * 4), True, 0.0)
    with pytest.raises(slicer.MeasureError):
        slicer.settle_time(edges, np.array([True] * 6), True, 1.0)
    with pytest.raises(slicer.MeasureError):
        slicer.settle_time(edges, np.array([True] * 5), True, 0.0)


# ----------------------------------------------------------------------------
# Clock-to-q
# ----------------------------------------------------------------------------

def latch_output(time, edges, rise_delay, fall_delay):
    """q toggles every edge, rising rise_delay and falling fall_delay after it (5 ps ramps)."""
    q = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        target = VDD - level
        delay = rise_delay if target > level else fall_delay
        middle = edge + delay
        ramp = np.clip((time - middle) / 5e-12 + 0.5, 0, 1)
        q = np.where(time >= middle - 2.5e-12, level + (target - level) * ramp, q)
        level = target
    return q


@pytest.mark.parametrize("rise, fall", [(25e-12, 31e-12), (31e-12, 25e-12)])
def test_clk_to_q_takes_the_worse_direction(rise, fall):
    time = np.arange(0, 8 * PERIOD, 0.25e-12)
    edges = 40e-12 + PERIOD * np.arange(8)
    q = latch_output(time, edges[:-1], rise, fall)
    delay = slicer.clk_to_q(time, clock_wave(time), q, VDD, 0.0)
    assert delay == pytest.approx(31e-12, abs=0.3e-12)


def test_clk_to_q_raises_without_output_edges():
    time = np.arange(0, 4 * PERIOD, STEP)
    with pytest.raises(slicer.MeasureError):
        slicer.clk_to_q(time, clock_wave(time), np.zeros_like(time), VDD, 0.0)


# ----------------------------------------------------------------------------
# Search and DAC figures
# ----------------------------------------------------------------------------

def approximate(threshold, guess, half, first_wrong=False):
    """The search of the bench on an ideal comparator, levels and decisions of every trial."""
    level, levels, decided = guess, [], []
    steps = slicer.step_sizes()
    for index in range(slicer.SEARCH_STEPS + 1):
        one = level > threshold
        if index == 0 and first_wrong:
            one = not one
        levels.append(level)
        decided.append(one)
        if index < steps.size:
            level += -half * steps[index] if one else half * steps[index]
    return np.array(levels), np.array(decided)


def test_step_sizes_shrink_by_the_ratio_and_reach_the_window():
    steps = slicer.step_sizes(12, 0.55)
    assert steps[0] == pytest.approx(0.45)
    assert steps[1:] / steps[:-1] == pytest.approx(np.full(11, 0.55))
    assert slicer.step_sizes(200, 0.55).sum() == pytest.approx(1.0)
    with pytest.raises(slicer.MeasureError):
        slicer.step_sizes(12, 0.4)
    with pytest.raises(slicer.MeasureError):
        slicer.step_sizes(0, 0.55)


@pytest.mark.parametrize("threshold", [-0.031, 0.0007, 0.0377])
def test_search_finds_a_known_threshold(threshold):
    levels, decided = approximate(threshold, 0.0, 0.04)
    below, above, middle = slicer.search_bracket(levels, decided, levels.size - 1)
    assert below < threshold < above
    assert middle == pytest.approx(threshold, abs=0.04 * 0.55 ** slicer.SEARCH_STEPS)


def test_search_undoes_a_wrong_first_decision():
    levels, decided = approximate(0.001, 0.0, 0.04, first_wrong=True)
    assert slicer.search_bracket(levels, decided, levels.size - 1)[2] == pytest.approx(0.001, abs=0.2e-3)


def test_search_bracket_takes_the_nearest_levels_of_each_decision():
    levels = np.array([0.0, 5.0, 1.0, 3.0, 2.0, 2.5])
    decided = np.array([False, True, False, True, False, True])
    assert slicer.search_bracket(levels, decided, late=6) == pytest.approx((2.0, 2.5, 2.25))
    assert slicer.search_bracket(-levels, ~decided, late=6) == pytest.approx((-2.5, -2.0, -2.25))


def test_search_bracket_raises_outside_the_window_or_on_garbled_input():
    levels, decided = approximate(0.2, 0.0, 0.04)
    with pytest.raises(slicer.MeasureError):
        slicer.search_bracket(levels, decided, levels.size)
    with pytest.raises(slicer.MeasureError):
        slicer.search_bracket(levels[:-1], decided, 6)
    bad = levels.copy()
    bad[-1] = np.nan
    with pytest.raises(slicer.MeasureError):
        slicer.search_bracket(bad, decided, 6)
    with pytest.raises(slicer.MeasureError):
        slicer.search_bracket(levels, decided.astype(float), 6)


def test_step_figures_of_a_linear_dac():
    codes = [0, 8, -8, 40, -40, 127]
    thresholds = {code: 0.4 + 3.0 * code for code in codes}
    steps, low, high = slicer.step_figures(thresholds)
    assert steps["trim"] == pytest.approx(3.0)
    assert low == pytest.approx(3.0) and high == pytest.approx(3.0)


@pytest.mark.parametrize("upper", [2.0, 4.5])
def test_step_figures_pick_the_extremes_in_either_order(upper):
    codes = [0, 8, -8, 40, -40]
    thresholds = {code: 3.0 * code for code in codes}
    thresholds[127] = thresholds[40] + upper * 87
    steps, low, high = slicer.step_figures(thresholds)
    assert steps["level"] == pytest.approx(upper)
    assert low == pytest.approx(min(3.0, upper))
    assert high == pytest.approx(max(3.0, upper))


def test_step_figures_raise_on_a_reversed_or_missing_code():
    thresholds = {0: 0.0, 8: -24.0, -8: 24.0, 40: -120.0, -40: 120.0, 127: -381.0}
    with pytest.raises(slicer.MeasureError):
        slicer.step_figures(thresholds)
    del thresholds[127]
    with pytest.raises(slicer.MeasureError):
        slicer.step_figures({code: -value for code, value in thresholds.items()})


def test_mismatch_figures_keep_the_sign():
    assert slicer.mismatch_figures(11.0, -1.0) == pytest.approx((12.0, 1.0))
    assert slicer.mismatch_figures(-10.0, 0.2) == pytest.approx((-10.2, -0.85))
    with pytest.raises(slicer.MeasureError):
        slicer.mismatch_figures(float("nan"), 0.0)


def test_code_bits_are_sign_and_magnitude():
    assert slicer.code_bits(-40) == [1, 0, 1, 0, 1, 0, 0, 0]
    assert slicer.code_bits(127) == [0] + [1] * 7


# ----------------------------------------------------------------------------
# Codes near 0
# ----------------------------------------------------------------------------

def bit_table(step=3.0, offset=0.4):
    codes = [0] + [sign * bit for sign in (1, -1) for bit in (1, 2, 4, 8)]
    return {code: offset + step * code for code in codes}


def test_near_thresholds_add_the_bit_weights():
    table = bit_table()
    table[1] += 1.0
    table[-4] -= 2.0
    built = slicer.near_thresholds(table)
    assert built[7] == pytest.approx(0.4 + 21.0 + 1.0)
    assert built[-5] == pytest.approx(0.4 - 15.0 - 2.0)
    assert built[-3] == pytest.approx(0.4 - 9.0)


def test_dnl_of_a_linear_dac_is_zero():
    assert slicer.dnl_steps(bit_table(), 3.0) == pytest.approx(0.0, abs=1e-12)
    assert slicer.near_error_steps(bit_table(), 3.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("code, shift", [(8, 3.0), (-8, -3.0), (1, -3.0), (-2, 3.0)])
def test_a_code_moved_by_one_step_gives_one(code, shift):
    table = bit_table()
    table[code] += shift
    assert slicer.dnl_steps(table, 3.0) == pytest.approx(1.0)
    assert slicer.near_error_steps(table, 3.0) == pytest.approx(1.0)


def test_dnl_takes_the_worse_of_unequal_errors_in_either_order():
    table = bit_table()
    table[4] += 1.5
    table[-4] -= 0.6
    assert slicer.dnl_steps(table, 3.0) == pytest.approx(0.5)
    table = bit_table()
    table[4] += 0.6
    table[-4] -= 1.5
    assert slicer.dnl_steps(table, 3.0) == pytest.approx(0.5)


def test_a_dead_bit_gives_a_full_step_of_dnl():
    table = bit_table()
    table[1] = table[0]
    assert slicer.dnl_steps(table, 3.0) == pytest.approx(1.0)


def test_dnl_raises_on_a_missing_code_or_bad_step():
    table = bit_table()
    del table[-2]
    with pytest.raises(slicer.MeasureError):
        slicer.dnl_steps(table, 3.0)
    with pytest.raises(slicer.MeasureError):
        slicer.near_error_steps(table, 3.0)
    table = bit_table()
    table[4] = float("nan")
    with pytest.raises(slicer.MeasureError):
        slicer.dnl_steps(table, 3.0)
    with pytest.raises(slicer.MeasureError):
        slicer.dnl_steps(bit_table(), 0.0)
    with pytest.raises(slicer.MeasureError):
        slicer.dnl_steps({code: value for code, value in bit_table().items() if code}, 3.0)


# ----------------------------------------------------------------------------
# Worse step and kick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trim, level, worse", [(3.2, 2.1, 2.1), (2.1, 3.2, 2.1), (2.5, 4.0, 4.0), (4.0, 2.5, 4.0)])
def test_worst_step_takes_the_span_farther_from_the_middle(trim, level, worse):
    assert slicer.worst_step({"trim": trim, "level": level}) == pytest.approx(worse)


def test_worst_step_raises_on_a_bad_step():
    with pytest.raises(slicer.MeasureError):
        slicer.worst_step({"trim": 3.0, "level": -1.0})
    with pytest.raises(slicer.MeasureError):
        slicer.worst_step({})


def test_kick_is_the_largest_difference_at_the_data_edges():
    time = np.arange(0, 6 * PERIOD, STEP)
    clock = clock_wave(time)
    edges = 40e-12 + PERIOD * np.arange(6)
    reference = 0.01 * np.sin(2 * np.pi * time / PERIOD)
    disturbance = np.zeros_like(time)
    for edge, size in zip(edges, [0.0, 0.002, -0.004, 0.001, 0.003, 0.0]):
        disturbance += size * np.exp(-((time - edge) / 4e-12) ** 2)
    kick = slicer.kick_figure(time, clock, reference + disturbance, reference, VDD, 0.0)
    assert kick == pytest.approx(0.004, rel=0.02)
    assert slicer.kick_figure(time, clock, reference, reference + disturbance, VDD, 0.0) == pytest.approx(kick)
    # edges before start are left out
    assert slicer.kick_figure(time, clock, reference + disturbance, reference, VDD, edges[2] + 1e-12) == \
        pytest.approx(0.003, rel=0.02)
    with pytest.raises(slicer.MeasureError):
        slicer.kick_figure(time, clock, reference[:-1], reference, VDD, 0.0)


# ----------------------------------------------------------------------------
# Deck times
# ----------------------------------------------------------------------------

def test_source_times_are_written_at_full_precision():
    clock = slicer.clock_source(0.7, lead=slicer.KICK_LEAD)[0]
    assert repr(slicer.PERIOD) in clock and repr(slicer.PERIOD / 2 - slicer.CLOCK_EDGE) in clock
    assert repr(slicer.FIRST_EDGE - slicer.KICK_LEAD) in clock
    _, lines = slicer.changing_code("0", 0.7, -40, 40, slicer.CHANGE_AT)
    assert all(repr(slicer.CHANGE_AT + slicer.CHANGE_EDGE) in line for line in lines)
    points = slicer.level_points([0.01, -0.01, 0.15], slicer.edge_time(1) - slicer.PERIOD / 2)
    side = slicer.level_side(points, 1)
    assert repr(slicer.edge_time(1) + slicer.PERIOD / 2) in side
    steps = slicer.step_pwl()
    assert repr(slicer.edge_time(1) + slicer.STEP_WINDOW[0]) in steps and "np." not in steps


# ----------------------------------------------------------------------------
# Measured gaps
# ----------------------------------------------------------------------------

def gap_table(step=3.0, offset=-0.5):
    table = bit_table(step, offset)
    table.update({code: offset + code * step for code in (7, 15, 16)})
    return table


def test_gap_of_a_linear_dac_is_one_step():
    table = gap_table()
    assert slicer.gap_steps(table, 3.0, 7, 8) == pytest.approx(1.0)
    assert slicer.gap_steps(table, 3.0, 15, 16) == pytest.approx(1.0)
    assert slicer.worst_dnl_steps(table, 3.0) == pytest.approx(0.0, abs=1e-12)


def test_a_gap_of_two_steps_reads_two_and_sets_the_dnl():
    table = gap_table()
    table[8] += 3.0
    assert slicer.gap_steps(table, 3.0, 7, 8) == pytest.approx(2.0)
    assert slicer.worst_dnl_steps(table, 3.0) == pytest.approx(1.0)


def test_a_reversed_gap_is_negative_and_the_worse_gap_wins_in_either_order():
    table = gap_table()
    table[16] = table[15] - 3.0
    assert slicer.gap_steps(table, 3.0, 15, 16) == pytest.approx(-1.0)
    assert slicer.worst_dnl_steps(table, 3.0) == pytest.approx(2.0)
    table = gap_table()
    table[8] += 1.5
    table[16] += 3.0
    assert slicer.worst_dnl_steps(table, 3.0) == pytest.approx(1.0)
    table = gap_table()
    table[8] += 3.0
    table[16] += 1.5
    assert slicer.worst_dnl_steps(table, 3.0) == pytest.approx(1.0)


def test_a_gap_without_its_codes_or_step_fails():
    table = gap_table()
    del table[15]
    with pytest.raises(slicer.MeasureError):
        slicer.gap_steps(table, 3.0, 15, 16)
    with pytest.raises(slicer.MeasureError):
        slicer.worst_dnl_steps(table, 3.0)
    table = gap_table()
    table[7] = float("nan")
    with pytest.raises(slicer.MeasureError):
        slicer.gap_steps(table, 3.0, 7, 8)
    with pytest.raises(slicer.MeasureError):
        slicer.gap_steps(gap_table(), 0.0, 7, 8)
