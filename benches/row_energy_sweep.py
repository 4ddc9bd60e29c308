"""Row energy sweep figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches import row_energy  # noqa: E402
from benches import row_energy_stimulus as stimulus  # noqa: E402

COUNTS = stimulus.SWEEP_COUNTS
DELAY_COUNT = 1
SENSE_NODES = {"cml": "xr0.xs.mlb", "nor": "xnor.xs.mlb"}

# A matched search moves little charge, and a device's channel charge can leave its sum a
# fraction of a femtojoule below zero, so only a larger negative part means a wrong probe.
LEAST_FJ = -1.0


def rising_edges(time, clock, vdd):
    """The rising edge before each search's evaluate, then the one after the last."""
    return [measure.cross(time, clock, vdd / 2, "rise", after=row_energy.START_UP, n=n)
            for n in range(1, len(COUNTS) + 2)]


def check_outputs(time, data, rises, vdd):
    """Both rows must latch a match with no mismatched pair and a miss with any."""
    for search, count in enumerate(COUNTS, start=1):
        moment = rises[search] + row_energy.LATCHED
        expected = int(count == 0)
        for row in row_energy.ROWS:
            seen = measure.level(time, measure.column(data, f"match_{row}"), moment, vdd)
            if seen != expected:
                raise measure.MeasureError(f"the {row} row latched {seen} with {count} mismatched pairs, expected {expected}")


def signed_fj(time, charges, start, stop, vdd, searches):
    energy = row_energy.supply_fj(time, charges, start, stop, vdd, searches)
    if energy < LEAST_FJ:
        raise measure.MeasureError(f"supply energy came out as {energy:.3g} fJ, below {LEAST_FJ:g} fJ")
    return energy


def search_energies(time, wave, start, stop, vdd):
    """One search's parts and each row's whole energy."""
    parts = row_energy.parts_fj(time, wave, start, stop, vdd, searches=1, measure_energy=signed_fj)
    parts.update(row_energy.whole_row(parts))
    return parts


def searchline(key):
    """The searchline that rises for the mismatched bit of the delay search."""
    bit = stimulus.BITS - 1
    return f"sl{bit}" if key >> bit & 1 else f"slb{bit}"


def delays(time, wave, rises, vdd):
    """Searchline at half supply to each row's sense inverter output at half supply, in the delay search."""
    _, keys = stimulus.sweep_plan()
    search = COUNTS.index(DELAY_COUNT) + 1
    evaluate = measure.cross(time, wave("clk"), vdd / 2, "fall", after=rises[search - 1])
    start = measure.cross(time, wave(searchline(keys[search - 1])), vdd / 2, "rise", after=evaluate)
    result = {}
    for row, node in SENSE_NODES.items():
        trip = measure.cross(time, wave(node), vdd / 2, "rise", after=start)
        if trip > rises[search]:
            raise measure.MeasureError(f"the {row} row's sense tripped after the evaluate ended")
        result[f"delay_{row}_ns"] = (trip - start) * 1e9
    return result


def figures(data, vdd):
    time = measure.column(data, "time")
    wave = lambda name: measure.column(data, name)  # noqa: E731
    rises = rising_edges(time, wave("clk"), vdd)
    check_outputs(time, data, rises, vdd)

    # give each search the window from late in its precharge to late in the next
    result = {}
    for search, count in enumerate(COUNTS, start=1):
        start, stop = rises[search - 1] + row_energy.SETTLE, rises[search] + row_energy.SETTLE
        energies = search_energies(time, wave, start, stop, vdd)
        for name, value in energies.items():
            result[name.replace("_fj", f"_{count}_fj")] = value
    result.update(delays(time, wave, rises, vdd))
    return result


def main():
    print(f"row_energy_sweep: searches with {', '.join(map(str, COUNTS))} mismatched pairs", file=sys.stderr)
    measure.report(figures, "row_energy_sweep.data")


if __name__ == "__main__":
    main()
