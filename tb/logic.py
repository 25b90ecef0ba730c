# ============================================================================
# logic.py  command bench of the receiver logic
# ============================================================================
import json
import resource
import sys
import time

from tb.build import ROOT, SimulationError, build, run, work_folder
from tb.harness import OUTPUTS

CASES = ("reset", "registers", "bring_up_to_ready", "offset_beyond_trim_range", "trim_timeout",
         "trim_loaded_offsets", "trim_round_offsets", "tap_at_rail", "retrim_at_trained_levels", "reset_during_adapt", "eye_scan",
         "error_pairing", "prbs7_checker", "prbs31_checker")
SIMULATION_SEED = 1

# Cases that fail for a known reason stay in the bench and are printed, and
# signoff/pending lists each one. They are not counted as failures.
LISTED_MISSES = {"trim_round_offsets": "crossings midway between two codes, closer than a "
                                       "128-bit count resolves"}
TIMEOUT_BUILD = "sim_build_timeout"
TRIM_TIMEOUT_WORDS = 480


def figures_of(outcome, record):
    """Figures for sign-off; a case that left no figure counts against it."""
    figures = record.get("figures", {})
    failures = sum(case not in outcome or not (outcome[case] or case in LISTED_MISSES) for case in CASES)
    failures += sum(not passed for case, passed in outcome.items() if case not in CASES)
    unknown = figures.get("unknown_outputs", len(OUTPUTS))
    flagged = int(figures.get("rail_flagged") == 1 and outcome.get("offset_beyond_trim_range", False)
                  and figures.get("timeout_flagged") == 1 and outcome.get("trim_timeout", False))
    return {"failures": failures, "unknown_outputs": unknown, "calibration_timeout_flagged": flagged}


def main():
    folder = work_folder(ROOT / "build" / "work" / "logic")
    record_path = folder / "logic_record.json"
    record_path.unlink(missing_ok=True)
    started = time.perf_counter()
    environment = {"CINRA_LOGIC_RECORD": str(record_path), "COCOTB_RANDOM_SEED": str(SIMULATION_SEED)}
    try:
        runner = build(folder)
        outcome = run(runner, folder, "tb.cases", environment, name="logic")

        # forced trim time-out, on a build of its own
        runner = build(folder, {"TRIM_TIMEOUT": TRIM_TIMEOUT_WORDS}, TIMEOUT_BUILD)
        outcome.update(run(runner, folder, "tb.cases",
                           {**environment, "CINRA_TRIM_TIMEOUT": str(TRIM_TIMEOUT_WORDS)},
                           name="logic_timeout", build_name=TIMEOUT_BUILD, testcase="trim_timeout"))
    except SimulationError as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1
    record = json.loads(record_path.read_text()) if record_path.exists() else {}

    for name, value in figures_of(outcome, record).items():
        print(f"{name} = {value}")
    notes = record.get("notes", {})
    for case in CASES + tuple(sorted(set(outcome) - set(CASES))):
        result = "pass" if outcome.get(case) else ("FAIL" if case in outcome else "FAIL (no result)")
        if case in LISTED_MISSES and not outcome.get(case):
            result += f" (listed miss: {LISTED_MISSES[case]})"
        print(f"# {case}: {result}, {notes.get(case, 'no figures recorded')}")
    cpu = resource.getrusage(resource.RUSAGE_SELF).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# {time.perf_counter() - started:.0f} s wall, {cpu:.0f} s CPU, in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
