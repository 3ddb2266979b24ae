# Return-to-zero post-processing tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slicesteer.rz_post import judge, read_periods
from synthetic import LSB, PERIOD, SUPPLY

ROOT = Path(__file__).resolve().parents[1]
START = 4e-9
PERIODS = 160
# rz rises in a clock-high half, falls in a clock-low half, rises in a clock-low half
CHANGES = (START + 10.25 * PERIOD, START + 30.75 * PERIOD, START + 40.75 * PERIOD, START + 130.25 * PERIOD)


def record(errors=None, changes=CHANGES, periods=PERIODS, swap=False):
    """Differential output and mode pin of a ramp, one code a period, with errors {(period, half): LSB} added."""
    errors = errors or {}
    time = np.arange(0, START + periods * PERIOD, 5e-12) + 2.5e-12
    mode = np.zeros_like(time)
    for index, change in enumerate(changes):
        mode = np.where(time >= change, 0.0 if index % 2 else SUPPLY, mode)
    index = np.floor((time - START) / PERIOD).astype(int)
    code = np.mod(index, 64)
    second = (time - START - index * PERIOD) >= PERIOD / 2
    level = (code - 31.5) * LSB
    differential = np.where((mode > SUPPLY / 2) & second, 0.0, level)
    for (period, half), lsb in errors.items():
        inside = (index == period) & (second == (half == "zero"))
        differential = differential + np.where(inside, lsb * LSB, 0.0)
    if swap:
        differential = -differential
    return time, differential, mode


def result(**options):
    time, differential, mode = record(**options)
    return judge(read_periods(time, differential, mode, START, PERIOD))


def test_clean_record_reads_zero():
    clean = result()
    print(f"zero {clean.zero_lsb:.4f} LSB, change {clean.change_lsb:.4f} LSB, LSB {clean.lsb * 1e3:.4f} mV")
    assert clean.zero_lsb < 1e-6
    assert clean.change_lsb < 1e-6
    assert clean.lsb == pytest.approx(LSB, rel=1e-6)
    assert clean.changes == 4


@pytest.mark.parametrize("period", [45, 120])
@pytest.mark.parametrize("size", [0.3, -0.3])
def test_zero_half_error_is_found(period, size):
    found = result(errors={(period, "zero"): size})
    print(f"zero error {size} LSB in period {period}: read {found.zero_lsb:.4f} LSB at period from "
          f"{found.zero_worst.edge * 1e9:.2f} ns")
    assert found.zero_lsb == pytest.approx(abs(size), abs=0.01)
    assert found.zero_worst.edge == pytest.approx(START + period * PERIOD)


def test_worst_of_two_zero_errors_in_both_orders():
    for first, second in ((0.2, -0.45), (-0.45, 0.2)):
        found = result(errors={(50, "zero"): first, (100, "zero"): second})
        print(f"errors {first} and {second}: read {found.zero_lsb:.4f}")
        assert found.zero_lsb == pytest.approx(0.45, abs=0.01)


@pytest.mark.parametrize("period,half", [(12, "data"), (35, "zero"), (131, "data"), (20, "data")])
def test_error_after_a_change_is_found(period, half):
    found = result(errors={(period, half): 0.8})
    print(f"error in period {period}, {half} half: read {found.change_lsb:.4f} LSB")
    assert found.change_lsb == pytest.approx(0.8, abs=0.05)


def test_error_before_the_first_change_is_not_judged():
    found = result(errors={(3, "data"): 0.8})
    assert found.change_lsb < 0.05


def test_changing_period_is_left_out():
    found = result(errors={(10, "zero"): 3.0})
    assert found.change_lsb < 0.05


def test_record_without_change_fails():
    with pytest.raises(ValueError, match="never changes"):
        result(changes=())


def test_short_return_to_zero_stretch_fails():
    with pytest.raises(ValueError, match="no full ramp"):
        result(changes=CHANGES[:3], periods=80)


def test_swapped_outputs_fail():
    with pytest.raises(ValueError, match="does not rise"):
        result(swap=True)


def write(folder, columns):
    time, differential, mode = record()
    positive = SUPPLY - 0.05 - differential / 2
    negative = SUPPLY - 0.05 + differential / 2
    data = {"v(outp)": positive, "v(outn)": negative, "v(rz)": mode}
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in (time[i], *(data[name][i] for name in columns)))
              for i in range(0, time.size, 4)]
    (folder / "rz.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "slicesteer.rz_post", "--start", str(START)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr, end="")
    return done


def test_script_prints_figures(tmp_path):
    write(tmp_path, ["v(outp)", "v(outn)", "v(rz)"])
    done = run(tmp_path)
    assert done.returncode == 0
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(figures["zero_lsb"]) < 0.01
    assert float(figures["lsb_mv"]) == pytest.approx(LSB * 1e3, rel=1e-3)


def test_script_fails_without_the_mode_column(tmp_path):
    write(tmp_path, ["v(outp)", "v(outn)"])
    assert run(tmp_path).returncode != 0


def test_script_fails_without_a_record(tmp_path):
    assert run(tmp_path).returncode != 0
