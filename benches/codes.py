# ============================================================================
# codes.py  register codes to bench code levels
# ============================================================================


def sign_magnitude(value, bits):
    """Signed integer to sign-and-magnitude bits, most significant first."""
    limit = (1 << (bits - 1)) - 1
    if not isinstance(value, int) or abs(value) > limit:
        raise ValueError(f"{value!r} does not fit {bits}-bit sign and magnitude")
    magnitude = abs(value)
    sign = 1 if value < 0 else 0
    return [sign] + [(magnitude >> i) & 1 for i in range(bits - 2, -1, -1)]


def unsigned(value, bits):
    """Unsigned integer to bits, most significant first."""
    if not isinstance(value, int) or not 0 <= value < (1 << bits):
        raise ValueError(f"{value!r} does not fit {bits} unsigned bits")
    return [(value >> i) & 1 for i in range(bits - 1, -1, -1)]


def level_sources(prefix, node_prefix, bits, supply="vdd_code"):
    """DC code levels for a bus: 0 V or the code supply, one source a bit."""
    width = len(bits)
    lines = []
    for position, bit in enumerate(bits):
        index = width - 1 - position
        value = "{vdd}" if bit else "0"
        lines.append(f"v{prefix}_{index} {node_prefix}_{index} 0 {value}")
    return lines
