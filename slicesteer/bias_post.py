# Bias bench post-processing

import sys

import numpy as np

from . import cli
from .record import check_span, read_wrdata
from .step_post import final_value, settle_time

NAME = "bias_post"
NODES = ("vbn", "vbp", "vtail")


def parse_event(text):
    """An event written as name:start:end, with the times of its stimulus edge in s."""
    words = text.split(":")
    if len(words) != 3 or not words[0]:
        raise ValueError(f"event {text!r} is not name:start:end")
    try:
        start, end = float(words[1]), float(words[2])
    except ValueError:
        raise ValueError(f"event {text!r} has a time that is not a number") from None
    if not end >= start:
        raise ValueError(f"event {text!r} ends before it starts")
    return words[0], start, end


def response(time, signal, start, end, stop, window, band=0.01):
    """Settling time, overshoot and peak during the edge of a bias node, for a stimulus edge from start to end.

    Settling runs from the end of the edge to the last exit from a band of band times the final
    value, and the final value is the average over the window before stop. Overshoot is the
    largest excursion past the final value after the end of the edge, away from the value at
    start, in percent of the step. The peak is the same excursion while the edge still moves.
    """
    # take the final value from the end of the record
    check_span(time, start, stop)
    final = final_value(time, signal, stop - window, stop)
    tolerance = band * abs(final)
    if tolerance <= 0:
        raise ValueError("the final value is zero")

    # trust it only where the record is flat
    tail = (time >= stop - window) & (time <= stop)
    if np.ptp(signal[tail]) > tolerance / 2:
        raise ValueError(f"the node still moves by {np.ptp(signal[tail]):.4g} V in the last {window:.3g} s")

    # check that the node moves at all
    initial = float(np.interp(start, time, signal))
    step = final - initial
    if abs(step) < 10 * tolerance:
        raise ValueError(f"the node hardly moves ({initial:.4g} V to {final:.4g} V)")

    # measure from the end of the edge
    settle, _ = settle_time(time, signal, end, stop, tolerance, final)
    excursion = (signal - final) * np.sign(step) / abs(step) * 100
    after = (time >= end) & (time <= stop)
    during = (time >= start) & (time < end)
    overshoot = max(0.0, float(np.max(excursion[after])))
    peak = max(0.0, float(np.max(excursion[during]))) if during.any() else 0.0
    return settle, overshoot, peak, initial, final


def main(argv=None):
    parser = cli.parser(NAME, "Settling and overshoot of vbn, vbp and vtail in bias.txt, whose columns are EVENT_NODE.")
    parser.add_argument("--event", action="append", required=True, type=parse_event,
                        help="name:start:end, the event and its stimulus edge in s (repeat for each)")
    parser.add_argument("--stop", type=float, required=True, help="time at which each node is final, in s")
    parser.add_argument("--window", type=float, default=0.5e-6, help="time over which the final value is taken, in s")
    parser.add_argument("--band", type=float, default=0.01, help="settling band, as a share of the final value")
    args = parser.parse_args(argv)

    # check the events against the final window
    if not 0 < args.window < args.stop:
        raise ValueError(f"window {args.window:g} s must be positive and shorter than stop {args.stop:g} s")
    names = [name for name, _, _ in args.event]
    if len(set(names)) != len(names):
        raise ValueError(f"an event is named twice in {names}")
    for name, start, end in args.event:
        if not end < args.stop - args.window:
            raise ValueError(f"event {name} ends at {end:g} s, inside the final window")

    # read every node of every event
    path = cli.folder(args) / "bias.txt"
    cli.progress(NAME, f"reading {path}")
    columns = [f"{name}_{node}" for name in names for node in NODES]
    time, *signals = read_wrdata(path, columns)
    cli.progress(NAME, f"{time.size} points from {time[0]:.4g} s to {time[-1]:.4g} s")

    # measure each node after each event
    worst = {node: [0.0, 0.0] for node in NODES}
    signal = iter(signals)
    for name, start, end in args.event:
        for node in NODES:
            try:
                settle, overshoot, peak, initial, final = response(time, next(signal), start, end, args.stop,
                                                                   args.window, args.band)
            except ValueError as error:
                raise ValueError(f"{name} {node}: {error}") from None
            print(f"* {name} {node}: {initial:.4f} V to {final:.4f} V, settles in {settle * 1e6:.3f} us, "
                  f"overshoot {overshoot:.2f} %, {peak:.2f} % past the final value during the edge")
            worst[node][0] = max(worst[node][0], settle)
            worst[node][1] = max(worst[node][1], overshoot)

    # print the worse event of each node
    for node in NODES:
        cli.figure(f"{node}_settle_us", worst[node][0] * 1e6)
        cli.figure(f"{node}_overshoot_pct", worst[node][1])


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
