# ============================================================================
# test_codes.py  register codes to bench levels
# ============================================================================
import pytest

from benches.codes import level_sources, sign_magnitude, unsigned
from model.codes import check_dac_bits, dac_shift_mv, threshold_mv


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


def test_table_adds_low_bits_by_sign_and_high_bits_at_the_tables_step():
    # dead bits 0 and 1 on the positive side, a weak bit 2 on the negative side;
    # codes 8 and -8 give 27 and -24 mV, so the high bits go at 51 / 16 mV a code
    bits = [0.0, 0.0, 7.0, 27.0, -3.0, -6.0, -5.0, -24.0]
    assert dac_shift_mv(1, 3.2, bits) == 0.0
    assert dac_shift_mv(3, 3.2, bits) == 0.0
    assert dac_shift_mv(5, 3.2, bits) == pytest.approx(7.0)
    assert dac_shift_mv(12, 3.2, bits) == pytest.approx(34.0)
    assert dac_shift_mv(-3, 3.2, bits) == pytest.approx(-9.0)
    assert dac_shift_mv(-4, 3.2, bits) == pytest.approx(-5.0)
    assert dac_shift_mv(21, 3.2, bits) == pytest.approx(16 * 51 / 16 + 7.0)
    assert dac_shift_mv(-21, 3.2, bits) == pytest.approx(-16 * 51 / 16 - 3.0 - 5.0)
    assert dac_shift_mv(16, 99.0, bits) == pytest.approx(51.0)
    assert threshold_mv(-4, 3.2, 1.5, bits) == pytest.approx(-3.5)


def test_garbled_table_raises():
    assert check_dac_bits(None) is None
    with pytest.raises(ValueError):
        check_dac_bits([1.0, 2.0, 4.0])
    with pytest.raises(ValueError):
        check_dac_bits([1.0, 2.0, 4.0, 8.0, -1.0, -2.0, -4.0, float("nan")])
    with pytest.raises(ValueError):
        dac_shift_mv(2.5, 3.0)
