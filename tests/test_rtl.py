# Logic tests in Icarus

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["tests/rtl/test_logic_tb.sv", "rtl/slicesteer_logic.sv",
           "benches/stimulus/tone_source.sv", "benches/stimulus/ramp_source.sv"]
EXPECTED_LINES = [
    r"reset (asserted|released|asserted while running): \d+ unknown outputs, d [01xz]{10} db [01xz]{10} sdo [01xz]",
    r"code \d+: d [01]{10} db [01]{10}",
    r"mismatch: .*",
    r"tone codes:( \d+)+",
    r"ramp codes:( \d+)+",
    r"failures = \d+",
    r"unknown_outputs = \d+",
]


def reference(code):
    """Cell data of one code: thermometer of the upper bits on d[6:0], then bits 2, 1 and 0."""
    upper = code >> 3
    cells = [int(upper > i) for i in range(7)] + [(code >> 2) & 1, (code >> 1) & 1, code & 1]
    return "".join(str(bit) for bit in reversed(cells))


def tone_codes():
    n = np.arange(128)
    return np.round(31.5 + 31.5 * np.sin(2 * np.pi * 27 * n / 128)).astype(int)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so the logic cannot be checked"
    return path


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    image = tmp_path_factory.mktemp("rtl") / "test_logic_tb.vvp"
    print(f"\ncompiling {len(SOURCES)} sources")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *SOURCES],
                              cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0 and not (compiled.stdout + compiled.stderr).strip(), \
        f"iverilog:\n{compiled.stdout}{compiled.stderr}"

    print("running the testbench")
    done = subprocess.run([tool("vvp"), "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, f"vvp exited with {done.returncode}:\n{done.stderr}"
    assert not done.stderr.strip(), f"vvp wrote to stderr:\n{done.stderr}"
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    print(f"{len(lines)} lines of output")
    return lines


def value(lines, name):
    found = [int(line.split("=")[1]) for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return found[0]


def codes(lines, label):
    found = [line for line in lines if line.startswith(f"{label} codes:")]
    assert len(found) == 1, f"{label} codes printed {len(found)} times"
    return np.array([int(word) for word in found[0].split(":")[1].split()])


def test_output_expected(run):
    unexpected = [line for line in run if not any(re.fullmatch(pattern, line) for pattern in EXPECTED_LINES)]
    print(f"{len(unexpected)} unexpected lines")
    assert not unexpected, "unexpected output:\n" + "\n".join(unexpected[:10])


def test_bench_clean(run):
    failures, unknown = value(run, "failures"), value(run, "unknown_outputs")
    mismatches = [line for line in run if line.startswith("mismatch")]
    print(f"failures {failures}, unknown outputs {unknown}")
    assert failures == 0 and not mismatches, "\n".join(mismatches[:10])
    assert unknown == 0


def test_reset_state(run):
    states = [line for line in run if line.startswith("reset ")]
    assert len(states) == 3, f"{len(states)} reset checks ran"
    for line in states:
        print(line)
        assert re.fullmatch(r"reset .*: 0 unknown outputs, d 0{10} db 1{10} sdo 0", line), line


def test_decoder_every_code(run):
    seen = {}
    for line in run:
        if match := re.fullmatch(r"code (\d+): d ([01]{10}) db ([01]{10})", line):
            seen[int(match[1])] = (match[2], match[3])
    print(f"{len(seen)} codes decoded")
    assert sorted(seen) == list(range(64))
    for code, (true, complement) in seen.items():
        assert true == reference(code), f"code {code}: d {true}, expected {reference(code)}"
        assert complement == reference(code).translate(str.maketrans("01", "10")), f"code {code}: db {complement}"


def test_tone_sequence(run):
    found, tone = codes(run, "tone"), tone_codes()
    print(f"tone: {len(found)} codes from edge 3, sample 0 is {found[8]}")
    assert len(found) == 136
    assert list(found[:8]) == list(tone[120:]), "warm-up samples"
    assert list(found[8:]) == list(tone), "sample n must drive d from edge n + 11"


def test_ramp_sequence(run):
    found = codes(run, "ramp")
    expected = np.repeat(np.arange(128) % 64, 2)
    print(f"ramp: {len(found)} codes from edge 3")
    assert list(found) == list(expected)
