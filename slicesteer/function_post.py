# Function bench post-processing

import sys

from . import cli
from .linearity import CODES, ramp_error, settled_levels
from .record import read_wrdata

NAME = "function_post"


def main(argv=None):
    parser = cli.parser(NAME, "Worst error of the ramp in function.txt against its endpoint line.")
    parser.add_argument("--start", type=float, required=True, help="time at which code 0 begins, in s")
    parser.add_argument("--hold", type=float, required=True, help="time each code is held, in s")
    parser.add_argument("--lsb-volts", type=float, default=3.175e-3,
                        help="nominal LSB of the differential output, in V")
    args = parser.parse_args(argv)

    # read the ramp
    path = cli.folder(args) / "function.txt"
    cli.progress(NAME, f"reading {path}")
    time, positive, negative = read_wrdata(path, ["v(outp)", "v(outn)"])
    cli.progress(NAME, f"{time.size} points from {time[0]:.4g} s to {time[-1]:.4g} s")

    # check polarity on each side
    positive_levels = settled_levels(time, positive, args.start, args.hold)
    if not positive_levels[CODES - 1] < positive_levels[0]:
        raise ValueError(f"outp does not fall with the code ({positive_levels[0]:.4f} V at code 0, "
                         f"{positive_levels[CODES - 1]:.4f} V at code {CODES - 1})")
    differential = settled_levels(time, negative - positive, args.start, args.hold)
    span = (differential[-1] - differential[0]) / args.lsb_volts
    cli.progress(NAME, f"differential span {span:.2f} nominal LSB")

    cli.figure("max_error_lsb", ramp_error(differential, args.lsb_volts))


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
