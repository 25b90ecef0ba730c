# ============================================================================
# blocks.py  block characterisation at one corner for the link model
# ============================================================================
import json
import math
import re

import numpy as np

from benches import spicelib, tx
from benches.measure import crossings, read_wrdata
from benches.codes import level_sources, sign_magnitude, unsigned
from benches.tx import VCM as PAD_CM
from channel import description

UI = description.UI_S
PERIOD = 2 * UI


def supplies(vdd, ramp=False):
    """Supply, reference and bias; a transient ramps the supply up from 0 V.

    Latches and AC-coupled receivers have no reliable operating point at
    full supply, so transient decks power up instead (doc/notes/lane.rst).
    """
    source = f"pwl(0 0 100p {vdd})" if ramp else f"{vdd}"
    lines = [f"vdd vdd 0 {source}", "iref vdd iref 20u", "xbias iref vbn vdd 0 bias"]
    if ramp:
        lines.append(".options abstol=1e-10")
    # At -40 C the summers and slicers have no operating point without a
    # shunt on every node (the lane deck carries the same 10 Gohm)
    lines.append(".options rshunt=1e10")
    return lines


def bench_clocks(delay):
    """CML-like bench clocks, 0.40 to 0.70 V with 30 ps edges, from 50 ohm per side."""
    high_time = PERIOD / 2 - 30e-12
    lines = []
    for name, node, shift in [("ip", "ckip", 0.0), ("in", "ckin", 0.5),
                              ("qp", "ckqp", 0.25), ("qn", "ckqn", 0.75)]:
        start = delay + shift * PERIOD
        lines.append(f"vck{name} ck{name}_src 0 pulse(0.4 0.7 {start!r} 30e-12 30e-12 {high_time!r} {PERIOD!r})")
        lines.append(f"rck{name} ck{name}_src {node} 50")
    return lines


def wires(nets):
    return [f"cw_{n} {n} 0 {{1f * wire_scale}}" for n in nets]


# ----------------------------------------------------------------------------
# Front end as the lane loads it
# ----------------------------------------------------------------------------

PATHS = ("e", "o")
CHANNEL = spicelib.ROOT / "channel" / "channel.sp"


def front_end(ctle_code=0):
    """Termination and CTLE from padp and padn, with the CTLE code on sources."""
    lines = ["vcal cal 0 0",
             "xterm padp padn tp tn cal vbn vdd 0 rx_term",
             "xctle tp tn cp cn c_3 c_2 c_1 c_0 vbn vdd 0 ctle"]
    lines += level_sources("c", "c", unsigned(ctle_code, 4))
    lines += wires(["tp", "tn", "cp", "cn", "vbn"])
    return lines


def loaded_summers(vdd, inputs=("cp", "cn")):
    """Both summers on one input pair, each with its data and auxiliary slicer, clocks low.

    Each path has its own tap code sources (t1e_5 .. t2o_0) at code 0, and
    the tap data inputs are held static with d = +1.
    """
    lines = [f"vd1p d1p 0 {vdd}", "vd1n d1n 0 0", f"vd2p d2p 0 {vdd}", "vd2n d2n 0 0",
             "vclk clk 0 0"]
    dac = " ".join(f"z_{i}" for i in range(7, -1, -1))
    for path in PATHS:
        taps1 = " ".join(f"t1{path}_{i}" for i in range(5, -1, -1))
        taps2 = " ".join(f"t2{path}_{i}" for i in range(5, -1, -1))
        lines += [
            f"xsum_{path} {inputs[0]} {inputs[1]} d1p d1n d2p d2n {taps1} {taps2} "
            f"sp_{path} sn_{path} vbn vdd 0 summer",
            f"xsad_{path} sp_{path} sn_{path} clk sadp_{path} sadn_{path} {dac} vbn vdd 0 strongarm",
            f"xsaa_{path} sp_{path} sn_{path} clk saap_{path} saan_{path} {dac} vbn vdd 0 strongarm",
        ]
        lines += level_sources(f"t1{path}", f"t1{path}", sign_magnitude(0, 6))
        lines += level_sources(f"t2{path}", f"t2{path}", sign_magnitude(0, 6))
        lines += wires([f"sp_{path}", f"sn_{path}"])
    lines += level_sources("z", "z", sign_magnitude(0, 8))
    return lines


def pad_sources(ac=False):
    """Pads driven at the bench transmitter's common mode through 50 ohm a side."""
    stimulus = " ac 0.5" if ac else ""
    return [f"vsrcp srcp 0 dc {PAD_CM}{stimulus}",
            f"vsrcn srcn 0 dc {PAD_CM}{stimulus}{' 180' if ac else ''}",
            "rsrcp srcp padp 50", "rsrcn srcn padn 50"]


# ----------------------------------------------------------------------------
# Front end: pad to summer output, every CTLE code
# ----------------------------------------------------------------------------

# The output noise rises with the CTLE code at tt (2.229 mV at code 0 to
# 2.320 mV at code 15, every step upwards), so one noise run at the highest
# code gives the noisiest figure.
NOISE_CODE = 15


def frontend_deck(vdd):
    lines = ["* frontend response  pad to summer output for every CTLE code",
             ".include header.spice", ".include cells.spice"]
    lines += supplies(vdd)
    lines += pad_sources(ac=True)
    lines += front_end()
    lines += loaded_summers(vdd)
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op",
               "let out_cm = (v(sp_e) + v(sn_e)) / 2", "print out_cm",
               "let ctle_cm = (v(cp) + v(cn)) / 2", "print ctle_cm"]
    for code in range(16):
        for index, bit in enumerate(reversed(unsigned(code, 4))):
            control.append(f"alter vc_{index} dc = {vdd if bit else 0}")
        control += ["ac dec 25 1e7 4e10",
                    f"wrdata frontend_ac_{code}.txt v(sp_e,sn_e) v(padp,padn)"]
        if code == NOISE_CODE:
            control += ["noise v(sp_e,sn_e) vsrcp dec 10 1e7 4e10",
                        "let noise_mv = onoise_total * 1e3", "print noise_mv"]
        control.append("destroy all")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def frontend_response(folder, header_text, cells_text, vdd):
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    log = spicelib.run(frontend_deck(vdd), folder, name="frontend_ac")
    values = spicelib.measures(log)
    if not math.isfinite(values.get("noise_mv", math.nan)) or values["noise_mv"] <= 0:
        raise spicelib.SimulationError(f"frontend deck printed no noise at CTLE code {NOISE_CODE}")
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
    """Even summer output for each tap state, from operating points.

    The summers hang on the CTLE, whose pads sit at the transmitter's common
    mode, so their inputs take the CTLE's own output common mode. No clock
    runs and no node is bistable, so each state is a plain operating point.
    """
    lines = ["* summer tap weights  output change per tap step",
             ".include header.spice", ".include cells.spice"]
    lines += supplies(vdd)
    lines += pad_sources()
    lines += front_end()
    lines += loaded_summers(vdd)
    control = [".control"]

    def set_code(prefix, value):
        for index, bit in enumerate(reversed(sign_magnitude(value, 6))):
            control.append(f"alter v{prefix}_{index} dc = {vdd if bit else 0}")

    def set_data(tap, high):
        control.append(f"alter vd{tap}p dc = {vdd if high else 0}")
        control.append(f"alter vd{tap}n dc = {0 if high else vdd}")

    def settle(name):
        control.extend(["op", f"let {name} = v(sp_e) - v(sn_e)", f"print {name}", "destroy all"])

    control.extend(["op", "let ctle_cm = (v(cp) + v(cn)) / 2", "print ctle_cm",
                    "let base = v(sp_e) - v(sn_e)", "print base", "destroy all"])
    for tap in (1, 2):
        set_code(f"t{tap}e", 31)
        for high in (True, False):
            set_data(tap, high)
            settle(f"tap{tap}_{'one' if high else 'zero'}")
        set_data(tap, True)
        set_code(f"t{tap}e", 0)
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def tap_weights(folder, header_text, cells_text, vdd):
    """Tap LSBs in mV a step, and the CTLE output common mode (ctle_cm, V) that biased them."""
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    log = spicelib.run(tap_deck(vdd), folder, name="taps")
    values = spicelib.measures(log)
    needed = ["tap1_one", "tap1_zero", "tap2_one", "tap2_zero", "ctle_cm"]
    missing = [n for n in needed if n not in values]
    if missing:
        raise spicelib.SimulationError(f"tap deck printed no {missing}")
    # b = +1 lowers the output by w, b = -1 raises it by w
    result = {f"tap{t}_lsb_mv": (values[f"tap{t}_zero"] - values[f"tap{t}_one"]) / 2 / 31 * 1e3
              for t in (1, 2)}
    result["ctle_cm"] = values["ctle_cm"]
    return result


# ----------------------------------------------------------------------------
# Large-signal pulse at the summer output
# ----------------------------------------------------------------------------

# The 30 lags reach 25 UI past the main cursor, where the tt tail is below
# 0.2 mV a cursor. The rms residual is refused above 5% of the main cursor.
PULSE_PHASES       = 32
PULSE_EARLY_UI     = 3
PULSE_LAGS         = 30
PULSE_ROWS         = tx.PRBS7_PERIOD
PULSE_MAX_STEP     = 2e-12
PULSE_MAX_RESIDUAL = 0.05


def pulse_plan():
    """First lag, bits sent and transient stop of the pulse deck.

    The first fitted row must have a sent bit in every lag. The operating
    point is a run of one level far longer than any in PRBS7, and rows that
    reach back into it tripled the worst residual at tt.
    """
    first_lag = int(math.floor(description.flight_time() / UI)) - PULSE_EARLY_UI
    bit_count = PULSE_LAGS - 1 + PULSE_ROWS
    stop = (first_lag + bit_count) * UI
    return first_lag, bit_count, stop


def pulse_deck(vdd, ctle_code, bits, stop):
    """PRBS from the bench transmitter through the channel into the loaded front end, no clocks."""
    lines = ["* large-signal pulse  bench transmitter, channel and loaded front end, clocks low",
             ".include header.spice", ".include cells.spice", f'.include "{CHANNEL}"']
    lines += supplies(vdd)
    lines += tx.transmitter_lines([int(b) for b in bits], UI, "txp", "txn").splitlines()
    lines += ["xch txp txn padp padn channel"]
    lines += front_end(ctle_code)
    lines += loaded_summers(vdd)
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {PULSE_MAX_STEP!r} {stop!r} 0 {PULSE_MAX_STEP!r}",
               "wrdata pulse_wave.txt v(sp_e,sn_e)", "rusage time", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def pulse_response(folder, header_text, cells_text, vdd, ctle_code):
    """Summer pulse of one +1 bit at this CTLE code, fitted to a PRBS transient (model.pulse.fit_pulse)."""
    from model.pulse import fit_pulse

    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    first_lag, bit_count, stop = pulse_plan()
    bits = np.array(tx.prbs7(bit_count), dtype=np.int8)
    log = spicelib.run(pulse_deck(vdd, ctle_code, bits, stop), folder, name="pulse")
    data = read_wrdata(folder / "pulse_wave.txt")
    if data.shape[1] != 2:
        raise spicelib.SimulationError("the pulse deck wrote no summer output")
    try:
        fit = fit_pulse(data[:, 0], data[:, 1] * 1e3, bits, UI, first_lag, PULSE_LAGS, PULSE_PHASES)
    except ValueError as error:
        raise spicelib.SimulationError(f"pulse deck: {error}") from error
    main = float(np.max(fit.p_mv))
    if main <= 0 or fit.residual_rms_mv > PULSE_MAX_RESIDUAL * main:
        raise spicelib.SimulationError(f"pulse fit residual {fit.residual_rms_mv:.3g} mV rms against a "
                                       f"main cursor of {main:.3g} mV")
    elapsed = re.search(r"total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.I)
    return {"ctle_code": int(ctle_code), "t_s": fit.t_s, "p_mv": fit.p_mv, "offset_mv": fit.offset_mv,
            "residual_rms_mv": fit.residual_rms_mv, "residual_worst_mv": fit.residual_worst_mv,
            "rows": fit.rows, "condition": fit.condition, "bits": int(bit_count),
            "stop_s": stop, "analysis_s": float(elapsed.group(1)) if elapsed else None}


# ----------------------------------------------------------------------------
# Model parameters and CTLE choice
# ----------------------------------------------------------------------------

def model_parameters(taps, steps, noise_mv):
    """Link model parameters from the tap weights, the DAC steps of the DAC tables and the noise.

    steps holds the data and auxiliary DAC steps in mV a code at the summer
    output, which the model keeps for the CTLE choice and the rail margins
    while its thresholds come from the tables. A nominal slicer's offset is
    zero by symmetry, and the die's own offsets replace it before training.
    """
    for kind in ("data", "aux"):
        if not (math.isfinite(steps[kind]) and steps[kind] > 0):
            raise ValueError(f"the {kind} DAC step is {steps[kind]} mV")
    return {
        "tap1_lsb_mv_e": taps["tap1_lsb_mv"], "tap1_lsb_mv_o": taps["tap1_lsb_mv"],
        "tap2_lsb_mv_e": taps["tap2_lsb_mv"], "tap2_lsb_mv_o": taps["tap2_lsb_mv"],
        "data_dac_step_mv_e": steps["data"], "data_dac_step_mv_o": steps["data"],
        "aux_dac_step_mv_e": steps["aux"], "aux_dac_step_mv_o": steps["aux"],
        "data_offset_mv_e": 0.0, "data_offset_mv_o": 0.0,
        "aux_offset_mv_e": 0.0, "aux_offset_mv_o": 0.0,
        "noise_sigma_mv": noise_mv,
    }


def response_record(response):
    return {str(code): {"freq_hz": [float(f) for f in freq],
                        "re": [float(v.real) for v in h], "im": [float(v.imag) for v in h]}
            for code, (freq, h) in response.items()}


def ctle_choice(response, params):
    """CTLE code that the model's small-signal sweep chooses."""
    from model.lane import choose_ctle_code, small_signal_pulses
    from model.params import check_parameters

    params = check_parameters(params)
    pulses = small_signal_pulses({"response": response_record(response)}, params)
    return choose_ctle_code(pulses, params)[0]


def pulse_check(response, params, pulse):
    """Large-signal peak against the small-signal pulse of the same code; a garbled pulse raises."""
    from model.lane import small_signal_pulses
    from model.params import check_parameters
    from model.pulse import against_small_signal, padded_pulse

    params = check_parameters(params)
    code = pulse["ctle_code"]
    # the one code goes in as code 0, the only table a single response makes
    t_ref, p_ref = small_signal_pulses({"response": response_record({0: response[code]})}, params)[0]
    try:
        t, p = padded_pulse(pulse["t_s"], pulse["p_mv"], params["ui_s"])
        ratio, shift = against_small_signal(t, p, t_ref, p_ref, params["ui_s"])
    except ValueError as error:
        raise spicelib.SimulationError(f"pulse deck: {error}") from error
    return {"peak_mv": float(p.max()), "small_signal_peak_mv": float(p_ref.max()),
            "peak_ratio": ratio, "peak_shift_s": shift}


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
    data = read_wrdata(folder / "waves.txt")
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

    ci_rises = crossings(time, ci, vdd / 2)
    ck_rises = crossings(time, ck, vdd / 2)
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
    """Summer output step for a tap-1 edge driven through a real latch.

    input_cm must be the CTLE's output common mode at this corner (ctle_cm
    of the tap or front-end deck), since the CTLE drives the summer in the lane.
    """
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
    data = read_wrdata(folder / "settle.txt")
    time, set_node, out = data[:, 0], data[:, 1], data[:, 2]
    falls = crossings(time, set_node, vdd / 2, rising=False)
    falls = falls[falls > 200e-12]
    if len(falls) == 0:
        raise spicelib.SimulationError("settle deck: the latch never set")
    before = np.interp(290e-12, time, out)
    after = np.interp(590e-12, time, out)
    if abs(after - before) < 1e-3:
        raise spicelib.SimulationError("settle deck: tap 1 moved the summer output by under 1 mV")
    target = before + 0.9 * (after - before)
    reached = crossings(time, out, target, rising=after > before)
    reached = reached[reached > falls[0]]
    if len(reached) == 0:
        raise spicelib.SimulationError("settle deck: the output never reached 90%")
    return float((reached[0] - falls[0]) * 1e12), float((before - after) / 2 / 31 * 1e3)


# ----------------------------------------------------------------------------
# Auxiliary pairing on the deserialisers at every interpolator code
# ----------------------------------------------------------------------------

PI_CODES = 64

# Clocks, reset, sel and the data and auxiliary inputs come straight from
# sources with 10 ps edges, so each crossing lies in the middle of its edge.
# sel changes 50 ps after the rise of I that raises ck1g5, about when the
# logic's register would change it.
PAIRING_EDGE         = 10e-12
PAIRING_FIRST_RISE   = 200e-12
PAIRING_RELEASE_EDGE = 2
PAIRING_SEL_DELAY    = 50e-12
PAIRING_SETTLE_WORDS = 1
PAIRING_TAIL_WORDS   = 1
PAIRING_MAX_STEP     = 2e-12
PAIRING_DATA_SEED    = {"e": tx.PRBS7_SEED_ALL_ONES, "o": tx.PRBS7_SEED_LANE}
SEL_OF_OCTANT        = (2, 3, 3, 0, 0, 1, 1, 2)
PAIRING_OUTPUTS      = tuple(f"{kind}_{path}{bit}" for path in PATHS for kind in ("word", "err")
                             for bit in range(4))


def logic_aux_phase_offset(phases_ps, aux_delay_ps):
    """aux_phase_offset as the model sets it: code 0's auxiliary decision, in codes."""
    period_ps = PERIOD * 1e12
    return int(round((phases_ps[0] % period_ps + aux_delay_ps) / (period_ps / PI_CODES))) % PI_CODES


def logic_sel(pi_code, aux_phase_offset):
    """sel of both paths as the logic drives it, from the octant of the auxiliary decision."""
    return SEL_OF_OCTANT[((pi_code + aux_phase_offset) % PI_CODES) >> 3]


def logic_shift(pi_code, pi_align, aux_phase_offset):
    """Path bits by which the logic moves the error stream, +1 late and -1 early."""
    relative = (pi_code - pi_align + PI_CODES // 2) % PI_CODES - PI_CODES // 2
    arrival = relative + (aux_phase_offset + pi_align) % PI_CODES
    return 1 if arrival >= 56 else -1 if arrival < -8 else 0


def signed_phase_ps(phase_ps):
    period_ps = PERIOD * 1e12
    phase = phase_ps % period_ps
    return phase - period_ps if phase >= period_ps / 2 else phase


def pairing_plan(phases_ps, aux_delay_ps):
    """Every code in the order of its auxiliary sample, from half a period before the data sample.

    phase_ps is the auxiliary sample after the data sample of the bit that
    the logic pairs it with, whose code lies within half a turn of pi_align,
    and decision_ps is aux_delay_ps later. farthest is choose_sel of that
    decision, against the logic's sel.
    """
    phases = [float(phases_ps[code]) for code in range(PI_CODES)]
    if not all(math.isfinite(p) for p in phases):
        raise ValueError("the phase table holds a non-finite phase")
    if not (math.isfinite(aux_delay_ps) and aux_delay_ps > 0):
        raise ValueError(f"the auxiliary decision delay is {aux_delay_ps} ps")
    period_ps = PERIOD * 1e12
    offset = logic_aux_phase_offset(phases, aux_delay_ps)
    pi_align = int(np.argmin([abs(signed_phase_ps(p)) for p in phases]))
    origin = signed_phase_ps(phases[pi_align])
    codes = []
    for relative in range(-PI_CODES // 2, PI_CODES // 2):
        code = (pi_align + relative) % PI_CODES
        target = origin + relative * period_ps / PI_CODES
        phase = phases[code] + period_ps * round((target - phases[code]) / period_ps)
        decision = phase + aux_delay_ps
        codes.append({"code": code, "phase_ps": phase, "decision_ps": decision,
                      "sel": logic_sel(code, offset), "shift": logic_shift(code, pi_align, offset),
                      "farthest": choose_sel(decision)})
    return {"pi_align": pi_align, "aux_phase_offset": offset, "aux_delay_ps": float(aux_delay_ps),
            "codes": codes}


def pairing_schedule(plan):
    """Plan entry and comparison of each path bit from the first word on.

    A word holds the bits decided on four edges of I, from the one that
    raises ck1g5. The code steps every bit while sel holds, and a run of
    one sel is filled up to whole words with its last code. The word in
    flight when sel changes is not compared, so it repeats the last code.
    """
    codes = plan["codes"]
    entries = [0] * (4 * PAIRING_SETTLE_WORDS)
    compared = [False] * len(entries)
    start = 0
    while start < len(codes):
        end = start
        while end + 1 < len(codes) and codes[end + 1]["sel"] == codes[start]["sel"]:
            end += 1
        run = list(range(start, end + 1))
        run += [end] * (-len(run) % 4)
        entries += run
        compared += [True] * len(run)
        if end + 1 < len(codes):
            entries += [end] * 4
            compared += [False] * 4
        start = end + 1
    entries += [len(codes) - 1] * (4 * PAIRING_TAIL_WORDS)
    compared += [False] * (4 * PAIRING_TAIL_WORDS)
    return entries, compared


def bit_pwl(bits, times, vdd):
    """PWL points of a bit stream whose crossings lie at the given times."""
    half = PAIRING_EDGE / 2
    level = [0.0, float(vdd)]
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            points += [(times[index] - half, level[bits[index - 1]]), (times[index] + half, level[bits[index]])]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("bit edges overlap")
    return [f"{float(t)!r} {float(v)!r}" for t, v in points]


def pwl_lines(name, node, points):
    rows = [" ".join(points[i:i + 4]) for i in range(0, len(points), 4)]
    return [f"{name} {node} 0 pwl("] + [f"+ {row}" for row in rows] + ["+ )"]


def pairing_stimulus(plan):
    """Bits and edge times of the deck, with the shift and comparison of every path bit.

    Bit k of a path is decided on rise k of I (even) or the rise of IB after
    it (odd). The data input changes aux_delay_ps after that edge, and the
    auxiliary input aux_delay_ps after the auxiliary sample of the bit's
    code. The auxiliary bits alternate, so a slip by one bit flips every
    compared bit.
    """
    entries, compared = pairing_schedule(plan)
    first_word = PAIRING_RELEASE_EDGE + 2
    entries = [entries[0]] * first_word + entries
    compared = [False] * first_word + compared
    count = len(entries)
    codes = plan["codes"]
    delay = plan["aux_delay_ps"] * 1e-12
    rises = PAIRING_FIRST_RISE + PERIOD * np.arange(count)
    phase = np.array([codes[i]["phase_ps"] for i in entries]) * 1e-12
    stimulus = {"entry": np.array(entries), "rises": rises, "first_word": first_word,
                "code": np.array([codes[i]["code"] for i in entries]),
                "sel": np.array([codes[i]["sel"] for i in entries]),
                "shift": np.array([codes[i]["shift"] for i in entries]),
                "compared": np.array(compared)}
    for number, (path, half) in enumerate((("e", 0.0), ("o", PERIOD / 2))):
        stimulus[f"data_{path}"] = np.array(tx.prbs7(count, PAIRING_DATA_SEED[path]), dtype=np.int8)
        stimulus[f"aux_{path}"] = ((np.arange(count) + number) % 2).astype(np.int8)
        stimulus[f"data_{path}_times"] = rises + half + delay
        stimulus[f"aux_{path}_times"] = rises + half + phase + delay
    # sel changes with the first bit of a word, which the schedule ensures
    changes = np.nonzero(np.diff(stimulus["sel"]))[0] + 1
    if np.any((changes - first_word) % 4):
        raise ValueError("sel changes inside a word")
    stimulus["sel_times"] = rises[changes] + PAIRING_SEL_DELAY
    stimulus["sel_values"] = np.concatenate(([stimulus["sel"][0]], stimulus["sel"][changes]))
    # the last word is presented on the fall of ck1g5 three edges after its
    # last bit and read on the rise two edges later
    stimulus["stop"] = float(rises[-1] + 5 * PERIOD + 100e-12)
    return stimulus


def pairing_deck(vdd, stimulus):
    """Both deserialiser paths on one divider, the auxiliary inputs stepping through every code."""
    rises = stimulus["rises"]
    edge = PAIRING_EDGE
    lines = ["* aux pairing  both deserialiser paths at every interpolator code",
             ".include header.spice", ".include cells.spice",
             f"vdd vdd 0 pwl(0 0 100p {vdd})"]

    # clocks, reset and sel
    high = PERIOD / 2 - edge
    for name, shift in (("ci", 0.0), ("cq", 0.25), ("cib", 0.5), ("cqb", 0.75)):
        start = float(rises[0] - edge / 2 + shift * PERIOD)
        lines.append(f"v{name} {name} 0 pulse(0 {vdd} {start!r} {edge!r} {edge!r} {high!r} {PERIOD!r})")
    release = float(rises[PAIRING_RELEASE_EDGE] + PERIOD / 4)
    lines.append(f"vrst rstb 0 pwl(0 0 {release - edge / 2!r} 0 {release + edge / 2!r} {vdd})")
    times = np.concatenate(([0.0], stimulus["sel_times"]))
    for bit in (1, 0):
        values = [(int(s) >> bit) & 1 for s in stimulus["sel_values"]]
        lines += pwl_lines(f"vsel{bit}", f"sel{bit}", bit_pwl(values, times, vdd))

    # data and auxiliary bits
    for path in PATHS:
        for kind in ("data", "aux"):
            node = f"{kind[0]}_{path}"
            lines += pwl_lines(f"v{node}", node, bit_pwl(stimulus[f"{kind}_{path}"],
                                                        stimulus[f"{kind}_{path}_times"], vdd))

    lines += ["xdiv ci cib ck3g ck1g5 rstb vdd 0 divider",
              "xde d_e a_e ci cib cq cqb ck3g ck1g5 sel1 sel0",
              "+ word_e3 word_e2 word_e1 word_e0 err_e3 err_e2 err_e1 err_e0 vdd 0 deser",
              "xdo d_o a_o cib ci cqb cq ck3g ck1g5 sel1 sel0",
              "+ word_o3 word_o2 word_o1 word_o0 err_o3 err_o2 err_o1 err_o0 vdd 0 deser"]
    lines += wires(["ci", "cib", "cq", "cqb", "ck3g", "d_e", "a_e", "d_o", "a_o"])
    # the logic's inputs, one gate each
    lines += [f"cin_{net} {net} 0 {{0.5f + 1f * wire_scale}}" for net in PAIRING_OUTPUTS + ("ck1g5",)]
    probes = ["v(ck1g5)"] + [f"v({net})" for net in PAIRING_OUTPUTS]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {PAIRING_MAX_STEP!r} {stimulus['stop']!r} 0 {PAIRING_MAX_STEP!r}",
               "wrdata pairing_wave.txt " + " ".join(probes), "rusage time", "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_words(time, ck1g5, outputs, vdd):
    """Path streams of word and err bits, read on each rise of ck1g5 after its first fall.

    outputs maps each of PAIRING_OUTPUTS to its wave, and the streams come
    back word[0] first, as word_e, err_e, word_o and err_o.
    """
    missing = [name for name in PAIRING_OUTPUTS if name not in outputs]
    if missing:
        raise spicelib.SimulationError(f"the pairing deck wrote no {missing}")
    falls = crossings(time, ck1g5, vdd / 2, rising=False)
    if falls.size == 0:
        raise spicelib.SimulationError("ck1g5 never fell")
    rises = crossings(time, ck1g5, vdd / 2)
    rises = rises[rises > falls[0]]
    if rises.size < 2:
        raise spicelib.SimulationError("ck1g5 rose fewer than twice after its first fall")
    streams = {}
    for path in PATHS:
        for kind in ("word", "err"):
            bits = np.array([np.interp(rises, time, outputs[f"{kind}_{path}{bit}"]) > vdd / 2
                             for bit in range(4)], dtype=np.int8)
            streams[f"{kind}_{path}"] = bits.T.reshape(-1)
    return streams


def pairing_errors(sent_data, sent_aux, shift, compared, data, aux, max_lag):
    """Compared auxiliary bits that do not reach the logic beside their own data bit.

    data[n] and aux[n] are the received streams of one path and sent_data[n
    + lag] the data bit in slot n, at the lag of 0..max_lag with the fewest
    data errors. The logic pairs aux[n + shift] with that bit. A compared bit
    counts when its data slot or its paired auxiliary slot holds the wrong
    bit. Returns the count, the compared bits and the lag.
    """
    streams = [np.asarray(s) for s in (sent_data, sent_aux, shift, compared, data, aux)]
    if any(s.ndim != 1 for s in streams) or len({s.size for s in streams[:4]}) != 1:
        raise ValueError("the sent streams must be one-dimensional and of equal length")
    if streams[4].size != streams[5].size:
        raise ValueError("the received data and auxiliary streams differ in length")
    sent_data, sent_aux, shift, compared, data, aux = streams
    for name, bits in (("sent data", sent_data), ("sent auxiliary", sent_aux),
                       ("received data", data), ("received auxiliary", aux)):
        if not np.isin(bits, (0, 1)).all():
            raise ValueError(f"the {name} stream holds a value other than 0 and 1")
    if not np.isin(shift, (-1, 0, 1)).all():
        raise ValueError("a shift lies outside -1..+1")
    if not compared.any():
        raise ValueError("no bit is compared")
    index = np.nonzero(compared)[0]
    best = None
    for lag in range(max_lag + 1):
        slots = index - lag
        paired = slots + shift[index]
        if min(slots.min(), paired.min()) < 0 or max(slots.max(), paired.max()) >= data.size:
            continue
        wrong = int(np.count_nonzero(data[slots] != sent_data[index]))
        if best is None or wrong < best[0]:
            best = (wrong, lag)
    if best is None:
        raise ValueError("the received streams do not cover the compared bits at any lag")
    if best[0] > index.size // 4:
        raise ValueError(f"the data words follow the sent bits at no lag ({best[0]} of {index.size} wrong)")
    lag = best[1]
    slots = index - lag
    wrong = (data[slots] != sent_data[index]) | (aux[slots + shift[index]] != sent_aux[index])
    return int(np.count_nonzero(wrong)), int(index.size), lag


def aux_pairing(folder, header_text, cells_text, vdd, phases_ps, aux_delay_ps):
    """Auxiliary bits on both transistor deserialisers that miss their data bit over every code."""
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    plan = pairing_plan(phases_ps, aux_delay_ps)
    stimulus = pairing_stimulus(plan)
    log = spicelib.run(pairing_deck(vdd, stimulus), folder, name="pairing")
    data = read_wrdata(folder / "pairing_wave.txt")
    if data.shape[1] != 2 + len(PAIRING_OUTPUTS):
        raise spicelib.SimulationError("the pairing deck wrote too few waves")
    if data[-1, 0] < stimulus["stop"] - 1e-12:
        raise spicelib.SimulationError(f"the pairing transient ended at {data[-1, 0]:.4g} s")
    outputs = dict(zip(PAIRING_OUTPUTS, data[:, 2:].T))
    streams = read_words(data[:, 0], data[:, 1], outputs, vdd)
    errors, bits = 0, 0
    for path in PATHS:
        try:
            wrong, compared, _ = pairing_errors(stimulus[f"data_{path}"], stimulus[f"aux_{path}"],
                                                stimulus["shift"], stimulus["compared"],
                                                streams[f"word_{path}"], streams[f"err_{path}"],
                                                max_lag=stimulus["first_word"] + 12)
        except ValueError as error:
            raise spicelib.SimulationError(f"pairing deck, path {path}: {error}") from error
        errors += wrong
        bits += compared
    elapsed = re.search(r"total analysis time \(seconds\) = ([0-9.eE+-]+)", log, re.I)
    codes = plan["codes"]
    return {"errors": errors, "bits": bits,
            "codes": len({int(c) for c in stimulus["code"][stimulus["compared"]]}),
            "sel_differences": sum(c["sel"] != c["farthest"] for c in codes),
            "early_codes": sum(c["shift"] < 0 for c in codes),
            "late_codes": sum(c["shift"] > 0 for c in codes),
            "pi_align": plan["pi_align"], "aux_phase_offset": plan["aux_phase_offset"],
            "cpu_s": float(elapsed.group(1)) if elapsed else math.nan}
