# ============================================================================
# logic_training.py  RTL bring-up on the link model for the benches
# ============================================================================
import math

from model.lane import LaneModel
from model.link import CODE_NAMES, PATHS, Link, worse

LOGIC_TRAINING_SEED = 1


def model_eye(model, codes):
    """Model eye and 1e-12 margins of the trained codes, worse path and each path."""
    t, p = model.pulses[model.ctle_code]
    link = Link(t, p, model.sample_time_s, model.params, {name: codes[name] for name in CODE_NAMES})
    eyes = link.eye()
    both = worse(eyes)
    eye = {"height_mv": both.height_mv, "width_ui": both.width_ui,
           "margin_1e12_mv": both.margin_mv, "margin_1e12_ui": both.margin_ui}
    for path, figures in zip(PATHS, eyes):
        eye[f"height_mv_{path}"] = figures.height_mv
        eye[f"width_ui_{path}"] = figures.width_ui
    return eye


def die_parameters(offsets):
    """Model parameters of a die's slicer offsets, mV at the summer output."""
    return {f"{name.split('_')[0]}_offset_mv_{name.split('_')[1]}": float(value)
            for name, value in (offsets or {}).items()}


def train(figures, folder, corner, seed=LOGIC_TRAINING_SEED, offsets=None):
    """Bring the RTL up on the model of these blocks figures and record its codes.

    figures is the blocks_figures.json dictionary. Only a lane that reached
    ready carries an eye and a finite adapt_word_clocks; any other record
    keeps its status so that a bench reading it fails.
    """
    from tb.train import train_rtl

    model = LaneModel.from_figures(figures, seed=seed)
    if offsets:
        model.set_offsets(**offsets)
    result = train_rtl(figures, folder, seed=seed, offsets=offsets)
    record = {
        "source": "RTL trained on the link model",
        "corner": corner,
        "status": result["status"],
        "adapt_word_clocks": result["adapt_word_clocks"],
        "word_clocks_run": result.get("word_clocks_run"),
        "ctle_code": model.ctle_code,
        "aux_phase_offset": model.aux_phase_offset,
        "sample_time_s": model.sample_time_s,
        "pulse_source": model.pulse_source,
        "codes": dict(result["codes"]),
        "registers": result["registers"],
        "parameters": dict(model.params, **die_parameters(offsets)),
        "die_offsets_mv": dict(offsets or {}),
        "dac_bits_mv": {kind: (list(bits) if bits is not None else None) for kind, bits in model.dac_bits.items()},
        "assumptions": {"noise_sigma_mv": model.params["noise_sigma_mv"],
                        "jitter_rms_s": model.params["jitter_rms_s"], "seed": seed},
        "eye": None,
    }
    if result["status"] == "ready":
        if result["codes"]["ctle_code"] != model.ctle_code:
            raise ValueError(f"the RTL drives CTLE code {result['codes']['ctle_code']}, "
                             f"the model chose {model.ctle_code}")
        record["eye"] = model_eye(model, result["codes"])
    return record


def adapt_figure(record):
    """Word clocks to ready, or infinity for a rail, a time-out or any failure."""
    words = record.get("adapt_word_clocks")
    if record.get("status") != "ready" or words is None:
        return math.inf
    return float(words)
