# ============================================================================
# test_launch.py  bench transmitter through the channel against the model
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spicelib, tx  # noqa: E402
from benches.measure import read_wrdata  # noqa: E402
from channel import description, spice  # noqa: E402
from model.params import FIELDS  # noqa: E402
from model.pulse import Transfer, frequency_grid, summer_pulse_for  # noqa: E402

WORK = ROOT / "build" / "work" / "launch" / "tests"
NETLIST = ROOT / "channel" / "channel.sp"

UI = description.UI_S
LEAD_ZEROS = 4
GAP_ZEROS = 24
RUN_ONES = 40
BITS = [0] * LEAD_ZEROS + [1] + [0] * GAP_ZEROS + [1] * RUN_ONES
ISOLATED = LEAD_ZEROS
LAST_ONE = len(BITS) - 1
# the bench sources hold the last level after the last bit
SENT = BITS + [BITS[-1]] * 64
TAIL_UI = 8
TOLERANCE = 0.02


# ----------------------------------------------------------------------------
# Model pad pulse
# ----------------------------------------------------------------------------
def model_pad_pulse():
    """Model pulse for one +1 bit at the pad, mV, with a flat front end."""
    params = {name: FIELDS[name][1] for name in ("ui_s", "launch_mvppd", "tx_pole_hz")}
    grid = frequency_grid(params["ui_s"])[0]
    channel = Transfer(grid, description.transfer(grid))
    return summer_pulse_for(channel, grid, np.ones(grid.size, complex), params)


def model_wave(t_s, p_mv, bits, times):
    """Pad voltage in mV for bits sent after a long run of zeros, by superposition."""
    dt = t_s[1] - t_s[0]
    level = np.sum(p_mv) * dt / UI
    wave = np.full(np.shape(times), -level)
    for index, bit in enumerate(bits):
        if bit:
            wave += 2 * np.interp(np.asarray(times) - index * UI, t_s, p_mv, left=0.0, right=0.0)
    return wave


# ----------------------------------------------------------------------------
# Bench transmitter through the channel
# ----------------------------------------------------------------------------
def pad_waveform(folder, swing_vppd=tx.SWING_VPPD):
    """Differential pad voltage in mV from ngspice, with the receiver's 100 ohm and 150 fF a side."""
    # the pad lags the source by the flight time, about 36 UI
    stop = (len(BITS) + TAIL_UI) * UI + description.flight_time()
    deck = "\n".join([
        "* launch  bench transmitter through the channel into the receiver load",
        f'.include "{NETLIST}"',
        tx.transmitter_lines(BITS, UI, "txp", "txn", swing_vppd=swing_vppd),
        "Xchannel txp txn padp padn channel",
        spice.termination_lines("padp", "padn"),
        f".tran 1p {stop:.6g} 0 1p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata pad.txt v(padp)-v(padn)",
        ".endc",
        ".end",
    ]) + "\n"
    folder = spicelib.prepare_folder(folder)
    (folder / "pad.txt").unlink(missing_ok=True)
    spicelib.run(deck, folder, name="launch")
    data = read_wrdata(folder / "pad.txt")
    if data.shape[1] != 2 or data[-1, 0] < 0.999 * stop:
        raise spicelib.SimulationError(f"launch run stopped at {data[-1, 0]:.4g} s of {stop:.4g} s")
    return data[:, 0], data[:, 1] * 1e3


def compare(t_s, v_mv, pulse_t, pulse_mv):
    """Main cursor and long-run level of the bench against the model, each as a ratio."""
    peak_index = int(np.argmax(pulse_mv))
    t_peak = pulse_t[peak_index]
    zero_level = float(np.mean(v_mv[t_s < 0.5 * t_peak]))

    # isolated bit: the window ends before the run of ones can reach the pad
    # The model's pulse is a +1 bit against a -1 background, so the bench's rise over the
    # zero level is halved.
    window = (t_s > ISOLATED * UI) & (t_s < (LEAD_ZEROS + 1 + GAP_ZEROS) * UI + 0.5 * t_peak)
    bench_cursor = (np.max(v_mv[window]) - zero_level) / 2
    bench_cursor_time = t_s[window][np.argmax(v_mv[window])] - ISOLATED * UI

    at = LAST_ONE * UI + t_peak
    if at > t_s[-1]:
        raise spicelib.SimulationError("the last one of the run reaches the pad after the run stops")
    bench_level = float(np.interp(at, t_s, v_mv))
    model_level = float(model_wave(pulse_t, pulse_mv, SENT, at))
    return {
        "zero_level_mv": zero_level,
        "bench_cursor_mv": float(bench_cursor),
        "model_cursor_mv": float(pulse_mv[peak_index]),
        "cursor_ratio": float(bench_cursor / pulse_mv[peak_index]),
        "bench_peak_s": float(bench_cursor_time),
        "model_peak_s": float(t_peak),
        "bench_level_mv": bench_level,
        "model_level_mv": model_level,
        "level_ratio": bench_level / model_level,
        "model_dc_level_mv": float(np.sum(pulse_mv) * (pulse_t[1] - pulse_t[0]) / UI),
    }


@pytest.fixture(scope="module")
def pulse():
    return model_pad_pulse()


@pytest.fixture(scope="module")
def launch(pulse):
    t, v = pad_waveform(WORK / "launch")
    result = compare(t, v, *pulse)
    print(f"\npad cursor {result['bench_cursor_mv']:.2f} mV against {result['model_cursor_mv']:.2f} mV, "
          f"run of ones {result['bench_level_mv']:.2f} mV against {result['model_level_mv']:.2f} mV")
    return result


# ----------------------------------------------------------------------------
# Model side
# ----------------------------------------------------------------------------
def test_model_launch_is_the_description_constant():
    assert FIELDS["launch_mvppd"][1] == description.LAUNCH_MVPPD == 1000.0
    assert tx.SWING_VPPD == pytest.approx(description.LAUNCH_MVPPD / 1e3)


def test_model_pad_pulse_is_the_scaled_description_pulse(pulse):
    t, p = pulse
    td, vd = description.pulse(ui_s=UI)
    assert np.max(p) == pytest.approx(description.LAUNCH_MVPPD * np.max(vd), rel=0.01)
    assert t[np.argmax(p)] == pytest.approx(td[np.argmax(vd)], abs=3e-12)
    # about 205 mV at the pad, and just under half the launch for a long run
    assert 180 < np.max(p) < 230
    level = np.sum(p) * (t[1] - t[0]) / UI
    assert level == pytest.approx(description.LAUNCH_MVPPD * abs(description.transfer(0.0)), rel=0.01)


def test_superposition_of_a_single_bit_is_the_pulse(pulse):
    t, p = pulse
    times = np.arange(0, 40) * UI + t[np.argmax(p)]
    level = np.sum(p) * (t[1] - t[0]) / UI
    wave = model_wave(t, p, [1], times)
    assert wave[0] + level == pytest.approx(2 * np.max(p), rel=1e-9)
    assert wave[-1] == pytest.approx(-level, abs=0.01 * level)


# ----------------------------------------------------------------------------
# Bench against model
# ----------------------------------------------------------------------------
def test_main_cursor_matches_model(launch):
    assert launch["cursor_ratio"] == pytest.approx(1.0, abs=TOLERANCE)
    assert launch["bench_peak_s"] == pytest.approx(launch["model_peak_s"], abs=5e-12)


def test_long_run_level_matches_model(launch):
    assert launch["bench_level_mv"] > 0
    assert launch["level_ratio"] == pytest.approx(1.0, abs=TOLERANCE)
    assert launch["zero_level_mv"] == pytest.approx(-launch["model_dc_level_mv"], rel=TOLERANCE)


def test_half_launch_is_caught(pulse):
    # half the launch, 0.25 V a side open circuit
    t, v = pad_waveform(WORK / "half_launch", swing_vppd=tx.SWING_VPPD / 2)
    result = compare(t, v, *pulse)
    assert abs(result["cursor_ratio"] - 1.0) > 10 * TOLERANCE
    assert abs(result["level_ratio"] - 1.0) > 10 * TOLERANCE
    assert result["cursor_ratio"] == pytest.approx(0.5, abs=TOLERANCE)


def test_missing_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", lambda deck, folder, name="bench", timeout_count=None: "")
    with pytest.raises((spicelib.SimulationError, OSError)):
        pad_waveform(tmp_path / "nothing")


def test_short_waveform_fails(tmp_path, monkeypatch):
    def stopped_early(deck, folder, name="bench", timeout_count=None):
        (Path(folder) / "pad.txt").write_text("time v(padp)-v(padn)\n0 -0.49\n1e-9 -0.49\n")
        return ""

    monkeypatch.setattr(spicelib, "run", stopped_early)
    with pytest.raises(spicelib.SimulationError):
        pad_waveform(tmp_path / "short")
