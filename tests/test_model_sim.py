"""Model simulation tests"""

import shutil
import tomllib
from pathlib import Path

import pytest

from benches import model_agreement, plot_search_rate

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params" / "tt_027C_1v80"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


@needs_icarus
def test_model_search_delay_at_typical(tmp_path):
    print("timing the one-mismatch search of the model with the committed tt parameters")
    delay = model_agreement.model_delay(tmp_path, PARAMS)
    assert 1.0 < delay < 2.0


@needs_icarus
def test_model_random_searches_at_typical(tmp_path):
    print("running 500 random searches, 200 masked searches and 50 idle cycles of the model")
    text = model_agreement.run_model(tmp_path, PARAMS, "model_energy", model_agreement.ENERGY_BENCH,
                                     ["+seed=5", "+searches=500", "+masked=200", "+idle=50"])
    values = model_agreement.parse_energy(text, 500, 200, 50)
    assert values["model_wrong_outputs"] == 0
    assert values["model_mode_wrong_outputs"] == 0
    assert values["model_masked_bits"] == 8
    assert 0.5 < values["model_power_mw"] < 1.5
    assert values["model_idle_power_mw"] < 0.05
    assert values["model_idle_energy_pj"] < values["model_masked_search_energy_pj"] < values["model_energy_pj"]
    assert 0 < values["model_write_energy_pj"] < values["model_energy_pj"]


@needs_icarus
def test_model_without_parameters_fails(tmp_path):
    with pytest.raises(model_agreement.BenchError, match="iverilog failed"):
        model_agreement.model_delay(tmp_path, tmp_path)


def test_power_at_known_search_rates():
    print("9 pJ a search and 0.05 pJ an idle cycle at 100 MHz")
    assert plot_search_rate.power_mw(9.0, 0.05, 1.0) == pytest.approx(0.9)
    assert plot_search_rate.power_mw(9.0, 0.05, 0.0) == pytest.approx(0.005)
    assert plot_search_rate.power_mw(9.0, 0.05, 0.25) == pytest.approx(0.25 * 0.9 + 0.75 * 0.005)


@pytest.mark.parametrize("search, idle, rate", [(9.0, 0.05, 1.5), (9.0, 0.05, -0.1), (0.0, 0.05, 0.5),
                                                (9.0, float("nan"), 0.5), (9.0, -0.05, 0.5)])
def test_bad_rate_or_energy_fails(search, idle, rate):
    with pytest.raises(plot_search_rate.RateError):
        plot_search_rate.power_mw(search, idle, rate)


def write_post(spec, text):
    folder = spec / "macro_random_search" / "tt_027C_1v80"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_transistor_figures_are_read(tmp_path):
    write_post(tmp_path, "wrong_outputs = 0\npower_mw = 0.846\nidle_power_mw = 0.0123\n")
    assert plot_search_rate.transistor_figures(tmp_path) == pytest.approx((0.846, 0.0123))


@pytest.mark.parametrize("text", ["power_mw = 0.846\n", "power_mw = 0.846\nidle_power_mw = 0.01x\n",
                                  "power_mw = 0.846\nidle_power_mw = 0.01\nidle_power_mw = 0.02\n"])
def test_missing_or_garbled_transistor_figure_fails(tmp_path, text):
    write_post(tmp_path, text)
    with pytest.raises(plot_search_rate.RateError):
        plot_search_rate.transistor_figures(tmp_path)


def test_run_folder_without_the_macro_run_fails(tmp_path):
    with pytest.raises(plot_search_rate.RateError, match="cannot read"):
        plot_search_rate.transistor_figures(tmp_path)


def test_transistor_figures_in_the_wrong_order_fail():
    plot_search_rate.check_transistors(0.846, 0.0123)
    with pytest.raises(plot_search_rate.RateError, match="not below"):
        plot_search_rate.check_transistors(0.0123, 0.846)


def test_table_puts_the_transistors_at_both_ends():
    lines = {"tt_027C_1v80": [plot_search_rate.power_mw(9.0, 0.05, rate) for rate in plot_search_rate.RATES]}
    rows = plot_search_rate.table(lines, (0.846, 0.0123))
    assert rows[1] == ["0", "0.0050", "0.0123"]
    assert rows[-1] == ["100", "0.9000", "0.8460"]
    assert rows[6][-1] == ""


def test_corners_are_those_of_the_specification():
    with open(ROOT / "signoff" / "rufous_match.limits.toml", "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle)["corner"]]
    assert sorted(plot_search_rate.CORNERS) == sorted(corners)


def test_corner_without_parameters_fails(tmp_path):
    with pytest.raises(plot_search_rate.RateError, match="no committed parameters"):
        plot_search_rate.model_energies("xx_000C_0v00", tmp_path, 10)
