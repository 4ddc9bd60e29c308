#!/usr/bin/env python3
"""Corner crossings table"""

import argparse
import csv
import math
import sys
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
BENCHES = ("cell_hold", "cell_write", "row_search")

INTRODUCTION = """\
Corner crossings
================

The sign-off corners pair slow transistors with low supply and fast ones with high supply. Each
block's shortest testbench is also run once, outside CI, where the specification's ranges cross:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
     - Set apart from the corner
   * - slow and cold at high supply
     - ss_n40C_1v62
     - vdd = 1.98 V
   * - fast and hot at low supply
     - ff_085C_1v98
     - vdd = 1.62 V
   * - slow nFET, cold
     - fs_085C_1v62
     - temp = -40 C
   * - fast nFET, cold
     - sf_085C_1v98
     - temp = -40 C
   * - slow transistors, low passives
     - ss_n40C_1v62_rc_low
     - res and cap low
   * - fast transistors, high passives
     - ff_085C_1v98_rc_high
     - res and cap high

``signoff sim`` can set vdd, temp or a parameter with ``--at``, but the kit's passive corner only
through a corner of the configuration. The two passive corners are therefore defined in
scripts/crossings.toml, which also holds the nominal hold margin and matchline difference at 250 mV
and 300 mV, because CI holds those two figures under mismatch only. The macro holds no kit resistor
or capacitor. The row's wires are its extracted capacitance and the other blocks' are estimated
capacitors, and neither follows the kit's passive corner, so the two passive crossings simulate the
same netlist as ss_n40C_1v62 and ff_085C_1v98. A crossing of wire capacitance against the
transistors would need the wire loads scaled apart from the process, which no bench does yet.

row_search holds its rows 13 to 15 and the replica as the extracted row. Its droop rows are met at
every crossing. Most of each droop figure is the lift of the matched node above vdd by coupling
(doc/failures.rst, Droop rows missed on the extracted row), and the pair node's is largest with the
fast nFET cold.

You rerun every crossing with ``make crossings``, which runs one ``signoff sim -j 1 --samples 0`` a
bench and crossing, two at once, row_search last. Every run is nominal (no mismatch sample).
"""


class CrossingError(Exception):
    pass


def read_values(path):
    """Rows of values.csv as (row, where, value, unit), in their order."""
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or [field.strip() for field in lines[0]] != ["row", "where", "value", "unit", "netlist"]:
        raise CrossingError(f"{path}: not a values.csv (header {lines[0] if lines else 'missing'})")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != 5:
            raise CrossingError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise CrossingError(f"{path}:{number}: not a number: {fields[2]!r}") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: not finite: {fields[2]!r}")
        rows.append((fields[0], fields[1], value, fields[3]))
    return rows


def read_table(path):
    """Lines of table.md as dictionaries keyed by its column names."""
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CrossingError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise CrossingError(f"{path}: unexpected header {header}")
    entries = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split(" | ")]
        if len(cells) != len(TABLE_HEADER):
            raise CrossingError(f"{path}:{number}: expected {len(TABLE_HEADER)} columns, found {len(cells)}")
        entries.append(dict(zip(TABLE_HEADER, cells)))
    return entries


def join(values, table, folder):
    """Pair each table line with its row's value; a line with no value is a run that failed."""
    names = list(dict.fromkeys(row for row, _, _, _ in values))
    measured = [entry for entry in table if entry["Worst"]]
    if len(names) != len(measured):
        raise CrossingError(f"{folder}: {len(names)} rows in values.csv against {len(measured)} in table.md")
    found, pending = [], iter(names)
    for entry in table:
        if not entry["Worst"]:
            found.append({"row": entry["Row"], "where": "", "value": None, "unit": entry["Unit"],
                          "limit": entry["Limit"], "status": entry["Status"]})
            continue
        name = next(pending)
        own = [(where, value, unit) for row, where, value, unit in values if row == name]
        if len(own) != 1:
            raise CrossingError(f"{folder}: row {name} has {len(own)} values, a crossing run has one")
        where, value, unit = own[0]
        if unit != entry["Unit"] or not math.isclose(value, float(entry["Worst"]), rel_tol=1e-4, abs_tol=1e-9):
            raise CrossingError(f"{folder}: row {name} reads {value} {unit} in values.csv, "
                                f"{entry['Worst']} {entry['Unit']} in table.md")
        found.append({"row": name, "where": where, "value": value, "unit": unit,
                      "limit": entry["Limit"], "status": entry["Status"]})
    return found


def collect(folder):
    """Every run folder BENCH.CROSSING under folder, with its rows."""
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not runs:
        raise CrossingError(f"{folder}: no crossing runs")
    found = []
    for run in runs:
        bench = run.name.split(".")[0]
        if bench not in BENCHES:
            raise CrossingError(f"{run}: {bench} is not one of {', '.join(BENCHES)}")
        spec = run / "spec"
        rows = join(read_values(spec / "values.csv"), read_table(spec / "table.md"), run)
        if not rows:
            raise CrossingError(f"{run}: no row was judged")
        found += [dict(row, bench=bench, run=run.name) for row in rows]
    found.sort(key=lambda row: (BENCHES.index(row["bench"]), row["run"]))
    return found


def cell(text):
    return f"     - {text}" if text else "     -"


def document(rows, commit, notes):
    lines = [INTRODUCTION, "Results", "-------", ""]
    lines += ["This section is written by scripts/crossings.py from each run's spec/values.csv and spec/table.md."]
    lines += [f"The runs were made at commit {commit} on the netlists that signoff/rufous_match.toml configures."]
    lines += [f"{bench}: {text}" for bench, text in notes]
    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Bench", cell("Crossing"), cell("Row"), cell("Value"), cell("Limit"), cell("Result")]
    for row in rows:
        value = "none" if row["value"] is None else f"{row['value']:.5g} {row['unit']}".strip()
        crossing = row["where"] or row["run"].split(".", 1)[-1]
        lines += [f"   * - {row['bench']}", cell(crossing), cell(row["row"]), cell(value), cell(row["limit"]), cell(row["status"])]
    missed = [row for row in rows if not row["status"].startswith(("met", "measured"))]
    lines += ["", f"{len(rows)} rows in {len({row['run'] for row in rows})} runs, {len(missed)} not met."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of run folders named BENCH.CROSSING")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--note", action="append", default=[], metavar="BENCH=TEXT", help="a sentence on one bench's runs")
    parser.add_argument("--output", type=Path, default=Path("doc/crossings.rst"))
    args = parser.parse_args(argv)
    try:
        notes = []
        for note in args.note:
            bench, equals, text = note.partition("=")
            if not equals or bench not in BENCHES or not text.strip():
                raise CrossingError(f"--note takes BENCH=TEXT with a bench among {', '.join(BENCHES)}, not {note!r}")
            notes.append((bench, text.strip()))
        print(f"reading crossing runs in {args.folder}")
        rows = collect(args.folder)
    except (OSError, CrossingError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    args.output.write_text(document(rows, args.commit, notes))
    missed = [row for row in rows if not row["status"].startswith(("met", "measured"))]
    print(f"wrote {args.output}: {len(rows)} rows, {len(missed)} not met")

    # Fail on a run that gave no figure, after the table has recorded it
    failed = [f"{row['run']} {row['row']}" for row in rows if row["value"] is None]
    if failed:
        print(f"crossings.py: no figure from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
