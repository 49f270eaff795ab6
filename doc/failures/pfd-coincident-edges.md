# pfd: the TDC's gain fell near zero phase error

**Seen.** Through the first-cut pfd, the loop's operating point (ref and div nearly together) read
3.83 ps a code at tt against a Vernier LSB of 2.62 ps, with a flat step of 1.57 LSB at zero (1.81
at ff). The normalisation measures the LSB at large residues, so the loop's gain in lock was 70%
of the set value and the flat step was a dead zone.

**Cause.** When ref and div reach the flops within a few picoseconds, both decision gates (start
NOR, stop NAND) switch with both inputs moving together. The start edge comes out early and the
stop edge late by amounts that depend on the spacing, so stop - start at the TDC grows slower
than dt near zero (doc/failures/pfd-start-stop-skew.md describes the same curvature as skew). No
sizing of those gates removes it, because the two inputs of each gate are the cause.

**Fix.** The TDC no longer sees coincident edges. The pfd clocks its div flop from a fixed delay
D (four inverters, `divd`), so in lock ref reaches the flops first and the interval at the TDC is
D + dt, one-signed and clear of the compression. The ports are unchanged, and `lead` still means
that ref came first at the flops. The TDC's reading with ref and div coincident at the pfd's
inputs (offset_code) is measured in calibration and removed in decode, so the loop nulls the phase
at the pfd's inputs.

**Measured.** The figures below come from `signoff sim signoff/pll.toml tdc --corner tt,ss --at
wire=1.0` (schematic netlists, ten conversions a corner), with the first-cut coarse line and the
24-stage Vernier whose arbiters sit behind three bias stages. D is stop - start at the TDC with
dt = 0, and the requirement is a gain within 4% of the normalised one and no code wider than
1.2 LSB.

| figure | tt | ss |
|---|---|---|
| D, stop - start at dt = 0 (ps) | 34.3 | 52.2 |
| D in codes (offset_code) | 13.7 | 15.2 |
| lsb_ps, Vernier step at large residues | 2.56 | 3.49 |
| fine_step_ps, through the operating point | 2.56 | 3.52 |
| gain_zero_ratio | 1.000 | 0.992 |
| flat_max_lsb | 1.03 | 1.01 |
| lead_ok | 1 | 1 |

D exceeds the lock window (20 ps at tt, 28 ps at ss) by 14 and 24 ps, so the flops see ref first
throughout lock with room for their own compression. At ff a scratch run of the same bench read
D = 23.2 ps, 7 ps beyond the 16 ps window, before it stopped on a convergence failure, so the
transfer at ff is not measured yet.
