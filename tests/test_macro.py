"""Whole-macro figure tests"""

import numpy as np
import pytest

from benches import macro, measure

VDD = 1.8
PERIOD = 10e-9


def plan(cycles):
    return {"period_ns": 10.0, "cycles": [dict(entry, cycle=index) for index, entry in enumerate(cycles)]}


def entry(kind, word=0, hit=0, addr=0, match_out=0, mask=0, **extra):
    return {"kind": kind, "word": word, "mask": mask, "address": 0, "hit": hit, "addr": addr, "match_out": match_out} | extra


# Build output waveforms that hold each slot's value over its whole cycle
def waves(slots, length, matches=None):
    time = np.arange(0, (length + 4) * PERIOD, 0.5e-9)
    data = {"time": time, "hit": np.zeros_like(time)}
    data |= {f"addr{bit}": np.zeros_like(time) for bit in range(4)}
    for row in range(16):
        data[f"match_out{row}"] = np.zeros_like(time)
        data[f"xdut.match{row}"] = np.zeros_like(time)
    for cycle, (hit, addr, vector) in slots.items():
        inside = (time >= (cycle + 3) * PERIOD) & (time < (cycle + 4) * PERIOD)
        data["hit"][inside] = hit * VDD
        for bit in range(4):
            data[f"addr{bit}"][inside] = (addr >> bit & 1) * VDD
        for row in range(16):
            data[f"match_out{row}"][inside] = (vector >> row & 1) * VDD
    for cycle, row in (matches or {}).items():
        inside = (time >= (cycle + 1.5) * PERIOD) & (time < (cycle + 2.5) * PERIOD)
        data[f"xdut.match{row}"][inside] = VDD
    return data


SEARCHES = [
    entry("write", 5),
    entry("search", 5, 1, 3, 0x0008),
    entry("search", 7, unwritten_row=9),
    entry("search", 5, 1, 3, 0x0408, mask=0x0100),
]
RIGHT = {1: (1, 3, 0x0008), 3: (1, 3, 0x0408)}


def count(slots, cycles=SEARCHES, length=4):
    return macro.function(waves(slots, length), plan(cycles), VDD)


def test_all_right():
    assert count(RIGHT) == {"false_hits": 0, "misses": 0, "errors": 0, "searches": 3}


def test_wrong_address_is_a_false_hit_and_a_dropped_hit_a_miss():
    found = count({1: (1, 2, 0x0008), 3: (0, 0, 0x0408)})
    assert found == {"false_hits": 1, "misses": 1, "errors": 2, "searches": 3}


def test_hit_in_a_write_slot_is_a_false_hit():
    assert count(RIGHT | {0: (1, 3, 0)})["false_hits"] == 1


def test_extra_match_out_bit_is_a_false_hit():
    found = count(RIGHT | {1: (1, 3, 0x0009)})
    assert (found["false_hits"], found["misses"], found["errors"]) == (1, 0, 1)


def test_lost_match_out_bit_is_a_miss():
    found = count(RIGHT | {3: (1, 3, 0x0008)})
    assert (found["false_hits"], found["misses"], found["errors"]) == (0, 1, 1)


def test_match_out_in_an_idle_slot_is_a_false_hit():
    cycles = SEARCHES + [entry("idle", 5)]
    found = count(RIGHT | {4: (0, 0, 0x0008)}, cycles, 5)
    assert (found["false_hits"], found["misses"], found["errors"]) == (1, 0, 1)


def test_a_slot_can_be_both_a_false_hit_and_a_miss_but_one_error():
    found = count(RIGHT | {3: (1, 3, 0x0808)})
    assert (found["false_hits"], found["misses"], found["errors"]) == (1, 1, 1)


def test_unknown_level_is_an_error():
    data = waves(RIGHT, 4)
    data["addr1"][:] = VDD / 2
    assert macro.function(data, plan(SEARCHES), VDD)["errors"] == 4


def test_unknown_match_out_bit_is_an_error():
    data = waves(RIGHT, 4)
    data["match_out10"][:] = VDD / 2
    found = macro.function(data, plan(SEARCHES), VDD)
    assert (found["false_hits"], found["misses"], found["errors"]) == (3, 1, 4)


def test_missing_match_out_fails():
    data = waves(RIGHT, 4)
    del data["match_out15"]
    with pytest.raises(measure.MeasureError):
        macro.function(data, plan(SEARCHES), VDD)


def test_slots_past_the_run_are_not_checked():
    data = waves({1: (1, 3, 0x0008)}, 2)
    data = {name: values[data["time"] < 5.4 * PERIOD] for name, values in data.items()}
    assert macro.function(data, plan(SEARCHES), VDD)["searches"] == 1


def test_raw_match_of_an_unwritten_row():
    seen = macro.raw_matches(waves({}, 4, {2: 9}), plan(SEARCHES), VDD)
    assert seen == {"unwritten_searches": 1, "unwritten_raw_matches": 1}
    missed = macro.raw_matches(waves({}, 4, {2: 8}), plan(SEARCHES), VDD)
    assert missed["unwritten_raw_matches"] == 0


def charges(length, currents, bursts=()):
    """Cumulative charges of steady currents, with bursts of extra current (name, start, stop, amps)."""
    time = np.arange(0, length, 0.1e-9)
    data = {"time": time}
    for name in macro.SUPPLIES:
        amps = np.full_like(time, currents.get(name, 0.0))
        for burst, start, stop, extra in bursts:
            if burst == name:
                amps[(time >= start) & (time < stop)] += extra
        data[f"q_{name}"] = np.concatenate(([0.0], np.cumsum(amps[1:] * np.diff(time))))
    return data


def test_energy_of_known_currents():
    cycles = [entry("write", 1)] + [entry("search", 1, 1, 0, 1)] * 4
    data = charges(80e-9, {"row": 100e-6, "sl": 50e-6, "clk": 25e-6})
    values = macro.energy(data, plan(cycles), VDD)
    assert values["power_mw"] == pytest.approx(175e-6 * VDD * 1e3)
    assert values["energy_row_pj"] == pytest.approx(100e-6 * PERIOD * VDD * 1e12)
    assert values["energy_pj"] == pytest.approx(175e-6 * PERIOD * VDD * 1e12)


def test_energy_needs_one_window():
    cycles = SEARCHES + [entry("write", 1), SEARCHES[1]]
    data = charges(90e-9, {"row": 1e-6})
    with pytest.raises(measure.MeasureError):
        macro.energy(data, plan(cycles), VDD)


def test_missing_charge_fails():
    cycles = [SEARCHES[1]] * 2
    time = np.arange(0, 50e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError):
        macro.energy({"time": time, "q_row": time}, plan(cycles), VDD)


# Two searches (cycles 1 and 2), then six idle cycles; the run stops at 85.5 ns as the bench's does
IDLE_PLAN = [entry("write", 1)] + [entry("search", 1, 1, 0, 1)] * 2 + [entry("idle")] * 6
RUN_NS = 85.5e-9


def test_idle_power_of_known_currents():
    """The window runs from 50 ns, a cycle after the last search's recharge, to 80 ns, the last whole period of the run."""
    data = charges(RUN_NS, {"row": 4e-6, "sl": 1e-6, "wr": 2e-6, "wl": 0.5e-6, "clk": 12.5e-6})
    assert macro.idle_power(data, plan(IDLE_PLAN), VDD)["idle_power_mw"] == pytest.approx(20e-6 * VDD * 1e3)


def test_idle_power_leaves_out_the_recharge_of_the_last_search():
    """The last search (cycle 2) recharges its lines just after the 40 ns edge, and the window starts at 50 ns."""
    bursts = [("row", 40e-9, 45e-9, 1e-3), ("clk", 80.5e-9, 85e-9, 1e-3)]
    data = charges(RUN_NS, {"clk": 10e-6}, bursts)
    assert macro.idle_power(data, plan(IDLE_PLAN), VDD)["idle_power_mw"] == pytest.approx(10e-6 * VDD * 1e3)


def test_idle_power_counts_every_core_supply():
    for name in macro.SUPPLIES:
        data = charges(RUN_NS, {name: 10e-6})
        assert macro.idle_power(data, plan(IDLE_PLAN), VDD)["idle_power_mw"] == pytest.approx(10e-6 * VDD * 1e3), name


def test_idle_power_needs_idle_cycles_after_the_searches():
    data = charges(RUN_NS, {"row": 1e-6})
    with pytest.raises(measure.MeasureError):
        macro.idle_power(data, plan(IDLE_PLAN[:4]), VDD)
    with pytest.raises(measure.MeasureError):
        macro.idle_power(data, plan(IDLE_PLAN[:4] + [entry("write", 2)] + IDLE_PLAN[4:]), VDD)


def test_idle_power_needs_a_whole_idle_period_inside_the_run():
    data = charges(49e-9, {"row": 1e-6})
    with pytest.raises(measure.MeasureError):
        macro.idle_power(data, plan(IDLE_PLAN), VDD)


def test_idle_power_fails_on_a_missing_charge():
    data = charges(RUN_NS, {"row": 1e-6})
    del data["q_wl"]
    with pytest.raises(measure.MeasureError):
        macro.idle_power(data, plan(IDLE_PLAN), VDD)


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        macro.main(["macro_write_search", "--folder", str(tmp_path)])
    assert stop.value.code == 1


@pytest.mark.parametrize("bench", ["macro_write_search", "macro_random_search"])
def test_command_fails_on_a_garbled_file(tmp_path, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    (tmp_path / f"{bench}.data").write_text(" time v(hit)\n0 x\n")
    with pytest.raises(SystemExit) as stop:
        macro.main([bench, "--folder", str(tmp_path)])
    assert stop.value.code == 1


def test_random_command_fails_without_its_charges(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    columns = ["time", "v(hit)"] + [f"v(addr{bit})" for bit in range(4)] + [f"v(match_out{row})" for row in range(16)]
    rows = [" ".join(["0"] * len(columns)), " ".join(["1e-6"] + ["0"] * (len(columns) - 1))]
    (tmp_path / "macro_random_search.data").write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(SystemExit) as stop:
        macro.main(["macro_random_search", "--folder", str(tmp_path)])
    assert stop.value.code == 1
