# ============================================================================
# tx.py  the bench transmitter: PRBS patterns and its ngspice source lines
# ============================================================================
"""Bench transmitter for Cinra's lane benches.

Patterns
--------
Both generators are Fibonacci shift registers that shift left and feed the
new bit into the least significant end; the new bit is also the bit sent:

    PRBS7   x^7 + x^6 + 1     new = s[6] xor s[5]    b[n] = b[n-6] xor b[n-7]
    PRBS31  x^31 + x^28 + 1   new = s[30] xor s[27]  b[n] = b[n-28] xor b[n-31]

A start state is a non-zero integer below 2^7 (or 2^31); its bits are the
last 7 (or 31) bits "sent" before the first one, most recent in bit 0.
From the all-ones state PRBS7 sends 0000001000001100001010... and repeats
after 127 bits.

Transmitter
-----------
Each side is a piecewise-linear source around the common mode, swinging
+-swing/2 open circuit, so that a matched 100 ohm load sees `swing_vppd`
(the launch of 1000 mVppd by default), with straight edges of `edge_s`
centred on each bit boundary.  Bit k is sent from t0 + k ui to t0 + (k + 1) ui.  Each side
then has one RC pole (ideal R and C, 9 GHz), an ideal unity buffer and a
50 ohm series resistor into the node that the caller names.  This is the
bench, not the IP: the ideal parts stand outside the receiver.

The description's pulse (channel.description.pulse) uses the same pole and
edge, so the bench and the model launch the same waveform.
"""
from channel.description import LAUNCH_MVPPD, TX_EDGE_S, TX_POLE_HZ, UI_S

PRBS7_SEED_ALL_ONES = 0x7F          # the usual reset state of a PRBS7 register
PRBS7_SEED_LANE = 0x2A              # a second start state, 0101010, for runs that must differ
PRBS31_SEED_ALL_ONES = 0x7FFF_FFFF  # the usual reset state of a PRBS31 register
PRBS31_SEED_LANE = 0x1234_5678      # a second start state

PRBS7_PERIOD = 2 ** 7 - 1
PRBS31_PERIOD = 2 ** 31 - 1

SWING_VPPD = LAUNCH_MVPPD / 1e3     # differential swing into a matched load, V peak-to-peak
VCM = 0.5                           # common mode, V
R_SERIES = 50.0                     # source resistance per side, ohm
R_POLE = 1000.0                     # the pole's ideal resistor, ohm


def _check_seed(seed, width):
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise TypeError(f"PRBS{width} seed must be an int, not {type(seed).__name__}")
    if seed == 0:
        raise ValueError(f"PRBS{width} seed of zero locks the register at zero")
    if not 0 < seed < 2 ** width:
        raise ValueError(f"PRBS{width} seed {seed:#x} does not fit in {width} bits")


def _lfsr(count, seed, width, tap_a, tap_b):
    _check_seed(seed, width)
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative int, not {count!r}")
    mask = (1 << width) - 1
    state = seed
    out = []
    for _ in range(count):
        new = ((state >> tap_a) ^ (state >> tap_b)) & 1
        state = ((state << 1) | new) & mask
        out.append(new)
    return out


def prbs7(count, seed=PRBS7_SEED_ALL_ONES):
    """count bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit start state."""
    return _lfsr(count, seed, 7, 6, 5)


def prbs31(count, seed=PRBS31_SEED_ALL_ONES):
    """count bits of PRBS31 (x^31 + x^28 + 1) from a non-zero 31-bit start state."""
    return _lfsr(count, seed, 31, 30, 27)


def pattern(kind, count, seed=None):
    """count bits of "prbs7" or "prbs31", from its all-ones state unless seeded."""
    if kind == "prbs7":
        return prbs7(count, PRBS7_SEED_ALL_ONES if seed is None else seed)
    if kind == "prbs31":
        return prbs31(count, PRBS31_SEED_ALL_ONES if seed is None else seed)
    raise ValueError(f"unknown pattern {kind!r}: prbs7 or prbs31")


# ----------------------------------------------------------------------------
# What was sent when
# ----------------------------------------------------------------------------
def _check_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("no bits to send")
    for b in bits:
        if b not in (0, 1) or isinstance(b, float):
            raise ValueError(f"bits must be 0 or 1, not {b!r}")
    return [int(b) for b in bits]


def bit_schedule(bits, ui_s=UI_S, t0=0.0):
    """(index, start time, bit) of every bit sent, at the transmitter's source."""
    bits = _check_bits(bits)
    return [(k, t0 + k * ui_s, b) for k, b in enumerate(bits)]


def bit_sent_at(bits, t, ui_s=UI_S, t0=0.0):
    """The bit whose UI contains time t at the transmitter's source, or None outside."""
    bits = _check_bits(bits)
    k = int((t - t0) // ui_s)
    return bits[k] if 0 <= k < len(bits) else None


def bits_for_window(bits, t_start, t_stop, latency_s, ui_s=UI_S, t0=0.0):
    """Bits that a receiver should see between t_start and t_stop.

    latency_s is the time from launch to the receiver's decision (flight
    time, front end and slicer).  A bit counts when its whole UI, shifted
    by the latency, lies inside the window.
    """
    bits = _check_bits(bits)
    out = []
    for k, start, b in bit_schedule(bits, ui_s, t0):
        if start + latency_s >= t_start and start + ui_s + latency_s <= t_stop:
            out.append((k, b))
    return out


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------
def _fmt(x):
    return f"{x:.6g}"


def pwl_points(bits, ui_s, level_hi, level_lo, edge_s=TX_EDGE_S, t0=0.0):
    """(t, v) corners of a PWL that sends bits with edges centred on boundaries."""
    bits = _check_bits(bits)
    if not 0 <= edge_s < ui_s:
        raise ValueError(f"edge {edge_s} must be shorter than the UI {ui_s}")
    level = [level_hi if b else level_lo for b in bits]
    pts = [(0.0, level[0])]
    for k in range(1, len(bits)):
        if level[k] != level[k - 1]:
            tb = t0 + k * ui_s
            pts.append((tb - edge_s / 2, level[k - 1]))
            pts.append((tb + edge_s / 2, level[k]))
    t_end = t0 + len(bits) * ui_s
    if t_end > pts[-1][0]:
        pts.append((t_end, level[-1]))
    return pts


def _pwl_text(points, per_line=6):
    items = [f"{t!r} {_fmt(v)}" for t, v in points]
    rows = [" ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def transmitter_lines(bits, ui_s, out_p, out_n, name="tx", swing_vppd=SWING_VPPD,
                      vcm=VCM, pole_hz=TX_POLE_HZ, edge_s=TX_EDGE_S, t0=0.0,
                      r_series=R_SERIES):
    """ngspice lines of a differential bench transmitter sending bits.

    bits: 0/1 sequence, bit k from t0 + k ui_s.  out_p, out_n: the nodes it
    drives through r_series per side.  Returns the text, ending in a newline.
    After the last bit the sources hold its level.
    """
    bits = _check_bits(bits)
    if ui_s <= 0:
        raise ValueError("ui_s must be positive")
    if pole_hz <= 0:
        raise ValueError("pole_hz must be positive")
    c_pole = 1 / (2 * 3.141592653589793 * pole_hz * R_POLE)
    half = swing_vppd / 2          # per side open circuit; half of it reaches a matched load
    ones = sum(bits)
    lines = [
        f"* bench transmitter {name}: {len(bits)} bits ({ones} ones) at {ui_s * 1e12:.3f} ps a bit "
        f"from {t0 * 1e12:.3f} ps,",
        f"* {swing_vppd * 1e3:.0f} mVppd into a matched load around {vcm} V, one RC pole at "
        f"{pole_hz / 1e9:g} GHz, {r_series:g} ohm per side",
    ]
    for side, sign, out in (("p", 1, out_p), ("n", -1, out_n)):
        hi, lo = vcm + sign * half, vcm - sign * half
        pts = pwl_points(bits, ui_s, hi, lo, edge_s, t0)
        lines.append(f"V{name}{side} {name}_s{side} 0 {_pwl_text(pts)}")
        lines.append(f"R{name}f{side} {name}_s{side} {name}_f{side} {_fmt(R_POLE)}")
        lines.append(f"C{name}f{side} {name}_f{side} 0 {_fmt(c_pole)}")
        lines.append(f"E{name}b{side} {name}_b{side} 0 {name}_f{side} 0 1")
        lines.append(f"R{name}o{side} {name}_b{side} {out} {_fmt(r_series)}")
    return "\n".join(lines) + "\n"
