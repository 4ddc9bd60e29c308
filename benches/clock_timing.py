"""Clock timing figures"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches.macro import parse_vdd  # noqa: E402
from benches.row_search import edges, probe  # noqa: E402

# A precharged node counts as recovered within this share of vdd
RECOVERY_TOLERANCE = 0.05

# Rows of row_search: row 15 misses the measured key by one bit, row 14 matches it and row 13 misses it
MISSED, MATCHED, OTHER_MISS = 15, 14, 13
LATCHED = {MISSED: 0, MATCHED: 1, OTHER_MISS: 0}

# Nodes discharged in the evaluate before each rising edge: the first evaluate discharges row 14's
# far pair, the measured one row 15's, and both discharge row 13's matchline and the replica's.
# The replica's sense output is among them because clk_phase opens the latches while it is low, so
# it must be high again before the clock falls.
RECOVERING = (
    ("xr14.xp7.pn", "xr14.ml", "xr13.ml", "xrep.ml", "replica"),
    ("xr15.xp7.pn", "xr15.ml", "xr13.ml", "xrep.ml", "replica"),
)

# The write bench's columns: bit 0 writes 1 and pulls blb0 low, bit 1 writes 0 and pulls bl1 low
WRITTEN_LOW = ("blb0", "bl1")
WRITE_START = 1e-9

# The controller library that goes with each analog corner
LIBRARY = {"ss_n40C_1v62": "slow", "tt_027C_1v80": "typical", "ff_085C_1v98": "fast"}
CORE_OUTPUTS = ("k1", "k0", "sen", "wdata_q", "wen", "wsel")
PERIOD_NS = 10.0
MARGIN_PCT = 30.0


def recovery(time, waves, rise, vdd):
    """Time from a rising clock edge until the last of the given discharged nodes is back within tolerance of vdd."""
    level = vdd * (1 - RECOVERY_TOLERANCE)
    latest = rise
    for name, values in waves.items():
        if measure.value_at(time, values, rise) >= level:
            raise measure.MeasureError(f"{name} was not discharged at the rising edge, so it shows no recovery")
        latest = max(latest, measure.cross(time, values, level, "rise", after=rise))
    return latest - rise


def row_figures(data, vdd):
    time = measure.column(data, "time")
    wave = lambda name: probe(data, name)  # noqa: E731
    half = vdd / 2
    falls, rises = edges(time, measure.column(data, "clk"), vdd)
    start = falls[1]
    result = {}

    # Time the falling edge to match at the controller's input
    miss = measure.cross(time, wave(f"match{MISSED}"), half, "fall", after=start)
    match = measure.cross(time, wave(f"match{MATCHED}"), half, "rise", after=start)
    result["search_miss_ns"] = (miss - start) * 1e9
    result["search_match_ns"] = (match - start) * 1e9
    result["search_ns"] = max(result["search_miss_ns"], result["search_match_ns"])

    # Time the precharge after each of the first two evaluates
    times = [recovery(time, {name: wave(name) for name in names}, rise, vdd) for names, rise in zip(RECOVERING, rises)]
    result["recovery_ns"] = max(times) * 1e9

    # Check what the latches hold after the measured evaluate
    wrong = 0
    for row, want in LATCHED.items():
        wrong += measure.level(time, wave(f"match{row}"), falls[2], vdd) != want
    result["latched_wrong"] = wrong
    return result


def write_figures(data, vdd):
    time = measure.column(data, "time")
    half = vdd / 2
    clock = measure.column(data, "clk")
    fall = measure.cross(time, clock, half, "fall", after=WRITE_START)
    rise = measure.cross(time, clock, half, "rise", after=fall)
    enable_rise = measure.cross(time, measure.column(data, "wl_en"), half, "rise", after=fall)
    if enable_rise > rise:
        raise measure.MeasureError("wl_en did not rise in the write phase")
    lines = {name: measure.column(data, name) for name in WRITTEN_LOW}
    return {"wl_en_rise_ns": (enable_rise - fall) * 1e9,
            "bitline_recovery_ns": recovery(time, lines, rise, vdd) * 1e9}


def macro_figures(data, vdd):
    """Worst falling clk edge to a latched match change over every evaluate of a whole-macro run, and the shortest low phase."""
    time = measure.column(data, "time")
    clock = measure.column(data, "clk")
    rows = sorted(name for name in data if re.fullmatch(r"xdut\.match\d+", name))
    if not rows:
        raise measure.MeasureError("the run wrote no xdut.match waveform")
    half = vdd / 2
    falls = []
    while True:
        try:
            falls.append(measure.cross(time, clock, half, "fall", n=len(falls) + 1))
        except measure.MeasureError:
            break
    worst = {"rise": 0.0, "fall": 0.0}
    lows = []

    # Time each row's change from its falling edge, up to the next falling edge
    for start, stop in zip(falls, falls[1:] + [time[-1]]):
        try:
            lows.append(measure.cross(time, clock, half, "rise", after=start) - start)
        except measure.MeasureError:
            pass
        for name in rows:
            for edge in worst:
                try:
                    moment = measure.cross(time, data[name], half, edge, after=start)
                except measure.MeasureError:
                    continue
                if moment < stop:
                    worst[edge] = max(worst[edge], moment - start)
    if not worst["rise"] or not worst["fall"] or not lows:
        raise measure.MeasureError("no match output rose and fell after a falling clock edge")
    return {"macro_match_rise_ns": worst["rise"] * 1e9, "macro_match_fall_ns": worst["fall"] * 1e9,
            "macro_search_ns": max(worst.values()) * 1e9, "macro_clock_low_ns": min(lows) * 1e9}


FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def printed(folder):
    """Every name = number that a run printed, from ngspice's log and the post script's."""
    found = {}
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).exists()]
    if not logs:
        raise measure.MeasureError(f"no run.log or post.log in {folder}")
    for path in logs:
        for line in path.read_text().splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{path}: {line.strip()} is not a number") from None
    return found


def bench_figures(runs, corner, bench, names):
    folder = runs / corner / bench / "spec" / bench / corner
    found = printed(folder)
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{folder} printed no {', '.join(missing)}")
    return {name: measure.number(found[name], name) for name in names}


def port_table(path):
    """The rows of ctrl_timing.tcl's report: setup and hold of each input, then clock-to-output of each output."""
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror}") from None
    inputs, outputs, section = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "port":
            section = inputs if words[2:] == ["setup_ns", "hold_ns"] else outputs if words[2:] == ["max_ns", "min_ns"] else None
            if section is None:
                raise measure.MeasureError(f"{path}: unknown heading {line.strip()}")
            continue
        if section is None or len(words) != 4:
            raise measure.MeasureError(f"{path}: unreadable line {line.strip()}")
        try:
            section[words[0]] = (float(words[2]), float(words[3]))
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable line {line.strip()}") from None
    if "match" not in inputs or any(name not in outputs for name in CORE_OUTPUTS):
        raise measure.MeasureError(f"{path} lacks the match input or a core-facing output")
    return inputs, outputs


def phases(row, write, wr_driver, wl_driver, inputs, outputs, macro=None):
    """Shortest clock phases and cycle at one corner, in ns, with the margin of each phase at 100 MHz.

    A whole-macro run, where there is one, times the search on the flat core too, and the later of
    the two searches counts.
    """
    match_setup = inputs["match"][0]
    search = row["search_ns"] if macro is None else max(row["search_ns"], macro["macro_search_ns"])
    result = {"row_search_low_ns": row["search_ns"] + match_setup,
              "macro_search_low_ns": None if macro is None else macro["macro_search_ns"] + match_setup,
              "search_low_ns": search + match_setup,
              "write_low_ns": write["wl_en_rise_ns"] + wr_driver["write_ns"] + wl_driver["fall_ns"],
              "precharge_high_ns": row["recovery_ns"],
              "bitline_high_ns": write["bitline_recovery_ns"],
              "controller_high_ns": max(outputs[name][0] for name in CORE_OUTPUTS)}
    low = max(result["search_low_ns"], result["write_low_ns"])
    high = max(result["precharge_high_ns"], result["bitline_high_ns"], result["controller_high_ns"])
    result |= {"low_ns": low, "high_ns": high, "cycle_ns": low + high, "cycle_half_duty_ns": 2 * max(low, high)}
    result["clock_mhz"] = 1e3 / result["cycle_half_duty_ns"]
    half_period = PERIOD_NS / 2
    result["low_margin_pct"] = (1 - low / half_period) * 100
    result["high_margin_pct"] = (1 - high / half_period) * 100
    return result


def corner_phases(runs, ports, corner, macro=None):
    row = bench_figures(runs, corner, "clock_timing_row", ["search_ns", "recovery_ns"])
    write = bench_figures(runs, corner, "clock_timing_write", ["wl_en_rise_ns", "bitline_recovery_ns"])
    wr_driver = bench_figures(runs, corner, "wr_driver_alone", ["write_ns"])
    wl_driver = bench_figures(runs, corner, "wl_driver_alone", ["fall_ns"])
    inputs, outputs = port_table(ports / f"ports_{LIBRARY[corner]}.rpt")
    if macro is not None:
        macro = macro_figures(measure.read(macro / "macro_write_search.data"), float(parse_vdd(macro)))
    return phases(row, write, wr_driver, wl_driver, inputs, outputs, macro)


def table(runs, ports, corners, macros=None):
    macros = macros or {}
    results = {corner: corner_phases(runs, ports, corner, macros.get(corner)) for corner in corners}
    names = list(next(iter(results.values())))
    lines = [f"{'figure':22s}" + "".join(f"{corner:>15s}" for corner in corners)]
    for name in names:
        values = [results[corner][name] for corner in corners]
        lines.append(f"{name:22s}" + "".join(f"{'-':>15s}" if value is None else f"{value:15.3f}" for value in values))
    for corner in corners:
        for phase in ("low", "high"):
            margin = results[corner][f"{phase}_margin_pct"]
            if margin < MARGIN_PCT:
                lines.append(f"{corner}: the clock {phase} phase keeps {margin:.1f}% at 100 MHz, less than {MARGIN_PCT:g}%")
    return "\n".join(lines)


# Each post command's figures and the data file that its bench writes
POSTS = {"row": (row_figures, "row_search.data"),
         "write": (write_figures, "clock_timing_write.data"),
         "macro": (macro_figures, "macro_write_search.data")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("row", help="post script of clock_timing_row")
    commands.add_parser("write", help="post script of clock_timing_write")
    commands.add_parser("macro", help="search delays of a macro_write_search run in SIGNOFF_DIR")
    summary = commands.add_parser("table", help="the shortest phases at each corner")
    summary.add_argument("--runs", type=Path, default=Path("build/clock_timing"))
    summary.add_argument("--ports", type=Path, default=Path("build/flow/timing"))
    summary.add_argument("--corner", action="append", choices=sorted(LIBRARY))
    summary.add_argument("--macro", action="append", default=[], metavar="CORNER=FOLDER",
                         help="a macro_write_search run folder of that corner, whose search counts too")
    args = parser.parse_args(argv)
    if args.command in POSTS:
        measure.report(*POSTS[args.command])
        return
    try:
        corners = args.corner or list(LIBRARY)
        macros = {}
        for entry in args.macro:
            corner, _, folder = entry.partition("=")
            if corner not in LIBRARY or not folder:
                raise measure.MeasureError(f"--macro {entry} is not CORNER=FOLDER")
            macros[corner] = Path(folder)
        print(f"clock_timing: {len(corners)} corners from {args.runs} and {args.ports}", file=sys.stderr)
        print(table(args.runs, args.ports, corners, macros))
    except (measure.MeasureError, ValueError) as error:
        measure.fail(str(error))


if __name__ == "__main__":
    main()
