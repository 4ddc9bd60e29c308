"""Row energy measurement tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import measure, row_energy, row_energy_stimulus, row_energy_sweep, wire_caps

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
STEP = 0.05e-9
STOP = 176e-9

# Charge of the precharge pulse after cycle k is k times these, in coulombs
UNIT_CHARGE = {
    "q_cml_pre": 5e-15,
    "q_cml_keep": 1e-15,
    "q_nor_pre": 9e-15,
    "q_nor_keep": 1e-15,
    "q_pair": 8e-15,
    "q_pair_inverter": 2e-15,
    "q_pair_line": 10e-15,
    "q_pair_row": 0.5e-15,
    "q_pair_driver": 11e-15,
    "q_pair_predriver": 1e-15,
}

# Pulses 2 to 17 follow the measured searches: 152 units over 16 searches
UNITS_PER_SEARCH = sum(range(2, 18)) / 16


# Build a clock high for the first half of each 10 ns cycle, with 0.1 ns edges
def clock(time):
    points = [(0.0, VDD)]
    for cycle in range(18):
        start = cycle * 10e-9
        if cycle:
            points += [(start, 0.0), (start + 0.1e-9, VDD)]
        points += [(start + 5e-9, VDD), (start + 5.1e-9, 0.0)]
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


# Build a cumulative charge that steps by k units in a 2 ns pulse early in cycle k
def staircase(time, unit):
    charge = np.zeros_like(time)
    for cycle in range(18):
        start = cycle * 10e-9 + 0.5e-9
        charge += cycle * unit * np.clip((time - start) / 2e-9, 0.0, 1.0)
    return charge


def waves(unit_charge=UNIT_CHARGE):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    data = {"time": time, "clk": clock(time), "match_cml": np.zeros_like(time), "match_nor": np.zeros_like(time)}
    for name, unit in unit_charge.items():
        data[name] = staircase(time, unit)
    return data


def write_data(folder, data, garble=False):
    names = list(data)
    header = ["time" if name == "time" else name if name.startswith("q_") else f"v({name})" for name in names]
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    if garble:
        lines[100] = lines[100].replace(lines[100].split()[3], "1.2.3")
    (folder / "row_energy.data").write_text("\n".join(lines) + "\n")


def run_script(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, "benches/row_energy.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def expected_fj(*names):
    return VDD * UNITS_PER_SEARCH * sum(UNIT_CHARGE[name] for name in names) * 1e15


def test_known_energy_per_search():
    values, window = row_energy.figures(waves(), VDD)
    assert window[0] == pytest.approx(14.05e-9, abs=1e-12)
    assert window[1] == pytest.approx(174.05e-9, abs=1e-12)
    assert values["ml_energy_cml_fj"] == pytest.approx(expected_fj("q_cml_pre", "q_cml_keep"), rel=1e-6)
    assert values["ml_energy_cml_fj"] == pytest.approx(102.6, rel=1e-6)
    assert values["ml_energy_nor_fj"] == pytest.approx(171.0, rel=1e-6)
    assert values["energy_ratio"] == pytest.approx(0.6, rel=1e-6)
    assert values["pair_energy_fj"] == pytest.approx(136.8, rel=1e-6)
    assert values["pair_inverter_energy_fj"] == pytest.approx(34.2, rel=1e-6)


def test_known_whole_row_energy():
    values, _ = row_energy.figures(waves(), VDD)
    assert values["pre_pair_row_fj"] == pytest.approx(8.55, rel=1e-6)
    assert values["pre_pair_line_fj"] == pytest.approx(171.0, rel=1e-6)
    assert values["pre_pair_stage_fj"] == pytest.approx(205.2, rel=1e-6)
    assert values["pre_pair_share_fj"] == pytest.approx(10.26, rel=1e-6)
    assert values["whole_energy_cml_fj"] == pytest.approx(102.6 + 136.8 + 34.2 + 10.26, rel=1e-6)
    assert values["whole_energy_nor_fj"] == pytest.approx(171.0, rel=1e-6)
    assert values["whole_energy_ratio"] == pytest.approx(283.86 / 171.0, rel=1e-6)


def test_ratio_follows_the_rows_both_ways():
    swapped = dict(UNIT_CHARGE, q_cml_pre=9e-15, q_nor_pre=5e-15)
    values, _ = row_energy.figures(waves(swapped), VDD)
    assert values["energy_ratio"] == pytest.approx(1 / 0.6, rel=1e-6)
    assert values["whole_energy_ratio"] == pytest.approx(352.26 / 102.6, rel=1e-6)


def test_share_follows_the_row_not_the_line():
    values, _ = row_energy.figures(waves(dict(UNIT_CHARGE, q_pair_row=1e-15)), VDD)
    assert values["pre_pair_share_fj"] == pytest.approx(20.52, rel=1e-6)
    values, _ = row_energy.figures(waves(dict(UNIT_CHARGE, q_pair_line=5e-15)), VDD)
    assert values["pre_pair_share_fj"] == pytest.approx(20.52, rel=1e-6)


def test_impossible_line_charges_fail():
    with pytest.raises(measure.MeasureError, match="less than its line"):
        row_energy.figures(waves(dict(UNIT_CHARGE, q_pair_driver=8e-15)), VDD)
    with pytest.raises(measure.MeasureError, match="of the pair precharge line"):
        row_energy.figures(waves(dict(UNIT_CHARGE, q_pair_row=11e-15)), VDD)
    with pytest.raises(measure.MeasureError, match="not positive"):
        row_energy.figures(waves(dict(UNIT_CHARGE, q_pair_row=-0.5e-15)), VDD)


def test_energy_scales_with_supply():
    values, _ = row_energy.figures(waves(), VDD)
    lower = waves()
    lower["clk"] = 0.9 * lower["clk"]
    scaled, _ = row_energy.figures(lower, 0.9 * VDD)
    assert scaled["ml_energy_nor_fj"] == pytest.approx(0.9 * values["ml_energy_nor_fj"], rel=1e-6)


def test_negative_charge_fails():
    with pytest.raises(measure.MeasureError, match="not positive"):
        row_energy.figures(waves(dict(UNIT_CHARGE, q_nor_pre=-9e-15)), VDD)
    with pytest.raises(measure.MeasureError, match="not positive"):
        row_energy.figures(waves(dict(UNIT_CHARGE, q_pair=-8e-15)), VDD)


def test_wrong_latched_answer_fails():
    data = waves()
    word, keys = row_energy_stimulus.plan()
    assert word not in keys
    time = data["time"]
    data["match_nor"] = np.where((time > 62e-9) & (time < 63e-9), VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="nor row latched 1 in search 5"):
        row_energy.figures(data, VDD)


def test_missing_waveform_fails():
    for name in ("q_pair", "q_pair_row", "q_pair_line", "q_pair_driver", "q_pair_predriver"):
        data = waves()
        del data[name]
        with pytest.raises(measure.MeasureError, match=name):
            row_energy.figures(data, VDD)


def test_short_run_fails():
    data = waves()
    for last in (90e-9, 173e-9):
        keep = data["time"] < last
        with pytest.raises(measure.MeasureError):
            row_energy.figures({name: values[keep] for name, values in data.items()}, VDD)


def test_script_prints_the_figures(tmp_path):
    write_data(tmp_path, waves())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["energy_ratio"]) == pytest.approx(0.6, rel=1e-5)
    assert float(printed["pair_energy_fj"]) == pytest.approx(136.8, rel=1e-5)
    assert float(printed["pre_pair_share_fj"]) == pytest.approx(10.26, rel=1e-5)
    assert float(printed["whole_energy_ratio"]) == pytest.approx(283.86 / 171.0, rel=1e-5)


def test_script_fails_without_data(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_script_fails_on_garbled_data(tmp_path):
    write_data(tmp_path, waves(), garble=True)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_without_supply(tmp_path):
    write_data(tmp_path, waves())
    result = run_script(tmp_path, vdd=None)
    assert result.returncode != 0
    assert result.stdout == ""


def test_stimulus_file_is_current():
    written = (ROOT / "tests" / "cases" / "row_energy.stim.spice").read_text()
    assert written == row_energy_stimulus.stimulus()
    written = (ROOT / "tests" / "cases" / "row_energy_sweep.stim.spice").read_text()
    assert written == row_energy_stimulus.stimulus(sweep=True)


def cml_row_wires():
    """Each wire capacitor of row_energy's common-match-line row by its name, in fF."""
    text = (ROOT / "benches/row_energy_rows.sp").read_text()
    body = text.split(".subckt cml_row", 1)[1].split(".ends cml_row", 1)[0]
    wires = {}
    for line in body.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].startswith("Cwire_"):
            wires[words[0]] = wire_caps.farads(words[3]) * 1e15
    return wires


def test_cml_row_wires_follow_the_extracted_row():
    """The schematic row of row_energy carries the extracted row's wire on each net; run make extract first."""
    wires = cml_row_wires()
    row = wire_caps.read_caps(str(ROOT / "build/extracted/ml_row.spice"))
    pairs = [("Cwire_ml", "ml"), ("Cwire_wl", "wl"), ("Cwire_pre_pair_n", "pre_pair_n"),
             ("Cwire_pn3", "xp3_pn"), ("Cwire_dg3", "xp3_dg"), ("Cwire_sl4", "sl4"), ("Cwire_slb4", "slb4"),
             ("Cwire_bl4", "bl4"), ("Cwire_mlb", "xs_mlb"), ("Cwire_s", "xs_s"),
             ("Cwire_pre_ml_n", "pre_ml_n"), ("Cwire_lat", "lat"), ("Cwire_lat_n", "lat_n")]
    for wire, net in pairs:
        print(f"{wire} against the extracted {net}")
        assert wires[wire] == pytest.approx(row[net], rel=0.02), wire


def stage_probes(deck):
    """The clk_phase devices whose currents a deck sums into the pair precharge stage."""
    probes = set()
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        if line.startswith("let i_pair_driver") or line.startswith("let i_pair_predriver"):
            probes.add(line.split("@m.xphase.")[1].split(".")[0])
    return probes


def test_stage_probes_are_the_extracted_stage():
    """Every pFET that feeds pa, pb or pre_pair_n from vdd in the extracted clk_phase, and no other; run make extract first."""
    stage = set()
    for line in (ROOT / "build/extracted/clk_phase.spice").read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].startswith("X") and words[5] == "sky130_fd_pr__pfet_01v8":
            ends = {words[1], words[3]}
            if "vdd" in ends and ends & {"pa", "pb", "pre_pair_n"}:
                stage.add(words[0].lower())
    print(f"extracted stage pFETs: {sorted(stage)}")
    assert len(stage) == 9
    assert stage_probes("row_energy.sp") == stage
    assert stage_probes("row_energy_sweep.sp") == stage


def test_both_decks_share_rows_and_probes():
    decks = [(ROOT / "benches" / name).read_text() for name in ("row_energy.sp", "row_energy_sweep.sp")]
    for text in decks:
        assert ".include row_energy_rows.sp" in text
        assert ".subckt" not in text
    lets = [[line for line in text.splitlines() if line.startswith("let ")] for text in decks]
    assert lets[0] == lets[1]


# Sweep: search s (1 to 5) has count COUNTS[s - 1] and takes the pulse of cycle s + 1
SWEEP_STOP = 64.5e-9


def ramp(time, moment, width=0.2e-9):
    """A rise from 0 to VDD that crosses half supply at the given moment."""
    return VDD * np.clip((time - moment) / width + 0.5, 0.0, 1.0)


def sweep_waves(unit_charge=UNIT_CHARGE, trips=(26.6e-9, 26.1e-9)):
    time = np.arange(0.0, SWEEP_STOP + STEP / 2, STEP)
    data = {"time": time, "clk": clock(time)}
    matched = np.where((time > 20e-9) & (time < 30e-9), VDD, 0.0)
    data["match_cml"] = matched
    data["match_nor"] = matched.copy()
    for name, unit in unit_charge.items():
        data[name] = staircase(time, unit)

    # the count-1 search evaluates from 25 ns, and the stored word's bit 15 is 0, so sl15 rises
    data["sl15"] = ramp(time, 25.6e-9) * (time < 29.9e-9)
    data["slb15"] = np.zeros_like(time)
    data["xr0.xs.mlb"] = ramp(time, trips[0]) * (time < 30e-9)
    data["xnor.xs.mlb"] = ramp(time, trips[1]) * (time < 30e-9)
    return data


def write_sweep_data(folder, data, garble=False):
    names = list(data)
    header = ["time" if name == "time" else name if name.startswith("q_") else f"v({name})" for name in names]
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    if garble:
        lines[200] = lines[200].replace(lines[200].split()[2], "nan?")
    (folder / "row_energy_sweep.data").write_text("\n".join(lines) + "\n")


def run_sweep_script(folder, vdd=VDD):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, "benches/row_energy_sweep.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_sweep_keys_mismatch_one_bit_in_each_far_pair():
    word, keys = row_energy_stimulus.sweep_plan()
    assert word >> 15 & 1 == 0
    for count, key in zip(row_energy_stimulus.SWEEP_COUNTS, keys):
        difference = word ^ key
        pairs = [difference >> (2 * pair) & 3 for pair in range(8)]
        assert pairs == [0] * (8 - count) + [2] * count


def test_sweep_known_energy_per_count():
    values = row_energy_sweep.figures(sweep_waves(), VDD)
    for search, count in enumerate(row_energy_sweep.COUNTS, start=1):
        units = search + 1
        assert values[f"whole_energy_nor_{count}_fj"] == pytest.approx(1.8 * 10 * units, rel=1e-6)
        assert values[f"ml_energy_cml_{count}_fj"] == pytest.approx(1.8 * 6 * units, rel=1e-6)
        assert values[f"pre_pair_share_{count}_fj"] == pytest.approx(1.8 * 0.6 * units, rel=1e-6)
        assert values[f"whole_energy_cml_{count}_fj"] == pytest.approx(1.8 * 16.6 * units, rel=1e-6)


def test_sweep_delays_follow_each_row_both_ways():
    values = row_energy_sweep.figures(sweep_waves(), VDD)
    assert values["delay_cml_ns"] == pytest.approx(1.0, abs=1e-3)
    assert values["delay_nor_ns"] == pytest.approx(0.5, abs=1e-3)
    values = row_energy_sweep.figures(sweep_waves(trips=(26.1e-9, 27.6e-9)), VDD)
    assert values["delay_cml_ns"] == pytest.approx(0.5, abs=1e-3)
    assert values["delay_nor_ns"] == pytest.approx(2.0, abs=1e-3)


def test_sweep_times_the_searchline_that_rises():
    data = sweep_waves()
    data["slb15"], data["sl15"] = data["sl15"], np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="no rise"):
        row_energy_sweep.figures(data, VDD)


def test_sweep_late_sense_fails():
    data = sweep_waves()
    time = data["time"]
    data["xnor.xs.mlb"] = ramp(time, 30.5e-9) * (time < 32e-9)
    with pytest.raises(measure.MeasureError, match="nor row's sense tripped after"):
        row_energy_sweep.figures(data, VDD)


def test_sweep_matched_search_may_be_near_zero():
    near_zero = dict(UNIT_CHARGE, q_nor_pre=0.0, q_nor_keep=-0.05e-15)
    values = row_energy_sweep.figures(sweep_waves(near_zero), VDD)
    assert values["whole_energy_nor_0_fj"] == pytest.approx(-0.18, rel=1e-6)
    with pytest.raises(measure.MeasureError, match="below"):
        row_energy_sweep.figures(sweep_waves(dict(near_zero, q_nor_keep=-0.5e-15)), VDD)


def test_sweep_wrong_latched_answer_fails():
    data = sweep_waves()
    data["match_cml"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError, match="cml row latched 0 with 0 mismatched pairs"):
        row_energy_sweep.figures(data, VDD)


def test_sweep_missing_waveform_fails():
    for name in ("xnor.xs.mlb", "q_pair_row", "sl15"):
        data = sweep_waves()
        del data[name]
        with pytest.raises(measure.MeasureError, match=name.replace(".", "\\.")):
            row_energy_sweep.figures(data, VDD)


def test_sweep_short_run_fails():
    data = sweep_waves()
    keep = data["time"] < 60e-9
    with pytest.raises(measure.MeasureError):
        row_energy_sweep.figures({name: values[keep] for name, values in data.items()}, VDD)


def test_sweep_script_prints_the_figures(tmp_path):
    write_sweep_data(tmp_path, sweep_waves())
    result = run_sweep_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["whole_energy_cml_8_fj"]) == pytest.approx(1.8 * 16.6 * 6, rel=1e-5)
    assert float(printed["delay_cml_ns"]) == pytest.approx(1.0, abs=1e-3)


def test_sweep_script_fails_on_bad_input(tmp_path):
    result = run_sweep_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    write_sweep_data(tmp_path, sweep_waves(), garble=True)
    result = run_sweep_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
