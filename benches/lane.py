# ============================================================================
# lane.py  transistor lane with PRBS7 through pads and channel
# ============================================================================
import argparse
import json
import math
import os
import sys

import numpy as np

from benches import blocks, logic_training, spicelib
from benches.measure import crossings, MeasureError, read_wrdata
from benches.codes import level_sources, sign_magnitude, unsigned
from model.codes import dac_shift_mv

ROOT = spicelib.ROOT
UI = blocks.UI
PERIOD = blocks.PERIOD
# The first compared bit must come after vbn and the slicer DAC bias have
# settled, both within 2 ns of the supply ramp, and comes at about 5.2 ns.
SETTLING_BITS = 24
COMPARED_BITS = 254
# the oldest word bit is read on the ck1g5 rise eight periods after its decision
DESER_LATENCY = 8 * PERIOD + 100e-12
LAUNCH_TIME   = 200e-12
RESET_AT      = 300e-12
MAX_STEP      = 2e-12
# Under a 2 ps maximum step the ff_cold lane stops about 6 ns in with a time
# step too small at node iref, with the bench clock edges aligned or not, so
# the fast process runs at 1 ps.
MAX_STEP_FAST = 1e-12
ERR_GUARD_MV  = 10.0
# 12 mV sigma of delvtrand on each of the two input devices of a slicer
SLICER_OFFSET_SIGMA_MV = 12.0 * math.sqrt(2)
VCM_REF       = "v(xlane.xterm.vcm_ref)"
GROUPS = ["term", "ctle", "sum", "slc", "clk", "des"]
GROUP_FIGURES = {
    "term": "energy_termination_pj_per_bit",
    "ctle": "energy_ctle_pj_per_bit",
    "sum": "energy_summers_pj_per_bit",
    "slc": "energy_slicers_pj_per_bit",
    "clk": "energy_clock_pj_per_bit",
    "des": "energy_deserialisers_pj_per_bit",
}


# ----------------------------------------------------------------------------
# Lane deck
# ----------------------------------------------------------------------------

def bus(name, count):
    return " ".join(f"{name}_{i}" for i in range(count - 1, -1, -1))


MISMATCH_PARAMS = tuple(f"dvt_{device}_{side}_{path}" for path in ("e", "o")
                        for device in ("sum", "data", "aux") for side in ("p", "n"))


def mismatch_line(mismatch):
    """rx_lane parameters for a mismatched die, delvtrand in volts."""
    if not mismatch:
        return []
    unknown = sorted(set(mismatch) - set(MISMATCH_PARAMS))
    if unknown:
        raise KeyError(f"unknown mismatch parameters {unknown}")
    values = {name: float(mismatch.get(name, 0.0)) for name in MISMATCH_PARAMS}
    if not all(math.isfinite(v) and abs(v) < 0.2 for v in values.values()):
        raise ValueError("mismatch delvtrand must be finite and under 200 mV")
    return ["+ " + " ".join(f"{name}={values[name]:.6g}" for name in MISMATCH_PARAMS[i:i + 6])
            for i in range(0, len(MISMATCH_PARAMS), 6)]


def lane_deck(vdd, codes, tx_lines, clock_delay, stop, reset_at, max_step=MAX_STEP, mismatch=None):
    lines = ["* Cinra lane  PRBS7 through pads and channel",
             ".include header.spice", ".include cells.spice",
             f'.include "{ROOT / "spice" / "rx_path.sp"}"',
             f'.include "{ROOT / "spice" / "rx_lane.sp"}"',
             f'.include "{ROOT / "channel" / "channel.sp"}"']

    # supplies, one per energy group, ramped so that the operating point
    # starts from an unpowered lane
    lines += [f"vdd_{g} vdd_{g} 0 pwl(0 0 100p {vdd})" for g in GROUPS]
    lines += ["iref vdd_term iref pwl(0 0 100p 20u)"]

    # transmitter and channel
    lines += tx_lines
    lines += ["xch txp txn padp padn channel"]

    # bench clocks, reset and calibration level
    lines += blocks.bench_clocks(clock_delay)
    lines += [f"vrst rstsrc 0 pwl(0 0 {reset_at!r} 0 {reset_at + 20e-12!r} {vdd})",
              "rrst rstsrc rstb 100", "vcal cal_en 0 0"]

    # register codes
    lines += level_sources("ctle", "ctle", unsigned(codes["ctle_code"], 4))
    lines += level_sources("pi", "pi", unsigned(codes["pi_code"], 6))
    for name in ("tap1e", "tap2e", "tap1o", "tap2o"):
        lines += level_sources(name, name, sign_magnitude(codes[name], 6))
    for name in ("dacde", "dacae", "dacdo", "dacao"):
        lines += level_sources(name, name, sign_magnitude(codes[name], 8))
    lines += level_sources("sele", "sele", unsigned(codes["sel_e"], 2))
    lines += level_sources("selo", "selo", unsigned(codes["sel_o"], 2))

    outputs = " ".join([bus("worde", 4), bus("erre", 4), bus("wordo", 4), bus("erro", 4)])
    lines += [
        "xlane padp padn ckip ckin ckqp ckqn iref rstb cal_en",
        f"+ {bus('ctle', 4)} {bus('pi', 6)}",
        f"+ {bus('tap1e', 6)} {bus('tap2e', 6)} {bus('tap1o', 6)} {bus('tap2o', 6)}",
        f"+ {bus('dacde', 8)} {bus('dacae', 8)} {bus('dacdo', 8)} {bus('dacao', 8)}",
        f"+ {bus('sele', 2)} {bus('selo', 2)}",
        f"+ {outputs} ck1g5",
        "+ " + " ".join(f"vdd_{g}" for g in GROUPS) + " 0 rx_lane",
    ]
    lines += mismatch_line(mismatch)

    # logic inputs as loads
    for net in outputs.split() + ["ck1g5"]:
        lines.append(f"cin_{net} {net} 0 {{0.5f + 1f * wire_scale}}")

    probes = (["v(ck1g5)", "v(xlane.vbn)", VCM_REF, "v(xlane.ci)", "v(xlane.cib)", "v(xlane.ck)", "v(xlane.ckb)",
               "v(xlane.xeven.sump,xlane.xeven.sumn)", "v(xlane.xodd.sump,xlane.xodd.sumn)",
               "v(xlane.qe,xlane.qeb)", "v(xlane.qo,xlane.qob)", "v(padp,padn)"]
              + [f"v({n})" for n in outputs.split()]
              + [f"i(vdd_{g})" for g in GROUPS])
    saves = sorted({p[2:-1].split(",")[0] for p in probes if p.startswith("v(")}
                   | {n for p in probes if p.startswith("v(") and "," in p for n in [p[2:-1].split(",")[1]]})
    lines += [".save " + " ".join(f"v({s})" for s in saves) + " " + " ".join(f"i(vdd_{g})" for g in GROUPS)]
    # The whole lane has no operating point at full supply, so it powers up
    # from zero. abstol is raised because the gate leakage of the code inputs
    # otherwise stops the time step at clock edges, and 10 Gohm on every node
    # gives the unpowered lane an operating point at -40 C.
    lines += [".options abstol=1e-10 rshunt=1e10"]
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {max_step!r} {stop!r} 0 {max_step!r}",
               "wrdata lane_wave.txt " + " ".join(probes),
               "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", probes


# ----------------------------------------------------------------------------
# Blocks and model
# ----------------------------------------------------------------------------

def cpu_seconds():
    """User and system time of this process and of its finished children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def characterise(folder, corner, header_text, cells_text, pairing_deck=True):
    """Block figures and the die's slicer figures at this corner, as the link model takes them."""
    from concurrent.futures import ThreadPoolExecutor

    vdd = spicelib.corners()[corner]["vdd"]
    sub = lambda name: spicelib.prepare_folder(folder / name)

    def front_end_taps_and_phases():
        response, fe_values = blocks.frontend_response(sub("frontend"), header_text, cells_text, vdd)
        missing = [key for key in ("out_cm", "ctle_cm", "noise_mv") if key not in fe_values]
        if missing:
            raise spicelib.SimulationError(f"frontend deck printed no {missing}")
        taps = blocks.tap_weights(sub("taps"), header_text, cells_text, vdd)
        phases = blocks.pi_phases(sub("phases"), header_text, cells_text, vdd)
        return response, fe_values, taps, phases

    # The block decks run beside the die's decks, at most two at a time,
    # and the pulse deck waits for both, since its CTLE code needs the DAC
    # step.
    with ThreadPoolExecutor(max_workers=2) as pool:
        stage("front end, taps and interpolator phases")
        first = pool.submit(front_end_taps_and_phases)
        die = die_slicers(sub("die"), header_text, cells_text, vdd, pool=pool)
        response, fe_values, taps, phases = first.result()
    params = blocks.model_parameters(taps, die["steps"], fe_values["noise_mv"])
    code = blocks.ctle_choice(response, params)

    # the deserialisers' pairing deck runs beside the pulse deck, in the
    # blocks bench only, since the lane bench at ff_cold is near its CPU limit
    pairing = None
    stage(f"pulse at CTLE code {code}" + (" and the deserialisers' pairing" if pairing_deck else ""))
    with ThreadPoolExecutor(max_workers=1) as pool:
        if pairing_deck:
            pairing = pool.submit(blocks.aux_pairing, sub("pairing"), header_text, cells_text, vdd,
                                  phases["ck_minus_ci_ps"], die["clk_to_q_ps"])
        pulse = blocks.pulse_response(sub("pulse"), header_text, cells_text, vdd, code)
        pulse.update(blocks.pulse_check(response, params, pulse))
        if pairing is not None:
            pairing = pairing.result()
    report("pulse_ctle_code", pulse["ctle_code"], "small-signal sweep")
    report("pulse_peak_mv", pulse["peak_mv"], "schematic, large-signal transient, fitted")
    report("pulse_small_signal_peak_mv", pulse["small_signal_peak_mv"], "schematic, small-signal")
    report("pulse_fit_residual_mv", pulse["residual_rms_mv"], "rms over every row and phase")
    report("pulse_fit_worst_mv", pulse["residual_worst_mv"])
    report("pulse_fit_offset_mv", pulse["offset_mv"])
    report("pulse_bits", pulse["bits"], "PRBS7 bits sent")
    if pulse["analysis_s"] is not None:
        report("pulse_analysis_s", pulse["analysis_s"], "ngspice analysis time of the pulse deck, wall")
    report("ctle_cm_v", taps["ctle_cm"], "schematic, CTLE output common mode under both summers")
    if pairing is not None:
        report("aux_pairing_errors", pairing["errors"],
               "schematic, both deserialisers, every interpolator code with the logic's sel and shift, "
               "word in flight at each change of sel not compared")
        report("aux_pairing_bits", pairing["bits"], "auxiliary bits compared")
        report("aux_pairing_codes", pairing["codes"], "interpolator codes compared")
        report("aux_pairing_early_codes", pairing["early_codes"], "codes whose error bit the logic takes one bit early")
        report("aux_pairing_late_codes", pairing["late_codes"], "codes whose error bit the logic takes one bit late")
        report("aux_pairing_sel_differences", pairing["sel_differences"],
               "codes where the logic's sel is not choose_sel of the decision")
        report("aux_pairing_cpu_s", pairing["cpu_s"], "ngspice, pairing deck")
    return {"response": response, "params": params, "slicer": {"clk_to_q_ps": {0: die["clk_to_q_ps"]}},
            "phases": phases, "pulse": pulse, "input_cm": fe_values["out_cm"], "ctle_cm": taps["ctle_cm"],
            "vdd": vdd, "die": die}


def figures_record(figures):
    """Block figures as a JSON-ready dictionary, read back by model.lane.from_figures."""
    slicer = {key: {str(code): float(value) for code, value in table.items()}
              for key, table in figures["slicer"].items()}
    phases = {"ck_minus_ci_ps": {str(code): float(value)
                                 for code, value in figures["phases"]["ck_minus_ci_ps"].items()},
              "clkbuf_delay_ps": float(figures["phases"]["clkbuf_delay_ps"])}
    pulse = {key: ([float(v) for v in value] if key in ("t_s", "p_mv") else value)
             for key, value in figures["pulse"].items()}
    die = figures["die"]
    return {"source": "schematic block benches", "response": blocks.response_record(figures["response"]),
            "params": figures["params"], "slicer": slicer, "phases": phases, "pulse": pulse,
            "input_cm": figures["input_cm"], "ctle_cm": figures["ctle_cm"], "vdd": figures["vdd"],
            "dac_tables_mv": {kind: [list(pair) for pair in table] for kind, table in die["tables"].items()},
            "die": {"seeds": list(DIE_SEEDS), "offsets_mv": dict(die["offsets"]),
                    "summer_offsets_mv": dict(die["summer_offsets"]), "steps_mv": dict(die["steps"]),
                    "clk_to_q_ps": die["clk_to_q_ps"], "dac_zero_mv": dict(die["zeros"]),
                    "dac_table_bracket_mv": die["bracket_mv"]}}


# The lane's die: one mismatch seed a path, drawn as the offset bench draws
# its seeds, even path first
DIE_SEEDS = ("ibis", "juniper")


def die_mismatch(seeds=DIE_SEEDS):
    """rx_lane delvtrand parameters of the die, volts."""
    from benches import offset

    mismatch = {}
    for name, path in zip(seeds, ("e", "o")):
        for device, value in offset.draw(name).items():
            kind, side = device.split("_")
            mismatch[f"dvt_{kind}_{side}_{path}"] = value
    return mismatch


def die_slicers(folder, header_text, cells_text, vdd, seeds=DIE_SEEDS, pool=None):
    """Slicer figures of the die and of nominal paths at the summer outputs, cal state.

    Returns the die's four slicer offsets and two summer offsets (mV), each
    slicer kind's DAC table from the table decks of the offset bench
    (offset.dac_tables) with its threshold at code 0 and the widest search
    bracket, the DAC steps read from the tables, and the median
    clock-to-output delay of the die's slicers (ps). The decks go to pool
    when one is given, else they run one after another.
    """
    from benches import offset

    stage("common mode of the cal state")
    common_folder = spicelib.prepare_folder(folder / "common_mode")
    (common_folder / "header.spice").write_text(header_text)
    (common_folder / "cells.spice").write_text(cells_text)
    common, gain, _ = offset.common_mode(common_folder, vdd)

    paths = [{"name": name, "dvt": offset.draw(name), "codes": {"data": 0, "aux": 0},
              "levels_v": [level * 1e-3 / gain for level in offset.RAW_LEVELS_MV]} for name in seeds]
    table_paths = offset.table_paths()
    stage(f"{len(table_paths)} DAC table decks over {len(offset.table_codes())} codes and the die deck")
    jobs = [(offset.run_table, folder / path["name"], header_text, cells_text, vdd, common, path)
            for path in table_paths]
    jobs.append((offset.run_slicers, folder / "slicers", header_text, cells_text, vdd, common, paths, "die"))
    if pool is None:
        results = [job[0](*job[1:]) for job in jobs]
    else:
        results = [run.result() for run in [pool.submit(*job) for job in jobs]]
    found, (entries, delays) = results[:-1], results[-1]
    tables, zeros = offset.dac_tables(found)
    die = die_figures(entries, delays, tables, offset.table_steps(tables), seeds)
    die.update(zeros=zeros, bracket_mv=offset.worst_bracket(found))
    return die


def die_figures(entries, delays, tables, steps, seeds=DIE_SEEDS):
    """The die deck's entries as offsets and summer offsets by path, with the other slicer figures."""
    by_name = {entry["name"]: entry for entry in entries}
    missing = [name for name in seeds if name not in by_name]
    if missing:
        raise MeasureError(f"the die deck holds no path of seeds {missing}")
    offsets, summer_offsets = {}, {}
    for name, path in zip(seeds, ("e", "o")):
        for kind in ("data", "aux"):
            offsets[f"{kind}_{path}"] = float(by_name[name][kind]["offset_mv"])
        summer_offsets[path] = float(by_name[name]["summer_offset_mv"])
    values = list(offsets.values()) + list(summer_offsets.values())
    if not all(math.isfinite(v) for v in values):
        raise MeasureError("a die offset is not finite")
    if len(delays) == 0:
        raise MeasureError("no latch output rose in the die deck")
    return {"offsets": offsets, "summer_offsets": summer_offsets, "tables": dict(tables), "steps": dict(steps),
            "clk_to_q_ps": float(np.median(delays)) * 1e12}


def aux_levels_mv(record, summer_offsets, table=None):
    """Auxiliary threshold of each path against the lane's summer output, mV.

    The shift of the trained code comes from the auxiliary DAC table, or is
    the code times the step without one. The lane's summer output carries
    the summer's own offset (its intercept in the die deck), where the
    model's summer output has none.
    """
    parameters = record["parameters"]
    levels = {}
    for path in ("e", "o"):
        shift = dac_shift_mv(int(record["codes"][f"dac_a{path}"]), parameters[f"aux_dac_step_mv_{path}"], table)
        # offset_mv of the die deck is the threshold less the summer intercept, so the intercept adds back
        level = shift + parameters[f"aux_offset_mv_{path}"] + summer_offsets[path]
        if not math.isfinite(level):
            raise ValueError(f"the auxiliary level of path {path} is not finite")
        levels[path] = float(level)
    return levels


def level_rail_margin(record):
    """Codes between the DAC rail and the larger auxiliary level plus a 4-sigma slicer trim."""
    margins = []
    for path in ("e", "o"):
        step = float(record["parameters"][f"aux_dac_step_mv_{path}"])
        if not (math.isfinite(step) and step > 0):
            raise ValueError(f"auxiliary DAC step of path {path} is {step}")
        trim = math.ceil(4 * SLICER_OFFSET_SIGMA_MV / step)
        margins.append(127 - abs(int(record["codes"][f"dac_a{path}"])) - trim)
    return min(margins)


def aux_offset_ps(phases, pi_code):
    """Auxiliary clock edge after the data clock edge at this code, in [-P/2, P/2)."""
    period_ps = PERIOD * 1e12
    offset = phases["ck_minus_ci_ps"][pi_code] % period_ps
    return offset - period_ps if offset >= period_ps / 2 else offset


# ----------------------------------------------------------------------------
# Measurements on the lane waveforms
# ----------------------------------------------------------------------------

def load_waves(path, probes):
    data = read_wrdata(path)
    if data.shape[1] != len(probes) + 1:
        raise spicelib.SimulationError(f"{path} holds {data.shape[1] - 1} vectors, expected {len(probes)}")
    # ngspice writes a repeated time point at some breakpoints
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    waves = {"time": data[:, 0]}
    for index, probe in enumerate(probes):
        waves[probe] = data[:, index + 1]
    return waves


def probe(waves, name):
    """One waveform of the lane, which must be present, finite and as long as time."""
    if "time" not in waves or name not in waves:
        raise spicelib.SimulationError(f"the lane waveforms hold no {name}")
    wave = np.asarray(waves[name], dtype=float)
    if wave.shape != np.shape(waves["time"]) or not np.all(np.isfinite(wave)):
        raise ValueError(f"{name} is not a finite waveform on the time axis")
    return wave


def received_streams(waves, vdd):
    """Data and error streams in time order e0 o0 e1 o1 e2 o2 e3 o3, one word at each ck1g5 rise."""
    time = probe(waves, "time")
    rises = crossings(time, probe(waves, "v(ck1g5)"), vdd / 2, rising=True)
    if len(rises) == 0:
        raise spicelib.SimulationError("ck1g5 never rose")
    data, errors = [], []
    for index in range(4):
        for path in ("e", "o"):
            data.append(np.interp(rises, time, probe(waves, f"v(word{path}_{index})")) > vdd / 2)
            errors.append(np.interp(rises, time, probe(waves, f"v(err{path}_{index})")) > vdd / 2)
    # one row a rise, eight bits a row in serial order
    data = np.stack(data, axis=1).reshape(-1).astype(np.int8)
    errors = np.stack(errors, axis=1).reshape(-1).astype(np.int8)
    return data, errors, np.repeat(rises, 8)


def compare_bits(sent, received, settling):
    from benches.measure import align_and_compare

    first = align_and_compare(sent, received, max_shift=len(received) - COMPARED_BITS - settling,
                              min_bits=COMPARED_BITS + settling)
    shift = first.shift
    usable = min(len(sent), len(received) - shift)
    index = np.arange(settling, usable)
    errors = int(np.count_nonzero(sent[index] != received[index + shift]))
    return errors, len(index), shift


def sampling_times(waves, clock, vdd, t_first, t_last):
    times = crossings(waves["time"], waves[clock], vdd / 2, rising=True)
    return times[(times > t_first) & (times < t_last)]


def latch_delay_ps(waves, vdd, t_first):
    """Slowest data clock edge to q/qb crossing of the even and odd data latches."""
    time = probe(waves, "time")
    worst = []
    for clock, latch in (("v(xlane.ci)", "v(xlane.qe,xlane.qeb)"), ("v(xlane.cib)", "v(xlane.qo,xlane.qob)")):
        clocks = crossings(time, probe(waves, clock), vdd / 2, rising=True)
        output = probe(waves, latch)
        changes = np.concatenate([crossings(time, output, 0.0, rising=r) for r in (True, False)])
        delays = []
        for change in changes[changes > t_first]:
            before = clocks[clocks < change]
            if len(before):
                delays.append(change - before[-1])
        if not delays:
            raise spicelib.SimulationError(f"{latch} never changed state after its clock")
        worst.append(max(delays))
    return max(worst) * 1e12


def time_wave(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and waveform must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform must be finite on an increasing time axis")
    return time, wave


def settling_time(time, wave, fraction=0.01, tail=1e-9):
    """Time after which a waveform stays within a fraction of its final value.

    The final value is the mean over the last tail seconds.
    """
    time, wave = time_wave(time, wave)
    final = float(np.mean(wave[time >= time[-1] - tail]))
    band = fraction * abs(final)
    if band == 0:
        raise ValueError("the final value is zero")
    outside = np.nonzero(np.abs(wave - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise ValueError("the waveform ends outside its settling band")
    # crossing into the band between the last point outside and the next
    edge = final + band * np.sign(wave[last] - final)
    step = wave[last + 1] - wave[last]
    part = (edge - wave[last]) / step if step != 0 else 0.0
    return float(time[last] + np.clip(part, 0.0, 1.0) * (time[last + 1] - time[last]))


def settling_bound(time, wave, fraction=0.01, tail=1e-9):
    """settling_time, or the end of the waveform where it still drifts.

    A wave that moves by more than its settling band over the tail has no
    final value in the transient, so the end of the transient is the only
    bound on its settling.
    """
    time, wave = time_wave(time, wave)
    final = float(np.mean(wave[time >= time[-1] - tail]))
    start = float(np.interp(time[-1] - tail, time, wave))
    if abs(wave[-1] - start) > fraction * abs(final):
        return float(time[-1])
    return settling_time(time, wave, fraction, tail)


AUX_PATHS = (("e", 0, "v(xlane.ck)", "v(xlane.xeven.sump,xlane.xeven.sumn)"),
             ("o", 1, "v(xlane.ckb)", "v(xlane.xodd.sump,xlane.xodd.sumn)"))


def pair_error_bits(waves, vdd, errors, sent, shift, first_bit_time, aux_offset_s, levels_mv,
                    settling=SETTLING_BITS, guard_mv=ERR_GUARD_MV):
    """Error bits of both paths against the summer minus the auxiliary level.

    Received bit p holds sent bit p - shift, and even positions belong to the
    even path. Each error bit is read against the summer at the auxiliary
    clock edge nearest to its bit's data instant plus the auxiliary offset.
    Disagreements count only where the summer lies outside the guard band
    around the level.
    """
    from benches.measure import ErrCheck, err_check

    time = probe(waves, "time")
    errors = np.asarray(errors)
    sent = np.asarray(sent)
    if errors.ndim != 1 or sent.ndim != 1:
        raise ValueError("the error and sent streams must be one-dimensional")
    positions = np.arange(errors.size)
    slips, disagreements, both = 0, 0, True
    for path, slot, clock, summer in AUX_PATHS:
        chosen = positions[(positions % 2 == slot) & (positions - shift >= settling)
                           & (positions - shift < sent.size)]
        if chosen.size == 0:
            raise ValueError(f"no error bit of path {path} after the settling bits")
        sent_index = chosen - shift
        aux_times = crossings(time, probe(waves, clock), vdd / 2, rising=True)
        if aux_times.size == 0:
            raise spicelib.SimulationError(f"{clock} never rose")
        expected = first_bit_time + sent_index * UI + aux_offset_s
        nearest = aux_times[np.argmin(np.abs(aux_times[None, :] - expected[:, None]), axis=1)]
        far = np.abs(nearest - expected) > UI / 2
        if far.any():
            raise spicelib.SimulationError(f"no {clock} edge within half a UI of sent bit "
                                           f"{sent_index[far][0]}")
        summer_mv = 1e3 * np.interp(nearest, time, probe(waves, summer))
        level = levels_mv[path]
        check = err_check(sent[sent_index], errors[chosen], summer_mv, level)
        slips += check.err_slips
        both = both and check.both_values
        clear = np.abs(summer_mv - level) > guard_mv
        disagreements += err_check(sent[sent_index][clear], errors[chosen][clear],
                                   summer_mv[clear], level).err_disagreements
    return ErrCheck(slips, disagreements, both)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"   ({unit})" if unit else ""), flush=True)


def stage(text):
    print(f"lane: {text}", file=sys.stderr, flush=True)


def run_lane(folder, corner, header_text, cells_text, figures, record):
    from benches import tx
    from benches.measure import eye_from_waveform, energy_by_supply, worse_eye

    started = cpu_seconds()
    vdd = figures["vdd"]
    codes = dict(record["codes"])
    names = {"tap1e": "tap1_e", "tap2e": "tap2_e", "tap1o": "tap1_o", "tap2o": "tap2_o",
             "dacde": "dac_de", "dacae": "dac_ae", "dacdo": "dac_do", "dacao": "dac_ao"}
    for lane_name, register in names.items():
        codes[lane_name] = int(record["codes"][register])
    aux_offset = aux_offset_ps(figures["phases"], codes["pi_code"])

    # bit plan: bit k leaves at LAUNCH_TIME + k UI and is decided sample_time
    # later, and the transient ends when the last compared bit has been read
    sample_time = record["sample_time_s"]
    first_bit_time = LAUNCH_TIME + sample_time
    clkbuf_delay = figures["phases"]["clkbuf_delay_ps"] * 1e-12
    clock_delay = (first_bit_time - clkbuf_delay - blocks.BENCH_CLOCK_MIDDLE) % PERIOD
    stop = first_bit_time + (SETTLING_BITS + COMPARED_BITS - 1) * UI + DESER_LATENCY
    bit_count = int(math.ceil((stop - LAUNCH_TIME) / UI)) + 2
    bits = np.array(tx.prbs7(bit_count, seed=tx.PRBS7_SEED_LANE), dtype=np.int8)
    tx_text = tx.transmitter_lines([int(b) for b in bits], UI, "txp", "txn", t0=LAUNCH_TIME)
    max_step = MAX_STEP_FAST if spicelib.corners()[corner]["process"] == "ff" else MAX_STEP
    deck, probes = lane_deck(vdd, codes, tx_text.splitlines(), clock_delay, stop, reset_at=RESET_AT,
                             max_step=max_step, mismatch=die_mismatch())

    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    spicelib.run(deck, folder, name="lane")
    waves = load_waves(folder / "lane_wave.txt", probes)
    if waves["time"][-1] < stop - 1e-12:
        raise spicelib.SimulationError(f"the lane transient ended at {waves['time'][-1]:.4g} s")

    # bits
    data, errors, _ = received_streams(waves, vdd)
    prbs_errors, compared, shift = compare_bits(bits, data, SETTLING_BITS)

    # the same words through the RTL's checker
    from tb.replay import replay_words

    first = shift + SETTLING_BITS
    words = (data.size - first) // 16
    rtl_errors = replay_words([int(b) for b in data[first:first + 16 * words]], "prbs7",
                              folder=folder / "replay")
    rtl_bits = 16 * (words - 1)

    # eyes at the summer outputs, at the data clock edges
    first_sample = first_bit_time + SETTLING_BITS * UI
    last_sample = min(first_bit_time + (bit_count - 1) * UI, waves["time"][-1] - UI)
    eyes = []
    for clock, summer in (("v(xlane.ci)", "v(xlane.xeven.sump,xlane.xeven.sumn)"),
                          ("v(xlane.cib)", "v(xlane.xodd.sump,xlane.xodd.sumn)")):
        times = sampling_times(waves, clock, vdd, first_sample, last_sample)
        index = np.rint((times - first_bit_time) / UI).astype(int)
        keep = (index >= 0) & (index < bit_count)
        eyes.append(eye_from_waveform(waves["time"], waves[summer], times[keep], bits[index[keep]], UI))
    worst = worse_eye(*eyes)

    # error bits against the summer at the auxiliary clock
    levels_mv = aux_levels_mv(record, figures["die"]["summer_offsets"], figures["die"]["tables"]["aux"])
    pairing = pair_error_bits(waves, vdd, errors, bits, shift, first_bit_time, aux_offset * 1e-12,
                              levels_mv)

    # energy by supply group
    currents = {g: -waves[f"i(vdd_{g})"] for g in GROUPS}
    energy = energy_by_supply(waves["time"], currents, vdd, 1 / UI, t_start=first_sample,
                              t_stop=waves["time"][-1])

    latch_ps = latch_delay_ps(waves, vdd, first_sample)
    vbn_settle = settling_time(waves["time"], probe(waves, "v(xlane.vbn)"))
    vcm_settle = settling_bound(waves["time"], probe(waves, VCM_REF))
    model_height = record["eye"]["height_mv"]
    cpu_s = cpu_seconds() - started

    report("prbs7_errors", prbs_errors, "schematic, bits compared below")
    report("prbs7_bits", compared)
    report("rtl_prbs7_errors", rtl_errors, "RTL checker on the received words, first word seeds it")
    report("rtl_prbs7_bits", rtl_bits)
    report("eye_height_mv", worst.height_mv, "schematic, worse summer output")
    report("eye_width_ui", worst.width_ui)
    report("eye_height_even_mv", eyes[0].height_mv)
    report("eye_height_odd_mv", eyes[1].height_mv)
    report("energy_pj_per_bit", energy["total_pj_per_bit"])
    for group in GROUPS:
        report(GROUP_FIGURES[group], energy["pj_per_bit"][group])
    report("err_slips", pairing.err_slips)
    report("err_disagreements", pairing.err_disagreements,
           f"error bits against summer minus level, {ERR_GUARD_MV:g} mV guard")
    report("err_both_values", int(pairing.both_values))
    report("latch_delay_ps", latch_ps, "data clock to latch output, slower path")
    report("vbn_settle_ns", vbn_settle * 1e9, "vbn within 1% of its final value")
    report("first_compared_ns", first_sample * 1e9)
    report("vbn_margin_ns", (first_sample - vbn_settle) * 1e9, "first compared bit after vbn settles")
    report("vcm_settle_ns", vcm_settle * 1e9, "vcm_ref within 1% of its final value, or the stop if still moving")
    report("vcm_margin_ns", (first_sample - vcm_settle) * 1e9, "first compared bit after vcm_ref settles")
    report("err_level_e_mv", levels_mv["e"], "auxiliary level at the even summer output, summer offset included")
    report("err_level_o_mv", levels_mv["o"])
    report("model_eye_height_mv", model_height, "model")
    report("model_eye_error_pct", abs(model_height - worst.height_mv) / abs(worst.height_mv) * 100
           if worst.height_mv != 0 else 1e3)
    report("received_shift_bits", shift)
    report("lane_ui", bit_count, "bits sent")
    report("lane_stop_ns", stop * 1e9)
    report("lane_max_step_ps", max_step * 1e12)
    report("lane_cpu_s", cpu_s, "this process and ngspice")
    summary = {"corner": corner, "codes": codes, "prbs7_errors": prbs_errors, "prbs7_bits": compared,
               "rtl_prbs7_errors": rtl_errors, "rtl_prbs7_bits": rtl_bits,
               "eye": {"height_mv": worst.height_mv, "width_ui": worst.width_ui,
                       "even": list(eyes[0]), "odd": list(eyes[1])},
               "energy": energy, "err_slips": pairing.err_slips,
               "err_disagreements": pairing.err_disagreements, "latch_delay_ps": latch_ps,
               "vbn_settle_s": vbn_settle, "vcm_settle_s": vcm_settle, "first_compared_s": first_sample,
               "err_levels_mv": levels_mv,
               "model_eye_height_mv": model_height, "clock_delay_s": clock_delay, "stop_s": stop,
               "bits_sent": bit_count, "cpu_s": cpu_s}
    (folder / "lane_summary.json").write_text(json.dumps(summary, indent=2, default=float))
    return summary


# ----------------------------------------------------------------------------
# On-die eye scan
# ----------------------------------------------------------------------------

def scan_agreement(folder, figures, record, summary):
    """The RTL's eye scan on the model of the die against the transistor eye of each path."""
    from tb.build import SimulationError
    from tb.scan import scan_error_pct, scan_lane

    started = cpu_seconds()
    try:
        result = scan_lane(folder / "scan", figures, record)
    except SimulationError as error:
        raise spicelib.SimulationError(f"eye scan: {error}") from error
    scanned = result["heights_mv"]
    transistor = {"e": summary["eye"]["even"][0], "o": summary["eye"]["odd"][0]}
    report("scan_eye_height_even_mv", scanned["e"],
           f"RTL scan on the model, pi_code {result['pi_code']}, {result['words']} words a point")
    report("scan_eye_height_odd_mv", scanned["o"])
    report("scan_eye_error_pct", scan_error_pct(scanned, transistor),
           "model scan against schematic summer eye, worse path")
    report("scan_points", result["points"])
    report("scan_cpu_s", cpu_seconds() - started, "this process and Icarus")


def main():
    parser = argparse.ArgumentParser(description="Cinra lane bench at one corner.")
    parser.add_argument("--corner", default=spicelib.current_corner())
    parser.add_argument("--wire-scale", type=float, default=spicelib.current_wire_scale())
    parser.add_argument("--blocks-only", action="store_true")
    args = parser.parse_args()
    from benches import offset

    name = "blocks" if args.blocks_only else "lane"
    folder = spicelib.run_folder(name, args.corner)
    header_text = spicelib.header(args.corner, args.wire_scale)
    cells_text = spicelib.cells_text()
    try:
        started = cpu_seconds()
        figures = characterise(folder, args.corner, header_text, cells_text, pairing_deck=args.blocks_only)
        blocks_cpu = cpu_seconds() - started
        record_figures = figures_record(figures)
        (folder / "blocks_figures.json").write_text(json.dumps(record_figures, indent=1))
        for key in ("tap1_lsb_mv_e", "tap2_lsb_mv_e", "noise_sigma_mv"):
            report(key, figures["params"][key], "schematic block bench")
        report("clkbuf_delay_ps", figures["phases"]["clkbuf_delay_ps"])
        die = figures["die"]
        note = f"schematic, seeds {', '.join(DIE_SEEDS)}, cal state"
        report("data_dac_step_mv", die["steps"]["data"],
               f"schematic, nominal path, data DAC table at codes +-{offset.DATA_STEP_CODE}")
        report("aux_dac_step_mv", die["steps"]["aux"],
               f"schematic, nominal path, auxiliary DAC table at codes +-{offset.AUX_STEP_CODE}")
        report("clk_to_q_ps", die["clk_to_q_ps"], f"{note}, clock to qd, median")
        for name, value in die["offsets"].items():
            report(f"die_offset_{name}_mv", value, note)
        for path, value in die["summer_offsets"].items():
            report(f"die_summer_offset_{path}_mv", value, f"{note}, summer output at zero input")
        report("dac_table_codes", len(die["tables"]["aux"]), "schematic, codes searched on each slicer kind")
        report("dac_table_bracket_mv", die["bracket_mv"], "widest search bracket of the table")
        for kind, value in die["zeros"].items():
            report(f"dac_zero_{kind}_mv", value, f"schematic, nominal {kind} slicer's threshold at code 0")
        print(f"# DAC table shifts (mV, schematic, nominal paths): {offset.table_line(die['tables'])}", flush=True)
        report("blocks_cpu_s", blocks_cpu, "this process and ngspice, block and die decks")
        offsets = die["offsets"]

        started = cpu_seconds()
        stage("training on the model")
        record = logic_training.train(record_figures, folder / "logic", args.corner, offsets=offsets)
        (folder / "training.json").write_text(json.dumps(record, indent=2, default=float))
        report("adapt_word_clocks", logic_training.adapt_figure(record),
               f"RTL on the model, {record['status']}")
        report("training_cpu_s", cpu_seconds() - started)
        report("ctle_code", record["ctle_code"], "model")
        report("aux_phase_offset", record["aux_phase_offset"], "model")
        for name in ("pi_code", "tap1_e", "tap2_e", "tap1_o", "tap2_o", "dac_de", "dac_do",
                     "dac_ae", "dac_ao", "sel_e", "sel_o"):
            report(f"code_{name}", record["codes"][name], "RTL")
        if record["status"] == "ready":
            report("level_rail_margin_codes", level_rail_margin(record),
                   "auxiliary level plus a 4-sigma trim, codes inside the rail")
        if record["eye"] is not None:
            if args.blocks_only:
                report("model_eye_height_mv", record["eye"]["height_mv"], "model, RTL codes")
            report("margin_1e12_mv", record["eye"]["margin_1e12_mv"],
                   "model estimate, noise and 1 ps rms jitter")
            report("margin_1e12_ui", record["eye"]["margin_1e12_ui"])
        elif not args.blocks_only:
            raise spicelib.SimulationError(f"the RTL ended its bring-up with {record['status']}, "
                                           "so the lane has no trained codes")
        if not args.blocks_only:
            stage("transistor lane")
            summary = run_lane(folder, args.corner, header_text, cells_text, figures, record)
            stage("eye scan on the model")
            scan_agreement(folder, record_figures, record, summary)
    except (spicelib.SimulationError, ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
