# ============================================================================
# frontend.py  termination and CTLE bench
# ============================================================================
import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import spicelib
from benches.measure import MeasureError, waveform
from channel import description
from channel.description import LAUNCH_MVPPD, UI_S

CODES = range(16)
REFERENCE_OHMS = 100.0
RETURN_LOSS_BAND = (10e6, 6e9)
PEAKING_HZ = 6e9
SWING_PER_SIDE = 0.125
UI = UI_S
EDGE = 20e-12
SETTLE_BITS = 8
MEASURED_BITS = 64
TRAN_MAX_STEP = 2e-12
TX_COMMON_MODE = 0.5
TX_SWING = LAUNCH_MVPPD / 2e3                # per side, open circuit
RAMP_S = 100e-12
RAMP_STOP_S = 6e-9
RAMP_MAX_STEP = 2e-12
SETTLE_FRACTION = 0.01
CM_SWEEP = (0.35, 0.65, 0.0025)
LANE_SAMPLES_PER_UI = 32
LANE_SPAN_UI = 128
CM_FOLLOW_V = 0.010
CTLE_INPUT_WINDOW = (0.45, 0.55)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def _finite(*arrays):
    for array in arrays:
        if array is None or np.size(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasureError("missing or non-finite input")


def differential_impedance(v_pos, v_neg, i_pos, i_neg):
    """Differential impedance from the port voltages and the currents into each pad."""
    v_pos, v_neg, i_pos, i_neg = (np.asarray(a, dtype=complex) for a in (v_pos, v_neg, i_pos, i_neg))
    _finite(v_pos, v_neg, i_pos, i_neg)
    i_diff = (i_pos - i_neg) / 2
    if np.any(np.abs(i_diff) == 0):
        raise MeasureError("no differential current at the port")
    return (v_pos - v_neg) / i_diff


def return_loss_db(z_diff, reference=REFERENCE_OHMS):
    z_diff = np.asarray(z_diff, dtype=complex)
    _finite(z_diff)
    gamma = (z_diff - reference) / (z_diff + reference)
    return 20 * np.log10(np.maximum(np.abs(gamma), 1e-12))


def worst_in_band(freq, values, low, high):
    """Highest value with low <= f <= high, which for return loss is the worst."""
    freq, values = np.asarray(freq, dtype=float), np.asarray(values, dtype=float)
    _finite(freq, values)
    if freq.shape != values.shape:
        raise MeasureError("frequency and values differ in length")
    band = (freq >= low) & (freq <= high)
    if not np.any(band) or freq.min() > low * 1.0001 or freq.max() < high * 0.9999:
        raise MeasureError(f"data do not cover {low:g} to {high:g} Hz")
    return float(values[band].max())


def gain_db_at(freq, transfer, at):
    """Gain in dB at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    _finite(freq, transfer)
    if at < freq.min() or at > freq.max():
        raise MeasureError(f"{at:g} Hz lies outside the data")
    magnitude = 20 * np.log10(np.abs(transfer))
    return float(np.interp(np.log10(at), np.log10(freq), magnitude))


def peaking_db(freq, transfer, at=PEAKING_HZ):
    """Gain at a frequency over the gain at the lowest frequency, in dB."""
    freq = np.asarray(freq, dtype=float)
    low = gain_db_at(freq, transfer, freq.min())
    return gain_db_at(freq, transfer, at) - low


def compression_db(v_in, v_out, amplitude):
    """Small-signal gain over the large-signal gain across +-amplitude, in dB.

    Positive when the stage compresses. The small-signal gain is the slope at
    zero of a cubic fitted within a fifth of the amplitude, so that the
    third-order bend of the curve does not bias it.
    """
    v_in, v_out = np.asarray(v_in, dtype=float), np.asarray(v_out, dtype=float)
    _finite(v_in, v_out)
    order = np.argsort(v_in)
    v_in, v_out = v_in[order], v_out[order]
    if v_in.min() > -amplitude or v_in.max() < amplitude:
        raise MeasureError(f"sweep does not reach +-{amplitude:g} V")
    near = np.abs(v_in) <= amplitude / 5
    if near.sum() < 7:
        raise MeasureError("too few points near zero input")
    small = np.polyfit(v_in[near], v_out[near], 3)[2]
    large = (np.interp(amplitude, v_in, v_out) - np.interp(-amplitude, v_in, v_out)) / (2 * amplitude)
    if small == 0 or large == 0 or np.sign(small) != np.sign(large):
        raise MeasureError("gain is zero or changes sign over the sweep")
    return float(20 * np.log10(small / large))


def transfer_on_grid(freq, transfer, grid):
    """A measured transfer on another frequency grid.

    Magnitude in dB and unwrapped phase are interpolated linearly in
    frequency. Below the first point the magnitude is held and the phase runs
    to the nearest multiple of pi at DC, and above the last point the
    transfer is zero.
    """
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    _finite(freq, transfer)
    if freq.ndim != 1 or freq.shape != transfer.shape or freq.size < 4:
        raise MeasureError("transfer needs at least 4 points on a 1-D frequency axis")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(transfer == 0):
        raise MeasureError("transfer is zero at a measured frequency")
    phase = np.unwrap(np.angle(transfer))
    if np.any(np.abs(np.diff(phase)) > 0.75 * np.pi):
        raise MeasureError("frequency points too sparse to follow the phase")
    magnitude_db = 20 * np.log10(np.abs(transfer))
    points = np.concatenate(([0.0], freq))
    magnitude_db = np.concatenate(([magnitude_db[0]], magnitude_db))
    phase = np.concatenate(([np.pi * np.round(phase[0] / np.pi)], phase))
    grid = np.asarray(grid, dtype=float)
    result = 10 ** (np.interp(grid, points, magnitude_db) / 20) * np.exp(1j * np.interp(grid, points, phase))
    result[grid > freq[-1]] = 0
    return result


def lane_peak_mv(freq, pad_transfer, launch_mv=LAUNCH_MVPPD, ui=UI,
                 samples_per_ui=LANE_SAMPLES_PER_UI, span_ui=LANE_SPAN_UI):
    """Largest one-sided output for the worst bit pattern through the channel, mV.

    The channel's pad pulse for a 1 V source pulse goes through the measured
    pad-to-output transfer. At each phase of the UI the worst pattern gives
    every bit the sign of its cursor, so the peak is the sum of the cursors'
    magnitudes, and the largest phase is taken. A launch of 1000 mVppd is a
    source of plus and minus 1000 mV.
    """
    time, pad = description.pulse(ui, samples_per_ui, span_ui)
    steps = 2 * pad.size
    grid = np.fft.rfftfreq(steps, time[1] - time[0])
    response = launch_mv * np.fft.irfft(np.fft.rfft(pad, steps) * transfer_on_grid(freq, pad_transfer, grid), steps)
    rows = response[: (steps // samples_per_ui) * samples_per_ui].reshape(-1, samples_per_ui)
    return float(np.abs(rows).sum(axis=0).max())


def rms_ac(time_s, signal, start, stop, points=20000):
    """RMS of a waveform about its mean between start and stop, on a uniform grid."""
    time_s, signal = np.asarray(time_s, dtype=float), np.asarray(signal, dtype=float)
    _finite(time_s, signal)
    if time_s.min() > start or time_s.max() < stop or stop <= start:
        raise MeasureError("waveform does not cover the window")
    grid = np.linspace(start, stop, points)
    values = np.interp(grid, time_s, signal)
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def ratio_db(numerator, denominator):
    if not (np.isfinite(numerator) and np.isfinite(denominator)) or denominator <= 0 or numerator <= 0:
        raise MeasureError("ratio of non-positive values")
    return float(20 * np.log10(numerator / denominator))


def settling_time(time_s, wave, final, fraction=SETTLE_FRACTION):
    """Time after which a waveform stays within a fraction of the given final value.

    The final value comes from an operating point, not from the end of the
    waveform, so a slow tail is not mistaken for the settled level.
    """
    time_s, wave = waveform(time_s, wave)
    if not np.isfinite(final) or final == 0:
        raise MeasureError("final value must be finite and non-zero")
    band = fraction * abs(final)
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if outside.size == 0:
        return float(time_s[0])
    last = outside[-1]
    if last == wave.size - 1:
        raise MeasureError(f"waveform is still outside its settling band at {time_s[-1]:g} s")

    edge = final + band * np.sign(wave[last] - final)
    step = wave[last + 1] - wave[last]
    part = np.clip((edge - wave[last]) / step, 0.0, 1.0) if step != 0 else 0.0
    return float(time_s[last] + part * (time_s[last + 1] - time_s[last]))


def follow_range(tx_cm, vcm, input_cm, nominal=TX_COMMON_MODE, tolerance=CM_FOLLOW_V,
                 window=CTLE_INPUT_WINDOW):
    """Transmitter common-mode range around nominal where vcm follows and the CTLE input fits.

    Inside the range vcm is within tolerance of the transmitter's common mode
    and the CTLE input common mode lies in the window. Each end is placed by
    linear interpolation of the smaller of the two margins.
    """
    tx_cm, vcm, input_cm = (np.asarray(a, dtype=float) for a in (tx_cm, vcm, input_cm))
    if tx_cm.ndim != 1 or vcm.shape != tx_cm.shape or input_cm.shape != tx_cm.shape:
        raise MeasureError("sweep and measured common modes differ in shape")
    order = np.argsort(tx_cm)
    tx_cm, vcm, input_cm = waveform(tx_cm[order], vcm[order], input_cm[order], increasing=True)
    margin = np.minimum(tolerance - np.abs(vcm - tx_cm),
                        np.minimum(input_cm - window[0], window[1] - input_cm))
    centre = int(np.argmin(np.abs(tx_cm - nominal)))
    if abs(tx_cm[centre] - nominal) > 1e-9:
        raise MeasureError(f"sweep does not hold the nominal common mode {nominal:g} V")
    if margin[centre] <= 0:
        raise MeasureError(f"vcm does not follow the transmitter at {nominal:g} V")

    def end(step):
        j = centre
        while 0 <= j + step < tx_cm.size and margin[j + step] > 0:
            j += step
        if not 0 <= j + step < tx_cm.size:
            raise MeasureError("range reaches the end of the sweep")
        part = margin[j] / (margin[j] - margin[j + step])
        return float(tx_cm[j] + part * (tx_cm[j + step] - tx_cm[j]))

    return end(-1), end(1)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl_text(bits, high, low, ui=UI, edge=EDGE):
    points = [(0.0, (high + low) / 2)]
    level = (high + low) / 2
    for index, bit in enumerate(bits):
        target = high if bit else low
        start = (index + 1) * ui
        if target != level:
            points.append((start, level))
            points.append((start + edge, target))
            level = target
    points.append(((len(bits) + 1) * ui, level))
    return " ".join(f"{t!r} {v!r}" for t, v in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def netlist_text():
    """Text of the netlists that the bench includes, following .include lines."""
    signed = os.environ.get("SIGNOFF_NETLIST")
    paths = [Path(signed)] if signed else [spicelib.NETLISTS / f"{c}.sp" for c in ("bias", "rx_term", "ctle", "summer")]
    seen, texts = set(), []
    while paths:
        path = paths.pop(0)
        if path in seen or not path.exists():
            continue
        seen.add(path)
        text = path.read_text()
        texts.append(text)
        for match in re.finditer(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
            paths.append((path.parent / match.group(1)).resolve())
    return "\n".join(texts)


def subckt_devices(text, cell):
    """(name, drain, gate, source) of each transistor of one subcircuit, and its ports."""
    lines = join_continuations(text.splitlines())
    inside, ports, devices = False, [], []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside, ports = True, [f for f in fields[2:] if "=" not in f]
            continue
        if inside and head == ".ends":
            break
        if inside and head.startswith("n") and len(fields) >= 6:
            devices.append((fields[0].lower(), fields[1], fields[2], fields[3]))
    if not devices:
        raise MeasureError(f"no transistors found for {cell}")
    return ports, devices


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif not line.startswith("*"):
            joined.append(line)
    return joined


SWITCH_GATES = {"ctle": r"code\[\d\]", "rx_term": r"cal_en|cal_b"}


def margin_lines(text, cell, instance, connections, label="margin"):
    """Control lines printing Vds and vdssat of every transistor in a current path.

    Diode-connected devices are saturated by construction, and switches (gates
    on code or cal_en) are meant to be in triode, so both are left out. Each
    line starts with label.
    """
    ports, devices = subckt_devices(text, cell)
    mapping = dict(zip(ports, connections))

    def node(net):
        outer = mapping.get(net, f"{instance}.{net}")
        return "0" if outer in ("0", "vss", "gnd") else f"v({outer})"

    lines = []
    for name, drain, gate, source in devices:
        if drain == gate or re.fullmatch(SWITCH_GATES[cell], gate):
            continue
        key = f"{instance}_{name}"
        lines.append(f"let vds_{key} = abs({node(drain)} - {node(source)})")
        lines.append(f'echo "{label} {key} $&vds_{key} $&@n.{instance}.{name}[vdssat]"')
    return lines


SUMMER_LOAD = """
.subckt summer_input_load inp inn vbn vdd vss
N1 d1 inp tail vss nmos_slvt nfin=8 l=20n
N2 d2 inn tail vss nmos_slvt nfin=8 l=20n
N3 tail vbn vss vss nmos_lvt nfin=40 l=20n
R1 vdd d1 1k
R2 vdd d2 1k
.ends
"""


def load_lines(has_summer):
    if has_summer:
        lines = []
        for path in ("e", "o"):
            lines.append(f"xsum_{path} ctle_outp ctle_outn vddl 0 vddl 0 " + "0 " * 12 +
                         f"sum_{path}_p sum_{path}_n vbn vddl 0 summer")
            lines.append(f"csum_{path}_p sum_{path}_p 0 {{1f * wire_scale}}")
            lines.append(f"csum_{path}_n sum_{path}_n 0 {{1f * wire_scale}}")
        return lines, "two summer cells (even and odd path)"
    return [SUMMER_LOAD,
            "xload_e ctle_outp ctle_outn vbn vddl 0 summer_input_load",
            "xload_o ctle_outp ctle_outn vbn vddl 0 summer_input_load"], \
        "two nmos_slvt pairs of 8 fins a side standing in for the even and odd summer inputs"


WIRES = "\n".join(f"cw_{name} {net} 0 {{1f * wire_scale}}" for name, net in
                  (("padp", "padp"), ("padn", "padn"), ("termp", "term_outp"), ("termn", "term_outn"),
                   ("ctlep", "ctle_outp"), ("ctlen", "ctle_outn"), ("vbn", "vbn")))


def build_deck(text, has_summer):
    bits = prbs7(SETTLE_BITS + MEASURED_BITS)
    pwl = pwl_text(bits, TX_SWING, -TX_SWING)
    load, _ = load_lines(has_summer)
    term_connections = "padp padn term_outp term_outn cal_en vbn vddt 0".split()
    ctle_connections = "term_outp term_outn ctle_outp ctle_outn code3 code2 code1 code0 vbn vddc 0".split()
    margins = (margin_lines(text, "ctle", "xctle", ctle_connections) +
               margin_lines(text, "rx_term", "xterm", term_connections))
    swing = {side: margin_lines(text, "ctle", "xctle", ctle_connections, f"swing_{side}") +
             margin_lines(text, "rx_term", "xterm", term_connections, f"swing_{side}")
             for side in ("pos", "neg")}

    code_blocks = []
    for code in CODES:
        block = [f"alter vcode{bit} dc = {'$vdd_level' if code >> bit & 1 else '0'}" for bit in range(4)]
        block += ["ac dec 40 1e6 50e9",
                  f"wrdata ac_code{code}.txt v(padp) v(padn) i(vsensep) i(vsensen) v(term_outp) v(term_outn) "
                  "v(ctle_outp) v(ctle_outn)"]
        code_blocks += block

    stop = (SETTLE_BITS + MEASURED_BITS + 2) * UI
    deck = f"""* frontend  termination and CTLE with its summer load
{spicelib.header(spicelib.current_corner(), spicelib.current_wire_scale())}
{spicelib.cells_text(["bias", "rx_term", "ctle"] + (["summer"] if has_summer else []))}
* supplies by energy group
vddt vddt 0 {{vdd}}
vddc vddc 0 {{vdd}}
vddl vddl 0 {{vdd}}
iref vddt iref 20u

* transmitter, 50 ohm a side
vtxcm txcm 0 dc {TX_COMMON_MODE!r}
vtxp txp txcm dc 0 ac 1 pwl({pwl})
btxn txn 0 v = 2 * v(txcm) - v(txp)
rtxp txp txp_r 50
rtxn txn txn_r 50
vsensep txp_r padp dc 0
vsensen txn_r padn dc 0

* controls
vcal cal_en 0 dc 0
vcode3 code3 0 dc 0
vcode2 code2 0 dc 0
vcode1 code1 0 dc 0
vcode0 code0 0 dc 0

* cells
xbias iref vbn vddt 0 bias
xterm {' '.join(term_connections)} rx_term
xctle {' '.join(ctle_connections)} ctle
{chr(10).join(load)}

* wires between blocks
{WIRES}

.control
set wr_singlescale
set wr_vecnames
op
let vdd_level = v(vddt)
set vdd_level = "$&vdd_level"
let term_power_mw = -i(vddt) * v(vddt) * 1e3
let ctle_power_mw = -i(vddc) * v(vddc) * 1e3
let vcm_v = v(xterm.vcm)
let ctle_out_cm_v = (v(ctle_outp) + v(ctle_outn)) / 2
echo "term_power_mw = $&term_power_mw"
echo "ctle_power_mw = $&ctle_power_mw"
echo "vcm_v = $&vcm_v"
echo "ctle_out_cm_v = $&ctle_out_cm_v"
{chr(10).join(margins)}

alter rtxp 1e12
alter rtxn 1e12
op
let vcm_no_tx_v = v(xterm.vcm)
echo "vcm_no_tx_v = $&vcm_no_tx_v"
alter rtxp 50
alter rtxn 50

{chr(10).join(code_blocks)}

dc vtxp -0.6 0.6 0.005
wrdata dc_sweep.txt v(term_outp) v(term_outn) v(ctle_outp) v(ctle_outn)

* operating points at the largest lane input on the CTLE gates, both signs
let gate_diff = v(term_outp) - v(term_outn)
let swing_pos_v = 0
let swing_neg_v = 0
meas dc swing_pos_v when gate_diff={2 * SWING_PER_SIDE!r}
meas dc swing_neg_v when gate_diff={-2 * SWING_PER_SIDE!r}
echo "swing_pos_v = $&swing_pos_v"
echo "swing_neg_v = $&swing_neg_v"
set swing_pos = "$&swing_pos_v"
set swing_neg = "$&swing_neg_v"
alter vtxp dc = $swing_pos
op
let swing_gate_pos_v = v(term_outp) - v(term_outn)
echo "swing_gate_pos_v = $&swing_gate_pos_v"
{chr(10).join(swing["pos"])}
alter vtxp dc = $swing_neg
op
let swing_gate_neg_v = v(term_outp) - v(term_outn)
echo "swing_gate_neg_v = $&swing_gate_neg_v"
{chr(10).join(swing["neg"])}
alter vtxp dc = 0
dc vtxcm {CM_SWEEP[0]!r} {CM_SWEEP[1]!r} {CM_SWEEP[2]!r}
wrdata cm_sweep.txt v(xterm.vcm) v(term_outp) v(term_outn)

save v(ctle_outp) v(ctle_outn) v(padp) v(padn)
tran 1e-12 {stop!r} 0 {TRAN_MAX_STEP!r}
wrdata tran_cal0.txt v(ctle_outp) v(ctle_outn) v(padp) v(padn)
alter vcal dc = $vdd_level
tran 1e-12 {stop!r} 0 {TRAN_MAX_STEP!r}
wrdata tran_cal1.txt v(ctle_outp) v(ctle_outn) v(padp) v(padn)
echo "frontend_done = 1"
.endc
.end
"""
    return deck


def build_ramp_deck():
    """Bias, termination and CTLE powered up from 0 V, the pads held at the transmitter's common mode."""
    return f"""* frontend power-up  vcm_ref after a supply ramp
{spicelib.header(spicelib.current_corner(), spicelib.current_wire_scale())}
{spicelib.cells_text(["bias", "rx_term", "ctle"])}
* supply and reference current ramp up as in the lane
vdd vdd 0 dc {{vdd}} pwl(0 0 {RAMP_S!r} {{vdd}})
iref vdd iref dc 20u pwl(0 0 {RAMP_S!r} 20u)

* idle transmitter, 50 ohm a side
vtxp txp 0 dc {TX_COMMON_MODE!r}
vtxn txn 0 dc {TX_COMMON_MODE!r}
rtxp txp padp 50
rtxn txn padn 50

vcal cal_en 0 dc 0
vcode code 0 dc 0
xbias iref vbn vdd 0 bias
xterm padp padn term_outp term_outn cal_en vbn vdd 0 rx_term
xctle term_outp term_outn ctle_outp ctle_outn code code code code vbn vdd 0 ctle

{WIRES}

* shunt and abstol of the lane's power-up, so that both start alike
.options abstol=1e-10 rshunt=1e10

.control
set wr_singlescale
set wr_vecnames
op
let vcm_ref_final_v = v(xterm.vcm_ref)
echo "vcm_ref_final_v = $&vcm_ref_final_v"
save v(xterm.vcm_ref) v(xterm.vcm) v(vbn)
tran 1e-12 {RAMP_STOP_S!r} 0 {RAMP_MAX_STEP!r}
wrdata ramp.txt v(xterm.vcm_ref) v(xterm.vcm) v(vbn)
echo "ramp_done = 1"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_table(path, columns):
    if not path.exists():
        raise MeasureError(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise MeasureError(f"{path.name} holds {data.shape}, expected {columns} columns")
    return data


def read_ac(path):
    data = read_table(path, 17)
    freq = data[:, 0]
    pairs = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(8)]
    pad_p, pad_n, i_txp, i_txn, gate_p, gate_n, out_p, out_n = pairs
    z_diff = differential_impedance(pad_p, pad_n, i_txp, i_txn)
    out = out_p - out_n
    return freq, z_diff, out / (pad_p - pad_n), out / (gate_p - gate_n)


def vds_margins(log_text, label="margin"):
    margins = {}
    for match in re.finditer(rf"^{label} (\S+) (\S+) (\S+)", log_text, re.M):
        margins[match.group(1)] = float(match.group(2)) - float(match.group(3))
    return margins


def swing_margins(log_text, values, expected, amplitude=2 * SWING_PER_SIDE, tolerance=0.002):
    """Least Vds margin of the CTLE and termination devices at the largest input, and the CTLE's worst device.

    Both signs must have reached the gate swing within the tolerance and
    printed every device, else the figure cannot stand.
    """
    worst = {}
    for side, sign in (("pos", 1), ("neg", -1)):
        gate = values.get(f"swing_gate_{side}_v")
        source = values.get(f"swing_{side}_v")
        if gate is None or source is None or sign * source <= 0 or abs(gate - sign * amplitude) > tolerance:
            raise MeasureError(f"the {side} operating point did not put {sign * amplitude:g} V on the CTLE gates")
        margins = vds_margins(log_text, f"swing_{side}")
        if len(margins) != expected:
            raise MeasureError(f"{len(margins)} of {expected} Vds margins printed at the {side} input")
        for key, margin in margins.items():
            if key not in worst or margin < worst[key][0]:
                worst[key] = (margin, side)
    ctle = {k: v for k, v in worst.items() if k.startswith("xctle")}
    term = [v[0] for k, v in worst.items() if k.startswith("xterm")]
    if not ctle or not term:
        raise MeasureError("no CTLE or termination device at the largest input")
    device = min(ctle, key=lambda k: ctle[k][0])
    return 1e3 * ctle[device][0], 1e3 * min(term), f"{device} ({ctle[device][1]})"


def evaluate(folder, log_text, expected_margins):
    values = spicelib.measures(log_text)
    figures = {}
    for name in ("term_power_mw", "ctle_power_mw", "vcm_v", "ctle_out_cm_v", "vcm_no_tx_v", "frontend_done"):
        if name not in values:
            raise MeasureError(f"{name} missing from the log")
        figures[name] = values[name]

    margins = vds_margins(log_text)
    if len(margins) != expected_margins:
        raise MeasureError(f"{len(margins)} of {expected_margins} Vds margins printed")
    ctle = [v for k, v in margins.items() if k.startswith("xctle")]
    term = [v for k, v in margins.items() if k.startswith("xterm")]
    figures["ctle_vds_margin_mv"] = 1e3 * min(ctle)
    figures["term_vds_margin_mv"] = 1e3 * min(term)

    rows, worst, peaks = [], [], []
    for code in CODES:
        freq, z_diff, pad_gain, gate_gain = read_ac(folder / f"ac_code{code}.txt")
        worst.append(worst_in_band(freq, return_loss_db(z_diff), *RETURN_LOSS_BAND))
        peaks.append(lane_peak_mv(freq, pad_gain))
        figures[f"ctle_peaking_db_code{code}"] = peaking_db(freq, gate_gain)
        if code == 15:
            figures["ctle_dc_gain_db_code15"] = gain_db_at(freq, gate_gain, freq.min())
            figures["ctle_hf_gain_db_code15"] = gain_db_at(freq, gate_gain, PEAKING_HZ)
        for f, h_pad, h_gate in zip(freq, pad_gain, gate_gain):
            rows.append((code, f, h_pad.real, h_pad.imag, h_gate.real, h_gate.imag))
    figures["return_loss_db"] = max(worst)
    figures["ctle_lane_peak_mv"] = max(peaks)
    figures["ctle_lane_peak_code"] = float(CODES[int(np.argmax(peaks))])

    sweep = read_table(folder / "dc_sweep.txt", 5)
    figures["compression_db"] = compression_db(sweep[:, 1] - sweep[:, 2], sweep[:, 3] - sweep[:, 4],
                                               2 * SWING_PER_SIDE)
    figures["ctle_swing_margin_mv"], figures["term_swing_margin_mv"], figures["ctle_swing_worst"] = \
        swing_margins(log_text, values, expected_margins)

    window = ((SETTLE_BITS + 1) * UI, (SETTLE_BITS + MEASURED_BITS + 1) * UI)
    level = {}
    for cal in (0, 1):
        wave = read_table(folder / f"tran_cal{cal}.txt", 5)
        if wave[-1, 0] < window[1] * 0.999:
            raise MeasureError(f"tran_cal{cal} stopped at {wave[-1, 0]:g} s")
        level[cal] = rms_ac(wave[:, 0], wave[:, 1] - wave[:, 2], *window)
    figures["isolation_db"] = ratio_db(level[1], level[0])

    sweep = read_table(folder / "cm_sweep.txt", 4)
    figures["tx_cm_min_v"], figures["tx_cm_max_v"] = follow_range(
        sweep[:, 0], sweep[:, 1], (sweep[:, 2] + sweep[:, 3]) / 2)

    with open(folder / "frontend_ac.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "freq_hz", "pad_re", "pad_im", "gate_re", "gate_im"])
        writer.writerows((c, f"{f:.6e}", f"{a:.6e}", f"{b:.6e}", f"{d:.6e}", f"{e:.6e}")
                         for c, f, a, b, d, e in rows)
    return figures


def evaluate_ramp(folder, log_text):
    values = spicelib.measures(log_text)
    for name in ("vcm_ref_final_v", "ramp_done"):
        if name not in values:
            raise MeasureError(f"{name} missing from the power-up log")
    wave = read_table(folder / "ramp.txt", 4)
    if wave[-1, 0] < RAMP_STOP_S * 0.999:
        raise MeasureError(f"power-up transient stopped at {wave[-1, 0]:g} s")
    return {"vcm_settle_ns": 1e9 * settling_time(wave[:, 0], wave[:, 1], values["vcm_ref_final_v"])}


ORDER = ["return_loss_db", "isolation_db", "compression_db", "ctle_peaking_db_code15",
         "ctle_dc_gain_db_code15", "ctle_hf_gain_db_code15", "ctle_out_cm_v", "vcm_v", "vcm_no_tx_v",
         "term_power_mw", "ctle_power_mw", "ctle_vds_margin_mv", "term_vds_margin_mv",
         "ctle_swing_margin_mv", "term_swing_margin_mv", "ctle_lane_peak_mv", "ctle_lane_peak_code",
         "vcm_settle_ns", "tx_cm_min_v", "tx_cm_max_v"]


def main():
    parser = argparse.ArgumentParser(description="Termination and CTLE bench at one corner.")
    parser.add_argument("--corner", default=None, help="corner by hand, outside sign-off")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--stand-in-load", action="store_true",
                        help="load the CTLE with the input-pair stand-in even where the summer cell exists")
    args = parser.parse_args()
    if args.corner or args.wire_scale is not None:
        if os.environ.get("SIGNOFF_DIR"):
            sys.exit("frontend: --corner and --wire-scale are for runs by hand, sign-off sets its own")
        if args.corner:
            if args.corner not in spicelib.corners():
                sys.exit(f"frontend: unknown corner {args.corner}")
            os.environ["SIGNOFF_CORNER"] = args.corner
        if args.wire_scale is not None:
            os.environ["SIGNOFF_WIRE_SCALE"] = str(args.wire_scale)

    by_hand_wires = args.wire_scale is not None and not os.environ.get("SIGNOFF_DIR")
    folder = spicelib.run_folder(f"frontend_wire{args.wire_scale:g}" if by_hand_wires else "frontend")
    for stale in list(folder.glob("ac_code*.txt")) + list(folder.glob("tran_cal*.txt")) + \
            [folder / name for name in ("dc_sweep.txt", "cm_sweep.txt", "ramp.txt", "frontend_ac.csv")]:
        stale.unlink(missing_ok=True)
    started = os.times()
    try:
        text = netlist_text()
        has_summer = (not args.stand_in_load and
                      re.search(r"^\s*\.subckt\s+summer\s", text, re.M | re.I) is not None)
        deck = build_deck(text, has_summer)
        expected = deck.count('echo "margin ')
        # a failed operating point makes every later analysis retry for minutes, so try it alone first
        spicelib.run(deck.split(".control")[0] + ".control\nop\nprint v(vddt)\n.endc\n.end\n",
                     folder, name="frontend_op")
        log = spicelib.run(deck, folder, name="frontend")
        figures = evaluate(folder, log, expected)
        figures.update(evaluate_ramp(folder, spicelib.run(build_ramp_deck(), folder, name="frontend_ramp")))
    except (spicelib.SimulationError, MeasureError, OSError, ValueError) as error:
        sys.exit(f"frontend: {error}")
    _, load = load_lines(has_summer)
    print(f"# corner {spicelib.current_corner()}, schematic, CTLE load: {load}")
    print(f"# per-code transfer in {folder / 'frontend_ac.csv'}")
    print(f"# least CTLE margin at the largest input in {figures['ctle_swing_worst']}")
    for name in ORDER:
        print(f"{name} = {figures[name]:.6g}")
    for code in CODES:
        if code != 15:
            print(f"ctle_peaking_db_code{code} = {figures[f'ctle_peaking_db_code{code}']:.6g}")
    ended = os.times()
    cpu = (ended.user + ended.system + ended.children_user + ended.children_system
           - started.user - started.system - started.children_user - started.children_system)
    print(f"# cpu time {cpu:.1f} s, ngspice included")


if __name__ == "__main__":
    main()
