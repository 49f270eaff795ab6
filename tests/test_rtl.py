# ============================================================================================
# test_rtl.py: loop logic in Icarus, Yosys and ngspice
# ============================================================================================
import shutil
import subprocess
import sys

import pytest

from tests.rtl_tools import ROOT, build, run_vvp, tool

RTL = ["rtl/tdc_decode.sv", "rtl/loop_filter.sv", "rtl/loop_core.sv"]
WRAP = "benches/cosim/loop_cosim.sv"


def expect_pass(name, rc, out):
    assert rc == 0, out
    assert "FAIL" not in out, out
    assert f"PASS {name}" in out, out


@pytest.mark.parametrize("tb, sources", [
    ("tb_decode", ["rtl/tdc_decode.sv"]),
    ("tb_filter", ["rtl/loop_filter.sv"]),
    ("tb_latency", RTL),
    ("tb_reset", RTL),
    ("tb_core_exact", RTL),
])
def test_bench(tmp_path, tb, sources):
    vvp_file = build(tmp_path, tb, sources + [f"tests/rtl/{tb}.sv"])
    expect_pass(tb, *run_vvp(vvp_file, cwd=tmp_path))


@pytest.mark.parametrize("fault", ["loop_filter_row_count", "loop_filter_bias_sign"])
def test_core_exact_planted(tmp_path, fault):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    p = subprocess.run([tool("patch"), "-p1", "-d", str(tmp_path), "-i", str(patch)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    sources = [str(tmp_path / name) for name in RTL] + ["tests/rtl/tb_core_exact.sv"]
    rc, out = run_vvp(build(tmp_path, "tb_core_exact", sources), cwd=tmp_path)
    assert "FAIL" in out and "PASS tb_core_exact" not in out, out


DEMO_SETTINGS = ["+r_cf=8.25", "+beta=2.0", "+alpha=0.25", "+preset=300"]
# cycle, lead, j, f, e, code that the reading sets at the next rising edge
DEMO_LOG = [(0, 0, 0, 3, 0.0, 300), (1, 1, 2, 5, 18.5, 337), (2, 0, 0, 3, 0.0, 305),
            (3, 0, 0, 3, 0.0, 305), (4, 0, 1, 3, -8.25, 288), (5, 0, 0, 3, 0.0, 303),
            (6, 0, 0, 3, 0.0, 303), (7, 0, 0, 3, 0.0, 303)]


def read_cycles(path):
    rows = []
    for line in open(path):
        if line.startswith("#"):
            continue
        c, t, lead, j, f, e, code = line.split()
        rows.append((int(c), int(t), int(lead), int(j), int(f), float(e), int(code)))
    return rows


def check_demo_log(path):
    head = open(path).readline()
    assert head.startswith("# loop_cosim r_cf=8.250000 (2112/256) beta=2.000000000 (2097152/2^20)"), head
    rows = read_cycles(path)
    assert [(c, l, j, f, e, k) for c, _, l, j, f, e, k in rows] == DEMO_LOG
    # each reading is logged at the falling edge of its cycle: 8 ns + 4 ns * k + 2 ns
    assert [t for _, t, *_ in rows] == [10000 + 4000 * k for k in range(len(rows))]


def test_cosim_wrapper_plusargs(tmp_path):
    vvp_file = build(tmp_path, "tb_cosim", RTL + [WRAP, "tests/rtl/tb_cosim.sv"])
    rc, out = run_vvp(vvp_file, DEMO_SETTINGS + ["+log=./cycles.log"], cwd=tmp_path)
    expect_pass("tb_cosim", rc, out)
    check_demo_log(tmp_path / "cycles.log")


def test_cosim_wrapper_cfg_file(tmp_path):
    vvp_file = build(tmp_path, "tb_cosim", RTL + [WRAP, "tests/rtl/tb_cosim.sv"])
    (tmp_path / "loop.cfg").write_text("r_cf 8.25\nbeta 2.0\nalpha 0.25\npreset 300\n")
    rc, out = run_vvp(vvp_file, ["+cfg=loop.cfg", "+log=./cycles.log"], cwd=tmp_path)
    expect_pass("tb_cosim", rc, out)
    check_demo_log(tmp_path / "cycles.log")


@pytest.mark.parametrize("drop", DEMO_SETTINGS)
def test_cosim_wrapper_missing_setting(tmp_path, drop):
    vvp_file = build(tmp_path, "tb_cosim", RTL + [WRAP, "tests/rtl/tb_cosim.sv"])
    args = [a for a in DEMO_SETTINGS if a != drop] + ["+log=./cycles.log", "+expect_error"]
    rc, out = run_vvp(vvp_file, args, cwd=tmp_path)
    expect_pass("tb_cosim", rc, out)   # the bench checks that fine is unknown
    text = (tmp_path / "cycles.log").read_text()
    assert "# ERROR" in text and read_cycles(tmp_path / "cycles.log") == []


def test_cosim_wrapper_out_of_range(tmp_path):
    vvp_file = build(tmp_path, "tb_cosim", RTL + [WRAP, "tests/rtl/tb_cosim.sv"])
    args = ["+r_cf=40", "+beta=2.0", "+alpha=0.25", "+preset=300", "+log=./cycles.log",
            "+expect_error"]
    rc, out = run_vvp(vvp_file, args, cwd=tmp_path)
    expect_pass("tb_cosim", rc, out)
    assert "# ERROR r_cf out of range" in (tmp_path / "cycles.log").read_text()


def test_verilator_lint():
    p = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "loop_core"]
                       + RTL, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr


def test_yosys_synth(tmp_path):
    log = tmp_path / "yosys.log"
    script = ("read_slang " + " ".join(RTL) + "; synth -top loop_core; check -assert; "
              "select -assert-none t:$_DLATCH_* t:$dlatch; stat")
    p = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p", script], cwd=ROOT,
                       capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr + log.read_text()[-3000:]
    # 10 fine + 32 integrator + 65 TDC register flip-flops, nothing else clocked
    stat = log.read_text().split("=== loop_core ===")[-1]
    nff = sum(int(n) for n, kind in
              (l.split()[:2] for l in stat.splitlines() if l.strip().startswith(tuple("0123456789")))
              if kind.startswith("$_DFF"))
    assert nff == 10 + 32 + 65, stat[-2000:]


def test_cosim_demo_ngspice():
    """d_cosim of the wrapper in ngspice with kit buffers, tt: a TDC reading in cycle k moves
    the fine code at k+1 (benches/cosim/demo.sp)."""
    for t in ("iverilog", "ngspice"):
        tool(t)
    p = subprocess.run([sys.executable, "benches/cosim/run_demo.py", "tt"], cwd=ROOT,
                       capture_output=True, text=True, timeout=900)
    assert p.returncode == 0 and "[tt] run_demo: PASS" in p.stdout, p.stdout + p.stderr


# loop_steps: the logic replayed over a run's readings (loop bench, run (a))
STEPS = RTL + ["benches/cosim/loop_steps.sv"]
STEP_ARGS = ["+r_cf=8.0", "+beta=1.5", "+alpha=0.02", "+preset=390", "+offset=-1.0"]


def test_loop_steps_known_codes(tmp_path):
    vvp_file = build(tmp_path, "loop_steps", STEPS)
    (tmp_path / "r.txt").write_text("1 0000000001 00001ff\n1 0000000001 000007f\n")
    rc, out = run_vvp(vvp_file, STEP_ARGS + ["+readings=r.txt", "+out=o.txt"], cwd=tmp_path)
    assert rc == 0, out
    # j = 1, f = 9 then 7, R = 8: e = 8 + f - 3 + 1; code = round(390 + 0.02 * 15 + 1.5 * 13)
    assert (tmp_path / "o.txt").read_text().split("\n")[:3] == ["0 15.000000", "1 13.000000", "code 410"]


def test_loop_steps_lead_sign(tmp_path):
    vvp_file = build(tmp_path, "loop_steps", STEPS)
    (tmp_path / "r.txt").write_text("0 0000000001 00001ff\n")
    rc, out = run_vvp(vvp_file, STEP_ARGS + ["+readings=r.txt", "+out=o.txt"], cwd=tmp_path)
    assert rc == 0, out
    # div first: e = -(14) - (-1) = -13; code = round(390 + 1.5 * -13), half up
    assert (tmp_path / "o.txt").read_text().split("\n")[:2] == ["0 -13.000000", "code 371"]


@pytest.mark.parametrize("text", ["", "1 zz 00001ff\n", "1 0000000001\n"])
def test_loop_steps_garbled_readings_fail(tmp_path, text):
    vvp_file = build(tmp_path, "loop_steps", STEPS)
    (tmp_path / "r.txt").write_text(text)
    run_vvp(vvp_file, STEP_ARGS + ["+readings=r.txt", "+out=o.txt"], cwd=tmp_path)
    assert "# ERROR" in (tmp_path / "o.txt").read_text()
