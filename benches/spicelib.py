# ============================================================================
# spicelib.py  corner headers and ngspice runs for the benches
# ============================================================================
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cinra.limits.toml"
NETLISTS = ROOT / "build" / "netlists"
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "ngspice"

CONFIG = ROOT / "signoff" / "cinra.toml"


def leaf_cells():
    """Leaf cells of the sign-off configuration, in its order."""
    with open(CONFIG, "rb") as handle:
        return list(tomllib.load(handle)["library"]["cells"])


LEAF_CELLS = leaf_cells()


class SimulationError(RuntimeError):
    pass


def corners():
    """Corners of the locked limits, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {c["name"]: c for c in table["corner"]}


def header(corner_name="tt", wire_scale=None):
    """Model, temperature and parameter lines for one corner.

    Under signoff the header it hands over is used as it is, so a bench run
    by hand and a signed-off run see the same lines.
    """
    signed = os.environ.get("SIGNOFF_HEADER")
    if signed and os.environ.get("SIGNOFF_CORNER") == corner_name:
        return Path(signed).read_text()
    corner = corners()[corner_name]
    params = dict(corner.get("params", {}))
    if wire_scale is not None:
        params["wire_scale"] = wire_scale
    lines = [
        f"* {corner_name}",
        f".include {MODELS}/7nm_{corner['process'].upper()}.pm",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def current_corner():
    """The corner signoff runs, or tt by hand."""
    return os.environ.get("SIGNOFF_CORNER", "tt")


def current_wire_scale():
    value = os.environ.get("SIGNOFF_WIRE_SCALE")
    return float(value) if value else None


def cell_includes(cells):
    lines = []
    for cell in cells:
        path = NETLISTS / f"{cell}.sp"
        if not path.exists():
            raise SimulationError(f"{path} is missing; run make netlists")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def prepare_folder(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    return folder


def run(deck_text, folder, name="bench", timeout_count=None):
    """Run one ngspice deck in batch mode and return its log.

    ASAP7 can abort with exit code 0, so the log must show every analysis
    finishing and no error line.
    """
    folder = prepare_folder(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|aborted|timestep too small|simulation interrupted", line, re.I)
                and "no error" not in line.lower()]
    if result.returncode != 0 or problems:
        raise SimulationError(f"ngspice failed on {deck}: {problems[:3] or result.returncode}")
    return text


def measures(log_text):
    """Values printed as 'name = number' by .meas or print."""
    values = {}
    for line in log_text.splitlines():
        if line.rstrip().endswith(("bytes", "MB")):
            continue
        match = re.match(r"^\s*([A-Za-z_][\w.\[\]()]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return values


def netlist_subckts(path):
    """Subcircuit names, lower case, defined in a netlist and the files it includes."""
    names, seen, stack = set(), set(), [Path(path).resolve()]
    while stack:
        current = stack.pop()
        if current in seen:
            continue
        seen.add(current)
        try:
            text = current.read_text()
        except OSError as error:
            raise SimulationError(f"netlist {current} cannot be read: {error}") from error
        for line in text.splitlines():
            defined = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
            if defined:
                names.add(defined.group(1).lower())
            included = re.match(r"\s*\.include\s+[\"']?([^\"'\s]+)", line, re.I)
            if included:
                stack.append((current.parent / included.group(1)).resolve())
    return names


def cells_text(cells=None):
    """Include lines for the cells: signoff's netlist under signoff, else build/netlists."""
    signed = os.environ.get("SIGNOFF_NETLIST")
    if signed:
        return f'.include "{signed}"\n'
    if cells is None:
        cells = [c for c in LEAF_CELLS if (NETLISTS / f"{c}.sp").exists()]
    return cell_includes(cells)


def run_folder(name, corner=None, wire_scale=None):
    """Run folder of a bench: signoff's own under signoff, else build/work/NAME/CORNER.

    A run with other wire loads gets a folder of its own (CORNER_wires2).
    """
    signed = os.environ.get("SIGNOFF_DIR")
    if signed:
        return prepare_folder(Path(signed) / name)
    folder = corner or current_corner()
    scale = current_wire_scale() if wire_scale is None else wire_scale
    if scale is not None and scale != 1.0:
        folder += f"_wires{scale:g}"
    return prepare_folder(ROOT / "build" / "work" / name / folder)
