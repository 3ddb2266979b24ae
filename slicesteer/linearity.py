# Static linearity of the DAC

from dataclasses import dataclass

import numpy as np

from .record import check_record, check_span

CODES = 64


@dataclass
class Linearity:
    levels: np.ndarray
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    @property
    def full_scale(self):
        return float(self.levels[-1] - self.levels[0])

    @property
    def worst_inl(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def worst_dnl(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def worst_inl_code(self):
        return int(np.argmax(np.abs(self.inl)))

    @property
    def worst_dnl_code(self):
        """The upper code of the worst step."""
        return int(np.argmax(np.abs(self.dnl))) + 1


def check_levels(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size != CODES:
        raise ValueError(f"need one level for each of the {CODES} codes, got {levels.size}")
    missing = np.flatnonzero(~np.isfinite(levels))
    if missing.size:
        raise ValueError(f"no valid level for code {missing[0]} ({levels[missing[0]]})")
    return levels


def linearity(levels):
    """INL and DNL in LSB against the endpoint line, LSB = (last - first) / 63."""
    levels = check_levels(levels)
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError(f"the output does not rise from code 0 to code {CODES - 1} (LSB {lsb:.4g})")
    line = levels[0] + lsb * np.arange(CODES)
    return Linearity(levels=levels, lsb=float(lsb), inl=(levels - line) / lsb, dnl=np.diff(levels) / lsb - 1)


def ramp_error(levels, lsb_nominal, span_tolerance=0.05):
    """Worst error of the levels against their endpoint line, in LSB.

    Fails unless the output rises with the code by 63 nominal LSB within the tolerance.
    """
    levels = check_levels(levels)
    if not lsb_nominal > 0:
        raise ValueError(f"nominal LSB must be positive, got {lsb_nominal}")
    span = (levels[-1] - levels[0]) / (lsb_nominal * (CODES - 1))
    if span <= 0:
        raise ValueError(f"the output falls with the code (span {span:.3f} of full scale)")
    if abs(span - 1) > span_tolerance:
        raise ValueError(f"the span is {span:.3f} of the nominal {CODES - 1} LSB, "
                         f"outside {1 - span_tolerance:.2f} to {1 + span_tolerance:.2f}")
    return linearity(levels).worst_inl


def settled_levels(time, signal, start, hold, codes=CODES, fraction=0.1):
    """Mean of the signal over the last fraction of each code's hold interval.

    Code k occupies start + k * hold up to start + (k + 1) * hold. The mean is weighted by
    time, so the uneven steps of a transient record do not bias it.
    """
    if not hold > 0 or not 0 < fraction <= 1:
        raise ValueError(f"need a positive hold and a fraction in (0, 1], got {hold} and {fraction}")
    time, signal = check_record(time, signal)
    check_span(time, start, start + codes * hold, tolerance=1e-6 * hold)

    levels = np.empty(codes)
    for code in range(codes):
        stop = start + (code + 1) * hold
        begin = stop - fraction * hold
        inside = (time > begin) & (time < stop)
        points = np.concatenate(([begin], time[inside], [stop]))
        values = np.interp(points, time, signal)
        levels[code] = np.trapezoid(values, points) / (stop - begin)
    return levels
