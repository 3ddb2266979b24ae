# Gain drift over a record

from dataclasses import dataclass

import numpy as np

# A quarter of the tone record holds 32 periods, and fewer than 8 levels give no useful fit.
PARTS = 4
LEAST_PER_PART = 8

# The settled levels of a DAC sit within a fraction of an LSB of its line, whereas a record
# that is shifted against its codes by one period misses them by tens of LSB.
MAX_RESIDUAL_LSB = 0.5


@dataclass
class LineFit:
    offset: float
    lsb: float
    residual_lsb: float


@dataclass
class Drift:
    first: LineFit
    last: LineFit

    @property
    def gain_pct(self):
        """Change of the LSB from the first part to the last, in percent of the first."""
        return 100 * (self.last.lsb - self.first.lsb) / self.first.lsb

    @property
    def offset_change(self):
        return self.last.offset - self.first.offset


def fit_line(levels, codes):
    """Least-squares offset and LSB of levels against their codes."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if np.ptp(codes) == 0:
        raise ValueError(f"every level has code {codes[0]:g}, so no LSB can be fitted")
    matrix = np.column_stack((np.ones_like(codes), codes))
    (offset, lsb), *_ = np.linalg.lstsq(matrix, levels, rcond=None)
    if not lsb > 0:
        raise ValueError(f"the levels do not rise with the code (LSB {lsb:.4g})")
    residual = levels - (offset + lsb * codes)
    return LineFit(float(offset), float(lsb), float(np.sqrt(np.mean(residual ** 2)) / lsb))


def gain_drift(levels, codes, parts=PARTS):
    """Fit the first and the last of `parts` equal parts of a record as offset + LSB x code.

    levels holds the settled level of each period, codes the code of each period.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if levels.ndim != 1 or levels.shape != codes.shape:
        raise ValueError(f"need one code for each level, got {levels.size} levels and {codes.size} codes")
    if parts < 2 or levels.size % parts or levels.size // parts < LEAST_PER_PART:
        raise ValueError(f"{levels.size} levels do not split into {parts} parts of at least "
                         f"{LEAST_PER_PART} periods")
    bad = np.flatnonzero(~np.isfinite(levels))
    if bad.size:
        raise ValueError(f"level {bad[0]} is not finite ({levels[bad[0]]})")

    # fit the first and the last part
    size = levels.size // parts
    fits = []
    for name, window in (("first", slice(0, size)), ("last", slice(levels.size - size, levels.size))):
        fit = fit_line(levels[window], codes[window])
        if fit.residual_lsb > MAX_RESIDUAL_LSB:
            raise ValueError(f"the {name} part misses its line by {fit.residual_lsb:.2f} LSB rms, "
                             f"so the levels do not follow the codes")
        fits.append(fit)
    return Drift(*fits)
