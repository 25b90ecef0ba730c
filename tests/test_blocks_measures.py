# ============================================================================
# test_blocks_measures.py  block measurements on synthetic ngspice results
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, spicelib  # noqa: E402

VDD = 0.7
INPUT_CM = 0.45
HEADER = "* header\n"
CELLS = "* cells\n"
FULL_TAP = 31


class FakeRun:
    """Stands in for spicelib.run: records each call and writes what the deck would."""

    def __init__(self, write):
        self.write = write
        self.calls = []

    def __call__(self, deck_text, folder, name="bench", timeout_count=None):
        folder = spicelib.prepare_folder(folder)
        self.calls.append((name, deck_text))
        return self.write(deck_text, folder, name) or ""


def write_columns(path, names, columns):
    header = " ".join(names)
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=header, comments="")


# ----------------------------------------------------------------------------
# Summer tap weights
# ----------------------------------------------------------------------------
BASE_V = 0.004


def tap_log(weights_mv, drop=(), garble=()):
    """ngspice print lines for the tap deck, with weights in mV a step."""
    values = {"base": BASE_V, "ctle_cm": 0.494}
    for tap, weight in zip((1, 2), weights_mv):
        swing = FULL_TAP * weight * 1e-3
        values[f"tap{tap}_one"] = BASE_V - swing
        values[f"tap{tap}_zero"] = BASE_V + swing
    lines = ["", "Circuit: * summer tap weights", "Doing analysis at TEMP = 27.000000", ""]
    for name, value in values.items():
        if name in drop:
            continue
        text = "******" if name in garble else f"{value:.6e}"
        lines += [f"{name} = {text}", ""]
    lines.append("Total analysis time (seconds) = 0.2")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("weights_mv", [(3.0, 1.2), (1.2, 3.0), (3.0, -1.2), (-2.5, 0.8)])
def test_tap_weights_known_answer(tmp_path, monkeypatch, weights_mv):
    fake = FakeRun(lambda deck, folder, name: tap_log(weights_mv))
    monkeypatch.setattr(spicelib, "run", fake)
    result = blocks.tap_weights(tmp_path, HEADER, CELLS, VDD)

    assert result["tap1_lsb_mv"] == pytest.approx(weights_mv[0], abs=1e-4)
    assert result["tap2_lsb_mv"] == pytest.approx(weights_mv[1], abs=1e-4)
    assert [name for name, _ in fake.calls] == ["taps"]
    deck = fake.calls[0][1]
    for name in ("tap1_one", "tap1_zero", "tap2_one", "tap2_zero"):
        assert f"print {name}" in deck
    assert (tmp_path / "header.spice").read_text() == HEADER
    assert (tmp_path / "cells.spice").read_text() == CELLS


@pytest.mark.parametrize("drop, garble", [
    (("tap1_one",), ()), (("tap1_zero",), ()), (("tap2_one",), ()), (("tap2_zero",), ()),
    ((), ("tap2_zero",)),
])
def test_tap_weights_missing_value_fails(tmp_path, monkeypatch, drop, garble):
    monkeypatch.setattr(spicelib, "run", FakeRun(lambda deck, folder, name: tap_log((3.0, 1.2), drop, garble)))
    with pytest.raises(spicelib.SimulationError):
        blocks.tap_weights(tmp_path, HEADER, CELLS, VDD)


# ----------------------------------------------------------------------------
# Slicer threshold ramps
# ----------------------------------------------------------------------------
STEP = 1e-12
CLOCK_EDGE = 15e-12
OUTPUT_EDGE = 10e-12


class Slicer:
    """A slicer that flips up above threshold + hysteresis/2 and down below threshold - hysteresis/2."""

    def __init__(self, threshold_mv, hysteresis_mv, clk_to_q_ps):
        self.threshold = threshold_mv * 1e-3
        self.hysteresis = hysteresis_mv * 1e-3
        self.delay = clk_to_q_ps * 1e-12

    def output(self, time, samples, inputs):
        state = bool(inputs[0] > self.threshold)
        qd = np.full_like(time, VDD if state else 0.0)
        for sample, value in zip(samples, inputs):
            if not state and value > self.threshold + self.hysteresis / 2:
                state = True
            elif state and value < self.threshold - self.hysteresis / 2:
                state = False
            else:
                continue
            # a straight edge that crosses VDD/2 exactly clk_to_q after the clock
            ramp = np.clip((time - (sample + self.delay - OUTPUT_EDGE / 2)) / OUTPUT_EDGE, 0, 1)
            qd += VDD * ramp if state else -VDD * ramp
        return qd


def ramp_sources(deck):
    """The differential ramp of each slicer, as (time, volts) corners from its two PWL sources."""
    sides = {}
    for match in re.finditer(r"^vr([pn])(\d+) \S+ 0 pwl\(([^)]*)\)$", deck, re.M):
        values = [float(x) for x in match.group(3).split()]
        sides[(match.group(1), int(match.group(2)))] = (np.array(values[0::2]), np.array(values[1::2]))
    ramps = []
    for index in range(len(sides) // 2):
        (time_p, volts_p), (time_n, volts_n) = sides[("p", index)], sides[("n", index)]
        assert np.array_equal(time_p, time_n)
        ramps.append((time_p, volts_p - volts_n))
    return ramps


def slicer_writer(slicers):
    """Writes slicer_ramp.txt as the slicer deck would, for one Slicer a code in deck order."""

    def write(deck, folder, name):
        ramps = ramp_sources(deck)
        assert len(ramps) == len(slicers)
        stop = ramps[0][0][-1]
        time = np.arange(0.0, stop + STEP / 2, STEP)

        # the deck's clock: 0 to VDD, 15 ps edges, rising from half a period
        phase = np.mod(time - blocks.PERIOD / 2, blocks.PERIOD)
        high = blocks.PERIOD / 2 - CLOCK_EDGE
        clock = np.interp(phase, [0, CLOCK_EDGE, CLOCK_EDGE + high, 2 * CLOCK_EDGE + high, blocks.PERIOD],
                          [0, VDD, VDD, 0, 0])
        clock[time < blocks.PERIOD / 2] = 0.0
        samples = np.arange(blocks.PERIOD / 2 + CLOCK_EDGE / 2, stop, blocks.PERIOD)

        names, columns = ["time", "v(clk)"], [time, clock]
        for index, ((corners, volts), slicer) in enumerate(zip(ramps, slicers)):
            inputs = np.interp(samples, corners, volts)
            names += [f"v(inp{index},inn{index})", f"v(qd{index})"]
            columns += [np.interp(time, corners, volts), slicer.output(time, samples, inputs)]
        write_columns(folder / "slicer_ramp.txt", names, columns)

    return write


# code: threshold mV, hysteresis mV, clock to output ps
SLICERS = {3: (24.0, 10.0, 38.0), -7: (-41.0, 6.0, 52.0)}


@pytest.mark.parametrize("codes", [[3, -7], [-7, 3]])
def test_slicer_thresholds_known_answer(tmp_path, monkeypatch, codes):
    fake = FakeRun(slicer_writer([Slicer(*SLICERS[c]) for c in codes]))
    monkeypatch.setattr(spicelib, "run", fake)
    result = blocks.slicer_thresholds(tmp_path, HEADER, CELLS, VDD, codes, INPUT_CM)

    # the two fine ramps run side by side after the coarse one
    names = [name for name, _ in fake.calls]
    assert names[0] == "slicer_coarse" and sorted(names[1:]) == ["slicer_down", "slicer_up"]
    for code in codes:
        threshold, hysteresis, delay = SLICERS[code]
        # the fine ramp moves 2 mV a clock, so each edge lands within 1 mV
        assert result["threshold_mv"][code] == pytest.approx(threshold, abs=1.0)
        assert result["hysteresis_mv"][code] == pytest.approx(hysteresis, abs=2.0)
        assert result["hysteresis_mv"][code] > 0
        assert result["clk_to_q_ps"][code] == pytest.approx(delay, abs=0.1)


@pytest.mark.parametrize("codes", [[3, -7], [-7, 3]])
def test_ramp_up_and_down_give_the_two_flips(tmp_path, monkeypatch, codes):
    monkeypatch.setattr(spicelib, "run", FakeRun(slicer_writer([Slicer(*SLICERS[c]) for c in codes])))
    centres = [SLICERS[c][0] * 1e-3 for c in codes]
    up = blocks.ramp_thresholds(tmp_path, VDD, codes, INPUT_CM, centres, blocks.FINE, "up")
    down = blocks.ramp_thresholds(tmp_path, VDD, codes, INPUT_CM, centres, blocks.FINE, "down", direction=-1)
    for code in codes:
        threshold, hysteresis, delay = SLICERS[code]
        assert up["threshold_mv"][code] == pytest.approx(threshold + hysteresis / 2, abs=1.0)
        assert down["threshold_mv"][code] == pytest.approx(threshold - hysteresis / 2, abs=1.0)
        assert up["clk_to_q_ps"][code] == pytest.approx(delay, abs=0.1)
    assert down["clk_to_q_ps"] == {}


def test_coarse_ramp_finds_threshold_to_its_step(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(slicer_writer([Slicer(-150.0, 0.0, 45.0)])))
    result = blocks.ramp_thresholds(tmp_path, VDD, [20], INPUT_CM, [0.0], blocks.COARSE, "coarse")
    # the coarse ramp moves 8 mV a clock
    assert result["threshold_mv"][20] == pytest.approx(-150.0, abs=4.0)
    assert result["clk_to_q_ps"][20] == pytest.approx(45.0, abs=0.1)


@pytest.mark.parametrize("stuck_mv", [900.0, -900.0])
def test_slicer_that_never_flips_fails(tmp_path, monkeypatch, stuck_mv):
    slicers = [Slicer(10.0, 4.0, 40.0), Slicer(stuck_mv, 0.0, 40.0)]
    monkeypatch.setattr(spicelib, "run", FakeRun(slicer_writer(slicers)))
    with pytest.raises(spicelib.SimulationError):
        blocks.slicer_thresholds(tmp_path, HEADER, CELLS, VDD, [1, 2], INPUT_CM)


def test_slicer_without_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(lambda deck, folder, name: None))
    with pytest.raises((spicelib.SimulationError, OSError)):
        blocks.slicer_thresholds(tmp_path, HEADER, CELLS, VDD, [0], INPUT_CM)


def test_slicer_garbled_waveform_fails(tmp_path, monkeypatch):
    def garbled(deck, folder, name):
        (folder / "slicer_ramp.txt").write_text("time v(clk) v(inp0,inn0) v(qd0)\n0 0 -0.4 0\n1e-12 ****\n")

    monkeypatch.setattr(spicelib, "run", FakeRun(garbled))
    with pytest.raises((spicelib.SimulationError, ValueError)):
        blocks.slicer_thresholds(tmp_path, HEADER, CELLS, VDD, [0], INPUT_CM)


# ----------------------------------------------------------------------------
# Tap-1 settling
# ----------------------------------------------------------------------------
SET_FALL = 307.5e-12


def settle_writer(before_v, after_v, dead_ps, tau_ps, set_node=True):
    """settle.txt with the latch set at 307.5 ps and the output settling exponentially after it."""

    def write(deck, folder, name):
        time = np.arange(0.0, 600e-12 + 0.25e-12, 0.5e-12)
        # the deck's set pulse: VDD, down over 300 to 315 ps, back up over 360 to 375 ps
        set_volts = np.interp(time, [0, 300e-12, 315e-12, 360e-12, 375e-12, 600e-12], [VDD, VDD, 0, 0, VDD, VDD])
        if not set_node:
            set_volts = np.full_like(time, VDD)
        start = SET_FALL + dead_ps * 1e-12
        elapsed = np.maximum(time - start, 0.0)
        out = after_v + (before_v - after_v) * np.exp(-elapsed / (tau_ps * 1e-12))
        write_columns(folder / "settle.txt", ["time", "v(sp)", "v(sp_out,sn_out)"], [time, set_volts, out])

    return write


# before V, after V, dead time ps, time constant ps, tap-1 weight mV a step
SETTLING = [
    ( 0.050, -0.136,  4.0, 10.0,  3.0),
    (-0.136,  0.050,  4.0, 10.0, -3.0),
    (-0.040,  0.084,  6.0, 15.0, -2.0),
    ( 0.084, -0.040,  6.0, 15.0,  2.0),
]


@pytest.mark.parametrize("before, after, dead, tau, weight", SETTLING)
def test_tap1_settle_known_answer(tmp_path, monkeypatch, before, after, dead, tau, weight):
    fake = FakeRun(settle_writer(before, after, dead, tau))
    monkeypatch.setattr(spicelib, "run", fake)
    settle_ps, weight_mv = blocks.tap1_settle(tmp_path, HEADER, CELLS, VDD, INPUT_CM)

    assert [name for name, _ in fake.calls] == ["settle"]
    # 90% of an exponential is reached after ln 10 time constants
    assert settle_ps == pytest.approx(dead + tau * np.log(10), abs=0.1)
    assert weight_mv == pytest.approx(weight, abs=1e-3)


def test_tap_that_never_moves_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(settle_writer(0.02, 0.02, 4.0, 10.0)))
    with pytest.raises(spicelib.SimulationError, match="under 1 mV"):
        blocks.tap1_settle(tmp_path, HEADER, CELLS, VDD, INPUT_CM)


def test_latch_that_never_sets_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(settle_writer(0.05, -0.136, 4.0, 10.0, set_node=False)))
    with pytest.raises(spicelib.SimulationError, match="never set"):
        blocks.tap1_settle(tmp_path, HEADER, CELLS, VDD, INPUT_CM)


def test_settle_without_waveform_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spicelib, "run", FakeRun(lambda deck, folder, name: None))
    with pytest.raises((spicelib.SimulationError, OSError)):
        blocks.tap1_settle(tmp_path, HEADER, CELLS, VDD, INPUT_CM)
