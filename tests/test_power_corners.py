"""Power table tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import power_corners  # noqa: E402

# Figures as macro.py prints them, from the whole run of commit 94a6ed9 at tt
TYPICAL = {"errors": 0, "energy_row_pj": 4.59, "energy_sl_pj": 1.97, "energy_clk_pj": 2.41, "energy_wr_pj": 0.06,
           "energy_wl_pj": 0.003, "idle_power_mw": 0.0053}


def figures(scale=1.0, **changes):
    values = {name: value * scale if name.startswith("energy") else value for name, value in TYPICAL.items()}
    values["energy_pj"] = sum(values[name] for name, _ in power_corners.BLOCKS)
    values["power_mw"] = values["energy_pj"] / 10
    values.update(changes)
    return values


def write_log(folder, corner, values, extra=""):
    log = power_corners.corner_log(folder, corner)
    log.parent.mkdir(parents=True)
    log.write_text(extra + "".join(f"{name} = {value:.6g}\n" for name, value in values.items()))
    return log


def test_reads_every_figure(tmp_path):
    log = write_log(tmp_path, "tt_027C_1v80", figures(), extra="searches = 24\n")
    found = power_corners.read_figures(log)
    assert found["power_mw"] == pytest.approx(0.9033)
    assert found["energy_clk_pj"] == pytest.approx(2.41)
    assert "searches" not in found


def test_missing_log_fails(tmp_path):
    with pytest.raises(power_corners.PowerError, match="cannot read"):
        power_corners.read_figures(power_corners.corner_log(tmp_path, "ss_n40C_1v62"))


def test_missing_figure_fails(tmp_path):
    values = figures()
    del values["idle_power_mw"]
    with pytest.raises(power_corners.PowerError, match="idle_power_mw"):
        power_corners.read_figures(write_log(tmp_path, "ss_n40C_1v62", values))


@pytest.mark.parametrize("garbled", ["nan", "lots"])
def test_garbled_figure_fails(tmp_path, garbled):
    log = write_log(tmp_path, "ss_n40C_1v62", figures())
    log.write_text(log.read_text().replace("power_mw = 0.9033", f"power_mw = {garbled}"))
    with pytest.raises(power_corners.PowerError, match="power_mw"):
        power_corners.read_figures(log)


def test_figure_printed_twice_fails(tmp_path):
    log = write_log(tmp_path, "ss_n40C_1v62", figures(), extra="power_mw = 0.5\n")
    with pytest.raises(power_corners.PowerError, match="twice"):
        power_corners.read_figures(log)


def test_negative_energy_fails(tmp_path):
    with pytest.raises(power_corners.PowerError, match="not positive"):
        power_corners.read_figures(write_log(tmp_path, "ss_n40C_1v62", figures(energy_wl_pj=-0.003)))


def test_blocks_must_add_up():
    power_corners.check(figures(), "tt_027C_1v80")
    with pytest.raises(power_corners.PowerError, match="add up"):
        power_corners.check(figures(energy_pj=2 * 9.033), "tt_027C_1v80")


def test_power_must_follow_the_energy_at_100_mhz():
    with pytest.raises(power_corners.PowerError, match="every 10 ns"):
        power_corners.check(figures(power_mw=2 * 0.9033), "tt_027C_1v80")


def test_idle_above_search_fails():
    with pytest.raises(power_corners.PowerError, match="idle"):
        power_corners.check(figures(idle_power_mw=1.0), "tt_027C_1v80")


def test_table_row_gives_the_model_ratio():
    header, row = power_corners.table_rows({"ff_085C_1v98": figures(1.25)}, {"ff_085C_1v98": 1.16})
    assert row[header.index("Search power (mW)")] == "1.1291"
    assert row[header.index("Model / transistors")] == "1.027"
    assert row[header.index("clk_phase (pJ)")] == "3.013"


@pytest.mark.parametrize("order", [("tt_027C_1v80", "ff_085C_1v98"), ("ff_085C_1v98", "tt_027C_1v80")])
def test_summary_names_the_highest_corner_in_either_order(order):
    values = {"tt_027C_1v80": figures(), "ff_085C_1v98": figures(1.25)}
    text = power_corners.summary({corner: values[corner] for corner in order})
    assert "highest search power is 1.129 mW at ff_085C_1v98" in text
    assert "missed at ff_085C_1v98." in text
    assert "0.903 mW" in text


def test_summary_names_wrong_outputs():
    text = power_corners.summary({"ss_n40C_1v62": figures(0.8, errors=2)})
    assert "Wrong outputs at ss_n40C_1v62" in text and "Every corner is below" in text


def test_command_fails_on_a_missing_corner(tmp_path):
    write_log(tmp_path, "tt_027C_1v80", figures())
    with pytest.raises(SystemExit) as stop:
        power_corners.main([str(tmp_path), "--commit", "abc1234", "--out", str(tmp_path / "out.rst")])
    assert stop.value.code == 1
    assert not (tmp_path / "out.rst").exists()
