# ============================================================================
# pulse.py  pulse response at the summer output
# ============================================================================
from collections import namedtuple

import numpy as np

from channel.description import LAUNCH_MVPPD, UI_S

Cursors = namedtuple("Cursors", "time_s h pre")
Transfer = namedtuple("Transfer", "freqs_hz h")
PadPulse = namedtuple("PadPulse", "t_s v")

# a pad-to-summer .ac run must reach twice the bit rate
MIN_BAND_BIT_RATES = 2.0
# steps above this after unwrapping mean the data is too sparse to follow the phase
MAX_PHASE_STEP = 0.75 * np.pi
# room kept past the outer cursors for the half-UI eye sweep and its slope probe
EDGE_UI = 0.6


# ----------------------------------------------------------------------------
# Receiver front end
# ----------------------------------------------------------------------------

class FrontEnd:
    """Pad-to-summer differential transfer for each CTLE code, from .ac runs.

    real and imag hold one row per CTLE code (code 0 first) over freqs_hz.
    """

    def __init__(self, freqs_hz, real, imag):
        freqs = np.asarray(freqs_hz, float)
        real = np.atleast_2d(np.asarray(real, float))
        imag = np.atleast_2d(np.asarray(imag, float))
        if freqs.ndim != 1 or freqs.size < 4:
            raise ValueError("front end needs a 1-D frequency array of at least 4 points")
        if real.shape != imag.shape or real.shape[1] != freqs.size:
            raise ValueError(f"front end real {real.shape} and imaginary {imag.shape} "
                             f"parts do not match {freqs.size} frequencies")
        if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(real)) and np.all(np.isfinite(imag))):
            raise ValueError("front end data holds a value that is not finite")
        check_frequencies(freqs, "front end")
        self.freqs_hz = freqs
        self.h = real + 1j * imag

    @property
    def codes(self):
        return self.h.shape[0]

    def transfer(self, code):
        if not 0 <= code < self.codes:
            raise IndexError(f"CTLE code {code} is not among the {self.codes} measured")
        return self.freqs_hz, self.h[code]


def check_frequencies(freqs, name):
    if freqs[0] < 0 or np.any(np.diff(freqs) <= 0):
        raise ValueError(f"{name} frequencies must be non-negative and strictly increasing")


# ----------------------------------------------------------------------------
# Frequency grid and interpolation
# ----------------------------------------------------------------------------

def frequency_grid(ui_s, samples_per_ui=32, span_ui=128):
    """rfft frequencies, time step and sample count of the pulse grid."""
    n = int(samples_per_ui * span_ui)
    dt = ui_s / samples_per_ui
    return np.fft.rfftfreq(n, dt), dt, n


def on_grid(freqs_hz, h, grid_hz, name="transfer", min_band_hz=0.0):
    """A measured transfer resampled onto grid_hz.

    Magnitude in dB and unwrapped phase are interpolated against log
    frequency, and linearly from DC to the first point. Below the first point
    the phase runs to the nearest multiple of pi at DC; above the last point
    the transfer is taken as zero.
    """
    freqs = np.asarray(freqs_hz, float)
    h = np.asarray(h, complex)
    if freqs.ndim != 1 or freqs.shape != h.shape or freqs.size < 2:
        raise ValueError(f"{name}: frequency and transfer arrays must be 1-D and of equal length")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(h))):
        raise ValueError(f"{name}: data holds a value that is not finite")
    check_frequencies(freqs, name)
    if freqs[-1] < min_band_hz:
        raise ValueError(f"{name}: data stops at {freqs[-1]:.3g} Hz, below the {min_band_hz:.3g} Hz needed")

    magnitude_db = 20 * np.log10(np.maximum(np.abs(h), 1e-30))
    phase = np.unwrap(np.angle(h))
    if np.any(np.abs(np.diff(phase)) > MAX_PHASE_STEP):
        raise ValueError(f"{name}: frequency points too sparse to unwrap the phase")

    # DC point
    if freqs[0] > 0:
        freqs = np.concatenate(([0.0], freqs))
        magnitude_db = np.concatenate(([magnitude_db[0]], magnitude_db))
        phase = np.concatenate(([np.pi * np.round(phase[0] / np.pi)], phase))

    grid = np.asarray(grid_hz, float)
    result_db = np.empty_like(grid)
    result_phase = np.empty_like(grid)
    low = grid < freqs[1]
    result_db[low] = np.interp(grid[low], freqs[:2], magnitude_db[:2])
    result_phase[low] = np.interp(grid[low], freqs[:2], phase[:2])
    high = ~low
    log_freqs = np.log(freqs[1:])
    log_grid = np.log(np.maximum(grid[high], freqs[1]))
    result_db[high] = np.interp(log_grid, log_freqs, magnitude_db[1:])
    result_phase[high] = np.interp(log_grid, log_freqs, phase[1:])

    result = 10 ** (result_db / 20) * np.exp(1j * result_phase)
    result[grid > freqs[-1]] = 0
    return result


def tx_pole(freqs_hz, pole_hz):
    return 1 / (1 + 1j * np.asarray(freqs_hz) / pole_hz)


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

def summer_pulse(channel_freqs_hz, channel_h, rx_freqs_hz, rx_h, ui_s=UI_S,
                 launch_mvppd=1000.0, tx_pole_hz=9e9, samples_per_ui=32, span_ui=128):
    """Summer output for one +1 bit, mV differential, from the channel transfer.

    p(t) = IFFT[A R(f) Htx(f) Hch(f) Hrx(f)], with R the 1-UI unit pulse
    starting at t = 0. Hch is the pad voltage over the open-circuit source
    voltage, so a launch of 1000 mVppd into a matched load is a source of
    +-1000 mV, A = launch_mvppd.
    """
    grid, dt, n = frequency_grid(ui_s, samples_per_ui, span_ui)
    band = MIN_BAND_BIT_RATES / ui_s
    h_channel = on_grid(channel_freqs_hz, channel_h, grid, "channel", band)
    h_rx = on_grid(rx_freqs_hz, rx_h, grid, "front end", band)

    unit_pulse = ui_s * np.sinc(grid * ui_s) * np.exp(-1j * np.pi * grid * ui_s)
    spectrum = launch_mvppd * unit_pulse * tx_pole(grid, tx_pole_hz) * h_channel * h_rx
    p_mv = np.fft.irfft(spectrum, n) / dt
    return np.arange(n) * dt, p_mv


def summer_pulse_from_pad_pulse(t_s, v_pad, rx_freqs_hz, rx_h, launch_mvppd=LAUNCH_MVPPD, ui_s=UI_S):
    """Summer output for one +1 bit, mV, from the pad pulse of a 1 V source pulse.

    The pad pulse already holds the transmitter pole and the channel. It is
    padded to twice its length so that the front end's tail does not wrap.
    """
    t = np.asarray(t_s, float)
    v = np.asarray(v_pad, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise ValueError("pad pulse time and voltage must be 1-D, of equal length, 16 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("pad pulse holds a value that is not finite")
    dt = (t[-1] - t[0]) / (t.size - 1)
    if dt <= 0 or np.max(np.abs(np.diff(t) - dt)) > 1e-6 * dt:
        raise ValueError("pad pulse must be on a uniform, increasing time grid")

    n = 2 * t.size
    grid = np.fft.rfftfreq(n, dt)
    h_rx = on_grid(rx_freqs_hz, rx_h, grid, "front end", MIN_BAND_BIT_RATES / ui_s)
    p_mv = launch_mvppd * np.fft.irfft(np.fft.rfft(v, n) * h_rx, n)
    return t[0] + np.arange(n) * dt, p_mv


def summer_pulse_for(channel, rx_freqs_hz, rx_h, params, samples_per_ui=32, span_ui=128):
    """Summer pulse from either form of the channel (Transfer or PadPulse)."""
    if isinstance(channel, Transfer):
        return summer_pulse(channel.freqs_hz, channel.h, rx_freqs_hz, rx_h, params["ui_s"],
                            params["launch_mvppd"], params["tx_pole_hz"], samples_per_ui, span_ui)
    if isinstance(channel, PadPulse):
        return summer_pulse_from_pad_pulse(channel.t_s, channel.v, rx_freqs_hz, rx_h,
                                           params["launch_mvppd"], params["ui_s"])
    raise TypeError("channel must be a Transfer or a PadPulse")


# ----------------------------------------------------------------------------
# Sampling phase and cursors
# ----------------------------------------------------------------------------

def check_pulse(t_s, p_mv):
    t = np.asarray(t_s, float)
    p = np.asarray(p_mv, float)
    if t.ndim != 1 or t.shape != p.shape or t.size < 4:
        raise ValueError("pulse time and value must be 1-D and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(p))):
        raise ValueError("pulse holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("pulse time must increase")
    if p.max() <= 0 or p.max() < -p.min():
        raise ValueError("pulse peak is not positive: the front end polarity is swapped")
    return t, p


def tail_length(t, p, time_s, ui_s, fraction=1e-3):
    """Post-cursors up to the last UI where the pulse exceeds fraction of its peak."""
    limit = fraction * np.max(np.abs(p))
    beyond = np.nonzero((np.abs(p) > limit) & (t > time_s))[0]
    last = t[beyond[-1]] if beyond.size else time_s
    available = int(np.floor((t[-1] - time_s) / ui_s - EDGE_UI))
    return max(2, min(int(np.ceil((last - time_s) / ui_s)), available))


def sample_cursors(t_s, p_mv, time_s, ui_s, pre=2, post=None):
    """h[-pre..post]: the pulse at time_s + i UI, by linear interpolation."""
    t, p = check_pulse(t_s, p_mv)
    if post is None:
        post = tail_length(t, p, time_s, ui_s)
    times = time_s + np.arange(-pre, post + 1) * ui_s
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("cursors reach outside the pulse record")
    return Cursors(time_s, np.interp(times, t, p), pre)


def dfe_eye_bound(h, pre):
    """Peak-distortion DFE eye, mV: 2 (h0 - sum |h_i|) with h1 and h2 cancelled."""
    rest = np.abs(h).sum() - np.abs(h[pre]) - np.abs(h[pre + 1:pre + 3]).sum()
    return 2 * (h[pre] - rest)


def pick_sampling_time(t_s, p_mv, ui_s, method="height", pre=2, post=None):
    """Cursor sampling instant from the pulse.

    peak: the pulse maximum. height: the largest peak-distortion eye with
    h1 and h2 cancelled, searched over grid points within half a UI of the
    peak. centre: the middle of the span around that point where the same
    eye stays open.
    """
    t, p = check_pulse(t_s, p_mv)
    peak = t[np.argmax(p)]
    if method == "peak":
        return peak
    if method not in ("height", "centre"):
        raise ValueError(f"unknown sampling method {method!r}")
    if post is None:
        post = tail_length(t, p, peak, ui_s)

    inside = (t >= peak - 0.5 * ui_s) & (t <= peak + 0.5 * ui_s)
    inside &= (t - (pre + EDGE_UI) * ui_s >= t[0]) & (t + (post + EDGE_UI) * ui_s <= t[-1])
    candidates = t[inside]
    if candidates.size == 0:
        raise ValueError("pulse record too short around its peak")
    heights = np.array([dfe_eye_bound(sample_cursors(t, p, c, ui_s, pre, post).h, pre)
                        for c in candidates])
    best = int(np.argmax(heights))
    if method == "height" or heights[best] <= 0:
        return candidates[best]
    first = best
    while first > 0 and heights[first - 1] > 0:
        first -= 1
    last = best
    while last < candidates.size - 1 and heights[last + 1] > 0:
        last += 1
    return 0.5 * (candidates[first] + candidates[last])


# ----------------------------------------------------------------------------
# Pulse from a large-signal transient
# ----------------------------------------------------------------------------

PulseFit = namedtuple("PulseFit", "t_s p_mv offset_mv residual_rms_mv residual_worst_mv rows condition")

# a least-squares problem this badly conditioned is no fit of a PRBS
MAX_CONDITION = 100.0
MIN_ROWS_PER_UNKNOWN = 2


def fit_rows(bit_count, first_lag, lags):
    """Rows k whose every bit b[k - first_lag - lags + 1] .. b[k - first_lag] was sent."""
    return np.arange(first_lag + lags - 1, first_lag + bit_count)


def fit_pulse(time_s, wave_mv, bits, ui_s, first_lag, lags, phases=32, t0_s=0.0):
    """Pulse of one +1 bit on a grid of ui_s/phases, fitted to the response to known bits.

    Bit j is sent from t0_s + j ui_s with symbol b = 2 bit - 1. At each
    phase f of the grid the samples y(t0_s + (k + f/phases) ui_s) are fitted
    by least squares to sum_i h[i] b[k - i] + c over the lags
    i = first_lag .. first_lag + lags - 1, every row k having all its bits.
    The pulse is p((i + f/phases) ui_s) = h[i] at phase f. Residuals are
    over every row and phase.
    """
    time = np.asarray(time_s, float)
    wave = np.asarray(wave_mv, float)
    bits = np.asarray(bits)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and waveform must be 1-D and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("the waveform's time must not decrease")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D sequence of 0 and 1")
    if lags < 1 or first_lag < 0 or phases < 1:
        raise ValueError("lags and phases must be positive and first_lag not negative")

    # ngspice repeats a time point at some breakpoints
    keep = np.concatenate((np.diff(time) > 0, [True]))
    time, wave = time[keep], wave[keep]

    rows = fit_rows(bits.size, first_lag, lags)
    if rows.size < MIN_ROWS_PER_UNKNOWN * (lags + 1):
        raise ValueError(f"{rows.size} rows for {lags + 1} unknowns: send more bits")
    last = t0_s + (rows[-1] + (phases - 1) / phases) * ui_s
    if time[0] > t0_s + rows[0] * ui_s or time[-1] < last:
        raise ValueError(f"the waveform ends at {time[-1]:.4g} s, before the last fitted sample at {last:.4g} s")

    # design matrix, the same at every phase
    symbols = 2.0 * bits - 1.0
    lag_index = first_lag + np.arange(lags)
    design = np.empty((rows.size, lags + 1))
    design[:, :lags] = symbols[rows[:, None] - lag_index[None, :]]
    design[:, lags] = 1.0
    singular = np.linalg.svd(design, compute_uv=False)
    condition = float(singular[0] / singular[-1]) if singular[-1] > 0 else np.inf
    if condition > MAX_CONDITION:
        raise ValueError(f"the bits give a least-squares condition of {condition:.3g}")

    fraction = np.arange(phases) / phases
    at = t0_s + (rows[:, None] + fraction[None, :]) * ui_s
    samples = np.interp(at.ravel(), time, wave).reshape(at.shape)
    solution, *_ = np.linalg.lstsq(design, samples, rcond=None)
    residual = samples - design @ solution

    t = ((lag_index[:, None] + fraction[None, :]) * ui_s).ravel()
    p = solution[:lags].ravel()
    return PulseFit(t, p, float(np.mean(solution[lags])), float(np.sqrt(np.mean(residual ** 2))),
                    float(np.max(np.abs(residual))), int(rows.size), condition)


def padded_pulse(t_s, p_mv, ui_s, samples_per_ui=32, span_ui=128):
    """A fitted pulse window on the full pulse grid from t = 0, zero outside the window."""
    t = np.asarray(t_s, float)
    p = np.asarray(p_mv, float)
    if t.ndim != 1 or t.shape != p.shape or t.size < 2:
        raise ValueError("pulse time and value must be 1-D and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(p))):
        raise ValueError("pulse holds a value that is not finite")
    dt = ui_s / samples_per_ui
    index = np.rint(t / dt).astype(int)
    if np.max(np.abs(t - index * dt)) > 1e-3 * dt or np.any(np.diff(index) != 1):
        raise ValueError(f"pulse must lie on consecutive points of a {dt:.4g} s grid")
    n = int(samples_per_ui * span_ui)
    if index[0] < 0 or index[-1] >= n:
        raise ValueError(f"pulse reaches outside 0 to {span_ui} UI")
    full = np.zeros(n)
    full[index] = p
    return np.arange(n) * dt, full


def against_small_signal(t_s, p_mv, t_ref_s, p_ref_mv, ui_s, ratio_range=(0.5, 1.5)):
    """Peak of a pulse over the small-signal peak, and its peak time less the small-signal one.

    A pulse of the other sign, one peaking half a UI or more away (a bit
    miscounted) or one whose peak ratio lies outside ratio_range is refused.
    """
    t, p = check_pulse(t_s, p_mv)
    t_ref, p_ref = check_pulse(t_ref_s, p_ref_mv)
    ratio = float(p.max() / p_ref.max())
    shift = float(t[np.argmax(p)] - t_ref[np.argmax(p_ref)])
    if abs(shift) >= 0.5 * ui_s:
        raise ValueError(f"the pulse peaks {shift * 1e12:.1f} ps from the small-signal pulse")
    if not ratio_range[0] <= ratio <= ratio_range[1]:
        raise ValueError(f"the pulse peak is {ratio:.3g} times the small-signal peak")
    return ratio, shift
