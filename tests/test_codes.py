# ============================================================================
# test_codes.py  register codes to bench levels
# ============================================================================
import math

import pytest

from benches.codes import level_sources, sign_magnitude, unsigned
from model.codes import DacTable, check_dac_table, dac_shift_mv, threshold_mv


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

# every code from -20 to +70 and a grid of 8 beyond, as the benches measure
CODES = sorted(set(range(-20, 71)) | {c for c in range(-127, 128) if c % 8 == 0} | {-127, 127})


def test_table_of_code_times_step_gives_code_times_step():
    step = 3.2
    table = [(code, code * step) for code in CODES]
    for code in (-127, -100, -33, -20, -7, -1, 0, 1, 5, 16, 40, 69, 71, 99, 127):
        assert dac_shift_mv(code, 99.0, table) == pytest.approx(code * step)
        assert dac_shift_mv(code, step) == pytest.approx(code * step)


def compressed(code):
    """A trim pair that leaves its linear range: 3 mV a code, squeezed by tanh beyond 40 codes."""
    return 3.0 * 60.0 * math.tanh(code / 60.0)


def test_compressed_table_gives_its_own_values():
    table = [(code, compressed(code)) for code in CODES]
    for code in (-127, -64, -20, -3, 3, 8, 16, 24, 50, 70, 120, 127):
        assert dac_shift_mv(code, 3.0, table) == compressed(code)
    # code 64 from code 8 at a step of its shift over 8 would read 8 times code 8
    assert dac_shift_mv(64, 3.0, table) < 0.8 * 8 * compressed(8)
    assert threshold_mv(-16, 3.0, 1.5, table) == pytest.approx(compressed(-16) + 1.5)


def test_unequal_signs_read_each_own_side():
    table = [(-8, -31.6), (-1, -6.3), (0, 0.0), (1, 4.2), (8, 28.0), (-127, -500.0), (127, 440.0)]
    assert dac_shift_mv(-8, 3.0, table) == -31.6
    assert dac_shift_mv(8, 3.0, table) == 28.0
    assert dac_shift_mv(-1, 3.0, table) == -6.3
    assert dac_shift_mv(1, 3.0, table) == 4.2


def test_codes_between_grid_codes_lie_on_the_line():
    table = [(-127, -500.0), (-24, -90.0), (-20, -70.0), (0, 0.0), (64, 200.0), (80, 240.0), (127, 300.0)]
    assert dac_shift_mv(72, 3.0, table) == pytest.approx(220.0)
    assert dac_shift_mv(66, 3.0, table) == pytest.approx(205.0)
    assert dac_shift_mv(-22, 3.0, table) == pytest.approx(-80.0)
    assert dac_shift_mv(-10, 3.0, table) == pytest.approx(-35.0)
    assert dac_shift_mv(10, 3.0, table) == pytest.approx(31.25)
    # the order in which the pairs come does not matter
    assert DacTable(table[::-1]) == DacTable(table)
    assert list(DacTable(table[::-1])) == sorted(table)


def test_code_beyond_the_table_fails():
    table = DacTable([(-20, -70.0), (0, 0.0), (70, 230.0)])
    assert table.shift_mv(70) == 230.0 and table.shift_mv(-20) == -70.0
    for code in (71, -21, 127, -127):
        with pytest.raises(ValueError, match="beyond"):
            table.shift_mv(code)
    with pytest.raises(ValueError):
        dac_shift_mv(2.5, 3.0, table)
    with pytest.raises(ValueError):
        dac_shift_mv(True, 3.0, table)


@pytest.mark.parametrize("garbled", [
    [(0, 0.0)],
    [(0, 0.0), (0, 1.0)],
    [(0, 0.0), (1.5, 1.0)],
    [(0, 0.0), ("1", 1.0)],
    [(0, 0.0), (None, 1.0)],
    [(0, 0.0), (128, 1.0)],
    [(0, 0.0), (1, float("nan"))],
    [(0, 0.0), (1, float("inf"))],
    [(0, 0.0), (1, "3.0")],
    [(0, 0.0), (1, None)],
    [(0, 0.0), (1, 2.0, 3.0)],
    [4.2, 7.2, 11.7, 28.0, -6.3, -10.7, -15.2, -31.6],
    {"0": 0.0, "1": 3.0},
    "0 0.0 1 3.0",
    42,
])
def test_garbled_table_fails(garbled):
    with pytest.raises(ValueError):
        check_dac_table(garbled)
    with pytest.raises(ValueError):
        dac_shift_mv(1, 3.0, garbled)


def test_no_table_is_none():
    assert check_dac_table(None) is None
    table = DacTable([(0, 0.0), (1, 3.0)])
    assert check_dac_table(table) is table
    assert check_dac_table([[0, 0.0], [1, 3.0]]) == table
