# ---------------------------------------------------------------------------
# post_iip3.py  Two-tone IIP3 from the output waveform
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from beilna_meas.spectrum import read_waveform, two_tone


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def parse(argv):
    parser = Parser(prog="python3 -m beilna_meas.post_iip3",
                    description="Print the worst-side IIP3 of a two-tone RFOUT waveform.")
    parser.add_argument("--file", required=True, help="wrdata file of time and v(RFOUT)")
    parser.add_argument("--tone1", type=float, required=True, help="first tone (Hz)")
    parser.add_argument("--tone2", type=float, required=True, help="second tone (Hz)")
    parser.add_argument("--pin-dbm", type=float, required=True, help="available power of each tone (dBm)")
    parser.add_argument("--start", type=float, required=True, help="first time of the window (s)")
    parser.add_argument("--stop", type=float, required=True, help="last time of the window (s)")
    parser.add_argument("--dir", help="directory with the file (default: $SIGNOFF_DIR)")
    return parser.parse_args(argv)


def measure(arguments):
    """Return every (name, value) row, or raise before any is printed."""
    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise UsageError("no directory: give --dir or set SIGNOFF_DIR")

    path = Path(directory) / arguments.file
    waveform = read_waveform(path, arguments.start, arguments.stop)
    try:
        result = two_tone(waveform, arguments.tone1, arguments.tone2, arguments.pin_dbm)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    return list(result._asdict().items())


def main(argv=None):
    try:
        rows = measure(parse(argv))
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"post_iip3: error: {message}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6f}" for name, value in rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
