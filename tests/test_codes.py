# ============================================================================
# test_codes.py  register codes to bench levels
# ============================================================================
import pytest

from benches.codes import level_sources, sign_magnitude, unsigned
from model.codes import DAC_BIT_CODES, check_dac_bits, dac_shift_mv, threshold_mv


def test_sign_magnitude_known_codes():
    assert sign_magnitude(5, 6) == [0, 0, 0, 1, 0, 1]
    assert sign_magnitude(-5, 6) == [1, 0, 0, 1, 0, 1]
    assert sign_magnitude(-127, 8) == [1] + [1] * 7
    assert sign_magnitude(0, 8) == [0] * 8


def test_sign_magnitude_rejects_out_of_range():
    with pytest.raises(ValueError):
        sign_magnitude(32, 6)
    with pytest.raises(ValueError):
        sign_magnitude(-128, 8)
    with pytest.raises(ValueError):
        sign_magnitude(1.5, 6)


def test_unsigned_known_codes():
    assert unsigned(6, 4) == [0, 1, 1, 0]
    assert unsigned(63, 6) == [1] * 6
    with pytest.raises(ValueError):
        unsigned(16, 4)
    with pytest.raises(ValueError):
        unsigned(-1, 4)


def test_level_sources_order():
    lines = level_sources("ctle", "ctle", unsigned(8, 4))
    assert lines[0] == "vctle_3 ctle_3 0 {vdd}"
    assert lines[3] == "vctle_0 ctle_0 0 0"


# ----------------------------------------------------------------------------
# Measured DAC table
# ----------------------------------------------------------------------------


def test_linear_table_gives_code_times_step():
    step = 3.0
    bits = [code * step for code in (1, 2, 4, 8, -1, -2, -4, -8)]
    for code in (-127, -40, -9, -3, -1, 0, 1, 5, 15, 16, 40, 127):
        assert dac_shift_mv(code, step, bits) == pytest.approx(code * step)
        assert dac_shift_mv(code, step) == pytest.approx(code * step)


# A table whose negative bits each exceed their positive ones by a part of
# mean -3.25 mV, with codes 8 and -8 at 28 and -32 mV
TABLE = [4.0, 7.0, 12.0, 28.0, -6.0, -11.0, -15.0, -32.0]


def test_single_bit_codes_are_the_table():
    for code, shift in zip(DAC_BIT_CODES, TABLE):
        assert dac_shift_mv(code, 3.2, TABLE) == shift


def test_positive_code_adds_its_bits():
    assert dac_shift_mv(3, 3.2, TABLE) == pytest.approx(11.0)
    assert dac_shift_mv(6, 3.2, TABLE) == pytest.approx(19.0)
    assert dac_shift_mv(15, 3.2, TABLE) == pytest.approx(51.0)


def test_negative_code_holds_the_negative_part_once():
    assert dac_shift_mv(-6, 3.2, TABLE) == pytest.approx(-11.0 - 15.0 + 3.25)
    assert dac_shift_mv(-7, 3.2, TABLE) == pytest.approx(-6.0 - 11.0 - 15.0 + 2 * 3.25)
    # a table of mirrored bits less 2 mV each gives the mirror of the positive code less 2 mV
    mirrored = [4.0, 7.0, 12.0, 28.0, -6.0, -9.0, -14.0, -30.0]
    for code in (3, 5, 6, 7, 11, 15):
        assert dac_shift_mv(-code, 3.2, mirrored) == pytest.approx(-dac_shift_mv(code, 3.2, mirrored) - 2.0)


def test_upper_bits_go_at_the_step_of_the_codes_own_sign():
    assert dac_shift_mv(16, 3.2, TABLE) == pytest.approx(56.0)
    assert dac_shift_mv(21, 3.2, TABLE) == pytest.approx(56.0 + 4.0 + 12.0)
    assert dac_shift_mv(16, 99.0, TABLE) == pytest.approx(56.0)
    assert dac_shift_mv(-16, 3.2, TABLE) == pytest.approx(-3.25 + 16 * (-32.0 + 3.25) / 8)
    assert dac_shift_mv(-21, 3.2, TABLE) == pytest.approx(-6.0 - 15.0 + 3.25 + 16 * (-32.0 + 3.25) / 8)
    assert dac_shift_mv(-127, 3.2, TABLE) == pytest.approx(-6.0 - 11.0 - 15.0 - 32.0 + 3 * 3.25
                                                           + 112 * (-32.0 + 3.25) / 8)
    assert threshold_mv(-6, 3.2, 1.5, TABLE) == pytest.approx(-22.75 + 1.5)


def test_garbled_table_raises():
    assert check_dac_bits(None) is None
    with pytest.raises(ValueError):
        check_dac_bits([1.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        check_dac_bits([1.0, 2.0, 4.0, 8.0, -1.0, -2.0, -4.0, float("nan")])
    with pytest.raises(ValueError):
        dac_shift_mv(2.5, 3.0)
    with pytest.raises(ValueError):
        dac_shift_mv(True, 3.0, TABLE)
    with pytest.raises(ValueError):
        dac_shift_mv(-6, 3.2, TABLE[:7])
    with pytest.raises(ValueError):
        dac_shift_mv(-6, 3.2, TABLE[:7] + [float("nan")])
    assert dac_shift_mv(0, 3.2, TABLE) == 0.0
