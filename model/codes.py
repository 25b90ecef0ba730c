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


# codes whose shifts a measured DAC table holds, in this order
DAC_BIT_CODES = (1, 2, 4, 8, -1, -2, -4, -8)


def check_dac_bits(bits_mv):
    """A measured DAC table as a tuple of eight finite shifts, or None for none."""
    if bits_mv is None:
        return None
    values = tuple(float(v) for v in bits_mv)
    if len(values) != len(DAC_BIT_CODES) or not all(v == v and abs(v) != float("inf") for v in values):
        raise ValueError(f"a DAC table holds {len(DAC_BIT_CODES)} finite shifts, got {bits_mv!r}")
    return values


def dac_shift_mv(code, step_mv, bits_mv=None):
    """Threshold shift of a signed DAC code at the summer output.

    Without a table it is the code times the step. A table holds the shifts
    that codes 1, 2, 4, 8, -1, -2, -4 and -8 give alone, and the step is not
    used. A code adds the shifts of its four low bits for its sign. Each
    negative shift of the table exceeds its positive one by a part that the
    circuit does not add up over the bits of a code. That part is taken as
    the mean sum of the positive and negative shift of one bit, and a
    negative code holds it once. The higher bits go at the shift of code 8
    of the code's sign over 8, less that part for a negative code.
    """
    code = _check_integer(code, "code")
    if bits_mv is None or code == 0:
        return code * step_mv
    bits_mv = check_dac_bits(bits_mv)
    negative = code < 0
    magnitude = -code if negative else code
    low = magnitude & 15
    positive_bits, negative_bits = bits_mv[:4], bits_mv[4:]

    # negative part, once a code
    part = sum(p + n for p, n in zip(positive_bits, negative_bits)) / 4 if negative else 0.0
    side = negative_bits if negative else positive_bits
    chosen = [side[index] for index in range(4) if low >> index & 1]
    shift = sum(chosen) - (len(chosen) - 1) * part
    return shift + (magnitude - low) * (side[3] - part) / 8


def threshold_mv(code, step_mv, offset_mv, bits_mv=None):
    """Slicer threshold at the summer output: the DAC code's shift plus offset."""
    return dac_shift_mv(code, step_mv, bits_mv) + offset_mv


def trim_code(offset_mv, step_mv):
    """DAC code that best cancels an offset, clipped to the rail."""
    code = int(round(-offset_mv / step_mv))
    return max(-DAC_RAIL, min(DAC_RAIL, code))
