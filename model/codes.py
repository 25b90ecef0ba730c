# ============================================================================
# codes.py  sign-and-magnitude register codes
# ============================================================================
TAP_BITS = 6
DAC_BITS = 8
TAP_RAIL = (1 << (TAP_BITS - 1)) - 1
DAC_RAIL = (1 << (DAC_BITS - 1)) - 1
CTLE_CODES = 16


def _check_integer(value, name):
    if isinstance(value, bool) or int(value) != value:
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def encode(value, bits):
    """Signed code to its register word (msb the sign, set for negative)."""
    value = _check_integer(value, "code")
    rail = (1 << (bits - 1)) - 1
    if abs(value) > rail:
        raise ValueError(f"code {value} is outside +-{rail} for {bits} bits")
    return (1 << (bits - 1)) | -value if value < 0 else value


def decode(word, bits):
    """Register word to its signed code; the negative zero reads as 0."""
    word = _check_integer(word, "register word")
    if not 0 <= word < (1 << bits):
        raise ValueError(f"register word {word} does not fit {bits} bits")
    magnitude = word & ((1 << (bits - 1)) - 1)
    return -magnitude if word >> (bits - 1) else magnitude


def encode_tap(value):
    return encode(value, TAP_BITS)


def decode_tap(word):
    return decode(word, TAP_BITS)


def encode_dac(value):
    return encode(value, DAC_BITS)


def decode_dac(word):
    return decode(word, DAC_BITS)


def tap_weight_mv(code, lsb_mv):
    """Weight that the summer subtracts as w*b, in mV at the summer output."""
    return code * lsb_mv


def threshold_mv(code, step_mv, offset_mv):
    """Slicer threshold at the summer output: DAC code times step plus offset."""
    return code * step_mv + offset_mv


def trim_code(offset_mv, step_mv):
    """DAC code that best cancels an offset, clipped to the rail."""
    code = int(round(-offset_mv / step_mv))
    return max(-DAC_RAIL, min(DAC_RAIL, code))
