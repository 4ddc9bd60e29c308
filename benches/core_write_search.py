"""Core write and search figures"""

import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.stimulus import BITS, CASES, WORDS  # noqa: E402

IDLE_LINES = ("eval", "lat", "pre_pair_n", "pre_ml_n", "wl_en", "blpre_n")


def read_time(plan, cycle):
    """The end of a cycle's evaluate, just before the rising edge that closes the latches."""
    return ((cycle + 1) * plan["period_ns"] - plan["read_before_edge_ns"]) * 1e-9


def searches(plan):
    found = [entry for entry in plan["cycles"] if entry["kind"] == "search"]
    if not found:
        raise measure.MeasureError("the plan holds no search")
    return found


def match_errors(data, plan, vdd):
    """Match outputs on the wrong side of half supply at the end of each evaluate, all rows, every search."""
    time = measure.column(data, "time")
    errors = reads = 0
    for entry in searches(plan):
        moment = read_time(plan, entry["cycle"])
        for row in range(WORDS):
            high = measure.value_at(time, measure.column(data, f"match{row}"), moment) > vdd / 2
            errors += high != bool(entry["match"] >> row & 1)
            reads += 1
    return {"core_errors": errors, "core_reads": reads}


def storage_nodes(data, row):
    """The 32 storage waveforms of one row, keyed by bit and by whether the node is qb.

    The names may take the flat core's form (xcore.xr15_xp7_q1) or that of an extracted row inside the
    schematic core (xcore.xr15.xp7_q1).
    """
    pattern = re.compile(rf"xcore\.xr{row}[._]xp(\d)_q(b?)([01])")
    nodes = {}
    for name, values in data.items():
        found = pattern.fullmatch(name)
        if found:
            pair, complement, cell = found.groups()
            nodes[(2 * int(pair) + int(cell), complement == "b")] = values
    if len(nodes) != 2 * BITS:
        raise measure.MeasureError(f"found {len(nodes)} of the {2 * BITS} storage waveforms of row {row}")
    return nodes


def wrong_bits(time, nodes, word, moment, vdd):
    """Storage nodes on the wrong side of half supply for a word at one moment."""
    wrong = 0
    for (bit, complement), values in nodes.items():
        high = measure.value_at(time, values, moment) > vdd / 2
        wrong += high != bool(word >> bit & 1) ^ complement
    return wrong


def written_bits(data, plan, vdd):
    """Storage nodes of the written row on the wrong side of half supply, before and after the write.

    Before the write the row must still hold its initial content, which shows that the .ic took
    hold. After it, the figure is the larger count of two moments: the end of the cycle after the
    write, and the last read.
    """
    time = measure.column(data, "time")
    writes = [entry for entry in plan["cycles"] if entry["kind"] == "write"]
    if len(writes) != 1:
        raise measure.MeasureError(f"the plan holds {len(writes)} writes, not one")
    write = writes[0]
    nodes = storage_nodes(data, write["address"])
    period = plan["period_ns"] * 1e-9
    before = (write["cycle"] + 0.5) * period - plan["read_before_edge_ns"] * 1e-9
    after = [read_time(plan, write["cycle"] + 1), read_time(plan, searches(plan)[-1]["cycle"])]
    return {"initial_bits_wrong": wrong_bits(time, nodes, plan["contents"][write["address"]], before, vdd),
            "written_bits_wrong": max(wrong_bits(time, nodes, write["word"], moment, vdd) for moment in after)}


def idle_errors(data, plan, vdd):
    """Phase lines that rise past half supply in the clock-low half of an idle cycle."""
    time = measure.column(data, "time")
    idle = [entry for entry in plan["cycles"] if entry["kind"] == "idle"]
    if not idle:
        raise measure.MeasureError("the plan holds no idle cycle")
    period = plan["period_ns"] * 1e-9
    errors = 0
    for entry in idle:
        start, stop = (entry["cycle"] + 0.5) * period, (entry["cycle"] + 1) * period
        for line in IDLE_LINES:
            errors += measure.window(time, measure.column(data, f"xcore.{line}"), start, stop).max() > vdd / 2
    return {"idle_errors": int(errors)}


def miss_delay(data, plan, vdd):
    """Falling clock edge to the fall of a match output that was high after the search before, in ns.

    Exactly one row must fall in exactly one search, which is the one-bit miss of the written row.
    """
    time = measure.column(data, "time")
    clock = measure.column(data, "clk")
    period = plan["period_ns"] * 1e-9
    found = searches(plan)
    falls = [(entry, row) for before, entry in zip(found, found[1:]) for row in range(WORDS)
             if before["match"] >> row & 1 and not entry["match"] >> row & 1]
    if len(falls) != 1:
        raise measure.MeasureError(f"the plan has {len(falls)} falling match outputs, not one")
    entry, row = falls[0]
    edge = measure.cross(time, clock, vdd / 2, "fall", after=entry["cycle"] * period)
    output = measure.cross(time, measure.column(data, f"match{row}"), vdd / 2, "fall", after=edge)
    if output > read_time(plan, entry["cycle"]):
        raise measure.MeasureError(f"match{row} fell only after the end of the evaluate")
    return {"miss_delay_ns": (output - edge) * 1e9}


def figures(data, plan, vdd):
    return match_errors(data, plan, vdd) | written_bits(data, plan, vdd) | idle_errors(data, plan, vdd) | miss_delay(data, plan, vdd)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        measure.fail("SIGNOFF_VDD is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        plan = json.loads((CASES / "core_write_search.json").read_text())
        values = figures(measure.read(folder / "core_write_search.data"), plan, vdd)
    except KeyError as error:
        measure.fail(f"the plan has no entry {error}")
    except (OSError, ValueError, measure.MeasureError) as error:
        measure.fail(str(error))
    for name, value in values.items():
        print(f"{name} = {measure.number(value, name):.6g}")


if __name__ == "__main__":
    main()
