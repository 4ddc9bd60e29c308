"""Core write and search figure tests"""

import json

import numpy as np
import pytest

from benches import core_write_search, measure, stimulus
from tests import waves

VDD = 1.8
NS = 1e-9
PLAN = json.loads((stimulus.CASES / "core_write_search.json").read_text())
TIME = np.arange(0, PLAN["stop_ns"] + 0.01, 0.01) * NS
ROW = stimulus.CORE_ROW
WORD = PLAN["cycles"][0]["word"]


def step(times_levels, start=0.0):
    """A waveform of this file's time grid that ramps over 0.1 ns to each level at each time, in ns."""
    return waves.step(TIME, VDD, times_levels, start)


# Build a clean run: the clock falls at 5, 15, ... ns, each match output settles 1.5 ns after the
# falling edge of each search, and the written row flips 1 ns into the write
def clean_run(delay=1.5, storage="xcore.xr{row}_xp{pair}_q{complement}{cell}"):
    cycles = len(PLAN["cycles"])
    data = {"time": TIME}
    data["clk"] = step([(moment, level) for cycle in range(cycles) for moment, level in ((cycle * 10 + 5, 0), (cycle * 10 + 10, 1))], 1)
    for line in core_write_search.IDLE_LINES:
        data[f"xcore.{line}"] = np.zeros_like(TIME)
    for row in range(stimulus.WORDS):
        changes = [(entry["cycle"] * 10 + 5 + delay, entry["match"] >> row & 1) for entry in PLAN["cycles"] if entry["kind"] == "search"]
        data[f"match{row}"] = step(changes)
    for bit in range(stimulus.BITS):
        value = WORD >> bit & 1
        for complement in (0, 1):
            name = storage.format(row=ROW, pair=bit // 2, complement="b" if complement else "", cell=bit % 2)
            data[name] = step([(6, value ^ complement)], 1 - (value ^ complement))
    return data


def figures(data):
    return core_write_search.figures(data, PLAN, VDD)


def test_plan_reads_two_searches_and_stops_after_the_last():
    reads = [core_write_search.read_time(PLAN, entry["cycle"]) for entry in core_write_search.searches(PLAN)]
    assert reads == pytest.approx([29.8 * NS, 39.8 * NS])
    assert PLAN["stop_ns"] == pytest.approx(40.3)


def test_clean_run():
    found = figures(clean_run())
    assert found == {"core_errors": 0, "core_reads": 32, "initial_bits_wrong": 0, "written_bits_wrong": 0, "idle_errors": 0,
                     "miss_delay_ns": pytest.approx(1.5, abs=0.01)}


def test_delay_follows_the_output():
    assert figures(clean_run(delay=3.0))["miss_delay_ns"] == pytest.approx(3.0, abs=0.01)


def test_extracted_row_names_give_the_same_figures():
    assert figures(clean_run(storage="xcore.xr{row}.xp{pair}_q{complement}{cell}")) == figures(clean_run())


@pytest.mark.parametrize("row, level, errors", [(3, 1, 2), (3, 0, 0), (ROW, 0, 1), (ROW, 1, 1),
                                               (stimulus.CORE_MASKED_ROW, 0, 1), (stimulus.CORE_MASKED_ROW, 1, 1)])
def test_stuck_output_counts_each_wrong_search(row, level, errors):
    data = clean_run()
    data[f"match{row}"] = np.full_like(TIME, level * VDD)
    assert core_write_search.match_errors(data, PLAN, VDD) == {"core_errors": errors, "core_reads": 32}


def test_output_held_from_the_search_before_is_an_error():
    data = clean_run()
    data[f"match{ROW}"] = step([(25 + 1.5, 1), (40.1, 0)])
    with pytest.raises(measure.MeasureError, match=f"match{ROW}"):
        figures(data)
    assert core_write_search.match_errors(data, PLAN, VDD)["core_errors"] == 1


def test_output_just_past_half_supply_reads_on_that_side():
    data = clean_run()
    data["match3"] = np.full_like(TIME, 0.51 * VDD)
    assert core_write_search.match_errors(data, PLAN, VDD)["core_errors"] == 2
    data["match3"] = np.full_like(TIME, 0.49 * VDD)
    assert core_write_search.match_errors(data, PLAN, VDD)["core_errors"] == 0


def test_unwritten_row_counts_every_node():
    data = clean_run()
    for name in data:
        if name.startswith(f"xcore.xr{ROW}_"):
            data[name] = VDD - data[name]
    assert figures(data)["written_bits_wrong"] == 2 * stimulus.BITS


def test_row_that_missed_its_ic_counts_before_the_write():
    data = clean_run()
    for name in data:
        if name.startswith(f"xcore.xr{ROW}_"):
            data[name] = step([(6, data[name][-1] / VDD)])
    found = figures(data)
    assert found["initial_bits_wrong"] == stimulus.BITS
    assert found["written_bits_wrong"] == 0


def test_row_written_before_its_write_counts():
    data = clean_run()
    for name in data:
        if name.startswith(f"xcore.xr{ROW}_"):
            data[name] = np.full_like(TIME, data[name][-1])
    assert figures(data)["initial_bits_wrong"] == 2 * stimulus.BITS


def test_bit_lost_in_the_searches_counts():
    data = clean_run()
    data[f"xcore.xr{ROW}_xp7_q1"] = step([(6, 1), (35.5, 0)])
    data[f"xcore.xr{ROW}_xp7_qb1"] = step([(6, 0), (35.5, 1)], 1)
    assert WORD >> 15 & 1
    assert figures(data)["written_bits_wrong"] == 2


def test_bit_written_late_counts():
    data = clean_run()
    data[f"xcore.xr{ROW}_xp0_q0"] = np.full_like(TIME, (1 - (WORD & 1)) * VDD)
    assert figures(data)["written_bits_wrong"] == 1


def test_phase_line_in_the_idle_cycle_counts():
    data = clean_run()
    data["xcore.eval"] = step([(15.3, 1), (19.9, 0)])
    data["xcore.wl_en"] = step([(10.5, 1), (15.5, 0)])
    assert figures(data)["idle_errors"] == 2


def test_phase_lines_in_other_cycles_do_not_count():
    data = clean_run()
    data["xcore.eval"] = step([(5.3, 1), (10.2, 0), (25.3, 1), (30.2, 0)])
    data["xcore.wl_en"] = step([(5.3, 1), (10.4, 0)])
    assert figures(data)["idle_errors"] == 0


def test_clock_that_does_not_fall_in_the_miss_fails():
    data = clean_run()
    data["clk"] = step([(5, 0), (10, 1), (15, 0), (20, 1), (25, 0), (30, 1), (45, 0), (50, 1)], 1)
    with pytest.raises(measure.MeasureError):
        figures(data)


def test_missing_storage_node_fails():
    data = clean_run()
    del data[f"xcore.xr{ROW}_xp3_qb0"]
    with pytest.raises(measure.MeasureError, match="31 of the 32"):
        figures(data)


@pytest.mark.parametrize("name", ["match0", "clk", "xcore.lat"])
def test_missing_waveform_fails(name):
    data = clean_run()
    del data[name]
    with pytest.raises(measure.MeasureError, match=name):
        figures(data)


def test_short_run_fails():
    data = {name: values[TIME < 35 * NS] for name, values in clean_run().items()}
    with pytest.raises(measure.MeasureError, match="outside the run"):
        figures(data)


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        core_write_search.main()
    assert stop.value.code == 1


def test_command_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "core_write_search.data").write_text("time v(clk)\n0 1.8\n1e-9 nonsense\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        core_write_search.main()
    assert stop.value.code == 1


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    data = clean_run()
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(tmp_path / "core_write_search.data", table, header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    core_write_search.main()
    printed = capsys.readouterr().out
    print(printed)
    assert "core_errors = 0\n" in printed and "written_bits_wrong = 0\n" in printed
    assert "miss_delay_ns = 1.5" in printed
