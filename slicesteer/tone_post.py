# Tone bench post-processing

import sys

import numpy as np

from . import cli
from .drift import gain_drift
from .linearity import settled_levels
from .model_runner import FULL_SCALE_CODES, Tone as ToneCodes, codes as tone_codes
from .record import read_wrdata
from .spectrum import analyse_tone

NAME = "tone_post"

# A full-scale sine swings the differential output over 63 LSB of 3.175 mV, so its peak
# is 0.1 V (4 mA into 25 ohm).
FULL_SCALE_VOLTS = 0.1


def draw_spectrum(axes, tone, full_scale):
    """Bars of the Nyquist band in dBFS, the carrier marked."""
    bins = np.arange(1, tone.band + 1)
    level = 20 * np.log10(np.maximum(tone.amplitude[bins], 1e-30) / full_scale)
    axes.vlines(tone.frequency[bins] / 1e6, -120, level, color="tab:blue")
    axes.plot(tone.frequency[tone.carrier_bin] / 1e6, level[tone.carrier_bin - 1], "o", color="tab:red")
    axes.set_ylim(max(-120, level.min() - 10), 5)
    axes.set_xlim(0, tone.frequency[tone.band] / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.grid(alpha=0.3)


def plot(tone, path, full_scale):
    try:
        import matplotlib
    except ImportError:
        cli.progress(NAME, "matplotlib is not installed, no plot")
        return
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # plot the Nyquist band in dBFS
    figure, axes = plt.subplots(figsize=(8, 4.5))
    draw_spectrum(axes, tone, full_scale)
    axes.set_title(f"SFDR {tone.sfdr_dbc:.2f} dBc, carrier {tone.carrier_dbfs(full_scale):.2f} dBFS")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": "python3 -m slicesteer.tone_post, from the tone bench"})
    plt.close(figure)
    cli.progress(NAME, f"wrote {path}")


def main(argv=None):
    parser = cli.parser(NAME, "SFDR, carrier level and gain drift of the coherent tone in tone.txt.")
    parser.add_argument("--start", type=float, required=True,
                        help="clock edge of the first measured sample, in s")
    parser.add_argument("--period", type=float, default=2e-9, help="clock period, in s")
    parser.add_argument("--periods", type=int, default=128, help="clock periods in the record")
    parser.add_argument("--points", type=int, default=32, help="resampled points per clock period")
    parser.add_argument("--carrier-bin", type=int, default=27, help="tone cycles in the record")
    parser.add_argument("--full-scale-volts", type=float, default=FULL_SCALE_VOLTS,
                        help="peak differential amplitude of a full-scale sine, in V")
    parser.add_argument("--spurs", type=int, default=5, help="spurs listed in the table")
    args = parser.parse_args(argv)

    # read the tone
    path = cli.folder(args) / "tone.txt"
    cli.progress(NAME, f"reading {path}")
    time, positive, negative = read_wrdata(path, ["v(outp)", "v(outn)"])
    cli.progress(NAME, f"{time.size} points from {time[0]:.4g} s to {time[-1]:.4g} s")

    # analyse the differential output
    tone = analyse_tone(time, positive, negative, start=args.start, period=args.period, periods=args.periods,
                        points=args.points, carrier_bin=args.carrier_bin, spurs=args.spurs)
    cli.progress(NAME, f"carrier {tone.carrier_amplitude * 1e3:.3f} mV at {tone.carrier_frequency / 1e6:.3f} MHz")

    # fit the settled levels of the first and last quarters against the codes
    levels = settled_levels(time, negative - positive, args.start, args.period, codes=args.periods)
    record_codes = tone_codes(ToneCodes(0, args.periods, (args.carrier_bin,), (FULL_SCALE_CODES,)))
    drift = gain_drift(levels, record_codes)
    cli.progress(NAME, f"LSB {drift.first.lsb * 1e3:.4f} mV in the first quarter, {drift.last.lsb * 1e3:.4f} mV "
                       f"in the last, {drift.first.residual_lsb:.3f} and {drift.last.residual_lsb:.3f} LSB rms "
                       f"off their lines")

    cli.figure("sfdr_dbc", tone.sfdr_dbc)
    cli.figure("carrier_dbfs", tone.carrier_dbfs(args.full_scale_volts))
    cli.figure("gain_drift_pct", drift.gain_pct)
    cli.figure("offset_drift_mv", drift.offset_change * 1e3)
    print(f"* carrier bin {tone.carrier_bin}, {tone.carrier_frequency / 1e6:.3f} MHz, "
          f"{tone.carrier_amplitude * 1e3:.4f} mV peak")
    print("* spur  bin  frequency_mhz     dbc")
    for rank, spur in enumerate(tone.spurs, start=1):
        print(f"* {rank:4d} {spur.bin:4d} {spur.frequency / 1e6:14.3f} {spur.dbc:7.2f}")

    plot(tone, path.with_name("spectrum.png"), args.full_scale_volts)


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
