"""Row search figure tests"""

from pathlib import Path

import numpy as np
import pytest

from benches import measure, wire_caps, row_search
from tests import waves

VDD = 1.8
NS = 1e-9
TIME = np.arange(0, 38, 0.01) * NS


def step(times_levels, start=0.0):
    """A waveform of this file's time grid that ramps over 0.1 ns to each level at each time, in ns."""
    return waves.step(TIME, VDD, times_levels, start)


def bump(values, start, stop, level):
    """Raise a waveform to a share of vdd between two times, in ns."""
    values = values.copy()
    values[(TIME >= start * NS) & (TIME < stop * NS)] = level * VDD
    return values


# Build a clean run: evaluates at 5, 15 and 25 ns, rising edges at 10, 20 and 35 ns
def clean_run(pair_on=20.6, line_low=20.3, lat_close=20.1, eval_fall=20.25, mismatch_latch=16.1, lat_open=16.0,
              gate_low=20.8):
    data = {"time": TIME}
    data["clk"] = step([(0.01, 1), (5, 0), (10, 1), (15, 0), (20, 1), (25, 0), (35, 1)])
    data["lat"] = step([(6, 1), (10.1, 0), (lat_open, 1), (lat_close, 0), (26, 1), (35.1, 0)])
    data["eval"] = step([(5.3, 1), (10.25, 0), (15.3, 1), (eval_fall, 0), (25.3, 1), (35.25, 0)])
    data["pre_pair_n"] = step([(5.2, 1), (10.6, 0), (15.2, 1), (pair_on, 0), (25.2, 1), (35.6, 0)])
    data["pre_ml_n"] = step([(5.2, 1), (11.2, 0), (15.2, 1), (pair_on + 0.5, 0), (25.2, 1), (36.2, 0)])
    data["sl15"] = np.zeros_like(TIME)
    data["slb15"] = step([(5.5, 1), (10.3, 0), (15.5, 1), (line_low, 0), (25.5, 1), (35.3, 0)])
    data["xr14.ml"] = np.full_like(TIME, VDD)
    data["xr14.ml"][(TIME > 26 * NS) & (TIME < 30 * NS)] = VDD - 0.02
    data["xr14.xp7.pn"] = np.full_like(TIME, VDD)
    data["xr14.xp7.pn"][(TIME > 27 * NS) & (TIME < 28 * NS)] = VDD + 0.03
    data["match14"] = step([(16.2, 1)])
    data["xr15.ml"] = step([(15.8, 0), (21, 1), (25.8, 0), (36, 1)], start=1)
    data["xr15.xp7.pn"] = step([(15.6, 0), (20.7, 1), (25.6, 0), (35.7, 1)], start=1)
    data["xr15.xp7.dg"] = step([(15.7, 1), (gate_low, 0), (25.7, 1), (35.8, 0)])
    data["xr15.xs.mlb"] = step([(15.85, 1), (21.1, 0), (25.85, 1), (36.1, 0)])
    data["match15"] = step([(6.5, 1), (mismatch_latch, 0)])

    # a large pulse in the first cycle, outside the window, and a 9% one in the measured cycle
    data["match13"] = bump(bump(np.zeros_like(TIME), 6.0, 6.5, 0.5), 16.0, 16.1, 0.09)
    return data


def test_known_delay_margin_and_droops():
    values = row_search.figures(clean_run(), VDD)
    assert values["delay_ns"] == pytest.approx(1.1, abs=0.01)
    assert values["latch_open_ns"] == pytest.approx(1.0, abs=0.01)
    assert values["ml_diff_mv"] == pytest.approx(1800, abs=1)
    assert values["matched_latch_high"] == 1
    assert values["ml_droop_mv"] == pytest.approx(20, abs=0.5)
    assert values["pair_droop_mv"] == pytest.approx(30, abs=0.5)


def test_droop_splits_into_lift_and_fall():
    values = row_search.figures(clean_run(), VDD)
    assert values["pair_lift_mv"] == pytest.approx(30, abs=0.5)
    assert values["pair_fall_mv"] == pytest.approx(0, abs=0.01)
    assert values["ml_lift_mv"] == pytest.approx(0, abs=0.01)
    assert values["ml_fall_mv"] == pytest.approx(20, abs=0.5)


def test_lift_and_fall_are_taken_from_the_precharged_level():
    data = clean_run()
    data["xr14.ml"] = np.full_like(TIME, VDD - 0.01)
    data["xr14.ml"][(TIME > 26 * NS) & (TIME < 27 * NS)] = VDD + 0.05
    data["xr14.ml"][(TIME > 29 * NS) & (TIME < 30 * NS)] = VDD - 0.03
    values = row_search.figures(data, VDD)
    assert values["ml_lift_mv"] == pytest.approx(60, abs=0.5)
    assert values["ml_fall_mv"] == pytest.approx(20, abs=0.5)
    assert values["ml_droop_mv"] == pytest.approx(values["ml_lift_mv"] + values["ml_fall_mv"], abs=1e-6)


def test_known_miss_excursion():
    assert row_search.figures(clean_run(), VDD)["miss_excursion_pct"] == pytest.approx(9.0, abs=0.05)


def test_miss_excursion_of_an_output_stuck_high_is_full():
    data = clean_run()
    data["match13"] = np.full_like(TIME, VDD)
    assert row_search.figures(data, VDD)["miss_excursion_pct"] == pytest.approx(100, abs=0.1)


def test_miss_excursion_below_ground_is_zero():
    data = clean_run()
    data["match13"] = np.full_like(TIME, -0.002)
    assert row_search.figures(data, VDD)["miss_excursion_pct"] == 0


@pytest.mark.parametrize("first, second", [(0.09, 0.05), (0.05, 0.09)])
def test_miss_excursion_takes_the_worst_row(first, second):
    data = clean_run()
    data["match12"] = bump(np.zeros_like(TIME), 17.0, 17.1, first)
    data["match13"] = bump(np.zeros_like(TIME), 16.0, 16.1, second)
    assert row_search.figures(data, VDD)["miss_excursion_pct"] == pytest.approx(9.0, abs=0.05)


def test_known_gaps_and_stages():
    values = row_search.figures(clean_run(), VDD)
    assert values["gap_fall_pair_ns"] == pytest.approx(0.3, abs=0.01)
    assert values["gap_rise_pair_ns"] == pytest.approx(0.3, abs=0.01)
    assert values["gap_rise_ml_ns"] == pytest.approx(0.5, abs=0.01)
    assert values["gap_rise_gate_ml_ns"] == pytest.approx(0.3, abs=0.01)
    assert values["gap_latch_eval_ns"] == pytest.approx(0.15, abs=0.01)
    assert values["stage_clk_eval_ns"] == pytest.approx(0.3, abs=0.01)
    assert values["stage_eval_sl_ns"] == pytest.approx(0.2, abs=0.01)
    assert values["stage_sense_latch_ns"] == pytest.approx(0.25, abs=0.01)


def test_swapped_edges_give_negative_gaps():
    values = row_search.figures(clean_run(pair_on=20.3, line_low=20.6, lat_close=20.3, eval_fall=20.1), VDD)
    assert values["gap_rise_pair_ns"] == pytest.approx(-0.3, abs=0.01)
    assert values["gap_latch_eval_ns"] == pytest.approx(-0.2, abs=0.01)


def test_discharge_gate_after_the_matchline_precharge_gives_a_negative_gap():
    values = row_search.figures(clean_run(gate_low=21.3), VDD)
    assert values["gap_rise_gate_ml_ns"] == pytest.approx(-0.2, abs=0.01)


def test_discharge_gate_that_never_falls_fails():
    data = clean_run()
    data["xr15.xp7.dg"] = step([(15.7, 1)])
    with pytest.raises(measure.MeasureError):
        row_search.figures(data, VDD)


def test_later_latch_gives_longer_delay():
    assert row_search.figures(clean_run(mismatch_latch=16.7), VDD)["delay_ns"] == pytest.approx(1.7, abs=0.01)


def test_margin_is_taken_where_the_latch_closes():
    data = clean_run(lat_close=19.0)
    data["xr15.ml"] = step([(15.8, 0), (19.5, 0.5)], start=1)
    assert row_search.figures(data, VDD)["ml_diff_mv"] == pytest.approx(1800, abs=1)


def test_whole_core_names_give_the_same_figures():
    data = {name if name.startswith(("time", "clk", "match")) else f"xcore.{name}": values
            for name, values in clean_run().items()}
    assert row_search.figures(data, VDD) == row_search.figures(clean_run(), VDD)


def test_flat_core_names_give_the_same_figures():
    data = {name if name.startswith(("time", "clk", "match")) else f"xcore.{name.replace('.', '_')}": values
            for name, values in clean_run().items()}
    assert "xcore.xr15_xp7_pn" in data
    assert row_search.figures(data, VDD) == row_search.figures(clean_run(), VDD)


def test_extracted_row_names_give_the_same_figures():
    data = {row_search.extracted(name): values for name, values in clean_run().items()}
    assert "xr15.xp7_pn" in data and "xr15.xs_mlb" in data
    assert row_search.figures(data, VDD) == row_search.figures(clean_run(), VDD)


def test_extracted_name_joins_inner_levels_only():
    assert row_search.extracted("xr15.xp7.pn") == "xr15.xp7_pn"
    assert row_search.extracted("xr14.ml") == "xr14.ml"
    assert row_search.extracted("lat") == "lat"


def test_start_up_glitch_is_not_an_edge():
    data = clean_run()
    data["clk"][TIME < 0.005 * NS] = VDD
    assert row_search.figures(data, VDD)["delay_ns"] == pytest.approx(1.1, abs=0.01)


def test_missing_waveform_fails():
    data = clean_run()
    del data["xr15.xp7.dg"]
    with pytest.raises(measure.MeasureError):
        row_search.figures(data, VDD)


def test_missing_slow_row_fails_beside_other_rows():
    data = clean_run()
    data["match12"] = data.pop("match13")
    with pytest.raises(measure.MeasureError, match="match13"):
        row_search.figures(data, VDD)


def test_row_that_never_latches_fails():
    data = clean_run()
    data["match15"] = step([(6.5, 1)])
    with pytest.raises(measure.MeasureError):
        row_search.figures(data, VDD)


def test_row_that_did_not_match_before_fails():
    data = clean_run()
    data["match15"] = np.zeros_like(TIME)
    with pytest.raises(measure.MeasureError, match="match15"):
        row_search.figures(data, VDD)


def test_latch_that_never_opens_fails():
    data = clean_run()
    data["lat"] = step([(6, 1), (10.1, 0), (26, 1), (35.1, 0)])
    with pytest.raises(measure.MeasureError, match="lat"):
        row_search.figures(data, VDD)


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        row_search.main()
    assert stop.value.code == 1


def test_command_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / "row_search.data").write_text("time v(clk)\n0 1.8\n1e-9 nonsense\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        row_search.main()
    assert stop.value.code == 1


# The loads that stand in for rows 0 to 12 in the deck must follow the cells they copy
ROOT = Path(measure.__file__).resolve().parent.parent
LOAD_ROWS = 13


def elements(path):
    """Each element line of a SPICE file by its name: nodes and parameters."""
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "XC":
            found[words[0]] = words
    return found


def size(words, key):
    return float(next(word.split("=")[1] for word in words if word.startswith(f"{key}=")))


def farads(words):
    value = words[3].lower()
    return float(value[:-1]) * 1e-15 if value.endswith("f") else float(value)


def test_deck_loads_follow_the_cells():
    deck = elements("benches/row_search.sp")
    pair, sense, wordline = elements("cells/cam_pair.spice"), elements("cells/ml_sense.spice"), elements("cells/wl_driver.spice")
    checks = [("Xload_sl0", pair["Xcompare_key"], "w"), ("Xload_slb15", pair["Xcompare_key"], "w"),
              ("Xload_bl0", pair["Xaccess"], "w"), ("Xload_bl0", pair["Xaccess"], "ad"), ("Xload_blb15", pair["Xaccess"], "pd"),
              ("Xload_lat_pass", sense["Xtgn"], "w"), ("Xload_lat_feedback", sense["Xfbp2"], "w"),
              ("Xload_lat_n_pass", sense["Xtgp"], "w"), ("Xload_lat_n_feedback", sense["Xfbn2"], "w"),
              ("Xload_wl_en_p", wordline["Xnand_enable_p"], "w"), ("Xload_wl_en_n", wordline["Xnand_enable_n"], "w")]
    for load, device, key in checks:
        print(f"{load} {key} against {LOAD_ROWS} x {device[0]}")
        assert size(deck[load], key) == pytest.approx(LOAD_ROWS * size(device, key)), load
    for pair_index in range(8):
        assert size(deck[f"Xload_pre_pair_n{pair_index}"], "w") == pytest.approx(LOAD_ROWS * size(pair["Xpair_precharge"], "w"))
    assert size(deck["Xload_pre_ml_n0"], "w") + size(deck["Xload_pre_ml_n1"], "w") == pytest.approx(LOAD_ROWS * size(sense["Xpre"], "w"))


def test_deck_wires_follow_the_extracted_row():
    """Each wire load stands for thirteen rows of the extracted ml_row; run make extract first."""
    deck = elements("benches/row_search.sp")
    row = wire_caps.read_caps(str(ROOT / "build/extracted/ml_row.spice"))
    wires = [("Cload_sl3", "sl3"), ("Cload_slb3", "slb3"), ("Cload_bl0", "bl0"), ("Cload_blb7", "blb7")]
    for load, net in wires:
        print(f"{load} against {LOAD_ROWS} x the extracted {net}")
        assert farads(deck[load]) * 1e15 == pytest.approx(LOAD_ROWS * row[net], rel=0.01), load


def test_deck_spines_follow_the_extracted_core():
    """Each spine load is the core's wire on that net less the rows and clk_phase that the deck places; run make extract first."""
    deck = elements("benches/row_search.sp")
    core = wire_caps.read_caps(str(ROOT / "build/extracted/cam_core.spice"))
    row = wire_caps.read_caps(str(ROOT / "build/extracted/ml_row.spice"))
    phase = wire_caps.read_caps(str(ROOT / "build/extracted/clk_phase.spice"))
    spines = [("Cload_pre_pair_n", "pre_pair_n", 4), ("Cload_pre_ml_n", "pre_ml_n", 4),
              ("Cload_lat", "lat", 3), ("Cload_lat_n", "lat_n", 3)]
    for load, net, rows_here in spines:
        expected = core[net] - rows_here * row[net] - phase[net]
        print(f"{load} against the core's {net} less {rows_here} rows and clk_phase: {expected:.2f} fF")
        assert farads(deck[load]) * 1e15 == pytest.approx(expected, rel=0.02), load

