# Run-time ledger of a sign-off run

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import cli

NAME = "ledger"

# A run folder holds the deck that signoff wrote, or the command line of a command bench.
STARTS = ("run.sp", "command.log.cmd")


@dataclass
class Run:
    config: str
    fault: str
    bench: str
    minutes: float


@dataclass
class Line:
    config: str
    fault: str
    bench: str
    runs: int
    longest: float
    core_minutes: float


def run_minutes(folder):
    """Minutes from the file that starts a run to the last file written in its folder."""
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if not starts:
        raise ValueError(f"{folder} holds neither {' nor '.join(STARTS)}")
    files = [path for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    begin = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in files)
    return (end - begin) / 60


def runs(root):
    """Every bench run under a sign-off folder, with its configuration, fault, bench and corner."""
    root = Path(root)
    if not root.is_dir():
        raise ValueError(f"{root} is not a folder")
    found = []
    for folder in sorted({path.parent for name in STARTS for path in root.rglob(name)}):
        parts = folder.relative_to(root).parts
        if "spec" not in parts:
            continue
        spec = len(parts) - 1 - parts[::-1].index("spec")
        if spec + 2 >= len(parts):
            raise ValueError(f"{folder} is a run folder outside spec/BENCH/CORNER")
        fault = parts[parts.index("faults") + 1] if "faults" in parts[:spec] else ""
        found.append(Run(parts[0], fault, parts[spec + 1], run_minutes(folder)))
    if not found:
        raise ValueError(f"no bench run under {root}")
    return found


def ledger(found, cores=None):
    """One line a configuration, fault and bench: its runs, its longest run and its core-minutes.

    cores gives the cores that one run of a bench takes, where it takes more than one.
    """
    cores = cores or {}
    groups = defaultdict(list)
    for run in found:
        groups[(run.config, run.fault, run.bench)].append(run.minutes)
    return [Line(config, fault, bench, len(minutes), max(minutes), sum(minutes) * cores.get(bench, 1))
            for (config, fault, bench), minutes in sorted(groups.items())]


def core_counts(pairs):
    """{bench: cores} from BENCH=N words."""
    counts = {}
    for pair in pairs:
        bench, _, number = pair.partition("=")
        if not bench or not number.isdigit() or int(number) < 1:
            raise ValueError(f"--cores takes BENCH=N with N a whole number of 1 or more, not {pair!r}")
        counts[bench] = int(number)
    return counts


def table(lines):
    rows = ["| configuration | fault | bench | runs | longest run (min) | core-minutes |",
            "|---|---|---|---|---|---|"]
    for line in lines:
        rows.append(f"| {line.config} | {line.fault or '-'} | {line.bench} | {line.runs} | {line.longest:.1f} "
                    f"| {line.core_minutes:.1f} |")
    total = sum(line.core_minutes for line in lines)
    rows.append(f"| total | | | {sum(line.runs for line in lines)} | {max(line.longest for line in lines):.1f} "
                f"| {total:.1f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m slicesteer.ledger",
                                     description="Runs, longest run and core-minutes of every bench of a sign-off run.")
    parser.add_argument("folder", type=Path, help="the sign-off folder, build/signoff, holding one folder a configuration")
    parser.add_argument("--cores", action="append", default=[], metavar="BENCH=N",
                        help="cores that one run of a bench takes, where it takes more than one")
    args = parser.parse_args(argv)
    cores = core_counts(args.cores)

    # time every run
    cli.progress(NAME, f"reading {args.folder}")
    found = runs(args.folder)
    cli.progress(NAME, f"{len(found)} runs")
    print(table(ledger(found, cores)))


if __name__ == "__main__":
    sys.exit(cli.run(NAME, main))
