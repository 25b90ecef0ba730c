# ============================================================================
# lane.py  transistor lane with PRBS7 through pads and channel
# ============================================================================
import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from benches import blocks, spicelib
from benches.codes import level_sources, sign_magnitude, unsigned

ROOT = spicelib.ROOT
UI = blocks.UI
PERIOD = blocks.PERIOD
SETTLING_BITS = 64
COMPARED_BITS = 254
GROUPS = ["term", "ctle", "sum", "slc", "clk", "des"]
GROUP_FIGURES = {
    "term": "energy_termination_pj_per_bit",
    "ctle": "energy_ctle_pj_per_bit",
    "sum": "energy_summers_pj_per_bit",
    "slc": "energy_slicers_pj_per_bit",
    "clk": "energy_clock_pj_per_bit",
    "des": "energy_deserialisers_pj_per_bit",
}
PRBS_SEED_NAME = "lane_prbs7"


# ----------------------------------------------------------------------------
# Lane deck
# ----------------------------------------------------------------------------

def bus(name, count):
    return " ".join(f"{name}_{i}" for i in range(count - 1, -1, -1))


def lane_deck(vdd, codes, tx_lines, clock_delay, stop, reset_at):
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
    lines += [f"vrst rstsrc 0 pwl(0 0 {reset_at:.6e} 0 {reset_at + 20e-12:.6e} {vdd})",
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

    # logic inputs as loads
    for net in outputs.split() + ["ck1g5"]:
        lines.append(f"cin_{net} {net} 0 {{0.5f + 1f * wire_scale}}")

    probes = (["v(ck1g5)", "v(xlane.ci)", "v(xlane.cib)", "v(xlane.ck)", "v(xlane.ckb)",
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
               f"tran 1p {stop:.6e} 0 1p",
               "wrdata lane_wave.txt " + " ".join(probes),
               "quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", probes


# ----------------------------------------------------------------------------
# Blocks and model
# ----------------------------------------------------------------------------

def characterise(folder, corner, header_text, cells_text):
    """Block figures at this corner, as the link model takes them."""
    vdd = spicelib.corners()[corner]["vdd"]
    sub = lambda name: spicelib.prepare_folder(folder / name)
    response, fe_values = blocks.frontend_response(sub("frontend"), header_text, cells_text, vdd)
    if "out_cm" not in fe_values or "noise_mv" not in fe_values:
        raise spicelib.SimulationError("frontend deck printed no out_cm or noise_mv")
    input_cm = fe_values["out_cm"]
    taps = blocks.tap_weights(sub("taps"), header_text, cells_text, vdd)
    slicer = blocks.slicer_thresholds(sub("slicer"), header_text, cells_text, vdd,
                                      [0, 40, -40], input_cm)
    thresholds = slicer["threshold_mv"]
    dac_step = (thresholds[40] - thresholds[-40]) / 80
    phases = blocks.pi_phases(sub("phases"), header_text, cells_text, vdd)
    settle_ps, _ = blocks.tap1_settle(sub("settle"), header_text, cells_text, vdd, input_cm)
    params = {
        "tap1_lsb_mv_e": taps["tap1_lsb_mv"], "tap1_lsb_mv_o": taps["tap1_lsb_mv"],
        "tap2_lsb_mv_e": taps["tap2_lsb_mv"], "tap2_lsb_mv_o": taps["tap2_lsb_mv"],
        "data_dac_step_mv_e": dac_step, "data_dac_step_mv_o": dac_step,
        "aux_dac_step_mv_e": dac_step, "aux_dac_step_mv_o": dac_step,
        "data_offset_mv_e": thresholds[0], "data_offset_mv_o": thresholds[0],
        "aux_offset_mv_e": thresholds[0], "aux_offset_mv_o": thresholds[0],
        "noise_sigma_mv": fe_values["noise_mv"],
    }
    return {"response": response, "params": params, "slicer": slicer, "phases": phases,
            "settle_ps": settle_ps, "input_cm": input_cm, "vdd": vdd}


def train(blocks_figures, corner):
    from channel import description
    from model.pulse import FrontEnd, Transfer, frequency_grid
    from model.training import train_link, training_record

    grid = frequency_grid(UI)[0]
    channel = Transfer(grid, description.transfer(grid))
    response = blocks_figures["response"]
    codes = sorted(response)
    freqs = response[codes[0]][0]
    frontend = FrontEnd(freqs, np.array([response[c][1].real for c in codes]),
                        np.array([response[c][1].imag for c in codes]))
    training = train_link(channel, frontend, blocks_figures["params"])
    return training_record(training, blocks_figures["params"], corner)


def interpolator_setting(phases, aux_delay_ps):
    """Interpolator code whose ck edge lies closest to ci, and the retiming edge for it."""
    period_ps = PERIOD * 1e12
    table = phases["ck_minus_ci_ps"]

    def circular(value):
        value = value % period_ps
        return min(value, period_ps - value)

    code = min(table, key=lambda c: circular(table[c]))
    offset = table[code] if table[code] < period_ps / 2 else table[code] - period_ps
    return code, offset, blocks.choose_sel(offset + aux_delay_ps)


# ----------------------------------------------------------------------------
# Measurements on the lane waveforms
# ----------------------------------------------------------------------------

def load_waves(path, probes):
    data = spicelib.read_wrdata(path)
    if data.shape[1] != len(probes) + 1:
        raise spicelib.SimulationError(f"{path} holds {data.shape[1] - 1} vectors, expected {len(probes)}")
    # ngspice writes a repeated time point at some breakpoints
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    waves = {"time": data[:, 0]}
    for index, probe in enumerate(probes):
        waves[probe] = data[:, index + 1]
    return waves


def received_streams(waves, vdd):
    """Data and error streams in time order e0 o0 e1 o1 e2 o2 e3 o3, one word at each ck1g5 rise."""
    time = waves["time"]
    rises = blocks.edges(time, waves["v(ck1g5)"], vdd / 2, rising=True)
    data, errors, when = [], [], []
    for edge in rises:
        for index in range(4):
            for path in ("e", "o"):
                data.append(int(np.interp(edge, time, waves[f"v(word{path}_{index})"]) > vdd / 2))
                errors.append(int(np.interp(edge, time, waves[f"v(err{path}_{index})"]) > vdd / 2))
                when.append(edge)
    return np.array(data, dtype=np.int8), np.array(errors, dtype=np.int8), np.array(when)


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
    times = blocks.edges(waves["time"], waves[clock], vdd / 2, rising=True)
    return times[(times > t_first) & (times < t_last)]


def latch_delay_ps(waves, vdd, t_first):
    """Slowest data clock edge to q/qb crossing of the even latch."""
    time = waves["time"]
    clocks = blocks.edges(time, waves["v(xlane.ci)"], vdd / 2, rising=True)
    crossings = np.concatenate([blocks.edges(time, waves["v(xlane.qe,xlane.qeb)"], 0.0, rising=r)
                                for r in (True, False)])
    delays = []
    for crossing in crossings[crossings > t_first]:
        before = clocks[clocks < crossing]
        if len(before):
            delays.append(crossing - before[-1])
    if not delays:
        raise spicelib.SimulationError("the even latch never changed state")
    return max(delays) * 1e12


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def report(name, value, unit=""):
    print(f"{name} = {value:.6g}" + (f"   ({unit})" if unit else ""), flush=True)


def run_lane(folder, corner, header_text, cells_text, figures, record, reuse=False):
    from benches import tx
    from benches.measure import eye_from_waveform, energy_by_supply, err_check, worse_eye

    vdd = figures["vdd"]
    codes = dict(record["codes"])
    aux_delay_ps = figures["slicer"]["clk_to_q_ps"][0]
    pi_code, aux_offset_ps, sel = interpolator_setting(figures["phases"], aux_delay_ps)
    codes.update(pi_code=pi_code, sel_e=sel, sel_o=sel)
    names = {"tap1e": "tap1_e", "tap2e": "tap2_e", "tap1o": "tap1_o", "tap2o": "tap2_o",
             "dacde": "dac_de", "dacae": "dac_ae", "dacdo": "dac_do", "dacao": "dac_ao"}
    for lane_name, model_name in names.items():
        codes[lane_name] = int(record["codes"][model_name])

    # timing: bit k leaves at t0 + k UI and is sampled sample_time_s later
    t0 = 200e-12
    sample_time = record["sample_time_s"]
    clkbuf_delay = figures["phases"]["clkbuf_delay_ps"] * 1e-12
    clock_delay = (t0 + sample_time - clkbuf_delay - 15e-12) % PERIOD
    latency_allowance = 1.5e-9
    stop = t0 + sample_time + (SETTLING_BITS + COMPARED_BITS + 40) * UI + latency_allowance
    bit_count = int(math.ceil((stop - t0) / UI)) + 2
    bits = np.array(tx.prbs7(bit_count, seed=tx.PRBS7_SEED_LANE), dtype=np.int8)
    tx_text = tx.transmitter_lines([int(b) for b in bits], UI, "txp", "txn", t0=t0)
    deck, probes = lane_deck(vdd, codes, tx_text.splitlines(), clock_delay, stop, reset_at=300e-12)

    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(cells_text)
    started = time.process_time()
    if not reuse:
        spicelib.run(deck, folder, name="lane")
    waves = load_waves(folder / "lane_wave.txt", probes)

    # bits
    data, errors, _ = received_streams(waves, vdd)
    prbs_errors, compared, shift = compare_bits(bits, data, SETTLING_BITS)

    # eyes at the summer outputs, at the data clock edges
    first_sample = t0 + sample_time + SETTLING_BITS * UI
    last_sample = min(t0 + sample_time + (bit_count - 1) * UI, waves["time"][-1] - UI)
    eyes = []
    for clock, summer in (("v(xlane.ci)", "v(xlane.xeven.sump,xlane.xeven.sumn)"),
                          ("v(xlane.cib)", "v(xlane.xodd.sump,xlane.xodd.sumn)")):
        times = sampling_times(waves, clock, vdd, first_sample, last_sample)
        index = np.rint((times - t0 - sample_time) / UI).astype(int)
        keep = (index >= 0) & (index < bit_count)
        eyes.append(eye_from_waveform(waves["time"], waves[summer], times[keep], bits[index[keep]], UI))
    worst = worse_eye(*eyes)

    # error bits against the summer at the auxiliary clock
    step = record["parameters"]["aux_dac_step_mv_e"]
    offset = record["parameters"]["aux_offset_mv_e"]
    slips, disagreements, both = 0, 0, True
    guard_mv = 10.0
    for path, clock, summer, dac in (("e", "v(xlane.ck)", "v(xlane.xeven.sump,xlane.xeven.sumn)", "dac_ae"),
                                     ("o", "v(xlane.ckb)", "v(xlane.xodd.sump,xlane.xodd.sumn)", "dac_ao")):
        slot = 0 if path == "e" else 1
        positions = np.arange(len(data))
        chosen = positions[(positions % 2 == slot) & (positions - shift >= SETTLING_BITS)
                           & (positions - shift < bit_count)]
        sent_index = chosen - shift
        aux_times = sampling_times(waves, clock, vdd, first_sample - UI, waves["time"][-1])
        expected_at = t0 + sample_time + sent_index * UI + aux_offset_ps * 1e-12
        nearest = aux_times[np.argmin(np.abs(aux_times[None, :] - expected_at[:, None]), axis=1)]
        summer_mv = 1e3 * np.interp(nearest, waves["time"], waves[summer])
        threshold = record["codes"][dac] * step + offset
        clear = np.abs(summer_mv - threshold) > guard_mv
        check = err_check(bits[sent_index], errors[chosen], summer_mv, threshold)
        slips += check.err_slips
        both = both and check.both_values
        disagreements += err_check(bits[sent_index][clear], errors[chosen][clear],
                                   summer_mv[clear], threshold).err_disagreements

    # energy by supply group
    currents = {g: -waves[f"i(vdd_{g})"] for g in GROUPS}
    energy = energy_by_supply(waves["time"], currents, vdd, 1 / UI, t_start=first_sample,
                              t_stop=waves["time"][-1])
    cpu_s = time.process_time() - started

    loop_ps = latch_delay_ps(waves, vdd, first_sample) + figures["settle_ps"]
    model_height = record["eye"]["height_mv"]

    report("prbs7_errors", prbs_errors, "schematic, bits compared below")
    report("prbs7_bits", compared)
    report("eye_height_mv", worst.height_mv, "schematic, worse summer output")
    report("eye_width_ui", worst.width_ui)
    report("eye_height_even_mv", eyes[0].height_mv)
    report("eye_height_odd_mv", eyes[1].height_mv)
    report("energy_pj_per_bit", energy["total_pj_per_bit"])
    for group in GROUPS:
        report(GROUP_FIGURES[group], energy["pj_per_bit"][group])
    report("err_slips", slips)
    report("err_disagreements", disagreements, f"error bits against summer minus level, {guard_mv:g} mV guard")
    report("err_both_values", int(both))
    report("tap1_loop_ps", loop_ps, "latch delay in the lane plus tap-1 settling")
    report("model_eye_height_mv", model_height, "model")
    report("model_eye_error_pct", abs(model_height - worst.height_mv) / abs(worst.height_mv) * 100
           if worst.height_mv != 0 else 1e3)
    report("received_shift_bits", shift)
    report("lane_cpu_s", cpu_s)
    summary = {"corner": corner, "codes": codes, "prbs7_errors": prbs_errors, "prbs7_bits": compared,
               "eye": {"height_mv": worst.height_mv, "width_ui": worst.width_ui,
                       "even": list(eyes[0]), "odd": list(eyes[1])},
               "energy": energy, "err_slips": slips, "err_disagreements": disagreements,
               "tap1_loop_ps": loop_ps, "model_eye_height_mv": model_height,
               "clock_delay_s": clock_delay, "stop_s": stop, "bits_sent": bit_count}
    (folder / "lane_summary.json").write_text(json.dumps(summary, indent=2, default=float))
    return summary


def main():
    parser = argparse.ArgumentParser(description="Cinra lane bench at one corner.")
    parser.add_argument("--corner", default=spicelib.current_corner())
    parser.add_argument("--wire-scale", type=float, default=spicelib.current_wire_scale())
    parser.add_argument("--blocks-only", action="store_true")
    args = parser.parse_args()

    name = "blocks" if args.blocks_only else "lane"
    folder = spicelib.run_folder(name)
    header_text = spicelib.header(args.corner, args.wire_scale)
    cells_text = spicelib.cells_text()
    try:
        figures = characterise(folder, args.corner, header_text, cells_text)
        record = train(figures, args.corner)
        (folder / "training.json").write_text(json.dumps(record, indent=2, default=float))
        if record["status"] != "converged":
            raise spicelib.SimulationError(f"model training ended with {record['status']}")
        for key in ("tap1_lsb_mv_e", "tap2_lsb_mv_e", "data_dac_step_mv_e", "data_offset_mv_e",
                    "noise_sigma_mv"):
            report(key, record["parameters"][key], "schematic block bench")
        report("tap1_settle_ps", figures["settle_ps"])
        report("clkbuf_delay_ps", figures["phases"]["clkbuf_delay_ps"])
        report("ctle_code", record["ctle_code"], "model")
        report("margin_1e12_mv", record["eye"]["margin_1e12_mv"], "model estimate, noise and 1 ps rms jitter")
        report("margin_1e12_ui", record["eye"]["margin_1e12_ui"])
        report("model_adapt_word_clocks", record["adapt_word_clocks"], "reference SS-LMS in the model")
        if not args.blocks_only:
            run_lane(folder, args.corner, header_text, cells_text, figures, record)
    except (spicelib.SimulationError, ValueError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
