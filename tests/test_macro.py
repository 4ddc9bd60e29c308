"""Whole-macro figure tests"""

import numpy as np
import pytest

from benches import macro, measure

VDD = 1.8
PERIOD = 10e-9


def plan(cycles):
    return {"period_ns": 10.0, "cycles": [dict(entry, cycle=index) for index, entry in enumerate(cycles)]}


# Build hit, addr and match waveforms that hold each slot's value over its whole cycle
def waves(slots, length, matches=None):
    time = np.arange(0, (length + 4) * PERIOD, 0.5e-9)
    data = {"time": time, "hit": np.zeros_like(time)}
    data |= {f"addr{bit}": np.zeros_like(time) for bit in range(4)}
    for row in range(16):
        data[f"xdut.match{row}"] = np.zeros_like(time)
    for cycle, (hit, addr) in slots.items():
        inside = (time >= (cycle + 3) * PERIOD) & (time < (cycle + 4) * PERIOD)
        data["hit"][inside] = hit * VDD
        for bit in range(4):
            data[f"addr{bit}"][inside] = (addr >> bit & 1) * VDD
    for cycle, row in (matches or {}).items():
        inside = (time >= (cycle + 1.5) * PERIOD) & (time < (cycle + 2.5) * PERIOD)
        data[f"xdut.match{row}"][inside] = VDD
    return data


SEARCHES = [
    {"kind": "write", "word": 5, "address": 3, "hit": 0, "addr": 0},
    {"kind": "search", "word": 5, "address": 0, "hit": 1, "addr": 3},
    {"kind": "search", "word": 7, "address": 0, "hit": 0, "addr": 0, "unwritten_row": 9},
    {"kind": "search", "word": 5, "address": 0, "hit": 1, "addr": 3},
]


def test_all_right():
    data = waves({1: (1, 3), 3: (1, 3)}, 4)
    assert macro.function(data, plan(SEARCHES), VDD) == {"false_hits": 0, "misses": 0, "errors": 0, "searches": 3}


def test_wrong_address_is_a_false_hit_and_a_dropped_hit_a_miss():
    data = waves({1: (1, 2), 3: (0, 0)}, 4)
    assert macro.function(data, plan(SEARCHES), VDD) == {"false_hits": 1, "misses": 1, "errors": 2, "searches": 3}


def test_hit_in_a_write_slot_is_a_false_hit():
    data = waves({0: (1, 3), 1: (1, 3), 3: (1, 3)}, 4)
    assert macro.function(data, plan(SEARCHES), VDD)["false_hits"] == 1


def test_unknown_level_is_an_error():
    data = waves({1: (1, 3), 3: (1, 3)}, 4)
    data["addr1"][:] = VDD / 2
    assert macro.function(data, plan(SEARCHES), VDD)["errors"] == 4


def test_slots_past_the_run_are_not_checked():
    data = waves({1: (1, 3)}, 2)
    data = {name: values[data["time"] < 5.4 * PERIOD] for name, values in data.items()}
    assert macro.function(data, plan(SEARCHES), VDD)["searches"] == 1


def test_raw_match_of_an_unwritten_row():
    seen = macro.raw_matches(waves({}, 4, {2: 9}), plan(SEARCHES), VDD)
    assert seen == {"unwritten_searches": 1, "unwritten_raw_matches": 1}
    missed = macro.raw_matches(waves({}, 4, {2: 8}), plan(SEARCHES), VDD)
    assert missed["unwritten_raw_matches"] == 0


def test_energy_of_known_currents():
    cycles = [{"kind": "write", "word": 1, "address": 0, "hit": 0, "addr": 0}] + [
        {"kind": "search", "word": 1, "address": 0, "hit": 1, "addr": 0}] * 4
    time = np.arange(0, 80e-9, 0.1e-9)
    data = {"time": time}
    currents = {"row": 100e-6, "sl": 50e-6, "wr": 0.0, "wl": 0.0, "clk": 25e-6}
    for name, amps in currents.items():
        data[f"q_{name}"] = amps * time
    values = macro.energy(data, plan(cycles), VDD)
    assert values["power_mw"] == pytest.approx(175e-6 * VDD * 1e3)
    assert values["energy_row_pj"] == pytest.approx(100e-6 * PERIOD * VDD * 1e12)
    assert values["energy_pj"] == pytest.approx(175e-6 * PERIOD * VDD * 1e12)


def test_energy_needs_one_window():
    cycles = SEARCHES + [{"kind": "write", "word": 1, "address": 0, "hit": 0, "addr": 0}, SEARCHES[1]]
    time = np.arange(0, 90e-9, 0.1e-9)
    data = {"time": time} | {f"q_{name}": time for name in macro.SUPPLIES}
    with pytest.raises(measure.MeasureError):
        macro.energy(data, plan(cycles), VDD)


def test_missing_charge_fails():
    cycles = [SEARCHES[1]] * 2
    time = np.arange(0, 50e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        macro.energy({"time": time, "q_row": time}, plan(cycles), VDD)


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        macro.main(["macro_write_search", "--folder", str(tmp_path)])
    assert stop.value.code == 1


def test_command_fails_on_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / "macro_write_search.data").write_text(" time v(hit)\n0 x\n")
    with pytest.raises(SystemExit) as stop:
        macro.main(["macro_write_search", "--folder", str(tmp_path)])
    assert stop.value.code == 1
