# ============================================================================
# test_tx.py  PRBS generators and the bench transmitter
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spicelib, tx  # noqa: E402
from benches.measure import read_wrdata  # noqa: E402

WORK = ROOT / "build" / "work" / "channel" / "tests"

# from the recurrence with an all-ones history: six zeros, then the first 1
PRBS7_FIRST_40 = "0000001000001100001010001111001000101100"
PRBS31_FIRST_40 = "0000000000000000000000000000111000000000"


# ----------------------------------------------------------------------------
# PRBS
# ----------------------------------------------------------------------------
def as_text(bits):
    return "".join(str(b) for b in bits)


def test_prbs7_known_first_bits():
    assert as_text(tx.prbs7(40, tx.PRBS7_SEED_ALL_ONES)) == PRBS7_FIRST_40
    assert as_text(tx.pattern("prbs7", 40)) == PRBS7_FIRST_40


def test_prbs7_period_is_127():
    bits = tx.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    for shift in range(1, 127):
        assert bits[:127] != bits[shift:shift + 127]
    assert sum(bits[:127]) == 64


def test_prbs7_shows_every_nonzero_word_once():
    bits = tx.prbs7(127 + 6, tx.PRBS7_SEED_LANE)
    words = {int(as_text(bits[k:k + 7]), 2) for k in range(127)}
    assert words == set(range(1, 128))


@pytest.mark.parametrize("seed", [tx.PRBS7_SEED_ALL_ONES, tx.PRBS7_SEED_LANE, 1])
def test_prbs7_follows_its_polynomial(seed):
    # the seed holds the last seven bits sent, the newest in bit 0
    history = [(seed >> i) & 1 for i in range(6, -1, -1)]
    seq = history + tx.prbs7(300, seed)
    assert all(seq[n] == seq[n - 6] ^ seq[n - 7] for n in range(7, len(seq)))


def test_prbs31_known_first_bits_and_polynomial():
    assert as_text(tx.prbs31(40)) == PRBS31_FIRST_40
    seed = tx.PRBS31_SEED_LANE
    history = [(seed >> i) & 1 for i in range(30, -1, -1)]
    seq = history + tx.prbs31(2000, seed)
    assert all(seq[n] == seq[n - 28] ^ seq[n - 31] for n in range(31, len(seq)))
    assert 900 < sum(seq[31:]) < 1100


def test_seeds_give_different_patterns():
    assert tx.prbs7(127, tx.PRBS7_SEED_ALL_ONES) != tx.prbs7(127, tx.PRBS7_SEED_LANE)
    assert tx.prbs31(200, tx.PRBS31_SEED_ALL_ONES) != tx.prbs31(200, tx.PRBS31_SEED_LANE)


@pytest.mark.parametrize("call, error", [
    (lambda: tx.prbs7(10, 0), ValueError),
    (lambda: tx.prbs31(10, 0), ValueError),
    (lambda: tx.prbs7(10, 128), ValueError),
    (lambda: tx.prbs31(10, 2 ** 31), ValueError),
    (lambda: tx.prbs7(10, -5), ValueError),
    (lambda: tx.prbs7(10, "7f"), TypeError),
    (lambda: tx.prbs7(10, 1.0), TypeError),
    (lambda: tx.prbs7(-1), ValueError),
    (lambda: tx.pattern("prbs9", 10), ValueError),
])
def test_bad_seed_or_count_fails(call, error):
    with pytest.raises(error):
        call()


# ----------------------------------------------------------------------------
# What was sent when
# ----------------------------------------------------------------------------
def test_bit_sent_at_each_ui():
    bits = [1, 0, 0, 1, 1]
    ui = 100e-12
    assert [tx.bit_sent_at(bits, (k + 0.5) * ui, ui, 0.0) for k in range(5)] == bits
    assert tx.bit_sent_at(bits, 350e-12, ui, 50e-12) == 0
    assert tx.bit_sent_at(bits, 360e-12, ui, 50e-12) == 1
    assert tx.bit_sent_at(bits, -1e-12, ui) is None
    assert tx.bit_sent_at(bits, 500e-12, ui) is None
    assert tx.bit_schedule(bits, ui, 10e-12)[3] == (3, pytest.approx(310e-12), 1)


def test_bits_for_window_shift_by_latency():
    bits = [1, 0, 1, 1, 0, 0]
    ui = 100e-12
    seen = tx.bits_for_window(bits, 250e-12, 600e-12, latency_s=200e-12, ui_s=ui)
    assert seen == [(1, 0), (2, 1), (3, 1)]


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [1, -1], [0.5, 1]])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        tx.transmitter_lines(bits, 83.333e-12, "a", "b")


def pwl_times(line):
    body = line.split("PWL(")[1].rstrip(")").replace("+", " ")
    values = [float(v) for v in body.split()]
    return values[0::2]


def test_pwl_corners_at_full_precision():
    # a UI and a start with no short decimal form
    ui = 1 / 12e9
    t0 = 1 / 3 * 1e-9
    bits = tx.prbs7(40)
    text = tx.transmitter_lines(bits, ui, "txp", "txn", t0=t0)
    lines = " ".join(text.splitlines()).split(" Vtxn ")
    positive = pwl_times(lines[0].split("Vtxp ")[1].split(" Rtxfp ")[0])
    negative = pwl_times(lines[1].split(" Rtxfn ")[0])
    expected = [t for t, _ in tx.pwl_points(bits, ui, 1.0, 0.0, t0=t0)]
    assert positive == expected and negative == expected
    # every edge is centred on its bit boundary to the last bit of a double
    middles = [(a + b) / 2 for a, b in zip(expected[1:-1:2], expected[2:-1:2])]
    for middle in middles:
        assert (middle - t0) / ui == pytest.approx(round((middle - t0) / ui), abs=1e-9)


# ----------------------------------------------------------------------------
# Transmitter in ngspice
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def launched():
    ui = 83.333e-12
    bits = [0] * 6 + [1] * 8 + [0] * 8
    deck = "\n".join([
        "* bench transmitter into a matched load",
        spicelib.header("tt"),
        tx.transmitter_lines(bits, ui, "padp", "padn"),
        "Rlp padp vterm 50",
        "Rln padn vterm 50",
        "Vterm vterm 0 0.5",
        f".tran 0.5p {len(bits) * ui:.6g} 0 0.5p",
        ".control",
        "run",
        "wrdata launched.txt v(padp) v(padn)",
        ".endc",
        ".end",
    ]) + "\n"
    folder = spicelib.prepare_folder(WORK / "tx")
    spicelib.run(deck, folder, name="launched")
    data = read_wrdata(folder / "launched.txt")
    return ui, data[:, 0], data[:, 1], data[:, 3]


def test_launch_levels_and_polarity(launched):
    ui, t, p, n = launched
    one = (t > 13.5 * ui) & (t < 14 * ui)
    zero = t < 5 * ui
    # 1000 mVppd into the matched load: +-0.5 V differential, +-0.25 V a side
    assert np.mean(p[one] - n[one]) == pytest.approx(0.5, abs=0.003)
    assert np.mean(p[zero] - n[zero]) == pytest.approx(-0.5, abs=0.003)
    assert np.mean(p[one]) == pytest.approx(0.75, abs=0.002)
    assert np.allclose((p + n) / 2, 0.5, atol=1e-3)


def test_launch_edge_is_the_9ghz_pole(launched):
    ui, t, p, n = launched
    diff = p - n
    rising = (t > 5.5 * ui) & (t < 8 * ui)
    tr, vr = t[rising], diff[rising]
    t10 = np.interp(-0.4, vr, tr)
    t50 = np.interp(0.0, vr, tr)
    t90 = np.interp(0.4, vr, tr)
    tau = 1 / (2 * math.pi * 9e9)
    assert t90 - t10 == pytest.approx(tau * math.log(9), abs=2e-12)
    assert t50 - 6 * ui == pytest.approx(tau * math.log(2), abs=1.5e-12)
    falling = (t > 13.5 * ui) & (t < 16 * ui)
    t50_fall = np.interp(0.0, diff[falling][::-1], t[falling][::-1])
    assert t50_fall - 14 * ui == pytest.approx(tau * math.log(2), abs=1.5e-12)
