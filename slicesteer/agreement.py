# Agreement bench: the model against the extracted DAC on 27/128

import math
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import cli
from .model_bench import cell_figures, environment
from .model_cells import PERIOD, dac_body, simulate
from .model_runner import Tone, codes, record_signal, run_model
from .record import read_wrdata
from .spectrum import analyse_tone, resample

NAME = "agreement"
SAMPLES = 128
CARRIER = 27
POINTS = 32

# The tone deck's first measured sample is retimed at 28.5 ns.
TONE_START = 28.5e-9
IMAGE = "$ROOT/build/rtl/tone.vvp"

# The error spur sits near -67 dBc, and a 20 ps step limit moves it by 0.8 dB
# where 5 ps moves it by 0.02 dB, so the tone deck runs here at 10 ps.
TONE_STEP = "10p"
TRAN = re.compile(r"^tran\s+\S+\s+(\S+)\s*$", re.IGNORECASE)


def inline(path, root, image):
    """A deck's lines with its includes written out; circuits/dac.spice gives only its top level."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            target = (path.parent / line.split(None, 1)[1].strip().strip('"')).resolve()
            if target == (Path(root) / "circuits" / "dac.spice").resolve():
                lines.append(dac_body(root))
            else:
                lines += inline(target, root, image)[1:]
        else:
            lines.append(line.replace(IMAGE, image))
    return lines


def tone_deck(header, netlist, root, image):
    lines = inline(Path(root) / "benches" / "tone.sp", root, image)
    if not any(image in line for line in lines):
        raise ValueError(f"the tone deck no longer names its logic image {IMAGE}")

    # set the step limit that the error spur needs
    found = [(index, match) for index, line in enumerate(lines) if (match := TRAN.match(line.strip()))]
    if len(found) != 1:
        raise ValueError(f"the tone deck holds {len(found)} tran lines of the form 'tran STEP STOP', not one")
    index, match = found[0]
    lines[index] = f"tran {TONE_STEP} {match.group(1)}"
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *lines[1:]]) + "\n"


def fitted_error(output, staircase, carrier=CARRIER):
    """Spectrum of the output less the staircase under a gain and a delay taken from the carrier."""
    ideal = np.fft.rfft(staircase - staircase.mean())
    response = output[carrier] / ideal[carrier]
    bins = np.arange(output.size)
    return np.abs(output - abs(response) * np.exp(1j * np.angle(response) * bins / carrier) * ideal)


def error_spur(samples, tone_codes, carrier=CARRIER):
    """Largest spur of the output less its best-fit ideal staircase, in dBc, and its bin.

    The ideal staircase holds each code for a whole period. Its fit is a gain and
    a delay taken from the carrier, applied to every bin, so a linear response
    leaves no error and the spurs that remain are the circuit's own distortion.
    The delay comes from the carrier's phase, which holds it only up to a whole
    cycle, so the staircase is tried at every shift of whole periods and the
    shift that leaves the least error is kept.
    """
    if samples.size != SAMPLES * POINTS or tone_codes.size != SAMPLES:
        raise ValueError(f"expected {SAMPLES} periods of {POINTS} points and {SAMPLES} codes")
    output = np.fft.rfft(samples)
    band = np.array([index for index in range(1, SAMPLES // 2 + 1) if index != carrier])
    staircase = np.repeat(tone_codes.astype(float), POINTS)
    error = min((fitted_error(output, np.roll(staircase, shift * POINTS), carrier) for shift in range(SAMPLES)),
                key=lambda candidate: float(np.sum(candidate[band] ** 2)))
    worst = int(band[np.argmax(error[band])])
    return 20 * math.log10(error[worst] / abs(output[carrier])), worst


def main(argv=None):
    parser = cli.parser(NAME, "SFDR of the model against the extracted DAC on the 27/128 tone.")
    args = parser.parse_args(argv)
    folder = cli.folder(args)
    header, netlist, _ = environment()
    root = Path.cwd()
    started = time.monotonic()

    # start the transistor tone deck
    # It runs beside the cell run and the model, on a second core, because this bench starts late in the sign-off.
    image = root / "build" / "rtl" / "tone.vvp"
    if not image.is_file():
        raise ValueError(f"{image.relative_to(root)} is missing; build it with make rtl")
    shutil.copyfile(image, folder / "tone.vvp")
    deck = tone_deck(header, netlist, root, "tone.vvp")
    with ThreadPoolExecutor(1) as pool:
        cli.progress(NAME, "simulating the tone deck beside the model, which takes about five minutes")
        circuit_run = pool.submit(simulate, folder / "tone.sp", deck)

        # take the cell figures and run the model
        cells_path = cell_figures(folder, NAME)
        tone = Tone(0, SAMPLES, (CARRIER,), (31.5,))
        model = run_model(folder, root, cells_path, [tone], POINTS)[0]
        _, model_signal = record_signal(model, POINTS)
        model_tone = analyse_tone(np.arange(model_signal.size) * PERIOD / POINTS, model_signal, start=0.0,
                                  period=PERIOD, periods=SAMPLES, points=POINTS, carrier_bin=CARRIER)
        cli.progress(NAME, f"model: SFDR {model_tone.sfdr_dbc:.2f} dBc")
        circuit_run.result()

    time_points, positive, negative = read_wrdata(folder / "tone.txt", ["v(outp)", "v(outn)"])
    circuit_tone = analyse_tone(time_points, positive, negative, start=TONE_START, period=PERIOD, periods=SAMPLES,
                                points=POINTS, carrier_bin=CARRIER)
    circuit = resample(time_points, negative - positive, TONE_START, PERIOD, SAMPLES, POINTS)
    cli.progress(NAME, f"transistors: SFDR {circuit_tone.sfdr_dbc:.2f} dBc")

    # compare the two
    tone_codes = codes(tone)
    model_spur, model_bin = error_spur(model, tone_codes)
    circuit_spur, circuit_bin = error_spur(circuit, tone_codes)
    print(f"* SFDR {model_tone.sfdr_dbc:.2f} dBc model, {circuit_tone.sfdr_dbc:.2f} dBc extracted")
    print(f"* error spur {model_spur:.2f} dBc at bin {model_bin} model, {circuit_spur:.2f} dBc at bin {circuit_bin} "
          f"extracted")
    cli.progress(NAME, f"done in {time.monotonic() - started:.0f} s")
    cli.figure("sfdr_gap_db", abs(model_tone.sfdr_dbc - circuit_tone.sfdr_dbc))
    cli.figure("model_sfdr_dbc", model_tone.sfdr_dbc)
    cli.figure("circuit_sfdr_dbc", circuit_tone.sfdr_dbc)
    cli.figure("error_spur_model_dbc", model_spur)
    cli.figure("error_spur_circuit_dbc", circuit_spur)
    cli.figure("error_spur_gap_db", abs(model_spur - circuit_spur))


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
