"""Row search figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

MATCHED, MISSED, SLOW_MISS = "xr14", "xr15", 13
# Rows 0 to 13 miss in the first and the measured cycle; the bench keeps row 13 at least
MISS_BOTH = range(14)
START_UP = 1e-9


def extracted(name):
    """The name of an inner net of a row in the extracted row's flat form (xr15.xp7.pn becomes xr15.xp7_pn)."""
    row, _, inner = name.partition(".")
    return f"{row}.{inner.replace('.', '_')}" if inner else name


def probe(data, name):
    """A waveform by its name in row_search, from the schematic or the extracted row, or under xcore in the whole-core reference, flat once the core is drawn."""
    for key in (name, extracted(name), f"xcore.{name}", f"xcore.{extracted(name)}", f"xcore.{name.replace('.', '_')}"):
        if key.lower() in data:
            return data[key.lower()]
    raise measure.MeasureError(f"the waveform {name} was not written")


def edges(time, clock, vdd):
    """The clock's falling and rising edges after the first precharge: three evaluates."""
    half = vdd / 2
    falls = [measure.cross(time, clock, half, "fall", after=START_UP, n=n) for n in (1, 2, 3)]
    rises = [measure.cross(time, clock, half, "rise", after=fall) for fall in falls]
    return falls, rises


def risen_line(time, lines, half, start, stop):
    """The searchline of bit 15 that rises in the measured evaluate, and when."""
    for name, values in lines.items():
        try:
            moment = measure.cross(time, values, half, "rise", after=start)
        except measure.MeasureError:
            continue
        if moment < stop:
            return name, moment
    raise measure.MeasureError("neither searchline of bit 15 rose in the measured evaluate")


def miss_excursion(data, time, start, stop, vdd):
    """Highest level that a missing row's match output reaches over a window, in percent of vdd."""
    rows = [row for row in MISS_BOTH if f"match{row}" in data]
    if SLOW_MISS not in rows:
        raise measure.MeasureError(f"the waveform match{SLOW_MISS} of the slow-missing row was not written")
    highest = max(measure.window(time, data[f"match{row}"], start, stop).max() for row in rows)

    # read an output held a little below ground as no excursion, since the figure is bounded above only
    return max(float(highest), 0.0) / vdd * 100


def droop(time, values, start, stop, name):
    """Greatest minus least of a matched node over a window, split at its precharged level.

    The precharged level is the node's value at the falling edge, while its precharge pFET still
    conducts. Coupling from the rising searchlines lifts the node above it, and leakage or a weak
    keeper lets it fall below it. The lift and the fall add up to the droop.
    """
    precharged = measure.value_at(time, values, start)
    held = measure.window(time, values, start, stop)
    return {f"{name}_droop_mv": measure.span(time, values, start, stop) * 1e3,
            f"{name}_lift_mv": (float(held.max()) - precharged) * 1e3,
            f"{name}_fall_mv": (precharged - float(held.min())) * 1e3}


def figures(data, vdd):
    time = measure.column(data, "time")
    wave = lambda name: probe(data, name)  # noqa: E731
    half = vdd / 2
    falls, rises = edges(time, measure.column(data, "clk"), vdd)
    start, stop = falls[1], rises[1]
    result = {}

    # the measured row held a match from the first cycle
    if measure.level(time, wave("match15"), start, vdd) != 1:
        raise measure.MeasureError("match15 was not high before the measured cycle, so its fall is no search")

    # delay and margin in the measured cycle
    latch_out = measure.cross(time, wave("match15"), half, "fall", after=start)
    opening = measure.cross(time, wave("lat"), half, "rise", after=start)
    if opening > stop:
        raise measure.MeasureError("lat did not open in the measured evaluate")
    closing = measure.cross(time, wave("lat"), half, "fall", after=opening)
    result["delay_ns"] = (latch_out - start) * 1e9
    result["latch_open_ns"] = (opening - start) * 1e9
    matched = measure.value_at(time, wave(f"{MATCHED}.ml"), closing)
    missed = measure.value_at(time, wave(f"{MISSED}.ml"), closing)
    result["ml_diff_mv"] = (matched - missed) * 1e3
    result["matched_latch_high"] = float(measure.level(time, wave("match14"), closing, vdd) == 1)
    result["miss_excursion_pct"] = miss_excursion(data, time, rises[0], stop, vdd)

    # stretched evaluate
    for name, node in (("pair", f"{MATCHED}.xp7.pn"), ("ml", f"{MATCHED}.ml")):
        result |= droop(time, wave(node), falls[2], rises[2], name)

    # edge order at both clock edges
    lines = {name: wave(name) for name in ("sl15", "slb15")}
    line, line_rise = risen_line(time, lines, half, start, stop)
    pair_off = measure.cross(time, wave("pre_pair_n"), half, "rise", after=start)
    ml_off = measure.cross(time, wave("pre_ml_n"), half, "rise", after=start)
    result["gap_fall_pair_ns"] = (line_rise - pair_off) * 1e9
    result["gap_fall_ml_ns"] = (line_rise - ml_off) * 1e9
    line_low = measure.cross(time, lines[line], half, "fall", after=stop)
    pair_on = measure.cross(time, wave("pre_pair_n"), half, "fall", after=stop)
    ml_on = measure.cross(time, wave("pre_ml_n"), half, "fall", after=stop)
    result["gap_rise_pair_ns"] = (pair_on - line_low) * 1e9
    result["gap_rise_ml_ns"] = (ml_on - pair_on) * 1e9

    # the missed row's far discharge gate is low before the matchline precharge comes on, so no
    # matchline pFET fights a discharge nFET
    gate_low = measure.cross(time, wave(f"{MISSED}.xp7.dg"), half, "fall", after=stop)
    result["gap_rise_gate_ml_ns"] = (ml_on - gate_low) * 1e9
    result["gap_latch_eval_ns"] = (measure.cross(time, wave("eval"), half, "fall", after=stop)
                                   - measure.cross(time, wave("lat"), half, "fall", after=stop)) * 1e9

    # stage times of the missed row
    eval_rise = measure.cross(time, wave("eval"), half, "rise", after=start)
    pair_fall = measure.cross(time, wave(f"{MISSED}.xp7.pn"), half, "fall", after=start)
    gate_rise = measure.cross(time, wave(f"{MISSED}.xp7.dg"), half, "rise", after=start)
    sense_rise = measure.cross(time, wave(f"{MISSED}.xs.mlb"), half, "rise", after=start)
    result["stage_clk_eval_ns"] = (eval_rise - start) * 1e9
    result["stage_eval_sl_ns"] = (line_rise - eval_rise) * 1e9
    result["stage_sl_pair_ns"] = (pair_fall - line_rise) * 1e9
    result["stage_pair_gate_ns"] = (gate_rise - pair_fall) * 1e9
    result["stage_gate_sense_ns"] = (sense_rise - gate_rise) * 1e9
    result["stage_sense_latch_ns"] = (latch_out - sense_rise) * 1e9
    return result


def main():
    measure.report(figures, "row_search.data")


if __name__ == "__main__":
    main()
