#!/usr/bin/env python3
"""Wire capacitance of the passive crossings"""

import argparse
import csv
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import wire_caps  # noqa: E402

CELLS = ("ml_row", "sl_driver", "wr_driver", "wl_driver", "clk_phase")
NOMINAL = "ngspice()"
# Magic's extraction styles of the kit's low and high passive corners. Only capacitance is
# extracted, so the resistance half of each name changes nothing.
STYLES = {"low": "ngspice(lrlc)", "high": "ngspice(hrhc)"}
MAGIC_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
extract style {style}
extract no resistance
extract all
ext2spice cthresh 0
ext2spice -o {output}
quit -noprompt
"""


class WireError(Exception):
    pass


def read_config(path, seen=()):
    """The configuration's own corners and the corners of the files it includes, as two lists."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise WireError(f"{path}: {error}") from None
    if Path(path).resolve() in seen:
        raise WireError(f"{path} includes itself")
    included = config.get("include", [])
    inherited = []
    for other in [included] if isinstance(included, str) else included:
        own, deeper = read_config(ROOT / other, (*seen, Path(path).resolve()))
        inherited += own + deeper
    return config.get("corner", []), inherited


def style(corner):
    """Magic's style for a corner's passives, or None where the kit's capacitance is typical."""
    cap = corner.get("cap", "typ")
    if cap == "typ":
        return None
    if cap not in STYLES:
        raise WireError(f"corner {corner.get('name')} has cap = {cap!r}, not low, high or typ")
    return STYLES[cap]


def total(lines, where):
    """Every capacitor of a netlist added up, in fF."""
    try:
        return sum(wire_caps.caps(lines, where).values()) / 2
    except wire_caps.NetlistError as error:
        raise WireError(str(error)) from None


def ratio(lower, upper, where):
    if not lower > 0 or not upper > 0:
        raise WireError(f"{where}: no capacitance to compare ({lower} and {upper} fF)")
    return upper / lower


def scaled(text, factor, header):
    """The netlist with every capacitor's value times factor and a comment line on top."""
    if factor == 1:
        return header + "\n" + text
    lines = [header]
    for number, line in enumerate(text.split("\n"), start=1):
        fields = line.split()
        if line[:1] in ("C", "c"):
            if len(fields) < 4:
                raise WireError(f"line {number}: capacitor with too few fields")
            try:
                farads = wire_caps.farads(fields[3])
            except wire_caps.NetlistError as error:
                raise WireError(f"line {number}: {error}") from None
            line = " ".join([*fields[:3], f"{farads * factor:.4e}", *fields[4:]])
        lines.append(line)
    return "\n".join(lines)


def magic_total(cell, magic_style, folder):
    """The drawn cell's whole capacitance in one of Magic's extraction styles, in fF."""
    name = magic_style.removeprefix("ngspice(").removesuffix(")") or "nominal"
    folder = folder.resolve()
    script = folder / f"{cell}.{name}.tcl"
    output = folder / f"{cell}.{name}.spice"
    script.write_text(MAGIC_SCRIPT.format(gds=ROOT / "build" / "layout" / f"{cell}.gds", cell=cell, style=magic_style, output=output))
    rc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    with open(folder / f"{cell}.{name}.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=folder,
                       stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=False)
    if not output.is_file():
        raise WireError(f"Magic wrote no {output.name}; see {folder / (cell + '.' + name + '.log')}")
    return total(output.read_text().split("\n"), output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="where CORNER/CELL.spice are written")
    parser.add_argument("--config", type=Path, default=ROOT / "scripts" / "crossings.toml")
    args = parser.parse_args(argv)
    magic_folder, extracted = args.folder / "magic", args.folder / "extracted"
    try:
        own, inherited = read_config(args.config)
        included = tomllib.loads(args.config.read_text()).get("include")
        if not isinstance(included, str):
            raise WireError(f"{args.config} must include one configuration, whose extraction is scaled")
        magic_folder.mkdir(parents=True, exist_ok=True)

        # Extract each block as the sign-off does
        print(f"extracting {' '.join(CELLS)} with {included}")
        done = subprocess.run(["signoff", "extract", included, *CELLS, "--out", str(args.folder / "log"), "--to", str(extracted)],
                              cwd=ROOT, capture_output=True, text=True)
        if done.returncode != 0:
            raise WireError(f"signoff extract failed: {(done.stdout + done.stderr).strip()[-300:]}")

        # Measure each block's spread in Magic's own corner styles
        wanted = sorted({style(corner) for corner in own} - {None})
        factors = {}
        for cell in CELLS:
            nominal = magic_total(cell, NOMINAL, magic_folder)
            factors[cell] = {each: ratio(nominal, magic_total(cell, each, magic_folder), cell) for each in wanted}
            print(f"{cell}: {nominal:.1f} fF nominal, " + ", ".join(f"{each} {value:.3f}" for each, value in factors[cell].items()))

        # Write every corner's netlists, unscaled at the included files' corners as in CI
        rows = []
        for corner in own + inherited:
            chosen = style(corner) if corner in own else None
            target = args.folder / corner["name"]
            target.mkdir(parents=True, exist_ok=True)
            for cell in CELLS:
                factor = factors[cell][chosen] if chosen else 1.0
                text = (extracted / f"{cell}.spice").read_text()
                header = f"* {cell} extracted by Magic, every capacitor times {factor:.3f} for {corner['name']}"
                (target / f"{cell}.spice").write_text(scaled(text, factor, header))
                rows.append([corner["name"], cell, chosen or NOMINAL, f"{factor:.4f}"])
    except (OSError, WireError) as error:
        print(f"crossing_wire.py: {error}", file=sys.stderr)
        return 1
    with open(args.folder / "factors.csv", "w", newline="") as stream:
        csv.writer(stream).writerows([["corner", "cell", "style", "factor"], *rows])
    print(f"wrote {len(rows)} netlists and factors.csv into {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
