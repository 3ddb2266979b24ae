# Post-processing script helpers

import argparse
import math
import os
import sys
from pathlib import Path


def parser(name, description):
    result = argparse.ArgumentParser(prog=f"python3 -m slicesteer.{name}", description=description)
    result.add_argument("--dir", type=Path, default=None,
                        help="folder holding the bench output (default: $SIGNOFF_DIR)")
    return result


def folder(args):
    if args.dir is not None:
        return args.dir
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise ValueError("no input folder: set SIGNOFF_DIR or pass --dir")
    return Path(value)


def progress(name, message):
    print(f"{name}: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    # refuse to print a figure that is not a number, since the reader would take it as a result
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def run(name, main, argv=None):
    """Run a script's main, turning every measurement error into a non-zero exit."""
    try:
        main(argv)
    except (ValueError, OSError) as error:
        print(f"{name}: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0
