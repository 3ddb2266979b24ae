# Coupling into the latch outputs, extracted against schematic

import os
import re
import sys
from pathlib import Path

from . import cli

NAME = "latch_coupling"
CELLS = ("slicesteer_latch8", "slicesteer_latch4", "slicesteer_latch2", "slicesteer_latch1")
AGGRESSORS = ("nhold", "ntrack", "ckn")
VICTIMS = ("qp", "qn")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$", re.I)


def farads(text):
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def read_lines(path, seen=None):
    """The netlist's lines with continuations joined, following .include."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            result += read_lines(path.parent / words[1].strip("\"'"), seen)
        else:
            result.append(line)
    return result


def subcircuit(lines, name):
    """The body of one subcircuit, without its .subckt and .ends lines."""
    body, inside = None, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if body is not None:
                raise ValueError(f"{name} is defined twice")
            body, inside = [], True
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if body is None:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    if inside:
        raise ValueError(f"{name} has no .ends")
    return body


def capacitors(body):
    """{frozenset of two nets: farads} of the explicit capacitors, parallel ones added."""
    pairs = {}
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line {line!r} has too few fields")
        value = words[3].split("=")[-1]
        pair = frozenset((words[1].lower(), words[2].lower()))
        pairs[pair] = pairs.get(pair, 0.0) + farads(value)
    return pairs


def couplings(pairs):
    return {(aggressor, victim): pairs.get(frozenset((aggressor, victim)), 0.0)
            for aggressor in AGGRESSORS for victim in VICTIMS}


def compare(extracted, schematic):
    """Each coupling's change from schematic to layout, in farads, and the worst of them."""
    changes = {pair: extracted[pair] - schematic[pair] for pair in extracted}
    worst = max(changes, key=lambda pair: abs(changes[pair]))
    return changes, worst


def main(argv=None):
    parser = cli.parser(NAME, "Coupling from nhold, ntrack and ckn into each latch output, extracted against schematic.")
    parser.add_argument("--schematic", type=Path, default=Path("circuits/latch.spice"), help="the latches' schematic")
    args = parser.parse_args(argv)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise ValueError("run from signoff: SIGNOFF_NETLIST is not set")

    # read both netlists
    extracted_lines = read_lines(netlist)
    schematic_lines = read_lines(args.schematic)
    worst_change, worst_where, worst_imbalance = 0.0, None, 0.0
    for cell in CELLS:
        cli.progress(NAME, f"reading {cell}")
        layout_pairs = capacitors(subcircuit(extracted_lines, cell))
        if not layout_pairs:
            raise ValueError(f"{cell} holds no wiring capacitor, so the netlist is not extracted")
        changes, worst = compare(couplings(layout_pairs), couplings(capacitors(subcircuit(schematic_lines, cell))))

        # print every coupling, and the imbalance between the outputs
        for aggressor in AGGRESSORS:
            positive, negative = changes[(aggressor, "qp")], changes[(aggressor, "qn")]
            print(f"* {cell} {aggressor}: qp {positive * 1e15:+.3f} fF, qn {negative * 1e15:+.3f} fF")
            worst_imbalance = max(worst_imbalance, abs(positive - negative))
        if abs(changes[worst]) >= abs(worst_change):
            worst_change, worst_where = changes[worst], (cell, *worst)

    cli.figure("coupling_ff", abs(worst_change) * 1e15)
    cli.figure("imbalance_ff", worst_imbalance * 1e15)
    print(f"* largest change {worst_change * 1e15:+.3f} fF, {worst_where[1]} into {worst_where[2]} of {worst_where[0]}")


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
