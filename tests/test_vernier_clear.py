# ============================================================================================
# test_vernier_clear.py: every Vernier stage clears at once, from the netlist
# ============================================================================================
from pathlib import Path

import pytest

from angletick import mismatch

NETLIST = Path(__file__).resolve().parents[1] / "build" / "netlist" / "tdc_vernier.spice"
STAGES = 2 * 24 + 3            # both lines, the head stage and the two end loads


def clear_faults(text):
    """Where clr high (clrb low) would leave a line stage to wait for its input: a stage's mid
    node without a pull-up gated by clrb, a pull-down from mid that is not cut by a footer off
    at clrb low, or an output without a pull-down gated by mid."""
    elements = [e for e in mismatch.flatten(text, "tdc_vernier") if e.kind == "N"]
    footers = {e.nodes[0] for e in elements
               if e.model.startswith("nmos") and e.nodes[1] == "clrb" and e.nodes[2] == "vss"}
    mids = sorted({n for e in elements for n in e.nodes if n.endswith(".mid")})
    if len(mids) != STAGES:
        raise ValueError(f"{len(mids)} line stages in the netlist, not {STAGES}")
    faults = []
    for mid in mids:
        pull_up = [e for e in elements if e.model.startswith("pmos") and e.nodes[0] == mid
                   and e.nodes[1] == "clrb" and e.nodes[2] == "vdd"]
        if not pull_up:
            faults.append(f"{mid}: no pull-up gated by clrb")
        for e in elements:
            if e.model.startswith("nmos") and e.nodes[0] == mid and e.nodes[2] not in footers:
                faults.append(f"{mid}: {e.name} pulls down to {e.nodes[2]}, not through a footer")
        outs = [e for e in elements if e.model.startswith("nmos") and e.nodes[1] == mid
                and e.nodes[2] == "vss"]
        if not outs:
            faults.append(f"{mid}: no output pull-down gated by mid")
    return faults


def in_cell(text, cell, old, new):
    """text with `old` replaced by `new` inside the subcircuit `cell` only."""
    head, body = text.split(f".subckt {cell} ", 1)
    body, tail = body.split(".ends", 1)
    assert old in body
    return head + f".subckt {cell} " + body.replace(old, new) + ".ends" + tail


def test_netlisted_vernier_clears_every_stage_at_once():
    assert clear_faults(NETLIST.read_text()) == []


def test_launch_device_on_vss_is_found():
    bad = in_cell(NETLIST.read_text(), "tdc_vernier_fst", "N1n mid in foot vss", "N1n mid in vss vss")
    faults = clear_faults(bad)
    # the fast line and its end load, not the head stage or the slow line
    assert len(faults) == 25
    assert all(f.startswith(("xf[", "xfe.")) and "not through a footer" in f for f in faults)


def test_missing_clear_pull_up_is_found():
    text = NETLIST.read_text()
    bad = text.replace("N1c mid clrb vdd vdd", "N1c mid in vdd vdd")
    assert bad != text
    faults = clear_faults(bad)
    assert len(faults) == STAGES
    assert all("no pull-up gated by clrb" in f for f in faults)


def test_footer_gated_by_clr_is_found():
    text = NETLIST.read_text()
    bad = text.replace("Nfs foot_s clrb vss vss", "Nfs foot_s clr vss vss")
    assert bad != text
    faults = clear_faults(bad)
    # the slow line, its end load and no fast stage
    assert len(faults) == 25
    assert all(f.startswith(("xs[", "xse.")) for f in faults)


def test_empty_or_missing_netlist_fails():
    with pytest.raises(Exception):
        clear_faults("")
    with pytest.raises(FileNotFoundError):
        clear_faults((NETLIST.parent / "nokit_vernier.spice").read_text())
