# ============================================================================
# kickback.py  auxiliary slicer kick over every interpolator code
# ============================================================================
import argparse
import os
import sys

import numpy as np

from benches import spicelib
from benches.blocks import bench_clocks, supplies
from benches.codes import sign_magnitude
from benches.measure import crossings, MeasureError, read_wrdata, waveform
from benches.slicer import common_mode
from channel.description import UI_S

PERIOD = 2 * UI_S
CODES = 64
CELLS = ["bias", "rx_term", "ctle", "summer", "strongarm", "sr_latch", "clkbuf", "pi"]
CTLE_OHMS = 800
MAX_STEP = 1e-12

# Schedule: the supply ramps up from 0 V, because at ss_cold neither gmin
# nor source stepping finds the deck's operating point at full supply. The
# bias start-up and the DAC bias settle for SETTLE_PERIODS at code 0, then each
# code is held HOLD_PERIODS. Codes and levels change half a period after a
# bench clock edge, and the first data edge of each code window is not read,
# because the old code's reset can fall on it.
CLOCK_DELAY = 20e-12
SETTLE_PERIODS = 15
HOLD_PERIODS = 3
SOURCE_EDGE = 10e-12

# The auxiliary slicer sits at its trained level, about +80 mV. The input
# alternates between a level just below the data threshold, where the
# auxiliary slicer decides 0 as it does once trained, and a main cursor
# above the level, where it decides 1. A window of three periods therefore
# reads both decisions at every code.
DATA_CODE = 0
AUX_CODE = 25
LEVELS_MV = (150.0, -10.0)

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


def last_decisions(edges, aux_edges, aux_outp, aux_outn, time, read_after=0.3 * PERIOD):
    """The auxiliary decision latest before each data edge."""
    aux_edges = np.asarray(aux_edges, dtype=float)
    latest = []
    for edge in np.asarray(edges, dtype=float):
        earlier = aux_edges[aux_edges < edge]
        if earlier.size == 0:
            raise MeasureError(f"no auxiliary decision before the data edge at {edge * 1e12:.1f} ps")
        latest.append(earlier[-1])
    return decisions_at(time, latest, aux_outp, aux_outn, read_after)


def check_data_decisions(time, edges, outp, outn, level):
    """The reference data slicer must decide the sign of its input at every edge read."""
    time, level = waveform(time, level)
    expected = np.interp(edges, time, level) > 0
    wrong = np.nonzero(decisions_at(time, edges, outp, outn) != expected)[0]
    if wrong.size:
        raise MeasureError(f"the data slicer decided against its input at {wrong.size} edges, "
                           f"first at {edges[wrong[0]] * 1e12:.1f} ps")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def change_time(cycle):
    """Half a period after bench clock edge cycle, where codes and levels change.

    Codes and levels take their times from this one expression, so edges
    that coincide in the design coincide in the deck to the last bit.
    """
    return CLOCK_DELAY + (cycle + 0.5) * PERIOD


def schedule(codes=range(CODES), hold_periods=HOLD_PERIODS, settle_periods=SETTLE_PERIODS):
    """Start of each code window, and the stop time, which leaves the last decision time to resolve."""
    count = len(codes)
    starts = [change_time(settle_periods + index * hold_periods) for index in range(count)]
    return starts, change_time(settle_periods + count * hold_periods) + PERIOD / 2


def code_lines(codes, starts, vdd):
    """pi_code pins on sources that step at each window start."""
    lines = []
    for bit in range(6):
        points = [(0.0, float((codes[0] >> bit) & 1))]
        for previous, code, start in zip(codes, codes[1:], starts[1:]):
            old, new = (previous >> bit) & 1, (code >> bit) & 1
            if old != new:
                points += [(start - SOURCE_EDGE, float(old)), (start, float(new))]
        text = " ".join(f"{t!r} {v * vdd!r}" for t, v in points)
        lines.append(f"vpi{bit} pi{bit} 0 pwl({text})")
    return lines


def level_lines(stop):
    """Differential level at the slicer inputs, changed half a period after each bench clock edge."""
    points = [(0.0, LEVELS_MV[0] * 1e-3)]
    cycle = 0
    while change_time(cycle) < stop:
        old = LEVELS_MV[cycle % len(LEVELS_MV)] * 1e-3
        new = LEVELS_MV[(cycle + 1) % len(LEVELS_MV)] * 1e-3
        points += [(change_time(cycle) - SOURCE_EDGE, old), (change_time(cycle), new)]
        cycle += 1
    plus = " ".join(f"{t!r} {v / 2!r}" for t, v in points)
    minus = " ".join(f"{t!r} {-v / 2!r}" for t, v in points)
    return [f"vlevp levp 0 pwl({plus})", f"vlevn levn 0 pwl({minus})"]


def static_code(code):
    return " ".join("vdd" if bit else "0" for bit in sign_magnitude(code, 8))


def path_lines(tag, common, aux_clock):
    """Summer loaded by both StrongARMs and their latches, as one lane path.

    The level rides on series sources in the summer outputs, so the slicers
    see the summer's own impedance. The data slicer is clocked by ci and the
    auxiliary slicer by aux_clock, 0 in the reference copy.
    """
    t = tag
    zeros = " ".join(["0"] * 12)
    lines = [f"* path {t}", f"vcm{t} cm{t} 0 {common!r}",
             f"rcp{t} cm{t} cp{t} {{{CTLE_OHMS} * rscale}}", f"rcn{t} cm{t} cn{t} {{{CTLE_OHMS} * rscale}}",
             f"cwcp{t} cp{t} 0 {{1f * wire_scale}}", f"cwcn{t} cn{t} 0 {{1f * wire_scale}}",
             f"xsum{t} cp{t} cn{t} vdd 0 vdd 0 {zeros} sump{t} sumn{t} vbn vdd 0 summer",
             f"cwsp{t} sump{t} 0 {{1f * wire_scale}}", f"cwsn{t} sumn{t} 0 {{1f * wire_scale}}",
             f"elp{t} inp{t} sump{t} levp 0 1", f"eln{t} inn{t} sumn{t} levn 0 1"]
    for kind, code, clock in (("d", DATA_CODE, "ci"), ("a", AUX_CODE, aux_clock)):
        k = f"{kind}{t}"
        lines += [f"xsa{k} inp{t} inn{t} {clock} op{k} on{k} {static_code(code)} vbn vdd 0 strongarm",
                  f"cwop{k} op{k} 0 {{1f * wire_scale}}", f"cwon{k} on{k} 0 {{1f * wire_scale}}",
                  f"xla{k} op{k} on{k} q{k} qb{k} qd{k} qdb{k} vdd 0 sr_latch",
                  f"cq{k} q{k} 0 {{0.6f + 1f * wire_scale}}", f"cqb{k} qb{k} 0 {{0.6f + 1f * wire_scale}}",
                  f"cqd{k} qd{k} 0 {{2f + 1f * wire_scale}}", f"cqdb{k} qdb{k} 0 {{2f + 1f * wire_scale}}"]
    return lines


def deck(vdd, common, codes, starts, stop, max_step=MAX_STEP):
    """Clock receivers, interpolator and two paths: k with the auxiliary clock, r with it held."""
    lines = ["* kickback  auxiliary slicer kick over every interpolator code",
             ".include header.spice", ".include cells.spice", *supplies(vdd, ramp=True),
             "cwvbn vbn 0 {1f * wire_scale}"]
    lines += bench_clocks(CLOCK_DELAY)
    lines += ["xclk ckip ckin ckqp ckqn ci cib cq cqb vbn vdd 0 clkbuf",
              "xpi ci cib cq cqb pi5 pi4 pi3 pi2 pi1 pi0 ck ckb vbn vdd 0 pi"]
    lines += code_lines(codes, starts, vdd)
    # Lane loads that this deck does not hold: the other path's slicers,
    # the divider and both deserialisers, at 2 fF a slicer clock. ci
    # drives both data slicers here against one in the lane, so it gets
    # one slicer fewer.
    lines += ["cci  ci  0 {1f + 3f + 1f * wire_scale}", "ccib cib 0 {2f + 1f + 3f + 1f * wire_scale}",
              "ccq  cq  0 {3f + 1f * wire_scale}", "ccqb cqb 0 {3f + 1f * wire_scale}",
              "cck  ck  0 {1f * wire_scale}", "cckb ckb 0 {2f + 1f * wire_scale}"]
    lines += level_lines(stop)
    lines += path_lines("k", common, "ck") + path_lines("r", common, "0")
    vectors = ["v(ci)", "v(ck)", "v(inpk,innk)", "v(inpr,innr)", "v(opdr)", "v(ondr)", "v(opak)", "v(onak)",
               "v(opdk)", "v(ondk)"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {max_step!r} {stop!r} 0 {max_step!r}", f"wrdata kick.txt {' '.join(vectors)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def analyse(data, vdd, codes, starts):
    """Kick of every code, in volts, at the edge and over the integration, and the auxiliary decisions."""
    time = data[:, 0]
    ci, ck, kicked, reference = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    outp, outn, aux_outp, aux_outn = data[:, 5], data[:, 6], data[:, 7], data[:, 8]
    edges = rising_edges(time, ci, vdd)
    aux_edges = rising_edges(time, ck, vdd)
    read = code_windows(codes, starts, HOLD_PERIODS, edges)
    rows = []
    for code in codes:
        window = read[code]
        ends = integration_ends(time, window, outp, outn, vdd)
        at_edge = kick_at_edges(time, kicked, reference, window)
        over = kick_at_edges(time, kicked, reference, window, ends)
        aux = last_decisions(window, aux_edges, aux_outp, aux_outn, time)
        check_data_decisions(time, window, outp, outn, reference)
        for edge, end, first, worst, decided in zip(window, ends, at_edge, over, aux):
            rows.append((code, edge, end, first, worst, bool(decided)))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Auxiliary slicer kick on the data slicer over every interpolator code.")
    parser.add_argument("--corner", default=spicelib.current_corner())
    parser.add_argument("--wire-scale", type=float, default=spicelib.current_wire_scale())
    parser.add_argument("--folder", help="run folder, build/work/kickback/CORNER by default")
    parser.add_argument("--codes", type=int, nargs="+", help="interpolator codes, all 64 by default")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="maximum time step in ps")
    args = parser.parse_args()
    if args.corner not in spicelib.corners():
        sys.exit(f"kickback: unknown corner {args.corner}")
    if any(not 0 <= code < CODES for code in args.codes or []) or not 0 < args.max_step <= 2:
        sys.exit("kickback: codes run from 0 to 63 and the maximum step from 0 to 2 ps")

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
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(spicelib.cells_text(CELLS))
    vdd = spicelib.corners()[args.corner]["vdd"]
    begin = sum(os.times()[:4])

    common, summer_cm = common_mode(folder, vdd)
    codes = args.codes or list(range(CODES))
    starts, stop = schedule(codes)
    spicelib.run(deck(vdd, common, codes, starts, stop, args.max_step * 1e-12), folder, name="kick")
    data = read_wrdata(folder / "kick.txt")
    if data.shape[1] < 11 or data[-1, 0] < stop - 1e-12:
        raise spicelib.SimulationError("the kick transient ended before the last code")
    rows = analyse(data, vdd, codes, starts)
    cpu = sum(os.times()[:4]) - begin

    with open(folder / "kicks.txt", "w") as handle:
        handle.write("code edge_ps end_ps edge_mv worst_mv aux\n")
        for code, edge, end, first, worst, decided in rows:
            handle.write(f"{code:4d} {edge * 1e12:10.2f} {end * 1e12:10.2f} {first * 1e3:8.3f} "
                         f"{worst * 1e3:8.3f} {int(decided)}\n")
    by_code = {}
    for code, _, _, _, worst, _ in rows:
        by_code[code] = max(by_code.get(code, 0.0), worst)
    kick, worst_code = worst_kick(by_code)
    edge_kick, _ = worst_kick({c: max(r[3] for r in rows if r[0] == c) for c in codes})
    one, zero = decision_split([r[4] for r in rows], [r[5] for r in rows])

    print(f"# corner {args.corner}, schematic, {len(codes)} interpolator codes, {HOLD_PERIODS} periods a code, "
          f"maximum step {args.max_step:g} ps, "
          f"summer inputs at {common:.4f} V, summer output common mode {summer_cm:.4f} V, "
          f"auxiliary code {AUX_CODE}, levels {LEVELS_MV} mV")
    print(f"kickback_mv = {kick * 1e3:.4g}")
    print(f"kickback_worst_code = {worst_code}")
    print(f"kickback_edge_mv = {edge_kick * 1e3:.4g}")
    print(f"kickback_aux1_mv = {one * 1e3:.4g}")
    print(f"kickback_aux0_mv = {zero * 1e3:.4g}")
    print(f"kickback_cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"kickback: {error}")
