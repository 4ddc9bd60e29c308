"""Model parameter tests"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches import model_params
from tests import waves

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.8
SWEEP = np.arange(0, 2.0001, 0.005)
NS = 1e-9

# Known answers of the synthetic row
PAIR_TRIP, SENSE_TRIP = 0.8, 1.1
STACK_TOP, KEEPER_TOP, DISCHARGE_TOP = 40e-6, 2e-6, 60e-6
PAIR_PFET = 5e-6


def inverter(trip):
    return VDD / 2 * (1 - np.tanh((SWEEP - trip) / 0.02))


def write_sweep(path, columns):
    names = ["v-sweep", *columns]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(SWEEP, *columns.values())]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def ac_lines(name, low, high):
    """Capacitance that rises linearly from low to high femtofarads between 0.4 and 2.0 V."""
    biases = np.arange(0.4, 2.0001, 0.1)
    return [f"{name} {bias:.1f} {(low + (high - low) * (bias - 0.4) / 1.6) * 1e-15:.6e}" for bias in biases]


def gate_curve(volts):
    """A known share of the full current against gate voltage: zero to 0.5 V, then linear."""
    return np.clip((volts - 0.5) / (VDD - 0.5), 0, None)


def write_row(folder, swap=False):
    stack = STACK_TOP * SWEEP / VDD
    keeper = np.where(SWEEP > SENSE_TRIP, KEEPER_TOP, 0.0)
    discharge = DISCHARGE_TOP * SWEEP / VDD
    gate = inverter(PAIR_TRIP)
    matchline = -DISCHARGE_TOP * gate_curve(gate)
    on = {"v(dg)": gate, "i(vpn)": PAIR_PFET - stack, "i(vml)": matchline}
    off = {"v(dg)": gate, "i(vpn)": PAIR_PFET + 0 * SWEEP, "i(vml)": matchline}
    if swap:
        on, off = off, on
    write_sweep(folder / "model_pair_on.data", on)
    write_sweep(folder / "model_pair_off.data", off)
    write_sweep(folder / "model_key.data", {"i(vpn)": PAIR_PFET - STACK_TOP * gate_curve(SWEEP)})
    write_sweep(folder / "model_ml_on.data", {"v(mlb)": inverter(SENSE_TRIP), "i(vml)": keeper - discharge})
    write_sweep(folder / "model_ml_off.data", {"v(mlb)": inverter(SENSE_TRIP), "i(vml)": keeper})
    return "\n".join(["Circuit: model block", *ac_lines("ac_pn", 4, 6), *ac_lines("ac_ml", 20, 28), "done"])


def test_known_row_parameters(tmp_path):
    print("reading a synthetic row with known currents, trips and capacitances")
    values = model_params.row_parameters(tmp_path, write_row(tmp_path), VDD)
    assert values["PAIR_TRIP_V"] == pytest.approx(PAIR_TRIP, abs=0.005)
    assert values["SENSE_TRIP_V"] == pytest.approx(SENSE_TRIP, abs=0.005)
    assert values["STACK_AT_TOP_A"] == pytest.approx(STACK_TOP, rel=0.01)
    assert values["STACK_AT_TRIP_A"] == pytest.approx(STACK_TOP * PAIR_TRIP / VDD, rel=0.02)
    assert values["DISCHARGE_AT_TOP_A"] == pytest.approx(DISCHARGE_TOP, rel=0.01)
    assert values["DISCHARGE_AT_TRIP_A"] == pytest.approx(DISCHARGE_TOP * SENSE_TRIP / VDD, rel=0.02)
    assert values["KEEPER_AT_TOP_A"] == pytest.approx(KEEPER_TOP, rel=0.01)

    # mean of a linear capacitance over the swing is its value at the middle of the swing
    middle_pair = 4 + 2 * ((PAIR_TRIP + VDD) / 2 - 0.4) / 1.6
    middle_ml = 20 + 8 * ((SENSE_TRIP + VDD) / 2 - 0.4) / 1.6
    assert values["PAIR_C_F"] == pytest.approx(middle_pair * 1e-15, rel=0.01)
    assert values["ML_C_F"] == pytest.approx(middle_ml * 1e-15, rel=0.01)


def test_known_gate_shares(tmp_path):
    print("reading the stack and discharge currents against their gates")
    values = model_params.row_parameters(tmp_path, write_row(tmp_path), VDD)
    for point in range(model_params.GATE_POINTS):
        expected = gate_curve(VDD * point / (model_params.GATE_POINTS - 1))
        assert values[f"STACK_GATE_{point}_X"] == pytest.approx(expected, abs=0.01), point
        assert values[f"DISCHARGE_GATE_{point}_X"] == pytest.approx(expected, abs=0.02), point


def test_current_that_falls_with_its_gate_fails(tmp_path):
    log = write_row(tmp_path)
    write_sweep(tmp_path / "model_key.data", {"i(vpn)": PAIR_PFET - STACK_TOP * (1 - gate_curve(SWEEP))})
    with pytest.raises(model_params.ParameterError):
        model_params.row_parameters(tmp_path, log, VDD)


def test_swapped_stack_runs_fail(tmp_path):
    print("swapping the stack-on and stack-off sweeps")
    log = write_row(tmp_path, swap=True)
    with pytest.raises(model_params.ParameterError, match="not positive"):
        model_params.row_parameters(tmp_path, log, VDD)


def test_missing_sweep_fails(tmp_path):
    log = write_row(tmp_path)
    (tmp_path / "model_ml_on.data").unlink()
    with pytest.raises(model_params.ParameterError, match="cannot read"):
        model_params.row_parameters(tmp_path, log, VDD)


def test_garbled_sweep_fails(tmp_path):
    log = write_row(tmp_path)
    path = tmp_path / "model_pair_on.data"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(model_params.ParameterError, match="not a number"):
        model_params.row_parameters(tmp_path, log, VDD)


def test_missing_or_garbled_capacitance_fails(tmp_path):
    log = write_row(tmp_path)
    with pytest.raises(model_params.ParameterError, match="ac_ml"):
        model_params.row_parameters(tmp_path, log.replace("ac_ml", "ac_xx"), VDD)
    with pytest.raises(model_params.ParameterError, match="garbled"):
        model_params.read_ac("ac_pn 1.0 nan?\n")


def test_capacitance_points_must_span_the_swing():
    points = np.array([[1.2, 1e-15], [1.5, 1e-15], [1.8, 1e-15]])
    with pytest.raises(model_params.ParameterError, match="do not span"):
        model_params.mean_over(points, 0.8, 1.8)


def step(edges, start=0.0, time=None):
    """A waveform of the run that ramps over 50 ps to each level (share of vdd) at each time in ns."""
    return waves.step(TIME if time is None else time, VDD, edges, start, ramp_ns=0.05)


TIME = np.arange(0, 17, 0.005) * NS


def phase_run():
    """Falling edges at 5 and 15 ns; each stage starts when its ramp begins, so a crossing at half is 25 ps in."""
    data = {"time": TIME}
    data["clk"] = step([(0.001, 1), (5, 0), (10, 1), (15, 0)])
    data["eval"] = step([(5.3, 1), (10.3, 0)])
    data["slb15"] = step([(5.8, 1), (10.5, 0)])
    data["rsl"] = step([(5.7, 1), (10.5, 0)])
    # the pair node falls from vdd to 0 over 0.5 ns from 5.9 ns, so it passes 0.8 V at 5.9 + 0.5 * 1.0 / 1.8
    data["xrep.xp7_pn"] = np.interp(TIME, np.array([0, 5.9, 6.4, 17]) * NS, [VDD, VDD, 0, 0])
    data["xrep.xp7_dg"] = step([(6.3, 1), (10.6, 0)])
    data["xrep.ml"] = np.interp(TIME, np.array([0, 6.4, 7.4, 17]) * NS, [VDD, VDD, 0, 0])
    data["lat"] = step([(7.5, 1), (10.1, 0)])
    data["match15"] = step([(7.7, 0), (8.0, 0)], start=1)
    data["wl_write"] = step([(15.6, 1)])
    return data


def test_known_phase_delays():
    values = model_params.phase_parameters(phase_run(), VDD, PAIR_TRIP, SENSE_TRIP)
    pair_fall = 5.9 + 0.5 * (VDD - PAIR_TRIP) / VDD
    replica_fall = 6.4 + 1.0 * (VDD - SENSE_TRIP) / VDD
    expected = {"CLK_EVAL_S": 0.3, "EVAL_SL_S": 0.5, "EVAL_RSL_S": 0.4, "PAIR_INVERTER_S": 6.325 - pair_fall,
                "LAT_S": 7.525 - replica_fall, "LATCH_S": 0.2, "CLK_WORDLINE_S": 0.6,
                "SL_RAMP_S": 0.05, "RSL_RAMP_S": 0.05, "GATE_RAMP_S": 0.05}
    for name, delay in expected.items():
        print(f"{name}: {values[name] / NS:.4f} ns against {delay:.4f} ns")
        assert values[name] / NS == pytest.approx(delay, abs=0.006), name


def test_latch_output_low_before_the_search_fails():
    data = phase_run()
    data["match15"] = np.zeros_like(TIME)
    with pytest.raises(model_params.ParameterError, match="not high"):
        model_params.phase_parameters(data, VDD, PAIR_TRIP, SENSE_TRIP)


def test_stage_out_of_order_fails():
    data = phase_run()
    data["lat"] = step([(6.5, 1), (10.1, 0)])
    with pytest.raises(model_params.ParameterError, match="LAT_S"):
        model_params.phase_parameters(data, VDD, PAIR_TRIP, SENSE_TRIP)


def test_header_has_every_parameter(tmp_path):
    values = {name: 1.0 + index for index, (name, _) in enumerate(model_params.PARAMETERS)}
    text = model_params.header_text(values, "tt_027C_1v80")
    assert text.startswith("// Generated by benches/model_params.py")
    assert "localparam int GATE_STEPS = 10;" in text
    assert "tt_027C_1v80" in text.split("\n")[0]
    for name, _ in model_params.PARAMETERS:
        assert f"localparam real {name} = " in text


def test_header_with_a_missing_or_bad_value_fails():
    values = {name: 1.0 for name, _ in model_params.PARAMETERS}
    del values["LAT_S"]
    with pytest.raises(model_params.ParameterError, match="LAT_S"):
        model_params.header_text(values, "tt_027C_1v80")
    values["LAT_S"] = math.nan
    with pytest.raises(model_params.ParameterError, match="LAT_S"):
        model_params.header_text(values, "tt_027C_1v80")


CYCLE_TIME = np.arange(0, 47, 0.005) * NS
# Supply currents in amperes in each cycle of the phase deck: search, write, masked search and idle
CYCLE_CURRENTS = {
    "search": {"vvdd": 1e-6, "vvdd_clk": 1e-4, "vvdd_sl": 5e-5, "vvdd_wr": 1e-6, "vvdd_rep": 2e-6,
               "vvdd_r13": 2e-6, "vvdd_r14": 12e-6, "vvdd_r15": 4e-6},
    "write": {"vvdd": 2e-6, "vvdd_clk": 6e-5, "vvdd_sl": 1e-7, "vvdd_wr": 3e-4, "vvdd_rep": 1e-7,
              "vvdd_r13": 1e-5, "vvdd_r14": 2e-5, "vvdd_r15": 3e-5},
    "masked": {"vvdd": 1e-6, "vvdd_clk": 1e-4, "vvdd_sl": 3e-5, "vvdd_wr": 1e-6, "vvdd_rep": 2e-6,
               "vvdd_r13": 1e-7, "vvdd_r14": 5e-6, "vvdd_r15": 2e-6},
    "idle": {"vvdd": 0.0, "vvdd_clk": 5e-6, "vvdd_sl": 1e-8, "vvdd_wr": 1e-8, "vvdd_rep": 1e-8,
             "vvdd_r13": 1e-6, "vvdd_r14": 2e-6, "vvdd_r15": 3e-6},
}


def cycle_step(edges, start=0.0):
    """Like step, on the time base of the whole phase deck."""
    return step(edges, start, CYCLE_TIME)


def supply_run(sign=1.0, currents=None):
    """Falling edges at 5, 15, 25, 35 and 45 ns, each crossing half supply 25 ps in, where the currents step.
    A large pulse before the first cycle must not count."""
    currents = currents or CYCLE_CURRENTS
    data = {"time": CYCLE_TIME}
    data["clk"] = cycle_step([(0.001, 1)] + [(edge, level) for cycle in range(5) for edge, level in ((5 + 10 * cycle, 0), (10 + 10 * cycle, 1))])
    data["slb15"] = cycle_step([(5.3, 1), (10.3, 0), (25.3, 1), (30.3, 0)])
    data["slb0"] = cycle_step([(5.3, 1), (10.3, 0)])
    for name in CYCLE_CURRENTS["search"]:
        wave = np.full_like(CYCLE_TIME, -1e-2)
        for index, cycle in enumerate(currents):
            inside = CYCLE_TIME >= (5.025 + 10 * index) * NS
            wave = np.where(inside, -sign * currents[cycle][name], wave)
        data[f"i({name})"] = wave
    return data


def joules(cycle, name):
    return VDD * CYCLE_CURRENTS[cycle][name] * 10 * NS


def test_known_energies():
    print("integrating constant supply currents over the search, write, masked search and idle cycles")
    values = model_params.energy_parameters(supply_run(), VDD)
    assert values["CLOCK_J"] == pytest.approx(joules("search", "vvdd_clk"), rel=0.01)
    assert values["SEARCHLINE_J"] == pytest.approx(joules("search", "vvdd_sl"), rel=0.01)
    assert values["PAIR_J"] == pytest.approx((joules("search", "vvdd_r14") - joules("search", "vvdd_r15")) / 7, rel=0.01)
    assert values["MATCHLINE_J"] == pytest.approx(
        joules("search", "vvdd_r15") - joules("search", "vvdd_r13") - values["PAIR_J"], rel=0.01)
    blocks = ("vvdd", "vvdd_clk", "vvdd_sl", "vvdd_wr", "vvdd_rep")
    rows = ("vvdd_r13", "vvdd_r14", "vvdd_r15")
    fixed = sum(joules("search", name) for name in blocks) + 16 * joules("search", "vvdd_r13")
    assert values["SEARCH_FIXED_J"] == pytest.approx(fixed, rel=0.01)

    # eight masked bits save the difference of the searchline supplies
    saved = (joules("search", "vvdd_sl") - joules("masked", "vvdd_sl")) / 8
    assert values["SEARCHLINE_BIT_J"] == pytest.approx(saved, rel=0.01)

    # the three real rows stand for sixteen
    for cycle in ("write", "idle"):
        expected = sum(joules(cycle, name) for name in blocks) + 16 / 3 * sum(joules(cycle, name) for name in rows)
        print(f"{cycle}: {values[cycle.upper() + '_J'] * 1e12:.5f} pJ against {expected * 1e12:.5f} pJ")
        assert values[f"{cycle.upper()}_J"] == pytest.approx(expected, rel=0.01)


def test_supply_that_takes_energy_back_fails():
    with pytest.raises(model_params.ParameterError, match="not positive"):
        model_params.energy_parameters(supply_run(sign=-1.0), VDD)


def test_masked_search_that_takes_more_fails():
    print("swapping the searchline currents of the search and the masked search")
    currents = {cycle: dict(values) for cycle, values in CYCLE_CURRENTS.items()}
    currents["search"]["vvdd_sl"], currents["masked"]["vvdd_sl"] = currents["masked"]["vvdd_sl"], currents["search"]["vvdd_sl"]
    with pytest.raises(model_params.ParameterError, match="SEARCHLINE_BIT_J"):
        model_params.energy_parameters(supply_run(currents=currents), VDD)


def test_masked_search_that_saves_too_much_fails():
    print("eight masked bits that save the whole searchline supply would make sixteen save twice it")
    currents = {cycle: dict(values) for cycle, values in CYCLE_CURRENTS.items()}
    currents["masked"]["vvdd_sl"] = 0.0
    with pytest.raises(model_params.ParameterError, match="saved more"):
        model_params.energy_parameters(supply_run(currents=currents), VDD)


def test_idle_cycle_as_costly_as_a_search_fails():
    currents = {cycle: dict(values) for cycle, values in CYCLE_CURRENTS.items()}
    currents["idle"] = dict(currents["search"])
    with pytest.raises(model_params.ParameterError, match="idle"):
        model_params.energy_parameters(supply_run(currents=currents), VDD)


def test_masked_searchline_that_rises_fails():
    data = supply_run()
    data["slb0"] = data["slb15"]
    with pytest.raises(model_params.ParameterError, match="masked bit rose"):
        model_params.energy_parameters(data, VDD)


def test_unmasked_searchline_that_stays_low_fails():
    data = supply_run()
    data["slb15"] = data["slb0"]
    with pytest.raises(model_params.ParameterError, match="did not rise"):
        model_params.energy_parameters(data, VDD)


def test_run_that_stops_early_fails():
    print("cutting the run before the idle cycle ends")
    data = {name: values[CYCLE_TIME < 40 * NS] for name, values in supply_run().items()}
    with pytest.raises(model_params.measure.MeasureError):
        model_params.energy_parameters(data, VDD)


def test_missing_supply_fails():
    data = supply_run()
    del data["i(vvdd_r14)"]
    with pytest.raises(model_params.measure.MeasureError, match="vvdd_r14"):
        model_params.energy_parameters(data, VDD)


def spec_corners():
    with open(ROOT / "signoff" / "rufous_match.limits.toml", "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def test_every_corner_has_committed_parameters():
    corners = spec_corners()
    print(f"looking for the parameters of {len(corners)} corners")
    assert len(corners) == 5
    for corner in corners:
        path = ROOT / "tests" / "cases" / "model_params" / corner / "rufous_match_params.svh"
        assert path.is_file(), corner
        first = path.read_text().split("\n")[0]
        assert first.startswith("// Generated by benches/model_params.py"), corner
        assert f" at {corner};" in first, corner
        for name, _ in model_params.PARAMETERS:
            assert f"localparam real {name} = " in path.read_text(), (corner, name)
