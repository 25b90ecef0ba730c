# ============================================================================
# params.py  link model parameters and their checks
# ============================================================================
import math

from channel.description import LAUNCH_MVPPD, UI_S

# name: (unit, default or None when a bench must give it, bench that measures it)
FIELDS = {
    "ui_s":                 ("s",         UI_S,           "fixed by the 12 Gb/s rate"),
    "launch_mvppd":         ("mVppd",     LAUNCH_MVPPD,   "fixed by the bench transmitter, into a matched 100 ohm load"),
    "tx_pole_hz":           ("Hz",        9e9,      "fixed by the bench transmitter"),
    "tap1_lsb_mv_e":        ("mV/step",   None,     "blocks: summer tap-1 weight per code, even summer"),
    "tap1_lsb_mv_o":        ("mV/step",   None,     "blocks: summer tap-1 weight per code, odd summer"),
    "tap2_lsb_mv_e":        ("mV/step",   None,     "blocks: summer tap-2 weight per code, even summer"),
    "tap2_lsb_mv_o":        ("mV/step",   None,     "blocks: summer tap-2 weight per code, odd summer"),
    "data_dac_step_mv_e":   ("mV/step",   None,     "blocks: even data slicer, its DAC table at codes +-16"),
    "data_dac_step_mv_o":   ("mV/step",   None,     "blocks: odd data slicer, its DAC table at codes +-16"),
    "aux_dac_step_mv_e":    ("mV/step",   None,     "blocks: even auxiliary slicer, its DAC table at codes +-24"),
    "aux_dac_step_mv_o":    ("mV/step",   None,     "blocks: odd auxiliary slicer, its DAC table at codes +-24"),
    "data_offset_mv_e":     ("mV",        None,     "offset: even data slicer offset through the front end"),
    "data_offset_mv_o":     ("mV",        None,     "offset: odd data slicer offset through the front end"),
    "aux_offset_mv_e":      ("mV",        None,     "offset: even auxiliary slicer offset through the front end"),
    "aux_offset_mv_o":      ("mV",        None,     "offset: odd auxiliary slicer offset through the front end"),
    "noise_sigma_mv":       ("mV rms",    None,     "blocks: .noise at the summer output plus slicer input noise"),
    "jitter_rms_s":         ("s rms",     1e-12,    "assumed random jitter of the sampling clock"),
    "odd_skew_s":           ("s",         0.0,      "blocks: odd sampling instant minus even, less one UI"),
    "aux_skew_s":           ("s",         0.0,      "pi: auxiliary sampling instant minus data, after alignment"),
}

NONZERO = {"ui_s", "launch_mvppd", "tx_pole_hz", "data_dac_step_mv_e", "data_dac_step_mv_o",
           "aux_dac_step_mv_e", "aux_dac_step_mv_o", "tap1_lsb_mv_e", "tap1_lsb_mv_o",
           "tap2_lsb_mv_e", "tap2_lsb_mv_o"}
NONNEGATIVE = {"noise_sigma_mv", "jitter_rms_s"}
POSITIVE = {"ui_s", "launch_mvppd", "tx_pole_hz"}


def check_parameters(values):
    """Complete a parameter dictionary with defaults and reject a garbled one.

    Signs of the tap weights and DAC steps are kept as measured, so a tap
    pair or DAC wired with its polarity swapped reaches the model as such.
    """
    if not isinstance(values, dict):
        raise TypeError("link parameters must be a dictionary")
    unknown = sorted(set(values) - set(FIELDS))
    if unknown:
        raise KeyError(f"unknown link parameters: {', '.join(unknown)}")

    checked = {}
    for name, (unit, default, _) in FIELDS.items():
        if name in values:
            value = values[name]
        elif default is not None:
            value = default
        else:
            raise KeyError(f"link parameter {name} ({unit}) is missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"link parameter {name} must be a number, got {value!r}")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"link parameter {name} is not finite")
        if name in NONZERO and value == 0:
            raise ValueError(f"link parameter {name} must not be zero")
        if name in POSITIVE and value < 0:
            raise ValueError(f"link parameter {name} must be positive")
        if name in NONNEGATIVE and value < 0:
            raise ValueError(f"link parameter {name} must not be negative")
        checked[name] = value
    return checked


def by_path(values, stem):
    """The even and odd values of a per-path field, as a pair."""
    return values[f"{stem}_e"], values[f"{stem}_o"]
