#!/usr/bin/env python3
"""Run the d_cosim demonstration deck (benches/cosim/demo.sp) in build/cosim/demo/CORNER.

Usage: python3 benches/cosim/run_demo.py [tt] [ss] [ff]   (no argument: all three)

Compiles the loop's logic with Icarus Verilog into build/cosim/loop_cosim.vvp, writes the
kit cells the deck uses (BUFx2, INVx1, transistors renamed from M.. to N.. for the OSDI
BSIM-CMG, without their W= and layout coordinates) and a .spiceinit with the OSDI line, runs ngspice and checks the printed figures
against the expected codes written in the deck. Exits non-zero on any missing tool, failed
run, missing figure or mismatch.
"""
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7")
RTL = ["rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/loop_core.sv"]
WRAP = "benches/cosim/loop_cosim.sv"
KIT_CELLS = ["BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
# the project's locked corners: models, vdd, temperature, cscale = rscale
CORNERS = {"tt": ("TT", 0.70, 25, 1.00), "ss": ("SS", 0.665, 125, 1.15),
           "ff": ("FF", 0.735, -40, 0.85)}
EXPECT = {"code_reset": 300, "code_c0": 300, "code_c1": 300, "code_c2": 337, "code_c3": 305,
          "code_c4": 305, "code_c5": 288, "code_c6": 303, "code_c7": 303, "latency": 1}


def need(tool):
    path = shutil.which(tool)
    if not path:
        sys.exit(f"run_demo: {tool} not found on PATH")
    return path


def compile_vvp(out):
    os.makedirs(os.path.dirname(out), exist_ok=True)
    cmd = [need("iverilog"), "-g2012", "-s", "loop_cosim", "-o", out] + RTL + [WRAP]
    subprocess.run(cmd, cwd=ROOT, check=True)


def kit_cells(names, out):
    """Copy the named kit cells and their parasitic sub-circuits, M.. renamed to N.."""
    src = os.path.join(PDK, "netlist", "asap7sc7p5t_28_R.sp")
    text = open(src).read().splitlines()
    keep, inside = [], False
    for line in text:
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m:
            name = m.group(1)
            inside = name in names or any(name.startswith(f"PM_{n}%") for n in names)
        if inside:
            if re.match(r"M\w*\s", line):
                # BSIM-CMG takes nfin, not W; the layout coordinates go too
                line = "N" + re.sub(r"\s+(W=\S+|\$X=\S+|\$Y=\S+)", "", line)
            keep.append(line)
            if re.match(r"\.ends", line, re.I):
                inside = False
    for n in names:
        if not any(re.match(rf"\.subckt\s+{n}\s", l, re.I) for l in keep):
            sys.exit(f"run_demo: kit cell {n} not found in {src}")
    with open(out, "w") as f:
        f.write("* kit cells for the cosim demo, transistors renamed M.. -> N..\n")
        f.write("\n".join(keep) + "\n")


def run_corner(corner):
    models, vdd, temp, scale = CORNERS[corner]
    run = os.path.join(ROOT, "build", "cosim", "demo", corner)
    os.makedirs(run, exist_ok=True)
    kit_cells(KIT_CELLS, os.path.join(run, "kit_cells.sp"))
    with open(os.path.join(run, "corner.sp"), "w") as f:
        f.write(f"* corner {corner}\n")
        f.write(f".include {os.path.join(PDK, 'models', 'ngspice', '7nm_' + models + '.pm')}\n")
        f.write(f".temp {temp}\n.param vdd={vdd} cscale={scale} rscale={scale} wire=1.0\n")
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write(f"osdi {os.path.join(PDK, 'models', 'osdi', 'bsimcmg.osdi')}\n")
        f.write("set num_threads=1\n")
    for stale in ("demo_cycles.log", "demo.log"):
        if os.path.exists(os.path.join(run, stale)):
            os.remove(os.path.join(run, stale))
    deck = os.path.join(ROOT, "benches", "cosim", "demo.sp")
    p = subprocess.run([need("ngspice"), "-b", deck], cwd=run, capture_output=True,
                       text=True, timeout=600)
    log = p.stdout + p.stderr
    open(os.path.join(run, "demo.log"), "w").write(log)
    bad = [l for l in log.splitlines()
           if re.search(r"timestep too small|loop_cosim: ERROR|fatal error|Cannot open|Unable to open", l, re.I)]
    figs = dict((m.group(1), float(m.group(2)))
                for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M))
    ok = p.returncode == 0 and not bad
    for line in bad:
        print(f"[{corner}] run_demo:", line)
    for k, v in EXPECT.items():
        got = figs.get(k)
        flag = "ok" if got is not None and abs(got - v) < 1e-9 else "MISMATCH"
        ok &= flag == "ok"
        print(f"[{corner}] {k} = {got}  (expected {v}) {flag}")
    t = figs.get("t_ref_fine")
    print(f"[{corner}] t_ref_fine = {t} ps")
    ok &= t is not None and 0 < t < 500
    cyc = os.path.join(run, "demo_cycles.log")
    if not os.path.exists(cyc) or not any(l[:1].isdigit() for l in open(cyc)):
        print(f"[{corner}] run_demo: no per-cycle log")
        ok = False
    print(f"[{corner}] run_demo:", "PASS" if ok else "FAIL",
          f"(ngspice rc {p.returncode}, log {run}/demo.log)")
    return ok


def main(argv):
    corners = argv or list(CORNERS)
    for c in corners:
        if c not in CORNERS:
            sys.exit(f"run_demo: unknown corner {c}")
    compile_vvp(os.path.join(ROOT, "build", "cosim", "loop_cosim.vvp"))
    results = [run_corner(c) for c in corners]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
