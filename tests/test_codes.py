# ============================================================================
# test_codes.py  register codes to bench levels
# ============================================================================
import pytest

from benches.codes import level_sources, sign_magnitude, unsigned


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
