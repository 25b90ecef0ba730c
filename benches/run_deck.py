# ============================================================================
# run_deck.py  run one block testbench at one corner
# ============================================================================
import argparse
import shutil
import sys
from pathlib import Path

from benches import spicelib


def main():
    parser = argparse.ArgumentParser(description="Run a testbench deck at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wire-scale", type=float, default=None)
    parser.add_argument("--out", default=None)
    args = parser.parse_args()

    deck = Path(args.deck)
    folder = Path(args.out or spicelib.ROOT / "build" / "work" / deck.stem / args.corner)
    spicelib.prepare_folder(folder)
    (folder / "header.spice").write_text(spicelib.header(args.corner, args.wire_scale))
    cells = [c for c in spicelib.LEAF_CELLS if (spicelib.NETLISTS / f"{c}.sp").exists()]
    (folder / "cells.spice").write_text(spicelib.cell_includes(cells))
    try:
        log = spicelib.run(deck.read_text(), folder, name=deck.stem)
    except spicelib.SimulationError as error:
        sys.exit(str(error))
    for name, value in spicelib.measures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
