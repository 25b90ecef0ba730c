# ============================================================================
# slicer.py  StrongARM threshold DAC behind the loaded summer
# ============================================================================
import argparse
import os
import sys

import numpy as np

from benches import spicelib
from benches.measure import crossings, MeasureError, read_wrdata, waveform
from benches.codes import sign_magnitude
from channel.description import UI_S

PERIOD = 2 * UI_S
FIRST_EDGE = 40e-12
CLOCK_EDGE = 15e-12
MAX_STEP = 1e-12
SAMPLE_AHEAD = 2e-12
CELLS = ["bias", "rx_term", "ctle", "summer", "strongarm", "sr_latch"]

# The CTLE drives each summer input through its 800 ohm load. One bias
# cell feeds every summer of a deck, as one feeds both summers of a lane.
CTLE_OHMS = 800
BIAS_LINES = ["iref vdd iref 20u", "xbias iref vbn vdd 0 bias", "cwvbn vbn 0 {1f * wire_scale}"]

# codes searched, and the spans whose slope is a DAC step
BIT_CODES = [1, 2, 4, 8, -1, -2, -4, -8]
GAP_CODES = [7, 15, 16]
GAPS = [(7, 8), (15, 16)]
SEARCH_CODES = [0, 40, -40, 127]
STEP_SPANS = {"trim": (-40, 40), "level": (40, 127)}
NEAR_RANGE = 8
# geometric middle of the 2.4 to 3.6 mV that the step must hold over the
# corners, against which the worse span is chosen
STEP_MIDDLE_MV = 2.94
MISMATCH_DVT = 0.012

# search: middle and half width of each window at the StrongARM input, in
# volts, wide enough for every corner's step
SEARCH_GUESS = {0: (0.0, 0.04), 40: (0.14, 0.08), -40: (-0.14, 0.08), 127: (0.35, 0.15)}
SEARCH_GUESS.update({code: (0.0035 * code, 0.025) for code in BIT_CODES + GAP_CODES})

# The search is a successive approximation inside one transient: after each
# decision the level moves against it by a step that shrinks by
# STEP_RATIO. A ratio above one half lets a wrong early decision be undone.
STEP_RATIO = 0.55
SEARCH_STEPS = 10
STEP_WINDOW = (50e-12, 85e-12)
STEP_RAMP = 5e-12
STEP_GAIN = 1e11

# Settling: code changes from the operating point at full supply, and a
# supply ramp for power-up, in decks of their own. Each runs to its limit
# plus the decisions that must hold after it.
RAMP = 100e-12
CHANGE_AT = 0.2e-9
CODE_LIMIT = 1.0e-9
POWERUP_LIMIT = 2.0e-9
CHANGE_EDGE = 20e-12
TRANSITIONS = [(-40, 40), (40, -40), (0, 127), (127, 0)]
POWERUP_CODE = 127
POWERUP_TOLERANCE = 1e-3
SETTLE_HELD = 3
CODE_STOP = CHANGE_AT + CODE_LIMIT + (SETTLE_HELD + 0.6) * PERIOD
POWERUP_STOP = RAMP + POWERUP_LIMIT + (SETTLE_HELD + 0.6) * PERIOD

# Kick: the auxiliary slicer at a level code, clocked ahead of the data
# slicer, against a copy whose auxiliary clock is held low. The levels
# (mV) alternate so that q toggles on every edge, and only
# the 150 mV cycles lie above the auxiliary threshold.
KICK_AUX_CODE = 20
KICK_LEAD = 8e-12
KICK_LEVELS_MV = (10.0, -10.0, 10.0, -10.0, 150.0, -150.0)
INPUT_EDGE = 10e-12


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def decisions(time, clock, outp, outn, vdd, read_after=0.45 * PERIOD, strict=True):
    """Clock edges and the StrongARM decision of each, read while the clock is high.

    outp falls when inp - inn lies above the threshold, which is decision 1.
    Near the threshold a decision can still be regenerating when it is read,
    so outside strict mode the lower output decides.
    """
    time, clock, outp, outn = waveform(time, clock, outp, outn)
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges + read_after <= time[-1]]
    if edges.size == 0:
        raise MeasureError("no clock edge with a decision to read")
    difference = np.interp(edges + read_after, time, outn - outp)
    if strict and np.any(np.abs(difference) < 0.5 * vdd):
        raise MeasureError("a decision was still unresolved when it was read")
    return edges, difference > 0


def settle_time(edges, decided, expected, start, held=SETTLE_HELD):
    """Time from start to the first edge after which every decision is the expected one.

    The input is held outside the threshold band, so a settled slicer gives
    the expected decision on every edge. A run that does not end on at
    least held expected decisions, in a repeating pattern or not, has not
    settled.
    """
    edges = np.asarray(edges, dtype=float)
    decided = np.asarray(decided)
    if edges.ndim != 1 or edges.shape != decided.shape or edges.size < 4:
        raise MeasureError("edges and decisions differ in length or are too few")
    if decided.dtype != bool or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("decisions must be booleans on increasing edges")
    after = np.nonzero(edges > start)[0]
    if after.size == 0:
        raise MeasureError("no decision after the change")
    wrong = after[decided[after] != expected]
    if wrong.size and wrong[-1] >= edges.size - held:
        raise MeasureError(f"the last {held} decisions are not all {int(expected)}: the slicer never settled")
    if wrong.size == 0:
        return float(edges[after[0]] - start)
    return float(edges[wrong[-1] + 1] - start)


def clk_to_q(time, clock, q, vdd, start):
    """Worse of the rising and falling clock-to-q delays after start, 50% to 50%."""
    time, clock, q = waveform(time, clock, q)
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > start]
    worst = {}
    for name, rising in (("rise", True), ("fall", False)):
        outputs = crossings(time, q, vdd / 2, rising=rising)
        delays = [out - edge for out in outputs for edge in edges[(edges < out) & (edges > out - PERIOD)]]
        if not delays:
            raise MeasureError(f"q never {name}s within a period of a clock edge")
        worst[name] = max(delays)
    return max(worst.values())


def step_sizes(count=SEARCH_STEPS, ratio=STEP_RATIO):
    """Steps of the search in half windows, each ratio times the one before.

    The steps add up to one half window as the count grows, so the search
    reaches both ends of its window from the middle.
    """
    if not 0.5 <= ratio < 1 or count < 1:
        raise MeasureError(f"a search needs a ratio in [0.5, 1) and a step, not {ratio}, {count}")
    return (1 - ratio) * ratio ** np.arange(count)


def search_bracket(levels, decided, late):
    """Highest level decided 0 and lowest decided 1 over the last trials, and their middle.

    Both decisions must occur among the last trials, or the threshold lies
    outside the search window.
    """
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decided)
    if levels.ndim != 1 or levels.shape != decided.shape or levels.size < late or late < 2:
        raise MeasureError("levels and decisions differ in length or are too few")
    if decided.dtype != bool or not np.all(np.isfinite(levels)):
        raise MeasureError("decisions must be booleans and levels finite")
    levels, decided = levels[-late:], decided[-late:]
    if decided.all() or not decided.any():
        raise MeasureError("the last trials all took one decision: the threshold lies outside the search")
    below = levels[~decided].max()
    above = levels[decided].min()
    return below, above, (below + above) / 2


def kick_figure(time, clock, kicked, reference, vdd, start):
    """Largest difference between two summer outputs at the data clock edges after start, in volts."""
    time, clock, kicked, reference = waveform(time, clock, kicked, reference)
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > start]
    if edges.size < 2:
        raise MeasureError("the kick needs two data edges or more")
    return float(np.max(np.abs(np.interp(edges, time, kicked - reference))))


def worst_step(steps, middle=STEP_MIDDLE_MV):
    """The step of the span that lies farthest from middle, as a ratio either way."""
    values = np.asarray(list(steps.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0) or middle <= 0:
        raise MeasureError(f"steps must be positive and finite, not {steps}")
    return float(values[np.argmax(np.abs(np.log(values / middle)))])


def step_figures(thresholds_mv, spans=STEP_SPANS):
    """DAC step of each span (threshold difference over code difference), with its spread."""
    steps = {}
    for name, (low, high) in spans.items():
        if low not in thresholds_mv or high not in thresholds_mv:
            raise MeasureError(f"no threshold for code {low} or {high}")
        if high == low:
            raise MeasureError(f"span {name} is empty")
        steps[name] = (thresholds_mv[high] - thresholds_mv[low]) / (high - low)
    if any(step <= 0 for step in steps.values()):
        raise MeasureError(f"the DAC is not monotonic: steps {steps}")
    return steps, min(steps.values()), max(steps.values())


def bit_weights(thresholds_mv, reach=NEAR_RANGE):
    """Threshold shift of each magnitude bit alone, for each sign, from code 0."""
    if 0 not in thresholds_mv:
        raise MeasureError("no threshold for code 0")
    weights = {}
    for sign in (1, -1):
        bit = 1
        while bit <= reach:
            code = sign * bit
            if code not in thresholds_mv or not np.isfinite(thresholds_mv[code]):
                raise MeasureError(f"no threshold for code {code}")
            weights[code] = thresholds_mv[code] - thresholds_mv[0]
            bit *= 2
    return weights


def near_thresholds(thresholds_mv, reach=NEAR_RANGE):
    """Threshold of every code within reach of 0, each the sum of its bit weights.

    Only code 0 and the single-bit codes are searched. The others are built
    from them, which holds as long as the bits act independently.
    """
    weights = bit_weights(thresholds_mv, reach)
    built = {}
    for code in range(-reach, reach + 1):
        sign = 1 if code >= 0 else -1
        built[code] = thresholds_mv[0] + sum(weights[sign * bit] for bit in weights
                                             if bit > 0 and abs(code) & bit)
    return built


def dnl_steps(thresholds_mv, step_mv, reach=NEAR_RANGE):
    """Worst |DNL| in steps over codes -reach..+reach."""
    if not np.isfinite(step_mv) or step_mv <= 0:
        raise MeasureError(f"the DNL needs a positive step, not {step_mv}")
    built = near_thresholds(thresholds_mv, reach)
    codes = sorted(built)
    return max(abs((built[high] - built[low]) / step_mv - 1) for low, high in zip(codes, codes[1:]))


def near_error_steps(thresholds_mv, step_mv, reach=NEAR_RANGE):
    """Worst distance of a single-bit code from code 0 plus the code times the step, in steps."""
    if not np.isfinite(step_mv) or step_mv <= 0:
        raise MeasureError(f"the error needs a positive step, not {step_mv}")
    weights = bit_weights(thresholds_mv, reach)
    return max(abs(weight - code * step_mv) / step_mv for code, weight in weights.items())


def gap_steps(thresholds_mv, step_mv, low, high):
    """Threshold distance from code low to code high over the step, in steps a code."""
    if not np.isfinite(step_mv) or step_mv <= 0:
        raise MeasureError(f"a gap needs a positive step, not {step_mv}")
    for code in (low, high):
        if code not in thresholds_mv or not np.isfinite(thresholds_mv[code]):
            raise MeasureError(f"no threshold for code {code}")
    return (thresholds_mv[high] - thresholds_mv[low]) / (step_mv * (high - low))


def worst_dnl_steps(thresholds_mv, step_mv, gaps=GAPS, reach=NEAR_RANGE):
    """Worst |DNL| in steps: the codes within reach of 0 and the measured gaps."""
    errors = [dnl_steps(thresholds_mv, step_mv, reach)]
    errors += [abs(gap_steps(thresholds_mv, step_mv, low, high) - 1) for low, high in gaps]
    return max(errors)


def mismatch_figures(shifted_mv, nominal_mv, dvt=MISMATCH_DVT):
    """Threshold shift for a dvt on the inp device, and that shift over dvt."""
    if not (np.isfinite(shifted_mv) and np.isfinite(nominal_mv)) or dvt == 0:
        raise MeasureError("mismatch needs two finite thresholds and a nonzero dvt")
    shift = shifted_mv - nominal_mv
    return shift, shift / (dvt * 1e3)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def code_bits(code):
    """Sign and magnitude bits, most significant first."""
    return sign_magnitude(code, 8)


def edge_time(index):
    """Nominal rising edge of the clock source, before the inverter pair."""
    return FIRST_EDGE + index * PERIOD


def clock_source(vdd, name="ck", lead=0.0):
    """6 GHz clock source, buffered at every slicer by an inverter pair of its own."""
    high = PERIOD / 2 - CLOCK_EDGE
    return [f"v{name} {name} 0 pulse(0 {vdd} {FIRST_EDGE - lead!r} {CLOCK_EDGE!r} {CLOCK_EDGE!r} "
            f"{high!r} {PERIOD!r})"]


def clock_buffer(source, clock):
    """Inverter pair from a clock source to one slicer, the same in every deck."""
    return [f"N{clock}1p {clock}m {source} vdd vdd pmos_slvt nfin=3 l=20n",
            f"N{clock}1n {clock}m {source} 0 0 nmos_slvt nfin=3 l=20n",
            f"N{clock}2p {clock} {clock}m vdd vdd pmos_slvt nfin=10 l=20n",
            f"N{clock}2n {clock} {clock}m 0 0 nmos_slvt nfin=10 l=20n",
            f"cw{clock} {clock} 0 {{1f * wire_scale}}"]


def static_code(code):
    """Code pins tied to vdd or ground, bit 7 first."""
    return " ".join("vdd" if bit else "0" for bit in code_bits(code))


def changing_code(tag, vdd, before, after, at):
    """Code pins on sources that step from one code to the other at a time."""
    nodes, lines = [], []
    for position, (old, new) in enumerate(zip(code_bits(before), code_bits(after))):
        node = f"d{tag}_{7 - position}"
        first, last = vdd * old, vdd * new
        nodes.append(node)
        lines.append(f"vd{tag}_{7 - position} {node} 0 pwl(0 {first} {at!r} {first} "
                     f"{at + CHANGE_EDGE!r} {last})")
    return " ".join(nodes), lines


def path_lines(tag, common, level, codes, clocks, dvtp=0.0):
    """Summer, both StrongARMs with their latches and the path's wires.

    The summer inputs sit at the CTLE output common mode behind the CTLE's
    load resistors. A series source in each summer output adds half of the
    differential level, so levels beyond the summer's own output range
    reach the slicers through the summer's impedance and at its common
    mode. codes and clocks give the pins of the slicer (s) and of its
    partner (a), the other slicer on the same summer in the lane.
    """
    t = tag
    zeros = " ".join(["0"] * 12)
    lines = [f"* path {t}", f"vcm{t} cm{t} 0 {common!r}",
             f"rcp{t} cm{t} cp{t} {{{CTLE_OHMS} * rscale}}", f"rcn{t} cm{t} cn{t} {{{CTLE_OHMS} * rscale}}",
             f"cwcp{t} cp{t} 0 {{1f * wire_scale}}", f"cwcn{t} cn{t} 0 {{1f * wire_scale}}",
             f"xsum{t} cp{t} cn{t} vdd 0 vdd 0 {zeros} sump{t} sumn{t} vbn vdd 0 summer",
             f"cwsp{t} sump{t} 0 {{1f * wire_scale}}", f"cwsn{t} sumn{t} 0 {{1f * wire_scale}}"]
    if isinstance(level, str):
        lines += [f"blp{t} inp{t} sump{t} v = {level} / 2", f"bln{t} inn{t} sumn{t} v = -{level} / 2"]
    else:
        lines += [f"vlp{t} inp{t} sump{t} {level_side(level, 1)}",
                  f"vln{t} inn{t} sumn{t} {level_side(level, -1)}"]
    for kind, code, source in zip("sa", codes, clocks):
        k = f"{kind}{t}"
        extra = f" dvtp={dvtp!r}" if kind == "s" and dvtp else ""
        clock = "0"
        if source != "0":
            clock = f"clk{k}"
            lines += clock_buffer(source, clock)
        lines += [f"xsa{k} inp{t} inn{t} {clock} op{k} on{k} {code} vbn vdd 0 strongarm{extra}",
                  f"cwop{k} op{k} 0 {{1f * wire_scale}}", f"cwon{k} on{k} 0 {{1f * wire_scale}}",
                  f"xla{k} op{k} on{k} q{k} qb{k} qd{k} qdb{k} vdd 0 sr_latch",
                  f"cq{k} q{k} 0 {{0.6f + 1f * wire_scale}}", f"cqb{k} qb{k} 0 {{0.6f + 1f * wire_scale}}",
                  f"cqd{k} qd{k} 0 {{2f + 1f * wire_scale}}", f"cqdb{k} qdb{k} 0 {{2f + 1f * wire_scale}}"]
    return lines


def level_side(level, sign):
    """One side's series source: a DC level, or (time, level) points as a PWL."""
    if isinstance(level, (int, float)):
        return repr(sign * level / 2)
    return "pwl(" + " ".join(f"{t!r} {sign * v / 2!r}" for t, v in level) + ")"


def level_points(levels, first_change):
    """One level a cycle, each change half a period before an edge."""
    points = [(0.0, float(levels[0]))]
    for index in range(1, len(levels)):
        change = first_change + (index - 1) * PERIOD
        points += [(change, float(levels[index - 1])), (change + INPUT_EDGE, float(levels[index]))]
    return points


def common_mode_deck(vdd):
    """CTLE output common mode with cal_en set, and the loaded summer's output common mode."""
    lines = ["* slicer  CTLE and summer output common mode with cal_en set",
             ".include header.spice", ".include cells.spice",
             f"vdd vdd 0 {vdd}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias",
             f"vcal cal_en 0 {vdd}",
             "xterm padp padn tp tn cal_en vbn vdd 0 rx_term",
             "xctle tp tn cp cn 0 0 0 0 vbn vdd 0 ctle",
             "xsum cp cn vdd 0 vdd 0 " + " ".join(["0"] * 12) + " sump sumn vbn vdd 0 summer"]
    lines += [f"xsa{kind} sump sumn 0 op{kind} on{kind} {static_code(0)} vbn vdd 0 strongarm" for kind in "sa"]
    lines += [".options rshunt=1e10", ".control", "op",
              "let ctle_cm = (v(cp) + v(cn)) / 2", "print ctle_cm",
              "let summer_cm = (v(sump) + v(sumn)) / 2", "print summer_cm",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_pwl(count=SEARCH_STEPS):
    """Rate of the search steps, one trapezoid after each of edges 1 to count, read while the clock is high."""
    width = STEP_WINDOW[1] - STEP_WINDOW[0]
    points = [(0.0, 0.0)]
    for index, size in enumerate(step_sizes(count), start=1):
        height = float(size / (STEP_GAIN * (width - STEP_RAMP)))
        begin = edge_time(index) + STEP_WINDOW[0]
        points += [(begin, 0.0), (begin + STEP_RAMP, height),
                   (begin + width - STEP_RAMP, height), (begin + width, 0.0)]
    return "pwl(" + " ".join(f"{t!r} {v!r}" for t, v in points) + ")"


def search_deck(vdd, common, searches):
    """One successive approximation for every slicer, each on a summer of its own.

    searches holds (code, dvtp, guess, half), the middle and half width of
    the window of levels, in volts.
    """
    stop = edge_time(SEARCH_STEPS + 1) + 0.7 * PERIOD
    lines = ["* slicer threshold search  successive approximation behind the summer",
             ".include header.spice", ".include cells.spice", f"vdd vdd 0 {vdd}",
             *BIAS_LINES, f"vsteps steps 0 {step_pwl()}"]
    lines += clock_source(vdd)
    vectors = ["v(clks0)"]
    for index, (code, dvtp, guess, half) in enumerate(searches):
        t = str(index)
        # acc holds the sum of the steps so far, in half windows
        lines += [f"cacc{t} acc{t} 0 1f",
                  f"bacc{t} 0 acc{t} i = -{STEP_GAIN * 1e-15!r} * v(steps) * tanh(50 * (v(ons{t}) - v(ops{t})))",
                  f"btrk{t} trk{t} 0 v = {guess!r} + {half!r} * v(acc{t})"]
        lines += path_lines(t, common, f"v(trk{t})", (static_code(code), static_code(0)), ("ck", "0"), dvtp)
        vectors += [f"v(inp{t},inn{t})", f"v(ops{t})", f"v(ons{t})"]
    # 10 Gohm on every node gives the latches an operating point at -40 C
    lines += [".options rshunt=1e10"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {MAX_STEP!r} {stop!r} 0 {MAX_STEP!r}", f"wrdata search.txt {' '.join(vectors)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(vdd, common, cases, powerup=False):
    """Code changes from the operating point, or a supply ramp from 0 V, each level held near its final threshold.

    cases holds (before, after, level). A power-up deck holds its codes.
    """
    stop = POWERUP_STOP if powerup else CODE_STOP
    supply = f"pwl(0 0 {RAMP!r} {vdd})" if powerup else f"{vdd}"
    lines = ["* slicer settling  " + ("power-up" if powerup else "code changes") + " behind the summer",
             ".include header.spice", ".include cells.spice",
             f"vdd vdd 0 {supply}", *BIAS_LINES, ".options abstol=1e-10 rshunt=1e10"]
    lines += clock_source(vdd)
    vectors = ["v(clks0)"]
    for index, (before, after, level) in enumerate(cases):
        t = str(index)
        codes, code_lines = changing_code(t, vdd, before, after, CHANGE_AT)
        lines += code_lines
        lines += path_lines(t, common, float(level), (codes, static_code(0)), ("ck", "0"))
        vectors += [f"v(ops{t})", f"v(ons{t})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {MAX_STEP!r} {stop!r} 0 {MAX_STEP!r}",
              f"wrdata {'powerup' if powerup else 'settle'}.txt {' '.join(vectors)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_run(folder, vdd, common, cases, expected, powerup):
    """Settling time of every case, in seconds, and a line for each case that never settled."""
    name = "powerup" if powerup else "settle"
    spicelib.run(settle_deck(vdd, common, cases, powerup), folder, name=name)
    data = read_wrdata(folder / f"{name}.txt")
    stop = POWERUP_STOP if powerup else CODE_STOP
    if data[-1, 0] < stop - 1e-12:
        raise MeasureError(f"the {name} transient ended early")
    time, clock = data[:, 0], data[:, 1]
    start = RAMP if powerup else CHANGE_AT
    keep = time > (RAMP + PERIOD if powerup else 0.0)
    times, unsettled = [], []
    for index, (before, after, _) in enumerate(cases):
        edges, decided = decisions(time[keep], clock[keep], data[keep, 2 + 2 * index],
                                   data[keep, 3 + 2 * index], vdd, strict=False)
        pattern = "".join("1" if d else "0" for d in decided[edges > start])
        try:
            times.append(settle_time(edges, decided, expected[index], start))
        except MeasureError as error:
            # never settled within the run: the figure is the run itself
            times.append(float(edges[-1] - start + PERIOD))
            unsettled.append(f"{before} to {after}, expected {int(expected[index])}: {pattern} ({error})")
    return times, unsettled


def kick_deck(vdd, common, levels=KICK_LEVELS_MV):
    """Data slicer at code 0 with the auxiliary slicer clocked ahead, and a copy with it held."""
    stop = edge_time(len(levels)) + 0.1 * PERIOD
    points = level_points([level * 1e-3 for level in levels], edge_time(1) - PERIOD / 2)
    lines = ["* slicer kick  auxiliary slicer ahead of the data slicer on one summer",
             ".include header.spice", ".include cells.spice", f"vdd vdd 0 {vdd}", *BIAS_LINES]
    lines += clock_source(vdd) + clock_source(vdd, "cka", KICK_LEAD)
    for tag, aux_clock in (("k", "cka"), ("r", "0")):
        lines += path_lines(tag, common, points, (static_code(0), static_code(KICK_AUX_CODE)), ("ck", aux_clock))
    lines += [".options rshunt=1e10"]
    vectors = ["v(clksr)", "v(inpk,innk)", "v(inpr,innr)", "v(qsr)", "v(opak)", "v(onak)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {MAX_STEP!r} {stop!r} 0 {MAX_STEP!r}", f"wrdata kick.txt {' '.join(vectors)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def common_mode(folder, vdd):
    """CTLE output common mode and the loaded summer's output common mode, in volts."""
    values = spicelib.measures(spicelib.run(common_mode_deck(vdd), folder, name="common_mode"))
    if "ctle_cm" not in values or "summer_cm" not in values:
        raise spicelib.SimulationError("the common-mode deck printed no common mode")
    return values["ctle_cm"], values["summer_cm"]


def search(folder, vdd, common, instances):
    """Bracket and threshold of every instance at the StrongARM input, in volts."""
    searches = [(code, dvtp, *SEARCH_GUESS[code]) for code, dvtp in instances]
    spicelib.run(search_deck(vdd, common, searches), folder, name="search")
    data = read_wrdata(folder / "search.txt")
    time, clock = data[:, 0], data[:, 1]
    found = []
    for index in range(len(instances)):
        level, outp, outn = (data[:, 2 + 3 * index + k] for k in range(3))
        edges, decided = decisions(time, clock, outp, outn, vdd, strict=False)
        if edges.size < SEARCH_STEPS + 2:
            raise MeasureError("the search ended before its last trial")
        trials = slice(1, SEARCH_STEPS + 2)
        levels = np.interp(edges[trials] - SAMPLE_AHEAD, time, level)
        # the first trial follows the operating point, so only the later ones bracket
        found.append(search_bracket(levels, decided[trials], late=levels.size - 1))
    return found


def run_kick(folder, vdd, common):
    """Kick at the data instant in volts, and the clock-to-q delay of the data latch."""
    spicelib.run(kick_deck(vdd, common), folder, name="kick")
    data = read_wrdata(folder / "kick.txt")
    time, clock = data[:, 0], data[:, 1]
    start = edge_time(1)
    kick = kick_figure(time, clock, data[:, 2], data[:, 3], vdd, start)
    delay = clk_to_q(time, clock, data[:, 4], vdd, start)
    _, aux = decisions(time, clock, data[:, 5], data[:, 6], vdd, strict=False)
    if aux.all() or not aux.any():
        raise MeasureError("the auxiliary slicer of the kick deck took only one decision")
    return kick, delay


def stage(text):
    print(f"slicer: {text}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description="StrongARM threshold DAC behind the loaded summer at one corner.")
    parser.add_argument("--corner", default=spicelib.current_corner())
    parser.add_argument("--wire-scale", type=float, default=spicelib.current_wire_scale())
    parser.add_argument("--folder", help="run folder, build/work/slicer/CORNER by default")
    args = parser.parse_args()
    if args.corner not in spicelib.corners():
        sys.exit(f"slicer: unknown corner {args.corner}")

    if args.folder:
        folder = spicelib.prepare_folder(args.folder)
        header_text = spicelib.header(args.corner, args.wire_scale)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = spicelib.run_folder("slicer")
        header_text = spicelib.header(args.corner)
    else:
        folder = spicelib.prepare_folder(spicelib.ROOT / "build" / "work" / "slicer" / args.corner)
        header_text = spicelib.header(args.corner, args.wire_scale)
    cells_text = spicelib.cells_text(CELLS)
    if os.environ.get("SIGNOFF_NETLIST"):
        defined = spicelib.netlist_subckts(os.environ["SIGNOFF_NETLIST"])
        missing = [cell for cell in CELLS if cell not in defined]
        if missing:
            raise spicelib.SimulationError(f"the netlist handed over lacks {missing}")
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    vdd = spicelib.corners()[args.corner]["vdd"]
    begin = sum(os.times()[:4])

    # common mode
    stage("operating point of the loaded summer")
    common, summer_cm = common_mode(folder, vdd)

    # static thresholds
    codes = SEARCH_CODES + BIT_CODES + GAP_CODES
    stage(f"threshold search, {len(codes) + 1} slicers")
    instances = [(code, 0.0) for code in codes] + [(0, MISMATCH_DVT)]
    found = search(folder, vdd, common, instances)
    threshold = {code: found[index][2] * 1e3 for index, code in enumerate(codes)}
    shift, ratio = mismatch_figures(found[-1][2] * 1e3, threshold[0])
    with open(folder / "thresholds.txt", "w") as handle:
        handle.write("code dvtp below_mv above_mv threshold_mv\n")
        for (code, dvtp), (below, above, middle) in zip(instances, found):
            handle.write(f"{code:5} {dvtp:6.3f} {below * 1e3:9.3f} {above * 1e3:9.3f} {middle * 1e3:9.3f}\n")
    steps, step_min, step_max = step_figures(threshold)
    dnl = worst_dnl_steps(threshold, steps["trim"])
    near_error = near_error_steps(threshold, steps["trim"])
    gaps = {(low, high): gap_steps(threshold, steps["trim"], low, high) for low, high in GAPS}
    bracket = max(abs(above - below) for below, above, _ in found) * 1e3

    # Settling: each target code gets one level above its final threshold
    # (steady decision 1) and one below (steady decision 0), the tolerance
    # plus half the search bracket away.
    entries = dict(zip(codes, found))

    def band(code, tolerance):
        below, above, middle = entries[code]
        margin = tolerance + abs(above - below) / 2
        return middle + margin, middle - margin

    half_step = steps["trim"] / 2 * 1e-3
    cases, expected = [], []
    for before, after in TRANSITIONS:
        above, below = band(after, half_step)
        cases += [(before, after, above), (before, after, below)]
        expected += [True, False]
    stage("code changes")
    code_settle, unsettled = settle_run(folder, vdd, common, cases, expected, powerup=False)
    above, below = band(POWERUP_CODE, POWERUP_TOLERANCE)
    cases = [(POWERUP_CODE, POWERUP_CODE, above), (POWERUP_CODE, POWERUP_CODE, below)]
    stage("power-up")
    powerup_settle, late = settle_run(folder, vdd, common, cases, [True, False], powerup=True)
    unsettled += late

    # kick and clock-to-q
    stage("kick and clock to output")
    kick, delay = run_kick(folder, vdd, common)
    cpu = sum(os.times()[:4]) - begin

    print(f"# corner {args.corner}, schematic, behind the loaded summer, summer inputs at "
          f"{common:.4f} V, summer output common mode {summer_cm:.4f} V")
    for line in unsettled:
        print(f"# not settled by the end of the run, figure is the run length: {line}")
    print(f"ctle_cm_v = {common:.4f}")
    print(f"summer_cm_v = {summer_cm:.4f}")
    print(f"dac_step_mv = {worst_step(steps):.4g}")
    print(f"dac_step_min_mv = {step_min:.4g}")
    print(f"dac_step_max_mv = {step_max:.4g}")
    for name, value in steps.items():
        print(f"dac_step_{name}_mv = {value:.4g}")
    print(f"full_scale_mv = {threshold[127]:.4g}")
    print(f"offset_mv = {threshold[0]:.4g}")
    for code in codes:
        print(f"threshold_{'n' if code < 0 else 'p'}{abs(code)}_mv = {threshold[code]:.4g}")
    print(f"dac_dnl_steps = {dnl:.3f}")
    print(f"dac_near_error_steps = {near_error:.3f}")
    for (low, high), value in gaps.items():
        print(f"dac_gap_{low}_{high}_steps = {value:.3f}")
    print(f"search_bracket_mv = {bracket:.3g}")
    print(f"mismatch_shift_mv = {shift:.4g}")
    print(f"mismatch_ratio = {ratio:.4g}")
    print(f"code_settle_ns = {max(code_settle) * 1e9:.4g}")
    print(f"powerup_settle_ns = {max(powerup_settle) * 1e9:.4g}")
    print(f"kick_mv = {kick * 1e3:.4g}")
    print(f"clk_to_q_ps = {delay * 1e12:.4g}")
    print(f"slicer_cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"slicer: {error}")
