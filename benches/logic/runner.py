# ============================================================================================
# runner.py: adpll_ctrl built in Icarus and a cocotb module run on it
# ============================================================================================
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CTRL_RTL = ["rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/loop_core.sv", "rtl/divider.sv",
            "rtl/div_counter.sv", "rtl/lock_detect.sv", "rtl/band_search.sv",
            "rtl/normalise.sv", "rtl/sequencer.sv", "rtl/regs.sv", "rtl/adpll_ctrl.sv"]


def run_module(work, module, results, paths, extra_env, testcase=None):
    """Build adpll_ctrl in `work` and run the cocotb `module` (found on `paths`), which writes its
    checks to `results`. Returns the results file and cocotb's results.xml."""
    from cocotb_tools.runner import get_runner

    results.unlink(missing_ok=True)
    xml = work / "results.xml"
    xml.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / s for s in CTRL_RTL], hdl_toplevel="adpll_ctrl",
                 build_dir=work / "sim_build", timescale=("1ps", "1ps"), always=True,
                 log_file=work / "build.log")
    pythonpath = os.pathsep.join([str(p) for p in paths] + [str(ROOT), os.environ.get("PYTHONPATH", "")])
    runner.test(test_module=module, hdl_toplevel="adpll_ctrl", test_dir=work,
                build_dir=work / "sim_build", results_xml=str(xml), testcase=testcase,
                extra_env={"LOGIC_RESULTS": str(results), "PYTHONPATH": pythonpath, **extra_env},
                log_file=work / "cases.log")
    return results, xml
