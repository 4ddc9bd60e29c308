"""Hold SNM post script"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "snm.py"
VDD = 1.8
STEP = 0.0005


def inverter(a, b):
    """Piecewise-linear inverter: VDD up to a, zero from b, a straight line between."""
    def transfer(vin):
        if vin <= a:
            return VDD
        if vin >= b:
            return 0.0
        return VDD * (b - vin) / (b - a)
    return transfer


def write_curve(path, transfer, input_name, output_name):
    count = round(VDD / STEP)
    lines = [f"v-sweep {input_name} {output_name}"]
    for k in range(count + 1):
        vin = k * STEP
        lines.append(f" {vin:.10e}  {vin:.10e}  {transfer(vin):.10e}")
    path.write_text("\n".join(lines) + "\n")


def write_butterfly(folder, true_transfer, complement_transfer):
    write_curve(folder / "curve_true.txt", true_transfer, "v(in_true)", "v(q)")
    write_curve(folder / "curve_complement.txt", complement_transfer, "v(in_complement)", "v(qb)")


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True, check=False)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def lobe_figures(result):
    match = re.search(r"q low (\S+) mV, q high (\S+) mV", result.stdout)
    assert match, result.stdout
    return float(match.group(1)), float(match.group(2))


def step(trip):
    return inverter(trip - STEP, trip + STEP)


def test_symmetric_ramp(tmp_path):
    # a = 0.6, b = 1.0: the best diagonal starts at (0, 1.0) on the true curve
    # and ends on the ramp of the complement at q = 0.6 + 0.4 * 0.2 / 2.2
    write_butterfly(tmp_path, inverter(0.6, 1.0), inverter(0.6, 1.0))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["hold_snm_mv"] == pytest.approx(7000 / 11, abs=0.5)


def test_ideal_steps_give_half_supply(tmp_path):
    write_butterfly(tmp_path, step(VDD / 2), step(VDD / 2))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["hold_snm_mv"] == pytest.approx(900, abs=1.5)


@pytest.mark.parametrize("true_trip, complement_trip, q_low, q_high", [
    (0.6, 0.9, 900, 600),
    (0.9, 0.6, 600, 900),
])
def test_smaller_lobe_in_either_position(tmp_path, true_trip, complement_trip, q_low, q_high):
    write_butterfly(tmp_path, step(true_trip), step(complement_trip))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["hold_snm_mv"] == pytest.approx(600, abs=1.5)
    assert lobe_figures(result) == pytest.approx((q_low, q_high), abs=1.5)


def test_lobes_function_orders(tmp_path):
    sys.path.insert(0, str(SCRIPT.parent))
    import snm
    write_butterfly(tmp_path, inverter(0.4, 0.8), inverter(0.7, 1.1))
    curve_true = snm.read_curve(tmp_path / "curve_true.txt")
    curve_complement = snm.read_curve(tmp_path / "curve_complement.txt")
    q_low, q_high = snm.lobes(curve_true, curve_complement)
    swapped_low, swapped_high = snm.lobes(curve_complement, curve_true)
    assert q_low != pytest.approx(q_high, abs=0.01)
    assert (swapped_low, swapped_high) == pytest.approx((q_high, q_low), abs=1e-9)


def test_missing_file_fails(tmp_path):
    write_curve(tmp_path / "curve_true.txt", step(0.9), "v(in_true)", "v(q)")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "curve_complement.txt" in result.stderr
    assert "hold_snm_mv" not in result.stdout


@pytest.mark.parametrize("damage", ["word", "short_row", "empty", "buffer", "few_points", "first_row"])
def test_garbled_file_fails(tmp_path, damage):
    write_butterfly(tmp_path, step(0.9), step(0.9))
    path = tmp_path / "curve_complement.txt"
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[40] = " 2.0e-02  2.0e-02  nan?"
    elif damage == "short_row":
        lines[40] = " 2.0e-02  2.0e-02"
    elif damage == "empty":
        lines = []
    elif damage == "buffer":
        lines = [lines[0]] + [f" {k * STEP:e}  {k * STEP:e}  {2 * k * STEP:e}" for k in range(200)]
    elif damage == "few_points":
        lines = lines[:10]
    elif damage == "first_row":
        lines = [" 0.0e+00  0.0e+00  x1.8"] + lines[2:]
    path.write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm.py:" in result.stderr
    assert "hold_snm_mv" not in result.stdout


def test_no_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            check=False, env=environment, cwd=tmp_path)
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout
