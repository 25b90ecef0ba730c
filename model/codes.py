# ============================================================================
# codes.py  sign-and-magnitude register codes
# ============================================================================
import bisect
import math
import numbers
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "rtl" / "cinra_pkg.sv"
CTLE_CODES = 16


# ----------------------------------------------------------------------------
# Constants of the RTL package
# ----------------------------------------------------------------------------

_DECLARATION = re.compile(r"^\s*localparam\b(?P<rest>.*)$")
_CONSTANT = re.compile(r"^\s*(?:int|logic\s*\[\s*(?P<msb>\d+)\s*:\s*0\s*\])\s+(?P<name>[A-Z][A-Z0-9_]*)"
                       r"\s*=\s*(?P<value>[^;]+?)\s*;\s*(?://.*)?$")
_SIZED = re.compile(r"^(?P<size>\d+)'(?P<base>[hdb])(?P<digits>[0-9a-fA-F_]+)$")
_BASES = {"h": 16, "d": 10, "b": 2}


def _literal(text, width):
    text = text.strip()
    if re.fullmatch(r"\d+", text):
        value = int(text)
    else:
        match = _SIZED.match(text)
        if not match:
            raise ValueError(f"{text!r} is not a literal")
        value = int(match["digits"].replace("_", ""), _BASES[match["base"]])
        if value >= 1 << int(match["size"]):
            raise ValueError(f"{text!r} does not fit its own size")
    if width is not None and value >= 1 << width:
        raise ValueError(f"{text!r} does not fit {width} bits")
    return value


def package_constants(path=PACKAGE, required=()):
    """Integer localparams of the RTL package, by name.

    A localparam whose value is not a plain or sized literal is left out,
    unless it is required. A required name that is missing, written twice
    or garbled raises ValueError.
    """
    constants, garbled, seen = {}, {}, set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        declaration = _DECLARATION.match(line)
        if not declaration:
            continue
        match = _CONSTANT.match(declaration["rest"])
        name = match["name"] if match else None
        if name is None:
            names = re.findall(r"\b[A-Z][A-Z0-9_]*\b", declaration["rest"])
            for candidate in names:
                garbled[candidate] = f"line {number} is not a constant declaration"
            continue
        if name in seen:
            raise ValueError(f"{path}: {name} is declared twice (line {number})")
        seen.add(name)
        try:
            constants[name] = _literal(match["value"], int(match["msb"]) + 1 if match["msb"] else None)
        except ValueError as error:
            garbled[name] = f"line {number}: {error}"
    for name in required:
        if name in constants:
            continue
        reason = garbled.get(name, "no such localparam")
        raise ValueError(f"{path}: {name}: {reason}")
    return constants


def _rail_bits(name, rail):
    bits = rail.bit_length() + 1
    if rail < 1 or rail != (1 << (bits - 1)) - 1:
        raise ValueError(f"{name} = {rail} is not the rail of a sign-and-magnitude code")
    return bits


_RAILS = package_constants(required=("TAP_RAIL", "DAC_RAIL"))
TAP_RAIL = _RAILS["TAP_RAIL"]
DAC_RAIL = _RAILS["DAC_RAIL"]
TAP_BITS = _rail_bits("TAP_RAIL", TAP_RAIL)
DAC_BITS = _rail_bits("DAC_RAIL", DAC_RAIL)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------


def _check_integer(value, name):
    if isinstance(value, bool) or int(value) != value:
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def encode(value, bits):
    """Signed code to its register word (msb the sign, set for negative)."""
    value = _check_integer(value, "code")
    rail = (1 << (bits - 1)) - 1
    if abs(value) > rail:
        raise ValueError(f"code {value} is outside +-{rail} for {bits} bits")
    return (1 << (bits - 1)) | -value if value < 0 else value


def decode(word, bits):
    """Register word to its signed code; the negative zero reads as 0."""
    word = _check_integer(word, "register word")
    if not 0 <= word < (1 << bits):
        raise ValueError(f"register word {word} does not fit {bits} bits")
    magnitude = word & ((1 << (bits - 1)) - 1)
    return -magnitude if word >> (bits - 1) else magnitude


def encode_tap(value):
    return encode(value, TAP_BITS)


def decode_tap(word):
    return decode(word, TAP_BITS)


def encode_dac(value):
    return encode(value, DAC_BITS)


def decode_dac(word):
    return decode(word, DAC_BITS)


def tap_weight_mv(code, lsb_mv):
    """Weight that the summer subtracts as w*b, in mV at the summer output."""
    return code * lsb_mv


# ----------------------------------------------------------------------------
# Measured DAC table
# ----------------------------------------------------------------------------


class DacTable:
    """Threshold shift of a slicer's DAC codes, mV at the summer output, from the die's decks.

    A measured code reads its own shift. A code between two measured codes
    reads the straight line between them, and a code beyond the measured
    ones raises ValueError. Iterating gives the (code, shift) pairs in code
    order, as the figures file holds them.
    """

    def __init__(self, pairs):
        if isinstance(pairs, (str, bytes, dict)):
            raise ValueError(f"a DAC table is a sequence of (code, shift) pairs, got {pairs!r}")
        try:
            pairs = [tuple(pair) for pair in pairs]
        except TypeError as error:
            raise ValueError(f"a DAC table is a sequence of (code, shift) pairs, got {pairs!r}") from error
        if len(pairs) < 2 or any(len(pair) != 2 for pair in pairs):
            raise ValueError("a DAC table holds two or more (code, shift) pairs")
        checked = {}
        for code, shift in pairs:
            try:
                code = _check_integer(code, "table code")
            except TypeError as error:
                raise ValueError(f"table code {code!r} is not an integer") from error
            if abs(code) > DAC_RAIL:
                raise ValueError(f"table code {code} is beyond +-{DAC_RAIL}")
            if code in checked:
                raise ValueError(f"table code {code} is given twice")
            if isinstance(shift, bool) or not isinstance(shift, numbers.Real) or not math.isfinite(shift):
                raise ValueError(f"the shift of table code {code} is not a finite number: {shift!r}")
            checked[code] = float(shift)
        self.codes = tuple(sorted(checked))
        self.shifts_mv = tuple(checked[code] for code in self.codes)

    def __iter__(self):
        return iter(zip(self.codes, self.shifts_mv))

    def __len__(self):
        return len(self.codes)

    def __eq__(self, other):
        return isinstance(other, DacTable) and list(self) == list(other)

    def __repr__(self):
        return f"DacTable({len(self)} codes, {self.codes[0]} to {self.codes[-1]})"

    def spans(self, low, high):
        return self.codes[0] <= low and high <= self.codes[-1]

    def shift_mv(self, code):
        code = _check_integer(code, "code")
        if not self.spans(code, code):
            raise ValueError(f"code {code} lies beyond the table's {self.codes[0]} to {self.codes[-1]}")
        upper = bisect.bisect_left(self.codes, code)
        if self.codes[upper] == code:
            return self.shifts_mv[upper]
        lower = upper - 1
        fraction = (code - self.codes[lower]) / (self.codes[upper] - self.codes[lower])
        return self.shifts_mv[lower] + fraction * (self.shifts_mv[upper] - self.shifts_mv[lower])


def check_dac_table(table):
    """A DacTable from a table or its (code, shift) pairs, or None for none."""
    if table is None or isinstance(table, DacTable):
        return table
    return DacTable(table)


def dac_shift_mv(code, step_mv, table=None):
    """Threshold shift of a signed DAC code at the summer output.

    With a measured table it is the table's shift and the step is not used.
    Without one it is the code times the step.
    """
    code = _check_integer(code, "code")
    table = check_dac_table(table)
    if table is None:
        return code * step_mv
    return table.shift_mv(code)


def threshold_mv(code, step_mv, offset_mv, table=None):
    """Slicer threshold at the summer output: the DAC code's shift plus offset."""
    return dac_shift_mv(code, step_mv, table) + offset_mv


def trim_code(offset_mv, step_mv):
    """DAC code that best cancels an offset, clipped to the rail."""
    code = int(round(-offset_mv / step_mv))
    return max(-DAC_RAIL, min(DAC_RAIL, code))
