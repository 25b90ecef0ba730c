# ============================================================================
# logic.py  command bench of the receiver logic
# ============================================================================
import json
import resource
import sys
import time

from tb.build import ROOT, SimulationError, build, run, work_folder
from tb.harness import OUTPUTS

CASES = ("reset", "registers", "bring_up_to_ready", "offset_beyond_trim_range", "trim_loaded_offsets",
         "tap_at_rail",
         "retrim_at_trained_levels", "eye_scan", "error_pairing", "prbs7_checker", "prbs31_checker")
SIMULATION_SEED = 1


def figures_of(outcome, record):
    """Figures for sign-off; a case that left no figure counts against it."""
    figures = record.get("figures", {})
    failures = sum(not outcome.get(case, False) for case in CASES)
    failures += sum(not passed for case, passed in outcome.items() if case not in CASES)
    unknown = figures.get("unknown_outputs", len(OUTPUTS))
    flagged = 1 if figures.get("calibration_timeout_flagged") == 1 and outcome.get("offset_beyond_trim_range") else 0
    return {"failures": failures, "unknown_outputs": unknown, "calibration_timeout_flagged": flagged}


def main():
    folder = work_folder(ROOT / "build" / "work" / "logic")
    record_path = folder / "logic_record.json"
    record_path.unlink(missing_ok=True)
    started = time.perf_counter()
    try:
        runner = build(folder)
        outcome = run(runner, folder, "tb.cases",
                      {"CINRA_LOGIC_RECORD": str(record_path), "COCOTB_RANDOM_SEED": str(SIMULATION_SEED)},
                      name="logic")
    except SimulationError as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1
    record = json.loads(record_path.read_text()) if record_path.exists() else {}

    for name, value in figures_of(outcome, record).items():
        print(f"{name} = {value}")
    notes = record.get("notes", {})
    for case in CASES + tuple(sorted(set(outcome) - set(CASES))):
        result = "pass" if outcome.get(case) else ("FAIL" if case in outcome else "FAIL (no result)")
        print(f"# {case}: {result}, {notes.get(case, 'no figures recorded')}")
    cpu = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# {time.perf_counter() - started:.0f} s wall, {cpu:.0f} s CPU, in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
