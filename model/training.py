# ============================================================================
# training.py  CTLE choice, SS-LMS and the trained-code record
# ============================================================================
import json
from collections import namedtuple
from pathlib import Path

from .adapt import adapt, ctle_sweep
from .codes import encode_dac, encode_tap
from .link import PATHS, Q_BER, Link, worse
from .params import check_parameters
from .pulse import pick_sampling_time, summer_pulse_for

Training = namedtuple("Training", "ctle_code sweep attempts adaptation time_s link eyes errors")

RECORD_KEYS = ("source", "status", "adapt_word_clocks", "registers", "codes", "sample_time_s",
               "eye", "assumptions")


def train_link(channel, frontend, params, method="height", seed=1, large_signal=None, **adapt_options):
    """Sweep the CTLE, then adapt the taps and level on the best code that converges.

    Codes are tried best first by the sweep's eye; a code whose SS-LMS ends
    at a rail or a time-out is recorded in attempts and the next one tried.
    large_signal, a (code, t_s, p_mv) of a large-signal transient, replaces
    that code's pulse after the sweep, with its own sampling instant.
    The eyes use the trained codes with no noise; errors counts data errors
    over four PRBS7 periods with the noise of noise_sigma_mv.
    """
    params = check_parameters(params)
    pulses = {code: summer_pulse_for(channel, *frontend.transfer(code), params)
              for code in range(frontend.codes)}
    sweep = ctle_sweep(pulses, params, method)
    if large_signal is not None:
        code, t_s, p_mv = large_signal
        if code not in pulses:
            raise ValueError(f"the large-signal pulse is of CTLE code {code}, which has no response")
        pulses[code] = (t_s, p_mv)

    attempts = []
    for row in sweep:
        if not row.reachable:
            continue
        t, p = pulses[row.code]
        time_s = row.time_s
        if large_signal is not None and row.code == large_signal[0]:
            time_s = pick_sampling_time(t, p, params["ui_s"], method)
        adaptation = adapt(t, p, time_s, params, seed=seed, **adapt_options)
        attempts.append((row.code, adaptation.status, adaptation.word_clocks))
        if adaptation.status == "converged":
            link = Link(t, p, time_s, params, adaptation.codes)
            return Training(row.code, sweep, attempts, adaptation, time_s, link,
                            link.eye(), link.errors(noise_seed=seed))
    last = attempts[-1][0] if attempts else sweep[0].code
    return Training(last, sweep, attempts, adaptation if attempts else None,
                    None, None, None, None)


def training_record(training, params, corner=None):
    """The trained codes and the model's eye figures as a JSON-ready dictionary.

    Only a converged training carries registers and eye figures; any other
    carries its status and attempts, so that a bench reading it fails.
    """
    params = check_parameters(params)
    adaptation = training.adaptation
    status = adaptation.status if adaptation is not None else "unreachable"
    record = {
        "source": "model",
        "corner": corner,
        "status": status,
        "adapt_word_clocks": adaptation.word_clocks if adaptation is not None else None,
        "ctle_code": training.ctle_code,
        "attempts": [{"ctle_code": code, "status": state, "word_clocks": words}
                     for code, state, words in training.attempts],
        "ctle_sweep": [{"ctle_code": row.code, "h0_mv": row.h0_mv, "height_mv": row.height_mv,
                        "reachable": row.reachable} for row in training.sweep],
        "registers": None,
        "codes": None,
        "sample_time_s": None,
        "eye": None,
        "assumptions": {"noise_sigma_mv": params["noise_sigma_mv"],
                        "jitter_rms_s": params["jitter_rms_s"],
                        "q": Q_BER, "pattern": "PRBS7", "ber": 1e-12},
        "parameters": params,
    }
    if status != "converged":
        return record

    link = training.link
    codes = link.codes
    record["codes"] = dict(codes, ctle_code=training.ctle_code)
    record["registers"] = {"ctle_code": training.ctle_code}
    for name, value in codes.items():
        record["registers"][name] = encode_tap(value) if name.startswith("tap") else encode_dac(value)
    record["sample_time_s"] = training.time_s
    record["sample_phase_ui"] = (training.time_s / params["ui_s"]) % 1.0
    record["cursors_mv"] = {path: [float(v) for v in link.cursors(index)]
                            for index, path in enumerate(PATHS)}
    record["first_cursor"] = -link.pre

    eye = {}
    for path, figures in zip(PATHS, training.eyes):
        eye[f"height_mv_{path}"] = figures.height_mv
        eye[f"width_ui_{path}"] = figures.width_ui
        eye[f"margin_1e12_mv_{path}"] = figures.margin_mv
        eye[f"margin_1e12_ui_{path}"] = figures.margin_ui
    both = worse(training.eyes)
    eye.update(height_mv=both.height_mv, width_ui=both.width_ui,
               margin_1e12_mv=both.margin_mv, margin_1e12_ui=both.margin_ui)
    record["eye"] = eye
    record["prbs7_errors"], record["prbs7_bits"] = training.errors
    return record


def write_training(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2, sort_keys=True, allow_nan=False) + "\n")
    return path


def read_training(path, require_converged=True):
    """A training record, checked; a failed training raises when it must have converged."""
    record = json.loads(Path(path).read_text())
    if not isinstance(record, dict):
        raise ValueError(f"{path} does not hold a training record")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if record["source"] != "model":
        raise ValueError(f"{path} is not a model record")
    if require_converged and record["status"] != "converged":
        raise ValueError(f"{path}: adaptation ended with {record['status']}, no trained codes")
    return record
