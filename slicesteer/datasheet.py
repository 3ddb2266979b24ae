# Datasheet plots

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import cli
from .linearity import CODES, linearity, settled_levels
from .record import read_wrdata
from .spectrum import analyse_tone
from .step_post import final_value, steps
from .tone_post import FULL_SCALE_VOLTS, draw_spectrum

NAME = "datasheet"
ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "slicesteer.limits.toml"
PLOTS = ("spectrum", "linearity", "step", "sfdr_sweep", "two_tone")

# bench timing, as the posts in signoff/slicesteer.toml give it
PERIOD = 2e-9
TONE_START = 28.5e-9
TONE_PERIODS = 128
TONE_BIN = 27
STATIC_START = 12.5e-9
STATIC_HOLD = 2e-9
STEP_EDGES = (12.5e-9, 22.5e-9, 32.5e-9, 42.5e-9)
STEP_HOLD = 10e-9
STEP_EARLY = 1e-9

# largest gap between a figure redrawn here and the one the bench printed
AGREEMENT = {"inl_lsb": 1e-4, "sfdr_dbc": 1e-3, "settle_ns": 1e-4, "sweep_sfdr_dbc": 0.01}

SWEEP_COLUMNS = ("bin", "frequency_hz", "sfdr_dbc")
TWO_TONE_COLUMNS = ("bin", "frequency_hz", "dbfs")
SAMPLE = re.compile(r"^typical_sample_(\d+)$")


def bench_folder(run, bench, where="typical"):
    """The run folder of one bench at one corner or draw, which must exist."""
    folder = Path(run) / "spec" / bench / where
    if not folder.is_dir():
        raise ValueError(f"{folder} is missing: the run holds no {bench} bench at {where}")
    return folder


def draw_folders(run, bench, draws):
    """The folders of draws 1 to draws of a bench at typical, every one of them present."""
    parent = Path(run) / "spec" / bench
    if not parent.is_dir():
        raise ValueError(f"{parent} is missing: the run holds no {bench} bench")
    found = {}
    for entry in parent.iterdir():
        match = SAMPLE.match(entry.name)
        if match and entry.is_dir():
            found[int(match.group(1))] = entry
    missing = sorted(set(range(1, draws + 1)) - set(found))
    if missing:
        raise ValueError(f"{parent} lacks draw {', '.join(map(str, missing))} of the {draws} mismatch draws")
    extra = sorted(set(found) - set(range(1, draws + 1)))
    if extra:
        raise ValueError(f"{parent} holds draw {extra[0]}, beyond the {draws} draws asked for")
    return [found[draw] for draw in range(1, draws + 1)]


def worst_draw(values, lowest=False):
    """Index of the largest value, or of the lowest with lowest; the first of equals."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no draws to choose from")
    bad = [index for index, value in enumerate(values) if not math.isfinite(value)]
    if bad:
        raise ValueError(f"draw {bad[0] + 1} has no valid figure ({values[bad[0]]})")
    chosen = min(values) if lowest else max(values)
    return values.index(chosen)


def printed_figure(path, name):
    """The one value printed as 'name = number' in a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for line in path.read_text(errors="replace").splitlines()
             if (match := pattern.match(line))]
    if len(found) != 1:
        raise ValueError(f"{path} prints {name} {len(found)} times, where once is needed")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{path}: {name} is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {value}")
    return value


def read_table(path, columns):
    """Numeric columns of a csv file whose header is exactly columns, at least two rows."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise ValueError(f"{path} is empty")
    header = tuple(name.strip() for name in rows[0])
    if header != tuple(columns):
        raise ValueError(f"{path}: header is {','.join(header)!r}, expected {','.join(columns)!r}")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(columns):
            raise ValueError(f"{path}, line {number}: {len(row)} fields where the header has {len(columns)}")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number in {','.join(row)!r}") from None
    if len(values) < 2:
        raise ValueError(f"{path} holds {len(values)} data rows")
    data = np.array(values)
    bad = np.argwhere(~np.isfinite(data))
    if bad.size:
        row, column = bad[0]
        raise ValueError(f"{path}, line {row + 2}: {columns[column]} is {data[row, column]}")
    return {name: data[:, index] for index, name in enumerate(columns)}


def check_agreement(folder, name, value):
    """Fail unless a figure redrawn here matches the one the bench's post printed in the same folder."""
    expected = printed_figure(folder / "post.log", name)
    if abs(value - expected) > AGREEMENT[name]:
        raise ValueError(f"{folder}: {name} comes out {value:.6g} here against {expected:.6g} in post.log, "
                         f"so the bench and this script disagree on the record")


def limit(row, key):
    """A bound of a row of the specification, from the locked limits."""
    with LIMITS.open("rb") as handle:
        specification = tomllib.load(handle)
    for entry in specification.get("spec", []):
        if entry.get("name") == row:
            if key not in entry:
                raise ValueError(f"{LIMITS}: row {row} has no {key}")
            return float(entry[key])
    raise ValueError(f"{LIMITS} has no row {row}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def run_label(run, root):
    """The run folder relative to the project's root, as the pictures name it."""
    run, root = Path(run).resolve(), Path(root).resolve()
    if not run.is_relative_to(root):
        raise ValueError(f"{run} is outside the project's root {root}, so the pictures cannot name it")
    return run.relative_to(root).as_posix()


def save(figure, path, label, source):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "python3 -m slicesteer.datasheet",
                                            "Source": f"{label}, {source}"})
    pyplot().close(figure)
    cli.progress(NAME, f"wrote {path}")


def spectrum_plot(run, out, label):
    # analyse the tone as its post does
    folder = bench_folder(run, "tone")
    time, positive, negative = read_wrdata(folder / "tone.txt", ["v(outp)", "v(outn)"])
    tone = analyse_tone(time, positive, negative, start=TONE_START, period=PERIOD, periods=TONE_PERIODS,
                        carrier_bin=TONE_BIN)
    check_agreement(folder, "sfdr_dbc", tone.sfdr_dbc)
    cli.progress(NAME, f"tone: SFDR {tone.sfdr_dbc:.2f} dBc")

    # draw the Nyquist band in dBFS
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 4.5))
    draw_spectrum(axes, tone, FULL_SCALE_VOLTS)
    axes.set_title(f"27/128 tone at typical, extracted core and latches: SFDR {tone.sfdr_dbc:.2f} dBc, "
                   f"carrier {tone.carrier_dbfs(FULL_SCALE_VOLTS):.2f} dBFS", fontsize=10)
    save(figure, out / "datasheet_spectrum.png", label, "spec/tone/typical")


def linearity_plot(run, out, draws, label):
    # measure every draw
    results = []
    for folder in draw_folders(run, "static", draws):
        time, positive, negative = read_wrdata(folder / "static.txt", ["v(outp)", "v(outn)"])
        result = linearity(settled_levels(time, negative - positive, STATIC_START, STATIC_HOLD))
        check_agreement(folder, "inl_lsb", result.worst_inl)
        results.append(result)
    index = worst_draw([result.worst_inl for result in results])
    worst = results[index]
    where = f"typical_sample_{index + 1}"
    cli.progress(NAME, f"static: draw {index + 1} of {draws} has the largest |INL|, {worst.worst_inl:.3f} LSB")

    # draw INL above DNL
    plt = pyplot()
    codes = np.arange(CODES)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True)
    upper.plot(codes, worst.inl, ".-", color="tab:blue")
    lower.bar(codes[1:], worst.dnl, width=0.7, color="tab:green")
    for axes, row, label in ((upper, "inl", "INL (LSB)"), (lower, "dnl", "DNL (LSB)")):
        bound = limit(row, "max")
        axes.axhline(bound, color="tab:red", linestyle="--", linewidth=1)
        axes.axhline(-bound, color="tab:red", linestyle="--", linewidth=1)
        axes.set_ylim(-1.2 * bound, 1.2 * bound)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    lower.set_xlim(-1, CODES)
    lower.set_xlabel("code")
    upper.set_title(f"Draw {index + 1} of {draws} (largest |INL|) at typical, extracted core and latches: "
                    f"INL {worst.worst_inl:.3f} LSB, DNL {worst.worst_dnl:.3f} LSB", fontsize=10)
    save(figure, out / "datasheet_linearity.png", label, f"spec/static/{where} of {draws} draws")


def step_plot(run, out, label):
    # measure the steps as their post does
    folder = bench_folder(run, "step")
    time, positive, negative = read_wrdata(folder / "step.txt", ["v(outp)", "v(outn)"])
    differential = negative - positive
    lsb, results = steps(time, differential, list(STEP_EDGES), STEP_HOLD, STEP_EARLY, PERIOD)
    settle = max(result[2] for result in results)
    check_agreement(folder, "settle_ns", settle * 1e9)
    rising = [result for result in results if result[1]]
    falling = [result for result in results if not result[1]]
    if not rising or not falling:
        raise ValueError(f"{folder / 'step.txt'} holds no {'rising' if not rising else 'falling'} step")

    # draw the last step each way, with a zoom on the final value's band
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=(8, 4.5), sharey=True)
    for axes, (edge, up, settled, _, _) in zip(panels, (rising[-1], falling[-1])):
        end = edge + STEP_HOLD - STEP_EARLY
        final = final_value(time, differential, end - PERIOD, end)
        window = (time >= edge - 0.5e-9) & (time <= edge + 2.5e-9)
        shown_time = (time[window] - edge) * 1e9
        shown = differential[window] * 1e3
        axes.plot(shown_time, shown, color="tab:blue")
        axes.axvline(0, color="grey", linewidth=0.8)
        axes.set_xlabel("time from the retiming edge (ns)")
        axes.set_title(f"{'rising' if up else 'falling'}, settles in {settled * 1e9:.2f} ns", fontsize=10)
        axes.grid(alpha=0.3)
        zoom = axes.inset_axes([0.45, 0.3 if up else 0.45, 0.5, 0.35])
        zoom.plot(shown_time, shown, color="tab:blue")
        zoom.axhspan((final - 0.5 * lsb) * 1e3, (final + 0.5 * lsb) * 1e3, color="tab:green", alpha=0.3)
        zoom.axvline(settled * 1e9, color="tab:red", linewidth=0.8)
        zoom.set_ylim((final - 3 * lsb) * 1e3, (final + 3 * lsb) * 1e3)
        zoom.set_xlim(0, 2.5)
        zoom.tick_params(labelsize=7)
        zoom.set_title("0.5 LSB band", fontsize=7)
    panels[0].set_ylabel("differential output (mV)")
    figure.suptitle("Full-scale step at typical, extracted core and latches", fontsize=11)
    save(figure, out / "datasheet_step.png", label, "spec/step/typical")


def sfdr_sweep_plot(run, out, draws, label):
    # read every draw, each sweep against its printed figure
    figures, sweeps = [], []
    for folder in draw_folders(run, "model", draws):
        figure = printed_figure(folder / "command.log", "sweep_sfdr_dbc")
        sweep = read_table(folder / "sweep.csv", SWEEP_COLUMNS)
        if np.any(np.diff(sweep["frequency_hz"]) <= 0):
            raise ValueError(f"{folder / 'sweep.csv'}: frequency does not increase")
        if abs(sweep["sfdr_dbc"].min() - figure) > AGREEMENT["sweep_sfdr_dbc"]:
            raise ValueError(f"{folder}: sweep.csv's lowest SFDR {sweep['sfdr_dbc'].min():.3f} dBc differs "
                             f"from the printed sweep_sfdr_dbc {figure:.3f} dBc")
        figures.append(figure)
        sweeps.append(sweep)

    # pick the draw with the lowest sweep SFDR
    index = worst_draw(figures, lowest=True)
    sweep = sweeps[index]
    cli.progress(NAME, f"model: draw {index + 1} of {draws} has the lowest sweep SFDR, {figures[index]:.2f} dBc")

    # draw SFDR against frequency with the row's bound
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(8, 4.5))
    axes.plot(sweep["frequency_hz"] / 1e6, sweep["sfdr_dbc"], ".-", color="tab:blue", markersize=3)
    bound = limit("sfdr_sweep", "min")
    axes.axhline(bound, color="tab:red", linestyle="--", linewidth=1, label=f"specification, {bound:g} dBc")
    axes.set_xlabel("tone frequency (MHz)")
    axes.set_ylabel("SFDR (dBc)")
    axes.set_title(f"SFDR sweep, draw {index + 1} of {draws} (lowest) at typical, model: "
                   f"worst {figures[index]:.2f} dBc", fontsize=10)
    axes.legend(loc="lower left")
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_sfdr_sweep.png", label, f"spec/model/typical_sample_{index + 1} of {draws} draws")


def two_tone_plot(run, out, label):
    # read the two-tone spectrum
    folder = bench_folder(run, "model")
    spectrum = read_table(folder / "two_tone.csv", TWO_TONE_COLUMNS)
    if np.any(np.diff(spectrum["frequency_hz"]) <= 0):
        raise ValueError(f"{folder / 'two_tone.csv'}: frequency does not increase")
    im3 = printed_figure(folder / "command.log", "im3_dbc")

    # draw the Nyquist band in dBFS, as a line because 2048 bins would merge into a block
    plt = pyplot()
    level = spectrum["dbfs"]
    figure, axes = plt.subplots(figsize=(8, 4.5))
    axes.plot(spectrum["frequency_hz"] / 1e6, level, color="tab:blue", linewidth=0.6)
    axes.set_ylim(max(-120, level.min() - 10), 5)
    axes.set_xlim(0, spectrum["frequency_hz"][-1] / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.set_title(f"Two tones near 100 MHz at typical, model: IM3 {im3:.2f} dBc", fontsize=10)
    axes.grid(alpha=0.3)
    save(figure, out / "datasheet_two_tone.png", label, "spec/model/typical")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m slicesteer.{NAME}",
                                     description="Plots of the datasheet from a sign-off run.")
    parser.add_argument("--run", type=Path, required=True, help="folder of the run (build/signoff/slicesteer)")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root, which the run's path is written from")
    parser.add_argument("--draws", type=int, default=20, help="mismatch draws in the run")
    parser.add_argument("--plots", default=",".join(PLOTS), help=f"plots to draw, from {','.join(PLOTS)}")
    args = parser.parse_args(argv)
    chosen = [name.strip() for name in args.plots.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown or not chosen:
        raise ValueError(f"unknown plot {unknown[0] if unknown else args.plots!r}; choose from {','.join(PLOTS)}")
    if args.draws < 2:
        raise ValueError(f"need at least two draws, got {args.draws}")
    if not args.run.is_dir():
        raise ValueError(f"{args.run} is missing: run signoff first")
    label = run_label(args.run, args.root)
    args.out.mkdir(parents=True, exist_ok=True)

    # draw each plot
    cli.progress(NAME, f"reading {args.run}")
    for name in chosen:
        if name == "spectrum":
            spectrum_plot(args.run, args.out, label)
        elif name == "linearity":
            linearity_plot(args.run, args.out, args.draws, label)
        elif name == "step":
            step_plot(args.run, args.out, label)
        elif name == "sfdr_sweep":
            sfdr_sweep_plot(args.run, args.out, args.draws, label)
        else:
            two_tone_plot(args.run, args.out, label)


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
