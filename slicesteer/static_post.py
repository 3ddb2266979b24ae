# Static bench post-processing

import sys

import numpy as np

from . import cli
from .linearity import CODES, linearity, settled_levels
from .record import read_wrdata

NAME = "static_post"


def main(argv=None):
    parser = cli.parser(NAME, "INL, DNL and full scale of the static staircase in static.txt.")
    parser.add_argument("--start", type=float, required=True, help="time at which code 0 begins, in s")
    parser.add_argument("--hold", type=float, required=True, help="time each code is held, in s")
    parser.add_argument("--load", type=float, default=25.0, help="load resistance of each output, in ohm")
    args = parser.parse_args(argv)
    if not args.load > 0:
        raise ValueError(f"load must be positive, got {args.load}")

    # read the staircase
    path = cli.folder(args) / "static.txt"
    cli.progress(NAME, f"reading {path}")
    time, positive, negative = read_wrdata(path, ["v(outp)", "v(outn)"])
    cli.progress(NAME, f"{time.size} points from {time[0]:.4g} s to {time[-1]:.4g} s")

    # average each settled code
    differential = settled_levels(time, negative - positive, args.start, args.hold)
    positive_levels = settled_levels(time, positive, args.start, args.hold)
    result = linearity(differential)
    cli.progress(NAME, f"LSB {result.lsb * 1e3:.4f} mV differential, worst INL at code {result.worst_inl_code}, "
                       f"worst DNL at code {result.worst_dnl_code}")

    # take full scale from the outp current
    full_scale = (positive_levels[0] - positive_levels[CODES - 1]) / args.load

    cli.figure("inl_lsb", result.worst_inl)
    cli.figure("dnl_lsb", result.worst_dnl)
    cli.figure("full_scale_ma", full_scale * 1e3)
    print(f"* worst inl {result.inl[result.worst_inl_code]:+.4f} LSB at code {result.worst_inl_code}")
    print(f"* worst dnl {result.dnl[result.worst_dnl_code - 1]:+.4f} LSB at code {result.worst_dnl_code}")


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
