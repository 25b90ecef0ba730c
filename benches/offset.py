# ============================================================================
# offset.py  slicer offset over fixed mismatch seeds, raw and trimmed
# ============================================================================
import argparse
import hashlib
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import blocks, spicelib
from benches.measure import crossings, MeasureError, read_wrdata, waveform
from model.codes import dac_shift_mv

# ----------------------------------------------------------------------------
# Seeds and deck settings
# ----------------------------------------------------------------------------

# One seed is one path (summer, data slicer, auxiliary slicer). Seeds are
# paired into lanes for training, the first of a pair on the even path.
SEED_NAMES = ("alder", "basalt", "cinder", "dunlin", "egret", "fennel", "garnet", "heron")
DEVICES = ("sum_p", "sum_n", "data_p", "data_n", "aux_p", "aux_n")
SIGMA_V = 12e-3

PERIOD       = blocks.PERIOD
FIRST_EDGE   = 30e-12
MAX_STEP     = 2e-12
READ_LEVEL   = 0.75
SAMPLE_AHEAD = 2e-12
INPUT_EDGE   = 10e-12
SPEC_MV      = 8.0

# Summer output levels in mV, one a cycle. A slicer's reading moves by about
# a tenth of the change of its input from the cycle before, so each level is
# held for two cycles and read on the second, as a slow ramp would see it.
# The first cycle is not read either, since the first evaluation after the
# operating point differs from the later ones.
RAW_LEVELS_MV      = (48.0, -48.0, -48.0, -16.0, -16.0, 16.0, 16.0, 48.0, 48.0)
# codes whose shifts and those of their negatives give the DAC steps
DATA_STEP_CODE     = 16
AUX_STEP_CODE      = 24
# The summer's transfer, which places the level staircase where the summer
# compresses, comes from a rising staircase over these outputs (mV), fine
# where the trained levels lie.
TRANSFER_MV        = (10.0, 160.0, 2.0)
TRANSFER_FINE_MV   = (46.0, 100.0)
TRANSFER_LEVELS    = 41
# Residual staircases, summer output about zero or about the trained level
# (mV). The steps are fine where a figure meets its 8 mV limit and coarse
# beyond, where a residual fails either way.
RESIDUAL_TARGETS_MV = tuple(float(v) for v in (-14, -11, *range(-8, 9), 11, 14))
LEVEL_TARGETS_MV    = tuple(float(v) for v in (*range(-42, -17, 6), *range(-12, 13, 3), *range(18, 43, 6)))
NOMINAL_PROBE_V    = 0.02
PAD_COMMON_MODE    = 0.5
TRAINING_SEED      = 1


def seed_number(name):
    """Generator seed of a seed name, the same on every machine."""
    if not isinstance(name, str) or not name:
        raise ValueError("a seed name must be a non-empty string")
    return int.from_bytes(hashlib.sha256(name.encode()).digest()[:8], "little")


def draw(name, sigma=SIGMA_V):
    """delvtrand in volts of the six input devices of one path."""
    rng = np.random.default_rng(seed_number(name))
    return dict(zip(DEVICES, (float(v) for v in rng.normal(0.0, sigma, len(DEVICES)))))


def lanes(names=SEED_NAMES):
    """Seed names paired into lanes, even path first."""
    names = list(names)
    if len(names) < 2 or len(names) % 2:
        raise ValueError("seeds pair into lanes, so their count must be even")
    return [(names[i], names[i + 1]) for i in range(0, len(names), 2)]


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_slicer(time, outp, outn, edge, level, window):
    """outp - outn when the output common mode first falls to level after edge.

    The common mode falls while the input pair integrates and before the
    cross-coupled pair has pulled the outputs apart, so the difference there
    is still linear in the input less the threshold.
    """
    time, outp, outn = waveform(time, outp, outn)
    inside = np.nonzero((time >= edge) & (time <= edge + window))[0]
    if inside.size < 2:
        raise MeasureError(f"no waveform within {window * 1e12:.0f} ps of the edge at {edge * 1e12:.1f} ps")
    common = (outp[inside] + outn[inside]) / 2
    fallen = np.nonzero(common <= level)[0]
    if fallen.size == 0 or fallen[0] == 0:
        raise MeasureError(f"the slicer outputs did not fall to {level:.3f} V after {edge * 1e12:.1f} ps")
    after = inside[fallen[0]]
    before = after - 1
    c0 = (outp[before] + outn[before]) / 2
    c1 = (outp[after] + outn[after]) / 2
    part = (c0 - level) / (c0 - c1)
    d0 = outp[before] - outn[before]
    d1 = outp[after] - outn[after]
    return float(d0 + part * (d1 - d0))


def zero_crossing(levels, readings):
    """Input at which a reading linear in the input passes zero.

    The two neighbouring levels whose readings change sign give the
    crossing. Where no reading changes sign, the two readings nearest zero
    are extended.
    """
    levels = np.asarray(levels, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if levels.ndim != 1 or levels.shape != readings.shape or levels.size < 2:
        raise MeasureError("a crossing needs two or more levels, one reading each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(readings))):
        raise MeasureError("levels or readings hold a non-finite value")
    order = np.argsort(levels)
    levels, readings = levels[order], readings[order]
    if np.any(np.diff(levels) == 0):
        raise MeasureError("two readings share one level")
    changes = np.nonzero(np.sign(readings[:-1]) != np.sign(readings[1:]))[0]
    if changes.size:
        first = changes[np.argmin(np.abs(readings[changes]) + np.abs(readings[changes + 1]))]
        pair = [first, first + 1]
    else:
        pair = sorted(np.argsort(np.abs(readings))[:2])
    (x0, x1), (r0, r1) = levels[pair], readings[pair]
    if r1 == r0:
        raise MeasureError("the readings do not move with the input")
    return float(x0 - r0 * (x1 - x0) / (r1 - r0))


def decision_threshold(levels, decisions):
    """Level at which a slicer's decisions on a rising staircase change from 0 to 1.

    The count of decisions 0 sets the crossing, so a decision that chatters
    near the threshold moves it by less than a step.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 3:
        raise MeasureError("a staircase needs three or more levels, one decision each")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("levels must be finite and decisions 0 or 1")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("the staircase must rise")
    zeros = int(np.count_nonzero(decisions == 0))
    if zeros == 0 or zeros == levels.size:
        raise MeasureError(f"the threshold lies outside the staircase {levels[0]:.1f} to {levels[-1]:.1f}")
    return float((levels[zeros - 1] + levels[zeros]) / 2)


def line_fit(inputs, outputs):
    """Gain and intercept of a straight line through the points."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 2:
        raise MeasureError("a line needs two or more points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasureError("points hold a non-finite value")
    if np.ptp(inputs) == 0:
        raise MeasureError("the inputs do not vary")
    gain, intercept = np.polyfit(inputs, outputs, 1)
    return float(gain), float(intercept)


def worst(values):
    """The value farthest from zero, with its sign."""
    values = [float(v) for v in values]
    if not values:
        raise MeasureError("nothing to pick a worst from")
    if not all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return max(values, key=abs)


def dac_step(threshold_plus, threshold_minus, code):
    """Threshold change a code from the thresholds at +code and -code."""
    if not isinstance(code, int) or code <= 0:
        raise MeasureError("the step code must be a positive integer")
    step = (float(threshold_plus) - float(threshold_minus)) / (2 * code)
    if not np.isfinite(step) or step <= 0:
        raise MeasureError(f"the DAC step {step:g} mV is not positive")
    return step


def clock_to_output(time, clock, output, level):
    """Median delay from a clock rise to the next rise of a latch output."""
    clocks = crossings(time, clock, level)
    delays = []
    for rise in crossings(time, output, level):
        earlier = clocks[(clocks < rise) & (clocks > rise - PERIOD)]
        if earlier.size:
            delays.append(rise - earlier[-1])
    return delays


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def sign_magnitude_nets(code):
    """Code pins of an 8-bit DAC tied to vdd or ground, bit 7 first."""
    if not isinstance(code, int) or abs(code) > 127:
        raise ValueError(f"DAC code {code!r} is outside +-127")
    bits = [1 if code < 0 else 0] + [(abs(code) >> i) & 1 for i in range(6, -1, -1)]
    return " ".join("vdd" if bit else "0" for bit in bits)


def input_pwl(common, levels_v, sign):
    """One side of a summer input, a level a cycle, changing between clock edges."""
    points = [(0.0, common + sign * levels_v[0] / 2)]
    for index in range(1, len(levels_v)):
        change = FIRST_EDGE + (index - 0.5) * PERIOD
        points.append((change, common + sign * levels_v[index - 1] / 2))
        points.append((change + INPUT_EDGE, common + sign * levels_v[index] / 2))
    return " ".join(f"{t:.17g} {v:.6f}" for t, v in points)


def path_lines(index, path, common):
    """Bias, clock driver, summer, both slicers and their latches of one path."""
    dvt = path["dvt"]
    n = index
    lines = [
        f"* {path['name']}",
        f"iref{n} vdd iref{n} 20u",
        f"xbias{n} iref{n} vbn{n} vdd 0 bias",
        f"vinp{n} inp{n} 0 pwl({input_pwl(common, path['levels_v'], 1)})",
        f"vinn{n} inn{n} 0 pwl({input_pwl(common, path['levels_v'], -1)})",
        f"xsum{n} inp{n} inn{n} vdd 0 vdd 0 {' '.join(['0'] * 12)} sump{n} sumn{n} vbn{n} vdd 0 summer "
        f"dvtp={dvt['sum_p']:.6e} dvtn={dvt['sum_n']:.6e}",
        f"Nclk{n}ap ckm{n} ckin vdd vdd pmos_slvt nfin=3 l=20n",
        f"Nclk{n}an ckm{n} ckin 0 0 nmos_slvt nfin=3 l=20n",
        f"Nclk{n}bp clk{n} ckm{n} vdd vdd pmos_slvt nfin=10 l=20n",
        f"Nclk{n}bn clk{n} ckm{n} 0 0 nmos_slvt nfin=10 l=20n",
    ]
    for kind in ("data", "aux"):
        tag = f"{kind[0]}{n}"
        lines += [
            f"xsa{tag} sump{n} sumn{n} clk{n} sp{tag} sn{tag} {sign_magnitude_nets(path['codes'][kind])} "
            f"vbn{n} vdd 0 strongarm dvtp={dvt[kind + '_p']:.6e} dvtn={dvt[kind + '_n']:.6e}",
            f"xla{tag} sp{tag} sn{tag} q{tag} qb{tag} qd{tag} qdb{tag} vdd 0 sr_latch",
            f"cq{tag} q{tag} 0 {{0.6f + 1f * wire_scale}}",
            f"cqb{tag} qb{tag} 0 {{0.6f + 1f * wire_scale}}",
            f"cqd{tag} qd{tag} 0 {{2f + 1f * wire_scale}}",
            f"cqdb{tag} qdb{tag} 0 {{2f + 1f * wire_scale}}",
            f"cwp{tag} sp{tag} 0 {{1f * wire_scale}}",
            f"cwn{tag} sn{tag} 0 {{1f * wire_scale}}",
        ]
    lines += [f"cwp{n} sump{n} 0 {{1f * wire_scale}}", f"cwn{n} sumn{n} 0 {{1f * wire_scale}}",
              f"cwc{n} clk{n} 0 {{1f * wire_scale}}"]
    return lines


def path_vectors(index):
    n = index
    vectors = [f"v(sump{n},sumn{n})"]
    for kind in "da":
        vectors += [f"v(sp{kind}{n})", f"v(sn{kind}{n})", f"v(qd{kind}{n})"]
    return vectors


def slicer_deck(vdd, common, paths):
    """Every path side by side, one summer input level a clock cycle, from the operating point."""
    cycles = {len(p["levels_v"]) for p in paths}
    if len(cycles) != 1:
        raise ValueError("every path needs the same number of levels")
    cycles = cycles.pop()
    stop = FIRST_EDGE + (cycles - 1) * PERIOD + PERIOD / 2
    high = PERIOD / 2 - 15e-12
    lines = ["* offset  summers and slicers of every seed, cal state",
             ".include header.spice", ".include cells.spice",
             f"vdd vdd 0 {vdd}",
             f"vck cks 0 pulse(0 {vdd} {FIRST_EDGE - 25e-12:.17g} 15p 15p {high:.17g} {PERIOD:.17g})",
             "rck cks ckin 100"]
    vectors = ["v(clk0)"]
    for index, path in enumerate(paths):
        lines += path_lines(index, path, common)
        vectors += path_vectors(index)
    # 10 Gohm on every node, as in the lane, for the operating point at -40 C
    lines += [".options rshunt=1e10"]
    # Straight to source stepping. From zero the direct Newton run fails on
    # these paths and gmin stepping often fails as well, at ten times the
    # cost of source stepping for the same point.
    lines += [".options noopiter gminsteps=0"]
    lines += [".save " + " ".join(v if "," not in v else
                                  "v({}) v({})".format(*v[2:-1].split(",")) for v in vectors)]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {MAX_STEP:.17g} {stop:.17g} 0 {MAX_STEP:.17g}",
               "wrdata slicers.txt " + " ".join(vectors),
               "rusage time", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", vectors, stop


def common_mode_deck(vdd):
    """Operating points of the cal state: CTLE output common mode, a nominal summer's gain and tap steps."""
    tap_pins = " ".join(f"t{tap}_{bit}" for tap in (1, 2) for bit in range(5, -1, -1))
    lines = ["* offset  CTLE output common mode with cal_en set, nominal summer gain and taps",
             ".include header.spice", ".include cells.spice",
             f"vdd vdd 0 {vdd}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias",
             f"vcal cal_en 0 {vdd}",
             "xterm padp padn tp tn cal_en vbn vdd 0 rx_term",
             "xctle tp tn cp cn 0 0 0 0 vbn vdd 0 ctle",
             "vdiff diff 0 0",
             "binp inp 0 v = (v(cp) + v(cn)) / 2 + v(diff) / 2",
             "binn inn 0 v = (v(cp) + v(cn)) / 2 - v(diff) / 2",
             f"vd1p d1p 0 {vdd}", "vd1n d1n 0 0", f"vd2p d2p 0 {vdd}", "vd2n d2n 0 0",
             f"xsum inp inn d1p d1n d2p d2n {tap_pins} sump sumn vbn vdd 0 summer",
             "xsa1 sump sumn 0 a1p a1n 0 0 0 0 0 0 0 0 vbn vdd 0 strongarm",
             "xsa2 sump sumn 0 a2p a2n 0 0 0 0 0 0 0 0 vbn vdd 0 strongarm"]
    lines += [f"vt{tap}_{bit} t{tap}_{bit} 0 0" for tap in (1, 2) for bit in range(6)]
    lines += [".options rshunt=1e10",
              ".control", "op",
              "let ctle_cm = (v(cp) + v(cn)) / 2", "print ctle_cm",
              "let sum_zero = v(sump) - v(sumn)", "print sum_zero",
              f"alter vdiff dc = {NOMINAL_PROBE_V}", "op",
              "let sum_probe = v(sump) - v(sumn)", "print sum_probe",
              "alter vdiff dc = 0"]
    # tap at code 31 with its data high, then low; b = +1 lowers the output
    for tap in (1, 2):
        lines += [f"alter vt{tap}_{bit} dc = {vdd}" for bit in range(5)]
        for name, high in (("one", True), ("zero", False)):
            lines += [f"alter vd{tap}p dc = {vdd if high else 0}", f"alter vd{tap}n dc = {0 if high else vdd}",
                      "op", f"let tap{tap}_{name} = v(sump) - v(sumn)", f"print tap{tap}_{name}"]
        lines += [f"alter vt{tap}_{bit} dc = 0" for bit in range(5)]
        lines += [f"alter vd{tap}p dc = {vdd}", f"alter vd{tap}n dc = 0"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def common_mode(folder, vdd):
    """CTLE output common mode, nominal summer gain, and tap weights in mV a code."""
    log = spicelib.run(common_mode_deck(vdd), folder, name="common_mode")
    values = spicelib.measures(log)
    names = ("ctle_cm", "sum_zero", "sum_probe", "tap1_one", "tap1_zero", "tap2_one", "tap2_zero")
    missing = [n for n in names if n not in values]
    if missing:
        raise spicelib.SimulationError(f"the common-mode deck printed no {missing}")
    gain = (values["sum_probe"] - values["sum_zero"]) / NOMINAL_PROBE_V
    if gain <= 0:
        raise MeasureError(f"the nominal summer gain is {gain:g}")
    taps = {f"tap{t}_lsb_mv": (values[f"tap{t}_zero"] - values[f"tap{t}_one"]) / 2 / 31 * 1e3 for t in (1, 2)}
    return values["ctle_cm"], gain, taps


def frontend_netlist(vdd):
    """Pads, termination, CTLE and both summers, each with its two slicers as load."""
    slicers = " ".join(["0"] * 8)
    lines = [".include header.spice", ".include cells.spice",
             f"vdd vdd 0 {vdd}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias",
             f"vsrcp srcp 0 dc {PAD_COMMON_MODE} ac 0.5",
             f"vsrcn srcn 0 dc {PAD_COMMON_MODE} ac 0.5 180",
             "rsrcp srcp padp 50", "rsrcn srcn padn 50",
             "xterm padp padn tp tn 0 vbn vdd 0 rx_term",
             "xctle tp tn cp cn code_3 code_2 code_1 code_0 vbn vdd 0 ctle"]
    lines += [f"vcode{bit} code_{bit} 0 0" for bit in range(4)]
    for path in "eo":
        lines += [f"xsum_{path} cp cn vdd 0 vdd 0 {' '.join(['0'] * 12)} sp_{path} sn_{path} vbn vdd 0 summer",
                  f"xsad_{path} sp_{path} sn_{path} 0 dp_{path} dn_{path} {slicers} vbn vdd 0 strongarm",
                  f"xsaa_{path} sp_{path} sn_{path} 0 ap_{path} an_{path} {slicers} vbn vdd 0 strongarm"]
        lines += [f"cw_{net} {net} 0 {{1f * wire_scale}}" for net in (f"sp_{path}", f"sn_{path}")]
    lines += [f"cw_{net} {net} 0 {{1f * wire_scale}}" for net in ("tp", "tn", "cp", "cn", "vbn")]
    # 10 Gohm on every node, as in the slicer deck, for the operating point at -40 C
    lines += [".options rshunt=1e10"]
    return lines


def frontend_op_deck(vdd):
    """Operating point of the front end at CTLE code 0, every node printed."""
    lines = ["* offset  front end operating point at CTLE code 0"] + frontend_netlist(vdd)
    return "\n".join(lines + [".control", "op", "print all", "quit", ".endc", ".end"]) + "\n"


def frontend_nodesets(log_text):
    """.nodeset lines for the nodes of an operating point printed by print all.

    Device-internal nodes (with #) and the code pins, which alter moves,
    are left out.
    """
    values = {}
    for line in log_text.splitlines():
        parts = line.split()
        if len(parts) != 3 or parts[1] != "=" or "#" in parts[0] or parts[0].startswith("code_"):
            continue
        try:
            value = float(parts[2])
        except ValueError:
            continue
        if np.isfinite(value):
            values[parts[0]] = value
    if not values:
        raise spicelib.SimulationError("the front-end operating point printed no node")
    return [f".nodeset v({name})={value!r}" for name, value in values.items()]


def frontend_deck(vdd, nodesets=()):
    """Pad to even summer output for every CTLE code, and its noise at the highest code.

    Every ac and noise analysis solves its own operating point from scratch,
    which takes about 450 Newton iterations with gmin stepping, so the code 0
    point is given as nodesets and each one converges in about 5. The
    nodesets are released before the point is final.

    The noise rises with the code, so one noise run at code 15 gives the
    noisiest figure.
    """
    lines = ["* offset  front end response for the lane model"] + frontend_netlist(vdd) + list(nodesets)
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code in range(16):
        control += [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        control += ["ac dec 25 1e7 4e10", f"wrdata frontend_{code}.txt v(sp_e,sn_e) v(padp,padn)", "destroy all"]
    control += ["noise v(sp_e,sn_e) vsrcp dec 10 1e7 4e10", "let noise_mv = onoise_total * 1e3",
                "print noise_mv", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def frontend_response(folder, header_text, cells_text, vdd):
    """Transfer from the pads to the summer output of every CTLE code, and the output noise."""
    folder = spicelib.prepare_folder(folder)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    point = spicelib.run(frontend_op_deck(vdd), folder, name="frontend_op")
    log = spicelib.run(frontend_deck(vdd, frontend_nodesets(point)), folder, name="frontend")
    values = spicelib.measures(log)
    if "noise_mv" not in values:
        raise spicelib.SimulationError("the front-end deck printed no noise")
    response = {}
    for code in range(16):
        data = read_wrdata(folder / f"frontend_{code}.txt")
        if data.shape[1] != 5:
            raise spicelib.SimulationError(f"frontend_{code}.txt holds {data.shape[1]} columns, expected 5")
        response[code] = (data[:, 0], (data[:, 1] + 1j * data[:, 2]) / (data[:, 3] + 1j * data[:, 4]))
    return response, values["noise_mv"]


# ----------------------------------------------------------------------------
# Reading a slicer deck
# ----------------------------------------------------------------------------

def read_cycles(levels):
    """Cycles that repeat the level of the cycle before, the ones that are read."""
    cycles = [k for k in range(1, len(levels)) if levels[k] == levels[k - 1]]
    if len(cycles) < 2:
        raise MeasureError("a path needs two or more levels held for two cycles")
    return cycles


def read_deck(folder, vectors, paths, vdd, stop):
    """Threshold of every slicer at the summer output, and the summer's gain and offset."""
    data = read_wrdata(folder / "slicers.txt")
    if data.shape[1] != len(vectors) + 1:
        raise spicelib.SimulationError(f"slicers.txt holds {data.shape[1] - 1} vectors, expected {len(vectors)}")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    if data[-1, 0] < stop - 1e-12:
        raise spicelib.SimulationError(f"the slicer transient ended at {data[-1, 0]:.4g} s")
    columns = {name: data[:, i + 1] for i, name in enumerate(vectors)}
    time = data[:, 0]
    edges = crossings(time, columns["v(clk0)"], vdd / 2)
    cycles = len(paths[0]["levels_v"])
    if edges.size != cycles:
        raise MeasureError(f"{edges.size} clock edges in the deck, expected {cycles}")

    results, delays = [], []
    for index, path in enumerate(paths):
        if "fit" in path:
            results.append(read_staircase(time, columns, edges, index, path, vdd))
            continue
        read = read_cycles(path["levels_v"])
        summer = 1e3 * np.interp(edges[read] - SAMPLE_AHEAD, time, columns[f"v(sump{index},sumn{index})"])
        inputs = 1e3 * np.asarray(path["levels_v"])[read]
        gain, intercept = line_fit(inputs, summer)
        entry = {"name": path["name"], "summer_gain": gain, "summer_offset_mv": intercept,
                 "summer_mv": summer.tolist()}
        for kind, tag in (("data", "d"), ("aux", "a")):
            outp = columns[f"v(sp{tag}{index})"]
            outn = columns[f"v(sn{tag}{index})"]
            readings = [1e3 * read_slicer(time, outp, outn, edge, READ_LEVEL * vdd, PERIOD / 2)
                        for edge in edges[read]]
            threshold = zero_crossing(summer, readings)
            entry[kind] = {"threshold_mv": threshold, "offset_mv": threshold - intercept,
                           "readings_mv": readings}
            # The latch state at the operating point decides whether the
            # first evaluation makes a rise, so the delays start a quarter
            # period before the second edge.
            later = time >= edges[1] - PERIOD / 4
            delays += clock_to_output(time[later], columns["v(clk0)"][later],
                                      columns[f"v(qd{tag}{index})"][later], vdd / 2)
        results.append(entry)
    return results, delays


def staircase_cycles(span, cycles):
    """Cycle indices of one staircase segment, checked against the deck."""
    if len(span) != 2 or not all(isinstance(v, (int, np.integer)) for v in span):
        raise ValueError(f"a staircase segment is a (first, stop) pair of cycles, got {span!r}")
    first, stop = int(span[0]), int(span[1])
    # cycle 0 is never read, and the last decision is read at the next edge
    if not 1 <= first < stop <= cycles - 1:
        raise ValueError(f"staircase segment {first}..{stop - 1} does not fit {cycles} cycles")
    return np.arange(first, stop)


def read_staircase(time, columns, edges, index, path, vdd):
    """Slicer thresholds of a path from their latched decisions on rising staircases.

    path["staircase"] maps a slicer to the (first, stop) cycles of its own
    segment, and path["fit"] names the segment whose levels give the
    summer's gain and offset. The latch holds each decision until the next
    clock edge, where it is read.
    """
    cycles = len(path["levels_v"])
    sampled = 1e3 * np.interp(edges - SAMPLE_AHEAD, time, columns[f"v(sump{index},sumn{index})"])
    inputs = 1e3 * np.asarray(path["levels_v"])
    fit = staircase_cycles(path["fit"], cycles)
    gain, intercept = line_fit(inputs[fit], sampled[fit])
    entry = {"name": path["name"], "summer_gain": gain, "summer_offset_mv": intercept,
             "summer_mv": sampled[fit].tolist()}
    for kind, span in path["staircase"].items():
        read = staircase_cycles(span, cycles)
        latch = columns[f"v(qd{kind[0]}{index})"]
        decisions = (np.interp(edges[read + 1] - SAMPLE_AHEAD, time, latch) > vdd / 2).astype(int)
        try:
            threshold = decision_threshold(sampled[read], decisions)
        except MeasureError as error:
            raise MeasureError(f"{path['name']}, {kind} slicer: {error} mV at the summer output, "
                               f"offset {intercept:.1f} mV") from error
        entry[kind] = {"threshold_mv": threshold, "offset_mv": threshold - intercept,
                       "decisions": decisions.tolist(), "summer_mv": sampled[read].tolist()}
    return entry


def run_slicers(folder, header_text, cells_text, vdd, common, paths, name):
    folder = spicelib.prepare_folder(folder)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    deck, vectors, stop = slicer_deck(vdd, common, paths)
    spicelib.run(deck, folder, name=name)
    return read_deck(folder, vectors, paths, vdd, stop)


# ----------------------------------------------------------------------------
# DAC table
# ----------------------------------------------------------------------------

# Codes in use: every code near 0, where the trim codes lie, every eighth
# code over the auxiliary levels that training reaches at any corner, and
# a coarser grid out to the rails for the eye scan and a trim held at its
# rail. The trim pair's DNL stays under 0.2 steps at every corner (slicer
# notes, section 2.1), so a code between grid codes reads the straight line
# between them to within about half a step.
TABLE_DENSE = (-4, 4)
TABLE_GRID  = ((72, 8), (127, 32))
TABLE_PATHS = 5
# This bench scans no eye, so beyond the level codes it measures the rails alone.
OFFSET_GRID = ((72, 8), (127, 127))

# Both slicers of a table path walk one run of codes in one transient, and
# each searches every code by successive approximation. A series source
# between the summer output and each slicer adds its search level, so
# thresholds beyond the summer's own output range are reached at the
# summer's impedance and common mode. The two slicers search the same code
# at once, so each one's kick reaches the other from about the level that
# it sees itself, as on the lane's summer output.
SEARCH_RATIO         = 0.55
SEARCH_RESOLUTION_MV = 1.5
SEARCH_STEP_MV       = 3.5
SEARCH_START_MV      = 40.0
SEARCH_TRACK_MV      = 12.5
SEARCH_LATE          = 4
SEARCH_WINDOW        = (90e-12, 135e-12)
SEARCH_RAMP          = 5e-12
SEARCH_SLEW          = 20.0
SEARCH_FARADS        = 1e-12
CODE_CHANGE          = 100e-12
CODE_EDGE            = 20e-12


def table_codes(dense=TABLE_DENSE, grid=TABLE_GRID, rail=127):
    """Codes of the DAC table: every code of the dense span, and beyond it the grid and both rails.

    grid holds (reach, spacing) pairs in rising reach, and a code beyond
    the dense span is on the grid when it is a multiple of the spacing of
    the first reach that holds it.
    """
    low, high = dense
    reaches = [reach for reach, _ in grid]
    if (not -rail <= low < high <= rail or not grid or reaches != sorted(reaches) or reaches[-1] != rail
            or any(not isinstance(spacing, int) or spacing < 1 for _, spacing in grid)):
        raise ValueError(f"a table needs a span inside +-{rail} and a grid to the rail, got {dense}, {grid}")
    codes = set(range(low, high + 1)) | {-rail, rail}
    for code in range(-rail, rail + 1):
        spacing = next(spacing for reach, spacing in grid if abs(code) <= reach)
        if code % spacing == 0:
            codes.add(code)
    return tuple(sorted(codes))


def search_trials(half_mv):
    """Trials of a search whose last step is no larger than the resolution."""
    first = (1 - SEARCH_RATIO) * half_mv
    if not np.isfinite(first) or first <= 0:
        raise ValueError(f"a search needs a positive window, got {half_mv}")
    if first <= SEARCH_RESOLUTION_MV:
        return 2
    return 2 + math.ceil(math.log(SEARCH_RESOLUTION_MV / first) / math.log(SEARCH_RATIO))


def track_window_mv(previous, code):
    """Half window of a search that starts where the search of the code before ended."""
    return SEARCH_TRACK_MV + 2 * abs(code - previous) * SEARCH_STEP_MV


def search_schedule(run):
    """The searches of a run of codes, cycle by cycle.

    Cycle 0 follows the operating point and is never read. The first code
    is searched over a wide window about its code times SEARCH_STEP_MV.
    Every later code starts from the level where the code before ended, in a
    window that grows with the code difference, after one cycle in which its
    DAC settles.
    """
    segments, cycle, previous = [], 1, None
    for code in run:
        if previous is None:
            centre = code * SEARCH_STEP_MV
            half = abs(code) * SEARCH_STEP_MV + SEARCH_START_MV
        else:
            centre = None
            half = track_window_mv(previous, code)
            cycle += 1
        trials = search_trials(half)
        segments.append({"code": int(code), "first": cycle, "trials": trials, "half_mv": half,
                         "centre_mv": centre})
        cycle += trials
        previous = code
    return segments


def schedule_cycles(segments):
    """Cycles of a deck that reads every trial of these searches."""
    return max(segment["first"] + segment["trials"] for segment in segments) + 1


def table_runs(codes, count):
    """The codes in count runs of neighbouring codes, of about equal length in cycles.

    A run walks away from code 0, so its first and widest search lies
    nearest zero.
    """
    codes = sorted(codes)
    if count < 1 or len(codes) < count:
        raise ValueError(f"{len(codes)} codes do not fill {count} runs")
    cost = [search_trials(track_window_mv(a, b)) + 1 for a, b in zip(codes, codes[1:])]
    total = sum(cost)
    runs, current, spent = [], [codes[0]], 0
    for code, price in zip(codes[1:], cost):
        if spent + price / 2 > total * (len(runs) + 1) / count and len(runs) < count - 1:
            runs.append(current)
            current = []
        current.append(code)
        spent += price
    runs.append(current)
    if len(runs) != count:
        raise ValueError(f"the codes split into {len(runs)} runs, not {count}")
    return [run[::-1] if run[-1] <= 0 else run for run in runs]


def table_paths(codes=None, count=TABLE_PATHS):
    """Nominal paths whose data and auxiliary slicers search every table code, a run of codes a path."""
    runs = table_runs(table_codes() if codes is None else codes, count)
    paths = []
    for index, run in enumerate(runs):
        schedule = search_schedule(run)
        paths.append({"name": f"table_{index}", "dvt": dict.fromkeys(DEVICES, 0.0), "schedule": schedule,
                      "cycles": schedule_cycles(schedule)})
    return paths


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def search_steps_pwl(segments):
    """Rate of the level steps, one trapezoid after every trial but the last of each search."""
    width = SEARCH_WINDOW[1] - SEARCH_WINDOW[0]
    points = [(0.0, 0.0)]
    for segment in segments:
        for trial in range(segment["trials"] - 1):
            size = (1 - SEARCH_RATIO) * SEARCH_RATIO ** trial * segment["half_mv"] * 1e-3
            height = size / (width - SEARCH_RAMP)
            begin = edge_time(segment["first"] + trial) + SEARCH_WINDOW[0]
            points += [(begin, 0.0), (begin + SEARCH_RAMP, height),
                       (begin + width - SEARCH_RAMP, height), (begin + width, 0.0)]
    return "pwl(" + " ".join(f"{t:.17g} {v:.17g}" for t, v in points) + ")"


def code_sources(segments, vdd):
    """Code pins on sources that change to each search's code after the last trial before it."""
    changes = [(edge_time(segment["first"] - 2) + CODE_CHANGE, segment["code"]) for segment in segments[1:]]
    nets, lines = [], []
    first = sign_magnitude_nets(segments[0]["code"]).split()
    for position in range(8):
        bit = 7 - position
        level = vdd if first[position] == "vdd" else 0.0
        points = [(0.0, level)]
        for at, code in changes:
            new = vdd if sign_magnitude_nets(code).split()[position] == "vdd" else 0.0
            points += [(at, level), (at + CODE_EDGE, new)]
            level = new
        node = f"code_{bit}"
        nets.append(node)
        lines.append(f"vcode_{bit} {node} 0 pwl(" + " ".join(f"{t:.17g} {v!r}" for t, v in points) + ")")
    return " ".join(nets), lines


def table_deck(vdd, common, path):
    """One nominal path, summer at zero input, both slicers at each code behind series sources of their own."""
    segments = path["schedule"]
    cycles = path["cycles"]
    stop = FIRST_EDGE + (cycles - 1) * PERIOD + PERIOD / 2
    high = PERIOD / 2 - 15e-12
    centre = segments[0]["centre_mv"] * 1e-3
    nets, sources = code_sources(segments, vdd)
    lines = ["* offset  DAC table of one nominal path, cal state",
             ".include header.spice", ".include cells.spice",
             f"vdd vdd 0 {vdd}",
             f"vck cks 0 pulse(0 {vdd} {FIRST_EDGE - 25e-12:.17g} 15p 15p {high:.17g} {PERIOD:.17g})",
             "rck cks ckin 100",
             "iref0 vdd iref0 20u",
             "xbias0 iref0 vbn0 vdd 0 bias",
             f"vinp0 inp0 0 {common!r}",
             f"vinn0 inn0 0 {common!r}",
             f"xsum0 inp0 inn0 vdd 0 vdd 0 {' '.join(['0'] * 12)} sump0 sumn0 vbn0 vdd 0 summer",
             "Nclk0ap ckm0 ckin vdd vdd pmos_slvt nfin=3 l=20n",
             "Nclk0an ckm0 ckin 0 0 nmos_slvt nfin=3 l=20n",
             "Nclk0bp clk0 ckm0 vdd vdd pmos_slvt nfin=10 l=20n",
             "Nclk0bn clk0 ckm0 0 0 nmos_slvt nfin=10 l=20n",
             "cwp0 sump0 0 {1f * wire_scale}", "cwn0 sumn0 0 {1f * wire_scale}",
             "cwc0 clk0 0 {1f * wire_scale}",
             f"* codes {segments[0]['code']} to {segments[-1]['code']}",
             *sources,
             f"vrate rate 0 {search_steps_pwl(segments)}"]
    vectors = ["v(clk0)"]
    for tag in ("d", "a"):
        # the level is the run's first centre plus the charge on acc, which
        # each step moves against the latched decision
        lines += [f"cacc{tag} acc{tag} 0 {SEARCH_FARADS!r}",
                  f"bacc{tag} acc{tag} 0 i = {SEARCH_FARADS!r} * v(rate) * "
                  f"tanh({SEARCH_SLEW!r} * (v(q{tag}) - v(qb{tag})))",
                  f"bsp{tag} ip{tag} sump0 v = ({centre!r} + v(acc{tag})) / 2",
                  f"bsn{tag} in{tag} sumn0 v = -({centre!r} + v(acc{tag})) / 2",
                  f"xsa{tag} ip{tag} in{tag} clk0 sp{tag} sn{tag} {nets} vbn0 vdd 0 strongarm",
                  f"xla{tag} sp{tag} sn{tag} q{tag} qb{tag} qd{tag} qdb{tag} vdd 0 sr_latch",
                  f"cq{tag} q{tag} 0 {{0.6f + 1f * wire_scale}}",
                  f"cqb{tag} qb{tag} 0 {{0.6f + 1f * wire_scale}}",
                  f"cqd{tag} qd{tag} 0 {{2f + 1f * wire_scale}}",
                  f"cqdb{tag} qdb{tag} 0 {{2f + 1f * wire_scale}}",
                  f"cwp{tag} sp{tag} 0 {{1f * wire_scale}}",
                  f"cwn{tag} sn{tag} 0 {{1f * wire_scale}}"]
        vectors += [f"v(ip{tag},in{tag})", f"v(qd{tag})"]
    lines += [".options rshunt=1e10", ".options noopiter gminsteps=0"]
    lines += [".save " + " ".join(v if "," not in v else
                                  "v({}) v({})".format(*v[2:-1].split(",")) for v in vectors)]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {MAX_STEP:.17g} {stop:.17g} 0 {MAX_STEP:.17g}",
               "wrdata table.txt " + " ".join(vectors),
               "rusage time", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", vectors, stop


def search_threshold(levels, decisions, late=SEARCH_LATE):
    """Threshold of one search and its bracket, mV.

    The threshold is the middle of the highest level decided 0 and the
    lowest decided 1 over the last trials. Where those took one decision
    only, earlier trials of the same search give the other side. The
    bracket is the lowest 1 less the highest 0. A 1 more than twice the
    resolution below a 0 contradicts the search, as a swapped decision
    would.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size < 2:
        raise MeasureError("a search needs two or more trials, one decision each")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("search levels must be finite and decisions 0 or 1")
    decisions = decisions.astype(bool)
    for count in range(min(late, levels.size), levels.size + 1):
        tail, decided = levels[-count:], decisions[-count:]
        if decided.any() and not decided.all():
            below, above = tail[~decided].max(), tail[decided].min()
            if above < below - 2 * SEARCH_RESOLUTION_MV:
                raise MeasureError(f"a decision 1 at {above:.1f} mV and a 0 at {below:.1f} mV contradict "
                                   "the search")
            return float((below + above) / 2), float(above - below)
    raise MeasureError(f"every trial from {levels.min():.1f} to {levels.max():.1f} mV took one decision, "
                       "so the threshold lies outside the search")


def read_table_deck(folder, vectors, path, vdd, stop):
    """Threshold and bracket of every searched code, by slicer kind, mV at the slicer input."""
    data = read_wrdata(folder / "table.txt")
    if data.shape[1] != len(vectors) + 1:
        raise spicelib.SimulationError(f"table.txt holds {data.shape[1] - 1} vectors, expected {len(vectors)}")
    data = data[np.concatenate(([True], np.diff(data[:, 0]) > 0))]
    if data[-1, 0] < stop - 1e-12:
        raise spicelib.SimulationError(f"the table transient ended at {data[-1, 0]:.4g} s")
    time = data[:, 0]
    columns = {name: data[:, i + 1] for i, name in enumerate(vectors)}
    edges = crossings(time, columns["v(clk0)"], vdd / 2)
    if edges.size != path["cycles"]:
        raise MeasureError(f"{edges.size} clock edges in the table deck, expected {path['cycles']}")
    found = {}
    for kind in ("data", "aux"):
        tag = kind[0]
        level = 1e3 * columns[f"v(ip{tag},in{tag})"]
        latch = columns[f"v(qd{tag})"]
        found[kind] = {}
        for segment in path["schedule"]:
            trials = np.arange(segment["first"], segment["first"] + segment["trials"])
            levels = np.interp(edges[trials] - SAMPLE_AHEAD, time, level)
            decisions = (np.interp(edges[trials + 1] - SAMPLE_AHEAD, time, latch) > vdd / 2).astype(int)
            try:
                found[kind][segment["code"]] = search_threshold(levels, decisions)
            except MeasureError as error:
                raise MeasureError(f"{path['name']}, {kind} slicer at code {segment['code']}: {error}") from error
    return found


def dac_tables(found, codes=None):
    """Each slicer kind's DAC table and its threshold at code 0 (mV).

    found holds each table deck's (threshold, bracket) by kind and code.
    Each kind must hold every table code once. A table holds the shift of
    every code from the kind's own threshold at code 0, as (code, shift)
    pairs in code order.
    """
    codes = tuple(sorted(table_codes() if codes is None else codes))
    if 0 not in codes:
        raise MeasureError("a DAC table needs code 0, from which every shift is taken")
    tables, zeros = {}, {}
    for kind in ("data", "aux"):
        merged = {}
        for deck in found:
            for code, (threshold, _) in deck[kind].items():
                if code in merged:
                    raise MeasureError(f"the {kind} slicers searched code {code} twice")
                if not np.isfinite(threshold):
                    raise MeasureError(f"the {kind} threshold at code {code} is not finite")
                merged[code] = float(threshold)
        missing = sorted(set(codes) - set(merged))
        extra = sorted(set(merged) - set(codes))
        if missing or extra:
            raise MeasureError(f"the {kind} table decks miss codes {missing} and hold others {extra}")
        zeros[kind] = merged[0]
        tables[kind] = [[code, merged[code] - merged[0]] for code in codes]
    return tables, zeros


def worst_bracket(found):
    """Widest search bracket over every table deck, mV."""
    brackets = [bracket for deck in found for kind in ("data", "aux") for _, bracket in deck[kind].values()]
    if not brackets:
        raise MeasureError("the table decks hold no search")
    return float(max(brackets))


def table_steps(tables):
    """Data and auxiliary DAC steps in mV a code from the tables at DATA_STEP_CODE and AUX_STEP_CODE."""
    steps = {}
    for kind, code in (("data", DATA_STEP_CODE), ("aux", AUX_STEP_CODE)):
        shifts = dict((int(c), float(v)) for c, v in tables[kind])
        if code not in shifts or -code not in shifts:
            raise MeasureError(f"the {kind} table holds no codes +-{code}")
        steps[kind] = dac_step(shifts[code], shifts[-code], code)
    return steps


def run_table(folder, header_text, cells_text, vdd, common, path):
    folder = spicelib.prepare_folder(folder)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    deck, vectors, stop = table_deck(vdd, common, path)
    spicelib.run(deck, folder, name=path["name"])
    return read_table_deck(folder, vectors, path, vdd, stop)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def report(name, value, note="", stream=None):
    print(f"{name} = {value:.6g}" + (f"   ({note})" if note else ""), file=stream or sys.stdout, flush=True)


def raw_paths(gain):
    """Seed paths at code 0."""
    return [{"name": name, "dvt": draw(name), "codes": {"data": 0, "aux": 0},
             "levels_v": [level * 1e-3 / gain for level in RAW_LEVELS_MV]} for name in SEED_NAMES]


def padded(levels):
    """A staircase with its first level held one cycle ahead and its last one cycle after."""
    levels = [float(level) for level in levels]
    return [levels[0]] + levels + [levels[-1]]


def transfer_path(gain, count=TRANSFER_LEVELS):
    """A mismatch-free path on a rising staircase that gives the summer's transfer.

    The levels are TRANSFER_MV's step where the trained levels lie,
    coarser below and above. Its slicers sit at code 0 and are not read.
    """
    low, high, step = TRANSFER_MV
    fine = np.arange(TRANSFER_FINE_MV[0], TRANSFER_FINE_MV[1] + step / 2, step)
    below = np.arange(low, fine[0] - 1e-9, 3 * step)
    upper = count - below.size - fine.size
    if upper < 1:
        raise ValueError(f"a transfer staircase of {count} levels does not reach {high:g} mV")
    levels = padded(np.concatenate((below, fine, np.linspace(fine[-1], high, upper + 1)[1:])))
    return {"name": "transfer", "dvt": dict.fromkeys(DEVICES, 0.0), "codes": {"data": 0, "aux": 0},
            "levels_v": [level * 1e-3 / gain for level in levels], "staircase": {},
            "fit": (1, len(levels) - 1)}


def aux_to_data(threshold_low, threshold_high, code_low, code_high):
    """Data threshold shift per code of the auxiliary slicer, mV a code."""
    if not all(isinstance(c, int) for c in (code_low, code_high)) or code_low == code_high:
        raise MeasureError("the auxiliary codes must be two different integers")
    shift = (float(threshold_high) - float(threshold_low)) / (code_high - code_low)
    if not np.isfinite(shift):
        raise MeasureError("a data threshold is not finite")
    return shift


def model_figures(response, taps, phases, steps, noise_mv, clk_to_q_ps, common, vdd, tables=None):
    """Blocks figures for the lane model, with this bench's DAC tables, steps and clock-to-output delay.

    The model takes the small-signal response of every CTLE code, since the
    bench runs no large-signal pulse.
    """
    params = {"tap1_lsb_mv_e": taps["tap1_lsb_mv"], "tap1_lsb_mv_o": taps["tap1_lsb_mv"],
              "tap2_lsb_mv_e": taps["tap2_lsb_mv"], "tap2_lsb_mv_o": taps["tap2_lsb_mv"],
              "noise_sigma_mv": float(noise_mv)}
    for path in "eo":
        params[f"data_dac_step_mv_{path}"] = steps["data"]
        params[f"aux_dac_step_mv_{path}"] = steps["aux"]
        # replaced by each seed's own offsets before training
        params[f"data_offset_mv_{path}"] = 0.0
        params[f"aux_offset_mv_{path}"] = 0.0
    record = {code: {"freq_hz": [float(f) for f in freq], "re": [float(v.real) for v in h],
                     "im": [float(v.imag) for v in h]}
              for code, (freq, h) in response.items()}
    return {"source": "offset bench: its own front-end, operating-point and slicer decks, the "
                      "phase deck of the blocks bench",
            "response": {str(code): entry for code, entry in record.items()},
            "params": params,
            "slicer": {"clk_to_q_ps": {"0": float(clk_to_q_ps)}},
            "phases": {"ck_minus_ci_ps": {str(code): float(value)
                                          for code, value in phases["ck_minus_ci_ps"].items()},
                       "clkbuf_delay_ps": float(phases["clkbuf_delay_ps"])},
            "input_cm": float(common), "vdd": float(vdd),
            **({"dac_tables_mv": tables} if tables is not None else {})}


def train_lane(figures, folder, even, odd):
    from tb.train import train_rtl

    offsets = {"data_e": even["data"]["offset_mv"], "aux_e": even["aux"]["offset_mv"],
               "data_o": odd["data"]["offset_mv"], "aux_o": odd["aux"]["offset_mv"]}
    result = train_rtl(figures, folder, seed=TRAINING_SEED, offsets=offsets)
    if result["status"] != "ready":
        raise MeasureError(f"the RTL ended its bring-up on lane {even['name']}/{odd['name']} "
                           f"with {result['status']}")
    return result


def summer_inputs(targets_mv, gain, transfer=None):
    """Summer inputs in V for summer outputs in mV above the summer's offset.

    transfer holds the (input V, output mV) points of a rising staircase on
    this summer and replaces the straight line of gain from its first point
    up, where the summer compresses.
    """
    targets_mv = np.asarray(targets_mv, dtype=float)
    if not np.isfinite(gain) or gain <= 0 or not np.all(np.isfinite(targets_mv)):
        raise MeasureError("summer inputs need a positive gain and finite targets")
    inputs = targets_mv * 1e-3 / gain
    if transfer is not None:
        transfer_in, transfer_out = (np.asarray(v, dtype=float) for v in transfer)
        if (transfer_in.ndim != 1 or transfer_in.shape != transfer_out.shape
                or not (np.all(np.isfinite(transfer_in)) and np.all(np.isfinite(transfer_out)))):
            raise MeasureError("a summer transfer needs finite inputs and outputs, one each")
        # only the points that set a new maximum, so a saturated top is left out
        rising = transfer_out > np.maximum.accumulate(np.concatenate(([-np.inf], transfer_out[:-1])))
        transfer_in, transfer_out = transfer_in[rising], transfer_out[rising]
        if transfer_in.size < 2 or np.any(np.diff(transfer_in) <= 0):
            raise MeasureError("a summer transfer needs two or more points on a rising staircase")
        inside = (targets_mv >= transfer_out[0]) & (targets_mv <= transfer_out[-1])
        inputs[inside] = np.interp(targets_mv[inside], transfer_out, transfer_in)
        # above the transfer the slope of its last segment goes on, since the
        # straight line of gain would ask for less input than the transfer's top
        above = targets_mv > transfer_out[-1]
        slope = (transfer_in[-1] - transfer_in[-2]) / (transfer_out[-1] - transfer_out[-2])
        inputs[above] = transfer_in[-1] + (targets_mv[above] - transfer_out[-1]) * slope
    return [float(v) for v in inputs]


def residual_paths(raw, codes, steps, transfer=None, nominal_gain=None, table=None):
    """Seed paths at their trained codes, on a rising staircase around zero and one around the level.

    The auxiliary slicer sits at its trained code, as in the retrim state.
    Its trained level is the model's shift of that code, from the
    auxiliary DAC table (or the code times the step without one), plus its
    raw offset. transfer, the transfer path's summer (input V, output mV) on a
    summer of gain nominal_gain, places the upper staircase where the
    summer compresses.
    """
    targets = np.asarray(RESIDUAL_TARGETS_MV)
    level_targets = np.asarray(LEVEL_TARGETS_MV)
    count, level_count = targets.size, level_targets.size
    data_cycles = (1, count + 1)
    aux_cycles = (count + 2, count + level_count + 2)
    paths = []
    for entry in raw:
        level = dac_shift_mv(codes[entry["name"]]["aux"], steps["aux"], table) + entry["aux"]["offset_mv"]
        gain = entry["summer_gain"]
        scaled = None
        if transfer is not None:
            scaled = (transfer[0], np.asarray(transfer[1], dtype=float) * gain / nominal_gain)
        levels = (padded(summer_inputs(targets, gain))[:-1]
                  + padded(summer_inputs(level + level_targets, gain, scaled)))
        paths.append({"name": entry["name"], "dvt": draw(entry["name"]), "codes": codes[entry["name"]],
                      "levels_v": levels, "staircase": {"data": data_cycles, "aux": aux_cycles},
                      "fit": data_cycles, "level_mv": level})
    return paths


def aux_residuals(residual, paths):
    """Auxiliary threshold less its trained level, mV, by seed."""
    levels = {path["name"]: path["level_mv"] for path in paths}
    if sorted(levels) != sorted(entry["name"] for entry in residual):
        raise MeasureError("the residual deck and its paths hold different seeds")
    return {entry["name"]: entry["aux"]["offset_mv"] - levels[entry["name"]] for entry in residual}


def trim_codes(pairs, trained):
    """Signed DAC codes of each seed after the trim state, from the trainings of its lanes."""
    codes = {}
    for (even, odd), result in zip(pairs, trained):
        found = result.get("trim_codes") if isinstance(result, dict) else None
        if not isinstance(found, dict):
            raise MeasureError(f"the training of lane {even}/{odd} gave no trim codes")
        for name, path in ((even, "e"), (odd, "o")):
            try:
                data, aux = found[f"dac_d{path}"], found[f"dac_a{path}"]
            except KeyError as error:
                raise MeasureError(f"the trim codes of lane {even}/{odd} lack {error}") from None
            if not all(isinstance(v, int) and not isinstance(v, bool) and abs(v) <= 127 for v in (data, aux)):
                raise MeasureError(f"trim codes {data!r}, {aux!r} of {name} are not DAC codes")
            codes[name] = {"data": data, "aux": aux}
    if len(codes) != 2 * len(pairs):
        raise MeasureError("the lanes do not give one trim code pair a seed")
    return codes


def trim_paths(raw, codes):
    """Seed paths in the trim state, both slicers at their trim codes on one staircase about zero."""
    targets = np.asarray(RESIDUAL_TARGETS_MV)
    whole = (1, targets.size + 1)
    return [{"name": entry["name"], "dvt": draw(entry["name"]), "codes": codes[entry["name"]],
             "levels_v": padded(summer_inputs(targets, entry["summer_gain"])),
             "staircase": {"data": whole, "aux": whole}, "fit": whole} for entry in raw]


def worst_residual(retrim, trim):
    """Worst of the data slicers in the retrim state and the auxiliary slicers in the trim state.

    Returns the residual in mV with its sign, its seed and its slicer.
    """
    retrim = {entry["name"]: entry for entry in retrim}
    trim = {entry["name"]: entry for entry in trim}
    if not retrim or sorted(retrim) != sorted(trim):
        raise MeasureError("the retrim and trim decks hold different seeds")
    candidates = [(retrim[name]["data"]["offset_mv"], name, "data") for name in sorted(retrim)]
    candidates += [(trim[name]["aux"]["offset_mv"], name, "aux") for name in sorted(trim)]
    value = worst(value for value, _, _ in candidates)
    return next(c for c in candidates if c[0] == value)


def seed_aux_to_data(retrim, trim, codes, trimmed):
    """Data threshold shift per auxiliary code, from seeds whose data code is the same in both states.

    Between the trim and retrim decks only the auxiliary code of such a
    seed differs, so its data threshold moves by the auxiliary slicer's
    effect alone. Returns the mean over those seeds and their count.
    """
    trim = {entry["name"]: entry for entry in trim}
    shifts = []
    for entry in retrim:
        name = entry["name"]
        if name not in trim or name not in codes or name not in trimmed:
            raise MeasureError(f"seed {name} lacks a trim entry or codes")
        if codes[name]["data"] != trimmed[name]["data"] or codes[name]["aux"] == trimmed[name]["aux"]:
            continue
        shifts.append(aux_to_data(trim[name]["data"]["threshold_mv"], entry["data"]["threshold_mv"],
                                  trimmed[name]["aux"], codes[name]["aux"]))
    if not shifts:
        return None, 0
    return float(np.mean(shifts)), len(shifts)


# codes whose shifts the benches print
SHOWN_CODES = (-127, -64, -20, -8, -1, 1, 8, 20, 40, 70, 127)


def table_line(tables, codes=SHOWN_CODES):
    """A comment line with each kind's shift at some table codes, mV."""
    parts = []
    for kind in ("data", "aux"):
        shifts = dict((int(code), float(value)) for code, value in tables[kind])
        parts.append(f"{kind} " + ", ".join(f"{code:+d} {shifts[code]:+.2f}" for code in codes if code in shifts))
    return "; ".join(parts)


def stage(text):
    print(f"offset: {text}", file=sys.stderr, flush=True)


def deck_seconds(folder, name):
    """ngspice analysis time of a deck from its log, or None."""
    try:
        text = (Path(folder) / f"{name}.log").read_text()
    except OSError:
        return None
    times = [float(line.split("=")[1]) for line in text.splitlines()
             if line.strip().startswith("Total analysis time") and "=" in line]
    return times[-1] if times else None


def main():
    parser = argparse.ArgumentParser(description="Slicer offset over fixed mismatch seeds at one corner.")
    parser.add_argument("--corner", default=None, help="corner by hand, outside sign-off")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--folder", default=None, help="run folder by hand, outside sign-off")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice and Icarus runs at a time")
    args = parser.parse_args()
    if args.corner or args.wire_scale is not None or args.folder:
        if os.environ.get("SIGNOFF_DIR"):
            sys.exit("offset: --corner, --wire-scale and --folder are for runs by hand, sign-off sets its own")
        if args.corner:
            if args.corner not in spicelib.corners():
                sys.exit(f"offset: unknown corner {args.corner}")
            os.environ["SIGNOFF_CORNER"] = args.corner
        if args.wire_scale is not None:
            os.environ["SIGNOFF_WIRE_SCALE"] = str(args.wire_scale)

    # Icarus runs in worker threads swap sys.stdout and can leave it on
    # stderr, so the figures keep the stream that the bench started with.
    printout = sys.stdout
    started = cpu_seconds()
    corner = spicelib.current_corner()
    vdd = spicelib.corners()[corner]["vdd"]
    if args.folder:
        folder = spicelib.prepare_folder(Path(args.folder).resolve())
    else:
        folder = spicelib.run_folder("offset")
    header_text = spicelib.header(corner, spicelib.current_wire_scale())
    cells_text = spicelib.cells_text()
    sub = lambda name: spicelib.prepare_folder(folder / name)
    for name in ("header.spice", "cells.spice"):
        (sub("common_mode") / name).write_text(header_text if name == "header.spice" else cells_text)

    # wall seconds of the operating points, front end, phases and training,
    # ngspice analysis seconds of each group of slicer decks
    timing = {}

    def timed(name, function, *arguments):
        begin = time.monotonic()
        result = function(*arguments)
        timing[name] = round(time.monotonic() - begin, 1)
        return result

    def slicers(name, path):
        return run_slicers(sub(name), header_text, cells_text, vdd, common, [path], name)

    def deck_group(pool, group, paths):
        """One deck a path, since a deck steps at the union of its paths' events."""
        names = [f"{group}_{path['name']}" for path in paths]
        return names, [pool.submit(slicers, name, path) for name, path in zip(names, paths)]

    def collect(group, names, runs):
        entries, delays = [], []
        for run in runs:
            found, rises = run.result()
            entries += found
            delays += rises
        seconds = [deck_seconds(folder / name, name) for name in names]
        timing[group] = round(sum(v for v in seconds if v is not None), 1)
        return entries, delays

    try:
        # front end and phases for the model, beside the operating points and the slicer decks
        jobs = max(1, args.jobs)
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            stage("operating points, front end and interpolator phases")
            first = pool.submit(timed, "common_mode", common_mode, sub("common_mode"), vdd)
            front = pool.submit(timed, "frontend", frontend_response, sub("frontend"), header_text,
                                cells_text, vdd)
            phase_run = pool.submit(timed, "phases", blocks.pi_phases, sub("phases"), header_text,
                                    cells_text, vdd)
            common, gain, taps = first.result()
            stage(f"{len(SEED_NAMES)} raw decks, {TABLE_PATHS} DAC table decks and the summer transfer, "
                  f"{jobs} at a time")
            raw_runs = deck_group(pool, "raw", raw_paths(gain))
            transfer_runs = deck_group(pool, "summer", [transfer_path(gain)])
            codes_run = table_codes(grid=OFFSET_GRID)
            table_paths_run = table_paths(codes_run)
            table_runs = [pool.submit(run_table, sub(path["name"]), header_text, cells_text, vdd, common, path)
                          for path in table_paths_run]
            response, noise_mv = front.result()
            phases = phase_run.result()
            raw, delays = collect("raw", *raw_runs)
            summer, _ = collect("summer", *transfer_runs)
            found = [run.result() for run in table_runs]
            timing["table"] = round(sum(deck_seconds(folder / path["name"], path["name"]) or 0.0
                                        for path in table_paths_run), 1)

        by_name = {entry["name"]: entry for entry in raw}
        tables, zeros = dac_tables(found, codes_run)
        steps = table_steps(tables)
        bracket = worst_bracket(found)
        if not delays:
            raise MeasureError("no latch output rose in the raw deck")
        clk_to_q_ps = float(np.median(delays)) * 1e12
        seeds = [by_name[name] for name in SEED_NAMES]
        raw_offsets = [entry[kind]["offset_mv"] for entry in seeds for kind in ("data", "aux")]
        print(f"# corner {corner}, schematic, seeds {', '.join(SEED_NAMES)}, one path each and "
              f"paired into lanes for training, summer inputs at the CTLE output common mode "
              f"{common * 1e3:.1f} mV with cal_en set", file=printout, flush=True)
        report("raw_offset_mv", abs(worst(raw_offsets)), "schematic, worst slicer before trim, summer included",
               stream=printout)
        report("data_dac_step_mv", steps["data"], f"schematic, DAC table at codes +-{DATA_STEP_CODE}",
               stream=printout)
        report("aux_dac_step_mv", steps["aux"], f"schematic, DAC table at codes +-{AUX_STEP_CODE}",
               stream=printout)
        report("clk_to_q_ps", clk_to_q_ps, "schematic, clock to qd, median", stream=printout)
        report("dac_table_codes", len(tables["aux"]), "schematic, codes searched on each slicer kind",
               stream=printout)
        report("dac_table_bracket_mv", bracket, "widest search bracket of the table", stream=printout)
        for kind, value in zeros.items():
            report(f"dac_zero_{kind}_mv", value, f"schematic, nominal {kind} slicer's threshold at code 0",
                   stream=printout)
        print(f"# DAC table shifts (mV, schematic, nominal paths): {table_line(tables)}", file=printout, flush=True)

        # RTL bring-up on the model of each lane of two seeds
        stage(f"training of {len(SEED_NAMES) // 2} lanes on the model")
        figures = model_figures(response, taps, phases, steps, noise_mv, clk_to_q_ps,
                                common, vdd, tables)
        (folder / "offset_figures.json").write_text(json.dumps(figures, indent=1))
        pairs = lanes()
        begin = time.monotonic()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            runs = [pool.submit(train_lane, figures, folder / f"train_{even}_{odd}", by_name[even], by_name[odd])
                    for even, odd in pairs]
            trained = [run.result() for run in runs]
        timing["training"] = round(time.monotonic() - begin, 1)
        codes = {}
        for (even, odd), result in zip(pairs, trained):
            for name, path in ((even, "e"), (odd, "o")):
                codes[name] = {"data": int(result["codes"][f"dac_d{path}"]),
                               "aux": int(result["codes"][f"dac_a{path}"])}
        trimmed = trim_codes(pairs, trained)

        # the same seeds again, at their retrim codes and at their trim codes
        stage("residual and trim decks")
        transfer = (np.asarray(transfer_path(gain)["levels_v"][1:-1]), summer[0]["summer_mv"])
        paths = residual_paths(seeds, codes, steps, transfer, gain, tables["aux"])
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            retrim_runs = deck_group(pool, "residual", paths)
            trim_runs = deck_group(pool, "trim", trim_paths(seeds, trimmed))
            residual, _ = collect("residual", *retrim_runs)
            trim, _ = collect("trim", *trim_runs)
        residual_mv, residual_seed, residual_slicer = worst_residual(residual, trim)
        level_errors = aux_residuals(residual, paths)
        aux_shift, aux_shift_seeds = seed_aux_to_data(residual, trim, codes, trimmed)
    except (spicelib.SimulationError, MeasureError, ValueError, KeyError, OSError) as error:
        report("seeds", len(SEED_NAMES), stream=printout)
        report("cpu_s", cpu_seconds() - started, "this process, its threads and ngspice and Icarus",
               stream=printout)
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)

    summary = {"corner": corner, "ctle_cm_v": common, "nominal_summer_gain": gain, "dac_steps_mv": steps,
               "dac_tables_mv": tables, "dac_zero_mv": zeros, "dac_table_bracket_mv": bracket,
               "dac_table_searches": found,
               "aux_to_data_mv_per_code": aux_shift, "clk_to_q_ps": clk_to_q_ps, "codes": codes,
               "trim_codes": trimmed, "raw": raw, "summer_transfer": summer, "residual": residual, "trim": trim,
               "aux_levels_mv": {p["name"]: p["level_mv"] for p in paths}, "aux_level_error_mv": level_errors,
               "seconds": timing}
    (folder / "offset_summary.json").write_text(json.dumps(summary, indent=1))

    trim_by_name = {entry["name"]: entry for entry in trim}
    for entry, after in zip(seeds, residual):
        name = entry["name"]
        print(f"# {name:8s} raw data {entry['data']['offset_mv']:+7.2f} aux {entry['aux']['offset_mv']:+7.2f}"
              f"  trim codes {trimmed[name]['data']:+4d} {trimmed[name]['aux']:+4d}"
              f"  trim residual data {trim_by_name[name]['data']['offset_mv']:+6.2f}"
              f" aux {trim_by_name[name]['aux']['offset_mv']:+6.2f}"
              f"  retrim codes {codes[name]['data']:+4d} {codes[name]['aux']:+4d}"
              f"  residual data {after['data']['offset_mv']:+6.2f}  level error {level_errors[name]:+6.2f}",
              file=printout)
    print("# seconds, ngspice analysis time of each group of slicer decks and wall time otherwise: "
          + ", ".join(f"{k} {v:g}" for k, v in timing.items()), file=printout)
    report("residual_offset_mv", abs(residual_mv),
           f"schematic, worst of the data slicers at their retrim codes and the auxiliary slicers at "
           f"their trim codes ({residual_seed} {residual_slicer}), limit {SPEC_MV:g} mV", stream=printout)
    report("aux_level_error_mv", abs(worst(level_errors.values())),
           "schematic, worst auxiliary slicer at its trained level against the model's level", stream=printout)
    if aux_shift is not None:
        report("aux_to_data_mv_per_code", aux_shift,
               f"schematic, mean over {aux_shift_seeds} seeds of the data threshold shift between the trim "
               f"and retrim decks over the auxiliary codes between them", stream=printout)
    report("seeds", len(SEED_NAMES), stream=printout)
    report("cpu_s", cpu_seconds() - started, "this process, its threads and ngspice and Icarus",
           stream=printout)


if __name__ == "__main__":
    main()
