#!/usr/bin/env python3
"""Corner crossings table"""

import argparse
import csv
import datetime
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
and 300 mV, because CI holds those two figures under mismatch only.

The macro holds no kit resistor or capacitor, so a passive corner reaches it only through its wire.
Every run extracts the drawn blocks at the kit's nominal capacitance, so before the runs
scripts/crossing_wire.py writes the netlists of the row, the drivers and clk_phase for each corner.
At a passive crossing every capacitor of a block's extraction is multiplied by that block's spread,
the ratio of its whole capacitance in Magic's low-capacitance (lrlc) or high-capacitance (hrhc)
extraction style of the kit to its nominal one. At every other corner the netlist is Magic's
extraction unchanged, so the other crossings simulate what CI simulates. The factors are in the
table below the results.

The wire loads that the testbenches hold themselves are scaled by the whole core's spread, 0.866 and
1.231, which the two passive corners set as the decks' wire_scale parameter. In row_search these are
the other thirteen rows, the spines and the match wires, taken from the drawn core's extraction, and
in cell_write the bitline and wordline segments. cell_hold simulates the schematic pair tile, which
holds no wire and no kit passive, so its passive crossings repeat the figures of their corners.

row_search holds its rows 13 to 15 and the replica as the extracted row. Its droop rows are met at
every crossing. Most of each droop figure is the lift of the matched node above vdd by coupling
(Design failures, Droop rows missed on the extracted row). The pair node's is largest with the fast
nFET cold, and the matchline's at the high-capacitance passive crossing, because the searchlines'
coupling into the matchline grows with the wire while the devices' own capacitance does not.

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


def read_factors(path):
    """Rows of factors.csv as (corner, cell, style, factor), for the corners whose wire was scaled."""
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["corner", "cell", "style", "factor"]:
        raise CrossingError(f"{path}: not a factors.csv (header {lines[0] if lines else 'missing'})")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 4:
            raise CrossingError(f"{path}:{number}: expected 4 fields, found {len(fields)}")
        try:
            factor = float(fields[3])
        except ValueError:
            raise CrossingError(f"{path}:{number}: not a number: {fields[3]!r}") from None
        if not math.isfinite(factor) or factor <= 0:
            raise CrossingError(f"{path}:{number}: not a scale factor: {fields[3]!r}")
        if factor != 1:
            found.append((fields[0], fields[1], fields[2], factor))
    if not found:
        raise CrossingError(f"{path}: no corner was scaled")
    return found


def factor_table(factors):
    corners = list(dict.fromkeys(corner for corner, _, _, _ in factors))
    blocks = list(dict.fromkeys(block for _, block, _, _ in factors))
    styles = {corner: style for corner, _, style, _ in factors}
    values = {(corner, block): factor for corner, block, _, factor in factors}
    lines = ["Wire capacitance of the passive crossings", "-----------------------------------------", ""]
    lines += ["At each passive crossing every capacitor of a block's extraction was multiplied by the block's factor,",
              "its whole capacitance in the Magic style named in the heading over that in the nominal style.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Block"] + [cell(f"{corner}, {styles[corner]}") for corner in corners]
    for block in blocks:
        lines += [f"   * - {block}"] + [cell(f"{values[corner, block]:.3f}" if (corner, block) in values else "1") for corner in corners]
    return lines


def cell(text):
    return f"     - {text}" if text else "     -"


def document(rows, source, notes, factors=()):
    lines = [INTRODUCTION, "Results", "-------", ""]
    lines += ["This section is written by scripts/crossings.py from each run's spec/values.csv and spec/table.md."]
    lines += [f"The runs were made {source}, on the netlists that scripts/crossings.toml configures."]
    lines += [f"{bench}: {text}" for bench, text in notes]
    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Bench", cell("Crossing"), cell("Row"), cell("Value"), cell("Limit"), cell("Result")]
    for row in rows:
        value = "none" if row["value"] is None else f"{row['value']:.5g} {row['unit']}".strip()
        crossing = row["where"] or row["run"].split(".", 1)[-1]
        lines += [f"   * - {row['bench']}", cell(crossing), cell(row["row"]), cell(value), cell(row["limit"]), cell(row["status"])]
    missed = [row for row in rows if not row["status"].startswith(("met", "measured"))]
    lines += ["", f"{len(rows)} rows in {len({row['run'] for row in rows})} runs, {len(missed)} not met."]
    if factors:
        lines += [""] + factor_table(factors)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of run folders named BENCH.CROSSING")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--modified", action="store_true", help="the working tree differs from the commit")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    parser.add_argument("--note", action="append", default=[], metavar="BENCH=TEXT", help="a sentence on one bench's runs")
    parser.add_argument("--output", type=Path, default=Path("doc/crossings.rst"))
    parser.add_argument("--wire", type=Path, help="factors.csv of scripts/crossing_wire.py")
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
        factors = read_factors(args.wire) if args.wire else []
    except (OSError, CrossingError) as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    source = f"on {args.date} on the working tree based on commit {args.commit}" if args.modified else f"on {args.date} at commit {args.commit}"
    args.output.write_text(document(rows, source, notes, factors))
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
