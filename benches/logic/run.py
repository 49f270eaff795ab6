#!/usr/bin/env python3
# ============================================================================================
# run.py: logic bench, cocotb cases and the Icarus reset test
# ============================================================================================
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

from report import BenchError, figures, misses, reset_unknowns  # noqa: E402
from runner import CTRL_RTL, run_module  # noqa: E402

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_reset_test(work):
    vvp_file = work / "tb_ctrl_reset.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-s", "tb_ctrl_reset", "-o",
                            str(vvp_file)] + CTRL_RTL + ["tests/rtl/tb_ctrl_reset.sv"],
                           cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("reset testbench does not compile:\n" + build.stdout + build.stderr)
    p = subprocess.run([tool("vvp"), "-n", str(vvp_file)], capture_output=True, text=True,
                       timeout=300)
    (work / "tb_ctrl_reset.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise BenchError(f"reset testbench exited {p.returncode}")
    return reset_unknowns(p.stdout)


def run_cases(work, testcase=None, plant=None):
    tool("iverilog")
    results, xml = run_module(work, "cases", work / "logic_checks.jsonl", [HERE],
                              {"LOGIC_PLANT": plant or os.environ.get("LOGIC_PLANT", "")}, testcase)
    return xml, results


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    testcase = sys.argv[1:] or None
    try:
        unknowns = run_reset_test(work)
        xml, results = run_cases(work, testcase)
        checks = results.read_text() if results.exists() else None
        lines = figures(xml.read_text() if xml.exists() else None, checks, expected=testcase)
        for line in misses(checks):
            print(f"miss {line}", file=sys.stderr)
    except BenchError as exc:
        print(f"logic bench cannot decide: {exc}", file=sys.stderr)
        return 1
    except (Exception, SystemExit) as exc:  # a crash of the runner or simulator is no result
        print(f"logic bench crashed: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {unknowns}")
    for line in lines:
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
