# Latch coupling measurement tests

import os
import subprocess
import sys
from pathlib import Path

import pytest

from slicesteer.latch_coupling import CELLS, capacitors, compare, couplings, farads, read_lines, subcircuit

ROOT = Path(__file__).resolve().parents[1]
PORTS = "dp dn ckp ckn qp qn rz vtail vdd vss"


def netlist(extra=None, schematic=False):
    """Four latches, each with a wiring capacitor or the given capacitor lines."""
    extra = extra or {}
    text = []
    for cell in CELLS:
        text.append(f".subckt {cell} {PORTS}")
        text.append("X0 qn dp ntrack vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15")
        if not schematic:
            text.append("Cw0 vdd vss 1.2e-15")
        text += extra.get(cell, [])
        text.append(f".ends {cell}")
    return "\n".join(text) + "\n"


def figures(tmp_path, layout, schematic):
    (tmp_path / "layout.spice").write_text(layout)
    (tmp_path / "latch.spice").write_text(schematic)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "layout.spice"), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "slicesteer.latch_coupling", "--schematic", str(tmp_path / "latch.spice")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr, end="")
    if done.returncode != 0:
        return None
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def test_values_with_units():
    assert farads("0.25f") == pytest.approx(0.25e-15)
    assert farads("2.5e-16") == pytest.approx(0.25e-15)
    assert farads("250a") == pytest.approx(0.25e-15)
    with pytest.raises(ValueError):
        farads("many")


def test_parallel_capacitors_add_in_either_order():
    body = ["C1 nhold qp 0.2f", "C2 qp nhold 0.1f", "C3 ckn qn 0.05f"]
    found = couplings(capacitors(body))
    assert found[("nhold", "qp")] == pytest.approx(0.3e-15)
    assert found[("ckn", "qn")] == pytest.approx(0.05e-15)
    assert found[("ntrack", "qp")] == 0.0


@pytest.mark.parametrize("first,second", [(0.12, -0.4), (-0.4, 0.12)])
def test_worst_change_in_both_orders(first, second):
    schematic = couplings(capacitors(["C1 nhold qp 0.5f", "C2 ntrack qn 0.5f"]))
    layout = couplings(capacitors([f"C1 nhold qp {0.5 + first}f", f"C2 ntrack qn {0.5 + second}f"]))
    changes, worst = compare(layout, schematic)
    assert changes[worst] == pytest.approx(-0.4e-15)


def test_script_reads_known_coupling(tmp_path):
    layout = netlist({"slicesteer_latch2": ["Cw1 nhold qn 0.18f", "Cw2 ntrack qp 0.05f"],
                      "slicesteer_latch8": ["Cw1 qp ckn 0.07f"]})
    found = figures(tmp_path, layout, netlist(schematic=True))
    assert found["coupling_ff"] == pytest.approx(0.18, abs=1e-6)
    assert found["imbalance_ff"] == pytest.approx(0.18, abs=1e-6)


def test_schematic_capacitors_are_taken_off(tmp_path):
    layout = netlist({"slicesteer_latch1": ["Cw1 nhold qp 0.5f"]})
    schematic = netlist({"slicesteer_latch1": ["cwire nhold qp 0.45f"]}, schematic=True)
    found = figures(tmp_path, layout, schematic)
    assert found["coupling_ff"] == pytest.approx(0.05, abs=1e-6)


def test_schematic_netlist_fails(tmp_path):
    assert figures(tmp_path, netlist(schematic=True), netlist(schematic=True)) is None


def test_missing_cell_fails(tmp_path):
    layout = netlist().replace("slicesteer_latch4", "slicesteer_latch5")
    assert figures(tmp_path, layout, netlist(schematic=True)) is None


def test_garbled_value_fails(tmp_path):
    layout = netlist({"slicesteer_latch4": ["Cw1 nhold qp lots"]})
    assert figures(tmp_path, layout, netlist(schematic=True)) is None


def test_include_is_followed(tmp_path):
    (tmp_path / "inner.spice").write_text(netlist())
    (tmp_path / "outer.spice").write_text('* cells\n.include "inner.spice"\n')
    lines = read_lines(tmp_path / "outer.spice")
    assert subcircuit(lines, "slicesteer_latch1")
