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


def reference_means(cells, codes):
    """Period means that the model must give: the settled level less each step's delay area, plus its glitch."""
    pole = LOAD * (1e-12 + OUTPUT_CAP)
    levels = np.array([LOAD * sum((cell.on_current if bit else -cell.off_current) for cell, bit in zip(cells, state(code)))
                       for code in range(64)])
    means = []
    for previous, code in zip(np.roll(codes, 1), codes):
        value = levels[code]
        for cell, old, new in zip(cells, state(previous), state(code)):
            if old != new:
                step = LOAD * (cell.on_current + cell.off_current) * (1 if new else -1)
                delay, tau, charge = ((cell.rise_delay, cell.rise_tau, cell.rise_charge) if new
                                      else (cell.fall_delay, cell.fall_tau, cell.fall_charge))
                value += (-step * (delay + tau + pole) + LOAD * charge) / PERIOD
        means.append(value)
    return np.array(means)


def needs_icarus():
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("Icarus Verilog is not installed, so the model cannot be checked")


def run(tmp_path, cells, tones, points):
    model_cells.write_parameters(tmp_path / "cells.txt", cells, OUTPUT_CAP)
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
    model_cells.write_parameters(tmp_path / "cells.txt", cells, OUTPUT_CAP)
    read, output_cap = model_cells.read_parameters(tmp_path / "cells.txt")
    assert [cell.on_current for cell in read] == pytest.approx([cell.on_current for cell in cells])
    assert [cell.fall_tau for cell in read] == pytest.approx([cell.fall_tau for cell in cells])
    assert output_cap == pytest.approx(OUTPUT_CAP)


def test_parameters_missing_cell_fail(tmp_path):
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP)
    lines = (tmp_path / "cells.txt").read_text().splitlines()
    (tmp_path / "cells.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="lacks"):
        model_cells.read_parameters(tmp_path / "cells.txt")


def test_parameters_swapped_columns_fail(tmp_path):
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP)
    lines = (tmp_path / "cells.txt").read_text().splitlines()
    words = lines[1].split()
    words[2], words[5] = words[5], words[2]
    lines[1] = " ".join(words)
    (tmp_path / "cells.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="outside"):
        model_cells.read_parameters(tmp_path / "cells.txt")


def test_parameters_garbled_fail(tmp_path):
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP)
    text = (tmp_path / "cells.txt").read_text().replace("e-05", "e-0x", 1)
    (tmp_path / "cells.txt").write_text(text)
    with pytest.raises(ValueError, match="cannot read"):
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


def test_negative_output_conductance_fails():
    print("a cell whose current rises as its output is lowered is refused, not clamped")
    drops = [5e-9] * model_cells.CELLS
    drops[4] = -3e-9
    with pytest.raises(ValueError, match="cell 4 has a negative output conductance"):
        model_cells.assemble(conductance_values(drops), conductance_found())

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


def test_model_missing_cell_fails(tmp_path):
    needs_icarus()
    model_cells.write_parameters(tmp_path / "cells.txt", ideal_cells(), OUTPUT_CAP)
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
