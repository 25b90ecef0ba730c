# ============================================================================
# test_bias_deck.py  settling, final value and ripple of tb_bias
# ============================================================================
import math
import shutil

import pytest

from benches import spicelib

DECK = spicelib.ROOT / "benches" / "tb_bias.sp"
PERIOD_NS = 1.0 / 1.5

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def centred_gain(tau_ns):
    """A centred one-period mean of exp(-t/tau) is exp(-t/tau) times this."""
    half = PERIOD_NS / (2 * tau_ns)
    return math.sinh(half) / half


def measure(tmp_path, vbn_expression, node="vbn", stop="16n"):
    """Run the deck's own measurement on a known vbn waveform."""
    control = DECK.read_text().split(".control", 1)[1]
    control = control.replace("tran 1p 16n 0 1p", f"tran 1p {stop} 0 1p")
    deck = "\n".join([
        "* known vbn for the tb_bias measurement",
        f"bvbn {node} 0 v = {vbn_expression}",
        "viref iref 0 0.55",
        "vunit dunit 0 0.3",
        "runit dunit 0 60k",
        "vsupply supply 0 0.7",
        "rsupply supply 0 7k",
        ".control" + control,
    ])
    log = spicelib.run(deck, tmp_path, name="known")
    return spicelib.measures(log)


def test_rising_exponential(tmp_path):
    figures = measure(tmp_path, "0.3 * (1 - exp(-time / 1n))")
    assert figures["vbn_settle_ns"] == pytest.approx(math.log(100), abs=0.01)
    assert figures["vbn_fine_settle_ns"] == pytest.approx(math.log(2000 * centred_gain(1.0)), abs=0.01)
    assert figures["vbn_final_v"] == pytest.approx(0.3, rel=1e-4)
    assert figures["unit_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vbn_ripple_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["iref_v"] == pytest.approx(0.55, rel=1e-4)
    assert figures["supply_ua"] == pytest.approx(100.0, rel=1e-3)


def test_overshoot_settles_from_above(tmp_path):
    figures = measure(tmp_path, "0.3 * (1 + 0.05 * exp(-time / 1n))")
    assert figures["vbn_settle_ns"] == pytest.approx(math.log(5), abs=0.01)
    assert figures["vbn_fine_settle_ns"] == pytest.approx(math.log(100 * centred_gain(1.0)), abs=0.01)


def test_ripple_is_peak_to_peak(tmp_path):
    figures = measure(tmp_path, "0.3 + 0.0005 * sin(2 * 3.14159265 * 3e9 * time)")
    assert figures["vbn_ripple_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["vbn_settle_ns"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vbn_fine_settle_ns"] == pytest.approx(0.0, abs=1e-3)


def test_period_mean_removes_a_supply_square(tmp_path):
    # a 0.33% square against a 0.05% band passes only with a whole-period mean
    figures = measure(tmp_path, "0.3 + 0.001 * sgn(sin(2 * 3.14159265358979 * 1.5e9 * time))")
    assert figures["vbn_ripple_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["vbn_fine_settle_ns"] == pytest.approx(0.0, abs=1e-3)


def test_fine_figure_is_centred(tmp_path):
    # With vbn 1 mV high until 3 ns, the centred mean leaves the 0.15 mV band
    # 0.35 of a period after the step. A trailing mean would leave it 0.85 after.
    figures = measure(tmp_path, "0.3 + 0.001 * u(3e-9 - time)")
    assert figures["vbn_settle_ns"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vbn_fine_settle_ns"] == pytest.approx(3.0 + 0.35 * PERIOD_NS, abs=0.01)


def test_fine_figure_sees_a_late_error_below_the_coarse_band(tmp_path):
    figures = measure(tmp_path, "0.3 * (1 - 0.002 * exp(-time / 2n))")
    assert figures["vbn_settle_ns"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vbn_fine_settle_ns"] == pytest.approx(2 * math.log(4 * centred_gain(2.0)), abs=0.01)


@pytest.mark.parametrize("expression", ["0.3 * time / 16n", "0.02"])
def test_unsettled_or_dead_vbn_raises(tmp_path, expression):
    with pytest.raises(spicelib.SimulationError):
        measure(tmp_path, expression)


def test_short_transient_raises(tmp_path):
    with pytest.raises(spicelib.SimulationError):
        measure(tmp_path, "0.3", stop="15.5n")


def test_missing_vbn_raises(tmp_path):
    with pytest.raises(spicelib.SimulationError):
        measure(tmp_path, "0.3", node="vout")
