"""Row energy sweep plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, row_energy_sweep  # noqa: E402

# Each curve is a sum of the sweep's parts, named by what it counts
CURVES = [
    ("common row, whole: matchline, pair nodes, pair inverters and its share of pre_pair_n (wire, gates, driver)",
     ["ml_energy_cml", "pair_energy", "pair_inverter_energy", "pre_pair_share"], "C3", "o"),
    ("common row without pre_pair_n: matchline, pair nodes and pair inverters",
     ["ml_energy_cml", "pair_energy", "pair_inverter_energy"], "C1", "s"),
    ("common row, matchline alone (the specification's ratio)", ["ml_energy_cml"], "C0", "^"),
    ("NOR row, whole: matchline with its 32 compare stacks", ["ml_energy_nor"], "k", "D"),
]


def curve(values, parts):
    return [sum(values[f"{part}_{count}_fj"] for part in parts) for count in row_energy_sweep.COUNTS]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path, help="row_energy_sweep.data of one run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--run", default="row_energy_sweep at tt_027C_1v80", help="the run, for the caption")
    args = parser.parse_args()
    try:
        values = row_energy_sweep.figures(measure.read(args.data), args.vdd)
    except measure.MeasureError as error:
        measure.fail(str(error))

    # Draw one curve a sum, with the legend under the axes
    figure, axis = plt.subplots(figsize=(7, 5.2))
    counts = row_energy_sweep.COUNTS
    for label, parts, colour, marker in CURVES:
        axis.plot(counts, curve(values, parts), color=colour, marker=marker, markersize=4, linewidth=1.2, label=label)
    axis.set_xticks(counts)
    axis.set_xlabel("mismatched pairs in the search (one mismatched bit a pair, far pairs first)")
    axis.set_ylabel("supply energy of one search (fJ)")
    axis.set_ylim(bottom=0)
    axis.grid(color="0.85", linewidth=0.5)
    axis.set_title(f"Row energy against mismatched pairs, {args.run}", fontsize=9)
    axis.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"wrote {args.png}", file=sys.stderr)


if __name__ == "__main__":
    main()
