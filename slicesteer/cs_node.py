# Common-source node capacitance

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import cli

NAME = "cs_node"
CELLS = range(10)
FREQUENCY = 1e9
LINE = re.compile(r"^cs_cap_ff_(\d+) = (\S+)\s*$", re.M)


def measure_lines(nodes, frequency=FREQUENCY):
    """Control lines that print the capacitance at each node, one AC current source (iinjN) at a time.

    The capacitance is the imaginary part of the node's admittance over 2 pi f, so
    a conductance to ground (the on switch's gm) does not count.
    """
    lines = ["op"]
    for index, node in nodes.items():
        lines += [f"alter iinj{index} acmag=1",
                  f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let farads = imag(1/v({node}))/(2*pi*frequency)",
                  "let femtofarads = 1e15*farads",
                  f'echo "cs_cap_ff_{index} = $&femtofarads"',
                  f"alter iinj{index} acmag=0"]
    return lines


def probe_lines(nodes, grounded=()):
    """An AC current source on each node, and 1 uF to ground on each grounded node."""
    return [f"iinj{index} 0 {node} dc 0 ac 0" for index, node in nodes.items()] + [
        f"cground{index} {node} 0 1u" for index, node in enumerate(grounded)]


def deck(title, includes, nodes, grounded=()):
    """The bias and the core with their switches held, the on side at vdd, and a current probe on each cs node.

    Each node in grounded (a cascode's source) gets 1 uF to ground, so that the
    probe reads the cs net's own capacitance and not what the cascode passes up
    from its source at 1 GHz.
    """
    lines = [f"* {title}", *(f'.include "{path}"' for path in includes), "vdd vdd 0 {vdd}", "vref refsupply 0 {vdd}",
             "iref refsupply iref 50u", "vsp sp 0 {vdd}", "vsn sn 0 {vdd-0.4}", "vload load 0 {vdd}",
             "rloadp load outp 25", "rloadn load outn 25", "cloadp outp 0 1p", "cloadn outn 0 1p",
             "xbias iref vbn vbp vtail vdd 0 slicesteer_bias",
             "xcore " + " ".join(["sp"] * 10 + ["sn"] * 10) + " outp outn vbn vbp vdd 0 slicesteer_core"]
    lines += [*probe_lines(nodes, grounded), ".control", "set num_threads=1", *measure_lines(nodes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_capacitances(text, cells):
    """{cell: fF} from ngspice's output; every cell once, each a positive number."""
    found = {}
    for index, value in LINE.findall(text):
        index = int(index)
        if index in found:
            raise ValueError(f"cs_cap_ff_{index} is printed twice")
        try:
            found[index] = float(value)
        except ValueError:
            raise ValueError(f"cs_cap_ff_{index} is {value!r}, not a number") from None
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ValueError(f"no capacitance printed for cell {', '.join(map(str, missing))}")
    for cell in cells:
        if not math.isfinite(found[cell]) or found[cell] <= 0:
            raise ValueError(f"cell {cell} has a capacitance of {found[cell]} fF")
    return {cell: found[cell] for cell in cells}


def worst_ratio(extracted, schematic):
    """The cell whose extracted capacitance is the largest multiple of its schematic one, and that multiple."""
    if set(extracted) != set(schematic):
        raise ValueError(f"the cells differ: {sorted(extracted)} extracted, {sorted(schematic)} schematic")
    cell = max(extracted, key=lambda index: extracted[index] / schematic[index])
    return cell, extracted[cell] / schematic[cell]


def simulate(path, text):
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    (path.with_suffix(".log")).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error", done.stdout + done.stderr):
        raise ValueError(f"ngspice failed on {path.name}; see {path.with_suffix('.log').name}")
    return done.stdout


def main(argv=None):
    parser = cli.parser(NAME, "Capacitance of each cell's common-source node, extracted against schematic.")
    args = parser.parse_args(argv)
    folder = cli.folder(args)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist and folder.is_dir()):
        raise ValueError("run from signoff: SIGNOFF_HEADER and SIGNOFF_NETLIST are needed, and the run folder must exist")
    root = Path.cwd()
    bias, core = root / "circuits" / "bias.spice", root / "circuits" / "core.spice"
    nodes = {cell: f"xcore.cs{cell}" for cell in CELLS}
    sources = [f"xcore.src{cell}" for cell in CELLS]

    # simulate both netlists, with the cascodes' sources grounded and free
    found = {}
    for netlist_name, core_file in (("test", netlist), ("schematic", core)):
        for grounded in (sources, ()):
            kind = "own" if grounded else "effective"
            cli.progress(NAME, f"simulating the {netlist_name} core, {kind} capacitance")
            text = deck(f"cs node, {netlist_name}, {kind}", [header, core_file, bias], nodes, grounded)
            found[netlist_name, kind] = read_capacitances(simulate(folder / f"{netlist_name}_{kind}.sp", text), CELLS)

    # report each cell
    for cell in CELLS:
        print(f"* cell {cell}: cs net {found['test', 'own'][cell]:.2f} fF in the netlist under test, "
              f"{found['schematic', 'own'][cell]:.2f} fF in the schematic; with its source's wiring "
              f"{found['test', 'effective'][cell]:.2f} fF against {found['schematic', 'effective'][cell]:.2f} fF")
    cell, ratio = worst_ratio(found["test", "own"], found["schematic", "own"])
    cli.progress(NAME, f"largest ratio of the cs net in cell {cell}")
    cli.figure("cs_cap_ratio", ratio)
    cli.figure("cs_cap_effective_ratio", worst_ratio(found["test", "effective"], found["schematic", "effective"])[1])
    cli.figure("cs_cap_weight8_ff", max(found["test", "own"][index] for index in range(7)))


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
