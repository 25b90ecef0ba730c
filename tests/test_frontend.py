# ============================================================================
# test_frontend.py  front-end bench measurements on known signals
# ============================================================================
import numpy as np
import pytest

from benches import frontend as fe


def port(z_diff, current=1e-3):
    """Pad voltages and currents of a balanced drive into z_diff."""
    z_diff = np.asarray(z_diff, dtype=complex)
    v = z_diff * current / 2
    return v, -v, np.full_like(v, current), np.full_like(v, -current)


# ----------------------------------------------------------------------------
# Return loss
# ----------------------------------------------------------------------------

def test_matched_load_has_no_return_loss():
    z = fe.differential_impedance(*port(np.full(5, 100.0)))
    assert np.allclose(z, 100.0)
    assert np.all(fe.return_loss_db(z) < -100)


@pytest.mark.parametrize("ohms", [50.0, 200.0])
def test_resistive_mismatch(ohms):
    z = fe.differential_impedance(*port(np.full(3, ohms)))
    assert fe.return_loss_db(z) == pytest.approx(-9.54, abs=0.01)


def test_pad_capacitance_at_6ghz():
    # 100 ohm with 150 fF a side (75 fF across the pads): |gamma| = x / |2 + jx|, x = wRC
    freq = np.array([6e9])
    z = 100 / (1 + 2j * np.pi * freq * 100 * 75e-15)
    rl = fe.return_loss_db(fe.differential_impedance(*port(z)))
    assert rl[0] == pytest.approx(-17.08, abs=0.03)


def test_worst_in_band_takes_highest_inside_band():
    freq = np.array([1e6, 1e7, 1e8, 1e9, 6e9, 2e10])
    rising = np.array([0.0, -30.0, -25.0, -20.0, -15.0, -1.0])
    assert fe.worst_in_band(freq, rising, 10e6, 6e9) == -15.0
    falling = np.array([0.0, -12.0, -18.0, -20.0, -25.0, -1.0])
    assert fe.worst_in_band(freq, falling, 10e6, 6e9) == -12.0


def test_worst_in_band_needs_the_whole_band():
    freq = np.array([1e7, 1e8, 1e9])
    with pytest.raises(fe.MeasureError):
        fe.worst_in_band(freq, np.zeros(3), 10e6, 6e9)
    with pytest.raises(fe.MeasureError):
        fe.worst_in_band(freq, np.zeros(2), 10e6, 1e9)


def test_missing_or_garbled_port_data_fails():
    with pytest.raises(fe.MeasureError):
        fe.differential_impedance([], [], [], [])
    with pytest.raises(fe.MeasureError):
        fe.differential_impedance([1.0], [np.nan], [1e-3], [-1e-3])
    with pytest.raises(fe.MeasureError):
        fe.differential_impedance([1.0], [0.0], [0.0], [0.0])


# ----------------------------------------------------------------------------
# Gain and peaking
# ----------------------------------------------------------------------------

def zero_pole(freq, zero=1e9, pole=10e9, gain=1.0):
    return gain * (1 + 1j * freq / zero) / (1 + 1j * freq / pole)


def test_peaking_of_a_zero_and_pole():
    freq = np.logspace(6, 10.5, 181)
    # |1 + 6j| / |1 + 0.6j| = 5.216
    assert fe.peaking_db(freq, zero_pole(freq)) == pytest.approx(14.35, abs=0.05)


def test_peaking_ignores_gain_and_sign():
    freq = np.logspace(6, 10.5, 181)
    reference = fe.peaking_db(freq, zero_pole(freq))
    assert fe.peaking_db(freq, zero_pole(freq, gain=-2.0)) == pytest.approx(reference, abs=1e-9)
    assert fe.gain_db_at(freq, zero_pole(freq, gain=2.0), 1e6) == pytest.approx(6.02, abs=0.01)


def test_peaking_outside_data_fails():
    freq = np.logspace(6, 9, 61)
    with pytest.raises(fe.MeasureError):
        fe.peaking_db(freq, zero_pole(freq))


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------

def test_linear_stage_does_not_compress():
    v_in = np.linspace(-0.3, 0.3, 121)
    assert fe.compression_db(v_in, 0.8 * v_in + 0.1, 0.25) == pytest.approx(0.0, abs=1e-6)


def test_tanh_compression():
    v_in = np.linspace(-0.3, 0.3, 1201)
    # at amplitude = V0 the loss is 20 log10(1 / tanh(1)) = 2.365 dB
    assert fe.compression_db(v_in, np.tanh(v_in / 0.25), 0.25) == pytest.approx(2.365, abs=0.01)
    assert fe.compression_db(v_in[::-1], -np.tanh(v_in[::-1] / 0.25), 0.25) == pytest.approx(2.365, abs=0.01)


def test_expansion_reads_negative():
    v_in = np.linspace(-0.3, 0.3, 1201)
    assert fe.compression_db(v_in, np.sinh(v_in / 0.25), 0.25) < -1.0


def test_short_sweep_fails():
    v_in = np.linspace(-0.2, 0.2, 81)
    with pytest.raises(fe.MeasureError):
        fe.compression_db(v_in, v_in, 0.25)
    with pytest.raises(fe.MeasureError):
        fe.compression_db([], [], 0.25)


# ----------------------------------------------------------------------------
# Largest lane input
# ----------------------------------------------------------------------------

def lane_band():
    return np.logspace(6, np.log10(50e9), 185)


def test_transfer_on_grid_keeps_gain_and_delay():
    freq = lane_band()
    delay = 30e-12
    grid = np.array([0.0, 5e5, 1e9, 6e9, 40e9, 60e9])
    h = fe.transfer_on_grid(freq, 0.5 * np.exp(-2j * np.pi * freq * delay), grid)
    assert np.allclose(np.abs(h[:5]), 0.5, rtol=1e-3)
    assert h[0] == pytest.approx(0.5)
    assert np.angle(h[3]) == pytest.approx(np.angle(np.exp(-2j * np.pi * 6e9 * delay)), abs=0.01)
    assert h[5] == 0


def test_transfer_on_grid_of_an_inverting_stage_is_negative_at_dc():
    h = fe.transfer_on_grid(lane_band(), -np.ones(185), np.array([0.0]))
    assert h[0] == pytest.approx(-1.0)


def test_flat_transfer_gives_the_long_run_level():
    # the pad pulse has no negative cursor, so the worst pattern is a long run
    # of ones: 1000 mV from the source times the channel's DC transfer
    from channel import description
    dc_level = 1000 * abs(description.transfer(np.array([1e3]))[0])
    assert fe.lane_peak_mv(lane_band(), np.ones(185)) == pytest.approx(dc_level, rel=0.01)


def test_lane_peak_scales_and_ignores_sign_and_delay():
    freq = lane_band()
    one = fe.lane_peak_mv(freq, np.ones(185))
    assert fe.lane_peak_mv(freq, 2 * np.ones(185)) == pytest.approx(2 * one, rel=1e-9)
    assert fe.lane_peak_mv(freq, -np.ones(185)) == pytest.approx(one, rel=1e-9)
    delayed = np.exp(-2j * np.pi * freq * 40e-12)
    assert fe.lane_peak_mv(freq, delayed) == pytest.approx(one, rel=0.002)


def test_peaking_raises_the_lane_peak_above_the_long_run_level():
    # a zero at 1 GHz and a pole at 10 GHz over-equalises the channel, and the
    # negative cursors it makes add to the worst pattern
    freq = lane_band()
    peaked = zero_pole(freq, gain=0.1)
    assert fe.lane_peak_mv(freq, peaked) > 1.1 * fe.lane_peak_mv(freq, np.full(185, 0.1))


def test_garbled_transfer_fails():
    freq = lane_band()
    with pytest.raises(fe.MeasureError):
        fe.lane_peak_mv(freq, np.where(freq > 1e9, np.nan, 1.0))
    with pytest.raises(fe.MeasureError):
        fe.lane_peak_mv(freq[::-1], np.ones(185))
    with pytest.raises(fe.MeasureError):
        fe.lane_peak_mv(freq[:3], np.ones(3))
    with pytest.raises(fe.MeasureError):
        fe.lane_peak_mv(freq, np.zeros(185))
    # 0.9 pi of phase between points is too sparse to follow
    sparse = np.linspace(1e6, 50e9, 20)
    with pytest.raises(fe.MeasureError):
        fe.lane_peak_mv(sparse, np.exp(-2j * np.pi * sparse * 0.45 / (sparse[1] - sparse[0])))


# ----------------------------------------------------------------------------
# Margins at the largest input
# ----------------------------------------------------------------------------

def swing_log(pos, neg):
    lines = []
    for side, margins in (("pos", pos), ("neg", neg)):
        for key, (vds, vdsat) in margins.items():
            lines.append(f"swing_{side} {key} {vds} {vdsat}")
    return "\n".join(lines) + "\n"


SWING_VALUES = {"swing_pos_v": 0.47, "swing_neg_v": -0.47, "swing_gate_pos_v": 0.25, "swing_gate_neg_v": -0.25}


@pytest.mark.parametrize("worse", ["pos", "neg"])
def test_swing_margin_takes_the_worse_sign(worse):
    low = {"xctle_n1": (0.10, 0.15), "xctle_n3": (0.30, 0.14), "xterm_n14": (0.17, 0.10)}
    high = {"xctle_n1": (0.40, 0.12), "xctle_n3": (0.28, 0.14), "xterm_n14": (0.18, 0.10)}
    pos, neg = (low, high) if worse == "pos" else (high, low)
    ctle, term, device = fe.swing_margins(swing_log(pos, neg), SWING_VALUES, 3)
    assert ctle == pytest.approx(-50.0)
    assert term == pytest.approx(70.0)
    assert device == f"xctle_n1 ({worse})"


@pytest.mark.parametrize("change", [
    {"swing_gate_pos_v": 0.0},
    {"swing_gate_neg_v": 0.25},
    {"swing_pos_v": 0.0},
    {"swing_neg_v": 0.47},
])
def test_swing_point_off_the_largest_input_fails(change):
    margins = {"xctle_n1": (0.3, 0.1), "xterm_n14": (0.2, 0.1)}
    values = dict(SWING_VALUES, **change)
    with pytest.raises(fe.MeasureError):
        fe.swing_margins(swing_log(margins, margins), values, 2)


def test_missing_swing_margins_fail():
    margins = {"xctle_n1": (0.3, 0.1), "xterm_n14": (0.2, 0.1)}
    with pytest.raises(fe.MeasureError):
        fe.swing_margins(swing_log(margins, {"xctle_n1": (0.3, 0.1)}), SWING_VALUES, 2)
    values = dict(SWING_VALUES)
    del values["swing_gate_neg_v"]
    with pytest.raises(fe.MeasureError):
        fe.swing_margins(swing_log(margins, margins), values, 2)


# ----------------------------------------------------------------------------
# Isolation
# ----------------------------------------------------------------------------

def test_rms_of_a_sine_on_uneven_steps():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 2e-9], rng.uniform(0, 2e-9, 4000))))
    wave = 0.3 + 0.2 * np.sin(2 * np.pi * 3e9 * t)
    assert fe.rms_ac(t, wave, 0.0, 2e-9) == pytest.approx(0.2 / np.sqrt(2), rel=0.01)


def test_isolation_ratio_and_order():
    assert fe.ratio_db(0.001, 0.1) == pytest.approx(-40.0)
    assert fe.ratio_db(0.1, 0.001) == pytest.approx(40.0)
    with pytest.raises(fe.MeasureError):
        fe.ratio_db(0.0, 0.1)


def test_rms_window_outside_waveform_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(fe.MeasureError):
        fe.rms_ac(t, np.zeros(100), 0.5e-9, 2e-9)


# ----------------------------------------------------------------------------
# Power-up settling
# ----------------------------------------------------------------------------

def test_settling_of_an_exponential():
    tau = 0.2e-9
    t = np.linspace(0, 3e-9, 30001)
    wave = 0.5 * (1 - np.exp(-t / tau))
    assert fe.settling_time(t, wave, 0.5) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert fe.settling_time(t, wave, 0.5, fraction=0.1) == pytest.approx(tau * np.log(10), rel=1e-3)


def test_settling_from_above_matches_from_below():
    tau = 0.2e-9
    t = np.linspace(0, 3e-9, 30001)
    wave = 0.5 * (1 + np.exp(-t / tau))
    assert fe.settling_time(t, wave, 0.5) == pytest.approx(tau * np.log(100), rel=1e-3)


def test_settling_of_a_supply_ramp():
    # 0 to 0.5 V in 100 ps, then flat: within 5 mV from 99 ps
    t = np.array([0.0, 100e-12, 2e-9])
    wave = np.array([0.0, 0.5, 0.5])
    assert fe.settling_time(t, wave, 0.5) == pytest.approx(99e-12, rel=1e-9)


def test_settling_counts_a_late_excursion():
    t = np.linspace(0, 5e-9, 5001)
    wave = np.full(t.shape, 0.5)
    wave[(t > 3e-9) & (t < 3.5e-9)] = 0.52
    assert fe.settling_time(t, wave, 0.5) == pytest.approx(3.5e-9, abs=2e-12)
    assert fe.settling_time(t, np.full(t.shape, 0.5), 0.5) == 0.0


def test_slow_reference_fails():
    # 28.6 ns, the old divider at tt, is not settled within a 6 ns run
    t = np.linspace(0, 6e-9, 601)
    with pytest.raises(fe.MeasureError):
        fe.settling_time(t, 0.5 * (1 - np.exp(-t / 28.6e-9)), 0.5)


def test_garbled_settling_input_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(fe.MeasureError):
        fe.settling_time(t, np.full(10, 0.5), 0.5)
    with pytest.raises(fe.MeasureError):
        fe.settling_time(t, np.where(t > 5e-10, np.nan, 0.5), 0.5)
    with pytest.raises(fe.MeasureError):
        fe.settling_time(t[::-1], np.full(11, 0.5), 0.5)
    with pytest.raises(fe.MeasureError):
        fe.settling_time(t, np.zeros(11), 0.0)
    with pytest.raises(fe.MeasureError):
        fe.settling_time([], [], 0.5)


def test_missing_power_up_results_fail(tmp_path):
    with pytest.raises(fe.MeasureError):
        fe.evaluate_ramp(tmp_path, "vcm_ref_final_v = 0.5\nramp_done = 1\n")
    (tmp_path / "ramp.txt").write_text("time a b c\n0 0 0 0\n1e-9 0.5 0.5 0.3\n")
    with pytest.raises(fe.MeasureError):
        fe.evaluate_ramp(tmp_path, "ramp_done = 1\n")
    with pytest.raises(fe.MeasureError):
        fe.evaluate_ramp(tmp_path, "vcm_ref_final_v = 0.5\nramp_done = 1\n")


# ----------------------------------------------------------------------------
# Transmitter common-mode range
# ----------------------------------------------------------------------------

def cm_sweep():
    return np.linspace(0.35, 0.65, 121)


def test_ideal_follower_fills_the_window():
    tx = cm_sweep()
    assert fe.follow_range(tx, tx, tx) == pytest.approx((0.45, 0.55), abs=1e-9)


def test_range_from_the_follow_tolerance():
    # vcm moves half as far as the transmitter, 10 mV off at 0.48 and 0.52 V
    tx = cm_sweep()
    vcm = 0.5 + 0.5 * (tx - 0.5)
    assert fe.follow_range(tx, vcm, vcm) == pytest.approx((0.48, 0.52), abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_range_ends_from_each_side(reverse):
    tx = cm_sweep()
    order = slice(None, None, -1) if reverse else slice(None)
    low = np.maximum(tx, 0.47)
    assert fe.follow_range(tx[order], low[order], low[order]) == pytest.approx((0.46, 0.55), abs=1e-9)
    high = np.minimum(tx, 0.53)
    assert fe.follow_range(tx[order], high[order], high[order]) == pytest.approx((0.45, 0.54), abs=1e-9)


def test_input_window_shifts_the_range():
    # CTLE input 20 mV above the transmitter leaves the window at 0.43 and 0.53 V
    tx = cm_sweep()
    assert fe.follow_range(tx, tx, tx + 0.02) == pytest.approx((0.43, 0.53), abs=1e-9)
    assert fe.follow_range(tx, tx, tx - 0.02) == pytest.approx((0.47, 0.57), abs=1e-9)


def test_range_that_cannot_be_measured_fails():
    tx = cm_sweep()
    with pytest.raises(fe.MeasureError):
        fe.follow_range(tx, tx + 0.02, tx)
    with pytest.raises(fe.MeasureError):
        fe.follow_range(tx[:20], tx[:20], tx[:20])
    narrow = np.linspace(0.47, 0.53, 25)
    with pytest.raises(fe.MeasureError):
        fe.follow_range(narrow, narrow, narrow)
    with pytest.raises(fe.MeasureError):
        fe.follow_range(tx, np.where(tx > 0.6, np.nan, tx), tx)
    with pytest.raises(fe.MeasureError):
        fe.follow_range(tx, tx[:-1], tx)
    with pytest.raises(fe.MeasureError):
        fe.follow_range(np.repeat(tx, 2), np.repeat(tx, 2), np.repeat(tx, 2))


# ----------------------------------------------------------------------------
# Stimulus and files
# ----------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = fe.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len({tuple(bits[i:i + 7]) for i in range(127)}) == 127


def test_pwl_times_rise():
    fields = fe.pwl_text([1, 0, 0, 1], 1.0, 0.0).split()
    times = [float(f) for f in fields[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_pwl_times_at_full_precision():
    fields = fe.pwl_text([1, 0, 0, 1], 0.25, -0.25).split()
    times = [float(f) for f in fields[0::2]]
    levels = [float(f) for f in fields[1::2]]
    assert times[1:5] == [fe.UI, fe.UI + fe.EDGE, 2 * fe.UI, 2 * fe.UI + fe.EDGE]
    assert levels[:3] == [0.0, 0.0, 0.25]
    assert levels[4] == -0.25


def test_ramp_deck_times_at_full_precision():
    deck = fe.build_ramp_deck()
    assert f"pwl(0 0 {fe.RAMP_S!r} {{vdd}})" in deck
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert [float(f) for f in tran.split()[1:]] == [1e-12, fe.RAMP_STOP_S, 0.0, fe.RAMP_MAX_STEP]


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(fe.MeasureError):
        fe.read_table(tmp_path / "absent.txt", 5)
    bad = tmp_path / "bad.txt"
    bad.write_text("time a b\n0 1 2\n1 2 3\n")
    with pytest.raises(fe.MeasureError):
        fe.read_table(bad, 5)


def test_ac_file_round_trip(tmp_path):
    freq = np.logspace(6, 10, 41)
    z = np.full(freq.shape, 50.0 + 0j)
    v_p, v_n, i_p, i_n = port(z)
    gate_p, gate_n = v_p / 2, v_n / 2
    out = zero_pole(freq) * (gate_p - gate_n)
    columns = [v_p, v_n, i_p, i_n, gate_p, gate_n, out / 2, -out / 2]
    table = np.column_stack([freq] + [part for c in columns for part in (c.real, c.imag)])
    path = tmp_path / "ac.txt"
    np.savetxt(path, table, header="frequency ...", comments="")
    f, z_read, pad_gain, gate_gain = fe.read_ac(path)
    assert np.allclose(z_read, 50.0)
    assert np.allclose(gate_gain, zero_pole(freq))
    assert np.allclose(pad_gain, zero_pole(freq) / 2)


def test_margins_parse():
    log = "margin xctle_n1 0.25 0.10\nmargin xterm_n4 0.2 0.15\nother = 1\n"
    assert fe.vds_margins(log) == pytest.approx({"xctle_n1": 0.15, "xterm_n4": 0.05})


def test_missing_figure_in_log_fails(tmp_path):
    log = "term_power_mw = 0.04\nctle_power_mw = 0.7\nvcm_v = 0.5\n"
    with pytest.raises(fe.MeasureError):
        fe.evaluate(tmp_path, log, 0)


def test_margin_lines_skip_diodes_and_switches():
    netlist = """.subckt ctle inp inn outp outn code[3] code[2] code[1] code[0] vbn vdd vss
N1 outn inp sp vss nmos_slvt nfin=120 l=20n
N7 bank_p0 code[0] vss vss nmos_slvt nfin=12 l=20n
N17 cmfb_x cmfb_x vdd vdd pmos_slvt nfin=32 l=20n
.ends
"""
    connections = "a b c d e f g h vbn vddc 0".split()
    lines = fe.margin_lines(netlist, "ctle", "xctle", connections)
    assert lines == ["let vds_xctle_n1 = abs(v(d) - v(xctle.sp))",
                     'echo "margin xctle_n1 $&vds_xctle_n1 $&@n.xctle.n1[vdssat]"']
    labelled = fe.margin_lines(netlist, "ctle", "xctle", connections, "swing_neg")
    assert labelled[1] == 'echo "swing_neg xctle_n1 $&vds_xctle_n1 $&@n.xctle.n1[vdssat]"'
    with pytest.raises(fe.MeasureError):
        fe.margin_lines(netlist, "rx_term", "xterm", connections)
