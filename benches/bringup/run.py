#!/usr/bin/env python3
# ============================================================================================
# run.py: the bring-up routine against adpll_ctrl and the model
# ============================================================================================
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LOGIC = ROOT / "benches" / "logic"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(LOGIC))
sys.path.insert(0, str(ROOT))

from report import BenchError, outcomes, records  # noqa: E402
from runner import run_module  # noqa: E402

# cycles from an accepted restart to START's calibration start, which LOCK_TIME leaves out
START_CYCLES = 5


@dataclass
class Outcome:
    exit_code: int
    stdout: str
    stderr: str
    lock_time_reads: list      # LOCK_TIME as read by the routine, in order
    restarts: list             # (cycle taken, cycles to lock or None) a restarting write
    host_misses: list          # the host's own missed checks


def run(program, args, plant, work):
    """Run `program` with `args` against the logic and `plant` in the folder `work`."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for name in ("routine.out", "routine.err"):
        (work / name).unlink(missing_ok=True)
    env = {"BRINGUP_PROGRAM": str(Path(program).resolve()), "BRINGUP_ARGS": json.dumps(args),
           "BRINGUP_PLANT": plant, "BRINGUP_OUT": str(work)}
    results, xml = work / "bringup_checks.jsonl", work / "results.xml"
    try:
        run_module(work, "serve", results, [HERE, LOGIC], env)
    except SystemExit:
        pass    # cocotb's runner exits on a failed test, and its results are read below

    ran = outcomes(xml.read_text() if xml.exists() else None)
    case = records(results.read_text() if results.exists() else None).get("bring_up")
    if "bring_up" not in ran or case is None or not case["ended"]:
        raise BenchError("the bus host did not finish (see cases.log)")
    found = case["figures"]
    if "exit_code" not in found:
        raise BenchError("the routine's exit status was not recorded")
    misses = [f"{what} ({detail})" for ok, what, detail in case["checks"] if not ok]
    if not ran["bring_up"] and not misses:
        misses.append("the bus host's test failed (see cases.log)")

    reads = [int(found[f"lock_time_read_{i}"]) for i in range(1, len(found) + 1)
             if f"lock_time_read_{i}" in found]
    restarts = []
    for i in range(1, len(found) + 1):
        if f"restart_{i}_taken" not in found:
            break
        cycles = int(found[f"restart_{i}_lock_cycles"])
        restarts.append((int(found[f"restart_{i}_taken"]), None if cycles < 0 else cycles))
    return Outcome(int(found["exit_code"]), (work / "routine.out").read_text(),
                   (work / "routine.err").read_text(), reads, restarts, misses)


def main():
    parser = argparse.ArgumentParser(description="bring-up routine against the model")
    parser.add_argument("--program", required=True)
    parser.add_argument("--plant", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "bringup" / "run"))
    parser.add_argument("args", nargs="*", help="the routine's own options, after --")
    options = parser.parse_args()
    try:
        outcome = run(options.program, options.args, options.plant, options.out)
    except (Exception, SystemExit) as exc:  # a crash of the host is no result either
        print(f"bring-up host could not run: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1

    sys.stdout.write(outcome.stdout)
    sys.stderr.write(outcome.stderr)
    locks = [cycles for _, cycles in outcome.restarts if cycles is not None]
    if locks:
        print("bench's own count, restarting write to lock (cycles): "
              + ", ".join(str(c) for c in locks)
              + f" (LOCK_TIME leaves out the {START_CYCLES} cycles of START)")
    for miss in outcome.host_misses:
        print(f"bus host miss: {miss}", file=sys.stderr)
    if outcome.host_misses:
        return 1
    return outcome.exit_code


if __name__ == "__main__":
    sys.exit(main())
