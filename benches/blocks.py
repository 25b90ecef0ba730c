# ============================================================================
# blocks.py  block characterisation at one corner for the link model
# ============================================================================
import json
import math

import numpy as np

from benches import spicelib
from benches.codes import level_sources, sign_magnitude, unsigned

UI = 1.0 / 12e9
PERIOD = 2 * UI
INPUT_CM = 0.5


def supplies(vdd, ramp=False):
    """Supply, reference and bias; a transient ramps the supply up from 0 V.

    Latches and AC-coupled receivers have no reliable operating point at
    full supply, so transient decks power up instead (doc/notes/lane.rst).
    """
    source = f"pwl(0 0 100p {vdd})" if ramp else f"{vdd}"
    lines = [f"vdd vdd 0 {source}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias"]
    if ramp:
        lines.append(".options abstol=1e-10")
    return lines


def bench_clocks(delay):
    """CML-like bench clocks, 0.40 to 0.70 V with 30 ps edges, from 50 ohm per side."""
    high_time = PERIOD / 2 - 30e-12
    lines = []
    for name, node, shift in [("ip", "ckip", 0.0), ("in", "ckin", 0.5),
                              ("qp", "ckqp", 0.25), ("qn", "ckqn", 0.75)]:
        start = delay + shift * PERIOD
        lines.append(f"vck{name} ck{name}_src 0 pulse(0.4 0.7 {start:.6e} 30p 30p {high_time:.6e} {PERIOD:.6e})")
        lines.append(f"rck{name} ck{name}_src {node} 50")
    return lines


def inverter(name, a, y, fins):
    return [f"N{name}p {y} {a} vdd vdd pmos_slvt nfin={fins} l=20n",
            f"N{name}n {y} {a} 0 0 nmos_slvt nfin={fins} l=20n"]


def wires(nets):
    return [f"cw_{n} {n} 0 {{1f * wire_scale}}" for n in nets]


# ----------------------------------------------------------------------------
# Front end: pad to summer output, every CTLE code
# ----------------------------------------------------------------------------

def frontend_deck(vdd):
    lines = ["* frontend response  pad to summer output for every CTLE code",
             ".include header.spice", ".include cells.spice"]
    lines += supplies(vdd)
    lines += [
        f"vsrcp srcp 0 dc {INPUT_CM} ac 0.5",
        f"vsrcn srcn 0 dc {INPUT_CM} ac 0.5 180",
        "rsrcp srcp padp 50",
        "rsrcn srcn padn 50",
        "vcal cal 0 0",
        "xterm padp padn tp tn cal vbn vdd 0 rx_term",
        "xctle tp tn cp cn c_3 c_2 c_1 c_0 vbn vdd 0 ctle",
        f"vd1p d1p 0 {vdd}", "vd1n d1n 0 0", f"vd2p d2p 0 {vdd}", "vd2n d2n 0 0",
        "xsum cp cn d1p d1n d2p d2n t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 sp sn vbn vdd 0 summer",
        "vclk clk 0 0",
        "xsa1 sp sn clk a1p a1n z_7 z_6 z_5 z_4 z_3 z_2 z_1 z_0 vbn vdd 0 strongarm",
        "xsa2 sp sn clk a2p a2n z_7 z_6 z_5 z_4 z_3 z_2 z_1 z_0 vbn vdd 0 strongarm",
    ]
    lines += level_sources("c", "c", unsigned(0, 4))
    lines += level_sources("t1", "t1", sign_magnitude(0, 6))
    lines += level_sources("t2", "t2", sign_magnitude(0, 6))
    lines += level_sources("z", "z", sign_magnitude(0, 8))
    lines += wires(["tp", "tn", "cp", "cn", "sp", "sn", "vbn"])
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op",
               "let out_cm = (v(sp) + v(sn)) / 2", "print out_cm",
               "let ctle_cm = (v(cp) + v(cn)) / 2", "print ctle_cm"]
    for code in range(16):
        for index, bit in enumerate(reversed(unsigned(code, 4))):
            control.append(f"alter vc_{index} dc = {vdd if bit else 0}")
        control += ["ac dec 25 1e7 4e10",
                    f"wrdata frontend_ac_{code}.txt v(sp,sn) v(padp,padn)",
                    "noise v(sp,sn) vsrcp dec 10 1e7 4e10",
                    f"let noise_mv_{code} = onoise_total * 1e3",
                    f"print noise_mv_{code}",
                    "destroy all"]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def frontend_response(folder, header_text, cells_text, vdd):
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    log = spicelib.run(frontend_deck(vdd), folder, name="frontend_ac")
    values = spicelib.measures(log)
    noise = [values.get(f"noise_mv_{code}") for code in range(16)]
    if None in noise:
        raise spicelib.SimulationError("frontend deck printed no noise for some CTLE code")
    # one figure for the model: the noisiest code, which errs on the safe side
    values["noise_mv"] = max(noise)
    response = {}
    for code in range(16):
        data = np.loadtxt(folder / f"frontend_ac_{code}.txt", skiprows=1)
        freq = data[:, 0]
        out = data[:, 1] + 1j * data[:, 2]
        pad = data[:, 3] + 1j * data[:, 4]
        response[code] = (freq, out / pad)
    # the codes must move the response, else the code inputs float
    nyquist = np.argmin(np.abs(response[0][0] - 6e9))
    spread_db = 20 * np.log10(abs(response[15][1][nyquist]) / abs(response[0][1][nyquist]))
    if spread_db < 1.0:
        raise spicelib.SimulationError(f"CTLE codes 0 and 15 differ by {spread_db:.2f} dB at 6 GHz")
    return response, values


# ----------------------------------------------------------------------------
# Summer tap weights
# ----------------------------------------------------------------------------

def tap_deck(vdd):
    """Summer output for each tap state, from short transients after power-up."""
    lines = ["* summer tap weights  output change per tap step",
             ".include header.spice", ".include cells.spice"]
    lines += supplies(vdd, ramp=True)
    lines += [
        f"vinp inp 0 {INPUT_CM}", f"vinn inn 0 {INPUT_CM}",
        f"vd1p d1p 0 {vdd}", "vd1n d1n 0 0", f"vd2p d2p 0 {vdd}", "vd2n d2n 0 0",
        "xsum inp inn d1p d1n d2p d2n t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 sp sn vbn vdd 0 summer",
        "vclk clk 0 0",
        "xsa1 sp sn clk a1p a1n z_7 z_6 z_5 z_4 z_3 z_2 z_1 z_0 vbn vdd 0 strongarm",
        "xsa2 sp sn clk a2p a2n z_7 z_6 z_5 z_4 z_3 z_2 z_1 z_0 vbn vdd 0 strongarm",
    ]
    lines += level_sources("t1", "t1", sign_magnitude(0, 6))
    lines += level_sources("t2", "t2", sign_magnitude(0, 6))
    lines += level_sources("z", "z", sign_magnitude(0, 8))
    control = [".control"]

    def set_code(prefix, value):
        for index, bit in enumerate(reversed(sign_magnitude(value, 6))):
            control.append(f"alter v{prefix}_{index} dc = {vdd if bit else 0}")

    def set_data(tap, high):
        control.append(f"alter vd{tap}p dc = {vdd if high else 0}")
        control.append(f"alter vd{tap}n dc = {0 if high else vdd}")

    def settle(name):
        control.extend(["tran 1p 600p 0 1p",
                        "meas tran outp_end find v(sp) at=590p",
                        "meas tran outn_end find v(sn) at=590p",
                        f"let {name} = outp_end - outn_end",
                        f"print {name}", "destroy all"])

    settle("base")
    for tap in (1, 2):
        set_code(f"t{tap}", 31)
        for high in (True, False):
            set_data(tap, high)
            settle(f"tap{tap}_{'one' if high else 'zero'}")
        set_data(tap, True)
        set_code(f"t{tap}", 0)
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def tap_weights(folder, header_text, cells_text, vdd):
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    log = spicelib.run(tap_deck(vdd), folder, name="taps")
    values = spicelib.measures(log)
    needed = ["tap1_one", "tap1_zero", "tap2_one", "tap2_zero"]
    missing = [n for n in needed if n not in values]
    if missing:
        raise spicelib.SimulationError(f"tap deck printed no {missing}")
    # b = +1 lowers the output by w, b = -1 raises it by w
    return {f"tap{t}_lsb_mv": (values[f"tap{t}_zero"] - values[f"tap{t}_one"]) / 2 / 31 * 1e3
            for t in (1, 2)}


# ----------------------------------------------------------------------------
# Slicer threshold against DAC code
# ----------------------------------------------------------------------------

# the DAC bias nodes of the StrongARM settle with a 4 ns time constant
SLICER_SETTLE = 48 * PERIOD
COARSE = (100, 0.8)
FINE = (80, 0.16)


def slicer_deck(vdd, codes, input_cm, centres, ramp, direction=1):
    """A slow differential ramp into one slicer a code, each around its nominal threshold."""
    cycles, span = ramp
    settle = SLICER_SETTLE
    stop = settle + cycles * PERIOD
    lines = ["* slicer thresholds  one slow input ramp a slicer, clocked at 6 GHz",
             ".include header.spice", ".include cells.spice"]
    lines += supplies(vdd, ramp=True)
    lines += [
        f"vclk clksrc 0 pulse(0 {vdd} {PERIOD / 2:.6e} 15p 15p {PERIOD / 2 - 15e-12:.6e} {PERIOD:.6e})",
        "rclk clksrc clkin 100",
    ]
    # the slicer clock comes from a driver like the clock buffer's, since the
    # DAC's effect depends on the clock edge
    lines += inverter("clkdrv1", "clkin", "clkmid", 3) + inverter("clkdrv2", "clkmid", "clk", 12)
    for index, code in enumerate(codes):
        low = centres[index] - direction * span / 2
        high = centres[index] + direction * span / 2
        bits = sign_magnitude(code, 8)
        lines += level_sources(f"d{index}", f"d{index}", bits)
        dac = " ".join(f"d{index}_{b}" for b in range(7, -1, -1))
        lines += [
            f"vrp{index} rp{index} 0 pwl(0 {input_cm + low / 2} {settle} {input_cm + low / 2} {stop} {input_cm + high / 2})",
            f"vrn{index} rn{index} 0 pwl(0 {input_cm - low / 2} {settle} {input_cm - low / 2} {stop} {input_cm - high / 2})",
            f"rinp{index} rp{index} inp{index} 200", f"rinn{index} rn{index} inn{index} 200",
            f"xsa{index} inp{index} inn{index} clk sp{index} sn{index} {dac} vbn vdd 0 strongarm",
            f"xla{index} sp{index} sn{index} q{index} qb{index} qd{index} qdb{index} vdd 0 sr_latch",
            f"cq{index} q{index} 0 {{1.6f * wire_scale}}",
            f"cqd{index} qd{index} 0 {{3f * wire_scale}}",
        ]
        lines += wires([f"inp{index}", f"inn{index}"])
    lines += wires(["clk"])
    vectors = " ".join(["v(clk)"] + [f"v(inp{i},inn{i}) v(qd{i})" for i in range(len(codes))])
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran 1p {stop:.6e} 0 1p", f"wrdata slicer_ramp.txt {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def edges(time, wave, level, rising=True):
    """Times at which a waveform crosses a level, interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising:
        index = index[above[index + 1]]
    else:
        index = index[~above[index + 1]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def slicer_thresholds(folder, header_text, cells_text, vdd, codes, input_cm):
    """Input threshold and clock-to-output delay of the slicer at each code.

    A coarse ramp over plus and minus 400 mV finds each threshold to 8 mV,
    and a fine ramp of 160 mV around it to 2 mV.

    The slicer remembers its last decision, so the fine ramp runs up and then
    down, and the threshold is the middle of the two, with the hysteresis
    (up minus down) reported beside it.
    """
    from concurrent.futures import ThreadPoolExecutor

    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    coarse = ramp_thresholds(folder, vdd, codes, input_cm, [0.0] * len(codes), COARSE, "coarse")
    centres = [coarse["threshold_mv"][code] * 1e-3 for code in codes]

    # fine ramps side by side, each in a folder of its own
    fine = {}
    for name in ("up", "down"):
        fine[name] = spicelib.prepare_folder(folder / name)
        (fine[name] / "header.spice").write_text(header_text)
        (fine[name] / "cells.spice").write_text(cells_text)
    with ThreadPoolExecutor(max_workers=2) as pool:
        up = pool.submit(ramp_thresholds, fine["up"], vdd, codes, input_cm, centres, FINE, "up")
        down = pool.submit(ramp_thresholds, fine["down"], vdd, codes, input_cm, centres, FINE, "down",
                           direction=-1)
        up, down = up.result(), down.result()
    return {"threshold_mv": {c: (up["threshold_mv"][c] + down["threshold_mv"][c]) / 2 for c in codes},
            "hysteresis_mv": {c: up["threshold_mv"][c] - down["threshold_mv"][c] for c in codes},
            "clk_to_q_ps": up["clk_to_q_ps"]}


def ramp_thresholds(folder, vdd, codes, input_cm, centres, ramp, name, direction=1):
    spicelib.run(slicer_deck(vdd, codes, input_cm, centres, ramp, direction), folder,
                 name=f"slicer_{name}")
    data = spicelib.read_wrdata(folder / "slicer_ramp.txt")
    time, clock = data[:, 0], data[:, 1]
    samples = edges(time, clock, vdd / 2, rising=True)
    samples = samples[(samples > SLICER_SETTLE) & (samples < time[-1] - PERIOD)]
    result = {"threshold_mv": {}, "clk_to_q_ps": {}}
    for index, code in enumerate(codes):
        diff = data[:, 2 + 2 * index]
        qd = data[:, 3 + 2 * index]
        read_at = samples + 0.9 * PERIOD
        decisions = np.interp(read_at, time, qd) > vdd / 2
        inputs = np.interp(samples, time, diff)
        if decisions.all() or not decisions.any():
            raise spicelib.SimulationError(f"slicer at code {code} never changed its decision over the ramp")
        # a rising ramp gives the zeros first, a falling one the ones
        first = int(np.count_nonzero(~decisions if direction > 0 else decisions))
        flip = np.clip(first, 1, len(inputs) - 1)
        result["threshold_mv"][code] = float((inputs[flip - 1] + inputs[flip]) / 2 * 1e3)
        if direction < 0:
            continue
        rises = edges(time, qd, vdd / 2, rising=True)
        delays = [r - s for r in rises for s in samples[(samples < r) & (samples > r - PERIOD)]]
        if not delays:
            raise spicelib.SimulationError(f"slicer at code {code}: no clock-to-output edge")
        result["clk_to_q_ps"][code] = float(np.median(delays) * 1e12)
    return result


# ----------------------------------------------------------------------------
# Clock buffer and interpolator phases
# ----------------------------------------------------------------------------

# The clock receivers settle for 2 ns, and then each code is held for two
# periods with its ck edge read in the second. At tt that edge came within
# 0.3 ps of the edges read three and four periods after the code change, and
# a 2 ps step moved the phases by 0.06 ps at most against a 1 ps step.
PHASE_START        = 2.0e-9
PHASE_MAX_STEP     = 2e-12
PHASE_HOLD         = 2
PHASE_SKIP         = 1
BENCH_CLOCK_MIDDLE = 15e-12


def phase_schedule(codes):
    """Start time of each code in the phase deck."""
    return [PHASE_START + index * PHASE_HOLD * PERIOD for index in range(len(codes))]


def pi_phases(folder, header_text, cells_text, vdd, codes=range(64)):
    """Phase of ck after ci for each interpolator code, from a short clkbuf and pi deck."""
    from benches import pi_sweep

    codes = list(codes)
    starts = phase_schedule(codes)
    stop = starts[-1] + PHASE_HOLD * PERIOD
    deck = pi_sweep.deck(header_text, cells_text, codes, starts, stop, max_step=PHASE_MAX_STEP)
    spicelib.run(deck, folder, name="phases")
    data = spicelib.read_wrdata(folder / "waves.txt")
    if data.shape[1] < 6:
        raise spicelib.SimulationError("the phase deck wrote no ci or ck")
    return phase_table(data[:, 0], data[:, 3], data[:, 5], codes, starts, vdd)


def phase_table(time, ci, ck, codes, starts, vdd):
    """ck after ci for each code's window, and the clock-buffer delay from the bench clock.

    The bench clock crosses its middle 15 ps after each period starts, so the
    clock-buffer delay is the ci rise less that, modulo the period.
    """
    from benches import pi_sweep

    time, ci, ck = (np.asarray(v, dtype=float) for v in (time, ci, ck))
    if not (time.ndim == 1 and time.shape == ci.shape == ck.shape and time.size > 1):
        raise ValueError("time, ci and ck must be one-dimensional and of equal length")
    if len(codes) != len(starts) or not codes:
        raise ValueError("every code needs one start time")
    # ngspice writes a repeated time point at some breakpoints
    keep = np.concatenate(([True], np.diff(time) != 0))
    time, ci, ck = time[keep], ci[keep], ck[keep]
    stop = starts[-1] + PHASE_HOLD * PERIOD
    if time[-1] < stop - 1e-12:
        raise spicelib.SimulationError("the phase transient ended before the last code")

    ci_rises = pi_sweep.rising_edges(time, ci, vdd / 2)
    ck_rises = pi_sweep.rising_edges(time, ck, vdd / 2)
    period_ps = PERIOD * 1e12
    table = {}
    for code, start in zip(codes, starts):
        window = ck_rises[(ck_rises >= start + PHASE_SKIP * PERIOD) & (ck_rises < start + PHASE_HOLD * PERIOD)]
        table[code] = pi_sweep.edge_phase(ci_rises, window, PERIOD) / 360.0 * period_ps

    rises = ci_rises[(ci_rises > starts[0]) & (ci_rises < stop)]
    if rises.size < len(codes):
        raise spicelib.SimulationError(f"ci rose {rises.size} times over {len(codes)} codes")
    # unwrap around the first delay so that a delay near a whole period keeps its median
    delays = (rises - BENCH_CLOCK_MIDDLE) % PERIOD
    delays = delays[0] + (delays - delays[0] + PERIOD / 2) % PERIOD - PERIOD / 2
    clkbuf_delay = float(np.median(delays) % PERIOD) * 1e12
    return {"ck_minus_ci_ps": table, "clkbuf_delay_ps": clkbuf_delay}


def choose_sel(aux_decision_ps):
    """Quadrature edge farthest from the auxiliary decision: 0 I, 1 Q, 2 IB, 3 QB."""
    period_ps = PERIOD * 1e12
    distances = []
    for sel in range(4):
        edge = sel * period_ps / 4
        gap = (edge - aux_decision_ps) % period_ps
        distances.append(min(gap, period_ps - gap))
    return int(np.argmax(distances))


# ----------------------------------------------------------------------------
# Tap-1 settling of the summer
# ----------------------------------------------------------------------------

def settle_deck(vdd, input_cm):
    """Summer output step for a tap-1 edge driven through a real latch."""
    step_at = 300e-12
    lines = ["* tap-1 settling  summer output after a tap-1 edge at full tap",
             ".include header.spice", ".include cells.spice"]
    lines += supplies(vdd, ramp=True)
    lines += [
        f"vinp inp 0 {input_cm}", f"vinn inn 0 {input_cm}",
        f"vset setsrc 0 pwl(0 {vdd} {step_at} {vdd} {step_at + 15e-12} 0 {step_at + 60e-12} 0 {step_at + 75e-12} {vdd})",
        f"vrst rstsrc 0 pwl(0 0 150p 0 165p {vdd})",
        "rset setsrc sp 100", "rrst rstsrc sn 100",
        "xla sp sn d1p d1n qd qdb vdd 0 sr_latch",
        f"vd2p d2p 0 {vdd}", "vd2n d2n 0 0",
        "xsum inp inn d1p d1n d2p d2n t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 sp_out sn_out vbn vdd 0 summer",
        "vclk clk 0 0",
        "xsa1 sp_out sn_out clk a1p a1n z_7 z_6 z_5 z_4 z_3 z_2 z_1 z_0 vbn vdd 0 strongarm",
        "xsa2 sp_out sn_out clk a2p a2n z_7 z_6 z_5 z_4 z_3 z_2 z_1 z_0 vbn vdd 0 strongarm",
    ]
    lines += level_sources("t1", "t1", sign_magnitude(31, 6))
    lines += level_sources("t2", "t2", sign_magnitude(0, 6))
    lines += level_sources("z", "z", sign_magnitude(0, 8))
    lines += wires(["d1p", "d1n", "sp_out", "sn_out", "qd", "qdb"])
    control = [".control", "set wr_singlescale", "set wr_vecnames", "tran 0.5p 600p 0 0.5p",
               "wrdata settle.txt v(sp) v(sp_out,sn_out)", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def tap1_settle(folder, header_text, cells_text, vdd, input_cm):
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    spicelib.run(settle_deck(vdd, input_cm), folder, name="settle")
    data = spicelib.read_wrdata(folder / "settle.txt")
    time, set_node, out = data[:, 0], data[:, 1], data[:, 2]
    falls = edges(time, set_node, vdd / 2, rising=False)
    falls = falls[falls > 200e-12]
    if len(falls) == 0:
        raise spicelib.SimulationError("settle deck: the latch never set")
    before = np.interp(290e-12, time, out)
    after = np.interp(590e-12, time, out)
    if abs(after - before) < 1e-3:
        raise spicelib.SimulationError("settle deck: tap 1 moved the summer output by under 1 mV")
    target = before + 0.9 * (after - before)
    reached = edges(time, out, target, rising=after > before)
    reached = reached[reached > falls[0]]
    if len(reached) == 0:
        raise spicelib.SimulationError("settle deck: the output never reached 90%")
    return float((reached[0] - falls[0]) * 1e12), float((before - after) / 2 / 31 * 1e3)
