# ============================================================================
# test_measure.py  known-answer tests of the lane bench measures
# ============================================================================
import numpy as np
import pytest

from benches.measure import (Eye, align_and_compare, energy_by_supply, err_check,
                             eye_from_waveform, sample_waveform, worse_eye)
from channel.description import BIT_RATE, UI_S

UI = UI_S


# ----------------------------------------------------------------------------
# Bit comparison
# ----------------------------------------------------------------------------

def random_bits(count, seed=3):
    return np.random.default_rng(seed).integers(0, 2, count)


def test_align_finds_shift_and_counts_flipped_bits():
    sent = random_bits(300)
    received = np.concatenate((random_bits(17, seed=9), sent))
    received[[40, 100, 250]] ^= 1
    result = align_and_compare(sent, received, max_shift=40)
    assert result.shift == 17
    assert result.errors == 3
    assert result.bits == 300


def test_align_counts_whole_overlap_at_zero_shift():
    sent = random_bits(200)
    received = np.concatenate((sent[:150], [1 - sent[150]]))
    result = align_and_compare(sent, received, max_shift=10)
    assert result == (1, 151, 0)


def test_align_does_not_accept_an_inverted_stream():
    sent = random_bits(200)
    result = align_and_compare(sent, 1 - sent, max_shift=5)
    assert result.errors > 60


@pytest.mark.parametrize("received, max_shift", [
    ([], 0),
    ([0, 1, 1], 3),
    ([0, 1, 2, 1], 0),
    ([0, 1, np.nan, 1], 0),
    ([0, 1, 1, 0], -1),
])
def test_align_rejects_short_or_garbled_streams(received, max_shift):
    with pytest.raises(ValueError):
        align_and_compare([0, 1, 1, 0], received, max_shift)


def test_align_rejects_empty_sent_stream():
    with pytest.raises(ValueError):
        align_and_compare([], [0, 1], 0)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def pulse_mv(tau):
    """100 mV triangle of half-width 1 UI and a 20 mV plateau 1.45 to 2.55 UI later."""
    triangle = 100 * np.maximum(0, 1 - np.abs(tau) / UI)
    plateau = 20 * ((tau >= 1.45 * UI) & (tau <= 2.55 * UI))
    return triangle + plateau


def nrz_waveform(bits, samples_per_ui=64):
    """Differential waveform in volts, with bit k centred at (k + 0.5) UI."""
    t = np.arange((len(bits) + 4) * samples_per_ui + 1) * UI / samples_per_ui
    v = np.zeros_like(t)
    for k, bit in enumerate(bits):
        v += (2 * bit - 1) * pulse_mv(t - (k + 0.5) * UI)
    return t, 1e-3 * v


def eye_case(shift_ui=0.0):
    bits = random_bits(200, seed=5)
    t, v = nrz_waveform(bits)
    judged = np.arange(4, 196)
    sample_times = (judged + 0.5 + shift_ui) * UI
    return t, v, sample_times, bits[judged]


def test_eye_of_known_waveform():
    # worst one at offset d is 80 - 200 |d| mV, so 160 mV high and 0.8 UI wide
    eye = eye_from_waveform(*eye_case(), ui_s=UI)
    assert eye.height_mv == pytest.approx(160, abs=0.5)
    assert eye.width_ui == pytest.approx(0.8, abs=0.005)


def test_eye_sampled_off_centre_keeps_both_edges():
    # sampling 0.1 UI late: open from -0.5 to +0.3 UI around the instant
    eye = eye_from_waveform(*eye_case(0.1), ui_s=UI)
    assert eye.height_mv == pytest.approx(120, abs=0.5)
    assert eye.width_ui == pytest.approx(0.8, abs=0.005)


def test_eye_closed_at_the_instant_has_no_width():
    eye = eye_from_waveform(*eye_case(0.45), ui_s=UI)
    assert eye.height_mv < 0
    assert eye.width_ui == 0


def test_worse_eye_picks_each_figure_in_either_order():
    a = Eye(50.0, 0.40)
    b = Eye(40.0, 0.50)
    assert worse_eye(a, b) == (40.0, 0.40)
    assert worse_eye(b, a) == (40.0, 0.40)


def test_eye_rejects_garbled_input():
    t, v, times, bits = eye_case()
    with pytest.raises(ValueError):
        eye_from_waveform(t, v[:-1], times, bits, UI)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        eye_from_waveform(t, bad, times, bits, UI)
    with pytest.raises(ValueError):
        eye_from_waveform(t, v, times, bits[:-1], UI)
    with pytest.raises(ValueError):
        eye_from_waveform(t, v, times, np.ones_like(bits), UI)
    with pytest.raises(ValueError):
        eye_from_waveform(t, v, times + 10 * UI, bits, UI)
    with pytest.raises(ValueError):
        eye_from_waveform(t[::-1], v, times, bits, UI)


def test_sample_waveform_returns_millivolts():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.1, -0.1])
    assert sample_waveform(t, v, [0.5, 1.5]) == pytest.approx([50.0, 0.0])
    with pytest.raises(ValueError):
        sample_waveform(t, v, [2.5])


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def test_energy_of_constant_currents():
    t = np.linspace(0, 10e-9, 101)
    result = energy_by_supply(t, {"ctle": np.full(t.size, 1e-3), "clock": np.full(t.size, 2e-3)},
                              vdd=0.7, bit_rate=BIT_RATE)
    assert result["power_mw"]["ctle"] == pytest.approx(0.7)
    assert result["power_mw"]["clock"] == pytest.approx(1.4)
    assert result["pj_per_bit"]["ctle"] == pytest.approx(0.7e-3 / BIT_RATE * 1e12)
    assert result["total_power_mw"] == pytest.approx(2.1)
    assert result["total_pj_per_bit"] == pytest.approx(0.175)


def test_energy_uses_only_the_window_and_each_groups_voltage():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where((t >= 2e-9) & (t <= 8e-9), 1e-3, 10e-3)
    ramp = 2e-3 * (t - 2e-9) / 6e-9
    result = energy_by_supply(t, {"summers": current, "slicers": ramp},
                              vdd={"summers": 0.7, "slicers": 0.665}, bit_rate=BIT_RATE,
                              t_start=2e-9, t_stop=8e-9)
    assert result["power_mw"]["summers"] == pytest.approx(0.7, rel=1e-3)
    assert result["power_mw"]["slicers"] == pytest.approx(0.665, rel=1e-3)


def test_energy_rejects_swapped_sign_and_garbled_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="sign"):
        energy_by_supply(t, {"ctle": np.full(t.size, -1e-3)}, 0.7, BIT_RATE)
    with pytest.raises(ValueError):
        energy_by_supply(t, {"ctle": np.full(t.size - 1, 1e-3)}, 0.7, BIT_RATE)
    with pytest.raises(ValueError):
        energy_by_supply(t, {}, 0.7, BIT_RATE)
    with pytest.raises(ValueError):
        energy_by_supply(t, {"ctle": np.full(t.size, 1e-3)}, 0.7, BIT_RATE, t_start=0.5e-9, t_stop=2e-9)
    with pytest.raises(KeyError):
        energy_by_supply(t, {"ctle": np.full(t.size, 1e-3)}, {"clock": 0.7}, BIT_RATE)


# ----------------------------------------------------------------------------
# Error bits
# ----------------------------------------------------------------------------

def err_case():
    sent = np.array([1, 0, 1, 1, 0, 1, 0, 0, 1, 1])
    samples = np.where(sent == 1, [130, 0, 70, 130, 0, 70, 0, 0, 130, 70], -100.0)
    err = (samples > 100).astype(int)
    return sent, err, samples


def test_err_check_of_aligned_stream():
    sent, err, samples = err_case()
    assert err_check(sent, err, samples, 100.0) == (0, 0, True)


def test_err_check_counts_slips_and_disagreements():
    sent, err, samples = err_case()
    slipped = np.roll(err, 1)
    # ones moved onto sent zeros at bits 1 and 4, and 6 bits differ from the summer
    result = err_check(sent, slipped, samples, 100.0)
    assert result.err_slips == 2
    assert result.err_disagreements == 6
    # against a 50 mV level the three 70 mV ones should have set their error bits
    result = err_check(sent, err, samples, 50.0)
    assert result == (0, 3, True)


def test_err_check_flags_a_stuck_stream():
    sent, _, samples = err_case()
    assert err_check(sent, np.zeros(sent.size, int), samples, 100.0).both_values is False


def test_err_check_rejects_garbled_input():
    sent, err, samples = err_case()
    with pytest.raises(ValueError):
        err_check(sent, err[:-1], samples, 100.0)
    with pytest.raises(ValueError):
        err_check(sent, err + 1, samples, 100.0)
    with pytest.raises(ValueError):
        err_check(sent, err, np.full(sent.size, np.nan), 100.0)
    with pytest.raises(ValueError):
        err_check([], [], [], 100.0)
