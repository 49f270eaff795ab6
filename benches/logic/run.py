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

CTRL_RTL = ["rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/loop_core.sv", "rtl/divider.sv",
            "rtl/div_counter.sv", "rtl/lock_detect.sv", "rtl/band_search.sv",
            "rtl/normalise.sv", "rtl/sequencer.sv", "rtl/regs.sv", "rtl/adpll_ctrl.sv"]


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
    from cocotb_tools.runner import get_runner

    results = work / "logic_checks.jsonl"
    results.unlink(missing_ok=True)
    xml = work / "results.xml"
    xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / s for s in CTRL_RTL], hdl_toplevel="adpll_ctrl",
                 build_dir=work / "sim_build", timescale=("1ps", "1ps"), always=True,
                 log_file=work / "build.log")
    pythonpath = os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])
    runner.test(test_module="cases", hdl_toplevel="adpll_ctrl", test_dir=work,
                build_dir=work / "sim_build", results_xml=str(xml), testcase=testcase,
                extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": pythonpath,
                           "LOGIC_PLANT": plant or os.environ.get("LOGIC_PLANT", "")},
                log_file=work / "cases.log")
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
