"""Model agreement bench tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import model_agreement
from tests import waves

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
NS = 1e-9
TIME = np.arange(0, 19, 0.005) * NS

ROW = """* small extracted row
.subckt ml_row wl pre_pair_n pre_ml_n lat lat_n
+ match vdd vss
X0 ml xp7_dg vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X1 xs_mlb ml vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3
X2 xp7_pn pre_pair_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Cw0 ml vss 2e-15
Cw1 ml xp7_pn 500a
Cw2 lat vss 0.25f
.ends ml_row
"""


def step(times_levels, start=0.0):
    """A waveform of this file's time grid that ramps over 0.1 ns to each level at each time, in ns."""
    return waves.step(TIME, VDD, times_levels, start)


def search_run(match_fall=17.2, match_start=1.0):
    """Clock falls at 5 and 15 ns; the measured row's output was high and falls in the second evaluate."""
    return {"time": TIME, "clk": step([(0.001, 1), (5, 0), (10, 1), (15, 0)]),
            "match15": step([(match_fall, 0)], start=match_start)}


def test_known_transistor_delay():
    print("clock fall at 15 ns, latch output fall at 17.2 ns")
    assert model_agreement.transistor_delay(search_run(), VDD) == pytest.approx(2.2, abs=0.005)


def test_output_that_was_low_fails():
    with pytest.raises(model_agreement.BenchError, match="not high"):
        model_agreement.transistor_delay(search_run(match_start=0.0), VDD)


def test_output_that_never_falls_fails():
    with pytest.raises(model_agreement.measure.MeasureError):
        model_agreement.transistor_delay(search_run(match_fall=30), VDD)


def test_error_is_absolute_in_both_orders():
    assert model_agreement.error_pct(2.0, 2.5) == pytest.approx(20.0)
    assert model_agreement.error_pct(2.5, 2.0) == pytest.approx(25.0)
    assert model_agreement.error_pct(2.2, 2.2) == 0
    with pytest.raises(model_agreement.BenchError):
        model_agreement.error_pct(2.0, 0.0)


def test_model_output_is_read():
    assert model_agreement.parse_model("compiled\nmodel_delay_ns = 2.1340\nmodel_latch_open_ns = 1.5\n") == pytest.approx(2.134)


@pytest.mark.parametrize("text, code", [("nothing printed\n", 0), ("model_delay_ns = 2.1\nmodel_delay_ns = 2.2\n", 0),
                                        ("model_delay_ns = abc\n", 0), ("error: match15 did not fall\n", 0),
                                        ("model_delay_ns = -1.0\n", 0), ("model_delay_ns = 2.1\n", 1)])
def test_bad_model_output_fails(text, code):
    with pytest.raises(model_agreement.BenchError):
        model_agreement.parse_model(text, code)


def test_row_capacitance_counts_coupling_on_both_nets():
    caps = model_agreement.row_caps(model_agreement.row_subcircuit(ROW))
    assert caps["ml"] == pytest.approx(2.5e-15)
    assert caps["xp7_pn"] == pytest.approx(0.5e-15)
    assert caps["lat"] == pytest.approx(0.25e-15)


def test_garbled_capacitor_fails():
    with pytest.raises(model_agreement.BenchError, match="not a capacitance"):
        model_agreement.row_caps(model_agreement.row_subcircuit(ROW.replace("500a", "5x0a")))


def test_probe_row_brings_out_the_forced_nets():
    text = model_agreement.probe_row(ROW)
    first = next(line for line in text.split("\n") if line.startswith(".subckt"))
    assert first.split()[1] == "ml_row_probe"
    assert first.split()[-4:] == ["ml", "xp7_pn", "xp7_dg", "xs_mlb"]
    assert "match vdd vss ml" in first
    assert text.rstrip().endswith(".ends ml_row_probe")


def test_probe_row_without_a_net_or_a_row_fails():
    with pytest.raises(model_agreement.BenchError, match="xs_mlb"):
        model_agreement.probe_row(ROW.replace("xs_mlb", "xs_out"))
    with pytest.raises(model_agreement.BenchError, match="no .subckt ml_row"):
        model_agreement.probe_row(ROW.replace("ml_row", "other"))


def widths(text, prefix):
    total, largest = 0.0, 0.0
    for line in text.split("\n"):
        if line.startswith(prefix):
            width = float(next(word for word in line.split() if word.startswith("w="))[2:])
            total, largest = total + width, max(largest, width)
    return total, largest


def test_loads_follow_the_cells_and_the_row():
    print("loads of 16 rows on the searchlines and 15 on the latch enables")
    caps = {net: 1e-15 for net in [f"{line}{bit}" for line in ("sl", "slb", "bl", "blb") for bit in range(16)]
            + ["pre_pair_n", "pre_ml_n", "lat", "lat_n", "wl"]}
    text = model_agreement.loads(caps, 16, 15, wordline="wl15")
    assert widths(text, "Xload_sl0_")[0] == pytest.approx(16 * 0.42)
    assert widths(text, "Xload_pre_pair_n_")[0] == pytest.approx(16 * 8 * 0.42)
    assert widths(text, "Xload_pre_ml_n_")[0] == pytest.approx(15 * 0.5)
    assert widths(text, "Xload_lat_pass_")[0] == pytest.approx(15 * 0.42)
    assert widths(text, "Xload_wordline_")[0] == pytest.approx(32 * 0.42)
    assert max(widths(text, "Xload_")[1], 0) <= model_agreement.MAX_WIDTH
    assert "Cload_sl0 sl0 0 1.6000e-14" in text
    assert "Cload_lat lat 0 1.5000e-14" in text
    for line in text.split("\n"):
        if line.startswith("X"):
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line


def test_missing_row_net_fails():
    with pytest.raises(model_agreement.BenchError, match="slb0"):
        model_agreement.loads({"sl0": 1e-15}, 16, 15)


def test_stimulus_names_the_extracted_nodes():
    text = model_agreement.stimuli("model_search")
    assert ".ic v(xr15.xp7_q1)={vdd} v(xr15.xp7_qb1)=0" in text
    assert ".ic v(xrep.xp7_q1)={vdd} v(xrep.xp7_qb1)=0" in text
    assert "vk1_15 " in text and "vk0_15 " in text
    assert "xk1_15_buf k1_15_pin 0 0 vddl vddl k1_15 " in text


def pwl_points(text, source):
    """Times and levels (0 or 1) of one PWL source of a stimulus."""
    line = next(line for line in text.split("\n") if line.startswith(f"{source} "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(words[index], {"0": 0, "{vdd}": 1}[words[index + 1]]) for index in range(0, len(words), 2)]


def test_search_drives_k0_as_the_complement_of_k1():
    print("reading the searchline driver inputs of the unmasked searches")
    text = model_agreement.stimuli("model_search")
    for bit in range(16):
        k1, k0 = pwl_points(text, f"vk1_{bit}"), pwl_points(text, f"vk0_{bit}")
        assert [moment for moment, _ in k0] == [moment for moment, _ in k1], bit
        assert [1 - level for _, level in k0] == [level for _, level in k1], bit
        assert k1[0][1] == model_agreement.MEASURED_WORD >> bit & 1, bit
        assert k1[-1][1] == model_agreement.stimulus.ROW_KEY >> bit & 1, bit


def test_search_key_steps_one_clock_to_output_after_the_rising_edge():
    print("the measured key differs from the first in bit 15 alone, and steps 0.6557 ns after the 10 ns rising edge")
    text = model_agreement.stimuli("model_search")
    deck = (ROOT / "benches" / "model_search.sp").read_text()
    assert "10n 0 10.1n {vdd}" in next(line for line in deck.split("\n") if line.startswith("vclk "))
    for bit in range(16):
        for line in ("vk1_", "vk0_"):
            points = pwl_points(text, f"{line}{bit}")
            if bit < 15:
                assert len(points) == 1, (line, bit)
                continue
            assert float(points[1][0].rstrip("n")) == pytest.approx(10.6557)
            assert float(points[2][0].rstrip("n")) == pytest.approx(10.7557)
            assert points[1][1] != points[2][1]


def test_phase_controls_step_one_clock_to_output_after_each_rising_edge():
    print("search, write, masked search, idle: rising edges at 10, 20 and 30 ns")
    text = model_agreement.stimuli("model_phase")
    deck = (ROOT / "benches" / "model_phase.sp").read_text()
    assert "10.1n {vdd}" in deck and "20.1n {vdd}" in deck and "30.1n {vdd}" in deck
    assert "10.4n" not in deck and "20.4n" not in deck
    assert pwl_points(text, "vsen") == [("0", 1), ("10.6557n", 1), ("10.7557n", 0), ("20.6557n", 0), ("20.7557n", 1),
                                        ("30.6557n", 1), ("30.7557n", 0)]
    assert pwl_points(text, "vwen") == [("0", 0), ("10.6557n", 0), ("10.7557n", 1), ("20.6557n", 1), ("20.7557n", 0)]
    assert pwl_points(text, "vwsel15") == pwl_points(text, "vwen")
    assert pwl_points(text, "vk0_masked") == [("0", 1), ("20.6557n", 1), ("20.7557n", 0)]
    for node in ("sen", "wen", "wsel15", "k0_masked"):
        assert f"x{node}_buf {node}_pin 0 0 vddl vddl {node} sky130_fd_sc_hd__buf_2" in text


def test_bench_without_its_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model_agreement.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


ENERGY_OUTPUT = """model_searches = 10000
model_random_keys = 7490
model_wrong_outputs = 0
model_energy_pj = 9.1234
model_power_mw = 0.91234
model_masked_searches = 2000
model_masked_bits = 8.000
model_masked_search_energy_pj = 6.5
model_idle_cycles = 205
model_idle_energy_pj = 0.1
model_idle_power_mw = 0.01
model_writes = 16
model_write_energy_pj = 4.2
model_mode_wrong_outputs = 0
"""


def parse(text):
    return model_agreement.parse_energy(text, 10000, 2000, 200)


def test_energy_record_is_read():
    values = parse(ENERGY_OUTPUT)
    assert values["model_energy_pj"] == pytest.approx(9.1234)
    assert values["model_power_mw"] == pytest.approx(0.91234)
    assert values["model_masked_search_energy_pj"] == pytest.approx(6.5)
    assert values["model_idle_power_mw"] == pytest.approx(0.01)
    assert values["model_write_energy_pj"] == pytest.approx(4.2)
    assert values["model_wrong_outputs"] == 0


@pytest.mark.parametrize("old, new", [("model_energy_pj = 9.1234", ""), ("9.1234", "9.1x34"),
                                      ("model_searches = 10000", "model_searches = 900"),
                                      ("model_masked_searches = 2000", "model_masked_searches = 20"),
                                      ("model_idle_cycles = 205", "model_idle_cycles = 2"),
                                      ("model_writes = 16", "model_writes = 15"),
                                      ("model_energy_pj = 9.1234", "model_energy_pj = 0"),
                                      ("model_idle_energy_pj = 0.1", "model_idle_energy_pj = -nan"),
                                      ("model_write_energy_pj = 4.2", "model_write_energy_pj = 0"),
                                      ("model_mode_wrong_outputs = 0\n", ""),
                                      ("model_idle_energy_pj = 0.1\n", "model_idle_energy_pj = 0.1\nmodel_idle_energy_pj = 0.2\n")])
def test_bad_energy_record_fails(old, new):
    with pytest.raises(model_agreement.BenchError):
        parse(ENERGY_OUTPUT.replace(old, new))


@pytest.mark.parametrize("old, new", [("model_masked_search_energy_pj = 6.5", "model_masked_search_energy_pj = 9.5"),
                                      ("model_idle_energy_pj = 0.1", "model_idle_energy_pj = 7.0")])
def test_energies_out_of_order_fail(old, new):
    print("a masked search must cost less than a search, and an idle cycle less than either")
    with pytest.raises(model_agreement.BenchError, match="do not fall"):
        parse(ENERGY_OUTPUT.replace(old, new))
