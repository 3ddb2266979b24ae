# Waveform records

from pathlib import Path

import numpy as np


def check_record(time, *signals):
    """Return the record as float arrays, or raise ValueError if it cannot be measured."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"a record needs at least two time points, got {time.size}")
    arrays = [time]
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise ValueError(f"signal has {signal.size} points but time has {time.size}")
        arrays.append(signal)

    for index, array in enumerate(arrays):
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            what = "time" if index == 0 else f"signal {index}"
            raise ValueError(f"{what} is not finite at point {bad[0]} ({array[bad[0]]})")

    # ngspice never repeats a time point, so a repeat means a spliced or garbled file
    steps = np.diff(time)
    bad = np.flatnonzero(steps <= 0)
    if bad.size:
        point = bad[0] + 1
        raise ValueError(f"time does not increase at point {point} ({time[point - 1]:.9g} s then {time[point]:.9g} s)")
    return arrays


def check_span(time, start, stop, tolerance=0.0):
    """Raise ValueError unless the record covers start to stop."""
    if time[0] > start + tolerance:
        raise ValueError(f"record starts at {time[0]:.6g} s, after the first needed time {start:.6g} s")
    if time[-1] < stop - tolerance:
        raise ValueError(f"record is truncated: it ends at {time[-1]:.6g} s but {stop:.6g} s is needed")


def read_wrdata(path, columns, extra=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time column and the named columns, found by name in the header,
    then, with extra, every other column in the order of the file.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{path} is empty")

    # locate columns
    header = [name.lower() for name in lines[0].split()]
    if header[0] != "time":
        raise ValueError(f"{path}: the first column is {header[0]!r}, not 'time' (was wr_vecnames set?)")
    indices = []
    for name in columns:
        found = [index for index, label in enumerate(header) if label == name.lower()]
        if len(found) != 1:
            problem = "has no" if not found else "repeats the"
            raise ValueError(f"{path}: header {problem} column {name!r} (columns: {' '.join(header)})")
        indices.append(found[0])

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} data rows")

    if extra:
        indices += [index for index in range(1, len(header)) if index not in indices]
    data = np.array(rows)
    try:
        return check_record(data[:, 0], *(data[:, index] for index in indices))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
