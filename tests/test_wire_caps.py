"""Wire capacitance summary"""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "wire_caps.py"
sys.path.insert(0, str(SCRIPT.parent))
import wire_caps  # noqa: E402

NETLIST = """* small extracted cell
.subckt cell a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 a b 1f
C1 a vss 2e-15
Cw2 b vss 500a
.ends
"""


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_coupling_counts_on_both_nets(tmp_path):
    print("summing a three-capacitor netlist")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    totals = wire_caps.read_caps(str(netlist))
    assert totals["a"] == pytest.approx(3.0)
    assert totals["b"] == pytest.approx(1.5)
    assert totals["vss"] == pytest.approx(2.5)


def test_prints_each_net_and_the_total(tmp_path):
    print("running the script on two nets")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    result = run(str(netlist), "b", "a")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["b_fF = 1.500", "a_fF = 3.000", "all_fF = 3.500"]


@pytest.mark.parametrize("text, expected", [("4.5e-16", 4.5e-16), ("0.45f", 4.5e-16), ("450a", 4.5e-16), ("2pF", 2e-12)])
def test_suffixes(text, expected):
    assert wire_caps.farads(text) == pytest.approx(expected)


def test_garbled_value_fails(tmp_path):
    print("checking that a garbled value stops the run")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST.replace("500a", "5oo"))
    result = run(str(netlist), "a")
    assert result.returncode != 0
    assert "not a capacitance" in result.stderr


def test_unknown_net_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(NETLIST)
    result = run(str(netlist), "a", "ml")
    assert result.returncode != 0
    assert "ml" in result.stderr


def test_missing_or_empty_netlist_fails(tmp_path):
    assert run(str(tmp_path / "none.spice"), "a").returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a\n.ends\n")
    assert run(str(empty), "a").returncode != 0
