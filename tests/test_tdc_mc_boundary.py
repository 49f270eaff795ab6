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
