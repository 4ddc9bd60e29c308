"""Whole-macro figures"""

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.stimulus import CASES, WORDS  # noqa: E402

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
    """The cycles whose output slot lies inside the run."""
    return [entry for entry in plan["cycles"] if output_time(plan, entry["cycle"]) <= time[-1]]


def outputs(data, plan, vdd):
    time = measure.column(data, "time")
    hit = measure.column(data, "hit")
    addr = [measure.column(data, f"addr{bit}") for bit in range(4)]
    match = [measure.column(data, f"match_out{row}") for row in range(WORDS)]
    found = []
    for entry in checked(plan, time):
        moment = output_time(plan, entry["cycle"])
        vector = [measure.level(time, values, moment, vdd) for values in match]
        found.append((entry, measure.level(time, hit, moment, vdd), measure.bus(time, addr, moment, vdd), vector))
    return found


def function(data, plan, vdd):
    """False hits, misses and errors against the expected table.

    A slot counts once as a false hit if hit and addr claim a wrong word or any match_out bit is
    not read low where low is expected, and once as a miss if an expected hit is lost or any
    match_out bit is not read high where high is expected.
    """
    false_hits = misses = errors = searches = 0
    for entry, hit, addr, vector in outputs(data, plan, vdd):
        searches += entry["kind"] == "search"
        expected = [entry["match_out"] >> row & 1 for row in range(WORDS)]
        false_hit = miss = False

        # Hit flag and address
        if hit is None or addr is None or (hit, addr) != (entry["hit"], entry["addr"]):
            if entry["hit"] and hit != 1:
                miss = True
            else:
                false_hit = True

        # Match vector, bit by bit
        for want, seen in zip(expected, vector):
            if seen != want:
                miss |= want == 1
                false_hit |= want == 0

        false_hits += false_hit
        misses += miss
        errors += false_hit or miss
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


def search_cycles(plan):
    searches = [entry["cycle"] for entry in plan["cycles"] if entry["kind"] == "search"]
    if not searches or searches != list(range(searches[0], searches[-1] + 1)):
        raise measure.MeasureError("the search cycles are not one unbroken window")
    return searches


def core_charge(data, start, stop):
    """Charge drawn from each core supply over a window, from the cumulative charges q_NAME."""
    time = measure.column(data, "time")
    return {name: measure.change(time, measure.column(data, f"q_{name}"), start, stop) for name in SUPPLIES}


def energy(data, plan, vdd):
    """Supply energy over the search cycles, by block."""
    searches = search_cycles(plan)
    period = plan["period_ns"] * 1e-9
    start, stop = (searches[0] + 1) * period, (searches[-1] + 2) * period
    result, total = {}, 0.0
    for name, charge in core_charge(data, start, stop).items():
        result[f"energy_{name}_pj"] = vdd * charge / len(searches) * 1e12
        total += vdd * charge
    result["energy_pj"] = total / len(searches) * 1e12
    result["power_mw"] = total / (stop - start) * 1e3
    return result


def idle_power(data, plan, vdd):
    """Core supply power over the idle cycles after the searches, in whole periods inside the run.

    The first idle cycle is left out because its high phase recharges the matchlines and pair
    nodes of the last search.
    """
    time = measure.column(data, "time")
    last = search_cycles(plan)[-1]
    kinds = {entry["cycle"]: entry["kind"] for entry in plan["cycles"]}
    period = plan["period_ns"] * 1e-9
    idle = []
    for cycle in range(last + 2, len(plan["cycles"])):
        if kinds.get(cycle) != "idle" or kinds.get(cycle - 1) != "idle" or (cycle + 2) * period > time[-1]:
            break
        idle.append(cycle)
    if not idle:
        raise measure.MeasureError("no whole idle period after the first idle cycle lies inside the run")
    start, stop = (idle[0] + 1) * period, (idle[-1] + 2) * period
    total = vdd * sum(core_charge(data, start, stop).values())
    return {"idle_power_mw": total / (stop - start) * 1e3}


def table(data, plan, vdd):
    lines = ["cycle kind    key    mask    expected                     seen"]
    for entry, hit, addr, vector in outputs(data, plan, vdd):
        want = f"hit={entry['hit']} addr={entry['addr']:2d} match={entry['match_out']:#06x}"
        if hit is None or addr is None or None in vector:
            seen = "?"
        else:
            seen = f"hit={hit} addr={addr:2d} match={sum(bit << row for row, bit in enumerate(vector)):#06x}"
        lines.append(f"{entry['cycle']:5d} {entry['kind']:7s} {entry['word']:#06x} {entry['mask']:#06x}  {want}  {seen}")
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
            values |= energy(data, plan, vdd) | idle_power(data, plan, vdd)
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
