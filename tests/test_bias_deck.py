# ============================================================================
# test_bias_deck.py  settling, final value and ripple of tb_bias
# ============================================================================
import shutil

import pytest

from benches import spicelib

DECK = spicelib.ROOT / "benches" / "tb_bias.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def measure(tmp_path, vbn_expression):
    """Run the deck's own measurement on a known vbn waveform."""
    control = DECK.read_text().split(".control", 1)[1]
    deck = "\n".join([
        "* known vbn for the tb_bias measurement",
        f"bvbn vbn 0 v = {vbn_expression}",
        "riref iref 0 1k",
        "vunit dunit 0 0.3",
        "runit dunit 0 60k",
        ".control" + control,
    ])
    log = spicelib.run(deck, tmp_path, name="known")
    return spicelib.measures(log)


def test_rising_exponential(tmp_path):
    figures = measure(tmp_path, "0.3 * (1 - exp(-time / 1n))")
    assert figures["vbn_settle_ns"] == pytest.approx(4.605, abs=0.01)
    assert figures["vbn_final_v"] == pytest.approx(0.3, rel=1e-4)
    assert figures["unit_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vbn_ripple_mv"] == pytest.approx(0.0, abs=1e-3)


def test_overshoot_settles_from_above(tmp_path):
    figures = measure(tmp_path, "0.3 * (1 + 0.05 * exp(-time / 1n))")
    assert figures["vbn_settle_ns"] == pytest.approx(1.609, abs=0.01)


def test_ripple_is_peak_to_peak(tmp_path):
    figures = measure(tmp_path, "0.3 + 0.0005 * sin(2 * 3.14159265 * 3e9 * time)")
    assert figures["vbn_ripple_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["vbn_settle_ns"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("expression", ["0.3 * time / 16n", "0.02"])
def test_unsettled_or_dead_vbn_raises(tmp_path, expression):
    with pytest.raises(spicelib.SimulationError):
        measure(tmp_path, expression)
