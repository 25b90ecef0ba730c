# ============================================================================
# lane.py  lane object stepped once a ck1g5 cycle
# ============================================================================
import json
import math
from pathlib import Path

import numpy as np

from ._numba import njit
from .adapt import ctle_sweep
from .codes import CTLE_CODES, DAC_RAIL, check_dac_table, dac_shift_mv, decode_dac, decode_tap
from .params import by_path, check_parameters
from .prbs import POLYNOMIALS
from .pulse import pick_sampling_time, sample_cursors, summer_pulse_for, tail_length

PATHS = ("e", "o")
PI_CODES = 64
PERIOD_UI = 2
BITS_PER_CYCLE = 8
PATTERNS = {"prbs7": 7, "prbs31": 31}
PORTS = ("ctle_code", "pi_code", "tap1_e", "tap1_o", "tap2_e", "tap2_o", "dac_de", "dac_do",
         "dac_ae", "dac_ao", "sel_e", "sel_o", "cal_en")
PORT_LIMITS = {"ctle_code": 16, "pi_code": 64, "tap1_e": 64, "tap1_o": 64, "tap2_e": 64,
               "tap2_o": 64, "dac_de": 256, "dac_do": 256, "dac_ae": 256, "dac_ao": 256,
               "sel_e": 4, "sel_o": 4, "cal_en": 2}

TAP_CODES = [decode_tap(word) for word in range(64)]
DAC_CODES = [decode_dac(word) for word in range(256)]
LIMITS = tuple(PORT_LIMITS[name] for name in PORTS)

# retiming edge of each sel value after the path's own edge, in periods
SEL_EDGE = {2: 0.5, 3: 0.75, 0: 1.0, 1: 1.25}

# CTLE output with cal_en set against cal_en cleared, PRBS on the pads: the
# isolation_db figure of the frontend bench (benches/frontend.py), corner tt,
# schematic, two summer cells as load. The model applies it at the summer.
ISOLATION_DB = -106.7

# cursors kept before the main one: two pre-cursors plus one UI of auxiliary phase
PRE = 4
CHUNK = 1 << 16


# ----------------------------------------------------------------------------
# Decision kernel
# ----------------------------------------------------------------------------

@njit(cache=False)
def decide_cycle(first, bits, noise, decisions, aux, slots, centre, cursors_data, cursors_aux,
                 w1, w2, data_threshold, aux_threshold, scale, landing):
    """Decide bits first..first+7 and pack the words of the cycle before them.

    y[k] = scale sum_i h[i] b[k-i] - w1 d[k-1] - w2 d[k-2] + n[k] on both
    slicers of a path, the auxiliary one through its own cursors. Each
    auxiliary decision is written to the error slot landing[path] bits on.
    """
    length = cursors_data.shape[1]
    for k in range(first, first + 8):
        path = k & 1
        isi_data = 0.0
        isi_aux = 0.0
        for j in range(length):
            symbol = 2.0 * bits[k + centre - j] - 1.0
            isi_data += cursors_data[path, j] * symbol
            isi_aux += cursors_aux[path, j] * symbol
        feedback = (-w1[path] * (2 * decisions[k - 1] - 1)
                    - w2[path] * (2 * decisions[k - 2] - 1))
        y = scale * isi_data + feedback + noise[k]
        decisions[k] = 1 if y > data_threshold[path] else 0
        # both slicers sample one summer node, so they share its noise sample
        y_aux = scale * isi_aux + feedback + noise[k]
        aux[k] = 1 if y_aux > aux_threshold[path] else 0
        slots[k + landing[path]] = aux[k]

    # words of the previous cycle, bit 0 the oldest
    base = first - 8
    output = [0, 0, 0, 0]
    for i in range(4):
        for path in range(2):
            k = base + 2 * i + path
            # an empty slot repeats the last error bit, as the retiming flop does
            if slots[k] < 0:
                slots[k] = slots[k - 2] if slots[k - 2] >= 0 else 0
            output[2 * path] |= decisions[k] << i
            output[2 * path + 1] |= slots[k] << i
    return output[0], output[1], output[2], output[3]


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def integer(value, name):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    return int(value)


def path_index(path):
    if path in (0, "e"):
        return 0
    if path in (1, "o"):
        return 1
    raise ValueError(f"path must be 'e' or 'o', got {path!r}")


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise TypeError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    return value


def code_table(table, name, count=None):
    """A {code: value} table with integer or decimal-string keys, keyed by integer code."""
    if not isinstance(table, dict) or not table:
        raise TypeError(f"{name} must be a non-empty dictionary by code")
    result = {}
    for key, value in table.items():
        if isinstance(key, str) and key.lstrip("-").isdigit():
            code = int(key)
        elif isinstance(key, int) and not isinstance(key, bool):
            code = key
        else:
            raise ValueError(f"{name}: key {key!r} is not a code")
        result[code] = value
    if count is not None and sorted(result) != list(range(count)):
        raise ValueError(f"{name} must hold codes 0 to {count - 1}")
    return result


def check_ports(ports, known=None):
    """Port values in PORTS order; known is a tuple already checked, which skips the range checks."""
    if type(ports) is not dict:
        raise TypeError("ports must be a dictionary of RTL output values")
    try:
        values = tuple(map(ports.__getitem__, PORTS))
    except KeyError:
        values = None
    if values is None or len(ports) != len(PORTS):
        missing = [name for name in PORTS if name not in ports]
        unknown = sorted(str(name) for name in ports if name not in PORT_LIMITS)
        raise KeyError(f"ports missing: {missing}, unknown: {unknown}")
    if all(type(value) is int for value in values):
        if values == known or all(0 <= value < limit for value, limit in zip(values, LIMITS)):
            return values
    checked = []
    for name, value in zip(PORTS, values):
        value = integer(value, name)
        if not 0 <= value < PORT_LIMITS[name]:
            raise ValueError(f"port {name} = {value} is outside 0..{PORT_LIMITS[name] - 1}")
        checked.append(value)
    return tuple(checked)


# ----------------------------------------------------------------------------
# Figures of the blocks bench
# ----------------------------------------------------------------------------

def read_figures(figures):
    if isinstance(figures, (str, Path)):
        figures = json.loads(Path(figures).read_text())
    if not isinstance(figures, dict):
        raise TypeError("blocks figures must be a dictionary or the path of its JSON file")
    for key in ("response", "params", "slicer", "phases"):
        if key not in figures:
            raise KeyError(f"blocks figures lack {key}")
    return figures


def small_signal_pulses(figures, params):
    """Summer pulse of every CTLE code: channel description through the measured front end."""
    from channel import description
    from .pulse import FrontEnd, Transfer, frequency_grid

    response = code_table(figures["response"], "response")
    codes = sorted(response)
    if codes != list(range(len(codes))) or len(codes) > CTLE_CODES:
        raise ValueError(f"response must hold CTLE codes 0 to n-1, up to {CTLE_CODES - 1}")
    rows = []
    for code in codes:
        entry = response[code]
        if not isinstance(entry, dict) or any(k not in entry for k in ("freq_hz", "re", "im")):
            raise KeyError(f"response of CTLE code {code} needs freq_hz, re and im")
        rows.append(entry)
    freqs = np.asarray(rows[0]["freq_hz"], float)
    for code, entry in zip(codes, rows):
        if not np.array_equal(np.asarray(entry["freq_hz"], float), freqs):
            raise ValueError(f"response of CTLE code {code} is on another frequency grid")
    frontend = FrontEnd(freqs, np.array([e["re"] for e in rows], float),
                        np.array([e["im"] for e in rows], float))

    grid = frequency_grid(params["ui_s"])[0]
    channel = Transfer(grid, description.transfer(grid))
    return {code: summer_pulse_for(channel, *frontend.transfer(code), params) for code in codes}


def choose_ctle_code(pulses, params, method="height"):
    """The CTLE sweep of these pulses and the best code whose registers reach its taps and level."""
    sweep = ctle_sweep(pulses, params, method)
    chosen = next((row for row in sweep if row.reachable), None)
    if chosen is None:
        raise ValueError("no CTLE code leaves h1, h2 and the level within the registers' range")
    return chosen.code, sweep


def transient_pulse(figures, params):
    """CTLE code and pulse (t_s, p_mv) of the large-signal transient, or None if the figures hold none."""
    from .pulse import padded_pulse

    if "pulse" not in figures:
        return None
    entry = figures["pulse"]
    if not isinstance(entry, dict) or any(k not in entry for k in ("ctle_code", "t_s", "p_mv")):
        raise KeyError("the figures' pulse needs ctle_code, t_s and p_mv")
    code = integer(entry["ctle_code"], "pulse ctle_code")
    if code not in range(CTLE_CODES):
        raise ValueError(f"pulse CTLE code {code} is outside 0..{CTLE_CODES - 1}")
    t, p = padded_pulse(entry["t_s"], entry["p_mv"], params["ui_s"])
    return code, t, p


def figures_pulses(figures, params):
    """Pulses of the model by CTLE code, the CTLE sweep, and the code it chose.

    The small-signal response of every code chooses the code, and the
    large-signal pulse, where the figures hold one, replaces that code's
    pulse. A pulse taken at another code than the sweep chooses is refused.
    """
    pulses = small_signal_pulses(figures, params)
    code, sweep = choose_ctle_code(pulses, params)
    transient = transient_pulse(figures, params)
    if transient is not None:
        if transient[0] != code:
            raise ValueError(f"the large-signal pulse is of CTLE code {transient[0]}, "
                             f"the small-signal sweep chooses {code}")
        pulses[code] = transient[1:]
    return pulses, sweep, code


def figures_phases(figures, period_ps):
    phases = figures["phases"]
    if not isinstance(phases, dict) or "ck_minus_ci_ps" not in phases:
        raise KeyError("blocks figures lack phases.ck_minus_ci_ps")
    table = code_table(phases["ck_minus_ci_ps"], "ck_minus_ci_ps", PI_CODES)
    values = [finite(table[code], f"ck_minus_ci_ps[{code}]") for code in range(PI_CODES)]
    if min(values) < 0 or max(values) >= period_ps * 1.001:
        raise ValueError(f"ck_minus_ci_ps must lie in 0 to {period_ps:.1f} ps")
    return values


def figures_aux_delay(figures):
    slicer = figures["slicer"]
    if not isinstance(slicer, dict) or "clk_to_q_ps" not in slicer:
        raise KeyError("blocks figures lack slicer.clk_to_q_ps")
    table = code_table(slicer["clk_to_q_ps"], "clk_to_q_ps")
    if 0 not in table:
        raise KeyError("slicer.clk_to_q_ps has no value at code 0")
    delay = finite(table[0], "clk_to_q_ps[0]")
    if delay <= 0:
        raise ValueError("clk_to_q_ps at code 0 must be positive")
    return delay


# ----------------------------------------------------------------------------
# Bit source
# ----------------------------------------------------------------------------

@njit(cache=False)
def continue_prbs(register, count, long_lag, short_lag):
    """count more bits of b[k] = b[k - long_lag] xor b[k - short_lag] after register."""
    order = register.size
    bits = np.empty(order + count, np.uint8)
    bits[:order] = register
    for k in range(order, order + count):
        bits[k] = bits[k - long_lag] ^ bits[k - short_lag]
    return bits


class Source:
    """PRBS bits in order, carried from one chunk to the next; the register starts all ones."""

    def __init__(self, pattern):
        if pattern not in PATTERNS:
            raise ValueError(f"pattern must be one of {sorted(PATTERNS)}, got {pattern!r}")
        self.pattern = pattern
        self.order = PATTERNS[pattern]
        self.lags = POLYNOMIALS[self.order]
        self.register = np.ones(self.order, np.uint8)

    def take(self, count):
        bits = continue_prbs(self.register, count, *self.lags)
        self.register = bits[-self.order:].copy()
        return bits[self.order:]


# ----------------------------------------------------------------------------
# Lane
# ----------------------------------------------------------------------------

class LaneModel:
    """Both paths of the lane, deciding eight bits a ck1g5 cycle from the RTL's codes.

    pulses maps CTLE code to the summer pulse (t_s, p_mv) of one +1 bit.
    phases_ps holds ck minus ci of every interpolator code and aux_delay_ps
    the auxiliary slicer's clock-to-output delay. Voltages are mV at the
    summer output.
    """

    def __init__(self, pulses, params, phases_ps, aux_delay_ps, ctle_code=None, sample_time_s=None,
                 seed=1, pattern="prbs7", isolation_db=ISOLATION_DB, method="height"):
        self.params = check_parameters(params)
        self.ui = self.params["ui_s"]
        self.period_ps = PERIOD_UI * self.ui * 1e12
        if not isinstance(pulses, dict) or not pulses:
            raise TypeError("pulses must map CTLE codes to (t_s, p_mv)")
        for code in pulses:
            if integer(code, "CTLE code") not in range(CTLE_CODES):
                raise ValueError(f"CTLE code {code} is outside 0..{CTLE_CODES - 1}")
        self.pulses = {int(code): pulses[code] for code in pulses}

        # CTLE code and sampling instant
        self.sweep = None
        if ctle_code is None:
            self.sweep = ctle_sweep(self.pulses, self.params, method)
            chosen = next((row for row in self.sweep if row.reachable), None)
            if chosen is None:
                raise ValueError("no CTLE code leaves h1, h2 and the level within the registers' range")
            ctle_code = chosen.code
            if sample_time_s is None:
                sample_time_s = chosen.time_s
        ctle_code = integer(ctle_code, "ctle_code")
        if ctle_code not in self.pulses:
            raise ValueError(f"ctle_code {ctle_code} has no pulse")
        self.ctle_code = ctle_code
        if sample_time_s is None:
            sample_time_s = pick_sampling_time(*self.pulses[ctle_code], self.ui, method)
        self.sample_time_s = finite(sample_time_s, "sample_time_s")

        # interpolator phases and auxiliary decision delay
        if len(phases_ps) != PI_CODES:
            raise ValueError(f"phase table must hold {PI_CODES} codes")
        self.phases_ps = np.array([finite(v, "phase") for v in phases_ps]) % self.period_ps
        self.aux_delay_ps = finite(aux_delay_ps, "aux_delay_ps")
        code_step = self.period_ps / PI_CODES
        self.aux_phase_offset = int(round((self.phases_ps[0] + self.aux_delay_ps) / code_step)) % PI_CODES
        self.isolation_db = finite(isolation_db, "isolation_db")
        self.isolation = 10 ** (self.isolation_db / 20)

        # slicer steps, offsets and tap weights, even then odd
        self.tap1_lsb = np.array(by_path(self.params, "tap1_lsb_mv"))
        self.tap2_lsb = np.array(by_path(self.params, "tap2_lsb_mv"))
        self.data_step = np.array(by_path(self.params, "data_dac_step_mv"))
        self.aux_step = np.array(by_path(self.params, "aux_dac_step_mv"))
        self.data_offset = np.array(by_path(self.params, "data_offset_mv"))
        self.aux_offset = np.array(by_path(self.params, "aux_offset_mv"))
        self.dac_tables = {"data": None, "aux": None}

        self.build_cursors()
        self.seed = seed
        self.noise_sigma_mv = self.params["noise_sigma_mv"]
        self.rng = np.random.default_rng(seed)
        self.reset_stream(pattern)

    @classmethod
    def from_figures(cls, figures, seed=1, pattern="prbs7", isolation_db=None):
        """Lane from the blocks bench's figures (its blocks_figures.json or that dictionary).

        The sampling instant is picked on the pulse of the chosen code, the
        large-signal one where the figures hold it. The isolation is the
        figures' own isolation_db where they hold one, else ISOLATION_DB,
        unless given here. Each slicer kind takes its DAC table from
        dac_tables_mv where the figures hold one.
        """
        figures = read_figures(figures)
        params = check_parameters(figures["params"])
        period_ps = PERIOD_UI * params["ui_s"] * 1e12
        if isolation_db is None:
            isolation_db = figures.get("isolation_db", ISOLATION_DB)
        pulses, sweep, code = figures_pulses(figures, params)
        model = cls(pulses, params, figures_phases(figures, period_ps), figures_aux_delay(figures),
                    ctle_code=code, seed=seed, pattern=pattern, isolation_db=isolation_db)
        model.sweep = sweep
        for kind, table in figures.get("dac_tables_mv", {}).items():
            model.set_dac_table(kind, table)
        model.pulse_source = "large-signal transient" if "pulse" in figures else "small-signal"
        model.figures_source = figures.get("generated_by", figures.get("source"))
        return model

    # ------------------------------------------------------------------
    # Cursor tables
    # ------------------------------------------------------------------

    def signed_phase_s(self, pi_code):
        """Auxiliary sample after the nearest data sample of its path, in [-P/2, P/2)."""
        phase = self.phases_ps[pi_code]
        if phase >= self.period_ps / 2:
            phase -= self.period_ps
        return phase * 1e-12

    def build_cursors(self):
        """Cursors of every CTLE code for the data sample and every interpolator code."""
        skews = (0.0, self.params["odd_skew_s"])
        tails, room = [], []
        for t, p in self.pulses.values():
            t, p = np.asarray(t, float), np.asarray(p, float)
            tails.append(tail_length(t, p, self.sample_time_s, self.ui))
            room.append(int(np.floor((t[-1] - self.sample_time_s) / self.ui)) - PERIOD_UI)
        # one more UI for an auxiliary sample up to one UI early
        self.post = min(max(tails) + 1, min(room))
        length = PRE + self.post + 1
        self.data_cursors = {}
        self.aux_cursors = {}
        for code, (t, p) in self.pulses.items():
            data = np.empty((2, length))
            aux = np.empty((PI_CODES, 2, length))
            for path, skew in enumerate(skews):
                at = self.sample_time_s + skew
                data[path] = sample_cursors(t, p, at, self.ui, PRE, self.post).h
                for pi_code in range(PI_CODES):
                    aux[pi_code, path] = sample_cursors(t, p, at + self.signed_phase_s(pi_code),
                                                        self.ui, PRE, self.post).h
            self.data_cursors[code] = data
            self.aux_cursors[code] = aux
        self.history = 2 * ((length + BITS_PER_CYCLE) // 2 + 1)
        self.landings = [[self.landing(pi_code, sel) for sel in range(4)] for pi_code in range(PI_CODES)]
        self.w1, self.w2 = np.zeros(2), np.zeros(2)
        self.data_threshold, self.aux_threshold = np.zeros(2), np.zeros(2)
        self.landing_bits = np.zeros(2, np.int64)

    def data_phase_code(self):
        """Interpolator code whose auxiliary sample lies nearest the data sample."""
        return int(np.argmin(np.abs([self.signed_phase_s(code) for code in range(PI_CODES)])))

    def landing(self, pi_code, sel):
        """Error slot of an auxiliary decision, in path bits after its own data bit.

        The decision falls phi + D after the nearest data edge and is captured
        by the first sel edge at or after it.
        """
        decision = self.signed_phase_s(pi_code) + self.aux_delay_ps * 1e-12
        period = PERIOD_UI * self.ui
        return int(math.ceil((decision - SEL_EDGE[sel] * period) / period - 1e-9))

    # ------------------------------------------------------------------
    # Stream state
    # ------------------------------------------------------------------

    def reset_stream(self, pattern):
        self.source = Source(pattern)
        self.pattern = pattern
        size = self.history + CHUNK
        self.bits = self.source.take(size)
        self.noise = self.rng.normal(0.0, self.noise_sigma_mv, size) if self.noise_sigma_mv else np.zeros(size)
        self.decisions = np.zeros(size, np.int8)
        self.aux = np.zeros(size, np.int8)
        self.slots = np.full(size, -1, np.int8)
        # history decided as sent
        self.decisions[:self.history] = self.bits[:self.history]
        self.cycles = 0
        self.pattern_starts = [(0, pattern)]
        self.last_ports = None

    def ensure(self, size):
        """Grow every stream array to hold size bits."""
        have = self.bits.size
        if size <= have:
            return
        extra = max(CHUNK, size - have, have // 2)
        self.bits = np.concatenate((self.bits, self.source.take(extra)))
        noise = self.rng.normal(0.0, self.noise_sigma_mv, extra) if self.noise_sigma_mv else np.zeros(extra)
        self.noise = np.concatenate((self.noise, noise))
        self.decisions = np.concatenate((self.decisions, np.zeros(extra, np.int8)))
        self.aux = np.concatenate((self.aux, np.zeros(extra, np.int8)))
        self.slots = np.concatenate((self.slots, np.full(extra, -1, np.int8)))

    def set_pattern(self, pattern):
        """Send another PRBS from the next bit that no decision has used; returns its first bit."""
        if pattern not in PATTERNS:
            raise ValueError(f"pattern must be one of {sorted(PATTERNS)}, got {pattern!r}")
        if self.cycles == 0:
            self.reset_stream(pattern)
            return 0
        first = self.history + (self.cycles + 1) * BITS_PER_CYCLE + PRE
        self.source = Source(pattern)
        self.pattern = pattern
        bits = self.source.take(self.bits.size - first)
        self.bits = np.concatenate((self.bits[:first], bits))
        self.pattern_starts.append((first - self.history, pattern))
        return first - self.history

    def set_offsets(self, data_e=None, data_o=None, aux_e=None, aux_o=None):
        """Replace slicer offsets, mV at the summer output; None keeps a slicer's own."""
        for name, value in (("data_e", data_e), ("data_o", data_o), ("aux_e", aux_e), ("aux_o", aux_o)):
            if value is None:
                continue
            value = finite(value, name)
            kind, path = name.split("_")
            offsets = self.data_offset if kind == "data" else self.aux_offset
            offsets[path_index(path)] = value
        self.last_ports = None

    def set_steps(self, data_e=None, data_o=None, aux_e=None, aux_o=None):
        """Replace slicer DAC steps, mV a code at the summer output."""
        for name, value in (("data_e", data_e), ("data_o", data_o), ("aux_e", aux_e), ("aux_o", aux_o)):
            if value is None:
                continue
            value = finite(value, name)
            if value == 0:
                raise ValueError(f"DAC step {name} must not be zero")
            kind, path = name.split("_")
            steps = self.data_step if kind == "data" else self.aux_step
            steps[path_index(path)] = value
        self.last_ports = None

    def set_dac_table(self, kind, table):
        """Measured DAC table of one slicer kind (codes.DacTable or its pairs); None for code times step.

        The logic can drive any code, so a table must reach both rails.
        """
        if kind not in self.dac_tables:
            raise ValueError(f"slicer kind {kind!r} is neither data nor aux")
        table = check_dac_table(table)
        if table is not None and not table.spans(-DAC_RAIL, DAC_RAIL):
            raise ValueError(f"the {kind} DAC table does not reach both rails: {table!r}")
        self.dac_tables[kind] = table
        self.last_ports = None

    # tb.cases and benches.logic_training still use the names of the
    # single-bit table
    @property
    def dac_bits(self):
        return self.dac_tables

    def set_dac_bits(self, kind, table):
        self.set_dac_table(kind, table)

    def dac_threshold_mv(self, kind, code, index):
        steps, offsets = (self.data_step, self.data_offset) if kind == "data" else (self.aux_step, self.aux_offset)
        return float(dac_shift_mv(code, steps[index], self.dac_tables[kind]) + offsets[index])

    # ------------------------------------------------------------------
    # Levels and records
    # ------------------------------------------------------------------

    def level_mv(self, code, path):
        """Auxiliary threshold at the summer output for a signed DAC code."""
        code = integer(code, "code")
        if abs(code) > 127:
            raise ValueError(f"DAC code {code} is beyond +-127")
        return self.dac_threshold_mv("aux", code, path_index(path))

    def data_level_mv(self, code, path):
        """Data slicer threshold at the summer output for a signed DAC code."""
        code = integer(code, "code")
        if abs(code) > 127:
            raise ValueError(f"DAC code {code} is beyond +-127")
        return self.dac_threshold_mv("data", code, path_index(path))

    def window(self, array, count, start):
        count = integer(count, "count")
        start = integer(start, "start")
        if count < 0 or start < 0:
            raise ValueError("count and start must not be negative")
        self.ensure(self.history + start + count + PRE + 1)
        return getattr(self, array)[self.history + start:self.history + start + count].copy()

    def sent_bits(self, count, start=0):
        """Sent bits in serial order; the words of step call c hold bits 8c to 8c+7."""
        return self.window("bits", count, start).astype(np.uint8)

    def decided_bits(self):
        """Data decisions of every bit returned so far, in serial order."""
        return self.decisions[self.history:self.history + self.cycles * BITS_PER_CYCLE].astype(np.uint8)

    def aux_decisions(self):
        """Auxiliary decision of every bit returned so far, by its own data bit."""
        return self.aux[self.history:self.history + self.cycles * BITS_PER_CYCLE].astype(np.uint8)

    # ------------------------------------------------------------------
    # One ck1g5 cycle
    # ------------------------------------------------------------------

    def apply_ports(self, values):
        (ctle_code, pi_code, tap1_e, tap1_o, tap2_e, tap2_o, dac_de, dac_do, dac_ae, dac_ao,
         sel_e, sel_o, cal_en) = values
        if ctle_code not in self.pulses:
            raise ValueError(f"ctle_code {ctle_code} has no measured response")
        self.w1[0] = TAP_CODES[tap1_e] * self.tap1_lsb[0]
        self.w1[1] = TAP_CODES[tap1_o] * self.tap1_lsb[1]
        self.w2[0] = TAP_CODES[tap2_e] * self.tap2_lsb[0]
        self.w2[1] = TAP_CODES[tap2_o] * self.tap2_lsb[1]
        self.data_threshold[0] = self.dac_threshold_mv("data", DAC_CODES[dac_de], 0)
        self.data_threshold[1] = self.dac_threshold_mv("data", DAC_CODES[dac_do], 1)
        self.aux_threshold[0] = self.dac_threshold_mv("aux", DAC_CODES[dac_ae], 0)
        self.aux_threshold[1] = self.dac_threshold_mv("aux", DAC_CODES[dac_ao], 1)
        self.cursors_data = self.data_cursors[ctle_code]
        self.cursors_aux = self.aux_cursors[ctle_code][pi_code]
        # landing in serial bits: one path bit is two
        self.landing_bits[0] = 2 * self.landings[pi_code][sel_e]
        self.landing_bits[1] = 2 * self.landings[pi_code][sel_o]
        # tap feedback reaches the summer after the switches, so it stays with cal_en set
        self.scale = self.isolation if cal_en else 1.0
        self.last_ports = values

    def step(self, ports):
        """One ck1g5 cycle: decide with these codes, return the words of the cycle before.

        Codes take effect one call later. The first call decides two cycles,
        so the words of call c always hold sent bits 8c to 8c+7.
        """
        values = check_ports(ports, self.last_ports)
        if values != self.last_ports:
            self.apply_ports(values)
        if self.cycles == 0:
            self.run_cycle(self.history)
        self.cycles += 1
        word_e, err_e, word_o, err_o = self.run_cycle(self.history + self.cycles * BITS_PER_CYCLE)
        return {"word_e": word_e, "err_e": err_e, "word_o": word_o, "err_o": err_o}

    def run_cycle(self, first):
        if first + BITS_PER_CYCLE + PRE + 4 > self.bits.size:
            self.ensure(first + BITS_PER_CYCLE + PRE + CHUNK)
        return decide_cycle(first, self.bits, self.noise, self.decisions, self.aux, self.slots, PRE,
                            self.cursors_data, self.cursors_aux, self.w1, self.w2,
                            self.data_threshold, self.aux_threshold, self.scale, self.landing_bits)
