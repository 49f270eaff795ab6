# ============================================================================================
# model_cases.py: the logic's calibration, lock and relock around the fitted model
# ============================================================================================
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic"))

from angletick.fit import load  # noqa: E402
from cases import TIMEOUT_US, finish, hold_lock, reach_lock, write_n  # noqa: E402
from harness import (A_ALPHA, A_BAND, A_BETA, A_D0, A_FINE, A_G_DCO, A_R_CF, A_R_TDC,  # noqa: E402
                     Loop, Record)
from plants import zero_code  # noqa: E402

REGISTERS = (("band", A_BAND, 1), ("fine", A_FINE, 1), ("d0", A_D0, 1),
             ("r_tdc", A_R_TDC, 256), ("r_cf", A_R_CF, 256), ("g_dco", A_G_DCO, 2**32),
             ("beta", A_BETA, 2**20), ("alpha", A_ALPHA, 2**20))


def fitted():
    path = os.environ.get("MODEL_PARAMS")
    if not path:
        raise RuntimeError("MODEL_PARAMS is not set: no fitted model to run")
    return load(Path(path).read_text())


@cocotb.test(timeout_time=TIMEOUT_US, timeout_unit="us")
async def calibrate(dut):
    """Reset release to LOCKED at N = 16, the registers the calibration set, then N 16 -> 10 ->
    16 with the relock each way."""
    params = fitted()
    rec = Record("calibrate", dut._log)
    loop = Loop(dut, params, rec)
    await loop.start()
    rec.figure("offset", await loop.read_offset() / 256)
    rec.figure("zero_code", zero_code(params))

    k = await reach_lock(loop, rec)
    if k is not None:
        rec.figure("lock_time_us", (k - loop.release) * params.t_ref * 1e6)
        rows = await hold_lock(loop, rec, 16)
        # the code that holds 16 f_ref: the integrator alone is off by beta times mean e
        rec.figure("code_locked", sum(r["fine"] for r in rows) / len(rows))
        for name, addr, scale in REGISTERS:
            rec.figure(name, await loop.read(addr) / scale)

        for value, name in ((10, "relock_time_us_down"), (16, "relock_time_us_up")):
            taken = await write_n(loop, rec, value, f"N {value}")
            k = await reach_lock(loop, rec, label=f"relock N {value}", since=taken)
            if k is None:
                break
            rec.figure(name, (k - taken) * params.t_ref * 1e6)
            await hold_lock(loop, rec, value, label=f"relock N {value}")
    finish(loop, rec)
