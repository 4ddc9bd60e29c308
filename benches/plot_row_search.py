"""Row search waveform plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, row_search  # noqa: E402

PANELS = [
    ("clock and phases", [("clk", "clk"), ("eval", "eval"), ("lat", "lat"), ("replica", "replica")]),
    ("precharge and far searchline", [("pre_pair_n", "pre_pair_n"), ("pre_ml_n", "pre_ml_n"), ("slb15", "slb15")]),
    ("pair node and discharge gate, far pair", [("xr14.xp7.pn", "pn, matched row"), ("xr15.xp7.pn", "pn, missed row"),
                                                 ("xr15.xp7.dg", "dg, missed row")]),
    ("matchlines and latch outputs", [("xr14.ml", "ml, matched row"), ("xr15.ml", "ml, missed row"),
                                      ("match14", "match, matched row"), ("match15", "match, missed row")]),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path, help="row_search.data of one run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="row_search")
    args = parser.parse_args()
    try:
        data = measure.read(args.data)
        time = measure.column(data, "time") * 1e9
        curves = [[(row_search.probe(data, name), label) for name, label in lines] for _, lines in PANELS]
    except measure.MeasureError as error:
        measure.fail(str(error))

    # Draw one panel a group, sharing the time axis
    figure, axes = plt.subplots(len(PANELS), 1, figsize=(8, 8), sharex=True)
    for axis, (heading, _), lines in zip(axes, PANELS, curves):
        for values, label in lines:
            axis.plot(time, values, linewidth=1, label=label)
        axis.set_title(heading, fontsize=9)
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="right")
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
