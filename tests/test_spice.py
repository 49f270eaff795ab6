# ============================================================================================
# test_spice.py: ngspice run helpers and saved states
# ============================================================================================
import numpy as np
import pytest

from angletick.spice import Session, SpiceError, check_log, figures, ic_lines, kit_cells, last_point


def test_figures_known_values():
    text = "Circuit: x\nf_hz = 4.0e9\n  t_res_ps = 2.54 \nnoise line = abc\nf_hz = 3.9e9\n"
    f = figures(text)
    assert f["t_res_ps"] == pytest.approx(2.54)
    assert f["f_hz"] == pytest.approx(3.9e9)      # the last value printed under a name counts
    assert "noise" not in f and "line" not in f


def test_figures_skips_empty_value():
    # a failed `let` leaves "f_hz = " with no number: no figure, so the caller's `need` fails
    assert "f_hz" not in figures("f_hz = \n")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 7.5e-10, timestep = 1.25e-23",
    "run simulation(s) aborted",
    "Error: unknown subckt: x1 a b foo",
])
def test_check_log_fails_on_unfinished_runs(line):
    with pytest.raises(SpiceError):
        check_log("Circuit: x\n" + line + "\nf_hz = 1\n")


def test_check_log_passes_a_clean_log():
    check_log("Circuit: x\nNo. of Data Rows : 100\nf_hz = 4e9\n")


def test_kit_cells_renames_devices_and_drops_width():
    text = kit_cells(["INVx1_ASAP7_75t_R"])
    assert ".subckt INVx1_ASAP7_75t_R VSS VDD A Y" in text
    dev = [l for l in text.splitlines() if l.startswith("NM")]
    assert len(dev) == 2 and all("W=" not in l for l in dev)
    assert not [l for l in text.splitlines() if l.startswith("M")]


def test_kit_cells_leaves_out_cells_already_there():
    have = ".subckt INVx1_ASAP7_75t_R VSS VDD A Y\n.ends\n"
    assert "INVx1" not in kit_cells(["INVx1_ASAP7_75t_R"], have)


def test_kit_cells_unknown_cell_fails():
    with pytest.raises(SpiceError):
        kit_cells(["nokit_INVx1"])


# saved states
def write_raw(path, names, kinds, rows, points=None, flags="real", cut=0):
    head = ("Title: * state\nDate: x\nPlotname: Transient Analysis\nFlags: %s\n"
            "No. Variables: %d\nNo. Points: %d\nVariables:\n" % (flags, len(names),
                                                                 len(rows) if points is None else points))
    head += "".join(f"\t{i}\t{n}\t{k}\n" for i, (n, k) in enumerate(zip(names, kinds)))
    body = np.array(rows, dtype="<f8").tobytes()
    path.write_bytes(head.encode() + b"Binary:\n" + body[:len(body) - cut])
    return path


def test_last_point_known_values(tmp_path):
    raw = write_raw(tmp_path / "s.raw", ["time", "v(a)", "x1.b", "n.x1.nm0#di", "i(vdd)"],
                    ["time", "voltage", "voltage", "voltage", "current"],
                    [[1e-9, 0.1, 0.2, 0.3, 1e-3], [2e-9, 0.7, 0.05, 0.6, 2e-3]])
    v = last_point(raw)
    assert v["time"] == 2e-9
    assert v["a"] == 0.7 and v["x1.b"] == 0.05        # the last row, not the first
    assert "i(vdd)" not in v
    text = ic_lines(v, "xtop.")
    assert ".ic v(xtop.a)=0.7\n" in text and ".ic v(xtop.x1.b)=0.05\n" in text
    assert "#" not in text and "time" not in text


@pytest.mark.parametrize("kw", [dict(cut=8), dict(points=3), dict(flags="complex")])
def test_last_point_garbled_fails(tmp_path, kw):
    raw = write_raw(tmp_path / "s.raw", ["time", "v(a)"], ["time", "voltage"],
                    [[1e-9, 0.1], [2e-9, 0.7]], **kw)
    with pytest.raises(SpiceError):
        last_point(raw)


def test_last_point_not_raw_fails(tmp_path):
    p = tmp_path / "s.raw"
    p.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(SpiceError):
        last_point(p)


def test_last_point_nan_fails(tmp_path):
    raw = write_raw(tmp_path / "s.raw", ["time", "v(a)"], ["time", "voltage"],
                    [[1e-9, 0.1], [2e-9, float("nan")]])
    with pytest.raises(SpiceError):
        last_point(raw)


# ---------------------------------------------------------------------------------------------
# stepped runs
# ---------------------------------------------------------------------------------------------
RC_DECK = """* rc step
Vs s 0 dc 0
R1 s a 1k
C1 a 0 100f
.tran 1p 1.5n 0 2p
.end
"""


def test_session_stop_alter_resume(tmp_path):
    s = Session(RC_DECK, tmp_path, "rc")
    s.run_to(0.5e-9)
    assert s.values(["v(a)", "time"]) == pytest.approx({"v(a)": 0.0, "time": 0.5e-9}, abs=1e-15)
    s.cmd("alter vs dc=0.7")
    s.run_to(1.0e-9)
    v = s.values(["v(a)"])["v(a)"]
    # five time constants after the step, not one (a stop in the wrong place) nor none
    assert v == pytest.approx(0.7 * (1 - np.exp(-5)), rel=0.01)
    s.finish()
    assert s.values(["time"])["time"] == pytest.approx(1.5e-9)
    assert s.close() > 0


def test_session_unknown_vector_fails(tmp_path):
    s = Session(RC_DECK, tmp_path, "rc")
    s.run_to(0.2e-9)
    with pytest.raises(SpiceError, match="no value"):
        s.values(["v(nosuch)"])


def test_session_missing_circuit_fails(tmp_path):
    s = Session("* empty deck\n.end\n", tmp_path, "empty")
    with pytest.raises(SpiceError):
        s.run_to(1e-9)
