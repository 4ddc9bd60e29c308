"""Row search waveform plot"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, row_search  # noqa: E402

# A panel of lanes draws each trace on its own baseline, because the phases share their levels and edges
PANELS = [
    ("clock, evaluate, replica and latch enable", True, [("clk", "clk"), ("eval", "eval"), ("replica", "replica"), ("lat", "lat")]),
    ("precharge and far searchline", False, [("pre_pair_n", "pre_pair_n"), ("pre_ml_n", "pre_ml_n"), ("slb15", "slb15")]),
    ("pair node and discharge gate, far pair", False, [("xr14.xp7.pn", "pn, matched row"), ("xr15.xp7.pn", "pn, missed row"),
                                                        ("xr15.xp7.dg", "dg, missed row")]),
    ("matchlines and latch outputs", False, [("xr14.ml", "ml, matched row"), ("xr15.ml", "ml, missed row"),
                                             ("match14", "match, matched row"), ("match15", "match, missed row")]),
]
LANE_SPACING = 1.4


def lanes(axis, time, lines, vdd):
    """Draw the first trace on the top lane and each next one a lane lower, named on the axis."""
    spacing = LANE_SPACING * vdd
    bases = [spacing * (len(lines) - 1 - index) for index in range(len(lines))]
    for base, (values, label) in zip(bases, lines):
        axis.plot(time, values + base, linewidth=1)
        axis.axhline(base, color="0.7", linewidth=0.5)
    axis.set_yticks(bases, [label for _, label in lines], fontsize=8)
    axis.set_ylim(-0.3 * vdd, bases[0] + 1.3 * vdd)
    axis.set_ylabel("0 V at each name")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path, help="row_search.data of one run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="row_search")
    args = parser.parse_args()
    try:
        data = measure.read(args.data)
        time = measure.column(data, "time") * 1e9
        curves = [[(row_search.probe(data, name), label) for name, label in lines] for _, _, lines in PANELS]
    except measure.MeasureError as error:
        measure.fail(str(error))

    # Draw one panel a group, sharing the time axis
    vdd = float(numpy.percentile(curves[0][0][0], 90))
    figure, axes = plt.subplots(len(PANELS), 1, figsize=(8, 9.5), sharex=True, height_ratios=[1.6, 1, 1, 1])
    for axis, (heading, stacked, _), lines in zip(axes, PANELS, curves):
        if stacked:
            lanes(axis, time, lines, vdd)
        else:
            for values, label in lines:
                axis.plot(time, values, linewidth=1, label=label)
            axis.set_ylabel("V")
            axis.legend(fontsize=7, loc="right")
        axis.set_title(heading, fontsize=9)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
