# ============================================================================================
# test_shared_measure.py: one corner's block measurements shared by the loop and model benches
# ============================================================================================
import sys
import threading
import time
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))

import calibration  # noqa: E402

HEADER = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n"
CELLS = "* The cells of bench loop\n.subckt inv a y vdd vss\nN1 y a vss vss nmos_rvt nfin=2\n.ends\n"


def corner(tmp_path, bench, header=HEADER, cells=CELLS, temp="25"):
    sd = tmp_path / "out" / "spec" / bench / "tt"
    sd.mkdir(parents=True)
    (sd / "header.spice").write_text(header)
    (sd / "cells.spice").write_text(cells)
    env = {"SIGNOFF_DIR": str(sd), "SIGNOFF_HEADER": str(sd / "header.spice"),
           "SIGNOFF_NETLIST": str(sd / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": temp,
           "SIGNOFF_VDD": "0.7", "PATH": "/usr/bin"}
    return sd, env


def test_key_ignores_the_bench_and_its_folder(tmp_path):
    _, loop = corner(tmp_path, "loop")
    _, model = corner(tmp_path, "model", cells=CELLS.replace("bench loop", "bench model"))
    assert calibration.measure_key(loop) == calibration.measure_key(model)


@pytest.mark.parametrize("change", ["header", "cells", "temp"])
def test_key_follows_the_corner_and_the_netlist(tmp_path, change):
    _, base = corner(tmp_path, "loop")
    kw = {"header": dict(header=HEADER.replace("0.7", "0.665")),
          "cells": dict(cells=CELLS.replace("nfin=2", "nfin=3")),
          "temp": dict(temp="125")}[change]
    _, other = corner(tmp_path, "model", **kw)
    assert calibration.measure_key(base) != calibration.measure_key(other)


def test_key_missing_header_fails(tmp_path):
    _, env = corner(tmp_path, "loop")
    Path(env["SIGNOFF_HEADER"]).unlink()
    with pytest.raises(OSError):
        calibration.measure_key(env)


def test_measured_once_for_two_benches(tmp_path, monkeypatch):
    sd, env = corner(tmp_path, "loop")
    monkeypatch.setattr(calibration, "measure_key", lambda: "k")
    monkeypatch.setitem(sys.modules, "blocks", types.SimpleNamespace(SD=sd))
    calls = []

    def slow_measure():
        calls.append(1)
        time.sleep(0.3)
        return dict(cpu=12.5, tune={"band": 20})

    monkeypatch.setattr(calibration, "measure_here", slow_measure)
    got = []
    workers = [threading.Thread(target=lambda: got.append(calibration.measure())) for _ in range(2)]
    for w in workers:
        w.start()
    for w in workers:
        w.join(timeout=10)
    assert calls == [1]
    assert sorted(g["here"] for g in got) == [0, 1]
    assert all(g["cpu"] == 12.5 and g["tune"] == {"band": 20} for g in got)


def test_failed_measurement_leaves_nothing_to_share(tmp_path, monkeypatch):
    sd, _ = corner(tmp_path, "loop")
    monkeypatch.setattr(calibration, "measure_key", lambda: "k")
    monkeypatch.setitem(sys.modules, "blocks", types.SimpleNamespace(SD=sd))

    def broken():
        raise RuntimeError("deck stopped")

    monkeypatch.setattr(calibration, "measure_here", broken)
    with pytest.raises(RuntimeError):
        calibration.measure()
    monkeypatch.setattr(calibration, "measure_here", lambda: dict(cpu=1.0))
    assert calibration.measure()["here"] == 1
