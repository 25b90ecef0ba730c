# ============================================================================
# test_blocks_phases.py  interpolator phase table and clock-buffer delay
# ============================================================================
import numpy as np
import pytest

from benches import blocks, spicelib

PERIOD = blocks.PERIOD
VDD = 0.7
EDGE = 20e-12
STEP = 0.25e-12


def clock_wave(time, rises):
    """Trapezoid clock from 0 to VDD with its middle crossings at the given rises.

    A rise less than half a period and an edge after the one before is
    dropped, as a clock whose phase steps back across the wrap skips an edge.
    """
    points_t, points_v = [0.0], [0.0]
    kept = []
    for rise in sorted(rises):
        if not kept or rise - kept[-1] >= PERIOD / 2 + EDGE:
            kept.append(rise)
    for rise in kept:
        fall = rise + PERIOD / 2
        points_t += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points_t, points_v)


def synthetic_deck(codes, phases_ps, clkbuf_delay_ps, jitter_ps=0.0):
    """ci and ck as the phase deck writes them, ck lagging ci by the phase of the code active at each ci rise."""
    starts = blocks.phase_schedule(codes)
    stop = starts[-1] + blocks.PHASE_HOLD * PERIOD
    time = np.arange(0.0, stop + STEP / 2, STEP)
    count = int(stop / PERIOD) + 2
    ci_rises = (blocks.BENCH_CLOCK_MIDDLE + clkbuf_delay_ps * 1e-12 + PERIOD * np.arange(count)
                + jitter_ps * 1e-12 * (-1.0) ** np.arange(count))
    ck_rises = []
    for rise in ci_rises:
        active = [i for i, start in enumerate(starts) if start <= rise]
        phase = phases_ps[active[-1]] if active else phases_ps[0]
        ck_rises.append(rise + phase * 1e-12)
    return time, clock_wave(time, ci_rises), clock_wave(time, ck_rises), starts


def test_phase_table_known_phases():
    codes = list(range(64))
    period_ps = PERIOD * 1e12
    phases = [(37.0 + 2.6 * code) % period_ps for code in codes]
    time, ci, ck, starts = synthetic_deck(codes, phases, clkbuf_delay_ps=23.4)
    table = blocks.phase_table(time, ci, ck, codes, starts, VDD)
    measured = [table["ck_minus_ci_ps"][code] for code in codes]
    assert measured == pytest.approx(phases, abs=0.05)
    assert table["clkbuf_delay_ps"] == pytest.approx(23.4, abs=0.05)


def test_phase_table_codes_out_of_order_and_near_the_wrap():
    codes = [5, 3, 60, 61]
    phases = [0.3, 80.0, 150.0, 165.5]
    time, ci, ck, starts = synthetic_deck(codes, phases, clkbuf_delay_ps=71.0)
    table = blocks.phase_table(time, ci, ck, codes, starts, VDD)["ck_minus_ci_ps"]
    assert [table[c] for c in codes] == pytest.approx(phases, abs=0.05)


@pytest.mark.parametrize("delay_ps", [0.4, 166.2])
def test_clkbuf_delay_near_a_whole_period(delay_ps):
    codes = list(range(8))
    time, ci, ck, starts = synthetic_deck(codes, [40.0] * 8, clkbuf_delay_ps=delay_ps, jitter_ps=0.5)
    delay = blocks.phase_table(time, ci, ck, codes, starts, VDD)["clkbuf_delay_ps"]
    period_ps = PERIOD * 1e12
    error = (delay - delay_ps + period_ps / 2) % period_ps - period_ps / 2
    assert error == pytest.approx(0.0, abs=0.55)


def test_phase_table_skips_the_settling_period():
    # ck edges in the first period of each code carry the old code's phase
    codes = [0, 1]
    starts = blocks.phase_schedule(codes)
    stop = starts[-1] + blocks.PHASE_HOLD * PERIOD
    time = np.arange(0.0, stop + STEP / 2, STEP)
    ci_rises = blocks.BENCH_CLOCK_MIDDLE + 30e-12 + PERIOD * np.arange(int(stop / PERIOD) + 2)
    ck_rises = [rise + (60e-12 if rise < starts[1] + PERIOD / 2 else 20e-12) for rise in ci_rises]
    table = blocks.phase_table(time, clock_wave(time, ci_rises), clock_wave(time, ck_rises),
                               codes, starts, VDD)["ck_minus_ci_ps"]
    assert table[0] == pytest.approx(60.0, abs=0.05)
    assert table[1] == pytest.approx(20.0, abs=0.05)


def test_phase_table_repeated_time_point():
    codes = [0, 1, 2]
    time, ci, ck, starts = synthetic_deck(codes, [10.0, 12.0, 14.0], clkbuf_delay_ps=30.0)
    time, ci, ck = (np.insert(v, 500, v[500]) for v in (time, ci, ck))
    table = blocks.phase_table(time, ci, ck, codes, starts, VDD)
    assert table["ck_minus_ci_ps"][2] == pytest.approx(14.0, abs=0.05)


# ----------------------------------------------------------------------------
# Garbled or missing input
# ----------------------------------------------------------------------------

@pytest.fixture
def deck():
    codes = list(range(4))
    time, ci, ck, starts = synthetic_deck(codes, [10.0, 12.0, 14.0, 16.0], clkbuf_delay_ps=30.0)
    return time, ci, ck, codes, starts


def test_truncated_transient_fails(deck):
    time, ci, ck, codes, starts = deck
    end = time.size - int(PERIOD / STEP)
    with pytest.raises(spicelib.SimulationError):
        blocks.phase_table(time[:end], ci[:end], ck[:end], codes, starts, VDD)


def test_flat_ck_fails(deck):
    time, ci, ck, codes, starts = deck
    with pytest.raises(ValueError):
        blocks.phase_table(time, ci, np.zeros_like(ck), codes, starts, VDD)


def test_ck_stuck_during_one_code_fails(deck):
    time, ci, ck, codes, starts = deck
    ck = ck.copy()
    ck[(time > starts[2]) & (time < starts[3])] = 0.0
    with pytest.raises(ValueError):
        blocks.phase_table(time, ci, ck, codes, starts, VDD)


def test_non_finite_sample_fails(deck):
    time, ci, ck, codes, starts = deck
    ck = ck.copy()
    ck[100] = np.nan
    with pytest.raises(ValueError):
        blocks.phase_table(time, ci, ck, codes, starts, VDD)


def test_unequal_lengths_and_missing_starts_fail(deck):
    time, ci, ck, codes, starts = deck
    with pytest.raises(ValueError):
        blocks.phase_table(time, ci[:-1], ck, codes, starts, VDD)
    with pytest.raises(ValueError):
        blocks.phase_table(time, ci, ck, codes, starts[:-1], VDD)
