# Model runner and cell figures

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from slicesteer import model_cells, model_runner
from slicesteer import agreement
from slicesteer.agreement import POINTS, SAMPLES, error_spur
from slicesteer.model_cells import GRID, PERIOD, WEIGHTS, Cell
from slicesteer.model_runner import Tone

UNIT = 63.49e-6
LOAD = 25.0
OUTPUT_CAP = 0.15e-12
DELAY, TAU = 120e-12, 15e-12
STEP_DELAY = (5.1e-12, 2.4e-12)


def ideal_cells(changes=None):
    """Equal units, one delay and time constant, no glitch and no conductance; changes is {cell: {field: value}}."""
    cells = []
    for index, weight in enumerate(WEIGHTS):
        figures = dict(on_current=UNIT * weight, off_current=UNIT * weight, conductance=0.0,
                       rise_delay=DELAY, rise_tau=TAU, rise_charge=0.0, fall_delay=DELAY, fall_tau=TAU, fall_charge=0.0)
        figures.update((changes or {}).get(index, {}))
        cells.append(Cell(**figures))
    return cells


def state(code):
    return [int((code >> 3) > k) for k in range(7)] + [(code >> 2) & 1, (code >> 1) & 1, code & 1]


def reference_means(cells, codes, step_delay=(0.0, 0.0)):
    """Period means that the model must give: the settled level less each step's delay area, plus its glitch.

    Every cell that changes is late by the step delay of the output's direction (rise, fall) times the
    output step over the full-scale step.
    """
    pole = LOAD * (1e-12 + OUTPUT_CAP)
    levels = np.array([LOAD * sum((cell.on_current if bit else -cell.off_current) for cell, bit in zip(cells, state(code)))
                       for code in range(64)])
    full_scale = abs(levels[63] - levels[0])
    means = []
    for previous, code in zip(np.roll(codes, 1), codes):
        value = levels[code]
        extra = step_delay[0 if levels[code] >= levels[previous] else 1] * abs(levels[code] - levels[previous]) / full_scale
        for cell, old, new in zip(cells, state(previous), state(code)):
            if old != new:
                step = LOAD * (cell.on_current + cell.off_current) * (1 if new else -1)
                delay, tau, charge = ((cell.rise_delay, cell.rise_tau, cell.rise_charge) if new
                                      else (cell.fall_delay, cell.fall_tau, cell.fall_charge))
                value += (-step * (delay + extra + tau + pole) + LOAD * charge) / PERIOD
        means.append(value)
    return np.array(means)


def needs_icarus():
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("Icarus Verilog is not installed, so the model cannot be checked")


def run(tmp_path, cells, tones, points, step_delay=(0.0, 0.0)):
    model_cells.write_parameters(tmp_path / "cells.txt", cells, OUTPUT_CAP, step_delay)
    return model_runner.run_model(tmp_path, ".", tmp_path / "cells.txt", tones, points)


# fit of one transition
@pytest.mark.parametrize("direction", [1, -1])
def test_fit_recovers_known_transition(direction):
    offset = np.arange(round(PERIOD / GRID)) * GRID
    before, step, charge = 1e-3, direction * 1e-3, direction * 5e-15
    started = offset > DELAY
    current = before + step * np.where(started, 1 - np.exp(-np.where(started, offset - DELAY, 0) / TAU), 0)
    glitch = np.exp(-0.5 * ((offset - 400e-12) / 10e-12) ** 2)
    current = current + charge * glitch / (np.sum(glitch) * GRID)
    kick = 2e-5 * np.sin(2 * np.pi * offset / 300e-12) * np.exp(-offset / 200e-12)
    found = model_cells.fit_transition(offset, current + kick, kick - np.mean(kick[-600:]), before)
    print(f"delay {found.delay * 1e12:.2f} ps, tau {found.tau * 1e12:.2f} ps, charge {found.charge * 1e15:.3f} fC")
    assert found.step == pytest.approx(step, rel=1e-3)
    assert found.delay == pytest.approx(DELAY, abs=0.5e-12)
    assert found.tau == pytest.approx(TAU, rel=0.02)
    assert found.charge == pytest.approx(charge, rel=0.02)


def test_fit_fails_without_step():
    offset = np.arange(round(PERIOD / GRID)) * GRID
    with pytest.raises(ValueError, match="did not switch"):
        model_cells.fit_transition(offset, np.full(offset.size, 1e-3), np.zeros(offset.size), 1e-3)


# parameter file
def test_parameters_round_trip(tmp_path):
    cells = ideal_cells({3: {"on_current": UNIT * 8.1}})
    model_cells.write_parameters(tmp_path / "cells.txt", cells, OUTPUT_CAP, STEP_DELAY)
    read, output_cap, step_delay = model_cells.read_parameters(tmp_path / "cells.txt")
    assert [cell.on_current for cell in read] == pytest.approx([cell.on_current for cell in cells])
    assert [cell.fall_tau for cell in read] == pytest.approx([cell.fall_tau for cell in cells])
    assert output_cap == pytest.approx(OUTPUT_CAP)
    assert step_delay == pytest.approx(STEP_DELAY)


def test_parameters_missing_cell_fail(tmp_path):
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP, STEP_DELAY)
    lines = (tmp_path / "cells.txt").read_text().splitlines()
    (tmp_path / "cells.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="lacks"):
        model_cells.read_parameters(tmp_path / "cells.txt")


def test_parameters_swapped_columns_fail(tmp_path):
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP, STEP_DELAY)
    lines = (tmp_path / "cells.txt").read_text().splitlines()
    words = lines[2].split()
    words[2], words[5] = words[5], words[2]
    lines[2] = " ".join(words)
    (tmp_path / "cells.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="outside"):
        model_cells.read_parameters(tmp_path / "cells.txt")


def test_parameters_keep_small_negative_conductance(tmp_path):
    print("a cell file with a small negative output conductance reads back as written")
    cells = ideal_cells({9: {"conductance": -3.4e-9}, 8: {"conductance": 2.1e-8}})
    model_cells.write_parameters(tmp_path / "cells.txt", cells, OUTPUT_CAP, STEP_DELAY)
    read = model_cells.read_parameters(tmp_path / "cells.txt")[0]
    assert read[9].conductance == pytest.approx(-3.4e-9, rel=1e-6)
    assert read[8].conductance == pytest.approx(2.1e-8, rel=1e-6)


def test_parameters_garbled_fail(tmp_path):
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP, STEP_DELAY)
    text = (tmp_path / "cells.txt").read_text().replace("e-05", "e-0x", 1)
    (tmp_path / "cells.txt").write_text(text)
    with pytest.raises(ValueError, match="cannot read"):
        model_cells.read_parameters(tmp_path / "cells.txt")


@pytest.mark.parametrize("change, message", [("drop", "lacks"), ("5e-12 1e-9", "fall step delay"),
                                             ("1e-9 5e-12", "rise step delay"), ("5e-12", "cannot read"),
                                             ("5e-12 4.4x-12", "cannot read")])
def test_parameters_bad_step_delay_fail(tmp_path, change, message):
    print(f"a step delay line that is {change} must fail with '{message}'")
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP, STEP_DELAY)
    lines = (tmp_path / "cells.txt").read_text().splitlines()
    assert lines[1].startswith("step_delay ")
    if change == "drop":
        del lines[1]
    else:
        lines[1] = f"step_delay {change}"
    (tmp_path / "cells.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=message):
        model_cells.read_parameters(tmp_path / "cells.txt")


def test_values_missing_or_garbled_fail():
    with pytest.raises(ValueError, match="not printed"):
        model_cells.read_values("a = 1\n", ["a", "b"])
    with pytest.raises(ValueError, match="not a number"):
        model_cells.read_values("a = 1,0\n", ["a"])
    with pytest.raises(ValueError, match="twice"):
        model_cells.read_values("a = 1\na = 2\n", ["a"])



def conductance_values(drops):
    """Static-run currents: every cell on outp sinks 1 mA less its drop at the lowered output."""
    values = {"none_p": 1e-6, "none_low_p": 1e-6 - 1e-9, "output_cap": 1e-12}
    for cell, drop in enumerate(drops):
        values[f"cell{cell}_p"] = 1e-3
        values[f"cell{cell}_low_p"] = 1e-3 - drop
    return values


def conductance_found():
    step = model_cells.Transition(step=1e-4, delay=1e-10, tau=3e-11, charge=0.0)
    return [(step, step, 1e-4, 1e-4)] * model_cells.CELLS


def test_output_conductance_is_read_per_cell():
    print("a cell's output conductance is its own current step over the output step, less the baseline")
    drops = [2e-9 * (cell + 1) for cell in range(model_cells.CELLS)]
    cells = model_cells.assemble(conductance_values(drops), conductance_found())
    for cell, drop in zip(cells, drops):
        assert cell.conductance == pytest.approx((drop - 1e-9) / model_cells.CONDUCTANCE_STEP, rel=1e-6)


def test_small_negative_output_conductance_is_kept():
    print("a cell whose off switch leaks more than its on side conducts keeps its negative figure, unclamped")
    drops = [5e-9] * model_cells.CELLS
    drops[4] = -3e-9
    cells = model_cells.assemble(conductance_values(drops), conductance_found())
    assert cells[4].conductance == pytest.approx((-3e-9 - 1e-9) / model_cells.CONDUCTANCE_STEP, rel=1e-6)
    assert cells[3].conductance == pytest.approx((5e-9 - 1e-9) / model_cells.CONDUCTANCE_STEP, rel=1e-6)


@pytest.mark.parametrize("drop", [3e-6, -3e-6])
def test_implausible_output_conductance_fails(drop):
    print(f"a cell whose current moves by {drop:g} A over the output step is refused")
    drops = [5e-9] * model_cells.CELLS
    drops[4] = drop
    with pytest.raises(ValueError, match="cell 4 has an output conductance"):
        model_cells.assemble(conductance_values(drops), conductance_found())


# full-scale steps
RECORD_STEP = 1e-12


def cell_transitions():
    """Unequal rise and fall figures of every cell, as transitions() returns them."""
    found = []
    for index, weight in enumerate(WEIGHTS):
        step = 2 * UNIT * weight
        rise = model_cells.Transition(step=step, delay=190e-12 + 2e-12 * index, tau=24e-12 + 0.8e-12 * index,
                                      charge=12e-15 * weight / 8)
        fall = model_cells.Transition(step=-step, delay=191e-12 + 2.2e-12 * index, tau=24.5e-12 + 0.7e-12 * index,
                                      charge=-13e-15 * weight / 8)
        found.append((rise, fall, UNIT * weight, UNIT * weight))
    return found


def clock_kick_at(time):
    """A kick at every clock edge, 0.5 + 2n ns."""
    since = np.mod(time - 0.5e-9, PERIOD)
    return 20e-6 * np.sin(2 * np.pi * since / 150e-12) * np.exp(-since / 100e-12)


def full_scale_record(stop, edge, found, rise_extra, fall_extra):
    """(time, positive, negative) of the DAC at code 0 with every cell on at the edge and off a period later.

    Each cell steps with its own figures, its glitch just after its start, every one late by the extra of its direction.
    """
    time = np.arange(round(stop / RECORD_STEP) + 1) * RECORD_STEP
    differential = np.full(time.size, -4e-3) + clock_kick_at(time)
    for rise, fall, _, _ in found:
        for transition, start, extra in ((rise, edge, rise_extra), (fall, edge + PERIOD, fall_extra)):
            since = time - start - transition.delay - extra
            differential += transition.step * np.where(since > 0, 1 - np.exp(-np.maximum(since, 0) / transition.tau), 0)
            glitch = np.exp(-0.5 * ((since - 30e-12) / 8e-12) ** 2)
            differential += transition.charge * glitch / (np.sqrt(2 * np.pi) * 8e-12)
    return time, differential, np.zeros(time.size)


def full_scale_kick():
    """The synthetic kick after the quiet edge, less its settled mean."""
    kick = clock_kick_at(model_cells.QUIET_EDGE + np.arange(round(PERIOD / GRID)) * GRID)
    return kick - np.mean(kick[-600:])


@pytest.mark.parametrize("rise, fall", [(5e-12, 2e-12), (2e-12, 5e-12), (-3e-12, 4e-12)])
def test_step_delays_are_recovered(rise, fall):
    found = cell_transitions()
    output_cap = 0.17e-12
    lag = model_cells.LOAD * output_cap
    time, positive, negative = full_scale_record(model_cells.FULL_SCALE_STOP, model_cells.FULL_SCALE_EDGE, found,
                                                 rise + lag, fall + lag)
    found_rise, found_fall = model_cells.step_delays(time, positive - negative, full_scale_kick(), found, output_cap)
    print(f"rise {found_rise * 1e12:.3f} ps, fall {found_fall * 1e12:.3f} ps")
    assert found_rise == pytest.approx(rise, abs=0.1e-12)
    assert found_fall == pytest.approx(fall, abs=0.1e-12)


def test_centroid_of_a_cell_matches_its_fit():
    print("the centroid of one synthetic transition is its delay and time constant less its glitch over its step")
    offset = np.arange(round(PERIOD / GRID)) * GRID
    since = offset - DELAY
    current = 1e-3 + 1e-3 * np.where(since > 0, 1 - np.exp(-np.maximum(since, 0) / TAU), 0)
    current += 5e-15 * np.exp(-0.5 * ((since - 30e-12) / 8e-12) ** 2) / (np.sqrt(2 * np.pi) * 8e-12)
    centroid, step = model_cells.centroid_delay(offset, current, np.zeros(offset.size), 1e-3)
    transition = model_cells.Transition(step=1e-3, delay=DELAY, tau=TAU, charge=5e-15)
    assert step == pytest.approx(1e-3, rel=1e-3)
    assert centroid == pytest.approx(transition.centroid, abs=0.05e-12)
    assert centroid == pytest.approx(DELAY + TAU - 5e-12, abs=0.05e-12)


def test_full_scale_step_that_misses_the_cells_fails():
    found = cell_transitions()
    time, positive, negative = full_scale_record(model_cells.FULL_SCALE_STOP, model_cells.FULL_SCALE_EDGE, found, 0, 0)
    halved = [(model_cells.Transition(rise.step / 2, rise.delay, rise.tau, rise.charge), fall, on, off)
              for rise, fall, on, off in found]
    with pytest.raises(ValueError, match="full-scale rise"):
        model_cells.step_delays(time, positive - negative, full_scale_kick(), halved, 0.17e-12)


def test_full_scale_without_step_fails():
    found = cell_transitions()
    time = np.arange(round(model_cells.FULL_SCALE_STOP / RECORD_STEP) + 1) * RECORD_STEP
    with pytest.raises(ValueError, match="did not switch"):
        model_cells.step_delays(time, np.full(time.size, -4e-3), full_scale_kick(), found, 0.17e-12)


def test_full_scale_short_record_fails():
    found = cell_transitions()
    time, positive, negative = full_scale_record(model_cells.FULL_SCALE_STOP - 0.5e-9, model_cells.FULL_SCALE_EDGE,
                                                 found, 0, 0)
    with pytest.raises(ValueError, match="does not cover"):
        model_cells.step_delays(time, positive - negative, full_scale_kick(), found, 0.17e-12)


def test_full_scale_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        model_cells.read_full_scale(tmp_path / "cells_full_scale.txt")
    rows = [" time i(vsensep) i(vsensen)", " 0 1e-3 2e-3", " 1e-12 1e-3 2.0e-3", " 2e-12 1e-3 2,0e-3"]
    (tmp_path / "cells_full_scale.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError, match="not a number"):
        model_cells.read_full_scale(tmp_path / "cells_full_scale.txt")
    (tmp_path / "cells_full_scale.txt").write_text("\n".join(rows[:3]).replace("i(vsensen)", "i(vheldn)") + "\n")
    with pytest.raises(ValueError, match="has no column"):
        model_cells.read_full_scale(tmp_path / "cells_full_scale.txt")


def test_full_scale_deck_reads_the_pins_behind_the_load():
    root = Path(__file__).resolve().parents[1]
    deck = model_cells.full_scale_deck("header.spice", "netlist.spice", root).splitlines()
    print("\n".join(line for line in deck if line.startswith(("r", "c", "vsense", "xdac", "wrdata"))))
    assert f"rloadp load outp {model_cells.LOAD:g}" in deck and "cloadp outp 0 1e-12" in deck
    assert "vsensep outp pinp 0" in deck and "vsensen outn pinn 0" in deck
    assert next(line for line in deck if line.startswith("xdac")).split()[-5:-3] == ["pinp", "pinn"]
    assert "wrdata cells_full_scale.txt i(vsensep) i(vsensen)" in deck

    # every cell but the first takes its data high again for the edge at the stop
    data = {line.split()[0]: line for line in deck if line.startswith("vd") and not line.startswith("vdd")}
    stop = f"{model_cells.FULL_SCALE_STOP - 1.05e-9:.5g}"
    assert stop not in data["vd0"] and all(stop in data[f"vd{cell}"] for cell in range(1, model_cells.CELLS))


# model runs
def test_model_gives_known_spur_of_one_cell(tmp_path):
    needs_icarus()
    tone = Tone(0, 4096, (83,), (31.5,))
    codes = model_runner.codes(tone)
    fair = ideal_cells()
    wrong = ideal_cells({2: {"on_current": UNIT * 8 * 1.2, "off_current": UNIT * 8 * 1.2, "rise_charge": 4e-15,
                               "fall_charge": -3e-15}})
    fair_record, wrong_record = run(tmp_path, fair, [tone], 1)[0], run(tmp_path, wrong, [tone], 1)[0]

    # the model's period means against the reference, and the spur that the error makes
    for cells, record in ((fair, fair_record), (wrong, wrong_record)):
        assert record == pytest.approx(reference_means(cells, codes), abs=2e-9)
    fair_sfdr = model_runner.tone_sfdr(fair_record, tone, 1).sfdr_dbc
    wrong_sfdr = model_runner.tone_sfdr(wrong_record, tone, 1).sfdr_dbc
    expected = model_runner.tone_sfdr(reference_means(wrong, codes), tone, 1).sfdr_dbc
    print(f"SFDR {fair_sfdr:.2f} dBc with equal cells, {wrong_sfdr:.2f} dBc with cell 2 20 % high "
          f"(reference {expected:.2f} dBc)")
    assert wrong_sfdr == pytest.approx(expected, abs=0.01)
    assert fair_sfdr - wrong_sfdr > 3


def test_model_skew_moves_only_its_cell(tmp_path):
    needs_icarus()
    tone = Tone(0, 4096, (1001,), (31.5,))
    cells = ideal_cells({9: {"rise_delay": DELAY + 40e-12, "fall_delay": DELAY + 40e-12}})
    record = run(tmp_path, cells, [tone], 1)[0]
    assert record == pytest.approx(reference_means(cells, model_runner.codes(tone)), abs=2e-9)


@pytest.mark.parametrize("points", [1, 8])
def test_model_step_delay_gives_reference_means(tmp_path, points):
    needs_icarus()
    tone = Tone(0, 4096, (83,), (31.5,))
    codes = model_runner.codes(tone)
    cells = ideal_cells({8: {"rise_delay": DELAY + 10e-12, "fall_tau": TAU + 5e-12, "fall_charge": -2e-15}})
    delays = [(0.0, 0.0), STEP_DELAY, STEP_DELAY[::-1], (4e-12, 4e-12), (12e-12, 12e-12)]
    records = {step_delay: run(tmp_path, cells, [tone], points, step_delay)[0].reshape(-1, points).mean(axis=1)
               for step_delay in delays}
    for step_delay, means in records.items():
        assert means == pytest.approx(reference_means(cells, codes, step_delay), abs=2e-9)

    # equal delays add an error in d|d|, mostly at the third harmonic, and unequal ones one in d*d as well
    harmonics = {}
    for step_delay in delays[1:]:
        amplitude = np.abs(np.fft.rfft(records[step_delay] - records[(0.0, 0.0)]))
        harmonics[step_delay] = amplitude[[83, 2 * 83, 3 * 83]]
        print(f"rise {step_delay[0] * 1e12:.1f} ps, fall {step_delay[1] * 1e12:.1f} ps: error at the first three "
              f"harmonics {harmonics[step_delay] * 1e6} uV")
    equal, triple = harmonics[(4e-12, 4e-12)], harmonics[(12e-12, 12e-12)]
    assert triple[[0, 2]] == pytest.approx(3 * equal[[0, 2]], rel=1e-3)
    assert equal[2] / equal[0] == pytest.approx(0.2, abs=0.05)
    assert equal[1] < 0.1 * equal[2]
    for step_delay in (STEP_DELAY, STEP_DELAY[::-1]):
        assert harmonics[step_delay][1] > 0.5 * harmonics[step_delay][2]


def test_model_without_step_delay_fails(tmp_path):
    needs_icarus()
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP, STEP_DELAY)
    lines = (tmp_path / "cells.txt").read_text().splitlines()
    (tmp_path / "cells.txt").write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    print("a parameter file without its step_delay line must stop the model")
    with pytest.raises(ValueError, match="exited"):
        model_runner.run_model(tmp_path, ".", tmp_path / "cells.txt", [Tone(0, 128, (27,), (31.5,))], 4)


def test_model_missing_cell_fails(tmp_path):
    needs_icarus()
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP, STEP_DELAY)
    lines = (tmp_path / "cells.txt").read_text().splitlines()
    (tmp_path / "cells.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="exited"):
        model_runner.run_model(tmp_path, ".", tmp_path / "cells.txt", [Tone(0, 128, (27,), (31.5,))], 4)


def test_model_slow_cell_fails(tmp_path):
    needs_icarus()
    cells = ideal_cells({0: {"rise_tau": 300e-12}})
    with pytest.raises(ValueError, match="exited"):
        run(tmp_path, cells, [Tone(0, 128, (27,), (31.5,))], 4)


def test_records_garbled_fail(tmp_path):
    tones = [Tone(0, 128, (27,), (31.5,))]
    np.arange(128 * 4 - 1, dtype="<i4").tofile(tmp_path / "records.bin")
    with pytest.raises(ValueError, match="not the"):
        model_runner.read_records(tmp_path / "records.bin", tones, 4)
    with pytest.raises(ValueError, match="missing"):
        model_runner.read_records(tmp_path / "none.bin", tones, 4)


# picking the worst
def test_worst_tone_in_both_orders():
    assert model_runner.worst_tone([(83, 50.0), (85, 41.0)]) == (85, 41.0)
    assert model_runner.worst_tone([(85, 41.0), (83, 50.0)]) == (85, 41.0)
    with pytest.raises(ValueError):
        model_runner.worst_tone([])


def test_intermodulation_picks_worse_product():
    amplitude = np.zeros(2049)
    amplitude[[809, 829]] = [0.05, 0.04]
    for low, high in ((1e-4, 3e-4), (3e-4, 1e-4)):
        amplitude[[789, 849]] = [low, high]
        level, index = model_runner.intermodulation(amplitude, (809, 829))
        assert level == pytest.approx(20 * math.log10(3e-4 / 0.04))
        assert index == (789 if low > high else 849)


def test_sweep_bins():
    bins = model_runner.sweep_bins(4096)
    assert (bins[0], bins[-1], len(bins)) == (83, 1843, 881)


# error spur of the agreement bench
def test_error_spur_of_known_tone():
    tone = Tone(0, SAMPLES, (27,), (31.5,))
    codes = model_runner.codes(tone)
    time = np.arange(SAMPLES * POINTS) / POINTS
    for shift in (0, 5):
        samples = np.roll(np.repeat(codes * 3.175e-3, POINTS), shift)
        samples = samples + 1e-5 * np.sin(2 * np.pi * 9 * time / SAMPLES)
        level, index = error_spur(samples, codes)
        carrier = abs(np.fft.rfft(samples)[27])
        print(f"shift {shift}: error spur {level:.2f} dBc at bin {index}")
        assert index == 9
        assert level == pytest.approx(20 * math.log10(1e-5 / 2 * SAMPLES * POINTS / carrier), abs=0.3)


def test_switching_deck_starts_as_the_fixture():
    # the switching run must begin from the same clock phase and latch state as the benches
    root = Path(__file__).resolve().parents[1]
    fixture = (root / "benches" / "dac_fixture.inc").read_text().splitlines()
    deck = model_cells.transient_deck("header.spice", "netlist.spice", root).splitlines()

    def start(lines):
        clock = [line for line in lines if line.startswith(("vclkp", "vclkn"))]
        values = dict(pair.split("=") for line in lines if line.startswith(".ic") for pair in line.split()[1:])
        return clock, values

    fixture_clock, fixture_values = start(fixture)
    deck_clock, deck_values = start(deck)
    print(f"fixture: {len(fixture_values)} initial conditions, deck: {len(deck_values)}")
    assert deck_clock == fixture_clock and len(deck_clock) == 2
    assert deck_values == fixture_values
    for cell in range(model_cells.CELLS):
        assert float(deck_values[f"v(xdac.mp{cell})"]) < float(deck_values[f"v(xdac.mn{cell})"])


def test_agreement_runs_the_tone_deck_at_its_own_step(tmp_path):
    root = Path(__file__).resolve().parents[1]
    deck = agreement.tone_deck("header.spice", "netlist.spice", root, "tone.vvp").splitlines()
    bench = (root / "benches" / "tone.sp").read_text().splitlines()
    stop = next(line for line in bench if line.startswith("tran ")).split()[2]
    print(f"bench stops at {stop}; agreement lines: {[line for line in deck if line.startswith('tran')]}")
    assert [line for line in deck if line.startswith("tran")] == [f"tran {agreement.TONE_STEP} {stop}"]


@pytest.mark.parametrize("lines", [[], ["tran 20p 285n", "tran 10p 100n"]])
def test_agreement_refuses_a_tone_deck_without_one_tran_line(tmp_path, monkeypatch, lines):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "tone.sp").write_text("\n".join(["* tone", f'.model x d_cosim(sim_args=["{agreement.IMAGE}"])',
                                                            ".control", *lines, ".endc", ".end"]) + "\n")
    with pytest.raises(ValueError, match="tran lines"):
        agreement.tone_deck("header.spice", "netlist.spice", tmp_path, "tone.vvp")


def test_switching_deck_refuses_a_fixture_without_initial_conditions(tmp_path):
    root = Path(__file__).resolve().parents[1]
    (tmp_path / "benches").mkdir()
    fixture = (root / "benches" / "dac_fixture.inc").read_text().splitlines()
    (tmp_path / "benches" / "dac_fixture.inc").write_text(
        "\n".join(line for line in fixture if not line.startswith(".ic")) + "\n")
    with pytest.raises(ValueError, match="no .ic line"):
        model_cells.fixture_start(tmp_path)
