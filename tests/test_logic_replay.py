# ============================================================================
# test_logic_replay.py  received bits through the RTL's PRBS checker
# ============================================================================
import pytest

from model.prbs import prbs
from tb.replay import replay_words

WORDS = 24


def stream(order, words=WORDS, skip=37):
    return [int(bit) for bit in prbs(order, 16 * words + skip)[skip:]]


def test_prbs7_counts_every_flipped_bit(tmp_path):
    bits = stream(7)
    # first checked bit, two neighbours, a word edge and the last bit
    for position in (16, 100, 101, 127, len(bits) - 1):
        bits[position] ^= 1
    assert replay_words(bits, "prbs7", folder=tmp_path) == 5


def test_prbs31_clean_and_wrong_order(tmp_path):
    assert replay_words(stream(31), "prbs31", folder=tmp_path) == 0
    assert replay_words(stream(7), "prbs31", folder=tmp_path) > 16 * (WORDS - 2) // 4


@pytest.mark.parametrize("bits, mode", [
    ([0, 1] * 100, "prbs7"),        # not whole words
    ([0, 1, 2, 1] * 8, "prbs7"),    # not bits
    ([1] * 32, "prbs31"),           # nothing after the seed words
    ([1] * 64, "prbs15"),           # no such mode
])
def test_garbled_input_fails(tmp_path, bits, mode):
    with pytest.raises(ValueError):
        replay_words(bits, mode, folder=tmp_path)
