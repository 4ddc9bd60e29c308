"""Clock timing figure tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import clock_timing, measure
from tests import waves

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
NS = 1e-9
TIME = np.arange(0, 38, 0.005) * NS

PORTS = """port       library  setup_ns   hold_ns
key        slow      0.3905    0.4427
match      slow      0.1500    0.4648

port       library    max_ns    min_ns
hit        slow      2.2993    2.0204
k1         slow      2.4000    2.0315
k0         slow      2.3652    2.0298
sen        slow      2.3364    2.0717
wdata_q    slow      2.3444    2.0187
wen        slow      2.3295    2.0539
wsel       slow      2.1000    2.0181
"""


def step(times_levels, start=0.0):
    """A waveform of this file's time grid that ramps over 0.1 ns to each level at each time, in ns."""
    return waves.step(TIME, VDD, times_levels, start)


# Build a row run: evaluates from 5, 15 and 25 ns, rising edges at 10, 20 and 35 ns
def row_run(miss=17.5, match=17.8, first_back=12.0, second_back=22.0, replica_back=21.0, match14_held=1):
    data = {"time": TIME}
    data["clk"] = step([(0.01, 1), (5, 0), (10, 1), (15, 0), (20, 1), (25, 0), (35, 1)])
    data["match15"] = step([(0.01, 1), (miss, 0)])
    data["match14"] = step([(match, 1)] if match14_held else [(match, 1), (21, 0)])
    data["match13"] = step([])
    for name in ("xr14.xp7_pn", "xr14.ml"):
        data[name] = step([(0.01, 1), (7, 0), (first_back - 0.5, 1)])
    data["xr13.ml"] = step([(0.01, 1), (7, 0), (first_back, 1), (17, 0), (22, 1), (27, 0), (36, 1)])
    data["xrep.ml"] = step([(0.01, 1), (7, 0), (11, 1), (17, 0), (second_back, 1), (27, 0), (36, 1)])
    data["replica"] = step([(0.01, 1), (7, 0), (11, 1), (17, 0), (replica_back, 1), (27, 0), (36, 1)])
    for name in ("xr15.xp7_pn", "xr15.ml"):
        data[name] = step([(0.01, 1), (17, 0), (21, 1), (27, 0), (36, 1)])
    return data


def write_run(enable=2.4, blb0_back=8.0, bl1_back=8.5):
    data = {"time": TIME}
    data["clk"] = step([(0.01, 1), (2, 0), (7, 1)])
    data["wl_en"] = step([(enable, 1), (7.3, 0)])
    data["blb0"] = step([(0.01, 1), (2.6, 0), (blb0_back, 1)])
    data["bl1"] = step([(0.01, 1), (2.6, 0), (bl1_back, 1)])
    return data


def test_search_known_answer_miss_earlier():
    result = clock_timing.row_figures(row_run(miss=17.5, match=17.8), VDD)
    assert result["search_miss_ns"] == pytest.approx(2.5, abs=0.01)
    assert result["search_match_ns"] == pytest.approx(2.8, abs=0.01)
    assert result["search_ns"] == pytest.approx(2.8, abs=0.01)


def test_search_known_answer_match_earlier():
    result = clock_timing.row_figures(row_run(miss=17.9, match=17.0), VDD)
    assert result["search_ns"] == pytest.approx(2.9, abs=0.01)


def test_recovery_known_answer_either_edge():
    # The last node crosses 95% of vdd 0.095 ns into its ramp
    first = clock_timing.row_figures(row_run(first_back=13.0, second_back=22.0), VDD)
    assert first["recovery_ns"] == pytest.approx(13.095 - 10.05, abs=0.01)
    second = clock_timing.row_figures(row_run(first_back=12.0, second_back=23.5), VDD)
    assert second["recovery_ns"] == pytest.approx(23.595 - 20.05, abs=0.01)


def test_replica_output_counts():
    result = clock_timing.row_figures(row_run(replica_back=24.0), VDD)
    assert result["recovery_ns"] == pytest.approx(24.095 - 20.05, abs=0.01)


def test_latched_outputs_counted():
    assert clock_timing.row_figures(row_run(), VDD)["latched_wrong"] == 0
    assert clock_timing.row_figures(row_run(match14_held=0), VDD)["latched_wrong"] == 1


def test_node_never_discharged_fails():
    data = row_run()
    data["xr15.ml"] = np.full_like(TIME, VDD)
    with pytest.raises(measure.MeasureError, match="not discharged"):
        clock_timing.row_figures(data, VDD)


def test_missing_row_waveform_fails():
    data = row_run()
    del data["match14"]
    with pytest.raises(measure.MeasureError):
        clock_timing.row_figures(data, VDD)


def test_write_known_answer_either_line():
    result = clock_timing.write_figures(write_run(enable=2.4, blb0_back=8.0, bl1_back=8.5), VDD)
    assert result["wl_en_rise_ns"] == pytest.approx(0.4, abs=0.01)
    assert result["bitline_recovery_ns"] == pytest.approx(8.595 - 7.05, abs=0.01)
    swapped = clock_timing.write_figures(write_run(blb0_back=9.0, bl1_back=8.0), VDD)
    assert swapped["bitline_recovery_ns"] == pytest.approx(9.095 - 7.05, abs=0.01)


def test_write_without_enable_fails():
    data = write_run()
    data["wl_en"] = np.zeros_like(TIME)
    with pytest.raises(measure.MeasureError):
        clock_timing.write_figures(data, VDD)


# Build a macro run: clk low from 7 to 10 ns of each cycle, two rows that change in the second and third evaluates
def macro_run(rise_at=9.5, fall_at=19.2):
    data = {"time": TIME}
    data["clk"] = step([(0.01, 1), (7, 0), (10, 1), (17, 0), (20, 1), (27, 0), (30, 1)])
    data["xdut.match0"] = step([(rise_at, 1)])
    data["xdut.match1"] = step([(0.01, 1), (fall_at, 0)])
    return data


def test_macro_known_answer_either_edge():
    result = clock_timing.macro_figures(macro_run(rise_at=9.5, fall_at=19.2), VDD)
    assert result["macro_match_rise_ns"] == pytest.approx(2.5, abs=0.01)
    assert result["macro_match_fall_ns"] == pytest.approx(2.2, abs=0.01)
    assert result["macro_search_ns"] == pytest.approx(2.5, abs=0.01)
    assert result["macro_clock_low_ns"] == pytest.approx(3.0, abs=0.01)
    swapped = clock_timing.macro_figures(macro_run(rise_at=8.5, fall_at=19.8), VDD)
    assert swapped["macro_search_ns"] == pytest.approx(2.8, abs=0.01)


def test_macro_without_match_waveforms_fails():
    data = macro_run()
    del data["xdut.match0"], data["xdut.match1"]
    with pytest.raises(measure.MeasureError):
        clock_timing.macro_figures(data, VDD)


def test_macro_without_a_change_fails():
    data = macro_run()
    data["xdut.match1"] = np.full_like(TIME, VDD)
    with pytest.raises(measure.MeasureError):
        clock_timing.macro_figures(data, VDD)


ROW = {"search_ns": 2.5, "recovery_ns": 3.0}
WRITE = {"wl_en_rise_ns": 0.5, "bitline_recovery_ns": 1.9}


def ports(tmp_path, text=PORTS):
    path = tmp_path / "ports_slow.rpt"
    path.write_text(text)
    return clock_timing.port_table(path)


def test_phases_known_answer(tmp_path):
    inputs, outputs = ports(tmp_path)
    result = clock_timing.phases(ROW, WRITE, {"write_ns": 0.8}, {"fall_ns": 0.3}, inputs, outputs)
    assert result["search_low_ns"] == pytest.approx(2.65)
    assert result["write_low_ns"] == pytest.approx(1.6)
    assert result["controller_high_ns"] == pytest.approx(2.4)
    assert result["low_ns"] == pytest.approx(2.65)
    assert result["high_ns"] == pytest.approx(3.0)
    assert result["cycle_ns"] == pytest.approx(5.65)
    assert result["cycle_half_duty_ns"] == pytest.approx(6.0)
    assert result["clock_mhz"] == pytest.approx(1e3 / 6.0)
    assert result["low_margin_pct"] == pytest.approx(47.0)
    assert result["high_margin_pct"] == pytest.approx(40.0)


def test_phases_pick_the_write_and_the_controller(tmp_path):
    inputs, outputs = ports(tmp_path)
    result = clock_timing.phases({"search_ns": 1.0, "recovery_ns": 1.0}, {"wl_en_rise_ns": 0.5, "bitline_recovery_ns": 1.9},
                                 {"write_ns": 1.2}, {"fall_ns": 0.4}, inputs, outputs)
    assert result["low_ns"] == pytest.approx(2.1)
    assert result["high_ns"] == pytest.approx(2.4)
    assert result["cycle_half_duty_ns"] == pytest.approx(4.8)


def test_phases_take_the_later_search(tmp_path):
    inputs, outputs = ports(tmp_path)
    later = clock_timing.phases(ROW, WRITE, {"write_ns": 0.8}, {"fall_ns": 0.3}, inputs, outputs, {"macro_search_ns": 2.7})
    assert later["macro_search_low_ns"] == pytest.approx(2.85)
    assert later["search_low_ns"] == pytest.approx(2.85)
    earlier = clock_timing.phases(ROW, WRITE, {"write_ns": 0.8}, {"fall_ns": 0.3}, inputs, outputs, {"macro_search_ns": 2.2})
    assert earlier["search_low_ns"] == pytest.approx(2.65)


@pytest.mark.parametrize("text", [
    PORTS.replace("0.1500", "fast"),
    PORTS.replace("match      slow      0.1500    0.4648\n", ""),
    PORTS.replace("wsel ", "wsel_q "),
    PORTS.replace("setup_ns", "slack_ns"),
    "",
])
def test_garbled_port_table_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        ports(tmp_path, text)


def write_corner(runs, corner, figures):
    for bench, values in figures.items():
        folder = runs / corner / bench / "spec" / bench / corner
        folder.mkdir(parents=True)
        lines = ["Circuit: noise", *(f"{name} = {value}" for name, value in values.items())]
        (folder / ("post.log" if bench.startswith("clock_timing") else "run.log")).write_text("\n".join(lines) + "\n")


FIGURES = {"clock_timing_row": ROW, "clock_timing_write": WRITE,
           "wr_driver_alone": {"write_ns": 0.8}, "wl_driver_alone": {"delay_ns": 0.5, "fall_ns": 0.3}}


def test_table_reads_runs_and_ports(tmp_path):
    write_corner(tmp_path / "runs", "ss_n40C_1v62", FIGURES)
    (tmp_path / "ports").mkdir()
    (tmp_path / "ports" / "ports_slow.rpt").write_text(PORTS)
    text = clock_timing.table(tmp_path / "runs", tmp_path / "ports", ["ss_n40C_1v62"])
    assert "cycle_half_duty_ns" in text and "6.000" in text
    assert "less than" not in text


def test_table_reports_a_missed_margin(tmp_path):
    write_corner(tmp_path / "runs", "ss_n40C_1v62", FIGURES | {"clock_timing_row": {"search_ns": 2.5, "recovery_ns": 3.6}})
    (tmp_path / "ports").mkdir()
    (tmp_path / "ports" / "ports_slow.rpt").write_text(PORTS)
    text = clock_timing.table(tmp_path / "runs", tmp_path / "ports", ["ss_n40C_1v62"])
    assert "clock high phase keeps 28.0%" in text


def test_table_missing_figure_fails(tmp_path):
    write_corner(tmp_path / "runs", "ss_n40C_1v62", FIGURES | {"wl_driver_alone": {"delay_ns": 0.5}})
    (tmp_path / "ports").mkdir()
    (tmp_path / "ports" / "ports_slow.rpt").write_text(PORTS)
    with pytest.raises(measure.MeasureError, match="fall_ns"):
        clock_timing.table(tmp_path / "runs", tmp_path / "ports", ["ss_n40C_1v62"])


def run_script(*arguments, folder=None, vdd=VDD):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_VDD", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, "benches/clock_timing.py", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_without_data_fails(tmp_path):
    assert run_script("row", folder=tmp_path).returncode != 0
    assert run_script("write", folder=tmp_path).returncode != 0


def test_post_without_supply_fails(tmp_path):
    data = write_run()
    header = " ".join("time" if name == "time" else f"v({name})" for name in data)
    rows = np.column_stack(list(data.values()))
    (tmp_path / "clock_timing_write.data").write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    passed = run_script("write", folder=tmp_path)
    assert passed.returncode == 0 and "wl_en_rise_ns = 0.4" in passed.stdout
    assert run_script("write", folder=tmp_path, vdd=None).returncode != 0


def test_table_without_runs_fails(tmp_path):
    assert run_script("table", "--runs", str(tmp_path / "none"), "--ports", str(tmp_path)).returncode != 0


def test_table_with_a_garbled_macro_entry_fails(tmp_path):
    write_corner(tmp_path / "runs", "ss_n40C_1v62", FIGURES)
    (tmp_path / "ports").mkdir()
    (tmp_path / "ports" / "ports_slow.rpt").write_text(PORTS)
    arguments = ["table", "--runs", str(tmp_path / "runs"), "--ports", str(tmp_path / "ports"), "--corner", "ss_n40C_1v62"]
    assert run_script(*arguments).returncode == 0
    assert run_script(*arguments, "--macro", "ss_n40C_1v62").returncode != 0
    assert run_script(*arguments, "--macro", f"ss_n40C_1v62={tmp_path}").returncode != 0
