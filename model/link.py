# ============================================================================
# link.py  bit-by-bit half-rate link with two-tap DFE
# ============================================================================
from collections import namedtuple

import numpy as np
from scipy.special import ndtri

from benches.measure import open_width

from ._numba import njit
from .codes import DAC_RAIL, TAP_RAIL, check_dac_table, tap_weight_mv, threshold_mv
from .params import by_path, check_parameters
from .prbs import period, prbs, to_symbols
from .pulse import check_pulse, sample_cursors, tail_length

PATHS = ("e", "o")
BER = 1e-12
Q_BER = float(-ndtri(BER))
CODE_NAMES = ("tap1_e", "tap1_o", "tap2_e", "tap2_o", "dac_de", "dac_do", "dac_ae", "dac_ao")

PathEye = namedtuple("PathEye", "height_mv width_ui margin_mv margin_ui")


# ----------------------------------------------------------------------------
# Decision loop
# ----------------------------------------------------------------------------

@njit(cache=False)
def decide(isi_mv, noise_mv, w1_mv, w2_mv, threshold):
    """y[k] = isi[k] - w1 b[k-1] - w2 b[k-2] + n[k] with b the decisions.

    Bit k is on the even path when k is even. Tap 1 takes the other path's
    last decision and tap 2 the own path's.
    """
    n = isi_mv.size
    y = np.empty(n)
    d = np.zeros(n, np.int8)
    for k in range(n):
        path = k % 2
        feedback = 0.0
        if k >= 1:
            feedback -= w1_mv[path] * (2 * d[k - 1] - 1)
        if k >= 2:
            feedback -= w2_mv[path] * (2 * d[k - 2] - 1)
        y[k] = isi_mv[k] + feedback + noise_mv[k]
        if y[k] > threshold[path]:
            d[k] = 1
    return y, d


def isi(bits, h, pre):
    """sum_i h[i] b[k-i] for each bit k, with h[0] the cursor -pre."""
    return np.convolve(to_symbols(bits), h)[pre:pre + len(bits)]


def feedback(decisions, w1_mv, w2_mv):
    """-w1 b[k-1] - w2 b[k-2] for each bit, from the decisions."""
    b = to_symbols(decisions)
    path = np.arange(b.size) % 2
    result = np.zeros(b.size)
    result[1:] -= np.asarray(w1_mv)[path[1:]] * b[:-1]
    result[2:] -= np.asarray(w2_mv)[path[2:]] * b[:-2]
    return result


def interleave(even, odd):
    """Even path's value on even bits, odd path's on odd bits."""
    return np.where(np.arange(even.size) % 2 == 0, even, odd)


# ----------------------------------------------------------------------------
# Eye figures
# ----------------------------------------------------------------------------

def inner_height(y, bits, mask):
    """Smallest one minus largest zero among the samples in mask."""
    bits = np.asarray(bits)
    ones = y[mask & (bits == 1)]
    zeros = y[mask & (bits == 0)]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("eye needs both ones and zeros")
    return ones.min() - zeros.max()


def offsets_ui(step_ui):
    count = int(round(0.5 / step_ui))
    return np.arange(-count, count + 1) * step_ui


# ----------------------------------------------------------------------------
# Link
# ----------------------------------------------------------------------------

class Link:
    """Two paths sampling one summer pulse, with taps and slicers from codes.

    codes holds signed values (tap1_e, tap2_e, dac_de, dac_ae and the odd
    ones). time_s is the even path's sampling instant on the pulse's time
    axis. Voltages are mV differential at the summer output. tables maps
    data and aux to a slicer kind's measured DAC table, and a kind without
    one takes its code times its step.
    """

    def __init__(self, t_s, p_mv, time_s, params, codes, pre=2, post=None, tables=None):
        self.t, self.p = check_pulse(t_s, p_mv)
        self.params = check_parameters(params)
        self.ui = self.params["ui_s"]
        self.time_s = float(time_s)
        self.pre = pre
        self.post = tail_length(self.t, self.p, self.time_s, self.ui) if post is None else post
        self.codes = check_codes(codes)
        tables = dict(tables or {})
        unknown = sorted(set(tables) - {"data", "aux"})
        if unknown:
            raise KeyError(f"DAC tables of unknown slicer kinds: {', '.join(unknown)}")
        data_table, aux_table = (check_dac_table(tables.get(kind)) for kind in ("data", "aux"))

        self.w1 = np.array([tap_weight_mv(self.codes[f"tap1_{p}"], lsb)
                            for p, lsb in zip(PATHS, by_path(self.params, "tap1_lsb_mv"))])
        self.w2 = np.array([tap_weight_mv(self.codes[f"tap2_{p}"], lsb)
                            for p, lsb in zip(PATHS, by_path(self.params, "tap2_lsb_mv"))])
        self.data_threshold = np.array([
            threshold_mv(self.codes[f"dac_d{p}"], step, offset, data_table)
            for p, step, offset in zip(PATHS, by_path(self.params, "data_dac_step_mv"),
                                       by_path(self.params, "data_offset_mv"))])
        self.aux_threshold = np.array([
            threshold_mv(self.codes[f"dac_a{p}"], step, offset, aux_table)
            for p, step, offset in zip(PATHS, by_path(self.params, "aux_dac_step_mv"),
                                       by_path(self.params, "aux_offset_mv"))])

    def cursors(self, path, offset_s=0.0):
        skew = self.params["odd_skew_s"] if path == 1 else 0.0
        return sample_cursors(self.t, self.p, self.time_s + skew + offset_s,
                              self.ui, self.pre, self.post).h

    def isi(self, bits, offset_s=0.0):
        return interleave(isi(bits, self.cursors(0, offset_s), self.pre),
                          isi(bits, self.cursors(1, offset_s), self.pre))

    def run(self, bits, noise_mv=None):
        """Summer samples and data decisions, bit by bit."""
        noise = np.zeros(len(bits)) if noise_mv is None else np.asarray(noise_mv, float)
        if noise.shape != (len(bits),):
            raise ValueError("noise must hold one sample per bit")
        return decide(self.isi(bits), noise, self.w1, self.w2, self.data_threshold)

    def samples_at(self, bits, decisions, offset_s):
        """Summer at an offset from the sampling instant, fed back by the decisions."""
        return self.isi(bits, offset_s) + feedback(decisions, self.w1, self.w2)

    def pattern_bits(self, order=7):
        """PRBS bits and the mask of the two periods that are judged.

        Two periods of an odd-length PRBS put every pattern on both paths.
        """
        settle = self.post + 2
        judged = 2 * period(order)
        bits = prbs(order, settle + judged + self.pre + 1)
        mask = np.zeros(bits.size, bool)
        mask[settle:settle + judged] = True
        return bits, mask

    def eye(self, step_ui=1 / 64, order=7, noise_sigma_mv=None, jitter_rms_s=None):
        """Inner eye per path (PathEye) with no noise, and its 1e-12 margin.

        The margin widens each sample by Q sigma, Q = 7.03, with
        sigma^2 = noise^2 + (slope x jitter)^2 and slope the steeper one-sided
        slope of that sample against the sampling instant. The worst such
        one and zero over the patterns set the height. The feedback comes
        from the decisions at the sampling instant at every offset.
        """
        sigma_n = self.params["noise_sigma_mv"] if noise_sigma_mv is None else noise_sigma_mv
        sigma_j = self.params["jitter_rms_s"] if jitter_rms_s is None else jitter_rms_s
        bits, mask = self.pattern_bits(order)
        _, decisions = self.run(bits)
        offsets = offsets_ui(step_ui)
        slope_step = 0.01 * self.ui

        heights = np.empty((2, offsets.size))
        margins = np.empty((2, offsets.size))
        for j, offset in enumerate(offsets):
            offset_s = offset * self.ui
            y = self.samples_at(bits, decisions, offset_s)
            later = self.samples_at(bits, decisions, offset_s + slope_step)
            earlier = self.samples_at(bits, decisions, offset_s - slope_step)
            slope = np.maximum(np.abs(later - y), np.abs(y - earlier)) / slope_step
            sigma = np.sqrt(sigma_n ** 2 + (slope * sigma_j) ** 2)
            for path in (0, 1):
                on_path = mask & (np.arange(bits.size) % 2 == path)
                heights[path, j] = inner_height(y, bits, on_path)
                margins[path, j] = inner_height_spread(y, sigma * Q_BER, bits, on_path)

        centre = offsets.size // 2
        return tuple(PathEye(float(heights[path, centre]), open_width(offsets, heights[path]),
                             float(margins[path, centre]), open_width(offsets, margins[path]))
                     for path in (0, 1))

    def errors(self, order=7, periods=4, noise_seed=None):
        """Bit errors of the data decisions over whole PRBS periods after settling."""
        settle = self.post + 2
        bits = prbs(order, settle + periods * period(order) + self.pre + 1)
        noise = None
        if noise_seed is not None:
            noise = np.random.default_rng(noise_seed).normal(0, self.params["noise_sigma_mv"], bits.size)
        _, decisions = self.run(bits, noise)
        judged = slice(settle, settle + periods * period(order))
        return int(np.count_nonzero(decisions[judged] != bits[judged])), periods * period(order)


def inner_height_spread(y, spread, bits, mask):
    """Inner height with each one lowered and each zero raised by its spread."""
    bits = np.asarray(bits)
    ones = mask & (bits == 1)
    zeros = mask & (bits == 0)
    return (y[ones] - spread[ones]).min() - (y[zeros] + spread[zeros]).max()


def worse(eyes):
    """The smaller height and the smaller width of the paths, each."""
    return PathEye(*(min(getattr(eye, field) for eye in eyes) for field in PathEye._fields))


def check_codes(codes):
    if not isinstance(codes, dict):
        raise TypeError("codes must be a dictionary of signed values")
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise KeyError(f"codes missing: {', '.join(missing)}")
    checked = {}
    for name in CODE_NAMES:
        value = codes[name]
        if isinstance(value, bool) or int(value) != value:
            raise ValueError(f"code {name} must be an integer, got {value!r}")
        rail = TAP_RAIL if name.startswith("tap") else DAC_RAIL
        if abs(int(value)) > rail:
            raise ValueError(f"code {name} = {value} is beyond +-{rail}")
        checked[name] = int(value)
    return checked
