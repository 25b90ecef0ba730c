# ============================================================================
# prbs.py  PRBS7 and PRBS31 bit sequences
# ============================================================================
import numpy as np

# order: (feedback lags) for x^order + x^other + 1
POLYNOMIALS = {7: (7, 6), 31: (31, 28)}


def prbs(order, n_bits, seed=None):
    """Bits 0/1 of PRBS7 or PRBS31 from a Fibonacci register.

    b[k] = b[k - order] xor b[k - other]; the register starts from seed
    (order bits, all ones by default).
    """
    if order not in POLYNOMIALS:
        raise ValueError(f"PRBS order {order} is not one of {sorted(POLYNOMIALS)}")
    if n_bits < 0:
        raise ValueError("bit count must not be negative")
    long_lag, short_lag = POLYNOMIALS[order]
    start = np.ones(order, np.uint8) if seed is None else np.asarray(seed, np.uint8)
    if start.shape != (order,) or not start.any() or start.max() > 1:
        raise ValueError(f"PRBS{order} seed must be {order} bits, not all zero")

    bits = np.empty(order + n_bits, np.uint8)
    bits[:order] = start
    # blocks of short_lag bits depend only on bits before the block
    for first in range(order, order + n_bits, short_lag):
        last = min(first + short_lag, order + n_bits)
        bits[first:last] = bits[first - long_lag:last - long_lag] ^ bits[first - short_lag:last - short_lag]
    return bits[order:].copy()


def period(order):
    return (1 << order) - 1


def to_symbols(bits):
    """Bits 0/1 to NRZ symbols -1/+1."""
    bits = np.asarray(bits)
    if bits.size and (bits.min() < 0 or bits.max() > 1):
        raise ValueError("bits must be 0 or 1")
    return 2.0 * bits - 1.0
