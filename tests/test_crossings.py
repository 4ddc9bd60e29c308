"""Corner crossings table"""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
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
    assert "abc1234" in text
    assert "3 rows in 2 runs, 1 not met." in text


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
