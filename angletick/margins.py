# ----------------------------------------------------------------------------------------------
# margins.py  margin tables at normal and doubled wire loads
# ----------------------------------------------------------------------------------------------
"""Margin tables of the specification's rows at the normal wire load and with every wire load
doubled, from a figures file and the locked limits.

The figures file holds two kinds of lines, with # comments and blank lines between them:

    run  KEY   text naming the run (commit, bench, corner, development run or CI, netlist)
    fig  ROW   CORNER  WIRE  VALUE  KEY

ROW is a [[spec]] name of the limits file, WIRE is 1 or 2 and VALUE is a number, or "-" for a
figure that the run did not give (the run's text says why). Every corner of a listed row needs a
line at both loads. Anything else raises ``MarginError``; a missing figure is never a margin.
"""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

LOADS = ("1", "2")
NOT_READ = "-"


class MarginError(ValueError):
    """Missing, garbled or contradictory input."""


@dataclass
class Row:
    name: str
    figure: str
    low: Decimal | None
    high: Decimal | None
    unit: str
    corners: list
    about: str

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low} to {self.high}"
        return f"at least {self.low}" if self.low is not None else f"at most {self.high}"

    def margin(self, value):
        """Distance to the nearer limit, negative where the figure misses it."""
        sides = []
        if self.low is not None:
            sides.append(value - self.low)
        if self.high is not None:
            sides.append(self.high - value)
        return min(sides)


# ----------------------------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------------------------
def read_limits(text):
    """Rows and corner names of a limits file's text."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as exc:
        raise MarginError(f"limits: {exc}") from exc
    corners = [c["name"] for c in data.get("corner", [])]
    if not corners:
        raise MarginError("limits: no corners")
    rows = {}
    for spec in data.get("spec", []):
        try:
            low = Decimal(str(spec["min"])) if "min" in spec else None
            high = Decimal(str(spec["max"])) if "max" in spec else None
            if low is None and high is None:
                raise MarginError(f"limits: row {spec['name']} has no limit")
            rows[spec["name"]] = Row(spec["name"], spec["figure"], low, high, spec.get("unit", ""),
                                     spec.get("corners", corners), spec.get("about", ""))
        except KeyError as exc:
            raise MarginError(f"limits: a row without {exc}") from exc
    if not rows:
        raise MarginError("limits: no rows")
    return rows, corners


def read_figures(text, rows, corners):
    """Run texts by key, and figures by (row, corner, wire) as (Decimal or None, run key)."""
    runs, figures = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"figures line {number}"
        if words[0] == "run":
            if len(words) < 3:
                raise MarginError(f"{where}: a run needs a key and a text")
            if words[1] in runs:
                raise MarginError(f"{where}: run {words[1]} given twice")
            runs[words[1]] = " ".join(words[2:])
            continue
        if words[0] != "fig" or len(words) != 6:
            raise MarginError(f"{where}: not 'fig ROW CORNER WIRE VALUE RUN': {line.strip()}")
        _, name, corner, wire, value, key = words
        if name not in rows:
            raise MarginError(f"{where}: no row {name} in the limits")
        if corner not in rows[name].corners:
            raise MarginError(f"{where}: row {name} is not judged at {corner}")
        if wire not in LOADS:
            raise MarginError(f"{where}: wire {wire} is neither 1 nor 2")
        if (name, corner, wire) in figures:
            raise MarginError(f"{where}: {name} at {corner}, wire {wire}, given twice")
        if value == NOT_READ:
            number_value = None
        else:
            try:
                number_value = Decimal(value)
            except InvalidOperation as exc:
                raise MarginError(f"{where}: {value} is not a number") from exc
            if not number_value.is_finite():
                raise MarginError(f"{where}: {value} is not a finite number")
        figures[(name, corner, wire)] = (number_value, key)

    for name, corner, wire in figures:
        key = figures[(name, corner, wire)][1]
        if key not in runs:
            raise MarginError(f"run {key} of {name} at {corner} is not defined")
    for name in {k[0] for k in figures}:
        for corner in rows[name].corners:
            for wire in LOADS:
                if (name, corner, wire) not in figures:
                    raise MarginError(f"no figure of {name} at {corner}, wire {wire}")
    return runs, figures


# ----------------------------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------------------------
def figure_cell(entry):
    value, key = entry
    return f"not read [{key}]" if value is None else f"{value} [{key}]"


def margin_cell(row, entry):
    value = entry[0]
    if value is None:
        return "none"
    margin = row.margin(value)
    return f"{margin} (missed)" if margin < 0 else f"{margin}"


def benches(rows, figures):
    """Bench names in the order of their first figure."""
    seen = []
    for name, _, _ in figures:
        if rows[name].bench not in seen:
            seen.append(rows[name].bench)
    return seen


def bench_table(bench, rows, figures):
    lines = ["| Row | Limit | Unit | Corner | Normal load | Margin | Doubled load | Margin |",
             "|---|---|---|---|---|---|---|---|"]
    names = [n for n in rows if rows[n].bench == bench and any(k[0] == n for k in figures)]
    if not names:
        raise MarginError(f"no figures of bench {bench}")
    for name in names:
        row = rows[name]
        for corner in row.corners:
            normal, doubled = figures[(name, corner, "1")], figures[(name, corner, "2")]
            lines.append(f"| {row.about} | {row.limit_text()} | {row.unit} | {corner} "
                         f"| {figure_cell(normal)} | {margin_cell(row, normal)} "
                         f"| {figure_cell(doubled)} | {margin_cell(row, doubled)} |")
    return "\n".join(lines)


def runs_table(runs, figures):
    used = {key for _, key in figures.values()}
    lines = ["| Key | Run |", "|---|---|"]
    lines += [f"| {key} | {text} |" for key, text in runs.items() if key in used]
    return "\n".join(lines)


def missed(rows, figures):
    """(row, corner, wire, figure) of every figure that misses its limit."""
    return [(n, c, w, v) for (n, c, w), (v, _) in figures.items()
            if v is not None and rows[n].margin(v) < 0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m angletick.margins")
    parser.add_argument("figures")
    parser.add_argument("limits")
    parser.add_argument("--bench", help="print this bench's table only")
    parser.add_argument("--runs", action="store_true", help="print the table of runs only")
    args = parser.parse_args(argv)
    try:
        with open(args.limits) as fh:
            rows, corners = read_limits(fh.read())
        with open(args.figures) as fh:
            runs, figures = read_figures(fh.read(), rows, corners)
        if args.runs:
            print(runs_table(runs, figures))
        elif args.bench:
            print(bench_table(args.bench, rows, figures))
        else:
            for bench in benches(rows, figures):
                print(f"{bench}\n\n{bench_table(bench, rows, figures)}\n")
            print(runs_table(runs, figures))
    except (OSError, MarginError) as exc:
        print(f"margins: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
