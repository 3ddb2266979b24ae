# Spectrum of a DAC tone

from dataclasses import dataclass, field

import numpy as np

from .record import check_record, check_span


@dataclass
class Spur:
    bin: int
    frequency: float
    dbc: float


@dataclass
class Tone:
    frequency: np.ndarray
    amplitude: np.ndarray
    band: int
    carrier_bin: int
    carrier_amplitude: float
    sfdr_dbc: float
    spurs: list = field(default_factory=list)

    @property
    def carrier_frequency(self):
        return float(self.frequency[self.carrier_bin])

    def carrier_dbfs(self, full_scale):
        """Carrier amplitude against the peak amplitude of a full-scale sine, in dB."""
        if not full_scale > 0:
            raise ValueError(f"full-scale amplitude must be positive, got {full_scale}")
        return 20 * np.log10(self.carrier_amplitude / full_scale)


def resample(time, signal, start, period, periods, points):
    """Linear interpolation onto `points` samples per period over whole periods from start."""
    if periods < 1 or points < 1:
        raise ValueError(f"need at least one period and one point per period, got {periods} and {points}")
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    time, signal = check_record(time, signal)
    step = period / points
    grid = start + np.arange(periods * points) * step

    # allow float rounding of the stop time, nothing more
    check_span(time, start, start + periods * period, tolerance=1e-6 * step)
    return np.interp(grid, time, signal)


def amplitude_spectrum(samples):
    """One-sided amplitude spectrum, rectangular window, in the unit of the samples."""
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    amplitude = np.abs(np.fft.rfft(samples)) / count
    amplitude[1:] *= 2
    if count % 2 == 0:
        amplitude[-1] /= 2
    return amplitude


def analyse_tone(time, positive, negative=None, *, start, period, periods, points=32, carrier_bin=None, spurs=5):
    """Carrier, SFDR and spur table of a coherent tone.

    With a pair, the measured signal is negative - positive, the DAC's differential output.
    The Nyquist band runs from bin 1 to half the clock rate (bin periods // 2).
    """
    if negative is None:
        _, signal = check_record(time, positive)
    else:
        _, positive, negative = check_record(time, positive, negative)
        signal = negative - positive
    samples = resample(time, signal, start, period, periods, points)
    amplitude = amplitude_spectrum(samples)
    frequency = np.arange(amplitude.size) / (periods * period)

    # find the carrier
    band = periods // 2
    if band < 2:
        raise ValueError(f"{periods} periods leave no Nyquist band to search")
    in_band = amplitude[1:band + 1]
    largest = int(np.argmax(in_band)) + 1
    if carrier_bin is None:
        carrier_bin = largest
    elif not 1 <= carrier_bin <= band:
        raise ValueError(f"carrier bin {carrier_bin} is outside the Nyquist band 1..{band}")
    elif largest != carrier_bin:
        raise ValueError(f"carrier bin {carrier_bin} is not the largest in the Nyquist band: "
                         f"bin {largest} holds {amplitude[largest]:.4g} against {amplitude[carrier_bin]:.4g}")
    carrier = float(amplitude[carrier_bin])
    if not carrier > 0:
        raise ValueError("the record holds no tone")

    # rank the spurs
    bins = np.array([index for index in range(1, band + 1) if index != carrier_bin])
    order = bins[np.argsort(amplitude[bins], kind="stable")[::-1]]
    worst = float(amplitude[order[0]])
    if not worst > 0:
        raise ValueError("the spectrum holds no spur above zero, so SFDR is unbounded")
    table = [Spur(int(index), float(frequency[index]), float(20 * np.log10(amplitude[index] / carrier)))
             for index in order[:spurs]]

    return Tone(frequency=frequency, amplitude=amplitude, band=band, carrier_bin=carrier_bin,
                carrier_amplitude=carrier, sfdr_dbc=float(20 * np.log10(carrier / worst)), spurs=table)
