# Cell timing bench

import math
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cli
from .model_bench import environment
from .model_cells import CELLS, PERIOD, WEIGHTS, edges, on_grid, read_transient, simulate, transient_deck, transitions

NAME = "cell_timing"
UNARY = range(7)
BINARY = range(7, CELLS)

# Switch gate delay by weight (ps)
# The models have no gate resistance and the core is extracted for capacitance only, so
# the poly RC of the switch gates is added here by hand, as 0.69 RC, with each finger's
# RC from the hand calculation of the core's layout document (switch gate resistance).
GATE_DELAY_PS = {8: 0.69 * 1.2, 4: 0.69 * 1.2, 2: 0.69 * 0.4, 1: 0.69 * 0.4}

# A delay outside this window (s) was read in the wrong place.
DELAY_RANGE = (0.0, 0.6e-9)


@dataclass
class Timing:
    """Times in s from a cell's retiming edge: the 50 % point of its output-current step and the crossing of its switch gates."""
    rise: float
    fall: float
    rise_gate: float
    fall_gate: float


def half_point(transition):
    """Time from the edge to 50 % of the step, from the first-order fit that puts the step through that point."""
    return transition.delay + transition.tau * math.log(2)


def gate_crossing(time, difference, edge, rising):
    """Time from the edge to the first crossing of zero by sp - sn, in the direction of the new data."""
    grid, values = on_grid(time, difference, edge, edge + PERIOD)
    sign = 1 if rising else -1
    values = sign * values
    if not values[0] < 0:
        raise ValueError(f"the switch gates already hold the new data at the edge at {edge * 1e9:.2f} ns")
    crossing = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    if not crossing.size:
        raise ValueError(f"the switch gates do not cross after the edge at {edge * 1e9:.2f} ns")
    index = crossing[0]
    step = grid[index + 1] - grid[index]
    return grid[index] + step * (-values[index]) / (values[index + 1] - values[index]) - edge


def cell_timings(time, positive, negative, gates):
    """Timing of every cell from the switching run."""
    found = transitions(time, positive, negative)
    timings = []
    for cell, (rise, fall, _, _) in enumerate(found):
        difference = gates[f"v(xdac.sp{cell})"] - gates[f"v(xdac.sn{cell})"]
        on, off = edges(cell)
        timing = Timing(rise=half_point(rise), fall=half_point(fall),
                        rise_gate=gate_crossing(time, difference, on, True),
                        fall_gate=gate_crossing(time, difference, off, False))
        for name, value in vars(timing).items():
            if not (math.isfinite(value) and DELAY_RANGE[0] < value < DELAY_RANGE[1]):
                raise ValueError(f"cell {cell}'s {name} delay of {value * 1e12:.4g} ps lies outside "
                                 f"{DELAY_RANGE[0] * 1e12:g} to {DELAY_RANGE[1] * 1e12:g} ps")
        timings.append(timing)
    return timings


def measure(path):
    time, positive, negative, gates = read_transient(path)
    return cell_timings(time, positive, negative, gates)


def spread(delays):
    """Largest minus smallest of {label: delay}, with the labels of the latest and the earliest."""
    if not delays:
        raise ValueError("no delays to compare")
    latest = max(delays, key=delays.get)
    earliest = min(delays, key=delays.get)
    return delays[latest] - delays[earliest], latest, earliest


def output_delays(timings, gate_delay=None):
    """{(cell, direction): delay} of the output currents, each with its cell's gate delay (s) added when given."""
    if len(timings) != CELLS:
        raise ValueError(f"{len(timings)} cells timed, not {CELLS}")
    delays = {}
    for cell, timing in enumerate(timings):
        extra = 0.0 if gate_delay is None else gate_delay[WEIGHTS[cell]] * 1e-12
        delays[(cell, "rise")] = timing.rise + extra
        delays[(cell, "fall")] = timing.fall + extra
    return delays


def figures(timings, gate_delay):
    """The bench's figures in ps, and the labels of the latest and earliest edges."""
    delays = output_delays(timings)
    skew, latest, earliest = spread(delays)
    rise_skew = spread({key: value for key, value in delays.items() if key[1] == "rise"})[0]
    fall_skew = spread({key: value for key, value in delays.items() if key[1] == "fall"})[0]
    unary = float(np.mean([delays[(cell, direction)] for cell in UNARY for direction in ("rise", "fall")]))
    binary_latest = max(delays[(cell, direction)] for cell in BINARY for direction in ("rise", "fall"))
    gated = spread(output_delays(timings, gate_delay))[0]
    gate_spread = spread({(cell, direction): getattr(timing, f"{direction}_gate")
                          for cell, timing in enumerate(timings) for direction in ("rise", "fall")})[0]
    values = {"skew_ps": skew, "rise_skew_ps": rise_skew, "fall_skew_ps": fall_skew, "unary_delay_ps": unary,
              "binary_late_ps": binary_latest - unary, "skew_with_gates_ps": gated, "gate_skew_ps": gate_spread}
    return {name: value * 1e12 for name, value in values.items()}, latest, earliest


def print_table(timings):
    print("* delays from the retiming edge (ps): switch gates crossing, output current at 50 %, and the lag between them")
    print("* cell weight  rise: gates current   lag  fall: gates current   lag  gate_rc")
    for cell, timing in enumerate(timings):
        print(f"* {cell:4d} {WEIGHTS[cell]:6d}       {timing.rise_gate * 1e12:6.1f} {timing.rise * 1e12:7.1f} "
              f"{(timing.rise - timing.rise_gate) * 1e12:5.1f}       {timing.fall_gate * 1e12:6.1f} "
              f"{timing.fall * 1e12:7.1f} {(timing.fall - timing.fall_gate) * 1e12:5.1f}  "
              f"{GATE_DELAY_PS[WEIGHTS[cell]]:7.2f}")


def main(argv=None):
    parser = cli.parser(NAME, "Delay from the retiming edge to the 50 % point of each cell's output-current step.")
    args = parser.parse_args(argv)
    folder = cli.folder(args)
    header, netlist, _ = environment()
    started = clock.monotonic()

    # switch each cell alone with the outputs held
    cli.progress(NAME, "simulating the DAC with each cell switched alone")
    simulate(folder / "cells_transient.sp", transient_deck(header, netlist, Path.cwd()))
    cli.progress(NAME, f"switching run done in {clock.monotonic() - started:.0f} s")

    # time every cell
    timings = measure(folder / "cells_transient.txt")
    values, latest, earliest = figures(timings, GATE_DELAY_PS)
    print_table(timings)
    print(f"* latest edge: cell {latest[0]} {latest[1]}; earliest edge: cell {earliest[0]} {earliest[1]}")
    for name, value in values.items():
        cli.figure(name, value)


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
