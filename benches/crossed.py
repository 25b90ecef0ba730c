# ============================================================================
# crossed.py  shortest block benches at the crossed corners
# ============================================================================
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import spicelib
from channel.description import UI_S

ROOT = spicelib.ROOT
RESULTS = ROOT / "build" / "crossed"

# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Process, supply, temperature and passives taken from opposite ends of the
# specification ranges. They stay out of the locked corner list.

CROSSINGS = {
    "x_ss_cold_rlow":  {"process": "ss", "vdd": 0.665, "temp": -40, "rscale": 0.85, "cscale": 0.85},
    "x_ff_hot_lowv":   {"process": "ff", "vdd": 0.665, "temp": 125, "rscale": 1.15, "cscale": 1.15},
    "x_ff_hot_highv":  {"process": "ff", "vdd": 0.735, "temp": 125, "rscale": 0.85, "cscale": 0.85},
    "x_ss_cold_highv": {"process": "ss", "vdd": 0.735, "temp": -40, "rscale": 1.15, "cscale": 1.15},
}
WIRE_SCALE = 1.0
COLD = ("x_ss_cold_rlow", "x_ss_cold_highv")

# ----------------------------------------------------------------------------
# Benches and their rows
# ----------------------------------------------------------------------------
# A check is (figure, kind, limit, crossings). Kind "max" and "min" bound the
# figure, "near" holds it within limit[1] of limit[0] and "ratio" within a
# factor limit[1] of limit[0]. crossings None means every crossing. The
# slicer decks run last.

UI_PS = 1e12 * UI_S
BENCHES = [
    {"block": "frontend", "bench": "frontend", "command": ["-m", "benches.frontend"],
     "checks": [("return_loss_db", "max", -10.0, None),
                ("ctle_peaking_db_code15", "min", 8.0, None),
                ("compression_db", "max", 1.0, COLD)],
     "show": ["return_loss_db", "ctle_peaking_db_code15", "compression_db"]},
    {"block": "summer", "bench": "tb_summer_headroom", "deck": "benches/tb_summer_headroom.sp",
     "checks": [("margin_tail_mv", "min", 60.0, None),
                ("margin_pair_mv", "min", 60.0, None),
                ("margin_dac_mv", "min", 60.0, None),
                ("margin_dump_mv", "min", 60.0, None),
                ("margin_bias_mv", "min", 60.0, None)],
     "show": ["margin_tail_zero_mv", "margin_pair_zero_mv", "margin_dac_zero_mv", "margin_dump_zero_mv",
              "margin_tail_lane_mv", "margin_pair_lane_mv", "margin_dac_lane_mv", "margin_dump_lane_mv",
              "margin_bias_mv"]},
    {"block": "pi", "bench": "pi_sweep", "command": ["-m", "benches.pi_sweep"],
     "checks": [("pi_steps_per_ui", "min", 32.0, None),
                ("pi_reversals", "max", 0.0, None),
                ("pi_inl_deg", "max", 15.0, None)],
     "show": ["pi_steps_per_ui", "pi_reversals", "pi_inl_deg"]},
    {"block": "clkbuf", "bench": "tb_clkbuf", "deck": "benches/tb_clkbuf.sp",
     "checks": [("clkbuf_period_ps", "near", (2 * UI_PS, 1.0), None)],
     "show": ["clkbuf_period_ps", "clkbuf_duty_ci_pct", "clkbuf_iq_phase_deg"]},
    {"block": "deser", "bench": "tb_deser", "deck": "benches/tb_deser.sp",
     "checks": [("deser_errors", "max", 0.0, None),
                ("meas_failures", "max", 0.0, None),
                ("setup_margin_ps", "min", 0.25 * UI_PS, None),
                ("hold_margin_ps", "min", 0.25 * UI_PS, None)],
     "show": ["deser_errors", "setup_margin_ps", "hold_margin_ps"]},
    {"block": "divider", "bench": "tb_divider", "deck": "benches/tb_divider.sp",
     "checks": [("divider_ok", "min", 1.0, None),
                ("meas_failures", "max", 0.0, None)],
     "show": ["divider_ok", "divider_delay_max_ps"]},
    {"block": "bias", "bench": "tb_bias", "deck": "benches/tb_bias.sp",
     "checks": [("vbn_settle_ns", "max", 4.0, None)],
     "show": ["vbn_settle_ns", "vbn_final_v", "unit_ua"]},
    {"block": "slicer", "bench": "tb_slicer", "deck": "benches/tb_slicer.sp", "last": True,
     "checks": [("strongarm_decision_ps", "max", 30.0, None),
                ("latch_ps", "max", 15.0, None)],
     "show": ["strongarm_decision_ps", "latch_ps", "clk_to_q_ps"]},
    {"block": "slicer", "bench": "tb_slicer_dac", "deck": "benches/tb_slicer_dac.sp", "last": True,
     "checks": [("dac_step_mv", "ratio", (3.0, 1.5), None)],
     "show": ["dac_step_mv", "threshold_p127_mv", "search_unresolved"]},
]


def header(name):
    """Model, temperature and parameter lines of one crossing, as spicelib.header writes a corner.

    crossed_corner tells a deck that the corner has no lane of its own.
    """
    crossing = CROSSINGS[name]
    lines = [
        f"* {name}",
        f".include {spicelib.MODELS}/7nm_{crossing['process'].upper()}.pm",
        f".temp {crossing['temp']}",
        f".param vdd={crossing['vdd']}",
        f".param rscale={crossing['rscale']}",
        f".param cscale={crossing['cscale']}",
        f".param wire_scale={WIRE_SCALE}",
        ".param crossed_corner=1",
    ]
    return "\n".join(lines) + "\n"


def judge(figures, checks, crossing):
    """Failed rows of one bench as text, empty when every row holds.

    A figure that a row needs and the bench did not print is a failure.
    """
    failures = []
    for figure, kind, limit, crossings in checks:
        if crossings is not None and crossing not in crossings:
            continue
        if figure not in figures:
            failures.append(f"{figure} missing")
            continue
        value = figures[figure]
        if kind == "max":
            held = value <= limit
            text = f"{figure} {value:.4g} > {limit:g}"
        elif kind == "min":
            held = value >= limit
            text = f"{figure} {value:.4g} < {limit:g}"
        elif kind == "near":
            centre, tolerance = limit
            held = abs(value - centre) <= tolerance
            text = f"{figure} {value:.4g} not within {tolerance:g} of {centre:.4g}"
        elif kind == "ratio":
            centre, factor = limit
            held = centre / factor <= value <= centre * factor
            text = f"{figure} {value:.4g} outside {centre / factor:.3g} to {centre * factor:.3g}"
        else:
            raise ValueError(f"unknown check kind {kind}")
        if not held:
            failures.append(text)
    return failures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_one(bench, crossing, work):
    folder = spicelib.prepare_folder(work / crossing / bench["bench"])
    header_path = folder / "crossing_header.spice"
    header_path.write_text(header(crossing))

    # signoff's header hook: spicelib.header reads this file for this name
    env = dict(os.environ, SIGNOFF_HEADER=str(header_path), SIGNOFF_CORNER=crossing)
    env.pop("SIGNOFF_WIRE_SCALE", None)
    env.pop("SIGNOFF_NETLIST", None)
    if "deck" in bench:
        command = [sys.executable, "-m", "benches.run_deck", str(ROOT / bench["deck"]),
                   "--corner", crossing, "--out", str(folder)]
        env.pop("SIGNOFF_DIR", None)
    else:
        command = [sys.executable] + bench["command"]
        env["SIGNOFF_DIR"] = str(folder)

    started = time.time()
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "bench.out").write_text(result.stdout + result.stderr)
    figures = spicelib.measures(result.stdout)
    if result.returncode != 0:
        lines = (result.stderr or result.stdout).strip().splitlines()
        failures = [f"bench stopped: {lines[-1] if lines else result.returncode}"]
    else:
        failures = judge(figures, bench["checks"], crossing)
    row = {"block": bench["block"], "bench": bench["bench"], "crossing": crossing,
           "figures": {name: figures[name] for name in bench["show"] if name in figures},
           "failures": failures, "wall_s": round(time.time() - started, 1)}
    (folder / "row.json").write_text(json.dumps(row))
    return row


def short(failure):
    """First ngspice error of a stopped bench, without its run folder."""
    match = re.search(r"ngspice failed on \S+: \[['\"]([^'\"]*)", failure)
    return f"bench stopped: {match.group(1)}" if match else failure


def table(rows):
    lines = ["# Crossed corners", "",
             "Schematic, shortest bench of each block, wire_scale 1. "
             "Each row is judged against the rows of its own block.", "",
             "| Crossing | Process | vdd (V) | Temp (C) | rscale, cscale |",
             "|---|---|---|---|---|"]
    for name, crossing in CROSSINGS.items():
        lines.append(f"| {name} | {crossing['process']} | {crossing['vdd']} | {crossing['temp']} | "
                     f"{crossing['rscale']} |")
    lines += ["", "| Block | Bench | Crossing | Key figures | Result |", "|---|---|---|---|---|"]
    order = [b["bench"] for b in BENCHES]
    for row in sorted(rows, key=lambda r: (order.index(r["bench"]), list(CROSSINGS).index(r["crossing"]))):
        figures = ", ".join(f"{name} {value:.4g}" for name, value in row["figures"].items()) or "none"
        result = "pass" if not row["failures"] else "fail: " + "; ".join(map(short, row["failures"]))
        lines.append(f"| {row['block']} | {row['bench']} | {row['crossing']} | {figures} | {result} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Shortest block benches at the crossed corners.")
    parser.add_argument("--only", nargs="+", default=None, help="bench names, e.g. tb_bias pi_sweep")
    parser.add_argument("--work", default=str(RESULTS / "work"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--collect", action="store_true",
                        help="rebuild the table from the rows in the work folder, run nothing")
    args = parser.parse_args()

    benches = [b for b in BENCHES if args.only is None or b["bench"] in args.only]
    if args.only and len(benches) != len(set(args.only)):
        sys.exit(f"crossed: unknown bench in {args.only}")
    work = Path(args.work)
    RESULTS.mkdir(parents=True, exist_ok=True)
    store = RESULTS / "results.json"

    if args.collect:
        known = {b["bench"] for b in BENCHES}
        rows = [json.loads(path.read_text()) for path in sorted(work.glob("*/*/row.json"))]
        rows = [r for r in rows if r["bench"] in known and r["crossing"] in CROSSINGS]
        store.write_text(json.dumps(rows, indent=1))
        (RESULTS / "results.md").write_text(table(rows))
        print(f"{len(rows)} rows, table in {RESULTS / 'results.md'}")
        return

    rows = []
    for phase in (False, True):
        jobs = [(b, c) for b in benches if b.get("last", False) == phase for c in CROSSINGS]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for row in pool.map(lambda job: run_one(job[0], job[1], work), jobs):
                state = "pass" if not row["failures"] else "FAIL " + "; ".join(row["failures"])
                print(f"{row['bench']:20s} {row['crossing']:16s} {state}  ({row['wall_s']} s)", flush=True)
                rows.append(row)

    # a partial run replaces its own rows and keeps the others
    if args.only and store.exists():
        chosen = {b["bench"] for b in benches}
        rows += [r for r in json.loads(store.read_text()) if r["bench"] not in chosen]
    store.write_text(json.dumps(rows, indent=1))
    (RESULTS / "results.md").write_text(table(rows))
    print(f"table in {RESULTS / 'results.md'}")


if __name__ == "__main__":
    main()
