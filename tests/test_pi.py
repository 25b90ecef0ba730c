# ============================================================================
# test_pi.py  interpolator phase measurement
# ============================================================================
import numpy as np
import pytest

from benches import pi_sweep
from benches.measure import crossings

STEP = 360.0 / 64


def ramp(start=0.0):
    return (start + STEP * np.arange(64)) % 360.0


# ----------------------------------------------------------------------------
# Turn figures
# ----------------------------------------------------------------------------

def test_perfect_ramp():
    figures = pi_sweep.turn_figures(ramp(37.0))
    assert figures["steps_per_ui"] == 32
    assert figures["reversals"] == 0
    assert figures["inl_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["turn_deg"] == pytest.approx(360.0)


def test_swapped_pair_of_codes():
    phases = ramp(300.0)
    phases[[10, 11]] = phases[[11, 10]]
    figures = pi_sweep.turn_figures(phases)
    assert figures["reversals"] == 1
    assert figures["steps_per_ui"] == 31.5
    assert figures["step_min_deg"] == pytest.approx(-STEP)
    assert figures["step_max_deg"] == pytest.approx(2 * STEP)


def test_turn_that_runs_backwards():
    figures = pi_sweep.turn_figures((-STEP * np.arange(64)) % 360.0)
    assert figures["reversals"] == 64
    assert figures["steps_per_ui"] == 0
    assert figures["turn_deg"] == pytest.approx(-360.0)


def test_inl_of_one_bump():
    phases = ramp(10.0)
    phases[20] += 6.0
    assert pi_sweep.turn_figures(phases)["inl_deg"] == pytest.approx(3.0)


def test_inl_of_a_sine_error():
    codes = np.arange(64)
    phases = (STEP * codes + 10.0 * np.sin(2 * np.pi * codes / 64)) % 360.0
    assert pi_sweep.turn_figures(phases)["inl_deg"] == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("phases", [[0.0, 10.0], [0.0, np.nan, 20.0, 30.0], [[0.0, 1.0], [2.0, 3.0]]])
def test_turn_figures_rejects_garbled_input(phases):
    with pytest.raises(ValueError):
        pi_sweep.turn_figures(np.array(phases, dtype=float))


# ----------------------------------------------------------------------------
# Edges and phases
# ----------------------------------------------------------------------------

def test_rising_edges_of_a_sine():
    t = np.linspace(0.0, 1.0, 10001)
    v = np.sin(2 * np.pi * 3 * t)
    edges = crossings(t, v, 0.5)
    assert edges == pytest.approx([1 / 36, 13 / 36, 25 / 36], abs=1e-5)


def test_rising_edges_ignores_falling_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([1.0, 0.0, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.25) == pytest.approx([1.25])


@pytest.mark.parametrize("t, v", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0]), np.array([0.0])),
])
def test_rising_edges_rejects_garbled_input(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)


def test_edge_phase_quarter_period():
    period = 1.0
    reference = np.arange(10) * period
    assert pi_sweep.edge_phase(reference, reference[2:5] + 0.25, period) == pytest.approx(90.0)
    assert pi_sweep.edge_phase(reference, reference[2:5] + 0.75, period) == pytest.approx(270.0)


def test_edge_phase_across_the_wrap():
    reference = np.arange(10.0)
    edges = np.array([3.01, 4.99])
    assert pi_sweep.edge_phase(reference, edges, 1.0) == pytest.approx(0.0, abs=1e-6)


def test_edge_phase_needs_edges():
    reference = np.arange(10.0)
    with pytest.raises(ValueError):
        pi_sweep.edge_phase(reference, np.array([]), 1.0)
    with pytest.raises(ValueError):
        pi_sweep.edge_phase(reference + 5.0, np.array([2.0]), 1.0)
    with pytest.raises(ValueError):
        pi_sweep.edge_phase(np.array([0.0]), np.array([3.2]), 1.0)


def test_worst_keeps_sign_in_both_orders():
    assert pi_sweep.worst([1.0, -3.0, 2.0]) == -3.0
    assert pi_sweep.worst([2.0, -3.0, 1.0]) == -3.0
    assert pi_sweep.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        pi_sweep.worst([])
    with pytest.raises(ValueError):
        pi_sweep.worst([1.0, float("nan")])


# ----------------------------------------------------------------------------
# Whole analysis on synthetic waveforms
# ----------------------------------------------------------------------------

def square(t, delay, period, vdd, edge=10e-12):
    position = ((t - delay) % period) / period
    rise = edge / period
    wave = np.clip(position / rise, 0.0, 1.0) - np.clip((position - 0.5) / rise, 0.0, 1.0)
    return vdd * wave


def synthetic(lags_deg, vdd=0.7, ipi=-1e-3, iclk=-0.5e-3):
    codes = list(range(len(lags_deg)))
    starts = pi_sweep.code_schedule(codes)
    stop = starts[-1] + pi_sweep.HOLD_PERIODS * pi_sweep.PERIOD
    t = np.arange(0.0, stop, 0.5e-12)
    period = pi_sweep.PERIOD
    ck = np.zeros_like(t)
    for code, start in enumerate(starts):
        inside = (t >= start) & (t < start + pi_sweep.HOLD_PERIODS * period)
        ck[inside] = square(t[inside], 5e-12 + lags_deg[code] / 360 * period, period, vdd)
    ckb = vdd - ck
    ci = square(t, 5e-12, period, vdd)
    columns = [vdd + 0 * t, ci, ck, ckb, ipi + 0 * t, iclk + 0 * t]
    data = np.empty((t.size, 12))
    for i, column in enumerate(columns):
        data[:, 2 * i] = t
        data[:, 2 * i + 1] = column
    return data, codes, starts


def test_analyse_synthetic_turn():
    lags = (60.0 + STEP * np.arange(64)) % 360.0
    data, codes, starts = synthetic(lags)
    phases, figures = pi_sweep.analyse(data, codes, starts)
    assert phases == pytest.approx(lags, abs=0.05)
    assert figures["steps_per_ui"] == 32
    assert figures["reversals"] == 0
    assert figures["inl_deg"] < 0.05
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert figures["clkbuf_power_mw"] == pytest.approx(0.35, rel=1e-3)
    assert figures["code0_delay_ps"] == pytest.approx(60.0 / 360 * 1e3 / 6, abs=0.05)
    assert abs(figures["ckb_skew_ps"]) < 0.1


def test_analyse_reports_a_reversal():
    lags = (60.0 + STEP * np.arange(64)) % 360.0
    lags[[40, 41]] = lags[[41, 40]]
    data, codes, starts = synthetic(lags)
    figures = pi_sweep.analyse(data, codes, starts)[1]
    assert figures["reversals"] == 1
    assert figures["steps_per_ui"] == 31.5


def test_analyse_fails_without_output_edges():
    lags = np.zeros(64)
    data, codes, starts = synthetic(lags)
    data[:, 5] = 0.0
    with pytest.raises(ValueError):
        pi_sweep.analyse(data, codes, starts)
