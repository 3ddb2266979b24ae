# Model bench: SFDR sweep and two-tone test of the real-number model

import math
import os
import sys
import time
from pathlib import Path

from . import cli
from .model_cells import CELLS, PERIOD, characterise, write_parameters
from .model_runner import (TWO_TONE_BINS, Tone, intermodulation, run_model, spectrum_of, sweep_bins, tone_sfdr,
                           worst_tone)

NAME = "model_bench"
SWEEP_SAMPLES = 4096
POINTS = 8
FULL_SCALE_VOLTS = 0.1


def environment():
    """Header, netlist, supply and run folder from signoff."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ValueError(f"run from signoff: {', '.join(missing)} not set")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def print_cells(cells, output_cap, step_delay):
    print(f"* output capacitance of the core {output_cap * 1e15:.1f} fF")
    print(f"* step delay, full-scale steps against the cells' own figures: rise {step_delay[0] * 1e12:.2f} ps, "
          f"fall {step_delay[1] * 1e12:.2f} ps")
    print("* cell  on_ua    off_ua   g_ns   rise: delay_ps tau_ps charge_fc  fall: delay_ps tau_ps charge_fc")
    for index, cell in enumerate(cells):
        print(f"* {index:4d} {cell.on_current * 1e6:8.3f} {cell.off_current * 1e6:8.3f} {cell.conductance * 1e9:7.2f}"
              f"        {cell.rise_delay * 1e12:7.2f} {cell.rise_tau * 1e12:6.2f} {cell.rise_charge * 1e15:8.3f}"
              f"        {cell.fall_delay * 1e12:7.2f} {cell.fall_tau * 1e12:6.2f} {cell.fall_charge * 1e15:8.3f}")


def cell_figures(folder, name):
    """Simulate the cells at this corner and draw, write their figures to cells.txt and print them."""
    header, netlist, vdd = environment()
    cells, output_cap, step_delay = characterise(folder, header, netlist, Path.cwd(), vdd,
                                                 lambda text: cli.progress(name, text))
    path = folder / "cells.txt"
    write_parameters(path, cells, output_cap, step_delay)
    print_cells(cells, output_cap, step_delay)
    return path


def write_sweep(path, results):
    lines = ["bin,frequency_hz,sfdr_dbc"]
    lines += [f"{index},{index / (SWEEP_SAMPLES * PERIOD):.6e},{sfdr:.4f}" for index, sfdr in results]
    Path(path).write_text("\n".join(lines) + "\n")


def write_spectrum(path, amplitude, samples):
    lines = ["bin,frequency_hz,dbfs"]
    for index in range(1, samples // 2 + 1):
        level = 20 * math.log10(max(amplitude[index], 1e-15) / FULL_SCALE_VOLTS)
        lines.append(f"{index},{index / (samples * PERIOD):.6e},{level:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = cli.parser(NAME, "Cell figures from the transistors, then the model's SFDR sweep and two-tone test.")
    args = parser.parse_args(argv)
    folder = cli.folder(args)
    root = Path.cwd()
    started = time.monotonic()

    # take the cell figures of this corner and draw
    cells_path = cell_figures(folder, NAME)
    cli.progress(NAME, f"cell figures of {CELLS} cells in {time.monotonic() - started:.0f} s")

    # run the sweep and the two tones in one process
    bins = sweep_bins(SWEEP_SAMPLES)
    tones = [Tone(index, SWEEP_SAMPLES, (bin_,), (31.5,)) for index, bin_ in enumerate(bins)]
    two_tone = Tone(len(tones), SWEEP_SAMPLES, TWO_TONE_BINS, (15.75, 15.75))
    records = run_model(folder, root, cells_path, tones + [two_tone], POINTS, lambda text: cli.progress(NAME, text))

    # measure every tone
    results = [(tone.bins[0], tone_sfdr(record, tone, POINTS).sfdr_dbc) for tone, record in zip(tones, records)]
    write_sweep(folder / "sweep.csv", results)
    worst_bin, worst_sfdr = worst_tone(results)
    amplitude = spectrum_of(records[-1], two_tone, POINTS)
    write_spectrum(folder / "two_tone.csv", amplitude, SWEEP_SAMPLES)
    im3, im3_bin = intermodulation(amplitude, TWO_TONE_BINS)
    cli.progress(NAME, f"{len(results)} tones and the two-tone test in {time.monotonic() - started:.0f} s")

    print(f"* worst tone: bin {worst_bin} of {SWEEP_SAMPLES}; two tones at bins {TWO_TONE_BINS[0]} and "
          f"{TWO_TONE_BINS[1]}, worst product at bin {im3_bin}")
    cli.figure("sweep_sfdr_dbc", worst_sfdr)
    cli.figure("sweep_worst_mhz", worst_bin / (SWEEP_SAMPLES * PERIOD) / 1e6)
    cli.figure("im3_dbc", im3)


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
