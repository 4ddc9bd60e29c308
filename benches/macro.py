"""Whole-macro figures"""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.stimulus import CASES  # noqa: E402

SUPPLIES = ("row", "sl", "wr", "wl", "clk")


def output_time(plan, cycle):
    """Mid-cycle after the edge that follows the registering edge by two."""
    period = plan["period_ns"] * 1e-9
    return (cycle + 3) * period + period / 2


def latch_time(plan, cycle):
    """Just before the edge that registers the cycle's match vector."""
    period = plan["period_ns"] * 1e-9
    return (cycle + 2) * period - 0.2e-9


def checked(plan, time):
    """The cycles whose output slot lies inside the run, less the flush cycles."""
    return [entry for entry in plan["cycles"] if entry["kind"] != "idle" and output_time(plan, entry["cycle"]) <= time[-1]]


def outputs(data, plan, vdd):
    time = measure.column(data, "time")
    hit = measure.column(data, "hit")
    addr = [measure.column(data, f"addr{bit}") for bit in range(4)]
    found = []
    for entry in checked(plan, time):
        moment = output_time(plan, entry["cycle"])
        found.append((entry, measure.level(time, hit, moment, vdd), measure.bus(time, addr, moment, vdd)))
    return found


def function(data, plan, vdd):
    """False hits, misses and errors against the expected table."""
    false_hits = misses = errors = searches = 0
    for entry, hit, addr in outputs(data, plan, vdd):
        searches += entry["kind"] == "search"
        wrong = hit is None or addr is None or (hit, addr) != (entry["hit"], entry["addr"])
        errors += wrong
        if not wrong:
            continue
        if entry["hit"] and hit != 1:
            misses += 1
        else:
            false_hits += 1
    return {"false_hits": false_hits, "misses": misses, "errors": errors, "searches": searches}


def raw_matches(data, plan, vdd):
    """Searches of an unwritten word's content whose unmasked latch bit was high."""
    time = measure.column(data, "time")
    count = 0
    for entry in plan["cycles"]:
        if "unwritten_row" in entry:
            row = entry["unwritten_row"]
            count += measure.level(time, measure.column(data, f"xdut.match{row}"), latch_time(plan, entry["cycle"]), vdd) == 1
    return {"unwritten_searches": sum("unwritten_row" in entry for entry in plan["cycles"]), "unwritten_raw_matches": count}


def energy(data, plan, vdd):
    """Supply energy over the search cycles, by block, from the cumulative charges q_NAME."""
    time = measure.column(data, "time")
    searches = [entry["cycle"] for entry in plan["cycles"] if entry["kind"] == "search"]
    if not searches or searches != list(range(searches[0], searches[-1] + 1)):
        raise measure.MeasureError("the search cycles are not one unbroken window")
    period = plan["period_ns"] * 1e-9
    start, stop = (searches[0] + 1) * period, (searches[-1] + 2) * period
    result, total = {}, 0.0
    for name in SUPPLIES:
        joules = vdd * measure.change(time, measure.column(data, f"q_{name}"), start, stop)
        result[f"energy_{name}_pj"] = joules / len(searches) * 1e12
        total += joules
    result["energy_pj"] = total / len(searches) * 1e12
    result["power_mw"] = total / (stop - start) * 1e3
    return result


def table(data, plan, vdd):
    lines = ["cycle kind    word   expected  seen"]
    for entry, hit, addr in outputs(data, plan, vdd):
        seen = "?" if hit is None or addr is None else f"hit={hit} addr={addr:2d}"
        lines.append(f"{entry['cycle']:5d} {entry['kind']:7s} {entry['word']:#06x} hit={entry['hit']} addr={entry['addr']:2d}  {seen}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["macro_write_search", "macro_random_search"])
    parser.add_argument("--folder", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")))
    parser.add_argument("--table", action="store_true", help="print each output slot")
    args = parser.parse_args(argv)
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD") or parse_vdd(args.folder))
        plan = json.loads((CASES / f"{args.bench}.json").read_text())
        data = measure.read(args.folder / f"{args.bench}.data")
        if args.table:
            print(table(data, plan, vdd))
        values = function(data, plan, vdd)
        if args.bench == "macro_write_search":
            values |= raw_matches(data, plan, vdd)
        else:
            values |= energy(data, plan, vdd)
    except (OSError, ValueError, KeyError, measure.MeasureError) as error:
        measure.fail(str(error))
    for name, value in values.items():
        print(f"{name} = {measure.number(value, name):.6g}")


def parse_vdd(folder):
    """The corner's supply from the deck that ran, when SIGNOFF_VDD is not set."""
    for line in (folder / "run.sp").read_text().splitlines():
        if line.startswith(".param vdd="):
            return line.split("=", 1)[1]
    raise measure.MeasureError(f"no .param vdd in {folder / 'run.sp'}")


if __name__ == "__main__":
    main()
