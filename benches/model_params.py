#!/usr/bin/env python3
"""Model parameters from the block runs"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402

START_UP = 1e-9
LEAKAGE_A = 1e-9
AC_LINE = re.compile(r"^\s*(ac_pn|ac_ml)\s+(\S+)\s+(\S+)\s*$")

# Name, unit comment, in the order they are written
PARAMETERS = [
    ("VDD_V", "supply"),
    ("CLK_EVAL_S", "clock fall to eval rise at the searchline drivers"),
    ("EVAL_SL_S", "eval rise to searchline rise"),
    ("EVAL_RSL_S", "eval rise to replica searchline rise"),
    ("CLK_WORDLINE_S", "clock fall to wordline rise in a write"),
    ("PAIR_C_F", "pair node, mean over its swing to the trip point"),
    ("PAIR_TRIP_V", "pair inverter trip point"),
    ("STACK_AT_TOP_A", "one compare stack, pair node at vdd"),
    ("STACK_AT_TRIP_A", "one compare stack, pair node at the trip point"),
    ("PAIR_INVERTER_S", "pair node at the trip point to discharge gate at half supply"),
    ("ML_C_F", "matchline, mean over its swing to the sense trip point"),
    ("SENSE_TRIP_V", "sense inverter trip point"),
    ("DISCHARGE_AT_TOP_A", "one discharge nFET, matchline at vdd"),
    ("DISCHARGE_AT_TRIP_A", "one discharge nFET, matchline at the sense trip point"),
    ("KEEPER_AT_TOP_A", "keeper, matchline at vdd"),
    ("KEEPER_AT_TRIP_A", "keeper, matchline at the sense trip point"),
    ("LAT_S", "replica matchline at the sense trip point to lat rise"),
    ("LATCH_S", "lat rise to the latch output of a missing row at half supply"),
    ("SL_RAMP_S", "searchline rise as a ramp through the whole swing"),
    ("RSL_RAMP_S", "replica searchline rise as a ramp through the whole swing"),
    ("GATE_RAMP_S", "discharge gate rise as a ramp through the whole swing"),
]
PARAMETERS += [
    ("SEARCH_FIXED_J", "every search cycle: clocking, searchlines, replica, idle drivers and matched rows"),
    ("SEARCHLINE_BIT_J", "one bit's searchline driver and line in a search, saved where the bit is masked"),
    ("IDLE_J", "every idle cycle: clocking, still drivers and leaking rows"),
    ("WRITE_J", "every write cycle: clocking, write and wordline drivers, bitlines and leaking rows"),
    ("MATCHLINE_J", "one matchline discharged and recharged, less its pair"),
    ("PAIR_J", "one pair node discharged and recharged, with its discharge gate"),
    ("CLOCK_J", "clk_phase in a search cycle"),
    ("SEARCHLINE_J", "all sixteen searchline drivers in a search cycle"),
    ("REPLICA_J", "the replica row in a search cycle"),
    ("ROW_MATCHED_J", "a matched row in a search cycle"),
]
# Real rows of the phase deck: matched, off in every bit (eight pairs) and off in bit 15 (one pair)
PHASE_ROWS = {"matched": "r13", "every_pair": "r14", "one_pair": "r15"}
ROWS = 16
BITS = 16
# Cycles of the phase deck from its first falling edge, and the bits its masked search masks
CYCLES = ("search", "write", "masked", "idle")
MASKED_BITS = 8
GATE_POINTS = 11
for point in range(GATE_POINTS):
    PARAMETERS.append((f"STACK_GATE_{point}_X", f"share of the stack current with its key gate at {point}/10 of vdd"))
for point in range(GATE_POINTS):
    PARAMETERS.append((f"DISCHARGE_GATE_{point}_X", f"share of the discharge current with its gate at {point}/10 of vdd"))


class ParameterError(Exception):
    pass


def read_sweep(path):
    """A wrdata file of a DC sweep: the sweep and each vector, by the names in its header."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(header) < 2 or not rows:
        raise ParameterError(f"{path} holds no sweep")
    if any(len(row) != len(header) for row in rows):
        raise ParameterError(f"{path} has rows whose length differs from its header")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ParameterError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise ParameterError(f"{path} does not sweep upwards through finite values")
    names = ["sweep"] + [name.lower() for name in header[1:]]
    return {name: table[:, column] for column, name in enumerate(names)}


def read_ac(text):
    """Capacitance against bias of the pair node and the matchline, from the echo lines of the DC deck."""
    found = {"ac_pn": [], "ac_ml": []}
    for line in text.split("\n"):
        match = AC_LINE.match(line)
        if match:
            try:
                found[match[1]].append((float(match[2]), float(match[3])))
            except ValueError:
                raise ParameterError(f"garbled capacitance line: {line.strip()}") from None
    for name, points in found.items():
        if len(points) < 3:
            raise ParameterError(f"the DC deck printed {len(points)} {name} lines")
    return {name: np.array(sorted(points)) for name, points in found.items()}


def at(sweep, values, volts):
    if not sweep[0] <= volts <= sweep[-1]:
        raise ParameterError(f"{volts:g} V lies outside the sweep")
    return float(np.interp(volts, sweep, values))


def trip(sweep, output, vdd):
    """Input at which an inverting output crosses half supply as the input rises."""
    return measure.cross(sweep, output, vdd / 2, "fall")


def mean_over(points, low, high):
    """Mean of a curve between two biases, by the trapezoid rule with both ends interpolated."""
    bias, value = points[:, 0], points[:, 1]
    if not bias[0] <= low < high <= bias[-1]:
        raise ParameterError(f"the capacitance points ({bias[0]:g} to {bias[-1]:g} V) do not span {low:g} to {high:g} V")
    inside = (bias > low) & (bias < high)
    x = np.concatenate(([low], bias[inside], [high]))
    y = np.concatenate(([np.interp(low, bias, value)], value[inside], [np.interp(high, bias, value)]))
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)) / (high - low))


def gate_shares(gate, current, vdd):
    """Current against gate voltage as shares of the current at vdd, at GATE_POINTS even steps."""
    order = np.argsort(gate, kind="stable")
    gate, current = gate[order], current[order]
    if gate[0] > 0.01 * vdd or gate[-1] < 0.99 * vdd:
        raise ParameterError(f"the gate swings only from {gate[0]:g} to {gate[-1]:g} V")
    # a driven gate reaches vdd only to within its leakage, so the highest point below vdd stands for vdd
    keep = gate <= vdd
    gate, current = gate[keep], current[keep]
    at = lambda sweep, values, volts: float(np.interp(volts, sweep, values))  # noqa: E731
    full = at(gate, current, vdd)
    if not full > 0:
        raise ParameterError("the current with the gate at vdd is not positive")
    shares = [at(gate, current, vdd * point / (GATE_POINTS - 1)) / full for point in range(GATE_POINTS)]
    if any(b < a - 0.01 for a, b in zip(shares, shares[1:])):
        raise ParameterError("the current does not rise with its gate")
    return [min(max(share, 0.0), 1.0) for share in shares]


def row_parameters(folder, log_text, vdd):
    """Trip points, currents and capacitances from the DC deck's sweeps and capacitance lines."""
    folder = Path(folder)
    pair_on, pair_off = read_sweep(folder / "model_pair_on.data"), read_sweep(folder / "model_pair_off.data")
    key = read_sweep(folder / "model_key.data")
    ml_on, ml_off = read_sweep(folder / "model_ml_on.data"), read_sweep(folder / "model_ml_off.data")
    ac = read_ac(log_text)
    result = {"VDD_V": vdd}

    # pair node: the stack current is the difference of the source currents with its key gate high and low
    pair_trip = trip(pair_on["sweep"], measure.column(pair_on, "v(dg)"), vdd)
    stack = measure.column(pair_off, "i(vpn)") - np.interp(pair_off["sweep"], pair_on["sweep"], measure.column(pair_on, "i(vpn)"))
    result["PAIR_TRIP_V"] = pair_trip
    result["STACK_AT_TOP_A"] = at(pair_off["sweep"], stack, vdd)
    result["STACK_AT_TRIP_A"] = at(pair_off["sweep"], stack, pair_trip)
    result["PAIR_C_F"] = mean_over(ac["ac_pn"], pair_trip, vdd)

    # stack current against its key gate, pair node at vdd
    key_current = measure.column(key, "i(vpn)")
    for point, share in enumerate(gate_shares(key["sweep"], key_current[0] - key_current, vdd)):
        result[f"STACK_GATE_{point}_X"] = share

    # discharge current against the discharge gate, which the pair inverter drives from the swept pair node
    matchline = measure.column(pair_off, "i(vml)")
    discharge_gate = measure.column(pair_off, "v(dg)")
    upper = pair_off["sweep"] <= vdd
    gate_current = at(pair_off["sweep"], matchline, vdd) - matchline
    for point, share in enumerate(gate_shares(discharge_gate[upper], gate_current[upper], vdd)):
        result[f"DISCHARGE_GATE_{point}_X"] = share

    # matchline: the keeper pushes current into the source, the raised discharge gate pulls it out
    sense_trip = trip(ml_off["sweep"], measure.column(ml_off, "v(mlb)"), vdd)
    keeper = measure.column(ml_off, "i(vml)")
    discharge = keeper - np.interp(ml_off["sweep"], ml_on["sweep"], measure.column(ml_on, "i(vml)"))
    result["SENSE_TRIP_V"] = sense_trip
    result["DISCHARGE_AT_TOP_A"] = at(ml_off["sweep"], discharge, vdd)
    result["DISCHARGE_AT_TRIP_A"] = at(ml_off["sweep"], discharge, sense_trip)
    result["KEEPER_AT_TOP_A"] = at(ml_off["sweep"], keeper, vdd)
    result["KEEPER_AT_TRIP_A"] = at(ml_off["sweep"], keeper, sense_trip)
    result["ML_C_F"] = mean_over(ac["ac_ml"], sense_trip, vdd)

    # every figure must be physical
    for name in ("PAIR_TRIP_V", "SENSE_TRIP_V"):
        if not 0 < result[name] < vdd:
            raise ParameterError(f"{name} = {result[name]:g} V lies outside the supply")
    for name in ("STACK_AT_TOP_A", "STACK_AT_TRIP_A", "DISCHARGE_AT_TOP_A", "DISCHARGE_AT_TRIP_A", "PAIR_C_F", "ML_C_F"):
        if not result[name] > 0:
            raise ParameterError(f"{name} = {result[name]:g} is not positive")
    # The keeper has no drain voltage with the matchline at vdd, so leakage alone is left there
    for name in ("KEEPER_AT_TOP_A", "KEEPER_AT_TRIP_A"):
        if result[name] < -LEAKAGE_A:
            raise ParameterError(f"{name} = {result[name]:g} A is negative")
        result[name] = max(result[name], 0.0)
    # The model integrates until the matchline senses, so one discharge nFET must beat the keeper
    for place in ("TOP", "TRIP"):
        if result[f"DISCHARGE_AT_{place}_A"] <= result[f"KEEPER_AT_{place}_A"]:
            raise ParameterError(f"one discharge nFET does not beat the keeper at the {place.lower()} of the swing")
    return result


def ramp_time(time, values, vdd, after):
    """The whole swing of a straight ramp with the edge's 10 to 90 percent rise time."""
    rise = measure.cross(time, values, 0.9 * vdd, "rise", after=after) - measure.cross(time, values, 0.1 * vdd, "rise", after=after)
    return rise / 0.8


def phase_parameters(data, vdd, pair_trip, sense_trip):
    """Stage delays of clk_phase, the searchline drivers, the pair inverter, lat and the latch, in seconds."""
    time = measure.column(data, "time")
    wave = lambda name: measure.column(data, name)  # noqa: E731
    half = vdd / 2
    search = measure.cross(time, wave("clk"), half, "fall", after=START_UP, n=1)
    write = measure.cross(time, wave("clk"), half, "fall", after=START_UP, n=2)
    eval_rise = measure.cross(time, wave("eval"), half, "rise", after=search)
    pair_fall = measure.cross(time, wave("xrep.xp7_pn"), pair_trip, "fall", after=search)
    replica_fall = measure.cross(time, wave("xrep.ml"), sense_trip, "fall", after=search)
    lat_rise = measure.cross(time, wave("lat"), half, "rise", after=search)
    if measure.level(time, wave("match15"), search, vdd) != 1:
        raise ParameterError("the latch output of the missing row was not high before the search")
    result = {
        "CLK_EVAL_S": eval_rise - search,
        "EVAL_SL_S": measure.cross(time, wave("slb15"), half, "rise", after=search) - eval_rise,
        "EVAL_RSL_S": measure.cross(time, wave("rsl"), half, "rise", after=search) - eval_rise,
        "PAIR_INVERTER_S": measure.cross(time, wave("xrep.xp7_dg"), half, "rise", after=search) - pair_fall,
        "LAT_S": lat_rise - replica_fall,
        "LATCH_S": measure.cross(time, wave("match15"), half, "fall", after=lat_rise) - lat_rise,
        "CLK_WORDLINE_S": measure.cross(time, wave("wl_write"), half, "rise", after=write) - write,
        "SL_RAMP_S": ramp_time(time, wave("slb15"), vdd, search),
        "RSL_RAMP_S": ramp_time(time, wave("rsl"), vdd, search),
        "GATE_RAMP_S": ramp_time(time, wave("xrep.xp7_dg"), vdd, search),
    }
    for name, value in result.items():
        if not value > 0:
            raise ParameterError(f"{name} = {value * 1e9:g} ns is not positive")
    return result


def energy(time, current, vdd, start, stop):
    """Energy that a supply at vdd delivers over a window, from its source current (negative when it delivers)."""
    inside = (time > start) & (time < stop)
    x = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return -vdd * float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def energy_parameters(data, vdd):
    """Energy of each block in each cycle of the phase deck, falling edge to falling edge, and per event."""
    time = measure.column(data, "time")
    clock = measure.column(data, "clk")
    half = vdd / 2
    edges = [measure.cross(time, clock, half, "fall", after=START_UP, n=n) for n in range(1, len(CYCLES) + 2)]
    windows = dict(zip(CYCLES, zip(edges, edges[1:])))
    supplies = ["clk", "sl", "wr", "rep", *PHASE_ROWS.values()]
    cycle = {name: {supply: energy(time, measure.column(data, f"i(vvdd_{supply})"), vdd, *window) for supply in supplies}
             for name, window in windows.items()}
    for name, window in windows.items():
        cycle[name]["loads"] = energy(time, measure.column(data, "i(vvdd)"), vdd, *window)

    # Check that only the unmasked searchlines rose in the masked search
    masked_start, masked_stop = windows["masked"]
    inside = (time > masked_start) & (time < masked_stop)
    if np.max(measure.column(data, "slb0")[inside]) > 0.1 * vdd:
        raise ParameterError("the searchline of a masked bit rose in the masked search")
    if np.max(measure.column(data, "slb15")[inside]) < 0.9 * vdd:
        raise ParameterError("the searchline of an unmasked bit did not rise in the masked search")

    search = cycle["search"]
    rows = {name: search[supply] for name, supply in PHASE_ROWS.items()}
    result = {"CLOCK_J": search["clk"], "SEARCHLINE_J": search["sl"], "REPLICA_J": search["rep"], "ROW_MATCHED_J": rows["matched"]}
    result["PAIR_J"] = (rows["every_pair"] - rows["one_pair"]) / 7
    result["MATCHLINE_J"] = rows["one_pair"] - rows["matched"] - result["PAIR_J"]
    result["SEARCH_FIXED_J"] = (search["clk"] + search["sl"] + search["rep"] + search["wr"] + search["loads"]
                                + ROWS * rows["matched"])
    result["SEARCHLINE_BIT_J"] = (search["sl"] - cycle["masked"]["sl"]) / MASKED_BITS

    # Scale the three real rows to sixteen in the write and idle cycles
    for name in ("write", "idle"):
        blocks = sum(cycle[name][supply] for supply in ("clk", "sl", "wr", "rep", "loads"))
        rows_leaking = ROWS / len(PHASE_ROWS) * sum(cycle[name][supply] for supply in PHASE_ROWS.values())
        result[f"{name.upper()}_J"] = blocks + rows_leaking
    for name in ("CLOCK_J", "SEARCHLINE_J", "REPLICA_J", "PAIR_J", "MATCHLINE_J", "SEARCH_FIXED_J", "SEARCHLINE_BIT_J",
                 "IDLE_J", "WRITE_J"):
        if not result[name] > 0:
            raise ParameterError(f"{name} = {result[name]:g} J is not positive")
    if not BITS * result["SEARCHLINE_BIT_J"] < result["SEARCHLINE_J"]:
        raise ParameterError("the masked bits saved more than the searchline drivers take")
    if not result["IDLE_J"] < result["SEARCH_FIXED_J"]:
        raise ParameterError("an idle cycle took as much as a search")
    return result


def header_text(parameters, corner):
    missing = [name for name, _ in PARAMETERS if name not in parameters]
    if missing:
        raise ParameterError(f"no value for {' '.join(missing)}")
    lines = [f"// Generated by benches/model_params.py from the model_agreement block runs at {corner}; edit the generator, not this file.",
             "// Units are volts, seconds, farads and amperes; a share is of the current with the gate at vdd.", "",
             f"localparam int GATE_STEPS = {GATE_POINTS - 1};"]
    for name, about in PARAMETERS:
        value = parameters[name]
        if not math.isfinite(value):
            raise ParameterError(f"{name} came out as {value!r}")
        lines.append(f"localparam real {name} = {value:.6e};  // {about}")
    return "\n".join(lines) + "\n"


def generate(folder, log_text, vdd, corner):
    """All parameters of one corner from the run folder of the block decks."""
    parameters = row_parameters(folder, log_text, vdd)
    try:
        data = measure.read(Path(folder) / "model_phase.data")
        parameters |= phase_parameters(data, vdd, parameters["PAIR_TRIP_V"], parameters["SENSE_TRIP_V"])
        parameters |= energy_parameters(data, vdd)
    except measure.MeasureError as error:
        raise ParameterError(str(error)) from None
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the block decks")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", type=Path, required=True, help="the rufous_match_params.svh to write")
    args = parser.parse_args(argv)
    try:
        log_text = (args.folder / "model_row_dc.log").read_text()
        text = header_text(generate(args.folder, log_text, args.vdd, args.corner), args.corner)
    except OSError as error:
        measure.fail(f"cannot read the DC deck's log: {error.strerror}")
    except (ParameterError, measure.MeasureError) as error:
        measure.fail(str(error))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
