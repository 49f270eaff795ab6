# ============================================================================================
# test_tdc_mc_boundary.py: the mismatch bench's coarse-boundary deck
# ============================================================================================
import importlib.util
from pathlib import Path

import pytest

from angletick import mismatch
from angletick.mismatch import MismatchError
from angletick.spice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"


def bench():
    spec = importlib.util.spec_from_file_location("tdc_mc_run", ROOT / "benches/tdc_mc/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def run():
    return bench()


@pytest.fixture(scope="module")
def front(run):
    paths = [NETLISTS / f"{cell}.spice" for cell in ("tdc_coarse", "tdc_sel", "tdc_vernier")]
    for path in paths:
        if not path.exists():
            pytest.fail(f"{path} is missing: run make netlist")
    return run.front_netlist("\n".join(p.read_text() for p in paths))


def nodes_of(elements, path):
    found = [e for e in elements if e.path == path]
    assert found, f"no devices of {path}"
    return {n for e in found for n in e.nodes}


# ---- the deck's circuit --------------------------------------------------------------------
def test_wrapper_holds_both_sides_of_the_boundary(run, front):
    m = run.M
    el = mismatch.flatten(front + run.boundary_wrapper(mismatch.subckts(front)), "tdc_boundary")
    # the coarse cell between the two residue taps, and the replica cell that tap_prev adds
    assert {f"tap[{m}]", f"tap[{m + 1}]"} <= nodes_of(el, f"xc{m + 1}")
    assert {f"sdly[{m}]", f"sdly[{m + 1}]"} <= nodes_of(el, f"xr{m + 1}")
    # each tap's switch on the mux node with its own select, the dummy pair on prevb and prev
    assert {f"tap[{m}]", "sel_lo", "mx"} <= nodes_of(el, f"xs{m}")
    assert {f"tap[{m + 1}]", "sel_hi", "mx"} <= nodes_of(el, f"xs{m + 1}")
    assert {f"sdly[{m}]", "prevb", "mxd"} <= nodes_of(el, f"xd{m}")
    assert {f"sdly[{m + 1}]", "prev", "mxd"} <= nodes_of(el, f"xd{m + 1}")
    assert {"mx", "res_a"} <= nodes_of(el, "xoa") and {"mxd", "res_b"} <= nodes_of(el, "xob")
    # 35 switches load the mux node as in the selector
    assert len({e.path for e in el if e.path.startswith("xs")}) == run.COUNTS == 35


def test_every_boundary_device_draws_and_the_seed_repeats(run, front):
    el = mismatch.flatten(front + run.boundary_wrapper(mismatch.subckts(front)), "tdc_boundary")
    a = mismatch.draw(el, 0.02, 1)
    assert a == mismatch.draw(el, 0.02, 1)
    assert len(a) == sum(1 for e in el if e.kind == "N")
    assert all(v != 0.0 for v in a.values())
    text = mismatch.subckt_text("tdc_boundary_mc", run.BOUNDARY_PORTS, el, a)
    assert text.count("delvtrand=") == len(a)


def test_wrapper_fails_on_a_changed_port(run, front):
    garbled = front.replace(".subckt tdc_sel_sw tap sel mx vdd vss",
                            ".subckt tdc_sel_sw tap sel mux vdd vss", 1)
    assert garbled != front
    with pytest.raises(MismatchError):
        run.boundary_wrapper(mismatch.subckts(garbled))


def test_missing_front_end_netlist_fails(run):
    with pytest.raises(MismatchError, match="tdc_coarse, tdc_sel"):
        run.front_netlist("")
    vernier = (NETLISTS / "tdc_vernier.spice").read_text()
    with pytest.raises(MismatchError, match="tdc_sel"):
        run.front_netlist((NETLISTS / "tdc_coarse.spice").read_text() + vernier)


# ---- time points ---------------------------------------------------------------------------
def test_time_points_of_every_run(run, tmp_path):
    log = tmp_path / "b.log"
    log.write_text("ta = 1e-10\nAccepted timepoints = 124\nRejected timepoints = 3\n"
                   "Accepted timepoints = 140\n")
    assert run.time_points(log) == [124, 140]


def test_time_points_missing_fail(run, tmp_path):
    log = tmp_path / "b.log"
    log.write_text("Transient solution failed -\nta = 0.000000e+00\n")
    with pytest.raises(SpiceError):
        run.time_points(log)


# ---- a boundary run that stops on a time step ----------------------------------------------
class FakeDecks:
    """Stands in for ngspice: the runs named in `stop` end on a time step, the others cross at
    the times given for their count."""

    def __init__(self, folder, stop=(), message="Timestep too small; time = 1.7291e-10"):
        self.folder, self.stop, self.message, self.decks = folder, set(stop), message, []

    def __call__(self, deck, folder, name, need=()):
        self.decks.append((name, deck))
        (folder / f"{name}.log").write_text("Accepted timepoints = 100\n")
        if name in self.stop:
            exc = SpiceError(f"ngspice: doAnalyses: TRAN:  {self.message}")
            exc.cpu = 2.0
            raise exc
        count = 1 if name.startswith("boundary1") else 0
        base = (100e-12, 110e-12, 60e-12, 62e-12) if count == 0 else (130e-12, 150e-12, 90e-12,
                                                                        95e-12)
        return dict(zip(("ta", "tb", "tc", "td"), base)), 1.0, 0.0


def boundary(run, front, monkeypatch, tmp_path, **fake):
    decks = FakeDecks(tmp_path, **fake)
    monkeypatch.setattr(run, "run_deck", decks)
    paths = {"header": "h.spice", "netlist": "n.spice", "kit": "k.sp",
             "cells": mismatch.subckts(front)}
    return run.boundary_run(paths, "tt", 0.7, "", ["", ""], tmp_path, "seed 3"), decks


def test_boundary_retries_a_time_step_at_the_tighter_setting(run, front, monkeypatch, tmp_path):
    got, decks = boundary(run, front, monkeypatch, tmp_path, stop={"boundary0"})
    assert [n for n, _ in decks.decks] == ["boundary0", "boundary0.retry", "boundary1"]
    assert ".option chgtol=1e-17 klu" in decks.decks[0][1]
    assert ".option chgtol=1e-18 klu" in decks.decks[1][1]
    assert ".option chgtol=1e-17 klu" in decks.decks[2][1]
    assert got["retries"] == 1 and got["cpu"] == 2.0 + 1.0 + 1.0
    assert got["drop"] == pytest.approx(30.0) and got["added"] == pytest.approx(40.0)
    assert got["cell_a"] == pytest.approx(30.0) and got["cell_b"] == pytest.approx(33.0)


def test_boundary_without_a_stop_runs_once(run, front, monkeypatch, tmp_path):
    got, decks = boundary(run, front, monkeypatch, tmp_path)
    assert [n for n, _ in decks.decks] == ["boundary0", "boundary1"] and got["retries"] == 0


def test_boundary_stopped_twice_fails(run, front, monkeypatch, tmp_path):
    with pytest.raises(SpiceError, match="Timestep too small"):
        boundary(run, front, monkeypatch, tmp_path, stop={"boundary1", "boundary1.retry"})


def test_boundary_other_failure_is_not_retried(run, front, monkeypatch, tmp_path):
    with pytest.raises(SpiceError, match="printed no tb"):
        boundary(run, front, monkeypatch, tmp_path, stop={"boundary0"},
                 message="boundary0.sp printed no tb")
