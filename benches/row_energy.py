"""Row energy figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure  # noqa: E402
from benches import row_energy_stimulus as stimulus  # noqa: E402

START_UP = 1e-9
SETTLE = 4e-9
LATCHED = 2.5e-9
ROWS = ("cml", "nor")


def rising_edges(time, clock, vdd):
    """The rising edge that ends the first cycle's evaluate, then one after each measured search."""
    return [measure.cross(time, clock, vdd / 2, "rise", after=START_UP, n=n)
            for n in range(1, stimulus.SEARCHES + 2)]


def check_outputs(time, data, rises, vdd):
    """Both rows must latch the answer of every measured search, else their energy means nothing."""
    word, keys = stimulus.plan()
    for search, key in enumerate(keys, start=1):
        moment = rises[search] + LATCHED
        expected = int(key == word)
        for row in ROWS:
            seen = measure.level(time, measure.column(data, f"match_{row}"), moment, vdd)
            if seen != expected:
                raise measure.MeasureError(f"the {row} row latched {seen} in search {search} "
                                           f"(key {key:#06x}, word {word:#06x}), expected {expected}")


def energy_fj(time, charges, start, stop, vdd):
    """Supply energy per search from cumulative charges, which must add up to a positive total."""
    joules = vdd * sum(measure.change(time, charge, start, stop) for charge in charges)
    if not joules > 0:
        raise measure.MeasureError(f"supply energy came out as {joules:g} J, not positive")
    return joules / stimulus.SEARCHES * 1e15


def figures(data, vdd):
    time = measure.column(data, "time")
    wave = lambda name: measure.column(data, name)  # noqa: E731
    rises = rising_edges(time, wave("clk"), vdd)
    check_outputs(time, data, rises, vdd)

    # measure from late in one precharge to late in another, so the window holds whole searches
    start, stop = rises[0] + SETTLE, rises[-1] + SETTLE
    result = {}
    for row in ROWS:
        result[f"ml_energy_{row}_fj"] = energy_fj(time, [wave(f"q_{row}_pre"), wave(f"q_{row}_keep")], start, stop, vdd)
    result["energy_ratio"] = result["ml_energy_cml_fj"] / result["ml_energy_nor_fj"]
    result["pair_energy_fj"] = energy_fj(time, [wave("q_pair")], start, stop, vdd)
    result["pair_inverter_energy_fj"] = energy_fj(time, [wave("q_pair_inverter")], start, stop, vdd)
    return result, (start, stop)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        values, (start, stop) = figures(measure.read(folder / "row_energy.data"), vdd)
    except KeyError:
        measure.fail("SIGNOFF_VDD is not set")
    except (measure.MeasureError, ValueError) as error:
        measure.fail(str(error))
    print(f"row_energy: {stimulus.SEARCHES} searches from {start * 1e9:.2f} to {stop * 1e9:.2f} ns", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {measure.number(value, name):.6g}")


if __name__ == "__main__":
    main()
