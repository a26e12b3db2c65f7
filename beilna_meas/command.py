# ---------------------------------------------------------------------------
# command.py  Shared command-line frame of the post scripts
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def run_folder(arguments):
    """The folder of the bench run: --dir, else $SIGNOFF_DIR."""
    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise UsageError("no directory: give --dir or set SIGNOFF_DIR")
    return Path(directory)


def run(name, parse, measure, argv=None):
    """Print every figure, or one error line and no figure at all."""
    try:
        rows = measure(parse(argv))
        for figure, value in rows:
            if not math.isfinite(value):
                raise ValueError(f"{figure} is {value}, not a finite number")
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"{name}: error: {message}", file=sys.stderr)
        return 1
    print("\n".join(f"{figure} = {value:.6f}" for figure, value in rows))
    return 0
