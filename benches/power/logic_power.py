# =============================================================================================
# logic_power.py: control logic synthesised, OpenSTA power report
# =============================================================================================
from __future__ import annotations

import gzip
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from angletick import power  # noqa: E402

# the Makefile's CTRL_RTL, in its order
CTRL_RTL = ("tdc_decode.sv", "loop_filter.sv", "loop_core.sv", "divider.sv", "div_counter.sv",
            "lock_detect.sv", "band_search.sv", "normalise.sv", "sequencer.sv", "regs.sv",
            "adpll_ctrl.sv")
# The platform's NLDM set (TC_NLDM_LIB_FILES at tt) at its primary threshold, RVT. Each library
# holds its own supply and temperature: TT 0.7 V and 25 C, as the tt corner; SS 0.63 V, 100 C;
# FF 0.77 V, 0 C.
LIBERTY = ("asap7sc7p5t_AO_RVT_{}_nldm_211120.lib.gz", "asap7sc7p5t_INVBUF_RVT_{}_nldm_220122.lib.gz",
           "asap7sc7p5t_OA_RVT_{}_nldm_211120.lib.gz", "asap7sc7p5t_SEQ_RVT_{}_nldm_220123.lib",
           "asap7sc7p5t_SIMPLE_RVT_{}_nldm_211120.lib.gz")
LIBRARY_CORNER = {"tt": "TT", "ss": "SS", "ff": "FF"}
DONT_USE = ("*x1p*_ASAP7*", "*xp*_ASAP7*", "SDF*", "ICG*")
PERIOD_PS = 4000
# Switching activity: 0.1 transitions a reference cycle on every input and every net that no
# clock drives. In lock only the TDC register, the PI filter, the lock counter and the divider
# counter move, a few low bits a cycle, while calibration and the registers hold, so 0.1 lies
# above lock.
ACTIVITY = 0.1
TIMEOUT_S = 600


class LogicError(RuntimeError):
    pass


def tool(cmd, folder, log, env=None):
    """Run a tool to its end; (its CPU seconds). A non-zero exit fails."""
    with open(folder / log, "w") as fh:
        proc = subprocess.Popen(cmd, cwd=folder, stdout=fh, stderr=subprocess.STDOUT, env=env)
        t_end = time.time() + TIMEOUT_S
        while True:
            pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
            if pid:
                break
            if time.time() > t_end:
                proc.kill()
                os.wait4(proc.pid, 0)
                raise LogicError(f"{cmd[0]} ran past {TIMEOUT_S} s; see {folder / log}")
            time.sleep(0.2)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise LogicError(f"{cmd[0]} exited {code}; see {folder / log}")
    return usage.ru_utime + usage.ru_stime


def liberty(folder, process):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise LogicError("$FLOW_HOME is not set, so the asap7 Liberty can't be found")
    if process not in LIBRARY_CORNER:
        raise LogicError(f"no asap7 Liberty for process {process!r}")
    source = Path(home) / "platforms" / "asap7" / "lib" / "NLDM"
    out = []
    for name in (n.format(LIBRARY_CORNER[process]) for n in LIBERTY):
        path = source / name
        if not path.is_file():
            raise LogicError(f"no Liberty file {path}")
        plain = folder / name.removesuffix(".gz")
        # ABC reads no compressed Liberty
        if name.endswith(".gz"):
            with gzip.open(path) as src, open(plain, "wb") as dst:
                shutil.copyfileobj(src, dst)
        else:
            shutil.copyfile(path, plain)
        out.append(plain)
    return out


def yosys_script(libs):
    rtl = " ".join(str(ROOT / "rtl" / f) for f in CTRL_RTL)
    dont = " ".join(f"-dont_use {d}" for d in DONT_USE)
    seq = [l for l in libs if "_SEQ_" in l.name][0]
    comb = " ".join(f"-liberty {l}" for l in libs if l != seq)
    return f"""read_slang {rtl}
read_liberty -lib {' '.join(str(l) for l in libs)}
synth -top adpll_ctrl -flatten
dfflibmap -liberty {seq} {dont}
abc -D {PERIOD_PS} {comb} {dont}
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
opt_clean -purge
check -assert
tee -q -o stat.json stat -json
write_verilog -noattr -noexpr adpll_ctrl.v
"""


def sta_script(libs):
    reads = "\n".join(f"read_liberty {l}" for l in libs)
    return f"""{reads}
read_verilog adpll_ctrl.v
link_design adpll_ctrl
create_clock -name ref -period {PERIOD_PS} [get_ports clk_ref]
create_clock -name div -period {PERIOD_PS} [get_ports clk_div]
set_input_transition 20 [all_inputs]
set_load 1 [all_outputs]
set_power_activity -input -activity {ACTIVITY}
set_power_activity -global -activity {ACTIVITY}
report_power -digits 6 > power.rpt
"""


def cell_count(text):
    try:
        return int(json.loads(text)["modules"]["\\adpll_ctrl"]["num_cells"])
    except (ValueError, KeyError, TypeError):
        raise LogicError("Yosys's stat holds no cell count for adpll_ctrl") from None


def sta_errors(text):
    return [l for l in text.splitlines() if re.match(r"^\s*Error\b", l)]


def power_of(folder, process):
    """Synthesise adpll_ctrl in `folder` against the Liberty of `process` and read OpenSTA's
    power report at 250 MHz: total, internal, switching and leakage in W, the cell count and
    the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    libs = liberty(folder, process)
    (folder / "synth.ys").write_text(yosys_script(libs))
    env = dict(os.environ, TMPDIR="/tmp")
    cpu = tool(["yosys", "-q", "-l", "yosys.log", "synth.ys"], folder, "yosys.out", env)
    cells = cell_count((folder / "stat.json").read_text() if (folder / "stat.json").exists() else "")
    (folder / "power.tcl").write_text(sta_script(libs))
    cpu += tool(["sta", "-no_splash", "-exit", "power.tcl"], folder, "sta.log")
    errors = sta_errors((folder / "sta.log").read_text(errors="replace"))
    if errors:
        raise LogicError(f"OpenSTA: {errors[0].strip()}")
    report = folder / "power.rpt"
    if not report.exists():
        raise LogicError("OpenSTA wrote no power report")
    try:
        rows = power.parse_report_power(report.read_text(errors="replace"))
    except power.PowerError as exc:
        raise LogicError(f"power report: {exc}") from None
    for lib in libs:
        lib.unlink()
    internal, switching, leakage, total = rows["Total"]
    return dict(total_w=total, internal_w=internal, switching_w=switching, leakage_w=leakage,
                cells=cells, cpu=cpu)
