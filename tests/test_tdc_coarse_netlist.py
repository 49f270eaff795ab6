# =============================================================================================
# test_tdc_coarse_netlist.py: the coarse line stops with no floating node
# =============================================================================================
import re
from pathlib import Path

import pytest

NETLIST = Path(__file__).resolve().parents[1] / "build" / "netlist" / "tdc_coarse.spice"
HOLD = {16, 24, 32}


def subckts(text):
    return {m.group(1): m.group(2) for m in re.finditer(r"^\.subckt (\S+) .*?\n(.*?)^\.ends", text, re.M | re.S)}


def line_cells(text):
    cells = {}
    for m in re.finditer(r"^XC(\d+) (.*)$", subckts(text)["tdc_coarse"], re.M):
        cells[int(m.group(1))] = m.group(2).split()
    return cells


@pytest.fixture(scope="module")
def text():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make netlist")
    return NETLIST.read_text()


def test_hold_cells_stop_the_line(text):
    cells = line_cells(text)
    assert sorted(cells) == list(range(40))
    hold = {k for k, pins in cells.items() if pins[-1] == "tdc_coarse_hold"}
    assert hold == HOLD
    for k in HOLD:
        assert cells[k][3] == "run"


def test_plain_cells_are_static_buffers(text):
    body = subckts(text)["tdc_coarse_cell"]
    for device in re.findall(r"^N\S+ .*$", body, re.M):
        drain, gate, source, bulk = device.split()[1:5]
        assert source in ("vdd", "vss"), device
    assert not re.search(r"\bseg\d|\bfoot\b|\brseg\b", text)


def test_hold_cell_keeps_both_states(text):
    body = subckts(text)["tdc_coarse_hold"]
    devices = {d.split()[0]: d.split()[1:5] for d in re.findall(r"^N\S+ .*$", body, re.M)}
    gates_on_src = sorted(g for d, g, s, b in devices.values() if d == "src" and s == "vss")
    assert gates_on_src == ["out", "run"]
    stack = [v for v in devices.values() if v[0] == "mid" and v[1] == "out"]
    assert stack and stack[0][2] == "hp"
    assert any(v[0] == "hp" and v[1] == "run" and v[2] == "vdd" for v in devices.values())


def test_garbled_netlist_fails():
    with pytest.raises(KeyError):
        line_cells("* no subcircuit here\n")
