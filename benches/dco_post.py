# ----------------------------------------------------------------------------------------------
# dco_post.py  dco bench: band overlap, en settling, CPU time
# ----------------------------------------------------------------------------------------------
"""Reads the "tab BAND CODE FREQ_GHZ", "enset DELAY_NS FREQ_GHZ" and "ngspice cpu" lines that
benches/dco.sp prints into $SIGNOFF_DIR/run.log, and prints overlap_min_pct, en_settle_error_pct
and cpu_s. overlap_min_pct is the least, over adjacent bands (b, b+1), of the length of the
frequency range that both bands cover, in % of the wider of the two fine spans; a gap counts
negative. In a right table band b+1 lies below band b, and this is f(b+1, 1023) - f(b, 0). A band
that lies wholly above the band before it, as a too small capacitor in a band bit makes it, gives
a gap and not a wide overlap. en_settle_error_pct is |f(16 ns) - f(late)| in % of f(late),
f(late) being the reading that starts at least 8 ns after the 16 ns one.

`dco_post.py cpu` is run by the deck itself at the end of its control block and prints the
"ngspice cpu" line. Nothing is printed, and the exit is non-zero, when the table, the enset
lines or that line is missing or garbled.
"""
import math
import os
import sys

BANDS = 64
CODE_MAX = 1023
EN_EARLY_NS = 16
EN_LATE_MIN_NS = EN_EARLY_NS + 8

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from angletick.bench_cpu import CpuError, ngspice_cpu, parse_cpu, parse_stat  # noqa: E402,F401


class TableError(CpuError):
    """The tuning table or the CPU line is missing, incomplete or garbled."""


def parse_table(text):
    """Return {(band, code): f_ghz} from the "tab" lines of a bench log."""
    table = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "tab":
            continue
        if len(words) != 4:
            raise TableError(f"unparsed tab line: {line!r}")
        try:
            band, code = int(words[1]), int(words[2])
            freq = float(words[3])
        except ValueError:
            raise TableError(f"unparsed tab line: {line!r}") from None
        if not math.isfinite(freq) or freq <= 0:
            raise TableError(f"not a frequency in tab line: {line!r}")
        if not (0 <= band < BANDS and 0 <= code <= CODE_MAX):
            raise TableError(f"band or code out of range in tab line: {line!r}")
        if (band, code) in table:
            raise TableError(f"point printed twice: band {band} code {code}")
        table[(band, code)] = freq
    return table


def band_overlap_min_pct(table, bands=BANDS):
    """Least overlap of adjacent bands in % of the wider band's span.

    table maps (band, code) to frequency; codes 0 and 1023 of bands 0..bands-1 must be present.
    """
    if bands < 2:
        raise TableError("need at least two bands")
    for b in range(bands):
        for code in (0, CODE_MAX):
            if (b, code) not in table:
                raise TableError(f"missing point: band {b} code {code}")
            f = table[(b, code)]
            if not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
                raise TableError(f"not a frequency at band {b} code {code}: {f!r}")
    worst = None
    for b in range(bands - 1):
        span_b = table[(b, CODE_MAX)] - table[(b, 0)]
        span_n = table[(b + 1, CODE_MAX)] - table[(b + 1, 0)]
        if span_b <= 0 or span_n <= 0:
            raise TableError(f"band {b if span_b <= 0 else b + 1} has no positive fine span")
        overlap = (min(table[(b, CODE_MAX)], table[(b + 1, CODE_MAX)])
                   - max(table[(b, 0)], table[(b + 1, 0)]))
        pct = 100.0 * overlap / max(span_b, span_n)
        if worst is None or pct < worst:
            worst = pct
    return worst


def parse_en(text):
    """Return {delay_ns: f_ghz} from the "enset" lines of a bench log."""
    readings = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "enset":
            continue
        if len(words) != 3:
            raise TableError(f"unparsed enset line: {line!r}")
        try:
            delay, freq = float(words[1]), float(words[2])
        except ValueError:
            raise TableError(f"unparsed enset line: {line!r}") from None
        if not (math.isfinite(delay) and delay >= 0 and math.isfinite(freq) and freq > 0):
            raise TableError(f"not a delay and a frequency in enset line: {line!r}")
        if delay in readings:
            raise TableError(f"en reading printed twice: {delay:g} ns")
        readings[delay] = freq
    return readings


def en_settle_error_pct(readings):
    """|f(16 ns) - f(late)| in % of f(late); exactly one late reading, 8 ns or more after."""
    if EN_EARLY_NS not in readings:
        raise TableError(f"no en reading at {EN_EARLY_NS} ns")
    late = [d for d in readings if d >= EN_LATE_MIN_NS]
    if len(late) != 1 or len(readings) != 2:
        raise TableError(f"en readings at {sorted(readings)} ns: need {EN_EARLY_NS} and one at "
                         f"{EN_LATE_MIN_NS} ns or later")
    settled = readings[late[0]]
    return 100.0 * abs(readings[EN_EARLY_NS] - settled) / settled


def main(argv=None):
    argv = sys.argv if argv is None else argv
    if argv[1:] == ["cpu"]:
        try:
            pid, cpu = ngspice_cpu()
        except CpuError as err:
            print(f"dco_post: {err}")
            return 1
        print(f"ngspice cpu: {cpu:.2f} s, process {pid}")
        return 0
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dco_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, "run.log")
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            text = fh.read()
        overlap = band_overlap_min_pct(parse_table(text))
        settle = en_settle_error_pct(parse_en(text))
        cpu = parse_cpu(text)
    except (OSError, CpuError) as err:
        print(f"dco_post: {err}", file=sys.stderr)
        return 1
    print(f"overlap_min_pct = {overlap:.3f}")
    print(f"en_settle_error_pct = {settle:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
