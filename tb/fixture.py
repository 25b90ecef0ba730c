# ============================================================================
# fixture.py  logic bench figures from a tt blocks run
# ============================================================================
import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "work" / "blocks" / "tt" / "blocks_figures.json"
FIXTURE = ROOT / "tests" / "cases" / "blocks_tt.json"
DAC_KINDS = ("data", "aux")


class FixtureError(ValueError):
    pass


def check(figures):
    """Figures usable by the logic bench: a DAC table for each slicer kind and the die's offsets.

    A table must reach both rails, since the logic can drive any code.
    """
    from model.codes import DAC_RAIL, check_dac_table

    tables = figures.get("dac_tables_mv")
    if not isinstance(tables, dict) or any(tables.get(kind) is None for kind in DAC_KINDS):
        raise FixtureError("the figures hold no DAC table (dac_tables_mv for data and aux)")
    for kind in DAC_KINDS:
        try:
            table = check_dac_table(tables[kind])
        except ValueError as error:
            raise FixtureError(f"the {kind} DAC table is garbled: {error}") from error
        if not table.spans(-DAC_RAIL, DAC_RAIL):
            raise FixtureError(f"the {kind} DAC table does not reach both rails")
    offsets = (figures.get("die") or {}).get("offsets_mv")
    names = {f"{kind}_{path}" for kind in DAC_KINDS for path in "eo"}
    if not isinstance(offsets, dict) or set(offsets) != names:
        raise FixtureError(f"the figures hold no slicer offsets for {sorted(names)}")
    for name, value in offsets.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FixtureError(f"the offset of {name} is not a number: {value!r}")
    return figures


def load(path=FIXTURE):
    """Checked figures from a JSON file; FixtureError when unreadable or short of what the bench needs."""
    try:
        figures = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FixtureError(f"{path}: {error}") from error
    if not isinstance(figures, dict):
        raise FixtureError(f"{path}: the figures are not a dictionary")
    try:
        return check(figures)
    except FixtureError as error:
        raise FixtureError(f"{path}: {error}; regenerate it with make logic-figures") from error


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"commit {head}" + (" with local changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="Write the logic bench figures from a tt blocks run.")
    parser.add_argument("source", nargs="?", type=Path, default=SOURCE)
    parser.add_argument("fixture", nargs="?", type=Path, default=FIXTURE)
    args = parser.parse_args()

    figures = check(json.loads(args.source.read_text()))
    figures = {"generated_by": f"make logic-figures (benches/lane.py --blocks-only, corner tt, schematic, "
                               f"{commit()})", **figures}
    args.fixture.write_text(json.dumps(figures, indent=1) + "\n")
    print(f"wrote {args.fixture}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
