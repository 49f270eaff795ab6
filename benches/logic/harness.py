# ============================================================================================
# harness.py: adpll_ctrl in Icarus closed around the plant model
# ============================================================================================
import json
import os

import cocotb
from cocotb.triggers import ReadOnly, Timer

from angletick.model import OFFSET_RESET, Ctrl, Plant, decode, wrap

T_REF_PS    = 4000
APB_AT_PS   = 100      # APB inputs change after the rising edge
TDC_AT_PS   = 1600     # TDC inputs settled before the falling edge at 2 ns
READ_AT_PS  = 3900     # APB read data sampled before the next rising edge
DIV_HIGH_PS = 400

# register map
A_CTRL, A_N, A_STATUS, A_BAND, A_FINE = 0x00, 0x04, 0x08, 0x0C, 0x10
A_R_TDC, A_R_CF, A_G_DCO, A_ALPHA, A_BETA = 0x14, 0x18, 0x1C, 0x20, 0x24
A_D0, A_LOCK_TIME, A_OFFSET, A_OVR = 0x28, 0x2C, 0x30, 0x34
A_OVR_R_CF, A_OVR_BETA, A_OVR_ALPHA, A_OVR_R = 0x38, 0x3C, 0x40, 0x44

# a planted fault in the bench's own mapping, for its self-test: "tap_swapped" or "lead_swapped"
PLANT = os.environ.get("LOGIC_PLANT", "")

STATES = ("START", "BAND", "TDC_NORM", "DCO_NORM", "ALIGN", "ACQUIRE", "LOCKED", "FAIL")
E_LOCK, E_LOST = 8.0, 32.0
LOCK_BUDGET = 500


class Record:
    """Checks of one case, appended as JSON lines to the results file."""

    def __init__(self, case, log):
        self.case = case
        self.log = log
        self.misses = 0
        self.path = os.environ.get("LOGIC_RESULTS")
        if not self.path:
            raise RuntimeError("LOGIC_RESULTS is not set: nowhere to record the checks")
        self.write(kind="start")

    def write(self, **fields):
        with open(self.path, "a") as f:
            f.write(json.dumps(dict(case=self.case, **fields)) + "\n")

    def check(self, ok, what, detail=""):
        ok = bool(ok)
        self.write(kind="check", ok=ok, what=what, detail=str(detail))
        self.log.info("%s %s: %s %s", "pass" if ok else "MISS", self.case, what, detail)
        if not ok:
            self.misses += 1
        return ok

    def figure(self, name, value):
        self.write(kind="figure", name=name, value=value)
        self.log.info("%s %s = %s", self.case, name, value)

    def end(self):
        self.write(kind="end", misses=self.misses)


class Loop:
    """One reference cycle a call to `cycle`: the logic's outputs after the rising edge form the
    plant's Ctrl, the plant's reading is put on the TDC inputs before the falling edge and its
    divider edges toggle clk_div."""

    def __init__(self, dut, params, record):
        self.dut = dut
        self.p = params
        self.plant = Plant(params)
        self.rec = record
        self.k = 0                    # reference cycles since the bench started
        self.release = None           # cycle of reset release
        self.rows = []                # one dict a cycle
        self.apb_drive = None
        self.apb_sample = None
        self.ref_delay = 0.0
        self.edge_filter = None       # drops divider edges: f(loop, edge_s) -> keep
        self.oe_bad = []
        self.offset = OFFSET_RESET

    # ---- set-up ----------------------------------------------------------------------------
    async def start(self, reset_cycles=4):
        d = self.dut
        d.clk_ref.value = 0
        d.clk_div.value = 0
        d.rst_n.value = 0
        d.lead.value = 0
        d.q_c.value = 0
        d.q_f.value = 0x7
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(d, name).value = 0
        await Timer(T_REF_PS // 2, unit="ps")
        for _ in range(reset_cycles):
            await self.cycle()
        d.rst_n.value = 1
        self.release = self.k

    # ---- one reference cycle ---------------------------------------------------------------
    async def cycle(self):
        d = self.dut
        d.clk_ref.value = 1
        await ReadOnly()
        row = self.sample()
        ctrl = Ctrl(en=row["en"], band=row["band"], fine=row["fine"], n=row["n"],
                    div_rst=row["div_rst"], cal=row["cal"], arm=row["arm"],
                    tap_next=row["tap_prev"] ^ (PLANT == "tap_swapped"))
        reading = self.plant.step(ctrl, self.ref_delay)
        row["reading"] = reading
        # the bench's own decode with the R and OFFSET that the logic holds, so that a plant
        # whose R the normalisation reads 1% off is judged on the logic's lock window
        row["e"] = decode(reading.lead, reading.q_c, reading.q_f, row["r_cf"], self.offset) / 256
        row["dt"] = reading.dt
        row["f_mean"] = reading.f_mean
        self.rows.append(row)
        self.monitor(row)

        await Timer(1, unit="ps")
        for t in reading.div_edges:
            if self.edge_filter is None or self.edge_filter(self, t):
                cocotb.start_soon(self.div_pulse(max(1, round(t * 1e12) - 1)))

        await Timer(APB_AT_PS - 1, unit="ps")
        drive = self.apb_drive or dict(psel=0, penable=0, pwrite=0)
        for name, value in drive.items():
            getattr(d, name).value = value

        await Timer(TDC_AT_PS - APB_AT_PS, unit="ps")
        d.lead.value = reading.lead ^ (PLANT == "lead_swapped")
        d.q_c.value = reading.q_c
        d.q_f.value = reading.q_f

        await Timer(T_REF_PS // 2 - TDC_AT_PS, unit="ps")
        d.clk_ref.value = 0

        await Timer(READ_AT_PS - T_REF_PS // 2, unit="ps")
        await ReadOnly()
        self.apb_sample = (int(d.prdata.value), int(d.pslverr.value))
        await Timer(T_REF_PS - READ_AT_PS, unit="ps")
        self.k += 1
        return row

    async def div_pulse(self, delay_ps):
        await Timer(delay_ps, unit="ps")
        self.dut.clk_div.value = 1
        await Timer(DIV_HIGH_PS, unit="ps")
        self.dut.clk_div.value = 0

    def sample(self):
        d = self.dut
        row = dict(k=self.k)
        for name in ("en", "band", "fine", "cal", "arm", "tap_prev", "n", "div_rst", "oe",
                     "lock", "cal_fail"):
            row[name] = int(getattr(d, name).value)
        row["state"] = int(d.u_seq.state.value)
        row["drive"] = int(d.u_seq.drive.value)
        row["integ"] = d.u_core.u_filt.integ.value.to_signed() / 2**20
        # which engine restarts the divider, and the engines' steps
        seq = d.u_seq
        row["div_rst_by"] = "".join(name for name, bit in (
            ("s", seq.own_div_rst), ("b", seq.bs_div_rst), ("n", seq.nm_div_rst))
            if int(bit.value))
        row["band_step"] = int(seq.u_band.step.value)
        row["norm_step"] = int(seq.u_norm.step.value)
        row["rtl_e"] = d.u_core.e.value.to_signed() / 256
        row["r_cf"] = int(d.u_core.r_cf.value)
        row["r_tdc"] = int(seq.r_tdc.value)
        row["beta"] = int(seq.beta.value)
        row["alpha"] = int(seq.alpha.value)
        return row

    def monitor(self, row):
        # oe high only in LOCKED
        if row["oe"] and not (row["lock"] and row["state"] == STATES.index("LOCKED")):
            self.oe_bad.append(row["k"])

    async def run(self, cycles, until=None):
        """Run up to `cycles` cycles; stop after the cycle whose row meets `until`."""
        for _ in range(cycles):
            row = await self.cycle()
            if until is not None and until(row):
                return row
        return None

    # ---- APB ---------------------------------------------------------------------------------
    async def apb(self, write, addr, data=0):
        """One APB3 transfer: setup cycle, access cycle. Returns (prdata, pslverr)."""
        self.apb_drive = dict(psel=1, penable=0, pwrite=int(write), paddr=addr, pwdata=data)
        await self.cycle()
        self.apb_drive = dict(psel=1, penable=1, pwrite=int(write), paddr=addr, pwdata=data)
        await self.cycle()
        result = self.apb_sample
        self.apb_drive = None
        return result

    async def write(self, addr, data):
        return (await self.apb(True, addr, data))[1]

    async def read(self, addr):
        return (await self.apb(False, addr))[0]

    async def read_offset(self):
        """OFFSET as the decode uses it, checked against its reset value."""
        got = await self.read(A_OFFSET)
        self.rec.check(got == OFFSET_RESET & 0xFFFFF, "OFFSET reads its reset value",
                       f"{got:#x}, reset {OFFSET_RESET:#x}")
        self.offset = wrap(got, 20)
        return self.offset

    # ---- measurements -----------------------------------------------------------------------
    def first(self, since, test):
        for row in self.rows:
            if row["k"] >= since and test(row):
                return row
        return None

    def lock_window_held(self, lock_k):
        """The 16 readings that the logic's lock decision used were all within 8 LSB."""
        by_k = {row["k"]: row for row in self.rows}
        window = [by_k[k]["e"] for k in range(lock_k - 17, lock_k - 1) if k in by_k]
        return len(window) == 16 and all(abs(e) <= E_LOCK for e in window), window

    def check_oe(self, since=0):
        bad = [k for k in self.oe_bad if k >= since]
        self.rec.check(not bad, "oe high only in LOCKED",
                       f"first bad cycle {bad[0]}" if bad else f"{len(self.rows)} cycles")

    def dump(self, name):
        """Cycle trace beside the results file, for the reader of a miss."""
        path = os.path.join(os.path.dirname(self.rec.path), f"trace_{name}.csv")
        keys = ("k", "state", "en", "band", "fine", "n", "div_rst", "cal", "arm", "tap_prev",
                "oe", "lock", "cal_fail", "drive", "integ", "div_rst_by", "band_step",
                "norm_step", "e", "rtl_e", "dt", "f_mean", "r_cf", "r_tdc", "beta", "alpha")
        with open(path, "w") as f:
            f.write(",".join(keys) + "\n")
            for row in self.rows:
                f.write(",".join(str(row[key]) for key in keys) + "\n")

    def state_name(self, row):
        return STATES[row["state"]] if row["state"] < len(STATES) else str(row["state"])
