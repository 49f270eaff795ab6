# ============================================================================================
# rtl_tools.py: Icarus build and run for the RTL tests
# ============================================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# a missing tool fails the test, never skips it
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH: the check cannot run")
    return path


def build(tmp_path, top, sources):
    out = str(tmp_path / f"{top}.vvp")
    p = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-I", "tests/rtl", "-s", top,
                        "-o", out] + sources, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return out


def run_vvp(vvp_file, args=(), cwd=None):
    # hang guard, four times the longest run seen beside a sign-off run
    p = subprocess.run([tool("vvp"), "-n", vvp_file] + list(args), cwd=cwd,
                       capture_output=True, text=True, timeout=1200)
    return p.returncode, p.stdout + p.stderr
