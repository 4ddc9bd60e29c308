"""Corner crossings table"""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
sys.path.insert(0, str(SCRIPT.parent))

import crossing_wire  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(folder, name, rows):
    """One run folder; rows are (row, about, limit, value or None, unit, where, status)."""
    spec = folder / name / "spec"
    spec.mkdir(parents=True)
    values = ["row,where,value,unit,netlist"]
    table = [HEADER.rstrip("\n")]
    for row, about, limit, value, unit, where, status in rows:
        if value is None:
            table.append(f"| {about} | {limit} |  | {unit} |  |  |  | {status} |")
            continue
        values.append(f"{row},{where},{value},{unit},configured")
        table.append(f"| {about} | {limit} | {value:.5g} | {unit} | {where} | {value:.5g} | {value:.5g} | {status} |")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    (spec / "table.md").write_text("\n".join(table) + "\n")
    return spec


def run_script(folder, output, *extra):
    command = [sys.executable, str(SCRIPT), str(folder), "--commit", "abc1234", "--output", str(output), *extra]
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True, check=False)


def table_rows(text):
    """The results list-table as lists of six cells."""
    body = text.split("Results", 1)[1]
    cells = [line.strip()[2:].strip() for line in body.splitlines() if line.strip().startswith(("* -", "- ")) or line.strip() == "-"]
    cells = [cell.lstrip("- ").strip() for cell in cells]
    return [cells[index:index + 6] for index in range(0, len(cells), 6)][1:]


def test_known_rows_in_bench_order(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, "row_search.sf_cold", [
        ("search_delay", "Search delay", "at most 3.5", 1.25, "ns", "sf_085C_1v98 temp=-40", "met on the schematic"),
        ("crossing_matchline_difference", "Difference", "at least 300", 250.0, "mV", "sf_085C_1v98 temp=-40", "missed")])
    write_run(runs, "cell_hold.slow_cold_high", [
        ("crossing_hold_snm", "Hold margin", "at least 250", 835.0, "mV", "ss_n40C_1v62 vdd=1.98", "met")])
    output = tmp_path / "crossings.rst"
    result = run_script(runs, output, "--note", "row_search=Made before the replica latch.")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    rows = table_rows(text)
    assert rows[0] == ["cell_hold", "ss_n40C_1v62 vdd=1.98", "crossing_hold_snm", "835 mV", "at least 250", "met"]
    assert rows[1][2:] == ["search_delay", "1.25 ns", "at most 3.5", "met on the schematic"]
    assert rows[2][2:] == ["crossing_matchline_difference", "250 mV", "at least 300", "missed"]
    assert "row_search: Made before the replica latch." in text
    assert "The runs were made on " in text and " at commit abc1234, on the netlists" in text
    assert "3 rows in 2 runs, 1 not met." in text


def test_modified_tree_is_named_with_its_commit_and_date(tmp_path):
    runs = tmp_path / "runs"
    hold_run(runs)
    output = tmp_path / "crossings.rst"
    result = run_script(runs, output, "--modified", "--date", "2026-12-25")
    assert result.returncode == 0, result.stderr
    assert "The runs were made on 2026-12-25 on the working tree based on commit abc1234, on the netlists" in output.read_text()


def test_stretch_row_without_limit_is_not_counted_as_missed(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, "row_search.ff_low", [
        ("pair_node_lift", "Pair lift", "no limit", 59.3, "mV", "ff_085C_1v98 vdd=1.62", "measured on the schematic (stretch)"),
        ("pair_node_droop", "Pair droop", "at most 100", 120.0, "mV", "ff_085C_1v98 vdd=1.62", "missed on the schematic")])
    output = tmp_path / "crossings.rst"
    result = run_script(runs, output)
    assert result.returncode == 0, result.stderr
    assert "2 rows in 1 runs, 1 not met." in output.read_text()


def test_run_without_figure_is_recorded_and_fails(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs, "row_search.fs_cold", [
        ("search_delay", "Search delay", "at most 3.5", None, "ns", "", "not measured")])
    output = tmp_path / "crossings.rst"
    result = run_script(runs, output)
    assert result.returncode == 1
    assert "no figure from row_search.fs_cold" in result.stderr
    rows = table_rows(output.read_text())
    assert rows[0][3:] == ["none", "at most 3.5", "not measured"]


def test_value_that_disagrees_with_table_fails(tmp_path):
    runs = tmp_path / "runs"
    spec = write_run(runs, "cell_write.fs_cold", [
        ("write_min_wordline_pulse", "Pulse", "at most 2.5", 0.34, "ns", "fs_085C_1v62 temp=-40", "met")])
    values = spec / "values.csv"
    values.write_text(values.read_text().replace("0.34", "0.68"))
    result = run_script(runs, tmp_path / "crossings.rst")
    assert result.returncode == 1
    assert "0.68" in result.stderr


def hold_run(runs):
    """One cold fs hold run whose margin is met, for the failure cases to damage."""
    return write_run(runs, "cell_hold.fs_cold", [
        ("crossing_hold_snm", "Hold margin", "at least 250", 700.0, "mV", "fs_085C_1v62 temp=-40", "met")])


def test_missing_values_fails(tmp_path):
    runs = tmp_path / "runs"
    spec = hold_run(runs)
    (spec / "values.csv").unlink()
    result = run_script(runs, tmp_path / "crossings.rst")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_garbled_values_fail(tmp_path):
    runs = tmp_path / "runs"
    spec = hold_run(runs)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ncrossing_hold_snm,fs_085C_1v62,seven hundred,mV,configured\n")
    result = run_script(runs, tmp_path / "crossings.rst")
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_empty_folder_and_unknown_bench_fail(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    assert run_script(runs, tmp_path / "crossings.rst").returncode == 1
    write_run(runs, "nokit_bench.fs_cold", [
        ("crossing_hold_snm", "Hold margin", "at least 250", 700.0, "mV", "fs_085C_1v62 temp=-40", "met")])
    result = run_script(runs, tmp_path / "crossings.rst")
    assert result.returncode == 1
    assert "is not one of" in result.stderr


# Wire factors of the passive crossings
EXTRACTED = """* blk, extracted by Magic
.subckt blk a b vdd vss
X0 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 a b 4.435e-16
Cw1 b vss 2f
.ends blk
"""


def test_every_capacitor_is_scaled_and_nothing_else():
    print("0.8664 times 0.4435 fF and 2 fF")
    text = crossing_wire.scaled(EXTRACTED, 0.8664, "* scaled")
    lines = text.split("\n")
    assert lines[0] == "* scaled"
    assert "Cw0 a b 3.8425e-16" in lines
    assert "Cw1 b vss 1.7328e-15" in lines
    assert "X0 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in lines


def test_unit_factor_keeps_the_extraction_as_it_is():
    assert crossing_wire.scaled(EXTRACTED, 1.0, "* copy") == "* copy\n" + EXTRACTED


def test_garbled_capacitor_fails():
    with pytest.raises(crossing_wire.WireError, match="not a capacitance"):
        crossing_wire.scaled(EXTRACTED.replace("2f", "2x"), 1.2, "* scaled")
    with pytest.raises(crossing_wire.WireError, match="too few fields"):
        crossing_wire.scaled(EXTRACTED.replace("Cw1 b vss 2f", "Cw1 b vss"), 1.2, "* scaled")


def test_total_counts_each_capacitor_once():
    assert crossing_wire.total(EXTRACTED.split("\n"), "blk") == pytest.approx(2.4435)
    with pytest.raises(crossing_wire.WireError):
        crossing_wire.total(["* no capacitor"], "empty")


def test_ratio_is_the_corner_over_the_nominal_in_both_orders():
    assert crossing_wire.ratio(167.1, 144.8, "ml_row") == pytest.approx(0.8665, abs=1e-4)
    assert crossing_wire.ratio(144.8, 167.1, "ml_row") == pytest.approx(1.1540, abs=1e-4)
    with pytest.raises(crossing_wire.WireError):
        crossing_wire.ratio(0.0, 144.8, "ml_row")


def test_styles_follow_the_corner_capacitance():
    assert crossing_wire.style({"name": "slow", "cap": "low"}) == "ngspice(lrlc)"
    assert crossing_wire.style({"name": "fast", "cap": "high"}) == "ngspice(hrhc)"
    assert crossing_wire.style({"name": "typical"}) is None
    with pytest.raises(crossing_wire.WireError, match="not low, high or typ"):
        crossing_wire.style({"name": "odd", "cap": "lowest"})


def test_passive_corners_are_the_configuration_s_own():
    own, inherited = crossing_wire.read_config(SCRIPT.parent / "crossings.toml")
    print("own corners", [corner["name"] for corner in own])
    assert sorted(corner["name"] for corner in own) == ["ff_085C_1v98_rc_high", "ss_n40C_1v62_rc_low"]
    assert "tt_027C_1v80" in [corner["name"] for corner in inherited]


FACTORS = """corner,cell,style,factor
ss_n40C_1v62_rc_low,ml_row,ngspice(lrlc),0.8664
ff_085C_1v98_rc_high,ml_row,ngspice(hrhc),1.2315
ss_n40C_1v62,ml_row,ngspice(),1.0000
"""


def test_factors_are_tabled_by_block_and_corner(tmp_path):
    runs = tmp_path / "runs"
    hold_run(runs)
    factors = tmp_path / "factors.csv"
    factors.write_text(FACTORS)
    output = tmp_path / "crossings.rst"
    result = run_script(runs, output, "--wire", str(factors))
    assert result.returncode == 0, result.stderr
    text = output.read_text().split("Wire capacitance of the passive crossings\n---", 1)[1]
    assert ("     - ss_n40C_1v62_rc_low, ngspice(lrlc)\n     - ff_085C_1v98_rc_high, ngspice(hrhc)\n"
            "   * - ml_row\n     - 0.866\n     - 1.232") in text
    assert "     - ss_n40C_1v62\n" not in text


@pytest.mark.parametrize("old, new", [("1.2315", "1.2x15"), ("0.8664", "-0.8664"), ("corner,cell", "corner;cell"),
                                      (",ngspice(lrlc),0.8664", ",0.8664"), ("0.8664", "0"), ("1.2315", "inf")])
def test_garbled_factors_fail(tmp_path, old, new):
    runs = tmp_path / "runs"
    hold_run(runs)
    factors = tmp_path / "factors.csv"
    factors.write_text(FACTORS.replace(old, new))
    result = run_script(runs, tmp_path / "crossings.rst", "--wire", str(factors))
    assert result.returncode == 1


def test_factors_with_no_scaled_corner_fail(tmp_path):
    runs = tmp_path / "runs"
    hold_run(runs)
    factors = tmp_path / "factors.csv"
    factors.write_text(FACTORS.replace("0.8664", "1").replace("1.2315", "1"))
    result = run_script(runs, tmp_path / "crossings.rst", "--wire", str(factors))
    assert result.returncode == 1
    assert "no corner was scaled" in result.stderr


def test_missing_factors_fail(tmp_path):
    runs = tmp_path / "runs"
    hold_run(runs)
    result = run_script(runs, tmp_path / "crossings.rst", "--wire", str(tmp_path / "factors.csv"))
    assert result.returncode == 1
    assert "no such file" in result.stderr
