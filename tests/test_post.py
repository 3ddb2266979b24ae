# Bench post-processing script tests

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slicesteer.model_runner import FULL_SCALE_CODES, Tone, codes
from synthetic import LSB, PERIOD, staircase, tone_pair, uneven_time, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)$")

STATIC = ["--start", "3e-9", "--hold", "4e-9"]
TONE = ["--start", "4e-9"]
FUNCTION = ["--start", "6e-9", "--hold", "2e-9"]
SCRIPTS = {
    "static_post": ("static.txt", STATIC),
    "tone_post": ("tone.txt", TONE),
    "function_post": ("function.txt", FUNCTION),
}


def run(script, arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", f"slicesteer.{script}", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    print(f"{script} {' '.join(arguments)} -> exit {done.returncode}")
    print(done.stdout + done.stderr, end="")
    return done


def figures(done):
    """The printed figures, after checking that stdout holds nothing else but comments."""
    assert done.returncode == 0, done.stderr
    result = {}
    for line in done.stdout.splitlines():
        if line.startswith("*"):
            continue
        match = FIGURE.match(line)
        assert match, f"stray line on stdout: {line!r}"
        result[match.group(1)] = float(match.group(2))
    return result


def static_record(scale=1.0, errors=None):
    codes = np.arange(64, dtype=float)
    for code, error in (errors or {}).items():
        codes[code] += error
    return staircase(3e-9, 4e-9, scale * codes, tau=80e-12, step=20e-12)


def function_record(codes):
    return staircase(6e-9, 2e-9, codes, tau=40e-12, step=10e-12)


def tone_record(start=4e-9):
    """Half-scale tone whose level near the end of period n is that of the tone's code n."""
    time = uneven_time(start - 1e-9, start + 128 * PERIOD + 1e-9, 10e-12)
    phase = -2 * np.pi * 27 * (start + 0.95 * PERIOD) / (128 * PERIOD)
    return (time, *tone_pair(time, 0.05, 27, 128, spurs=[(47, -50.0, 0.4), (13, -57.0, 1.0)], phase=phase))


@pytest.fixture(scope="module")
def valid(tmp_path_factory):
    """One good input file for each script."""
    folder = tmp_path_factory.mktemp("valid")
    write_wrdata(folder / "static.txt", *static_record(errors={5: 0.2, 58: -0.15}))
    write_wrdata(folder / "tone.txt", *tone_record())
    ramp = np.arange(64.0)
    ramp[58] -= 0.2
    write_wrdata(folder / "function.txt", *function_record(ramp))
    return folder


# good inputs
def test_static_figures(valid):
    result = figures(run("static_post", STATIC, valid))
    assert set(result) == {"inl_lsb", "dnl_lsb", "full_scale_ma"}
    assert result["inl_lsb"] == pytest.approx(0.2, abs=0.01)
    assert result["dnl_lsb"] == pytest.approx(0.2, abs=0.01)
    assert result["full_scale_ma"] == pytest.approx(4.0, abs=0.001)


def test_static_full_scale_measured(tmp_path):
    write_wrdata(tmp_path / "static.txt", *static_record(scale=1.02))
    result = figures(run("static_post", STATIC, tmp_path))
    assert result["full_scale_ma"] == pytest.approx(4.08, abs=0.001)
    assert result["inl_lsb"] == pytest.approx(0, abs=0.001)
    result = figures(run("static_post", [*STATIC, "--load", "50", "--dir", str(tmp_path)]))
    assert result["full_scale_ma"] == pytest.approx(2.04, abs=0.001)


def test_tone_figures(valid):
    done = run("tone_post", TONE, valid)
    result = figures(done)
    assert set(result) == {"sfdr_dbc", "carrier_dbfs", "gain_drift_pct", "offset_drift_mv"}
    assert result["sfdr_dbc"] == pytest.approx(50.0, abs=0.1)
    assert result["carrier_dbfs"] == pytest.approx(-6.0206, abs=0.01)
    # the sine is not rounded to codes, and its rounding error alone reads as 0.05 %
    assert abs(result["gain_drift_pct"]) < 0.1
    assert abs(result["offset_drift_mv"]) < 0.3

    # check the spur table rows
    rows = [line.split()[1:] for line in done.stdout.splitlines() if re.match(r"^\*\s+\d", line)]
    assert [int(row[1]) for row in rows[:2]] == [47, 13]
    assert float(rows[0][2]) == pytest.approx(47 * 500 / 128, abs=0.001)
    assert float(rows[1][3]) == pytest.approx(-57.0, abs=0.1)
    if importlib.util.find_spec("matplotlib"):
        assert (valid / "spectrum.png").stat().st_size > 0


@pytest.mark.parametrize("drift", [0.3, -0.3], ids=["rising", "falling"])
def test_tone_gain_drift(drift, tmp_path):
    # scale the unit current quarter by quarter, so the first and last quarters hold exactly 0 and drift
    scale = 1 + np.repeat(np.linspace(0, drift, 4), 32) / 100
    tone_codes = codes(Tone(0, 128, (27,), (FULL_SCALE_CODES,)))
    scaled = FULL_SCALE_CODES + scale * (tone_codes - FULL_SCALE_CODES)
    write_wrdata(tmp_path / "tone.txt", *staircase(4e-9, PERIOD, scaled, tau=40e-12, step=10e-12))
    result = figures(run("tone_post", TONE, tmp_path))
    assert result["gain_drift_pct"] == pytest.approx(drift, abs=0.01)

    # the output turns about mid-scale, so the level of code 0 moves by 31.5 times the LSB change
    assert result["offset_drift_mv"] == pytest.approx(-31.5 * LSB * drift / 100 * 1e3, abs=0.002)


def test_tone_full_scale_argument(valid):
    result = figures(run("tone_post", [*TONE, "--full-scale-volts", "0.05"], valid))
    assert result["carrier_dbfs"] == pytest.approx(0.0, abs=0.01)


def test_function_figures(valid):
    result = figures(run("function_post", FUNCTION, valid))
    assert set(result) == {"max_error_lsb"}
    assert result["max_error_lsb"] == pytest.approx(0.2, abs=0.01)


# wrong ramps
def test_function_swapped_outputs_fail(tmp_path):
    time, positive, negative = function_record(np.arange(64.0))
    write_wrdata(tmp_path / "function.txt", time, negative, positive)
    done = run("function_post", FUNCTION, tmp_path)
    assert done.returncode != 0 and not done.stdout
    assert "does not fall" in done.stderr


def test_function_reversed_ramp_fails(tmp_path):
    write_wrdata(tmp_path / "function.txt", *function_record(np.arange(63.0, -1.0, -1.0)))
    done = run("function_post", FUNCTION, tmp_path)
    assert done.returncode != 0 and not done.stdout


def test_function_half_span_fails(tmp_path):
    write_wrdata(tmp_path / "function.txt", *function_record(np.arange(64.0) / 2))
    done = run("function_post", FUNCTION, tmp_path)
    assert done.returncode != 0 and not done.stdout
    assert "span" in done.stderr


def test_function_lsb_argument(tmp_path):
    write_wrdata(tmp_path / "function.txt", *function_record(np.arange(64.0) / 2))
    result = figures(run("function_post", [*FUNCTION, "--lsb-volts", "1.5875e-3"], tmp_path))
    assert result["max_error_lsb"] == pytest.approx(0, abs=0.001)


# inputs that cannot be measured
def drop_last_field(lines):
    lines[200] = lines[200].rsplit(None, 1)[0]
    return lines


def put_text(lines):
    fields = lines[300].split()
    lines[300] = f" {fields[0]} abc {fields[2]}"
    return lines


def put_nan(lines):
    fields = lines[300].split()
    lines[300] = f" {fields[0]} {fields[1]} nan"
    return lines


def repeat_time(lines):
    fields = lines[400].split()
    lines[400] = " ".join([lines[399].split()[0], *fields[1:]])
    return lines


GARBLES = {
    "short_row": drop_last_field,
    "text": put_text,
    "nan": put_nan,
    "repeated_time": repeat_time,
    "renamed_column": lambda lines: [lines[0].replace("v(outn)", "v(out)"), *lines[1:]],
    "no_header": lambda lines: lines[1:],
    "truncated": lambda lines: lines[:len(lines) * 6 // 10],
    "header_only": lambda lines: lines[:1],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_file_fails(script, tmp_path):
    done = run(script, SCRIPTS[script][1], tmp_path)
    assert done.returncode != 0 and not done.stdout
    assert "missing" in done.stderr


@pytest.mark.parametrize("script", SCRIPTS)
def test_no_folder_fails(script):
    done = run(script, SCRIPTS[script][1])
    assert done.returncode != 0 and not done.stdout
    assert "SIGNOFF_DIR" in done.stderr


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("script", SCRIPTS)
def test_garbled_file_fails(script, garble, valid, tmp_path):
    name, arguments = SCRIPTS[script]
    lines = (valid / name).read_text().splitlines()
    (tmp_path / name).write_text("\n".join(GARBLES[garble](lines)) + "\n")
    done = run(script, arguments, tmp_path)
    assert done.returncode != 0 and not done.stdout
    assert f"{script}: error:" in done.stderr
