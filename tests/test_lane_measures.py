# ============================================================================
# test_lane_measures.py  lane bench edges, retiming edge and bit comparison
# ============================================================================
import numpy as np
import pytest

from benches import blocks, lane


def test_edges_known_crossings():
    time = np.linspace(0, 1e-9, 10001)
    wave = np.sin(2 * np.pi * 2e9 * time)
    rises = blocks.edges(time, wave, 0.5, rising=True)
    falls = blocks.edges(time, wave, 0.5, rising=False)
    period = 0.5e-9
    assert rises == pytest.approx([period / 12, period * 13 / 12], abs=2e-13)
    assert falls == pytest.approx([period * 5 / 12, period * 17 / 12], abs=2e-13)


def test_edges_level_shifts_crossing():
    time = np.linspace(0, 100e-12, 1001)
    ramp = time / 100e-12
    assert blocks.edges(time, ramp, 0.25) == pytest.approx([25e-12], abs=1e-15)
    assert len(blocks.edges(time, ramp, 0.25, rising=False)) == 0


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


def test_interpolator_setting_picks_nearest_code():
    phases = {"ck_minus_ci_ps": {0: 80.0, 1: 160.0, 2: 1.0, 3: 50.0}, "clkbuf_delay_ps": 25.0}
    code, offset, sel = lane.interpolator_setting(phases, aux_delay_ps=46.0)
    assert code == 2
    assert offset == pytest.approx(1.0)
    assert sel == 3
    phases["ck_minus_ci_ps"][2] = 10.0
    code, offset, _ = lane.interpolator_setting(phases, aux_delay_ps=46.0)
    assert code == 1
    assert offset == pytest.approx(160.0 - 1e12 * blocks.PERIOD)
