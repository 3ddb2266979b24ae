# Cell timing tests

import math

import numpy as np
import pytest

from slicesteer import cell_timing
from slicesteer.cell_timing import GATE_DELAY_PS, Timing
from slicesteer.model_cells import CELLS, STOP, WEIGHTS, edges
from synthetic import uneven_time

UNIT = 63.49e-6
TAU = 15e-12
GATE_TAU = 12e-12
SUPPLY = 1.8

# known delays (s) of every cell: start of the first-order current step and the gates' crossing
RISE_START = [100e-12 + 1e-12 * cell for cell in range(CELLS)]
FALL_START = [104e-12 + 1e-12 * cell for cell in range(CELLS)]
RISE_START[9], FALL_START[9] = 125e-12, 131e-12
RISE_GATE = [60e-12 + 2e-12 * cell for cell in range(CELLS)]
FALL_GATE = [63e-12 + 2e-12 * cell for cell in range(CELLS)]


def ramp(time, start, tau):
    return np.where(time > start, 1 - np.exp(-np.maximum(time - start, 0) / tau), 0.0)


def switching_record(path, rise_start=RISE_START, fall_start=FALL_START, tau=TAU, silent=None):
    """A switching run in the layout the bench writes: each cell steps on and off alone with first-order currents.

    The silent cell's gates switch but its current stays still.
    """
    breakpoints = []
    for cell in range(CELLS):
        on, off = edges(cell)
        breakpoints += [on + rise_start[cell], off + fall_start[cell]]
    time = np.union1d(uneven_time(0.0, STOP, 2e-12, seed=3), breakpoints)

    full = 63 * UNIT
    positive = np.full(time.size, 0.0)
    columns = {}
    for cell in range(CELLS):
        on, off = edges(cell)
        state = ramp(time, on + rise_start[cell], tau) - ramp(time, off + fall_start[cell], tau)
        if cell != silent:
            positive += WEIGHTS[cell] * UNIT * state
        gates = (np.tanh((time - on - RISE_GATE[cell]) / GATE_TAU)
                 - np.tanh((time - off - FALL_GATE[cell]) / GATE_TAU) - 1)
        columns[f"v(xdac.sp{cell})"] = SUPPLY - 0.2 + 0.2 * gates
        columns[f"v(xdac.sn{cell})"] = SUPPLY - 0.2 - 0.2 * gates
    columns = {"i(vheldp)": -positive, "i(vheldn)": -(full - positive), **columns}

    lines = [" " + " ".join(f"{name:<16}" for name in ["time", *columns])]
    rows = np.column_stack([time, *columns.values()])
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    return switching_record(tmp_path_factory.mktemp("timing") / "cells_transient.txt")


def test_delays_of_known_steps(record):
    print("every cell's 50 % point is its step's start plus tau ln 2, and its gates cross where they were put")
    timings = cell_timing.measure(record)
    for cell, timing in enumerate(timings):
        print(f"cell {cell}: rise {timing.rise * 1e12:.2f} ps, fall {timing.fall * 1e12:.2f} ps, "
              f"gates {timing.rise_gate * 1e12:.2f} ps and {timing.fall_gate * 1e12:.2f} ps")
        assert timing.rise == pytest.approx(RISE_START[cell] + TAU * math.log(2), abs=0.3e-12)
        assert timing.fall == pytest.approx(FALL_START[cell] + TAU * math.log(2), abs=0.3e-12)
        assert timing.rise_gate == pytest.approx(RISE_GATE[cell], abs=0.3e-12)
        assert timing.fall_gate == pytest.approx(FALL_GATE[cell], abs=0.3e-12)


def test_figures_of_known_steps(record):
    print("the skews, the unary mean and the binary lateness of the known record")
    values, latest, earliest = cell_timing.figures(cell_timing.measure(record), GATE_DELAY_PS)
    half = TAU * math.log(2)
    delays = [start + half for start in RISE_START + FALL_START]
    unary = np.mean([start + half for start in RISE_START[:7] + FALL_START[:7]])
    print(values)
    assert latest == (9, "fall") and earliest == (0, "rise")
    assert values["skew_ps"] == pytest.approx((max(delays) - min(delays)) * 1e12, abs=0.3)
    assert values["rise_skew_ps"] == pytest.approx((RISE_START[9] - RISE_START[0]) * 1e12, abs=0.3)
    assert values["fall_skew_ps"] == pytest.approx((FALL_START[9] - FALL_START[0]) * 1e12, abs=0.3)
    assert values["unary_delay_ps"] == pytest.approx(unary * 1e12, abs=0.3)
    assert values["binary_late_ps"] == pytest.approx((FALL_START[9] + half - unary) * 1e12, abs=0.3)
    assert values["gate_skew_ps"] == pytest.approx((FALL_GATE[9] - RISE_GATE[0]) * 1e12, abs=0.3)


def test_longer_tail_moves_the_half_point(tmp_path):
    print("a slower step moves the 50 % point by the change of tau ln 2, not by the change of tau")
    timings = cell_timing.measure(switching_record(tmp_path / "cells_transient.txt", tau=30e-12))
    assert timings[4].rise == pytest.approx(RISE_START[4] + 30e-12 * math.log(2), abs=0.3e-12)


def timings_of(rise, fall):
    return [Timing(rise=up, fall=down, rise_gate=50e-12, fall_gate=50e-12) for up, down in zip(rise, fall)]


@pytest.mark.parametrize("late_first", [True, False])
def test_spread_picks_largest_and_smallest_in_either_order(late_first):
    print("the spread is the latest less the earliest wherever they sit in the list")
    rise = [130e-12] * CELLS
    fall = [132e-12] * CELLS
    if late_first:
        rise[0], fall[9] = 150e-12, 121e-12
    else:
        rise[9], fall[0] = 150e-12, 121e-12
    values, latest, earliest = cell_timing.figures(timings_of(rise, fall), {8: 0.0, 4: 0.0, 2: 0.0, 1: 0.0})
    assert values["skew_ps"] == pytest.approx(29.0)
    assert values["rise_skew_ps"] == pytest.approx(20.0)
    assert values["fall_skew_ps"] == pytest.approx(11.0)
    assert latest == ((0, "rise") if late_first else (9, "rise"))
    assert earliest == ((9, "fall") if late_first else (0, "fall"))


def test_binary_late_is_signed():
    print("binary cells ahead of the unary ones give a negative lateness")
    rise = [140e-12] * 7 + [130e-12, 128e-12, 135e-12]
    fall = [140e-12] * 7 + [130e-12, 128e-12, 133e-12]
    values, _, _ = cell_timing.figures(timings_of(rise, fall), {8: 0.0, 4: 0.0, 2: 0.0, 1: 0.0})
    assert values["unary_delay_ps"] == pytest.approx(140.0)
    assert values["binary_late_ps"] == pytest.approx(-5.0)


def test_gate_delay_is_added_per_weight():
    print("each cell's gate delay moves both of its edges, so the spread follows the weights")
    rise = [140e-12] * 7 + [136e-12, 150e-12, 152e-12]
    fall = [141e-12] * 7 + [137e-12, 150e-12, 151e-12]
    gate_delay = {8: 4.0, 4: 1.0, 2: 0.5, 1: 0.0}
    values, _, _ = cell_timing.figures(timings_of(rise, fall), gate_delay)
    assert values["skew_ps"] == pytest.approx(16.0)
    assert values["skew_with_gates_ps"] == pytest.approx(152.0 - 137.0)


def test_missing_cell_fails():
    print("nine cells or none cannot give a spread")
    with pytest.raises(ValueError, match="9 cells timed"):
        cell_timing.figures(timings_of([130e-12] * 9, [130e-12] * 9), GATE_DELAY_PS)
    with pytest.raises(ValueError, match="no delays"):
        cell_timing.spread({})


def test_missing_record_fails(tmp_path):
    print("a run that wrote no record fails")
    with pytest.raises(ValueError, match="missing"):
        cell_timing.measure(tmp_path / "cells_transient.txt")


def drop_last_column(lines):
    return [" ".join(line.split()[:-1]) for line in lines]


def garble_a_number(lines):
    return lines[:500] + [lines[500].replace("e-", "x-", 1)] + lines[501:]


def cut_short(lines):
    return lines[: len(lines) * 9 // 10]


@pytest.mark.parametrize("damage, message", [(drop_last_column, "no column"), (garble_a_number, "not a number"),
                                             (cut_short, "does not cover")])
def test_damaged_record_fails(tmp_path, damage, message):
    print(f"a record with {damage.__name__.replace('_', ' ')} fails")
    path = switching_record(tmp_path / "cells_transient.txt")
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(ValueError, match=message):
        cell_timing.measure(path)


def test_cell_that_never_switches_fails(tmp_path):
    print("a cell whose current never steps fails")
    path = switching_record(tmp_path / "cells_transient.txt", silent=8)
    with pytest.raises(ValueError, match="did not switch"):
        cell_timing.measure(path)


def test_gates_that_do_not_cross_fail():
    print("gates that never cross, or already hold the new data, fail")
    time = np.linspace(0, 4e-9, 4001)
    with pytest.raises(ValueError, match="do not cross"):
        cell_timing.gate_crossing(time, np.full(time.size, -0.3), 1e-9, True)
    with pytest.raises(ValueError, match="already hold"):
        cell_timing.gate_crossing(time, np.full(time.size, 0.3), 1e-9, True)
