# ============================================================================
# slicer.py  StrongARM threshold DAC: step, settling and delay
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
INPUT_CM = 0.5
SOURCE_OHMS = 200
MAX_STEP = "1p"

# codes searched, and the spans whose slope is a DAC step
BIT_CODES = [1, 2, 4, 8, -1, -2, -4, -8]
SEARCH_CODES = [0, 40, -40, 127]
STEP_SPANS = {"trim": (-40, 40), "level": (40, 127)}
NEAR_RANGE = 8
MISMATCH_DVT = 0.012

# bisection: window around a first guess of each code's threshold, and the
# number of halvings
SEARCH_GUESS = {0: 0.0, 40: 0.115, -40: -0.115, 127: 0.25}
SEARCH_GUESS.update({code: 0.003 * code for code in BIT_CODES})
SEARCH_HALF_WINDOW = 0.12
SEARCH_LIMIT = 0.6
SEARCH_STEPS = 10
PRECONDITION = 0.15

# The unit bias carries a kick from every evaluation, so its mean level needs
# a few cycles to reach its periodic state. Each trial repeats the known
# decision for WARM_CYCLES before the trial level.
WARM_CYCLES = 3

# settling deck: supply ramp, then code changes once the bias has settled
RAMP = 100e-12
CHANGE_AT = 1.2e-9
SETTLE_STOP = 2.5e-9
CHANGE_EDGE = 20e-12
TRANSITIONS = [(-40, 40), (40, -40), (0, 127), (127, 0)]
POWERUP_CODE = 127
POWERUP_TOLERANCE = 1e-3
CLK_TO_Q_INPUT = 0.010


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


def final_period(decided, longest=4):
    """Shortest period (1 to longest) with which the last decisions repeat, or None.

    A period p must hold over the last max(4, 3p) decisions.
    """
    decided = np.asarray(decided, dtype=bool)
    for period in range(1, longest + 1):
        span = max(4, 3 * period)
        if decided.size < span:
            return None
        if np.array_equal(decided[-span + period:], decided[-span:-period]):
            return period
    return None


def settle_time(edges, decided, expected, start):
    """Time from start to the first edge from which the decisions hold their final pattern.

    An input held just outside the threshold band gives the expected decision
    on every edge once the threshold has settled. At high codes the threshold
    also moves with the last few decisions, and an input inside that movement
    gives a repeating pattern (1010..., or 001001... where the memory reaches
    two decisions back), which is also settled.
    """
    edges = np.asarray(edges, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if edges.shape != decided.shape or edges.size < 4:
        raise MeasureError("edges and decisions differ in length or are too few")
    after = np.nonzero(edges > start)[0]
    if after.size == 0:
        raise MeasureError("no decision after the change")
    period = final_period(decided)
    if period is None or (period == 1 and decided[-1] != expected):
        raise MeasureError("the last decisions are wrong or hold no steady pattern")
    # the final pattern traced back to every edge
    last = decided.size - period
    pattern = decided[last + (after - last) % period]
    wrong = after[decided[after] != pattern]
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


def bisect(low, high, middle, decided_one):
    """Next search window: a decision 1 puts the threshold below the middle."""
    low, high, middle = (np.asarray(a, dtype=float) for a in (low, high, middle))
    decided_one = np.asarray(decided_one, dtype=bool)
    if not (low.shape == high.shape == middle.shape == decided_one.shape):
        raise MeasureError("search vectors differ in length")
    return np.where(decided_one, low, middle), np.where(decided_one, middle, high)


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


def clock_lines(vdd, instances):
    """6 GHz clock through an inverter pair sized for the number of slicers."""
    fins = max(10, 3 * instances)
    # The first stage grows with the second, so the edge at the slicers keeps
    # its time and shape in decks of every size.
    first = max(3, fins // 10)
    return [f"vck ck0 0 pulse(0 {vdd} 40p 15p 15p {PERIOD / 2 - 15e-12:.6e} {PERIOD:.6e})",
            f"Nck1p ck1 ck0 vdd vdd pmos_slvt nfin={first} l=20n",
            f"Nck1n ck1 ck0 0 0 nmos_slvt nfin={first} l=20n",
            f"Nck2p clk ck1 vdd vdd pmos_slvt nfin={fins} l=20n",
            f"Nck2n clk ck1 0 0 nmos_slvt nfin={fins} l=20n",
            "cclk clk 0 {1f * wire_scale}"]


def slicer_lines(index, vdd, dac_nodes, positive, negative, dvtp=0.0, latch=False):
    """One slicer behind 200 ohm a side; positive and negative are the source values."""
    lines = [f"vp{index} sp{index} 0 {positive}", f"vn{index} sn{index} 0 {negative}",
             f"rp{index} sp{index} inp{index} {SOURCE_OHMS}", f"rn{index} sn{index} inn{index} {SOURCE_OHMS}",
             f"cip{index} inp{index} 0 {{1f * wire_scale}}", f"cin{index} inn{index} 0 {{1f * wire_scale}}",
             f"xsa{index} inp{index} inn{index} clk op{index} on{index} {' '.join(dac_nodes)} vbn vdd 0 strongarm"
             + (f" dvtp={dvtp}" if dvtp else ""),
             f"cop{index} op{index} 0 {{1f * wire_scale}}", f"con{index} on{index} 0 {{1f * wire_scale}}"]
    if latch:
        lines += [f"xla{index} op{index} on{index} q{index} qb{index} qd{index} qdb{index} vdd 0 sr_latch",
                  f"cq{index} q{index} 0 {{0.6f + 1f * wire_scale}}",
                  f"cqb{index} qb{index} 0 {{0.6f + 1f * wire_scale}}",
                  f"cqd{index} qd{index} 0 {{2f + 1f * wire_scale}}",
                  f"cqdb{index} qdb{index} 0 {{2f + 1f * wire_scale}}"]
    else:
        # the latch inputs: about ten fins of gate on each output
        lines += [f"clp{index} op{index} 0 0.5f", f"cln{index} on{index} 0 0.5f"]
    return lines


def static_code(index, vdd, code):
    nodes = [f"d{index}_{bit}" for bit in range(7, -1, -1)]
    lines = [f"vd{index}_{7 - position} {node} 0 {vdd if bit else 0}"
             for position, (node, bit) in enumerate(zip(nodes, code_bits(code)))]
    return nodes, lines


def changing_code(index, vdd, before, after, at):
    nodes = [f"d{index}_{bit}" for bit in range(7, -1, -1)]
    lines = []
    for position, (node, old, new) in enumerate(zip(nodes, code_bits(before), code_bits(after))):
        first, last = vdd * old, vdd * new
        lines.append(f"vd{index}_{7 - position} {node} 0 pwl(0 {first} {at:.6e} {first} "
                     f"{at + CHANGE_EDGE:.6e} {last})")
    return nodes, lines


def search_deck(header_text, cells_text, vdd, instances, middles, preconditions):
    """One trial of every search: a known decision repeated, then the trial level."""
    stop = WARM_CYCLES * PERIOD + 180e-12
    step_at = WARM_CYCLES * PERIOD - 5e-12
    lines = ["* slicer threshold search  one trial for every instance", header_text, cells_text,
             f"vdd vdd 0 {vdd}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias"]
    lines += clock_lines(vdd, len(instances))
    for index, ((code, dvtp), middle, before) in enumerate(zip(instances, middles, preconditions)):
        nodes, code_lines = static_code(index, vdd, code)
        lines += code_lines
        positive = (f"pwl(0 {INPUT_CM + before / 2:.6f} {step_at:.6e} {INPUT_CM + before / 2:.6f} "
                    f"{step_at + 10e-12:.6e} {INPUT_CM + middle / 2:.6f})")
        negative = (f"pwl(0 {INPUT_CM - before / 2:.6f} {step_at:.6e} {INPUT_CM - before / 2:.6f} "
                    f"{step_at + 10e-12:.6e} {INPUT_CM - middle / 2:.6f})")
        lines += slicer_lines(index, vdd, nodes, positive, negative, dvtp)
    # 10 Gohm on every node gives the latches an operating point at -40 C
    lines += [".option rshunt=1e10"]
    vectors = " ".join(["v(clk)"] + [f"v(op{i}) v(on{i})" for i in range(len(instances))])
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}", f"wrdata search.txt {vectors}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_deck(header_text, cells_text, vdd, instances):
    """Supply ramp from 0 V, then code changes, with every input held near its final threshold.

    Each instance is (before, after, input); the last one alternates its input
    by 10 mV each cycle for the clock-to-q delay.
    """
    lines = ["* slicer settling  power-up and code changes at fixed inputs", header_text, cells_text,
             f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {vdd})", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias",
             ".options abstol=1e-10 rshunt=1e10"]
    lines += clock_lines(vdd, len(instances) + 1)
    for index, (before, after, level) in enumerate(instances):
        nodes, code_lines = changing_code(index, vdd, before, after, CHANGE_AT)
        lines += code_lines
        lines += slicer_lines(index, vdd, nodes, INPUT_CM + level / 2, INPUT_CM - level / 2)
    index = len(instances)
    nodes, code_lines = static_code(index, vdd, 0)
    lines += code_lines
    swing = CLK_TO_Q_INPUT / 2
    # the input changes about 75 ps before each rising edge, so every decision flips
    toggle = (f"pulse({{a}} {{b}} {40e-12 - 60e-12 + PERIOD:.6e} 5p 5p "
              f"{PERIOD - 5e-12:.6e} {2 * PERIOD:.6e})")
    lines += slicer_lines(index, vdd, nodes,
                          "dc 0 " + toggle.format(a=INPUT_CM - swing, b=INPUT_CM + swing),
                          "dc 0 " + toggle.format(a=INPUT_CM + swing, b=INPUT_CM - swing), latch=True)
    vectors = " ".join(["v(clk)"] + [f"v(op{i}) v(on{i})" for i in range(len(instances))]
                       + [f"v(q{index})"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {MAX_STEP} {SETTLE_STOP:.6e} 0 {MAX_STEP}", f"wrdata settle.txt {vectors}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def search(folder, header_text, cells_text, vdd, instances):
    """Threshold of every instance after a decision 0 and after a decision 1, in volts."""
    doubled = instances + instances
    guesses = np.array([SEARCH_GUESS[code] for code, _ in doubled])
    low = np.maximum(guesses - SEARCH_HALF_WINDOW, -SEARCH_LIMIT)
    high = np.minimum(guesses + SEARCH_HALF_WINDOW, SEARCH_LIMIT)
    first_low, first_high = low.copy(), high.copy()
    after_one = np.arange(len(doubled)) >= len(instances)
    for _ in range(SEARCH_STEPS):
        middle = (low + high) / 2
        preconditions = np.where(after_one, middle + PRECONDITION, middle - PRECONDITION)
        spicelib.run(search_deck(header_text, cells_text, vdd, doubled, middle, preconditions),
                     folder, name="search")
        data = read_wrdata(folder / "search.txt")
        decided = []
        for index in range(len(doubled)):
            _, trial = decisions(data[:, 0], data[:, 1], data[:, 2 + 2 * index], data[:, 3 + 2 * index],
                                 vdd, strict=False)
            if trial.size < WARM_CYCLES + 1:
                raise MeasureError("the search trial ended before its trial decision")
            decided.append(trial[WARM_CYCLES])
        low, high = bisect(low, high, middle, decided)
    if np.any(np.isclose(low, first_low)) or np.any(np.isclose(high, first_high)):
        raise MeasureError("a threshold lies outside its search window")
    found = (low + high) / 2
    count = len(instances)
    return {"after0": found[:count], "after1": found[count:]}


def main():
    parser = argparse.ArgumentParser(description="StrongARM threshold DAC at one corner.")
    parser.add_argument("--corner", default=spicelib.current_corner())
    parser.add_argument("--wire-scale", type=float, default=spicelib.current_wire_scale())
    parser.add_argument("--folder", help="run folder, build/work/slicer/CORNER by default")
    parser.add_argument("--near-zero", action="store_true",
                        help="also search the single-bit codes and print the DNL near code 0")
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
    cells_text = spicelib.cells_text(["bias", "strongarm", "sr_latch"])
    vdd = spicelib.corners()[args.corner]["vdd"]
    begin = sum(os.times()[:4])

    # static thresholds
    # The single-bit codes nearly triple the search, so they run by hand only.
    codes = SEARCH_CODES + (BIT_CODES if args.near_zero else [])
    instances = [(code, 0.0) for code in codes] + [(0, MISMATCH_DVT)]
    found = search(folder, header_text, cells_text, vdd, instances)
    threshold = {}
    after0, after1 = {}, {}
    for index, (code, dvtp) in enumerate(instances):
        if dvtp:
            continue
        after0[code], after1[code] = found["after0"][index], found["after1"][index]
        threshold[code] = (after0[code] + after1[code]) / 2 * 1e3
    shift, ratio = mismatch_figures((found["after0"][-1] + found["after1"][-1]) / 2 * 1e3, threshold[0])
    with open(folder / "thresholds.txt", "w") as handle:
        handle.write("code dvtp after0_mv after1_mv\n")
        for index, (code, dvtp) in enumerate(instances):
            handle.write(f"{code:5} {dvtp:6.3f} {found['after0'][index] * 1e3:9.3f} "
                         f"{found['after1'][index] * 1e3:9.3f}\n")
    steps, step_min, step_max = step_figures(threshold)
    if args.near_zero:
        dnl = dnl_steps(threshold, steps["trim"])
        near_error = near_error_steps(threshold, steps["trim"])
    hysteresis = max(abs(after1[code] - after0[code]) for code in after0) * 1e3

    # Settling: each target code gets one input above its final threshold
    # (steady decision 1) and one below (steady decision 0). The band is the
    # tolerance outside the decision-dependent spread of that code's threshold.
    half_step = steps["trim"] / 2 * 1e-3

    def band(code, tolerance):
        spread = abs(after1[code] - after0[code])
        return (max(after0[code], after1[code]) + tolerance + spread / 2,
                min(after0[code], after1[code]) - tolerance - spread / 2)

    settle_instances, expected = [], []
    for before, after in TRANSITIONS:
        above, below = band(after, half_step)
        settle_instances += [(before, after, above), (before, after, below)]
        expected += [True, False]
    above, below = band(POWERUP_CODE, POWERUP_TOLERANCE)
    settle_instances += [(POWERUP_CODE, POWERUP_CODE, above), (POWERUP_CODE, POWERUP_CODE, below)]
    expected += [True, False]
    spicelib.run(settle_deck(header_text, cells_text, vdd, settle_instances), folder, name="settle")
    data = read_wrdata(folder / "settle.txt")
    if data[-1, 0] < 0.99 * SETTLE_STOP:
        raise MeasureError("the settling transient ended early")
    time, clock = data[:, 0], data[:, 1]
    code_settle, powerup_settle = [], []
    for index, (before, after, _) in enumerate(settle_instances):
        keep = time > RAMP + PERIOD
        edges, decided = decisions(time[keep], clock[keep], data[keep, 2 + 2 * index],
                                   data[keep, 3 + 2 * index], vdd, strict=False)
        if before == after:
            powerup_settle.append(settle_time(edges, decided, expected[index], RAMP))
        else:
            code_settle.append(settle_time(edges, decided, expected[index], CHANGE_AT))
    delay = clk_to_q(time, clock, data[:, -1], vdd, RAMP + 4 * PERIOD)
    cpu = sum(os.times()[:4]) - begin

    print(f"# corner {args.corner}, schematic, input common mode {INPUT_CM} V")
    print(f"dac_step_mv = {steps['trim']:.4g}")
    print(f"dac_step_min_mv = {step_min:.4g}")
    print(f"dac_step_max_mv = {step_max:.4g}")
    for name, value in steps.items():
        print(f"dac_step_{name}_mv = {value:.4g}")
    print(f"full_scale_mv = {threshold[127]:.4g}")
    print(f"offset_mv = {threshold[0]:.4g}")
    for code in codes:
        print(f"threshold_{'n' if code < 0 else 'p'}{abs(code)}_mv = {threshold[code]:.4g}")
    if args.near_zero:
        print(f"dac_dnl_steps = {dnl:.3f}")
        print(f"dac_near_error_steps = {near_error:.3f}")
    print(f"hysteresis_mv = {hysteresis:.4g}")
    print(f"mismatch_shift_mv = {shift:.4g}")
    print(f"mismatch_ratio = {ratio:.4g}")
    print(f"code_settle_ns = {max(code_settle) * 1e9:.4g}")
    print(f"powerup_settle_ns = {max(powerup_settle) * 1e9:.4g}")
    print(f"clk_to_q_ps = {delay * 1e12:.4g}")
    print(f"slicer_cpu_s = {cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicelib.SimulationError, MeasureError, ValueError) as error:
        sys.exit(f"slicer: {error}")
