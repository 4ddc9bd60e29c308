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


def supply_fj(time, charges, start, stop, vdd, searches=stimulus.SEARCHES):
    """Supply energy per search from cumulative charges, of either sign."""
    joules = vdd * sum(measure.change(time, charge, start, stop) for charge in charges)
    return joules / searches * 1e15


def energy_fj(time, charges, start, stop, vdd, searches=stimulus.SEARCHES):
    """Supply energy per search from cumulative charges, which must add up to a positive total."""
    energy = supply_fj(time, charges, start, stop, vdd, searches)
    if not energy > 0:
        raise measure.MeasureError(f"supply energy came out as {energy * 1e-15:g} J, not positive")
    return energy


def pre_pair_share(line, stage, row):
    """The measured row's part of the pair precharge stage, from the charge each part of the line took.

    The stage's supply charge holds the line's, so a stage that drew less than its line took, or a
    row that took more than the whole line, means a probe or a sign is wrong.
    """
    if not 0 < row < line:
        raise measure.MeasureError(f"the row took {row:g} fJ of the pair precharge line's {line:g} fJ")
    if not stage >= line:
        raise measure.MeasureError(f"the pair precharge stage drew {stage:g} fJ, less than its line's {line:g} fJ")
    return stage * row / line


def whole_row(parts):
    """Each row's whole energy from its measured parts, and the common row's share of pre_pair_n."""
    share = pre_pair_share(parts["pre_pair_line_fj"], parts["pre_pair_stage_fj"], parts["pre_pair_row_fj"])
    cml = parts["ml_energy_cml_fj"] + parts["pair_energy_fj"] + parts["pair_inverter_energy_fj"] + share
    return {"pre_pair_share_fj": share, "whole_energy_cml_fj": cml, "whole_energy_nor_fj": parts["ml_energy_nor_fj"]}


def parts_fj(time, wave, start, stop, vdd, searches=stimulus.SEARCHES, measure_energy=energy_fj):
    """Each measured part of both rows per search over one window."""
    part = lambda *names: measure_energy(time, [wave(name) for name in names], start, stop, vdd, searches)  # noqa: E731
    result = {}
    for row in ROWS:
        result[f"ml_energy_{row}_fj"] = part(f"q_{row}_pre", f"q_{row}_keep")
    result["pair_energy_fj"] = part("q_pair")
    result["pair_inverter_energy_fj"] = part("q_pair_inverter")
    result["pre_pair_row_fj"] = energy_fj(time, [wave("q_pair_row")], start, stop, vdd, searches)
    result["pre_pair_line_fj"] = energy_fj(time, [wave("q_pair_line")], start, stop, vdd, searches)
    result["pre_pair_stage_fj"] = energy_fj(time, [wave("q_pair_driver"), wave("q_pair_predriver")], start, stop, vdd, searches)
    return result


def figures(data, vdd):
    time = measure.column(data, "time")
    wave = lambda name: measure.column(data, name)  # noqa: E731
    rises = rising_edges(time, wave("clk"), vdd)
    check_outputs(time, data, rises, vdd)

    # measure from late in one precharge to late in another, so the window holds whole searches
    start, stop = rises[0] + SETTLE, rises[-1] + SETTLE
    result = parts_fj(time, wave, start, stop, vdd)
    result["energy_ratio"] = result["ml_energy_cml_fj"] / result["ml_energy_nor_fj"]
    result.update(whole_row(result))
    result["whole_energy_ratio"] = result["whole_energy_cml_fj"] / result["whole_energy_nor_fj"]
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
