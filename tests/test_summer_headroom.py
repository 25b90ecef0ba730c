# ============================================================================
# test_summer_headroom.py  lane input cases of tb_summer_headroom
# ============================================================================
import re
import shutil

import pytest

from benches import crossed, spicelib

DECK = spicelib.ROOT / "benches" / "tb_summer_headroom.sp"
GROUPS = ("tail", "pair", "dac", "dump", "bias")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(tmp_path, header):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(spicelib.cell_includes(["bias", "summer"]))
    log = spicelib.run(DECK.read_text(), tmp_path, name="headroom")
    cases = {int(m.group(1)): (float(m.group(2)), float(m.group(3)), int(m.group(4)))
             for m in re.finditer(r"^case (\d+): vcm (\S+) vid (\S+) mV taps (\d+):", log, re.M)}
    return spicelib.measures(log), cases


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    return run(tmp_path_factory.mktemp("tt"), spicelib.header("tt"))


@pytest.fixture(scope="module")
def crossed_run(tmp_path_factory):
    return run(tmp_path_factory.mktemp("crossed"), crossed.header("x_ff_hot_highv"))


def lane_table():
    text = DECK.read_text()
    return {name: [float(v) for v in re.search(rf"set lane_{name}\s*=\s*\(([^)]*)\)", text).group(1).split()]
            for name in ("vdd", "temp", "cm", "vid")}


# ----------------------------------------------------------------------------
# Lane input of a corner and of a crossing
# ----------------------------------------------------------------------------

def test_corner_is_judged_at_its_own_lane_input_of_both_signs(tt_run):
    table = lane_table()
    figures, cases = tt_run
    assert figures["lane_input_mv"] == pytest.approx(1e3 * table["vid"][0])
    assert figures["lane_cm_v"] == pytest.approx(table["cm"][0])
    lane = {k: v for k, v in cases.items() if k >= 8}
    assert sorted(lane) == [8, 9, 10, 11]
    assert sorted((round(vid, 1), taps) for cm, vid, taps in lane.values()) == \
        sorted((round(s * 1e3 * table["vid"][0], 1), t) for s in (-1, 1) for t in (0, 31))
    assert all(cm == pytest.approx(table["cm"][0], abs=1e-4) for cm, vid, taps in lane.values())
    assert all(vid == 0 for cm, vid, taps in (cases[k] for k in range(1, 8)))


def test_crossing_is_judged_at_every_lane_input(crossed_run):
    table = lane_table()
    figures, cases = crossed_run
    assert figures["lane_input_mv"] == pytest.approx(1e3 * max(table["vid"]))
    assert sorted(k for k in cases if k >= 8) == list(range(8, 24))


def test_unknown_corner_fails(tmp_path):
    header = spicelib.header("tt").replace(".param vdd=0.7", ".param vdd=0.68")
    assert ".param vdd=0.68" in header
    with pytest.raises(spicelib.SimulationError):
        run(tmp_path, header)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_each_figure_is_the_worse_of_both_inputs(tt_run):
    figures, _ = tt_run
    orders = set()
    for group in GROUPS:
        zero, lane = figures[f"margin_{group}_zero_mv"], figures[f"margin_{group}_lane_mv"]
        assert figures[f"margin_{group}_mv"] == pytest.approx(min(zero, lane), abs=1e-6)
        orders.add(zero < lane)
    # at tt the DAC is worse with no input and the pair with the lane input
    assert orders == {True, False}


def test_lane_input_takes_headroom_from_the_pair_and_tail(tt_run):
    figures, _ = tt_run
    assert figures["margin_pair_lane_mv"] < figures["margin_pair_zero_mv"] - 50
    assert figures["margin_tail_lane_mv"] < figures["margin_tail_zero_mv"] - 10
