# ============================================================================
# adapt.py  reference sign-sign LMS and CTLE choice
# ============================================================================
from collections import namedtuple

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from ._numba import njit
from .codes import DAC_RAIL, TAP_RAIL, trim_code
from .link import CODE_NAMES, Link, inner_height
from .params import by_path, check_parameters
from .prbs import prbs
from .pulse import pick_sampling_time

BITS_PER_WORD = 16
# adapted codes, in history column order
ADAPTED = ("tap1_e", "tap2_e", "dac_ae", "tap1_o", "tap2_o", "dac_ao")
RAILS = np.array([TAP_RAIL, TAP_RAIL, DAC_RAIL] * 2, np.int64)

Adaptation = namedtuple("Adaptation", "status word_clocks codes history")


# ----------------------------------------------------------------------------
# Sign-sign LMS loop
# ----------------------------------------------------------------------------

@njit(cache=False)
def train_words(isi_mv, isi_aux_mv, noise_mv, decisions, codes, accumulators,
                tap1_lsb, tap2_lsb, data_threshold, aux_step, aux_offset,
                rails, update_count, first_word, last_word, history):
    """Run word clocks first_word..last_word-1 of SS-LMS on both paths.

    On every bit decided 1, e = sign(y - level) from the auxiliary slicer and
        w1    += mu e b[k-1]
        w2    += mu e b[k-2]
        level += mu e
    with mu one code per update_count net votes, counted in accumulators.
    Indices 0 and 1 only seed the feedback, so word w covers indices
    2 + 16 w to 17 + 16 w.
    """
    for word in range(first_word, last_word):
        for slot in range(16):
            k = 2 + word * 16 + slot
            path = k % 2
            base = 3 * path
            b1 = 2 * decisions[k - 1] - 1
            b2 = 2 * decisions[k - 2] - 1
            fb = -codes[base] * tap1_lsb[path] * b1 - codes[base + 1] * tap2_lsb[path] * b2

            y = isi_mv[k] + fb + noise_mv[k]
            decisions[k] = 1 if y > data_threshold[path] else 0
            if decisions[k] == 0:
                continue

            level = codes[base + 2] * aux_step[path] + aux_offset[path]
            e = 1 if isi_aux_mv[k] + fb + noise_mv[k] > level else -1
            accumulators[base] += e * b1
            accumulators[base + 1] += e * b2
            accumulators[base + 2] += e
            for j in range(base, base + 3):
                if accumulators[j] >= update_count:
                    codes[j] = min(codes[j] + 1, rails[j])
                    accumulators[j] = 0
                elif accumulators[j] <= -update_count:
                    codes[j] = max(codes[j] - 1, -rails[j])
                    accumulators[j] = 0
        for j in range(6):
            history[word, j] = codes[j]


def first_settled(history, window, first_end, last_end):
    """First word w in first_end..last_end-1 whose window of codes has settled.

    A window settles when, for every code, it holds at least one step up
    and one step down and spans at most two codes.
    """
    if last_end - first_end <= 0:
        return None
    first_end = max(first_end, window - 1)
    start = first_end - window + 1
    block = history[start:last_end]
    if block.shape[0] < window:
        return None

    windows = sliding_window_view(block, window, axis=0)
    span = windows.max(axis=2) - windows.min(axis=2)
    steps = np.diff(block, axis=0)
    ups = np.concatenate((np.zeros((1, 6), int), np.cumsum(steps > 0, axis=0)))
    downs = np.concatenate((np.zeros((1, 6), int), np.cumsum(steps < 0, axis=0)))
    ups = ups[window - 1:] - ups[:-window + 1 or None]
    downs = downs[window - 1:] - downs[:-window + 1 or None]

    settled = np.all((span <= 2) & (ups > 0) & (downs > 0), axis=1)
    hits = np.nonzero(settled)[0]
    return None if hits.size == 0 else int(start + window - 1 + hits[0])


def adapt(t_s, p_mv, time_s, params, data_codes=None, initial=None, order=7,
          update_count=16, window=256, max_word_clocks=50_000, chunk=1024, seed=1):
    """Train tap 1, tap 2 and the error level of both paths by SS-LMS.

    The summer is sampled at time_s (and odd_skew_s later on the odd path)
    with Gaussian noise of noise_sigma_mv. data_codes gives dac_de and
    dac_do (the offset trim), by default the codes nearest to cancelling
    the offsets. Returns Adaptation: status converged, rail or timeout;
    word_clocks to convergence (None unless converged); signed codes; and
    the code history, one row per word clock in ADAPTED order.
    """
    params = check_parameters(params)
    if data_codes is None:
        data_codes = {f"dac_d{p}": trim_code(offset, step) for p, offset, step in
                      zip("eo", by_path(params, "data_offset_mv"), by_path(params, "data_dac_step_mv"))}
    start = {name: 0 for name in ADAPTED}
    start.update(initial or {})
    link = Link(t_s, p_mv, time_s, params, {**start, **data_codes})

    # stimulus and noise for the longest run
    n_bits = 2 + max_word_clocks * BITS_PER_WORD + link.pre + 1
    bits = prbs(order, n_bits)
    isi_data = link.isi(bits)
    isi_aux = link.isi(bits, params["aux_skew_s"])
    noise = np.random.default_rng(seed).normal(0.0, params["noise_sigma_mv"], n_bits)
    decisions = (isi_data > 0).astype(np.int8)

    codes = np.array([link.codes[name] for name in ADAPTED], np.int64)
    accumulators = np.zeros(6, np.int64)
    history = np.zeros((max_word_clocks, 6), np.int64)
    tap1 = np.array(by_path(params, "tap1_lsb_mv"))
    tap2 = np.array(by_path(params, "tap2_lsb_mv"))
    aux_step = np.array(by_path(params, "aux_dac_step_mv"))
    aux_offset = np.array(by_path(params, "aux_offset_mv"))

    done = 0
    while done < max_word_clocks:
        stop = min(done + chunk, max_word_clocks)
        train_words(isi_data, isi_aux, noise, decisions, codes, accumulators,
                    tap1, tap2, link.data_threshold, aux_step, aux_offset,
                    RAILS, update_count, done, stop, history)

        railed = np.nonzero(np.any(np.abs(history[done:stop]) >= RAILS, axis=1))[0]
        settled = first_settled(history, window, done, stop)
        if railed.size and (settled is None or done + railed[0] <= settled):
            word = done + int(railed[0])
            return Adaptation("rail", None, final_codes(history[word], data_codes), history[:word + 1])
        if settled is not None:
            return Adaptation("converged", settled + 1, final_codes(history[settled], data_codes),
                              history[:settled + 1])
        done = stop
    return Adaptation("timeout", None, final_codes(history[-1], data_codes), history)


def final_codes(row, data_codes):
    codes = {name: int(value) for name, value in zip(ADAPTED, row)}
    codes.update({name: int(value) for name, value in data_codes.items()})
    return codes


# ----------------------------------------------------------------------------
# CTLE choice
# ----------------------------------------------------------------------------

def ideal_codes(link_cursors_e, link_cursors_o, params, pre=2):
    """Tap codes nearest to h1 and h2, with trims nearest to the offsets."""
    params = check_parameters(params)
    codes = {}
    for path, h in zip("eo", (link_cursors_e, link_cursors_o)):
        codes[f"tap1_{path}"] = clip_code(h[pre + 1] / params[f"tap1_lsb_mv_{path}"], TAP_RAIL)
        codes[f"tap2_{path}"] = clip_code(h[pre + 2] / params[f"tap2_lsb_mv_{path}"], TAP_RAIL)
        codes[f"dac_d{path}"] = trim_code(params[f"data_offset_mv_{path}"], params[f"data_dac_step_mv_{path}"])
        codes[f"dac_a{path}"] = clip_code((h[pre] - params[f"aux_offset_mv_{path}"])
                                          / params[f"aux_dac_step_mv_{path}"], DAC_RAIL)
    return codes


def clip_code(value, rail):
    return int(max(-rail, min(rail, round(value))))


def reachable(h, pre, params, path, margin=2):
    """True when h1, h2 and the level sit inside the registers' range less margin codes."""
    taps = (abs(h[pre + 1] / params[f"tap1_lsb_mv_{path}"]) <= TAP_RAIL - margin
            and abs(h[pre + 2] / params[f"tap2_lsb_mv_{path}"]) <= TAP_RAIL - margin)
    level = (h[pre] - params[f"aux_offset_mv_{path}"]) / params[f"aux_dac_step_mv_{path}"]
    return taps and abs(level) <= DAC_RAIL - margin


SweepRow = namedtuple("SweepRow", "code time_s h0_mv height_mv reachable")


def ctle_sweep(pulses, params, method="height"):
    """DFE eye of each CTLE code with the taps at the nearest codes of h1 and h2.

    pulses maps code to (t_s, p_mv). Returns one SweepRow per code, best
    first: codes whose taps and level the registers can reach, by the
    worse path's eye height, then the lower code.
    """
    params = check_parameters(params)
    rows = []
    for code in sorted(pulses):
        t, p = pulses[code]
        time_s = pick_sampling_time(t, p, params["ui_s"], method)
        probe = Link(t, p, time_s, params, dict.fromkeys(CODE_NAMES, 0))
        h_even, h_odd = probe.cursors(0), probe.cursors(1)
        link = Link(t, p, time_s, params, ideal_codes(h_even, h_odd, params), post=probe.post)
        bits, mask = link.pattern_bits()
        y, _ = link.run(bits)
        height = min(inner_height(y, bits, mask & (np.arange(bits.size) % 2 == path)) for path in (0, 1))
        fits = reachable(h_even, probe.pre, params, "e") and reachable(h_odd, probe.pre, params, "o")
        rows.append(SweepRow(code, float(time_s), float(h_even[probe.pre]), float(height), bool(fits)))
    return sorted(rows, key=lambda row: (not row.reachable, -row.height_mv, row.code))
