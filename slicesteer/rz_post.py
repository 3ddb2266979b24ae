# Return-to-zero bench post-processing

import sys
from dataclasses import dataclass

import numpy as np

from . import cli
from .linearity import CODES
from .record import check_record, check_span, read_wrdata

NAME = "rz_post"

# reading windows, as fractions of the period after the retiming edge
DATA_WINDOW = (0.4, 0.5)
ZERO_WINDOW = (0.9, 1.0)


@dataclass
class Period:
    edge: float
    code: int
    rz: bool
    data: float
    end: float


@dataclass
class Result:
    lsb: float
    rz_lsb: float
    zero_lsb: float
    zero_worst: Period
    change_lsb: float
    change_worst: Period
    changes: int


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points from {start:.6g} s to {stop:.6g} s")
    return float(np.mean(signal[inside]))


def read_periods(time, differential, mode, start, period):
    """Each whole period from the retiming edge at start: its code, mode and two readings.

    A period in which the mode pin crosses half its swing is a changing period and is
    returned as None.
    """
    time, differential, mode = check_record(time, differential, mode)
    low, high = float(np.min(mode)), float(np.max(mode))
    if high - low < 0.5:
        raise ValueError(f"the mode pin only moves from {low:.3g} V to {high:.3g} V, so the mode never changes")
    threshold = (low + high) / 2
    check_span(time, start, start + period)
    count = int(np.floor((time[-1] - start) / period + 1e-6))
    periods = []
    for index in range(count):
        edge = start + index * period
        inside = (time >= edge) & (time < edge + period)
        levels = mode[inside] > threshold
        if levels.size == 0:
            raise ValueError(f"no point in the period from {edge:.6g} s")
        if levels.min() != levels.max():
            periods.append(None)
            continue
        data = window_mean(time, differential, edge + DATA_WINDOW[0] * period, edge + DATA_WINDOW[1] * period)
        end = window_mean(time, differential, edge + ZERO_WINDOW[0] * period, edge + ZERO_WINDOW[1] * period)
        periods.append(Period(edge=edge, code=index % CODES, rz=bool(levels[0]), data=data, end=end))
    return periods


def fit_line(codes, levels, what):
    codes = np.asarray(codes, dtype=float)
    if np.unique(codes).size < 2:
        raise ValueError(f"too few codes in {what} to fit a line")
    slope, offset = np.polyfit(codes, levels, 1)
    if not slope > 0:
        raise ValueError(f"the output does not rise with the code in {what} (LSB {slope:.4g} V)")
    return float(offset), float(slope)


def judge(periods):
    """Zero level over the longest return-to-zero stretch, and the worst error after each mode change."""
    if not any(period is None for period in periods):
        raise ValueError("no period holds a mode change")
    whole = [period for period in periods if period is not None]

    # fit each mode's levels against the code
    nrz = [period for period in whole if not period.rz]
    rz = [period for period in whole if period.rz]
    if not nrz or not rz:
        raise ValueError("the record needs periods in both modes")
    nrz_offset, lsb = fit_line([p.code for p in nrz] * 2, [p.data for p in nrz] + [p.end for p in nrz], "the NRZ periods")
    rz_offset, rz_lsb = fit_line([p.code for p in rz], [p.data for p in rz], "the RZ data halves")

    def error(period):
        if period.rz:
            data = period.data - (rz_offset + rz_lsb * period.code)
            end = period.end
        else:
            data = period.data - (nrz_offset + lsb * period.code)
            end = period.end - (nrz_offset + lsb * period.code)
        return max(abs(data), abs(end)) / lsb

    # periods after each change, up to the next one
    stretches, current, changes = [], None, 0
    for period in periods:
        if period is None:
            changes += 1
            current = []
            stretches.append(current)
        elif current is not None:
            current.append(period)
    after = [period for stretch in stretches for period in stretch]
    if not after:
        raise ValueError("no whole period follows a mode change")
    change_worst = max(after, key=error)

    # zero halves of the longest return-to-zero stretch, which must hold every code
    rz_stretches = [stretch for stretch in stretches if stretch and stretch[0].rz]
    if not rz_stretches:
        raise ValueError("no whole period follows a rise of the mode pin")
    longest = max(rz_stretches, key=len)
    missing = sorted(set(range(CODES)) - {period.code for period in longest})
    if missing:
        raise ValueError(f"the longest return-to-zero stretch misses code {missing[0]}, so it holds no full ramp")
    zero_worst = max(longest, key=lambda period: abs(period.end))
    return Result(lsb=lsb, rz_lsb=rz_lsb, zero_lsb=abs(zero_worst.end) / lsb, zero_worst=zero_worst,
                  change_lsb=error(change_worst), change_worst=change_worst, changes=changes)


def main(argv=None):
    parser = cli.parser(NAME, "Zero level and mode changes of the return-to-zero record in rz.txt.")
    parser.add_argument("--start", type=float, required=True, help="retiming edge of the first code 0, in s")
    parser.add_argument("--period", type=float, default=2e-9, help="clock period, in s")
    args = parser.parse_args(argv)
    if not args.period > 0:
        raise ValueError(f"period must be positive, got {args.period}")

    # read the record
    path = cli.folder(args) / "rz.txt"
    cli.progress(NAME, f"reading {path}")
    time, positive, negative, mode = read_wrdata(path, ["v(outp)", "v(outn)", "v(rz)"])
    periods = read_periods(time, negative - positive, mode, args.start, args.period)
    cli.progress(NAME, f"{len(periods)} periods, {sum(p is None for p in periods)} of them with a mode change")

    # judge the zero level and the changes
    result = judge(periods)
    cli.figure("zero_lsb", result.zero_lsb)
    cli.figure("mode_change_lsb", result.change_lsb)
    cli.figure("lsb_mv", result.lsb * 1e3)
    cli.figure("rz_gain", result.rz_lsb / result.lsb)
    zero, change = result.zero_worst, result.change_worst
    print(f"* worst zero half {zero.end / result.lsb:+.4f} LSB after code {zero.code}, period from {zero.edge * 1e9:.2f} ns")
    print(f"* worst period after a change at code {change.code}, {'RZ' if change.rz else 'NRZ'}, "
          f"period from {change.edge * 1e9:.2f} ns")


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
