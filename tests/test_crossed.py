# ============================================================================
# test_crossed.py  crossed-corner headers and row checks
# ============================================================================
import pytest

from benches import crossed


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------

def test_header_of_slow_cold_crossing():
    lines = crossed.header("x_ss_cold_rlow").splitlines()
    assert lines[1].endswith("/7nm_SS.pm")
    assert ".temp -40" in lines
    assert ".param vdd=0.665" in lines
    assert ".param rscale=0.85" in lines and ".param cscale=0.85" in lines
    assert ".param wire_scale=1.0" in lines
    assert ".param crossed_corner=1" in lines


def test_header_of_fast_hot_crossing():
    lines = crossed.header("x_ff_hot_highv").splitlines()
    assert lines[1].endswith("/7nm_FF.pm")
    assert ".temp 125" in lines
    assert ".param vdd=0.735" in lines


def test_unknown_crossing_raises():
    with pytest.raises(KeyError):
        crossed.header("tt")


# ----------------------------------------------------------------------------
# Row checks
# ----------------------------------------------------------------------------

CHECKS = [("loss_db", "max", -10.0, None), ("steps", "min", 32.0, None)]


def test_rows_that_hold():
    assert crossed.judge({"loss_db": -14.7, "steps": 32}, CHECKS, "x_ss_cold_rlow") == []


@pytest.mark.parametrize("figures, failed", [
    ({"loss_db": -9.0, "steps": 32}, "loss_db"),
    ({"loss_db": -14.0, "steps": 31.5}, "steps"),
])
def test_each_bound_fails_on_its_own_side(figures, failed):
    failures = crossed.judge(figures, CHECKS, "x_ss_cold_rlow")
    assert len(failures) == 1 and failures[0].startswith(failed)


def test_missing_figure_fails():
    assert crossed.judge({"loss_db": -14.0}, CHECKS, "x_ss_cold_rlow") == ["steps missing"]


def test_nan_fails():
    assert crossed.judge({"loss_db": float("nan"), "steps": 32}, CHECKS, "x_ss_cold_rlow")


@pytest.mark.parametrize("value, held", [(1.9, False), (2.1, True), (4.4, True), (4.6, False)])
def test_ratio_window(value, held):
    checks = [("step_mv", "ratio", (3.0, 1.5), None)]
    assert (crossed.judge({"step_mv": value}, checks, "x_ff_hot_lowv") == []) == held


@pytest.mark.parametrize("value, held", [(166.0, True), (167.5, True), (168.0, False), (83.3, False)])
def test_near_window(value, held):
    checks = [("period_ps", "near", (166.667, 1.0), None)]
    assert (crossed.judge({"period_ps": value}, checks, "x_ff_hot_lowv") == []) == held


def test_row_limited_to_some_crossings():
    checks = [("compression_db", "max", 1.0, ("x_ss_cold_rlow",))]
    assert crossed.judge({"compression_db": 1.3}, checks, "x_ss_cold_rlow")
    assert crossed.judge({"compression_db": 1.3}, checks, "x_ff_hot_lowv") == []


def test_unknown_check_kind_raises():
    with pytest.raises(ValueError):
        crossed.judge({"a": 1.0}, [("a", "below", 2.0, None)], "x_ff_hot_lowv")


def test_stopped_bench_is_shortened():
    failure = ("bench stopped: ngspice failed on /tmp/run/tb_slicer.sp: "
               "['Error: Transient op failed, timestep too small', 'Error: other']")
    assert crossed.short(failure) == "bench stopped: Error: Transient op failed, timestep too small"
    assert crossed.short("latch_ps 16 > 15") == "latch_ps 16 > 15"


def test_summer_row_judges_every_group():
    summer = next(b for b in crossed.BENCHES if b["bench"] == "tb_summer_headroom")
    groups = {figure for figure, kind, limit, crossings in summer["checks"] if kind == "min" and limit == 60.0}
    assert groups == {f"margin_{g}_mv" for g in ("tail", "pair", "dac", "dump", "bias")}
    figures = {name: 75.0 for name in groups}
    assert crossed.judge(figures, summer["checks"], "x_ff_hot_lowv") == []
    figures["margin_bias_mv"] = 59.0
    assert crossed.judge(figures, summer["checks"], "x_ff_hot_lowv") == ["margin_bias_mv 59 < 60"]
