"""Datasheet plots from a sign-off run"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import measure, snm  # noqa: E402

BLOCKS = [("energy_row_pj", "rows and replica"), ("energy_sl_pj", "searchline drivers"),
          ("energy_clk_pj", "clk_phase"), ("energy_wr_pj", "write drivers"), ("energy_wl_pj", "wordline drivers")]


def samples(spec, row, corner):
    """Each sample's figure of one row at one corner, from values.csv, in sample order."""
    found = []
    with open(spec / "values.csv") as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            if record["row"] == row and where.startswith(f"{corner} sample "):
                found.append((int(where.rsplit(" ", 1)[1]), float(record["value"])))
    if not found:
        raise measure.MeasureError(f"values.csv has no samples of {row} at {corner}")
    return [value for _, value in sorted(found)]


def printed(log, names):
    """Figures that a post script printed as name = number in its log."""
    values = {}
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in names:
            values[name.strip()] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"{log} does not print {', '.join(missing)}")
    return values


def plot_margin(spec, png):
    values = samples(spec, "matchline_sense_margin", "ss_n40C_1v62")
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(range(1, len(values) + 1), values, "o")
    axis.axhline(300, color="red", linestyle="--", label="limit 300 mV")
    axis.set_xlabel("sample")
    axis.set_ylabel("matched minus missed ml (mV)")
    axis.set_title("matchline difference at latch closing, ss_n40C_1v62", fontsize="medium")
    axis.set_ylim(0, max(values) * 1.1)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def plot_butterfly(folder, png):
    true_in, true_out = snm.read_curve(str(folder / snm.TRUE_FILE))
    complement_in, complement_out = snm.read_curve(str(folder / snm.COMPLEMENT_FILE))
    figure, axis = plt.subplots(figsize=(4, 4))
    axis.plot(true_in, true_out, label="true inverter")
    axis.plot(complement_out, complement_in, label="complement inverter, mirrored")
    axis.set_xlabel("q (V)")
    axis.set_ylabel("qb (V)")
    axis.set_title(f"hold butterfly, sample {folder.name.rsplit('_', 1)[1]}\nss_n40C_1v62 at 85 C", fontsize="medium")
    axis.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def plot_energy(log, png):
    values = printed(log, [name for name, _ in BLOCKS] + ["energy_pj"])
    figure, axis = plt.subplots(figsize=(6, 3))
    labels = [label for _, label in BLOCKS]
    axis.barh(labels, [values[name] for name, _ in BLOCKS])
    axis.invert_yaxis()
    axis.set_xlabel("energy per search (pJ)")
    axis.set_title(f"energy per random search, {values['energy_pj']:.2f} pJ in all, tt_027C_1v80", fontsize="medium")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of a signoff run of rufous_match")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    try:
        # Draw the sense margin over the mismatch samples
        print("plotting the matchline difference over the samples")
        plot_margin(args.spec, args.out / "ml_diff_samples.png")

        # Draw the worst hold sample's butterfly
        print("plotting the hold butterfly")
        margins = samples(args.spec, "cell_hold_snm", "ss_n40C_1v62 temp=85")
        worst = margins.index(min(margins)) + 1
        plot_butterfly(args.spec / "cell_hold" / f"ss_n40C_1v62_temp_85_sample_{worst}", args.out / "hold_butterfly.png")

        # Draw the energy split
        print("plotting the energy per search by block")
        plot_energy(args.spec / "macro_random_search" / "tt_027C_1v80" / "post.log", args.out / "energy_by_block.png")
    except (measure.MeasureError, snm.CurveError, OSError, ValueError) as error:
        measure.fail(str(error))
    print(f"wrote three plots in {args.out}")


if __name__ == "__main__":
    main()
