# Cell parameters of the model from transistor runs

import math
import re
import subprocess
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from .record import check_record, read_wrdata

CELLS = 10
WEIGHTS = (8, 8, 8, 8, 8, 8, 8, 4, 2, 1)
PERIOD = 2e-9

# Outputs are held at the mid-scale level, 2 mA through 25 ohm below the supply.
HELD_DROP = 0.05
CONDUCTANCE_STEP = 0.05

# A cell's conductance is its own on-side conductance less that of its off switch,
# whose leak is in the baseline while the cell is off, so a small cell can come out
# a few nS negative. Anything beyond a thousandth of the 25 ohm load's conductance
# is a broken run.
CONDUCTANCE_LIMIT = 4e-5

# Clock edges at the source cross 50 % at 0.5 + 2n ns. Edge 4.5 ns is quiet and gives
# the clock kick alone; cell k turns on at the edge FIRST_EDGE + 4k ns and off 2 ns later.
# The period after the quiet edge must hold no data change, since that change's
# feedthrough would be taken off every transition with the kick.
QUIET_EDGE = 4.5e-9
FIRST_EDGE = 8.5e-9
STOP = FIRST_EDGE + 2 * CELLS * PERIOD

# The full-scale run turns every cell on at one edge and off at the next, with the
# application load. Steps at the first edge, 2.5 ns, came out 0.3 ps earlier than at
# 4.5 ns, so they wait a period longer.
LOAD = 25.0
LOAD_CAP = 1e-12
FULL_SCALE_EDGE = 4.5e-9
FULL_SCALE_STOP = FULL_SCALE_EDGE + 2 * PERIOD

# A full-scale step must carry the sum of the cells' own steps to this share.
FULL_SCALE_TOLERANCE = 0.05

# Windows of a transition, from its edge
SETTLED = (1.7e-9, 2.0e-9)
GRID = 0.5e-12

# step limit of the switching runs
STEP = 10e-12


@dataclass
class Cell:
    """One cell's figures. Currents in A, conductance in S, times in s, charge in C.

    on_current is the rise of the current into outp when the cell turns on, and
    off_current the fall of the current into outn, both with the outputs held at
    mid-scale. Each transition has its own delay from the clock edge, first-order
    time constant and glitch charge (the differential charge left over by the
    first-order step).
    """
    on_current: float
    off_current: float
    conductance: float
    rise_delay: float
    rise_tau: float
    rise_charge: float
    fall_delay: float
    fall_tau: float
    fall_charge: float


@dataclass
class Transition:
    step: float
    delay: float
    tau: float
    charge: float

    @property
    def centroid(self):
        """Time from the edge to the centroid of the step: delay and time constant, less what the glitch brings forward."""
        return self.delay + self.tau - self.charge / self.step


def dac_body(root):
    """circuits/dac.spice without its includes, since the run's netlist holds the blocks."""
    text = (Path(root) / "circuits" / "dac.spice").read_text()
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt slicesteer_dac") for line in lines):
        raise ValueError("circuits/dac.spice holds no slicesteer_dac")
    return "\n".join(lines)


def edges(cell):
    """Retiming edges at which the cell turns on and off."""
    on = FIRST_EDGE + 2 * cell * PERIOD
    return on, on + PERIOD


def data_source(changes):
    """PWL of a cell's data from (edge, level) pairs: it changes 1 ns before each edge, in the masters' window."""
    points = [(0.0, 0)]
    for edge, level in changes:
        start = edge - 1.05e-9
        points += [(start, 1 - level), (start + 100e-12, level)]
    return points


def pwl(points, high):
    return " ".join(f"{time:.5g} {f'{{{high}}}' if level else '0'}" for time, level in points)


def fixture_start(root):
    """The clock sources and the initial conditions of benches/dac_fixture.inc, so that this run starts as the benches do.

    The clock starts high, so the masters hold at time zero, and each master starts at code 0. A balanced latch
    would leave both switches of every cell half on, and vbn would settle for 100 ns after the latches resolve.
    """
    path = Path(root) / "benches" / "dac_fixture.inc"
    starts = ("vclkp ", "vclkn ", "rclkp ", "rclkn ", ".ic ")
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith(starts)]
    missing = [start.strip() for start in starts if not any(line.lower().startswith(start) for line in lines)]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)} line")
    return lines


def switching_deck(title, header, netlist, root, outputs, pins, changes, saved, stop, record):
    """The whole DAC from the benches' start, its outputs on the given lines, each cell's data from its (edge, level) pairs."""
    lines = [f"* model cells, {title}", f'.include "{header}"', f'.include "{netlist}"', dac_body(root),
             ".options klu", "vdd vdd 0 {vdd}", "vref refsupply 0 {vdd}", "iref refsupply iref 50u",
             *outputs, *fixture_start(root)]
    for cell in range(CELLS):
        points = data_source(changes[cell])
        lines += [f"vd{cell} d{cell}_source 0 pwl({pwl(points, 'vdd')})",
                  f"vdb{cell} db{cell}_source 0 pwl({pwl([(t, 1 - v) for t, v in points], 'vdd')})",
                  f"rd{cell} d{cell}_source d{cell} 50", f"rdb{cell} db{cell}_source db{cell} 50"]
    lines.append("xdac " + " ".join(f"d{cell}" for cell in range(CELLS)) + " "
                 + " ".join(f"db{cell}" for cell in range(CELLS)) + f" clkp clkn 0 iref {pins} vdd 0 slicesteer_dac")
    lines += [".control", "set num_threads=1", f"save {' '.join(saved)}",
              f"tran {STEP * 1e12:.3g}p {stop * 1e9:.4g}n", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {record} " + " ".join(column(name) for name in saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def column(name):
    """wrdata's name of a saved vector: i(source) for a branch, v(node) for a node."""
    return f"i({name.split('#')[0]})" if name.endswith("#branch") else f"v({name})"


def transient_deck(header, netlist, root):
    """The whole DAC with its outputs held at mid-scale, each cell switched on and off alone."""
    outputs = [f"vheldp outp 0 {{vdd-{HELD_DROP}}}", f"vheldn outn 0 {{vdd-{HELD_DROP}}}"]
    changes = [list(zip(edges(cell), (1, 0))) for cell in range(CELLS)]
    saved = ["vheldp#branch", "vheldn#branch"] + [f"xdac.{side}{cell}" for cell in range(CELLS) for side in ("sp", "sn")]
    return switching_deck("switching of each cell", header, netlist, root, outputs, "outp outn", changes, saved, STOP,
                          "cells_transient.txt")


def full_scale_deck(header, netlist, root):
    """The whole DAC with the application load, every cell switched on and off at once.

    Each output's current is read in a 0 V source at the DAC's pin, so it is the
    current of the load resistor and capacitor together and the load's pole does
    not enter it. Only the core's own output capacitance lies between the switches and the source.
    """
    outputs = ["vload load 0 {vdd}", f"rloadp load outp {LOAD:g}", f"rloadn load outn {LOAD:g}",
               f"cloadp outp 0 {LOAD_CAP:g}", f"cloadn outn 0 {LOAD_CAP:g}",
               "vsensep outp pinp 0", "vsensen outn pinn 0"]

    # Cells 1 to 9 take their data high again for the edge at the stop. Each cell's
    # own fall holds the next cell's data change, so the full-scale fall must hold them too.
    changes = [[(FULL_SCALE_EDGE, 1), (FULL_SCALE_EDGE + PERIOD, 0)] + ([(FULL_SCALE_STOP, 1)] if cell else [])
               for cell in range(CELLS)]
    return switching_deck("full-scale steps into the load", header, netlist, root, outputs, "pinp pinn", changes,
                          ["vsensep#branch", "vsensen#branch"], FULL_SCALE_STOP, "cells_full_scale.txt")


def static_deck(header, netlist, vdd, high, low):
    """Bias and core with the switch gates held: each cell alone on outp, at two output levels, and the output capacitance."""
    lines = [f"* model cells, currents and output conductance", f'.include "{header}"', f'.include "{netlist}"',
             "vdd vdd 0 {vdd}", "vref refsupply 0 {vdd}", "iref refsupply iref 50u",
             f"vheldp outp 0 dc {{vdd-{HELD_DROP}}} ac 0", f"vheldn outn 0 dc {{vdd-{HELD_DROP}}} ac 0",
             "xbias iref vbn vbp vtail vdd 0 slicesteer_bias",
             "xcore " + " ".join(f"sp{cell}" for cell in range(CELLS)) + " "
             + " ".join(f"sn{cell}" for cell in range(CELLS)) + " outp outn vbn vbp vdd 0 slicesteer_core"]
    for cell in range(CELLS):
        lines += [f"vsp{cell} sp{cell} 0 {low[cell]:.6f}", f"vsn{cell} sn{cell} 0 {high[cell]:.6f}"]
    lines += [".control", "set num_threads=1"]
    held, lowered = f"{vdd - HELD_DROP:.6f}", f"{vdd - HELD_DROP - CONDUCTANCE_STEP:.6f}"

    def measure(name):
        return ["op", f"let {name}_p = -i(vheldp)", f"let {name}_n = -i(vheldn)", f"print {name}_p {name}_n"]

    # every cell on outn, at both levels of outp
    lines += measure("none")
    lines += [f"alter vheldp dc = {lowered}"] + measure("none_low") + [f"alter vheldp dc = {held}"]

    # each cell alone on outp
    for cell in range(CELLS):
        lines += [f"alter vsp{cell} dc = {high[cell]:.6f}", f"alter vsn{cell} dc = {low[cell]:.6f}"]
        lines += measure(f"cell{cell}")
        lines += [f"alter vheldp dc = {lowered}"] + measure(f"cell{cell}_low") + [f"alter vheldp dc = {held}"]
        lines += [f"alter vsp{cell} dc = {low[cell]:.6f}", f"alter vsn{cell} dc = {high[cell]:.6f}"]

    # capacitance of outp with half the cells on it
    for cell in range(0, CELLS, 2):
        lines += [f"alter vsp{cell} dc = {high[cell]:.6f}", f"alter vsn{cell} dc = {low[cell]:.6f}"]
    lines += ["alter vheldp acmag = 1", "ac lin 1 100meg 100meg",
              "let output_cap = -imag(i(vheldp))/(2*pi*real(frequency))", "print output_cap",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(path, text):
    path = Path(path)
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=path.parent)
    log = path.with_suffix(".log")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise ValueError(f"ngspice failed on {path.name}; see {log.name}")
    return done.stdout


def read_values(text, names):
    """{name: value} of lines 'name = value' that ngspice echoed; each exactly once and finite."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in found:
            raise ValueError(f"{name} is printed twice")
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"{name} is not printed")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{name} is {found[name]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{name} is {values[name]}")
    return values


def on_grid(time, signal, start, stop):
    grid = start + np.arange(round((stop - start) / GRID)) * GRID
    if time[0] > start or time[-1] < stop - GRID:
        raise ValueError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not cover {start:.4g} s to {stop:.4g} s")
    return grid, np.interp(grid, time, signal)


def fit_transition(offset, current, kick, before):
    """Delay, time constant and glitch charge of one transition.

    offset is the time from the retiming edge, current the differential output
    current over one period on that grid, kick the same period after a quiet edge
    (its settled mean removed), and before the settled current ahead of the edge.
    The tail from 60 % to 95 % of the step gives the time constant; the delay puts
    the first-order step through the 50 % point. What the first-order step leaves,
    integrated over the period, is the glitch charge.
    """
    own = current - kick
    settled = (offset >= SETTLED[0]) & (offset < SETTLED[1])
    after = float(np.mean(own[settled]))
    step = after - before
    if abs(step) < 1e-6:
        raise ValueError(f"the step is only {step:.3g} A, so the cell did not switch")
    progress = (own - before) / step

    # 50 % crossing
    crossing = np.flatnonzero((progress[:-1] < 0.5) & (progress[1:] >= 0.5))
    if not crossing.size:
        raise ValueError("the output never crosses half its step")
    index = crossing[0]
    half = offset[index] + GRID * (0.5 - progress[index]) / (progress[index + 1] - progress[index])

    # time constant from the tail
    tail = (offset > half) & (progress > 0.6) & (progress < 0.95)
    if np.count_nonzero(tail) < 5:
        raise ValueError("the tail of the step is too short to fit")
    slope = np.polyfit(offset[tail], np.log(1 - progress[tail]), 1)[0]
    if not slope < 0:
        raise ValueError(f"the tail does not decay (slope {slope:.3g} per s)")
    tau = -1 / slope
    delay = half - tau * math.log(2)

    # glitch charge
    started = offset > delay
    first_order = before + step * np.where(started, 1 - np.exp(-np.where(started, offset - delay, 0) / tau), 0)
    charge = float(np.sum(own - first_order) * GRID)
    return Transition(step=step, delay=delay, tau=tau, charge=charge)


def centroid_delay(offset, current, kick, before):
    """Time from the retiming edge to the centroid of a step, and the step.

    The arguments are those of fit_transition. The centroid is the integral over
    the period of the part of the step still to come, which for a cell's own
    transition is its delay and time constant less its glitch charge over its step.
    """
    own = current - kick
    settled = (offset >= SETTLED[0]) & (offset < SETTLED[1])
    step = float(np.mean(own[settled])) - before
    if abs(step) < 1e-6:
        raise ValueError(f"the step is only {step:.3g} A, so the cells did not switch")
    remaining = 1 - (own - before) / step

    # trapezoids, since a plain sum counts the half sample at the edge
    return float((np.sum(remaining) - (remaining[0] + remaining[-1]) / 2) * GRID), step


def read_transient(path):
    """Currents drawn from outp and outn, and the gate levels, from cells_transient.txt."""
    names = ["i(vheldp)", "i(vheldn)"] + [f"v(xdac.{side}{cell})" for cell in range(CELLS) for side in ("sp", "sn")]
    time, *columns = read_wrdata(path, names)
    time, *columns = check_record(time, *columns)
    gates = {name: column for name, column in zip(names[2:], columns[2:])}
    return time, -columns[0], -columns[1], gates


def settled_step(time, current, edge):
    """Change of a current across an edge, each side read where the period has settled."""
    _, ahead = on_grid(time, current, edge - 0.3e-9, edge)
    _, after = on_grid(time, current, edge + SETTLED[0], edge + SETTLED[1])
    return float(np.mean(after) - np.mean(ahead))


def read_full_scale(path):
    """Currents into the DAC's outp and outn pins from cells_full_scale.txt."""
    time, positive, negative = check_record(*read_wrdata(path, ["i(vsensep)", "i(vsensen)"]))
    return time, positive, negative


def grid_offset():
    return np.arange(round(PERIOD / GRID)) * GRID


def clock_kick(time, differential):
    """Differential current of the period after the quiet edge, less its settled mean."""
    offset = grid_offset()
    _, quiet = on_grid(time, differential, QUIET_EDGE, QUIET_EDGE + PERIOD)
    quiet = quiet[:offset.size]
    return quiet - float(np.mean(quiet[(offset >= SETTLED[0]) & (offset < SETTLED[1])]))


def period_after(time, differential, edge):
    """Settled current ahead of an edge, and the period after it on the grid."""
    offset = grid_offset()
    _, ahead = on_grid(time, differential, edge - 0.3e-9, edge)
    _, current = on_grid(time, differential, edge, edge + PERIOD)
    return float(np.mean(ahead)), current[:offset.size]


def transitions(time, positive, negative):
    """Each cell's rise and fall, and the currents that it steers, from the switching run.

    Returns (rise, fall, on_current, off_current) for every cell: the fits of the
    differential current, the rise of the current into outp and the fall of the
    current into outn when the cell's data go high, each the mean of its rise and fall.
    """
    differential = positive - negative
    offset = grid_offset()
    kick = clock_kick(time, differential)

    found = []
    for cell in range(CELLS):
        fits = []
        for edge in edges(cell):
            before, current = period_after(time, differential, edge)
            fits.append(fit_transition(offset, current, kick, before))
        on, off = edges(cell)
        on_current = (settled_step(time, positive, on) - settled_step(time, positive, off)) / 2
        off_current = (settled_step(time, negative, off) - settled_step(time, negative, on)) / 2
        found.append((*fits, on_current, off_current))
    return found


def step_delays(time, differential, kick, cells, output_cap):
    """Extra delay of the full-scale rise and fall over what the cells' own figures predict, in s.

    differential is the full-scale run's current, kick that of the switching
    run, since only its charge enters a centroid and the load leaves that charge
    as it is. cells are the (rise, fall, ...) figures of transitions(). Each
    full-scale step's centroid is set against the centroid of the cells' own
    transitions weighted by their steps. The current at the pins lags the
    switches by the load resistance times the core's own output capacitance,
    which the model's output pole holds already, so that lag is taken off. The
    step itself must match the sum of the cells' steps, so that a record read
    in the wrong place fails.
    """
    offset = grid_offset()
    extra = []
    for direction, start in enumerate((FULL_SCALE_EDGE, FULL_SCALE_EDGE + PERIOD)):
        before, current = period_after(time, differential, start)
        centroid, step = centroid_delay(offset, current, kick, before)
        own = [figures[direction] for figures in cells]
        total = sum(transition.step for transition in own)
        if abs(step - total) > FULL_SCALE_TOLERANCE * abs(total):
            name = ("rise", "fall")[direction]
            raise ValueError(f"the full-scale {name} at {start * 1e9:.4g} ns steps {step * 1e3:.4g} mA where the "
                             f"cells' own steps add to {total * 1e3:.4g} mA")
        predicted = sum(transition.step * transition.centroid for transition in own) / total
        extra.append(centroid - LOAD * output_cap - predicted)
    return tuple(extra)


def gate_levels(time, gates):
    """High and low level of each cell's switch gates, settled, from the switching run."""
    high, low = [], []
    for cell in range(CELLS):
        on, _ = edges(cell)
        when = on + SETTLED[1] - 0.1e-9
        quiet = QUIET_EDGE + SETTLED[1] - 0.1e-9
        on_level = float(np.interp(when, time, gates[f"v(xdac.sp{cell})"]))
        off_level = float(np.interp(quiet, time, gates[f"v(xdac.sp{cell})"]))
        other_high = float(np.interp(quiet, time, gates[f"v(xdac.sn{cell})"]))
        other_low = float(np.interp(when, time, gates[f"v(xdac.sn{cell})"]))
        if not (on_level - off_level > 0.2 and other_high - other_low > 0.2):
            raise ValueError(f"cell {cell}'s switch gates do not swing: sp {off_level:.3f} V to {on_level:.3f} V, "
                             f"sn {other_high:.3f} V to {other_low:.3f} V")
        high.append((on_level + other_high) / 2)
        low.append((off_level + other_low) / 2)
    return high, low


def static_figures(text):
    names = ["none_p", "none_n", "none_low_p", "none_low_n", "output_cap"]
    for cell in range(CELLS):
        names += [f"cell{cell}_p", f"cell{cell}_n", f"cell{cell}_low_p", f"cell{cell}_low_n"]
    values = read_values(text, names)
    if not values["output_cap"] > 0:
        raise ValueError(f"the output capacitance is {values['output_cap']} F")
    return values


def assemble(values, found):
    """Cells from the switching run, with each core cell's output conductance from the static run.

    A cell may steer the wrong way (its currents then come out negative), since
    the model must show what the transistors do; only the whole DAC's direction
    is checked, against a sign slip in the measurement.
    """
    baseline_conductance = (values["none_p"] - values["none_low_p"]) / CONDUCTANCE_STEP
    cells = []
    for cell, (rise, fall, on_current, off_current) in enumerate(found):
        conductance = (values[f"cell{cell}_p"] - values[f"cell{cell}_low_p"]) / CONDUCTANCE_STEP - baseline_conductance
        if abs(conductance) > CONDUCTANCE_LIMIT:
            raise ValueError(f"cell {cell} has an output conductance of {conductance:.4g} S, beyond the "
                             f"{CONDUCTANCE_LIMIT:.0e} S that a cell of 63 units can have")
        cells.append(Cell(on_current=on_current, off_current=off_current, conductance=conductance,
                          rise_delay=rise.delay, rise_tau=rise.tau, rise_charge=rise.charge,
                          fall_delay=fall.delay, fall_tau=fall.tau, fall_charge=fall.charge))
    if not (sum(cell.on_current for cell in cells) > 0 and sum(cell.off_current for cell in cells) > 0):
        raise ValueError("the DAC's full scale steers into outn as the code rises, so a current's sign is wrong")
    return cells


FIELDS = [item.name for item in fields(Cell)]

# Ranges that a cell's figures must lie in, so that a column read in the wrong
# place fails instead of giving a model of something else.
RANGES = {"on_current": (-2e-3, 2e-3), "off_current": (-2e-3, 2e-3), "conductance": (-CONDUCTANCE_LIMIT, CONDUCTANCE_LIMIT),
          "rise_delay": (0.0, 1e-9), "rise_tau": (1e-13, 4e-10), "rise_charge": (-1e-12, 1e-12),
          "fall_delay": (0.0, 1e-9), "fall_tau": (1e-13, 4e-10), "fall_charge": (-1e-12, 1e-12)}
STEP_DELAY_RANGE = (-50e-12, 50e-12)
STEP_DELAYS = ("rise", "fall")


def write_parameters(path, cells, output_cap, step_delay):
    """The model's parameter file: the globals, each on its own line in this order, then one line per cell.

    step_delay is the (rise, fall) pair of extra delays of a full-scale step.
    """
    lines = [f"output_cap {output_cap:.9e}", "step_delay " + " ".join(f"{value:.9e}" for value in step_delay)]
    lines += [f"cell {index} " + " ".join(f"{getattr(cell, name):.9e}" for name in FIELDS) for index, cell in enumerate(cells)]
    Path(path).write_text("\n".join(lines) + "\n")

    # read it back, so that the model never runs on figures out of range
    read_parameters(path)


def read_parameters(path):
    """Cells, output capacitance and full-scale step delays from a parameter file; every cell once, every number finite."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    output_cap, step_delay, cells = None, None, {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "output_cap" and len(words) == 2:
                output_cap = float(words[1])
            elif words[0] == "step_delay" and len(words) == 1 + len(STEP_DELAYS):
                step_delay = tuple(float(word) for word in words[1:])
            elif words[0] == "cell" and len(words) == 2 + len(FIELDS):
                index = int(words[1])
                if index in cells or not 0 <= index < CELLS:
                    raise ValueError
                cells[index] = Cell(*(float(word) for word in words[2:]))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {line!r}") from None
    if output_cap is None or step_delay is None or sorted(cells) != list(range(CELLS)):
        raise ValueError(f"{path} lacks the output capacitance, the step delay or a cell")
    if not 0 < output_cap < 1e-11:
        raise ValueError(f"{path}: the output capacitance {output_cap:.4g} F is out of range")
    low, high = STEP_DELAY_RANGE
    for name, value in zip(STEP_DELAYS, step_delay):
        if not (math.isfinite(value) and low <= value <= high):
            raise ValueError(f"{path}: the {name} step delay {value:.4g} s lies outside {low:g} to {high:g}")
    for index, cell in cells.items():
        for name in FIELDS:
            value, (low, high) = getattr(cell, name), RANGES[name]
            if not (math.isfinite(value) and low <= value <= high):
                raise ValueError(f"{path}: cell {index}'s {name} {value:.4g} lies outside {low:g} to {high:g}")
        if min(abs(cell.on_current), abs(cell.off_current)) < 1e-6:
            raise ValueError(f"{path}: cell {index} steers less than 1 uA")
    return [cells[index] for index in range(CELLS)], output_cap, step_delay


def characterise(folder, header, netlist, root, vdd, progress):
    """Simulate the blocks of this corner and draw; return the cells, the output capacitance and the step delays."""
    folder = Path(folder)
    progress("simulating the DAC with each cell switched alone")
    simulate(folder / "cells_transient.sp", transient_deck(header, netlist, root))
    time, positive, negative, gates = read_transient(folder / "cells_transient.txt")
    found = transitions(time, positive, negative)
    high, low = gate_levels(time, gates)
    kick = clock_kick(time, positive - negative)

    progress("simulating the DAC's full-scale steps into the load")
    simulate(folder / "cells_full_scale.sp", full_scale_deck(header, netlist, root))
    full_time, full_positive, full_negative = read_full_scale(folder / "cells_full_scale.txt")

    progress("simulating the bias and core with the switches held")
    values = static_figures(simulate(folder / "cells_static.sp", static_deck(header, netlist, vdd, high, low)))
    output_cap = values["output_cap"]
    delays = step_delays(full_time, full_positive - full_negative, kick, found, output_cap)
    return assemble(values, found), output_cap, delays
