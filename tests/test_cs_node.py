# Common-source capacitance tests

import shutil
import subprocess

import pytest

from slicesteer.cs_node import measure_lines, probe_lines, read_capacitances, worst_ratio


def ngspice():
    """ngspice's path; without it these checks cannot run, so they fail."""
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not installed, so the capacitance reading cannot be checked")
    return path


def test_known_capacitors_are_read_through_their_resistors(tmp_path):
    print("two RC nodes give back their capacitors, not their conductances")
    nodes = {0: "first", 1: "second"}
    lines = ["* known capacitors", "iinj0 0 first dc 0 ac 0", "iinj1 0 second dc 0 ac 0",
             "rfirst first 0 1k", "cfirst first 0 50f", "rsecond second 0 200", "csecond second 0 20f",
             ".control", *measure_lines(nodes), ".endc", ".end"]
    deck = tmp_path / "known.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run([ngspice(), "-b", str(deck)], capture_output=True, text=True)
    found = read_capacitances(done.stdout, [0, 1])
    assert found[0] == pytest.approx(50, rel=0.005)
    assert found[1] == pytest.approx(20, rel=0.005)


def test_a_grounded_neighbour_hides_its_capacitor(tmp_path):
    print("a node behind 1 kohm adds its capacitor to the reading unless it is grounded")
    nodes = {0: "node"}
    readings = {}
    for grounded in ((), ["behind"]):
        lines = ["* neighbour", *probe_lines(nodes, grounded), "cnode node 0 30f", "rlink node behind 1k",
                 "cbehind behind 0 100f", "rnode node 0 100", ".control", *measure_lines(nodes), ".endc", ".end"]
        deck = tmp_path / f"neighbour{len(grounded)}.sp"
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run([ngspice(), "-b", str(deck)], capture_output=True, text=True)
        readings[bool(grounded)] = read_capacitances(done.stdout, [0])[0]
    assert readings[True] == pytest.approx(30, rel=0.005)
    assert readings[False] > 40


def test_worst_ratio_in_either_order():
    print("the cell with the largest extracted-to-schematic ratio is picked wherever it stands")
    schematic = {0: 40.0, 1: 20.0, 2: 5.0}
    for high in (0, 2):
        extracted = {cell: value * 1.02 for cell, value in schematic.items()}
        extracted[high] = schematic[high] * 1.2
        cell, ratio = worst_ratio(extracted, schematic)
        assert cell == high
        assert ratio == pytest.approx(1.2)


def test_ratio_needs_the_same_cells():
    print("a cell missing from one side fails")
    with pytest.raises(ValueError, match="differ"):
        worst_ratio({0: 1.0, 1: 1.0}, {0: 1.0})


def test_missing_and_garbled_values_fail():
    print("a missing, repeated, garbled or negative capacitance fails")
    good = "cs_cap_ff_0 = 4.5E+01\ncs_cap_ff_1 = 5.1E+00\n"
    assert read_capacitances(good, [0, 1]) == {0: 45.0, 1: 5.1}
    with pytest.raises(ValueError, match="no capacitance"):
        read_capacitances("cs_cap_ff_0 = 4.5E+01\n", [0, 1])
    with pytest.raises(ValueError, match="twice"):
        read_capacitances(good + "cs_cap_ff_1 = 5.1E+00\n", [0, 1])
    with pytest.raises(ValueError, match="not a number"):
        read_capacitances("cs_cap_ff_0 = 4.5E+0x\ncs_cap_ff_1 = 5\n", [0, 1])
    with pytest.raises(ValueError, match="capacitance of"):
        read_capacitances("cs_cap_ff_0 = -4.5\ncs_cap_ff_1 = 5\n", [0, 1])
