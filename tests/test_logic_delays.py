# Logic delay generator and check tests

import os
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from slicesteer.logic_delays import CORNERS, check, delays, read_include, read_report, read_reports, render

ROOT = Path(__file__).resolve().parents[1]

# routed clock-to-output of d and db in ns, fastest and slowest
ARCS = {
    "ss_n40C_1v60": ("1.2413", "1.6008"),
    "ss_100C_1v60": ("1.1520", "1.4900"),
    "ff_n40C_1v95": ("0.4718", "0.5631"),
    "tt_025C_1v80": ("0.6877", "0.8395"),
    "ff_100C_1v95": ("0.5012", "0.5905"),
}


def log_text(fastest, slowest):
    return ("OpenROAD 2.0\n"
            "timing slack 0.0940 0.1740\n"
            f"timing clock_to_output {fastest} {slowest}\n"
            "timing cells 641 468\n")


def write_logs(folder, arcs=ARCS, skip=()):
    for corner, (fastest, slowest) in arcs.items():
        if corner not in skip:
            (folder / f"timing_{corner}.log").write_text(log_text(fastest, slowest))


def decimals(arcs=ARCS):
    return {corner: (Decimal(fastest), Decimal(slowest)) for corner, (fastest, slowest) in arcs.items()}


def run(command, folder, include):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, "-m", "slicesteer.logic_delays", command, str(folder),
                           "--include", str(include)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)
    print(f"{command} -> exit {done.returncode}")
    print(done.stdout + done.stderr, end="")
    return done


def test_known_report_values():
    print("the fastest and slowest arcs are read as printed, not swapped")
    assert read_report(log_text("0.4718", "0.5631"), "ff_n40C_1v95") == (Decimal("0.4718"), Decimal("0.5631"))


def test_delays_round_outward():
    print("fast delays round down and slow delays up to 10 ps, after taking off the ramp's 50 ps")
    bench = delays(decimals())
    assert bench["ss_n40C_1v60"] == (Decimal("1.19"), Decimal("1.56"))
    assert bench["ss_100C_1v60"] == (Decimal("1.10"), Decimal("1.44"))
    assert bench["ff_n40C_1v95"] == (Decimal("0.42"), Decimal("0.52"))
    assert bench["tt_025C_1v80"] == (Decimal("0.63"), Decimal("0.79"))
    assert bench["ff_100C_1v95"] == (Decimal("0.45"), Decimal("0.55"))

    print("a value on the step stays where it is on both sides")
    assert delays({"tt_025C_1v80": (Decimal("0.7500"), Decimal("0.7500"))}) == {
        "tt_025C_1v80": (Decimal("0.70"), Decimal("0.70"))}


def test_written_include_reads_back(tmp_path):
    print("the include says that it is generated, and its parameters read back as the delays")
    text = render(decimals())
    print(text)
    assert text.startswith("* slicesteer logic delays, generated\n* Written by python3 -m slicesteer.logic_delays")
    assert ".param logic_fast_ss_n40C_1v60 = 1.19e-9" in text
    assert ".param logic_slow_ss_n40C_1v60 = 1.56e-9" in text
    assert read_include(text) == delays(decimals())


def test_routed_range_inside_passes(tmp_path):
    print("the flow run that wrote the include passes its check")
    write_logs(tmp_path)
    include = tmp_path / "logic_delays.inc"
    assert run("write", tmp_path, include).returncode == 0
    assert read_include(include.read_text())["tt_025C_1v80"] == (Decimal("0.63"), Decimal("0.79"))
    assert run("check", tmp_path, include).returncode == 0


@pytest.mark.parametrize("corner", ["ss_n40C_1v60", "ff_100C_1v95"])
def test_range_outside_fails_both_ways(corner):
    bench = delays(decimals())
    fast, slow = bench[corner]

    print(f"{corner}: a fastest arc 1 ps under the fast delay plus 50 ps fails on the fast side only")
    arcs = decimals()
    arcs[corner] = (fast + Decimal("0.049"), arcs[corner][1])
    problems = check(arcs, bench)
    assert len(problems) == 1 and corner in problems[0] and "fastest" in problems[0]

    print(f"{corner}: a slowest arc 1 ps over the slow delay plus 50 ps fails on the slow side only")
    arcs = decimals()
    arcs[corner] = (arcs[corner][0], slow + Decimal("0.051"))
    problems = check(arcs, bench)
    assert len(problems) == 1 and corner in problems[0] and "slowest" in problems[0]

    print(f"{corner}: both ends exactly on the delays plus 50 ps pass")
    arcs = decimals()
    arcs[corner] = (fast + Decimal("0.050"), slow + Decimal("0.050"))
    assert check(arcs, bench) == []


def test_check_fails_on_the_command_line(tmp_path):
    print("a later routed run whose slowest arc grew by 20 ps makes the check exit non-zero with the corner named")
    write_logs(tmp_path)
    include = tmp_path / "logic_delays.inc"
    assert run("write", tmp_path, include).returncode == 0
    later = dict(ARCS, ss_100C_1v60=("1.1520", "1.5100"))
    write_logs(tmp_path, later)
    done = run("check", tmp_path, include)
    assert done.returncode != 0
    assert "ss_100C_1v60: the slowest arc, 1.5100 ns" in done.stderr


def test_missing_corner_fails(tmp_path):
    print("a flow folder without one corner's log fails, on writing and on checking")
    write_logs(tmp_path, skip=("ff_100C_1v95",))
    with pytest.raises(ValueError, match="ff_100C_1v95"):
        read_reports(tmp_path)
    include = tmp_path / "logic_delays.inc"
    done = run("write", tmp_path, include)
    assert done.returncode != 0 and not include.exists()

    print("an include without one corner's delay fails")
    text = render(decimals()).replace(".param logic_fast_tt_025C_1v80 = 0.63e-9\n", "")
    with pytest.raises(ValueError, match="logic_fast_tt_025C_1v80"):
        read_include(text)

    print("arcs without one corner fail the check")
    arcs = decimals()
    del arcs["ss_n40C_1v60"]
    with pytest.raises(ValueError, match="ss_n40C_1v60"):
        check(arcs, delays(decimals()))


def test_unparsed_line_fails():
    print("a garbled or repeated clock-to-output line fails")
    for bad in ("timing clock_to_output 0.47", "timing clock_to_output 0.47 abc", "timing clock_to_output nan nan",
                "timing clock_to_output -0.47 0.56"):
        with pytest.raises(ValueError, match="unparsed"):
            read_report(f"timing slack 0.1 0.1\n{bad}\n", "ff_n40C_1v95")
    with pytest.raises(ValueError, match="2 times"):
        read_report(log_text("0.47", "0.56") + "timing clock_to_output 0.47 0.56\n", "ff_n40C_1v95")
    with pytest.raises(ValueError, match="no 'timing clock_to_output'"):
        read_report("timing slack 0.1 0.1\n", "ff_n40C_1v95")

    print("a slowest arc below the fastest fails")
    with pytest.raises(ValueError, match="not a range"):
        read_report(log_text("0.56", "0.47"), "ff_n40C_1v95")

    print("a garbled, unknown or repeated parameter in the include fails")
    good = render(decimals())
    for bad in (".param logic_fast_tt_025C_1v80 = fast", ".param logic_fast_tt_025C_1v80=0.63e-9",
                ".param logic_fast_tt_100C_1v80 = 0.63e-9"):
        with pytest.raises(ValueError, match="unparsed"):
            read_include(good.replace(".param logic_fast_tt_025C_1v80 = 0.63e-9", bad))
    with pytest.raises(ValueError, match="twice"):
        read_include(good + ".param logic_slow_ff_100C_1v95 = 0.55e-9\n")


def test_corners_are_the_flows():
    print("the corners are the five that flow/run.sh times")
    script = (ROOT / "flow" / "run.sh").read_text()
    for corner in CORNERS:
        assert corner in script


def test_committed_include_is_read_by_the_decks():
    print("the committed include reads back, and the co-simulation picks from every one of its delays")
    text = (ROOT / "benches" / "logic_delays.inc").read_text()
    assert text.startswith("* slicesteer logic delays, generated\n")
    bench = read_include(text)
    cosim = (ROOT / "benches" / "logic_cosim.inc").read_text()
    for corner in CORNERS:
        fast, slow = bench[corner]
        assert 0 < fast < slow
        assert f"logic_fast_{corner}" in cosim and f"logic_slow_{corner}" in cosim
    assert "{logic_slow}" in (ROOT / "benches" / "logic_cosim_tone.inc").read_text()
    assert "{logic_fast}" in (ROOT / "benches" / "logic_cosim_replay.inc").read_text()
