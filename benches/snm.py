#!/usr/bin/env python3
"""Hold static noise margin from a butterfly"""

import bisect
import math
import os
import sys

TRUE_FILE = "curve_true.txt"
COMPLEMENT_FILE = "curve_complement.txt"
MIN_POINTS = 50


class CurveError(Exception):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_curve(path):
    """Return (inputs, outputs) from a wrdata file with one scale and two vectors."""
    if not os.path.isfile(path):
        raise CurveError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path}: empty")

    # Skip the vector-name header that wr_vecnames writes
    start = 1
    if not any(is_number(field) for field in lines[0].split()):
        lines = lines[1:]
        start = 2

    inputs, outputs = [], []
    for number, line in enumerate(lines, start=start):
        fields = line.split()
        if len(fields) != 3:
            raise CurveError(f"{path}:{number}: expected 3 columns, found {len(fields)}")
        try:
            _, vin, vout = (float(field) for field in fields)
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number: {line.strip()}")
        if not (math.isfinite(vin) and math.isfinite(vout)):
            raise CurveError(f"{path}:{number}: not finite: {line.strip()}")
        inputs.append(vin)
        outputs.append(vout)

    if len(inputs) < MIN_POINTS:
        raise CurveError(f"{path}: {len(inputs)} points, need at least {MIN_POINTS}")
    for k in range(1, len(inputs)):
        if inputs[k] <= inputs[k - 1]:
            raise CurveError(f"{path}: input does not rise at point {k}")
        # The 45 degree parametrisation needs in - out to rise along the curve
        if outputs[k] - outputs[k - 1] >= inputs[k] - inputs[k - 1]:
            raise CurveError(f"{path}: not an inverting transfer curve at point {k}")
    return inputs, outputs


def interpolate(xs, ys, x):
    k = bisect.bisect_left(xs, x)
    if k < len(xs) and xs[k] == x:
        return ys[k]
    if k == 0 or k == len(xs):
        raise ValueError("outside the curve")
    fraction = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
    return ys[k - 1] + fraction * (ys[k] - ys[k - 1])


def lobes(curve_true, curve_complement):
    """Return the sides of the largest squares in the q-low and q-high lobes, in volts.

    The butterfly is drawn with q across and qb up. The true half maps qb to q
    and the complement half maps q to qb. Along a line qb - q = c, the square
    whose diagonal joins the two curves has a side equal to their horizontal
    separation, so each lobe's figure is the largest separation on its side of
    the crossing. A lobe that does not exist comes out negative.
    """
    # Index both curves by c = qb - q
    qb_in, q_out = curve_true
    true_c = [vin - vout for vin, vout in zip(qb_in, q_out)]
    true_q = list(q_out)
    q_in, qb_out = curve_complement
    complement_c = [vout - vin for vin, vout in zip(q_in, qb_out)]
    complement_q = list(q_in)
    complement_c.reverse()
    complement_q.reverse()

    low = max(true_c[0], complement_c[0])
    high = min(true_c[-1], complement_c[-1])
    if low >= high:
        raise CurveError("the curves share no 45 degree line")

    # Separation is linear between breakpoints, so its extremes lie on them
    points = sorted({c for c in true_c + complement_c if low <= c <= high})
    separations = [interpolate(complement_c, complement_q, c) - interpolate(true_c, true_q, c)
                   for c in points]
    return max(separations), max(-s for s in separations)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm.py: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        print(f"reading butterfly in {folder}")
        curve_true = read_curve(os.path.join(folder, TRUE_FILE))
        curve_complement = read_curve(os.path.join(folder, COMPLEMENT_FILE))
        q_low, q_high = lobes(curve_true, curve_complement)
    except CurveError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print(f"lobe squares: q low {1000 * q_low:.1f} mV, q high {1000 * q_high:.1f} mV")
    print(f"hold_snm_mv = {1000 * min(q_low, q_high):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
