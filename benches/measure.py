# ============================================================================
# measure.py  waveform, edge, eye, energy and error-bit measures
# ============================================================================
from collections import namedtuple

import numpy as np

Comparison = namedtuple("Comparison", "errors bits shift")
Eye = namedtuple("Eye", "height_mv width_ui")
ErrCheck = namedtuple("ErrCheck", "err_slips err_disagreements both_values")


class MeasureError(ValueError):
    """A figure that cannot be measured from its input."""


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _bits(values, name):
    bits = np.asarray(values)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D bit stream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{name} holds a value other than 0 and 1")
    return bits.astype(np.int8)


def _finite(values, name, ndim=1):
    array = np.asarray(values, float)
    if array.ndim != ndim or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty {ndim}-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def waveform(time, *waves, increasing=False):
    """Time and waveforms as float arrays, checked to be finite and of one length.

    Time may repeat a point (ngspice writes some breakpoints twice) unless
    increasing is set.
    """
    time = np.asarray(time, dtype=float)
    arrays = [np.asarray(w, dtype=float) for w in waves]
    if time.ndim != 1 or time.size < 2 or any(a.shape != time.shape for a in arrays):
        raise MeasureError("waveforms must be one-dimensional and as long as the time axis")
    if not all(np.all(np.isfinite(a)) for a in [time, *arrays]):
        raise MeasureError("waveform holds a non-finite value")
    steps = np.diff(time)
    if np.any(steps < 0) or (increasing and np.any(steps == 0)):
        raise MeasureError("time must increase")
    return (time, *arrays)


def _waveform(t, v):
    return waveform(t, v, increasing=True)


def crossings(time, wave, level, rising=True):
    """Times at which a waveform crosses a level in one direction, interpolated."""
    time, wave = waveform(time, wave)
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def read_wrdata(path):
    """Columns of an ngspice wrdata file: time then each vector."""
    from benches.spicelib import SimulationError

    try:
        with open(path) as handle:
            first = handle.readline().split()
    except OSError as error:
        raise SimulationError(f"{path} was not written: {error}") from error
    try:
        float(first[0])
        skip = 0
    except (IndexError, ValueError):
        skip = 1
    data = np.loadtxt(path, skiprows=skip, ndmin=2)
    if data.ndim != 2 or data.shape[0] < 2:
        raise SimulationError(f"{path} holds no waveform")
    return data


# ----------------------------------------------------------------------------
# Bit comparison
# ----------------------------------------------------------------------------

def align_and_compare(sent_bits, received_bits, max_shift, min_bits=1):
    """Errors of the received stream at the delay where it best matches the sent one.

    received[k + shift] is compared with sent[k] for shift 0..max_shift, each
    over the same number of bits, and the shift with the fewest errors is
    kept (the smallest on a tie). The errors are then counted over the whole
    overlap at that shift. A stream that leaves fewer than min_bits to
    compare at max_shift raises.
    """
    sent = _bits(sent_bits, "sent bits")
    received = _bits(received_bits, "received bits")
    if isinstance(max_shift, bool) or int(max_shift) != max_shift or max_shift < 0:
        raise MeasureError("max_shift must be a non-negative integer")
    max_shift = int(max_shift)
    common = min(sent.size, received.size - max_shift)
    if common < max(1, min_bits):
        raise MeasureError(f"received stream of {received.size} bits is too short "
                         f"for shifts up to {max_shift} and {min_bits} compared bits")

    errors = [np.count_nonzero(received[s:s + common] != sent[:common]) for s in range(max_shift + 1)]
    shift = int(np.argmin(errors))
    bits = min(sent.size, received.size - shift)
    return Comparison(int(np.count_nonzero(received[shift:shift + bits] != sent[:bits])), bits, shift)


# ----------------------------------------------------------------------------
# Eye
# ----------------------------------------------------------------------------

def sample_waveform(t, v, times):
    """Waveform in volts sampled at times, returned in mV, by linear interpolation."""
    t, v = _waveform(t, v)
    times = _finite(times, "sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("sample times reach outside the waveform")
    return 1e3 * np.interp(times, t, v)


def inner_height_mv(t, v, sample_times, bits):
    """Smallest sample on a one minus the largest on a zero, mV."""
    samples = sample_waveform(t, v, sample_times)
    return samples[bits == 1].min() - samples[bits == 0].max()


def open_width(offsets_ui, heights):
    """Span of offsets around 0 where the height stays above zero.

    Each edge is placed by linear interpolation between the last open and
    the first closed offset.
    """
    offsets = np.asarray(offsets_ui, float)
    heights = np.asarray(heights, float)
    if offsets.ndim != 1 or offsets.shape != heights.shape or offsets.size == 0:
        raise MeasureError("offsets and heights must be one-dimensional and of equal length")
    centre = int(np.argmin(np.abs(offsets)))
    if abs(offsets[centre]) > 1e-12:
        raise MeasureError("offsets must include 0")
    if heights[centre] <= 0:
        return 0.0

    def edge(step):
        j = centre
        while 0 <= j + step < offsets.size and heights[j + step] > 0:
            j += step
        if not 0 <= j + step < offsets.size:
            return offsets[j]
        fraction = heights[j] / (heights[j] - heights[j + step])
        return offsets[j] + fraction * (offsets[j + step] - offsets[j])

    return float(edge(1) - edge(-1))


def eye_from_waveform(t, v, sample_times, bits, ui_s, step_ui=1 / 64):
    """Inner eye of a differential waveform (volts) at the sampling instants.

    Height is at the instants themselves, in mV. Width is the span of
    offsets, stepped by step_ui over plus and minus half a UI, where the
    height stays above zero, in UI.
    """
    t, v = _waveform(t, v)
    sample_times = _finite(sample_times, "sample times")
    bits = _bits(bits, "bits")
    if bits.size != sample_times.size:
        raise MeasureError("one bit is needed for each sample time")
    if not (bits.any() and not bits.all()):
        raise MeasureError("eye needs both ones and zeros")
    if not 0 < step_ui <= 0.25 or ui_s <= 0:
        raise MeasureError("step_ui must be in (0, 0.25] and ui_s positive")

    count = int(round(0.5 / step_ui))
    offsets = np.arange(-count, count + 1) * step_ui
    if sample_times.min() + offsets[0] * ui_s < t[0] or sample_times.max() + offsets[-1] * ui_s > t[-1]:
        raise MeasureError("waveform must cover half a UI either side of every sample time")
    heights = [inner_height_mv(t, v, sample_times + offset * ui_s, bits) for offset in offsets]
    return Eye(float(heights[count]), open_width(offsets, heights))


def worse_eye(eye_a, eye_b):
    """The smaller height and the smaller width of two eyes, each."""
    return Eye(min(eye_a.height_mv, eye_b.height_mv), min(eye_a.width_ui, eye_b.width_ui))


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

def energy_by_supply(t, currents_by_group, vdd, bit_rate, t_start=None, t_stop=None):
    """Average power and energy per bit of each supply group over a window.

    Currents are in amperes drawn from each group's supply (positive into
    the circuit; ngspice reports a source's current with the other sign).
    vdd is one voltage or a voltage per group. A group that returns power
    on average raises, since it shows a swapped current sign.
    """
    t = _finite(t, "time")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase, two points or more")
    if not currents_by_group:
        raise MeasureError("no supply group given")
    if not bit_rate > 0:
        raise MeasureError("bit rate must be positive")
    t_start = t[0] if t_start is None else float(t_start)
    t_stop = t[-1] if t_stop is None else float(t_stop)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError("window must lie inside the waveform and be of positive length")

    inside = (t > t_start) & (t < t_stop)
    window = np.concatenate(([t_start], t[inside], [t_stop]))
    power_mw = {}
    for group, current in currents_by_group.items():
        current = _finite(current, f"current of {group}")
        if current.shape != t.shape:
            raise MeasureError(f"current of {group} does not match the time axis")
        voltage = vdd[group] if isinstance(vdd, dict) else vdd
        if not voltage > 0:
            raise MeasureError(f"supply voltage of {group} must be positive")
        sampled = np.interp(window, t, current)
        average = np.sum(0.5 * (sampled[1:] + sampled[:-1]) * np.diff(window)) / (t_stop - t_start)
        if average < 0:
            raise MeasureError(f"group {group} returns power on average: current sign swapped")
        power_mw[group] = 1e3 * voltage * average

    per_bit = {group: mw * 1e-3 / bit_rate * 1e12 for group, mw in power_mw.items()}
    return {"power_mw": power_mw, "pj_per_bit": per_bit,
            "total_power_mw": sum(power_mw.values()), "total_pj_per_bit": sum(per_bit.values())}


# ----------------------------------------------------------------------------
# Error bits
# ----------------------------------------------------------------------------

def err_check(sent_bits_aligned, err_bits, summer_samples_mv, threshold_mv):
    """Error-stream checks of one path.

    err_slips counts error bits set where a zero was sent (the auxiliary
    slicer sits near +h0, so it only fires on ones unless the stream has
    slipped). err_disagreements counts error bits that differ from
    summer > threshold at the auxiliary sampling instant. both_values tells
    whether the error stream holds both 0 and 1.
    """
    sent = _bits(sent_bits_aligned, "sent bits")
    err = _bits(err_bits, "error bits")
    samples = _finite(summer_samples_mv, "summer samples")
    if not (sent.size == err.size == samples.size):
        raise MeasureError("sent bits, error bits and summer samples must be of equal length")
    threshold = _finite(np.broadcast_to(threshold_mv, samples.shape), "threshold")

    slips = int(np.count_nonzero((err == 1) & (sent == 0)))
    expected = (samples - threshold > 0).astype(np.int8)
    disagreements = int(np.count_nonzero(err != expected))
    return ErrCheck(slips, disagreements, bool(err.any() and not err.all()))
