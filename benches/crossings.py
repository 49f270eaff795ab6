# ----------------------------------------------------------------------------------------------
# crossings.py  block benches at the corner crossings: runs and table
# ----------------------------------------------------------------------------------------------
"""`crossings.py runs` prints the run names (BENCH-CROSSING), `crossings.py args RUN` the
options of signoff sim for one run, and `crossings.py table FOLDER [--limits FILE]` reads every
run that `make crossings` left in FOLDER and prints its table in Markdown.

A run is FOLDER/RUN.rc (signoff's exit status) and FOLDER/RUN/spec/BENCH/*/, which holds the
deck that signoff ran (run.sp), ngspice's output (run.log) and the post script's (post.log). The
deck's process, temperature and parameters are read back and must be the crossing's. A figure is
a line "name = number" of either log; a name printed more than once keeps every value, and a row
is judged on the worst of them.

Exit status: 0 when every row is met, 1 when a row is missed, 2 when a run is missing, failed,
garbled or not at its crossing, or gives no figure for a row it is judged on. The table is
printed in every case.
"""
import glob
import math
import os
import re
import sys
import tomllib

BENCHES = ("dco", "div", "outbuf", "tdc")

# base corner and its settings at the crossing
# The passive crossings name the corner's own temperature and supply as well, because signoff
# runs a row that has its own temperature and supply (dco_f_max_slow_cold, dco_f_min_fast_hot)
# in a deck of its own unless --at sets them.
CROSSINGS = {
    "slow-cold":        ("ss", {"temp": -40.0, "vdd": 0.665}),
    "fast-hot":         ("ff", {"temp": 125.0, "vdd": 0.665}),
    "ss-passives-low":  ("ss", {"temp": 125.0, "vdd": 0.665, "cscale": 0.85, "rscale": 0.85}),
    "ff-passives-high": ("ff", {"temp": -40.0, "vdd": 0.735, "cscale": 1.15, "rscale": 1.15}),
}

# signoff sets a parameter with --at only where the bench's own deck names it. The dco deck holds
# no resistor of its own (its bit ties stand for kit buffers), so dco_dac's and dco_ring's keep
# the corner's rscale there; the div bench has no resistor at all.
RSCALE_BENCHES = {"tdc", "outbuf"}

# the doubled-wire stretch row is not a crossing, so each run holds wire at 1
WIRE = 1.0

MODEL_FILE = re.compile(r"^\.include\s+\S*7nm_(\w+)\.pm\s*$", re.I)
TEMP_LINE = re.compile(r"^\.temp\s+(\S+)\s*$", re.I)
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)


class RunError(Exception):
    """A run is missing, failed, garbled or not at its crossing."""


# ---- runs and their options -----------------------------------------------------------------

def run_names():
    return [f"{b}-{c}" for b in BENCHES for c in CROSSINGS]


def split_run(run):
    bench, _, crossing = run.partition("-")
    if bench not in BENCHES or crossing not in CROSSINGS:
        raise RunError(f"unknown run {run!r}")
    return bench, crossing


def settings(run):
    """(corner, {name: value}) that the run is made at."""
    bench, crossing = split_run(run)
    corner, at = CROSSINGS[crossing]
    at = dict(at)
    if bench not in RSCALE_BENCHES:
        at.pop("rscale", None)
    at["wire"] = WIRE
    return corner, at


def sim_args(run):
    corner, at = settings(run)
    words = ["--corner", corner]
    for name, value in at.items():
        words += ["--at", f"{name}={value:g}"]
    return " ".join(words)


# ---- reading one run --------------------------------------------------------------------------

def read_text(path, what):
    try:
        with open(path) as f:
            return f.read()
    except OSError:
        raise RunError(f"{what} missing: {path}") from None


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{what}: {text!r} is not finite")
    return value


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(texts):
    """{figure: [values]} from the "name = number" lines of the logs."""
    figures = {}
    for text in texts:
        for line in text.splitlines():
            if m := FIGURE_LINE.match(line):
                figures.setdefault(m.group(1), []).append(parse_number(m.group(2), m.group(1)))
    if not figures:
        raise RunError("no figures in the run's logs")
    return figures


def parse_deck(text):
    """(process, temperature, {parameter: value}) from the head of a run's deck."""
    process, temp, params = None, None, {}
    for line in text.splitlines():
        if m := MODEL_FILE.match(line):
            process = m.group(1).lower()
        elif m := TEMP_LINE.match(line):
            temp = parse_number(m.group(1), ".temp")
        elif m := PARAM_LINE.match(line):
            try:
                params[m.group(1).lower()] = float(m.group(2))
            except ValueError:
                pass
    if process is None or temp is None or "vdd" not in params:
        raise RunError("the deck names no model file, .temp or vdd")
    return process, temp, params


def check_deck(run, deck):
    """Raise unless the deck is at the run's crossing."""
    process, temp, params = deck
    corner, at = settings(run)
    if process != corner:
        raise RunError(f"deck at process {process}, not {corner}")
    for name, value in at.items():
        got = temp if name == "temp" else params.get(name)
        if got is None or not math.isclose(got, value, rel_tol=1e-9, abs_tol=1e-12):
            raise RunError(f"deck has {name} = {got}, not {value:g}")


def read_run(folder, run):
    """{run, bench, crossing, rc, deck, figures, error} for one run; error is None or why."""
    bench, crossing = split_run(run)
    result = {"run": run, "bench": bench, "crossing": crossing, "rc": None, "deck": None,
              "figures": {}, "error": None}
    try:
        rc_text = read_text(os.path.join(folder, run + ".rc"), "exit status").strip()
        if not re.fullmatch(r"\d+", rc_text):
            raise RunError(f"exit status {rc_text!r} is not a number")
        result["rc"] = int(rc_text)
        decks = glob.glob(os.path.join(folder, run, "spec", bench, "*", "run.sp"))
        if len(decks) != 1:
            raise RunError(f"{len(decks)} decks in {os.path.join(folder, run)}, one expected")
        result["deck"] = parse_deck(read_text(decks[0], "deck"))
        check_deck(run, result["deck"])
        run_dir = os.path.dirname(decks[0])
        texts = [read_text(os.path.join(run_dir, "run.log"), "ngspice log")]
        post = os.path.join(run_dir, "post.log")
        if os.path.exists(post):
            texts.append(read_text(post, "post script log"))
        result["figures"] = parse_figures(texts)
    except RunError as e:
        result["error"] = str(e)
    return result


# ---- rows -----------------------------------------------------------------------------------

def load_rows(path):
    with open(path, "rb") as f:
        limits = tomllib.load(f)
    rows = limits.get("spec", [])
    if not rows:
        raise RunError(f"no [[spec]] rows in {path}")
    return rows


def row_applies(row, corner, at):
    """Why a row is not judged at a run, or None when it is."""
    if "corners" in row and corner not in row["corners"]:
        return f"row is judged at {', '.join(row['corners'])} only"
    for name, value in row.get("at", {}).items():
        if not math.isclose(at.get(name, math.nan), value):
            return f"row is at {name} = {value:g}"
    return None


def margin(row, value):
    """Distance inside the row's nearer limit; negative when missed."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise RunError(f"row {row['name']} has no limit")
    return min(sides)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def judge(rows, results):
    """[(row, [(run, value or None, status)], worst run or None)] for every row of the benches."""
    judged = []
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench not in BENCHES:
            continue
        cells, worst = [], None
        for r in results:
            if r["bench"] != bench:
                continue
            corner, at = settings(r["run"])
            why = row_applies(row, corner, at)
            if why:
                cells.append((r["run"], None, f"not judged ({why})"))
                continue
            if r["error"]:
                cells.append((r["run"], None, "run failed"))
                continue
            if figure not in r["figures"]:
                cells.append((r["run"], None, "not measured"))
                continue
            value = min(r["figures"][figure], key=lambda v: margin(row, v))
            status = "met" if margin(row, value) >= 0 else "missed"
            if row.get("stretch"):
                status += " (stretch)"
            cells.append((r["run"], value, status))
            if worst is None or margin(row, value) < margin(row, worst[1]):
                worst = (r["run"], value)
        judged.append((row, cells, worst))
    return judged


# ---- table ----------------------------------------------------------------------------------

def deck_text(deck):
    if deck is None:
        return "not read"
    process, temp, params = deck
    text = f"{process}, {temp:g} C, {params['vdd']:g} V"
    for name in ("cscale", "rscale", "wire"):
        if name in params:
            text += f", {name} {params[name]:g}"
    return text


def values_text(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g}..{max(values):.5g} ({len(values)} values)"


def table(results, judged):
    out = ["| Run | Deck | Exit | Figures |", "|---|---|---|---|"]
    for r in results:
        what = r["error"] or f"{len(r['figures'])} figures"
        out.append(f"| {r['run']} | {deck_text(r['deck'])} | {r['rc']} | {what} |")
    out += ["", "| Row | Limit | Unit | Run | Value | Status |", "|---|---|---|---|---|---|"]
    for row, cells, worst in judged:
        for run, value, status in cells:
            shown = "" if value is None else f"{value:.5g}"
            out.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {run} "
                       f"| {shown} | {status} |")
        if worst:
            out.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | worst: "
                       f"{worst[0]} | {worst[1]:.5g} | |")
    for bench in BENCHES:
        runs = [r for r in results if r["bench"] == bench and not r["error"]]
        if not runs:
            continue
        names = sorted({f for r in runs for f in r["figures"]})
        out += ["", f"| {bench} figure | " + " | ".join(r["crossing"] for r in runs) + " |",
                "|---|" + "---|" * len(runs)]
        for name in names:
            out.append(f"| {name} | " + " | ".join(values_text(r["figures"].get(name))
                                                    for r in runs) + " |")
    return "\n".join(out)


def collect(folder, limits):
    rows = load_rows(limits)
    results = [read_run(folder, run) for run in run_names()]
    judged = judge(rows, results)
    failed = [r for r in results if r["error"]]
    failed += [{"run": run, "error": f"row {row['name']} not measured"}
               for row, cells, _ in judged for run, _, s in cells if s == "not measured"]
    missed = [row["name"] for row, cells, _ in judged
              if any(s == "missed" for _, _, s in cells)]
    return results, judged, failed, missed


def main(argv):
    if len(argv) == 2 and argv[1] == "runs":
        print(" ".join(run_names()))
        return 0
    if len(argv) == 3 and argv[1] == "args":
        print(sim_args(argv[2]))
        return 0
    if len(argv) in (3, 5) and argv[1] == "table":
        limits = "signoff/pll.limits.toml"
        if len(argv) == 5:
            if argv[3] != "--limits":
                raise SystemExit(f"usage: {argv[0]} table FOLDER [--limits FILE]")
            limits = argv[4]
        results, judged, failed, missed = collect(argv[2], limits)
        print(table(results, judged))
        for r in failed:
            print(f"crossings: run {r['run']} failed: {r['error']}", file=sys.stderr)
        if missed:
            print(f"crossings: rows missed: {', '.join(missed)}", file=sys.stderr)
        return 2 if failed else 1 if missed else 0
    raise SystemExit(f"usage: {argv[0]} runs | args RUN | table FOLDER [--limits FILE]")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
