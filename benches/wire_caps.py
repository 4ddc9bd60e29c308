#!/usr/bin/env python3
"""Wire capacitance per net from an extracted netlist"""

import os
import re
import sys

SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
VALUE = re.compile(r"^([0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnuma]?)(f|F)?$")


class NetlistError(Exception):
    pass


def farads(text):
    """Value of a SPICE capacitance such as 4.5e-16, 0.45f or 450a."""
    match = VALUE.match(text.strip().lower())
    if not match or match.group(2) == "meg":
        raise NetlistError(f"not a capacitance: {text}")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def caps(lines, where):
    """Total capacitance in fF on each net of netlist lines; a coupling capacitor counts on both of its nets."""
    totals = {}
    for number, line in enumerate(lines, start=1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"{where}:{number}: capacitor with too few fields")
        value = farads(fields[3]) * 1e15
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise NetlistError(f"{where}: no capacitor")
    return totals


def read_caps(path):
    """Total capacitance in fF on each net of a netlist file."""
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    with open(path) as handle:
        return caps(handle, path)


def main(argv):
    if len(argv) < 3:
        print("usage: wire_caps.py NETLIST NET [NET ...]", file=sys.stderr)
        return 2
    try:
        totals = read_caps(argv[1])
        missing = [net for net in argv[2:] if net not in totals]
        if missing:
            raise NetlistError(f"{argv[1]}: no capacitor on {' '.join(missing)}")
    except NetlistError as error:
        print(f"wire_caps: {error}", file=sys.stderr)
        return 1

    # Report each net and the netlist's total
    for net in argv[2:]:
        print(f"{net}_fF = {totals[net]:.3f}")
    print(f"all_fF = {sum(totals.values()) / 2:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
