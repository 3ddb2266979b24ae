# Step bench post-processing

import sys

import numpy as np

from . import cli
from .record import check_span, read_wrdata

NAME = "step_post"
CODES = 64


def settle_time(time, signal, edge, stop, band, final=None):
    """Time from edge to the last exit of the band about the final value (by default the value at stop)."""
    window = (time >= edge) & (time <= stop)
    if window.sum() < 3:
        raise ValueError(f"no points between {edge:.4g} s and {stop:.4g} s")
    if final is None:
        final = signal[window][-1]
    outside = np.flatnonzero(np.abs(signal[window] - final) > band)
    if outside.size == 0:
        return 0.0, final
    times = time[window]
    last = outside[-1]
    if last + 1 >= times.size:
        raise ValueError(f"the output has not settled by {stop:.4g} s")
    # interpolate the exit between the last point outside and the first inside
    before, after = signal[window][last] - final, signal[window][last + 1] - final
    edge_value = band if before > 0 else -band
    fraction = (before - edge_value) / (before - after) if before != after else 0.0
    exit_time = times[last] + fraction * (times[last + 1] - times[last])
    return exit_time - edge, final


def final_value(time, signal, start, stop):
    """Time average of the signal between start and stop."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise ValueError(f"no points between {start:.4g} s and {stop:.4g} s")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def steps(time, differential, edges, hold, early, period=2e-9):
    """Settling of each step, the largest move before each retiming edge and the clock kick (both in LSB).

    Each step is judged until the next data change (hold - early after its edge),
    against its final value, the average over the last clock period before that change.
    The kick is the largest excursion about that value from half a period after the
    retiming edge to the next data change, so it holds every later clock edge.
    """
    check_span(time, edges[0] - early, edges[-1] + hold - early)
    ends = [edge + hold - early for edge in edges]
    finals = [final_value(time, differential, end - period, end) for end in ends]
    low, high = min(finals), max(finals)
    if high - low <= 0:
        raise ValueError("the steps have no height")
    lsb = (high - low) / (CODES - 1)
    results = []
    for index, (edge, end, final) in enumerate(zip(edges, ends, finals)):
        settle, _ = settle_time(time, differential, edge, end, 0.5 * lsb, final)
        before = (time >= edge - early) & (time < edge)
        previous = finals[index - 1] if index else (low if final > (low + high) / 2 else high)
        moved = np.max(np.abs(differential[before] - previous)) / lsb
        held = (time >= edge + period / 2) & (time <= end)
        kick = np.max(np.abs(differential[held] - final)) / lsb
        results.append((edge, final > (low + high) / 2, settle, moved, kick))
    return lsb, results


def main(argv=None):
    parser = cli.parser(NAME, "Settling of the full-scale steps in step.txt.")
    parser.add_argument("--edges", required=True, help="retiming clock edges, in s, separated by commas")
    parser.add_argument("--hold", type=float, required=True, help="time each code is held, in s")
    parser.add_argument("--early", type=float, default=1e-9, help="time before each edge in which the data change, in s")
    parser.add_argument("--period", type=float, default=2e-9, help="clock period, in s")
    parser.add_argument("--moved-lsb", type=float, default=2.0, help="largest move allowed before a retiming edge, in LSB")
    args = parser.parse_args(argv)
    try:
        edges = [float(word) for word in args.edges.split(",")]
    except ValueError:
        raise ValueError(f"--edges {args.edges!r} is not a list of times") from None

    # read the steps
    path = cli.folder(args) / "step.txt"
    cli.progress(NAME, f"reading {path}")
    time, positive, negative, *inner = read_wrdata(path, ["v(outp)", "v(outn)"], extra=True)
    lsb, results = steps(time, negative - positive, edges, args.hold, args.early, args.period)
    cli.progress(NAME, f"LSB {lsb * 1e3:.4f} mV differential")

    # report each step
    for edge, rising, settle, moved, kick in results:
        print(f"* step at {edge * 1e9:.3f} ns {'up' if rising else 'down'}: settles in {settle * 1e9:.3f} ns, "
              f"moves {moved:.2f} LSB before its edge, clock kick {kick:.3f} LSB")
    early = [edge for edge, _, _, moved, _ in results if moved > args.moved_lsb]
    if early:
        raise ValueError(f"the output moved more than {args.moved_lsb} LSB before the retiming edge at "
                         f"{', '.join(f'{edge * 1e9:.3f} ns' for edge in early)}")

    # report the cell's nodes during the transitions
    if len(inner) >= 2:
        during = np.zeros(time.size, dtype=bool)
        for edge in edges:
            during |= (time >= edge) & (time <= edge + 2e-9)
        common_source, unit_drain = inner[0], inner[1]
        cli.figure("cs_min_v", float(np.min(common_source[during])))
        cli.figure("cascode_vds_min_v", float(np.min((common_source - unit_drain)[during])))
    cli.figure("settle_ns", max(settle for _, _, settle, _, _ in results) * 1e9)
    cli.figure("clock_kick_lsb", max(kick for *_, kick in results))
    cli.figure("feedthrough_lsb", max(moved for _, _, _, moved, _ in results))


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
