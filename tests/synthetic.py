# Synthetic DAC waveforms for the tests

import numpy as np

SUPPLY = 1.8
LOAD = 25.0
UNIT = 4e-3 / 63
LSB = 2 * UNIT * LOAD
PERIOD = 2e-9


def uneven_time(start, stop, step, seed=1):
    """Time points from start to stop with steps scattered between 0.5 and 1.5 of step."""
    rng = np.random.default_rng(seed)
    count = int(1.2 * (stop - start) / step) + 10
    time = start + np.concatenate(([0.0], np.cumsum(step * (0.5 + rng.random(count)))))
    time = time[time < stop]
    return np.append(time, stop)


def outputs(code):
    """Both outputs for a code, which may be fractional. The code steers its units into outp and the rest into outn."""
    code = np.asarray(code, dtype=float)
    return SUPPLY - LOAD * UNIT * code, SUPPLY - LOAD * UNIT * (63 - code)


def staircase(start, hold, codes, tau, step, settle_before=5e-9, tail=2e-9, seed=2):
    """Time and outputs of a sequence of codes, each held for hold and settling with tau."""
    codes = np.asarray(codes, dtype=float)
    time = uneven_time(start - settle_before, start + codes.size * hold + tail, step, seed)

    # put a time point on every code edge, as the simulator's breakpoints do
    time = np.union1d(time, start + np.arange(codes.size + 1) * hold)
    index = np.clip(np.floor((time - start) / hold).astype(int), -1, codes.size - 1)
    target = np.where(index < 0, codes[0], codes[np.maximum(index, 0)])
    previous = np.where(index < 1, codes[0], codes[np.maximum(index - 1, 0)])
    elapsed = time - (start + np.maximum(index, 0) * hold)
    code = target + (previous - target) * np.exp(-np.maximum(elapsed, 0) / tau)
    return (time, *outputs(code))


def tone_pair(time, amplitude, cycles, periods, spurs=(), common=1.7, phase=0.3):
    """Differential tone of the given peak amplitude, with spurs as (cycles, dBc, phase)."""
    record = periods * PERIOD
    signal = amplitude * np.sin(2 * np.pi * cycles * time / record + phase)
    for spur_cycles, dbc, phase in spurs:
        signal += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * spur_cycles * time / record + phase)
    return common - signal / 2, common + signal / 2


def write_wrdata(path, time, positive, negative):
    """The layout ngspice writes with wr_singlescale and wr_vecnames."""
    lines = [f" {'time':<15} {'v(outp)':<15} {'v(outn)':<15}"]
    lines += [f" {a: .8e} {b: .8e} {c: .8e} " for a, b, c in zip(time, positive, negative)]
    path.write_text("\n".join(lines) + "\n")
