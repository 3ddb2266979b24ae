# Logic delays of the co-simulation

import argparse
import re
import sys
from decimal import ROUND_CEILING, ROUND_FLOOR, Decimal, InvalidOperation
from pathlib import Path

from . import cli

NAME = "logic_delays"
CORNERS = ("ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95", "tt_025C_1v80", "ff_100C_1v95")
INCLUDE = Path("benches/logic_delays.inc")

# The bridges' 100 ps ramps reach 50 % half-way, so d_cosim gets the arc less 50 ps.
RAMP_HALF_NS = Decimal("0.050")
STEP_NS = Decimal("0.01")

REPORT_LINE = "timing clock_to_output"
NUMBER = r"[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"
PARAMETER = re.compile(rf"\.param logic_(fast|slow)_(\w+) = ({NUMBER})")


def number(text):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise ValueError(f"{text!r} is not a number") from None
    if not value.is_finite():
        raise ValueError(f"{text!r} is not a number")
    return value


def read_report(text, corner):
    """Fastest and slowest clock-to-output (ns) from one corner's timing log."""
    found = []
    for line in text.splitlines():
        if not line.startswith(REPORT_LINE):
            continue
        match = re.fullmatch(rf"{REPORT_LINE} ({NUMBER}) ({NUMBER})\s*", line)
        if not match:
            raise ValueError(f"{corner}: unparsed line {line.strip()!r}")
        found.append((number(match[1]), number(match[2])))
    if not found:
        raise ValueError(f"{corner}: no '{REPORT_LINE}' line")
    if len(found) > 1:
        raise ValueError(f"{corner}: '{REPORT_LINE}' is reported {len(found)} times")
    fastest, slowest = found[0]
    if not 0 < fastest <= slowest:
        raise ValueError(f"{corner}: clock-to-output {fastest} to {slowest} ns is not a range")
    return fastest, slowest


def read_reports(folder):
    """{corner: (fastest, slowest)} from the flow's timing_CORNER.log files; every corner must be there."""
    arcs = {}
    for corner in CORNERS:
        path = Path(folder) / f"timing_{corner}.log"
        if not path.is_file():
            raise ValueError(f"{corner}: {path} is missing")
        arcs[corner] = read_report(path.read_text(), corner)
    return arcs


def delays(arcs):
    """{corner: (fast, slow)} d_cosim delays in ns, the arcs less the ramp's half, rounded outward."""
    return {corner: ((fastest - RAMP_HALF_NS).quantize(STEP_NS, rounding=ROUND_FLOOR),
                     (slowest - RAMP_HALF_NS).quantize(STEP_NS, rounding=ROUND_CEILING))
            for corner, (fastest, slowest) in arcs.items()}


def render(arcs):
    """The generated include, with its routed arcs in a comment."""
    bench = delays(arcs)
    lines = [
        "* slicesteer logic delays, generated",
        "* Written by python3 -m slicesteer.logic_delays write from the timing logs of",
        "* flow/run.sh, so do not edit it. Write it again after a change to the",
        "* logic or its flow, since flow/run.sh fails once the routed clock-to-output",
        "* of d and db leaves these delays plus 0.05 ns.",
        "*",
        "*   Liberty corner   routed clk to d/db (ns)   d_cosim delay (ns)",
        "*                    fastest   slowest         fast    slow",
    ]
    for corner in CORNERS:
        fastest, slowest = arcs[corner]
        fast, slow = bench[corner]
        lines.append(f"*   {corner:16s} {fastest:<9} {slowest:<15} {fast:<7} {slow}")
    lines.append("")
    for corner in CORNERS:
        fast, slow = bench[corner]
        lines.append(f".param logic_fast_{corner} = {fast}e-9")
        lines.append(f".param logic_slow_{corner} = {slow}e-9")
    return "\n".join(lines) + "\n"


def read_include(text):
    """{corner: (fast, slow)} in ns from the generated include; every corner once, every .param line read."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(".param"):
            continue
        match = PARAMETER.fullmatch(line.strip())
        if not match or match[2] not in CORNERS:
            raise ValueError(f"unparsed line {line.strip()!r}")
        side, corner = match[1], match[2]
        if (side, corner) in found:
            raise ValueError(f"logic_{side}_{corner} is given twice")
        found[side, corner] = number(match[3]).scaleb(9)
    missing = [f"logic_{side}_{corner}" for corner in CORNERS for side in ("fast", "slow")
               if (side, corner) not in found]
    if missing:
        raise ValueError(f"no {', '.join(missing)}")
    return {corner: (found["fast", corner], found["slow", corner]) for corner in CORNERS}


def check(arcs, bench):
    """Every corner whose routed clock-to-output lies outside the benches' delays plus the ramp's half."""
    problems = []
    for corner in CORNERS:
        if corner not in arcs:
            raise ValueError(f"{corner}: no routed clock-to-output")
        fastest, slowest = arcs[corner]
        fast, slow = bench[corner]
        low, high = fast + RAMP_HALF_NS, slow + RAMP_HALF_NS
        if fastest < low:
            problems.append(f"{corner}: the fastest arc, {fastest} ns, is earlier than the {low} ns that the "
                            f"function bench simulates")
        if slowest > high:
            problems.append(f"{corner}: the slowest arc, {slowest} ns, is later than the {high} ns that the "
                            f"tone bench simulates")
    return problems


def write(args):
    arcs = read_reports(args.folder)
    args.include.write_text(render(arcs))
    for corner, (fast, slow) in delays(arcs).items():
        cli.progress(NAME, f"{corner}: d_cosim {fast} to {slow} ns")
    cli.progress(NAME, f"wrote {args.include}")


def verify(args):
    if not args.include.is_file():
        raise ValueError(f"{args.include} is missing")
    bench = read_include(args.include.read_text())
    arcs = read_reports(args.folder)
    problems = check(arcs, bench)
    for corner in CORNERS:
        cli.progress(NAME, f"{corner}: routed {arcs[corner][0]} to {arcs[corner][1]} ns, "
                           f"d_cosim {bench[corner][0]} to {bench[corner][1]} ns")
    if problems:
        raise ValueError("the routed logic has left the benches' delays; write "
                         f"{args.include} again and rerun the tone and function benches:\n  " + "\n  ".join(problems))
    cli.progress(NAME, f"the routed clock-to-output lies within {args.include} at every corner")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m slicesteer.{NAME}",
                                     description="d_cosim delays of the logic from the routed timing, and their check.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, action, text in (("write", write, "write the include from a flow run"),
                               ("check", verify, "fail if a flow run leaves the include's delays")):
        command = commands.add_parser(name, help=text)
        command.add_argument("folder", type=Path, help="work folder of flow/run.sh, with timing_CORNER.log")
        command.add_argument("--include", type=Path, default=INCLUDE, help=f"the include (default {INCLUDE})")
        command.set_defaults(action=action)
    args = parser.parse_args(argv)
    args.action(args)


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
