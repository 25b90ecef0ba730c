# ============================================================================
# kickback.py  auxiliary slicer kick over auxiliary and interpolator codes
# ============================================================================
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import spicelib
from benches.blocks import BENCH_CLOCK_MIDDLE, bench_clocks, pi_phases, supplies
from benches.codes import sign_magnitude
from benches.measure import crossings, MeasureError, read_wrdata, waveform
from benches.slicer import common_mode
from channel.description import UI_S

PERIOD = 2 * UI_S
CODES = 64
CELLS = ["bias", "rx_term", "ctle", "summer", "strongarm", "sr_latch", "clkbuf", "pi"]
CTLE_OHMS = 800
MAX_STEP = 1e-12

# clock pin of one StrongARM at tt (slicer notes, clk_load_ff)
SLICER_CLOCK = "3.05f"

# Schedule: the supply ramps up from 0 V, because at ss_cold neither gmin
# nor source stepping finds the deck's operating point at full supply. The
# bias start-up, the DAC bias and the interpolator settle over
# SETTLE_EDGES data edges at the first code, then each code holds
# HOLD_PERIODS data edges, all of them read. The first edge of a window can
# follow an auxiliary edge of the previous code, one 2.6 ps step earlier,
# so the interpolator code of a worst kick is known to within one code.
CLOCK_DELAY = 20e-12
SETTLE_EDGES = 12
HOLD_PERIODS = 2
SOURCE_EDGE = 10e-12

# Auxiliary codes, each on a path of its own beside one reference path:
# the data threshold, a trained level and both ends of the scan. Training
# lands the level at codes 13 to 22 at tt on the trim pair, and the kick
# moved by at most 3 mV between codes 0, +10, +55, -127 and +127, so one
# level code stands for the trained levels of every corner and keeps a
# corner's run within its CPU budget.
DATA_CODE = 0
AUX_CODES = (0, 25, -127, 127)

# Codes whose thresholds lie inside the summer's reach at every corner.
# Each of their code windows must hold both auxiliary decisions.
BOTH_WAYS = (0, 25)

# Levels at the summer input, alternating every period. The low level puts
# the summer output about 20 mV below the data threshold, and still 10 mV
# below a quarter period after a step from the high level. The high level
# is the largest that the CTLE could hand over, one summer gate at the
# supply, which takes the summer output close to its limit.
LOW_LEVEL = -40e-3

# The level steps once a period, at whichever UI boundary lies farther from
# the auxiliary clock edge, so a quarter period or more from
# both clock edges, and the interpolator code changes on the step before
# each window. The run is refused if a measured edge comes closer than
# CLEARANCE to a step.
CLEARANCE = 25e-12

# two decks side by side, one ngspice each
DECKS = 2

# Sampling instant: the data clock's 50% crossing. The window read for the
# worst runs from there until the reference data StrongARM's faster output
# has fallen by INTEGRATION_DROP of the supply, which ends its integration.
INTEGRATION_DROP = 0.1


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def rising_edges(time, clock, vdd):
    """Rising 50% crossings of a clock."""
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply must be positive, not {vdd}")
    time, clock = waveform(time, clock)
    return crossings(time, clock, vdd / 2, rising=True)


def integration_ends(time, edges, outp, outn, vdd, drop=INTEGRATION_DROP):
    """First time after each edge at which the lower StrongARM output lies drop * vdd below the supply."""
    time, outp, outn = waveform(time, outp, outn)
    lower = np.minimum(outp, outn)
    ends = []
    for edge in np.asarray(edges, dtype=float):
        after = np.nonzero((time >= edge) & (lower <= vdd * (1 - drop)))[0]
        if after.size == 0 or time[after[0]] > edge + PERIOD / 2:
            raise MeasureError(f"the StrongARM clocked at {edge * 1e12:.1f} ps never began to decide")
        index = after[0]
        if index == 0 or time[index] == edge:
            ends.append(float(time[index]))
            continue
        # interpolate the crossing inside the step
        t0, t1, v0, v1 = time[index - 1], time[index], lower[index - 1], lower[index]
        ends.append(float(t0 + (vdd * (1 - drop) - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1))
    return np.array(ends)


def kick_at_edges(time, kicked, reference, edges, ends=None):
    """Largest |kicked - reference| at each edge, or over each edge's window up to its end."""
    time, kicked, reference = waveform(time, kicked, reference)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise MeasureError("no sampling edge to read the kick at")
    if np.any(edges < time[0]) or np.any(edges > time[-1]):
        raise MeasureError("a sampling edge lies outside the waveform")
    difference = kicked - reference
    at_edge = np.abs(np.interp(edges, time, difference))
    if ends is None:
        return at_edge
    ends = np.asarray(ends, dtype=float)
    if ends.shape != edges.shape or np.any(ends < edges) or np.any(ends > time[-1]):
        raise MeasureError("each window must end after its edge and inside the waveform")
    worst = []
    for edge, end, first in zip(edges, ends, at_edge):
        inside = (time > edge) & (time < end)
        last = abs(float(np.interp(end, time, difference)))
        worst.append(max(first, last, float(np.max(np.abs(difference[inside]), initial=0.0))))
    return np.array(worst)


def code_windows(codes, starts, hold_periods, edges, skip=1):
    """Data edges read in each code window, by code: every edge but the first skip ones."""
    edges = np.asarray(edges, dtype=float)
    if len(codes) != len(starts) or len(codes) == 0:
        raise MeasureError("codes and window starts differ in length or are empty")
    read = {}
    for code, start in zip(codes, starts):
        inside = edges[(edges >= start) & (edges < start + hold_periods * PERIOD)]
        if inside.size != hold_periods:
            raise MeasureError(f"code {code} holds {inside.size} data edges, not {hold_periods}")
        read[code] = inside[skip:]
    return read


def worst_kick(kicks):
    """Largest kick and its code from {code: kick}, with ties taken at the lower code."""
    if not kicks:
        raise MeasureError("no code has a kick")
    values = {code: float(value) for code, value in kicks.items()}
    if not all(np.isfinite(v) and v >= 0 for v in values.values()):
        raise MeasureError(f"a kick is negative or not finite: {values}")
    code = min(values, key=lambda c: (-values[c], c))
    return values[code], code


def worst_case(kicks):
    """Largest kick with its auxiliary and interpolator codes from {aux: {pi: kick}}.

    Ties are taken at the lower auxiliary code, then at the lower
    interpolator code.
    """
    if not kicks or any(not by_pi for by_pi in kicks.values()):
        raise MeasureError("an auxiliary code has no kick")
    cases = {}
    for aux, by_pi in kicks.items():
        for pi, value in by_pi.items():
            cases[(aux, pi)] = float(value)
    if not all(np.isfinite(v) and v >= 0 for v in cases.values()):
        raise MeasureError(f"a kick is negative or not finite: {cases}")
    aux, pi = min(cases, key=lambda case: (-cases[case], case))
    return cases[(aux, pi)], aux, pi


def one_way_windows(decided):
    """Interpolator codes whose window saw one auxiliary decision only, from {pi: decisions}."""
    if not decided:
        raise MeasureError("no code window to check")
    one_way = []
    for pi, values in decided.items():
        values = np.asarray(values)
        if values.ndim != 1 or values.size < 2 or values.dtype != bool:
            raise MeasureError(f"code {pi} needs two boolean decisions or more")
        if values.all() or not values.any():
            one_way.append(pi)
    return sorted(one_way)


def collect(rows, aux_codes):
    """Worst kick over the integration and at the edge, and the auxiliary decisions, by auxiliary and pi code.

    rows hold (aux, pi, edge, end, kick at the edge, kick over the
    integration, auxiliary decision), one for each data edge read.
    """
    kicks = {aux: {} for aux in aux_codes}
    edge_kicks = {aux: {} for aux in aux_codes}
    decided = {aux: {} for aux in aux_codes}
    for aux, pi, _, _, first, worst, one in rows:
        if aux not in kicks:
            raise MeasureError(f"a row names auxiliary code {aux}, which was not run")
        kicks[aux][pi] = max(kicks[aux].get(pi, 0.0), worst)
        edge_kicks[aux][pi] = max(edge_kicks[aux].get(pi, 0.0), first)
        decided[aux].setdefault(pi, []).append(one)
    return kicks, edge_kicks, decided


def check_clearance(edges, aux_edges, steps, clearance=CLEARANCE):
    """Every data edge read, and the auxiliary edge that acts on it, must lie clear of every level step."""
    steps = np.asarray(steps, dtype=float)
    edges = np.asarray(edges, dtype=float)
    aux_edges = np.asarray(aux_edges, dtype=float)
    if steps.size == 0:
        raise MeasureError("the level never steps")
    if edges.shape != aux_edges.shape:
        raise MeasureError("every data edge needs its auxiliary edge")
    for name, times in (("data", edges), ("auxiliary", aux_edges)):
        for time in times:
            gap = np.min(np.abs(steps - time))
            if gap < clearance:
                raise MeasureError(f"a level step lies {gap * 1e12:.1f} ps from the {name} edge at "
                                   f"{time * 1e12:.1f} ps")


def decision_split(kicks, decisions):
    """Worst kick among the edges whose preceding auxiliary decision was 1, and among those with 0."""
    kicks = np.asarray(kicks, dtype=float)
    decisions = np.asarray(decisions)
    if kicks.shape != decisions.shape or kicks.size == 0 or decisions.dtype != bool:
        raise MeasureError("kicks and auxiliary decisions differ in length or are not booleans")
    if decisions.all() or not decisions.any():
        raise MeasureError("the auxiliary slicer took only one decision before the data edges read")
    return float(kicks[decisions].max()), float(kicks[~decisions].max())


def decisions_at(time, edges, outp, outn, read_after=0.3 * PERIOD):
    """StrongARM decision of each clock edge, read read_after past it.

    outp falls on decision 1. Where a slicer samples an input step it can
    still be regenerating when read, so the lower output decides.
    """
    time, outp, outn = waveform(time, outp, outn)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or np.any(edges + read_after > time[-1]) or np.any(edges < time[0]):
        raise MeasureError("a decision to read lies outside the waveform")
    return np.interp(edges + read_after, time, outn - outp) > 0


def latest_before(times, aux_edges):
    """The auxiliary edge latest before each time."""
    aux_edges = np.asarray(aux_edges, dtype=float)
    latest = []
    for time in np.asarray(times, dtype=float):
        earlier = aux_edges[aux_edges < time]
        if earlier.size == 0:
            raise MeasureError(f"no auxiliary edge before {time * 1e12:.1f} ps")
        latest.append(earlier[-1])
    return np.array(latest)


def acting_edges(ends, aux_edges):
    """Auxiliary edges that act on the data edges of one window, from their integration ends.

    The first is the latest before the first end, and each further one
    follows the one before, so the edges of a window take consecutive
    auxiliary edges. ck wanders by a few ps from period to period, so where
    it lies near the end of the integration, or crosses ci within the
    window, the latest edge before each end could take one edge twice.
    """
    ends = np.asarray(ends, dtype=float)
    aux_edges = np.asarray(aux_edges, dtype=float)
    if ends.ndim != 1 or ends.size == 0:
        raise MeasureError("no data edge to pair with an auxiliary edge")
    first = np.searchsorted(aux_edges, latest_before(ends[:1], aux_edges)[0])
    acting = aux_edges[first:first + ends.size]
    if acting.size != ends.size or np.any(acting > ends[-1] + PERIOD / 2):
        raise MeasureError(f"the auxiliary clock has no edge for every data edge after {ends[0] * 1e12:.1f} ps")
    return acting


def check_data_decisions(time, edges, outp, outn, level):
    """The reference data slicer must decide the sign of its input at every edge read."""
    time, level = waveform(time, level)
    expected = np.interp(edges, time, level) > 0
    wrong = np.nonzero(decisions_at(time, edges, outp, outn) != expected)[0]
    if wrong.size:
        raise MeasureError(f"the data slicer decided against its input at {wrong.size} edges, "
                           f"first at {edges[wrong[0]] * 1e12:.1f} ps")


def check_same_decisions(time, edges, outp, outn, reference_outp, reference_outn, name):
    """A path's data slicer must decide as the reference path's does at every edge read."""
    differ = np.nonzero(decisions_at(time, edges, outp, outn)
                        != decisions_at(time, edges, reference_outp, reference_outn))[0]
    if differ.size:
        raise MeasureError(f"the data slicer of path {name} decided unlike the reference at {differ.size} edges, "
                           f"first at {np.asarray(edges)[differ[0]] * 1e12:.1f} ps")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def code_phase(code, phase):
    """ck after ci for an interpolator code, from the phase of code 0 and 64 equal steps a period."""
    return (phase + code * PERIOD / CODES) % PERIOD


def step_offset(phase):
    """Time from a data edge to the UI boundary after it that lies farther from ck, phase after ci."""
    return 3 * PERIOD / 4 if phase % PERIOD < PERIOD / 2 else PERIOD / 4


def plan(codes, phase, first_edge, settle_edges=SETTLE_EDGES, hold=HOLD_PERIODS):
    """Window starts, level steps and stop time, from the first data edge and ck's phase at code 0.

    The step after each data edge is placed for the code of the next data
    edge, and a window starts on the step before its first edge, where its
    code takes over. Starts and steps are the same numbers, so that the
    code and level breakpoints coincide exactly.
    """
    if len(codes) == 0 or settle_edges < 1 or hold < 1:
        raise MeasureError("a plan needs codes, a settling edge and a held edge")
    edge_codes = [codes[0]] * settle_edges + [code for code in codes for _ in range(hold)]
    first = first_edge % PERIOD
    steps = [first + index * PERIOD + step_offset(code_phase(code, phase))
             for index, code in enumerate(edge_codes[1:])]
    starts = [steps[settle_edges - 1 + index * hold] for index in range(len(codes))]
    stop = first + (len(edge_codes) - 1) * PERIOD + 0.75 * PERIOD
    return starts, steps, stop


def code_lines(codes, starts, vdd):
    """pi_code pins on sources that step at each window start."""
    lines = []
    for bit in range(6):
        points = [(0.0, float((codes[0] >> bit) & 1))]
        for previous, code, start in zip(codes, codes[1:], starts[1:]):
            old, new = (previous >> bit) & 1, (code >> bit) & 1
            if old != new:
                points += [(start - SOURCE_EDGE / 2, float(old)), (start + SOURCE_EDGE / 2, float(new))]
        text = " ".join(f"{t!r} {v * vdd!r}" for t, v in points)
        lines.append(f"vpi{bit} pi{bit} 0 pwl({text})")
    return lines


def level_lines(steps, common, high, low):
    """Summer input behind the CTLE's resistors: the high level first, then the other at every step."""
    levels = (high, low)
    points = [(0.0, high)]
    for index, middle in enumerate(steps):
        old, new = levels[index % 2], levels[(index + 1) % 2]
        points += [(middle - SOURCE_EDGE / 2, old), (middle + SOURCE_EDGE / 2, new)]
    plus = " ".join(f"{t!r} {common + v / 2!r}" for t, v in points)
    minus = " ".join(f"{t!r} {common - v / 2!r}" for t, v in points)
    return [f"vlevp levp 0 pwl({plus})", f"vlevn levn 0 pwl({minus})"]


def static_code(code):
    return " ".join("vdd" if bit else "0" for bit in sign_magnitude(code, 8))


def path_tag(code):
    """Node tag of an auxiliary code's path: p10, n127."""
    return f"{'n' if code < 0 else 'p'}{abs(code)}"


def path_lines(tag, aux_code, aux_clock):
    """Summer loaded by both StrongARMs and their latches, as one lane path.

    The summer inputs hang on the shared level sources behind the CTLE's
    resistors. The data slicer is clocked by cid and the auxiliary slicer by
    aux_clock, 0 in the reference path. Each path has a bias cell of its
    own, because the StrongARM's trim DAC and the summer draw on vbn, and
    no path's activity may reach the reference path through it.
    """
    t = tag
    zeros = " ".join(["0"] * 12)
    lines = [f"* path {t}", f"iref{t} vdd iref{t} 20u", f"xbias{t} iref{t} vbn{t} vdd 0 bias",
             f"cwvbn{t} vbn{t} 0 {{1f * wire_scale}}",
             f"rcp{t} levp cp{t} {{{CTLE_OHMS} * rscale}}", f"rcn{t} levn cn{t} {{{CTLE_OHMS} * rscale}}",
             f"cwcp{t} cp{t} 0 {{1f * wire_scale}}", f"cwcn{t} cn{t} 0 {{1f * wire_scale}}",
             f"xsum{t} cp{t} cn{t} vdd 0 vdd 0 {zeros} sump{t} sumn{t} vbn{t} vdd 0 summer",
             f"cwsp{t} sump{t} 0 {{1f * wire_scale}}", f"cwsn{t} sumn{t} 0 {{1f * wire_scale}}"]
    for kind, code, clock in (("d", DATA_CODE, "cid"), ("a", aux_code, aux_clock)):
        k = f"{kind}{t}"
        lines += [f"xsa{k} sump{t} sumn{t} {clock} op{k} on{k} {static_code(code)} vbn{t} vdd 0 strongarm",
                  f"cwop{k} op{k} 0 {{1f * wire_scale}}", f"cwon{k} on{k} 0 {{1f * wire_scale}}",
                  f"xla{k} op{k} on{k} q{k} qb{k} qd{k} qdb{k} vdd 0 sr_latch",
                  f"cq{k} q{k} 0 {{0.6f + 1f * wire_scale}}", f"cqb{k} qb{k} 0 {{0.6f + 1f * wire_scale}}",
                  f"cqd{k} qd{k} 0 {{2f + 1f * wire_scale}}", f"cqdb{k} qdb{k} 0 {{2f + 1f * wire_scale}}"]
    return lines


def vectors(aux_codes):
    """Columns of kick.txt after time: clocks and the reference path, then five for each auxiliary code."""
    names = ["v(ci)", "v(ck)", "v(sumpr,sumnr)", "v(opdr)", "v(ondr)"]
    for code in aux_codes:
        t = path_tag(code)
        names += [f"v(sump{t},sumn{t})", f"v(opa{t})", f"v(ona{t})", f"v(opd{t})", f"v(ond{t})"]
    return names


def deck(vdd, common, levels, codes, starts, steps, stop, aux_codes=AUX_CODES, max_step=MAX_STEP):
    """Clock receivers, interpolator, one path for each auxiliary code and a reference path r."""
    if len(set(aux_codes)) != len(aux_codes) or not aux_codes:
        raise MeasureError(f"auxiliary codes must be distinct and present, not {aux_codes}")
    lines = ["* kickback  auxiliary slicer kick over auxiliary and interpolator codes",
             ".include header.spice", ".include cells.spice", *supplies(vdd, ramp=True),
             "cwvbn vbn 0 {1f * wire_scale}"]
    lines += bench_clocks(CLOCK_DELAY)
    lines += ["xclk ckip ckin ckqp ckqn ci cib cq cqb vbn vdd 0 clkbuf",
              "xpi ci cib cq cqb pi5 pi4 pi3 pi2 pi1 pi0 ck ckb vbn vdd 0 pi"]
    lines += code_lines(codes, starts, vdd)

    # Every slicer clock pin hangs on a copy of ci or ck, so that the number
    # of paths does not load the clocks. ci, cib, ck and ckb carry the one
    # slicer clock of the lane as a capacitor, with the divider and both
    # deserialisers on ci and cib.
    lines += [f"cci  ci  0 {{{SLICER_CLOCK} + 1f + 3f + 1f * wire_scale}}",
              f"ccib cib 0 {{{SLICER_CLOCK} + 1f + 3f + 1f * wire_scale}}",
              "ccq  cq  0 {3f + 1f * wire_scale}", "ccqb cqb 0 {3f + 1f * wire_scale}",
              f"cck  ck  0 {{{SLICER_CLOCK} + 1f * wire_scale}}", f"cckb ckb 0 {{{SLICER_CLOCK} + 1f * wire_scale}}",
              "ecid cid 0 ci 0 1", "ecka cka 0 ck 0 1"]
    lines += level_lines(steps, common, *levels)
    lines += path_lines("r", aux_codes[0], "0")
    for code in aux_codes:
        lines += path_lines(path_tag(code), code, "cka")
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {max_step!r} {stop!r} 0 {max_step!r}", f"wrdata kick.txt {' '.join(vectors(aux_codes))}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def stage(text):
    print(f"kickback: {text}", file=sys.stderr, flush=True)


def analyse(data, vdd, codes, starts, steps, aux_codes):
    """Rows of (aux code, pi code, edge, end, kick at the edge, kick over the integration, auxiliary decision)."""
    if data.shape[1] != 6 + 5 * len(aux_codes):
        raise MeasureError(f"kick.txt holds {data.shape[1]} columns, not {6 + 5 * len(aux_codes)}")
    time = data[:, 0]
    ci, ck, reference, outp, outn = (data[:, k] for k in range(1, 6))
    edges = rising_edges(time, ci, vdd)
    aux_edges = rising_edges(time, ck, vdd)
    read = code_windows(codes, starts, HOLD_PERIODS, edges, skip=0)
    rows = []
    for code in codes:
        window = read[code]
        ends = integration_ends(time, window, outp, outn, vdd)
        acting = acting_edges(ends, aux_edges)
        check_clearance(window, acting, steps)
        check_data_decisions(time, window, outp, outn, reference)
        for index, aux in enumerate(aux_codes):
            kicked, aux_outp, aux_outn, data_outp, data_outn = (data[:, 6 + 5 * index + k] for k in range(5))
            check_same_decisions(time, window, data_outp, data_outn, outp, outn, path_tag(aux))
            at_edge = kick_at_edges(time, kicked, reference, window)
            over = kick_at_edges(time, kicked, reference, window, ends)
            decided = decisions_at(time, acting, aux_outp, aux_outn)
            for edge, end, first, worst, one in zip(window, ends, at_edge, over, decided):
                rows.append((aux, code, edge, end, first, worst, bool(one)))
    return rows


def reached_levels(data, vdd, codes, starts):
    """Summer output at the data edges read, in volts: the lowest at the high level and the highest at the low."""
    time, ci, reference = data[:, 0], data[:, 1], data[:, 3]
    read = code_windows(codes, starts, HOLD_PERIODS, rising_edges(time, ci, vdd), skip=0)
    values = np.interp(np.concatenate(list(read.values())), time, reference)
    high, low = values[values > 0], values[values <= 0]
    if high.size == 0 or low.size == 0:
        raise MeasureError("the summer output never took both levels at the data edges read")
    return float(high.min()), float(low.max())


def run_part(folder, header_text, cells_text, vdd, common, levels, codes, phase, clkbuf_delay, aux_codes, max_step):
    """One deck over some interpolator codes, in a folder of its own, analysed."""
    folder = spicelib.prepare_folder(folder)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    starts, steps, stop = plan(codes, phase, CLOCK_DELAY + BENCH_CLOCK_MIDDLE + clkbuf_delay)
    spicelib.run(deck(vdd, common, levels, codes, starts, steps, stop, aux_codes, max_step), folder, name="kick")
    data = read_wrdata(folder / "kick.txt")
    if data[-1, 0] < stop - 1e-12:
        raise spicelib.SimulationError(f"the kick transient in {folder.name} ended before its last code")
    return analyse(data, vdd, codes, starts, steps, aux_codes), reached_levels(data, vdd, codes, starts)


def main():
    parser = argparse.ArgumentParser(description="Auxiliary slicer kick on the data slicer over auxiliary and "
                                                 "interpolator codes.")
    parser.add_argument("--corner", default=spicelib.current_corner())
    parser.add_argument("--wire-scale", type=float, default=spicelib.current_wire_scale())
    parser.add_argument("--folder", help="run folder, build/work/kickback/CORNER by default")
    parser.add_argument("--codes", type=int, nargs="+", help="interpolator codes in order, all 64 by default")
    parser.add_argument("--aux-codes", type=int, nargs="+",
                        help=f"auxiliary codes, {' '.join(f'{c:+d}' for c in AUX_CODES)} by default")
    parser.add_argument("--high-mv", type=float,
                        help="high level at the summer input in mV, one summer gate at the supply by default")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="maximum time step in ps")
    args = parser.parse_args()
    if args.corner not in spicelib.corners():
        sys.exit(f"kickback: unknown corner {args.corner}")
    codes = args.codes or list(range(CODES))
    aux_codes = tuple(args.aux_codes or AUX_CODES)
    if any(not 0 <= code < CODES for code in codes) or len(set(codes)) != len(codes) or not 0 < args.max_step <= 2:
        sys.exit("kickback: codes run from 0 to 63, each once, and the maximum step from 0 to 2 ps")
    if any(abs(code) > 127 for code in aux_codes) or len(set(aux_codes)) != len(aux_codes):
        sys.exit("kickback: auxiliary codes run from -127 to +127, each once")
    if args.high_mv is not None and not args.high_mv > -LOW_LEVEL * 1e3:
        sys.exit(f"kickback: the high level must lie above {-LOW_LEVEL * 1e3:g} mV")

    if args.folder:
        folder = spicelib.prepare_folder(args.folder)
        header_text = spicelib.header(args.corner, args.wire_scale)
    elif os.environ.get("SIGNOFF_DIR"):
        folder = spicelib.run_folder("kickback")
        header_text = spicelib.header(args.corner)
    else:
        folder = spicelib.run_folder("kickback", args.corner, args.wire_scale)
        header_text = spicelib.header(args.corner, args.wire_scale)
    if os.environ.get("SIGNOFF_NETLIST"):
        missing = [c for c in CELLS if c not in spicelib.netlist_subckts(os.environ["SIGNOFF_NETLIST"])]
        if missing:
            raise spicelib.SimulationError(f"the netlist handed over lacks {missing}")
    cells_text = spicelib.cells_text(CELLS)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    vdd = spicelib.corners()[args.corner]["vdd"]
    begin = sum(os.times()[:4])

    stage("common mode")
    common, summer_cm = common_mode(folder, vdd)
    levels = (2 * (vdd - common) if args.high_mv is None else args.high_mv * 1e-3, LOW_LEVEL)

    stage("interpolator phase at code 0")
    phases = pi_phases(folder, header_text, cells_text, vdd, codes=[0])
    phase = phases["ck_minus_ci_ps"][0] * 1e-12
    clkbuf_delay = phases["clkbuf_delay_ps"] * 1e-12

    parts = [[int(code) for code in part] for part in np.array_split(codes, min(DECKS, len(codes)))]
    stage(f"{len(parts)} kick decks side by side, interpolator codes "
          + " and ".join(f"{part[0]} to {part[-1]}" for part in parts))
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        jobs = [pool.submit(run_part, folder / f"deck{index}", header_text, cells_text, vdd, common, levels, part,
                            phase, clkbuf_delay, aux_codes, args.max_step * 1e-12)
                for index, part in enumerate(parts)]
        results = [job.result() for job in jobs]

    stage("figures")
    rows = [row for part_rows, _ in results for row in part_rows]
    reached_high = min(reached[0] for _, reached in results)
    reached_low = max(reached[1] for _, reached in results)
    with open(folder / "kicks.txt", "w") as handle:
        handle.write("aux pi edge_ps end_ps edge_mv worst_mv decision\n")
        for aux, pi, edge, end, first, worst, one_decision in sorted(rows, key=lambda row: row[:3]):
            handle.write(f"{aux:4d} {pi:3d} {edge * 1e12:10.2f} {end * 1e12:10.2f} {first * 1e3:8.3f} "
                         f"{worst * 1e3:8.3f} {int(one_decision)}\n")

    kicks, edge_kicks, decided = collect(rows, aux_codes)
    one_way = {aux: one_way_windows(decided[aux]) for aux in aux_codes}
    for aux in aux_codes:
        if aux in BOTH_WAYS and one_way[aux]:
            raise MeasureError(f"the auxiliary slicer at code {aux:+d} took one decision only in the windows of "
                               f"interpolator codes {one_way[aux][:8]}")
    kick, worst_aux, worst_pi = worst_case(kicks)
    edge_kick, _, _ = worst_case(edge_kicks)
    one, zero = decision_split([row[5] for row in rows], [row[6] for row in rows])
    cpu = sum(os.times()[:4]) - begin

    print(f"# corner {args.corner}, schematic, {len(codes)} interpolator codes in {len(parts)} decks, "
          f"{HOLD_PERIODS} periods a code, maximum step {args.max_step:g} ps, auxiliary codes "
          f"{' '.join(f'{c:+d}' for c in aux_codes)}, summer inputs at {common:.4f} V, summer output common mode "
          f"{summer_cm:.4f} V, levels {levels[0] * 1e3:.1f} and {levels[1] * 1e3:.1f} mV at the summer input, "
          f"ck {phase * 1e12:.1f} ps after ci at code 0")
    for aux in aux_codes:
        if one_way[aux]:
            taken = sorted({int(all(decided[aux][pi])) for pi in one_way[aux]})
            print(f"# auxiliary code {aux:+d} decided {' or '.join(map(str, taken))} only in "
                  f"{len(one_way[aux])} of {len(codes)} windows")
    print(f"kickback_mv = {kick * 1e3:.4g}")
    print(f"worst_aux_code = {worst_aux}")
    print(f"worst_pi_code = {worst_pi}")
    print(f"kickback_edge_mv = {edge_kick * 1e3:.4g}")
    print(f"kickback_aux1_mv = {one * 1e3:.4g}")
    print(f"kickback_aux0_mv = {zero * 1e3:.4g}")
    for aux in aux_codes:
        value, pi = worst_kick(kicks[aux])
        tag = path_tag(aux)
        print(f"kick_{tag}_mv = {value * 1e3:.4g}")
        print(f"kick_{tag}_pi_code = {pi}")
        print(f"both_ways_{tag}_windows = {len(codes) - len(one_way[aux])}")
    print(f"level_high_input_mv = {levels[0] * 1e3:.4g}")
    print(f"level_high_mv = {reached_high * 1e3:.4g}")
    print(f"level_low_mv = {reached_low * 1e3:.4g}")
    print(f"kickback_cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"kickback: {error}")
